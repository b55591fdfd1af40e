//! Geometry: from a solved template, placement and routing to rectangles on
//! the kit's layers (names as in the kit's layer map).

use crate::dims::Dims;
use crate::kit::{Nm, Rules, Template};
use crate::place::{Columns, PadStyle, Placement, Routing};
use crate::topo::{Dir, Kind, Role, Topology, VBN, VDD, VNW, VSS};

#[derive(Copy, Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Layer(pub i16, pub i16);
pub const ACTIV: Layer = Layer(1, 0);
pub const GATPOLY: Layer = Layer(5, 0);
pub const CONT: Layer = Layer(6, 0);
pub const METAL1: Layer = Layer(8, 0);
pub const METAL1_PIN: Layer = Layer(8, 2);
pub const METAL1_TEXT: Layer = Layer(8, 25);
pub const VIA1: Layer = Layer(19, 0);
pub const METAL2: Layer = Layer(10, 0);
pub const METAL2_PIN: Layer = Layer(10, 2);
pub const METAL2_TEXT: Layer = Layer(10, 25);
pub const PSD: Layer = Layer(14, 0);
pub const NWELL: Layer = Layer(31, 0);
pub const NBULAY: Layer = Layer(32, 0);
pub const PRBOUNDARY: Layer = Layer(189, 4);

#[derive(Copy, Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}
impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    pub fn centered(cx: Nm, cy: Nm, hw: Nm, hh: Nm) -> Rect {
        Rect::new(cx - hw, cy - hh, cx + hw, cy + hh)
    }
}

/// A pin of the cell: its net name, LEF direction/use, and shapes on a layer.
#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub dir: Dir,
    pub use_: &'static str,
    pub layer: Layer,
    pub rects: Vec<Rect>,
    /// Shapes on a second layer (a pin net routed on Metal2 inside the cell).
    pub m2: Vec<Rect>,
}

#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub name: String,
    pub width: Nm,
    pub height: Nm,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<(Layer, String, Nm, Nm)>,
    pub pins: Vec<Pin>,
    pub obs: Vec<(Layer, Rect)>,
    pub lef_class: String,
    /// Signal pins with no access point (`pin_access`); their whole Metal1 stays the port.
    pub no_access: Vec<String>,
}

impl Layout {
    fn add(&mut self, l: Layer, r: Rect) {
        self.shapes.push((l, r));
    }
    /// Canonical order so identical inputs give identical bytes.
    pub fn finish(&mut self) {
        // Via1 cuts go into the LEF obstruction, so that a block router's own Via1
        // keeps its distance from them (V1.a / V1.b).
        let cuts: Vec<(Layer, Rect)> = self.shapes.iter().filter(|(l, _)| *l == VIA1).copied().collect();
        self.obs.extend(cuts);
        self.shapes.sort();
        self.shapes.dedup();
        self.labels.sort();
        for p in &mut self.pins {
            p.rects.sort();
            p.rects.dedup();
            p.m2.sort();
            p.m2.dedup();
        }
        self.pins.sort_by(|a, b| a.name.cmp(&b.name));
        self.obs.sort();
        self.obs.dedup();
    }
}

pub struct Ctx<'a> {
    pub d: &'a Dims,
    pub r: &'a Rules,
    pub t: &'a Template,
}

