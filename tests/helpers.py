"""Helpers shared by the matching tests."""

import dataclasses

import klayout.db as db

DBU = 0.001


def to_dbu(values):
    return [round(value / DBU) for value in values]


def ring_band(ring):
    return db.Region(db.Box(*to_dbu(ring["outer_um"]))) - db.Region(db.Box(*to_dbu(ring["inner_um"])))


def bottom_middle(ring):
    inner, outer = ring["inner_um"], ring["outer_um"]
    return (outer[0] + outer[2]) / 2, (outer[1] + inner[1]) / 2


def index_of(record, row, col):
    return next(index for index, unit in enumerate(record["units"]) if (unit["row"], unit["col"]) == (row, col))


def nudged(record, drawn, row, col, dx):
    devices = list(drawn.devices)
    index = index_of(record, row, col)
    devices[index] = dataclasses.replace(devices[index], x=devices[index].x + dx)
    return dataclasses.replace(drawn, devices=devices)


def properties(findings):
    return {finding.property for finding in findings}


def messages(findings, name):
    return [finding.message for finding in findings if finding.property == name]
