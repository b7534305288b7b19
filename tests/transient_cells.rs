use std::sync::Arc;

use anrc::devices::table::{Axis, CellTables, Table};
use anrc::transient::measure::{peak, width_at_half};
use anrc::transient::{run, run_with, Circuit, Limits, Options, TableCell, Wave};

const VDD: f64 = 1.8;

fn table(cell: &str, quantity: &str, value: impl Fn(f64, f64) -> f64) -> Table {
    let axis = Axis::span(VDD);
    let values = (0..axis.count).flat_map(|row| (0..axis.count).map(move |column| (row, column))).map(|(row, column)| value(axis.value(row), axis.value(column))).collect();
    Table { cell: cell.to_string(), quantity: quantity.to_string(), vin: axis.clone(), vout: axis, values }
}

fn cell(name: &str, current: impl Fn(f64, f64) -> f64, charge: impl Fn(f64, f64) -> f64) -> Arc<TableCell> {
    let tables = CellTables {
        cell: name.to_string(),
        corner: "tt".to_string(),
        vdd: VDD,
        temp: 25.0,
        extrapolated: false,
        current: table(name, "i_out", current),
        q_in: table(name, "q_in", |_, _| 0.0),
        q_out: table(name, "q_out", charge),
    };
    TableCell::shared(&tables).unwrap()
}

/// victim held at ground through `hold`, an aggressor ramped rail to rail through a coupling capacitor
fn coupled(hold: impl FnOnce(&mut Circuit), ground: f64, coupling: f64, edge: f64) -> Circuit {
    let mut circuit = Circuit::new();
    circuit.source("vaggressor", "aggressor", "0", Wave::Pwl(vec![(0.0, 0.0), (100e-12, 0.0), (100e-12 + edge, VDD)]));
    circuit.capacitor("ccouple", "aggressor", "victim", coupling);
    circuit.capacitor("cground", "victim", "0", ground);
    hold(&mut circuit);
    circuit
}

/// peak and width at half of v' = (Cc s - v/R)/(Cc + Cg) under a ramp of slope s and length T
fn closed_form(resistance: f64, ground: f64, coupling: f64, edge: f64) -> (f64, f64) {
    let tau = resistance * (ground + coupling);
    let settled = resistance * coupling * VDD / edge;
    let peak = settled * (1.0 - (-edge / tau).exp());
    let rise = -tau * (1.0 - peak / (2.0 * settled)).ln();
    let fall = edge + tau * 2f64.ln();
    (peak, fall - rise)
}

fn glitch(circuit: &Circuit, stop: f64) -> (f64, f64) {
    let waves = run(circuit, &Options { stop, max_step: 1e-12 }, &["victim"]).unwrap();
    let victim = waves.node("victim").unwrap();
    let (_, top) = peak(&waves.time, victim, 0.0);
    (top, width_at_half(&waves.time, victim, 0.0).unwrap())
}

#[test]
fn resistor_driver_matches_the_closed_form() {
    let (resistance, ground, coupling, edge) = (2000.0, 30e-15, 20e-15, 150e-12);
    let circuit = coupled(|circuit| circuit.resistor("rhold", "victim", "0", resistance), ground, coupling, edge);
    let (top, width) = glitch(&circuit, 2e-9);
    let (exact_peak, exact_width) = closed_form(resistance, ground, coupling, edge);
    eprintln!("peak {top} against {exact_peak} V, width {width:e} against {exact_width:e} s");
    assert!((top / exact_peak - 1.0).abs() < 0.005, "peak {top} against {exact_peak}");
    assert!((width / exact_width - 1.0).abs() < 0.005, "width {width} against {exact_width}");
}

#[test]
fn table_of_a_resistor_matches_the_closed_form() {
    let (resistance, ground, coupling, edge) = (2000.0, 30e-15, 20e-15, 150e-12);
    let model = cell("linear", move |_, vout| vout / resistance, |_, _| 0.0);
    let circuit = coupled(
        |circuit| {
            circuit.source("vhold", "hold", "0", Wave::Dc(VDD));
            circuit.cell("xhold", model, "hold", "victim");
        },
        ground,
        coupling,
        edge,
    );
    let (top, width) = glitch(&circuit, 2e-9);
    let (exact_peak, exact_width) = closed_form(resistance, ground, coupling, edge);
    eprintln!("peak {top} against {exact_peak} V, width {width:e} against {exact_width:e} s");
    assert!((top / exact_peak - 1.0).abs() < 0.005, "peak {top} against {exact_peak}");
    assert!((width / exact_width - 1.0).abs() < 0.005, "width {width} against {exact_width}");
}

