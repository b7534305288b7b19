use crate::cache;
use crate::corner::{Corner, Variant};
use crate::kit::Kit;
use anyhow::{bail, Context, Result};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const TEMPLATE: &str = include_str!("../../decks/path.sp");

/// Liberty slews run from 20 to 80 percent of the swing
const SLEW_SPAN: f64 = 0.6;

/// One timed path for ngspice
#[derive(Clone, Debug)]
pub struct PathDeck {
    pub title: String,
    /// corner models, .temp and .param vdd
    pub header: PathBuf,
    /// kit buffers
    pub cells: PathBuf,
    /// wire subcircuit
    pub line: PathBuf,
    /// for example "xline victim_0 victim_8 aggr1_0 aggr1_8 line_x"
    pub line_instance: String,
    pub driver: String,
    pub receiver: String,
    /// node on the driver's X
    pub driver_out: String,
    /// node on the receiver's A
    pub receiver_in: String,
    /// nodes tied to 0 V, in deck form
    pub held: Vec<String>,
    pub vdd: f64,
    /// input slew, 20 to 80 percent
    pub slew_ps: f64,
    pub load_ff: f64,
    /// the falling input edge starts at half of it
    pub stop_ps: f64,
}

/// Input-to-output delays at 50 percent
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Delays {
    pub rise_ps: f64,
    pub fall_ps: f64,
}

struct Timing {
    rise_start: f64,
    rise_end: f64,
    fall_start: f64,
    fall_end: f64,
    stop: f64,
    max_step: f64,
}

impl Timing {
    fn of(deck: &PathDeck) -> Result<Timing> {
        if !(deck.slew_ps > 0.0) || !(deck.load_ff >= 0.0) || !(deck.vdd > 0.0) {
            bail!("path {}: slew {} ps, load {} fF and vdd {} V must be positive", deck.title, deck.slew_ps, deck.load_ff, deck.vdd);
        }
        let ramp = deck.slew_ps / SLEW_SPAN;
        if !(deck.stop_ps >= 8.0 * ramp) {
            bail!("path {}: stop at {} ps leaves too little room for two {ramp:.1} ps input edges", deck.title, deck.stop_ps);
        }
        let fall_start = deck.stop_ps / 2.0;
        Ok(Timing {
            rise_start: ramp,
            rise_end: 2.0 * ramp,
            fall_start,
            fall_end: fall_start + ramp,
            stop: deck.stop_ps,
            max_step: (deck.stop_ps / 5000.0).min(ramp / 20.0),
        })
    }
}

/// The corner's model includes, as signoff writes them into its header.
pub fn header(kit: &Kit, corner: &Corner) -> String {
    let models = kit.root.join("libs.tech/combined");
    let (wires, rescap) = match corner.variant {
        Variant::Nominal => ("nom", "res_typical__cap_typical"),
        Variant::Hrhc => ("high", "res_high__cap_high"),
        Variant::Lrlc => ("low", "res_low__cap_low"),
    };
    let process = corner.name;
    let mut files = vec![
        format!("continuous/parameters_fet_{process}.spice"),
        format!("continuous/parameters_res_{wires}.spice"),
        format!("continuous/parameters_cap_{wires}.spice"),
    ];
    for group in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"] {
        files.push(format!("continuous/models_{group}.spice"));
    }
    files.push(format!("corners/{process}.spice"));
    files.push(format!("corners/{process}/specialized_cells.spice"));
    files.push(format!("rescap/{rescap}.spice"));
    files.push(format!("rescap/{rescap}__lin.spice"));

    let mut text = format!("* {process}\n");
    for switch in ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"] {
        text.push_str(&format!(".param {switch}\n"));
    }
    for file in files {
        text.push_str(&format!(".include {}\n", models.join(file).display()));
    }
    text.push_str(".option seed=1\n");
    text.push_str(&format!(".temp {}\n.param vdd={}\n", corner.temp, corner.vdd));
    text
}

