//! jb-solver: a small solver-neutral constraint model.
//!
//! The model holds bounded integer variables (booleans are integers in 0..=1),
//! linear constraints with optional enforcement literals, clauses, exactly-one,
//! an objective to minimise, and named *guards*: boolean assumptions that switch
//! groups of constraints on. When the model is infeasible the back end reports
//! which guards are in conflict, so a caller can name the design rules behind
//! them.
//!
//! Two back ends, both deterministic for identical input:
//! * [`Backend::CpSat`]: OR-Tools `sat_runner` on a text `CpModelProto`
//!   (single worker, fixed seed).
//! * [`Backend::Z3`]: SMT-LIB2 text piped to the `z3` binary (fixed seed).

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::io::Write as _;
use std::path::PathBuf;
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

/// A variable handle.
#[derive(Copy, Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Var(pub usize);

/// A literal: a boolean variable, possibly negated.
#[derive(Copy, Clone, Debug, PartialEq, Eq, Hash)]
pub struct Lit {
    pub var: Var,
    pub neg: bool,
}

impl Var {
    pub fn lit(self) -> Lit {
        Lit { var: self, neg: false }
    }
    pub fn not(self) -> Lit {
        Lit { var: self, neg: true }
    }
}
impl Lit {
    pub fn not(self) -> Lit {
        Lit { var: self.var, neg: !self.neg }
    }
}

#[derive(Clone, Debug)]
struct VarDef {
    name: String,
    lo: i64,
    hi: i64,
}

#[derive(Clone, Debug)]
enum Con {
    /// lo <= sum(c*x) <= hi, only when every enforcement literal holds.
    Linear { terms: Vec<(i64, Var)>, lo: i64, hi: i64, enforce: Vec<Lit> },
    /// At least one literal true, only when every enforcement literal holds.
    Or { lits: Vec<Lit>, enforce: Vec<Lit> },
    ExactlyOne { lits: Vec<Lit> },
}

/// The solver-neutral model.
#[derive(Clone, Debug, Default)]
pub struct Model {
    vars: Vec<VarDef>,
    cons: Vec<Con>,
    objective: Vec<(i64, Var)>,
    /// Named guards: each is a boolean variable assumed true.
    guards: Vec<(String, Var)>,
    /// Work budget for the optimisation, in CP-SAT's deterministic time (reproducible with one
    /// worker): past it the best complete solution found (checked against every constraint)
    /// is returned with `optimal` false. None: solve to proof; reaching GUARD_WORK is an error.
    work_limit: Option<f64>,
}

/// CP-SAT deterministic work (its own unit, about a second of one core) that a solve to
/// proof may use; reaching it is an error, never a partial answer.
pub const GUARD_WORK: f64 = 600.0;

/// Which engine runs the model.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Backend {
    CpSat,
    Z3,
}

impl Backend {
    pub fn name(self) -> &'static str {
        match self {
            Backend::CpSat => "cp-sat",
            Backend::Z3 => "z3",
        }
    }
    pub fn parse(s: &str) -> Option<Backend> {
        match s {
            "cp-sat" | "cpsat" | "ortools" => Some(Backend::CpSat),
            "z3" | "smt" => Some(Backend::Z3),
            _ => None,
        }
    }
}

/// A solution: values of every variable and the objective.
#[derive(Clone, Debug)]
pub struct Solution {
    values: Vec<i64>,
    pub objective: i64,
    pub optimal: bool,
    pub time: Duration,
}

impl Solution {
    pub fn val(&self, v: Var) -> i64 {
        self.values[v.0]
    }
    pub fn bool(&self, v: Var) -> bool {
        self.values[v.0] != 0
    }
    pub fn lit(&self, l: Lit) -> bool {
        self.bool(l.var) != l.neg
    }
}

/// Why a solve did not give a solution.
#[derive(Clone, Debug)]
pub enum SolveError {
    /// Infeasible; the names of the guards in conflict (may be all guards if
    /// the back end could not shrink the set).
    Unsat { guards: Vec<String> },
    /// The solver binary could not be run or answered in an unexpected way.
    Tool(String),
}

