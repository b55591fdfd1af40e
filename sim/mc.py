"""Monte Carlo of jb_prescaler23 (extracted with Magic): fmax of divide-by-2 (clock offset
0.60 V) and divide-by-3 (0.40 V) at TT 27 C under the kit's statistical models, each die
evaluated without body bias and with body bias (VBN = -0.3, 0, +0.15, +0.3 V by default).

Models (all from the kit's libs.tech/ngspice/models, nothing invented):
  both      process (die-to-die) AND mismatch (per device): the `*_norm` parameters of the
            kit's `.LIB mos_tt_stat` section of cornerMOSlv.lib (read from the kit at run time),
            the kit's sg13g2_moslv_stat.lib (`gauss()` on 34 global PSP parameters), and the
            kit's mismatch files sg13g2_moslv_mismatch.lib + sg13g2_moslv_mod_mismatch.lib
            (`agauss()` on w, l, delvto, factuo of every device instance). The kit ships the two
            only as separate sections; this is their union. Default.
  global    the kit's `.lib cornerMOSlv.lib mos_tt_stat` (process only)
  mismatch  the kit's `.lib cornerMOSlv.lib mos_tt_mismatch` (mismatch only)

Seeds: sample i uses `.option seed=BASE+i` (ngspice draws every gauss/agauss while it parses
the netlist). Every simulation of a sample (each frequency, mode and bias) is a separate
ngspice run of a netlist that differs only in source values, so it draws the SAME die; this is
checked, not assumed: every run prints its devices' drawn w, l, delvto, factuo and four global
parameters, and all runs of one sample must agree exactly (otherwise an error).

Bench: the one of sim/prescaler.py (ideal sine clock, amplitude 0.6 V, 1.2 V, VNW = VDD, one
kit sg13g2_inv_1 load + 2 fF, the ratio counted by prescaler.ratio_of) with the model section
and seed above. The counted ratio at each grid frequency (1 to 23 GHz, ratio 1.3) is recorded
per die, mode and bias (the `grid` columns); fmax is the upper edge of the HIGHEST run of grid
points with the wanted ratio, then 5 bisection steps. (sim/tempmap.py takes the longest run;
for a single run, as every nominal corner there, the two agree. Fast dies here have a hole in
the /2 band near 6 GHz, and the longest run would call such a die slow.) A die "fails" a mode at
a bias when no grid point gives the wanted ratio; a die whose band has more than one run has a
"hole" (counted apart: it does not divide at some frequency below its fmax).

  python3 sim/mc.py PEX SUBCKT [--samples 100] [--base 1000] [--vbn -0.3,0,0.15,0.3]
                    [--model both] [--jobs 3] [--cpus LIST] [--csv reports/mc_samples.csv]
                    [--out reports/mc.md] [--png reports/mc.png]
  python3 sim/mc.py PEX SUBCKT --check reports/mc_samples.csv [--samples 5]
        regenerate the first N samples and compare them with the committed rows
"""
import argparse
import concurrent.futures as cf
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
import threading
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import prescaler as ps  # noqa: E402
import divbench  # noqa: E402

MODELS_DIR = os.path.join(ps.KIT, "libs.tech/ngspice/models")
MODEL_NAMES = ("both", "global", "mismatch")
OFFSET = {2: 0.60, 3: 0.40}
AMP = 0.6
TEMP = 27
GRID = tuple(1e9 * 1.3 ** i for i in range(13))
STEPS = 5
BASE = 1000
VBNS = (-0.3, 0.0, 0.15, 0.3)
MAX_JOBS = 3
CPUS = None  # None: every CPU this process may use (sched_getaffinity)
# A regenerated fmax agrees when within 1 % of the committed one. The run is deterministic
# (fixed seed, same netlist), so a rerun on the same extraction gives identical numbers; a
# fresh extraction lists the same capacitors in another order (Magic), which can change
# ngspice's round-off and flip a marginal pass/fail. The last bisection step is a ratio of
# 1.3 ** (1 / 2 ** 5) = 1.0082, so 1 % admits a flip of the last step only; a flip of any
# earlier step (>= 1.6 %) or of a grid point fails the check.
TOLERANCE = 0.01
# global parameters recorded per run (the kit's names after its stat file sets them)
GLOBALS = ("sg13g2_lv_nmos_ctl", "sg13g2_lv_nmos_vfbo", "sg13g2_lv_pmos_ctl", "sg13g2_lv_pmos_vfbo",
           "sg13g2_lv_pmos_muew")
DEV_PARAMS = ("w", "l", "delvto", "factuo")


# ---------------------------------------------------------------- model section

def stat_norm_params():
    """The `.param` lines of the kit's `.LIB mos_tt_stat` section (the *_norm centres)."""
    text = open(os.path.join(MODELS_DIR, "cornerMOSlv.lib")).read()
    m = re.search(r"^\.LIB mos_tt_stat\s*$(.*?)^\.ENDL mos_tt_stat", text, re.M | re.S | re.I)
    if not m:
        raise RuntimeError("no .LIB mos_tt_stat section in the kit's cornerMOSlv.lib")
    lines = [x.strip() for x in m.group(1).splitlines() if x.strip().lower().startswith(".param")]
    if not any("_norm" in x for x in lines):
        raise RuntimeError("the kit's mos_tt_stat section has no *_norm parameters")
    return lines


def model_lines(model):
    if model == "global":
        return [".lib cornerMOSlv.lib mos_tt_stat"]
    if model == "mismatch":
        return [".lib cornerMOSlv.lib mos_tt_mismatch"]
    if model == "both":
        return (["* process: the kit's mos_tt_stat centres and its stat file"] + stat_norm_params()
                + [f".include {os.path.join(MODELS_DIR, 'sg13g2_moslv_stat.lib')}",
                   "* mismatch: the kit's mismatch parameters and its mismatch device subcircuits",
                   f".include {os.path.join(MODELS_DIR, 'sg13g2_moslv_mismatch.lib')}",
                   f".include {os.path.join(MODELS_DIR, 'sg13g2_moslv_mod_mismatch.lib')}"])
    if model == "nominal":      # the kit's plain TT: the bench must then agree with prescaler.py
        return [".lib cornerMOSlv.lib mos_tt"]
    raise ValueError(f"unknown model '{model}' (known: {', '.join(MODEL_NAMES)})")


