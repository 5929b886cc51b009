use incufo::nonideal::centre::{TOLERANCE, simulated_f0};
use std::path::PathBuf;

fn crate_dir() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn runs() -> PathBuf {
    crate_dir().join("target/test-runs/core_centring")
}

fn number(table: &toml::Table, key: &str) -> f64 {
    table.get(key).and_then(|v| v.as_float()).unwrap_or_else(|| panic!("build/biquad_core/design.toml has no number {key}"))
}

/// The core `make core` drew lands on its target in a fresh run of the centring's deck, and the
/// run gives the f0 the design file records.
#[test]
fn the_built_core_is_centred() {
    let netlist = crate_dir().join("build/netlist/biquad_core.spice");
    let design = crate_dir().join("build/biquad_core/design.toml");
    let text = std::fs::read_to_string(&design).unwrap_or_else(|e| panic!("{}: {e}; it comes from `make core`", design.display()));
    let table: toml::Table = toml::from_str(&text).expect("the design file must be TOML");
    let (target, recorded) = (number(&table, "f0_target_hz"), number(&table, "f0_sim_hz"));

    let f0 = simulated_f0(&netlist, &runs().join("built")).unwrap_or_else(|e| panic!("{e:#}"));
    println!("f0 at tt, 27 C, 3.3 V: {:.6} MHz against the target {:.6} MHz", f0 / 1e6, target / 1e6);
    assert!((f0 / target - 1.0).abs() <= TOLERANCE, "{f0} Hz against {target} Hz");
    assert!((f0 / recorded - 1.0).abs() < 1e-6, "{f0} Hz against the recorded {recorded} Hz");
}

/// A core that carries no current to its outputs gives no f0.
#[test]
fn a_garbled_core_gives_no_f0() {
    let dir = runs().join("garbled");
    std::fs::create_dir_all(&dir).unwrap();
    let netlist = dir.join("biquad_core.spice");
    std::fs::write(&netlist, "* a core with nothing inside\n.subckt biquad_core AVDD AVSS EN IBIAS1 IBIAS2 IBIAS3 VREF IIN ILP IBP IHP\n.ends biquad_core\n").unwrap();
    let error = format!("{:#}", simulated_f0(&netlist, &dir.join("run")).unwrap_err());
    assert!(error.contains("BP"), "{error}");
    let error = format!("{:#}", simulated_f0(&dir.join("none.spice"), &dir.join("run")).unwrap_err());
    assert!(error.contains("no netlist"), "{error}");
}
