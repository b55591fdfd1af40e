"""Every logic row cell, Magic-extracted in its sign-off row, against its Verilog model at TT
(1.20 V, 27 C) and SS (1.08 V, 125 C): the same digital vectors into ngspice and into Icarus,
outputs compared bit by bit at fixed instants (tests/modelcmp.py says how).

jb_prescaler23 is compared with its model in test_prescaler.py and jb_tspc23_ref in
test_block.py; jb_clkmode has no logic and its stated DC test is test_clkmode_dc.py; tap,
fill and endcap hold no device. The summary table at the end of the run shows those too.

Known defect, kept visible: jb_etspc_p with CK = 0 and D = 1. Its model (and the comment of
cells/jb_etspc_p/jb_etspc_p.v: "CK low: Y high (the clocked PMOS wins the ratio)") says Y = 1;
neither the model nor the hand CDL calls that state invalid, so the vectors keep it. The
extracted cell leaves Y near 0.44 V (TT) / 0.45 V (SS): rows etspc_p_ck0_d1_tt/ss of UNMET.md,
measured below, which fail the day the cell wins its ratio (then remove the rows).
"""
import concurrent.futures as cf
import os
import re
import time

import pytest

import modelcmp as mc
import unmet
from conftest import BUILD, SUMMARY, record_cell, record_fault

CELLS = list(mc.CELLS)
CORNERS = ["tt", "ss"]
WORK = os.path.join(BUILD, "models")


@pytest.fixture(scope="session")
def model_runs(request, lib):
    """Wrap + extract the cells the collected tests need (charlib.prepare: signoff.py wrap,
    divbench.extract), then every (cell, corner) run in a pool: at most 3 ngspice at once
    (charlib's own limit). Returns {(cell, corner): future of run_cell}."""
    t0 = time.time()
    need = set()
    for item in request.session.items:
        cs = getattr(item, "callspec", None)
        if item.module.__name__ == __name__ and cs and "cell" in cs.params:
            need.add(cs.params["cell"])
    need |= {"jb_tspc_ll"} if "jb_tspc_lh" in need else set()
    need = [c for c in CELLS if c in need]
    nets = mc.charlib.prepare(lib, WORK, need)
    t_ext = time.time() - t0
    ex = cf.ThreadPoolExecutor(max_workers=3)
    done = []

    def timed(*args):
        t = time.time()
        r = mc.run_cell(*args)
        done.append((time.time(), time.time() - t))
        return r

    futs = {(c, k): ex.submit(timed, mc.CELLS[c], nets[c][0], nets[c][1], k, WORK)
            for c in need for k in CORNERS}
    yield dict(futs=futs, nets=nets)
    ex.shutdown(wait=True)
    if done:
        SUMMARY["notes"].append(
            f"model comparison: {len(done)} runs ({len(need)} cells x {len(CORNERS)} corners), wrap+extraction "
            f"{t_ext:.0f} s, all runs done {max(t for t, _ in done) - t0:.0f} s after start "
            f"(ngspice+iverilog {sum(d for _, d in done):.0f} s, 3 at a time)")


def result(model_runs, cell, corner):
    return model_runs["futs"][(cell, corner)].result()


# ------------------------------------------------------------------ the stimulus itself

@pytest.mark.parametrize("cell", CELLS)
def test_vectors_exercise_every_combination_and_change(cell):
    c = mc.CELLS[cell]
    vecs = c.vectors()
    key = [tuple(v[p] for p in c.ins) for v in vecs]
    assert all(sum(a != b for a, b in zip(x, y)) <= 1 for x, y in zip(key, key[1:])), "one input per step"
    n = len(c.ins)
    if c.edges:     # clock-only dividers: enough falling clock edges
        falls = sum(1 for x, y in zip(key, key[1:]) if x == (1,) and y == (0,))
        assert falls >= 12, falls
    elif n == 0:    # tie cells: no input, the output is sampled at every step (a DC check)
        assert len(key) >= 4
    else:
        assert set(key) == {tuple((v >> k) & 1 for k in range(n)) for v in range(2 ** n)}
        # every single-input change from every vector: captures at either data value and holds
        steps = {(x, y) for x, y in zip(key, key[1:])}
        assert len(steps) == n * 2 ** n, steps


# ------------------------------------------------------------------ extracted cell == model

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_matches_model(model_runs, cell, corner):
    c = mc.CELLS[cell]
    volts, vdd, mdl, res = result(model_runs, cell, corner)
    table = mc.fmt(c, volts, vdd, mdl)
    col = f"model {corner.upper()}"
    if res["bad"] or res["undefined"]:
        record_cell(cell, col, f"FAIL {len(res['bad'])}/{res['n']}")
    else:
        record_cell(cell, col, f"ok {res['n']}/{res['n']}")
    assert not res["undefined"], f"model output undefined after the first samples: {res['undefined']}\n{table}"
    # every vector after the warm-up is compared (known-bad states in their own test)
    n_vec = len(c.vectors()) * len(c.outs)
    assert res["n"] + res["known_n"] >= n_vec - 3 - c.skip, (res["n"], n_vec)
    assert not res["bad"], f"{cell} {corner}: (index, vector, out, model, cell, V) {res['bad']}\n{table}"


