//! jetbias: command line for the cell generator.
//!
//!   jetbias list
//!   jetbias gen <cell> [--param k=v ...] [--rule NAME=VALUE ...] [--backend cp-sat|z3] -o DIR
//!   jetbias lib [--rule ...] [--backend ...] -o DIR      every library cell, GDS + LEF
//!   jetbias dims [--rule ...]                            the solved template
//!   jetbias bench                                        solve times, both back ends

use jb_gen::{io, kit::GenError, topo, Generator};
use jb_solver::Backend;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

struct Args {
    cmd: String,
    cell: Option<String>,
    params: Vec<(String, String)>,
    rules: Vec<(String, String)>,
    backend: Backend,
    out: Option<PathBuf>,
}

fn kv(s: &str, what: &str) -> Result<(String, String), GenError> {
    match s.split_once('=') {
        Some((k, v)) if !k.is_empty() => Ok((k.to_string(), v.to_string())),
        _ => Err(GenError(format!("malformed {what} {s:?}: want NAME=VALUE"))),
    }
}

fn parse() -> Result<Args, GenError> {
    let mut it = std::env::args().skip(1);
    let cmd = it.next().ok_or_else(|| GenError("usage: jetbias list | gen <cell> [--param k=v] [--rule N=V] [--backend cp-sat|z3] -o DIR | lib -o DIR | dims | bench".into()))?;
    let mut a = Args { cmd, cell: None, params: vec![], rules: vec![], backend: Backend::CpSat, out: None };
    while let Some(x) = it.next() {
        let mut val = |flag: &str| it.next().ok_or_else(|| GenError(format!("{flag} needs a value")));
        match x.as_str() {
            "--param" | "-p" => a.params.push(kv(&val("--param")?, "parameter")?),
            "--rule" | "-r" => a.rules.push(kv(&val("--rule")?, "rule")?),
            "--backend" => {
                let b = val("--backend")?;
                a.backend = Backend::parse(&b).ok_or_else(|| GenError(format!("unknown back end {b:?} (cp-sat or z3)")))?
            }
            "-o" | "--out" => a.out = Some(PathBuf::from(val("-o")?)),
            s if s.starts_with('-') => return Err(GenError(format!("unknown option {s}"))),
            s if a.cell.is_none() => a.cell = Some(s.to_string()),
            s => return Err(GenError(format!("unexpected argument {s}"))),
        }
    }
    Ok(a)
}

/// Write files only after everything is generated: first to temporary names, then renamed.
fn write_all(dir: &Path, files: &[(String, Vec<u8>)]) -> Result<(), GenError> {
    std::fs::create_dir_all(dir).map_err(|e| GenError(format!("{}: {e}", dir.display())))?;
    let mut tmp = vec![];
    for (name, bytes) in files {
        let t = dir.join(format!(".{name}.tmp"));
        if let Err(e) = std::fs::write(&t, bytes) {
            for t in &tmp {
                let _ = std::fs::remove_file(t);
            }
            return Err(GenError(format!("{}: {e}", t.display())));
        }
        tmp.push(t);
    }
    for ((name, _), t) in files.iter().zip(&tmp) {
        std::fs::rename(t, dir.join(name)).map_err(|e| GenError(e.to_string()))?;
    }
    Ok(())
}

