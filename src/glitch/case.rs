use std::path::Path;

use anyhow::{bail, Context, Result};

use super::{State, RECEIVER_LOAD_F};
use crate::corner::Corner;
use crate::line::net::{Net, PROJECT_DRIVERS, PROJECT_RECEIVERS};
use crate::line::network::Network;
use crate::transient::{STEPS_PER_EDGE, STEP_CEILING};

pub const TEMPLATE: &str = include_str!("../../decks/glitch.sp");

/// victim receiver input
pub const FAR_NODE: &str = "vfar";
/// victim receiver output
pub const OUTPUT_NODE: &str = "rxout";
/// quiet time before the aggressor edges
pub const LEAD_S: f64 = 100e-12;
/// slew over full edge, 20 to 80%
pub const SLEW_SPAN: f64 = 0.6;
/// slowest Elmore constants after the edge
pub const SETTLING_CONSTANTS: f64 = 5.0;

/// a net's line at one corner, a victim state and a slew
#[derive(Clone, Copy, Debug)]
pub struct Case<'a> {
    pub net: &'a Net,
    pub network: &'a Network,
    /// line subcircuit file
    pub line: &'a Path,
    pub subcircuit: &'a str,
    pub state: State,
    pub corner: &'a Corner,
    pub slew_ps: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CaseText {
    pub text: String,
    pub edge_s: f64,
    pub stop_s: f64,
    pub max_step_s: f64,
    pub slowest_elmore_s: f64,
}

impl CaseText {
    pub fn options(&self) -> crate::transient::Options {
        crate::transient::Options { stop: self.stop_s, max_step: self.max_step_s }
    }
}

pub fn render(case: &Case) -> Result<CaseText> {
    let Case { net, network, state, corner, slew_ps, .. } = *case;
    let context = || format!("glitch case {} held {} at {}", net.name, state.label(), corner.name);
    if !(slew_ps > 0.0 && slew_ps.is_finite()) {
        bail!("{}: slew {slew_ps} ps is not a positive time", context());
    }
    if network.name != net.name || network.corner != corner.name {
        bail!("{}: the line is net {} at {}", context(), network.name, network.corner);
    }
    let line = std::fs::canonicalize(case.line).with_context(|| format!("{}: cannot find the line subcircuit {}", context(), case.line.display()))?;
    let line = include_path(&line).with_context(context)?;
    let ends = net.wire_ends();
    if network.wires.len() != ends.len() {
        bail!("{}: the line has {} wires and the net {}", context(), network.wires.len(), ends.len());
    }
    for (wire, end) in network.wires.iter().zip(&ends) {
        if !PROJECT_DRIVERS.contains(&end.driver.as_str()) || !PROJECT_RECEIVERS.contains(&end.receiver.as_str()) {
            bail!(
                "{}: wire {} has driver {} and receiver {}, and a glitch case takes drivers {} and receivers {}",
                context(),
                wire.name,
                end.driver,
                end.receiver,
                PROJECT_DRIVERS.join(", "),
                PROJECT_RECEIVERS.join(", ")
            );
        }
        if wire.driver_cell != end.driver || wire.receiver_cell != end.receiver {
            bail!("{}: wire {} of the line has cells {} and {}, and the net {} and {}", context(), wire.name, wire.driver_cell, wire.receiver_cell, end.driver, end.receiver);
        }
    }

    let edge_s = slew_ps * 1e-12 / SLEW_SPAN;
    let slowest_elmore_s = network.slowest_elmore(net).with_context(context)?;
    let stop_s = LEAD_S + edge_s + SETTLING_CONSTANTS * slowest_elmore_s;
    let max_step_s = (edge_s / STEPS_PER_EDGE).min(STEP_CEILING);

    // quiet and ramp levels
    let (quiet, moving) = match state {
        State::Low => ("{vdd}", ["{vdd}", "0"]),
        State::High => ("0", ["0", "{vdd}"]),
    };
    let mut inputs = Vec::new();
    let mut drivers = Vec::new();
    let mut receivers = Vec::new();
    let mut ports = Vec::new();
    for (index, (wire, end)) in network.wires.iter().zip(&ends).enumerate() {
        let name = &wire.name;
        let (far, output) = if index == 0 { (FAR_NODE.to_string(), OUTPUT_NODE.to_string()) } else { (format!("{name}_far"), format!("{name}_out")) };
        if index == 0 {
            inputs.push(format!("v{name} {name}_in 0 dc {quiet}"));
        } else {
            let [from, to] = moving;
            inputs.push(format!("v{name} {name}_in 0 pwl(0 {from} {LEAD_S:e} {from} {:e} {to})", LEAD_S + edge_s));
        }
        drivers.push(format!("xdrv_{name} {name}_in {name}_near vdd 0 {}", end.driver));
        receivers.push(format!("xrx_{name} {far} {output} vdd 0 {}", end.receiver));
        receivers.push(format!("cload_{name} {output} 0 {RECEIVER_LOAD_F:e}"));
        ports.extend([format!("{name}_near"), far]);
    }

    let fields = [
        ("net", net.name.clone()),
        ("state", state.label().to_string()),
        ("slew", format!("{slew_ps}")),
        ("corner", corner.name.to_string()),
        ("vdd", format!("{}", corner.vdd)),
        ("line", line),
        ("inputs", inputs.join("\n")),
        ("drivers", drivers.join("\n")),
        ("line_instance", format!("xline {} {}", ports.join(" "), case.subcircuit)),
        ("receivers", receivers.join("\n")),
    ];
    let text = crate::deck::fill("decks/glitch.sp", TEMPLATE, &fields)?;
    Ok(CaseText { text, edge_s, stop_s, max_step_s, slowest_elmore_s })
}