pub fn render(deck: &PathDeck) -> Result<String> {
    let timing = Timing::of(deck)?;
    check_header_vdd(deck)?;
    let driver_ports = cell_ports(&deck.cells, &deck.driver)?;
    let receiver_ports = cell_ports(&deck.cells, &deck.receiver)?;
    let driver = instance("xdriver", &deck.driver, &driver_ports, "path_in", &deck.driver_out)?;
    let receiver = instance("xreceiver", &deck.receiver, &receiver_ports, &deck.receiver_in, "path_out")?;

    let held: Vec<String> = deck.held.iter().enumerate().map(|(index, node)| format!("vhold{index} {node} 0 0")).collect();
    let volts = |fraction: f64| format!("{:.6}", fraction * deck.vdd);
    let fields = [
        ("title", deck.title.clone()),
        ("header", deck.header.display().to_string()),
        ("cells", deck.cells.display().to_string()),
        ("line", deck.line.display().to_string()),
        ("vdd", volts(1.0)),
        ("half", volts(0.5)),
        ("low", volts(0.2)),
        ("high", volts(0.8)),
        ("rise_start", picoseconds(timing.rise_start)),
        ("rise_end", picoseconds(timing.rise_end)),
        ("fall_start", picoseconds(timing.fall_start)),
        ("fall_end", picoseconds(timing.fall_end)),
        ("stop", picoseconds(timing.stop)),
        ("max_step", picoseconds(timing.max_step)),
        ("driver", driver),
        ("line_instance", deck.line_instance.clone()),
        ("receiver", receiver),
        ("load", format!("{}f", deck.load_ff)),
        ("held", held.join("\n")),
    ];
    let text = crate::deck::fill("decks/path.sp", TEMPLATE, &fields)?;
    Ok(text)
}

/// Writes path.sp into the run folder, runs ngspice there and reads both delays.
pub fn run(deck: &PathDeck, run_folder: &Path) -> Result<Delays> {
    let mut deck = deck.clone();
    for file in [&mut deck.header, &mut deck.cells, &mut deck.line] {
        *file = fs::canonicalize(&*file).with_context(|| format!("path {}: cannot find {}", deck.title, file.display()))?;
    }
    let text = render(&deck)?;
    let deck_file = run_folder.join("path.sp");
    fs::write(&deck_file, text).with_context(|| format!("cannot write {}", deck_file.display()))?;

    let (status, printed, log) = cache::run_logged("ngspice", Command::new("ngspice").arg("-b").arg("path.sp"), run_folder)?;
    if !status.success() {
        bail!(
            "ngspice failed on {} ({status}), see {}: {}",
            deck_file.display(),
            log.display(),
            crate::ngspice::complaint(&printed).unwrap_or_else(|| cache::last_line(&printed).to_string())
        );
    }
    if let Some(line) = crate::ngspice::complaint(&printed) {
        bail!("ngspice reported a problem with {}, see {}: {line}", deck_file.display(), log.display());
    }
    let delays = parse(&printed).with_context(|| format!("path {}, see {}", deck.title, log.display()))?;

    // an output still moving when the next input edge starts gives a wrong delay, so both levels are checked
    let high = crate::ngspice::measure(&printed, "level_high")?;
    let low = crate::ngspice::measure(&printed, "level_low")?;
    if high < 0.9 * deck.vdd || low > 0.1 * deck.vdd {
        bail!(
            "path {}: the output is at {high:.3} V when the input falls and at {low:.3} V at the end, so stop_ps {} is too short",
            deck.title,
            deck.stop_ps
        );
    }
    Ok(delays)
}

pub fn parse(log: &str) -> Result<Delays> {
    Ok(Delays { rise_ps: crate::ngspice::measure(log, "delay_rise")? * 1e12, fall_ps: crate::ngspice::measure(log, "delay_fall")? * 1e12 })
}



