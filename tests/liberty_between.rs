use anrc::corner::Corner;
use anrc::kit::Kit;
use anrc::liberty::grid::{error_ratio, Table};
use anrc::liberty::read::{read_liberty, Group};
use anrc::liberty::{cells, characterise, setup};
use std::path::{Path, PathBuf};

const LIBRARY: &str = "lib/anrc_sky130_fd_sc_hd__tt.lib";

/// cell, table, input transition (ns) and load (pF), each between grid points off the grid cell's centre
const POINTS: [(&str, &str, f64, f64); 3] = [
    ("sky130_fd_sc_hd__buf_8", "cell_rise", 4.84, 0.0265),
    ("sky130_fd_sc_hd__buf_8", "cell_rise", 4.80, 0.0955),
    ("sky130_fd_sc_hd__nand2_1", "cell_fall", 0.430, 0.00573),
];

/// signoff's tt header with the kit root of this machine
fn header() -> PathBuf {
    let folder = std::env::temp_dir().join(format!("anrc-liberty-between-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let kit = Kit::from_env("sky130A").unwrap();
    let text = std::fs::read_to_string("tests/fixtures/paths_spice/header_tt.spice").unwrap();
    let path = folder.join("header_tt.spice");
    std::fs::write(&path, text.replace("/opt/pdk/sky130A", &kit.root.display().to_string())).unwrap();
    path
}

fn numbers(values: &[String]) -> Vec<f64> {
    values.iter().flat_map(|row| row.split(',')).map(|value| value.trim().parse::<f64>().unwrap()).collect()
}

/// a timing table of the cell's arc from pin A, as the library holds it
fn table(library: &Group, cell: &str, kind: &str) -> Table {
    let cell = library.groups_of("cell").find(|group| group.arguments == [cell]).unwrap();
    let output = cell.groups_of("pin").find(|pin| matches!(pin.attribute("direction"), Some([direction]) if direction == "output")).unwrap();
    let timing = output.groups_of("timing").find(|timing| matches!(timing.attribute("related_pin"), Some([pin]) if pin == "A")).unwrap();
    let group = timing.groups_of(kind).next().unwrap();
    let index_1 = numbers(group.attribute("index_1").unwrap());
    let index_2 = numbers(group.attribute("index_2").unwrap());
    let flat = numbers(group.attribute("values").unwrap());
    let values: Vec<Vec<f64>> = flat.chunks(index_2.len()).map(<[f64]>::to_vec).collect();
    let table = Table { index_1, index_2, values };
    table.check(kind).unwrap();
    table
}

#[test]
fn the_tt_tables_hold_off_the_centres_of_their_grid_cells() {
    let text = std::fs::read_to_string(LIBRARY).unwrap();
    let library = read_liberty(LIBRARY, &text).unwrap();
    let header = header();
    let netlist = std::fs::canonicalize("tests/fixtures/liberty/cells_tt.spice").unwrap();
    let mut names: Vec<String> = POINTS.iter().map(|(cell, ..)| cell.to_string()).collect();
    names.dedup();
    let setup = setup(&Kit::from_env("sky130A").unwrap(), &Corner::named("tt").unwrap(), &names, Path::new(&header), &netlist).unwrap();

    let mut misses = Vec::new();
    for (name, kind, transition, load) in POINTS {
        let cell: &cells::LibertyCell = setup.cells.iter().find(|cell| cell.name == name).unwrap();
        let (point, _) = characterise::probe(&setup, cell, transition, load).unwrap();
        let simulated = match kind {
            "cell_rise" => point.delay_rise,
            "cell_fall" => point.delay_fall,
            _ => unreachable!(),
        };
        let interpolated = table(&library, name, kind).at(transition, load).unwrap();
        let ratio = error_ratio(interpolated, simulated);
        eprintln!("{name} {kind} at {transition} ns, {load} pF: library {:.1} ps, ngspice {:.1} ps, {ratio:.3} of the bound", interpolated * 1e3, simulated * 1e3);
        assert!(ratio.is_finite(), "{name} {kind}: no error");
        if ratio > 1.0 {
            misses.push(format!("{name} {kind} at {transition} ns and {load} pF: {ratio:.3} of the bound"));
        }
    }
    assert!(misses.is_empty(), "past 5% or 2 ps between grid points: {misses:?}");
}
