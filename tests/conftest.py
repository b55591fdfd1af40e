import concurrent.futures as cf
import os
import shutil
import subprocess
import sys
import time

import pytest

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the benches of sim/ are importable by every test module (one place edits the search path)
sys.path.insert(0, os.path.join(REPO, "sim"))


def run_folder():
    """This pytest run's own folder, build/test/run-<pid>: two runs never share outputs.
    Folders of runs whose process is gone are removed first."""
    base = os.path.join(REPO, "build", "test")
    os.makedirs(base, exist_ok=True)
    for name in os.listdir(base):
        pid = name[4:] if name.startswith("run-") else ""
        if pid.isdigit() and int(pid) != os.getpid():
            try:
                os.kill(int(pid), 0)
                continue
            except ProcessLookupError:
                pass
            except PermissionError:
                continue
        shutil.rmtree(os.path.join(base, name), ignore_errors=True)
    d = os.path.join(base, f"run-{os.getpid()}")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    return d


BUILD = run_folder()
JETBIAS = os.path.join(REPO, "target", "release", "jetbias")
PY = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
SIGNOFF = os.path.join(REPO, "klayout", "signoff.py")


def run(cmd, **kw):
    return subprocess.run(cmd, capture_output=True, text=True, **kw)


@pytest.fixture(scope="session")
def lib():
    """Every generated cell: the library `make test` generated for this run (JETBIAS_LIB, shared
    with the cargo tests), else generated here."""
    shared = os.environ.get("JETBIAS_LIB")
    if shared and os.path.exists(os.path.join(shared, "jetbias.lef")):
        return shared
    out = os.path.join(BUILD, "lib")
    p = run([JETBIAS, "lib", "-o", out])
    assert p.returncode == 0, p.stderr
    return out


# ---------------------------------------------------------------- the tool lane
# The simulation tests keep both CPUs busy with their ngspice pools; the long single-process tool
# runs (kit DRC and LVS, OpenROAD, the planted-fault checks) go into one background lane, started
# with the session in the order their tests come, so that no CPU waits while one tool runs alone.
# Their tests run after the simulations (pytest_collection_modifyitems) and wait for their job.
# A test module lists its jobs in LANE: [(job name, function of the library folder, the test
# items that need it)]; only the jobs of the selected tests start.
LANE = cf.ThreadPoolExecutor(max_workers=1, thread_name_prefix="lane")
LANE_JOBS, LANE_TIMES = {}, {}
LANE_ENV = dict(os.environ, JOBS="1")   # one process per lane job (flow/block.tcl threads)


def lane(name, fn=None, *args):
    """The future of the lane job `name` (started here if it was not yet)."""
    if name not in LANE_JOBS:
        assert fn is not None, f"lane job {name} was never declared"

        def timed():
            t0 = time.time()
            try:
                return fn(*args)
            finally:
                LANE_TIMES[name] = time.time() - t0
        LANE_JOBS[name] = LANE.submit(timed)
    return LANE_JOBS[name]


def lane_jobs(item):
    """The lane jobs (name, function) the test item needs, in order: the fixtures of LANE_FIXTURES
    it uses, then its module's LANE entries."""
    out = [(f, LANE_FIXTURES[f]) for f in item.fixturenames if f in LANE_FIXTURES]
    for name, fn, needs in getattr(item.module, "LANE", []):
        if needs(item):
            out.append((name, fn))
    return out


def pytest_collection_modifyitems(session, config, items):
    """The tests that wait for a lane job run last, in the order of their first job; the others
    keep their order."""
    order = {}
    for it in items:
        for name, _ in lane_jobs(it):
            order.setdefault(name, len(order))

    def key(ix):
        i, it = ix
        jobs = [order[n] for n, _ in lane_jobs(it)]
        return (min(jobs) + 1 if jobs else 0, i)
    items[:] = [it for _, it in sorted(enumerate(items), key=key)]


@pytest.fixture(scope="session", autouse=True)
def tool_lane(request):
    """Start the lane jobs of the selected tests, in the order those tests run."""
    jobs = []
    for it in request.session.items:
        for j in lane_jobs(it):
            if j[0] not in [n for n, _ in jobs]:
                jobs.append(j)
    if jobs:
        path = request.getfixturevalue("lib")
        for name, fn in jobs:
            lane(name, fn, path)
    yield
    # a run stopped early (-x, ^C) does not start the jobs nobody waited for
    LANE.shutdown(wait=False, cancel_futures=True)


