mod common;

use sulgm::check::figures;
use sulgm::sizing::compensation;
use sulgm::sizing::example::{self, Example, Thesis, INPUTS, THESIS};

fn worked() -> Example {
    example::work(&INPUTS, &THESIS)
}

fn assert_near_thesis(name: &str) {
    let example = worked();
    let figure = example.figure(name).unwrap();
    assert!(
        figure.within_tolerance(),
        "{name} misses the thesis by more than 2%: ours {:.4} {unit}, thesis {} {unit}, {:+.2}%",
        figure.ours * figure.scale,
        figure.thesis * figure.scale,
        figure.difference() * 100.0,
        unit = figure.unit
    );
}

fn gm6() -> f64 {
    compensation::gm6(INPUTS.gbw, INPUTS.phase_margin_deg, INPUTS.cl)
}

fn first_guess_cc(beta: f64) -> f64 {
    compensation::first_guess_cc(beta, INPUTS.phase_margin_deg, INPUTS.gm1, gm6(), INPUTS.cl)
}

fn assert_cc_near(what: &str, cc: f64, expected: f64) {
    let difference = (cc - expected) / expected;
    assert!(
        difference.abs() <= 0.01,
        "{what} misses {:.3} pF by more than 1%: ours {:.3} pF, {:+.2}%",
        expected * 1e12,
        cc * 1e12,
        difference * 100.0
    );
}

#[test]
fn gm6_within_2_percent_of_the_thesis() {
    assert_near_thesis("gm6");
}

#[test]
fn fsp_within_2_percent_of_the_thesis() {
    assert_near_thesis("fSP");
}

#[test]
fn id1_within_2_percent_of_the_thesis() {
    assert_near_thesis("ID1");
}

#[test]
fn rz_within_2_percent_of_the_thesis() {
    assert_near_thesis("Rz");
}

#[test]
fn cc_first_guess_at_beta_1_and_1_over_115() {
    assert_cc_near("Cc at beta 1", first_guess_cc(1.0), 31.8e-12);
    assert_cc_near("Cc at beta 1/115", first_guess_cc(1.0 / 115.0), 0.277e-12);
    let example = worked();
    assert_cc_near("Cc of equation 3.22 with K = tan(PM)", example.cc_tan_pm, 31.8e-12);
    assert_eq!(example.cc_first_guess.len(), 2);
    assert_cc_near("printed Cc at beta 1", example.cc_first_guess[0].1, 31.8e-12);
    assert_cc_near("printed Cc at beta 1/115", example.cc_first_guess[1].1, 0.277e-12);
}

#[test]
fn cc_proportional_to_beta() {
    for (a, b) in [(1.0, 1.0 / 115.0), (1.0 / 115.0, 1.0), (0.25, 0.5), (0.5, 0.25)] {
        let ratio = first_guess_cc(a) / first_guess_cc(b);
        assert!(
            ((ratio - a / b) / (a / b)).abs() < 1e-12,
            "Cc at beta {a} over Cc at beta {b} is {ratio}, not {}",
            a / b
        );
    }
}

/// A thesis table that equals our figures, with one moved so that ours lies `offset` from it.
/// Built from ours, so that it tests the 2% limit and not our accuracy.
fn thesis_with_offset(name: &str, offset: f64) -> Thesis {
    let example = worked();
    let ours = |figure: &str| example.figure(figure).unwrap().ours;
    let mut thesis = Thesis {
        gm6: ours("gm6"),
        fsp: ours("fSP"),
        id1: ours("ID1"),
        rz: ours("Rz"),
        cc: THESIS.cc,
    };
    let moved = ours(name) / (1.0 + offset);
    match name {
        "gm6" => thesis.gm6 = moved,
        "fSP" => thesis.fsp = moved,
        "ID1" => thesis.id1 = moved,
        "Rz" => thesis.rz = moved,
        _ => panic!("no figure named {name}"),
    }
    thesis
}

#[test]
fn a_figure_2_1_percent_off_exits_1_and_1_9_percent_passes() {
    for name in ["gm6", "fSP", "ID1", "Rz"] {
        for offset in [0.021, -0.021] {
            let example = example::work(&INPUTS, &thesis_with_offset(name, offset));
            assert_eq!(example.exit_code(), 1, "{name} {offset:+} off the thesis");
            let text = example.text();
            assert!(
                text.lines()
                    .any(|line| line.starts_with(name) && line.ends_with("more than 2%")),
                "{text}"
            );
        }
        for offset in [0.019, -0.019] {
            let example = example::work(&INPUTS, &thesis_with_offset(name, offset));
            assert_eq!(example.exit_code(), 0, "{name} {offset:+} off the thesis");
        }
    }
}

#[test]
fn example_command_exits_0() {
    let output = common::sulgm(&["example"]);
    let stdout = common::text(&output.stdout);
    assert!(output.status.success(), "{stdout}{}", common::text(&output.stderr));
    let printed = figures::parse(&stdout).unwrap();
    for name in ["cc_tan_pm_pf", "cc_thesis_pf", "cc_beta_1_pf", "cc_beta_1_over_115_pf"] {
        assert!(printed.contains_key(name), "no figure {name} in\n{stdout}");
    }
    for name in ["gm6 (mS)", "fSP (MHz)", "ID1 (uA)", "Rz (ohm)"] {
        assert!(
            stdout.lines().any(|line| line.starts_with(name)),
            "no row {name} in\n{stdout}"
        );
    }
}
