//! Placement and channel routing as constraint models.
//!
//! Placement: units (an NMOS and a PMOS on one gate) go into slots; each device
//! may be flipped. Neighbouring units share diffusion in both rows when the
//! facing source/drain nets agree; otherwise a diffusion break costs two
//! column steps. Objective: most shared boundaries (least width).
//!
//! Routing: every non-rail net takes one Metal1 channel track; its wire spans
//! its columns on that track; diffusion stubs rise from the NMOS row (or fall
//! from the PMOS row) to the track. No two nets may occupy the same (column,
//! track) cell. Objective: shortest stubs.

use crate::topo::{Kind, Topology, VDD, VSS};
use jb_solver::{Backend, Lit, Model, SolveError, Var};

#[derive(Clone, Debug)]
pub struct Placement {
    /// Unit index in each slot.
    pub order: Vec<usize>,
    pub flip_n: Vec<bool>,
    pub flip_p: Vec<bool>,
    /// Diffusion shared in both rows at the boundary after slot s.
    pub shared: Vec<bool>,
    pub solve_ms: f64,
}

fn ends(f: &crate::topo::Fet, flip: bool) -> (usize, usize) {
    if flip { (f.d, f.s) } else { (f.s, f.d) }
}

/// The placement variables both models share: unit `i` in slot `s` (`x`),
/// each device's flip per row, and diffusion shared at each slot boundary,
/// with one unit per slot and sharing only where the facing nets agree.
struct Slots {
    x: Vec<Vec<Var>>,
    fnv: Vec<Var>,
    fpv: Vec<Var>,
    sh: Vec<Var>,
}

/// Literal "flip differs from `val`".
fn flip_lit(v: Var, val: bool) -> Lit {
    if val { v.not() } else { v.lit() }
}

fn row_fet(t: &Topology, i: usize, r: Kind) -> Option<&crate::topo::Fet> {
    if r == Kind::N { t.units[i].n.as_ref() } else { t.units[i].p.as_ref() }
}

impl Slots {
    fn new(m: &mut Model, t: &Topology) -> Slots {
        let u = t.units.len();
        let x: Vec<Vec<Var>> = (0..u).map(|i| (0..u).map(|s| m.bool(format!("x_{i}_{s}"))).collect()).collect();
        let fnv: Vec<Var> = (0..u).map(|i| m.bool(format!("fn_{i}"))).collect();
        let fpv: Vec<Var> = (0..u).map(|i| m.bool(format!("fp_{i}"))).collect();
        let sh: Vec<Var> = (0..u.saturating_sub(1)).map(|s| m.bool(format!("sh_{s}"))).collect();
        for i in 0..u {
            m.exactly_one(&x[i].iter().map(|v| v.lit()).collect::<Vec<_>>());
        }
        for s in 0..u {
            m.exactly_one(&(0..u).map(|i| x[i][s].lit()).collect::<Vec<_>>());
        }
        let sl = Slots { x, fnv, fpv, sh };
        for s in 0..u.saturating_sub(1) {
            for a in 0..u {
                for b in 0..u {
                    if a == b {
                        continue;
                    }
                    // A row absent on either side puts no condition on sharing.
                    for r in [Kind::N, Kind::P] {
                        if let (Some(fa), Some(fb)) = (row_fet(t, a, r), row_fet(t, b, r)) {
                            for va in [false, true] {
                                for vb in [false, true] {
                                    if ends(fa, va).1 != ends(fb, vb).0 {
                                        let fv = sl.flips(r);
                                        m.or(&[sl.x[a][s].not(), sl.x[b][s + 1].not(), sl.sh[s].not(), flip_lit(fv[a], va), flip_lit(fv[b], vb)], &[]);
                                    }
                                }
                            }
                        }
                    }
                }
            }
        }
        sl
    }

    fn flips(&self, r: Kind) -> &Vec<Var> {
        if r == Kind::N { &self.fnv } else { &self.fpv }
    }

    fn placement(&self, sol: &jb_solver::Solution) -> Placement {
        let u = self.x.len();
        let mut order = vec![0; u];
        for i in 0..u {
            for s in 0..u {
                if sol.bool(self.x[i][s]) {
                    order[s] = i;
                }
            }
        }
        Placement {
            order,
            flip_n: self.fnv.iter().map(|v| sol.bool(*v)).collect(),
            flip_p: self.fpv.iter().map(|v| sol.bool(*v)).collect(),
            shared: self.sh.iter().map(|v| sol.bool(*v)).collect(),
            solve_ms: sol.time.as_secs_f64() * 1e3,
        }
    }
}