# ---------------------------------------------------------------- one run

def cpu_list(spec):
    """`2-7` -> the CPUs of that list this process may use, as a taskset list; error if none.
    None -> every CPU this process may use (so a run under `taskset -c 0,1` stays on 0,1)."""
    if spec is None:
        return ",".join(map(str, sorted(os.sched_getaffinity(0))))
    want = set()
    for part in spec.split(","):
        a, _, b = part.partition("-")
        want |= set(range(int(a), int(b or a) + 1))
    have = sorted(want & os.sched_getaffinity(0))
    if not have:
        raise SystemExit(f"mc: none of CPUs {spec} is available here ({sorted(os.sched_getaffinity(0))})")
    return ",".join(map(str, have))


def parse_show(text):
    """{device: {param: value}} of the PSP (OSDI) devices in ngspice's `show` output."""
    out = {}
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        if "PSP103" in lines[i]:
            i += 1
            devs = []
            while i < len(lines) and lines[i].strip():
                w = lines[i].split()
                if w[0] == "device":
                    # ngspice truncates the names to 21 characters: keep the instance path
                    devs = [".".join(x.split(".")[:3]) for x in w[1:]]
                    for d in devs:
                        out.setdefault(d, {})
                elif w[0] in DEV_PARAMS and devs:
                    for d, v in zip(devs, w[1:]):
                        out[d][w[0]] = float(v)
                i += 1
        i += 1
    return out


def simulate(netlist, subckt, f, ratio, vbn, seed, model, cpus=None):
    """One transient of one die. Returns (ratio or None, die) where die is the drawn device set:
    {"glob": {param: value}, "dev": {device: {param: value}}}."""
    T = 1.0 / f
    periods = ps.SETTLE + (ps.MIN_OUT + 2) * ratio
    d = tempfile.mkdtemp(prefix="mc-")
    divbench.spiceinit(d)
    seed_line = f".option seed={seed}" if seed is not None else ""
    probes = "\n".join(f"VG{k} g{k} 0 '{p}'" for k, p in enumerate(GLOBALS))
    prints = "\n".join(f"print v(g{k})[0]" for k in range(len(GLOBALS)))
    deck = "\n".join(["* prescaler Monte Carlo point", seed_line] + model_lines(model) + [f"""
.temp {TEMP}
.include {os.path.abspath(netlist)}
.include {ps.KIT_CELLS}
VDD vdd 0 {ps.VDD}
VBN vbn 0 {vbn}
VOFF ckoff 0 {OFFSET[ratio]}
VCK ck ckoff SIN(0 {AMP} {f})
{ps.dut_line(netlist, subckt, {})}
XLOAD qb q vdd 0 sg13g2_inv_1
CLOAD qb 0 2f
{probes}
.tran {T / 50} {periods * T}
.control
run
wrdata out.txt v(qb)
{prints}
show all : {' '.join(DEV_PARAMS)}
.endc
.end
"""])
    open(os.path.join(d, "b.sp"), "w").write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    cmd = ["ngspice", "-b", "b.sp"]
    if cpus:
        cmd = ["taskset", "-c", cpus] + cmd
    p = subprocess.run(cmd, cwd=d, capture_output=True, text=True, env=env)
    t, v, _ = ps.read_wrdata(d, p)
    glob = {}
    for k, name in enumerate(GLOBALS):
        m = re.search(rf"^v\(g{k}\)\[0\]\s*=\s*([-\d.eE+]+)", p.stdout, re.M)
        glob[name] = float(m.group(1)) if m else float("nan")
    n, _ = ps.ratio_of({"t": t, "v": v, "T": T, "vdd": ps.VDD})
    return n, {"glob": glob, "dev": parse_show(p.stdout)}


# ---------------------------------------------------------------- parallel fmax

class Runner:
    """At most MAX_JOBS ngspice processes at a time, pinned to `cpus`; progress on stderr.
    Records the die of every run and insists that all runs of one seed drew the same die."""

    def __init__(self, netlist, subckt, model, jobs=MAX_JOBS, cpus=CPUS, quiet=False):
        if not 1 <= jobs <= MAX_JOBS:
            raise SystemExit(f"mc: --jobs {jobs}: at most {MAX_JOBS} ngspice processes")
        self.net, self.sub, self.model = netlist, subckt, model
        self.cpus = cpu_list(cpus) if cpus else None
        self.ex = cf.ThreadPoolExecutor(max_workers=jobs)
        self.jobs = jobs
        self.dies = {}
        self.lock = threading.Lock()
        self.done = 0
        self.t0 = time.time()
        self.quiet = quiet
        self.total = None

    def one(self, job):
        seed, ratio, vbn, f = job
        n, die = simulate(self.net, self.sub, f, ratio, vbn, seed, self.model, self.cpus)
        with self.lock:
            first = self.dies.setdefault(seed, die)
            if die != first:
                raise RuntimeError(f"seed {seed}: run {job} drew another device set than the first run of "
                                   f"this seed:\n{die}\n{first}")
        return job, n

    def run(self, jobs, label):
        out = {}
        for j, ok in self.ex.map(self.one, jobs):
            out[j] = ok
            self.done += 1
            if not self.quiet and (self.done % 20 == 0 or len(out) == len(jobs)):
                el = time.time() - self.t0
                eta = ""
                if self.total:
                    eta = f", about {el / self.done * max(0, self.total - self.done) / 60:.0f} min left"
                print(f"\r{label}: {self.done} simulations, {el:.0f} s{eta}      ", end="", file=sys.stderr,
                      flush=True)
        return out


def runs_of(pattern, ratio):
    """[(first, last + 1)] grid index runs where the pattern shows the wanted ratio."""
    runs, start = [], None
    for i, c in enumerate(pattern + "."):
        if c == str(ratio) and start is None:
            start = i
        elif c != str(ratio) and start is not None:
            runs.append((start, i))
            start = None
    return runs


