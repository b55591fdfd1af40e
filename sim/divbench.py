"""Divider bench: extraction with Magic, ngspice with the kit's models, division ratio by
counting output edges, fmax by bisection.

  python3 sim/divbench.py extract GDS TOP OUTDIR        -> OUTDIR/TOP.pex.spice (Magic, coupling caps)
  python3 sim/divbench.py fmax [--corner tt] [--temp 27] ...   see --help

A point passes when, after 20 input periods of settling, the output shows at least
20 periods whose mean is exactly N input periods (to 1 %) and whose longest and
shortest periods differ by under 5 %. Above fmax a divider does not stop: it may
divide by another number, which fails this test.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")


def spiceinit(d):
    """The kit's .spiceinit, copied into the run folder d, with one line added: `set num_threads=1`.
    This ngspice is built with OpenMP and runs 2 threads per process whatever OMP_NUM_THREADS says;
    with more threads than cores (2 jobs on a 2-core CI) the waiting threads spin and a 1 s run took
    2.6 min (two at once, taskset -c 2,3). One thread per process: three at once took 1.6 s."""
    kit = open(os.path.join(KIT, "libs.tech/ngspice/.spiceinit")).read()
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(kit + "\n* jetbias: one OpenMP thread per ngspice (sim/divbench.py spiceinit)\nset num_threads=1\n")


# ---------------------------------------------------------------- one ngspice run, finished or an error
# Every bench of sim/ runs ngspice through `run_ngspice` and reads its waveforms through
# `read_wave`: a run that ngspice aborted (a nonzero exit, "Timestep too small", "simulation(s)
# aborted") or whose waveform ends before the .tran stop time is a SimulationError naming the point
# and the cause. It is never a point that fails to divide, and nothing (power, level, band) is
# taken from it; a point cache stores no such run (the error leaves compute() without a result).
ABORT_MARKS = ("timestep too small", "simulation(s) aborted", "simulation aborted")
END_TOL = 1e-6    # the last time point must reach the .tran stop time within this fraction of it


class SimulationError(RuntimeError):
    """ngspice did not finish the simulation asked for: an error that stops the gate, never a verdict."""


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
          "mil": 25.4e-6}


def guard(prog, main):
    """main() of a command line; a SimulationError ends it with one line on stderr and exit status 2
    (the gate stops and says why, with no verdict printed)."""
    try:
        return main()
    except SimulationError as e:
        print(f"{prog}: error: {e}", file=sys.stderr)
        return 2


def spice_number(text):
    """A SPICE number: 1e-9, 12.5n, 20ns, 3meg (letters after the scale are a unit and ignored)."""
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$", text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    x, s = float(m.group(1)), m.group(2).lower()
    for k in ("meg", "mil", "f", "p", "n", "u", "m", "k", "g", "t"):
        if s.startswith(k):
            return x * SUFFIX[k]
    return x


def tran_stop(deck):
    """The stop time (s) of the deck's .tran line, None when it has none."""
    for line in deck.splitlines():
        w = line.split()
        if w and w[0].lower() == ".tran":
            return spice_number(w[2])
    return None


def cause(p):
    """ngspice's own words for why a run stopped: its first line naming an abort, else its first
    error line, else ''."""
    lines = [x.strip() for x in (p.stdout + "\n" + p.stderr).splitlines() if x.strip()]
    for x in lines:
        if any(k in x.lower() for k in ABORT_MARKS):
            return x[:160]
    for x in lines:
        if x.lower().startswith(("error", "fatal")):
            return x[:160]
    return ""


