"""Independent re-measurement of the bands of reports/chain.md from what the report states.

The check shares no code with sim/: it reads the report's set-up paragraph (the one that begins
"Regenerate: `make chain`"), builds its own deck for each point from what that paragraph states,
runs ngspice in a folder of its own and judges the waveforms by the judgment the paragraph states.
The netlists are the Magic extractions of the cells' sign-off rows (a folder holding
chk_<cell>.pex.spice for each cell the paragraph names), read for their .subckt pins only.

What the paragraph must state, each in the words the report uses (a statement missing, or in
another shape, is an error of one line and nothing is simulated):
  - the corners, each with its supply and temperature ('TT 1.20 V 27 C'); models mos_<corner>;
  - the cells and the chain's connections (TOPOLOGY: the sentence is compared word for word;
    another chain is one this check does not know);
  - CKIN's sine amplitude ('a sine of 0.8 V amplitude around 0 V');
  - the ideal shifter 'CKP = K V(CKIN) + VDD/3 + (VDD/2 - VDD/3) V(MB)/VDD';
  - every load on the mode path as 'C fF from NODE to ground' (NODE MB or MODE); a load the
    paragraph does not state is not in the deck;
  - the jb_clkmode shifter's values (CLKMODE_SHIFTER, word for word) with CM from the section's
    title ('jb_clkmode + CM 40 fF');
  - the inverter pairs of delay ('one inverter pair'), the output's load ('one kit sg13g2_inv_1
    and no other load');
  - the transient: 'time step at most T/K' and 'A + B (N + 1) input periods';
  - the judgment: 'each of C output periods after S input periods lasts N input periods within P%',
    'low below L VDD, high above H VDD', 'must pass U VDD and W VDD'.
A band claimed in a section's corner table ('| TT 1.20 V 27 C | 5.45-7.50 |') holds when both of
its edges work and one 0.05 GHz step beyond each does not; `--full` also simulates every grid point
inside. A point works when the chain divides N with MC = 0 and N + 1 with MC = 1, each judged on
the chain's output (q2 for 4/5, q3 for 8/9): the first C periods of its rising edges after S input
periods, with the hysteresis, each within P % of the ratio, and the same for the falls of the load
inverter's output past U VDD having been above W VDD. MC = 1 is simulated first; a point outside a
band needs no second run once MC = 1 fails. A band marked '*' (the grid's end) or '-' claims no
edge there: listed as not checked.

  python3 tests/verify/chain_check.py REPORT PEXDIR [--section LABEL ...] [--full] [--out DIR] [--jobs N] [--cache DIR]

Prints one line per claim (claim, points, verdict) and the ngspice runs made; exit 1 when a claim
does not hold, 2 on an error (a statement missing, a run that failed).
"""
import argparse
import concurrent.futures as cf
import hashlib
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
# the suite's edge finders (tests/verify/verify.py, loaded by its file)
_spec = importlib.util.spec_from_file_location("verify", os.path.join(HERE, "verify.py"))
verify = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(verify)

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
KIT_CELLS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
GRID = 0.05   # GHz
CORNER_MODELS = {"TT": "mos_tt", "SS": "mos_ss", "FF": "mos_ff"}
WORDS = {"one": 1, "two": 2, "three": 3}

TOPOLOGY = ("The chain: P = jb_prescaler23 on CKP (output q); D1 = jb_prescaler23 on q (output q2); q2b = jb_inv_x1 "
            "of q2; for 8/9 also D2 = jb_mobius_div2 on q2b (output q3) and MC gated by jb_aoi21_x1 (MC, q3, 0) and "
            "a jb_inv_x1; mb0 = jb_aoi21_x1 (MC, or the gated MC, q2b, 0);")
CELLS_SENTENCE = ("Cells: jb_prescaler23, jb_mobius_div2, jb_aoi21_x1, jb_inv_x1, jb_inv_x4, each Magic-extracted "
                  "(coupling C) in its sign-off row from the signed-off GDS; every cell on one VDD source at the "
                  "corner's supply, VBN 0 V, VNW = VDD, SUB = VSS = 0.")
