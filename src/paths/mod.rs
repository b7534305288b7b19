pub mod spice;
pub mod sta;
pub mod study;
pub mod verilog;

use crate::cache;
use crate::corner::Corner;
use crate::field::fit;
use crate::kit::{Kit, DEFAULT_KIT};
use crate::line::{self, net::Net, network::{Network, Node}, Reduced};
use crate::stack::Stack;
use crate::support::Support;
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use serde::Deserialize;
use std::fmt::Write;
use std::path::{Path, PathBuf};

pub const SAMPLE_PATH: &str = "tests/cases/paths_sample.toml";

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sample {
    /// 20 to 80% input transition, as set in OpenSTA and ramped in ngspice
    pub input_slew_ps: f64,
    pub load_ff: f64,
    pub nets: Vec<PathBuf>,
}

impl Sample {
    pub fn load(path: &Path) -> Result<Sample> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the paths sample {}", path.display()))?;
        let sample: Sample = toml::from_str(&text).with_context(|| format!("{}: not a paths sample", path.display()))?;
        for (field, value) in [("input_slew_ps", sample.input_slew_ps), ("load_ff", sample.load_ff)] {
            if !(value > 0.0) || !value.is_finite() {
                bail!("{}: {field} {value} is not positive", path.display());
            }
        }
        if sample.nets.is_empty() {
            bail!("{}: the sample has no net", path.display());
        }
        Ok(sample)
    }
}

/// One timed path at one corner: OpenSTA against transistor-level ngspice.
#[derive(Clone, Debug)]
pub struct Timed {
    pub net: String,
    pub sections: usize,
    pub capped: bool,
    pub sta: sta::Delays,
    pub spice: spice::Delays,
    /// the same path with the wire lumped
    pub lumped_sta: sta::Delays,
    pub lumped_spice: spice::Delays,
}

impl Timed {
    pub fn rise_error_pct(&self) -> f64 {
        100.0 * (self.sta.rise_ps - self.spice.rise_ps) / self.spice.rise_ps
    }

    pub fn fall_error_pct(&self) -> f64 {
        100.0 * (self.sta.fall_ps - self.spice.fall_ps) / self.spice.fall_ps
    }

    /// The wire's own delay in OpenSTA and in ngspice (ps): the path less the path with the wire lumped.
    pub fn wire_shares(&self) -> [(f64, f64); 2] {
        [
            (self.sta.rise_ps - self.lumped_sta.rise_ps, self.spice.rise_ps - self.lumped_spice.rise_ps),
            (self.sta.fall_ps - self.lumped_sta.fall_ps, self.spice.fall_ps - self.lumped_spice.fall_ps),
        ]
    }
}

/// The largest |error| over every net and edge, with the net and edge it came from.
pub fn worst_error(timed: &[Timed]) -> Result<(String, f64)> {
    let mut worst: Option<(String, f64)> = None;
    for path in timed {
        for (edge, error) in [("rise", path.rise_error_pct()), ("fall", path.fall_error_pct())] {
            if !error.is_finite() {
                bail!("net {} {edge}: the delay error {error} is not a number", path.net);
            }
            if worst.as_ref().map_or(true, |(_, largest)| error.abs() > *largest) {
                worst = Some((format!("{} {edge}", path.net), error.abs()));
            }
        }
    }
    worst.context("no net of the sample was timed, so there is no worst delay error")
}

/// The layer a net file names, read before the net itself so that a refused layer is told apart from bad input.
pub fn refusal(path: &Path, support: &Support) -> Result<Option<String>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read net {}", path.display()))?;
    let table: toml::Table = toml::from_str(&text).with_context(|| format!("{}: not a net description", path.display()))?;
    let layer = table.get("layer").and_then(|value| value.as_str()).with_context(|| format!("{}: layer is missing", path.display()))?;
    Ok(support.refusal(layer))
}

/// The corner's models and the kit's buffers: signoff's files inside a bench, else anrc's own header
/// and the kit's plain netlist.
fn models(kit: &Kit, corner: &Corner, folder: &Path) -> Result<(PathBuf, PathBuf)> {
    if let (Ok(header), Ok(cells)) = (std::env::var("SIGNOFF_HEADER"), std::env::var("SIGNOFF_NETLIST")) {
        return Ok((PathBuf::from(header), PathBuf::from(cells)));
    }
    eprintln!("anrc: no SIGNOFF_NETLIST, so the buffers are the kit's plain netlists, not the extracted cells that signoff gives");
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let header = folder.join(format!("header.{}.spice", corner.name));
    std::fs::write(&header, spice::header(kit, corner)).with_context(|| format!("cannot write {}", header.display()))?;
    Ok((header, kit.cell_netlist()))
}

