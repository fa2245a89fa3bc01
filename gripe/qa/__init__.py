"""The QA decks: one module a rule, run by gripe.qa.deck."""
from __future__ import annotations

from dataclasses import dataclass, field


class QaError(Exception):
    """A rule that cannot run (exit 2); str() is one line."""


@dataclass
class Result:
    """One judged object of a rule: a figure against its limit."""
    rule: str
    cell: str
    objects: str            # 'pair R2P/R2N', 'group RCT1A/RCT1B', 'TRANS at (x, y)'
    figure: object          # a number, or a short text for counts and orientations
    limit: object
    unit: str = ""
    passed: bool = True
    layer: str = ""
    detail: str = ""
    markers: list = field(default_factory=list)   # db.Polygon or db.Box in dbu
    examined: str = ""      # how many objects the rule examined on the cell

    def line(self) -> str:
        where = f" {self.layer}" if self.layer else ""
        unit = f" {self.unit}" if self.unit else ""
        seen = f"; {self.examined} examined" if self.examined else ""
        return (f"{self.rule} {self.cell} {self.objects}{where}: {self.detail or self.figure}{unit} "
                f"(limit {self.limit}{seen})")


@dataclass
class RuleRun:
    """A rule's outcome on one cell: its results, or why it could not run."""
    rule: str
    cell: str
    limit: object
    examined: int = 0
    results: list = field(default_factory=list)
    error: str = ""
    subject: str = ""       # 'no subject' with its reason when nothing is declared
    extra: dict = field(default_factory=dict)
    reported: bool = False  # a figure given for information, never judged

    @property
    def status(self) -> str:
        if self.error:
            return "error"
        if self.subject:
            return "no subject"
        if any(not r.passed for r in self.results):
            return "fail"
        return "reported" if self.reported else "pass"
