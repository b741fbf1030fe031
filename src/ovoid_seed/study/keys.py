# ==============================================================================
# keys.py : keyed study misses against signoff/pending
# ==============================================================================
"""Study targets held the way signoff holds its rows.

Every figure that a study judges carries a key of the form
study:STUDY:FIGURE:WHERE:COUNT, where WHERE is a corner, a condition or
'all' and COUNT the number of mismatch samples that it was judged at. A run
fails when a missed key has no row in signoff/pending, and when a row of a
study and count that the run judged names a key that did not miss (a met
figure, or one that the run does not know).
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

PENDING = Path("signoff/pending")
_NAME   = r"[a-z][a-z0-9_]*"
_WHERE  = r"[A-Za-z0-9_]+"
STUDY_KEY = re.compile(rf"^study:({_NAME}):({_NAME}):({_WHERE}):(\d+)$")
ROW_KEY   = re.compile(r"^[A-Za-z0-9_*.\-]+(:[A-Za-z0-9_*.@/\-]+)+$")


class PendingError(ValueError):
    """signoff/pending cannot be read, or a study judgement cannot be made."""


@dataclass(frozen=True)
class Judged:
    """One figure of a study at one place and sample count."""
    study:  str
    figure: str
    where:  str
    count:  int
    missed: bool
    text:   str

    @property
    def key(self) -> str:
        return f"study:{self.study}:{self.figure}:{self.where}:{self.count}"


def judged(study: str, figure: str, where: str, count: int, missed: bool, text: str) -> Judged:
    """A judgement whose key is checked for form as it is made."""
    item = Judged(study, figure, where, count, missed, text)
    if not STUDY_KEY.match(item.key) or count < 1:
        raise PendingError(f"{item.key!r} is not a study key of the form study:STUDY:FIGURE:WHERE:COUNT")
    return item


# ==============================================================================
# pending list
# ==============================================================================
def read_pending(path: Path = PENDING) -> dict[str, str]:
    """The rows of the pending list, key to reason.

    Comment lines start with '#'. Every other line that is not blank holds
    a key and a reason. A line without a reason, a malformed key, a study
    key of the wrong form or a key given twice is refused.
    """
    if not path.is_file():
        raise PendingError(f"pending list {path} does not exist")
    rows: dict[str, str] = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row {parts[0]!r} has no reason")
        key, reason = parts[0], parts[1].strip()
        if not ROW_KEY.match(key):
            raise PendingError(f"{path}:{number}: {key!r} is not a key of the form NAME:CHECK[:ITEM]")
        if key.startswith("study:") and not STUDY_KEY.match(key):
            raise PendingError(f"{path}:{number}: {key!r} is not a study key of the form "
                               "study:STUDY:FIGURE:WHERE:COUNT")
        if key in rows:
            raise PendingError(f"{path}:{number}: key {key} is listed twice")
        rows[key] = reason
    return rows


def judge(items: list[Judged], rows: dict[str, str]) -> list[str]:
    """Faults of the pending list against one run's judgements; empty when it agrees.

    A missed item needs its own row. A row whose study and count this run
    judged needs an item of that key that missed.
    """
    if not items:
        raise PendingError("the run judged no figure")
    keys = [item.key for item in items]
    if len(set(keys)) != len(keys):
        doubled = sorted({key for key in keys if keys.count(key) > 1})
        raise PendingError(f"the run judged {', '.join(doubled)} more than once")
    faults = []
    missed = {item.key: item for item in items if item.missed}
    for key, item in missed.items():
        if key not in rows:
            faults.append(f"unlisted miss {key}: {item.text}")
    runs = {(item.study, item.count) for item in items}
    for key in rows:
        found = STUDY_KEY.match(key)
        if not found:
            continue
        study, _, _, count = found.groups()
        if (study, int(count)) in runs and key not in missed:
            faults.append(f"listed row {key} has no miss in this run")
    return faults
