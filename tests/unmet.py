"""The one list of unmet figures: UNMET.md at the repository root.

Each row is a figure the library does not meet yet: an id, what it is, the goal, the value
measured now (with the band it may move in) and the test that measures it. That test calls
check(id, value) with what it measured in this run:
- the goal met: the test fails and says to remove the row (the figure is no longer unmet);
- the value outside the listed band: the test fails (a regression, or an improvement the
  row must be updated for); the list always says what the library does today;
- otherwise the row holds and the test passes.

No test is skipped or expected to fail anywhere else (tests/test_hygiene.py proves it);
CI prints the list before pytest's closing line and `make release` refuses while it holds a row.

    python3 tests/unmet.py rows      # the rows, one a line; exit 1 if there is any
"""
import os
import re
import sys
from dataclasses import dataclass

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNMET = os.path.join(REPO, "UNMET.md")
MEASURED = {}  # id -> the value this run measured (printed in the CI summary)
# test outcomes that the suite never allows (conftest.py fails the run on any of them)
NOT_RUN = ("skipped", "xfailed", "xpassed")

NUM = r"[-+]?\d+(?:\.\d+)?"
GOAL = re.compile(rf"^\s*(>=|<=|=)\s*({NUM})\s*(.*?)\s*$")
NOW = re.compile(rf"^\s*({NUM})\s*±\s*({NUM})\s*(.*?)\s*$")


@dataclass
class Row:
    id: str
    what: str
    op: str
    goal: float
    now: float
    band: float
    unit: str
    test: str


def parse(text):
    """Rows of the table in `text` (markdown); a malformed row is an error naming it."""
    rows = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")] if line.startswith("|") else []
        if len(cells) != 5 or cells[0] in ("id", "") or set(cells[0]) <= set("-: "):
            continue
        rid, what, goal, now, test = cells
        g, n = GOAL.match(goal), NOW.match(now)
        if not re.fullmatch(r"[a-z0-9_]+", rid) or not g or not n:
            raise ValueError(f"UNMET.md: row '{rid}' is not 'id | what | >=/<=/= goal unit | value ± band unit | test'")
        if g.group(3) != n.group(3):
            raise ValueError(f"UNMET.md: row '{rid}': goal unit '{g.group(3)}' and measured unit '{n.group(3)}' differ")
        if rid in rows:
            raise ValueError(f"UNMET.md: row '{rid}' twice")
        rows[rid] = Row(rid, what, g.group(1), float(g.group(2)), float(n.group(1)), float(n.group(2)),
                        g.group(3), test)
    return rows


def rows(path=UNMET):
    return parse(open(path).read())


def met(row, value):
    return {">=": value >= row.goal, "<=": value <= row.goal, "=": value == row.goal}[row.op]


def verdict(row, value):
    """(holds, message) for a value measured against its row."""
    u = f" {row.unit}" if row.unit else ""
    if met(row, value):
        return False, (f"unmet row '{row.id}': goal {row.op} {row.goal:g}{u} is met (measured {value:g}{u}): "
                       f"remove the row from UNMET.md")
    if abs(value - row.now) > row.band + 1e-9:  # (1e-9: decimal values in binary floating point)
        toward = abs(value - row.goal) < abs(row.now - row.goal)
        what = "improved: update the row" if toward else "regressed"
        return False, (f"unmet row '{row.id}': measured {value:g}{u}, the row lists {row.now:g} ± {row.band:g}{u}: "
                       f"{what}")
    return True, f"unmet row '{row.id}' holds: {value:g}{u} (goal {row.op} {row.goal:g}{u})"


def check(rid, value, path=UNMET):
    """Assert that row `rid` still describes what was measured (see the module's text)."""
    table = rows(path)
    assert rid in table, f"no row '{rid}' in UNMET.md"
    MEASURED[rid] = value
    ok, msg = verdict(table[rid], value)
    assert ok, msg


def table_lines(path=UNMET):
    """The list as a plain-text table, with this run's measurement beside each row."""
    t = rows(path)
    head = ["id", "what", "goal", "measured now", "this run"]
    short = lambda s: s if len(s) <= 60 else s[:59] + "…"
    body = [[r.id, short(r.what), f"{r.op} {r.goal:g} {r.unit}".strip(), f"{r.now:g} ± {r.band:g} {r.unit}".strip(),
             f"{MEASURED[r.id]:g}" if r.id in MEASURED else "-"] for r in t.values()]
    wid = [max(len(x[i]) for x in [head] + body) for i in range(len(head))]
    fmt = lambda x: "  ".join(v.ljust(w) for v, w in zip(x, wid)).rstrip()
    return [fmt(head), fmt(["-" * w for w in wid])] + [fmt(x) for x in body]


if __name__ == "__main__":
    if sys.argv[1:] != ["rows"]:
        sys.exit("usage: python3 tests/unmet.py rows")
    t = rows()
    for r in t.values():
        print(f"{r.id}: {r.what}: goal {r.op} {r.goal:g} {r.unit}, now {r.now:g} {r.unit}")
    print(f"{len(t)} unmet figure(s) in UNMET.md")
    sys.exit(1 if t else 0)
