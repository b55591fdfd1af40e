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

pub fn place(t: &Topology, backend: Backend) -> Result<Placement, SolveError> {
    let u = t.units.len();
    let mut m = Model::new();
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
    let flip_lit = |v: Var, val: bool| if val { v.not() } else { v.lit() }; // literal "flip != val"
    for s in 0..u.saturating_sub(1) {
        for a in 0..u {
            for b in 0..u {
                if a == b {
                    continue;
                }
                for (row, fv) in [(Kind::N, &fnv), (Kind::P, &fpv)] {
                    let fa = if row == Kind::N { &t.units[a].n } else { &t.units[a].p };
                    let fb = if row == Kind::N { &t.units[b].n } else { &t.units[b].p };
                    match (fa, fb) {
                        (Some(fa), Some(fb)) => {
                            for va in [false, true] {
                                for vb in [false, true] {
                                    if ends(fa, va).1 != ends(fb, vb).0 {
                                        let lits: Vec<Lit> = vec![x[a][s].not(), x[b][s + 1].not(), sh[s].not(), flip_lit(fv[a], va), flip_lit(fv[b], vb)];
                                        m.or(&lits, &[]);
                                    }
                                }
                            }
                        }
                        // A row absent on either side puts no condition on sharing.
                        _ => {}
                    }
                }
            }
        }
    }
    // Objective: shared boundaries first (width), then fewest changes of gate
    // net between neighbours (fingers of one gate stay together, so their
    // gates can share one poly bar and one contact).
    let big = 4 * u as i64 + 4;
    m.minimize(&sh.iter().map(|v| (-big, *v)).collect::<Vec<_>>());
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
    let sol = m.solve(backend)?;
    let mut order = vec![0; u];
    for i in 0..u {
        for s in 0..u {
            if sol.bool(x[i][s]) {
                order[s] = i;
            }
        }
    }
    Ok(Placement {
        order,
        flip_n: fnv.iter().map(|v| sol.bool(*v)).collect(),
        flip_p: fpv.iter().map(|v| sol.bool(*v)).collect(),
        shared: sh.iter().map(|v| sol.bool(*v)).collect(),
        solve_ms: sol.time.as_secs_f64() * 1e3,
    })
}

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

/// Channel routing result: track per routed net (and whether it is a
/// two-track pad, for a gate-only pin that needs Metal1 area).
#[derive(Clone, Debug)]
pub struct Routing {
    pub track: Vec<Option<usize>>,
    pub two_track: Vec<bool>,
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
    pub solve_ms: f64,
}

pub fn route(t: &Topology, c: &Columns, n_tracks: usize, backend: Backend) -> Result<Routing, SolveError> {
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
        if g.len() > 1 && !foreign {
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
    let two: Vec<bool> = (0..nn).map(|n| !rail(n) && pads[n].len() == 1 && cols[n].len() == 1).collect();
    // Cells occupied by net n on track tr.
    let occ = |n: usize, tr: usize| -> Vec<(usize, usize)> {
        let mut v = vec![];
        let (a, b) = span[n].unwrap();
        for col in a..=b {
            v.push((col, tr));
            if two[n] {
                v.push((col, tr + 1));
            }
        }
        for &(col, m) in &stubs_n {
            if m == n {
                for k in 0..=tr {
                    v.push((col, k));
                }
            }
        }
        for &(col, m) in &stubs_p {
            if m == n {
                for k in tr..n_tracks {
                    v.push((col, k));
                }
            }
        }
        v
    };
    let mut m = Model::new();
    let g = m.guard("channel_tracks");
    let mut tv: Vec<Vec<Option<Var>>> = vec![vec![None; n_tracks]; nn];
    for &n in &routed {
        let top = if two[n] { n_tracks.saturating_sub(1) } else { n_tracks };
        let mut lits = vec![];
        let mut terms = vec![];
        for k in 0..top {
            let v = m.bool(format!("t_{}_{k}", t.nets[n]));
            tv[n][k] = Some(v);
            lits.push(v.lit());
            terms.push((1, v));
        }
        m.or(&lits, &[g]);
        m.le(&terms, 1, &[]);
        // stub length objective
        let ns = stubs_n.iter().filter(|s| s.1 == n).count() as i64;
        let ps = stubs_p.iter().filter(|s| s.1 == n).count() as i64;
        let obj: Vec<(i64, Var)> = (0..top).map(|k| (ns * k as i64 + ps * (n_tracks - 1 - k) as i64, tv[n][k].unwrap())).collect();
        m.minimize(&obj);
    }
    for (i, &a) in routed.iter().enumerate() {
        for &b in &routed[i + 1..] {
            for ka in 0..n_tracks {
                for kb in 0..n_tracks {
                    if let (Some(va), Some(vb)) = (tv[a][ka], tv[b][kb]) {
                        let oa = occ(a, ka);
                        let ob = occ(b, kb);
                        if oa.iter().any(|x| ob.contains(x)) {
                            m.or(&[va.not(), vb.not()], &[]);
                        }
                    }
                }
            }
        }
    }
    let sol = m.solve(backend)?;
    let mut track = vec![None; nn];
    for &n in &routed {
        for k in 0..n_tracks {
            if let Some(v) = tv[n][k] {
                if sol.bool(v) {
                    track[n] = Some(k);
                }
            }
        }
    }
    Ok(Routing { track, two_track: two, span, pads, poly_bar, stubs_n, stubs_p, internal, solve_ms: sol.time.as_secs_f64() * 1e3 })
}
