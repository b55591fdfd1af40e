"""Each report whose figures come from ngspice decks ends with '## Bench: the decks of one point':
every line of the decks of one representative point, built by the same deck functions its
generator runs (`bench_lines` of sim/prescaler_report.py, refdiv_report.py, div2_report.py,
tempmap.py, mc.py, clkmode.py). The committed report must hold exactly the section the code
builds from this run's netlists, just before its closing 'Regenerate' paragraph; a deck function
that gains one element (a planted 1 fF capacitor), a section with one line garbled or one line
left out, and a report without the section each fail the comparison. No ngspice run: the decks
are built, not simulated."""
import os

import pytest

from conftest import BUILD, REPO

import clkmode  # noqa: E402
import div2_report  # noqa: E402
import divbench  # noqa: E402
import mc  # noqa: E402
import prescaler as ps  # noqa: E402
import prescaler_report  # noqa: E402
import refdiv_report  # noqa: E402
import tempmap  # noqa: E402
from test_clkmode_dc import extracted  # noqa: E402  (the kit-LVS extraction of jb_clkmode, as CI gets it)

HEADING = "## Bench: the decks of one point"
# report -> the paragraph that closes it, right after the bench section
CLOSING = {"prescaler23.md": "Regenerate with `make sim`.", "refdiv.md": "Regenerate with `make refdiv`",
           "div2.md": "Regenerate with `make div2`.", "tempmap.md": "Regenerate: `make tempmap`",
           "mc.md": "Regenerate: `make mc`", "clkmode.md": "Regenerate with `make modecell`."}


@pytest.fixture(scope="module")
def nets(pex, wraps, lib):
    """The netlists the sections are built from: jb_prescaler23 (the `pex` fixture),
    jb_mobius_div2 extracted in its sign-off row (divbench.extract: from the extraction cache when
    this layout was extracted already), jb_clkmode by the kit's LVS deck as ngspice reads it."""
    mob = divbench.extract(os.path.join(wraps, "jb_mobius_div2", "chk_jb_mobius_div2.gds"), "chk_jb_mobius_div2",
                           os.path.join(BUILD, "bench_sections"))
    p, clk = extracted(os.path.join(lib, "jb_clkmode.gds"), "bench_sections")
    assert p.returncode == 0 and "LVS PASS" in p.stdout, p.stdout + p.stderr
    return {"ps": pex, "mobius": mob, "clkmode": clk}


def sections(nets):
    """{report: the section its generator's bench_lines builds from `nets`}."""
    net, sub = nets["ps"]
    return {"prescaler23.md": prescaler_report.bench_lines(net, sub),
            "refdiv.md": refdiv_report.bench_lines(net),
            "div2.md": div2_report.bench_lines(nets["mobius"]),
            "tempmap.md": tempmap.bench_lines(net, sub),
            "mc.md": mc.bench_lines(net, sub, "both", mc.BASE),
            "clkmode.md": clkmode.bench_lines(nets["clkmode"], net, sub)}


def problems(text, lines, closing):
    """What keeps `text` (a report) from holding exactly the section `lines` once, as its last
    section before the paragraph `closing`: [] when it does."""
    want = "\n".join(lines)
    if not lines or lines[0] != HEADING:
        return [f"the code's section does not open with '{HEADING}'"]
    n = text.count(HEADING)
    if n != 1:
        return [f"the report holds {n} sections '{HEADING}'"]
    at = text.index(HEADING)
    out = []
    if text[at:at + len(want)] != want:
        got = text[at:].split("\n")
        diff = next((i for i, (a, b) in enumerate(zip(got, lines)) if a != b), min(len(got), len(lines)))
        out.append(f"line {diff + 1} of the section differs: report {got[diff] if diff < len(got) else None!r}, "
                   f"code {lines[diff] if diff < len(lines) else None!r}")
    elif not text[at + len(want):].startswith("\n" + closing):
        out.append(f"the section is not followed by '{closing}'")
    if not text[:at].endswith("\n\n"):
        out.append("the section does not follow a blank line")
    return out


def committed(name):
    return open(os.path.join(REPO, "reports", name)).read()


@pytest.mark.parametrize("name", sorted(CLOSING))
def test_report_holds_the_section_its_code_builds(nets, name):
    """The committed report holds exactly its generator's bench section (make the report again,
    or its section from the generator's bench_lines, when a deck changes)."""
    lines = sections(nets)[name]
    assert lines[0] == HEADING and "```spice" in lines
    assert problems(committed(name), lines, CLOSING[name]) == []


def test_the_decks_state_their_loads(nets):
    """The loads the report text states are elements of the decks shown: 2 fF on the load
    inverter's output in the runs of `simulate` (refdiv's C(CK), prescaler23's model comparison)
    and in clkmode's driving run, none in a band point; and each report's sentence says so."""
    s = {k: "\n".join(v) for k, v in sections(nets).items()}
    assert f"CLOAD qb 0 {ps.SIM_OUT_FF}f" in s["refdiv.md"] and f"CLOAD qb 0 {ps.SIM_OUT_FF}f" in s["prescaler23.md"]
    assert f"CLQ qb 0 {clkmode.LOAD_OUT_FF}f" in s["clkmode.md"]
    for name in ("div2.md", "tempmap.md", "mc.md"):
        assert "\nC" not in s[name].split("```spice", 1)[1], name   # no capacitor in a band point's deck
    assert (f"(2 C w A / pi), in a run of its own whose load inverter carries {ps.SIM_OUT_FF} fF on its output"
            in committed("refdiv.md"))
    assert f"its load inverter carries {ps.SIM_OUT_FF} fF on its output" in committed("prescaler23.md")
    assert (f"The prescaler's Q drives one kit sg13g2_inv_1 with {clkmode.LOAD_OUT_FF} fF on that inverter's "
            "output (CLQ)") in committed("clkmode.md")