def run_ngspice(d, deck, what, cpus=None, name="b.sp"):
    """Write `deck` into the run folder `d` (its .spiceinit made by `spiceinit`) and run ngspice in
    batch mode there (pinned to the taskset list `cpus` when given). Returns the finished process.
    Raises SimulationError (one line: `what`, the point, and the cause) when ngspice exits nonzero or
    reports an aborted analysis."""
    with open(os.path.join(d, name), "w") as f:
        f.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    cmd = (["taskset", "-c", cpus] if cpus else []) + ["ngspice", "-b", name]
    p = subprocess.run(cmd, cwd=d, capture_output=True, text=True, env=env)
    text = (p.stdout + p.stderr).lower()
    aborted = any(k in text for k in ABORT_MARKS)
    if p.returncode or aborted:
        why = cause(p)
        raise SimulationError(f"{what}: the simulation did not reach its end: ngspice "
                              f"{'aborted it' if aborted else 'failed'} (exit status {p.returncode}"
                              f"{'; ' + why if why else ''})")
    return p


def read_wave(d, name, what, stop, p=None, header=False):
    """The rows (lists of floats, time first) of a `wrdata` file in the run folder `d`; with
    `header` (ngspice's `wr_vecnames`) also its first line's names: (names, rows). A missing or
    empty file, an unparsed line, or a last time point short of the .tran stop time `stop` (s;
    within END_TOL) is a SimulationError: the run did not reach its end."""
    path = os.path.join(d, name)
    why = cause(p) if p is not None else ""
    tail = f" ({why})" if why else ""
    if not os.path.exists(path):
        raise SimulationError(f"{what}: ngspice wrote no waveform {name}{tail}")
    names, rows = None, []
    with open(path) as f:
        if header:
            names = f.readline().split()
        for line in f:
            try:
                rows.append([float(x) for x in line.split()])
            except ValueError:
                raise SimulationError(f"{what}: unparsed line in ngspice's {name}: {line.strip()[:80]!r}")
    rows = [r for r in rows if r]
    if not rows:
        raise SimulationError(f"{what}: ngspice wrote an empty waveform {name}{tail}")
    if stop is not None and rows[-1][0] < stop * (1 - END_TOL):
        raise SimulationError(f"{what}: the simulation did not reach its end: the waveform stops at "
                              f"{rows[-1][0] * 1e9:.4g} ns of {stop * 1e9:.4g} ns{tail}")
    return (names, rows) if header else rows


def gds_key(path):
    """sha256 of a GDS file with the date fields of its BGNLIB and BGNSTR records zeroed: the
    same layout written twice (KLayout stamps the time) gives the same key."""
    import hashlib
    data = bytearray(open(path, "rb").read())
    i = 0
    while i + 4 <= len(data):
        n = int.from_bytes(data[i:i + 2], "big")
        if n < 4:
            break
        if data[i + 2:i + 4] in (b"\x01\x02", b"\x05\x02"):   # BGNLIB, BGNSTR: 12 two-byte dates
            data[i + 4:i + n] = bytes(n - 4)
        i += n
    return hashlib.sha256(bytes(data)).hexdigest()


def canonical(text):
    """Magic writes the coupling capacitors of a subcircuit in an order that varies from run to
    run (seen: four extractions of one GDS, three different files); ngspice's results then move
    in the last digits. Each subcircuit's C lines are sorted (by their node pair, then value) and
    numbered in that order; every other line stays where it is."""
    out, caps = [], []

    def flush():
        keyed = []
        for line in caps:
            w = line.split()
            a, b = sorted(w[1:3])
            keyed.append(((a, b, w[3]), w[3:]))
        for k, ((a, b, _), rest) in enumerate(sorted(keyed)):
            out.append(" ".join([f"C{k}", a, b] + rest))
        caps.clear()
    for line in text.splitlines():
        if re.match(r"^C\S*\s", line):
            caps.append(line)
            continue
        if caps and not line.startswith("+"):
            flush()
        out.append(line)
    flush()
    return "\n".join(out) + "\n"


EXTRACT_CACHE = os.environ.get("JETBIAS_EXTRACT_CACHE",
                               os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                            "build", "extract-cache"))


