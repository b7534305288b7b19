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
use std::ffi::OsString;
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
    /// with the project's own Liberty
    pub sta: sta::Delays,
    /// with the kit's Liberty, which can refuse the net
    pub kit_sta: sta::Timing,
    pub spice: spice::Delays,
    /// the same path with the wire lumped, own Liberty
    pub lumped_sta: sta::Delays,
    pub lumped_spice: spice::Delays,
}

impl Timed {
    pub fn rise_error_pct(&self) -> f64 {
        error_pct(self.sta.rise_ps, self.spice.rise_ps)
    }

    pub fn fall_error_pct(&self) -> f64 {
        error_pct(self.sta.fall_ps, self.spice.fall_ps)
    }

    pub fn kit_rise_error_pct(&self) -> Option<f64> {
        Some(error_pct(self.kit_sta.delays()?.rise_ps, self.spice.rise_ps))
    }

    pub fn kit_fall_error_pct(&self) -> Option<f64> {
        Some(error_pct(self.kit_sta.delays()?.fall_ps, self.spice.fall_ps))
    }

    /// pins past the kit's limits, none when the kit timed the net
    pub fn kit_refusals(&self) -> &[sta::Refusal] {
        match &self.kit_sta {
            sta::Timing::Timed(_) => &[],
            sta::Timing::Refused(refusals) => refusals,
        }
    }

    /// The wire's own delay in OpenSTA and in ngspice (ps): the path less the path with the wire lumped.
    pub fn wire_shares(&self) -> [(f64, f64); 2] {
        [
            (self.sta.rise_ps - self.lumped_sta.rise_ps, self.spice.rise_ps - self.lumped_spice.rise_ps),
            (self.sta.fall_ps - self.lumped_sta.fall_ps, self.spice.fall_ps - self.lumped_spice.fall_ps),
        ]
    }
}

fn error_pct(sta: f64, spice: f64) -> f64 {
    100.0 * (sta - spice) / spice
}

/// largest |error| over every net and edge, own Liberty
pub fn worst_error(timed: &[Timed]) -> Result<(String, f64)> {
    let errors = timed.iter().flat_map(|path| [(format!("{} rise", path.net), path.rise_error_pct()), (format!("{} fall", path.net), path.fall_error_pct())]);
    largest(errors)?.context("no net of the sample was timed, so there is no worst delay error")
}

/// largest |error| over the nets that the kit's Liberty timed, None when it timed none
pub fn worst_kit_error(timed: &[Timed]) -> Result<Option<(String, f64)>> {
    let errors = timed.iter().flat_map(|path| {
        [(format!("{} rise", path.net), path.kit_rise_error_pct()), (format!("{} fall", path.net), path.kit_fall_error_pct())]
            .into_iter()
            .filter_map(|(item, error)| Some((item, error?)))
    });
    largest(errors)
}

/// a net that the own Liberty cannot time, with the run that showed it
#[derive(Clone, Debug)]
pub struct Untimed {
    /// e.g. net met1_2050_one_wide at ss with the wire lumped
    pub title: String,
    pub refusals: Vec<sta::Refusal>,
}

/// one net at one corner
#[derive(Clone, Debug)]
pub enum Outcome {
    Timed(Timed),
    Untimed(Untimed),
}

/// fails naming every pin of every net that the own Liberty refused
pub fn check_untimed(untimed: &[Untimed], liberty: &Path) -> Result<()> {
    if untimed.is_empty() {
        return Ok(());
    }
    let count = match untimed.len() {
        1 => "one net".to_string(),
        count => format!("{count} nets"),
    };
    // one line, because signoff shows only the first
    let pins: Vec<String> = untimed.iter().flat_map(|net| net.refusals.iter().map(move |refusal| format!("{}: {refusal}", net.title))).collect();
    bail!(
        "the project's Liberty {} cannot time {count} of the sample, and a pin past its limit is an error, never an extrapolation: {}",
        liberty.display(),
        pins.join("; ")
    )
}

/// largest magnitude and its item, failing on a value that is not a number
pub fn largest(items: impl IntoIterator<Item = (String, f64)>) -> Result<Option<(String, f64)>> {
    let mut worst: Option<(String, f64)> = None;
    for (item, value) in items {
        if !value.is_finite() {
            bail!("{item}: the delay error {value} is not a number");
        }
        if worst.as_ref().map_or(true, |(_, largest)| value.abs() > *largest) {
            worst = Some((item, value.abs()));
        }
    }
    Ok(worst)
}