fn run() -> Result<(), GenError> {
    let a = parse()?;
    match a.cmd.as_str() {
        "list" => {
            for (name, family, preset) in topo::library() {
                let ps: Vec<String> = preset.iter().map(|(k, v)| format!("{k}={v}")).collect();
                println!("{name:<12} {family:<7} {}", ps.join(" "));
            }
            println!("families and parameters:");
            for f in ["inv", "buf", "tiehi", "tielo", "aoi21", "tap", "endcap", "fill", "etspc_n", "etspc_p", "tspc_lh", "tspc_ll", "dff", "mobius", "imp", "prescaler", "clkmode"] {
                let ps: Vec<String> = topo::family_params(f).unwrap().iter().map(|(k, d, h)| format!("{k}={d} ({h})")).collect();
                println!("  {f:<7} {}", ps.join(", "));
            }
            Ok(())
        }
        "dims" => {
            let g = Generator::from_env(&a.rules, a.backend)?;
            let d = &g.dims;
            let f = |v: i64| format!("{:.3}", v as f64 / 1000.0);
            println!("row height        {} um ({} Metal1 tracks of {})", f(d.h), g.template.row_tracks, f(g.kit.m1_pitch));
            println!("site              {} um", f(d.site));
            println!("NWell ring strip  +-{} um about the VSS edge", f(d.nw_half));
            println!("NMOS Activ        {} .. {} um", f(d.y_nb), f(d.y_nt));
            println!("channel tracks    {}", d.tracks.iter().map(|t| f(*t)).collect::<Vec<_>>().join(" "));
            println!("PMOS Activ        {} .. {} um", f(d.y_pb), f(d.y_pt));
            println!("NWell/pSD edge    {} um", f(d.p_edge));
            println!("VBN / VNW Metal2  {} / {} um (centres)", f(d.vbn_y), f(d.vnw_y));
            println!("column step       {} um, edge {} um", f(d.gx), f(d.ex));
            println!("endcap            {} um", f(d.endcap_w));
            println!("solve             {:.1} ms ({})", g.dims_ms, a.backend.name());
            Ok(())
        }
        "gen" => {
            let cell = a.cell.clone().ok_or_else(|| GenError("gen: which cell? (jetbias list)".into()))?;
            let out = a.out.clone().ok_or_else(|| GenError("gen: -o DIR is required".into()))?;
            let g = Generator::from_env(&a.rules, a.backend)?;
            let c = g.generate(&cell, &a.params)?;
            let name = c.layout.name.clone();
            let gds = io::gds_bytes(&io::gds_library(&name, &[&c.layout]));
            let lef = g.lef(&[&c.layout]);
            write_all(&out, &[(format!("{name}.gds"), gds), (format!("{name}.lef"), lef.into_bytes())])?;
            println!("{name}: {} x {} um, place {:.0} ms, route {:.0} ms -> {}", c.layout.width as f64 / 1e3, c.layout.height as f64 / 1e3, c.place_ms, c.route_ms, out.display());
            Ok(())
        }
        "lib" => {
            let out = a.out.clone().ok_or_else(|| GenError("lib: -o DIR is required".into()))?;
            let g = Generator::from_env(&a.rules, a.backend)?;
            let mut files = vec![];
            let mut layouts = vec![];
            for (name, _, _) in topo::library() {
                let c = g.generate(name, &[])?;
                files.push((format!("{name}.gds"), io::gds_bytes(&io::gds_library(name, &[&c.layout]))));
                layouts.push(c.layout);
            }
            let refs: Vec<&jb_gen::layout::Layout> = layouts.iter().collect();
            // pin access (jb_gen::layout::pin_access): the signal pins left without an access point
            let mut pa = String::from("# signal pins with no point where a Via1 and its Metal2 patch clear other nets' Metal2\n");
            for l in &layouts {
                for p in &l.no_access {
                    pa += &format!("{} {}\n", l.name, p);
                }
            }
            files.push(("pin_access.txt".into(), pa.into_bytes()));
            files.push(("jetbias.gds".into(), io::gds_bytes(&io::gds_library("jetbias", &refs))));
            files.push(("jetbias.lef".into(), g.lef(&refs).into_bytes()));
            write_all(&out, &files)?;
            println!("{} cells -> {}", layouts.len(), out.display());
            Ok(())
        }
        "bench" => {
            let t0 = Instant::now();
            let gc = Generator::from_env(&a.rules, Backend::CpSat)?;
            let gz = Generator::from_env(&a.rules, Backend::Z3)?;
            println!("{:<12} {:>10} {:>10} {:>10} {:>10}", "cell", "cpsat ms", "z3 ms", "width um", "same");
            println!("{:<12} {:>10.1} {:>10.1}", "(template)", gc.dims_ms, gz.dims_ms);
            let mut tc = gc.dims_ms;
            let mut tz = gz.dims_ms;
            for (name, _, _) in topo::library() {
                let c = gc.generate(name, &[])?;
                let z = gz.generate(name, &[])?;
                let _ = io::gds_bytes(&io::gds_library(name, &[&c.layout]));
                let _ = gc.lef(&[&c.layout]);
                tc += c.place_ms + c.route_ms;
                tz += z.place_ms + z.route_ms;
                println!(
                    "{:<12} {:>10.1} {:>10.1} {:>10.2} {:>10}",
                    name,
                    c.place_ms + c.route_ms,
                    z.place_ms + z.route_ms,
                    c.layout.width as f64 / 1e3,
                    if c.layout.width == z.layout.width { "width" } else { "DIFFERS" }
                );
            }
            println!("{:<12} {:>10.1} {:>10.1}", "solve total", tc, tz);
            println!("all cells, both back ends, solve + GDS + LEF: {:.2} s wall", t0.elapsed().as_secs_f64());
            Ok(())
        }
        other => Err(GenError(format!("unknown command {other:?} (list, gen, lib, dims, bench)"))),
    }
}

fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("jetbias: {e}");
            ExitCode::from(1)
        }
    }
}
