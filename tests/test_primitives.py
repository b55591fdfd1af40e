"""The seven primitive cells: function of the hand CDL at transistor level, damaged
copies caught by the kit's checks, parameter sets, solver calls per cell."""
import os
import re
import shutil
import time

import sys

from conftest import BUILD, JETBIAS, PY, REPO, SIGNOFF, run

sys.path.insert(0, os.path.join(REPO, "sim"))
import divbench  # noqa: E402

SEVEN = ["jb_etspc_n", "jb_etspc_p", "jb_tspc_lh", "jb_tspc_ll", "jb_dff_neg", "jb_mobius_div2", "jb_imp_latch"]


def sim_dir():
    d = os.path.join(BUILD, "sim_prim")
    os.makedirs(d, exist_ok=True)
    divbench.spiceinit(d)
    for c in ("jb_dff_neg", "jb_mobius_div2", "jb_imp_latch"):
        p = run([PY, SIGNOFF, "cdl", c])
        assert p.returncode == 0, p.stderr
        # the kit's MOS models are subcircuits: instantiate devices with X
        text = re.sub(r"^M", "XM", p.stdout, flags=re.M)
        open(os.path.join(d, c + ".sp"), "w").write(text)
    shutil.copy(os.path.join(REPO, "tests", "cases", "prim_func.sp"), d)
    return d


def samples():
    d = sim_dir()
    # an aborted run or a nonzero exit is an error, never a set of samples (divbench.run_ngspice)
    p = divbench.run_ngspice(d, open(os.path.join(d, "prim_func.sp")).read(), "transistor-level CDL test",
                             name="prim_func.sp")
    vals = {}
    for name, v in re.findall(r"^(s_\w+)\s*=\s*([-\d.eE+]+)", p.stdout, re.M):
        vals.setdefault(name, []).append(float(v) > 0.6)
    assert vals and len(vals["s_qn"]) == 16, p.stdout[-2000:] + p.stderr[-2000:]
    return vals


def test_cdl_function_at_transistor_level():
    v = samples()
    # DFF: after each falling edge QN = NOT D (D is stable around the edges)
    assert all(qn == (not dd) for qn, dd in zip(v["s_qn"], v["s_d"])), v
    # Moebius: QN alternates from one falling edge to the next
    assert all(x != y for x, y in zip(v["s_qm"], v["s_qm"][1:])), v["s_qm"]
    # IMP latch (transparent while CK is low): Q = NOT A OR B
    assert all(q == ((not a) or b) for q, a, b in zip(v["s_qi"], v["s_a"], v["s_b"])), v
    # and every input combination was seen
    assert {(a, b) for a, b in zip(v["s_a"], v["s_b"])} == {(0, 0), (0, 1), (1, 0), (1, 1)}


def wrap_damaged(lib, kind, cell):
    """The cell's sign-off row (tests/faults.py wrap: signoff.wrapper, then damaged by `kind`)."""
    out = os.path.join(BUILD, f"damage_{kind}_{cell}")
    p = run([PY, os.path.join(REPO, "tests", "faults.py"), "wrap", lib, out, cell] + ([kind] if kind else []))
    assert p.returncode == 0, p.stderr
    d = os.path.join(out, cell)
    return os.path.join(d, f"chk_{cell}.gds"), f"chk_{cell}", os.path.join(d, f"chk_{cell}.cdl"), d


# The IMP latch's A/B swap (ab_swap) is planted and checked in test_faults.py.


def test_primitive_body_contact_removed_fails_lvs(lib):
    gds, top, cdl, d = wrap_damaged(lib, "vbn_via", "jb_dff_neg")
    p = run([PY, SIGNOFF, "lvs", gds, top, cdl, os.path.join(d, "lvs")])
    assert p.returncode != 0 and "FAIL" in p.stdout, p.stdout


def test_primitive_ring_gap_caught_by_drc_and_lvs(lib):
    gds, top, cdl, d = wrap_damaged(lib, "ring", "jb_tspc_lh")
    p = run([PY, SIGNOFF, "drc", gds, top, os.path.join(d, "drc")])
    assert p.returncode != 0 and re.search(r"NW\.b:\d", p.stdout), p.stdout
    p = run([PY, SIGNOFF, "lvs", gds, top, cdl, os.path.join(d, "lvs")])
    assert p.returncode != 0 and "SUB|VBN" in p.stdout, p.stdout


def test_lvs_catches_a_wrong_width(lib):
    gds, top, cdl, d = wrap_damaged(lib, None, "jb_etspc_n")
    text = open(cdl).read()
    bad = text.replace("w=0.80u", "w=0.70u")
    assert bad != text
    badcdl = cdl[:-4] + "_badw.cdl"
    open(badcdl, "w").write(bad)
    p = run([PY, SIGNOFF, "lvs", gds, top, badcdl, os.path.join(d, "lvs_badw")])
    assert p.returncode != 0 and "FAIL" in p.stdout, p.stdout


MAX_SOLVES = 8   # the most a primitive takes today (jb_dff_neg, jb_mobius_div2: 5 optimal + 3 unsat tries)


def solves(cell, out):
    """The solver calls of one generation, as JB_SOLVE_LOG prints them (their outcomes)."""
    p = run([JETBIAS, "gen", cell, "-o", out], env=dict(os.environ, JB_SOLVE_LOG="1"))
    assert p.returncode == 0, p.stderr
    return [line.split("ms: ", 1)[1] for line in p.stderr.splitlines() if line.startswith("solve:")]


def test_seven_primitives_generate_within_a_solve_count():
    """Limits are counts, not seconds: each primitive takes at most MAX_SOLVES solver calls, and
    each ends in a proof (optimal, or unsat naming a rule) but the placement's first try, whose
    budget of deterministic work may end it with a complete placement (feasible)."""
    out = os.path.join(BUILD, "seven")
    for c in SEVEN:
        s = solves(c, out)
        print(c, len(s), s)
        assert 0 < len(s) <= MAX_SOLVES, (c, s)
        assert all(x in ("optimal", "feasible") or x.startswith("unsat: rules in conflict:") for x in s), (c, s)
        assert s.count("feasible") <= 1, (c, s)


def test_impossible_rules_unsat_for_a_primitive():
    for rule in ("M1_b=1.0", "nmosi_c=2.0"):
        out = os.path.join(BUILD, "unsat_prim")
        p = run([JETBIAS, "gen", "jb_dff_neg", "--rule", rule, "-o", out])
        assert p.returncode != 0 and "unsat" in p.stderr and rule.split("=")[0] in p.stderr, p.stderr
        assert not os.path.exists(out) or not os.listdir(out)