impl std::fmt::Display for SolveError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            SolveError::Unsat { guards } => write!(f, "unsat: rules in conflict: {}", guards.join(", ")),
            SolveError::Tool(s) => write!(f, "solver error: {s}"),
        }
    }
}

impl Model {
    pub fn new() -> Model {
        Model::default()
    }
    /// Stop optimising after this much deterministic work (CP-SAT; z3 ignores it): the
    /// best complete solution then found is the answer.
    pub fn work_limit(&mut self, t: f64) {
        self.work_limit = Some(t);
    }
    pub fn int(&mut self, name: impl Into<String>, lo: i64, hi: i64) -> Var {
        // index suffix: names are unique even when callers repeat one
        let n = format!("{}_{}", sanitize(&name.into()), self.vars.len());
        self.vars.push(VarDef { name: n, lo, hi });
        Var(self.vars.len() - 1)
    }
    pub fn bool(&mut self, name: impl Into<String>) -> Var {
        self.int(name, 0, 1)
    }
    /// A guard: a named boolean assumed true. Constraints enforced by it are
    /// reported by name when the model is infeasible.
    pub fn guard(&mut self, name: &str) -> Lit {
        if let Some((_, v)) = self.guards.iter().find(|(n, _)| n == name) {
            return v.lit();
        }
        let v = self.bool(format!("guard_{name}"));
        self.guards.push((name.to_string(), v));
        v.lit()
    }
    pub fn num_vars(&self) -> usize {
        self.vars.len()
    }
    pub fn num_constraints(&self) -> usize {
        self.cons.len()
    }
    /// lo <= sum <= hi when all `enforce` hold.
    pub fn linear(&mut self, terms: &[(i64, Var)], lo: i64, hi: i64, enforce: &[Lit]) {
        self.cons.push(Con::Linear { terms: terms.to_vec(), lo, hi, enforce: enforce.to_vec() });
    }
    /// sum >= lo when all `enforce` hold.
    pub fn ge(&mut self, terms: &[(i64, Var)], lo: i64, enforce: &[Lit]) {
        self.linear(terms, lo, i64::MAX / 4, enforce)
    }
    /// sum <= hi when all `enforce` hold.
    pub fn le(&mut self, terms: &[(i64, Var)], hi: i64, enforce: &[Lit]) {
        self.linear(terms, i64::MIN / 4, hi, enforce)
    }
    pub fn eq(&mut self, terms: &[(i64, Var)], val: i64, enforce: &[Lit]) {
        self.linear(terms, val, val, enforce)
    }
    /// At least one of `lits` when all `enforce` hold.
    pub fn or(&mut self, lits: &[Lit], enforce: &[Lit]) {
        self.cons.push(Con::Or { lits: lits.to_vec(), enforce: enforce.to_vec() });
    }
    pub fn exactly_one(&mut self, lits: &[Lit]) {
        self.cons.push(Con::ExactlyOne { lits: lits.to_vec() });
    }
    /// a -> b
    pub fn implies(&mut self, a: Lit, b: Lit) {
        self.or(&[b], &[a]);
    }
    /// Add terms to the objective (minimised).
    pub fn minimize(&mut self, terms: &[(i64, Var)]) {
        self.objective.extend_from_slice(terms);
    }

    pub fn solve(&self, backend: Backend) -> Result<Solution, SolveError> {
        let t0 = Instant::now();
        let r = match backend {
            Backend::CpSat => self.solve_cpsat(),
            Backend::Z3 => self.solve_z3(),
        };
        if std::env::var_os("JB_SOLVE_LOG").is_some() {
            let what = match &r { Ok(s) => format!("{}", if s.optimal { "optimal" } else { "feasible" }), Err(e) => format!("{e}") };
            eprintln!("solve: {} vars, {} ms: {}", self.vars.len(), t0.elapsed().as_millis(), what.lines().next().unwrap_or(""));
        }
        let mut sol = r?;
        sol.time = t0.elapsed();
        Ok(sol)
    }