/// The layer a net file names, read before the net itself so that a refused layer is told apart from bad input.
pub fn refusal(path: &Path, support: &Support) -> Result<Option<String>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read net {}", path.display()))?;
    let table: toml::Table = toml::from_str(&text).with_context(|| format!("{}: not a net description", path.display()))?;
    let layer = table.get("layer").and_then(|value| value.as_str()).with_context(|| format!("{}: layer is missing", path.display()))?;
    Ok(support.refusal(layer))
}

/// The corner's models and the extracted buffers, as signoff gives them in SIGNOFF_HEADER and SIGNOFF_NETLIST.
pub fn signoff_models(header: Option<OsString>, netlist: Option<OsString>, corner: Option<&str>) -> Result<(PathBuf, PathBuf)> {
    match (header, netlist) {
        (Some(header), Some(netlist)) => Ok((PathBuf::from(header), PathBuf::from(netlist))),
        _ => bail!(
            "the paths bench needs the buffers extracted with their capacitors and the corner's models, which signoff gives in SIGNOFF_NETLIST and SIGNOFF_HEADER, \
             so run it as `signoff sim signoff/anrc.toml paths --corner {}`",
            corner.unwrap_or("C")
        ),
    }
}

/// Files a path is timed with
#[derive(Clone, Debug)]
pub struct Sources {
    /// SIGNOFF_HEADER
    pub header: PathBuf,
    /// SIGNOFF_NETLIST, the extracted buffers
    pub cells: PathBuf,
    /// gated
    pub own_liberty: PathBuf,
    /// reported
    pub kit_liberty: PathBuf,
}

/// Times one net at one corner in OpenSTA and in ngspice, in a run folder of its own, on the
/// reduced line and again with the wire lumped, so that the wire's own share can be told apart
/// from the buffers' tables.
pub fn time(kit: &Kit, stack: &Stack, net: &Net, corner: &Corner, sample: &Sample, sources: &Sources) -> Result<Outcome> {
    let run = absolute(&cache::run_folder("paths", &format!("{}.{}", net.name, corner.name))?)?;
    let title = format!("net {} at {}", net.name, corner.name);
    let reduced = line::reduce(kit, stack, net, std::slice::from_ref(corner), sample.input_slew_ps, &run).with_context(|| title.clone())?;
    let Reduced { choice, network, spef, spice: subcircuit_file, subcircuit, .. } = reduced.into_iter().next().context("no corner was reduced")?;
    let top = format!("path_{}", net.name);
    let wires: Vec<verilog::Wire> = network
        .wires
        .iter()
        .map(|wire| verilog::Wire { net: wire.name.clone(), driver: wire.driver_cell.clone(), receiver: wire.receiver_cell.clone() })
        .collect();
    let verilog_path = run.join(format!("{top}.v"));
    std::fs::write(&verilog_path, verilog::verilog(&top, &wires)).with_context(|| format!("cannot write {}", verilog_path.display()))?;
    let setup = Setup { corner, sample, header: &sources.header, cells: &sources.cells, verilog: &verilog_path, top: &top, receiver: &net.victim.receiver, driver: &net.victim.driver };

    // whole path
    let sta = match setup.sta(&title, &sources.own_liberty, &spef, &folder(&run, "line")?)? {
        sta::Timing::Timed(delays) => delays,
        sta::Timing::Refused(refusals) => return Ok(Outcome::Untimed(Untimed { title, refusals })),
    };
    let kit_sta = setup.sta(&format!("{title} with the kit's Liberty"), &sources.kit_liberty, &spef, &folder(&run, "kit")?)?;
    let spice = setup.spice(&network, &subcircuit_file, &subcircuit, &sta, &folder(&run, "line")?).with_context(|| title.clone())?;

    // wire lumped
    let lumped = network.lumped();
    let lumped_folder = folder(&run, "lumped")?;
    let lumped_title = format!("{title} with the wire lumped");
    let lumped_spef = lumped_folder.join(format!("{}.{}.spef", net.name, corner.name));
    let lumped_spice = lumped_folder.join(format!("{}.{}.sp", net.name, corner.name));
    std::fs::write(&lumped_spef, line::write::spef(&lumped, &top)).with_context(|| format!("cannot write {}", lumped_spef.display()))?;
    std::fs::write(&lumped_spice, line::write::spice(&lumped, &subcircuit)).with_context(|| format!("cannot write {}", lumped_spice.display()))?;
    let lumped_sta = match setup.sta(&lumped_title, &sources.own_liberty, &lumped_spef, &lumped_folder)? {
        sta::Timing::Timed(delays) => delays,
        sta::Timing::Refused(refusals) => return Ok(Outcome::Untimed(Untimed { title: lumped_title, refusals })),
    };
    let lumped_spice = setup.spice(&lumped, &lumped_spice, &subcircuit, &lumped_sta, &lumped_folder).with_context(|| lumped_title.clone())?;
    Ok(Outcome::Timed(Timed { net: net.name.clone(), sections: choice.sections, capped: choice.capped, sta, kit_sta, spice, lumped_sta, lumped_spice }))
}