CLKMODE_SHIFTER = ("jb_clkmode shifter: its schematic values, 152 fF from CKIN to CKP, 10.4 kOhm resistors RT from "
                   "VDD to VB, RD from VB to VSS, RX from VB to the switch and RB from VB to CKP, the switch an "
                   "sg13_lv_nmos (w = 4 um, l = 0.13 um) from RX to VSS with MODE on its gate, and CM from MB to CKP; "
                   "CKP and VB started at the MC level.")
MODE_NODES = {"MB": "mb", "MODE": "mode"}


class Unread(Exception):
    """The report does not state something the check needs, or states it in another shape."""


def need(pattern, text, what):
    m = re.search(pattern, text)
    if not m:
        raise Unread(f"chain_check: the set-up paragraph does not state {what}")
    return m


def read_setup(text):
    """The set-up the paragraph states, as a dict."""
    para = next((p for p in text.split("\n\n") if p.startswith("Regenerate: `make chain`")), None)
    if para is None:
        raise Unread("chain_check: no set-up paragraph (one that begins 'Regenerate: `make chain`')")
    for sentence, what in ((TOPOLOGY, "the chain this check knows (TOPOLOGY)"),
                           (CELLS_SENTENCE, "the cells, supplies and bodies this check knows"),
                           (CLKMODE_SHIFTER, "the jb_clkmode shifter this check knows"),
                           ("carries one kit sg13g2_inv_1 and no other load", "the output's load")):
        if sentence not in para:
            raise Unread(f"chain_check: the set-up paragraph does not state {what}")
    s = {}
    s["corners"] = {}
    for c, v, t in re.findall(r"\b(TT|SS|FF) (\d\.\d\d) V (-?\d+) C\b", para):
        s["corners"][f"{c} {v} V {t} C"] = (CORNER_MODELS[c], float(v), float(t))
    if not s["corners"]:
        raise Unread("chain_check: the set-up paragraph names no corner with its supply and temperature")
    s["amp"] = float(need(r"Input CKIN: a sine of ([\d.]+) V amplitude around 0 V", para, "CKIN's sine").group(1))
    s["k"] = float(need(r"CKP = ([\d.]+) V\(CKIN\) \+ VDD/3 \+ \(VDD/2 - VDD/3\) V\(MB\)/VDD", para,
                        "the ideal shifter").group(1))
    loads = re.findall(r"([\d.]+) fF from (\w+) to ground", para)
    for _, node in loads:
        if node not in MODE_NODES:
            raise Unread(f"chain_check: a load on {node}, a node this check does not know")
    s["loads"] = [(float(c), MODE_NODES[n]) for c, n in loads]
    m = need(r"\b(one|two|three|\d+) inverter pairs? \(jb_inv_x1\) of delay", para, "the delay's inverter pairs")
    s["pairs"] = WORDS.get(m.group(1)) or int(m.group(1))
    s["steps"] = int(need(r"time step at most T/(\d+)", para, "the time step").group(1))
    m = need(r"(\d+) \+ (\d+) \(N \+ 1\) input periods", para, "the transient's length")
    s["len"] = (int(m.group(1)), int(m.group(2)))
    m = need(r"each of (\d+) output periods after (\d+) input periods lasts N input periods within (\d+(?:\.\d+)?)%",
             para, "the judgment's periods")
    s["count"], s["settle"], s["tol"] = int(m.group(1)), int(m.group(2)), float(m.group(3)) / 100
    m = need(r"low below ([\d.]+) VDD, high above ([\d.]+) VDD", para, "the hysteresis")
    s["hyst"] = (float(m.group(1)), float(m.group(2)))
    m = need(r"must pass ([\d.]+) VDD and ([\d.]+) VDD", para, "the load's swing")
    s["swing"] = (float(m.group(1)), float(m.group(2)))
    return s


