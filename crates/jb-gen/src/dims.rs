//! The template's cross-section solved from the kit's rule values.
//!
//! Every vertical coordinate of the row (diffusion edges, channel tracks,
//! NWell/pSD edge, bias stripes) and the horizontal column step are integer
//! variables on the kit's grid. Each inequality is switched on by the guards
//! of the rules it comes from, so a rule forced to an impossible value makes
//! the solver report `unsat` with the names of the rules in conflict.

use crate::kit::{Kit, Nm, Result, Rules, Template};
use jb_solver::{Backend, Lit, Model, SolveError, Var};

/// The solved template, all in nm.
#[derive(Clone, Debug, PartialEq)]
pub struct Dims {
    pub grid: Nm,
    pub site: Nm,
    pub h: Nm,
    pub rail_half: Nm,
    /// Half-width of the NWell ring strip centred on the VSS edge.
    pub nw_half: Nm,
    /// NMOS Activ bottom (all NMOS start here).
    pub y_nb: Nm,
    /// Largest NMOS Activ top.
    pub y_nt: Nm,
    /// Channel track centres, bottom to top.
    pub tracks: Vec<Nm>,
    /// Smallest PMOS Activ bottom.
    pub y_pb: Nm,
    /// PMOS Activ top (all PMOS end here).
    pub y_pt: Nm,
    /// Bottom edge of the PMOS NWell and of pSD (one edge for both).
    pub p_edge: Nm,
    /// Top edge of pSD (pSD_b/2 below the VDD edge).
    pub psd_top: Nm,
    /// Centre of the VBN Metal2 stripe.
    pub vbn_y: Nm,
    /// Centre of the VNW Metal2 stripe.
    pub vnw_y: Nm,
    /// Column step: gate centre to diffusion-contact centre.
    pub gx: Nm,
    /// Column step for cells that route on Metal2: a Via1 landing beside a
    /// neighbouring column's Metal1.
    pub gx_via: Nm,
    /// Cell edge to the first column.
    pub ex: Nm,
    /// Endcap width (whole sites).
    pub endcap_w: Nm,
}

struct B<'a> {
    m: Model,
    r: &'a Rules,
    grid: Nm,
}

impl<'a> B<'a> {
    fn var(&mut self, name: &str, hi_nm: Nm) -> Var {
        self.m.int(name, 0, hi_nm / self.grid + 1)
    }
    fn guards(&mut self, rules: &[&str]) -> Vec<Lit> {
        rules.iter().map(|r| self.m.guard(r)).collect()
    }
    /// sum(c_i * v_i) * grid >= sum of rule values (+ extra nm), guarded by those rules.
    fn ge(&mut self, terms: &[(i64, Var)], rules: &[(&str, i64)], extra: Nm, also: &[&str]) {
        let need: Nm = rules.iter().map(|(r, k)| self.r.nm(r) * k).sum::<Nm>() + extra;
        let mut names: Vec<&str> = rules.iter().map(|(r, _)| *r).collect();
        names.extend_from_slice(also);
        names.sort();
        names.dedup();
        let g = self.guards(&names);
        let t: Vec<(i64, Var)> = terms.iter().map(|(c, v)| (c * self.grid, *v)).collect();
        // ceil to grid handled by integer variables on the grid
        self.m.ge(&t, need, &g);
    }
}

