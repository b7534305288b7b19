use std::collections::HashMap;
use std::path::Path;
use std::sync::{Arc, OnceLock};

use anrc::corner::{Corner, CORNERS};
use anrc::devices::{cell, characterise};
use anrc::field::fit;
use anrc::glitch::bench::{self, models, Entry, Sample, Setting};
use anrc::glitch::compare::time_ratio;
use anrc::glitch::measure::Glitch;
use anrc::glitch::State;
use anrc::kit::{Kit, DEFAULT_KIT};
use anrc::line::net::Net;
use anrc::stack::Stack;
use anrc::support::Support;
use anrc::transient::{Options, TableCell};

fn kit() -> Kit {
    Kit::from_env(DEFAULT_KIT).unwrap()
}

fn stack() -> &'static Stack {
    static STACK: OnceLock<Stack> = OnceLock::new();
    STACK.get_or_init(|| fit::fitted(&kit()).unwrap())
}

/// every cell's tables at each corner, from the kit's own header, characterised once, with their cache key
fn corner_models(corner: &Corner) -> &'static (String, HashMap<String, Arc<TableCell>>) {
    static MODELS: OnceLock<Vec<(String, HashMap<String, Arc<TableCell>>)>> = OnceLock::new();
    let all = MODELS.get_or_init(|| {
        CORNERS
            .iter()
            .map(|corner| {
                let header = characterise::kit_header(&kit(), corner);
                let tables = characterise::characterise(&cell::catalogue(), corner, &header).unwrap_or_else(|error| panic!("{}: {error:#}", corner.name));
                (tables.key.clone(), models(&tables.tables).unwrap())
            })
            .collect()
    });
    &all[CORNERS.iter().position(|known| known.name == corner.name).unwrap()]
}

fn setting<'a>(kit: &'a Kit, corner: &'a Corner) -> Setting<'a> {
    let (key, models) = corner_models(corner);
    Setting { kit, stack: stack(), corner, models, tables_key: key, sources: None }
}

fn sample() -> Sample {
    Sample::load(Path::new(bench::SAMPLE_PATH)).unwrap()
}

fn supported(sample: &Sample) -> Vec<(Entry, Net)> {
    let (kit, support) = (kit(), Support::committed().unwrap());
    sample
        .case
        .iter()
        .filter(|entry| anrc::paths::refusal(&entry.net, &support).unwrap().is_none())
        .map(|entry| (entry.clone(), Net::load(&entry.net, &kit, &support).unwrap()))
        .collect()
}

fn folder(test: &str, corner: &Corner, label: &str) -> std::path::PathBuf {
    anrc::cache::build_dir().join("test").join(test).join(corner.name).join(label)
}

#[test]
fn halving_the_step_moves_every_figure_by_a_tenth_of_its_bound() {
    let corner = Corner::named("tt").unwrap();
    let kit = kit();
    let setting = setting(&kit, &corner);
    let mut checked = 0;
    for (entry, net) in supported(&sample()) {
        let label = entry.label();
        let prepared = bench::prepare(&setting, &net, entry.slew_ps, &folder("halving", &corner, &label)).unwrap();
        for state in State::BOTH {
            let solved = prepared.solve(&setting, &net, state, entry.slew_ps).unwrap();
            let deck = prepared.folder.join(format!("{}.sp", state.label()));
            let options = solved.rendered.options();
            let finer = bench::solve(&deck, setting.models, &Options { max_step: options.max_step / 2.0, ..options }).unwrap();
            let finer = Glitch::new(finer.time, finer.input, finer.output, state).unwrap();
            let (coarse, fine) = (solved.glitch.figures(), finer.figures());
            let case = format!("{label} held {}", state.label());
            eprintln!(
                "{case}: peak {:+.4} mV, width {:?}, propagated {:+.4} mV",
                (fine.peak_v - coarse.peak_v) * 1e3,
                fine.width_s.zip(coarse.width_s).map(|(fine, coarse)| time_ratio(fine, coarse)),
                (fine.propagated_peak_v - coarse.propagated_peak_v) * 1e3
            );
            assert!((fine.peak_v - coarse.peak_v).abs() < 1.5e-3, "{case}: peak");
            assert!((fine.propagated_peak_v - coarse.propagated_peak_v).abs() < 1.5e-3, "{case}: propagated peak");
            match (fine.width_s, coarse.width_s) {
                (Some(fine), Some(coarse)) => assert!(time_ratio(fine, coarse) < 0.1, "{case}: width"),
                other => panic!("{case}: width {other:?}"),
            }
            if coarse.reaches_floor() {
                let level = coarse.propagated_peak_v / 2.0;
                let (Some(fine), Some(coarse)) = (finer.delay_s(level).unwrap(), solved.glitch.delay_s(level).unwrap()) else { panic!("{case}: delay") };
                assert!(time_ratio(fine, coarse) < 0.1, "{case}: delay {fine:e} against {coarse:e}");
            }
            checked += 1;
        }
    }
    assert!(checked >= 20, "{checked} runs");
}

