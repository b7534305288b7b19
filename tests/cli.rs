use std::process::Command;

fn cap(arguments: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_anrc")).arg("cap").args(arguments).output().expect("anrc runs");
    (output.status.success(), String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned())
}

#[test]
fn unsupported_layer_is_refused_unless_allowed() {
    let (success, stdout, stderr) = cap(&["--corner", "tt"]);
    assert!(!success && stdout.is_empty(), "{stdout}");
    assert!(stderr.contains("met1 is not supported") && stderr.contains("miss:met1"), "{stderr}");

    let (success, stdout, stderr) = cap(&["--corner", "tt", "--allow-unsupported"]);
    assert!(success, "{stderr}");
    for stream in [&stdout, &stderr] {
        assert_eq!(stream.matches("unsupported at tt: met1 is not supported").count(), 1, "{stream}");
    }
    assert!(stdout.contains("Cc b"), "{stdout}");
}
