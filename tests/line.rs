use anrc::corner::Corner;
use anrc::field::fit;
use anrc::kit::{Kit, DEFAULT_KIT};
use anrc::line::net::{Net, PerLength};
use anrc::line::network::Network;
use anrc::line::reduce::{self, choose, Choice, Drive, Figures, MAX_SECTIONS};
use anrc::line::write;
use anrc::rcx::spef;
use anrc::support::Support;
use std::path::Path;

const BUFFERS: &str = "[victim]
driver = \"sky130_fd_sc_hd__buf_1\"
driver_ohm = 3000
receiver = \"sky130_fd_sc_hd__buf_4\"
receiver_ff = 2.5

[[aggressor]]
spacing_um = 0.14
driver = \"sky130_fd_sc_hd__buf_1\"
driver_ohm = 3000
receiver = \"sky130_fd_sc_hd__buf_1\"
receiver_ff = 2.0
";

fn kit() -> Kit {
    Kit::from_env(DEFAULT_KIT).expect("the tests need PDK_ROOT with sky130A")
}

fn parse(text: &str) -> anyhow::Result<Net> {
    Net::parse("case.toml", "case", text, &kit(), &Support::committed().unwrap())
}

fn net(length_um: f64) -> Net {
    parse(&format!("layer = \"met1\"\nlength_um = {length_um}\n{BUFFERS}")).unwrap()
}

/// met1-like figures by hand, so that the reduction tests need no field solve (aF/um, ohm/um)
fn per_length(resistance: f64) -> PerLength {
    PerLength {
        corner: "tt".into(),
        names: vec!["victim".into(), "aggr1".into()],
        ground: vec![20.0, 22.0],
        coupling: vec![vec![0.0, 45.0], vec![45.0, 0.0]],
        resistance: vec![resistance, resistance],
    }
}

fn relative(value: f64, expected: f64) -> f64 {
    ((value - expected) / expected).abs()
}

#[test]
fn spef_and_subcircuit_hold_cc_and_cg_times_length() {
    let kit = kit();
    let stack = fit::fitted(&kit).unwrap();
    let net = net(500.0);
    let per = &net.per_length(&kit, &stack, &[Corner::named("ss").unwrap()]).unwrap()[0];
    for sections in [1, 7, 200] {
        let network = Network::ladder(&net, per, sections).unwrap();
        let text = write::spef(&network, "path_case");
        let read = spef::parse("case.spef", &text).unwrap();
        for (index, name) in ["victim", "aggr1"].iter().enumerate() {
            let caps = read.net(name).unwrap();
            let ground = per.ground[index] * net.length_um;
            assert!(relative(caps.ground, ground) < 1e-3, "{name} at K = {sections}: Cg·L {ground} aF, SPEF {} aF", caps.ground);
            let other = if index == 0 { "aggr1" } else { "victim" };
            let coupling = per.coupling[0][1] * net.length_um;
            assert!(relative(caps.coupling[other], coupling) < 1e-3, "{name} at K = {sections}: Cc·L {coupling} aF, SPEF {} aF", caps.coupling[other]);
        }

        // the subcircuit's capacitors and resistors, summed from its text
        let subcircuit = write::spice(&network, "line_case");
        let (mut ground, mut coupling, mut resistance) = (0.0, 0.0, 0.0);
        for line in subcircuit.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                [name, a, b, value] if name.starts_with('c') => {
                    let farads: f64 = value.parse().unwrap();
                    if *b == "0" {
                        ground += if a.starts_with("victim") { farads } else { 0.0 };
                    } else {
                        coupling += farads;
                    }
                }
                [name, a, _, value] if name.starts_with('r') && a.starts_with("victim") => resistance += value.parse::<f64>().unwrap(),
                _ => {}
            }
        }
        assert!(relative(ground * 1e18, per.ground[0] * net.length_um) < 1e-3);
        assert!(relative(coupling * 1e18, per.coupling[0][1] * net.length_um) < 1e-3);
        assert!(relative(resistance, per.resistance[0] * net.length_um) < 1e-9);
    }
}

