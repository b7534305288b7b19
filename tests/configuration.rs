use anrc::configuration::{check, check_all, LIMITS};
use std::path::Path;

fn limits() -> String {
    std::fs::read_to_string(LIMITS).unwrap()
}

#[test]
fn every_configuration_ci_runs_includes_the_locked_limits() {
    assert_eq!(check_all(Path::new("signoff")).unwrap(), 3);
}

#[test]
fn a_configuration_that_escapes_the_locked_limits_fails() {
    let good = "include = \"signoff/anrc.limits.toml\"\n[[corner]]\nname = \"tt\"\nlib = [\"build/lib/tt/*.lib\"]\n";
    check("good.toml", good, &limits()).unwrap();
    check("list.toml", &good.replace("include = \"signoff/anrc.limits.toml\"", "include = [\"signoff/anrc.limits.toml\", \"signoff/more.toml\"]"), &limits()).unwrap();
    for (bad, says) in [
        (good.replace("include = \"signoff/anrc.limits.toml\"\n", ""), "no include"),
        (good.replace("anrc.limits.toml", "own.limits.toml"), "not the locked"),
        (good.replace("include = \"signoff/anrc.limits.toml\"", "include = 3"), "not a path"),
        (good.replace("lib = ", "temp = 125\nlib = "), "sets temp"),
        (good.replace("name = \"tt\"", "name = \"nokit\""), "not one of the locked corners"),
        (good.replace("name = \"tt\"\n", ""), "has no name"),
        (good.replace("[[corner]]", "[[corner]"), "not TOML"),
    ] {
        let error = check("bad.toml", &bad, &limits()).unwrap_err().to_string();
        assert!(error.contains(says), "{says}: {error}");
    }
}