fn check_header_vdd(deck: &PathDeck) -> Result<()> {
    let text = fs::read_to_string(&deck.header).with_context(|| format!("cannot read {}", deck.header.display()))?;
    for line in text.lines() {
        let Some(value) = line.trim().strip_prefix(".param vdd=") else { continue };
        let Ok(value) = value.trim().parse::<f64>() else { continue };
        if (value - deck.vdd).abs() > 1e-9 {
            bail!("path {}: {} sets vdd to {value} V, but the deck drives {} V", deck.title, deck.header.display(), deck.vdd);
        }
    }
    Ok(())
}

/// Port names from the cell's .subckt line, continuation lines included.
pub fn cell_ports(cells: &Path, cell: &str) -> Result<Vec<String>> {
    let text = fs::read_to_string(cells).with_context(|| format!("cannot read {}", cells.display()))?;
    let Some((body, _)) = subcircuit(&text, cell) else {
        bail!("cell {cell} is not defined in {}", cells.display());
    };
    let words: Vec<&str> = body[0].split_whitespace().collect();
    let ports = words[2..]
        .iter()
        .take_while(|word| !word.contains('=') && !word.eq_ignore_ascii_case("params:"))
        .map(|word| word.to_string())
        .collect();
    Ok(ports)
}

/// Refuses a cell whose subcircuit holds no capacitor.
pub fn check_capacitors(netlist: &Path, cell: &str) -> Result<()> {
    let text = fs::read_to_string(netlist).with_context(|| format!("cannot read {}", netlist.display()))?;
    let Some((body, ended)) = subcircuit(&text, cell) else {
        bail!("cell {cell} is not defined in {}", netlist.display());
    };
    if !ended {
        bail!("cell {cell} in {} has no .ends, so the netlist was cut short", netlist.display());
    }

    // signoff hands over the kit's plain schematic, which runs up to 15% fast, for a cell it does not extract
    if !body[1..].iter().any(|statement| statement.starts_with(['C', 'c'])) {
        bail!(
            "cell {cell} in {} holds no capacitor, so it is the kit's schematic and not its layout extracted with parasitics = \"c\"",
            netlist.display()
        );
    }
    Ok(())
}

/// statements from a cell's .subckt line up to its .ends, continuation lines joined, and whether .ends was found
fn subcircuit(text: &str, cell: &str) -> Option<(Vec<String>, bool)> {
    let mut statements: Vec<String> = Vec::new();
    for line in text.lines() {
        match (line.strip_prefix('+'), statements.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => statements.push(line.trim_start().to_string()),
        }
    }
    let start = statements.iter().position(|statement| {
        let words: Vec<&str> = statement.split_whitespace().collect();
        words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1].eq_ignore_ascii_case(cell)
    })?;
    let is_end = |statement: &String| statement.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(".ends"));
    let end = statements[start..].iter().position(is_end);
    let body = statements[start..end.map_or(statements.len(), |offset| start + offset)].to_vec();
    Some((body, end.is_some()))
}

fn instance(name: &str, cell: &str, ports: &[String], input: &str, output: &str) -> Result<String> {
    let mut words = vec![name.to_string()];
    for port in ports {
        let node = match port.to_ascii_uppercase().as_str() {
            "A" => input,
            "X" => output,
            "VGND" | "VNB" => "0",
            "VPWR" | "VPB" => "path_vdd",
            _ => bail!("cell {cell} has a port {port}, which a buffer on the path cannot connect"),
        };
        words.push(node.to_string());
    }
    for needed in ["A", "X"] {
        if !ports.iter().any(|port| port.eq_ignore_ascii_case(needed)) {
            bail!("cell {cell} has no port {needed}");
        }
    }
    words.push(cell.to_string());
    Ok(words.join(" "))
}

fn picoseconds(value: f64) -> String {
    format!("{value:.3}p")
}
