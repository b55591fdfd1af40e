//! Cell topologies: the transistors of each cell, as the generator sees them,
//! and the parameters a designer may set.
//!
//! A logic cell is a list of *units*: an NMOS and a PMOS that share one gate
//! net (either may be absent in later cells). The placer orders the units and
//! flips each device; the router assigns channel tracks.

use crate::kit::{err, um, Nm, Result};
use std::collections::BTreeMap;

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Kind {
    N,
    P,
}

#[derive(Clone, Debug)]
pub struct Fet {
    pub name: String,
    pub kind: Kind,
    pub g: usize,
    pub s: usize,
    pub d: usize,
    pub w: Nm,
}

#[derive(Clone, Debug)]
pub struct Unit {
    pub n: Option<Fet>,
    pub p: Option<Fet>,
}
impl Unit {
    pub fn gate(&self) -> usize {
        self.n.as_ref().or(self.p.as_ref()).unwrap().g
    }
}

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Dir {
    Input,
    Output,
    Inout,
}

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Role {
    /// Inverters, buffers, ties: transistors placed and routed by the solver.
    Logic,
    /// Ties VBN to the isolated p-well and VNW to the NWell.
    Tap,
    /// Closes the NWell ring at a row end.
    Endcap,
    /// Carries rails, bias stripes and wells; no devices.
    Fill,
}

#[derive(Clone, Debug)]
pub struct Topology {
    pub name: String,
    pub role: Role,
    pub nets: Vec<String>,
    /// Signal pins (the supply and bias pins VDD, VSS, VBN, VNW are on every cell).
    pub pins: Vec<(usize, Dir)>,
    pub units: Vec<Unit>,
    /// Width in sites for cells without devices (tap, endcap, fill).
    pub sites: i64,
    /// LEF class hint.
    pub lef_class: &'static str,
}

pub const VSS: usize = 0;
pub const VDD: usize = 1;
pub const VBN: usize = 2;
pub const VNW: usize = 3;

struct Tb {
    nets: Vec<String>,
}
impl Tb {
    fn new() -> Tb {
        Tb { nets: vec!["VSS".into(), "VDD".into(), "VBN".into(), "VNW".into()] }
    }
    fn net(&mut self, n: &str) -> usize {
        if let Some(i) = self.nets.iter().position(|x| x == n) {
            return i;
        }
        self.nets.push(n.into());
        self.nets.len() - 1
    }
}

/// Parameters of a cell family, parsed from `k=v` strings.
#[derive(Clone, Debug)]
pub struct Params(pub BTreeMap<String, String>);

/// The parameters each family takes, with defaults, as (name, default, help).
pub fn family_params(family: &str) -> Option<&'static [(&'static str, &'static str, &'static str)]> {
    Some(match family {
        "inv" => &[("nf", "1", "fingers"), ("wn", "0.70", "NMOS finger width, um"), ("wp", "1.10", "PMOS finger width, um")],
        "buf" => &[
            ("nf1", "1", "first-stage fingers"),
            ("nf2", "2", "output-stage fingers"),
            ("wn", "0.70", "NMOS finger width, um"),
            ("wp", "1.10", "PMOS finger width, um"),
        ],
        "tiehi" | "tielo" => &[("wn", "0.50", "NMOS width, um"), ("wp", "0.50", "PMOS width, um")],
        "aoi21" => &[("wn", "0.70", "NMOS width, um"), ("wp", "1.10", "PMOS width, um")],
        "etspc_n" | "etspc_p" => &[
            ("wck", "0.80", "clocked device width, um"),
            ("nfck", "1", "clocked device fingers"),
            ("wd", "0.50", "data device width, um"),
        ],
        "tspc_lh" | "tspc_ll" | "dff" | "mobius" | "imp" => &[
            ("wck", "0.60", "clocked device width, um"),
            ("nfck", "1", "clocked device fingers"),
            ("wn", "0.60", "data NMOS width, um"),
            ("wp", "0.80", "data PMOS width, um"),
        ],
        "prescaler" => &[
            ("wckn", "0.80", "clocked NMOS width, um"),
            ("wckp", "1.20", "clocked PMOS width, um"),
            ("wdn", "0.80", "data NMOS width, um"),
            ("wdp", "1.20", "data PMOS width, um"),
        ],
        "clkmode" => &[
            ("rw", "0.50", "rppd width, um (RT, RD, RX, RB alike)"),
            ("rl", "20.0", "rppd body (SalBlock) length, um"),
            ("cw", "10.0", "cap_cmim MIM width, um"),
            ("cl", "10.0", "cap_cmim MIM length, um"),
            ("wn", "4.0", "mode switch NMOS width, um"),
        ],
        "tap" => &[("sites", "2", "width in sites")],
        "endcap" => &[],
        "fill" => &[("sites", "1", "width in sites")],
        _ => return None,
    })
}

