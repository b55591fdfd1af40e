"""Planted faults (tests/faults.py): each damaged copy must be caught, by the expected
check; the undamaged wrappers of the same cells (the control) must pass.

This is the one home of the damaged-copy tests that used to be in test_signoff.py
(undamaged control, nBuLay removed, ring gap, VBN via removed) and of the IMP
latch's A/B swap of test_primitives.py. Each fault with a limit sits one step past
it (spacing one 5 nm grid step below the rule, W or L one 0.001 um CDL step either
way), and its partner exactly at the limit must pass. The runner makes every copy
and runs the kit's DRC / LVS on them; each test reads its rows.
"""
import json
import os
import re

import pytest

from conftest import BUILD, PY, REPO, SIGNOFF, lane, record_fault, run

FAULTS = os.path.join(REPO, "tests", "faults.py")


def run_faults(lib):
    out = os.path.join(BUILD, "faults")
    js = os.path.join(out, "faults.json")
    if os.path.exists(js):
        os.remove(js)
    return run([PY, FAULTS, "run", lib, out, "--jobs", "1", "--json", js, "--report", os.path.join(out, "faults.md")]), js


# a tool-lane job (tests/conftest.py): every damaged copy through the kit's DRC and LVS, one at a time
LANE = [("faults", run_faults, lambda item: "faults" in item.fixturenames)]


@pytest.fixture(scope="session")
def faults(lib):
    p, js = lane("faults", run_faults, lib).result()
    assert os.path.exists(js), p.stdout + p.stderr
    data = json.load(open(js))
    print(p.stdout)
    rows = {}
    for r in data["rows"]:
        key = r["id"] if r["id"] != "control" else "control:" + r["cell"]
        res = {}
        for x in r["results"]:
            res[x["check"]] = x
        rows[key] = dict(r, res=res)
        record_fault(r["fault"], r["cell"], r["caught_by"], r["expected"])
    return p, rows


def drc_rules(rows, fid):
    return rows[fid]["res"]["drc"]["rules"]


def lvs(rows, fid):
    return rows[fid]["res"]["lvs"]


def kit_rule(name):
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                        "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    return json.load(open(path))["drc_rules"][name]


@pytest.mark.parametrize("cell", ["jb_inv_x1", "jb_imp_latch"])
def test_undamaged_control_passes(faults, cell):
    p, rows = faults
    r = rows["control:" + cell]
    assert r["res"]["drc"]["rules"] == {}, r["detail"]
    assert r["res"]["lvs"]["pass"], r["detail"]
    assert r["res"]["lvs"]["body"] == ["VBN"], r["detail"]


SPACING = [("1_m1_space", "1_m1_space_at", "M1.b"), ("1_gat_space", "1_gat_space_at", "Gat.b")]


@pytest.mark.parametrize("fid,partner,rule", SPACING)
def test_spacing_one_step_below_rule_flagged_by_drc(faults, fid, partner, rule):
    p, rows = faults
    # one grid step below the kit's value (read from its rule JSON, not retyped): that rule alone, once
    assert drc_rules(rows, fid) == {rule: 1}, rows[fid]["detail"]
    limit, grid = round(kit_rule(rule.replace(".", "_")) * 1000), round(kit_rule("grid") * 1000)
    m = re.search(r"-> (\d+) nm < " + re.escape(rule) + r" (\d+) nm", rows[fid]["damage"])
    assert m and int(m.group(2)) == limit and int(m.group(1)) == limit - grid, rows[fid]["damage"]


@pytest.mark.parametrize("fid,partner,rule", SPACING)
def test_spacing_exactly_at_rule_passes_drc(faults, fid, partner, rule):
    p, rows = faults
    r = rows[partner]
    assert r["partner_of"] == fid and r["passes"], r["detail"]
    assert drc_rules(rows, partner) == {}, r["detail"]
    limit = round(kit_rule(rule.replace(".", "_")) * 1000)
    assert re.search(rf"-> {limit} nm = {re.escape(rule)} {limit} nm", r["damage"]), r["damage"]
    # the partner moves the same edge as its fault, one grid step less
    edge = lambda d: re.search(r"edge \(([^)]*)\) of the shape at \(([^)]*)\)", d).groups()
    assert edge(r["damage"]) == edge(rows[fid]["damage"]), (r["damage"], rows[fid]["damage"])


def test_only_contact_of_a_node_removed_fails_lvs(faults):
    p, rows = faults
    r = lvs(rows, "2_cont_only")
    assert not r["pass"], r
    # the input's gate lost its only contact: pin A no longer reaches the devices
    assert "'A'" in r["detail"], r["detail"]


def test_imp_latch_a_b_swapped_fails_lvs(faults):
    p, rows = faults
    r = lvs(rows, "3_ab_swap")
    assert not r["pass"], r
    assert "Port mismatch 'A' vs. 'B'" in r["detail"], r["detail"]