def run_signoff(path):
    return run([PY, SIGNOFF, "all", path, os.path.join(BUILD, "signoff"), "--jobs", "1",
                "--param-sets", os.path.join(REPO, "tests", "cases", "param_sets.txt")])


LANE_FIXTURES = {"signoff": run_signoff}


@pytest.fixture(scope="session")
def signoff(lib):
    """The full sign-off table: {cell: (drc_errors, lvs, body, abutment drc errors or '-')}
    (a lane job: test_signoff.py declares it)."""
    p = lane("signoff", run_signoff, lib).result()
    rows = {}
    for line in p.stdout.splitlines():
        w = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(w) >= 5 and w[0].startswith("jb_"):
            rows[w[0]] = (int(w[1]), w[2], w[3], w[4])
    for cell, (drc, lvs, body, abut) in rows.items():
        record_cell(cell, "DRC", str(drc))
        record_cell(cell, "LVS", lvs if body == "VBN" else f"{lvs} body {body}")
        record_cell(cell, "abutment", abut)
    return p, rows


@pytest.fixture(scope="session")
def wraps(lib):
    """Every cell in its sign-off row (signoff.py wrap: the same GDS the sign-off checks), without
    waiting for the sign-off's DRC and LVS."""
    out = os.path.join(BUILD, "wrap")
    p = run([PY, SIGNOFF, "wrap", lib, out])
    assert p.returncode == 0, p.stdout + p.stderr
    return out


@pytest.fixture(scope="session")
def pex(wraps):
    """jb_prescaler23 in its sign-off row, extracted with Magic (coupling capacitances)."""
    import re
    import divbench
    gds = os.path.join(wraps, "jb_prescaler23", "chk_jb_prescaler23.gds")
    net = divbench.extract(gds, "chk_jb_prescaler23", os.path.join(BUILD, "pex"))
    text = open(net).read()
    assert len(re.findall(r"sg13_lv_nmos", text)) == 3 and len(re.findall(r"sg13_lv_pmos", text)) == 3
    assert re.search(r"^C\d+ ", text, re.M), "extraction has capacitances"
    return net, "chk_jb_prescaler23"


# ---------------------------------------------------------------- CI summary
# Tests (and the fixtures above) record what they found here; pytest_terminal_summary prints
# it as a table at the end of the run (before pytest's own closing line). Only what this run
# recorded is shown, so a subset of the tests prints a subset of the table.

SUMMARY = {"cells": {}, "faults": [], "notes": []}
COLUMNS = ["DRC", "LVS", "abutment", "model TT", "model SS"]
ORDER = ["jb_inv_x1", "jb_inv_x2", "jb_inv_x4", "jb_buf_x2", "jb_buf_x8", "jb_tiehi", "jb_tielo",
         "jb_aoi21_x1", "jb_etspc_n", "jb_etspc_p", "jb_tspc_lh", "jb_tspc_ll", "jb_dff_neg",
         "jb_mobius_div2", "jb_imp_latch", "jb_prescaler23", "jb_tspc23_ref", "jb_div45", "jb_div89", "jb_clkmode",
         "jb_tap", "jb_endcap", "jb_fill_x1", "jb_fill_x2", "jb_fill_x4"]
NO_DEVICE = ("jb_tap", "jb_endcap", "jb_fill_x1", "jb_fill_x2", "jb_fill_x4")

