use anrc::corner::{Corner, Variant, CORNERS};
use anrc::devices::{cell, characterise};
use anrc::field::{self, fit, section::SectionInput, Options, Solver};
use anrc::kit::{Kit, DEFAULT_KIT};
use anrc::line::{self, net::Net};
use anrc::sample::{snap, Geometry};
use anrc::stack::ratio::Ratios;
use anrc::stack::Stack;
use anrc::support::Support;
use anrc::{bench, report, study};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use clap::{Parser, Subcommand};
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "anrc", version, about = "Coupling noise at macro pins: sky130 wire cross-sections and their capacitance")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Print the nominal stack read from the kit and each corner's ratios
    Stack {
        #[arg(long)]
        corner: Option<String>,
    },
    /// Capacitance matrix of a cross-section (the met1 minimum pair when none is given)
    Cap {
        section: Option<PathBuf>,
        #[arg(long)]
        corner: Option<String>,
        /// split every mesh step in two this many times
        #[arg(long, default_value_t = 0)]
        halvings: u32,
        /// solve a layer that is not supported, printing the reason above its matrix
        #[arg(long)]
        allow_unsupported: bool,
        /// print each corner's matrix as one line of JSON
        #[arg(long)]
        json: bool,
        /// cg (the conjugate gradient) or relax (the letter's relaxation)
        #[arg(long, default_value = "cg")]
        solver: String,
    },
    /// Run a study: capacitance (the sample at every corner and the support tables), convergence, claims, paths, playback, liberty or glitch
    Study {
        name: String,
    },
    /// Write the SPEF and the SPICE subcircuit of a net at each corner, with K chosen at the slew
    Line {
        net: PathBuf,
        #[arg(long)]
        corner: Option<String>,
        /// 20 to 80% aggressor edge that K is chosen at; the net's slew_ps when not given
        #[arg(long)]
        slew_ps: Option<f64>,
        /// folder for NET.CORNER.spef and NET.CORNER.sp
        #[arg(long, default_value = "build/line")]
        out: PathBuf,
    },
    /// Glitch and propagated glitch of a net in anrc at each corner, both victim states, with the charge-sharing estimate
    Glitch {
        net: PathBuf,
        #[arg(long)]
        corner: Option<String>,
        /// 20 to 80% aggressor edge; the net's slew_ps when not given
        #[arg(long)]
        slew_ps: Option<f64>,
    },
    /// Characterise the cells' device tables with ngspice, one session per corner (all three when none is given)
    Devices {
        #[arg(long, value_delimiter = ',')]
        corner: Vec<String>,
    },
    /// Characterise the timed paths' kit cells at one corner and write its Liberty; runs under signoff sim, which supplies the extracted cells
    Liberty {
        /// the corner signoff gives through SIGNOFF_CORNER when not named
        #[arg(long)]
        corner: Option<String>,
        /// cells to characterise (the five of the paths and the Yosys design when none is named)
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// characterise nothing, and print each corner's kit median from signoff's reference run of signoff/anrc_corners.toml
        #[arg(long)]
        medians: bool,
    },
    /// Map the 4-bit adder with each Liberty and time it in OpenSTA (every build/lib/*/*.lib when none is given)
    Map {
        liberty: Vec<PathBuf>,
    },
    /// Run one signoff bench and print its figures
    Bench {
        name: String,
        /// run by hand at this corner; signoff gives the corner through SIGNOFF_CORNER
        #[arg(long)]
        corner: Option<String>,
    },
}

fn corners(name: &Option<String>) -> Result<Vec<Corner>> {
    match name {
        Some(name) => Ok(vec![Corner::named(name)?]),
        None => Ok(CORNERS.to_vec()),
    }
}

fn devices(names: &[String]) -> Result<()> {
    let kit = Kit::from_env(DEFAULT_KIT)?;
    let corners = match names {
        [] => CORNERS.to_vec(),
        names => names.iter().map(|name| Corner::named(name)).collect::<Result<Vec<_>>>()?,
    };
    for corner in &corners {
        characterise::check_corner(&kit, corner)?;
    }
    let results = corners
        .par_iter()
        .map(|corner| characterise::characterise(&cell::catalogue(), corner, &characterise::kit_header(&kit, corner)))
        .collect::<Result<Vec<_>>>()?;
    for result in &results {
        let hits = usize::from(result.cache_hit);
        println!("corner {}: ngspice {:.1} s, cache hits {hits} of 1", result.corner, result.ngspice_seconds);
    }
    println!();
    for result in &results {
        print!("{}", characterise::report(result));
        println!();
    }
    Ok(())
}

fn map(mut libraries: Vec<PathBuf>) -> Result<()> {
    if libraries.is_empty() {
        libraries = anrc::map::libraries(std::path::Path::new(anrc::map::LIBRARY_FOLDER))?;
    }
    for liberty in &libraries {
        let key = liberty.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_else(|| "liberty".to_string());
        let run = anrc::cache::run_folder("map", &key)?;
        let mapped = anrc::map::map(liberty, &run)?;
        println!("{}", anrc::map::summary(liberty, &mapped));
    }
    Ok(())
}

