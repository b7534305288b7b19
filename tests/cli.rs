use anrc::support::Support;
use std::process::Command;

const MET2_PAIR: &str = "tests/cases/sections/met2_pair.toml";

fn cap(arguments: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_anrc")).arg("cap").args(arguments).output().expect("anrc runs");
    (output.status.success(), String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned())
}

#[test]
fn built_in_pair_follows_the_support_of_met1() {
    let support = Support::committed().unwrap();
    let (success, stdout, stderr) = cap(&[]);
    if support.supported("met1") {
        assert!(success && stderr.is_empty(), "{stderr}");
        for corner in ["tt ()", "ss (hrhc)", "ff (lrlc)"] {
            assert!(stdout.contains(&format!("built-in met1 pair w=0.140 s=0.140 at {corner}")), "{stdout}");
        }
    } else {
        assert!(!success && stdout.is_empty() && stderr.contains("miss:met1"), "{stderr}");
    }
}

#[test]
fn unsupported_layer_is_refused_unless_allowed() {
    let support = Support::committed().unwrap();
    let Some(reason) = support.refusal("met2") else {
        let (success, _, stderr) = cap(&[MET2_PAIR, "--corner", "tt"]);
        assert!(success, "met2 is supported, so its pair is solved: {stderr}");
        return;
    };
    let (success, stdout, stderr) = cap(&[MET2_PAIR, "--corner", "tt"]);
    assert!(!success && stdout.is_empty(), "{stdout}");
    assert!(stderr.contains(&reason) && stderr.contains("met2_pair.toml") && stderr.contains("miss:met2"), "{stderr}");

    let (success, stdout, stderr) = cap(&[MET2_PAIR, "--corner", "ss", "--allow-unsupported"]);
    assert!(success, "{stderr}");
    for stream in [&stdout, &stderr] {
        assert_eq!(stream.matches("unsupported: met2 is not supported").count(), 1, "{stream}");
    }
    assert!(stdout.contains("Cc b") && stdout.contains("at ss (hrhc)"), "{stdout}");
}