/// Library cells: name -> (family, parameter overrides).
pub fn library() -> Vec<(&'static str, &'static str, &'static [(&'static str, &'static str)])> {
    vec![
        ("jb_inv_x1", "inv", &[("nf", "1")]),
        ("jb_inv_x2", "inv", &[("nf", "2")]),
        ("jb_inv_x4", "inv", &[("nf", "4")]),
        ("jb_buf_x2", "buf", &[("nf1", "1"), ("nf2", "2")]),
        ("jb_buf_x8", "buf", &[("nf1", "2"), ("nf2", "8")]),
        ("jb_tiehi", "tiehi", &[]),
        ("jb_tielo", "tielo", &[]),
        ("jb_aoi21_x1", "aoi21", &[]),
        ("jb_etspc_n", "etspc_n", &[]),
        ("jb_etspc_p", "etspc_p", &[]),
        ("jb_tspc_lh", "tspc_lh", &[]),
        ("jb_tspc_ll", "tspc_ll", &[]),
        ("jb_dff_neg", "dff", &[]),
        ("jb_mobius_div2", "mobius", &[]),
        ("jb_imp_latch", "imp", &[]),
        ("jb_prescaler23", "prescaler", &[]),
        ("jb_tap", "tap", &[]),
        ("jb_endcap", "endcap", &[]),
        ("jb_fill_x1", "fill", &[("sites", "1")]),
        ("jb_fill_x2", "fill", &[("sites", "2")]),
        ("jb_fill_x4", "fill", &[("sites", "4")]),
        ("jb_clkmode", "clkmode", &[]),
    ]
}

/// Resolve a cell name (library cell or family) and `k=v` overrides to a
/// family and full parameter set. Errors are one line.
pub fn resolve(cell: &str, overrides: &[(String, String)]) -> Result<(String, String, Params)> {
    let (name, family, preset): (String, &str, Vec<(&str, &str)>) = if let Some((n, f, p)) = library().into_iter().find(|(n, _, _)| *n == cell) {
        (n.to_string(), f, p.to_vec())
    } else if family_params(cell).is_some() {
        (format!("jb_{cell}"), cell, vec![])
    } else {
        let names: Vec<&str> = library().iter().map(|l| l.0).collect();
        return err(format!("unknown cell {cell:?} (known: {})", names.join(" ")));
    };
    let spec = family_params(family).unwrap();
    let mut p = BTreeMap::new();
    for (k, d, _) in spec {
        p.insert(k.to_string(), d.to_string());
    }
    for (k, v) in preset {
        p.insert(k.to_string(), v.to_string());
    }
    for (k, v) in overrides {
        if !p.contains_key(k) {
            let ks: Vec<&str> = spec.iter().map(|s| s.0).collect();
            return err(format!("cell {cell}: unknown parameter {k:?} (takes: {})", if ks.is_empty() { "none".into() } else { ks.join(" ") }));
        }
        p.insert(k.clone(), v.clone());
    }
    Ok((name, family.to_string(), Params(p)))
}

