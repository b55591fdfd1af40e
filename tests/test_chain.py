"""Divide-by-4/5 and 8/9 around the IMP prescaler (sim/chain.py, reports/chain.md): the chains built
from the extracted cells divide by N with MC=0 and by N+1 with MC=1 at the study's working points
(the ideal offset shifter: 4/5 at 6 GHz TT 27 C and SS 125 C, 8/9 at 6 GHz TT and 5.25 GHz SS); with the shifter's step removed (lo = hi)
MC=1 no longer adds a cycle, so the count really comes from the modulus path. The jb_div45 and
jb_div89 macros (OpenROAD from our cells) are DRC clean, LVS-match their hand CDLs, and their
extracted netlists follow MC and their Verilog models edge by edge; a wrong model is caught."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

import unmet
from conftest import BUILD, REPO

sys.path.insert(0, os.path.join(REPO, "sim"))
import chain  # noqa: E402

F = 6e9


@pytest.fixture(scope="module")
def cells(signoff):
    chain.PEX = os.path.join(BUILD, "chain_pex")
    chain.extract(os.path.join(BUILD, "signoff"))
    return chain.PEX


@pytest.mark.parametrize("n,corner,ghz", [(4, "tt", 6.0), (4, "ss", 6.0), (8, "tt", 6.0), (8, "ss", 5.25)])
def test_chain_divides_in_both_modes(cells, n, corner, ghz):
    lib, temp = chain.CORNERS[corner]
    got = [chain.ratio(chain.run(ghz * 1e9, n, mc, corner=lib, temp=temp, shifter="ideal")) for mc in (0, 1)]
    assert got == [n, n + 1], f"{n}/{n + 1} at {corner}: MC=0 -> {got[0]}, MC=1 -> {got[1]}"


def test_without_the_offset_step_mc_adds_nothing(cells):
    lib, temp = chain.CORNERS["tt"]
    got = chain.ratio(chain.run(F, 4, 1, corner=lib, temp=temp, shifter="ideal", lo=0.60, hi=0.60))
    assert got == 4, f"no offset step: MC=1 should leave divide-by-4, got {got}"


def grid_ratios(points):
    """{(n, corner, ghz, mc, shifter kwargs as tuple): counted ratio} for the given points,
    run in parallel on this process's CPUs (one ngspice thread each)."""
    def one(pt):
        n, corner, ghz, mc, kw = pt
        lib, temp = chain.CORNERS[corner]
        return pt, chain.ratio(chain.run(ghz * 1e9, n, mc, corner=lib, temp=temp, **dict(kw)))
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as ex:
        return dict(ex.map(one, points))


# a window of five 0.25 GHz grid points (1 GHz, the rows' goal) around each chain's binding edges
WINDOWS = {4: [5.75 + 0.25 * i for i in range(5)], 8: [5.25 + 0.25 * i for i in range(5)]}


@pytest.mark.parametrize("n", [4, 8])
def test_common_band_width(cells, n):
    """Unmet rows chain45/chain89_common_band: with the ideal shifter, the width of the band where
    the chain divides N/N+1 at both TT 27 C and SS 125 C, measured on a 1 GHz window of the study
    grid that holds the edges which bind today (TT's lower, SS's upper). Each corner's band in the
    window must be contiguous; the width is min(upper edges) - max(lower edges), negative for a gap."""
    kw = (("shifter", "ideal"),)
    pts = [(n, c, g, mc, kw) for c in ("tt", "ss") for g in WINDOWS[n] for mc in (0, 1)]
    r = grid_ratios(pts)
    works = {c: [g for g in WINDOWS[n] if [r[(n, c, g, 0, kw)], r[(n, c, g, 1, kw)]] == [n, n + 1]]
             for c in ("tt", "ss")}
    for c, w in works.items():
        assert w, f"{n}/{n + 1} divides nowhere in {WINDOWS[n]} at {c}"
        assert len(w) == round((w[-1] - w[0]) / 0.25) + 1, f"{c}: not contiguous: {w}"
    width = min(works["tt"][-1], works["ss"][-1]) - max(works["tt"][0], works["ss"][0])
    unmet.check(f"chain{n}{n + 1}_common_band", round(width, 2))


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
_built, _sims = {}, {}


def built(lib, cell):
    """cells/CELL placed and routed by OpenROAD from our cells, signed off, extracted (once)."""
    if cell not in _built:
        from test_block import build_macro
        _built[cell] = build_macro(lib, cell, os.path.join(BUILD, cell))
    return _built[cell]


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