fn folder(run: &Path, name: &str) -> Result<PathBuf> {
    let folder = run.join(name);
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    Ok(folder)
}

struct Setup<'a> {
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
    fn sta(&self, title: &str, liberty: &Path, spef: &Path, run: &Path) -> Result<sta::Timing> {
        let input = sta::StaInput {
            title: title.to_string(),
            liberty: liberty.to_path_buf(),
            verilog: self.verilog.to_path_buf(),
            top: self.top.to_string(),
            spef: spef.to_path_buf(),
            input_slew_ps: self.sample.input_slew_ps,
            load_ff: self.sample.load_ff,
        };
        // path.tcl reads the SPEF through read_spef.tcl, under the same rule on warnings
        sta::path_timing(&input, run)
    }

    fn spice(&self, network: &Network, subcircuit_file: &Path, subcircuit: &str, sta_delays: &sta::Delays, run: &Path) -> Result<spice::Delays> {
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
            stop_ps: stop_ps(sta_delays, self.sample.input_slew_ps),
        };
        spice::run(&deck, run)
    }
}

/// Room for both edges: OpenSTA's slower delay four times over and ten input ramps.
fn stop_ps(delays: &sta::Delays, slew_ps: f64) -> f64 {
    4.0 * delays.rise_ps.max(delays.fall_ps) + 10.0 * slew_ps / 0.6
}

fn absolute(path: &Path) -> Result<PathBuf> {
    std::path::absolute(path).with_context(|| format!("cannot resolve {}", path.display()))
}

pub const TABLE_HEADER: &str = "net,corner,sections,capped,sta_rise_ps,spice_rise_ps,rise_error_pct,sta_fall_ps,spice_fall_ps,fall_error_pct,\
sta_wire_rise_ps,spice_wire_rise_ps,sta_wire_fall_ps,spice_wire_fall_ps,kit_sta_rise_ps,kit_rise_error_pct,kit_sta_fall_ps,kit_fall_error_pct,kit_refused";

/// the table of one corner, the kit's column naming the pins of a net it refused
pub fn table(corner: &Corner, timed: &[Timed], refused: &[(String, String)]) -> String {
    let mut text = format!("{TABLE_HEADER}\n");
    for path in timed {
        let [(sta_rise, spice_rise), (sta_fall, spice_fall)] = path.wire_shares();
        let kit = match (&path.kit_sta, path.kit_rise_error_pct(), path.kit_fall_error_pct()) {
            (sta::Timing::Timed(kit), Some(rise), Some(fall)) => format!("{:.2},{rise:.2},{:.2},{fall:.2},", kit.rise_ps, kit.fall_ps),
            _ => format!(",,,,{}", path.kit_refusals().iter().map(sta::Refusal::brief).collect::<Vec<_>>().join("; ")),
        };
        let _ = writeln!(
            text,
            "{},{},{},{},{:.2},{:.2},{:.2},{:.2},{:.2},{:.2},{sta_rise:.2},{spice_rise:.2},{sta_fall:.2},{spice_fall:.2},{kit}",
            path.net,
            corner.name,
            path.sections,
            path.capped,
            path.sta.rise_ps,
            path.spice.rise_ps,
            path.rise_error_pct(),
            path.sta.fall_ps,
            path.spice.fall_ps,
            path.fall_error_pct(),
        );
    }
    let empty = ",".repeat(TABLE_HEADER.split(',').count() - 3);
    for (net, _) in refused {
        let _ = writeln!(text, "{net},{},refused{empty}", corner.name);
    }
    text
}