impl Params {
    pub fn int(&self, k: &str, lo: i64, hi: i64) -> Result<i64> {
        let v = &self.0[k];
        match v.trim().parse::<i64>() {
            Ok(n) if n >= lo && n <= hi => Ok(n),
            Ok(n) => err(format!("parameter {k}={n}: must be between {lo} and {hi}")),
            Err(_) => err(format!("parameter {k}={v:?}: not an integer")),
        }
    }
    /// A length in um, returned in nm, on the kit grid.
    pub fn len(&self, k: &str, lo: Nm, hi: Nm, grid: Nm) -> Result<Nm> {
        let v = &self.0[k];
        let s = v.trim().trim_end_matches('u');
        let f: f64 = s.parse().map_err(|_| crate::kit::GenError(format!("parameter {k}={v:?}: not a number (um)")))?;
        if !f.is_finite() || f <= 0.0 {
            return err(format!("parameter {k}={v}: must be a positive length in um"));
        }
        let n = um(f);
        if n % grid != 0 {
            return err(format!("parameter {k}={v}: not on the {grid} nm grid"));
        }
        if n < lo || n > hi {
            return err(format!("parameter {k}={v}: must be between {} and {} um", lo as f64 / 1000.0, hi as f64 / 1000.0));
        }
        Ok(n)
    }
}

/// Width limits for devices: at least one contact with its Activ enclosure,
/// at most the template's row.
pub struct WLimits {
    pub min: Nm,
    pub wn_max: Nm,
    pub wp_max: Nm,
    pub grid: Nm,
}

fn inv_unit(tb: &mut Tb, name: &str, a: usize, y: usize, wn: Nm, wp: Nm) -> Unit {
    let _ = tb;
    Unit {
        n: Some(Fet { name: format!("MN{name}"), kind: Kind::N, g: a, s: VSS, d: y, w: wn }),
        p: Some(Fet { name: format!("MP{name}"), kind: Kind::P, g: a, s: VDD, d: y, w: wp }),
    }
}

fn one(f: Fet) -> Unit {
    if f.kind == Kind::N { Unit { n: Some(f), p: None } } else { Unit { n: None, p: Some(f) } }
}

/// TSPC latch, two stages. High-active (N-C2MOS): X = D' through a data PMOS
/// and a clocked-NMOS/data-NMOS stack, Q = X' the same way; transparent while
/// CK is high, holding while it is low. Low-active: the dual, with clocked PMOS.
#[allow(clippy::too_many_arguments)]
fn tspc_latch(tb: &mut Tb, units: &mut Vec<Unit>, tag: &str, high: bool, d: usize, ck: usize, q: usize, wck: Nm, nfck: i64, wn: Nm, wp: Nm) {
    let x = tb.net(&format!("X{tag}"));
    for (stage, inp, out) in [(1, d, x), (2, x, q)] {
        let m = tb.net(&format!("m{tag}{stage}"));
        if high {
            // PMOS(in) VDD->out ; NMOS(CK) out->m ; NMOS(in) m->VSS
            units.push(Unit { n: Some(Fet { name: format!("MN{tag}{stage}D"), kind: Kind::N, g: inp, s: VSS, d: m, w: wn }), p: Some(Fet { name: format!("MP{tag}{stage}D"), kind: Kind::P, g: inp, s: VDD, d: out, w: wp }) });
            for i in 0..nfck {
                units.push(one(Fet { name: format!("MN{tag}{stage}CK{i}"), kind: Kind::N, g: ck, s: m, d: out, w: wck }));
            }
        } else {
            // PMOS(in) VDD->m ; PMOS(CK) m->out ; NMOS(in) out->VSS
            units.push(Unit { n: Some(Fet { name: format!("MN{tag}{stage}D"), kind: Kind::N, g: inp, s: VSS, d: out, w: wn }), p: Some(Fet { name: format!("MP{tag}{stage}D"), kind: Kind::P, g: inp, s: VDD, d: m, w: wp }) });
            for i in 0..nfck {
                units.push(one(Fet { name: format!("MP{tag}{stage}CK{i}"), kind: Kind::P, g: ck, s: m, d: out, w: wck }));
            }
        }
    }
}

