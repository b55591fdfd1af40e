//! Command-line behaviour: determinism, unsat on impossible rules, bad input.
//! Needs the kit (PDK_ROOT); the Makefile sets it.

use std::path::PathBuf;
use std::process::{Command, Output};

fn jetbias(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_jetbias")).args(args).output().expect("run jetbias")
}

fn tmp(tag: &str) -> PathBuf {
    let p = std::env::temp_dir().join(format!("jb-cli-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&p);
    p
}

fn stderr(o: &Output) -> String {
    String::from_utf8_lossy(&o.stderr).into_owned()
}

fn files_in(p: &PathBuf) -> usize {
    std::fs::read_dir(p).map(|d| d.count()).unwrap_or(0)
}

#[test]
fn same_inputs_same_gds_bytes() {
    // CP-SAT: the whole library, twice. The first may be the one `make test` generated for the
    // whole test run (JETBIAS_SHARED_LIB): the same binary, the same inputs.
    let a = match std::env::var("JETBIAS_SHARED_LIB") {
        Ok(p) if PathBuf::from(&p).join("jetbias.lef").exists() => PathBuf::from(p),
        _ => {
            let a = tmp("det-a");
            assert!(jetbias(&["lib", "-o", a.to_str().unwrap()]).status.success());
            a
        }
    };
    let b = tmp("det-b");
    assert!(jetbias(&["lib", "-o", b.to_str().unwrap()]).status.success());
    let mut n = 0;
    for e in std::fs::read_dir(&a).unwrap() {
        let e = e.unwrap();
        if e.path().is_dir() {
            continue; // the sign-off's parameter variants, made later in a shared folder
        }
        let x = std::fs::read(e.path()).unwrap();
        let y = std::fs::read(b.join(e.file_name())).unwrap();
        assert_eq!(x, y, "{:?} differs between two runs", e.file_name());
        n += 1;
    }
    assert_eq!(n, 25, "21 row cells + jb_clkmode GDS + library GDS + LEF + pin-access report");
    // z3 (slower on the sequential cells: 15-30 s each): the row cells and one
    // latch, twice each.
    for cell in ["jb_inv_x4", "jb_buf_x8", "jb_tiehi", "jb_tap", "jb_tspc_lh"] {
        let a = tmp(&format!("z3a-{cell}"));
        let b = tmp(&format!("z3b-{cell}"));
        assert!(jetbias(&["gen", cell, "--backend", "z3", "-o", a.to_str().unwrap()]).status.success());
        assert!(jetbias(&["gen", cell, "--backend", "z3", "-o", b.to_str().unwrap()]).status.success());
        let f = format!("{cell}.gds");
        assert_eq!(std::fs::read(a.join(&f)).unwrap(), std::fs::read(b.join(&f)).unwrap(), "z3 {cell}");
    }
}

#[test]
fn impossible_rule_is_unsat_naming_it_and_writes_nothing() {
    for ((rule, value), be) in [("M1_b", "1.0"), ("nmosi_b", "4.0"), ("NW_c", "2.5")].into_iter().flat_map(|r| [(r, "cp-sat"), (r, "z3")]) {
        let out = tmp(&format!("unsat-{rule}"));
        let o = jetbias(&["gen", "jb_inv_x1", "--backend", be, "--rule", &format!("{rule}={value}"), "-o", out.to_str().unwrap()]);
        assert!(!o.status.success(), "{rule}={value} should fail");
        let e = stderr(&o);
        assert!(e.contains("unsat"), "{rule}: {e}");
        assert!(e.contains(rule), "{rule} not named in: {e}");
        assert_eq!(e.trim().lines().count(), 1, "one line: {e}");
        assert_eq!(files_in(&out), 0, "no output for {rule}");
    }
}

#[test]
fn a_loosened_rule_still_solves() {
    let out = tmp("loose");
    let o = jetbias(&["gen", "jb_inv_x1", "--rule", "M1_b=0.2", "-o", out.to_str().unwrap()]);
    assert!(o.status.success(), "{}", stderr(&o));
    assert_eq!(files_in(&out), 2);
}

#[test]
fn bad_input_is_one_clear_line_and_nothing_written() {
    let cases: &[(&[&str], &str)] = &[
        (&["gen", "jb_nand9"], "unknown cell"),
        (&["gen", "jb_inv_x1", "--param", "wn=abc"], "not a number"),
        (&["gen", "jb_inv_x1", "--param", "wn=-0.5"], "positive"),
        (&["gen", "jb_inv_x1", "--param", "nf=0"], "between"),
        (&["gen", "jb_inv_x1", "--param", "wn=2.0"], "between"),
        (&["gen", "jb_inv_x1", "--param", "wn=0.701"], "grid"),
        (&["gen", "jb_inv_x1", "--param", "color=red"], "unknown parameter"),
        (&["gen", "jb_inv_x1", "--param", "nf"], "malformed"),
        (&["gen", "jb_inv_x1", "--rule", "M9_z=1"], "unknown rule"),
        (&["gen", "jb_inv_x1", "--rule", "M1_b=wide"], "bad value"),
        (&["gen", "jb_inv_x1", "--backend", "gurobi"], "unknown back end"),
    ];
    for (args, want) in cases {
        let out = tmp("bad");
        let mut a: Vec<&str> = args.to_vec();
        let o_s = out.to_str().unwrap().to_string();
        a.push("-o");
        a.push(&o_s);
        let o = jetbias(&a);
        assert!(!o.status.success(), "{args:?}");
        let e = stderr(&o);
        assert!(e.contains(want), "{args:?}: want {want:?} in {e:?}");
        assert_eq!(e.trim().lines().count(), 1, "{args:?}: {e}");
        assert_eq!(files_in(&out), 0, "{args:?} wrote files");
    }
}

#[test]
fn missing_pdk_root_is_reported() {
    let out = tmp("nopdk");
    let o = Command::new(env!("CARGO_BIN_EXE_jetbias"))
        .args(["gen", "jb_inv_x1", "-o", out.to_str().unwrap()])
        .env_remove("PDK_ROOT")
        .output()
        .unwrap();
    assert!(!o.status.success());
    assert!(stderr(&o).contains("PDK_ROOT"), "{}", stderr(&o));
    assert_eq!(files_in(&out), 0);
}

#[test]
fn parameters_change_the_cell() {
    let a = tmp("p-a");
    let b = tmp("p-b");
    assert!(jetbias(&["gen", "inv", "--param", "nf=3", "--param", "wn=0.5", "-o", a.to_str().unwrap()]).status.success());
    assert!(jetbias(&["gen", "inv", "--param", "nf=1", "-o", b.to_str().unwrap()]).status.success());
    let la = std::fs::read_to_string(a.join("jb_inv.lef")).unwrap();
    let lb = std::fs::read_to_string(b.join("jb_inv.lef")).unwrap();
    assert_ne!(la, lb);
}
