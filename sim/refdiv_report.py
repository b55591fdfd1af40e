"""reports/refdiv.md: one table comparing our IMP prescaler (jb_prescaler23, mode by clock
offset), our conventional TSPC divide-by-2/3 with the mode gate in the loop (jb_tspc23_ref),
and dividers made of the kit's own D flip-flop (their schematic netlists), all in the bench
of sim/prescaler.py: fmax per mode, power at fmax and at 2 GHz, GHz/mW, cell area, clock-input
capacitance, and the stages and series transistors of the loop.

  python3 sim/refdiv_report.py PS_PEX REF_PEX OUT.md [--jobs N] [--lef lib/jetbias.lef]
        [--ref-lef build/refdiv/jb_tspc23_ref.lef] [--cache F.json]

The simulation results are cached in --cache (keyed by the netlists' contents and the job), so a
report can be rewritten without rerunning the benches.
"""
import argparse
import hashlib
import json
import concurrent.futures as cf
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import prescaler as ps  # noqa: E402
from prescaler_report import cell_area  # noqa: E402
from corners import label as corner_label  # noqa: E402

KIT_NET = os.path.join(HERE, "kit_dividers.sp")
REPO = os.path.dirname(HERE)
REF_SCH = os.path.join(REPO, "build", "refdiv", "jb_tspc23_ref.sch.sp")
KIT_LEF = os.path.join(ps.KIT, "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
GRID_OURS = (0.5e9, 20e9)          # band method ranges (sim/prescaler.py grids)
GRID_KIT = (0.5e9, 6e9)
CORNERS = (("tt", 27), ("ss", 125))   # sim/corners.py: TT 1.20 V, SS 1.08 V
FIXED = 1e9


def divs(ps_pex, ref_pex):
    """(label, netlist, subckt, {ratio: (mode level, conn)}, grid, loop description): the clock's
    offset is prescaler.mode_offset(mode level, corner), VDD/2 (level 2) or VDD/3 (level 3)."""
    return [
        ("jb_prescaler23 (IMP, mode by clock offset), extracted", ps_pex, "chk_jb_prescaler23",
         {2: (2, ()), 3: (3, ())}, GRID_OURS,
         "3 stages (n, p, n ETSPC), 1 transistor in series per stage, no gate"),
        ("jb_tspc23_ref (TSPC, AOI21 + inverter in the loop), extracted", ref_pex, "jb_tspc23_ref",
         {2: (2, (("MODE", "0"),)), 3: (2, (("MODE", "vdd"),))}, GRID_OURS,
         "3 DFF stages + inverter + AOI21 = 5 stages, up to 2 transistors in series"),
        ("jb_tspc23_ref, hand CDL (no wiring, no junction parasitics)", REF_SCH, "jb_tspc23_ref",
         {2: (2, (("MODE", "0"),)), 3: (2, (("MODE", "vdd"),))}, GRID_OURS,
         "the same devices without the macro's wires"),
        ("kit 2 x sg13g2_dfrbp_1 + sg13g2_a21oi_1, schematic", KIT_NET, "kit_div23",
         {2: (2, (("MODE", "0"),)), 3: (2, (("MODE", "vdd"),))}, GRID_KIT,
         "master-slave DFF with internal clock buffers + a21oi_1"),
        ("kit sg13g2_dfrbp_1, Q_N to D (divide-by-2 only), schematic", KIT_NET, "kit_div2",
         {2: (2, ())}, GRID_KIT, "master-slave DFF with internal clock buffers"),
    ]


def task(job):
    """("pt", net, sub, conn, corner, temp, off, want, f): a band point (inverter load);
    ("fixed", ...): ratio, power and clock-input capacitance at f."""
    kind, net, sub, conn, corner, temp, off, want, f = job
    r = ps.bench(net, sub, f, off, want, corner=corner, temp=temp, conn=dict(conn), loads=("inv",))
    if kind == "pt":
        return job, {k: r[k] for k in ("inv", "chain", "q", "y", "power")}
    s = ps.simulate(net, sub, f, off, corner=corner, temp=temp, conn=dict(conn), ratio_hint=want)
    return job, ((r["q"] if r["q"] == r["y"] else None), r["power"], s["cin"])


BENCH_POINT = ("tt", 27, 2)   # the decks the report shows (its last section): jb_prescaler23, TT 27 C, /2, at FIXED


def bench_lines(ps_pex):
    """The last section of reports/refdiv.md: every line of the decks of one point of the
    jb_prescaler23 row (BENCH_POINT at FIXED), built by the deck functions `task` runs:
    `ps.bench_deck` (a band point and the power at FIXED, inverter load) and `ps.simulate_deck`
    (C(CK)'s run)."""
    label, net, sub, modes, _, _ = divs(ps_pex, None)[0]
    c, t, want = BENCH_POINT
    lv, conn = modes[want]
    off = ps.mode_offset(lv, c)
    where = f"{corner_label(c, t)}, /{want} at {off:.2f} V, {FIXED / 1e9:g} GHz"
    decks = [(f"A band point ({where}: the run of the power at {FIXED / 1e9:g} GHz; a band point at another "
              "frequency differs in VCK, .tran and the meas windows only):",
              ps.bench_deck(net, sub, FIXED, off, want, corner=c, temp=t, conn=dict(conn), loads=("inv",))),
             (f"C(CK)'s run ({where}), the deck of `simulate`, with {ps.SIM_OUT_FF} fF on the load inverter's "
              "output (CLOAD):",
              ps.simulate_deck(net, sub, FIXED, off, corner=c, temp=t, conn=dict(conn), ratio_hint=want))]
    return ps.divbench.bench_section(
        "Bench: the decks of one point",
        f"Every line of each deck ngspice runs for the row '{label}', the netlists' folders left out. The other "
        "rows differ in the XDUT1 (XDUT) line and its netlist (jb_tspc23_ref and the kit's 2/3 with MODE tied low "
        "for /2 and high for /3, the kit's divide-by-2 with its own pins); /3 and the other points in the offset "
        "(VOFF), the frequency (VCK, .tran, the meas windows) and the run's length; SS in the corner's models, "
        "temperature and supply.", decks)


def kit_area(names):
    total = 0.0
    for n in names:
        w, h = cell_area(KIT_LEF, n)
        total += w * h
    return total


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("ps_pex"); ap.add_argument("ref_pex"); ap.add_argument("out")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--lef", default=os.path.join(os.path.dirname(HERE), "lib", "jetbias.lef"))
    ap.add_argument("--ref-lef", default=os.path.join(os.path.dirname(HERE), "build", "refdiv", "jb_tspc23_ref.lef"))
    ap.add_argument("--cache")
    a = ap.parse_args()
    t0 = time.time()
    # the hand CDL as a simulation netlist (devices as subcircuit instances of the kit's models)
    os.makedirs(os.path.dirname(REF_SCH), exist_ok=True)
    with open(REF_SCH, "w") as f:
        for line in open(os.path.join(REPO, "cells", "jb_tspc23_ref", "jb_tspc23_ref.cdl")):
            f.write(("X" + line) if line[:1] == "M" else line)
    D = divs(a.ps_pex, a.ref_pex)
    digest = {p: hashlib.sha256(open(p, "rb").read()).hexdigest()[:16] for p in (a.ps_pex, a.ref_pex, KIT_NET, REF_SCH)}
    key = lambda j: json.dumps([ps.BENCH_VERSION, digest[j[1]]] + [x for i, x in enumerate(j) if i != 1])
    cache = json.load(open(a.cache)) if a.cache and os.path.exists(a.cache) else {}
    ex = cf.ProcessPoolExecutor(max_workers=a.jobs)

    def run(jobs):
        """Results of `jobs`, from the cache where the same netlists already gave them."""
        out = {j: cache[key(j)] for j in jobs if key(j) in cache}
        todo = [j for j in jobs if j not in out]
        for i, (j, r) in enumerate(ex.map(task, todo), 1):
            out[j] = cache[key(j)] = r
            print(f"\rrefdiv: {i}/{len(todo)} ({time.time() - t0:.0f} s)", end="", file=sys.stderr, flush=True)
        if a.cache:
            json.dump(cache, open(a.cache, "w"))
        return out

    def run_batch(pts):
        r = run([("pt",) + k + (f,) for k, f in pts])
        return {(j[1:8], j[8]): v for j, v in r.items()}
    res = {}
    for rng in (GRID_OURS, GRID_KIT):
        keys = [(net, sub, conn, c, t, off, want) for _, net, sub, modes, grid, _ in D if grid == rng
                for c, t in CORNERS for want, (lv, conn) in modes.items() for off in [ps.mode_offset(lv, c)]]
        b, pts = ps.bands(keys, run_batch, *rng, criteria=("inv",))
        for k in keys:
            x = b[(k, "inv")]
            res[("band",) + k + (rng,)] = (x[0], x[1], pts[(k, x[1])]["power"]) if x else None
    fixed = [("fixed", net, sub, conn, c, t, off, want, FIXED) for _, net, sub, modes, _, _ in D
             for c, t in CORNERS for want, (lv, conn) in modes.items() for off in [ps.mode_offset(lv, c)]]
    res.update(run(fixed))
    ex.shutdown()
    print(file=sys.stderr)
    ps_w, ps_h = cell_area(a.lef, "jb_prescaler23")
    ref_w, ref_h = cell_area(a.ref_lef, "jb_tspc23_ref")
    ref_cells = sum(w * h for w, h in (cell_area(a.lef, c) for c in ("jb_dff_neg", "jb_dff_neg", "jb_inv_x1", "jb_aoi21_x1")))
    area_txt = [f"{ps_w * ps_h:.1f}", f"{ref_cells:.1f} (cells; macro {ref_w * ref_h:.0f})", "-",
                f"{kit_area(['sg13g2_dfrbp_1'] * 2 + ['sg13g2_a21oi_1']):.1f}", f"{kit_area(['sg13g2_dfrbp_1']):.1f}"]
    L = ["# Reference dividers: IMP prescaler, conventional TSPC divide-by-2/3, the kit's D flip-flop", "",
         "Band method of `sim/prescaler.py` with one load for every divider, a kit sg13g2_inv_1 (no added "
         "capacitance): sine clock 0.6 V amplitude on VDD/2 (VDD/3 for the IMP prescaler's /3: jb_clkmode's levels, "
         "0.60 / 0.40 V at 1.20 V, 0.54 / 0.36 V at 1.08 V), the corner's "
         "supply (`sim/corners.py`: TT 1.20 V 27 C, SS 1.08 V 125 C), VBN = 0 V. " + ps.judgment_text() + " "
         "Ours are extracted with Magic (coupling C); the kit's are its schematic netlists (no parasitics, "
         "which favours them). fmax: the top of the band (" + ps.band_text(*GRID_OURS) + " The kit's grid: "
         f"{GRID_KIT[0] / 1e9:g}-{GRID_KIT[1] / 1e9:g} GHz.) "
         "The IMP prescaler with the "
         "next stage of a chain as its load: `reports/prescaler23.md`. Power: supply, including the load inverter. C(CK): effective clock-input capacitance from the "
         "mean clock current at 1 GHz in /2 (2 C w A / pi), in a run of its own whose load inverter carries "
         f"{ps.SIM_OUT_FF} fF on its output, its mean over input periods {ps.SETTLE} to "
         f"{ps.SETTLE + (ps.MIN_OUT + 2) * 2} (the deck of `simulate`, last section). The IMP prescaler's /3 has its fmin near 6 GHz, so it cannot divide at 1 GHz (marked).", "",
         "| divider | corner | /2 fmax GHz | /3 fmax GHz | P at /2 fmax uW | P at /3 fmax uW | GHz/mW (/2) | "
         "P at 1 GHz /2 uW | P at 1 GHz /3 uW | C(CK) fF | area um2 | loop |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (label, net, sub, modes, grid, loop), area in zip(D, area_txt):
        for c, t in CORNERS:
            cells = {}
            for want in (2, 3):
                if want not in modes:
                    cells[want] = ("-", "-", "-", None)
                    continue
                lv, conn = modes[want]
                off = ps.mode_offset(lv, c)
                b = res[("band", net, sub, conn, c, t, off, want, grid)]
                fx = res[("fixed", net, sub, conn, c, t, off, want, FIXED)]
                cells[want] = (f"{b[1] / 1e9:.2f}" if b else "none", f"{b[2] * 1e6:.0f}" if b else "-",
                               f"{fx[1] * 1e6:.0f}" + ("" if fx[0] == want else " (no exact ratio)"), (b, fx))
            b2 = cells[2][3][0] if cells[2][3] else None
            eff = f"{b2[1] / 1e9 / (b2[2] * 1e3):.1f}" if b2 else "-"
            cin = f"{cells[2][3][1][2] * 1e15:.1f}" if cells[2][3] else "-"
            L.append(f"| {label} | {corner_label(c, t)} | {cells[2][0]} | {cells[3][0]} | {cells[2][1]} | {cells[3][1]} | "
                     f"{eff} | {cells[2][2]} | {cells[3][2]} | {cin} | {area} | {loop} |")
    def fmax(i, want, c="tt", t=27):
        label, net, sub, modes, grid, _ = D[i]
        lv, conn = modes[want]
        off = ps.mode_offset(lv, c)
        b = res[("band", net, sub, conn, c, t, off, want, grid)]
        return b[1] / 1e9 if b else float("nan")
    L += ["", "Areas: ours from `lib/jetbias.lef` (4.62 um row with the isolated p-well), the macro's from its "
          "abstract LEF, the kit's from its LEF (3.78 um row).", "",
          "Where we win and where we lose (TT 27 C):", "",
          f"- The IMP prescaler divides to {fmax(0, 2):.2f} GHz (/2) and {fmax(0, 3):.2f} GHz (/3): "
          f"{fmax(0, 2) / fmax(3, 2):.1f}x the kit's DFF divide-by-2/3 and {fmax(0, 2) / fmax(1, 2):.1f}x our "
          "own TSPC reference, in 22 um2, with no gate in the loop.",
          f"- Our TSPC reference loses to the kit's divider once placed and routed: {fmax(1, 2):.2f} against "
          f"{fmax(3, 2):.2f} GHz. Its hand CDL alone reaches {fmax(2, 2):.2f} GHz: the macro's wires (clock input "
          "about 14 fF against 8 fF) and the extracted junctions cost about a third. The kit's rows here are "
          "schematics without any parasitics, which favours the kit.",
          "- Area: the reference's four cells take 84 um2 against the kit's 114 um2, but the hard macro with its "
          "endcaps, taps, rails, PDN and margins is 1242 um2: a macro this small is mostly overhead. Its clock "
          "input capacitance is about twice the kit's.",
          "- Power: the TSPC reference draws less than the kit's static DFFs at 1 GHz; the IMP prescaler's "
          "ETSPC stages are ratioed and draw static current (below its fmin at 1 GHz it does not divide).", "",
          *bench_lines(a.ps_pex),
          "Regenerate with `make refdiv` (points already in build/refdiv/results.json for the same netlists are "
          "reused)."]
    open(a.out, "w").write("\n".join(L) + "\n")
    print("\n".join(L))


if __name__ == "__main__":
    sys.exit(ps.divbench.guard("refdiv_report", main))