/// case lines between the header and cells and the control block
pub fn run_deck(case: &str, header: &str, netlists: &[&Path], control: &str) -> Result<String> {
    let mut lines = case.lines();
    let title = lines.next().context("the case deck is empty")?;
    let body: Vec<&str> = lines.collect();
    let last = body.iter().rposition(|line| !line.trim().is_empty());
    let Some(last) = last.filter(|last| body[*last].trim().eq_ignore_ascii_case(".end")) else {
        bail!("the case deck does not end in .end");
    };
    if control.lines().any(|line| line.trim().eq_ignore_ascii_case(".end")) {
        bail!("the control block holds .end, which the run deck adds after it");
    }
    if let (Some(header_vdd), Some(case_vdd)) = (supply(header), supply(case)) {
        if header_vdd != case_vdd {
            bail!("the corner header sets vdd to {header_vdd} V and the case deck to {case_vdd} V");
        }
    }

    let mut text = format!("{title}\n{}\n", header.trim_end());
    for netlist in netlists {
        text.push_str(&format!(".include \"{}\"\n", include_path(netlist)?));
    }
    for line in &body[..last] {
        text.push_str(line);
        text.push('\n');
    }
    text.push_str(control.trim_end());
    text.push_str("\n.end\n");
    Ok(text)
}

fn supply(text: &str) -> Option<f64> {
    text.lines().filter_map(|line| line.trim().strip_prefix(".param vdd=")).filter_map(|value| value.trim().parse().ok()).last()
}

/// absolute and without blanks or quotes, so that ngspice and anrc read it alike
pub fn include_path(path: &Path) -> Result<String> {
    let Some(text) = path.to_str() else { bail!("path {} is not UTF-8", path.display()) };
    if !path.is_absolute() {
        bail!("path {text} is not absolute");
    }
    if text.contains(|character: char| character.is_whitespace() || character == '"' || character == '\'') {
        bail!("path {text:?} holds a blank or a quote, which an .include cannot carry");
    }
    Ok(text.to_string())
}
