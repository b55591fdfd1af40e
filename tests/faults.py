"""Planted faults: damaged copies that the kit's checks (or the generator) must catch.

A test harness (the product, klayout/signoff.py, has no way to damage what it builds): run with
the Python that has the klayout module ($PYTHON_EXE, /opt/eda/bin/python3):

  tests/faults.py run LIBDIR OUTDIR [--jobs 3] [--report reports/faults.md] [--json FILE]
  tests/faults.py pairs LIBDIR OUTDIR [--jobs 2]   every two ports swapped on every cell's .SUBCKT line, LVS
  tests/faults.py wrap LIBDIR OUTDIR CELL [KIND]   one cell's sign-off row, damaged by KIND (DAMAGE)

Every layout fault is a damaged copy of a cell's small sign-off wrapper: the wrapper is made by
the sign-off's own code (signoff.wrapper), then damaged here (the kinds in DAMAGE); CDL faults
are scratch copies of the wrapper's CDL; rule faults are a broken rule value
given to the generator. The undamaged wrappers of the same cells are the
control: kit DRC clean and kit LVS PASS. Checks run in parallel (--jobs, at
most 3 processes). A fault that no check catches is printed as NOT CAUGHT and
the run exits 1.
"""

import argparse
import concurrent.futures as cf
import json
import os
import re
import shutil
import subprocess
import sys
import time

import klayout.db as kdb

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "klayout"))
import signoff as so  # noqa: E402

GATPOLY = (5, 0)
METAL2 = (10, 0)
M2TXT = (10, 25)
RULE_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def kit_rules():
    """The kit's rule values (um), keyed by its rule names (M1_b ...)."""
    with open(os.path.join(so.kit_root(), RULE_JSON)) as f:
        return json.load(f)["drc_rules"]


def rule_nm(name):
    return int(round(kit_rules()[name] * 1000))


def deck_name(rule):
    """M1_b -> M1.b (the name the DRC deck reports)."""
    head, _, tail = rule.partition("_")
    return f"{head}.{tail}"


def cell_box(ly, x_cell, cell):
    return kdb.Box(x_cell, -10 ** 6, x_cell + so.cell_w(ly, cell), 10 ** 6)


def replace_layer(ly, top, layer, region):
    sh = top.shapes(ly.layer(*layer))
    sh.clear()
    sh.insert(region)


# ---------------------------------------------------------------- layout faults
# Each takes (ly, top, cell, x_cell) on the flattened wrapper and damages the
# cell itself (x_cell .. x_cell + width); each checks that its damage is real.

def _full_edge(poly, e):
    """The edge of `poly` on the line of `e` that contains it (an edge pair holds the facing part)."""
    for pe in poly.each_edge():
        if e.dx() == 0 and pe.dx() == 0 and pe.x1 == e.x1 and \
                min(pe.y1, pe.y2) <= min(e.y1, e.y2) and max(pe.y1, pe.y2) >= max(e.y1, e.y2):
            return pe
        if e.dy() == 0 and pe.dy() == 0 and pe.y1 == e.y1 and \
                min(pe.x1, pe.x2) <= min(e.x1, e.x2) and max(pe.x1, pe.x2) >= max(e.x1, e.x2):
            return pe
    return None