def fmax_all(runner, keys):
    """keys: (seed, ratio, vbn). Returns ({key: (fmax Hz, reaches grid top) or None}, {key: pattern}).
    pattern: the counted ratio at each grid frequency (`.` = no exact ratio). fmax is the upper
    edge of the highest run of grid points with the wanted ratio, bisected; a die whose runs
    are more than one has a hole in its band (reported apart)."""
    runner.total = runner.done + len(keys) * (len(GRID) + STEPS)
    res = runner.run([k + (f,) for k in keys for f in GRID], "grid")
    edge, patterns = {}, {}
    for k in keys:
        patterns[k] = "".join(str(res[k + (f,)]) if res[k + (f,)] else "." for f in GRID)
        runs = runs_of(patterns[k], k[1])
        if not runs:
            edge[k] = None
            continue
        i1 = runs[-1][1]
        edge[k] = [GRID[i1 - 1], GRID[i1] if i1 < len(GRID) else None]
    for step in range(STEPS):
        jobs = [k + (math.sqrt(e[0] * e[1]),) for k, e in edge.items() if e and e[1] is not None]
        r = runner.run(jobs, f"bisection {step + 1}/{STEPS}")
        for k, e in edge.items():
            if e and e[1] is not None:
                m = math.sqrt(e[0] * e[1])
                if r[k + (m,)] == k[1]:
                    e[0] = m
                else:
                    e[1] = m
    if not runner.quiet:
        print(file=sys.stderr)
    return {k: (e[0], e[1] is None) if e else None for k, e in edge.items()}, patterns


def run_samples(netlist, subckt, seeds, vbns, model="both", jobs=MAX_JOBS, cpus=CPUS, quiet=False, base=BASE):
    """Rows, one per sample: {"sample", "seed", "glob", "dev", "fmax": {(ratio, vbn): (Hz, top) or None}}."""
    runner = Runner(netlist, subckt, model, jobs, cpus, quiet)
    keys = [(s, r, v) for s in seeds for r in (2, 3) for v in vbns]
    res, pats = fmax_all(runner, keys)
    rows = []
    for i, s in enumerate(seeds):
        die = runner.dies[s]
        rows.append({"sample": s - base, "seed": s,
                     "glob": die["glob"], "dev": die["dev"],
                     "fmax": {(r, v): res[(s, r, v)] for r in (2, 3) for v in vbns},
                     "pattern": {(r, v): pats[(s, r, v)] for r in (2, 3) for v in vbns}})
    return rows, runner


# ---------------------------------------------------------------- the table

DEV_COLS = (("n.xdut.x0", "delvto"), ("n.xdut.x1", "delvto"), ("n.xdut.x0", "factuo"))
DEV_KIND = {"n.xdut.x0": "nmos", "n.xdut.x1": "pmos"}


def dev_label(d):
    """n.xdut.x0 -> X0 (nmos)"""
    return f"{d.split('.')[2].upper()} ({DEV_KIND.get(d, '?')})"


def col(ratio, vbn):
    return f"fmax{ratio}_vbn{vbn:+.2f}"


def pcol(ratio, vbn):
    return f"grid{ratio}_vbn{vbn:+.2f}"


def write_csv(rows, vbns, path):
    head = (["sample", "seed"] + list(GLOBALS) + [f"{d.split('.')[2]}_{p}" for d, p in DEV_COLS]
            + [col(r, v) for r in (2, 3) for v in vbns] + [pcol(r, v) for r in (2, 3) for v in vbns])
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(head)
        for row in rows:
            cells = [row["sample"], row["seed"]] + [f"{row['glob'][g]:.6g}" for g in GLOBALS]
            cells += [f"{row['dev'].get(d, {}).get(p, float('nan')):.6g}" for d, p in DEV_COLS]
            for r in (2, 3):
                for v in vbns:
                    x = row["fmax"][(r, v)]
                    cells.append("-" if x is None else f"{x[0] / 1e9:.4f}" + ("*" if x[1] else ""))
            cells += [row["pattern"][(r, v)] for r in (2, 3) for v in vbns]
            w.writerow(cells)


def read_csv(path):
    """{seed: {column: value}}; fmax columns as (GHz or None)."""
    out = {}
    with open(path) as fh:
        for d in csv.DictReader(fh):
            row = {}
            for k, v in d.items():
                if k.startswith("fmax"):
                    row[k] = None if v == "-" else float(v.rstrip("*"))
                elif k.startswith("grid"):
                    row[k] = v
                else:
                    row[k] = float(v)
            out[int(row["seed"])] = row
    return out


def csv_rows(path):
    """The committed rows as far as the histogram needs them (fmax per mode and bias)."""
    committed = read_csv(path)
    vb = csv_vbns(committed)
    return [{"seed": s, "fmax": {(r, v): (None if c[col(r, v)] is None else (c[col(r, v)] * 1e9, False))
                                 for r in (2, 3) for v in vb}} for s, c in sorted(committed.items())]


def csv_vbns(committed):
    row = next(iter(committed.values()))
    return sorted({float(k.split("vbn")[1]) for k in row if k.startswith("fmax")})


def check(rows, committed):
    """Disagreements of regenerated rows with the committed CSV rows (same seed)."""
    bad = []
    for row in rows:
        want = committed.get(row["seed"])
        if want is None:
            bad.append(f"seed {row['seed']} not in the committed table")
            continue
        for g in GLOBALS:
            if not math.isclose(row["glob"][g], want[g], rel_tol=1e-5, abs_tol=1e-12):
                bad.append(f"seed {row['seed']} {g}: regenerated {row['glob'][g]:.6g}, committed {want[g]:.6g}")
        for d, p in DEV_COLS:
            got, c = row["dev"].get(d, {}).get(p, float("nan")), f"{d.split('.')[2]}_{p}"
            if c not in want or not math.isclose(got, want[c], rel_tol=1e-5, abs_tol=1e-12):
                bad.append(f"seed {row['seed']} {c}: regenerated {got:.6g}, committed {want.get(c)}")
        for (r, v), x in row["fmax"].items():
            c = col(r, v)
            if c not in want:
                bad.append(f"seed {row['seed']} {c} not in the committed table")
                continue
            g = None if x is None else x[0] / 1e9
            w = want[c]
            ok = (g is None and w is None) or (g is not None and w is not None and abs(g / w - 1) <= TOLERANCE)
            if not ok:
                bad.append(f"seed {row['seed']} {c}: regenerated {g}, committed {w}")
            pc = pcol(r, v)
            if want.get(pc) != row["pattern"][(r, v)]:
                bad.append(f"seed {row['seed']} {pc}: regenerated {row['pattern'][(r, v)]}, committed {want.get(pc)}")
    return bad