    fn eval_objective(&self, values: &[i64]) -> i64 {
        self.objective.iter().map(|(c, v)| c * values[v.0]).sum()
    }

    /// Check a candidate assignment against every constraint (used by tests
    /// and as a guard against a misread solver answer).
    pub fn check(&self, values: &[i64]) -> Result<(), String> {
        let lit = |l: &Lit| (values[l.var.0] != 0) != l.neg;
        for (i, v) in self.vars.iter().enumerate() {
            if values[i] < v.lo || values[i] > v.hi {
                return Err(format!("{} = {} out of [{}, {}]", v.name, values[i], v.lo, v.hi));
            }
        }
        for (_, g) in &self.guards {
            if values[g.0] != 1 {
                return Err("guard not held".into());
            }
        }
        for (i, c) in self.cons.iter().enumerate() {
            let ok = match c {
                Con::Linear { terms, lo, hi, enforce } => {
                    !enforce.iter().all(lit) || {
                        let s: i64 = terms.iter().map(|(k, v)| k * values[v.0]).sum();
                        s >= *lo && s <= *hi
                    }
                }
                Con::Or { lits, enforce } => !enforce.iter().all(lit) || lits.iter().any(lit),
                Con::ExactlyOne { lits } => lits.iter().filter(|l| lit(l)).count() == 1,
            };
            if !ok {
                return Err(format!("constraint {i} violated: {c:?}"));
            }
        }
        Ok(())
    }

    // ---------------------------------------------------------------- CP-SAT
    /// The model as CpModelProto text.
    pub fn to_cpsat_text(&self, with_assumptions: bool) -> String {
        let mut s = String::new();
        let l = |l: &Lit| if l.neg { -(l.var.0 as i64) - 1 } else { l.var.0 as i64 };
        let join = |v: Vec<i64>| v.iter().map(|x| x.to_string()).collect::<Vec<_>>().join(", ");
        for v in &self.vars {
            let _ = writeln!(s, "variables {{ name: \"{}\" domain: [{}, {}] }}", v.name, v.lo, v.hi);
        }
        for c in &self.cons {
            match c {
                Con::Linear { terms, lo, hi, enforce } => {
                    let _ = writeln!(
                        s,
                        "constraints {{ enforcement_literal: [{}] linear {{ vars: [{}] coeffs: [{}] domain: [{}, {}] }} }}",
                        join(enforce.iter().map(l).collect()),
                        join(terms.iter().map(|t| t.1 .0 as i64).collect()),
                        join(terms.iter().map(|t| t.0).collect()),
                        lo.max(&(i64::MIN / 4)),
                        hi.min(&(i64::MAX / 4))
                    );
                }
                Con::Or { lits, enforce } => {
                    let _ = writeln!(
                        s,
                        "constraints {{ enforcement_literal: [{}] bool_or {{ literals: [{}] }} }}",
                        join(enforce.iter().map(l).collect()),
                        join(lits.iter().map(l).collect())
                    );
                }
                Con::ExactlyOne { lits } => {
                    let _ = writeln!(s, "constraints {{ exactly_one {{ literals: [{}] }} }}", join(lits.iter().map(l).collect()));
                }
            }
        }
        if !self.objective.is_empty() {
            let _ = writeln!(
                s,
                "objective {{ vars: [{}] coeffs: [{}] }}",
                join(self.objective.iter().map(|t| t.1 .0 as i64).collect()),
                join(self.objective.iter().map(|t| t.0).collect())
            );
        }
        if with_assumptions {
            let _ = writeln!(s, "assumptions: [{}]", join(self.guards.iter().map(|g| g.1 .0 as i64).collect()));
        } else {
            for (_, g) in &self.guards {
                let _ = writeln!(s, "constraints {{ bool_or {{ literals: [{}] }} }}", g.0);
            }
        }
        s
    }