def space_step(layer, rule, past):
    """Move one edge of a shape of `layer` in the cell towards its neighbour, so that their
    spacing is `rule` (read from the kit's rule JSON) minus `past` grid steps (the kit's `grid`,
    5 nm): past=1 is one step past the rule (must be flagged), past=0 exactly at the rule (must
    pass). The pair is the closest facing pair of axis-parallel edges wider apart than the rule
    whose moved edge sweeps over nothing but empty field: no contact or via of another shape
    (Metal1), no Activ within Gat.d and no contact (GatPoly). The rest of the shape stays, so no
    enclosure or pin changes. Both copies of a rule (past 1 and 0) move the same edge."""
    def damage(ly, top, cell, x_cell):
        limit, grid = rule_nm(rule), rule_nm("grid")
        target = limit - past * grid
        box = cell_box(ly, x_cell, cell)
        reg = kdb.Region(top.shapes(ly.layer(*layer))).merged()
        cont = kdb.Region(top.shapes(ly.layer(*so.CONT)))
        links = cont + kdb.Region(top.shapes(ly.layer(*so.VIA1)))
        activ = kdb.Region(top.shapes(ly.layer(*so.ACTIV))).sized(rule_nm("Gat_d"))
        pairs = [ep for ep in reg.space_check(limit + 1000).each() if box.contains(ep.bbox().center())
                 and ep.distance() > limit
                 and (ep.first.dx() == 0 and ep.second.dx() == 0 or ep.first.dy() == 0 and ep.second.dy() == 0)]
        for ep in sorted(pairs, key=lambda e: (e.distance(), e.bbox().left, e.bbox().bottom)):
            gap = ep.distance()
            owners = []
            for e, other in ((ep.first, ep.second), (ep.second, ep.first)):
                poly = [p for p in reg.each() if p.bbox().contains(e.p1) and p.bbox().contains(e.p2)
                        and _full_edge(p, e) is not None]
                if poly:
                    owners.append((poly[0], _full_edge(poly[0], e), other))
            # the smaller shape's edge is tried first
            for poly, edge, other in sorted(owners, key=lambda o: o[0].area()):
                d = gap - target
                if edge.dx() == 0:
                    sign = 1 if other.x1 > edge.x1 else -1
                    y0, y1 = sorted((edge.y1, edge.y2))
                    sweep = kdb.Box(min(edge.x1, edge.x1 + sign * d), y0, max(edge.x1, edge.x1 + sign * d), y1)
                else:
                    sign = 1 if other.y1 > edge.y1 else -1
                    x0, x1 = sorted((edge.x1, edge.x2))
                    sweep = kdb.Box(x0, min(edge.y1, edge.y1 + sign * d), x1, max(edge.y1, edge.y1 + sign * d))
                own, sw = kdb.Region(poly), kdb.Region(sweep)
                if layer == GATPOLY:
                    keepout = activ + (cont - cont.interacting(own)).sized(rule_nm("Cnt_f"))
                else:
                    keepout = links - links.interacting(own)
                if not keepout.overlapping(sw).is_empty():
                    continue
                out = (reg + sw).merged()
                near = [e for e in out.space_check(limit + grid).each() if box.contains(e.bbox().center())]
                made = [e for e in near if e.distance() == target and e.bbox().touches(sweep)]
                below = [e for e in near if e.distance() < limit]
                # the damage: one spacing of exactly `target` made, no other below the rule
                if not made or len(below) != (1 if target < limit else 0) or (below and below[0].distance() != target):
                    continue
                replace_layer(ly, top, layer, out)
                rel = "<" if target < limit else "="
                return (f"{layer[0]}/{layer[1]} edge {edge} of the shape at {poly.bbox()} moved {d} nm: "
                        f"spacing {gap} -> {target} nm {rel} {deck_name(rule)} {limit} nm")
        raise SystemExit(f"faults: {cell}: no {layer} spacing above {rule} whose edge can move to {target} nm")
    return damage


def only_contact(ly, top, cell, x_cell):
    """Remove the only Cont of a node: the first poly (else diffusion) piece of the
    cell that has exactly one contact."""
    box = cell_box(ly, x_cell, cell)
    poly = kdb.Region(top.shapes(ly.layer(*GATPOLY))).merged()
    sd = (kdb.Region(top.shapes(ly.layer(*so.ACTIV))) - poly).merged()
    cont = kdb.Region(top.shapes(ly.layer(*so.CONT)))
    for name, reg in (("GatPoly", poly), ("Activ", sd)):
        for p in sorted(reg.each(), key=lambda q: (q.bbox().left, q.bbox().bottom)):
            if not box.contains(p.bbox().center()):
                continue
            mine = cont.interacting(kdb.Region(p))
            if mine.count() != 1:
                continue
            victim = list(mine.each())[0]
            sh = top.shapes(ly.layer(*so.CONT))
            gone = 0
            for s in list(sh.each()):
                if kdb.Region(s.polygon).interacting(kdb.Region(victim)).count():
                    sh.erase(s)
                    gone += 1
            assert gone >= 1
            left = kdb.Region(top.shapes(ly.layer(*so.CONT))).interacting(kdb.Region(p)).count()
            if left != 0:
                raise SystemExit(f"faults: {cell}: the {name} piece still has a contact")
            return f"the only Cont of the {name} piece {p.bbox()} removed (at {victim.bbox()})"
    raise SystemExit(f"faults: {cell}: no node with a single contact")


