//! `jb_clkmode`: the prescaler's clock-offset mode cell (free-form macro).
//!
//! CKIN is AC-coupled into CKP through a MIM capacitor (cap_cmim: MIM on a
//! Metal5 bottom plate, Vmim up to a TopMetal1 top plate). CKP takes its DC
//! level through the rppd resistor RB from VB. VB is a ratiometric divider of
//! equal rppd resistors: RT (VDD-VB), RD (VB-VSS) and RX (VB-NX), where an
//! NMOS (gate MODE) pulls NX to VSS:
//!   MODE = 0: VB = VDD/2 (0.60 V, the divide-by-2 offset)
//!   MODE = 1: VB = VDD/3 (0.40 V, the divide-by-3 offset; plus the switch's
//!             on-resistance in series with RX).
//!
//! Every length is a kit rule value (read at run time) or a parameter.
//! No NWell and no nBuLay: the rppd LVS recognition excludes nBuLay, and the
//! NMOS body and the resistors' substrate terminal are the p-substrate, tied
//! to VSS by a ptap beside the NMOS.
//!
//! Floor plan (x to the right, y up), all in one column of metal:
//!   resistor bank, left to right RT, RB, RD, RX: vertical rppd strips, the
//!   bottom heads joined by one Metal1 bar (VB); at the top RT goes up to the
//!   VDD rail, RB up a via stack to Metal5 (CKP), RD to the VSS track, RX to
//!   the NX track;
//!   right of the bank the NMOS (drain NX on the left, source VSS on the
//!   right, gate pad MODE below the drain) and its ptap;
//!   over both, the MIM capacitor: its Metal5 plate covers RB's via stack.

use crate::kit::{err, Nm, Result, Rules};
use crate::layout::{ceil_to, snap, Layer, Layout, Pin, Rect, ACTIV, CONT, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN, METAL2_TEXT, PRBOUNDARY, PSD, VIA1};
use crate::topo::{Dir, Params};

pub const SALBLOCK: Layer = Layer(28, 0);
pub const EXTBLOCK: Layer = Layer(111, 0);
pub const POLYRES: Layer = Layer(128, 0);
pub const VIA2: Layer = Layer(29, 0);
pub const METAL3: Layer = Layer(30, 0);
pub const VIA3: Layer = Layer(49, 0);
pub const METAL4: Layer = Layer(50, 0);
pub const VIA4: Layer = Layer(66, 0);
pub const METAL5: Layer = Layer(67, 0);
pub const MIM: Layer = Layer(36, 0);
pub const VMIM: Layer = Layer(129, 0);
pub const TOPMETAL1: Layer = Layer(126, 0);
pub const TOPMETAL1_PIN: Layer = Layer(126, 2);
pub const TOPMETAL1_TEXT: Layer = Layer(126, 25);

/// Metal layers that go to LEF (pins or OBS).
pub const METALS: &[Layer] = &[METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1];

/// The geometry parameters, in nm.
#[derive(Clone, Debug)]
pub struct ModeParams {
    /// rppd width and body (SalBlock) length, every resistor alike.
    pub rw: Nm,
    pub rl: Nm,
    /// MIM width and length.
    pub cw: Nm,
    pub cl: Nm,
    /// Switch NMOS width (one finger, L = Gat_a).
    pub wn: Nm,
}

impl ModeParams {
    pub fn from(p: &Params, r: &Rules, grid: Nm) -> Result<ModeParams> {
        let big = 200_000;
        // The MIM is also the TopMetal1 plate and holds at least one Vmim.
        let cmin = r.nm("Mim_a").max(r.nm("TM1_a")).max(2 * r.nm("Mim_d").max(r.nm("TV1_d")) + r.nm("TV1_a"));
        let mp = ModeParams {
            rw: p.len("rw", r.nm("Rppd_a"), big, grid)?,
            rl: p.len("rl", r.nm("Rppd_e"), big, grid)?,
            cw: p.len("cw", cmin, big, grid)?,
            cl: p.len("cl", cmin, big, grid)?,
            wn: p.len("wn", r.nm("Cnt_a") + 2 * r.nm("Cnt_c"), big, grid)?,
        };
        let area = mp.cw * mp.cl;
        if area < r.nm2("Mim_f") || area > r.nm2("Mim_g") {
            return err(format!("clkmode: MIM area {} um^2 outside the kit's MIM.f/MIM.g range", area as f64 / 1e6));
        }
        Ok(mp)
    }
}