# ---------------------------------------------------------------- statistics

def stats(xs):
    n = len(xs)
    if n == 0:
        return None
    mu = sum(xs) / n
    sd = math.sqrt(sum((x - mu) ** 2 for x in xs) / (n - 1)) if n > 1 else 0.0
    return mu, sd


def quantile(xs, q):
    s = sorted(xs)
    if not s:
        return float("nan")
    k = (len(s) - 1) * q
    lo = math.floor(k)
    hi = min(lo + 1, len(s) - 1)
    return s[lo] + (s[hi] - s[lo]) * (k - lo)


def fmax_ghz(row, r, v):
    x = row["fmax"].get((r, v))
    return None if x is None else x[0] / 1e9


def best_bias(row, r, vbns):
    """Per mode: the bias with the highest fmax for this die, and that fmax (GHz)."""
    c = [(fmax_ghz(row, r, v), v) for v in vbns if fmax_ghz(row, r, v) is not None]
    if not c:
        return None, None
    f, v = max(c, key=lambda x: (x[0], -abs(x[1])))
    return v, f


def both_modes(row, v):
    a, b = fmax_ghz(row, 2, v), fmax_ghz(row, 3, v)
    return None if a is None or b is None else min(a, b)


def best_common(row, vbns):
    """One bias per die for both modes (the mode switches at run time, the bias is trimmed once):
    the bias maximizing min(fmax /2, fmax /3) with both modes dividing."""
    c = [(both_modes(row, v), v) for v in vbns if both_modes(row, v) is not None]
    if not c:
        return None, None
    f, v = max(c, key=lambda x: (x[0], -abs(x[1])))
    return v, f


# ---------------------------------------------------------------- PNG without matplotlib

FONT = {  # 3x5 bitmap font, rows top to bottom
    "0": "111101101101111", "1": "010110010010111", "2": "111001111100111", "3": "111001111001111",
    "4": "101101111001001", "5": "111100111001111", "6": "111100111101111", "7": "111001001001001",
    "8": "111101111101111", "9": "111101111001111", ".": "000000000000010", "-": "000000111000000",
    "+": "000010111010000", " ": "000000000000000", "/": "001001010100100", "=": "000111000111000",
    "A": "010101111101101", "B": "110101110101110", "C": "111100100100111", "D": "110101101101110",
    "E": "111100111100111", "F": "111100111100100", "G": "111100101101111", "H": "101101111101101",
    "I": "111010010010111", "K": "101101110101101", "L": "100100100100111", "M": "101111111101101",
    "N": "110101101101101", "O": "111101101101111", "P": "111101111100100", "R": "110101110101101",
    "S": "111100111001111", "T": "111010010010010", "U": "101101101101111", "V": "101101101101010",
    "W": "101101111111101", "X": "101101010101101", "Y": "101101010010010", "Z": "111001010100111",
    "(": "010100100100010", ")": "010001001001010", ",": "000000000010100", ":": "000010000010000",
    "%": "101001010100101", "J": "001001001101111", "_": "000000000000111", "Q": "111101101111001",
}


class Canvas:
    def __init__(self, w, h):
        self.w, self.h = w, h
        self.px = bytearray(b"\xff" * (w * h * 3))

    def rect(self, x0, y0, x1, y1, rgb):
        x0, x1 = max(0, min(x0, x1)), min(self.w, max(x0, x1))
        y0, y1 = max(0, min(y0, y1)), min(self.h, max(y0, y1))
        row = bytes(rgb) * (x1 - x0)
        for y in range(y0, y1):
            i = (y * self.w + x0) * 3
            self.px[i:i + len(row)] = row

    def text(self, x, y, s, rgb=(0, 0, 0), scale=2):
        for ch in s.upper():
            g = FONT.get(ch, FONT[" "])
            for k, b in enumerate(g):
                if b == "1":
                    cx, cy = x + (k % 3) * scale, y + (k // 3) * scale
                    self.rect(cx, cy, cx + scale, cy + scale, rgb)
            x += 4 * scale

    def save(self, path):
        import struct
        import zlib
        raw = b"".join(b"\x00" + bytes(self.px[y * self.w * 3:(y + 1) * self.w * 3]) for y in range(self.h))

        def chunk(tag, data):
            return struct.pack(">I", len(data)) + tag + data + struct.pack(">I", zlib.crc32(tag + data) & 0xffffffff)
        png = (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", self.w, self.h, 8, 2, 0, 0, 0))
               + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))
        open(path, "wb").write(png)


def read_png(path):
    """(width, height, rgb bytes) of a PNG written by Canvas.save (8-bit RGB, filter 0)."""
    import struct
    import zlib
    data = open(path, "rb").read()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", "not a PNG"
    i, idat = 8, b""
    w = h = None
    while i < len(data):
        n = struct.unpack(">I", data[i:i + 4])[0]
        tag, body = data[i + 4:i + 8], data[i + 8:i + 8 + n]
        if zlib.crc32(tag + body) & 0xffffffff != struct.unpack(">I", data[i + 8 + n:i + 12 + n])[0]:
            raise ValueError(f"PNG chunk {tag} has a bad CRC")
        if tag == b"IHDR":
            w, h = struct.unpack(">II", body[:8])
        elif tag == b"IDAT":
            idat += body
        i += 12 + n
    raw = zlib.decompress(idat)
    px = b"".join(raw[y * (w * 3 + 1) + 1:(y + 1) * (w * 3 + 1)] for y in range(h))
    return w, h, px