    fn solve_cpsat(&self) -> Result<Solution, SolveError> {
        let bin = sat_runner_path().ok_or_else(|| {
            SolveError::Tool("OR-Tools sat_runner not found (set ORTOOLS or put sat_runner on PATH)".into())
        })?;
        let dir = TempDir::new("cpsat")?;
        let input = dir.0.join("model.pb.txt");
        let output = dir.0.join("response.txt");
        // Assumptions are only needed to name a conflict; CP-SAT solves a
        // model with assumptions without presolve, so solve plainly first.
        // Limits are work, never seconds: the same answer on every machine.
        let params = format!(
            "--params=num_workers:1,random_seed:1,max_deterministic_time:{}",
            self.work_limit.unwrap_or(GUARD_WORK)
        );
        let guard_hit = || {
            SolveError::Tool(format!(
                "CP-SAT reached its work guard ({GUARD_WORK} units of deterministic time) before an answer"
            ))
        };
        let run = |text: &str| -> Result<String, SolveError> {
            std::fs::write(&input, text).map_err(|e| SolveError::Tool(e.to_string()))?;
            let out = Command::new(&bin)
                .arg(format!("--input={}", input.display()))
                .arg(format!("--output={}", output.display()))
                .arg(&params)
                .stdout(Stdio::null())
                .stderr(Stdio::piped())
                .output()
                .map_err(|e| SolveError::Tool(format!("sat_runner: {e}")))?;
            // sat_runner exits with SAT-competition codes: 10 feasible, 20 infeasible.
            if !matches!(out.status.code(), Some(0) | Some(10) | Some(20)) {
                return Err(SolveError::Tool(format!(
                    "sat_runner exited {}: {}",
                    out.status,
                    String::from_utf8_lossy(&out.stderr).lines().last().unwrap_or("")
                )));
            }
            std::fs::read_to_string(&output).map_err(|e| SolveError::Tool(e.to_string()))
        };
        let resp = run(&self.to_cpsat_text(false))?;
        let status = field(&resp, "status").unwrap_or_default();
        if status == "FEASIBLE" && self.work_limit.is_none() {
            // a solve to proof stopped by the guard: not an answer
            return Err(guard_hit());
        }
        match status.as_str() {
            "OPTIMAL" | "FEASIBLE" => {
                let values = list_field(&resp, "solution");
                if values.len() != self.vars.len() {
                    return Err(SolveError::Tool(format!("sat_runner returned {} values for {} variables", values.len(), self.vars.len())));
                }
                self.check(&values).map_err(SolveError::Tool)?;
                Ok(Solution {
                    objective: self.eval_objective(&values),
                    values,
                    optimal: status == "OPTIMAL",
                    time: Duration::ZERO,
                })
            }
            "INFEASIBLE" => {
                // With one guard the core is that guard or nothing: the shrinking
                // below decides, without the slow solve under assumptions.
                let mut core = if self.guards.len() > 1 {
                    let resp = run(&self.to_cpsat_text(true))?;
                    list_field(&resp, "sufficient_assumptions_for_infeasibility")
                } else {
                    vec![]
                };
                if core.is_empty() {
                    core = self.guards.iter().map(|g| g.1 .0 as i64).collect();
                }
                // Shrink to a minimal conflict: drop each guard in turn and keep
                // it out if the rest are still infeasible.
                let mut i = 0;
                while i < core.len() {
                    let mut trial = core.clone();
                    trial.remove(i);
                    let text = self.to_cpsat_text(false);
                    let mut t = String::new();
                    for line in text.lines() {
                        // a trial asks only for feasibility: no objective to optimise
                        if line.starts_with("objective") {
                            continue;
                        }
                        // drop the plain guard clauses; assume only the trial set
                        if line.starts_with("constraints { bool_or { literals: [") && self.guards.iter().any(|g| line == format!("constraints {{ bool_or {{ literals: [{}] }} }}", g.1 .0)) {
                            continue;
                        }
                        t.push_str(line);
                        t.push('\n');
                    }
                    for g in &trial {
                        t.push_str(&format!("constraints {{ bool_or {{ literals: [{g}] }} }}\n"));
                    }
                    let r = run(&t)?;
                    match field(&r, "status").as_deref() {
                        Some("INFEASIBLE") => core = trial,
                        Some("OPTIMAL") | Some("FEASIBLE") => i += 1,
                        _ => return Err(guard_hit()),
                    }
                }
                let names = self.guard_names(|v| core.contains(&(v.0 as i64)));
                Err(SolveError::Unsat { guards: names })
            }
            other => Err(SolveError::Tool(format!("sat_runner status {other:?}"))),
        }
    }

