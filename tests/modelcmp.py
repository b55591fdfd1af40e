"""Extracted cell against its Verilog model, vector by vector (used by tests/test_models.py).

A cell's sign-off wrapper (klayout/signoff.py wrap: endcap, tap, cell, tap, endcap) is
extracted with Magic (coupling C) by sim/charlib.py's `prepare` (sim/divbench.extract).
ngspice drives its inputs with a sequence of digital vectors (one vector every STEP ns, each
changed input a linear 50 ps ramp starting at the step, PWL sources at VDD of the corner;
VBN = 0, VNW = VDD, VSS = SUB = 0, outputs unloaded) and reads each output SAMPLE ns after
every step. A level is a logic 1 above 0.7 VDD, 0 below 0.3 VDD, and otherwise no logic level
("?"), which matches nothing. Icarus runs the cell's own model (cells/<cell>/<cell>.v) under
tests/cases/tb_model_vectors.v with the same vectors, sampled at the same instants.

Vectors: from a start state, an Euler circuit of the input hypercube (every input vector,
and from each one every single-input change: every combination, and for latches and the
flip-flop every capture (clock edge at each data value) and every hold (data change while
opaque)), traversed twice from different first moves, so a state is also visited with the
other stored value. Only one input changes per step, so the order of events is that of the
model. The Moebius divider (clock only) gets 24 clock edges.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(REPO, "sim"))
import charlib  # noqa: E402

STEP = 2.0      # ns per vector
SAMPLE = 0.5    # ns after the step: soon after the edge (dynamic nodes hold only for a while)
RAMP = 0.05     # ns, 0-100 %
HI, LO = 0.7, 0.3  # x VDD: logic levels
TB = os.path.join(REPO, "tests", "cases", "tb_model_vectors.v")

CORNERS = {"tt": ("mos_tt", 27.0, 1.20), "ss": ("mos_ss", 125.0, 1.08)}


def euler(n, start, first=0):
    """Euler circuit of the directed n-cube (edges: single-bit flips) from `start`; the list
    of visited states, start first and last. `first` rotates the order in which bits are
    tried, giving another circuit."""
    order = [(first + k) % n for k in range(n)]
    used = set()
    stack, path = [start], []
    while stack:
        v = stack[-1]
        for b in order:
            e = (v, v ^ (1 << b))
            if e not in used:
                used.add(e)
                stack.append(e[1])
                break
        else:
            path.append(stack.pop())
    path.reverse()
    assert len(path) == n * 2 ** n + 1
    return path


class Cell:
    def __init__(self, name, ins, outs, start=None, edges=0, init=None, bad=None, skip=0):
        self.name, self.ins, self.outs = name, list(ins), list(outs)
        self.start = start or {}      # the walk's first vector
        self.edges = edges            # clock-only divider: number of clock edges
        self.init = init              # divider: model phase is free (no reset)
        self.bad = bad                # vector -> True: a known defective state (a row of UNMET.md)
        self.skip = skip              # first samples never compared (a divider's free phase)

    def vectors(self):
        """[{pin: 0/1}] one per step."""
        n = len(self.ins)
        if n == 0:
            return [{} for _ in range(6)]
        if self.edges:
            lvl = self.start.get(self.ins[0], 1)
            return [{self.ins[0]: (lvl + i) % 2} for i in range(self.edges + 1)]
        s = sum(self.start.get(p, 0) << k for k, p in enumerate(self.ins))
        walk = euler(n, s, 0) + euler(n, s, 1 % n)[1:]
        return [{p: (v >> k) & 1 for k, p in enumerate(self.ins)} for v in walk]


CELLS = {c.name: c for c in [
    Cell("jb_inv_x1", "A", "Y"), Cell("jb_inv_x2", "A", "Y"), Cell("jb_inv_x4", "A", "Y"),
    Cell("jb_buf_x2", "A", "X"), Cell("jb_buf_x8", "A", "X"),
    Cell("jb_tiehi", "", ["HI"]), Cell("jb_tielo", "", ["LO"]),
    Cell("jb_aoi21_x1", ["A1", "A2", "B"], "Y"),
    Cell("jb_etspc_n", ["D", "CK"], "Y", start={"CK": 1}),
    Cell("jb_etspc_p", ["D", "CK"], "Y", start={"CK": 0},
         bad=lambda v: v["CK"] == 0 and v["D"] == 1),
    Cell("jb_tspc_lh", ["D", "CK"], "Q", start={"CK": 1}),
    Cell("jb_tspc_ll", ["D", "CK"], "Q", start={"CK": 0}),
    Cell("jb_dff_neg", ["D", "CK"], ["QN"], start={"CK": 1}),
    Cell("jb_mobius_div2", ["CK"], ["QN"], start={"CK": 1}, edges=24, init="dut.QN = 1'b{};", skip=4),
    Cell("jb_imp_latch", ["A", "B", "CK"], "Q", start={"CK": 0}),
]}


def pwl(levels, vdd):
    pts = [(0.0, levels[0] * vdd)]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            t = i * STEP
            pts += [(t, levels[i - 1] * vdd), (t + RAMP, levels[i] * vdd)]
    return "PWL(" + " ".join(f"{t:.4f}n {v:.4f}" for t, v in pts) + ")"


def simulate(cell, net, sub, corner):
    """Output voltages at every sample instant: {out: [V]}, and VDD."""
    mos, temp, vdd = CORNERS[corner]
    vecs = cell.vectors()
    pins = charlib.divbench.subckt_pins(net, sub)
    deck = (f"* {cell.name} vectors\n.lib cornerMOSlv.lib {mos}\n.temp {temp:g}\n"
            f".include {os.path.abspath(net)}\nVDD vdd 0 {vdd}\nVBN vbn 0 0\n")
    for p in cell.ins:
        deck += f"V{p} {p.lower()} 0 {pwl([v[p] for v in vecs], vdd)}\n"
    nodes = {"VSS": "0", "SUB": "0", "VDD": "vdd", "VNW": "vdd", "VBN": "vbn"}
    deck += f"XDUT {' '.join(nodes.get(p, p.lower()) for p in pins)} {sub}\n"
    t_end = len(vecs) * STEP
    deck += f".tran 5p {t_end:.3f}n\n.control\n@CONTROL@.endc\n.end\n"
    w = charlib.ngspice(deck, [f"v({o.lower()})" for o in cell.outs], what=f"model comparison {cell.name} {corner}")
    t = [x * 1e9 for x in w["time"]]
    return {o: [charlib.at(t, w[f"v({o.lower()})"], i * STEP + SAMPLE) for i in range(len(vecs))]
            for o in cell.outs}, vdd


def logic(v, vdd):
    return "1" if v > HI * vdd else "0" if v < LO * vdd else "?"


def model(cell, workdir, vfile=None, invert=False, phase=None):
    """Icarus on the model: {out: "01x..."} per sample. vfile: another model source (a
    damaged copy); invert: every output inverted; phase: a divider's initial output."""
    os.makedirs(workdir, exist_ok=True)
    vecs = cell.vectors()
    ni = max(1, len(cell.ins))
    with open(os.path.join(workdir, "vec.txt"), "w") as f:
        for v in vecs:
            f.write("".join(str(v.get(p, 0)) for p in reversed(cell.ins)) or "0")
            f.write("\n")
    ports = [f".{p}(in[{k}])" for k, p in enumerate(cell.ins)] + [f".{o}(out[{k}])" for k, o in enumerate(cell.outs)]
    defs = (f"`define CELL {cell.name}\n`define PORTS {', '.join(ports)}\n`define NI {ni}\n"
            f"`define NO {len(cell.outs)}\n`define NV {len(vecs)}\n`define VEC \"{workdir}/vec.txt\"\n"
            f"`define STEP {STEP}\n`define SAMPLE {SAMPLE}\n")
    if invert:
        defs += "`define INVERT\n"
    if phase is not None:
        defs += f"`define INIT {cell.init.format(phase)}\n"
    open(os.path.join(workdir, "tb_defs.vh"), "w").write(defs)
    src = vfile or os.path.join(REPO, "cells", cell.name, cell.name + ".v")
    exe = os.path.join(workdir, "tb.vvp")
    p = subprocess.run(["iverilog", "-g2005", "-I", workdir, "-o", exe, TB, src], capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(p.stdout + p.stderr)
    p = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
    rows = re.findall(r"^S (\d+) ([01xz]+)$", p.stdout, re.M)
    if len(rows) != len(vecs):
        raise RuntimeError(p.stdout + p.stderr)
    out = {o: "" for o in cell.outs}
    for _, bits in rows:
        for k, o in enumerate(cell.outs):
            out[o] += bits[len(cell.outs) - 1 - k]
    return out


def compare(cell, volts, vdd, mdl, warm=3):
    """Bit-by-bit comparison. Model X/Z is allowed only in the first `warm` samples (state not
    yet set: latches, flip-flop); those are not compared. Returns dict with the mismatches
    (index, vector, out, model bit, cell level, volts), split into ordinary and known-bad
    (cell.bad) states, and the number of compared bits."""
    vecs = cell.vectors()
    res = dict(n=0, bad=[], known=[], known_n=0, known_levels=[], undefined=[])
    for o in cell.outs:
        for i, vec in enumerate(vecs):
            if i < cell.skip:
                continue
            m = mdl[o][i]
            if m not in "01":
                if i >= warm:
                    res["undefined"].append((i, vec, o))
                continue
            lv = logic(volts[o][i], vdd)
            row = (i, vec, o, m, lv, round(volts[o][i], 3))
            if cell.bad and cell.bad(vec):
                res["known_n"] += 1
                res["known_levels"].append(volts[o][i])
                if lv != m:
                    res["known"].append(row)
                continue
            res["n"] += 1
            if lv != m:
                res["bad"].append(row)
    return res


def run_cell(cell, net, sub, corner, workdir):
    """Simulate and compare. A divider's phase is free (no reset): the model starts at the
    level the cell has at the first sample after its first clock edges (sample `warm`)."""
    volts, vdd = simulate(cell, net, sub, corner)
    phase = None
    if cell.init:
        phase = int(logic(volts[cell.outs[0]][3], vdd) == "1")
    mdl = model(cell, os.path.join(workdir, f"{cell.name}_{corner}"), phase=phase)
    return volts, vdd, mdl, compare(cell, volts, vdd, mdl)


def fmt(cell, volts, vdd, mdl):
    """A table of the run, for failure messages."""
    vecs = cell.vectors()
    lines = [f"{'i':>3} " + " ".join(f"{p:>3}" for p in cell.ins) + "  " +
             " ".join(f"{o + ' model/cell':>18}" for o in cell.outs)]
    for i, v in enumerate(vecs):
        lines.append(f"{i:3d} " + " ".join(f"{v[p]:3d}" for p in cell.ins) + "  " +
                     " ".join(f"{mdl[o][i]:>6} {logic(volts[o][i], vdd):>2} {volts[o][i]:7.3f} V" for o in cell.outs))
    return "\n".join(lines)
