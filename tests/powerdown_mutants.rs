mod common;
use common::root;
use incufo::circuits::bias::{BiasSizes, cell};
use incufo::circuits::cf::{Cell, Sizes, cells};
use incufo::powerdown::{Verdict, check, check_biquad, structure};
use std::path::{Path, PathBuf};

const KEEPER: &str = "cf1_vcp2_keeper_gate_wrong";
const TAIL: &str = "cf1_tail_unit_gate_off_nb";
const BIAS_VCP: &str = "bias_vcp_clamp_on_pb";

fn jobs() -> usize {
    std::thread::available_parallelism().map_or(1, |n| n.get())
}

fn netlists(cells: &[Cell], dir: &Path, mutant: Option<&str>) -> PathBuf {
    common::fresh_netlists(cells, dir, mutant.map(|m| format!("powerdown/{m}")).as_deref()).unwrap()
}

fn run(case: &str, mutant: Option<&str>) -> Verdict {
    let cells = cells(&Sizes::default()).unwrap();
    let dir = root().join("target/test-runs/powerdown").join(case);
    let nets = netlists(&cells, &dir, mutant);
    check(&cells, &nets, &dir.join("work"), jobs()).unwrap()
}

#[test]
fn every_patch_is_listed() {
    let found = common::patches_in("powerdown");
    assert_eq!(found, [format!("{BIAS_VCP}.patch"), format!("{TAIL}.patch"), format!("{KEEPER}.patch")]);
}

#[test]
fn landed_cells_pass() {
    let v = run("design", None);
    assert!(v.pass(), "{}", v.summary());
    assert_eq!(v.points.len(), 3);
}

#[test]
fn wrong_keeper_gate_fails_naming_vcp2() {
    let v = run(KEEPER, Some(KEEPER));
    assert!(!v.pass());
    let tt = v.failed_nets().into_iter().find(|(p, r)| p.corner == "tt" && r.cell == "cf1" && r.net == "vcp2");
    let (_, r) = tt.unwrap_or_else(|| panic!("vcp2 not named at tt\n{}", v.summary()));
    assert!(r.volts.is_some_and(|x| x < 3.3 - 0.3), "{}", v.summary());
    assert!(v.failed_nets().iter().all(|(_, r)| r.cell == "cf1" && r.net == "vcp2"), "{}", v.summary());
    assert!(v.structure.is_empty(), "{}", v.summary());
}

#[test]
fn tail_unit_off_its_clamped_net_fails_the_structure() {
    let cells = cells(&Sizes::default()).unwrap();
    let dir = root().join("target/test-runs/powerdown").join(TAIL);
    let found = structure(&cells, &netlists(&cells, &dir, Some(TAIL))).unwrap();
    let named: Vec<(&str, &str)> = found.iter().map(|f| (f.cell.as_str(), f.device.as_str())).collect();
    assert_eq!(named, [("cf1", "MN_AT_3")], "{found:?}");
    assert!(found[0].reason.starts_with("gate on sbp"), "{}", found[0].reason);
}

/// The whole biquad's part of the check on a fresh netlist, with the named patch applied.
fn run_biquad(case: &str, mutant: Option<&str>) -> Verdict {
    let cells = cells(&Sizes::default()).unwrap();
    let dir = root().join("target/test-runs/powerdown-biquad").join(case);
    let nets = common::fresh_biquad(&cells, &dir, mutant.map(|m| format!("powerdown/{m}")).as_deref()).unwrap();
    check_biquad(&cell(&BiasSizes::default()).unwrap(), &cells, &nets, &dir.join("work"), jobs()).unwrap()
}

#[test]
fn landed_biquad_passes_and_the_bias_vcp_clamp_on_pb_fails_naming_vcp() {
    let clean = run_biquad("design", None);
    assert!(clean.pass(), "{}", clean.summary());
    assert_eq!(clean.points.len(), 3);
    for p in &clean.points {
        for instance in ["biquad/Xbias", "biquad/Xcf1", "biquad/Xcf2", "biquad/Xcf3"] {
            assert!(p.readings.iter().any(|r| r.cell == instance), "{instance} has no reading at {}", p.point.label());
        }
    }

    let v = run_biquad(BIAS_VCP, Some(BIAS_VCP));
    println!("{}", v.summary());
    assert!(!v.pass());
    let failed = v.failed_nets();
    assert_eq!(failed.len(), 3, "{}", v.summary());
    assert!(failed.iter().all(|(_, r)| r.cell == "biquad/Xbias" && r.net == "vcp" && r.distance_mv.is_some_and(|d| d > 100.0)), "{}", v.summary());
    assert!(v.structure.is_empty(), "{}", v.summary());
}
