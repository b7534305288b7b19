use super::net::{Net, PerLength};
use super::network::{Network, Node};
use crate::cache;
use crate::transient::{self, measure, Circuit, Options, Wave};
use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};

/// far-end glitch peak, absolute, because 1% of a 1.8 V glitch is more than the whole peak bound
pub const PEAK_TOLERANCE_V: f64 = 2e-3;
pub const RELATIVE_TOLERANCE: f64 = 0.01;
pub const MAX_SECTIONS: usize = 32;

/// Far-end figures of one line: glitch peak and width with the aggressors switching, 50% delay with the victim switching.
#[derive(Clone, Copy, Debug, Serialize, Deserialize, PartialEq)]
pub struct Figures {
    pub peak_v: f64,
    pub width_s: f64,
    pub delay_s: f64,
}

impl Figures {
    pub fn meets(&self, distributed: &Figures) -> bool {
        (self.peak_v - distributed.peak_v).abs() <= PEAK_TOLERANCE_V
            && (self.width_s - distributed.width_s).abs() <= RELATIVE_TOLERANCE * distributed.width_s.abs()
            && (self.delay_s - distributed.delay_s).abs() <= RELATIVE_TOLERANCE * distributed.delay_s.abs()
    }
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Choice {
    pub sections: usize,
    /// no count up to the cap met the tolerances, so the cap was taken
    pub capped: bool,
    pub distributed: Figures,
    pub reduced: Figures,
}

/// The smallest K whose figures meet the distributed line's, or the cap.
pub fn choose(distributed: &Figures, mut figures_at: impl FnMut(usize) -> Result<Figures>) -> Result<Choice> {
    let mut last = None;
    for sections in 1..=MAX_SECTIONS {
        let reduced = figures_at(sections)?;
        if reduced.meets(distributed) {
            return Ok(Choice { sections, capped: false, distributed: *distributed, reduced });
        }
        last = Some(reduced);
    }
    let reduced = last.expect("the cap is at least one section");
    Ok(Choice { sections: MAX_SECTIONS, capped: true, distributed: *distributed, reduced })
}

/// The aggressor ramp (or the victim's, for the delay) and the supply.
#[derive(Clone, Copy, Debug)]
pub struct Drive {
    pub vdd: f64,
    /// 20 to 80% edge
    pub slew_ps: f64,
}

const START_S: f64 = 20e-12;

/// One line's figures in anrc's linear core, drivers as Thevenin resistances and receivers as capacitors.
pub fn figures(net: &Net, network: &Network, drive: &Drive) -> Result<Figures> {
    let (glitch, stop) = run(net, network, drive, false)?;
    let far = glitch.node(&network.spice_node(Node { wire: 0, node: network.sections }))?;
    let (_, peak_v) = measure::peak(&glitch.time, far, 0.0);
    let width_s = measure::width_at_half(&glitch.time, far, 0.0)
        .with_context(|| format!("net {}: the far-end glitch does not fall back through half its peak within {:.3e} s", net.name, stop))?;
    let (switching, _) = run(net, network, drive, true)?;
    let far = switching.node(&network.spice_node(Node { wire: 0, node: network.sections }))?;
    let edge = drive.slew_ps * 1e-12 / 0.6;
    let arrival = measure::crossing(&switching.time, far, 0.5 * drive.vdd, true, START_S)
        .with_context(|| format!("net {}: the victim's far end does not reach half the supply within {:.3e} s", net.name, stop))?;
    Ok(Figures { peak_v, width_s, delay_s: arrival - (START_S + 0.5 * edge) })
}

/// With `victim_switches` the victim rises and the aggressors stay low, otherwise every aggressor rises.
fn run(net: &Net, network: &Network, drive: &Drive, victim_switches: bool) -> Result<(transient::Waveforms, f64)> {
    let edge = drive.slew_ps * 1e-12 / 0.6;
    let ends = net.wire_ends();
    let mut circuit = Circuit::new();
    network.add_to(&mut circuit);
    for (index, wire) in network.wires.iter().enumerate() {
        let first = network.spice_node(Node { wire: index, node: 0 });
        let last = network.spice_node(Node { wire: index, node: network.sections });
        let switching = (index == 0) == victim_switches;
        let source = format!("{}_source", wire.name);
        let wave = if switching { Wave::Pwl(vec![(0.0, 0.0), (START_S, 0.0), (START_S + edge, drive.vdd)]) } else { Wave::Dc(0.0) };
        circuit.source(&format!("v{}", wire.name), &source, "0", wave);
        circuit.resistor(&format!("rdrive{}", wire.name), &source, &first, ends[index].driver_ohm);
        circuit.capacitor(&format!("cload{}", wire.name), &last, "0", ends[index].receiver_ff * 1e-15);
    }
    let slowest = network.slowest_elmore(net)?;
    let stop = START_S + edge + 12.0 * slowest;
    let probe = network.spice_node(Node { wire: 0, node: network.sections });
    let waveforms = transient::run(&circuit, &Options { stop, max_step: stop / 2000.0 }, &[&probe])
        .with_context(|| format!("net {} with {} sections", net.name, network.sections))?;
    Ok((waveforms, stop))
}

/// K for one net, corner and slew, cached by their hash.
pub fn sections(net: &Net, per: &PerLength, drive: &Drive) -> Result<Choice> {
    let key = cache_key(net, per, drive)?;
    if let Some(choice) = cache::load::<Choice>("line", &key) {
        return Ok(choice);
    }
    let distributed = figures(net, &Network::ladder(net, per, net.segments)?, drive)?;
    let choice = choose(&distributed, |sections| figures(net, &Network::ladder(net, per, sections)?, drive))?;
    cache::store("line", &key, &choice)?;
    Ok(choice)
}

pub fn cache_key(net: &Net, per: &PerLength, drive: &Drive) -> Result<String> {
    let net_text = serde_json::to_string(net)?;
    let per_text = serde_json::to_string(per)?;
    Ok(cache::sha256_hex(&[
        b"line sections 1",
        net_text.as_bytes(),
        per_text.as_bytes(),
        per.corner.as_bytes(),
        &drive.vdd.to_le_bytes(),
        &drive.slew_ps.to_le_bytes(),
    ]))
}