def _nets(ly, top):
    """Metal connectivity of the flattened wrapper (poly, diffusion, Cont, Metal1,
    Via1, Metal2; labels name the nets): {net name: (n contacts, Metal1 region)}."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    poly = l2n.make_layer(ly.layer(*GATPOLY), "poly")
    act = l2n.make_layer(ly.layer(*so.ACTIV), "act")
    cont = l2n.make_layer(ly.layer(*so.CONT), "cont")
    m1 = l2n.make_layer(ly.layer(*so.M1), "m1")
    v1 = l2n.make_layer(ly.layer(*so.VIA1), "v1")
    m2 = l2n.make_layer(ly.layer(*METAL2), "m2")
    sd = act - poly
    l2n.register(sd, "sd")
    t1 = l2n.make_text_layer(ly.layer(*so.M1TXT), "t1")
    t2 = l2n.make_text_layer(ly.layer(*M2TXT), "t2")
    for a in (poly, sd, cont, m1, v1, m2):
        l2n.connect(a)
    for a, b in ((poly, cont), (sd, cont), (cont, m1), (m1, v1), (v1, m2), (m1, t1), (m2, t2)):
        l2n.connect(a, b)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top.name)
    out = {}
    for n in circ.each_net():
        out[n.expanded_name()] = (l2n.shapes_of_net(n, cont, True).count(),
                                  l2n.shapes_of_net(n, m1, True).merged(),
                                  bool(n.name))
    return out


def inner_cut(ly, top, cell, x_cell):
    """Cut a Metal1 wire of an internal (unlabelled) net of the cell in two: the
    internal net with the most contacts, cut across one of its Metal1 shapes by a
    gap of M1.b where both halves keep a contact or via."""
    box = cell_box(ly, x_cell, cell)
    gap = rule_nm("M1_b")
    nets = _nets(ly, top)
    inner = [(k, v) for k, v in nets.items() if not v[2] and not v[1].is_empty() and box.contains(v[1].bbox().center())]
    if not inner:
        raise SystemExit(f"faults: {cell}: no internal net with Metal1")
    name, (ncont, m1, _) = max(inner, key=lambda kv: (kv[1][0], kv[1][1].bbox().width()))
    links = kdb.Region(top.shapes(ly.layer(*so.CONT))) + kdb.Region(top.shapes(ly.layer(*so.VIA1)))
    for poly in sorted(m1.each(), key=lambda p: -p.bbox().width()):
        b = poly.bbox()
        mid = b.center().x
        xs = sorted(range(b.left + 10, b.right - gap - 10, 5), key=lambda x: abs(x + gap // 2 - mid))
        for x in xs:
            cut = kdb.Region(kdb.Box(x, b.bottom - 10, x + gap, b.top + 10))
            halves = kdb.Region(poly) - cut
            if halves.count() != 2 or any(links.interacting(kdb.Region(h)).is_empty() for h in halves.each()):
                continue
            reg = kdb.Region(top.shapes(ly.layer(*so.M1))).merged() - (cut & kdb.Region(poly))
            before = len(nets)
            replace_layer(ly, top, so.M1, reg)
            # the damage: the net is in two pieces now
            if len(_nets(ly, top)) != before + 1:
                raise SystemExit(f"faults: {cell}: cutting {poly.bbox()} did not split a net")
            return (f"Metal1 of internal net ({ncont} contacts) cut at x={x / 1000:.3f}..{(x + gap) / 1000:.3f} um "
                    f"across {b}")
    raise SystemExit(f"faults: {cell}: no place to cut an internal net in two")


DAMAGE = {
    "m1_space": space_step(so.M1, "M1_b", 1),
    "m1_space_at": space_step(so.M1, "M1_b", 0),
    "gat_space": space_step(GATPOLY, "Gat_b", 1),
    "gat_space_at": space_step(GATPOLY, "Gat_b", 0),
    "cont_only": only_contact,
    "inner_cut": inner_cut,
}
def nbulay(ly, top, cell, x_cell):
    top.shapes(ly.layer(*so.NBULAY)).clear()
    return "every nBuLay shape removed"


def ring(ly, top, cell, x_cell):
    # cut a gap through the NWell ring strip under VSS, inside the cell
    reg = kdb.Region(top.shapes(ly.layer(*so.NWELL)))
    x0 = x_cell + 200
    reg -= kdb.Region(kdb.Box(x0, -1000, x0 + 400, 700))
    replace_layer(ly, top, so.NWELL, reg)
    return f"NWell ring cut at x={x0 / 1000:.3f}..{(x0 + 400) / 1000:.3f} um under VSS"


def ab_swap(ly, top, cell, x_cell):
    # swap the labels A and B (the IMP latch's two inputs) in the layout
    sh = top.shapes(ly.layer(*so.M1TXT))
    for t in list(sh.each()):
        if t.is_text() and t.text_string in ("A", "B"):
            t.text_string = "B" if t.text_string == "A" else "A"
    return "labels A and B swapped"


def vbn_via(ly, top, cell, x_cell):
    # remove every Via1 that lands on the VBN stripe (the only contact of VBN)
    sh = top.shapes(ly.layer(*so.VIA1))
    for s in list(sh.each()):
        if s.bbox().center().y < 1000:
            sh.erase(s)
    return "every Via1 on the VBN stripe removed"


DAMAGE.update(nbulay=nbulay, ring=ring, ab_swap=ab_swap, vbn_via=vbn_via)
# the last damage described
LAST = {}


def apply(kind, ly, top, cell, x_cell):
    LAST[(kind, cell)] = DAMAGE[kind](ly, top, cell, x_cell)


# ---------------------------------------------------------------- CDL faults

CDL_STEP = 0.001   # um: the finest step of a W or L in our CDLs (3 decimals, signoff.expand_cdl)


def cdl_wl(param, steps):
    """The first device of the cell's subcircuit gets its W or L (`param`: "w" or "l") moved by
    `steps` CDL steps (0.001 um): the kit's LVS compares MOS W and L exactly, so one step either
    way must fail; steps=0 rewrites the same value (0.70u as 0.700u) and must pass."""
    def change(text, cell):
        out, inside, done, what = [], False, False, ""
        for line in text.splitlines():
            w = line.split()
            if w and w[0].upper() == ".SUBCKT":
                inside = w[1] == cell
            elif inside and not done and w and w[0][0].upper() == "M":
                m = re.search(rf"\b{param}=([\d.]+)u\b", line)
                if m:
                    new = f"{float(m.group(1)) + steps * CDL_STEP:.3f}u"
                    what = f"{w[0]} {param.upper()} {m.group(1)}u -> {new} ({steps:+d} step{'s' if abs(steps) != 1 else ''} of {CDL_STEP} um)"
                    line = line[:m.start()] + f"{param}={new}" + line[m.end():]
                    done = True
            out.append(line)
        if not done:
            raise SystemExit(f"faults: no device {param.upper()} in {cell}")
        return "\n".join(out) + "\n", what
    return change


def cdl_port_swap(a, b):
    """Two ports swapped on the cell's .SUBCKT line (every device line unchanged). The wrapper
    instances the cell in its documented order (signoff.documented_pins), so LVS must fail."""
    def change(text, cell):
        out, done = [], False
        for line in text.splitlines():
            w = line.split()
            if w and w[0].upper() == ".SUBCKT" and w[1] == cell:
                if a not in w or b not in w:
                    raise SystemExit(f"faults: {cell} has no ports {a} and {b}")
                i, j = w.index(a), w.index(b)
                w[i], w[j] = w[j], w[i]
                line = " ".join(w)
                done = True
            out.append(line)
        if not done:
            raise SystemExit(f"faults: no .SUBCKT {cell}")
        return "\n".join(out) + "\n", f".SUBCKT {cell} with {a} and {b} swapped"
    return change


def _both(text, cell, f, g):
    text, a = f(text, cell)
    text, b = g(text, cell)
    return text, f"{a}; {b}"


def cdl_swap_gates(a_dev, b_dev):
    """Exchange the gate nets of two devices of a cell (terminal order D G S B)."""
    def change(text, cell):
        out, inside, gates = [], False, {}
        lines = text.splitlines()
        for line in lines:
            w = line.split()
            if w and w[0].upper() == ".SUBCKT":
                inside = w[1] == cell
            elif inside and w and w[0] in (a_dev, b_dev):
                gates[w[0]] = w[2]
        if len(gates) != 2 or gates[a_dev] == gates[b_dev]:
            raise SystemExit(f"faults: {cell}: cannot swap gates of {a_dev}, {b_dev}")
        for line in lines:
            w = line.split()
            if w and w[0].upper() == ".SUBCKT":
                inside = w[1] == cell
            elif inside and w and w[0] in gates:
                w[2] = gates[b_dev if w[0] == a_dev else a_dev]
                line = " ".join(w)
            out.append(line)
        return "\n".join(out) + "\n", f"gates of {a_dev} ({gates[a_dev]}) and {b_dev} ({gates[b_dev]}) swapped"
    return change


# ---------------------------------------------------------------- the faults

# (id, fault, cell, how, expected checks)
#  how: ("layout", damage kind) | ("cdl", function) | ("rule", mode)
FAULTS = [
    ("1_m1_space", "Metal1 spacing one step below M1.b", "jb_inv_x1", ("layout", "m1_space"), ("drc",)),
    ("1_gat_space", "GatPoly spacing one step below Gat.b", "jb_imp_latch", ("layout", "gat_space"), ("drc",)),
    ("2_cont_only", "only Cont of a node removed", "jb_inv_x1", ("layout", "cont_only"), ("lvs",)),
    ("3_ab_swap", "IMP latch inputs A and B swapped", "jb_imp_latch", ("layout", "ab_swap"), ("lvs",)),
    ("4_inner_cut", "internal net's Metal1 cut in two", "jb_imp_latch", ("layout", "inner_cut"), ("lvs",)),
    ("5_vbn_via", "only via of the body-bias net VBN removed", "jb_inv_x1", ("layout", "vbn_via"), ("lvs",)),
    ("6_ring", "gap in the isolation ring", "jb_inv_x1", ("layout", "ring"), ("drc", "lvs")),
    ("6_nbulay", "nBuLay removed (no isolation)", "jb_inv_x1", ("layout", "nbulay"), ("lvs",)),
    ("7_cdl_w_up", "CDL: one device's W one step up", "jb_inv_x1", ("cdl", cdl_wl("w", 1)), ("lvs",)),
    ("7_cdl_w_down", "CDL: one device's W one step down", "jb_inv_x1", ("cdl", cdl_wl("w", -1)), ("lvs",)),
    ("7_cdl_l_up", "CDL: one device's L one step up", "jb_inv_x1", ("cdl", cdl_wl("l", 1)), ("lvs",)),
    ("7_cdl_l_down", "CDL: one device's L one step down", "jb_inv_x1", ("cdl", cdl_wl("l", -1)), ("lvs",)),
    ("7_cdl_swap", "CDL: gate nets of two devices swapped", "jb_imp_latch", ("cdl", cdl_swap_gates("MNB", "MN1A")), ("lvs",)),
    ("7_port_swap_bias", "CDL: VBN and VNW swapped on the .SUBCKT line", "jb_inv_x1", ("cdl", cdl_port_swap("VBN", "VNW")), ("lvs",)),
    ("7_port_swap_io", "CDL: CK and Q swapped on the .SUBCKT line", "jb_imp_latch", ("cdl", cdl_port_swap("CK", "Q")), ("lvs",)),
    ("8_rule_override", "rule value broken: --rule M1_b=1.0", "jb_inv_x1", ("rule", "override"), ("gen",)),
    ("8_rule_json", "rule value broken: M1_b=1.0 in a scratch copy of the kit's rule JSON", "jb_inv_x1", ("rule", "json"), ("gen",)),
]
# Partners: the same change exactly at the limit; each must pass its check (DRC clean, LVS PASS
# with the NMOS body on VBN). (id, what, cell, how, checks, the faults it partners)
PARTNERS = [
    ("1_m1_space_at", "Metal1 spacing exactly M1.b", "jb_inv_x1", ("layout", "m1_space_at"), ("drc",), "1_m1_space"),
    ("1_gat_space_at", "GatPoly spacing exactly Gat.b", "jb_imp_latch", ("layout", "gat_space_at"), ("drc",), "1_gat_space"),
    ("7_cdl_wl_at", "CDL: the device's W and L rewritten at their exact values", "jb_inv_x1",
     ("cdl", lambda text, cell: _both(text, cell, cdl_wl("w", 0), cdl_wl("l", 0))), ("lvs",), "7_cdl_w_*, 7_cdl_l_*"),
]
# the port swaps' partner is the control: the committed .SUBCKT lines, in the documented order
ELSEWHERE = [
    ("9_lef_pin", "LEF pin moved off its shape", "OpenROAD detailed route: short A/Y (tests/test_block.py)"),
    ("10_liberty", "Liberty entry x 2 or x 0.5, rise/fall or sense swapped, fastest state kept",
     "independent Liberty check (tests/test_libcheck.py)"),
]
BROKEN_RULE, BROKEN_VALUE = "M1_b", "1.0"


def make_copy(libdir, outdir, cell, kind=None):
    """The wrapper of `cell` as `signoff.py wrap` makes it (signoff.wrapper, write_one,
    wrapper_cdl), damaged by `kind` (DAMAGE) when given."""
    ly = so.load_lib(libdir)
    top = so.wrapper(ly, cell)
    if kind:
        apply(kind, ly, top, cell, so.wrapper_x(ly, cell))
    d = os.path.join(outdir, cell)
    os.makedirs(d, exist_ok=True)
    gds = os.path.join(d, f"chk_{cell}.gds")
    so.write_one(ly, top, gds)
    with open(gds[:-4] + ".cdl", "w") as f:
        f.write(so.wrapper_cdl(cell))
    return gds, f"chk_{cell}", gds[:-4] + ".cdl"


def lvs_detail(rundir, top):
    """Why LVS failed: the comparer's error messages (lvsdb) and the unmatched
    devices of the cross-reference with their W/L (layout / schematic)."""
    path = os.path.join(rundir, f"{top}.lvsdb")
    if not os.path.exists(path):
        return "no lvsdb"
    text = open(path).read()
    msgs = []
    for m in re.findall(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)", text):
        m = m.replace("\\'", "'")
        if m not in msgs:
            msgs.append(m)
    parts = msgs[:2] + ([f"(+{len(msgs) - 2} more)"] if len(msgs) > 2 else [])
    lvs = kdb.LayoutVsSchematic()
    lvs.read(path)
    xref = lvs.xref()
    def nm(x):
        return re.sub(r"^\d+\.", "", x.expanded_name())

    def wl(d):
        return "W=%.3g L=%.3g" % (d.parameter("W"), d.parameter("L"))
    for cp in xref.each_circuit_pair():
        nets = sorted({nm(np.second()) for np in xref.each_net_pair(cp)
                       if np.status() != kdb.NetlistCrossReference.Match and np.second()})
        if nets:
            parts.append("schematic nets unmatched: " + ",".join(nets))
        devs = []
        for dp in xref.each_device_pair(cp):
            if dp.status() == kdb.NetlistCrossReference.Match:
                continue
            a, b = dp.first(), dp.second()
            if a and b and wl(a) != wl(b):
                devs.append(f"{nm(b)} layout {wl(a)} / schematic {wl(b)}")
            elif a and b:
                devs.append(nm(b))
            else:
                devs.append(f"{nm(a or b)} ({wl(a or b)}) only in {'layout' if a else 'schematic'}")
        if devs:
            parts.append("devices unmatched: " + ", ".join(devs))
    return "; ".join(parts) or "no mismatch recorded"


def check_drc(gds, top, rundir):
    t0 = time.time()
    lyrdb, _ = so.run_drc(gds, top, rundir)
    cnt = {}
    for r, _ in so.drc_items(lyrdb):
        cnt[r] = cnt.get(r, 0) + 1
    return {"check": "drc", "rules": cnt, "seconds": round(time.time() - t0, 1)}


def check_lvs(gds, top, cdl, rundir):
    ok, dt = so.run_lvs(gds, top, cdl, rundir)
    text = open(os.path.join(rundir, "lvs.log")).read()
    return {"check": "lvs", "pass": ok, "seconds": round(dt, 1),
            "body": so.body_nets(rundir, top),
            "detail": "" if ok else lvs_detail(rundir, top),
            "log_fail": [l.strip() for l in text.splitlines() if re.search(r"don't match|FAIL", l)][:3]}


def check_gen(mode, outdir):
    """The generator on a broken rule value: must report unsat naming the rule and write nothing."""
    jb = os.environ.get("JETBIAS_BIN", os.path.join(so.REPO, "target", "release", "jetbias"))
    out = os.path.join(outdir, "gen")
    shutil.rmtree(out, ignore_errors=True)
    env = dict(os.environ)
    cmd = [jb, "gen", "jb_inv_x1", "-o", out]
    if mode == "override":
        cmd[3:3] = ["--rule", f"{BROKEN_RULE}={BROKEN_VALUE}"]
    else:
        # a scratch kit: the rule JSON copied with one value broken, the rest linked
        kit = so.kit_root()
        scratch = os.path.join(outdir, "kit")
        shutil.rmtree(scratch, ignore_errors=True)
        root = os.path.join(scratch, "ihp-sg13g2")
        decks = os.path.join(root, os.path.dirname(RULE_JSON))
        os.makedirs(decks)
        os.symlink(os.path.join(kit, "libs.ref"), os.path.join(root, "libs.ref"))
        src = os.path.join(kit, os.path.dirname(RULE_JSON))
        for f in os.listdir(src):
            if f != os.path.basename(RULE_JSON):
                os.symlink(os.path.join(src, f), os.path.join(decks, f))
        data = json.load(open(os.path.join(kit, RULE_JSON)))
        assert BROKEN_RULE in data["drc_rules"]
        data["drc_rules"][BROKEN_RULE] = float(BROKEN_VALUE)
        with open(os.path.join(root, RULE_JSON), "w") as f:
            json.dump(data, f, indent=1)
        env["PDK_ROOT"] = scratch
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, env=env)
    written = sorted(os.listdir(out)) if os.path.isdir(out) else []
    return {"check": "gen", "rc": p.returncode, "stderr": p.stderr.strip(), "written": written,
            "cmd": " ".join(cmd if mode == "override" else ["PDK_ROOT=" + os.path.relpath(env["PDK_ROOT"], so.REPO)] + cmd),
            "seconds": round(time.time() - t0, 2)}


def verdict(fid, res):
    """{check: (caught?, detail)} for one fault's results."""
    v = {}
    for r in res:
        if r["check"] == "drc":
            rules = r["rules"]
            v["drc"] = (bool(rules), ", ".join(f"{k}:{n}" for k, n in sorted(rules.items())) or "clean")
        elif r["check"] == "lvs":
            d = (r["detail"] or "PASS") + f"; NMOS body {','.join(r['body']) or '-'}"
            v["lvs"] = (not r["pass"], d)
        elif r["check"] == "gen":
            named = BROKEN_RULE in r["stderr"] and "unsat" in r["stderr"]
            line = next((l for l in r["stderr"].splitlines() if "unsat" in l), r["stderr"][:200])
            v["gen"] = (r["rc"] != 0 and named and not r["written"], line)
    return v