/// `forbid`: orders already tried (their routing failed); each is excluded.
pub fn place(t: &Topology, backend: Backend, forbid: &[Vec<usize>]) -> Result<Placement, SolveError> {
    let u = t.units.len();
    let mut m = Model::new();
    let sl = Slots::new(&mut m, t);
    let (x, sh) = (&sl.x, &sl.sh);
    // Identical units (fingers) are interchangeable: keep them in index order,
    // so each distinct arrangement has one placement (and one nogood covers it).
    let sig = |i: usize| {
        let un = &t.units[i];
        let f = |x: &Option<crate::topo::Fet>| x.as_ref().map(|f| (f.g, f.s.min(f.d), f.s.max(f.d), f.w));
        (f(&un.n), f(&un.p))
    };
    let pos: Vec<Vec<(i64, Var)>> = (0..u).map(|i| (0..u).map(|s| (s as i64, x[i][s])).collect()).collect();
    for i in 0..u {
        for j in i + 1..u {
            if sig(i) == sig(j) {
                // pos(i) + 1 <= pos(j)
                let mut terms = pos[j].clone();
                terms.extend(pos[i].iter().map(|(c, v)| (-c, *v)));
                m.ge(&terms, 1, &[]);
                break; // chain: i < next identical
            }
        }
    }
    for f in forbid {
        let lits: Vec<Lit> = f.iter().enumerate().map(|(s, &ui)| x[ui][s].not()).collect();
        m.or(&lits, &[]);
    }
    // Objective: shared boundaries first (width), then fewest changes of gate
    // net between neighbours (fingers of one gate stay together, so their
    // gates can share one poly bar and one contact).
    // Wire-length proxy: for each routed net, the span of slots it touches.
    let nn = t.nets.len();
    let mut span_terms = vec![];
    for n in 0..nn {
        if n == VSS || n == VDD {
            continue;
        }
        let touching: Vec<usize> = (0..u)
            .filter(|&i| {
                let un = &t.units[i];
                [&un.n, &un.p].into_iter().flatten().any(|f| f.g == n || f.s == n || f.d == n)
            })
            .collect();
        if touching.len() < 2 {
            continue;
        }
        let lo = m.int(format!("lo_{n}"), 0, u as i64);
        let hi = m.int(format!("hi_{n}"), 0, u as i64);
        for &i in &touching {
            for s in 0..u {
                m.le(&[(1, lo)], s as i64, &[x[i][s].lit()]);
                m.ge(&[(1, hi)], s as i64, &[x[i][s].lit()]);
            }
        }
        span_terms.push((1, hi));
        span_terms.push((-1, lo));
    }
    // A break costs two columns of width; a slot of net span costs about two
    // columns of channel wire. Both are weighed alike (width and routability),
    // ahead of the gate-change tie-break.
    let wl = 4 * u as i64 + 4;
    let big = wl * std::env::var("JB_SHARE_WEIGHT").ok().and_then(|v| v.parse().ok()).unwrap_or(2);
    m.minimize(&sh.iter().map(|v| (-big, *v)).collect::<Vec<_>>());
    m.minimize(&span_terms.iter().map(|(c, v)| (c * wl, *v)).collect::<Vec<_>>());
    for s in 0..u.saturating_sub(1) {
        let chg = m.bool(format!("chg_{s}"));
        for a in 0..u {
            for b in 0..u {
                if a != b && t.units[a].gate() != t.units[b].gate() {
                    m.or(&[x[a][s].not(), x[b][s + 1].not(), chg.lit()], &[]);
                }
            }
        }
        m.minimize(&[(1, chg)]);
    }
    // The two-step placement is a first try (the joint model follows if it does not route):
    // a bounded amount of deterministic work, the same answer on every machine.
    m.work_limit(PLACE_WORK);
    let sol = m.solve(backend)?;
    Ok(sl.placement(&sol))
}

/// CP-SAT deterministic time for the two-step placement.
pub const PLACE_WORK: f64 = 0.2;

/// Columns derived from a placement: gate columns and diffusion columns with
/// their nets in each row (None where the row has no diffusion).
#[derive(Clone, Debug)]
pub struct Columns {
    pub n_cols: usize,
    /// (column, unit) per slot.
    pub gates: Vec<(usize, usize)>,
    /// (column, N net, P net)
    pub diffs: Vec<(usize, Option<usize>, Option<usize>)>,
    /// Activ runs per row: (first col, last col).
    pub runs_n: Vec<(usize, usize)>,
    pub runs_p: Vec<(usize, usize)>,
}

