//! The kit: rule values and pitches read at run time from IHP SG13G2 files,
//! plus the template choices of `tech/template.txt`.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// All lengths in the generator are integer nanometres (the GDS database unit).
pub type Nm = i64;

pub fn um(v: f64) -> Nm {
    (v * 1000.0).round() as Nm
}

#[derive(Debug)]
pub struct GenError(pub String);
impl std::fmt::Display for GenError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}
impl std::error::Error for GenError {}
pub type Result<T> = std::result::Result<T, GenError>;
pub fn err<T>(s: impl Into<String>) -> Result<T> {
    Err(GenError(s.into()))
}

/// Design-rule values keyed by the kit's rule names (e.g. `M1_b`).
#[derive(Clone, Debug)]
pub struct Rules {
    values: BTreeMap<String, f64>,
    pub overridden: Vec<String>,
    pub source: PathBuf,
}

impl Rules {
    /// Read the kit's rule JSON.
    pub fn from_kit(kit: &Kit) -> Result<Rules> {
        let p = kit.root.join("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
        let text = std::fs::read_to_string(&p).map_err(|e| GenError(format!("cannot read kit rules {}: {e}", p.display())))?;
        let mut r = Rules::from_json(&text, p)?;
        // Rules the JSON does not hold but the kit's maximal deck does, as a
        // literal in the check: read that literal (never retyped here).
        let deck = kit.root.join("libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc");
        let dt = std::fs::read_to_string(&deck).map_err(|e| GenError(format!("cannot read {}: {e}", deck.display())))?;
        for (name, deck_rule) in DECK_ONLY_RULES {
            let v = deck_literal(&dt, deck_rule).ok_or_else(|| GenError(format!("{}: no value for {deck_rule}", deck.display())))?;
            r.values.insert(name.to_string(), v);
        }
        Ok(r)
    }
    pub fn from_json(text: &str, source: PathBuf) -> Result<Rules> {
        let v: serde_json::Value = serde_json::from_str(text).map_err(|e| GenError(format!("kit rules {}: {e}", source.display())))?;
        let obj = v
            .get("drc_rules")
            .and_then(|r| r.as_object())
            .ok_or_else(|| GenError(format!("{}: no drc_rules object", source.display())))?;
        let mut values = BTreeMap::new();
        for (k, v) in obj {
            if let Some(f) = v.as_f64() {
                values.insert(k.clone(), f);
            }
        }
        Ok(Rules { values, overridden: vec![], source })
    }
    /// Override a rule for an experiment (`--rule NAME=VALUE`).
    pub fn set(&mut self, name: &str, value: &str) -> Result<()> {
        if !self.values.contains_key(name) {
            return err(format!("unknown rule {name:?}: the kit's rule file has no such name"));
        }
        let f: f64 = value
            .parse()
            .ok()
            .filter(|f: &f64| f.is_finite() && *f >= 0.0)
            .ok_or_else(|| GenError(format!("bad value for rule {name}: {value:?} (want a non-negative number in um)")))?;
        self.values.insert(name.to_string(), f);
        self.overridden.push(name.to_string());
        Ok(())
    }
    /// A length rule in nm.
    pub fn nm(&self, name: &str) -> Nm {
        um(*self.values.get(name).unwrap_or_else(|| panic!("rule {name} missing from the kit rule file")))
    }
    /// A rule's value as the kit writes it (um, um^2 or a count).
    pub fn val(&self, name: &str) -> f64 {
        *self.values.get(name).unwrap_or_else(|| panic!("rule {name} missing from the kit rule file"))
    }
    /// An area rule (um^2) in nm^2.
    pub fn nm2(&self, name: &str) -> Nm {
        (self.val(name) * 1e6).round() as Nm
    }
    pub fn has(&self, name: &str) -> bool {
        self.values.contains_key(name)
    }
    pub fn len(&self) -> usize {
        self.values.len()
    }
    pub fn is_empty(&self) -> bool {
        self.values.is_empty()
    }
}

/// (our name, the deck's rule) for rules absent from the rule JSON.
pub const DECK_ONLY_RULES: &[(&str, &str)] = &[("Mn_c1", "M2.c1")];

/// The `< X.um` literal of the check whose output is `rule` in a KLayout deck.
fn deck_literal(deck: &str, rule: &str) -> Option<f64> {
    let at = deck.find(&format!(".output(\"{rule}\""))?;
    let before = &deck[..at];
    let lt = before.rfind("< ")?;
    let rest = &before[lt + 2..];
    let end = rest.find(".um")?;
    rest[..end].trim().parse().ok()
}

/// Location of the kit and the numbers taken from its LEF files.
#[derive(Clone, Debug)]
pub struct Kit {
    pub root: PathBuf,
    /// Metal1 routing pitch (tech LEF), the row track.
    pub m1_pitch: Nm,
    /// Placement site width (kit CoreSite).
    pub site_width: Nm,
}

impl Kit {
    /// Find the kit from `PDK_ROOT` (the folder holding `ihp-sg13g2`).
    pub fn from_env() -> Result<Kit> {
        let root = std::env::var("PDK_ROOT").map_err(|_| GenError("PDK_ROOT is not set: export PDK_ROOT=<folder holding ihp-sg13g2>".into()))?;
        Kit::open(Path::new(&root))
    }
    pub fn open(pdk_root: &Path) -> Result<Kit> {
        let root = if pdk_root.ends_with("ihp-sg13g2") { pdk_root.to_path_buf() } else { pdk_root.join("ihp-sg13g2") };
        if !root.join("libs.tech").is_dir() {
            return err(format!("no ihp-sg13g2 kit under {} (PDK_ROOT)", pdk_root.display()));
        }
        let tech_lef = root.join("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef");
        let cell_lef = root.join("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef");
        let tl = std::fs::read_to_string(&tech_lef).map_err(|e| GenError(format!("{}: {e}", tech_lef.display())))?;
        let cl = std::fs::read_to_string(&cell_lef).map_err(|e| GenError(format!("{}: {e}", cell_lef.display())))?;
        let m1_pitch = lef_layer_value(&tl, "Metal1", "PITCH").ok_or_else(|| GenError("tech LEF: no Metal1 PITCH".into()))?;
        let site_width = lef_site_width(&cl, "CoreSite").ok_or_else(|| GenError("stdcell LEF: no SITE CoreSite SIZE".into()))?;
        Ok(Kit { root, m1_pitch, site_width })
    }
}

fn lef_layer_value(text: &str, layer: &str, key: &str) -> Option<Nm> {
    let mut inside = false;
    for l in text.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() >= 2 && w[0] == "LAYER" {
            inside = w[1] == layer;
        } else if inside && w.first() == Some(&key) {
            return w.get(1).and_then(|v| v.parse::<f64>().ok()).map(um);
        } else if inside && w.first() == Some(&"END") {
            inside = false;
        }
    }
    None
}