def cmd_run(a):
    t0 = time.time()
    libdir, outdir = os.path.abspath(a.libdir), os.path.abspath(a.outdir)
    jobs = max(1, min(a.jobs, 3))
    os.makedirs(outdir, exist_ok=True)
    tasks = []   # (key, fn, args)
    damage_desc = {}
    cells = sorted({f[2] for f in FAULTS if f[3][0] != "rule"})
    for cell in cells:
        d = os.path.join(outdir, "control")
        gds, top, cdl = make_copy(libdir, d, cell)
        rd = os.path.join(d, cell)
        tasks.append((("control", cell), check_drc, (gds, top, os.path.join(rd, "drc"))))
        tasks.append((("control", cell), check_lvs, (gds, top, cdl, os.path.join(rd, "lvs"))))
    for fid, _, cell, how, checks in FAULTS + [p[:5] for p in PARTNERS]:
        d = os.path.join(outdir, fid)
        if how[0] == "layout":
            gds, top, cdl = make_copy(libdir, d, cell, how[1])
            damage_desc[fid] = LAST[(how[1], cell)]
        elif how[0] == "cdl":
            gds, top, cdl0 = make_copy(libdir, d, cell)
            text, damage_desc[fid] = how[1](open(cdl0).read(), cell)
            cdl = cdl0[:-4] + "_damaged.cdl"
            with open(cdl, "w") as f:
                f.write(text)
        else:
            damage_desc[fid] = f"{BROKEN_RULE}={BROKEN_VALUE} ({'--rule' if how[1] == 'override' else 'scratch rule JSON'})"
            tasks.append(((fid,), check_gen, (how[1], d)))
            continue
        rd = os.path.join(d, cell)
        if "drc" in checks:
            tasks.append(((fid,), check_drc, (gds, top, os.path.join(rd, "drc"))))
        if "lvs" in checks:
            tasks.append(((fid,), check_lvs, (gds, top, cdl, os.path.join(rd, "lvs"))))
    t_build = time.time() - t0
    print(f"faults: {len(FAULTS)} faults, {len(PARTNERS)} partners at the limit + control on {', '.join(cells)}; copies made in {t_build:.1f} s; "
          f"{len(tasks)} checks, {jobs} at a time", flush=True)
    # DRC runs first (longest), so the pool stays full
    tasks.sort(key=lambda t: t[1] is not check_drc)
    results = {}
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = [(k, ex.submit(fn, *args)) for k, fn, args in tasks]
        for k, f in futs:
            results.setdefault(k, []).append(f.result())
    rows, bad = [], 0
    for cell in cells:
        v = verdict("control", results[("control", cell)])
        lv = [r for r in results[("control", cell)] if r["check"] == "lvs"][0]
        ok = not v["drc"][0] and not v["lvs"][0] and lv["body"] == ["VBN"]
        bad += not ok
        rows.append({"id": "control", "fault": "undamaged control", "cell": cell,
                     "copy": os.path.relpath(os.path.join(outdir, "control", cell), so.REPO),
                     "caught_by": [], "expected": [], "passes": ok,
                     "detail": f"DRC {v['drc'][1]}; LVS {'PASS' if not v['lvs'][0] else 'FAIL'}, NMOS body {','.join(lv['body'])}",
                     "results": results[("control", cell)]})
    for fid, name, cell, how, checks in FAULTS:
        res = results[(fid,)]
        v = verdict(fid, res)
        caught = [c for c in checks if v[c][0]]
        ok = caught == list(checks)
        bad += not ok
        rows.append({"id": fid, "fault": name, "cell": cell if how[0] != "rule" else f"{cell} (gen)",
                     "copy": os.path.relpath(os.path.join(outdir, fid, cell if how[0] != "rule" else "gen"), so.REPO),
                     "caught_by": caught, "expected": list(checks), "passes": ok,
                     "damage": damage_desc[fid],
                     "detail": "; ".join(f"{c.upper()}: {v[c][1]}" for c in checks), "results": res})
    for pid, name, cell, how, checks, of in PARTNERS:
        res = results[(pid,)]
        v = verdict(pid, res)
        flagged = [c for c in checks if v[c][0]]
        body = [r["body"] for r in res if r["check"] == "lvs"]
        ok = not flagged and all(b == ["VBN"] for b in body)
        bad += not ok
        rows.append({"id": pid, "partner_of": of, "fault": name, "cell": cell,
                     "copy": os.path.relpath(os.path.join(outdir, pid, cell), so.REPO),
                     "caught_by": flagged, "expected": [], "passes": ok, "damage": damage_desc[pid],
                     "detail": "; ".join(f"{c.upper()}: {v[c][1]}" for c in checks), "results": res})
    total = time.time() - t0
    table = render(rows, total, jobs)
    print(table)
    if a.report:
        os.makedirs(os.path.dirname(os.path.abspath(a.report)), exist_ok=True)
        with open(a.report, "w") as f:
            f.write("# Planted faults\n\n"
                    "Each fault is planted in a damaged copy (a cell's sign-off wrapper: endcap, tap, cell, tap, endcap, "
                    "substrate tie), and the kit's DRC (`run_drc.py --no_density`, full deck) or LVS "
                    "(`run_lvs.py --run_mode=deep`, strict ports) must catch it; rule faults go to the generator. "
                    "Made by `make faults` (`tests/faults.py`); `tests/test_faults.py` fails if one is not caught "
                    "(it is also the one home of the damaged-copy tests once in test_signoff.py). "
                    "Limits: a spacing fault moves one edge to one grid step (5 nm) below the rule, and its "
                    "partner moves the same edge to exactly the rule; a W or L fault is one CDL step (0.001 um) "
                    "either way (the kit compares MOS W and L exactly), its partner the exact value rewritten; "
                    "each partner must pass (DRC clean, LVS PASS). The port swaps' partner is the control "
                    "(the committed .SUBCKT lines; the wrapper instances each cell in its documented pin order, "
                    "`signoff.documented_pins`).\n\n"
                    + table + "\n\n## What each damaged copy changes\n\n"
                    + "\n".join(f"- `{r['id']}` ({r['cell']}): {r['damage']}" for r in rows if r["id"] != "control") + "\n")
    if a.json:
        with open(a.json, "w") as f:
            json.dump({"rows": rows, "seconds": round(total, 1), "jobs": jobs}, f, indent=1)
    return 1 if bad else 0


