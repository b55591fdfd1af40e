"""A simulation that ngspice cuts short is an error, never a point that fails to divide.

Case c-aborted-run (tests/fixtures/c-aborted-run/, its README): the extracted jb_prescaler23 row, and
the same netlist with a step into an ideal diode that makes ngspice stop the transient at 20 ns
("Timestep too small ... tran simulation(s) aborted"). Every bench of sim/ runs ngspice through
divbench.run_ngspice and reads its waveform through divbench.read_wave: an aborted run, a nonzero
exit or a waveform short of the .tran stop time raises divbench.SimulationError naming the point and
the cause; no ratio, power, level or band is taken from it and no point cache stores it. The gates
that need a point to fail (one step beyond a band's edge, a map claimed to have no band, a chain
point) raise instead of counting the cut run as that failure. Cost: about 10 s on 2 cores (the
extracted prescaler at 7 GHz once, about 1.5 s; each aborted run stops at 20 ns, about 0.5 s).
"""
import json
import os
import shutil
import sys

import pytest

from conftest import REPO, run   # conftest puts sim/ on the search path
import divbench
import prescaler as ps
import tempmap
import chain
import charlib
import clkmode

CASE = os.path.join(REPO, "tests", "fixtures", "c-aborted-run")
ABORTS = os.path.join(CASE, "prescaler_aborts_at_20ns.spice")
GOOD = os.path.join(CASE, "prescaler_extracted.spice")
CUT = ("did not reach its end", "aborted")


def cut(e):
    """The error says the simulation did not reach its end because ngspice aborted it."""
    text = str(e)
    return all(w in text for w in CUT) and "\n" not in text


def test_case_command_is_an_error_not_a_verdict():
    """The case's command: the aborting netlist ends with an error on one line (no ratio, no supply
    figure); the extracted one divides by 2."""
    p = run([sys.executable, os.path.join(REPO, "sim", "prescaler.py"), "point", ABORTS, "ROW", "7.0",
             "--offset", "0.6"], cwd=REPO)
    assert p.returncode != 0, p.stdout
    out = p.stdout + p.stderr
    assert "did not reach its end" in p.stderr and "aborted" in p.stderr and "Timestep too small" in p.stderr, out
    assert "ratio" not in out and "supply" not in out and "uW" not in out, out
    assert "Traceback" not in p.stderr and len(p.stderr.strip().splitlines()) == 1, p.stderr
    p = run([sys.executable, os.path.join(REPO, "sim", "prescaler.py"), "point", GOOD, "ROW", "7.0",
             "--offset", "0.6"], cwd=REPO)
    assert p.returncode == 0 and "ratio 2 " in p.stdout, p.stdout + p.stderr


def plain_deck(netlist, stop_ns, control):
    return (f"* aborted-run check\n.lib cornerMOSlv.lib mos_tt\n.include {netlist}\nVDD vdd 0 1.2\nVBN vbn 0 0\n"
            f"VCK ck 0 SIN(0.6 0.6 2e9)\nX1 vdd 0 ck q vbn vdd ROW\n.tran 10p {stop_ns}n\n.control\n{control}.endc\n.end\n")


def chain_deck(netlist):
    """chain.deck's place in chain.run taken by one prescaler row and its load inverter (node y)."""
    def deck(f, n, mc, corner="tt", **kw):
        T = 1.0 / f
        return (f"* chain point on the case's netlist\n.lib cornerMOSlv.lib mos_tt\n.include {netlist}\n"
                f".include {ps.KIT_CELLS}\nVDD vdd 0 1.2\nVBN vbn 0 0\nVCK ck 0 SIN(0.6 0.6 {f})\n"
                f"X1 vdd 0 ck q vbn vdd ROW\nXLOAD y q vdd 0 sg13g2_inv_1\n.tran {T / 50} {200 * T}\n"
                ".control\nrun\nwrdata out.txt v(q) v(y)\n.endc\n.end\n"), T
    return deck


