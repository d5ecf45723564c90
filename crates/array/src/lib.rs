// Array compiler

pub mod check;
pub mod gds;
pub mod layout;
pub mod lef;
pub mod mim;
pub mod mos;
pub mod netlist;
pub mod pattern;
pub mod resistor;
pub mod spec;

#[cfg(test)]
mod tests;

use std::path::{Path, PathBuf};

use nil_drift_base::error::{Error, Result};

#[derive(Debug)]
pub struct Views {
    pub gds: Vec<u8>,
    pub lef: String,
    pub spice: String,
    pub map: String,
}

/// Compile a spec into its views, in memory.
pub fn compile(spec_path: &Path, root: &Path) -> Result<(spec::Spec, Views)> {
    let (spec, tech) = spec::Spec::load(spec_path, root)?;
    let placement = pattern::Placement::from_spec(&spec);
    let layout = match spec.unit {
        spec::Unit::Pnp { .. } => layout::draw(&spec, &tech, &placement)?,
        spec::Unit::Mos { .. } => mos::draw(&spec, &tech, &placement)?,
        spec::Unit::Resistor { .. } => resistor::draw(&spec, &tech, &placement)?,
        spec::Unit::Mim { .. } => mim::draw(&spec, &tech, &placement)?,
    };
    let views = Views {
        gds: gds::bytes(&layout, &tech)?,
        lef: lef::text(&layout)?,
        spice: netlist::text(&spec),
        map: format!("# {} placement map, top row first, D for a dummy\n{}", spec.cell, placement.to_text()),
    };
    Ok((spec, views))
}

/// Write every view through a temporary file, so an interrupted run leaves the old ones.
pub fn write(cell: &str, views: &Views, out: &Path) -> Result<Vec<PathBuf>> {
    let files = vec![
        (out.join(format!("{cell}.gds")), views.gds.clone()),
        (out.join(format!("{cell}.lef")), views.lef.clone().into_bytes()),
        (out.join(format!("{cell}.spice")), views.spice.clone().into_bytes()),
        (out.join(format!("{cell}.map")), views.map.clone().into_bytes()),
    ];
    nil_drift_base::staged::write_all(&files)
}

const USAGE: &str = "usage: nil-drift array SPEC [--out DIR]";

pub fn main(args: &[String]) -> Result<()> {
    let mut arguments = nil_drift_base::cli::parse_arguments(args, &["--out"], "SPEC", USAGE)?;
    let out = arguments.path("--out").unwrap_or_else(|| PathBuf::from("build/arrays"));
    let spec_path = arguments.file.ok_or_else(|| Error::new(USAGE))?;

    let (spec, views) = compile(&spec_path, Path::new("."))?;
    for path in write(&spec.cell, &views, &out)? {
        println!("array: wrote {}", path.display());
    }
    Ok(())
}