COLOURS = {0.0: (31, 119, 180), 0.3: (214, 39, 40), -0.3: (120, 120, 120), 0.15: (44, 160, 44), "best": (148, 103, 189)}


def histogram_png(rows, vbns, path, show=(0.0, 0.3)):
    """Two panels (/2, /3): per bias in `show`, a histogram of fmax (0.25 GHz bins) drawn as
    bars side by side in each bin; failing dies in a separate bar at the left ("FAIL");
    a vertical tick marks mean - 3 sigma per bias."""
    W, H = 1000, 760
    cv = Canvas(W, H)
    series = [v for v in show if v in vbns]
    panels = [(2, 40), (3, 400)]
    allf = [fmax_ghz(r, m, v) for r in rows for m in (2, 3) for v in series]
    allf = [x for x in allf if x is not None]
    for m in (2, 3):
        for v in series:
            st = stats([x for x in (fmax_ghz(r, m, v) for r in rows) if x is not None])
            if st:
                allf.append(st[0] - 3 * st[1])
    lo = math.floor((min(allf) if allf else 8) * 2) / 2 - 0.5
    hi = math.ceil((max(allf) if allf else 14) * 2) / 2 + 0.25
    bw = 0.25
    nb = int(round((hi - lo) / bw))
    x0, x1 = 150, W - 30
    cv.text(20, 8, f"JB_PRESCALER23 EXTRACTED, MONTE CARLO TT 27C, {len(rows)} DIES: FMAX HISTOGRAM (GHZ)", scale=2)
    for mode, top in panels:
        y1 = top + 290
        counts = {}
        fails = {}
        for v in series:
            xs = [fmax_ghz(r, mode, v) for r in rows]
            fails[v] = sum(1 for x in xs if x is None)
            c = [0] * nb
            for x in xs:
                if x is not None:
                    c[min(nb - 1, max(0, int((x - lo) / bw)))] += 1
            counts[v] = c
        cmax = max([max(c) for c in counts.values()] + list(fails.values()) + [1])
        ystep = 5 if cmax <= 40 else 10
        ytop = int(math.ceil(cmax / ystep) * ystep)

        def Y(n):
            return int(y1 - (n / ytop) * 250)
        cv.text(x0, top + 8, f"DIVIDE BY {mode} (CLOCK OFFSET {OFFSET[mode]:.2f} V)", scale=2)
        for n in range(0, ytop + 1, ystep):
            cv.rect(x0 - 4, Y(n), x1, Y(n) + 1, (225, 225, 225))
            cv.text(x0 - 40, Y(n) - 5, f"{n:>3}", scale=2)
        # FAIL bar area left of the axis
        fx = 70
        cv.text(fx - 8, y1 + 10, "FAIL", scale=2)
        bar = 12
        for j, v in enumerate(series):
            if fails[v]:
                cv.rect(fx + j * bar, Y(fails[v]), fx + (j + 1) * bar - 1, y1, COLOURS.get(v, (0, 0, 0)))
        span = (x1 - x0) / nb
        for b in range(nb):
            for j, v in enumerate(series):
                if counts[v][b]:
                    bx = x0 + b * span + j * span / len(series)
                    cv.rect(int(bx), Y(counts[v][b]), int(bx + span / len(series)) - 1, y1, COLOURS.get(v, (0, 0, 0)))
        cv.rect(x0, y1, x1, y1 + 2, (0, 0, 0))
        cv.rect(x0, top + 30, x0 + 2, y1, (0, 0, 0))
        g = lo
        while g <= hi + 1e-9:
            if abs(g * 2 - round(g * 2)) < 1e-9 and int(round(g * 2)) % 2 == 0:
                gx = int(x0 + (g - lo) / bw * span)
                cv.rect(gx, y1, gx + 2, y1 + 8, (0, 0, 0))
                cv.text(gx - 8, y1 + 12, f"{g:.0f}", scale=2)
            g += bw
        cv.text(x1 - 90, y1 + 30, "FMAX GHZ", scale=2)
        for j, v in enumerate(series):
            xs = [fmax_ghz(r, mode, v) for r in rows]
            st = stats([x for x in xs if x is not None])
            if st:
                m3 = st[0] - 3 * st[1]
                gx = int(x0 + (m3 - lo) / bw * span)
                if x0 <= gx <= x1:
                    for yy in range(top + 40, y1, 10):
                        cv.rect(gx + j * 3, yy, gx + j * 3 + 2, yy + 6, COLOURS.get(v, (0, 0, 0)))
    # legend
    ly = H - 36
    lx = 150
    for v in series:
        cv.rect(lx, ly, lx + 18, ly + 12, COLOURS.get(v, (0, 0, 0)))
        cv.text(lx + 24, ly, f"VBN {v:+.2f} V", scale=2)
        lx += 200
    cv.text(lx, ly, "DASHED: MEAN - 3 SIGMA", scale=2)
    cv.save(path)
    return cv


# ---------------------------------------------------------------- report

def fmt(x, nd=2):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:.{nd}f}"