pub fn columns(t: &Topology, p: &Placement) -> Columns {
    let mut gates = vec![];
    // per slot: (left col, right col)
    let mut cur = 0usize;
    let u = p.order.len();
    let mut lr = vec![];
    for s in 0..u {
        lr.push((cur, cur + 2));
        gates.push((cur + 1, p.order[s]));
        if s + 1 < u {
            cur += if p.shared[s] { 2 } else { 4 };
        }
    }
    let n_cols = cur + 3;
    // Diffusion segments per row, merged where they touch or where the same
    // net faces itself across a break (the other row's break).
    let mut diff_n: Vec<Option<usize>> = vec![None; n_cols];
    let mut diff_p: Vec<Option<usize>> = vec![None; n_cols];
    let mut runs = [vec![], vec![]];
    for (ri, row) in [Kind::N, Kind::P].into_iter().enumerate() {
        let mut open: Option<(usize, usize, usize)> = None; // (start col, end col, right net)
        for s in 0..u {
            let ui = p.order[s];
            let f = if row == Kind::N { &t.units[ui].n } else { &t.units[ui].p };
            let Some(f) = f else {
                if let Some((a, b, _)) = open.take() {
                    runs[ri].push((a, b));
                }
                continue;
            };
            let (l, r) = ends(f, if row == Kind::N { p.flip_n[ui] } else { p.flip_p[ui] });
            let (lc, rc) = lr[s];
            let diff = if row == Kind::N { &mut diff_n } else { &mut diff_p };
            diff[lc] = Some(l);
            diff[rc] = Some(r);
            open = match open {
                Some((a, b, net)) if (b == lc || b + 2 == lc) && net == l => Some((a, rc, r)),
                Some((a, b, _)) => {
                    runs[ri].push((a, b));
                    Some((lc, rc, r))
                }
                None => Some((lc, rc, r)),
            };
        }
        if let Some((a, b, _)) = open {
            runs[ri].push((a, b));
        }
    }
    let diffs = (0..n_cols).filter(|&c| diff_n[c].is_some() || diff_p[c].is_some()).map(|c| (c, diff_n[c], diff_p[c])).collect();
    let [runs_n, runs_p] = runs;
    Columns { n_cols, gates, diffs, runs_n, runs_p }
}

/// How a net's Metal1 sits on its track.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum PadStyle {
    /// A wire along the track between the net's columns.
    Plain,
    /// A gate-only pin: pad over two tracks.
    Tall,
    /// A gate-only pin: pad over three columns on one track.
    Wide,
    /// The wire on Metal2 above the track; Via1 down at each terminal column.
    Metal2,
}

/// Channel routing result: track per routed net (and whether it is a
/// two-track pad, for a gate-only pin that needs Metal1 area).
#[derive(Clone, Debug)]
pub struct Routing {
    pub track: Vec<Option<usize>>,
    pub style: Vec<PadStyle>,
    pub span: Vec<Option<(usize, usize)>>,
    /// Gate columns that carry a poly contact, per net.
    pub pads: Vec<Vec<usize>>,
    /// Poly bar joining a net's neighbouring gates along its track.
    pub poly_bar: Vec<Option<(usize, usize)>>,
    pub stubs_n: Vec<(usize, usize)>,
    pub stubs_p: Vec<(usize, usize)>,
    /// Diffusion columns left uncontacted: a series node shared by exactly
    /// its two devices, no other terminal, not a pin. (column, row)
    pub internal: Vec<(usize, Kind)>,
    pub metal2: bool,
    pub solve_ms: f64,
}

/// `metal2`: whether nets may take a Metal2 wire (the cell then uses the wider via column step).
pub fn route(t: &Topology, c: &Columns, n_tracks: usize, metal2: bool, backend: Backend) -> Result<Routing, SolveError> {
    route_opts(t, c, n_tracks, metal2, true, true, backend)
}