/// aggressor ramps mirrored between their first and last levels, as the aggressor_edge_swapped fault does
fn swapped(deck: &str) -> String {
    deck.lines()
        .map(|line| {
            let Some((head, points)) = line.split_once("pwl(") else { return line.to_string() + "\n" };
            let words: Vec<&str> = points.trim_end_matches(')').split_whitespace().collect();
            let (first, last) = (words[1], words[words.len() - 1]);
            assert_ne!(first, last, "{line}");
            let mirrored: Vec<&str> = words
                .iter()
                .enumerate()
                .map(|(index, word)| if index % 2 == 0 { word } else if *word == first { last } else if *word == last { first } else { panic!("{line}: level {word}") })
                .collect();
            format!("{head}pwl({})\n", mirrored.join(" "))
        })
        .collect()
}

#[test]
fn swapped_edges_stay_inside_the_tables() {
    let sample = sample();
    let (entry, net) = supported(&sample).into_iter().find(|(entry, _)| entry.label() == sample.swap_victim).expect("the swap victim is supported");
    let kit = kit();
    for corner in CORNERS {
        let setting = setting(&kit, &corner);
        let prepared = bench::prepare(&setting, &net, entry.slew_ps, &folder("swapped", &corner, &entry.label())).unwrap();
        for state in State::BOTH {
            let solved = prepared.solve(&setting, &net, state, entry.slew_ps).unwrap();
            let text = swapped(&solved.rendered.text);
            assert_ne!(text, solved.rendered.text);
            let deck = prepared.folder.join(format!("{}.swapped.sp", state.label()));
            std::fs::write(&deck, &text).unwrap();
            let trace = bench::solve(&deck, setting.models, &solved.rendered.options()).unwrap_or_else(|error| panic!("{} held {}: {error:#}", corner.name, state.label()));
            let span = -corner.vdd..=2.0 * corner.vdd;
            for value in trace.input.iter().chain(&trace.output) {
                assert!(span.contains(value), "{} held {}: {value} V", corner.name, state.label());
            }
            let figures = Glitch::new(trace.time, trace.input, trace.output, state).unwrap().figures().clone();
            eprintln!("{} held {}: swapped peak {:.2} mV against {:.2} mV", corner.name, state.label(), figures.peak_v * 1e3, solved.glitch.figures().peak_v * 1e3);
            assert!(solved.glitch.figures().peak_v - figures.peak_v > 15e-3);
        }
    }
}

#[test]
fn charge_sharing_against_a_hand_calculation() {
    let corner = Corner::named("tt").unwrap();
    let kit = kit();
    let setting = setting(&kit, &corner);
    let (entry, net) = supported(&sample()).into_iter().find(|(_, net)| net.aggressors.len() == 2).expect("a case with two aggressors");
    let prepared = bench::prepare(&setting, &net, entry.slew_ps, &folder("sharing", &corner, &entry.label())).unwrap();
    let per = &prepared.per;
    let length = net.length_um;

    // Cc L to both aggressors and Cg L, from aF/um; the receiver's input capacitance from its q_in table
    let receiver = &setting.models["rx_lvt"];
    let step = 1e-4;
    let input = (receiver.evaluate(step, receiver.vdd).unwrap().q_in.value - receiver.evaluate(-step, receiver.vdd).unwrap().q_in.value) / (2.0 * step);
    let coupling = (per.coupling[0][1] + per.coupling[0][2]) * length * 1e-18;
    let ground = per.ground[0] * length * 1e-18 + input;
    let hand = coupling / (ground + coupling) * corner.vdd;

    let solved = prepared.solve(&setting, &net, State::Low, entry.slew_ps).unwrap();
    eprintln!("{}: {:.3} mV by hand, {:.3} mV from anrc", entry.label(), hand * 1e3, solved.charge_sharing_v * 1e3);
    assert!((solved.charge_sharing_v / hand - 1.0).abs() < 1e-3);
}
