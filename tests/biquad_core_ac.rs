use incufo::circuits::biquad_core::{Plan, draw, netlist};
use incufo::circuits::cf::{Sizes, cells};
use incufo::ngspice::{require, run};
use std::path::PathBuf;

/// Every figure the core's ac deck prints for the biquad rows, and the second Q0.
const FIGURES: [&str; 12] = [
    "idd_ua",
    "f0_mhz",
    "q0",
    "q0_slope",
    "lp_gain_db",
    "hp_gain_db",
    "notch_depth_db",
    "ap_ripple_db",
    "lp_ua_per_v",
    "bp_ua_per_v",
    "hp_ua_per_v",
    "f_90",
];

/// Two measures of one Q0 agree within this; the listed miss is bounded by the next.
const Q0_SPREAD: f64 = 0.02;
const LISTED_SPREAD: f64 = 0.05;

/// The deck as signoff runs it: its title, the kit's tt models, tt 27 C 3.3 V, the core, the rest.
fn deck(core_netlist: &std::path::Path) -> String {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit's folder");
    let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/benches/biquad/core_ac.sp")).unwrap();
    let (title, rest) = text.split_once('\n').unwrap();
    format!(
        "{title}\n{}.temp 27\n.param vdd=3.3\n.include {}\n{rest}",
        incufo::sky130::combined_tt(&pdk),
        core_netlist.display()
    )
}

/// The hand sizes with Rx of 4 kohm taken off R1 and R2, at the drawn f0 of the centring window.
#[test]
fn core_ac_deck_prints_every_figure_and_two_q0_agree() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("biquad_core_ac");
    std::fs::create_dir_all(&dir).unwrap();
    let plan = Plan { r_ohm: 37.5e3, f0_hz: 0.9842e6, q0: 0.7071, rx1_ohm: 4000.0, rx3_ohm: 4000.0 };
    let net = dir.join("biquad_core.spice");
    std::fs::write(&net, netlist(&cells(&Sizes::default()).unwrap(), &draw(&plan).unwrap()).unwrap()).unwrap();
    let values = run(&dir.join("run"), &deck(&net)).expect("the core's ac deck must run");
    let f = require(&values, &FIGURES).expect("every figure must be printed");
    for (name, v) in FIGURES.iter().zip(&f) {
        println!("{name} = {v}");
    }
    let (f0, q0, q0_slope) = (f[1], f[2], f[3]);
    assert!((0.8..1.1).contains(&f0), "f0 {f0} MHz");
    assert!((0.65..0.8).contains(&q0), "Q0 {q0}");
    // the BP bandwidth and the LP phase slope at -90 degrees: two measures of one Q0
    let spread = (q0_slope / q0 - 1.0).abs();
    if spread >= Q0_SPREAD {
        // The followers' group delay adds to the LP phase slope. The miss is listed in
        // signoff/pending up to LISTED_SPREAD, and fails past it.
        let pending = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/pending")).expect("signoff/pending must be read");
        let listed = pending.lines().any(|l| l.starts_with("biquad:spec:q0 ") && l.contains("phase slope"));
        assert!(listed && spread < LISTED_SPREAD, "Q0 {q0} from the bandwidth, {q0_slope} from the phase slope");
        println!("MISS: Q0 {q0} from the bandwidth, {q0_slope} from the phase slope, listed in signoff/pending as biquad:spec:q0");
    }
    assert!(f.iter().all(|v| v.is_finite()));
}
