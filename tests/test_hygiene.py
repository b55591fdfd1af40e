"""How the project runs, checked: the one list of unmet figures (UNMET.md) and its gate, no
skipped or expected-to-fail test and no early return anywhere else, no wall-clock limit deciding
a result, a wrong kit is a one-line error with no output, check-tools names what is missing,
and release refuses while the unmet list holds a row."""
import ast
import glob
import os
import re
import sys

import pytest

import unmet
from conftest import JETBIAS, PY, REPO, SIGNOFF, run

# built from pieces so that this file does not match its own search
SKIP_WORDS = ["xfa" + "il", "pytest" + ".skip", "skip" + "if", "importor" + "skip", "#[" + "ignore]"]
LIMIT_WORDS = [r"max_time_in" + r"_seconds", r"timeout" + r"\s*=\s*\d"]


def source_files(*dirs, ext=(".py", ".rs", ".tcl")):
    for d in dirs:
        for root, _, files in os.walk(os.path.join(REPO, d)):
            for f in files:
                if f.endswith(ext):
                    yield os.path.join(root, f)


def test_no_skip_or_xfail_outside_the_unmet_list():
    """Only the unmet mechanism (tests/unmet.py, whose NOT_RUN names the outcomes the run refuses)
    and this test speak of skipping."""
    own = {os.path.abspath(__file__), os.path.abspath(unmet.__file__)}
    bad = []
    for f in source_files("tests", "crates", "sim", "klayout", "flow"):
        if os.path.abspath(f) in own:
            continue
        for i, line in enumerate(open(f), 1):
            if any(w in line for w in SKIP_WORDS):
                bad.append(f"{os.path.relpath(f, REPO)}:{i}: {line.strip()}")
    assert not bad, "\n".join(bad)


def test_the_search_finds_a_planted_skip(tmp_path):
    """The search above is not blind: a planted mark is found by the same words."""
    line = "@pytest.mark." + SKIP_WORDS[0] + "(strict=True)"
    assert any(w in line for w in SKIP_WORDS)
    assert any(w in "    " + SKIP_WORDS[1] + "('later')" for w in SKIP_WORDS)


def early_returns(path):
    """Test functions (def test_*) with a return statement in their own body."""
    out = []
    tree = ast.parse(open(path).read())
    for node in ast.walk(tree):
        if isinstance(node, ast.FunctionDef) and node.name.startswith("test_"):
            stack = list(node.body)
            while stack:
                n = stack.pop()
                if isinstance(n, ast.Return):
                    out.append(f"{os.path.basename(path)}::{node.name} line {n.lineno}")
                if not isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda, ast.ClassDef)):
                    stack.extend(ast.iter_child_nodes(n))
    return out


def test_no_test_returns_early():
    bad = [r for f in sorted(glob.glob(os.path.join(REPO, "tests", "test_*.py"))) for r in early_returns(f)]
    assert not bad, bad


def test_early_return_is_found(tmp_path):
    f = tmp_path / "test_x.py"
    f.write_text("def test_a():\n    if 1:\n        return\n    assert 1\n\ndef test_b():\n    def inner():\n"
                 "        return 1\n    assert inner()\n")
    assert early_returns(str(f)) == ["test_x.py::test_a line 3"]


def test_no_wall_clock_limit_decides_a_result():
    here = os.path.abspath(__file__)
    bad = []
    for f in source_files("tests", "crates", "sim", "klayout", "flow"):
        if os.path.abspath(f) == here:
            continue
        for i, line in enumerate(open(f), 1):
            if any(re.search(w, line) for w in LIMIT_WORDS):
                bad.append(f"{os.path.relpath(f, REPO)}:{i}: {line.strip()}")
    assert not bad, "\n".join(bad)
    assert any(re.search(w, "run(cmd, time" + "out=900)") for w in LIMIT_WORDS)


# ---------------------------------------------------------------- the unmet list

def test_unmet_rows_parse_and_name_tests_that_check_them():
    rows = unmet.rows()
    assert rows, "UNMET.md has no row: remove this assertion with the last row"
    for r in rows.values():
        path, _, func = r.test.partition("::")
        func = func.split("[")[0]
        src = open(os.path.join(REPO, path)).read()
        m = re.search(rf"^def {func}\(.*?(?=^def |\Z)", src, re.S | re.M)
        assert m, f"row {r.id}: no test {r.test}"
        assert "unmet.check(" in m.group(0), f"{r.test} does not call unmet.check"
        calls = re.findall(r"unmet\.check\(f?\"([^\"]+)\"", m.group(0))
        # the id literally, an f-string that makes it (f"chain{n}{n + 1}_common_band"), or the id
        # as a string in the test's module that the test passes on (a table of rows)
        pats = ["[a-z0-9]+".join(re.escape(p) for p in re.split(r"\{[^}]*\}", c)) for c in calls]
        assert any(re.fullmatch(p, r.id) for p in pats) or f'"{r.id}"' in src, (r.id, r.test, calls)


ROW = "| x | a figure | {goal} | {now} | tests/test_hygiene.py::test_x |\n"