def extract(gds, top, outdir, resistance=False):
    """Magic extraction with coupling capacitances; with resistance=True also the wire
    resistances (extresist), written as TOP.rc.spice. One extraction per layout and deck: the
    canonical netlist is kept in EXTRACT_CACHE under a key of the GDS content (dates ignored),
    the top cell, the Magic script and the kit's Magic set-up files, and copied from there."""
    import hashlib
    os.makedirs(outdir, exist_ok=True)
    name = f"{top}.rc.spice" if resistance else f"{top}.pex.spice"
    res = ("extract do resistance\n" if resistance else "")
    post = ("ext2sim labels on\next2sim\nextresist tolerance 1\nextresist all\n" if resistance else "")
    body = (f"load {top}\nselect top cell\n"
            f"extract do capacitance\nextract do coupling\n{res}extract all\n{post}"
            f"ext2spice lvs\next2spice cthresh 0\n{'ext2spice extresist on' + chr(10) if resistance else ''}"
            f"ext2spice -o {name}\nquit -noprompt\n")
    rc = os.path.join(KIT, "libs.tech/magic/ihp-sg13g2.magicrc")
    h = hashlib.sha256()
    h.update(gds_key(gds).encode())
    h.update(body.encode())
    for f in (rc, os.path.join(KIT, "libs.tech/magic/ihp-sg13g2.tech")):
        if os.path.exists(f):
            h.update(open(f, "rb").read())
    key = h.hexdigest()[:32]
    cached = os.path.join(EXTRACT_CACHE, key, name)
    out = os.path.join(outdir, name)
    if not os.path.exists(cached):
        work = tempfile.mkdtemp(prefix="extract-", dir=outdir)
        try:
            p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc],
                               input=f"gds read {os.path.abspath(gds)}\n" + body, text=True,
                               capture_output=True, cwd=work)
            made = os.path.join(work, name)
            if not os.path.exists(made):
                sys.exit(f"divbench: Magic wrote no netlist\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
            os.makedirs(os.path.dirname(cached), exist_ok=True)
            tmp = cached + f".{os.getpid()}"
            with open(tmp, "w") as f:
                f.write(canonical(open(made).read()))
            os.replace(tmp, cached)   # atomic: a concurrent reader sees the whole file or none
        finally:
            shutil.rmtree(work, ignore_errors=True)
    shutil.copyfile(cached, out)
    return out


def subckt_pins(path, name):
    for line in open(path):
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == name:
            return w[2:]
    sys.exit(f"divbench: no .subckt {name} in {path}")


def period_spread(per):
    """How much the longest of the periods `per` exceeds the shortest, as a fraction of the
    shortest (0 when all are equal): the older judgments hold it under 5 %."""
    return max(per) / min(per) - 1


def run_point(netlist, subckt, conn, f, ratio, corner="mos_tt", temp=27, vdd=1.2, offset=None,
              amp=None, load="2f", out="QN", periods=60, vbn=0.0):
    """Simulate one frequency (run_point_deck). Returns (measured ratio or None, spread, supply power W):
    the ratio from the rises of `out` through VDD/2 after 20 input periods, when their mean period is
    within 1 % of `ratio` input periods, the longest over the shortest within 5 % and at least
    min(20, (periods - 22) // ratio) periods are counted; else its negative."""
    T = 1.0 / f
    t_on = 20 * T
    deck = run_point_deck(netlist, subckt, conn, f, corner, temp, vdd, offset, amp, load, out, periods, vbn)
    d = tempfile.mkdtemp(prefix="divbench-")
    spiceinit(d)
    what = f"divider point {f / 1e9:g} GHz /{ratio} {corner} {temp:g} C ({os.path.basename(netlist)} {subckt})"
    try:
        p = run_ngspice(d, deck, what)
        rows = read_wave(d, "out.txt", what, tran_stop(deck), p)
    finally:
        shutil.rmtree(d, ignore_errors=True)
    m = re.search(r"iavg\s*=\s*([-\d.eE+]+)", p.stdout)
    power = abs(float(m.group(1))) * vdd if m else float("nan")
    t, v = [r[0] for r in rows], [r[1] for r in rows]
    rises = [t[i] for i in range(1, len(v)) if v[i - 1] < vdd / 2 <= v[i] and t[i] > t_on]
    if len(rises) < 3:
        return None, None, power
    per = [b - a for a, b in zip(rises, rises[1:])]
    meas = (rises[-1] - rises[0]) / (len(rises) - 1) / T
    spread = period_spread(per)
    ok = abs(meas - ratio) < 0.01 * ratio and spread < 0.05 and len(per) >= min(20, (periods - 22) // ratio)
    return (meas if ok else -meas), spread, power


def run_point_deck(netlist, subckt, conn, f, corner="mos_tt", temp=27, vdd=1.2, offset=None, amp=None, load="2f",
                   out="QN", periods=60, vbn=0.0):
    """The deck of run_point: the cell on a sine clock (offset, amplitude), `load` on `out`."""
    offset = vdd / 2 if offset is None else offset
    amp = vdd / 2 if amp is None else amp
    T = 1.0 / f
    pins = subckt_pins(netlist, subckt)
    nodes = {"VDD": "vdd", "VSS": "0", "SUB": "0", "VBN": "vbn", "VNW": "vdd", "CK": "ck", "CLK": "ck"}
    nodes.update(conn)
    inst = " ".join(nodes.get(p, p.lower()) for p in pins)
    t_on = 20 * T
    return f"""* divider point
.lib cornerMOSlv.lib {corner}
.temp {temp}
.include {os.path.abspath(netlist)}
VDD vdd 0 {vdd}
VBN vbn 0 {vbn}
VCK ck 0 SIN({offset} {amp} {f})
XDUT {inst} {subckt}
CL {nodes.get(out, out.lower())} 0 {load}
.tran {T / 50} {periods * T}
.control
run
meas tran iavg avg i(VDD) from={t_on} to={periods * T}
wrdata out.txt v({nodes.get(out, out.lower())})
.endc
.end
"""


def main():
    ap = argparse.ArgumentParser()
    sp = ap.add_subparsers(dest="cmd", required=True)
    p = sp.add_parser("extract"); p.add_argument("gds"); p.add_argument("top"); p.add_argument("outdir")
    p.add_argument("--resistance", action="store_true", help="also wire resistance (extresist): TOP.rc.spice")
    p = sp.add_parser("point"); p.add_argument("netlist"); p.add_argument("subckt"); p.add_argument("ghz", type=float)
    p.add_argument("--ratio", type=int, default=2); p.add_argument("--out", default="QN")
    p.add_argument("--corner", default="mos_tt"); p.add_argument("--temp", type=float, default=27)
    a = ap.parse_args()
    if a.cmd == "extract":
        print(extract(a.gds, a.top, a.outdir, a.resistance))
        return 0
    conn = dict(x.split("=", 1) for x in getattr(a, "conn", []))
    if a.cmd == "point":
        r, s, pw = run_point(a.netlist, a.subckt, conn, a.ghz * 1e9, a.ratio, corner=a.corner, temp=a.temp, out=a.out)
        print(f"{a.ghz} GHz: ratio {r} spread {s} power {pw * 1e6:.1f} uW")
        return 0 if r and r > 0 else 1


if __name__ == "__main__":
    sys.exit(guard("divbench", main))


def deck_excerpt(deck):
    """A deck as a report states it: every line of it, in order, with the path of each .include
    and .lib file cut to its file name (the run folder and checkout differ from run to run) and
    blank lines dropped. Nothing else is left out: every source, load and option of the bench is
    in the excerpt."""
    out = []
    for line in deck.splitlines():
        s = line.rstrip()
        if not s.strip():
            continue
        m = re.match(r"^(\.include|\.lib)\s+(\S+)(.*)$", s, re.I)
        if m:
            s = f"{m.group(1)} {os.path.basename(m.group(2))}{m.group(3)}"
        out.append(s)
    return out


def bench_section(title, intro, decks):
    """A report's section that states its benches: `decks` is [(caption, deck text)], each shown
    as its deck_excerpt in a spice block. Returns the section's lines."""
    L = [f"## {title}", "", intro, ""]
    for caption, deck in decks:
        L += [caption, "", "```spice"] + deck_excerpt(deck) + ["```", ""]
    return L