@pytest.mark.parametrize("corner", CORNERS)
def test_etspc_p_ck0_d1_level(model_runs, corner):
    """Unmet rows etspc_p_ck0_d1_tt/ss: Y's worst level in the state CK = 0, D = 1 (model: 1)."""
    cell = "jb_etspc_p"
    volts, vdd, mdl, res = result(model_runs, cell, corner)
    assert res["known_n"] >= 4, res
    lv = min(res["known_levels"])
    record_cell(cell, f"model {corner.upper()}",
                SUMMARY["cells"].get(cell, {}).get(f"model {corner.upper()}", "") + f"; CK0 D1 {lv:.2f} V (unmet)")
    unmet.check(f"etspc_p_ck0_d1_{corner}", round(lv, 3))


# ------------------------------------------------------------------ the comparison can fail

@pytest.mark.parametrize("cell", CELLS)
def test_model_with_output_inverted_fails(model_runs, cell, tmp_path):
    """The same extracted samples against the model with its output inverted: every compared
    bit must mismatch."""
    c = mc.CELLS[cell]
    volts, vdd, mdl, res = result(model_runs, cell, "tt")
    phase = None if not c.init else int(mc.logic(volts[c.outs[0]][3], vdd) == "1")
    bad_mdl = mc.model(c, str(tmp_path), invert=True, phase=phase)
    r = mc.compare(c, volts, vdd, bad_mdl)
    assert r["n"] == res["n"] and r["n"] > 0
    assert len(r["bad"]) == r["n"], mc.fmt(c, volts, vdd, bad_mdl)
    if cell == "jb_inv_x1":
        record_fault("Verilog model output inverted (every cell)", "all logic", ["model"], ["model"])


DAMAGED = [
    ("jb_dff_neg", r"negedge CK", "posedge CK", "flip-flop model on the wrong edge"),
    ("jb_mobius_div2", r"negedge CK", "posedge CK", "divider model on the wrong edge"),
    ("jb_imp_latch", r"Q = ~A \| B", "Q = ~B | A", "IMP latch model with A and B swapped"),
    ("jb_tspc_lh", r"if \(CK\)", "if (!CK)", "latch model transparent on the wrong phase"),
    ("jb_aoi21_x1", r"\(A1 & A2\) \| B", "(A1 | A2) & B", "AOI21 model as OAI21"),
]


@pytest.mark.parametrize("cell,old,new,what", DAMAGED)
def test_damaged_model_copy_fails(model_runs, cell, old, new, what, tmp_path):
    c = mc.CELLS[cell]
    src = open(os.path.join(mc.REPO, "cells", cell, cell + ".v")).read()
    bad_src = re.sub(old, new, src)
    assert bad_src != src
    path = tmp_path / (cell + ".v")
    path.write_text(bad_src)
    volts, vdd, mdl, res = result(model_runs, cell, "tt")
    phase = None if not c.init else int(mc.logic(volts[c.outs[0]][3], vdd) == "1")
    r_ok = mc.compare(c, volts, vdd, mc.model(c, str(tmp_path / "ok"), phase=phase))
    assert not r_ok["bad"]
    bad_phase = [phase] if phase is None else [0, 1]   # no phase of the divider may match
    for ph in bad_phase:
        r = mc.compare(c, volts, vdd, mc.model(c, str(tmp_path / f"bad{ph}"), vfile=str(path), phase=ph))
        assert r["bad"] or r["undefined"], f"{what}: not caught\n{mc.fmt(c, volts, vdd, mdl)}"
    record_fault(what, cell, ["model"], ["model"])


def test_latch_of_the_other_phase_fails_the_comparison(model_runs):
    """A damaged cell: jb_tspc_lh's vectors and model on jb_tspc_ll's extracted netlist (same
    pins, the other transparent phase) must mismatch."""
    nets = model_runs["nets"]
    net, sub = nets["jb_tspc_ll"]
    c = mc.CELLS["jb_tspc_lh"]
    volts, vdd = mc.simulate(c, net, sub, "tt")
    mdl = mc.model(c, os.path.join(WORK, "swapped_latch"))
    r = mc.compare(c, volts, vdd, mdl)
    assert len(r["bad"]) >= 4, mc.fmt(c, volts, vdd, mdl)
    record_fault("latch of the other phase in place of jb_tspc_lh (extracted)", "jb_tspc_lh", ["model"], ["model"])
