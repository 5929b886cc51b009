use incufo::ngspice::{require, run};
use std::path::PathBuf;

enum Expect {
    Settle(f64, f64), // settle_us and its tolerance, us
    Void,
}

use Expect::{Settle, Void};

/// Waveforms of known settle time: ramp settle times 12, 9, 8 and 14 us for LP, BP, HP and VREF, EN
/// settle times 7, 8, 6 and 11 us, unless a case says otherwise.
const CASES: [(&str, &[(&str, &str)], Expect); 18] = [
    ("ramp_last_vref", &[], Settle(14.0, 1e-3)),
    ("en_last_lp", &[("settle_lp_2", "17.3u")], Settle(17.3, 1e-3)),
    ("ramp_last_by_0u3", &[("settle_hp_1", "16.2u"), ("settle_vref_2", "15.9u")], Settle(16.2, 1e-3)),
    ("en_last_by_0u1", &[("settle_bp_1", "19.4u"), ("settle_vref_2", "19.5u")], Settle(19.5, 1e-3)),
    ("never_settles", &[("settle_lp_1", "24.5u")], Settle(25.0, 1e-3)),
    // A late bump just inside and just outside each band, at 18 us into the event. Just outside, the
    // crossing lies within a step of the bump's corner, and the interpolation is good to a step (0.1 us).
    ("bp_bump_inside", &[("bump_bp_1", "0.099u")], Settle(14.0, 1e-3)),
    ("bp_bump_outside", &[("bump_bp_1", "0.101u")], Settle(18.0 + 1.2 + 0.2 * (1.0 - 0.1 / 0.101), 0.1)),
    ("vref_bump_inside", &[("bump_vref_2", "14.9m")], Settle(14.0, 1e-3)),
    ("vref_bump_outside", &[("bump_vref_2", "15.1m")], Settle(18.0 + 1.2 + 0.2 * (1.0 - 15.0 / 15.1), 0.1)),
    // final VREF and supply current against the operating point's, after either event
    ("vref_14mv_over", &[("vref_off_1", "14m")], Settle(14.0, 1e-3)),
    ("vref_16mv_over", &[("vref_off_1", "16m")], Void),
    ("vref_20mv_over_ramp", &[("vref_off_1", "20m")], Void),
    ("vref_20mv_under_en", &[("vref_off_2", "-20m")], Void),
    ("idd_9p5pct_under_en", &[("idd_off_2", "-0.095")], Settle(14.0, 1e-3)),
    ("idd_10p5pct_over_en", &[("idd_off_2", "0.105")], Void),
    ("idd_15pct_over_ramp", &[("idd_off_1", "0.15")], Void),
    ("idd_15pct_under_en", &[("idd_off_2", "-0.15")], Void),
    (
        "dead",
        &[("vref_off_1", "-1.5"), ("vref_off_2", "-1.5"), ("idd_off_1", "-1"), ("idd_off_2", "-1")],
        Void,
    ),
];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn read(path: &str) -> String {
    std::fs::read_to_string(root().join(path)).unwrap_or_else(|e| panic!("{path}: {e}"))
}

/// The lines from the first that starts with `first` through the next that starts with `last`.
fn block<'a>(text: &'a str, first: &str, last: &str) -> Vec<&'a str> {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines.iter().position(|l| l.starts_with(first)).unwrap_or_else(|| panic!("no line {first:?}"));
    let end = start + lines[start..].iter().position(|l| l.starts_with(last)).unwrap_or_else(|| panic!("no line {last:?}"));
    lines[start..=end].to_vec()
}

/// The check deck with each named parameter's line given a new value.
fn deck(values: &[(&str, &str)]) -> String {
    let mut text = read("benches/tests/startup_check.sp");
    for (name, value) in values {
        let head = format!(".param {name}=");
        let found: Vec<&str> = text.lines().filter(|l| l.starts_with(&head)).collect();
        assert_eq!(found.len(), 1, "startup_check.sp has {} lines {head}", found.len());
        let old = found[0].to_string();
        text = text.replace(&old, &format!("{head}{value}"));
    }
    text
}

fn run_dir(case: &str) -> PathBuf {
    root().join("target/test-runs/startup_check").join(case)
}

#[test]
fn check_deck_measures_with_the_bench_lines() {
    let bench = read("benches/biquad/tran.sp");
    let check = read("benches/tests/startup_check.sp");
    for (first, last) in [("let vref_op = v(x1.vref)[0]", "set vdd_op"), ("let vref_op = $vref_op", "print settle_us")] {
        assert_eq!(block(&bench, first, last), block(&check, first, last), "the lines from {first:?} differ");
    }
    for line in ["option method=gear", "option trtol=1", "tran 100n 56u 0 100n"] {
        assert!(bench.lines().any(|l| l == line) && check.lines().any(|l| l == line), "{line:?} in one deck only");
    }
}

#[test]
fn settle_time_of_known_waveforms() {
    let mut wrong = Vec::new();
    for (case, values, expect) in &CASES {
        let dir = run_dir(case);
        let result = run(&dir, &deck(values));
        let log = std::fs::read_to_string(dir.join("run.log")).unwrap_or_default();
        match (expect, result) {
            (Settle(want, tolerance), Ok(v)) => match require(&v, &["settle_us"]) {
                Ok(got) if (got[0] - want).abs() <= *tolerance => {}
                Ok(got) => wrong.push(format!("{case}: settle_us = {} us, expected {want} us", got[0])),
                Err(e) => wrong.push(format!("{case}: {e}")),
            },
            (Settle(..), Err(e)) => wrong.push(format!("{case}: the run is void: {e:#}")),
            (Void, Ok(v)) => wrong.push(format!("{case}: the run is not void: {v:?}")),
            (Void, Err(e)) => {
                let named = format!("{e:#}").contains("startup_live");
                let printed = log.lines().any(|l| l.starts_with("settle_us"));
                if !named || printed {
                    wrong.push(format!("{case}: void, but not by the start-up gate alone: {e:#}"));
                }
            }
        }
    }
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}

#[test]
fn missing_probe_voids_the_run() {
    let cases = [
        ("missing_vref_probe", "Bvref vref AVSS", "Bvref vref_moved AVSS"),
        ("missing_lp_output", "VLP ilp 0 1.5", "RLP ilp 0 1meg"),
        ("missing_dvdd_source", "VDVDD dvdd 0 {vdd}", "RDVDD dvdd 0 1meg"),
    ];
    for (case, from, to) in cases {
        let text = deck(&[]);
        assert!(text.contains(from), "{case}: no {from:?} in the check deck");
        assert!(run(&run_dir(case), &text.replace(from, to)).is_err(), "{case}: the run must be void");
    }
}