/// `poly_bars`: join a net's neighbouring gates with poly (off when the
/// placement came from the joint model, which gives every gate its own pad).
/// `pin_keepout`: keep other nets' Metal2 off the terminal columns of pins
/// that stay on Metal1, so that a block router can reach them from above.
pub fn route_opts(t: &Topology, c: &Columns, n_tracks: usize, metal2: bool, poly_bars: bool, pin_keepout: bool, backend: Backend) -> Result<Routing, SolveError> {
    let nn = t.nets.len();
    let rail = |n: usize| n == VSS || n == VDD;
    let mut stubs_n = vec![];
    let mut stubs_p = vec![];
    let mut gate_cols: Vec<Vec<usize>> = vec![vec![]; nn];
    let mut cols: Vec<Vec<usize>> = vec![vec![]; nn];
    // terminal counts per net
    let mut sd = vec![0usize; nn];
    let mut gt = vec![0usize; nn];
    for u in &t.units {
        for f in [&u.n, &u.p].into_iter().flatten() {
            sd[f.s] += 1;
            sd[f.d] += 1;
            gt[f.g] += 1;
        }
    }
    let mut seen = vec![0usize; nn];
    for &(_, n, p) in &c.diffs {
        for x in [n, p].into_iter().flatten() {
            seen[x] += 1;
        }
    }
    let is_pin = |n: usize| t.pins.iter().any(|(p, _)| *p == n);
    let internal_net = |n: usize| !rail(n) && !is_pin(n) && sd[n] == 2 && gt[n] == 0 && seen[n] == 1;
    let mut internal = vec![];
    for &(col, n, p) in &c.diffs {
        let n = match n {
            Some(x) if internal_net(x) => {
                internal.push((col, Kind::N));
                None
            }
            o => o,
        };
        let p = match p {
            Some(x) if internal_net(x) => {
                internal.push((col, Kind::P));
                None
            }
            o => o,
        };
        if let Some(n) = n {
            if n == VDD {
                return Err(SolveError::Tool("VDD on an NMOS diffusion is not supported by this template".into()));
            }
            if n != VSS {
                stubs_n.push((col, n));
                cols[n].push(col);
            }
        }
        if let Some(p) = p {
            if p == VSS {
                return Err(SolveError::Tool("VSS on a PMOS diffusion is not supported by this template".into()));
            }
            if p != VDD {
                stubs_p.push((col, p));
                cols[p].push(col);
            }
        }
    }
    for &(col, ui) in &c.gates {
        gate_cols[t.units[ui].gate()].push(col);
    }
    // Gates of one net with no other net's gate between them are joined by a
    // poly bar on the net's track; one of them carries the contact (the one
    // nearest the net's diffusion stubs).
    let mut pads: Vec<Vec<usize>> = vec![vec![]; nn];
    let mut poly_bar = vec![None; nn];
    for n in 0..nn {
        let g = &gate_cols[n];
        if g.is_empty() {
            continue;
        }
        let (a, b) = (*g.iter().min().unwrap(), *g.iter().max().unwrap());
        let foreign = c.gates.iter().any(|&(col, ui)| col > a && col < b && t.units[ui].gate() != n);
        if poly_bars && g.len() > 1 && !foreign {
            poly_bar[n] = Some((a, b));
            let target = cols[n].iter().copied().min().unwrap_or(a);
            let pick = *g.iter().min_by_key(|&&gc| ((gc as i64 - target as i64).abs(), gc)).unwrap();
            pads[n].push(pick);
        } else {
            pads[n] = g.clone();
        }
        let p = pads[n].clone();
        cols[n].extend(p);
    }
    let routed: Vec<usize> = (0..nn).filter(|&n| !rail(n) && !cols[n].is_empty()).collect();
    let span: Vec<Option<(usize, usize)>> = (0..nn)
        .map(|n| if cols[n].is_empty() || rail(n) { None } else { Some((*cols[n].iter().min().unwrap(), *cols[n].iter().max().unwrap())) })
        .collect();
    // A gate-only pin (one pad, nothing else) needs Metal1 area: either a
    // tall pad over two tracks or a wide pad over three columns.
    let pad_only: Vec<bool> = (0..nn).map(|n| !rail(n) && pads[n].len() == 1 && cols[n].len() == 1).collect();
    let last_col = c.n_cols - 1;
    // Candidate (style, track, span, occupied cells) per net.
    // Occupied cells are (layer, column, track), layer 1 = Metal1, 2 = Metal2.
    // A Metal2 wire also keeps the neighbouring tracks' Metal2 clear (Mn.b):
    // those cells are its halo, in conflict with cells but not with halos.
    type Cells = (Vec<(u8, usize, usize)>, Vec<(u8, usize, usize)>);
    let pad_partner = |k: usize| if k + 1 < n_tracks { k + 1 } else { k.saturating_sub(1) };
    let cand = |n: usize| -> Vec<(PadStyle, usize, (usize, usize), Cells)> {
        let mut out = vec![];
        let (a, b) = span[n].unwrap();
        let styles: Vec<PadStyle> = if pad_only[n] && metal2 && t.pins.iter().any(|(p, _)| *p == n) {
            // a gate-only pin may also take a short Metal2 wire over its pad (its access)
            vec![PadStyle::Tall, PadStyle::Wide, PadStyle::Metal2]
        } else if pad_only[n] {
            vec![PadStyle::Tall, PadStyle::Wide]
        } else if metal2 && b - a >= 2 {
            vec![PadStyle::Plain, PadStyle::Metal2]
        } else {
            vec![PadStyle::Plain]
        };
        for st in styles {
            for tr in 0..n_tracks {
                if st == PadStyle::Tall && tr + 1 >= n_tracks {
                    continue;
                }
                let (a, b) = if st == PadStyle::Wide || (st == PadStyle::Metal2 && pad_only[n]) { (a.saturating_sub(1), (b + 1).min(last_col)) } else { (a, b) };
                let mut v = vec![];
                let mut halo = vec![];
                if st == PadStyle::Metal2 {
                    // Metal2 wire with room for its end caps; Metal1 only at the
                    // terminal columns; a gate pad there spans two tracks (M1.d).
                    for col in a..=(b + 1) {
                        v.push((2, col, tr));
                        if tr + 1 < n_tracks {
                            halo.push((2, col, tr + 1));
                        }
                        if tr > 0 {
                            halo.push((2, col, tr - 1));
                        }
                    }
                    for &col in cols[n].iter() {
                        v.push((1, col, tr));
                    }
                    for &col in pads[n].iter() {
                        v.push((1, col, pad_partner(tr)));
                    }
                } else {
                    for col in a..=b {
                        v.push((1, col, tr));
                        if st == PadStyle::Tall {
                            v.push((1, col, tr + 1));
                        }
                    }
                }
                for &(col, m) in &stubs_n {
                    if m == n {
                        v.extend((0..=tr).map(|k| (1, col, k)));
                    }
                }
                for &(col, m) in &stubs_p {
                    if m == n {
                        v.extend((tr..n_tracks).map(|k| (1, col, k)));
                    }
                }
                // A pin on Metal1 keeps other nets' Metal2 off one terminal
                // column (one candidate per choice), for a block router's access.
                if pin_keepout && st != PadStyle::Metal2 && t.pins.iter().any(|(p, _)| *p == n) {
                    let mut acc: Vec<usize> = cols[n].clone();
                    acc.sort();
                    acc.dedup();
                    for col in acc {
                        // the access Via1 sits on the pad's track k (either track of a tall
                        // pad); its Metal2 landing keeps other nets' Metal2 off k-1..k+1
                        let ks: Vec<usize> = if st == PadStyle::Tall { vec![tr, tr + 1] } else { vec![tr] };
                        for k in ks {
                            let mut h = halo.clone();
                            h.extend((k.saturating_sub(1)..=(k + 1).min(n_tracks - 1)).map(|j| (2u8, col, j)));
                            if st == PadStyle::Tall && !metal2 {
                                // at the tight column step the Via1's Metal1 enclosure, wider
                                // than the pad, grows to one side: that neighbouring column
                                // keeps other nets' Metal1 off both tracks (one candidate per side)
                                for dc in [col.wrapping_sub(1), col + 1] {
                                    if dc <= last_col {
                                        let mut h2 = h.clone();
                                        h2.extend([(1u8, dc, tr), (1u8, dc, tr + 1)]);
                                        out.push((st, tr, (a, b), (v.clone(), h2)));
                                    }
                                }
                            } else {
                                out.push((st, tr, (a, b), (v.clone(), h)));
                            }
                        }
                    }
                    continue;
                }
                out.push((st, tr, (a, b), (v, halo)));
            }
        }
        out
    };
    let mut m = Model::new();
    let g = m.guard("channel_tracks");
    let mut cands: Vec<Vec<(PadStyle, usize, (usize, usize), Cells, Var)>> = vec![vec![]; nn];
    for &n in &routed {
        let ns = stubs_n.iter().filter(|s| s.1 == n).count() as i64;
        let ps = stubs_p.iter().filter(|s| s.1 == n).count() as i64;
        let mut lits = vec![];
        let mut terms = vec![];
        for (i, (st, tr, sp, occ)) in cand(n).into_iter().enumerate() {
            let v = m.bool(format!("r_{}_{i}", t.nets[n]));
            lits.push(v.lit());
            terms.push((1, v));
            // objective: stub length, then prefer tall pads (no extra columns)
            let cost = 2 * (ns * tr as i64 + ps * (n_tracks - 1 - tr) as i64)
                + match st {
                    PadStyle::Wide => 1,
                    PadStyle::Metal2 => 100,
                    _ => 0,
                };
            m.minimize(&[(cost, v)]);
            cands[n].push((st, tr, sp, occ, v));
        }
        m.or(&lits, &[g]);
        m.le(&terms, 1, &[]);
    }
    for (i, &a) in routed.iter().enumerate() {
        for &b in &routed[i + 1..] {
            for ca in &cands[a] {
                for cb in &cands[b] {
                    let hit = |p: &Vec<(u8, usize, usize)>, q: &Vec<(u8, usize, usize)>| p.iter().any(|x| q.contains(x));
                    if hit(&ca.3 .0, &cb.3 .0) || hit(&ca.3 .0, &cb.3 .1) || hit(&ca.3 .1, &cb.3 .0) {
                        m.or(&[ca.4.not(), cb.4.not()], &[]);
                    }
                }
            }
        }
    }
    let sol = m.solve(backend)?;
    let mut track = vec![None; nn];
    let mut style = vec![PadStyle::Plain; nn];
    let mut span = span;
    for &n in &routed {
        for (st, tr, sp, _, v) in &cands[n] {
            if sol.bool(*v) {
                track[n] = Some(*tr);
                style[n] = *st;
                span[n] = Some(*sp);
            }
        }
    }
    Ok(Routing { track, style, span, pads, poly_bar, stubs_n, stubs_p, internal, metal2, solve_ms: sol.time.as_secs_f64() * 1e3 })
}

