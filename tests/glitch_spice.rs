use anrc::glitch::spice::{check_extremes, control, parse_data, Trace};

fn fails<T: std::fmt::Debug>(result: anyhow::Result<T>, word: &str) {
    let message = format!("{:#}", result.unwrap_err());
    assert!(message.contains(word), "{message:?} does not name {word}");
}

fn trace() -> Trace {
    Trace { time: vec![0.0, 1e-12, 2e-12], input: vec![0.0, 0.4, 0.1], output: vec![1.8, 1.75, 1.8] }
}

const PRINTED: &str = "num_threads=1
in_max              =  4.000000e-01 at=  1.000000e-12
in_min              =  0.000000e+00 at=  0.000000e+00
out_max             =  1.800000e+00 at=  0.000000e+00
out_min             =  1.750000e+00 at=  1.000000e-12
";

#[test]
fn control_block_measures_and_writes_both_probes() {
    let text = control(3e-9, 1e-12, "low.txt");
    for line in ["set num_threads=1", "tran 1e-12 3e-9 0 1e-12", "meas tran in_max max v(vfar)", "meas tran out_min min v(rxout)", "wrdata low.txt v(vfar) v(rxout)"] {
        assert!(text.contains(line), "{text} lacks {line}");
    }
    assert!(!text.lines().any(|line| line.trim() == ".end"));
}

#[test]
fn waveform_file_is_read_and_held_to_the_measures() {
    let read = parse_data("time v(vfar) v(rxout)\n0 0 1.8\n1e-12 0.4 1.75\n2e-12 0.1 1.8\n").unwrap();
    assert_eq!(read, trace());
    check_extremes(&read, PRINTED).unwrap();

    // a measure just inside and just past 1 uV off the waveform, and a swapped column
    check_extremes(&read, &PRINTED.replace("4.000000e-01", "4.000009e-01")).unwrap();
    fails(check_extremes(&read, &PRINTED.replace("4.000000e-01", "4.000011e-01")), "in_max");
    let swapped = Trace { input: trace().output, output: trace().input, ..trace() };
    fails(check_extremes(&swapped, PRINTED), "in_max");
}

#[test]
fn log_missing_a_measurement_fails() {
    let printed: String = PRINTED.lines().filter(|line| !line.starts_with("out_min")).map(|line| format!("{line}\n")).collect();
    fails(check_extremes(&trace(), &printed), "out_min is missing");
    fails(check_extremes(&trace(), &PRINTED.replace("1.750000e+00 at=  1.000000e-12", "failed")), "out_min");
}

#[test]
fn garbled_waveform_files_fail() {
    fails(parse_data(""), "empty");
    fails(parse_data("time v(rxout) v(vfar)\n0 0 1.8\n1e-12 0.4 1.75\n"), "columns");
    fails(parse_data("time v(vfar) v(rxout)\n0 0 1.8\n1e-12 nan 1.75\n"), "row 2");
    fails(parse_data("time v(vfar) v(rxout)\n0 0 1.8\n1e-12 0.4\n"), "row 2");
    fails(parse_data("time v(vfar) v(rxout)\n0 0 1.8\n0 0.4 1.75\n"), "does not follow");
    fails(parse_data("time v(vfar) v(rxout)\n0 0 1.8\n"), "1 rows");
}

#[test]
fn the_sample_file_is_checked() {
    use anrc::glitch::bench::Sample;
    let folder = anrc::cache::build_dir().join("test").join("glitch_sample");
    std::fs::create_dir_all(&folder).unwrap();
    let load = |name: &str, text: &str| {
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        Sample::load(&path)
    };
    let case = "[[case]]\nnet = \"tests/cases/nets/glitch_li1_100_one.toml\"\nslew_ps = 500\n";
    let good = load("good.toml", &format!("swap_victim = \"glitch_li1_100_one_500ps\"\n{case}")).unwrap();
    assert_eq!(good.case[0].label(), "glitch_li1_100_one_500ps");

    fails(load("victim.toml", &format!("swap_victim = \"glitch_li1_100_one_50ps\"\n{case}")), "none of the cases");
    fails(load("missing.toml", case), "not a glitch sample");
    fails(load("twice.toml", &format!("swap_victim = \"glitch_li1_100_one_500ps\"\n{case}{case}")), "listed twice");
    fails(load("slew.toml", &format!("swap_victim = \"glitch_li1_100_one_0ps\"\n{}", case.replace("500", "0"))), "not a positive time");
    fails(load("empty.toml", "swap_victim = \"x\"\ncase = []\n"), "no case");
    fails(load("unknown.toml", &format!("swap_victim = \"glitch_li1_100_one_500ps\"\n{case}load_ff = 7\n")), "not a glitch sample");
    fails(Sample::load(&folder.join("absent.toml")), "cannot read");
}
