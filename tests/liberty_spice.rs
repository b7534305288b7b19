use anrc::corner::Corner;
use anrc::kit::Kit;
use anrc::liberty::{cells, characterise, setup};
use std::path::{Path, PathBuf};
use std::process::Command;

const TRANSITION_NS: f64 = 0.1;
const LOAD_PF: f64 = 0.01;

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("anrc-liberty-spice-{name}-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// signoff's tt header with the kit root of this machine
fn header(folder: &Path) -> PathBuf {
    let kit = Kit::from_env("sky130A").unwrap();
    let text = std::fs::read_to_string("tests/fixtures/paths_spice/header_tt.spice").unwrap();
    let path = folder.join("header_tt.spice");
    std::fs::write(&path, text.replace("/opt/pdk/sky130A", &kit.root.display().to_string())).unwrap();
    path
}

/// the tt setup of the cells named, from a netlist
fn tt_setup(header: &Path, names: &[String], netlist: &Path) -> anyhow::Result<characterise::Setup> {
    setup(&Kit::from_env("sky130A").unwrap(), &Corner::named("tt").unwrap(), names, header, netlist)
}

fn netlist() -> PathBuf {
    std::fs::canonicalize("tests/fixtures/liberty/cells_tt.spice").unwrap()
}

/// ngspice in batch mode on a deck, returning what it printed
fn ngspice(folder: &Path, name: &str, deck: &str) -> String {
    let file = folder.join(format!("{name}.sp"));
    std::fs::write(&file, deck).unwrap();
    let output = Command::new("ngspice").arg("-b").arg(&file).current_dir(folder).output().unwrap();
    let printed = String::from_utf8_lossy(&[output.stdout, output.stderr].concat()).to_string();
    assert!(output.status.success(), "{printed}");
    printed
}

fn value(printed: &str, name: &str) -> f64 {
    anrc::ngspice::measure(printed, name).unwrap()
}

/// The cell's instance line: its inputs in order, then grounds, supplies and the output, as the kit's port order has them.
fn instance(cell: &cells::LibertyCell) -> String {
    let inputs: Vec<String> = cell.inputs.iter().map(|pin| pin.to_ascii_lowercase()).collect();
    format!("xdut {} 0 0 vpwr vpwr out {}", inputs.join(" "), cell.name)
}

/// The second simulation, written by hand: a ramp up at 1 ns and down at 11 ns, each followed by 10 ns
/// to settle, with the energy and charge summed over each 10 ns window.
fn by_hand(folder: &Path, header: &Path, cell: &cells::LibertyCell) -> (f64, f64, f64, f64) {
    let ramp = TRANSITION_NS / 0.6;
    let side: Vec<String> = cell.inputs.iter().skip(1).map(|pin| format!("v{} {} 0 1.8", pin.to_ascii_lowercase(), pin.to_ascii_lowercase())).collect();
    let deck = format!(
        "hand check of {name}\n.include \"{header}\"\n.include \"{netlist}\"\nvdd vpwr 0 1.8\nva a 0 pwl(0 0 1n 0 {up}n 1.8 11n 1.8 {down}n 0)\n{side}\n{instance}\ncl out 0 {load}p\n.control\ntran 0.5p 21n\nmeas tran supply_up integ i(vdd) from=1n to=11n\nmeas tran supply_down integ i(vdd) from=11n to=21n\nmeas tran pin_up integ i(va) from=1n to=11n\nmeas tran pin_down integ i(va) from=11n to=21n\n.endc\n.end\n",
        name = cell.name,
        header = header.display(),
        netlist = netlist().display(),
        up = 1.0 + ramp,
        down = 11.0 + ramp,
        side = side.join("\n"),
        instance = instance(cell),
        load = LOAD_PF,
    );
    let printed = ngspice(folder, &format!("{}_hand", cell.name), &deck);
    (value(&printed, "supply_up"), value(&printed, "supply_down"), value(&printed, "pin_up"), value(&printed, "pin_down"))
}

fn leakage_by_hand(folder: &Path, header: &Path, cell: &cells::LibertyCell, levels: &[bool]) -> f64 {
    let sources: Vec<String> = cell.inputs.iter().zip(levels).map(|(pin, high)| format!("v{} {} 0 {}", pin.to_ascii_lowercase(), pin.to_ascii_lowercase(), if *high { 1.8 } else { 0.0 })).collect();
    let deck = format!(
        "hand leakage of {name}\n.include \"{header}\"\n.include \"{netlist}\"\nvdd vpwr 0 1.8\n{sources}\n{instance}\n.control\noption gmin=1e-15\nop\nlet drawn = -i(vdd) * 1.8\nprint drawn\n.endc\n.end\n",
        name = cell.name,
        header = header.display(),
        netlist = netlist().display(),
        sources = sources.join("\n"),
        instance = instance(cell),
    );
    value(&ngspice(folder, &format!("{}_leak_{}", cell.name, cell.when(levels).replace(['!', '&'], "_")), &deck), "drawn") * 1e9
}

fn within(what: &str, ours: f64, theirs: f64, bound: f64) {
    let error = (ours - theirs).abs() / theirs.abs();
    eprintln!("{what}: anrc {ours:.5e}, by hand {theirs:.5e}, {:+.2}%", 100.0 * (ours - theirs) / theirs.abs());
    assert!(error <= bound, "{what}: anrc {ours:e} against {theirs:e} by hand, {:.2}% apart", 100.0 * error);
}

#[test]
fn energy_capacitance_and_leakage_agree_with_a_second_simulation_at_one_point_per_cell() {
    let folder = scratch("second");
    let header = header(&folder);
    let names: Vec<String> = cells::catalogue().iter().map(|cell| cell.name.clone()).collect();
    let setup = tt_setup(&header, &names, &netlist()).unwrap();
    for cell in &setup.cells {
        let (point, leakage) = characterise::probe(&setup, cell, TRANSITION_NS, LOAD_PF).unwrap();
        let (supply_up, supply_down, pin_up, pin_down) = by_hand(&folder, &header, cell);

        // the output rises on the input's rise for a buffer and on its fall otherwise; the load's CV² comes off that edge
        let load_energy = LOAD_PF * 1e-12 * 1.8 * 1.8;
        let (rising_supply, falling_supply) = if cell.output == "X" { (supply_up, supply_down) } else { (supply_down, supply_up) };
        let hand_rise_pj = (-rising_supply * 1.8 - load_energy) * 1e12;
        let hand_fall_pj = -falling_supply * 1.8 * 1e12;
        within(&format!("{} rise energy", cell.name), point.energy_rise, hand_rise_pj, 0.05);
        within(&format!("{} fall energy", cell.name), point.energy_fall, hand_fall_pj, 0.05);
        within(&format!("{} rise capacitance", cell.name), point.capacitance_rise, -pin_up / 1.8 * 1e12, 0.05);
        within(&format!("{} fall capacitance", cell.name), point.capacitance_fall, pin_down / 1.8 * 1e12, 0.05);

        for (levels, (when, power)) in cell.states().iter().zip(&leakage) {
            within(&format!("{} leakage at {when}", cell.name), *power, leakage_by_hand(&folder, &header, cell, levels), 0.10);
        }
    }
}

#[test]
fn the_characterisation_refuses_a_cell_without_capacitors() {
    let folder = scratch("plain");
    let header = header(&folder);
    let plain = folder.join("plain.spice");
    std::fs::write(&plain, ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n").unwrap();
    let error = tt_setup(&header, &["sky130_fd_sc_hd__inv_1".to_string()], &plain).unwrap_err().to_string();
    assert!(error.contains("holds no capacitor"), "{error}");
}

#[test]
fn the_command_refuses_a_wrong_corner_a_cell_the_kit_lacks_and_no_signoff_netlist() {
    let run = |arguments: &[&str], netlist: bool| {
        let mut command = Command::new(env!("CARGO_BIN_EXE_anrc"));
        command.arg("liberty").args(arguments).env_remove("SIGNOFF_NETLIST").env_remove("SIGNOFF_HEADER").env_remove("SIGNOFF_CORNER");
        if netlist {
            command.env("SIGNOFF_NETLIST", netlist_path()).env("SIGNOFF_HEADER", "tests/fixtures/paths_spice/header_tt.spice");
        }
        let output = command.output().unwrap();
        assert!(!output.status.success(), "{arguments:?}");
        String::from_utf8_lossy(&output.stderr).to_string()
    };
    assert!(run(&["--corner", "nokit"], false).contains("corner nokit is not one of tt, ss, ff"));
    assert!(run(&["--corner", "tt"], false).contains("no $SIGNOFF_NETLIST"));
    assert!(run(&[], false).contains("SIGNOFF_CORNER is not set"));
    let lacking = run(&["--corner", "tt", "--cells", "sky130_fd_sc_hd__nokit_1"], true);
    assert!(lacking.contains("sky130_fd_sc_hd__nokit_1 is not one that anrc characterises"), "{lacking}");
    let wrong = run(&["--corner", "ss"], true);
    assert!(wrong.contains("corner ss is 1.6 V at 100 C"), "{wrong}");
}

fn netlist_path() -> String {
    netlist().display().to_string()
}

#[test]
fn the_cache_key_follows_the_code_the_cells_the_decks_and_ngspice() {
    let folder = scratch("key");
    let header = header(&folder);
    let setup = tt_setup(&header, &["sky130_fd_sc_hd__nand2_1".to_string()], &netlist()).unwrap();
    let decks: Vec<String> = setup.cells.iter().map(|cell| characterise::render(&setup, cell).unwrap()).collect();
    let method: Vec<&str> = characterise::METHOD.to_vec();
    let key = |setup: &characterise::Setup, decks: &[String], method: &[&str], version: &str, init: &[u8]| characterise::cache_key_with(setup, decks, method, version, init).unwrap();
    let base = key(&setup, &decks, &method, "ngspice-45", b"");
    assert_eq!(base, key(&setup, &decks, &method, "ngspice-45", b""));

    // a change to the code that sets the side inputs, to the version, the init file, a deck or the cells
    let mut edited = method.clone();
    let cells_source = edited[2].replace("(other.clone(), true)", "(other.clone(), false)");
    assert_ne!(cells_source, edited[2]);
    edited[2] = &cells_source;
    assert_ne!(base, key(&setup, &decks, &edited, "ngspice-45", b""));
    assert_ne!(base, key(&setup, &decks, &method, "ngspice-44", b""));
    assert_ne!(base, key(&setup, &decks, &method, "ngspice-45", b"set ngbehavior=hsa\n"));
    let other_deck = vec![decks[0].replace("cload", "cload ")];
    assert_ne!(base, key(&setup, &other_deck, &method, "ngspice-45", b""));
    let mut other_setup = setup.clone();
    other_setup.cells[0].inputs.reverse();
    assert_ne!(base, key(&other_setup, &decks, &method, "ngspice-45", b""));
}