# model comparisons and the DC test that live in other test files: (file::test, cell, columns)
OUTCOMES = [
    ("test_prescaler.py::test_model_agrees_edge_by_edge[tt]", "jb_prescaler23", ["model TT"]),
    ("test_prescaler.py::test_model_agrees_edge_by_edge[ss]", "jb_prescaler23", ["model SS"]),
    ("test_block.py::test_reference_divider_extracted_divides_and_matches_model[tt-27]", "jb_tspc23_ref", ["model TT"]),
    ("test_block.py::test_reference_divider_extracted_divides_and_matches_model[ss-125]", "jb_tspc23_ref", ["model SS"]),
    ("test_block.py::test_reference_divider_drc_clean_and_lvs_against_hand_cdl", "jb_tspc23_ref", ["DRC", "LVS"]),
    ("test_chain.py::test_macro_drc_clean_and_lvs_against_hand_cdl[jb_div45]", "jb_div45", ["DRC", "LVS"]),
    ("test_chain.py::test_macro_extracted_follows_mc_and_its_model[jb_div45-tt-6.0]", "jb_div45", ["model TT"]),
    ("test_chain.py::test_macro_drc_clean_and_lvs_against_hand_cdl[jb_div89]", "jb_div89", ["DRC", "LVS"]),
    ("test_chain.py::test_macro_extracted_follows_mc_and_its_model[jb_div89-tt-6.125]", "jb_div89", ["model TT"]),
    ("test_clkmode_dc.py::test_dc_levels_at_every_corner_and_temperature", "jb_clkmode", ["model TT", "model SS"]),
    ("test_clkmode.py::test_clkmode_drc_clean", "jb_clkmode", ["DRC"]),
    ("test_clkmode.py::test_clkmode_lvs_pass_with_intended_devices", "jb_clkmode", ["LVS"]),
]
# damaged copies whose tests live elsewhere: (file::test, fault, cell, catching check)
FAULT_OUTCOMES = [
    ("test_block.py::test_lef_pin_moved_off_its_shape_is_caught", "LEF pin moved off its shape", "jb_inv_x1",
     "OpenROAD droute"),
    ("test_libcheck.py::test_case_copies_are_rejected_naming_cell_and_entry",
     "Liberty transitions halved / input capacitance doubled (case)", "jb_buf_x8, jb_inv_x1", "Liberty check"),
    ("test_libcheck.py::test_fastest_record_for_the_slowest_is_rejected",
     "characterizer keeping the fastest record (test bug)", "jb_etspc_n", "Liberty check"),
    ("test_prescaler.py::test_model_comparison_catches_a_wrong_model", "prescaler model with MODE inverted",
     "jb_prescaler23", "model"),
    ("test_prescaler.py::test_imp_inputs_swapped_break_division_by_3", "IMP inputs swapped (schematic)",
     "jb_prescaler23", "ratio sim"),
    ("test_views.py::test_lef_cover_catches_a_missing_strap", "LEF without a drawn VSS strap", "jb_inv_x1",
     "LEF cover"),
    ("test_pcell_layout.py::test_produce_raising_again_is_caught", "PCell produce() raising a refusal (empty cell name)",
     "jb_inv", "case c-pcell-bad-value"),
    ("test_chain.py::test_macro_model_comparison_catches_a_wrong_model[jb_div45]", "chain model dividing by 4/6",
     "jb_div45", "model"),
    ("test_chain.py::test_macro_model_comparison_catches_a_wrong_model[jb_div89]", "chain model with MC not gated",
     "jb_div89", "model"),
    ("test_clkmode_dc.py::test_rppd_contact_removed_fails_dc_test", "rppd contact removed", "jb_clkmode", "DC test"),
    ("test_clkmode_dc.py::test_mode_switch_swapped_fails_dc_test", "MODE switch gate/drain swapped", "jb_clkmode",
     "DC test"),
]
OUTCOME_WORD = {"jb_clkmode": {"model TT": "DC test", "model SS": "DC test"}}


def record_cell(cell, check, value):
    SUMMARY["cells"].setdefault(cell, {})[check] = value


def record_fault(fault, cell, caught_by, expected):
    SUMMARY["faults"].append((fault, cell, list(caught_by), list(expected)))


# ---------------------------------------------------------------- time per test family
# Wall time and CPU time (this process and the tools it ran) per test file, printed at the end of
# the run (never committed: times vary). A family is a test file; its fixtures' set-up counts
# where it first ran.
FAMILY = {}


def _cpu():
    import resource
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    import time
    t0, c0 = time.time(), _cpu()
    yield
    fam = item.nodeid.split("::")[0].split("/")[-1]
    w, c, n = FAMILY.get(fam, (0.0, 0.0, 0))
    FAMILY[fam] = (w + time.time() - t0, c + _cpu() - c0, n + 1)


def family_lines():
    if not FAMILY:
        return []
    rows = sorted(FAMILY.items(), key=lambda x: -x[1][0])
    tw, tc = sum(v[0] for _, v in rows), sum(v[1] for _, v in rows)
    out = [f"{'family':<24} {'tests':>5} {'wall s':>8} {'CPU s':>8}"]
    out += [f"{f:<24} {n:>5} {w:>8.0f} {c:>8.0f}" for f, (w, c, n) in rows]
    out.append(f"{'(all)':<24} {sum(v[2] for _, v in rows):>5} {tw:>8.0f} {tc:>8.0f}")
    if LANE_TIMES:
        out.append("tool lane (beside the tests above; its CPU is counted where each job ended): "
                   + ", ".join(f"{k} {v:.0f} s" for k, v in LANE_TIMES.items()))
    return out


