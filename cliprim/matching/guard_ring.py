"""Judge of a guard ring cell."""

from __future__ import annotations

from cliprim.matching.layout import Drawn
from cliprim.matching.record import Finding, MatchError


def check_record(record: dict) -> None:
    if not record["rings"]:
        raise MatchError("record of a guard ring lists no ring")


def judge(record: dict, drawn: Drawn) -> list[Finding]:
    return []
