use super::network::{Network, Node};
use std::fmt::Write;

/// A SPEF name for a node: the wire's ends are its cells' pins, the rest NET:N.
pub fn spef_node(network: &Network, node: Node) -> String {
    let wire = &network.wires[node.wire].name;
    if node.node == 0 {
        format!("{wire}_drv:X")
    } else if node.node == network.sections {
        format!("{wire}_rcv:A")
    } else {
        format!("{wire}:{}", node.node)
    }
}

/// IEEE 1481 SPEF of the network, each coupling capacitor listed in both nets.
pub fn spef(network: &Network, design: &str) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "*SPEF \"IEEE 1481-1998\"");
    let _ = writeln!(text, "*DESIGN \"{design}\"");
    let _ = writeln!(text, "*DATE \"\"");
    let _ = writeln!(text, "*VENDOR \"anrc\"");
    let _ = writeln!(text, "*PROGRAM \"anrc line\"");
    let _ = writeln!(text, "*VERSION \"{}\"", env!("CARGO_PKG_VERSION"));
    let _ = writeln!(text, "*DESIGN_FLOW \"PIN_CAP NONE\"");
    let _ = writeln!(text, "*DIVIDER /");
    let _ = writeln!(text, "*DELIMITER :");
    let _ = writeln!(text, "*BUS_DELIMITER [ ]");
    let _ = writeln!(text, "*T_UNIT 1 PS");
    let _ = writeln!(text, "*C_UNIT 1 FF");
    let _ = writeln!(text, "*R_UNIT 1 OHM");
    let _ = writeln!(text, "*L_UNIT 1 HENRY");
    for (index, wire) in network.wires.iter().enumerate() {
        let mine = |node: &Node| node.wire == index;
        let capacitors: Vec<(Node, Option<Node>, f64)> = network
            .capacitors
            .iter()
            .filter_map(|capacitor| match capacitor.other {
                None if mine(&capacitor.node) => Some((capacitor.node, None, capacitor.farads)),
                Some(other) if mine(&capacitor.node) => Some((capacitor.node, Some(other), capacitor.farads)),
                Some(other) if mine(&other) => Some((other, Some(capacitor.node), capacitor.farads)),
                _ => None,
            })
            .collect();
        let total: f64 = capacitors.iter().map(|(_, _, farads)| farads).sum();
        let _ = writeln!(text, "\n*D_NET {} {}", wire.name, femto(total));
        let _ = writeln!(text, "*CONN");
        let _ = writeln!(text, "*I {}_drv:X O *D {}", wire.name, wire.driver_cell);
        let _ = writeln!(text, "*I {}_rcv:A I *D {}", wire.name, wire.receiver_cell);
        let _ = writeln!(text, "*CAP");
        for (number, (node, other, farads)) in capacitors.iter().enumerate() {
            match other {
                None => {
                    let _ = writeln!(text, "{} {} {}", number + 1, spef_node(network, *node), femto(*farads));
                }
                Some(other) => {
                    let _ = writeln!(text, "{} {} {} {}", number + 1, spef_node(network, *node), spef_node(network, *other), femto(*farads));
                }
            }
        }
        let _ = writeln!(text, "*RES");
        for (number, resistor) in network.resistors.iter().filter(|resistor| mine(&resistor.from)).enumerate() {
            let _ = writeln!(text, "{} {} {} {:.9e}", number + 1, spef_node(network, resistor.from), spef_node(network, resistor.to), resistor.ohms);
        }
        let _ = writeln!(text, "*END");
    }
    text
}

fn femto(farads: f64) -> String {
    format!("{:.9e}", farads * 1e15)
}

/// The network as a SPICE subcircuit whose ports are each wire's two ends.
pub fn spice(network: &Network, subcircuit: &str) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "* net {} at {}, {} pi sections over {} um, written by anrc line",
        network.name, network.corner, network.sections, network.length_um
    );
    let _ = writeln!(text, ".subckt {subcircuit} {}", network.ports().join(" "));
    for (index, resistor) in network.resistors.iter().enumerate() {
        let _ = writeln!(text, "r{index} {} {} {:.9e}", network.spice_node(resistor.from), network.spice_node(resistor.to), resistor.ohms);
    }
    for (index, capacitor) in network.capacitors.iter().enumerate() {
        let other = capacitor.other.map(|other| network.spice_node(other)).unwrap_or_else(|| "0".to_string());
        let _ = writeln!(text, "c{index} {} {other} {:.9e}", network.spice_node(capacitor.node), capacitor.farads);
    }
    let _ = writeln!(text, ".ends {subcircuit}");
    text
}
