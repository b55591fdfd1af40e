"""Divide-by-4/5 and 8/9 around the IMP prescaler (sim/chain.py, reports/chain.md): the chains built
from the extracted cells divide by N with MC=0 and by N+1 with MC=1 at the study's working points
(the ideal offset shifter: 4/5 at 6 GHz TT 27 C and SS 125 C, 8/9 at 6 GHz TT and 5.25 GHz SS); with the shifter's step removed (lo = hi)
MC=1 no longer adds a cycle, so the count really comes from the modulus path. The jb_div45 macro
(OpenROAD from our cells) is DRC clean, LVS-matches its hand CDL, and its extracted netlist follows
MC and its Verilog model edge by edge; a wrong model is caught."""
import os
import sys

import pytest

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


def test_committed_study_reports_both_chains():
    text = open(os.path.join(REPO, "reports", "chain.md")).read()
    for label, _, _ in chain.STUDY:
        assert f"## {label}" in text
    assert "| 6.00 |" in text


# ---------------------------------------------------------------- the jb_div45 macro
@pytest.fixture(scope="module")
def div45(lib):
    """jb_div45 placed and routed by OpenROAD from our cells, signed off, extracted."""
    from test_block import build_macro
    return build_macro(lib, "jb_div45", os.path.join(BUILD, "div45"))


def test_div45_drc_clean_and_lvs_against_hand_cdl(div45):
    p, text, out, _ = div45
    assert p.returncode == 0 and "route 0 violations, DRC 0, LVS PASS" in text, text
    assert open(os.path.join(out, "jb_div45.lef")).read() == open(os.path.join(REPO, "lib", "jb_div45.lef")).read(), \
        "lib/jb_div45.lef differs from the regenerated macro LEF (make div45)"


@pytest.mark.parametrize("corner,ghz", chain.MACRO_POINTS)
def test_div45_extracted_follows_mc_and_its_model(div45, corner, ghz):
    """The extracted macro (ideal shifter) divides by 4, then 5, then 4 as MC changes, and its rising
    edges equal the Verilog model's, edge by edge."""
    net = div45[3]
    assert net
    bad, n, cell, mdl = chain.compare_macro(net, "jb_div45", ghz * 1e9, chain.MACRO_SEGMENTS,
                                            os.path.join(BUILD, f"div45cmp_{corner}"), corner=corner,
                                            temp=chain.CORNERS[corner][1])
    per = [b - a for a, b in zip(cell, cell[1:])]
    assert 4 in per and 5 in per and len(cell) > 30, per
    assert not bad, (bad, cell, mdl)


def test_div45_model_comparison_catches_a_wrong_model(div45, tmp_path, monkeypatch):
    """A model that divides by 6 with MC = 1 is caught by the same comparison."""
    src = open(os.path.join(REPO, "cells", "jb_div45", "jb_div45.v")).read()
    bad_src = src.replace("(m ? 3'd4 : 3'd3)", "(m ? 3'd5 : 3'd3)")
    assert bad_src != src
    path = tmp_path / "jb_div45_bad.v"
    path.write_text(bad_src)
    monkeypatch.setattr(chain, "DIV45_MODEL", (chain.DIV45_MODEL[0], str(path), *chain.DIV45_MODEL[2:]))
    bad, _, _, _ = chain.compare_macro(div45[3], "jb_div45", 6e9, chain.MACRO_SEGMENTS, str(tmp_path / "w"))
    assert bad, "a divide-by-4/6 model passed"
