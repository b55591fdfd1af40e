//! jb-gen: the jetbias cell generator.
//!
//! kit rules ([`kit`]) -> template cross-section solved ([`dims`]) ->
//! topology ([`topo`]) -> placement and channel routing solved ([`place`]) ->
//! geometry ([`layout`]) -> GDS and LEF ([`io`]).

pub mod dims;
pub mod io;
pub mod kit;
pub mod layout;
pub mod modecell;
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
        if family == "clkmode" {
            let mp = modecell::ModeParams::from(&p, &self.rules, self.dims.grid).map_err(|e| GenError(format!("{name}: {e}")))?;
            let mut layout = modecell::build(&name, &self.rules, self.dims.grid, self.dims.site, self.dims.h, self.template.rail_width, &mp);
            layout::pin_access(&mut layout, &self.rules);
            return Ok(Generated { layout, family, params: p, place_ms: 0.0, route_ms: 0.0 });
        }
        let t = topo::build(&name, &family, &p, &self.limits())?;
        let ctx = layout::Ctx { d: &self.dims, r: &self.rules, t: &self.template };
        let (layout, place_ms, route_ms) = if t.role == topo::Role::Logic {
            // Place, route; if the channel cannot take the placement, exclude
            // that order and place again. First on Metal1 alone at the tight
            // column step; failing that, with Metal2 wires at the via step.
            // First the two-step flow (placement, then channel routing on
            // Metal1 alone, a few placements); failing that, placement and
            // routing in one model with Metal2 wires allowed. Both groupings
            // are tried: single-row devices on one gate net sharing a column,
            // and each in its own column.
            let tries: usize = std::env::var("JB_TRIES").ok().and_then(|v| v.parse().ok()).unwrap_or(1);
            let (mut pms, mut rms) = (0.0, 0.0);
            let mut result = None;
            let mut last_err = String::new();
            let mut paired = t.clone();
            topo::pair_single_row_units(&mut paired.units);
            let groupings: Vec<&topo::Topology> = if paired.units.len() < t.units.len() { vec![&paired, &t] } else { vec![&t] };
            'two_step: for t in &groupings {
                let mut forbid = vec![];
                while forbid.len() < tries {
                    let pl = place::place(t, self.backend, &forbid).map_err(|e| GenError(format!("{name}: placement {e}")))?;
                    pms += pl.solve_ms;
                    let cols = place::columns(t, &pl);
                    match place::route(t, &cols, self.template.channel_tracks, false, self.backend) {
                        Ok(rt) => {
                            rms += rt.solve_ms;
                            result = Some(ctx.build(t, Some((&pl, &cols, &rt))));
                            break 'two_step;
                        }
                        Err(jb_solver::SolveError::Unsat { guards }) => {
                            last_err = format!("unsat: rules in conflict: {}", guards.join(", "));
                            forbid.push(pl.order.clone());
                        }
                        Err(e) => return Err(GenError(format!("{name}: routing {e}"))),
                    }
                }
            }
            // Pins that stay on Metal1 keep other nets' Metal2 off their columns
            // (block routers reach them from above); only if no placement allows
            // that is the cell made without, with a warning.
            'joint: for keepout in [true, false] {
                if result.is_some() {
                    break;
                }
                for t in &groupings {
                    match place::place_joint(t, self.template.channel_tracks, keepout, self.backend) {
                        Ok(pl) => {
                            pms += pl.solve_ms;
                            let cols = place::columns(t, &pl);
                            let rt = place::route_opts(t, &cols, self.template.channel_tracks, true, false, keepout, self.backend)
                                .map_err(|e| GenError(format!("{name}: routing after the joint model {e} (a generator fault)")))?;
                            rms += rt.solve_ms;
                            if !keepout {
                                eprintln!("jetbias: warning: {name}: Metal2 passes over some Metal1 pins; a block router may not reach them");
                            }
                            result = Some(ctx.build(t, Some((&pl, &cols, &rt))));
                            break 'joint;
                        }
                        Err(jb_solver::SolveError::Unsat { guards }) => last_err = format!("unsat: rules in conflict: {}", guards.join(", ")),
                        Err(e) => return Err(GenError(format!("{name}: placement {e}"))),
                    }
                }
            }
            match result {
                Some(l) => (l, pms, rms),
                None => return Err(GenError(format!("{name}: {last_err} (no placement routes in the channel, Metal1 and Metal2)"))),
            }
        } else {
            (ctx.build(&t, None), 0.0, 0.0)
        };
        let mut layout = layout;
        layout::pin_access(&mut layout, &self.rules);
        Ok(Generated { layout, family, params: p, place_ms, route_ms })
    }

    pub fn lef(&self, cells: &[&layout::Layout]) -> String {
        io::lef_text(self.dims.site, self.dims.h, cells.iter().map(|l| io::lef_macro(l)).collect())
    }
}
