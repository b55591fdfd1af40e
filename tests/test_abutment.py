"""Abutment by construction (klayout/abutment.py): each row cell beside synthetic worst-case
neighbours whose shapes sit exactly at the template's side distances (half of each layer's
spacing rule; P+ Activ also the pSD enclosure, as the tap ends the pSD band), itself and its
mirror. The undamaged library is clean there (tests/test_signoff.py: the sign-off's abutment
column). Here: the distances come from the kit's rules; a shape one grid step closer to a side
than the template allows is caught in the one cell that has it, on each side and on each layer
that can be planted, while a shape exactly at the limit passes; the cost is linear in the cells."""
import os
import re

import pytest

from conftest import BUILD, PY, REPO, lane, run

ABUT = os.path.join(REPO, "klayout", "abutment.py")
# the planted faults: a test harness on a copy of the library (the product has no plant switch)
PLANTS_HARNESS = os.path.join(REPO, "tests", "abutment_plants.py")

# (cell, side, layer, grid steps past the limit): 1 must fail, 0 (exactly at it) must pass
PLANTS = [("jb_inv_x2", "left", "Metal1", 1), ("jb_buf_x2", "left", "Metal1", 0),
          ("jb_inv_x4", "right", "Activ", 1), ("jb_etspc_n", "right", "Activ", 0),
          ("jb_dff_neg", "right", "P+_Activ", 1), ("jb_tspc_lh", "right", "P+_Activ", 0),
          ("jb_tspc_ll", "left", "GatPoly", 1), ("jb_tielo", "left", "GatPoly", 0),
          ("jb_tiehi", "right", "Metal2", 1), ("jb_buf_x8", "right", "Metal2", 0),
          ("jb_etspc_p", "left", "GatPoly", 1), ("jb_aoi21_x1", "right", "Metal1", 0)]
CONTROLS = ["jb_inv_x1", "jb_imp_latch"]   # nothing planted


def table(text):
    rows = {}
    for line in text.splitlines():
        w = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(w) == 3 and w[0].startswith("jb_"):
            rows[w[0]] = (int(w[1]), w[2])
    return rows


def test_side_distances_come_from_the_kit_rules():
    p = run([PY, "-c", "import abutment, json; print(json.dumps(abutment.side_distances()))"],
            cwd=os.path.join(REPO, "klayout"))
    assert p.returncode == 0, p.stderr
    import json
    b = json.loads(p.stdout)
    rules = json.load(open(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                                        "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")))["drc_rules"]
    half = lambda r: int(-(-round(rules[r] * 1000) // 10) * 5)   # ceil(rule / 2) on the 5 nm grid
    assert b["Metal1"] == half("M1_b") and b["Activ"] == half("Act_b") and b["Metal2"] == half("Mn_b")
    assert b["GatPoly"] == half("Gat_b") and b["Via1"] == half("V1_b") and b["pSD"] == half("pSD_b")
    assert b["P+ Activ"] == max(half("Act_b"), round(rules["pSD_c"] * 1000))


def test_every_cell_keeps_the_side_distances(lib):
    """The nearest shape of each layer to each side, measured on every generated cell."""
    p = run([PY, ABUT, "sides", lib])
    assert p.returncode == 0, p.stderr
    assert "CLOSER THAN ALLOWED" not in p.stdout, p.stdout
    assert len(re.findall(r"^jb_\w+", p.stdout, re.M)) == 20, p.stdout


def run_planted(lib):
    args = [PY, PLANTS_HARNESS, "check", lib, os.path.join(BUILD, "abut_planted"),
            "--cells", ",".join([c for c, *_ in PLANTS] + CONTROLS)]
    for c, side, layer, steps in PLANTS:
        args += ["--plant", f"{c}:{side}:{layer}:{steps}"]
    return run(args)


# a tool-lane job (tests/conftest.py): one kit DRC run over the planted cells' structures
LANE = [("abut_planted", run_planted, lambda item: "caught_in_its_cell_alone" in item.nodeid)]


def test_a_shape_one_step_past_a_side_is_caught_in_its_cell_alone(lib):
    p = lane("abut_planted", run_planted, lib).result()
    rows = table(p.stdout)
    print(p.stdout)
    assert sorted(rows) == sorted([c for c, *_ in PLANTS] + CONTROLS), p.stdout + p.stderr
    failing = sorted(c for c, (n, _) in rows.items() if n)
    assert failing == sorted(c for c, _, _, steps in PLANTS if steps == 1), p.stdout
    assert p.returncode == 1, "a violation makes the check fail"
    # each caught by the rule of its own layer
    want = {"Metal1": "M1.b", "Activ": "Act.b", "P+_Activ": "pSD.c", "GatPoly": "Gat.b", "Metal2": "M2.b"}
    for c, side, layer, steps in PLANTS:
        if steps:
            assert want[layer] in rows[c][1], (c, layer, rows[c])


@pytest.mark.parametrize("arg,word", [("jb_nope:left:Metal1:1", "takes a row cell"),
                                      ("jb_inv_x1:up:Metal1:1", "side left/right"),
                                      ("jb_inv_x1:left:Metal1", "is not CELL:SIDE:LAYER:STEPS"),
                                      ("jb_inv_x1:left:Via1:1", "cannot plant on Via1")])
def test_bad_plant_is_a_one_line_error(lib, tmp_path, arg, word):
    out = tmp_path / "x"
    p = run([PY, PLANTS_HARNESS, "check", lib, str(out), "--cells", "jb_inv_x1", "--plant", arg])
    assert p.returncode != 0 and word in p.stderr, (arg, p.stderr)
    assert "Traceback" not in p.stderr and len(p.stderr.strip().splitlines()) == 1
    assert not out.exists(), "no partial output"
