//! jb-gen: the jetbias cell generator.
//!
//! kit rules ([`kit`]) -> template cross-section solved ([`dims`]) ->
//! topology ([`topo`]) -> placement and channel routing solved ([`place`]) ->
//! geometry ([`layout`]) -> GDS and LEF ([`io`]).

pub mod dims;
pub mod io;
pub mod kit;
pub mod layout;
pub mod place;
pub mod topo;

use jb_solver::Backend;
use kit::{GenError, Kit, Result, Rules, Template};

/// Everything the generator needs: kit, rules (possibly overridden), template, back end.
pub struct Generator {
    pub kit: Kit,
    pub rules: Rules,
    pub template: Template,
    pub backend: Backend,
    pub dims: dims::Dims,
    pub dims_ms: f64,
}

/// A generated cell and how long each solve took.
pub struct Generated {
    pub layout: layout::Layout,
    pub family: String,
    pub params: topo::Params,
    pub place_ms: f64,
    pub route_ms: f64,
}

impl Generator {
    pub fn new(kit: Kit, rules: Rules, backend: Backend) -> Result<Generator> {
        let template = Template::load();
        let t0 = std::time::Instant::now();
        let dims = dims::dims_or_err(&kit, &rules, &template, backend)?;
        Ok(Generator { kit, rules, template, backend, dims, dims_ms: t0.elapsed().as_secs_f64() * 1e3 })
    }

    pub fn from_env(rule_overrides: &[(String, String)], backend: Backend) -> Result<Generator> {
        let kit = Kit::from_env()?;
        let mut rules = Rules::from_kit(&kit)?;
        for (k, v) in rule_overrides {
            rules.set(k, v)?;
        }
        Generator::new(kit, rules, backend)
    }

    pub fn limits(&self) -> topo::WLimits {
        topo::WLimits {
            min: self.rules.nm("Cnt_a") + 2 * self.rules.nm("Cnt_c"),
            wn_max: self.template.wn_max,
            wp_max: self.template.wp_max,
            grid: self.dims.grid,
        }
    }

    pub fn generate(&self, cell: &str, params: &[(String, String)]) -> Result<Generated> {
        let (name, family, p) = topo::resolve(cell, params)?;
        let t = topo::build(&name, &family, &p, &self.limits())?;
        let ctx = layout::Ctx { d: &self.dims, r: &self.rules, t: &self.template };
        let (layout, place_ms, route_ms) = if t.role == topo::Role::Logic {
            let pl = place::place(&t, self.backend).map_err(|e| GenError(format!("{name}: placement {e}")))?;
            let cols = place::columns(&t, &pl);
            let rt = place::route(&t, &cols, self.template.channel_tracks, self.backend).map_err(|e| GenError(format!("{name}: routing {e}")))?;
            (ctx.build(&t, Some((&pl, &cols, &rt))), pl.solve_ms, rt.solve_ms)
        } else {
            (ctx.build(&t, None), 0.0, 0.0)
        };
        Ok(Generated { layout, family, params: p, place_ms, route_ms })
    }

    pub fn lef(&self, cells: &[&layout::Layout]) -> String {
        io::lef_text(self.dims.site, self.dims.h, cells.iter().map(|l| io::lef_macro(l)).collect())
    }
}