/// Times one net at one corner in OpenSTA and in ngspice, in a run folder of its own, on the
/// reduced line and again with the wire lumped, so that the wire's own share can be told apart
/// from the buffers' tables.
pub fn time(kit: &Kit, stack: &Stack, net: &Net, corner: &Corner, sample: &Sample, header: &Path, cells: &Path) -> Result<Timed> {
    let run = absolute(&cache::run_folder("paths", &format!("{}.{}", net.name, corner.name))?)?;
    let reduced = line::reduce(kit, stack, net, std::slice::from_ref(corner), sample.input_slew_ps, &run)?;
    let Reduced { choice, network, spef, spice: subcircuit_file, subcircuit, .. } = reduced.into_iter().next().context("no corner was reduced")?;
    let top = format!("path_{}", net.name);
    let wires: Vec<verilog::Wire> = network
        .wires
        .iter()
        .map(|wire| verilog::Wire { net: wire.name.clone(), driver: wire.driver_cell.clone(), receiver: wire.receiver_cell.clone() })
        .collect();
    let verilog_path = run.join(format!("{top}.v"));
    std::fs::write(&verilog_path, verilog::verilog(&top, &wires)).with_context(|| format!("cannot write {}", verilog_path.display()))?;
    let context = || format!("net {} at {}", net.name, corner.name);
    let setup = Setup { kit, corner, sample, header, cells, verilog: &verilog_path, top: &top, receiver: &net.victim.receiver, driver: &net.victim.driver };
    let line_folder = run.join("line");
    std::fs::create_dir_all(&line_folder).with_context(|| format!("cannot create {}", line_folder.display()))?;
    let (sta, spice) = setup.time(&network, &spef, &subcircuit_file, &subcircuit, &line_folder).with_context(context)?;

    let lumped = network.lumped();
    let lumped_folder = run.join("lumped");
    std::fs::create_dir_all(&lumped_folder).with_context(|| format!("cannot create {}", lumped_folder.display()))?;
    let lumped_spef = lumped_folder.join(format!("{}.{}.spef", net.name, corner.name));
    let lumped_spice = lumped_folder.join(format!("{}.{}.sp", net.name, corner.name));
    std::fs::write(&lumped_spef, line::write::spef(&lumped, &top)).with_context(|| format!("cannot write {}", lumped_spef.display()))?;
    std::fs::write(&lumped_spice, line::write::spice(&lumped, &subcircuit)).with_context(|| format!("cannot write {}", lumped_spice.display()))?;
    let (lumped_sta, lumped_spice) = setup.time(&lumped, &lumped_spef, &lumped_spice, &subcircuit, &lumped_folder).with_context(|| format!("{} with the wire lumped", context()))?;
    Ok(Timed { net: net.name.clone(), sections: choice.sections, capped: choice.capped, sta, spice, lumped_sta, lumped_spice })
}

struct Setup<'a> {
    kit: &'a Kit,
    corner: &'a Corner,
    sample: &'a Sample,
    header: &'a Path,
    cells: &'a Path,
    verilog: &'a Path,
    top: &'a str,
    driver: &'a str,
    receiver: &'a str,
}

impl Setup<'_> {
    fn time(&self, network: &Network, spef: &Path, subcircuit_file: &Path, subcircuit: &str, run: &Path) -> Result<(sta::Delays, spice::Delays)> {
        let input = sta::StaInput {
            liberty: sta::liberty(self.kit, self.corner)?,
            verilog: self.verilog.to_path_buf(),
            top: self.top.to_string(),
            spef: spef.to_path_buf(),
            input_slew_ps: self.sample.input_slew_ps,
            load_ff: self.sample.load_ff,
        };
        // path.tcl reads the SPEF through read_spef.tcl, under the same rule on warnings
        let sta_delays = sta::path_delays(&input, run)?;

        // every aggressor node sits on an ideal rail, because OpenSTA grounds the coupling capacitors
        let last = network.sections;
        let mut held = Vec::new();
        for wire in 1..network.wires.len() {
            for node in 0..=last {
                let name = network.spice_node(Node { wire, node });
                held.push(if node == 0 || node == last { name } else { format!("xline.{name}") });
            }
        }
        let deck = spice::PathDeck {
            title: format!("{} at {}, {} sections", network.name, self.corner.name, network.sections),
            header: self.header.to_path_buf(),
            cells: self.cells.to_path_buf(),
            line: subcircuit_file.to_path_buf(),
            line_instance: format!("xline {} {subcircuit}", network.ports().join(" ")),
            driver: self.driver.to_string(),
            receiver: self.receiver.to_string(),
            driver_out: network.spice_node(Node { wire: 0, node: 0 }),
            receiver_in: network.spice_node(Node { wire: 0, node: last }),
            held,
            vdd: self.corner.vdd,
            slew_ps: self.sample.input_slew_ps,
            load_ff: self.sample.load_ff,
            stop_ps: stop_ps(&sta_delays, self.sample.input_slew_ps),
        };
        let spice_delays = spice::run(&deck, run)?;
        Ok((sta_delays, spice_delays))
    }
}