    fn guard_names(&self, keep: impl Fn(Var) -> bool) -> Vec<String> {
        let mut n: Vec<String> = self.guards.iter().filter(|(_, v)| keep(*v)).map(|(n, _)| n.clone()).collect();
        if n.is_empty() {
            n = self.guards.iter().map(|g| g.0.clone()).collect();
        }
        n.sort();
        n
    }

    // ---------------------------------------------------------------- SMT-LIB2
    /// The model as SMT-LIB2 (QF_LIA), guards as named assertions.
    pub fn to_smtlib(&self, optimize: bool) -> String {
        let mut s = String::new();
        let _ = writeln!(s, "(set-option :produce-unsat-cores true)\n(set-option :smt.random_seed 1)\n(set-option :sat.random_seed 1)");
        for v in &self.vars {
            let _ = writeln!(s, "(declare-const {} Int)\n(assert (and (>= {} {}) (<= {} {})))", v.name, v.name, smt_int(v.lo), v.name, smt_int(v.hi));
        }
        let lit = |l: &Lit| {
            let n = &self.vars[l.var.0].name;
            if l.neg { format!("(= {n} 0)") } else { format!("(= {n} 1)") }
        };
        let guarded = |enforce: &Vec<Lit>, body: String| {
            if enforce.is_empty() {
                body
            } else {
                format!("(=> (and true {}) {})", enforce.iter().map(lit).collect::<Vec<_>>().join(" "), body)
            }
        };
        let sum = |terms: &Vec<(i64, Var)>| {
            if terms.is_empty() {
                "0".to_string()
            } else {
                format!("(+ 0 {})", terms.iter().map(|(c, v)| format!("(* {} {})", smt_int(*c), self.vars[v.0].name)).collect::<Vec<_>>().join(" "))
            }
        };
        for c in &self.cons {
            let body = match c {
                Con::Linear { terms, lo, hi, enforce } => {
                    let mut parts = vec![];
                    if *lo > i64::MIN / 4 {
                        parts.push(format!("(>= {} {})", sum(terms), smt_int(*lo)));
                    }
                    if *hi < i64::MAX / 4 {
                        parts.push(format!("(<= {} {})", sum(terms), smt_int(*hi)));
                    }
                    guarded(enforce, format!("(and true {})", parts.join(" ")))
                }
                Con::Or { lits, enforce } => guarded(enforce, format!("(or false {})", lits.iter().map(lit).collect::<Vec<_>>().join(" "))),
                Con::ExactlyOne { lits } => {
                    let vs: Vec<String> = lits
                        .iter()
                        .map(|l| if l.neg { format!("(- 1 {})", self.vars[l.var.0].name) } else { self.vars[l.var.0].name.clone() })
                        .collect();
                    format!("(= (+ 0 {}) 1)", vs.join(" "))
                }
            };
            let _ = writeln!(s, "(assert {body})");
        }
        for (i, (_, g)) in self.guards.iter().enumerate() {
            let _ = writeln!(s, "(assert (! (= {} 1) :named g{}))", self.vars[g.0].name, i);
        }
        if optimize && !self.objective.is_empty() {
            let _ = writeln!(s, "(minimize {})", sum(&self.objective));
        }
        let _ = writeln!(s, "(check-sat)");
        s
    }