def test_internal_net_cut_fails_lvs(faults):
    p, rows = faults
    r = lvs(rows, "4_inner_cut")
    assert not r["pass"], r
    assert "schematic nets unmatched" in r["detail"], r["detail"]


def test_body_bias_contact_removed_fails_lvs(faults):
    p, rows = faults
    r = lvs(rows, "5_vbn_via")
    assert not r["pass"], r
    assert r["body"] != ["VBN"], r


def test_gap_in_isolation_ring_caught_by_drc_and_lvs(faults):
    p, rows = faults
    assert drc_rules(rows, "6_ring").get("NW.b", 0) >= 1, rows["6_ring"]["detail"]
    r = lvs(rows, "6_ring")
    assert not r["pass"], r
    assert r["body"] in (["SUB|VBN"], ["VBN|SUB"]), r


def test_without_nbulay_body_joins_substrate_and_lvs_fails(faults):
    p, rows = faults
    r = lvs(rows, "6_nbulay")
    assert not r["pass"], r
    assert r["body"] in (["SUB|VBN"], ["VBN|SUB"]), r


@pytest.mark.parametrize("fid,what", [("7_cdl_w_up", "W 0.70u -> 0.701u"), ("7_cdl_w_down", "W 0.70u -> 0.699u"),
                                      ("7_cdl_l_up", "L 0.13u -> 0.131u"), ("7_cdl_l_down", "L 0.13u -> 0.129u")])
def test_cdl_width_or_length_one_step_off_fails_lvs(faults, fid, what):
    # the kit's LVS compares MOS W and L exactly: one CDL step (0.001 um) either way fails
    p, rows = faults
    assert what in rows[fid]["damage"], rows[fid]["damage"]
    r = lvs(rows, fid)
    assert not r["pass"], r
    assert "devices unmatched" in r["detail"], r["detail"]


def test_cdl_width_and_length_at_their_exact_values_pass_lvs(faults):
    p, rows = faults
    r = rows["7_cdl_wl_at"]
    assert "W 0.70u -> 0.700u" in r["damage"] and "L 0.13u -> 0.130u" in r["damage"], r["damage"]
    assert lvs(rows, "7_cdl_wl_at")["pass"] and lvs(rows, "7_cdl_wl_at")["body"] == ["VBN"], r["detail"]


@pytest.mark.parametrize("fid,pair", [("7_port_swap_bias", "VBN and VNW"), ("7_port_swap_io", "CK and Q")])
def test_two_ports_swapped_on_the_subckt_line_fail_lvs(faults, fid, pair):
    # the wrapper instances the cell in its documented pin order, not its .SUBCKT line's; the
    # partner is the control (the committed lines), which passes
    p, rows = faults
    assert pair in rows[fid]["damage"], rows[fid]["damage"]
    assert not lvs(rows, fid)["pass"], rows[fid]["detail"]
    assert rows["control:" + rows[fid]["cell"]]["passes"]


def test_cdl_gate_nets_swapped_fails_lvs(faults):
    p, rows = faults
    r = lvs(rows, "7_cdl_swap")
    assert not r["pass"], r
    assert "devices unmatched" in r["detail"], r["detail"]


@pytest.mark.parametrize("fid", ["8_rule_override", "8_rule_json"])
def test_broken_rule_value_generator_reports_unsat_naming_it(faults, fid):
    p, rows = faults
    g = rows[fid]["res"]["gen"]
    assert g["rc"] != 0, g
    assert re.search(r"unsat: rules in conflict:.*\bM1_b\b", g["stderr"]), g["stderr"]
    assert g["written"] == [], g


def test_every_fault_caught_and_table_written(faults):
    p, rows = faults
    assert p.returncode == 0, p.stdout + p.stderr
    table = open(os.path.join(BUILD, "faults", "faults.md")).read()
    for r in rows.values():
        assert r["fault"] in table
    assert "NOT CAUGHT" not in table and "(tests/test_block.py)" in table and "(tests/test_libcheck.py)" in table
    assert re.search(r"total \d+ s", p.stdout), p.stdout


def test_control_is_the_signoff_wrapper(faults, lib):
    # the control the faults are compared with is exactly what `signoff.py wrap` makes
    for cell in ("jb_inv_x1", "jb_imp_latch"):
        out = os.path.join(BUILD, "faults_wrap")
        p = run([PY, SIGNOFF, "wrap", lib, out, "--cell", cell])
        assert p.returncode == 0, p.stderr
        a = os.path.join(out, cell, f"chk_{cell}.gds")
        b = os.path.join(BUILD, "faults", "control", cell, f"chk_{cell}.gds")
        code = ("import klayout.db as kdb, sys\n"
                "la, lb = kdb.Layout(), kdb.Layout(); la.read(sys.argv[1]); lb.read(sys.argv[2])\n"
                "print(kdb.LayoutDiff().compare(la, lb))\n")
        p = run([PY, "-c", code, a, b])
        assert p.stdout.strip() == "True", p.stdout + p.stderr
        assert open(a[:-4] + ".cdl").read() == open(b[:-4] + ".cdl").read()