def read_bands(text, setup, only=None):
    """[(section label, n, shifter, cm fF or None, corner label, (lo, hi, lo_open, hi_open) or None)]."""
    out = []
    for sec in text.split("\n## ")[1:]:
        label = sec.split("\n", 1)[0].strip()
        m = re.match(r"(4/5|8/9), (ideal shifter|jb_clkmode \+ CM (\d+(?:\.\d+)?) fF)$", label)
        if not m:
            continue
        if only and label not in only:
            continue
        n = 4 if m.group(1) == "4/5" else 8
        shifter, cm = ("ideal", None) if m.group(2) == "ideal shifter" else ("clkmode", float(m.group(3)))
        rows = re.findall(r"^\| ((?:TT|SS|FF) [^|]+?) \| ([^|]+?) \|$", sec, re.M)
        if not rows:
            raise Unread(f"chain_check: section '{label}' has no corner table")
        for corner, band in rows:
            if corner not in setup["corners"]:
                raise Unread(f"chain_check: section '{label}': corner '{corner}' is not one the set-up states")
            if band == "-":
                out.append((label, n, shifter, cm, corner, None))
                continue
            b = re.fullmatch(r"(\d+\.\d\d)(\*?)-(\d+\.\d\d)(\*?)", band)
            if not b:
                raise Unread(f"chain_check: section '{label}', {corner}: unreadable band '{band}'")
            out.append((label, n, shifter, cm, corner, (float(b.group(1)), float(b.group(3)), b.group(2) == "*",
                                                        b.group(4) == "*")))
    if only and not {o for o in only} <= {x[0] for x in out}:
        raise Unread(f"chain_check: no section {sorted(set(only) - {x[0] for x in out})}")
    if not out:
        raise Unread("chain_check: no chain section ('## 4/5, ideal shifter' ...)")
    return out


def pins_of(netlist, name):
    for line in open(netlist):
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == name:
            return w[2:]
    raise Unread(f"chain_check: no .subckt {name} in {netlist}")


def inst(pexdir, name, cell, **sig):
    """An instance of chk_<cell> with its pins by name: supplies and bodies as the paragraph states."""
    sub = f"chk_{cell}"
    nets = dict(SUB="0", VSS="0", VDD="vdd", VNW="vdd", VBN="vbn", **sig)
    pins = pins_of(os.path.join(pexdir, f"{sub}.pex.spice"), sub)
    missing = [p for p in pins if p not in nets]
    if missing:
        raise Unread(f"chain_check: {sub} has pins this check does not connect: {' '.join(missing)}")
    return f"X{name} " + " ".join(nets[p] for p in pins) + f" {sub}"


def point_deck(setup, pexdir, n, shifter, cm, corner, ghz, mc):
    model, vdd, temp = setup["corners"][corner]
    T = 1e-9 / ghz
    hi, lo = vdd / 2, vdd / 3
    x = [inst(pexdir, "P", "jb_prescaler23", CK="ckp", Q="q"), inst(pexdir, "D1", "jb_prescaler23", CK="q", Q="q2"),
         inst(pexdir, "IQ", "jb_inv_x1", A="q2", Y="q2b")]
    if n == 8:
        x += [inst(pexdir, "D2", "jb_mobius_div2", CK="q2b", QN="q3"),
              inst(pexdir, "G0", "jb_aoi21_x1", A1="mcin", A2="q3", B="0", Y="gn"),
              inst(pexdir, "G1", "jb_inv_x1", A="gn", Y="mcg")]
        mcnet, out = "mcg", "q3"
    else:
        mcnet, out = "mcin", "q2"
    x.append(inst(pexdir, "M0", "jb_aoi21_x1", A1=mcnet, A2="q2b", B="0", Y="mb0"))
    prev = "mb0"
    for i in range(setup["pairs"]):
        x += [inst(pexdir, f"P{i}a", "jb_inv_x1", A=prev, Y=f"pa{i}"), inst(pexdir, f"P{i}b", "jb_inv_x1", A=f"pa{i}", Y=f"pb{i}")]
        prev = f"pb{i}"
    x += [inst(pexdir, "M1", "jb_inv_x1", A=prev, Y="mode"), inst(pexdir, "M2", "jb_inv_x4", A="mode", Y="mb")]
    if shifter == "ideal":
        x.append(f"BSH ckp 0 V = {setup['k']:.6g}*v(ckin) + {lo:.6g} + {hi - lo:.6g}*v(mb)/{vdd:.6g}")
        x += [f"CL{i} {node} 0 {c:g}f" for i, (c, node) in enumerate(setup["loads"])]
    else:
        x += ["CC ckin ckp 152f", f"CMS mb ckp {cm:g}f", "RT vdd vb 10.4k", "RD vb 0 10.4k", "RX vb sw 10.4k",
              "RB vb ckp 10.4k", "XSW sw mode 0 0 sg13_lv_nmos w=4u l=0.13u",
              f".ic v(ckp)={lo if mc else hi:.6g} v(vb)={lo if mc else hi:.6g}"]
    a, b = setup["len"]
    stop = (a + b * (n + 1)) * T
    return f"""* chain_check {n}/{n + 1} MC={mc} {corner} {ghz:.2f} GHz
.lib cornerMOSlv.lib {model}
.temp {temp:g}
.include {os.path.abspath(os.path.join(pexdir, 'chk_jb_prescaler23.pex.spice'))}
.include {os.path.abspath(os.path.join(pexdir, 'chk_jb_mobius_div2.pex.spice'))}
.include {os.path.abspath(os.path.join(pexdir, 'chk_jb_aoi21_x1.pex.spice'))}
.include {os.path.abspath(os.path.join(pexdir, 'chk_jb_inv_x1.pex.spice'))}
.include {os.path.abspath(os.path.join(pexdir, 'chk_jb_inv_x4.pex.spice'))}
.include {KIT_CELLS}
VDD vdd 0 {vdd:.4f}
VBN vbn 0 0
VMC mcin 0 {vdd if mc else 0:.4f}
VIN ckin 0 SIN(0 {setup['amp']:g} {ghz:.6g}g)
{chr(10).join(x)}
XOUT yo {out} vdd 0 sg13g2_inv_1
.tran {T / setup['steps']:.6e} {stop:.6e} 0 {T / setup['steps']:.6e}
.control
run
wrdata wave.txt v({out}) v(yo)
.endc
.end
"""