def pytest_runtest_logreport(report):
    if report.when != "call" and not (report.when == "setup" and report.outcome != "passed"):
        return
    for suffix, cell, cols in OUTCOMES:
        if report.nodeid.endswith(suffix):
            word = {"passed": "pass", "failed": "FAIL", "skipped": "skip"}[report.outcome]
            for col in cols:
                what = OUTCOME_WORD.get(cell, {}).get(col)
                record_cell(cell, col, f"{what} {word}" if what else word)
    for suffix, fault, cell, check in FAULT_OUTCOMES:
        if report.nodeid.endswith(suffix):
            by = [check] if report.outcome == "passed" else [] if report.when == "call" else ["(test error)"]
            record_fault(fault, cell, by, [check])


def summary_lines():
    cells = SUMMARY["cells"]
    lines = []
    if cells:
        names = [c for c in ORDER if c in cells] + sorted(c for c in cells if c not in ORDER and "__p" not in c)
        variants = sorted(c for c in cells if "__p" in c)
        rows = []
        for c in names:
            r = cells[c]
            dflt = "no device" if c in NO_DEVICE else "-"
            rows.append([c] + [r.get(k, "-" if k in ("DRC", "LVS", "abutment") else dflt) for k in COLUMNS])
        wid = [max(len(x[i]) for x in rows + [["cell"] + COLUMNS]) for i in range(len(COLUMNS) + 1)]
        fmt = lambda x: "  ".join(v.ljust(w) for v, w in zip(x, wid)).rstrip()
        lines += [fmt(["cell"] + COLUMNS), fmt(["-" * w for w in wid])] + [fmt(x) for x in rows]
        if variants:
            good = [v for v in variants if cells[v].get("DRC") == "0" and cells[v].get("LVS") == "PASS"
                    and cells[v].get("abutment") == "0"]
            bad = [v for v in variants if v not in good]
            lines.append(f"parameter sets: {len(good)} of {len(variants)} DRC 0, LVS PASS and abutment 0"
                         + (f"; not: {', '.join(bad)}" if bad else ""))
    if SUMMARY["faults"]:
        if lines:
            lines.append("")
        rows = [["fault", "cell", "caught by", "expected"]]
        for fault, cell, by, exp in SUMMARY["faults"]:
            by_s = "+".join(by) if by else ("passes" if not exp else "NOT CAUGHT")
            rows.append([fault, cell, by_s, "+".join(exp) if exp else "(must pass)"])
        wid = [max(len(x[i]) for x in rows) for i in range(4)]
        fmt = lambda x: "  ".join(v.ljust(w) for v, w in zip(x, wid)).rstrip()
        lines += [fmt(rows[0]), fmt(["-" * w for w in wid])] + [fmt(x) for x in rows[1:]]
    lines += SUMMARY["notes"]
    return lines


@pytest.hookimpl(trylast=True)   # after the slowest-durations table: the unmet list comes last
def pytest_terminal_summary(terminalreporter, exitstatus, config):
    lines = summary_lines()
    if lines:
        terminalreporter.write_sep("=", "jetbias summary (this run)")
        for line in lines:
            terminalreporter.write_line(line)
    fam = family_lines()
    if fam:
        terminalreporter.write_sep("=", "time per test family (this run; CPU: this process and the tools it ran)")
        for line in fam:
            terminalreporter.write_line(line)
    # nothing is skipped or expected to fail: an unmet figure is a row of UNMET.md
    import unmet
    for kind in unmet.NOT_RUN:
        for rep in terminalreporter.stats.get(kind, []):
            terminalreporter.write_line(f"NOT ALLOWED ({kind}): {rep.nodeid}: a figure not met is a row of UNMET.md")
    rows = unmet.rows()
    terminalreporter.write_sep("=", f"unmet figures (UNMET.md): {len(rows)} row(s); no release while any")
    for line in unmet.table_lines():
        terminalreporter.write_line(line)


def pytest_sessionfinish(session, exitstatus):
    import unmet
    rep = session.config.pluginmanager.get_plugin("terminalreporter")
    if rep is not None and any(rep.stats.get(k) for k in unmet.NOT_RUN) and session.exitstatus == 0:
        session.exitstatus = 1