def plant(monkeypatch, module, name):
    """A deck function of `module` that adds one element (a 1 fF capacitor) to every deck it
    builds (for die_lines: to the die's model lines)."""
    orig = getattr(module, name)
    if name == "die_lines":
        monkeypatch.setattr(module, name, lambda *a, **k: orig(*a, **k) + ["CPLANT q 0 1f"])
    else:
        monkeypatch.setattr(module, name,
                            lambda *a, **k: orig(*a, **k).replace("\n.control\n", "\nCPLANT q 0 1f\n.control\n", 1))


PLANTS = [("prescaler23.md", ps, "bench_deck"), ("prescaler23.md", ps, "simulate_deck"),
          ("refdiv.md", ps, "bench_deck"), ("refdiv.md", ps, "simulate_deck"),
          ("div2.md", ps, "bench_deck"), ("tempmap.md", ps, "bench_deck"),
          ("mc.md", ps, "bench_deck"), ("mc.md", mc, "die_lines"),
          ("clkmode.md", clkmode, "dc_deck"), ("clkmode.md", clkmode, "ac_deck"), ("clkmode.md", clkmode, "tran_deck")]


@pytest.mark.parametrize("name,module,fn", PLANTS, ids=[f"{n[:-3]}-{f}" for n, _, f in PLANTS])
def test_a_deck_with_one_more_element_fails_the_committed_report(nets, monkeypatch, name, module, fn):
    """One 1 fF capacitor planted in one deck function (on this test's copy of the module state,
    never in the product): the section the code now builds holds it, and the committed report no
    longer matches."""
    plant(monkeypatch, module, fn)
    lines = sections(nets)[name]
    assert "CPLANT q 0 1f" in lines, f"the planted element did not reach {name}'s section"
    assert problems(committed(name), lines, CLOSING[name]), f"{name} matched a deck with a planted capacitor"


@pytest.mark.parametrize("name", sorted(CLOSING))
def test_a_garbled_or_missing_section_fails(nets, name):
    """Copies of the committed report: one deck line changed, one deck line left out, the section
    removed, the section twice, the section moved after the closing paragraph: each fails."""
    lines = sections(nets)[name]
    text = committed(name)
    sec = "\n".join(lines)
    deck = lines.index("```spice") + 2          # a line inside the first deck (after its title line)
    changed = sec.replace("\n" + lines[deck] + "\n", "\n" + lines[deck] + " \n", 1)
    dropped = sec.replace("\n" + lines[deck] + "\n", "\n", 1)
    closing = CLOSING[name]
    tail = text[text.index("\n" + closing):]
    copies = {"changed": text.replace(sec, changed), "dropped": text.replace(sec, dropped),
              "removed": text.replace(sec + "\n", ""), "twice": text.replace(sec, sec + "\n" + sec),
              "moved": text.replace(sec + "\n", "").replace(tail, tail + "\n" + sec)}
    for kind, bad in copies.items():
        assert bad != text, kind
        assert problems(bad, lines, closing), f"{name}: a report with its section {kind} passed"
    assert problems(text, lines, closing) == []


def test_a_tempmap_subset_report_has_the_section(tmp_path):
    """`make tempmap TEMPS=150 CORNERS=tt` on the made-up points of tests/test_tempmap.py (no
    ngspice run): the subset's report ends with the same section, built from the netlist it ran,
    before its 'Made by' paragraph."""
    from test_tempmap import FAKE_NET, run_make_tempmap
    p, _ = run_make_tempmap(tmp_path, TEMPS="150", CORNERS="tt")
    assert p.returncode == 0, p.stderr[-2000:]
    md = open(tmp_path / "subset" / "tempmap.md").read()
    assert problems(md, tempmap.bench_lines(FAKE_NET, "ROW"), "Made by `make tempmap TEMPS=150") == []


# ---------------------------------------------------------------- the reports without a closing paragraph

import etspc23_explore  # noqa: E402
import rowcells_compare  # noqa: E402


def tail_sections(wraps):
    """{report: section} of the two reports whose bench section is their last (no closing line)."""
    return {"etspc23_explore.md": etspc23_explore.bench_lines(), "rowcells.md": rowcells_compare.bench_lines(wraps)}


def test_etspc23_and_rowcells_end_with_the_decks_their_code_builds(wraps):
    """reports/etspc23_explore.md (whose set-up paragraph is `etspc23_explore.setup_text`) and
    reports/rowcells.md end with exactly the section their generators build."""
    for name, lines in tail_sections(wraps).items():
        assert committed(name).endswith("\n\n" + "\n".join(lines) + "\n"), f"reports/{name}: bench section differs"
    assert etspc23_explore.setup_text() in committed("etspc23_explore.md").split("\n")


def test_a_deck_element_added_to_etspc23_or_rowcells_fails(wraps, monkeypatch):
    """A 1 fF capacitor planted in each deck function (run_point_deck, rowcells' deck_of): the
    committed report no longer holds the section."""
    real_point, real_row = divbench.run_point_deck, rowcells_compare.deck_of
    monkeypatch.setattr(divbench, "run_point_deck",
                        lambda *a, **k: real_point(*a, **k).replace(".tran", "CPLANT x 0 1f\n.tran", 1))
    monkeypatch.setattr(rowcells_compare, "deck_of",
                        lambda *a, **k: real_row(*a, **k).replace(".tran", "CPLANT x 0 1f\n.tran", 1))
    for name, lines in tail_sections(wraps).items():
        assert "CPLANT x 0 1f" in lines
        assert not committed(name).endswith("\n\n" + "\n".join(lines) + "\n"), name