def divides(setup, t, v, y, T, vdd, ratio):
    """The judgment the paragraph states, on the output and through its load inverter."""
    def ok(es):
        e = [x for x in es if x > setup["settle"] * T][:setup["count"] + 1]
        per = [(b - a) / T for a, b in zip(e, e[1:])]
        return len(per) == setup["count"] and all(abs(p - ratio) <= setup["tol"] * ratio * (1 + 1e-9) for p in per)
    lo, hi = setup["hyst"]
    return ok(verify.rises_with_hysteresis(t, v, lo * vdd, hi * vdd)) and \
        ok(verify.falls_with_hysteresis(t, y, setup["swing"][0] * vdd, setup["swing"][1] * vdd))


RUNS = [0]


def point_key(text, pexdir):
    return hashlib.sha256(text.replace(os.path.abspath(pexdir), "PEX").encode()).hexdigest()[:24]


def is_cached(setup, pexdir, cache, n, shifter, cm, corner, ghz, mc):
    return bool(cache) and os.path.exists(os.path.join(
        cache, point_key(point_deck(setup, pexdir, n, shifter, cm, corner, ghz, mc), pexdir) + ".json"))


def run_point(setup, pexdir, root, cache, n, shifter, cm, corner, ghz, mc):
    """Does the chain divide by N + mc at this point? (cached by the deck's text)"""
    text = point_deck(setup, pexdir, n, shifter, cm, corner, ghz, mc)
    key = point_key(text, pexdir)
    if cache and os.path.exists(os.path.join(cache, key + ".json")):
        return json.load(open(os.path.join(cache, key + ".json")))["divides"]
    d = os.path.join(root, f"{n}_{shifter}_{corner.split()[0]}_{ghz:.2f}_mc{mc}_{key[:8]}")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(open(os.path.join(KIT, "libs.tech/ngspice/.spiceinit")).read() + "\nset num_threads=1\n")
    open(os.path.join(d, "point.sp"), "w").write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "point.sp"], cwd=d, env=env, capture_output=True, text=True)
    log = open(os.path.join(d, "ngspice.log")).read() if os.path.exists(os.path.join(d, "ngspice.log")) else ""
    wave = os.path.join(d, "wave.txt")
    if p.returncode or not os.path.exists(wave) or re.search(r"Timestep too small|simulation\(s\) aborted", log):
        raise RuntimeError(f"chain_check: ngspice failed in {d}\n{log[-1500:]}{p.stderr[-500:]}")
    t, v, y = [], [], []
    for line in open(wave):
        w = line.split()
        t.append(float(w[0]))
        v.append(float(w[1]))
        y.append(float(w[3]))
    stop = float(re.search(r"^\.tran \S+ (\S+)", text, re.M).group(1))
    if not t or t[-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"chain_check: the run in {d} ends at {t[-1] if t else 0:.4e} s, before {stop:.4e} s")
    vdd = setup["corners"][corner][1]
    got = divides(setup, t, v, y, 1e-9 / ghz, vdd, n + mc)
    RUNS[0] += 1
    shutil.rmtree(d, ignore_errors=True)
    if cache:
        os.makedirs(cache, exist_ok=True)
        json.dump({"deck": key, "divides": got}, open(os.path.join(cache, key + ".json"), "w"))
    return got