/// Room for both edges: OpenSTA's slower delay four times over and ten input ramps.
fn stop_ps(delays: &sta::Delays, slew_ps: f64) -> f64 {
    4.0 * delays.rise_ps.max(delays.fall_ps) + 10.0 * slew_ps / 0.6
}

fn absolute(path: &Path) -> Result<PathBuf> {
    std::path::absolute(path).with_context(|| format!("cannot resolve {}", path.display()))
}

/// The table of one corner, as the doc shows it.
pub fn table(corner: &Corner, timed: &[Timed], refused: &[(String, String)]) -> String {
    let mut text = String::from("net,corner,sections,capped,sta_rise_ps,spice_rise_ps,rise_error_pct,sta_fall_ps,spice_fall_ps,fall_error_pct,sta_wire_rise_ps,spice_wire_rise_ps,sta_wire_fall_ps,spice_wire_fall_ps\n");
    for path in timed {
        let [(sta_rise, spice_rise), (sta_fall, spice_fall)] = path.wire_shares();
        let _ = writeln!(
            text,
            "{},{},{},{},{:.2},{:.2},{:.2},{:.2},{:.2},{:.2},{sta_rise:.2},{spice_rise:.2},{sta_fall:.2},{spice_fall:.2}",
            path.net,
            corner.name,
            path.sections,
            path.capped,
            path.sta.rise_ps,
            path.spice.rise_ps,
            path.rise_error_pct(),
            path.sta.fall_ps,
            path.spice.fall_ps,
            path.fall_error_pct()
        );
    }
    for (net, _) in refused {
        let _ = writeln!(text, "{net},{},refused,,,,,,,,,,,", corner.name);
    }
    text
}

/// The paths bench at the corner signoff gives, or at a named corner when run by hand.
pub fn bench(corner: Option<&str>) -> Result<()> {
    let corner = Corner::for_bench(corner)?;
    let kit = Kit::from_env(DEFAULT_KIT)?;
    let support = Support::committed()?;
    let sample = Sample::load(Path::new(SAMPLE_PATH))?;
    let stack = fit::fitted(&kit)?;
    let folder = absolute(&cache::build_dir().join("paths"))?;
    let (header, cells) = models(&kit, &corner, &folder)?;

    let mut nets = Vec::new();
    let mut refused = Vec::new();
    for path in &sample.nets {
        match refusal(path, &support)? {
            Some(reason) => {
                let name = path.file_stem().and_then(|stem| stem.to_str()).unwrap_or("net").to_string();
                refused.push((name, reason));
            }
            None => nets.push(Net::load(path, &kit, &support)?),
        }
    }
    let timed = nets
        .par_iter()
        .map(|net| time(&kit, &stack, net, &corner, &sample, &header, &cells))
        .collect::<Result<Vec<_>>>()?;

    let text = table(&corner, &timed, &refused);
    eprint!("{text}");
    for (name, reason) in &refused {
        eprintln!("anrc: refused net {name}: {reason} (miss:path-{name} in signoff/pending)");
    }
    let csv = folder.join(format!("paths_{}.csv", corner.name));
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    std::fs::write(&csv, &text).with_context(|| format!("cannot write {}", csv.display()))?;
    for path in timed.iter().filter(|path| path.capped) {
        eprintln!("anrc: net {}: no K up to {} met the tolerances, so the cap was taken", path.net, line::reduce::MAX_SECTIONS);
    }
    let (which, worst) = worst_error(&timed)?;
    eprintln!("# worst delay error {worst:.2}% on {which}; table in {}", csv.display());
    println!("worst_delay_error_pct = {worst:.4}");
    Ok(())
}