#[test]
fn ss_resistance_is_the_high_variant_sheet_over_the_width() {
    let kit = kit();
    let stack = fit::fitted(&kit).unwrap();
    let net = net(100.0);
    let figures = net.per_length(&kit, &stack, &[Corner::named("tt").unwrap(), Corner::named("ss").unwrap()]).unwrap();
    // met1 at 0.14 um: 125 mohm/sq nominal
    assert!(relative(figures[0].resistance[0], 0.125 / 0.14) < 1e-9, "{:?}", figures[0].resistance);
    assert!(figures[1].resistance[0] > figures[0].resistance[0]);
    assert!(figures[1].ground[0] > figures[0].ground[0]);
}

#[test]
fn k_grows_with_the_line_resistance() {
    let net = net(1000.0);
    let drive = Drive { vdd: 1.8, slew_ps: 200.0 };
    let low = reduce::sections(&net, &per_length(0.9), &drive).unwrap();
    let high = reduce::sections(&net, &per_length(30.0), &drive).unwrap();
    assert!(high.sections > low.sections, "K {} at 0.9 ohm/um, {} at 30 ohm/um", low.sections, high.sections);
}

#[test]
fn k_grows_when_the_slew_falls() {
    let net = net(1000.0);
    let per = per_length(3.0);
    let slow = reduce::sections(&net, &per, &Drive { vdd: 1.8, slew_ps: 1800.0 }).unwrap();
    let fast = reduce::sections(&net, &per, &Drive { vdd: 1.8, slew_ps: 90.0 }).unwrap();
    assert!(fast.sections > slow.sections, "K {} at 1.8 ns, {} at 90 ps", slow.sections, fast.sections);
    assert!(!fast.capped);
}

#[test]
fn two_slews_of_one_net_never_share_a_cache_entry() {
    let net = net(1000.0);
    let per = per_length(3.0);
    let slow = reduce::cache_key(&net, &per, &Drive { vdd: 1.8, slew_ps: 1800.0 }).unwrap();
    let fast = reduce::cache_key(&net, &per, &Drive { vdd: 1.8, slew_ps: 90.0 }).unwrap();
    assert_ne!(slow, fast);
    let other_corner = reduce::cache_key(&net, &PerLength { corner: "ss".into(), ..per.clone() }, &Drive { vdd: 1.8, slew_ps: 90.0 }).unwrap();
    assert_ne!(fast, other_corner);
}

const DISTRIBUTED: Figures = Figures { peak_v: 0.300, width_s: 100e-12, delay_s: 50e-12 };

fn off_by(peak_mv: f64) -> Figures {
    Figures { peak_v: DISTRIBUTED.peak_v + peak_mv * 1e-3, ..DISTRIBUTED }
}

#[test]
fn a_peak_just_past_two_millivolts_takes_the_next_count() {
    let choice = choose(&DISTRIBUTED, |sections| Ok(if sections < 3 { off_by(2.001) } else { off_by(-1.999) })).unwrap();
    assert_eq!(choice.sections, 3);
    assert!(!choice.capped);

    let choice = choose(&DISTRIBUTED, |_| Ok(off_by(1.999))).unwrap();
    assert_eq!(choice.sections, 1);
}

#[test]
fn width_and_delay_just_past_one_percent_take_the_next_count() {
    let wide = Figures { width_s: DISTRIBUTED.width_s * 1.0101, ..DISTRIBUTED };
    let late = Figures { delay_s: DISTRIBUTED.delay_s * 0.9899, ..DISTRIBUTED };
    let choice = choose(&DISTRIBUTED, |sections| Ok(match sections {
        1 => wide,
        2 => late,
        _ => DISTRIBUTED,
    }))
    .unwrap();
    assert_eq!(choice.sections, 3);
}

#[test]
fn the_cap_is_reported_when_no_count_meets_the_bounds() {
    let Choice { sections, capped, .. } = choose(&DISTRIBUTED, |_| Ok(off_by(5.0))).unwrap();
    assert_eq!((sections, capped), (MAX_SECTIONS, true));
}

#[test]
fn a_failed_run_is_an_error_and_not_a_count() {
    let error = choose(&DISTRIBUTED, |_| anyhow::bail!("no crossing")).unwrap_err();
    assert!(error.to_string().contains("no crossing"));
}

fn refused(text: &str) -> String {
    format!("{:#}", parse(text).unwrap_err())
}

