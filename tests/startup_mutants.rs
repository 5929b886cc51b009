mod common;
use common::root;
use incufo::circuits::biquad_core::{Plan, draw, netlist};
use incufo::circuits::cf::{Sizes, cells};
use incufo::ngspice::{require, run};
use std::path::{Path, PathBuf};

/// A stand-in biquad whose bias is behavioural, kept as a known dead bias for the bench's gate, and
/// the patch that removes its start-up.
const BIQUAD: &str = "tests/cases/startup/biquad_standin.spice";
const MUTANTS: [&str; 1] = ["bias_startup_removed"];
/// The patches that remove the start-up of the generator's own bias cell.
const BIQUAD_MUTANTS: [&str; 1] = ["biquad_startup_kick_removed"];

const LIMIT_US: f64 = 20.0;

/// The core from the generator, with the hand sizes, beside a copy of the biquad with the patch
/// tests/mutants/startup/<patch>.patch applied when one is named.
fn netlists(dir: &Path, patch: Option<&str>) -> Result<Vec<PathBuf>, String> {
    let folder = dir.join("netlist");
    if dir.exists() {
        std::fs::remove_dir_all(dir).map_err(|e| format!("emptying {}: {e}", dir.display()))?;
    }
    std::fs::create_dir_all(&folder).map_err(|e| e.to_string())?;
    let plan = Plan { r_ohm: 37.5e3, f0_hz: 0.9842e6, q0: 0.7071, rx1_ohm: 4000.0, rx3_ohm: 4000.0 };
    let core = netlist(&cells(&Sizes::default()).map_err(|e| e.to_string())?, &draw(&plan).map_err(|e| e.to_string())?)
        .map_err(|e| e.to_string())?;
    std::fs::write(folder.join("biquad_core.spice"), core).map_err(|e| e.to_string())?;
    std::fs::copy(root().join(BIQUAD), folder.join("biquad.spice")).map_err(|e| format!("{BIQUAD}: {e}"))?;
    if let Some(name) = patch {
        common::apply_patch(&folder, &format!("startup/{name}"))?;
    }
    Ok(vec![folder.join("biquad_core.spice"), folder.join("biquad.spice")])
}

/// The tran bench as signoff runs it at tt, 27 C, 3.3 V on the schematic.
fn deck(netlists: &[PathBuf]) -> String {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit's folder");
    let text = std::fs::read_to_string(root().join("benches/biquad/tran.sp")).unwrap();
    let (title, rest) = text.split_once('\n').unwrap();
    let includes: String = netlists.iter().map(|n| format!(".include {}\n", n.display())).collect();
    format!("{title}\n{}.temp 27\n.param vdd=3.3\n{includes}{rest}", incufo::sky130::combined_tt(&pdk))
}

type Values = anyhow::Result<std::collections::BTreeMap<String, Vec<f64>>>;

/// The whole biquad from the generator (common::fresh_biquad, hand sizes), with the patch
/// tests/mutants/startup/<patch>.patch applied when one is named; then the deck.
fn run_biquad(case: &str, patch: Option<&str>) -> (PathBuf, Values) {
    let dir = root().join("target/test-runs/startup").join(case);
    let netlists = common::fresh_biquad(&cells(&Sizes::default()).unwrap(), &dir, patch.map(|p| format!("startup/{p}")).as_deref())
        .unwrap_or_else(|e| panic!("{case}: {e}"));
    let values = run(&dir.join("run"), &deck(&[netlists.join("biquad.spice")]));
    (dir.join("run"), values)
}

fn run_case(case: &str, patch: Option<&str>) -> (PathBuf, Values) {
    let dir = root().join("target/test-runs/startup").join(case);
    let nets = netlists(&dir, patch).unwrap_or_else(|e| panic!("{case}: {e}"));
    let values = run(&dir.join("run"), &deck(&nets));
    (dir.join("run"), values)
}

#[test]
fn every_patch_is_listed() {
    let found = common::patches_in("startup");
    let mut listed: Vec<String> = MUTANTS.iter().chain(BIQUAD_MUTANTS.iter()).map(|m| format!("{m}.patch")).collect();
    listed.sort();
    assert_eq!(found, listed);
}

/// A run that settles within the limit.
fn starts(dir: &Path, values: Values) {
    let values = values.unwrap_or_else(|e| panic!("the run is void: {e:#} ({})", dir.display()));
    let f = require(&values, &["settle_us", "lp_thd_pct"]).unwrap();
    assert!(f[0] > 0.0 && f[0] < LIMIT_US, "settle_us = {} us", f[0]);
}

/// A run that the start-up gate voids, with no settle_us printed.
fn voided_by_the_gate(name: &str, dir: &Path, values: Values) {
    match values {
        Ok(v) => panic!("{name}: the run is not void: {v:?}"),
        Err(e) => {
            let log = std::fs::read_to_string(dir.join("run.log")).unwrap();
            assert!(format!("{e:#}").contains("startup_live"), "{name}: void, but not by the start-up gate: {e:#}");
            assert!(!log.lines().any(|l| l.starts_with("settle_us")), "{name}: settle_us printed");
        }
    }
}

#[test]
fn biquad_starts_within_the_limit() {
    let (dir, values) = run_case("design", None);
    starts(&dir, values);
}

#[test]
fn bias_without_startup_voids_the_run() {
    for name in MUTANTS {
        let (dir, values) = run_case(name, Some(name));
        voided_by_the_gate(name, &dir, values);
    }
}

#[test]
fn generated_biquad_starts_within_the_limit() {
    let (dir, values) = run_biquad("biquad_design", None);
    starts(&dir, values);
}

#[test]
fn generated_bias_without_its_kick_voids_the_run() {
    for name in BIQUAD_MUTANTS {
        let (dir, values) = run_biquad(name, Some(name));
        voided_by_the_gate(name, &dir, values);
    }
}