def report(rows, vbns, model, runner, seconds, jobs, out, png, csv_path):
    n = len(rows)
    L = ["# Monte Carlo: jb_prescaler23 fmax, process + mismatch, with and without body bias", "",
         f"Extracted cell (Magic, coupling C), ngspice 45, TT 27 C, 1.2 V. {n} dies: die i uses "
         f"`.option seed={rows[0]['seed'] - rows[0]['sample']}+i` (i = 0..{n - 1}). "
         f"Model `{model}`: " + {
             "both": "the kit's process statistics (the `*_norm` centres of `.LIB mos_tt_stat` in cornerMOSlv.lib, "
                     "`sg13g2_moslv_stat.lib`: `gauss()` on the global PSP parameters) together with its mismatch "
                     "(`sg13g2_moslv_mismatch.lib` + `sg13g2_moslv_mod_mismatch.lib`: `agauss()` on w, l, delvto, "
                     "factuo of every device instance, the 6 of the cell and the 2 of the load inverter). The kit "
                     "ships the two as separate sections (`mos_tt_stat`, `mos_tt_mismatch`); this is their union, "
                     "composed from the kit's files at run time.",
             "global": "the kit's `mos_tt_stat` (process only).",
             "mismatch": "the kit's `mos_tt_mismatch` (mismatch only)."}[model], "",
         f"Clock: ideal sine, amplitude {AMP} V, offset {OFFSET[2]:.2f} V for /2 and {OFFSET[3]:.2f} V for /3. "
         "VBN is the NMOS body (isolated p-well), positive = forward; VNW = VDD. Load: one kit sg13g2_inv_1 + 2 fF. "
         "The counted ratio is recorded at each grid frequency (1 to 23 GHz, ratio 1.3; the `grid` columns of the "
         "CSV). fmax: upper edge of the highest run of grid points with the wanted ratio, then 5 bisection steps "
         "(0.8 %). `reports/tempmap.md` takes the longest run instead; both agree when the band is one run (the "
         "nominal die, checked in CI against the TT 27 C row there), but a die with a hole in its band would be "
         "called slow by the longest run, so holes are counted apart below. "
         "**Same die for every bias**: all runs of one die are separate ngspice runs with the same seed and a "
         "netlist that differs only in source values; every run prints its drawn devices (w, l, delvto, factuo "
         "of all 8 devices, 5 global parameters) and the script stops if any run of a die differs from its "
         f"first run. Here {runner.done} runs, {len(runner.dies)} dies: all agreed.", ""]
    # spread of the draw
    L += ["## The draw varies the devices", "",
          "| parameter | mean | sigma | min | max |", "|---|---|---|---|---|"]
    spread_ok = True
    for g in GLOBALS:
        st = stats([r["glob"][g] for r in rows])
        xs = [r["glob"][g] for r in rows]
        L.append(f"| global {g} | {st[0]:.4f} | {st[1]:.4f} | {min(xs):.4f} | {max(xs):.4f} |")
    for d, p in DEV_COLS:
        xs = [r["dev"].get(d, {}).get(p, float("nan")) for r in rows]
        st = stats(xs)
        L.append(f"| {dev_label(d)} {p} | {st[0]:.5f} | "
                 f"{st[1]:.5f} | {min(xs):.5f} | {max(xs):.5f} |")
        spread_ok &= st[1] > 0
    muew = [r["glob"]["sg13g2_lv_pmos_muew"] for r in rows]
    L += ["", "`sg13g2_lv_pmos_muew` does not vary: the kit's sg13g2_moslv_stat.lib writes "
          "`gauss(sg13g2_lv_pmos_muew_norm, 0.0235  num_sigmas)` (no comma), which ngspice evaluates to the "
          f"centre ({muew[0]:.4f} in every die here). Reported, not patched: the kit's model is used as it is."
          if max(muew) == min(muew) else "", ""]
    # statistics
    L += ["## fmax per mode and bias", "",
          "Mean, sigma and mean - 3 sigma over the dies that divide (normal approximation); min and 5th "
          "percentile are of the samples. Fail: no grid frequency from 1 to 23 GHz divides with the exact ratio.", "",
          "| mode | VBN V | dividing | fail | mean GHz | sigma GHz | sigma % | mean - 3 sigma GHz | min GHz | 5th pct GHz |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    summary = {}
    for r in (2, 3):
        for v in vbns:
            xs = [fmax_ghz(x, r, v) for x in rows]
            ok = [x for x in xs if x is not None]
            st = stats(ok)
            summary[(r, v)] = (st, len(xs) - len(ok), ok)
            if st:
                L.append(f"| /{r} | {v:+.2f} | {len(ok)} | {len(xs) - len(ok)} ({(len(xs) - len(ok)) / n:.0%}) | "
                         f"{st[0]:.2f} | {st[1]:.2f} | {st[1] / st[0]:.1%} | {st[0] - 3 * st[1]:.2f} | {min(ok):.2f} | "
                         f"{quantile(ok, 0.05):.2f} |")
            else:
                L.append(f"| /{r} | {v:+.2f} | 0 | {n} (100%) | - | - | - | - | - | - |")
        bb = [best_bias(x, r, vbns) for x in rows]
        ok = [f for _, f in bb if f is not None]
        st = stats(ok)
        if st:
            L.append(f"| /{r} | best per die | {len(ok)} | {n - len(ok)} ({(n - len(ok)) / n:.0%}) | {st[0]:.2f} | "
                     f"{st[1]:.2f} | {st[1] / st[0]:.1%} | {st[0] - 3 * st[1]:.2f} | {min(ok):.2f} | "
                     f"{quantile(ok, 0.05):.2f} |")
            hist = {}
            for v, _ in bb:
                if v is not None:
                    hist[v] = hist.get(v, 0) + 1
            summary[(r, "best")] = (st, n - len(ok), ok, hist)
    L += ["", "Best per die: each die takes, per mode, the bias of {" + ", ".join(f"{v:+.2f}" for v in vbns)
          + "} V with the highest fmax. Chosen biases: "
          + "; ".join(f"/{r}: " + ", ".join(f"{v:+.2f} V x {c}" for v, c in sorted(summary[(r, 'best')][3].items()))
                      for r in (2, 3) if (r, "best") in summary) + ".", ""]
    # holes and failures
    L += ["### Holes and failures", "",
          "Hole: the wanted ratio at some grid frequency, then not at a higher one, then again (more than one "
          "run); the die then does not divide at some frequency below its fmax. Fail: no grid frequency gives the "
          "wanted ratio; what such dies do instead is the ratio counted most often on their grid (`.` = none).", "",
          "| mode | VBN V | dies with a hole | hole frequencies GHz (grid) | highest run one grid point | fail | "
          "failing dies divide instead by |",
          "|---|---|---|---|---|---|---|"]
    for r in (2, 3):
        for v in vbns:
            pats = [x["pattern"][(r, v)] for x in rows]
            holes = [p for p in pats if len(runs_of(p, r)) > 1]
            hf = {}
            for p in holes:
                rs = runs_of(p, r)
                for a_, b_ in zip(rs, rs[1:]):
                    for i in range(a_[1], b_[0]):
                        hf[i] = hf.get(i, 0) + 1
            fails = [p for p in pats if not runs_of(p, r)]
            single = sum(1 for p in pats if runs_of(p, r) and runs_of(p, r)[-1][1] - runs_of(p, r)[-1][0] == 1)
            inst = {}
            for p in fails:
                cs = [c for c in p if c != "."]
                c = max(set(cs), key=cs.count) if cs else "."
                inst[c] = inst.get(c, 0) + 1
            L.append(f"| /{r} | {v:+.2f} | {len(holes)} | "
                     + (", ".join(f"{GRID[i] / 1e9:.1f} x {c}" for i, c in sorted(hf.items())) or "-")
                     + f" | {single} | {len(fails)} | " + (", ".join(f"{c} x {k}" for c, k in sorted(inst.items())) or "-")
                     + " |")
    L.append("")
    # both modes with one bias
    L += ["### Both modes with one bias per die", "",
          "The mode switches at run time; the bias is trimmed once per die. Per die, min(fmax /2, fmax /3) "
          "at a fixed VBN, and with the VBN (of those above) that maximizes it.", "",
          "| VBN V | dies dividing in both modes | mean GHz | sigma GHz | mean - 3 sigma GHz | min GHz |",
          "|---|---|---|---|---|---|"]
    for v in vbns + ["best"]:
        xs = [both_modes(x, v) if v != "best" else best_common(x, vbns)[1] for x in rows]
        ok = [x for x in xs if x is not None]
        st = stats(ok)
        name = f"{v:+.2f}" if v != "best" else "best per die"
        L.append(f"| {name} | {len(ok)} | " + (f"{st[0]:.2f} | {st[1]:.2f} | {st[0] - 3 * st[1]:.2f} | {min(ok):.2f} |"
                                              if st else "- | - | - | - |"))
    common = {}
    for x in rows:
        v, _ = best_common(x, vbns)
        common[v] = common.get(v, 0) + 1
    L += ["", "Chosen common biases: " + ", ".join(f"{'none' if v is None else f'{v:+.2f} V'} x {c}"
                                                 for v, c in sorted(common.items(), key=lambda t: (t[0] is None, t[0] or 0))) + ".", ""]
    # recovery of the slow tail
    L += ["## Does forward bias recover the slow tail?", ""]
    if 0.0 in vbns and 0.3 in vbns:
        for r in (2, 3):
            pairs = [(fmax_ghz(x, r, 0.0), fmax_ghz(x, r, 0.3), x["seed"]) for x in rows]
            both = [(a, b, s) for a, b, s in pairs if a is not None and b is not None]
            s0, s3 = summary[(r, 0.0)][0], summary[(r, 0.3)][0]
            L.append(f"**/{r}.** ")
            if not both or not s0 or not s3:
                lost = sum(1 for a, b, _ in pairs if a is not None and b is None)
                L[-1] += (f"VBN +0.30 V: {summary[(r, 0.3)][1]} of {n} dies fail to divide at all "
                          f"({lost} of them divide at VBN 0): forward bias of 0.3 V breaks this mode at its "
                          f"{OFFSET[r]:.2f} V offset (as at nominal TT 27 C in reports/tempmap.md); it recovers "
                          "nothing here.")
                L.append("")
                continue
            gains = [b / a - 1 for a, b, _ in both]
            slow = sorted(both)[:max(1, len(both) // 10)]
            sg = [b / a - 1 for a, b, _ in slow]
            L[-1] += (f"mean - 3 sigma: {s0[0] - 3 * s0[1]:.2f} GHz at VBN 0 -> {s3[0] - 3 * s3[1]:.2f} GHz at +0.30 V; "
                      f"slowest die {min(a for a, _, _ in both):.2f} -> its own fmax at +0.30 V "
                      f"{min(both)[1]:.2f} GHz. Per-die gain fmax(+0.3)/fmax(0) - 1: mean {stats(gains)[0]:+.1%}, "
                      f"min {min(gains):+.1%}, max {max(gains):+.1%} ({len(both)} dies dividing at both); "
                      f"on the slowest tenth at VBN 0 ({len(slow)} dies): mean {stats(sg)[0]:+.1%}. "
                      f"Sigma {s0[1]:.2f} -> {s3[1]:.2f} GHz.")
            lost = sum(1 for a, b, _ in pairs if a is not None and b is None)
            gained = sum(1 for a, b, _ in pairs if a is None and b is not None)
            if lost or gained:
                L[-1] += f" Dies dividing at 0 V but not at +0.3 V: {lost}; the reverse: {gained}."
            if (r, "best") in summary:
                sb = summary[(r, "best")][0]
                L[-1] += (f" With the best bias per die: mean - 3 sigma {sb[0] - 3 * sb[1]:.2f} GHz, slowest die "
                          f"{min(summary[(r, 'best')][2]):.2f} GHz.")
            L.append("")
    L += [f"![fmax histograms]({os.path.basename(png)})" if png else "", "",
          "## Per-die rows", "",
          f"`{os.path.relpath(csv_path, os.path.dirname(out) or '.') if out and csv_path else csv_path or '(no CSV)'}`: one row per die (seed, the "
          "drawn global parameters, X0/X1 delvto, X0 factuo, fmax in GHz per mode and bias (`-` = no grid frequency "
          "gives the ratio, `*` = reaches the grid top), then the counted ratio at each of the 13 grid frequencies "
          "per mode and bias (`grid` columns, `.` = no exact ratio). CI (`tests/test_mc.py`) regenerates the first "
          "2 dies at VBN 0 and +0.3 V, both modes, from a fresh extraction and compares them with these rows: fmax "
          f"within {TOLERANCE:.0%} (the last bisection step is 0.82 %: a rerun on the same extraction is "
          "identical, a fresh Magic extraction lists the capacitors in another order and may flip only a "
          "marginal last step), the grid columns exactly, the drawn parameters to 6 digits. "
          "`make mc-check` does the same for 5 dies and every bias.", "",
          f"Regenerate: `make mc` ({seconds / 60:.0f} min, {runner.done} simulations, {jobs} ngspice processes "
          f"pinned to CPUs {runner.cpus}).", ""]
    text = "\n".join(L)
    if out:
        open(out, "w").write(text)
    return text, spread_ok


def spread_problems(rows):
    """A Monte Carlo whose dies are all alike is a failed setup: every recorded device parameter
    (X0/X1 delvto, X0 factuo), the global NMOS and PMOS ctl, and fmax of each mode at the first bias
    where several dies divide must vary over the dies."""
    bad = []
    if len(rows) < 2:
        return ["fewer than 2 dies: no spread to check"]
    for d, p in DEV_COLS:
        xs = [r["dev"].get(d, {}).get(p) for r in rows]
        if None in xs or len(set(xs)) < 2:
            bad.append(f"{dev_label(d)} {p} is the same in every die (no mismatch drawn)")
    for g in ("sg13g2_lv_nmos_ctl", "sg13g2_lv_pmos_ctl"):
        if len({r["glob"][g] for r in rows}) < 2:
            bad.append(f"{g} is the same in every die (no process variation drawn)")
    for m in (2, 3):
        keys = sorted({k for r in rows for k in r["fmax"] if k[0] == m}, key=lambda k: k[1])
        for k in keys:
            xs = [r["fmax"][k][0] for r in rows if r["fmax"].get(k)]
            if len(xs) >= 2:
                if len(set(xs)) < 2:
                    bad.append(f"fmax /{m} at VBN {k[1]:+.2f} V is the same in every die")
                break
    return bad


def rows_to_json(rows):
    return [dict(r, fmax=[[k[0], k[1], x] for k, x in r["fmax"].items()],
                 pattern=[[k[0], k[1], x] for k, x in r["pattern"].items()]) for r in rows]


def rows_from_json(data):
    return [dict(r, fmax={(k0, k1): (tuple(x) if x else None) for k0, k1, x in r["fmax"]},
                 pattern={(k0, k1): x for k0, k1, x in r["pattern"]}) for r in data]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("pex"); ap.add_argument("subckt")
    ap.add_argument("--samples", type=int, default=100)
    ap.add_argument("--base", type=int, default=BASE, help="die i uses seed BASE+i")
    ap.add_argument("--vbn", default=",".join(str(v) for v in VBNS))
    ap.add_argument("--model", default="both")
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    ap.add_argument("--cpus", default=CPUS, help="CPUs for ngspice (taskset list); CI timing runs use 0-1")
    ap.add_argument("--csv"); ap.add_argument("--out"); ap.add_argument("--png")
    ap.add_argument("--check", help="committed CSV: regenerate its first --samples dies and compare")
    ap.add_argument("--replot", help="only redraw --png from this committed CSV")
    ap.add_argument("--save", help="write every die's results (JSON, for --reuse)")
    ap.add_argument("--reuse", help="redo the report from a --save file instead of simulating")
    a = ap.parse_args()
    if a.model not in MODEL_NAMES:
        raise SystemExit(f"mc: unknown model '{a.model}' (known: {', '.join(MODEL_NAMES)})")
    try:
        vbns = [float(x) for x in a.vbn.split(",")]
    except ValueError:
        raise SystemExit(f"mc: --vbn {a.vbn!r} is not a list of numbers")
    for v in vbns:
        if not -0.6 <= v <= 0.6:
            raise SystemExit(f"mc: VBN {v} V is outside -0.6..0.6 V (the p-well junction would conduct)")
    if a.samples < 1:
        raise SystemExit("mc: --samples must be at least 1")
    if a.replot:
        histogram_png(csv_rows(a.replot), csv_vbns(read_csv(a.replot)), a.png)
        return 0
    if not os.path.exists(a.pex):
        raise SystemExit(f"mc: no netlist {a.pex}")
    if a.check:
        committed = read_csv(a.check)
        vbns = csv_vbns(committed)
        seeds = sorted(committed)[:a.samples]
        a.base = seeds[0] - int(committed[seeds[0]]["sample"])
    else:
        seeds = [a.base + i for i in range(a.samples)]
    t0 = time.time()
    if a.reuse:
        import json
        import types
        d = json.load(open(a.reuse))
        rows, vbns, secs = rows_from_json(d["rows"]), d["vbns"], d["seconds"]
        runner = types.SimpleNamespace(done=d["runs"], dies={r["seed"]: 1 for r in rows}, cpus=d["cpus"])
    else:
        rows, runner = run_samples(a.pex, a.subckt, seeds, vbns, a.model, a.jobs, a.cpus, base=a.base)
        secs = time.time() - t0
    for path in (a.save, a.csv, a.out, a.png):
        if path and os.path.dirname(path):
            os.makedirs(os.path.dirname(path), exist_ok=True)
    if a.save:
        import json
        json.dump({"rows": rows_to_json(rows), "vbns": vbns, "seconds": secs, "runs": runner.done,
                   "cpus": runner.cpus, "model": a.model}, open(a.save, "w"))
    print(f"mc: {len(rows)} dies, {runner.done} simulations, {secs:.0f} s, {a.jobs} jobs on CPUs {runner.cpus}",
          file=sys.stderr)
    if a.check:
        bad = check(rows, committed)
        for line in bad:
            print("check: " + line)
        print(f"check: {len(rows)} dies x {2 * len(vbns)} fmax; {len(bad)} disagreements with {a.check} "
              f"(tolerance {TOLERANCE:.0%})")
        return 1 if bad else 0
    if a.csv:
        write_csv(rows, vbns, a.csv)
    if a.png:
        # drawn from the rows as committed (GHz to 4 decimals), so --replot of the CSV redraws it exactly
        histogram_png(csv_rows(a.csv) if a.csv else rows, vbns, a.png)
    text, _ = report(rows, vbns, a.model, runner, secs, a.jobs, a.out, a.png, a.csv or "")
    print(text)
    bad = spread_problems(rows)
    for line in bad:
        print("mc: " + line, file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