    fn solve_z3(&self) -> Result<Solution, SolveError> {
        let mut text = self.to_smtlib(true);
        text.push_str("(get-value (");
        for v in &self.vars {
            text.push_str(&v.name);
            text.push(' ');
        }
        text.push_str("))\n");
        let out = run_z3(&text)?;
        let first = out.lines().next().unwrap_or("").trim().to_string();
        match first.as_str() {
            "sat" => {
                let values = parse_z3_values(&out, &self.vars)?;
                self.check(&values).map_err(SolveError::Tool)?;
                Ok(Solution { objective: self.eval_objective(&values), values, optimal: true, time: Duration::ZERO })
            }
            "unsat" => {
                // Without the optimiser, z3 gives a core over the named guards.
                let mut t = self.to_smtlib(false);
                t.push_str("(get-unsat-core)\n");
                let out = run_z3(&t)?;
                let core: Vec<usize> = out
                    .split(|c: char| c == '(' || c == ')' || c.is_whitespace())
                    .filter_map(|w| w.strip_prefix('g').and_then(|n| n.parse().ok()))
                    .collect();
                let names = self.guard_names(|v| self.guards.iter().position(|g| g.1 == v).map(|i| core.contains(&i)).unwrap_or(false));
                Err(SolveError::Unsat { guards: names })
            }
            _ => Err(SolveError::Tool(format!("z3 answered {first:?}"))),
        }
    }
}

fn smt_int(v: i64) -> String {
    if v < 0 { format!("(- {})", -(v as i128)) } else { v.to_string() }
}

fn sanitize(s: &str) -> String {
    let mut o: String = s.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect();
    if o.is_empty() || o.as_bytes()[0].is_ascii_digit() {
        o.insert(0, 'v');
    }
    o
}

fn run_z3(text: &str) -> Result<String, SolveError> {
    let mut child = Command::new(std::env::var("JB_Z3").unwrap_or_else(|_| "z3".into()))
        .args(["-in", "-smt2"])
        .stdin(Stdio::piped())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .map_err(|e| SolveError::Tool(format!("z3: {e}")))?;
    child.stdin.take().unwrap().write_all(text.as_bytes()).map_err(|e| SolveError::Tool(e.to_string()))?;
    let out = child.wait_with_output().map_err(|e| SolveError::Tool(e.to_string()))?;
    Ok(String::from_utf8_lossy(&out.stdout).into_owned())
}

fn parse_z3_values(out: &str, vars: &[VarDef]) -> Result<Vec<i64>, SolveError> {
    // ((name 3) (other (- 2)) ...)
    let idx: BTreeMap<&str, usize> = vars.iter().enumerate().map(|(i, v)| (v.name.as_str(), i)).collect();
    let mut values = vec![i64::MIN; vars.len()];
    let toks: Vec<String> = out
        .replace('(', " ( ")
        .replace(')', " ) ")
        .split_whitespace()
        .map(|s| s.to_string())
        .collect();
    let mut i = 0;
    while i + 1 < toks.len() {
        if let Some(&k) = idx.get(toks[i].as_str()) {
            if toks[i - 1] == "(" {
                let (val, _) = if toks[i + 1] == "(" && toks[i + 2] == "-" {
                    (-(toks[i + 3].parse::<i64>().map_err(|e| SolveError::Tool(e.to_string()))?), 4)
                } else {
                    (toks[i + 1].parse::<i64>().map_err(|e| SolveError::Tool(format!("{e}: {}", toks[i + 1])))?, 1)
                };
                values[k] = val;
            }
        }
        i += 1;
    }
    if values.contains(&i64::MIN) {
        return Err(SolveError::Tool("z3 did not return every value".into()));
    }
    Ok(values)
}

fn field(resp: &str, key: &str) -> Option<String> {
    resp.lines().find_map(|l| l.trim().strip_prefix(&format!("{key}:")).map(|v| v.trim().to_string()))
}