def render(rows, total, jobs):
    out = ["| fault | cell | damaged copy | caught by | detail (rule name / LVS mismatch) |",
           "|---|---|---|---|---|"]
    for r in rows:
        if r["id"] == "control":
            by = "passes (must)" if r["passes"] else "**FAILS: control broken**"
        elif "partner_of" in r:
            by = "passes (must)" if r["passes"] else "**FLAGGED: partner at the limit fails**"
        elif r["passes"]:
            by = " + ".join(c.upper() if c != "gen" else "generator (unsat)" for c in r["caught_by"])
        else:
            miss = [c for c in r["expected"] if c not in r["caught_by"]]
            by = "**NOT CAUGHT by " + ", ".join(miss).upper() + "**" + (
                " (caught by " + ", ".join(r["caught_by"]).upper() + ")" if r["caught_by"] else "")
        detail = r["detail"].replace("|", "\\|")
        out.append(f"| {r['fault']} | {r['cell']} | `{r['copy']}` | {by} | {detail} |")
    for fid, name, where in ELSEWHERE:
        out.append(f"| {name} | | | {where} | built elsewhere |")
    out.append("")
    fl = [r for r in rows if r["id"] != "control" and "partner_of" not in r]
    pa = [r for r in rows if "partner_of" in r]
    out.append(f"faults: {sum(1 for r in fl if r['passes'])}/{len(fl)} caught by the expected check, "
               f"{sum(1 for r in pa if r['passes'])}/{len(pa)} partners at the limit pass, "
               f"control {'passes' if all(r['passes'] for r in rows if r['id'] == 'control') else 'FAILS'}; "
               f"total {total:.0f} s ({jobs} checks at a time)")
    return "\n".join(out)


