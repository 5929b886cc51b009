use incufo::benches::with_instance_nodesets;
use incufo::ngspice::{require, run};
use std::f64::consts::PI;
use std::path::PathBuf;

const R: f64 = 20e3;
const C1: f64 = 5.625e-12;
const C2: f64 = 11.25e-12;
const RN: f64 = 100e3;
const NETS: [&str; 6] = ["vref", "x1", "x2", "x3", "b", "quiet"];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The biquad's ac deck on the known cell, with the given parameters over the defaults.
fn deck(over: &[(&str, &str)], cell: &str, nets: &[&str]) -> String {
    let text = std::fs::read_to_string(root().join("benches/biquad/ac.sp")).unwrap();
    let nets: Vec<String> = nets.iter().map(|n| n.to_string()).collect();
    let text = with_instance_nodesets(&text, "biquad", &nets).unwrap();
    let (title, rest) = text.split_once('\n').unwrap();
    let mut params = vec![
        ("vdd", "3.3"),
        ("r1", "20k"),
        ("r2", "20k"),
        ("c1", "5.625p"),
        ("c2", "11.25p"),
        ("rn", "100k"),
        ("ioff", "-0.3u"),
        ("ia", "300u"),
        ("idg", "20u"),
        ("ipa", "2n"),
        ("ipd", "-1n"),
        ("ca_lp", "1p"),
        ("ca_bp", "0.1p"),
        ("ca_hp", "10f"),
        ("cd_lp", "1p"),
        ("cd_bp", "0.01p"),
        ("cd_hp", "0.1f"),
        ("kd", "0"),
        ("ke", "0"),
    ];
    for (key, value) in over {
        params.iter_mut().find(|(k, _)| k == key).unwrap().1 = value;
    }
    let params: String = params.iter().map(|(k, v)| format!(".param {k}={v}\n")).collect();
    format!("{title}\n.temp 27\n{params}{cell}{rest}")
}

fn known_cell() -> String {
    std::fs::read_to_string(root().join("tests/cases/biquad_ac/known_biquad.spice")).unwrap()
}

fn figures(name: &str, over: &[(&str, &str)]) -> Vec<f64> {
    let dir = root().join("target/test-runs/biquad_ac_lines").join(name);
    let values = run(&dir, &deck(over, &known_cell(), &NETS)).expect("the biquad's ac deck must run on the known cell");
    require(&values, &FIGURES).expect("every figure must be printed")
}

const FIGURES: [&str; 15] = [
    "idd_ua",
    "lp_offset_ua",
    "vref_v",
    "f0_mhz",
    "q0",
    "lp_gain_db",
    "hp_gain_db",
    "notch_depth_db",
    "ap_ripple_db",
    "lp_ua_per_v",
    "bp_ua_per_v",
    "hp_ua_per_v",
    "dvdd_ua_per_v",
    "lp_noise_na",
    "pd_idd_ua",
];

/// |LP|, |BP| and |HP| of the ideal biquad at f.
fn gains(f: f64) -> [f64; 3] {
    let w0 = 1.0 / (C1 * C2 * R * R).sqrt();
    let q = (C1 / C2).sqrt();
    let w = 2.0 * PI * f;
    let d = ((w0 * w0 - w * w).powi(2) + (w * w0 / q).powi(2)).sqrt();
    [w0 * w0 / d, w * w0 / q / d, w * w / d]
}

/// uA at 100 kHz through c from 1 V.
fn coupled_ua(c: f64) -> f64 {
    2.0 * PI * 100e3 * c * 1e6
}

fn close(name: &str, got: f64, want: f64, relative: f64) {
    assert!(((got - want) / want).abs() < relative, "{name} = {got}, expected {want}");
}

#[test]
fn every_line_reads_the_known_cell() {
    let f = figures("base", &[]);
    let g = gains(100e3);
    close("idd_ua", f[0], 320.0, 1e-6);
    close("lp_offset_ua", f[1], 0.3, 1e-6);
    close("vref_v", f[2], 1.5, 1e-9);
    close("f0_mhz", f[3], 1.0 / (2.0 * PI * (C1 * C2 * R * R).sqrt()) / 1e6, 1e-3);
    close("q0", f[4], (C1 / C2).sqrt(), 3e-3);
    assert!((f[5] - 20.0 * g[0].log10()).abs() < 1e-3, "lp_gain_db {}", f[5]);
    assert!((f[6] - 20.0 * gains(10e6)[2].log10()).abs() < 1e-3, "hp_gain_db {}", f[6]);
    assert!(f[7] > 40.0, "an ideal notch: {} dB", f[7]);
    assert!(f[8] < 0.01, "an ideal allpass: {} dB", f[8]);
    close("lp_ua_per_v", f[9], coupled_ua(1e-12) / g[0], 1e-3);
    close("bp_ua_per_v", f[10], coupled_ua(0.1e-12) / g[1], 1e-3);
    close("hp_ua_per_v", f[11], coupled_ua(10e-15) / g[2], 1e-3);
    close("dvdd_ua_per_v", f[12], coupled_ua(1e-12) / g[0], 1e-3);
    // 4kT/RN at 27 C, white from 100 Hz to 10 MHz
    let noise = (4.0 * 1.380649e-23 * 300.15 / RN * (10e6 - 100.0)).sqrt() * 1e9;
    close("lp_noise_na", f[13], noise, 0.01);
    // 2 nA drawn from AVDD and 1 nA pushed into DVDD: both count
    close("pd_idd_ua", f[14], 0.003, 1e-6);
}

