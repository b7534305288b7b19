use anrc::corner::Corner;
use anrc::kit::Kit;
use anrc::liberty::cells::{self, kit_index, kit_liberty, lef_area, operating_conditions, Sense};
use anrc::liberty::characterise::{load_energy_pj, leakage_energy_pj};
use anrc::liberty::write::{liberty, number, Origin};
use anrc::liberty::{check_capacitors, library_path};
use std::path::{Path, PathBuf};
use std::process::Command;

mod common;
use common::made_up;

fn kit() -> Kit {
    Kit::from_env("sky130A").unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("anrc-liberty-{name}-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

#[test]
fn the_catalogue_gives_functions_arcs_and_states() {
    let nand = cells::named("sky130_fd_sc_hd__nand2_1").unwrap();
    assert_eq!(nand.function(), "(!A) | (!B)");
    let arcs = nand.arcs();
    assert_eq!(arcs.len(), 2);
    assert_eq!((arcs[0].pin.as_str(), arcs[0].sense), ("A", Sense::NegativeUnate));
    assert_eq!(arcs[0].side, vec![("B".to_string(), true)]);
    assert_eq!(arcs[1].side, vec![("A".to_string(), true)]);
    let whens: Vec<String> = nand.states().iter().map(|levels| nand.when(levels)).collect();
    assert_eq!(whens, ["!A&!B", "!A&B", "A&!B", "A&B"]);
    let outputs: Vec<bool> = nand.states().iter().map(|levels| nand.output_of(levels)).collect();
    assert_eq!(outputs, [true, true, true, false]);

    let buffer = cells::named("sky130_fd_sc_hd__buf_8").unwrap();
    assert_eq!((buffer.output.as_str(), buffer.function(), buffer.arcs()[0].sense), ("X", "(A)".to_string(), Sense::PositiveUnate));
    let inverter = cells::named("sky130_fd_sc_hd__inv_1").unwrap();
    assert_eq!((inverter.output.as_str(), inverter.function()), ("Y", "(!A)".to_string()));
    assert_eq!(cells::catalogue().len(), 5);
}

#[test]
fn a_cell_that_the_kit_lacks_or_anrc_does_not_characterise_is_refused() {
    for name in ["sky130_fd_sc_hd__nokit_1", "sky130_fd_sc_hd__buf_2", "nokit__buf_1", "buf_1", ""] {
        let error = cells::named(name).unwrap_err().to_string();
        assert!(error.contains("is not one that anrc characterises"), "{name}: {error}");
    }
    let text = std::fs::read_to_string(kit_liberty(&kit(), &Corner::named("tt").unwrap()).unwrap()).unwrap();
    let error = kit_index(&text, "kit.lib", "sky130_fd_sc_hd__nokit_1").unwrap_err().to_string();
    assert!(error.contains("has no cell sky130_fd_sc_hd__nokit_1"), "{error}");
    let lef = std::fs::read_to_string(cells::kit_lef(&kit())).unwrap();
    assert!(lef_area(&lef, "kit.lef", "sky130_fd_sc_hd__nokit_1").is_err());
}

#[test]
fn the_grid_starts_from_the_kit_index_at_every_corner() {
    for corner in ["tt", "ss", "ff"] {
        let corner = Corner::named(corner).unwrap();
        let path = kit_liberty(&kit(), &corner).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        for cell in cells::catalogue() {
            let (index_1, index_2) = kit_index(&text, &path.display().to_string(), &cell.name).unwrap();
            assert_eq!((index_1.len(), index_2.len()), (7, 7), "{} at {}", cell.name, corner.name);
            assert!(index_1[0] > 0.0 && index_2[0] > 0.0);
        }
    }
    assert_eq!(operating_conditions(&Corner::named("ff").unwrap()), "ff_n40C_1v95");
    assert_eq!(operating_conditions(&Corner::named("ss").unwrap()), "ss_100C_1v60");
    assert_eq!(operating_conditions(&Corner::named("tt").unwrap()), "tt_025C_1v80");
}

#[test]
fn a_garbled_kit_index_fails_naming_the_cell() {
    let good = "    cell (\"sky130_fd_sc_hd__buf_1\") {\n cell_rise (\"del_1_7_7\") {\n index_1(\"0.01, 0.02\");\n index_2(\"0.001, 0.002\");\n";
    assert_eq!(kit_index(good, "t.lib", "sky130_fd_sc_hd__buf_1").unwrap(), (vec![0.01, 0.02], vec![0.001, 0.002]));
    for (bad, says) in [
        (good.replace("0.02\"", "x\""), "index_1 holds"),
        (good.replace("index_2", "index_9"), "no index_2"),
        (good.replace("cell_rise", "cell_ris"), "no cell_rise"),
        (good.replace("0.002\");\n", "0.002"), "cut short"),
        (good.replace("0.02\"", "0.005\""), "does not rise"),
    ] {
        let error = kit_index(&bad, "t.lib", "sky130_fd_sc_hd__buf_1").unwrap_err().to_string();
        assert!(error.contains(says), "{says}: {error}");
    }
}

#[test]
fn areas_come_from_the_kit_lef() {
    let lef = std::fs::read_to_string(cells::kit_lef(&kit())).unwrap();
    // 1.38 by 2.72 um and 2.76 by 2.72 um in the LEF's SIZE lines
    assert!((lef_area(&lef, "lef", "sky130_fd_sc_hd__nand2_1").unwrap() - 3.7536).abs() < 1e-9);
    assert!((lef_area(&lef, "lef", "sky130_fd_sc_hd__buf_4").unwrap() - 7.5072).abs() < 1e-9);
    let garbled = "MACRO sky130_fd_sc_hd__buf_1\n  SIZE 1.38 BY ;\nEND sky130_fd_sc_hd__buf_1\n";
    assert!(lef_area(garbled, "lef", "sky130_fd_sc_hd__buf_1").unwrap_err().to_string().contains("SIZE W BY H"));
}

#[test]
fn load_and_leakage_energy_by_hand() {
    // 0.05 pF at 1.8 V: 0.05e-12 F times 3.24 V² is 0.162e-12 J
    assert!((load_energy_pj(0.05, 1.8) - 0.162).abs() < 1e-12);
    assert!((load_energy_pj(0.05, 1.6) - 0.128).abs() < 1e-12);
    // 2 nW over 10 ns is 2e-17 J
    assert!((leakage_energy_pj(2.0, 10.0) - 2e-5).abs() < 1e-15);
}

#[test]
fn a_subcircuit_with_no_capacitor_is_refused() {
    let folder = scratch("capacitors");
    let plain = folder.join("plain.spice");
    std::fs::write(&plain, ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nX0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n.ends\n.subckt other A\nC0 A 0 1f\n.ends\n").unwrap();
    let error = check_capacitors(&plain, "sky130_fd_sc_hd__buf_1").unwrap_err().to_string();
    assert!(error.contains("holds no capacitor") && error.contains("sky130_fd_sc_hd__buf_1"), "{error}");
    check_capacitors(Path::new("tests/fixtures/liberty/cells_tt.spice"), "sky130_fd_sc_hd__nand2_1").unwrap();
    assert!(check_capacitors(&folder.join("missing.spice"), "sky130_fd_sc_hd__buf_1").is_err());
}

#[test]
fn numbers_keep_seven_digits_without_exponents() {
    assert_eq!(number(0.0593383012), "0.0593383");
    assert_eq!(number(1.5), "1.5");
    assert_eq!(number(-0.00001234567891), "-0.00001234568");
    assert_eq!(number(-0.0), "0");
    assert_eq!(library_path("ss"), PathBuf::from("build/lib/ss/anrc_sky130_fd_sc_hd__ss.lib"));
}

fn origin() -> Origin {
    Origin {
        command: "target/release/anrc liberty at corner tt".into(),
        ngspice: "** ngspice-45 : Circuit level simulation program".into(),
        key: "46913a74695cfe45ceef65ac0ead61b7fa714d0becaacf0222a0a9413b040737".into(),
    }
}

#[test]
fn the_written_library_reads_in_opensta_and_yosys_without_a_warning() {
    let folder = scratch("reads");
    let text = liberty(&made_up(), "anrc_sky130_fd_sc_hd__tt", &origin()).unwrap();
    let path = folder.join("made_up.lib");
    std::fs::write(&path, &text).unwrap();
    assert!(text.contains("when : \"!A&B\";") && text.contains("default_operating_conditions : tt_025C_1v80;"));

    // the header names the run that made the file
    let header: Vec<&str> = text.lines().take(5).collect();
    assert_eq!(header[1], "/* command: target/release/anrc liberty at corner tt */");
    assert_eq!(header[2], "/* ngspice: ** ngspice-45 : Circuit level simulation program */");
    assert_eq!(header[3], "/* cache key: 46913a74695cfe45ceef65ac0ead61b7fa714d0becaacf0222a0a9413b040737 */");
    assert_eq!(header[4], "library (anrc_sky130_fd_sc_hd__tt) {");

    // limits are the last index values, on every pin and for the library
    assert_eq!(text.matches("\n  default_max_transition : 1.5;\n").count(), 1);
    let buffer = &text[text.find("cell (sky130_fd_sc_hd__buf_1)").unwrap()..text.find("cell (sky130_fd_sc_hd__buf_4)").unwrap()];
    let output = &buffer[buffer.find("pin (X)").unwrap()..buffer.find("timing ()").unwrap()];
    assert!(output.contains("max_capacitance : 0.13;") && output.contains("max_transition : 1.5;"), "{output}");
    let input = &buffer[buffer.find("pin (A)").unwrap()..buffer.find("pin (X)").unwrap()];
    assert!(input.contains("max_transition : 1.5;") && !input.contains("max_capacitance"), "{input}");
    assert_eq!(text.lines().filter(|line| line.trim() == "max_transition : 1.5;").count(), 6 + 5);

    let script = folder.join("read.tcl");
    std::fs::write(&script, format!("read_liberty {}\nputs read_done\n", path.display())).unwrap();
    let output = Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&script).output().unwrap();
    let printed = String::from_utf8_lossy(&[output.stdout, output.stderr].concat()).to_string();
    assert!(printed.contains("read_done") && !printed.contains("Warning") && !printed.contains("Error"), "{printed}");

    let output = Command::new("yosys").args(["-q", "-p"]).arg(format!("read_liberty -lib {}", path.display())).output().unwrap();
    let printed = String::from_utf8_lossy(&[output.stdout, output.stderr].concat()).to_string();
    assert!(output.status.success() && !printed.to_ascii_lowercase().contains("warning"), "{printed}");
}

#[test]
fn a_library_with_an_empty_cell_or_an_undecided_table_is_not_written() {
    let mut library = made_up();
    library.cells[2].arcs[0].cell_fall.values[1][1] = f64::NAN;
    let error = format!("{:#}", liberty(&library, "x", &origin()).unwrap_err());
    assert!(error.contains("sky130_fd_sc_hd__buf_8") && error.contains("not a number"), "{error}");
    let mut library = made_up();
    library.cells[0].leakage.clear();
    assert!(liberty(&library, "x", &origin()).is_err());
    let mut library = made_up();
    library.cells.clear();
    assert!(liberty(&library, "x", &origin()).is_err());
}

mod run {
    use super::common::{edges, plan, printed};
    use anrc::liberty::characterise::{Edges, Plan, Run};

    #[test]
    fn a_run_of_buf_1_reads_by_hand() {
        let Run::Done(point) = edges().read(&printed(), &plan(), 0.0005).unwrap() else { panic!("the run is not done") };
        assert!((point.delay_rise - 0.05366848).abs() < 1e-12 && (point.delay_fall - 0.06836247).abs() < 1e-12);
        assert!((point.slew_rise - 0.02386415).abs() < 1e-12 && (point.slew_fall - 0.01643351).abs() < 1e-12);
        // 3.90605e-15 C at 1.8 V is 7.03089 fJ, less 0.5 fF at 1.8 V squared, 1.62 fJ, on the rising output
        assert!((point.energy_rise - 5.41089e-3).abs() < 1e-9, "{}", point.energy_rise);
        assert!((point.energy_fall - 6.88058e-15 * 1.8e12).abs() < 1e-9, "{}", point.energy_fall);
        assert!((point.capacitance_rise - 4.02252e-3 / 1.8).abs() < 1e-9 && (point.capacitance_fall - 4.02210e-3 / 1.8).abs() < 1e-9);
    }

    #[test]
    fn an_inverting_arc_names_its_edges_by_the_output() {
        let inverting = Edges { rising_first: false, ..edges() };
        // the same figures, read as an inverter whose output falls first, so its rails at the window ends swap
        let text = printed().replace("end1                =  1.800000e+00", "end1 = 0.0").replace("end2                =  6.079474e-09", "end2 = 1.8");
        let Run::Done(point) = inverting.read(&text, &plan(), 0.0005).unwrap() else { panic!("the run is not done") };
        assert!((point.delay_fall - 0.05366848).abs() < 1e-12 && (point.delay_rise - 0.06836247).abs() < 1e-12);
        assert!((point.energy_rise - (6.88058e-15 * 1.8 - 0.0005e-12 * 3.24) * 1e12).abs() < 1e-9);
    }

    #[test]
    fn a_missing_or_failed_measurement_fails_naming_it() {
        let missing: String = printed().lines().filter(|line| !line.starts_with("delay2")).map(|line| format!("{line}\n")).collect();
        let error = format!("{:#}", edges().read(&missing, &plan(), 0.0005).unwrap_err());
        assert!(error.contains("delay2 is missing"), "{error}");
        let failed = printed().replace("slew1               =  2.386415e-11 targ=  9.218231e-11 trig=  6.831815e-11", "meas tran slew1 failed!");
        assert!(edges().read(&failed, &plan(), 0.0005).is_err());
        let complaint = format!("{}Error: measure  end2  find(AT) : out of interval\n", printed());
        assert!(format!("{:#}", edges().read(&complaint, &plan(), 0.0005).unwrap_err()).contains("out of interval"));
    }

    #[test]
    fn an_output_short_of_its_rail_asks_for_a_longer_pulse() {
        // 1% of 1.8 V is 18 mV
        for (end1, longer) in [("1.781000e+00", true), ("1.783000e+00", false)] {
            let text = printed().replace("end1                =  1.800000e+00", &format!("end1 = {end1}"));
            let reading = edges().read(&text, &plan(), 0.0005).unwrap();
            assert_eq!(matches!(reading, Run::Longer), longer, "{end1}");
        }
    }

    #[test]
    fn a_step_too_long_for_the_slew_asks_for_a_finer_one() {
        // the faster slew is 16.4 ps, so the step may be 0.82 ps
        let coarse = Plan { step: 0.00083, quiet: 0.00083, ..plan() };
        assert!(matches!(edges().read(&printed(), &coarse, 0.0005).unwrap(), Run::Finer(finer) if (finer.step - anrc::liberty::characterise::RERUN_STEP_SHARE * 0.01643351 / 20.0).abs() < 1e-12));
        let fine = Plan { step: 0.00082, quiet: 0.00082, ..plan() };
        assert!(matches!(edges().read(&printed(), &fine, 0.0005).unwrap(), Run::Done(_)));
    }

    #[test]
    fn an_output_that_crosses_a_level_twice_in_one_edge_fails() {
        let text = printed().replace("second_half         =  9.266958e-10", "second_half = 3.0e-10");
        let error = format!("{:#}", edges().read(&text, &plan(), 0.0005).unwrap_err());
        assert!(error.contains("not monotonic") && error.contains("half"), "{error}");
        let late = printed().replace("last_half           =  9.266958e-10", "last_half = 1.2e-09");
        assert!(format!("{:#}", edges().read(&late, &plan(), 0.0005).unwrap_err()).contains("not monotonic"));
    }
}
