"""Divide-by-4/5 and 8/9 around the IMP prescaler (sim/chain.py, reports/chain.md): the chains built
from the extracted cells divide by N with MC=0 and by N+1 with MC=1 at the study's working points
(the ideal offset shifter: 4/5 at 6 GHz TT 27 C and SS 125 C, 8/9 at 5.75 GHz TT and 5.5 GHz SS: the study's binding edges); with the shifter's step removed (lo = hi)
MC=1 no longer adds a cycle, so the count really comes from the modulus path. The jb_div45 and
jb_div89 macros (OpenROAD from our cells) are DRC clean, LVS-match their hand CDLs, and their
extracted netlists follow MC and their Verilog models edge by edge; a wrong model is caught."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

import unmet
from conftest import BUILD, REPO, lane

sys.path.insert(0, os.path.join(REPO, "sim"))
import chain  # noqa: E402

F = 6e9


@pytest.fixture(scope="module")
def cells(wraps):
    chain.PEX = os.path.join(BUILD, "chain_pex")
    chain.extract(wraps)
    return chain.PEX


# working points: the study's binding edges (TT's lower, SS's upper), which test_common_band_width
# measures too (one simulation per point and MC value, shared)
@pytest.mark.parametrize("n,corner,ghz", [(4, "tt", 6.0), (4, "ss", 6.0), (8, "tt", 5.75), (8, "ss", 5.5)])
def test_chain_divides_in_both_modes(cells, n, corner, ghz):
    kw = (("shifter", "ideal"),)
    r = grid_ratios([(n, corner, ghz, mc, kw) for mc in (0, 1)])
    got = [r[(n, corner, ghz, mc, kw)] for mc in (0, 1)]
    assert got == [n, n + 1], f"{n}/{n + 1} at {corner}: MC=0 -> {got[0]}, MC=1 -> {got[1]}"


def test_without_the_offset_step_mc_adds_nothing(cells):
    lib, temp = chain.CORNERS["tt"]
    got = chain.ratio(chain.run(F, 4, 1, corner=lib, temp=temp, shifter="ideal", lo=0.60, hi=0.60))
    assert got == 4, f"no offset step: MC=1 should leave divide-by-4, got {got}"


_RATIOS = {}


def grid_ratios(points):
    """{(n, corner, ghz, mc, shifter kwargs as tuple): counted ratio} for the given points,
    run in parallel on this process's CPUs (one ngspice thread each); each point simulated once
    per test run."""
    def one(pt):
        n, corner, ghz, mc, kw = pt
        lib, temp = chain.CORNERS[corner]
        return pt, chain.ratio(chain.run(ghz * 1e9, n, mc, corner=lib, temp=temp, **dict(kw)))
    new = [p for p in dict.fromkeys(points) if p not in _RATIOS]
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as ex:
        _RATIOS.update(ex.map(one, new))
    return {p: _RATIOS[p] for p in points}


def study_works(n):
    """{corner: [GHz]} where the committed study (reports/chain.md, ideal shifter) says the n/n+1
    chain works."""
    text = open(os.path.join(REPO, "reports", "chain.md")).read()
    sec = text.split(f"## {n}/{n + 1}, ideal shifter")[1].split("\n## ")[0]
    works = {"tt": [], "ss": []}
    for ghz, w in re.findall(r"^\| (\d+\.\d+) \|.*\| ([A-Z -]+) \|$", sec, re.M):
        for c in ("tt", "ss"):
            if c.upper() in w.split():
                works[c].append(float(ghz))
    return works


@pytest.mark.parametrize("n", [4, 8])
def test_common_band_width(cells, n):
    """Unmet rows chain45/chain89_common_band: with the ideal shifter, the width of the band where
    the chain divides N/N+1 at both TT 27 C and SS 125 C (min of the upper edges - max of the lower
    edges; negative: a gap), measured at the two edges that set it today (the study's TT lower edge
    and SS upper edge, reports/chain.md): each divides N/N+1 and one 0.25 GHz grid step beyond each
    does not. The study's other edges lie beyond these (checked on the committed table)."""
    works = study_works(n)
    tt, ss = works["tt"], works["ss"]
    assert tt and ss, works
    assert tt[-1] >= ss[-1] and ss[0] <= tt[0], f"the binding edges moved: TT {tt}, SS {ss}"
    kw = (("shifter", "ideal"),)
    want = {("tt", tt[0]): True, ("tt", tt[0] - 0.25): False, ("ss", ss[-1]): True, ("ss", ss[-1] + 0.25): False}
    r = grid_ratios([(n, c, g, mc, kw) for c, g in want for mc in (0, 1)])
    got = {(c, g): [r[(n, c, g, 0, kw)], r[(n, c, g, 1, kw)]] == [n, n + 1] for c, g in want}
    assert got == want, {k: [r[(n, k[0], k[1], 0, kw)], r[(n, k[0], k[1], 1, kw)]] for k in want}
    # an edge claimed one grid step off, either way, is contradicted by a point measured above
    for c, edge, out in (("tt", tt[0], -0.25), ("ss", ss[-1], +0.25)):
        for shift in (-0.25, +0.25):
            claim = {(c, edge + shift): True, (c, edge + shift + out): False}
            assert any(got.get(k) is not None and got[k] != v for k, v in claim.items()), (c, edge, shift)
    unmet.check(f"chain{n}{n + 1}_common_band", round(ss[-1] - tt[0], 2))


