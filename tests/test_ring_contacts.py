"""Contacts along every side of a tap ring."""

import dataclasses
import json

import klayout.db as db
import pytest

from cliprim import build, magic
from cliprim.matching import MatchError, contacts, layout
from cliprim.primitives import guard_ring

DBU = 0.001
GAP = 0.7
INNER = magic.Box(0, 0, 10, 6)


@pytest.fixture
def ring():
    record = guard_ring.draw_ptap(magic.Layout("x"), INNER, "VSS")
    return dict(record, contact_gap_um=GAP)


def band(ring):
    to_dbu = db.CplxTrans(DBU).inverted()
    return db.Region(to_dbu * db.DBox(*ring["outer_um"])) - db.Region(to_dbu * db.DBox(*ring["inner_um"]))


def drawn_with(ring, licon=None, mcon=None):
    full = band(ring)
    regions = {"licon": full if licon is None else licon, "mcon": full if mcon is None else mcon}
    return layout.Drawn([], regions, [])


def slot(x0, x1, y0=-1.0, y1=0.0):
    """A box across the south side between x0 and x1, in um."""
    return db.Region(db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU)))


# Gap length on the south side

def test_full_contacts_pass(ring):
    assert contacts.judge(ring, drawn_with(ring)) == []


@pytest.mark.parametrize("extra, fails", [(0.005, True), (-0.005, False)])
def test_gap_just_past_and_inside_the_allowed_stretch(ring, extra, fails):
    licon = band(ring) - slot(4.0, 4.0 + GAP + extra)
    findings = contacts.judge(ring, drawn_with(ring, licon=licon))
    assert bool(findings) == fails
    if fails:
        assert findings[0].property == "ring contacts"
        assert "south side has no licon over 0.705 um" in findings[0].message


@pytest.mark.parametrize("extra, fails", [(0.005, True), (-0.005, False)])
def test_gap_at_the_end_of_a_side(ring, extra, fails):
    mcon = band(ring) - slot(-1.0, GAP + extra)
    assert bool(contacts.judge(ring, drawn_with(ring, mcon=mcon))) == fails


# The widest of two gaps, in either order along the side

@pytest.mark.parametrize("first, second", [(0.8, 1.2), (1.2, 0.8)])
def test_widest_of_two_gaps_is_reported(ring, first, second):
    licon = band(ring) - slot(1.0, 1.0 + first) - slot(5.0, 5.0 + second)
    found = [finding.message for finding in contacts.judge(ring, drawn_with(ring, licon=licon))]
    assert len(found) == 1
    assert "over 1.200 um" in found[0]


# The four cases that the probe of the matching check found passing

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("ring")
    print("building guard_ring_ptap")
    assert build.main(["--out", str(out), "guard_ring_ptap"]) == 0
    drawn = layout.read_layout(out / "guard_ring_ptap.mag", out / "run" / "contacts")
    ring = json.loads((out / "guard_ring_ptap.match.json").read_text())["rings"][0]
    return dict(ring, contact_gap_um=GAP), drawn


def east_side(ring):
    to_dbu = db.CplxTrans(DBU).inverted()
    side, _ = contacts.sides(to_dbu * db.DBox(*ring["inner_um"]), to_dbu * db.DBox(*ring["outer_um"]))["east"]
    return db.Region(side.enlarged(0, 1000))


def one_square(region):
    squares = sorted(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    return db.Region(squares[len(squares) // 2])


def test_built_ring_passes(built):
    ring, drawn = built
    assert contacts.judge(ring, drawn) == []


@pytest.mark.parametrize("contact", ["licon", "mcon"])
def test_one_side_without_contacts_fails(built, contact):
    ring, drawn = built
    regions = dict(drawn.regions)
    regions[contact] = regions[contact] - east_side(ring)
    found = contacts.judge(ring, dataclasses.replace(drawn, regions=regions))
    assert [finding.property for finding in found] == ["ring contacts"]
    assert f"east side has no {contact}" in found[0].message


@pytest.mark.parametrize("contact", ["licon", "mcon"])
def test_ring_with_one_contact_square_fails(built, contact):
    ring, drawn = built
    regions = dict(drawn.regions)
    regions[contact] = one_square(regions[contact])
    found = contacts.judge(ring, dataclasses.replace(drawn, regions=regions))
    sides = sorted(finding.message.split("'s ")[1].split(" side")[0] for finding in found)
    assert sides == ["east", "north", "south", "west"]


# Record

@pytest.mark.parametrize("value", [None, 0, -0.5, "0.7", True])
def test_garbled_gap_is_refused(ring, value):
    if value is None:
        del ring["contact_gap_um"]
    else:
        ring["contact_gap_um"] = value
    with pytest.raises(MatchError):
        contacts.check_record(ring, "record ring 0")