fn main() {
    if let Err(error) = run(Cli::parse()) {
        eprintln!("anrc: {error:#}");
        std::process::exit(1);
    }
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Stack { corner } => {
            let kit = Kit::from_env(DEFAULT_KIT)?;
            let stack = fit::fitted(&kit)?;
            print!("{}", report::stack_table(&stack));
            let singles = stack
                .layers
                .par_iter()
                .map(|layer| -> Result<(String, f64, f64)> {
                    let geometry = Geometry::single(&layer.name, snap(layer.min_width));
                    let section = SectionInput::from_geometry(&geometry).build(&geometry.label(), &stack)?;
                    let matrix = field::capacitance(&section, &stack, &Options::default())?;
                    Ok((layer.name.clone(), geometry.width, matrix.ground[0]))
                })
                .collect::<Result<Vec<_>>>()?;
            for corner in corners(&corner)? {
                let ratios = Ratios::read(&kit, corner.variant)?;
                print!("{}", report::ratio_table(&corner, &ratios, &singles)?);
            }
            Ok(())
        }
        Command::Cap { section, corner, halvings, allow_unsupported, json, solver } => {
            let kit = Kit::from_env(DEFAULT_KIT)?;
            let support = Support::committed()?;
            let (source, input) = match &section {
                Some(path) => (path.display().to_string(), SectionInput::load(path)?),
                None => {
                    let met1 = Stack::read(&kit, Variant::Nominal)?;
                    let met1 = met1.layer("met1")?;
                    let pair = Geometry::pair("met1", snap(met1.min_width), snap(met1.min_spacing));
                    (format!("built-in {}", pair.label()), SectionInput::from_geometry(&pair))
                }
            };
            if let Some(name) = &input.kit {
                if name != &kit.name {
                    bail!("{source}: kit {name} is not the kit read ({})", kit.name);
                }
            }
            let stack = match input.dielectric {
                Some(eps) => Stack::uniform(eps).with_context(|| source.clone())?,
                None => fit::fitted(&kit)?,
            };
            let built = input.build(&source, &stack)?;
            let mut refusals = Vec::new();
            for conductor in built.conductors.iter().filter(|_| !stack.is_uniform()) {
                if let Some(reason) = support.refusal(&conductor.layer) {
                    if !allow_unsupported {
                        bail!("{source}: conductor {}: {reason}", conductor.name);
                    }
                    let line = format!("unsupported: {reason}\n");
                    if !refusals.contains(&line) {
                        eprint!("anrc: {line}");
                        refusals.push(line);
                    }
                }
            }
            print!("{}", refusals.concat());
            let solver = match solver.as_str() {
                "cg" => Solver::ConjugateGradient,
                "relax" => Solver::Relaxation,
                other => bail!("solver {other} is not one of cg, relax"),
            };
            let nominal = field::capacitance(&built, &stack, &Options { halvings, iteration_limit: None, solver })?;
            nominal.check().map_err(|error| anyhow::anyhow!("{source}: {error}"))?;
            for corner in corners(&corner)? {
                if stack.is_uniform() && corner.variant != Variant::Nominal {
                    bail!("{source}: a homogeneous dielectric has no wire corner, so it is solved at tt only, not at {}", corner.name);
                }
                let ratios = Ratios::read(&kit, corner.variant)?;
                let matrix = ratios.scale(&built, &nominal).with_context(|| format!("{source} at {}", corner.name))?;
                if json {
                    println!("{}", serde_json::json!({ "corner": corner.name, "names": matrix.names, "total": matrix.total, "ground": matrix.ground, "coupling": matrix.coupling }));
                    continue;
                }
                print!("{}", report::matrix_table(&source, &corner, &matrix));
                if let Some(centre) = built.centre {
                    println!("{}", report::centre_line(&matrix, centre));
                }
            }
            Ok(())
        }
        Command::Line { net, corner, slew_ps, out } => {
            let kit = Kit::from_env(DEFAULT_KIT)?;
            let support = Support::committed()?;
            let net = Net::load(&net, &kit, &support)?;
            let corners = match corner {
                Some(name) => vec![Corner::named(&name)?],
                None => net.corners.iter().map(|name| Corner::named(name)).collect::<Result<Vec<_>>>()?,
            };
            let slew = line::slew_ps(&net, slew_ps)?;
            let stack = fit::fitted(&kit)?;
            let reduced = line::reduce(&kit, &stack, &net, &corners, slew, &out)?;
            print!("{}", report::line_table(&net, slew, &corners, &reduced));
            Ok(())
        }
        Command::Glitch { net, corner, slew_ps } => anrc::glitch::bench::command(&net, corner.as_deref(), slew_ps),
        Command::Devices { corner } => devices(&corner),
        Command::Liberty { medians: true, .. } => anrc::liberty::study::medians(),
        Command::Liberty { corner, cells, .. } => anrc::liberty::command(corner.as_deref(), &cells),
        Command::Map { liberty } => map(liberty),
        Command::Bench { name, corner } => match name.as_str() {
            "capacitance" => bench::capacitance(corner.as_deref()),
            "paths" => anrc::paths::bench(corner.as_deref()),
            "playback" => anrc::devices::playback::bench(corner.as_deref()),
            "glitch" => anrc::glitch::bench::bench(corner.as_deref()),
            _ => bail!("bench {name} is not one of: capacitance, paths, playback, glitch"),
        },
        Command::Study { name } => match name.as_str() {
            "capacitance" => study::capacitance(),
            "convergence" => anrc::convergence::study(&study::source_commit()?),
            "claims" => anrc::claims::study(&study::source_commit()?),
            "paths" => anrc::paths::study::study(),
            "playback" => anrc::devices::study::study(),
            "liberty" => anrc::liberty::study::study(),
            "glitch" => anrc::glitch::study::study(),
            _ => bail!("study {name} is not one of: capacitance, convergence, claims, paths, playback, liberty, glitch"),
        },
    }
}