def cmd_pairs(a):
    """Every pair of two ports swapped on the .SUBCKT line of every cell of the sign-off table, each
    through the sign-off LVS of the cell's wrapper (make port-pairs): the verdicts and their count."""
    import itertools
    t0 = time.time()
    outdir = os.path.abspath(a.outdir)
    made = so.build_wrappers(os.path.abspath(a.libdir), outdir)
    tasks = []
    for cell in so.ALL_CELLS:
        text = open(made[cell][:-4] + ".cdl").read()
        pins = so.documented_pins(cell)
        for x, y in itertools.combinations(pins, 2):
            d = os.path.join(outdir, "pairs", cell, f"{x}-{y}")
            os.makedirs(d, exist_ok=True)
            cdl = os.path.join(d, "swapped.cdl")
            with open(cdl, "w") as f:
                f.write(cdl_port_swap(x, y)(text, cell)[0])
            tasks.append((cell, x, y, made[cell], cdl, os.path.join(d, "lvs")))
    with cf.ThreadPoolExecutor(max_workers=max(1, min(a.jobs, 3))) as ex:
        futs = [(t, ex.submit(so.run_lvs, t[3], f"chk_{t[0]}", t[4], t[5])) for t in tasks]
        res = [(t[0], t[1], t[2], f.result()[0]) for t, f in futs]
    passed = [r for r in res if r[3]]
    for cell in so.ALL_CELLS:
        mine = [r for r in res if r[0] == cell]
        print(f"{cell}: {sum(not r[3] for r in mine)}/{len(mine)} pairs fail LVS"
              + "".join(f"; {r[1]}/{r[2]} passes" for r in mine if r[3]))
    print(f"port pairs: {len(res)} swaps on {len(so.ALL_CELLS)} cells, {len(res) - len(passed)} fail LVS, "
          f"{len(passed)} pass; {time.time() - t0:.0f} s")
    return 0