def grid_pts(lo, hi):
    k = int(round((hi - lo) / GRID))
    return [round(lo + i * GRID, 2) for i in range(k + 1)]


def check(report, pexdir, root, only=None, full=False, jobs=2, cache=None, first=False):
    """[(claim, verdict line, holds)] for every band the report claims. first: each band's points
    one at a time, those already in the cache first, until one breaks the claim (a claim that
    holds still simulates every point)."""
    text = open(report).read()
    setup = read_setup(text)
    claims = read_bands(text, setup, only)
    ex = cf.ThreadPoolExecutor(max_workers=jobs)

    def works(label, n, shifter, cm, corner, ghz):
        """(works, what): MC = 1 first, MC = 0 only when MC = 1 divides by N + 1."""
        if not run_point(setup, pexdir, root, cache, n, shifter, cm, corner, ghz, 1):
            return False, f"{ghz:.2f} GHz: MC = 1 does not divide by {n + 1}"
        if not run_point(setup, pexdir, root, cache, n, shifter, cm, corner, ghz, 0):
            return False, f"{ghz:.2f} GHz: MC = 0 does not divide by {n}"
        return True, f"{ghz:.2f} GHz works"

    out = []
    for label, n, shifter, cm, corner, band in claims:
        name = f"{os.path.basename(report)}: {label}, {corner}"
        if band is None:
            out.append((name + ": no band", "not checked (a claim of no band needs the whole grid)", True))
            continue
        lo, hi, lo_open, hi_open = band
        must = {g: True for g in ((grid_pts(lo, hi) if full else [lo, hi]))}
        if not lo_open:
            must[round(lo - GRID, 2)] = False
        if not hi_open:
            must[round(hi + GRID, 2)] = False
        bad = []
        if first:
            order = sorted(must, key=lambda g: (not all(is_cached(setup, pexdir, cache, n, shifter, cm, corner, g, m)
                                                        for m in (0, 1)), g))
            for g in order:
                ok, what = works(label, n, shifter, cm, corner, g)
                if ok != must[g]:
                    bad.append(f"{what}, {'inside' if must[g] else 'one step beyond'} the band")
                    break
        else:
            futs = {g: ex.submit(works, label, n, shifter, cm, corner, g) for g in sorted(must)}
            for g, fu in futs.items():
                ok, what = fu.result()
                if ok != must[g]:
                    bad.append(f"{what}, {'inside' if must[g] else 'one step beyond'} the band")
        out.append((f"{name}: {lo:.2f}{'*' if lo_open else ''}-{hi:.2f}{'*' if hi_open else ''} GHz",
                    "holds" if not bad else "does not hold: " + "; ".join(bad), not bad))
    ex.shutdown()
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("report"); ap.add_argument("pexdir")
    ap.add_argument("--section", action="append", help="a section's title, e.g. '4/5, ideal shifter'")
    ap.add_argument("--full", action="store_true", help="every 0.05 GHz point inside each band too")
    ap.add_argument("--out", default="build/chain_check")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--cache", help="folder of point results, keyed by the deck's text")
    ap.add_argument("--first", action="store_true", help="stop each band at its first point that breaks the claim")
    a = ap.parse_args()
    try:
        res = check(a.report, a.pexdir, os.path.abspath(a.out), a.section, a.full, a.jobs, a.cache, a.first)
    except (Unread, RuntimeError, OSError) as e:
        print(e, file=sys.stderr)
        return 2
    for claim, verdict, _ in res:
        print(f"{claim}: {verdict}")
    print(f"chain_check: {RUNS[0]} ngspice runs")
    return 0 if all(h for _, _, h in res) else 1


if __name__ == "__main__":
    sys.exit(main())