#[test]
fn output_charge_of_a_table_acts_as_a_capacitor() {
    // the ground capacitor moved into the cell's q_out table must give the same glitch
    let (resistance, ground, coupling, edge) = (2000.0, 30e-15, 20e-15, 150e-12);
    let model = cell("linear", move |_, vout| vout / resistance, move |_, vout| ground * vout);
    let mut circuit = Circuit::new();
    circuit.source("vaggressor", "aggressor", "0", Wave::Pwl(vec![(0.0, 0.0), (100e-12, 0.0), (100e-12 + edge, VDD)]));
    circuit.capacitor("ccouple", "aggressor", "victim", coupling);
    circuit.source("vhold", "hold", "0", Wave::Dc(VDD));
    circuit.cell("xhold", model, "hold", "victim");
    let (top, width) = glitch(&circuit, 2e-9);
    let (exact_peak, exact_width) = closed_form(resistance, ground, coupling, edge);
    assert!((top / exact_peak - 1.0).abs() < 0.005, "peak {top} against {exact_peak}");
    assert!((width / exact_width - 1.0).abs() < 0.005, "width {width} against {exact_width}");
}

/// a held inverter-like cell whose current is steep in its output
fn nonlinear() -> Circuit {
    let model = cell("steep", |vin, vout| 1e-4 * (vout - (VDD - vin)).tanh() * (1.0 + vout * vout), |_, vout| 2e-15 * vout);
    let mut circuit = Circuit::new();
    circuit.source("vin", "in", "0", Wave::Pwl(vec![(0.0, 0.0), (100e-12, 0.0), (200e-12, VDD)]));
    circuit.cell("xsteep", model, "in", "out");
    circuit.capacitor("cload", "out", "0", 5e-15);
    circuit
}

#[test]
fn nonlinear_cell_converges_and_settles() {
    let waves = run(&nonlinear(), &Options { stop: 1e-9, max_step: 1e-12 }, &["out"]).unwrap();
    let out = waves.node("out").unwrap();
    assert!((out[0] - VDD).abs() < 1e-5, "starts at {}", out[0]);
    assert!(out.last().unwrap().abs() < 1e-3, "ends at {}", out.last().unwrap());
}

#[test]
fn newton_past_its_count_names_time_and_node() {
    let limits = Limits { iterations: 1, halvings: 0 };
    let message = format!("{:#}", run_with(&nonlinear(), &Options { stop: 1e-9, max_step: 1e-12 }, &limits, &["out"]).unwrap_err());
    assert!(message.contains("did not converge at"), "{message}");
    assert!(message.contains(" s ") && message.contains("node out"), "{message}");

    // two iterations converge on a step that halving has made small enough
    let limits = Limits { iterations: 3, halvings: 10 };
    run_with(&nonlinear(), &Options { stop: 300e-12, max_step: 1e-12 }, &limits, &["out"]).unwrap();
}

#[test]
fn query_outside_the_tables_names_cell_terminal_and_voltage() {
    let model = cell("linear", |_, vout| vout / 1000.0, |_, _| 0.0);
    let mut circuit = Circuit::new();
    circuit.source("vin", "in", "0", Wave::Pwl(vec![(0.0, 0.0), (100e-12, 0.0), (200e-12, 4.0)]));
    circuit.cell("xlinear", model, "in", "out");
    circuit.capacitor("cload", "out", "0", 5e-15);
    let message = format!("{:#}", run(&circuit, &Options { stop: 300e-12, max_step: 1e-12 }, &["out"]).unwrap_err());
    eprintln!("{message}");
    assert!(message.contains("cell linear") && message.contains("V_in = ") && message.contains("outside the table's -1.8 to 3.6 V"), "{message}");
    assert!(message.contains("xlinear"), "{message}");
}

#[test]
fn receiver_capacitance_must_be_positive() {
    use anrc::glitch::bench::receiver_capacitance;
    use anrc::glitch::State;
    let flat = cell("flat", |_, vout| vout / 1000.0, |_, _| 0.0);
    let message = format!("{:#}", receiver_capacitance(&flat, State::Low).unwrap_err());
    assert!(message.contains("cell flat") && message.contains("input capacitance"), "{message}");
}