def main():
    ap = argparse.ArgumentParser()
    sp = ap.add_subparsers(dest="cmd", required=True)
    p = sp.add_parser("pairs", help="every two ports swapped on every cell's .SUBCKT line, through LVS")
    p.add_argument("libdir")
    p.add_argument("outdir")
    p.add_argument("--jobs", type=int, default=2, help="LVS runs at a time (at most 3)")
    p = sp.add_parser("run")
    p.add_argument("libdir")
    p.add_argument("outdir")
    p.add_argument("--jobs", type=int, default=3, help="checks at a time (at most 3)")
    p.add_argument("--report", help="write the table as markdown here (reports/faults.md)")
    p.add_argument("--json", help="write every result here (for the tests)")
    p = sp.add_parser("wrap", help="one cell's sign-off row, damaged by KIND")
    p.add_argument("libdir")
    p.add_argument("outdir")
    p.add_argument("cell")
    p.add_argument("kind", nargs="?", choices=sorted(DAMAGE))
    a = ap.parse_args()
    if a.cmd == "wrap":
        so.kit_root()
        print(make_copy(a.libdir, a.outdir, a.cell, a.kind)[0])
        return 0
    return cmd_pairs(a) if a.cmd == "pairs" else cmd_run(a)


if __name__ == "__main__":
    sys.exit(main())
