pub mod cells;
pub mod characterise;
pub mod grid;
pub mod read;
pub mod session;
pub mod study;
pub mod write;

use crate::cache;
use crate::corner::Corner;
use crate::kit::{Kit, DEFAULT_KIT};
use anyhow::{bail, Context, Result};
use std::fs;
use std::path::{Path, PathBuf};

pub use crate::paths::spice::check_capacitors;

pub fn library_path(corner: &str) -> PathBuf {
    library_path_in(&cache::build_dir(), corner)
}

pub fn library_path_in(build: &Path, corner: &str) -> PathBuf {
    build.join("lib").join(corner).join(format!("{}.lib", write::library_name(corner)))
}

/// A run restricted with --cells writes under build/cells, so that no glob of build/lib/*/*.lib finds it.
pub fn restricted_path_in(build: &Path, corner: &str, cells: &[String]) -> PathBuf {
    build.join("cells").join(corner).join(format!("{}.lib", write::restricted_name(corner, cells)))
}

/// what signoff gives a command bench, or a message that says how to run under it
fn signoff_files(corner: &Corner) -> Result<(PathBuf, PathBuf)> {
    let how = format!("run it as `signoff sim signoff/anrc.toml characterise --corner {}`", corner.name);
    let netlist = std::env::var_os("SIGNOFF_NETLIST").with_context(|| format!("no $SIGNOFF_NETLIST: anrc liberty characterises the extracted cells that signoff supplies, so {how}"))?;
    let header = std::env::var_os("SIGNOFF_HEADER").with_context(|| format!("no $SIGNOFF_HEADER: anrc liberty needs the corner's models from signoff, so {how}"))?;
    let (netlist, header) = (PathBuf::from(netlist), PathBuf::from(header));
    let text = crate::devices::characterise::signoff_header(&header)?;
    corner.check_header(&header.display().to_string(), &text)?;
    let netlist = netlist.canonicalize().with_context(|| format!("$SIGNOFF_NETLIST names {}, which is missing", netlist.display()))?;
    let header = header.canonicalize().with_context(|| format!("$SIGNOFF_HEADER names {}, which is missing", header.display()))?;
    Ok((header, netlist))
}

/// the corner's setup from the kit and signoff's files
pub fn setup(kit: &Kit, corner: &Corner, names: &[String], header: &Path, netlist: &Path) -> Result<characterise::Setup> {
    let mut cells = Vec::new();
    for name in names {
        let cell = cells::named(name)?;
        if cells.iter().any(|other: &cells::LibertyCell| other.name == cell.name) {
            bail!("cell {name} is named twice");
        }
        cells.push(cell);
    }
    if cells.is_empty() {
        bail!("no cell to characterise");
    }
    let liberty = cells::kit_liberty(kit, corner)?;
    let liberty_text = fs::read_to_string(&liberty).with_context(|| format!("cannot read {}", liberty.display()))?;
    let lef = cells::kit_lef(kit);
    let lef_text = fs::read_to_string(&lef).with_context(|| format!("cannot read {}", lef.display()))?;
    let mut grids = Vec::new();
    let mut areas = Vec::new();
    for cell in &cells {
        grids.push(cells::kit_index(&liberty_text, &liberty.display().to_string(), &cell.name)?);
        areas.push(cells::lef_area(&lef_text, &lef.display().to_string(), &cell.name)?);
        check_capacitors(netlist, &cell.name)?;
    }
    Ok(characterise::Setup {
        corner: *corner,
        header: header.to_path_buf(),
        netlist: netlist.to_path_buf(),
        cells,
        grids,
        areas,
        operating_conditions: cells::operating_conditions(corner),
    })
}

/// `anrc liberty`: one corner's library, at the corner signoff gives or the one named
pub fn command(corner: Option<&str>, names: &[String]) -> Result<()> {
    let corner = match corner {
        Some(name) => Corner::named(name)?,
        None if std::env::var_os("SIGNOFF_CORNER").is_none() => bail!(
            "SIGNOFF_CORNER is not set: anrc liberty runs as the command bench characterise under signoff, which supplies the corner, its models and the extracted cells, so run `signoff sim signoff/anrc.toml characterise [--corner C]`"
        ),
        None => Corner::from_signoff_env()?,
    };
    let restricted = !names.is_empty();
    let names: Vec<String> = if restricted { names.to_vec() } else { cells::CELLS.iter().map(|short| cells::full_name(short)).collect() };
    let kit = Kit::from_env(DEFAULT_KIT)?;
    let (header, netlist) = signoff_files(&corner)?;
    let setup = setup(&kit, &corner, &names, &header, &netlist)?;

    let outcome = characterise::characterise(&setup)?;
    let build = cache::build_dir();
    let (path, name) = if restricted {
        (restricted_path_in(&build, corner.name, &names), write::restricted_name(corner.name, &names))
    } else {
        (library_path_in(&build, corner.name), write::library_name(corner.name))
    };
    let arguments: Vec<String> = std::env::args().collect();
    let origin = write::Origin { command: format!("{} at corner {}", arguments.join(" "), corner.name), ngspice: outcome.ngspice.clone(), key: outcome.key.clone() };
    let text = write::liberty(&outcome.library, &name, &origin)?;
    let folder = path.parent().expect("a library lives in a folder");
    fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    crate::line::write_new(&path, &text)?;

    let library = &outcome.library;
    let arcs: usize = library.cells.iter().map(|cell| cell.arcs.len()).sum();
    let points: usize = library.cells.iter().flat_map(|cell| &cell.arcs).map(|arc| arc.points).sum();
    let ratios: Vec<f64> = library.cells.iter().flat_map(|cell| &cell.arcs).map(|arc| arc.worst_between_ratio).collect();
    let worst = crate::bench::worst("error ratio between grid points", &ratios)?;
    eprintln!("# wrote {}; ngspice {:.1} s, cache hit {}", path.display(), outcome.ngspice_seconds, outcome.cache_hit);
    println!("cells = {}", library.cells.len());
    println!("arcs = {arcs}");
    println!("simulated_points = {points}");
    println!("worst_between_error_ratio = {worst:.4}");
    Ok(())
}
