use anrc::field::section::{Entry, SectionInput};
use anrc::field::{self, Options};
use anrc::kit::{Kit, DEFAULT_KIT};
use anrc::stack::{Stack, EPSILON_0};
use anrc::corner::Variant;
use std::process::Command;

const PAIR: &str = "tests/cases/sections/dielectric_pair.toml";

#[test]
fn a_wide_plate_in_a_homogeneous_dielectric_is_a_parallel_plate() {
    let stack = Stack::uniform(3.9).unwrap();
    let mut section = SectionInput::lines(vec![Entry::placed("plate", 0.0, 2.0, 0.5, 0.2)]).build("plate", &stack).unwrap();
    section.region.lateral = Some(0.0);
    let matrix = field::capacitance(&section, &stack, &Options::default()).unwrap();
    let plate = 3.9 * EPSILON_0 * 2.0 / 0.5;
    assert!(((matrix.ground[0] - plate) / plate).abs() <= 1e-3, "Cg {} against {plate}", matrix.ground[0]);
}

#[test]
fn conductors_must_match_their_stack() {
    let uniform = Stack::uniform(3.9).unwrap();
    let error = format!("{:#}", SectionInput::lines(vec![Entry::rectangle("a", "met1", 0.0, 1.0)]).build("uniform", &uniform).unwrap_err());
    assert!(error.contains("conductor a") && error.contains("bottom and thickness"), "{error}");
    let error = format!("{:#}", SectionInput::lines(vec![Entry::placed("a", 0.0, 1.0, -1.0, 1.0)]).build("uniform", &uniform).unwrap_err());
    assert!(error.contains("conductor a") && error.contains("bottom -1"), "{error}");

    let kit = Kit::from_env(DEFAULT_KIT).expect("this test needs PDK_ROOT");
    let layered = Stack::read(&kit, Variant::Nominal).unwrap();
    let error = format!("{:#}", SectionInput::lines(vec![Entry::placed("a", 0.0, 1.0, 1.0, 1.0)]).build("layered", &layered).unwrap_err());
    assert!(error.contains("conductor a") && error.contains("layer gives them"), "{error}");

    for eps in [0.5, f64::NAN, 1000.0] {
        assert!(Stack::uniform(eps).unwrap_err().to_string().contains("relative permittivity"));
    }
}

#[test]
fn json_output_reads_back_and_only_tt_is_solved() {
    let output = Command::new(env!("CARGO_BIN_EXE_anrc")).args(["cap", PAIR, "--corner", "tt", "--json"]).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8(output.stdout).unwrap();
    let value: serde_json::Value = serde_json::from_str(text.trim()).unwrap();
    assert_eq!(value["corner"], "tt");
    assert_eq!(value["names"], serde_json::json!(["a", "b"]));
    let coupling = value["coupling"][0][1].as_f64().unwrap();
    let ground = value["ground"][0].as_f64().unwrap();
    let total = value["total"][0].as_f64().unwrap();
    assert!(coupling > 0.0 && ground > 0.0 && ((total - ground - coupling) / total).abs() < 1e-6, "{text}");

    let output = Command::new(env!("CARGO_BIN_EXE_anrc")).args(["cap", PAIR, "--corner", "ss"]).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && stderr.contains("homogeneous dielectric") && stderr.contains("tt only"), "{stderr}");
}