def one_row(goal, now):
    return unmet.parse(ROW.format(goal=goal, now=now))["x"]


@pytest.mark.parametrize("value,holds,word", [
    (0.44, True, "holds"), (0.46, True, "holds"), (0.42, True, "holds"),   # inside the band, its edges
    (0.4601, False, "improved"), (0.4199, False, "regressed"),           # just past each edge
    (0.8399, False, "improved"), (0.84, False, "is met"), (0.95, False, "is met")])
def test_unmet_verdict_at_and_past_each_limit(value, holds, word):
    row = one_row(">= 0.84 V", "0.44 ± 0.02 V")
    ok, msg = unmet.verdict(row, value)
    assert ok == holds and word in msg, (value, msg)


@pytest.mark.parametrize("value,holds,word", [
    (1, True, "holds"), (2, False, "regressed"), (0, False, "is met")])
def test_unmet_verdict_for_a_count(value, holds, word):
    ok, msg = unmet.verdict(one_row("= 0", "1 ± 0"), value)
    assert ok == holds and word in msg, (value, msg)


@pytest.mark.parametrize("value,holds,word", [
    (-0.329, True, "holds"), (-0.324, True, "holds"), (-0.3239, False, "improved"), (-0.3341, False, "regressed"),
    (0.0, False, "is met")])
def test_unmet_verdict_for_a_slack(value, holds, word):
    ok, msg = unmet.verdict(one_row(">= 0 ns", "-0.329 ± 0.005 ns"), value)
    assert ok == holds and word in msg, (value, msg)


def test_unmet_verdict_for_an_upper_goal():
    row = one_row("<= 0.24 V", "0.50 ± 0.05 V")
    assert unmet.verdict(row, 0.5)[0] and unmet.verdict(row, 0.45)[0]
    assert "is met" in unmet.verdict(row, 0.24)[1]
    assert "improved" in unmet.verdict(row, 0.4499)[1] and "regressed" in unmet.verdict(row, 0.5501)[1]


@pytest.mark.parametrize("goal,now,word", [
    ("0.84 V", "0.44 ± 0.02 V", "is not"),         # goal without a sense
    (">= 0.84 V", "0.44 V", "is not"),             # measured value without a band
    (">= 0.84 V", "0.44 ± 0.02 mV", "differ"),     # units that differ
])
def test_malformed_row_is_an_error(goal, now, word):
    with pytest.raises(ValueError) as e:
        one_row(goal, now)
    assert word in str(e.value), str(e.value)


def test_check_fails_for_an_unknown_row():
    with pytest.raises(AssertionError):
        unmet.check("no_such_row", 1.0)


def test_release_refuses_while_the_list_holds_a_row(tmp_path):
    p = run(["make", "-s", "release"], cwd=REPO)
    assert p.returncode != 0 and "unmet figure" in p.stdout + p.stderr, p.stdout + p.stderr
    p = run([sys.executable, os.path.join(REPO, "tests", "unmet.py"), "rows"])
    assert p.returncode == 1 and f"{len(unmet.rows())} unmet figure(s)" in p.stdout, p.stdout


# ---------------------------------------------------------------- tools and kit

def test_wrong_kit_is_a_one_line_error_with_no_output(tmp_path):
    """PDK_ROOT holding only a made-up kit 'nokit': the generator, the sign-off and check-tools
    each stop with one line and write nothing."""
    root = tmp_path / "pdk"
    (root / "nokit" / "libs.tech").mkdir(parents=True)
    env = dict(os.environ, PDK_ROOT=str(root))
    out = tmp_path / "out"
    for cmd in ([JETBIAS, "gen", "jb_inv_x1", "-o", str(out)], [JETBIAS, "lib", "-o", str(out)],
                [PY, SIGNOFF, "drc", str(tmp_path / "x.gds"), "x", str(out)],
                [PY, SIGNOFF, "all", str(tmp_path), str(out), "--jobs", "1"]):
        p = run(cmd, env=env)
        err = p.stderr.strip().splitlines()
        assert p.returncode != 0 and len(err) == 1 and "ihp-sg13g2" in err[0] and str(root) in err[0], (cmd, p.stderr)
        assert not out.exists(), (cmd, os.listdir(out))
    p = run(["make", "-s", "check-tools", f"PDK_ROOT={root}"], cwd=REPO, env=env)
    lines = [x for x in p.stdout.splitlines() if x.strip()]
    assert p.returncode != 0 and len(lines) == 1 and "ihp-sg13g2" in lines[0], p.stdout + p.stderr


def test_check_tools_names_each_missing_tool():
    p = run(["make", "-s", "check-tools", "TOOLS=ngspice jb-no-such-tool jb-no-such-tool2"], cwd=REPO)
    lines = [x for x in p.stdout.splitlines() if x.strip()]
    assert p.returncode != 0 and len(lines) == 1, p.stdout + p.stderr
    assert "jb-no-such-tool " in lines[0] + " " and "jb-no-such-tool2" in lines[0] and "ngspice" not in lines[0], lines
    p = run(["make", "-s", "check-tools"], cwd=REPO)
    assert p.returncode == 0 and not p.stdout.strip(), p.stdout + p.stderr