ENTRY = {
    "prescaler.simulate (chain.window, chain.simulate_macro, refdiv)":
        lambda: ps.simulate(ABORTS, "ROW", 7e9, 0.6, periods=200),
    "prescaler.bench (band points: tempmap, mc, div2, refdiv, prescaler report)":
        lambda: ps.bench(ABORTS, "ROW", 7e9, 0.6, 2, loads=("inv",)),
    "prescaler.bench with the chain load":
        lambda: ps.bench(ABORTS, "ROW", 7e9, 0.6, 2),
    "divbench.run_point (etspc23 exploration)":
        lambda: divbench.run_point(ABORTS, "ROW", {}, 2e9, 2, out="Q"),
    "charlib.ngspice (Liberty, model comparison)":
        lambda: charlib.ngspice(plain_deck(ABORTS, 30, "@CONTROL@").replace("@CONTROL@\n", "@CONTROL@"),
                                ["v(q)"], what="aborted-run check"),
    "clkmode.run_deck":
        lambda: clkmode.run_deck(plain_deck(ABORTS, 30, "run\nwrdata w.txt v(q)\n"), "aborted-run check",
                                 files=("w.txt",)),
}


@pytest.mark.parametrize("name", sorted(ENTRY))
def test_every_bench_raises_on_the_aborting_netlist(name):
    with pytest.raises(divbench.SimulationError) as e:
        ENTRY[name]()
    assert cut(e.value), str(e.value)


def test_chain_point_raises(monkeypatch):
    """chain.run (the chain study's point) on the aborting netlist raises; on the extracted one it
    returns a ratio (the same path, so the patched deck is a real chain.run input)."""
    monkeypatch.setattr(chain, "deck", chain_deck(ABORTS))
    with pytest.raises(divbench.SimulationError) as e:
        chain.run(7e9, 4, 0)
    assert cut(e.value), str(e.value)


def test_tempmap_gate_raises_and_caches_nothing(tmp_path):
    """tempmap.verify, the gate of tests/test_tempmap.py and the unmet rows: a band claimed absent
    needs every 1 GHz point to fail; on the aborting netlist (every run cut at 20 ns) it raises
    instead of finding that the claim holds, and the point cache stores no point."""
    cache = tmp_path / "points"
    pool = tempmap.Pool(2, cache=str(cache))
    with pytest.raises(divbench.SimulationError) as e:
        tempmap.verify(ABORTS, "ROW", {("tt", 27, 0.0, 2): (None, None)}, pool)
    assert cut(e.value), str(e.value)
    assert not [f for f in os.listdir(cache) if f.endswith(".json")], os.listdir(cache)


def test_point_cache_stores_no_cut_run(tmp_path):
    def compute():
        raise divbench.SimulationError("x: the simulation did not reach its end: ngspice aborted it")
    with pytest.raises(divbench.SimulationError):
        ps.point_cache(str(tmp_path), ("job", GOOD, 1), compute)
    assert os.listdir(tmp_path) == []
    assert ps.point_cache(str(tmp_path), ("job", GOOD, 1), lambda: {"inv": False}) == {"inv": False}
    assert len(os.listdir(tmp_path)) == 1


def shim(folder, body):
    """An `ngspice` on PATH in `folder` that runs the real one (a deliberate test fault: the tool
    misbehaves, the benches must notice); `body` edits the deck and the exit status."""
    real = shutil.which("ngspice")
    assert real, "ngspice is not on PATH"
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "ngspice")
    with open(path, "w") as f:
        f.write(f"#!{sys.executable}\n# deliberate test fault: an ngspice that misbehaves (tests/test_aborted_run.py)\n"
                f"import subprocess, sys\nREAL = {real!r}\ndeck = sys.argv[-1]\n{body}\n")
    os.chmod(path, 0o755)
    return folder


