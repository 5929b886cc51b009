use incufo::circuits::cf::cells;
use incufo::nonideal::extract::{ZX_TOLERANCE, extract};
use incufo::nonideal::macromodel::Follower;
use incufo::sizing::command::sizes_from_design;
use incufo::sizing::headroom::{self, Condition, TYPICAL};
use std::f64::consts::PI;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// The model's Rx of cf2 must lie within this factor of the hand formula, either way.
const RX_FACTOR: f64 = 1.25;
/// Rx at 1 MHz in doc/cf.md, from the hand-computed G of 231 uS.
const DOC_HAND_RX_OHM: f64 = 4330.0;

fn crate_dir() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn dir(name: &str) -> PathBuf {
    crate_dir().join("target/test-runs/macromodel").join(name)
}

fn netlists() -> PathBuf {
    let d = crate_dir().join("build/netlist");
    for cell in ["cf1", "cf2", "cf3"] {
        let p = d.join(format!("{cell}.spice"));
        assert!(p.is_file(), "{} is missing: the netlists come from `make build`", p.display());
    }
    d
}

fn print(models: &[Follower]) {
    for m in models {
        println!(
            "{} ({}): Rx = 1/g_x {:.1} ohm, wp_x {:.1} Mrad/s, c_x {:.3} pF",
            m.name,
            m.condition,
            1.0 / m.g_x,
            m.wp_x / 1e6,
            m.c_x * 1e12
        );
        for (k, o) in m.outputs.iter().enumerate() {
            println!(
                "  Z{} {:+}: alpha {:.5}, f_a {:.2} MHz, r_z {:.2} Mohm, c_z {:.2} fF",
                k + 1,
                o.sense,
                o.alpha,
                o.wa / 2.0 / PI / 1e6,
                o.r_z / 1e6,
                o.c_z * 1e15
            );
        }
    }
}

/// Runs the extraction at `at`, prints it and its |Zx| check, and returns the models.
fn extracted(at: Condition, tag: &str) -> Vec<Follower> {
    let work = dir(&format!("run_{tag}"));
    let start = Instant::now();
    let models = extract(&netlists(), &work, at).unwrap_or_else(|e| panic!("extraction at {tag}: {e:#}"));
    println!("\n{tag}: {:.1} s", start.elapsed().as_secs_f64());
    print(&models);
    let report = std::fs::read_to_string(work.join("zx_check.md")).expect("the extraction leaves its |Zx| check");
    println!("{report}");
    assert_eq!(report.matches("| cf").count(), 6, "{report}");

    let names: Vec<&str> = models.iter().map(|m| m.name.as_str()).collect();
    assert_eq!(names, ["cf1", "cf2", "cf3"]);
    let senses: Vec<Vec<i8>> = models.iter().map(|m| m.outputs.iter().map(|o| o.sense).collect()).collect();
    assert_eq!(senses, [vec![1, -1], vec![1], vec![1, 1, -1]]);
    for m in &models {
        assert!(m.condition.ends_with(", schematic"), "{}", m.condition);
        for o in &m.outputs {
            assert!((o.alpha - 1.0).abs() < 0.05, "{}: alpha {}", m.name, o.alpha);
        }
    }
    models
}

/// Rx of cf2 by the hand formula of doc/cf.md, from the gm of an operating point at `at`:
/// G = gm_AP (gm_NX/gm_NL) + (1 + 1/3)/2 gm_AN (gm_PX/gm_PL).
fn hand_rx_cf2(at: Condition) -> f64 {
    let design = std::fs::read_to_string(crate_dir().join("build/cf/design.toml")).expect("build/cf/design.toml from `make build`");
    let sizes = sizes_from_design(&design).unwrap();
    let cells = cells(&sizes).unwrap();
    let (_, points) = headroom::run(&cells, sizes.ib, &netlists(), &dir("op_tt"), at).unwrap();
    let gm = |device: &str| {
        let p = points.get(&format!("id_s2_{device}")).unwrap_or_else(|| panic!("no operating point of cf2 {device}"));
        p.gm_id * p.id_a
    };
    let g = gm("mp_ax") * gm("mn_x") / gm("mn_l") + (1.0 + 1.0 / 3.0) / 2.0 * gm("mn_ax") * gm("mp_x") / gm("mp_l");
    println!(
        "cf2 gm, uS: AP {:.1}, AN {:.1}, NX/NL {:.1}/{:.1}, PX/PL {:.1}/{:.1}; G {:.1}",
        gm("mp_ax") * 1e6,
        gm("mn_ax") * 1e6,
        gm("mn_x") * 1e6,
        gm("mn_l") * 1e6,
        gm("mp_x") * 1e6,
        gm("mp_l") * 1e6,
        g * 1e6
    );
    1.0 / g
}

fn within_factor(a: f64, b: f64, factor: f64) -> bool {
    a > 0.0 && b > 0.0 && (a / b).ln().abs() <= factor.ln()
}

/// The extraction at ss, 125 C, 3.0 V and its |Zx| check run in tests/model_vs_ngspice.rs, which
/// extracts there too; this test keeps tt, where the hand formula applies.
#[test]
fn macromodels_at_tt() {
    println!("|Zx| tolerance {} %", ZX_TOLERANCE * 100.0);
    let typical = extracted(TYPICAL, "tt");
    assert!(typical.iter().all(|m| m.condition == "tt 27 C 3.3 V, schematic"), "{}", typical[0].condition);

    // RX AGAINST THE HAND FORMULA
    let model_rx = 1.0 / typical[1].g_x;
    let hand_rx = hand_rx_cf2(TYPICAL);
    println!("cf2 Rx at tt: model {model_rx:.1} ohm, hand formula {hand_rx:.1} ohm (doc/cf.md: {DOC_HAND_RX_OHM} ohm)");
    assert!(within_factor(model_rx, hand_rx, RX_FACTOR), "Rx {model_rx} against the hand formula's {hand_rx}");
    assert!(!within_factor(2.0 * model_rx, hand_rx, RX_FACTOR) && !within_factor(model_rx / 2.0, hand_rx, RX_FACTOR));

    // TOML ROUND TRIP
    for m in &typical {
        let path = dir(&format!("{}.toml", m.name));
        std::fs::write(&path, m.to_toml().unwrap()).unwrap();
        let back = Follower::load(&path).unwrap();
        assert_eq!(&back, m, "{}", path.display());
    }
}

#[test]
fn missing_netlists_fail() {
    let error = extract(Path::new("/nokit/netlist"), &dir("run_missing"), TYPICAL).unwrap_err();
    assert!(format!("{error:#}").contains("no netlist /nokit/netlist/cf1.spice"), "{error:#}");
}

#[test]
fn the_factor_catches_double() {
    assert!(within_factor(4450.0, 4330.0, RX_FACTOR) && within_factor(4330.0, 4450.0, RX_FACTOR));
    assert!(!within_factor(8900.0, 4330.0, RX_FACTOR) && !within_factor(4330.0, 8900.0, RX_FACTOR));
    assert!(!within_factor(0.0, 4330.0, RX_FACTOR));
}