/// The paths bench at the corner signoff gives, or at a named corner when run by hand.
pub fn bench(corner: Option<&str>) -> Result<()> {
    let (header, cells) = signoff_models(std::env::var_os("SIGNOFF_HEADER"), std::env::var_os("SIGNOFF_NETLIST"), corner)?;
    let corner = Corner::for_bench(corner)?;
    let kit = Kit::from_env(DEFAULT_KIT)?;
    let sources = Sources { header, cells, own_liberty: sta::own_liberty(&corner)?, kit_liberty: sta::liberty(&kit, &corner)? };
    let support = Support::committed()?;
    let sample = Sample::load(Path::new(SAMPLE_PATH))?;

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

    // extracted cells only
    let mut path_cells: Vec<&str> = nets
        .iter()
        .flat_map(|net| std::iter::once(&net.victim).chain(net.aggressors.iter().map(|aggressor| &aggressor.ends)))
        .flat_map(|ends| [ends.driver.as_str(), ends.receiver.as_str()])
        .collect();
    path_cells.sort_unstable();
    path_cells.dedup();
    for cell in path_cells {
        spice::check_capacitors(&sources.cells, cell)?;
    }

    let stack = fit::fitted(&kit)?;
    let outcomes = nets
        .par_iter()
        .map(|net| time(&kit, &stack, net, &corner, &sample, &sources))
        .collect::<Result<Vec<_>>>()?;
    let mut timed = Vec::new();
    let mut untimed = Vec::new();
    for outcome in outcomes {
        match outcome {
            Outcome::Timed(path) => timed.push(path),
            Outcome::Untimed(net) => untimed.push(net),
        }
    }

    let text = table(&corner, &timed, &refused);
    eprint!("{text}");
    for (name, reason) in &refused {
        eprintln!("anrc: refused net {name}: {reason} (miss:path-{name} in signoff/pending)");
    }
    let kit_refused: Vec<&str> = timed.iter().filter(|path| !path.kit_refusals().is_empty()).map(|path| path.net.as_str()).collect();
    for path in &timed {
        for refusal in path.kit_refusals() {
            eprintln!("anrc: the kit's Liberty cannot time net {} at {}, reported and not gated: {refusal}", path.net, corner.name);
        }
    }

    // no table for a failed run, so a study never reads one
    check_untimed(&untimed, &sources.own_liberty)?;
    let folder = absolute(&cache::build_dir().join("paths"))?;
    let csv = folder.join(format!("paths_{}.csv", corner.name));
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    std::fs::write(&csv, &text).with_context(|| format!("cannot write {}", csv.display()))?;
    for path in timed.iter().filter(|path| path.capped) {
        eprintln!("anrc: net {}: no K up to {} met the tolerances, so the cap was taken", path.net, line::reduce::MAX_SECTIONS);
    }
    let (which, worst) = worst_error(&timed)?;
    let kit_worst = worst_kit_error(&timed)?;
    eprintln!("# worst delay error {worst:.2}% on {which} with {}", sources.own_liberty.display());
    let kit_timed = timed.len() - kit_refused.len();
    let kit_liberty = sources.kit_liberty.display();
    match &kit_worst {
        Some((kit_which, kit_worst)) => eprintln!(
            "# worst delay error {kit_worst:.2}% on {kit_which} with the kit's {kit_liberty}, over the {kit_timed} of {} nets that it timed (reported, not gated)",
            timed.len()
        ),
        None => eprintln!("# the kit's {kit_liberty} timed none of the {} nets, so it gives no delay error (reported, not gated)", timed.len()),
    }
    if !kit_refused.is_empty() {
        eprintln!("# refused by the kit's Liberty: {}", kit_refused.join(", "));
    }
    eprintln!("# table in {}", csv.display());
    println!("worst_delay_error_pct = {worst:.4}");
    if let Some((_, kit_worst)) = kit_worst {
        println!("worst_kit_delay_error_pct = {kit_worst:.4}");
    }
    Ok(())
}