pub fn solve_dims(kit: &Kit, r: &Rules, t: &Template, backend: Backend) -> std::result::Result<Dims, SolveError> {
    let grid = r.nm("grid");
    let h = t.row_tracks * kit.m1_pitch;
    let mut b = B { m: Model::new(), r, grid };
    let nt = t.channel_tracks;
    let big = h * 2;
    let nw_half = b.var("nw_half", big);
    let y_nb = b.var("y_nb", big);
    let y_nt = b.var("y_nt", big);
    let tr: Vec<Var> = (0..nt).map(|i| b.var(&format!("track{i}"), big)).collect();
    let y_pb = b.var("y_pb", big);
    let y_pt = b.var("y_pt", big);
    let p_edge = b.var("p_edge", big);
    let vbn = b.var("vbn_y", big);
    let vnw = b.var("vnw_y", big);
    let gx = b.var("gx", big);
    let ex = b.var("ex", big);
    let gxv = b.var("gx_via", big);
    let ecs = b.m.int("endcap_sites", 1, 20);
    let hv = b.m.int("h", h / grid, h / grid);
    let g_row = b.m.guard("row_tracks");
    b.m.eq(&[(1, hv)], h / grid, &[g_row]);
    let rail_half = t.rail_width / 2;
    let pad_half = r.nm("Cnt_a") / 2 + r.nm("M1_c1"); // Metal1 over a poly contact, endcaps vertical
    let pad_side = r.nm("Cnt_a") / 2 + r.nm("M1_c");
    let strap_half = r.nm("M1_a") / 2;
    let cnt_h = r.nm("Cnt_a") / 2;
    let poly_pad_half = cnt_h + r.nm("Cnt_d");
    let via_half = r.nm("V1_a") / 2;

    // NWell ring strip under VSS: wide enough for NW.a and the unbroken ring of nmosi.d.
    b.ge(&[(2, nw_half)], &[("NW_a", 1)], 0, &[]);
    b.ge(&[(2, nw_half)], &[("nmosi_d", 1)], 0, &[]);
    // Isolated NMOS Activ: NWell space (nmosi.c) and nBuLay enclosure (nmosi.b);
    // nBuLay starts at the ring strip's outer edge.
    b.ge(&[(1, y_nb), (-1, nw_half)], &[("nmosi_c", 1)], 0, &[]);
    b.ge(&[(1, y_nb), (1, nw_half)], &[("nmosi_b", 1)], 0, &[]);
    // A drain strap above the VSS rail.
    b.ge(&[(1, y_nb)], &[("Cnt_c", 1), ("M1_b", 1)], rail_half - r.nm("M1_c1"), &["M1_c1"]);
    // NMOS row height.
    b.m.eq(&[(grid, y_nt), (-grid, y_nb)], t.wn_max, &[]);
    // First channel track: poly contact to Activ (Cnt.e), poly pad to Activ (Gat.d).
    b.ge(&[(1, tr[0]), (-1, y_nt)], &[("Cnt_e", 1)], cnt_h, &["Cnt_a"]);
    b.ge(&[(1, tr[0]), (-1, y_nt)], &[("Gat_d", 1), ("Cnt_d", 1)], cnt_h, &["Cnt_a"]);
    for i in 1..nt {
        // Poly-contact pad on one track, a Metal1 wire of another net on the next.
        b.ge(&[(1, tr[i]), (-1, tr[i - 1])], &[("M1_b", 1)], pad_half + strap_half, &["M1_a", "M1_c1", "Cnt_a"]);
        // Via1 on neighbouring tracks of one column (Metal2 wires of two nets).
        b.ge(&[(1, tr[i]), (-1, tr[i - 1])], &[("V1_a", 1), ("V1_b", 1)], 0, &[]);
    }
    let last = tr[nt - 1];
    b.ge(&[(1, y_pb), (-1, last)], &[("Cnt_e", 1)], cnt_h, &["Cnt_a"]);
    b.ge(&[(1, y_pb), (-1, last)], &[("Gat_d", 1), ("Cnt_d", 1)], cnt_h, &["Cnt_a"]);
    b.m.eq(&[(grid, y_pt), (-grid, y_pb)], t.wp_max, &[]);
    // PMOS drain strap below the VDD rail: H - rail_half - M1_b >= y_pt - Cnt_c + M1_c1.
    {
        let g = b.guards(&["M1_b", "Cnt_c", "M1_c1", "row_tracks"]);
        b.m.le(&[(grid, y_pt), (-grid, hv)], -rail_half - r.nm("M1_b") + r.nm("Cnt_c") - r.nm("M1_c1"), &g);
    }
    // pSD stops pSD_b/2 short of the VDD edge, so the pSD of a mirrored row
    // never meets ours at a corner; it must still enclose the PMOS Activ (pSD.c).
    {
        let g = b.guards(&["pSD_c", "pSD_b", "row_tracks"]);
        b.m.le(&[(grid, y_pt), (-grid, hv)], -(r.nm("pSD_b") / 2 + r.nm("pSD_c")), &g);
        let g = b.guards(&["pSD_i", "pSD_b", "row_tracks"]);
        b.m.le(&[(grid, y_pt), (-grid, hv)], -(r.nm("pSD_b") / 2 + r.nm("pSD_i")), &g);
    }
    // NWell / pSD edge between the rows of devices.
    b.ge(&[(1, y_pb), (-1, p_edge)], &[("NW_c", 1)], 0, &[]);
    b.ge(&[(1, y_pb), (-1, p_edge)], &[("pSD_i", 1)], 0, &[]);
    b.ge(&[(1, p_edge), (-1, y_nt)], &[("nmosi_c", 1)], 0, &[]);
    b.ge(&[(1, p_edge), (-1, y_nt)], &[("pSD_j", 1)], 0, &[]);
    // Bias stripes: Via1 landing in Metal1 clear of the rail.
    b.ge(&[(1, vbn)], &[("M1_b", 1), ("V1_c1", 1)], rail_half + via_half, &["V1_a"]);
    {
        let g = b.guards(&["M1_b", "V1_c1", "V1_a", "row_tracks"]);
        b.m.le(&[(grid, vnw), (-grid, hv)], -(rail_half + via_half + r.nm("M1_b") + r.nm("V1_c1")), &g);
    }
    // Column step.
    b.ge(&[(2, gx)], &[("Gat_a", 1), ("Cnt_f", 2), ("Cnt_a", 1)], 0, &[]);
    b.ge(&[(1, gx)], &[("M1_b", 1)], pad_side + strap_half, &["M1_c", "Cnt_a", "M1_a"]);
    b.ge(&[(2, gx)], &[("Cnt_a", 1), ("Cnt_c", 2), ("Act_b", 1)], 0, &[]);
    b.ge(&[(1, gx)], &[("Act_c", 1)], r.nm("Gat_a") / 2 - cnt_h - r.nm("Cnt_c"), &["Gat_a", "Cnt_a", "Cnt_c"]);
    b.ge(&[(2, gx)], &[("Gat_b", 1)], poly_pad_half + r.nm("Gat_a") / 2, &["Cnt_d", "Gat_a"]);
    // Column step with Via1: a landing with its endcaps along the track
    // (V1.a/2 + V1.c1 each side) beside the next column's Metal1.
    b.ge(&[(1, gxv), (-1, gx)], &[], 0, &[]);
    b.ge(&[(1, gxv)], &[("M1_b", 1), ("V1_c1", 1)], r.nm("V1_a") / 2 + strap_half, &["V1_a", "M1_a"]);
    // ... and its sides (V1.c) below the next track's wire.
    b.ge(&[(1, tr[1]), (-1, tr[0])], &[("M1_b", 1), ("V1_c", 1)], r.nm("V1_a") / 2 + strap_half, &["V1_a", "M1_a"]);
    // Edge to first column.
    b.ge(&[(2, ex)], &[("Act_b", 1)], 2 * (cnt_h + r.nm("Cnt_c")), &["Cnt_a", "Cnt_c"]);
    b.ge(&[(1, ex)], &[("pSD_c", 1)], cnt_h + r.nm("Cnt_c"), &["Cnt_a", "Cnt_c"]);
    b.ge(&[(2, ex)], &[("M1_b", 1)], 2 * strap_half, &["M1_a"]);
    // Endcap: nBuLay from the endcap's outer edge must enclose the neighbour's
    // NMOS Activ (at ex - contact enclosure inside it) by nmosi.b.
    {
        let g = b.guards(&["nmosi_b", "Cnt_a", "Cnt_c"]);
        let need = r.nm("nmosi_b") - 0; // distance from endcap outer edge to neighbour activ
        // site*ecs + (ex - cnt_h - Cnt_c) >= nmosi_b
        b.m.ge(&[(kit.site_width, ecs), (grid, ex)], need + cnt_h + r.nm("Cnt_c"), &g);
        let g2 = b.guards(&["nmosi_c", "nmosi_d", "Cnt_a", "Cnt_c"]);
        b.m.ge(&[(kit.site_width, ecs), (grid, ex)], r.nm("nmosi_d") + r.nm("nmosi_c") + cnt_h + r.nm("Cnt_c"), &g2);
    }
    // Objective: the tightest cross-section, channel low, column step small.
    // Column step and edge first (they set every cell's width), then endcap
    // sites, then each coordinate pushed to its own bound.
    let mut obj: Vec<(i64, Var)> = vec![(1_000_000, gx), (1_000_000, ex), (1_000, gxv), (10_000, ecs), (2, y_nb), (1, nw_half), (1, p_edge), (1, vbn), (-1, vnw), (-1, y_pb)];
    for v in &tr {
        obj.push((1, *v));
    }
    b.m.minimize(&obj);
    let s = b.m.solve(backend)?;
    let g = |v: Var| s.val(v) * grid;
    Ok(Dims {
        grid,
        site: kit.site_width,
        h,
        rail_half,
        nw_half: g(nw_half),
        y_nb: g(y_nb),
        y_nt: g(y_nt),
        tracks: tr.iter().map(|v| g(*v)).collect(),
        y_pb: g(y_pb),
        y_pt: g(y_pt),
        p_edge: g(p_edge),
        psd_top: h - ((r.nm("pSD_b") / 2 + grid - 1) / grid) * grid,
        vbn_y: g(vbn),
        vnw_y: g(vnw),
        gx: g(gx),
        gx_via: g(gxv),
        ex: g(ex),
        endcap_w: s.val(ecs) * kit.site_width,
    })
}

pub fn dims_or_err(kit: &Kit, r: &Rules, t: &Template, backend: Backend) -> Result<Dims> {
    solve_dims(kit, r, t, backend).map_err(|e| crate::kit::GenError(e.to_string()))
}
