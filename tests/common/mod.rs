#![allow(dead_code)]

use anrc::liberty::cells;
use anrc::liberty::characterise::{ArcTables, Characterised, Edges, Library, PinCapacitance, Plan};
use anrc::liberty::grid::Table;

/// 0.012 ns is the first transition, so the earliest delay there is -0.01 ns
pub fn table(offset: f64) -> Table {
    Table {
        index_1: vec![0.012, 0.1, 1.5],
        index_2: vec![0.0005, 0.01, 0.13],
        values: vec![vec![0.05 + offset, 0.1 + offset, 1.2 + offset], vec![0.07 + offset, 0.12 + offset, 1.25 + offset], vec![0.3 + offset, 0.4 + offset, 1.5 + offset]],
    }
}

pub fn start() -> (Vec<f64>, Vec<f64>) {
    (vec![0.012, 1.5], vec![0.0005, 0.13])
}

pub fn arc_tables(arc: cells::Arc) -> ArcTables {
    ArcTables {
        arc,
        cell_rise: table(0.0),
        cell_fall: table(0.01),
        rise_transition: table(0.02),
        fall_transition: table(0.03),
        rise_power: table(-0.04),
        fall_power: table(-0.5),
        start: start(),
        worst_between_ratio: 0.5,
        points: 13,
    }
}

/// a library of made-up figures, in the writer's own form
pub fn made_up() -> Library {
    let mut cells = Vec::new();
    for cell in cells::catalogue() {
        let arcs = cell.arcs().into_iter().map(arc_tables).collect();
        let pins = cell.inputs.iter().map(|pin| PinCapacitance { pin: pin.clone(), rise_pf: 0.0021, fall_pf: 0.0019 }).collect();
        let leakage = cell.states().iter().map(|levels| (cell.when(levels), 0.002)).collect();
        cells.push(Characterised { name: cell.name.clone(), area_um2: 3.7536, pins, leakage, arcs });
    }
    Library { corner: "tt".into(), operating_conditions: "tt_025C_1v80".into(), vdd: 1.8, temp: 25.0, cells, runs: 0 }
}

pub fn edges() -> Edges {
    Edges { input: "a".into(), output: "x".into(), vdd: 1.8, rising_first: true }
}

/// the plan of the buf_1 run in tests/cases/liberty
pub fn plan() -> Plan {
    Plan::plain(0.05 / 3.0, 0.8166666666666668, 0.00025)
}

pub fn printed() -> String {
    std::fs::read_to_string("tests/cases/liberty/buf_1_run.txt").unwrap()
}