#[test]
fn the_worst_dvdd_output_is_picked_in_every_order() {
    let g = gains(100e3);
    let cases = [
        ("bp_worst", [("cd_lp", "0.1p"), ("cd_bp", "1p"), ("cd_hp", "1f")], coupled_ua(1e-12) / g[1]),
        ("hp_worst", [("cd_lp", "0.1p"), ("cd_bp", "0.1p"), ("cd_hp", "10f")], coupled_ua(10e-15) / g[2]),
        ("lp_worst", [("cd_lp", "1p"), ("cd_bp", "0.1p"), ("cd_hp", "1f")], coupled_ua(1e-12) / g[0]),
    ];
    for (name, over, want) in cases {
        let f = figures(name, &over);
        close(name, f[12], want, 1e-3);
    }
}

#[test]
fn dvdd_passes_run_where_dvdd_stays_in_range() {
    // 1 uA/V from DVDD and 10 uA/V from EN under AVDD: each pass draws 11 uA a volt of its drop
    let cases: [(&str, &[f64]); 4] = [("3.0", &[]), ("3.298", &[]), ("3.3", &[0.3]), ("3.6", &[0.3, 0.6])];
    for (vdd, drops) in cases {
        let dir = root().join("target/test-runs/biquad_ac_lines").join(format!("passes_{vdd}"));
        let values = run(&dir, &deck(&[("vdd", vdd), ("kd", "1u"), ("ke", "10u")], &known_cell(), &NETS)).expect("the deck must run");
        let avdd: f64 = vdd.parse().unwrap();
        let levels: Vec<f64> = drops.iter().map(|d| avdd - d).collect();
        let idd: Vec<f64> = std::iter::once(0.0).chain(drops.iter().copied()).map(|d| 320.0 + 11.0 * d).collect();
        let got = |name: &str| values.get(name).cloned().unwrap_or_default();
        assert_eq!(got("dvdd_v").len(), levels.len(), "vdd {vdd}: DVDD levels {:?}", got("dvdd_v"));
        for (g, w) in got("dvdd_v").iter().zip(&levels) {
            assert!((g - w).abs() < 1e-9, "vdd {vdd}: DVDD {g} V, expected {w} V");
        }
        assert_eq!(got("idd_ua").len(), idd.len(), "vdd {vdd}: idd {:?}", got("idd_ua"));
        for (g, w) in got("idd_ua").iter().zip(&idd) {
            close("idd_ua", *g, *w, 1e-6);
        }
        for name in ["f0_mhz", "q0", "lp_gain_db", "hp_gain_db", "lp_ua_per_v", "bp_ua_per_v", "hp_ua_per_v"] {
            assert_eq!(got(name).len(), 1 + drops.len(), "vdd {vdd}: {name} once a pass");
        }
        for name in ["dvdd_ua_per_v", "lp_noise_na", "pd_idd_ua"] {
            assert_eq!(got(name).len(), 1, "vdd {vdd}: {name} with DVDD at AVDD alone");
        }
        // EN low draws ke on all of AVDD, and DVDD is back at AVDD
        close("pd_idd_ua", got("pd_idd_ua")[0], 0.003 + 10.0 * avdd, 1e-6);
    }
}

#[test]
fn a_cell_without_vref_voids_the_run() {
    let cell = known_cell().replace(" vref", " reference");
    assert!(!cell.contains("vref"));
    let dir = root().join("target/test-runs/biquad_ac_lines/no_vref");
    let error = run(&dir, &deck(&[], &cell, &NETS[1..])).unwrap_err();
    let log = std::fs::read_to_string(dir.join("run.log")).unwrap();
    assert!(log.contains("idd_ua = ") && !log.contains("vref_v = "), "{error:#}");
}

#[test]
fn a_failed_measure_voids_the_run() {
    // f0 at 1 kHz, under the sweep: the BP never rises through its -3 dB level, so f_lo fails
    let dir = root().join("target/test-runs/biquad_ac_lines/no_band");
    let error = run(&dir, &deck(&[("c1", "5.625n"), ("c2", "11.25n")], &known_cell(), &NETS)).unwrap_err();
    let log = std::fs::read_to_string(dir.join("run.log")).unwrap();
    assert!(log.contains("bp_peak_db") && log.lines().any(|l| l.starts_with(" meas ac f_lo find") && l.ends_with("rise=1 failed!")), "{error:#}");
}