pub fn build(name: &str, family: &str, p: &Params, lim: &WLimits) -> Result<Topology> {
    let mut tb = Tb::new();
    let mut t = Topology { name: name.into(), role: Role::Logic, nets: vec![], pins: vec![], units: vec![], sites: 0, lef_class: "CORE" };
    match family {
        "inv" => {
            let nf = p.int("nf", 1, 16)?;
            let wn = p.len("wn", lim.min, lim.wn_max, lim.grid)?;
            let wp = p.len("wp", lim.min, lim.wp_max, lim.grid)?;
            let a = tb.net("A");
            let y = tb.net("Y");
            for i in 0..nf {
                t.units.push(inv_unit(&mut tb, &i.to_string(), a, y, wn, wp));
            }
            t.pins = vec![(a, Dir::Input), (y, Dir::Output)];
        }
        "aoi21" => {
            // Y = NOT((A1 AND A2) OR B): NMOS A1-A2 in series beside B, PMOS A1 | A2 in
            // parallel in series with B.
            let wn = p.len("wn", lim.min, lim.wn_max, lim.grid)?;
            let wp = p.len("wp", lim.min, lim.wp_max, lim.grid)?;
            let a1 = tb.net("A1");
            let a2 = tb.net("A2");
            let b = tb.net("B");
            let y = tb.net("Y");
            let m = tb.net("m");
            let pm = tb.net("pm");
            t.units.push(Unit {
                n: Some(Fet { name: "MNA1".into(), kind: Kind::N, g: a1, s: m, d: y, w: wn }),
                p: Some(Fet { name: "MPA1".into(), kind: Kind::P, g: a1, s: VDD, d: pm, w: wp }),
            });
            t.units.push(Unit {
                n: Some(Fet { name: "MNA2".into(), kind: Kind::N, g: a2, s: VSS, d: m, w: wn }),
                p: Some(Fet { name: "MPA2".into(), kind: Kind::P, g: a2, s: VDD, d: pm, w: wp }),
            });
            t.units.push(Unit {
                n: Some(Fet { name: "MNB".into(), kind: Kind::N, g: b, s: VSS, d: y, w: wn }),
                p: Some(Fet { name: "MPB".into(), kind: Kind::P, g: b, s: pm, d: y, w: wp }),
            });
            t.pins = vec![(a1, Dir::Input), (a2, Dir::Input), (b, Dir::Input), (y, Dir::Output)];
        }
        "buf" => {
            let nf1 = p.int("nf1", 1, 16)?;
            let nf2 = p.int("nf2", 1, 16)?;
            let wn = p.len("wn", lim.min, lim.wn_max, lim.grid)?;
            let wp = p.len("wp", lim.min, lim.wp_max, lim.grid)?;
            let a = tb.net("A");
            let x = tb.net("X");
            let n1 = tb.net("net1");
            for i in 0..nf1 {
                t.units.push(inv_unit(&mut tb, &format!("1_{i}"), a, n1, wn, wp));
            }
            for i in 0..nf2 {
                t.units.push(inv_unit(&mut tb, &format!("2_{i}"), n1, x, wn, wp));
            }
            t.pins = vec![(a, Dir::Input), (x, Dir::Output)];
        }
        "tiehi" => {
            // NMOS diode holds net1 low; the PMOS it drives pulls HI up.
            let wn = p.len("wn", lim.min, lim.wn_max, lim.grid)?;
            let wp = p.len("wp", lim.min, lim.wp_max, lim.grid)?;
            let n1 = tb.net("net1");
            let hi = tb.net("HI");
            t.units.push(Unit {
                n: Some(Fet { name: "MN0".into(), kind: Kind::N, g: n1, s: VSS, d: n1, w: wn }),
                p: Some(Fet { name: "MP0".into(), kind: Kind::P, g: n1, s: VDD, d: hi, w: wp }),
            });
            t.pins = vec![(hi, Dir::Output)];
            t.lef_class = "CORE TIEHIGH";
        }
        "tielo" => {
            let wn = p.len("wn", lim.min, lim.wn_max, lim.grid)?;
            let wp = p.len("wp", lim.min, lim.wp_max, lim.grid)?;
            let n1 = tb.net("net1");
            let lo = tb.net("LO");
            t.units.push(Unit {
                n: Some(Fet { name: "MN0".into(), kind: Kind::N, g: n1, s: VSS, d: lo, w: wn }),
                p: Some(Fet { name: "MP0".into(), kind: Kind::P, g: n1, s: VDD, d: n1, w: wp }),
            });
            t.pins = vec![(lo, Dir::Output)];
            t.lef_class = "CORE TIELOW";
        }
        "etspc_n" | "etspc_p" => {
            // ETSPC stage: one data device and one clocked device (fingers in parallel).
            // n-stage: data PMOS pull-up, clocked NMOS pull-down; p-stage: the dual.
            let wck = p.len("wck", lim.min, if family == "etspc_n" { lim.wn_max } else { lim.wp_max }, lim.grid)?;
            let nfck = p.int("nfck", 1, 8)?;
            let wd = p.len("wd", lim.min, if family == "etspc_n" { lim.wp_max } else { lim.wn_max }, lim.grid)?;
            let dn = tb.net("D");
            let ck = tb.net("CK");
            let y = tb.net("Y");
            let n = family == "etspc_n";
            let (dk, ckk) = if n { (Kind::P, Kind::N) } else { (Kind::N, Kind::P) };
            let rail = |k: Kind| if k == Kind::N { VSS } else { VDD };
            t.units.push(one(Fet { name: "MD0".into(), kind: dk, g: dn, s: rail(dk), d: y, w: wd }));
            for i in 0..nfck {
                t.units.push(one(Fet { name: format!("MCK{i}"), kind: ckk, g: ck, s: rail(ckk), d: y, w: wck }));
            }
            t.pins = vec![(dn, Dir::Input), (ck, Dir::Input), (y, Dir::Output)];
        }
        "tspc_lh" | "tspc_ll" | "dff" | "mobius" | "imp" => {
            let wck = p.len("wck", lim.min, lim.wn_max.min(lim.wp_max), lim.grid)?;
            let nfck = p.int("nfck", 1, 8)?;
            let wn = p.len("wn", lim.min, lim.wn_max, lim.grid)?;
            let wp = p.len("wp", lim.min, lim.wp_max, lim.grid)?;
            let ck = tb.net("CK");
            match family {
                "tspc_lh" | "tspc_ll" => {
                    let dn = tb.net("D");
                    let q = tb.net("Q");
                    tspc_latch(&mut tb, &mut t.units, "", family == "tspc_lh", dn, ck, q, wck, nfck, wn, wp);
                    t.pins = vec![(dn, Dir::Input), (ck, Dir::Input), (q, Dir::Output)];
                }
                "dff" | "mobius" => {
                    // Negative-edge TSPC DFF (the dual of Yuan-Svensson's 9T):
                    // stage 1 N-C2MOS (transparent while CK is high): X = NOT D;
                    // stage 2 pre-discharged while CK is high, evaluates while low: Y = NOT X;
                    // stage 3 P-C2MOS (transparent while CK is low): QN = NOT Y.
                    // QN takes NOT D at the falling edge. The Moebius divider feeds QN back to D.
                    let qn = tb.net("QN");
                    let dn = if family == "dff" { tb.net("D") } else { qn };
                    let x = tb.net("X");
                    let y = tb.net("Y");
                    let a = tb.net("a");
                    let b = tb.net("b");
                    let c = tb.net("c");
                    let ckn = |name: String, s: usize, d: usize| Fet { name, kind: Kind::N, g: ck, s, d, w: wck };
                    let ckp = |name: String, s: usize, d: usize| Fet { name, kind: Kind::P, g: ck, s, d, w: wck };
                    // stage 1
                    t.units.push(Unit {
                        n: Some(Fet { name: "MN1D".into(), kind: Kind::N, g: dn, s: VSS, d: a, w: wn }),
                        p: Some(Fet { name: "MP1D".into(), kind: Kind::P, g: dn, s: VDD, d: x, w: wp }),
                    });
                    for i in 0..nfck {
                        t.units.push(one(ckn(format!("MN1CK{i}"), a, x)));
                    }
                    // stage 2
                    for i in 0..nfck {
                        t.units.push(one(ckp(format!("MP2CK{i}"), VDD, b)));
                        t.units.push(one(ckn(format!("MN2CK{i}"), VSS, y)));
                    }
                    t.units.push(one(Fet { name: "MP2X".into(), kind: Kind::P, g: x, s: b, d: y, w: wp }));
                    // stage 3
                    t.units.push(Unit {
                        n: Some(Fet { name: "MN3Y".into(), kind: Kind::N, g: y, s: VSS, d: qn, w: wn }),
                        p: Some(Fet { name: "MP3Y".into(), kind: Kind::P, g: y, s: VDD, d: c, w: wp }),
                    });
                    for i in 0..nfck {
                        t.units.push(one(ckp(format!("MP3CK{i}"), c, qn)));
                    }
                    t.pins = if family == "dff" { vec![(dn, Dir::Input), (ck, Dir::Input), (qn, Dir::Output)] } else { vec![(ck, Dir::Input), (qn, Dir::Output)] };
                }
                _ => {
                    // IMP latch, transparent while CK is low: Q = A IMP B = (NOT A) OR B.
                    // BN = NOT B; stage 1: X = NAND(A, BN) through a clocked PMOS
                    // (so X = A IMP B), stage 2: Y = NOT X (clocked PMOS), Q = NOT Y.
                    let a = tb.net("A");
                    let bb = tb.net("B");
                    let q = tb.net("Q");
                    let bn = tb.net("BN");
                    let x = tb.net("X");
                    let y = tb.net("Y");
                    let p1 = tb.net("p1");
                    let n1 = tb.net("n1");
                    let p2 = tb.net("p2");
                    let inv = |name: &str, g: usize, o: usize| Unit {
                        n: Some(Fet { name: format!("MN{name}"), kind: Kind::N, g, s: VSS, d: o, w: wn }),
                        p: Some(Fet { name: format!("MP{name}"), kind: Kind::P, g, s: VDD, d: o, w: wp }),
                    };
                    // The clocked pull-up is split, one per input branch (CK over A, CK over
                    // BN): each series node stays inside shared diffusion, so no routed p1 net
                    // takes a channel track, and pin A keeps an access column.
                    let p1b = tb.net("p1b");
                    t.units.push(inv("B", bb, bn));
                    for i in 0..nfck {
                        t.units.push(one(Fet { name: format!("MP1CK{i}"), kind: Kind::P, g: ck, s: VDD, d: p1, w: wck }));
                        t.units.push(one(Fet { name: format!("MP1CKB{i}"), kind: Kind::P, g: ck, s: VDD, d: p1b, w: wck }));
                    }
                    t.units.push(Unit {
                        n: Some(Fet { name: "MN1A".into(), kind: Kind::N, g: a, s: x, d: n1, w: wn }),
                        p: Some(Fet { name: "MP1A".into(), kind: Kind::P, g: a, s: p1, d: x, w: wp }),
                    });
                    t.units.push(Unit {
                        n: Some(Fet { name: "MN1BN".into(), kind: Kind::N, g: bn, s: n1, d: VSS, w: wn }),
                        p: Some(Fet { name: "MP1BN".into(), kind: Kind::P, g: bn, s: p1b, d: x, w: wp }),
                    });
                    t.units.push(Unit {
                        n: Some(Fet { name: "MN2X".into(), kind: Kind::N, g: x, s: VSS, d: y, w: wn }),
                        p: Some(Fet { name: "MP2X".into(), kind: Kind::P, g: x, s: VDD, d: p2, w: wp }),
                    });
                    for i in 0..nfck {
                        t.units.push(one(Fet { name: format!("MP2CK{i}"), kind: Kind::P, g: ck, s: p2, d: y, w: wck }));
                    }
                    t.units.push(inv("Q", y, q));
                    t.pins = vec![(a, Dir::Input), (bb, Dir::Input), (ck, Dir::Input), (q, Dir::Output)];
                }
            }
        }
        "prescaler" => {
            // Three ETSPC stages in a loop (n, p, n): the clock drives two NMOS and one
            // PMOS. Q -> X (n-stage) -> A (p-stage) -> Q (n-stage). Divides by 2 at the
            // nominal clock offset and by 3 when the offset is shifted down (mode by
            // clock level, no gate in the loop).
            let wckn = p.len("wckn", lim.min, lim.wn_max, lim.grid)?;
            let wckp = p.len("wckp", lim.min, lim.wp_max, lim.grid)?;
            let wdn = p.len("wdn", lim.min, lim.wn_max, lim.grid)?;
            let wdp = p.len("wdp", lim.min, lim.wp_max, lim.grid)?;
            let ck = tb.net("CK");
            let q = tb.net("Q");
            let x = tb.net("X");
            let a = tb.net("A");
            t.units.push(one(Fet { name: "MP1D".into(), kind: Kind::P, g: q, s: VDD, d: x, w: wdp }));
            t.units.push(one(Fet { name: "MN1CK".into(), kind: Kind::N, g: ck, s: VSS, d: x, w: wckn }));
            t.units.push(one(Fet { name: "MP2CK".into(), kind: Kind::P, g: ck, s: VDD, d: a, w: wckp }));
            t.units.push(one(Fet { name: "MN2D".into(), kind: Kind::N, g: x, s: VSS, d: a, w: wdn }));
            t.units.push(one(Fet { name: "MP3D".into(), kind: Kind::P, g: a, s: VDD, d: q, w: wdp }));
            t.units.push(one(Fet { name: "MN3CK".into(), kind: Kind::N, g: ck, s: VSS, d: q, w: wckn }));
            t.pins = vec![(ck, Dir::Input), (q, Dir::Output)];
        }
        "tap" => {
            t.role = Role::Tap;
            t.sites = p.int("sites", 2, 8)?;
            t.lef_class = "CORE WELLTAP";
        }
        "endcap" => {
            t.role = Role::Endcap;
            t.lef_class = "ENDCAP";
        }
        "fill" => {
            t.role = Role::Fill;
            t.sites = p.int("sites", 1, 64)?;
            t.lef_class = "CORE SPACER";
        }
        _ => return err(format!("unknown family {family}")),
    }
    t.nets = tb.nets;
    Ok(t)
}

/// An NMOS-only unit and a PMOS-only unit on the same gate net share one gate
/// column (one poly line through both rows), as a designer would draw a
/// clocked NMOS under a clocked PMOS. Pairs are taken in order.
pub fn pair_single_row_units(units: &mut Vec<Unit>) {
    let mut i = 0;
    while i < units.len() {
        if units[i].p.is_none() {
            let g = units[i].gate();
            if let Some(j) = (0..units.len()).find(|&j| j != i && units[j].n.is_none() && units[j].gate() == g) {
                let p = units[j].p.take();
                units[i].p = p;
                units.remove(j);
                if j < i {
                    i -= 1;
                }
            }
        }
        i += 1;
    }
}
