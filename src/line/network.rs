use super::net::{Net, PerLength};
use crate::transient::Circuit;
use anyhow::{bail, Result};

/// A wire of the network and the cells at its ends, as SPEF's *CONN names them.
#[derive(Clone, Debug, PartialEq)]
pub struct Wire {
    pub name: String,
    pub driver_cell: String,
    pub receiver_cell: String,
}

/// Node `node` of wire `wire`, 0 at the driver and `sections` at the receiver.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Node {
    pub wire: usize,
    pub node: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Resistor {
    pub from: Node,
    pub to: Node,
    pub ohms: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub node: Node,
    /// None for a capacitor to ground
    pub other: Option<Node>,
    pub farads: f64,
}

/// A coupled RC line as pi sections, the one structure behind the SPEF, the SPICE
/// subcircuit and anrc's own transient runs.
#[derive(Clone, Debug, PartialEq)]
pub struct Network {
    pub name: String,
    pub corner: String,
    pub length_um: f64,
    pub sections: usize,
    pub wires: Vec<Wire>,
    pub resistors: Vec<Resistor>,
    pub capacitors: Vec<Capacitor>,
}

impl Network {
    /// K pi sections: R/K in series, half of each section's ground and coupling capacitance at either end.
    pub fn ladder(net: &Net, per: &PerLength, sections: usize) -> Result<Network> {
        if sections == 0 {
            bail!("net {}: a line needs at least one section", net.name);
        }
        let count = per.names.len();
        let ends = net.wire_ends();
        if count != ends.len() || per.resistance.len() != count || per.ground.len() != count {
            bail!("net {}: the per-length figures hold {count} wires and the net {}", net.name, ends.len());
        }
        let wires: Vec<Wire> = per
            .names
            .iter()
            .zip(&ends)
            .map(|(name, ends)| Wire { name: name.clone(), driver_cell: ends.driver.clone(), receiver_cell: ends.receiver.clone() })
            .collect();
        let scale = net.length_um / sections as f64;
        let weight = |node: usize| if node == 0 || node == sections { 0.5 } else { 1.0 };
        let mut resistors = Vec::new();
        let mut capacitors = Vec::new();
        for wire in 0..count {
            for node in 0..sections {
                resistors.push(Resistor { from: Node { wire, node }, to: Node { wire, node: node + 1 }, ohms: per.resistance[wire] * scale });
            }
            for node in 0..=sections {
                capacitors.push(Capacitor { node: Node { wire, node }, other: None, farads: per.ground[wire] * 1e-18 * scale * weight(node) });
            }
        }
        for first in 0..count {
            for second in first + 1..count {
                let coupling = 0.5 * (per.coupling[first][second] + per.coupling[second][first]);
                if coupling <= 0.0 {
                    continue;
                }
                for node in 0..=sections {
                    capacitors.push(Capacitor {
                        node: Node { wire: first, node },
                        other: Some(Node { wire: second, node }),
                        farads: coupling * 1e-18 * scale * weight(node),
                    });
                }
            }
        }
        Ok(Network { name: net.name.clone(), corner: per.corner.clone(), length_um: net.length_um, sections, wires, resistors, capacitors })
    }

    pub fn wire(&self, name: &str) -> Option<usize> {
        self.wires.iter().position(|wire| wire.name == name)
    }

    /// Total ground capacitance of one wire (F).
    pub fn ground_total(&self, wire: usize) -> f64 {
        self.capacitors.iter().filter(|capacitor| capacitor.other.is_none() && capacitor.node.wire == wire).map(|capacitor| capacitor.farads).sum()
    }

    /// Total coupling capacitance between two wires (F).
    pub fn coupling_total(&self, first: usize, second: usize) -> f64 {
        self.capacitors
            .iter()
            .filter(|capacitor| match capacitor.other {
                Some(other) => (capacitor.node.wire == first && other.wire == second) || (capacitor.node.wire == second && other.wire == first),
                None => false,
            })
            .map(|capacitor| capacitor.farads)
            .sum()
    }

    /// slowest wire's Elmore constant, its driver and line resistance over all its capacitance and its receiver's (s)
    pub fn slowest_elmore(&self, net: &Net) -> Result<f64> {
        let mut slowest: f64 = 0.0;
        for (index, end) in net.wire_ends().iter().enumerate() {
            let touches = |node: &Node| node.wire == index;
            let capacitance: f64 = self
                .capacitors
                .iter()
                .filter(|capacitor| touches(&capacitor.node) || capacitor.other.as_ref().is_some_and(touches))
                .map(|capacitor| capacitor.farads)
                .sum::<f64>()
                + end.receiver_ff * 1e-15;
            slowest = slowest.max((end.driver_ohm + self.resistance_total(index)) * capacitance);
        }
        if !(slowest > 0.0 && slowest.is_finite()) {
            bail!("net {}: the line has no time constant ({slowest:e} s)", net.name);
        }
        Ok(slowest)
    }

    pub fn resistance_total(&self, wire: usize) -> f64 {
        self.resistors.iter().filter(|resistor| resistor.from.wire == wire).map(|resistor| resistor.ohms).sum()
    }

    /// Node name in SPICE and in anrc's own circuits (victim_0 .. victim_K).
    pub fn spice_node(&self, node: Node) -> String {
        format!("{}_{}", self.wires[node.wire].name, node.node)
    }

    /// The subcircuit's ports: each wire's driver end, then its receiver end.
    pub fn ports(&self) -> Vec<String> {
        let mut ports = Vec::new();
        for wire in 0..self.wires.len() {
            ports.push(self.spice_node(Node { wire, node: 0 }));
            ports.push(self.spice_node(Node { wire, node: self.sections }));
        }
        ports
    }

    /// Adds the line's elements to a circuit, nodes named as in SPICE.
    pub fn add_to(&self, circuit: &mut Circuit) {
        for (index, resistor) in self.resistors.iter().enumerate() {
            circuit.resistor(&format!("rline{index}"), &self.spice_node(resistor.from), &self.spice_node(resistor.to), resistor.ohms);
        }
        for (index, capacitor) in self.capacitors.iter().enumerate() {
            let other = capacitor.other.map(|other| self.spice_node(other)).unwrap_or_else(|| "0".to_string());
            circuit.capacitor(&format!("cline{index}"), &self.spice_node(capacitor.node), &other, capacitor.farads);
        }
    }
}

impl Network {
    /// Each wire as one node: a milliohm in series and all of its capacitance, coupling included,
    /// to ground, as a path without the wire's own delay.
    pub fn lumped(&self) -> Network {
        let count = self.wires.len();
        let mut resistors = Vec::new();
        let mut capacitors = Vec::new();
        for wire in 0..count {
            resistors.push(Resistor { from: Node { wire, node: 0 }, to: Node { wire, node: 1 }, ohms: 1e-3 });
            let coupling: f64 = (0..count).filter(|other| *other != wire).map(|other| self.coupling_total(wire, other)).sum();
            capacitors.push(Capacitor { node: Node { wire, node: 0 }, other: None, farads: self.ground_total(wire) + coupling });
        }
        Network { sections: 1, resistors, capacitors, ..self.clone() }
    }
}