#[test]
fn bad_nets_fail_naming_what_is_wrong() {
    let unsupported = refused(&format!("layer = \"met2\"\nlength_um = 100\n{BUFFERS}"));
    assert!(unsupported.contains("met2") && unsupported.contains("not supported"), "{unsupported}");

    let zero = refused(&format!("layer = \"met1\"\nlength_um = 0\n{BUFFERS}"));
    assert!(zero.contains("length_um 0"), "{zero}");

    let close = refused(&format!("layer = \"met1\"\nlength_um = 100\n{}", BUFFERS.replace("spacing_um = 0.14", "spacing_um = 0.13")));
    assert!(close.contains("spacing_um 0.13") && close.contains("minimum spacing"), "{close}");
    parse(&format!("layer = \"met1\"\nlength_um = 100\n{}", BUFFERS.replace("spacing_um = 0.14", "spacing_um = 0.1400001"))).unwrap();

    let unknown = refused(&format!("layer = \"met1\"\nlength_um = 100\n{}", BUFFERS.replacen("sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_3", 1)));
    assert!(unknown.contains("sky130_fd_sc_hd__buf_3") && unknown.contains("not a cell"), "{unknown}");

    let not_buffer = refused(&format!("layer = \"met1\"\nlength_um = 100\n{}", BUFFERS.replacen("sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__nand2_1", 1)));
    assert!(not_buffer.contains("not a buffer"), "{not_buffer}");

    let garbled = refused("layer = \"met1\"\nlength_um = \"long\"\n");
    assert!(garbled.contains("not a net description"), "{garbled}");

    let unknown_key = refused(&format!("layer = \"met1\"\nlength_um = 100\nlenght = 3\n{BUFFERS}"));
    assert!(unknown_key.contains("lenght"), "{unknown_key}");
}

#[test]
fn the_sample_nets_parse_or_are_refused_for_their_layer() {
    let support = Support::committed().unwrap();
    let sample = anrc::paths::Sample::load(Path::new(anrc::paths::SAMPLE_PATH)).unwrap();
    let mut supported = 0;
    for path in &sample.nets {
        match anrc::paths::refusal(path, &support).unwrap() {
            Some(reason) => assert!(reason.contains("not supported"), "{}: {reason}", path.display()),
            None => {
                Net::load(path, &kit(), &support).unwrap();
                supported += 1;
            }
        }
    }
    assert!(supported >= 6, "{supported} nets on supported layers");
}

#[test]
fn the_lumped_wire_keeps_every_capacitor_to_ground() {
    let net = net(500.0);
    let network = Network::ladder(&net, &per_length(3.0), 9).unwrap();
    let lumped = network.lumped();
    assert_eq!((lumped.sections, lumped.resistance_total(0)), (1, 1e-3));
    assert_eq!(lumped.coupling_total(0, 1), 0.0);
    let expected = network.ground_total(0) + network.coupling_total(0, 1);
    assert!(relative(lumped.ground_total(0), expected) < 1e-12);
    assert!(relative(expected * 1e18, (20.0 + 45.0) * 500.0) < 1e-12);
}

#[test]
fn project_cells_serve_only_in_their_own_roles() {
    let own = BUFFERS.replace("driver = \"sky130_fd_sc_hd__buf_1\"", "driver = \"drv_x1\"").replace("receiver = \"sky130_fd_sc_hd__buf_1\"", "receiver = \"rx_lvt\"");
    let net = parse(&format!("layer = \"met1\"\nlength_um = 100\n{own}")).unwrap();
    assert_eq!((net.victim.driver.as_str(), net.aggressors[0].ends.receiver.as_str()), ("drv_x1", "rx_lvt"));

    let backwards = refused(&format!("layer = \"met1\"\nlength_um = 100\n{}", own.replacen("driver = \"drv_x1\"", "driver = \"rx_lvt\"", 1)));
    assert!(backwards.contains("driver rx_lvt") && backwards.contains("not a cell"), "{backwards}");
    let receiver = refused(&format!("layer = \"met1\"\nlength_um = 100\n{}", own.replacen("receiver = \"rx_lvt\"", "receiver = \"drv_x4\"", 1)));
    assert!(receiver.contains("receiver drv_x4") && receiver.contains("rx_lvt"), "{receiver}");
}