impl Ctx<'_> {
    fn nm(&self, k: &str) -> Nm {
        self.r.nm(k)
    }
    /// Contact centres stacked in [y0, y1] of Activ, Cont enclosed by Cnt_c.
    fn contacts_in(&self, y0: Nm, y1: Nm) -> Vec<Nm> {
        let a = self.nm("Cnt_a");
        let c = self.nm("Cnt_c");
        let pitch = a + self.nm("Cnt_b");
        let avail = (y1 - y0) - 2 * c;
        if avail < a {
            return vec![];
        }
        let n = (avail - a) / pitch + 1;
        let used = (n - 1) * pitch + a;
        let start = y0 + c + snap((avail - used) / 2, self.d.grid) + a / 2;
        (0..n).map(|i| start + i * pitch).collect()
    }

    /// Rails, bias stripes, wells, implant band, nBuLay, boundary.
    fn common(&self, l: &mut Layout, w: Nm, psd_band: bool) {
        let d = self.d;
        let h = d.h;
        l.add(NBULAY, Rect::new(0, -d.nw_half, w, h + d.nw_half));
        l.add(NWELL, Rect::new(0, -d.nw_half, w, d.nw_half));
        l.add(NWELL, Rect::new(0, d.p_edge, w, h + d.nw_half));
        if psd_band {
            l.add(PSD, Rect::new(0, d.p_edge, w, d.psd_top));
        }
        let vss = Rect::new(0, -d.rail_half, w, d.rail_half);
        let vdd = Rect::new(0, h - d.rail_half, w, h + d.rail_half);
        l.add(METAL1, vss);
        l.add(METAL1, vdd);
        let m2h = self.nm("Mn_a") / 2;
        let vbn = Rect::new(0, d.vbn_y - m2h, w, d.vbn_y + m2h);
        let vnw = Rect::new(0, d.vnw_y - m2h, w, d.vnw_y + m2h);
        l.add(METAL2, vbn);
        l.add(METAL2, vnw);
        l.add(PRBOUNDARY, Rect::new(0, 0, w, h));
        let tap = l.lef_class.contains("WELLTAP");
        let bias_use = |p: &'static str| if tap { "SIGNAL" } else { p };
        for (name, layer, r, u) in [
            ("VSS", METAL1, vss, "GROUND"),
            ("VDD", METAL1, vdd, "POWER"),
            ("VBN", METAL2, vbn, bias_use("GROUND")),
            ("VNW", METAL2, vnw, bias_use("POWER")),
        ] {
            l.pins.push(Pin { name: name.into(), dir: Dir::Inout, use_: u, layer, rects: vec![r], m2: vec![] });
            let (tl, pl) = if layer == METAL1 { (METAL1_TEXT, METAL1_PIN) } else { (METAL2_TEXT, METAL2_PIN) };
            l.add(pl, r);
            l.labels.push((tl, name.into(), w / 2, (r.y0 + r.y1) / 2));
        }
    }

    fn via1(&self, l: &mut Layout, cx: Nm, cy: Nm) -> Rect {
        let v = self.nm("V1_a") / 2;
        l.add(VIA1, Rect::centered(cx, cy, v, v));
        // Metal1 landing: V1.c on the sides, V1.c1 endcaps top and bottom.
        Rect::centered(cx, cy, v + self.nm("V1_c").max(self.nm("M1_a") / 2 - v).max(0), v + self.nm("V1_c1"))
    }

    pub fn logic(&self, t: &Topology, p: &Placement, c: &Columns, rt: &Routing) -> Layout {
        let d = self.d;
        let mut l = Layout { name: t.name.clone(), height: d.h, lef_class: t.lef_class.to_string(), ..Default::default() };
        let step = if rt.metal2 { d.gx_via } else { d.gx };
        let x = |col: usize| d.ex + col as Nm * step;
        let last = c.n_cols - 1;
        let w = ceil_to(x(last) + d.ex, d.site);
        l.width = w;
        self.common(&mut l, w, true);
        let cnt = self.nm("Cnt_a") / 2;
        let cc = self.nm("Cnt_c");
        let m1h = self.nm("M1_a") / 2;
        let m1e = self.nm("M1_c1");
        let act_half = cnt + cc;
        // widths per unit
        let wn = |ui: usize| t.units[ui].n.as_ref().map(|f| f.w).unwrap_or(0);
        let wp = |ui: usize| t.units[ui].p.as_ref().map(|f| f.w).unwrap_or(0);
        let max_wn = t.units.iter().filter_map(|u| u.n.as_ref().map(|f| f.w)).max().unwrap_or(0);
        let max_wp = t.units.iter().filter_map(|u| u.p.as_ref().map(|f| f.w)).max().unwrap_or(0);
        // Activ: one rectangle per device (its own width; NMOS bottom-aligned,
        // PMOS top-aligned), bridged across a break where a run continues.
        // Each diffusion column's contacts fit the narrowest device touching it.
        let mut col_w_n: Vec<Nm> = vec![Nm::MAX; c.n_cols];
        let mut col_w_p: Vec<Nm> = vec![Nm::MAX; c.n_cols];
        for &(gcol, ui) in &c.gates {
            let (lc, rc) = (gcol - 1, gcol + 1);
            for (row, w) in [(Kind::N, wn(ui)), (Kind::P, wp(ui))] {
                if w == 0 {
                    continue;
                }
                let (y0, y1) = if row == Kind::N { (d.y_nb, d.y_nb + w) } else { (d.y_pt - w, d.y_pt) };
                l.add(ACTIV, Rect::new(x(lc) - act_half, y0, x(rc) + act_half, y1));
                let cw = if row == Kind::N { &mut col_w_n } else { &mut col_w_p };
                cw[lc] = cw[lc].min(w);
                cw[rc] = cw[rc].min(w);
            }
        }
        for (row, runs) in [(Kind::N, &c.runs_n), (Kind::P, &c.runs_p)] {
            let cw = if row == Kind::N { &col_w_n } else { &col_w_p };
            for &(a, b) in runs.iter() {
                for col in a..b {
                    // an empty column inside a run: bridge it
                    if cw[col] == Nm::MAX && !c.gates.iter().any(|g| g.0 == col) && col > a {
                        let w = cw[col - 1].min(cw[col + 1]);
                        let (y0, y1) = if row == Kind::N { (d.y_nb, d.y_nb + w) } else { (d.y_pt - w, d.y_pt) };
                        l.add(ACTIV, Rect::new(x(col - 1), y0, x(col + 1), y1));
                    }
                }
            }
        }
        // Gates
        let ga = self.nm("Gat_a") / 2;
        let gc = self.nm("Gat_c");
        let y_n_top = d.y_nb + max_wn;
        let y_p_bot = d.y_pt - max_wp;
        let pp = cnt + self.nm("Cnt_d");
        let mut net_m1: Vec<Vec<Rect>> = vec![vec![]; t.nets.len()];
        let mut net_m2: Vec<Vec<Rect>> = vec![vec![]; t.nets.len()];
        for &(col, ui) in &c.gates {
            let gx = x(col);
            let u = &t.units[ui];
            // A gate of one row only reaches into the channel as far as its track.
            let ty = rt.track[u.gate()].map(|k| d.tracks[k]).unwrap_or(y_n_top);
            let y0 = if u.n.is_some() { d.y_nb - gc } else { (y_p_bot - gc).min(ty - ga) };
            let y1 = if u.p.is_some() { d.y_pt + gc } else { (y_n_top + gc).max(ty + ga) };
            l.add(GATPOLY, Rect::new(gx - ga, y0, gx + ga, y1));
        }
        for (net, pads) in rt.pads.iter().enumerate() {
            let Some(tr) = rt.track[net] else { continue };
            let ty = d.tracks[tr];
            if let Some((a, b)) = rt.poly_bar[net] {
                l.add(GATPOLY, Rect::new(x(a) - ga, ty - ga, x(b) + ga, ty + ga));
            }
            for &col in pads {
                let gx = x(col);
                l.add(GATPOLY, Rect::centered(gx, ty, pp, pp));
                l.add(CONT, Rect::centered(gx, ty, cnt, cnt));
                match rt.style[net] {
                    PadStyle::Wide => {
                        let (a, b) = rt.span[net].unwrap();
                        net_m1[net].push(Rect::new(x(a) - m1h, ty - m1h, x(b) + m1h, ty + m1h));
                    }
                    st => {
                        let other = match st {
                            PadStyle::Tall => d.tracks[tr + 1],
                            // a Metal2 net's pad reaches the next track for Metal1 area
                            PadStyle::Metal2 => d.tracks[if tr + 1 < d.tracks.len() { tr + 1 } else { tr - 1 }],
                            _ => ty,
                        };
                        let (lo, hi) = (ty.min(other), ty.max(other));
                        net_m1[net].push(Rect::new(gx - cnt - self.nm("M1_c"), lo - cnt - m1e, gx + cnt + self.nm("M1_c"), hi + cnt + m1e));
                    }
                }
            }
        }
        // Diffusion contacts, straps, stubs
        for &(col, nn, pn) in &c.diffs {
            let cx = x(col);
            let cn = if col_w_n[col] < Nm::MAX { self.contacts_in(d.y_nb, d.y_nb + col_w_n[col]) } else { vec![] };
            let cp = if col_w_p[col] < Nm::MAX { self.contacts_in(d.y_pt - col_w_p[col], d.y_pt) } else { vec![] };
            for (row, net, cs) in [(Kind::N, nn, &cn), (Kind::P, pn, &cp)] {
                let Some(net) = net else { continue };
                if rt.internal.contains(&(col, row)) {
                    continue;
                }
                for &cy in cs.iter() {
                    l.add(CONT, Rect::centered(cx, cy, cnt, cnt));
                }
                let s0 = cs[0] - cnt - m1e;
                let s1 = cs[cs.len() - 1] + cnt + m1e;
                let strap = match (row, net) {
                    (Kind::N, VSS) => Rect::new(cx - m1h, 0, cx + m1h, s1),
                    (Kind::P, VDD) => Rect::new(cx - m1h, s0, cx + m1h, d.h),
                    (Kind::N, _) => {
                        let ty = d.tracks[rt.track[net].unwrap()];
                        Rect::new(cx - m1h, s0, cx + m1h, (ty + m1h).max(s1))
                    }
                    (Kind::P, _) => {
                        let ty = d.tracks[rt.track[net].unwrap()];
                        Rect::new(cx - m1h, (ty - m1h).min(s0), cx + m1h, s1)
                    }
                };
                if net == VSS || net == VDD {
                    l.add(METAL1, strap);
                    // The strap is part of the rail's net: it goes into the supply pin's LEF
                    // port, so that a block router keeps its distance from it.
                    let name = if net == VSS { "VSS" } else { "VDD" };
                    if let Some(pin) = l.pins.iter_mut().find(|p| p.name == name) {
                        pin.rects.push(strap);
                    }
                } else {
                    net_m1[net].push(strap);
                }
            }
        }
        // Channel wires
        for (n, sp) in rt.span.iter().enumerate() {
            if let (Some((a, b)), Some(tr)) = (sp, rt.track[n]) {
                if rt.style[n] == PadStyle::Metal2 {
                    let ty = d.tracks[tr];
                    let v = self.nm("V1_a") / 2;
                    let e = v + self.nm("Mn_c1");
                    let m2h = self.nm("Mn_a") / 2;
                    let m2 = Rect::new(x(*a) - e, ty - m2h, x(*b) + e, ty + m2h);
                    l.add(METAL2, m2);
                    net_m2[n].push(m2);
                    let mut tcols: Vec<usize> = rt.stubs_n.iter().chain(rt.stubs_p.iter()).filter(|s| s.1 == n).map(|s| s.0).collect();
                    tcols.extend(rt.pads[n].iter().copied());
                    tcols.sort();
                    tcols.dedup();
                    // Terminals of this net on neighbouring columns share one Via1 and
                    // a Metal1 bridge on the track (two Via1 a column apart break V1.b).
                    let mut prev: Option<usize> = None;
                    for col in tcols {
                        if let Some(p) = prev {
                            if col == p + 1 {
                                net_m1[n].push(Rect::new(x(p), ty - m1h, x(col), ty + m1h));
                                continue;
                            }
                        }
                        prev = Some(col);
                        // landing with its endcaps along the track
                        l.add(VIA1, Rect::centered(x(col), ty, v, v));
                        net_m1[n].push(Rect::centered(x(col), ty, v + self.nm("V1_c1"), v + self.nm("V1_c")));
                    }
                } else if a != b {
                    let ty = d.tracks[tr];
                    net_m1[n].push(Rect::new(x(*a) - m1h, ty - m1h, x(*b) + m1h, ty + m1h));
                }
            }
        }
        for (n, rects) in net_m1.iter().enumerate() {
            for r in rects {
                l.add(METAL1, *r);
            }
            if rects.is_empty() {
                continue;
            }
            if let Some((_, dir)) = t.pins.iter().find(|(pn, _)| *pn == n) {
                for r in rects {
                    l.add(METAL1_PIN, *r);
                }
                // label on the channel wire or pad (the widest rectangle)
                let r = rects.iter().max_by_key(|r| ((r.x1 - r.x0) * (r.y1 - r.y0), r.x0, r.y0)).unwrap();
                l.labels.push((METAL1_TEXT, t.nets[n].clone(), (r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2));
                // a pin routed on Metal2 inside the cell offers its Metal2 too
                for r in &net_m2[n] {
                    l.add(METAL2_PIN, *r);
                }
                if net_m2[n].is_empty() {
                    l.pins.push(Pin { name: t.nets[n].clone(), dir: *dir, use_: "SIGNAL", layer: METAL1, rects: rects.clone(), m2: vec![] });
                } else {
                    // A pin with a Metal2 wire is offered on Metal2 alone: a block router
                    // reaching its Metal1 would drop a Via1 beside the cell's own.
                    for r in rects {
                        l.obs.push((METAL1, *r));
                    }
                    l.pins.push(Pin { name: t.nets[n].clone(), dir: *dir, use_: "SIGNAL", layer: METAL2, rects: vec![], m2: net_m2[n].clone() });
                }
            } else {
                for r in rects {
                    l.obs.push((METAL1, *r));
                }
                for r in &net_m2[n] {
                    l.obs.push((METAL2, *r));
                }
            }
        }
        let _ = p;
        l.finish();
        l
    }

    pub fn tap(&self, t: &Topology) -> Layout {
        let d = self.d;
        let w = t.sites * d.site;
        let mut l = Layout { name: t.name.clone(), width: w, height: d.h, lef_class: t.lef_class.to_string(), ..Default::default() };
        self.common(&mut l, w, false);
        let cx = snap(w / 2, d.grid);
        let hw = self.t.tap_activ / 2;
        let cnt = self.nm("Cnt_a") / 2;
        let m1e = self.nm("M1_c1");
        // ptap in the isolated p-well: VBN.
        let ph = self.t.wn_max.min(self.t.wp_max);
        let pt = Rect::new(cx - hw, d.y_nb, cx + hw, d.y_nb + ph);
        l.add(ACTIV, pt);
        let e = self.nm("pSD_c1").max(snap((self.nm("pSD_a") - 2 * hw + 1) / 2, d.grid).max(0));
        l.add(PSD, Rect::new(pt.x0 - e, pt.y0 - e, pt.x1 + e, pt.y1 + e));
        let cs = self.contacts_in(pt.y0, pt.y1);
        for &cy in &cs {
            l.add(CONT, Rect::centered(cx, cy, cnt, cnt));
        }
        let land = self.via1(&mut l, cx, d.vbn_y);
        let strap = Rect::new(land.x0, land.y0, land.x1, cs[cs.len() - 1] + cnt + m1e);
        l.add(METAL1, strap);
        // ntap in the NWell: VNW.
        let nt = Rect::new(cx - hw, d.y_pt - ph, cx + hw, d.y_pt);
        l.add(ACTIV, nt);
        let cs = self.contacts_in(nt.y0, nt.y1);
        for &cy in &cs {
            l.add(CONT, Rect::centered(cx, cy, cnt, cnt));
        }
        let land = self.via1(&mut l, cx, d.vnw_y);
        let strap = Rect::new(land.x0, cs[0] - cnt - m1e, land.x1, land.y1.max(cs[cs.len() - 1] + cnt + m1e));
        l.add(METAL1, strap);
        l.obs.push((METAL1, Rect::new(land.x0, d.vbn_y - 200, land.x1, d.vnw_y + 200)));
        l.finish();
        l
    }

    pub fn endcap(&self, t: &Topology) -> Layout {
        let d = self.d;
        let w = d.endcap_w;
        let mut l = Layout { name: t.name.clone(), width: w, height: d.h, lef_class: t.lef_class.to_string(), ..Default::default() };
        self.common(&mut l, w, false);
        // The ring's vertical side at the outer (left) edge; the right-hand
        // end of a row uses this cell mirrored.
        l.add(NWELL, Rect::new(0, -d.nw_half, 2 * d.nw_half, d.h + d.nw_half));
        l.finish();
        l
    }

    pub fn fill(&self, t: &Topology) -> Layout {
        let d = self.d;
        let w = t.sites * d.site;
        let mut l = Layout { name: t.name.clone(), width: w, height: d.h, lef_class: t.lef_class.to_string(), ..Default::default() };
        self.common(&mut l, w, true);
        l.finish();
        l
    }

    pub fn build(&self, t: &Topology, p: Option<(&Placement, &Columns, &Routing)>) -> Layout {
        match t.role {
            Role::Logic => {
                let (p, c, r) = p.expect("logic cell needs placement");
                self.logic(t, p, c, r)
            }
            Role::Tap => self.tap(t),
            Role::Endcap => self.endcap(t),
            Role::Fill => self.fill(t),
        }
    }
}