fn list_field(resp: &str, key: &str) -> Vec<i64> {
    // Text format writes repeated fields either as `key: [a, b]` or one `key: a` per line.
    let mut out = vec![];
    for l in resp.lines() {
        if let Some(v) = l.trim().strip_prefix(&format!("{key}:")) {
            let v = v.trim().trim_start_matches('[').trim_end_matches(']');
            out.extend(v.split(',').filter_map(|x| x.trim().parse::<i64>().ok()));
        }
    }
    out
}

/// Where `sat_runner` is: `$ORTOOLS/bin`, `/opt/or-tools/bin`, or PATH.
pub fn sat_runner_path() -> Option<PathBuf> {
    let mut c = vec![];
    if let Ok(o) = std::env::var("ORTOOLS") {
        c.push(PathBuf::from(o).join("bin/sat_runner"));
    }
    c.push(PathBuf::from("/opt/or-tools/bin/sat_runner"));
    if let Ok(p) = std::env::var("PATH") {
        for d in p.split(':') {
            c.push(PathBuf::from(d).join("sat_runner"));
        }
    }
    c.into_iter().find(|p| p.is_file())
}

struct TempDir(PathBuf);
impl TempDir {
    fn new(tag: &str) -> Result<TempDir, SolveError> {
        static N: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let n = N.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
        let p = std::env::temp_dir().join(format!("jb-{tag}-{}-{n}", std::process::id()));
        std::fs::create_dir_all(&p).map_err(|e| SolveError::Tool(e.to_string()))?;
        Ok(TempDir(p))
    }
}
impl Drop for TempDir {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn toy() -> (Model, Vec<Var>) {
        // Choose 3 of 5 items with weights; minimise weight; item0 -> item1.
        let mut m = Model::new();
        let x: Vec<Var> = (0..5).map(|i| m.bool(format!("x{i}"))).collect();
        let terms: Vec<(i64, Var)> = x.iter().map(|v| (1, *v)).collect();
        m.eq(&terms, 3, &[]);
        m.implies(x[0].lit(), x[1].lit());
        m.minimize(&[(5, x[0]), (1, x[1]), (4, x[2]), (2, x[3]), (3, x[4])]);
        (m, x)
    }

    #[test]
    fn both_backends_agree_on_optimum() {
        let (m, _) = toy();
        let a = m.solve(Backend::CpSat).unwrap();
        let b = m.solve(Backend::Z3).unwrap();
        assert_eq!(a.objective, 6);
        assert_eq!(b.objective, 6);
    }

    #[test]
    fn unsat_names_guards_in_conflict() {
        for be in [Backend::CpSat, Backend::Z3] {
            let mut m = Model::new();
            let y = m.int("y", 0, 100);
            let z = m.int("z", 0, 100);
            let ga = m.guard("RULE_A");
            let gb = m.guard("RULE_B");
            let gc = m.guard("RULE_C");
            m.ge(&[(1, y)], 60, &[ga]);
            m.le(&[(1, y)], 50, &[gb]);
            m.ge(&[(1, z)], 10, &[gc]);
            match m.solve(be) {
                Err(SolveError::Unsat { guards }) => assert_eq!(guards, vec!["RULE_A", "RULE_B"], "{be:?}"),
                other => panic!("{be:?}: expected unsat, got {other:?}"),
            }
        }
    }

    #[test]
    fn checker_rejects_bad_assignment() {
        let (m, _) = toy();
        assert!(m.check(&[1, 0, 1, 1, 0]).is_err()); // x0 without x1
        assert!(m.check(&[0, 1, 0, 1, 1]).is_ok());
    }

    #[test]
    fn deterministic_text() {
        let (m, _) = toy();
        assert_eq!(m.to_cpsat_text(false), toy().0.to_cpsat_text(false));
        let s1 = m.solve(Backend::CpSat).unwrap();
        let s2 = m.solve(Backend::CpSat).unwrap();
        assert_eq!(s1.values, s2.values);
    }
}