/// Placement and channel routing in one model, for cells the two-step flow
/// cannot route. Routing is modelled on *virtual* columns (left diffusion,
/// gate, right diffusion of each slot; a shared boundary's two virtual
/// columns carry the same net), which is never less strict than the real
/// columns, so the real router always finds a routing for the placement.
/// Series nodes (two source/drain terminals in one row, nothing else) are
/// made to share diffusion, as a designer stacks devices.
pub fn place_joint(t: &Topology, n_tracks: usize, pin_keepout: bool, backend: Backend) -> Result<Placement, SolveError> {
    let u = t.units.len();
    let nn = t.nets.len();
    let nv = 3 * u;
    let mut m = Model::new();
    let g_ch = m.guard("channel_tracks");
    let sl = Slots::new(&mut m, t);
    let (x, sh) = (&sl.x, &sl.sh);
    let row_fet = |i: usize, r: Kind| row_fet(t, i, r);
    let fv = |r: Kind| sl.flips(r);
    let rail = |n: usize| n == VSS || n == VDD;
    let is_pin = |n: usize| t.pins.iter().any(|(p, _)| *p == n);
    // series nets
    let mut sd_terms: Vec<Vec<(usize, Kind)>> = vec![vec![]; nn];
    let mut gates_of: Vec<Vec<usize>> = vec![vec![]; nn];
    for (i, un) in t.units.iter().enumerate() {
        for r in [Kind::N, Kind::P] {
            if let Some(f) = row_fet(i, r) {
                sd_terms[f.s].push((i, r));
                sd_terms[f.d].push((i, r));
            }
        }
        gates_of[un.gate()].push(i);
    }
    let series: Vec<bool> = (0..nn)
        .map(|n| !rail(n) && !is_pin(n) && gates_of[n].is_empty() && sd_terms[n].len() == 2 && sd_terms[n][0].1 == sd_terms[n][1].1 && sd_terms[n][0].0 != sd_terms[n][1].0)
        .collect();
    for n in 0..nn {
        if !series[n] {
            continue;
        }
        let (a, r) = sd_terms[n][0];
        let b = sd_terms[n][1].0;
        let fa = row_fet(a, r).unwrap();
        let fb = row_fet(b, r).unwrap();
        // flip value that puts n on the right of a / on the left of b, etc.
        let right_flip = |f: &crate::topo::Fet| ends(f, false).1 == n; // true: unflipped has n on the right
        for s in 0..u {
            // a at s: b at s+1 (a's right = n, b's left = n) or b at s-1 (a's left = n, b's right = n)
            let mut opts = vec![x[a][s].not()];
            if s + 1 < u {
                opts.push(x[b][s + 1].lit());
            }
            if s > 0 {
                opts.push(x[b][s - 1].lit());
            }
            m.or(&opts, &[]);
            if s + 1 < u {
                let need_a = if right_flip(fa) { fv(r)[a].not() } else { fv(r)[a].lit() };
                let need_b = if ends(fb, false).0 == n { fv(r)[b].not() } else { fv(r)[b].lit() };
                m.or(&[x[a][s].not(), x[b][s + 1].not(), need_a], &[]);
                m.or(&[x[a][s].not(), x[b][s + 1].not(), need_b], &[]);
                m.or(&[x[a][s].not(), x[b][s + 1].not(), sh[s].lit()], &[]);
                let need_b2 = if right_flip(fb) { fv(r)[b].not() } else { fv(r)[b].lit() };
                let need_a2 = if ends(fa, false).0 == n { fv(r)[a].not() } else { fv(r)[a].lit() };
                m.or(&[x[b][s].not(), x[a][s + 1].not(), need_b2], &[]);
                m.or(&[x[b][s].not(), x[a][s + 1].not(), need_a2], &[]);
                m.or(&[x[b][s].not(), x[a][s + 1].not(), sh[s].lit()], &[]);
            }
        }
    }
    // routed nets
    let routed: Vec<usize> = (0..nn).filter(|&n| !rail(n) && !series[n] && (!sd_terms[n].is_empty() || !gates_of[n].is_empty())).collect();
    let pad_only: Vec<bool> = (0..nn).map(|n| sd_terms[n].is_empty() && gates_of[n].len() == 1).collect();
    // terminal presence on virtual columns
    let mut at: Vec<Vec<Vec<Option<Var>>>> = vec![vec![vec![None; nn]; nv]; 2]; // [row][v][n]
    let mut gn: Vec<Vec<Option<Var>>> = vec![vec![None; nn]; u];
    for &n in &routed {
        for s in 0..u {
            if !gates_of[n].is_empty() {
                let v = m.bool(format!("g_{s}_{n}"));
                for &i in &gates_of[n] {
                    m.implies(x[i][s].lit(), v.lit());
                }
                gn[s][n] = Some(v);
            }
            for (ri, r) in [Kind::N, Kind::P].into_iter().enumerate() {
                if sd_terms[n].iter().any(|(_, rr)| *rr == r) {
                    for side in [0usize, 2] {
                        let v = m.bool(format!("at_{ri}_{}_{n}", 3 * s + side));
                        at[ri][3 * s + side][n] = Some(v);
                    }
                }
            }
        }
    }
    for s in 0..u {
        for i in 0..u {
            for (ri, r) in [Kind::N, Kind::P].into_iter().enumerate() {
                if let Some(f) = row_fet(i, r) {
                    for fl in [false, true] {
                        let (l, rn) = ends(f, fl);
                        for (side, net) in [(0usize, l), (2usize, rn)] {
                            if let Some(v) = at[ri][3 * s + side][net] {
                                m.or(&[x[i][s].not(), flip_lit(fv(r)[i], fl), v.lit()], &[]);
                            }
                        }
                    }
                }
            }
        }
    }
    // tracks, style, span
    let nt = n_tracks;
    let mut tr: Vec<Vec<Option<Var>>> = vec![vec![None; nt]; nn];
    let mut m2: Vec<Option<Var>> = vec![None; nn];
    let mut obj: Vec<(i64, Var)> = vec![];
    let wbig = (nv as i64) * (routed.len() as i64 + 1) * 4;
    for s in sh {
        obj.push((-wbig, *s));
    }
    let mut occ1: Vec<Vec<Vec<Vec<Lit>>>> = vec![vec![vec![vec![]; nt]; nv + 1]; nn];
    let mut occ2: Vec<Vec<Vec<Vec<Lit>>>> = vec![vec![vec![vec![]; nt]; nv + 3]; nn];
    let mut halo2: Vec<Vec<Vec<Vec<Lit>>>> = vec![vec![vec![vec![]; nt]; nv + 3]; nn];
    for &n in &routed {
        let top = if pad_only[n] { nt - 1 } else { nt };
        let mut lits = vec![];
        let mut terms = vec![];
        for k in 0..top {
            let v = m.bool(format!("tr_{n}_{k}"));
            tr[n][k] = Some(v);
            lits.push(v.lit());
            terms.push((1, v));
        }
        m.or(&lits, &[g_ch]);
        m.le(&terms, 1, &[]);
        let lo = m.int(format!("lo_{n}"), 0, nv as i64 - 1);
        let hi = m.int(format!("hi_{n}"), 0, nv as i64 - 1);
        obj.push((1, hi));
        obj.push((-1, lo));
        let mv = if !pad_only[n] || is_pin(n) { Some(m.bool(format!("m2_{n}"))) } else { None };
        if let Some(v) = mv {
            obj.push((nv as i64, v));
        }
        m2[n] = mv;
        let mut present: Vec<(usize, Var)> = vec![];
        for s in 0..u {
            if let Some(v) = gn[s][n] {
                present.push((3 * s + 1, v));
            }
            for ri in 0..2 {
                for side in [0usize, 2] {
                    if let Some(v) = at[ri][3 * s + side][n] {
                        present.push((3 * s + side, v));
                    }
                }
            }
        }
        for &(col, v) in &present {
            m.le(&[(1, lo)], col as i64, &[v.lit()]);
            m.ge(&[(1, hi)], col as i64, &[v.lit()]);
        }
        // coverage booleans
        for col in 0..nv {
            let le = m.bool(format!("le_{n}_{col}"));
            let ge = m.bool(format!("ge_{n}_{col}"));
            m.le(&[(1, lo)], col as i64, &[le.lit()]);
            m.ge(&[(1, lo)], col as i64 + 1, &[le.not()]);
            m.ge(&[(1, hi)], col as i64, &[ge.lit()]);
            m.le(&[(1, hi)], col as i64 - 1, &[ge.not()]);
            for k in 0..top {
                let tk = tr[n][k].unwrap();
                // Metal1 wire (not Metal2 style)
                let o = m.bool(format!("o1_{n}_{col}_{k}"));
                let mut cl = vec![le.not(), ge.not(), tk.not(), o.lit()];
                if let Some(v) = mv {
                    cl.push(v.lit());
                }
                m.or(&cl, &[]);
                occ1[n][col][k].push(o.lit());
                if pad_only[n] {
                    let o2 = m.bool(format!("o1b_{n}_{col}_{k}"));
                    m.or(&[le.not(), ge.not(), tk.not(), o2.lit()], &[]);
                    occ1[n][col][k + 1].push(o2.lit());
                }
                if let Some(v) = mv {
                    // a gate-only pin's Metal2 wire reaches one column either side of its pad
                    let mut cells: Vec<(usize, usize, bool)> = vec![(col, k, false), (col + 1, k, false)];
                    if pad_only[n] {
                        cells.push((col + 2, k, false));
                        if col > 0 {
                            cells.push((col - 1, k, false));
                        }
                    }
                    let span_cols: Vec<usize> = cells.iter().map(|c| c.0).collect();
                    for &cc in &span_cols {
                        if k + 1 < nt {
                            cells.push((cc, k + 1, true));
                        }
                        if k > 0 {
                            cells.push((cc, k - 1, true));
                        }
                    }
                    for (cc, kk, halo) in cells {
                        let o = m.bool(format!("o2_{n}_{cc}_{kk}_{}", halo as u8));
                        m.or(&[le.not(), ge.not(), tk.not(), v.not(), o.lit()], &[]);
                        if halo {
                            halo2[n][cc][kk].push(o.lit());
                        } else {
                            occ2[n][cc][kk].push(o.lit());
                        }
                    }
                }
            }
        }
        // a pin keeps other nets' Metal2 off its terminal columns
        // (a pin on Metal2 is reached on its Metal2 wire instead)
        // A pin that stays on Metal1 keeps other nets' Metal2 off one of its
        // terminal columns (its access column, the solver's choice), so a block
        // router can reach it from above. A pin on Metal2 is reached on its wire.
        if pin_keepout && is_pin(n) {
            let mut acc_lits = vec![];
            for &(col, v) in &present {
                let a = m.bool(format!("acc_{n}_{col}"));
                m.implies(a.lit(), v.lit());
                // the access via sits on the net's track: Metal2 is kept off
                // that track and its neighbours (Mn.b) at this column
                for k in 0..top {
                    let h = m.bool(format!("acc_{n}_{col}_{k}"));
                    m.or(&[a.not(), tr[n][k].unwrap().not(), h.lit()], &[]);
                    for kk in k.saturating_sub(1)..=(k + 1).min(nt - 1) {
                        halo2[n][col][kk].push(h.lit());
                    }
                }
                acc_lits.push(a.lit());
            }
            if let Some(mv) = mv {
                acc_lits.push(mv.lit());
            }
            m.or(&acc_lits, &[]);
        }
        // stubs, pads
        for k in 0..top {
            let tk = tr[n][k].unwrap();
            for s in 0..u {
                for side in [0usize, 2] {
                    if let Some(v) = at[0][3 * s + side][n] {
                        for kk in 0..=k {
                            let o = m.bool(format!("sn_{n}_{s}_{side}_{k}_{kk}"));
                            m.or(&[v.not(), tk.not(), o.lit()], &[]);
                            occ1[n][3 * s + side][kk].push(o.lit());
                        }
                    }
                    if let Some(v) = at[1][3 * s + side][n] {
                        for kk in k..nt {
                            let o = m.bool(format!("sp_{n}_{s}_{side}_{k}_{kk}"));
                            m.or(&[v.not(), tk.not(), o.lit()], &[]);
                            occ1[n][3 * s + side][kk].push(o.lit());
                        }
                    }
                }
                if let Some(v) = gn[s][n] {
                    let o = m.bool(format!("pd_{n}_{s}_{k}"));
                    m.or(&[v.not(), tk.not(), o.lit()], &[]);
                    occ1[n][3 * s + 1][k].push(o.lit());
                    if let Some(mv) = mv {
                        let kp = if k + 1 < nt { k + 1 } else { k - 1 };
                        let o = m.bool(format!("pp_{n}_{s}_{k}"));
                        m.or(&[v.not(), tk.not(), mv.not(), o.lit()], &[]);
                        occ1[n][3 * s + 1][kp].push(o.lit());
                    }
                }
            }
        }
    }
    // exclusivity
    for col in 0..nv + 1 {
        for k in 0..nt {
            // at most one net per Metal1 cell: net-level indicator per cell
            let mut ind = vec![];
            for &n in &routed {
                if occ1[n][col][k].is_empty() {
                    continue;
                }
                let b = m.bool(format!("c1_{n}_{col}_{k}"));
                for l in &occ1[n][col][k] {
                    m.implies(*l, b.lit());
                }
                ind.push((1, b));
            }
            if ind.len() > 1 {
                m.le(&ind, 1, &[]);
            }
        }
    }
    for col in 0..nv + 3 {
        for k in 0..nt {
            let mut o2n = vec![];
            let mut h2n = vec![];
            for &n in &routed {
                if !occ2[n][col][k].is_empty() {
                    let b = m.bool(format!("c2_{n}_{col}_{k}"));
                    for l in &occ2[n][col][k] {
                        m.implies(*l, b.lit());
                    }
                    o2n.push((n, b));
                }
                if !halo2[n][col][k].is_empty() {
                    let b = m.bool(format!("h2_{n}_{col}_{k}"));
                    for l in &halo2[n][col][k] {
                        m.implies(*l, b.lit());
                    }
                    h2n.push((n, b));
                }
            }
            if o2n.len() > 1 {
                m.le(&o2n.iter().map(|(_, b)| (1, *b)).collect::<Vec<_>>(), 1, &[]);
            }
            for (a, ba) in &o2n {
                for (b, bb) in &h2n {
                    if a != b {
                        m.or(&[ba.not(), bb.not()], &[]);
                    }
                }
            }
        }
    }
    m.minimize(&obj);
    let sol = m.solve(backend)?;
    Ok(sl.placement(&sol))
}