pub fn snap(v: Nm, g: Nm) -> Nm {
    v.div_euclid(g) * g
}
pub fn ceil_to(v: Nm, g: Nm) -> Nm {
    (v + g - 1).div_euclid(g) * g
}

#[allow(dead_code)]
fn _unused() -> (usize, usize) {
    (VBN, VNW)
}

/// `a` minus `b`: up to four rectangles.
fn subtract(a: Rect, b: Rect) -> Vec<Rect> {
    if b.x0 >= a.x1 || b.x1 <= a.x0 || b.y0 >= a.y1 || b.y1 <= a.y0 {
        return vec![a];
    }
    let mut out = vec![];
    if b.y0 > a.y0 {
        out.push(Rect::new(a.x0, a.y0, a.x1, b.y0));
    }
    if b.y1 < a.y1 {
        out.push(Rect::new(a.x0, b.y1, a.x1, a.y1));
    }
    let (y0, y1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    if b.x0 > a.x0 {
        out.push(Rect::new(a.x0, y0, b.x0, y1));
    }
    if b.x1 < a.x1 {
        out.push(Rect::new(b.x1, y0, a.x1, y1));
    }
    out
}

fn overlap(a: &Rect, b: &Rect) -> Option<Rect> {
    let r = Rect { x0: a.x0.max(b.x0), y0: a.y0.max(b.y0), x1: a.x1.min(b.x1), y1: a.y1.min(b.y1) };
    (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
}

fn touch(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

/// Pin access by construction. A block router reaches a Metal1 pin with a Via1 whose Metal2
/// pad it lengthens to the minimum area (Mn_d at width Mn_a) along Metal2's direction, up or
/// down. The LEF port of a signal pin keeps only the Metal1 where such a via, centred anywhere
/// on it, clears every other net's Metal2 (the bias stripes included) by Mn_b with its patch
/// drawn either way (OpenROAD draws it one way without looking); the rest of the pin's Metal1
/// goes to the obstruction. A port piece is usable when it is a Metal1 wire wide (M1_a) and
/// holds the via's Metal1 pad along it (V1_a + 2 V1_c1). A pin left with no
/// such point (and no Metal2 of its own) keeps its whole Metal1 as the port and is listed in
/// `no_access` (the library's pin-access report).
pub fn pin_access(l: &mut Layout, r: &Rules) {
    let v = r.nm("V1_a") / 2;
    let pad = v + r.nm("Mn_c1");                                // the via's Metal2 pad, half length
    let w2 = r.nm("Mn_a");
    let len = ((r.nm2("Mn_d") + w2 - 1) / w2).max(2 * pad);
    let reach_y = len - pad;                                    // patch beyond the via centre
    let s = r.nm("Mn_b");
    let m2: Vec<Rect> = l.shapes.iter().filter(|(ly, _)| *ly == METAL2).map(|(_, r)| *r).collect();
    let cuts: Vec<Rect> = l.shapes.iter().filter(|(ly, _)| *ly == VIA1).map(|(_, r)| *r).collect();
    let mut extra_obs = vec![];
    for p in l.pins.iter_mut() {
        if p.use_ != "SIGNAL" || p.layer != METAL1 || p.name == "VBN" || p.name == "VNW" {
            continue;
        }
        // the pin's own Metal2: its wires, and what touches them or a Via1 on its Metal1
        let mut own: Vec<bool> = m2.iter().map(|a| {
            p.m2.iter().any(|b| touch(a, b))
                || cuts.iter().any(|c| touch(a, c) && p.rects.iter().any(|m| overlap(m, c).is_some()))
        }).collect();
        loop {
            let mut grew = false;
            for i in 0..m2.len() {
                if !own[i] && (0..m2.len()).any(|j| own[j] && touch(&m2[i], &m2[j])) {
                    own[i] = true;
                    grew = true;
                }
            }
            if !grew {
                break;
            }
        }
        let keep_out: Vec<Rect> = m2.iter().zip(&own).filter(|(_, o)| !**o)
            .map(|(a, _)| Rect::new(a.x0 - s - pad, a.y0 - s - reach_y, a.x1 + s + pad, a.y1 + s + reach_y))
            .collect();
        let mut port = p.rects.clone();
        for k in &keep_out {
            port = port.into_iter().flat_map(|a| subtract(a, *k)).collect();
        }
        port.retain(|a| a.x1 > a.x0 && a.y1 > a.y0);
        // a usable piece holds the via's Metal1 pad along it and is a full wire wide
        let usable = port.iter().any(|a| {
            let (lo, hi) = ((a.x1 - a.x0).min(a.y1 - a.y0), (a.x1 - a.x0).max(a.y1 - a.y0));
            lo >= r.nm("M1_a") && hi >= 2 * (v + r.nm("V1_c1"))
        });
        if !usable && p.m2.is_empty() {
            l.no_access.push(p.name.clone());
            continue;
        }
        for m in &p.rects {
            for k in &keep_out {
                if let Some(o) = overlap(m, k) {
                    extra_obs.push((METAL1, o));
                }
            }
        }
        port.sort();
        port.dedup();
        p.rects = port;
    }
    l.obs.extend(extra_obs);
    l.obs.sort();
    l.obs.dedup();
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Kit, Rules};

    fn rules() -> Rules {
        Rules::from_kit(&Kit::from_env().expect("the kit (PDK_ROOT)")).expect("kit rules")
    }

    /// A cell 2 um wide with the two stripes and one output pin: a column from stripe to stripe.
    fn cell(pin: Rect, extra_m2: Option<Rect>) -> Layout {
        let mut l = Layout { name: "t".into(), width: 2000, height: 4620, lef_class: "CORE".into(), ..Default::default() };
        l.add(METAL2, Rect::new(0, 375, 2000, 575));
        l.add(METAL2, Rect::new(0, 4045, 2000, 4245));
        if let Some(m) = extra_m2 {
            l.add(METAL2, m);
        }
        l.add(METAL1, pin);
        l.pins.push(Pin { name: "Y".into(), dir: Dir::Output, use_: "SIGNAL", layer: METAL1, rects: vec![pin], m2: vec![] });
        l
    }

    #[test]
    fn port_keeps_the_points_whose_via_and_patch_clear_the_stripes() {
        let r = rules();
        let reach = (r.nm2("Mn_d") + r.nm("Mn_a") - 1) / r.nm("Mn_a") - r.nm("V1_a") / 2 - r.nm("Mn_c1");
        let (lo, hi) = (575 + r.nm("Mn_b") + reach, 4045 - r.nm("Mn_b") - reach);
        let mut l = cell(Rect::new(930, 865, 1090, 4085), None);
        pin_access(&mut l, &r);
        assert_eq!(l.pins[0].rects, vec![Rect::new(930, lo, 1090, hi)]);
        assert!(l.obs.contains(&(METAL1, Rect::new(930, 865, 1090, lo))));
        assert!(l.obs.contains(&(METAL1, Rect::new(930, hi, 1090, 4085))));
        assert!(l.no_access.is_empty());
    }

    #[test]
    fn a_pin_under_another_nets_metal2_has_no_access_and_keeps_its_port() {
        let r = rules();
        let pin = Rect::new(930, 865, 1090, 4085);
        // another net's Metal2 over the middle of the column: no point clears it both ways
        let mut l = cell(pin, Some(Rect::new(0, 2210, 2000, 2410)));
        pin_access(&mut l, &r);
        assert_eq!(l.no_access, vec!["Y".to_string()]);
        assert_eq!(l.pins[0].rects, vec![pin]);
        // another net's Metal2 above the band that leaves exactly one usable piece (the via's
        // Metal1 pad long), and the same one grid step lower
        let reach = (r.nm2("Mn_d") + r.nm("Mn_a") - 1) / r.nm("Mn_a") - r.nm("V1_a") / 2 - r.nm("Mn_c1");
        let lo = 575 + r.nm("Mn_b") + reach;
        let y0 = lo + r.nm("V1_a") + 2 * r.nm("V1_c1") + r.nm("Mn_b") + reach;
        let mut l = cell(pin, Some(Rect::new(0, y0, 2000, y0 + 200)));
        pin_access(&mut l, &r);
        assert!(l.no_access.is_empty());
        let mut l = cell(pin, Some(Rect::new(0, y0 - 5, 2000, y0 + 195)));
        pin_access(&mut l, &r);
        assert_eq!(l.no_access, vec!["Y".to_string()]);
    }
}
