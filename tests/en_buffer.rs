use incufo::circuits::bias::{BiasSizes, cell};
use incufo::circuits::biquad::netlist;
use incufo::circuits::biquad_core::{Plan, draw};
use incufo::circuits::cf::{Sizes, cells};
use incufo::ngspice::{require, run};
use std::path::{Path, PathBuf};

/// Longest 10 to 90 % edge and 50 % delay of ENA with the whole biquad on it, ns
const EDGE_NS: f64 = 2.0;
const DELAY_NS: f64 = 3.0;
/// How close ENA must come to AVSS and to AVDD, V
const RAIL_V: f64 = 0.05;

/// The EN deck's figures: ENA before, during and after the pulse, then its edges and delays in s.
fn ena_figures(dir: &Path, net: &Path, avdd: f64, dvdd: f64) -> Vec<f64> {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit's folder");
    let (lo, hi, en_mid) = (0.1 * avdd, 0.9 * avdd, dvdd / 2.0);
    let deck = format!(
        "en buffer into the biquad\n{}.temp 27\n.include {}\n\
         VDD avdd 0 {avdd}\nVDVDD dvdd 0 {dvdd}\nVEN en 0 pulse(0 {dvdd} 5n 0.1n 0.1n 40n 100n)\nIIN 0 iin 0\n\
         X1 avdd 0 dvdd 0 en iin ilp ibp ihp biquad\nVLP ilp 0 1.5\nVBP ibp 0 1.5\nVHP ihp 0 1.5\n\
         .control\nset num_threads=1\noptran 0 1 1 100n 10u 0\ntran 20p 80n\n\
         let ena = v(x1.ena)\n\
         meas tran ena_low find ena at=4n\nmeas tran ena_high find ena at=40n\nmeas tran ena_off find ena at=75n\n\
         meas tran rise_ns trig ena val={lo} rise=1 targ ena val={hi} rise=1\n\
         meas tran fall_ns trig ena val={hi} fall=1 targ ena val={lo} fall=1\n\
         meas tran on_ns trig v(en) val={en_mid} rise=1 targ ena val={} rise=1\n\
         meas tran off_ns trig v(en) val={en_mid} fall=1 targ ena val={} fall=1\n\
         .endc\n.end\n",
        incufo::sky130::combined_tt(&pdk),
        net.display(),
        avdd / 2.0,
        avdd / 2.0,
    );
    let v = run(&dir.join("run"), &deck).expect("the EN buffer deck must run");
    require(&v, &["ena_low", "ena_high", "ena_off", "rise_ns", "fall_ns", "on_ns", "off_ns"]).unwrap()
}

/// EN steps up at 5 ns and down at 45 ns into the biquad (tt, 27 C): ENA follows EN in sense, from
/// AVSS to AVDD, within a few ns, with every gate it feeds on it.
fn ena_follows_en(avdd: f64, dvdd: f64) {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("en_buffer_{avdd}_{dvdd}"));
    std::fs::create_dir_all(&dir).unwrap();
    let plan = Plan { r_ohm: 37.5e3, f0_hz: 0.9842e6, q0: 0.7071, rx1_ohm: 4452.0, rx3_ohm: 4452.0 };
    let bias = cell(&BiasSizes::default()).unwrap();
    let net = dir.join("biquad.spice");
    std::fs::write(&net, netlist(&bias, &cells(&Sizes::default()).unwrap(), &draw(&plan).unwrap()).unwrap()).unwrap();
    let f = ena_figures(&dir, &net, avdd, dvdd);
    println!(
        "AVDD {avdd} V, DVDD {dvdd} V: ENA {:.3} V, {:.3} V, {:.3} V; edges {:.3} and {:.3} ns; delays {:.3} and {:.3} ns",
        f[0], f[1], f[2], f[3] * 1e9, f[4] * 1e9, f[5] * 1e9, f[6] * 1e9
    );
    assert!(f[0] < RAIL_V && f[2] < RAIL_V, "AVDD {avdd} V, DVDD {dvdd} V: ENA with EN low {} and {} V", f[0], f[2]);
    assert!(f[1] > avdd - RAIL_V, "AVDD {avdd} V, DVDD {dvdd} V: ENA with EN high {} V", f[1]);
    for (what, t, limit) in [("rise", f[3], EDGE_NS), ("fall", f[4], EDGE_NS), ("delay on", f[5], DELAY_NS), ("delay off", f[6], DELAY_NS)] {
        assert!(t > 0.0 && t * 1e9 < limit, "AVDD {avdd} V, DVDD {dvdd} V: {what} {} ns", t * 1e9);
    }
}

#[test]
fn ena_follows_en_with_equal_supplies() {
    ena_follows_en(3.3, 3.3);
}

#[test]
fn ena_reaches_avdd_with_dvdd_under_it() {
    ena_follows_en(3.6, 3.0);
}

#[test]
fn ena_stays_at_avdd_with_dvdd_over_it() {
    ena_follows_en(3.0, 3.6);
}