SHORT = """text = open(deck).read().splitlines()
for i, line in enumerate(text):
    w = line.split()
    if w and w[0].lower() == ".tran":
        w[2] = repr(float(w[2]) / 4)   # the run stops at a quarter of the stop time, silently
        text[i] = " ".join(w)
open(deck, "w").write("\\n".join(text) + "\\n")
sys.exit(subprocess.run([REAL] + sys.argv[1:]).returncode)"""

EXIT1 = """rc = subprocess.run([REAL] + sys.argv[1:]).returncode
sys.exit(rc or 1)   # a complete run that ngspice ends with a nonzero status"""


def test_short_waveform_is_an_error(tmp_path, monkeypatch):
    """A run that ends at a quarter of its stop time with exit status 0 and no abort message (an
    ngspice shim cuts the .tran stop) is an error for the band point, not a failing point."""
    monkeypatch.setenv("PATH", shim(str(tmp_path / "bin"), SHORT) + os.pathsep + os.environ["PATH"])
    with pytest.raises(divbench.SimulationError) as e:
        ps.bench(GOOD, "ROW", 7e9, 0.6, 2, loads=("inv",))
    assert "did not reach its end" in str(e.value) and "stops at" in str(e.value), str(e.value)


def test_nonzero_exit_is_an_error(tmp_path, monkeypatch):
    """A complete waveform from a run that ngspice ends with status 1 is an error."""
    monkeypatch.setenv("PATH", shim(str(tmp_path / "bin"), EXIT1) + os.pathsep + os.environ["PATH"])
    d = tmp_path / "run"
    d.mkdir()
    deck = "* rc\nV1 a 0 PULSE(0 1 1n 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n.tran 10p 20n\n.control\nrun\n" \
           "wrdata out.txt v(b)\n.endc\n.end\n"
    with pytest.raises(divbench.SimulationError) as e:
        divbench.run_ngspice(str(d), deck, "rc deck")
    assert "exit status 1" in str(e.value) and "did not reach its end" in str(e.value), str(e.value)


def test_wave_end_limit(tmp_path):
    """read_wave's limit: a last time point within END_TOL of the stop time passes, one just past it
    fails; a missing file, an empty one and an unparsed line fail."""
    stop = 32.7e-9

    def wave(last, extra=""):
        (tmp_path / "w.txt").write_text(f" 0.0 0.1\n {last:.10e} 0.2\n{extra}")
        return divbench.read_wave(str(tmp_path), "w.txt", "w", stop)
    assert wave(stop)[-1][0] == pytest.approx(stop)
    assert wave(stop * (1 - 0.5 * divbench.END_TOL))
    with pytest.raises(divbench.SimulationError, match="did not reach its end"):
        wave(stop * (1 - 2 * divbench.END_TOL))
    with pytest.raises(divbench.SimulationError, match="unparsed line"):
        wave(stop, " 3.3e-08 garbled\n")
    (tmp_path / "w.txt").write_text("")
    with pytest.raises(divbench.SimulationError, match="empty waveform"):
        divbench.read_wave(str(tmp_path), "w.txt", "w", stop)
    with pytest.raises(divbench.SimulationError, match="no waveform"):
        divbench.read_wave(str(tmp_path), "none.txt", "w", stop)


def test_tran_stop_and_spice_numbers():
    assert divbench.tran_stop("* x\n.tran 5p 12.3456n\n") == pytest.approx(12.3456e-9)
    assert divbench.tran_stop("* x\n.TRAN 1e-12 3.271428571428571e-08\n") == pytest.approx(3.271428571428571e-08)
    assert divbench.tran_stop("* x\n.tran 1p 9ns\n") == pytest.approx(9e-9)
    assert divbench.tran_stop("* x\n.op\n") is None
    for bad in ("abc", "1.2.3n", ""):
        with pytest.raises(ValueError):
            divbench.spice_number(bad)
    assert divbench.spice_number("3meg") == pytest.approx(3e6)
    assert json.dumps(divbench.spice_number("20m")) == json.dumps(0.02)