def test_onchip_mode_path_at_ss(cells):
    """Unmet row chain45_onchip_ss: the 4/5 chain with jb_clkmode and a 40 fF step capacitor
    divides 4/5 at TT at 6.00-6.50 GHz; at SS 125 C it divides 4/5 at none of them."""
    kw = (("shifter", "cell"), ("cm", 40e-15))
    freqs = [6.0, 6.25, 6.5]
    r = grid_ratios([(4, c, g, mc, kw) for c in ("tt", "ss") for g in freqs for mc in (0, 1)])
    ok = {c: sum([r[(4, c, g, 0, kw)], r[(4, c, g, 1, kw)]] == [4, 5] for g in freqs) for c in ("tt", "ss")}
    assert ok["tt"] == 3, f"the on-chip path no longer divides 4/5 at TT at {freqs} GHz: {r}"
    unmet.check("chain45_onchip_ss", ok["ss"])


def test_committed_study_reports_both_chains():
    text = open(os.path.join(REPO, "reports", "chain.md")).read()
    for label, _, _ in chain.STUDY:
        assert f"## {label}" in text
    assert "| 6.00 |" in text


# ---------------------------------------------------------------- the jb_div45 and jb_div89 macros
MACROS = sorted(chain.MACROS)
_sims = {}


def run_macro(cell):
    def go(lib):
        from test_block import build_macro
        return build_macro(lib, cell, os.path.join(BUILD, cell))
    return go


# tool-lane jobs (tests/conftest.py): each macro placed, routed, signed off and extracted once
LANE = [(f"macro:{c}", run_macro(c), lambda item, c=c: f"[{c}" in item.nodeid) for c in MACROS]


def built(lib, cell):
    """cells/CELL placed and routed by OpenROAD from our cells, signed off, extracted (once)."""
    return lane(f"macro:{cell}", run_macro(cell), lib).result()


def macro_sim(lib, cell, corner):
    """The extracted macro (ideal shifter) through MC = 0, 1, 0 at its working point (once)."""
    if (cell, corner) not in _sims:
        net = built(lib, cell)[3]
        assert net, f"{cell} did not build"
        ghz = dict(chain.MACROS[cell]["points"])[corner]
        _sims[(cell, corner)] = chain.simulate_macro(net, cell, ghz * 1e9, chain.MACROS[cell]["segments"],
                                                     corner=corner, temp=chain.CORNERS[corner][1])
    return _sims[(cell, corner)]


@pytest.mark.parametrize("cell", MACROS)
def test_macro_drc_clean_and_lvs_against_hand_cdl(lib, cell):
    p, text, out, _ = built(lib, cell)
    assert p.returncode == 0 and "route 0 violations, DRC 0, LVS PASS" in text, text
    assert open(os.path.join(out, cell + ".lef")).read() == open(os.path.join(REPO, "lib", cell + ".lef")).read(), \
        f"lib/{cell}.lef differs from the regenerated macro LEF (make {cell[3:]})"


@pytest.mark.parametrize("cell,corner", [(c, k) for c in MACROS for k, _ in chain.MACROS[c]["points"]])
def test_macro_extracted_follows_mc_and_its_model(lib, cell, corner):
    """The extracted macro (ideal shifter) divides by N, then N+1, then N as MC changes, and its
    rising edges equal the Verilog model's, edge by edge."""
    n = chain.MACROS[cell]["n"]
    sim, modes = macro_sim(lib, cell, corner)
    bad, cycles, got, mdl = chain.compare_sim(sim, modes, cell, os.path.join(BUILD, f"{cell}cmp_{corner}"))
    per = [b - a for a, b in zip(got, got[1:])]
    assert n in per and n + 1 in per and len(got) >= cycles // (n + 1), per
    assert not bad, (bad, got, mdl)


# a wrong model per macro: (its source, text, replacement)
WRONG_MODEL = {
    "jb_div45": ("cells/jb_div45/jb_div45.v", "(m ? 3'd4 : 3'd3)", "(m ? 3'd5 : 3'd3)"),   # divides by 4/6
    "jb_div89": ("cells/jb_div89/jb_div89.v", ".MC(MC && q)", ".MC(MC)"),                 # MC not gated: 8/10
}


@pytest.mark.parametrize("cell", MACROS)
def test_macro_model_comparison_catches_a_wrong_model(lib, cell, tmp_path):
    """A model with a wrong modulus is caught by the same comparison."""
    tb, srcs, states, define = chain.MACROS[cell]["model"]
    path, old, new = WRONG_MODEL[cell]
    src = open(os.path.join(REPO, path)).read()
    assert path in srcs.split() and src.count(old) == 1
    bad = tmp_path / os.path.basename(path)
    bad.write_text(src.replace(old, new))
    model = (tb, " ".join(str(bad) if s == path else s for s in srcs.split()), states, define)
    corner = chain.MACROS[cell]["points"][0][0]
    sim, modes = macro_sim(lib, cell, corner)
    mism, _, _, _ = chain.compare_sim(sim, modes, cell, str(tmp_path / "w"), model=model)
    assert mism, f"a wrong model of {cell} passed"