fn lef_site_width(text: &str, site: &str) -> Option<Nm> {
    let mut inside = false;
    for l in text.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() >= 2 && w[0] == "SITE" {
            inside = w[1] == site;
        } else if inside && w.first() == Some(&"SIZE") {
            return w.get(1).and_then(|v| v.parse::<f64>().ok()).map(um);
        }
    }
    None
}

/// Template choices from `tech/template.txt` (compiled in, so the binary and
/// the committed file cannot disagree).
#[derive(Clone, Debug)]
pub struct Template {
    pub row_tracks: i64,
    pub rail_width: Nm,
    pub channel_tracks: usize,
    pub wn_max: Nm,
    pub wp_max: Nm,
    pub tap_pitch: Nm,
    pub tap_activ: Nm,
}

pub const TEMPLATE_TEXT: &str = include_str!("../../../tech/template.txt");

impl Template {
    pub fn load() -> Template {
        Template::parse(TEMPLATE_TEXT).expect("tech/template.txt")
    }
    pub fn parse(text: &str) -> Result<Template> {
        let mut m = BTreeMap::new();
        for l in text.lines() {
            let l = l.split('#').next().unwrap().trim();
            if l.is_empty() {
                continue;
            }
            let (k, v) = l.split_once('=').ok_or_else(|| GenError(format!("template: bad line {l:?}")))?;
            let v: f64 = v.trim().parse().map_err(|_| GenError(format!("template: bad value in {l:?}")))?;
            m.insert(k.trim().to_string(), v);
        }
        let g = |k: &str| m.get(k).copied().ok_or_else(|| GenError(format!("template: missing {k}")));
        Ok(Template {
            row_tracks: g("row_tracks")? as i64,
            rail_width: um(g("rail_width")?),
            channel_tracks: g("channel_tracks")? as usize,
            wn_max: um(g("wn_max")?),
            wp_max: um(g("wp_max")?),
            tap_pitch: um(g("tap_pitch")?),
            tap_activ: um(g("tap_activ")?),
        })
    }
}