struct B {
    l: Layout,
}
impl B {
    fn add(&mut self, ly: Layer, r: Rect) -> Rect {
        self.l.shapes.push((ly, r));
        r
    }
}

/// A square of side `s` centred on (cx, cy) with its corner on the grid.
fn sq(cx: Nm, cy: Nm, s: Nm, grid: Nm) -> Rect {
    let x0 = snap(cx - s / 2, grid);
    let y0 = snap(cy - s / 2, grid);
    Rect::new(x0, y0, x0 + s, y0 + s)
}

fn isqrt_ceil(a: Nm) -> Nm {
    let mut s = (a as f64).sqrt() as Nm;
    while s * s < a {
        s += 1;
    }
    s
}

pub fn build(name: &str, r: &Rules, grid: Nm, site: Nm, row_h: Nm, rail_w: Nm, mp: &ModeParams) -> Layout {
    let n = |k: &str| r.nm(k);
    let mut b = B { l: Layout { name: name.into(), lef_class: "BLOCK".into(), ..Default::default() } };
    let cnt = n("Cnt_a");

    // One pad size for every via landing, Metal1 to Metal4: the via with its
    // endcap enclosure on all sides, and at least the metal's minimum area.
    let pad = ceil_to(
        (n("V1_a") + 2 * n("V1_c1"))
            .max(n("Vn_a") + 2 * n("Vn_c1"))
            .max(isqrt_ceil(r.nm2("M1_d")))
            .max(isqrt_ceil(r.nm2("Mn_d"))),
        2 * grid,
    );

    // ---- resistor bank: RT, RB, RD, RX ----
    let pitch = ceil_to((mp.rw + n("Gat_b")).max(pad + n("M1_b")).max(pad + n("Mn_b")), grid);
    let nres = 4;
    let rx0 = |i: Nm| i * pitch;
    let ccx = |i: Nm| rx0(i) + snap((mp.rw - cnt) / 2, grid) + cnt / 2; // contact centre x
    let head = n("Rppd_c") + cnt + n("Cnt_d");
    let poly_y0 = -head;
    let poly_y1 = mp.rl + head;
    let ct_y0 = mp.rl + n("Rppd_c"); // top contacts
    let cb_y1 = -n("Rppd_c"); // bottom contacts
    for i in 0..nres {
        let x0 = rx0(i);
        b.add(GATPOLY, Rect::new(x0, poly_y0, x0 + mp.rw, poly_y1));
        b.add(POLYRES, Rect::new(x0, 0, x0 + mp.rw, mp.rl));
        b.add(CONT, Rect::new(ccx(i) - cnt / 2, ct_y0, ccx(i) + cnt / 2, ct_y0 + cnt));
        b.add(CONT, Rect::new(ccx(i) - cnt / 2, cb_y1 - cnt, ccx(i) + cnt / 2, cb_y1));
    }
    let bank_x1 = rx0(nres - 1) + mp.rw;
    b.add(SALBLOCK, Rect::new(-n("Sal_c"), 0, bank_x1 + n("Sal_c"), mp.rl));
    let enc = n("Rppd_b").max(n("Rppd_d"));
    let imp = Rect::new(-enc, poly_y0 - enc, bank_x1 + enc, poly_y1 + enc);
    b.add(PSD, imp);
    b.add(EXTBLOCK, imp);
    // VB: one Metal1 bar over the bottom contacts.
    let e1 = n("M1_c1");
    let vb = b.add(METAL1, Rect::new(ccx(0) - cnt / 2 - e1, cb_y1 - cnt - e1, ccx(nres - 1) + cnt / 2 + e1, cb_y1 + e1));
    let _ = vb;

    // Tracks above the top heads: NX (from RX), VSS (from RD), VDD rail (from RT).
    let m1w = n("M1_a");
    let t_nx = Rect::new(0, ct_y0 + cnt + e1 - m1w, 0, ct_y0 + cnt + e1); // x filled in below
    let t_vss_y0 = t_nx.y1 + n("M1_b");
    let t_vss = (t_vss_y0, t_vss_y0 + rail_w);
    let t_vdd_y0 = t_vss.1 + n("M1_b");
    let t_vdd = (t_vdd_y0, t_vdd_y0 + rail_w);
    let strap = |i: Nm, top: Nm| Rect::new(ccx(i) - cnt / 2, ct_y0 - e1, ccx(i) + cnt / 2, top);
    b.add(METAL1, strap(0, t_vdd.1)); // RT -> VDD
    b.add(METAL1, strap(2, t_vss.1)); // RD -> VSS
    b.add(METAL1, strap(3, t_nx.y1)); // RX -> NX

    // RB: via stack Metal1 .. Metal5 on its top contact.
    let rb_cy = ct_y0 + cnt / 2;
    let rb_pad = sq(ccx(1), rb_cy, pad, grid);
    let ckp_m2 = rb_pad;
    for (m, v) in [(METAL1, Some(VIA1)), (METAL2, Some(VIA2)), (METAL3, Some(VIA3)), (METAL4, Some(VIA4))] {
        b.add(m, rb_pad);
        if let Some(v) = v {
            let vs = if v == VIA1 { n("V1_a") } else { n("Vn_a") };
            b.add(v, sq(ccx(1), rb_cy, vs, grid));
        }
    }

    // ---- switch NMOS and its ptap, right of the bank ----
    let l_g = n("Gat_a");
    let sd = n("Cnt_f") + cnt + n("Cnt_c"); // diffusion beside the gate
    // the gate pad (MODE) is left of the drain; keep it and the poly clear of the bank's implants
    let ctop_below = n("Cnt_e").max(n("Gat_d") + n("Cnt_d")); // gate contact top below the Activ
    // x positions relative to the gate's left edge xg
    let d_cx = -n("Cnt_f") - cnt / 2; // drain contact centre
    let s_cx = l_g + n("Cnt_f") + cnt / 2; // source contact centre
    let mpad_x1 = d_cx - cnt / 2 - n("M1_b"); // MODE pad right edge
    let mc_x1 = mpad_x1 - e1; // MODE contact right edge
    let mc_x0 = mc_x1 - cnt;
    let mpad_x0 = mpad_x1 - pad;
    let poly_bar_x0 = mc_x0 - n("Cnt_d");
    let left_most = poly_bar_x0.min(mpad_x0).min(-sd);
    let clear = n("Sal_d").max(n("Gat_b")).max(n("pSD_d")).max(n("EXTB_c"));
    let xg = ceil_to(imp.x1 + clear - left_most, grid);
    let ya1 = mp.rl; // Activ top at the bank's body top
    let ya0 = ya1 - mp.wn;
    let act = b.add(ACTIV, Rect::new(xg - sd, ya0, xg + l_g + sd, ya1));
    // contacts in a column within [ya0, ya1]
    let col = |y0: Nm, y1: Nm| -> Vec<Nm> {
        let c = n("Cnt_c");
        let p = cnt + n("Cnt_b");
        let avail = (y1 - y0) - 2 * c;
        let k = (avail - cnt) / p + 1;
        let used = (k - 1) * p + cnt;
        let start = y0 + c + snap((avail - used) / 2, grid);
        (0..k).map(|i| start + i * p).collect()
    };
    let ys = col(ya0, ya1);
    for &y in &ys {
        b.add(CONT, Rect::new(xg + d_cx - cnt / 2, y, xg + d_cx + cnt / 2, y + cnt));
        b.add(CONT, Rect::new(xg + s_cx - cnt / 2, y, xg + s_cx + cnt / 2, y + cnt));
    }
    let c_lo = ys[0] - e1;
    let d_strap = b.add(METAL1, Rect::new(xg + d_cx - cnt / 2, c_lo, xg + d_cx + cnt / 2, t_nx.y1));
    b.add(METAL1, Rect::new(xg + s_cx - cnt / 2, c_lo, xg + s_cx + cnt / 2, t_vss.1));
    // NX track from RX's strap to the drain strap
    b.add(METAL1, Rect::new(ccx(3) - cnt / 2, t_nx.y0, d_strap.x1, t_nx.y1));
    // gate: poly over the Activ, down into a bar running left under the drain to the MODE contact
    let mc_y1 = ya0 - ctop_below;
    let mc_y0 = mc_y1 - cnt;
    let bar_y0 = (mc_y0 - n("Cnt_d")).min(ya0 - n("Gat_c"));
    b.add(GATPOLY, Rect::new(xg, bar_y0, xg + l_g, ya1 + n("Gat_c")));
    b.add(GATPOLY, Rect::new(xg + poly_bar_x0, bar_y0, xg + l_g, mc_y1 + n("Cnt_d")));
    b.add(CONT, Rect::new(xg + mc_x0, mc_y0, xg + mc_x1, mc_y1));
    let mode = b.add(METAL1, Rect::new(xg + mpad_x0, mc_y1 + e1 - pad, xg + mpad_x1, mc_y1 + e1));
    // ptap (VSS) right of the source, its own pSD
    let pt_x0 = ceil_to((act.x1 + n("pSD_d")).max(xg + l_g + n("pSD_j")).max(act.x1 + n("Act_b") - n("pSD_c1")) + n("pSD_c1"), grid);
    let pt_w = cnt + 2 * n("Cnt_c");
    // as tall as the NMOS, and at least the Activ and pSD minimum areas
    let pc = n("pSD_c1");
    let pt_h = mp.wn.max(ceil_to((r.nm2("Act_d") + pt_w - 1) / pt_w, 2 * grid));
    let pt = b.add(ACTIV, Rect::new(pt_x0, ya1 - pt_h, pt_x0 + pt_w, ya1));
    let psd_w = pt_w + 2 * pc;
    let psd_h = (pt_h + 2 * pc).max(ceil_to((r.nm2("pSD_k") + psd_w - 1) / psd_w, 2 * grid));
    b.add(PSD, Rect::new(pt.x0 - pc, pt.y1 + pc - psd_h, pt.x1 + pc, pt.y1 + pc));
    let pcx = pt_x0 + pt_w / 2;
    let pys = col(pt.y0, pt.y1);
    for &y in &pys {
        b.add(CONT, Rect::new(pcx - cnt / 2, y, pcx + cnt / 2, y + cnt));
    }
    b.add(METAL1, Rect::new(pcx - cnt / 2, pys[0] - e1, pcx + cnt / 2, t_vss.1));
    let feol_x1 = pt.x1 + pc;

    // ---- MIM capacitor over the bank and the NMOS; its Metal5 plate takes RB's Via4 ----
    let mc = n("Mim_c");
    let m5_x0 = rb_pad.x0.min(imp.x0);
    let m5_y1 = rb_pad.y1;
    let m5 = b.add(METAL5, Rect::new(m5_x0, m5_y1 - mp.cl - 2 * mc, m5_x0 + mp.cw + 2 * mc, m5_y1));
    let mim = b.add(MIM, Rect::new(m5.x0 + mc, m5.y0 + mc, m5.x1 - mc, m5.y1 - mc));
    // Vmim array: TV1_a squares at TV1_a + TV1_b pitch, at least Mim_d inside
    // the MIM and TV1_d inside the TopMetal1 plate (which is the MIM's own outline).
    let tv = n("TV1_a");
    let tp = tv + n("TV1_b");
    let inset = n("Mim_d").max(n("TV1_d"));
    let nx = (mp.cw - 2 * inset - tv) / tp + 1;
    let ny = (mp.cl - 2 * inset - tv) / tp + 1;
    let ox = mim.x0 + snap((mp.cw - ((nx - 1) * tp + tv)) / 2, grid);
    let oy = mim.y0 + snap((mp.cl - ((ny - 1) * tp + tv)) / 2, grid);
    for i in 0..nx {
        for j in 0..ny {
            b.add(VMIM, Rect::new(ox + i * tp, oy + j * tp, ox + i * tp + tv, oy + j * tp + tv));
        }
    }
    let tm1 = b.add(TOPMETAL1, mim);

    // ---- boundary: content bbox plus half the widest spacing at an edge, on the site / row grid ----
    let mut bb = b.l.shapes[0].1;
    for (_, s) in &b.l.shapes {
        bb = Rect::new(bb.x0.min(s.x0), bb.y0.min(s.y0), bb.x1.max(s.x1), bb.y1.max(s.y1));
    }
    let _ = feol_x1;
    let margin = ceil_to(
        ["pSD_b", "EXTB_b", "Sal_b", "Mn_e", "M1_e", "Mim_b"].iter().map(|k| n(k)).max().unwrap() / 2,
        grid,
    );
    let w = ceil_to(bb.x1 - bb.x0 + 2 * margin, site);
    let h = ceil_to(bb.y1 - bb.y0 + 2 * margin, row_h);
    let dx = snap((w - (bb.x1 - bb.x0)) / 2, grid) - bb.x0;
    let dy = snap((h - (bb.y1 - bb.y0)) / 2, grid) - bb.y0;
    let mv = |r: Rect| Rect::new(r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy);
    let shapes: Vec<(Layer, Rect)> = b.l.shapes.iter().map(|(ly, r)| (*ly, mv(*r))).collect();
    let mut l = Layout { name: name.into(), width: w, height: h, shapes, lef_class: "BLOCK".into(), ..Default::default() };
    // rails run to the cell edges
    let vdd = Rect::new(0, t_vdd.0 + dy, w, t_vdd.1 + dy);
    let vss = Rect::new(ccx(2) - cnt / 2 + dx, t_vss.0 + dy, w, t_vss.1 + dy);
    l.shapes.push((METAL1, vdd));
    l.shapes.push((METAL1, vss));
    l.shapes.push((PRBOUNDARY, Rect::new(0, 0, w, h)));
    let pins: [(&str, Dir, &'static str, Layer, Layer, Layer, Rect); 5] = [
        ("VDD", Dir::Inout, "POWER", METAL1, METAL1_PIN, METAL1_TEXT, vdd),
        ("VSS", Dir::Inout, "GROUND", METAL1, METAL1_PIN, METAL1_TEXT, vss),
        ("MODE", Dir::Input, "SIGNAL", METAL1, METAL1_PIN, METAL1_TEXT, mv(mode)),
        ("CKP", Dir::Output, "SIGNAL", METAL2, METAL2_PIN, METAL2_TEXT, mv(ckp_m2)),
        ("CKIN", Dir::Input, "SIGNAL", TOPMETAL1, TOPMETAL1_PIN, TOPMETAL1_TEXT, mv(tm1)),
    ];
    for (pn, dir, u, ly, pl, tl, rr) in pins {
        l.shapes.push((pl, rr));
        l.labels.push((tl, pn.into(), (rr.x0 + rr.x1) / 2, (rr.y0 + rr.y1) / 2));
        l.pins.push(Pin { name: pn.into(), dir, use_: u, layer: ly, rects: vec![rr], m2: vec![] });
    }
    // LEF OBS: every other metal shape
    let pin_shapes: Vec<(Layer, Rect)> = l.pins.iter().map(|p| (p.layer, p.rects[0])).collect();
    for (ly, rr) in l.shapes.clone() {
        if METALS.contains(&ly) && !pin_shapes.contains(&(ly, rr)) {
            l.obs.push((ly, rr));
        }
    }
    l.finish();
    l
}
