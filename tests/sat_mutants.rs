mod common;
use common::root;
use incufo::circuits::bias::{BiasSizes, cell};
use incufo::circuits::cf::{Cell, Sizes, cells};
use incufo::sat::{POINTS, Verdict, check, check_biquad};
use incufo::sizing::command::sizes_from_design;
use incufo::sizing::headroom::Condition;
use std::path::Path;

/// Every patch of tests/mutants/sat on the followers' netlists and the cell and device the check must name.
const MUTANTS: [(&str, &str, &str); 1] = [("cf1_z1_second_cascode_long", "cf1", "MPOC_Z1")];
/// The patches on the whole biquad that the check must fail, the instance and device it must name.
const BIQUAD_MUTANTS: [(&str, &str, &str); 1] = [("bias_vcp_diode_long", "biquad/Xbias", "MPC_2")];
/// Patches on the whole biquad that the check lets pass: listed misses.
const BIQUAD_MISSES: [&str; 1] = ["bias_output_unit_long"];

/// The landed sizes, which the review's figures are from.
fn landed() -> Sizes {
    let text = std::fs::read_to_string(root().join("build/cf/design.toml")).expect("build/cf/design.toml from `make build`");
    sizes_from_design(&text).unwrap()
}

/// Fresh netlists from the generator in `dir`/netlist, with the named patch applied; then the check.
fn run(cells: &[Cell], sizes: &Sizes, dir: &Path, mutant: Option<&str>, points: &[Condition]) -> Verdict {
    let netlists = common::fresh_netlists(cells, dir, mutant.map(|m| format!("sat/{m}")).as_deref()).unwrap();
    check(cells, sizes.ib, &netlists, &dir.join("work"), points, 2).unwrap_or_else(|e| panic!("the check did not run: {e:#}"))
}

/// A fresh netlist of the whole biquad, with the named patch applied; then the biquad's part of the check.
fn run_biquad(cells: &[Cell], dir: &Path, mutant: Option<&str>, points: &[Condition]) -> Verdict {
    let netlists = common::fresh_biquad(cells, dir, mutant.map(|m| format!("sat/{m}")).as_deref()).unwrap();
    let bias = cell(&BiasSizes::default()).unwrap();
    check_biquad(&bias, cells, &netlists, &dir.join("work"), points, 2).unwrap_or_else(|e| panic!("the check did not run: {e:#}"))
}

fn point(corner: &str, temp_c: f64) -> Condition<'static> {
    *POINTS.iter().find(|p| p.corner == corner && p.temp_c == temp_c).unwrap()
}

#[test]
fn every_patch_is_listed() {
    let patches = common::patches_in("sat");
    let names = MUTANTS.iter().map(|m| m.0).chain(BIQUAD_MUTANTS.iter().map(|m| m.0)).chain(BIQUAD_MISSES);
    let mut listed: Vec<String> = names.map(|m| format!("{m}.patch")).collect();
    listed.sort();
    assert_eq!(patches, listed, "tests/mutants/sat and the lists here differ");
}

#[test]
fn second_cascode_drawn_long_fails_naming_the_cascode_below_it() {
    let sizes = landed();
    let cells = cells(&sizes).unwrap();
    let ss_cold = POINTS.iter().position(|p| p.corner == "ss" && p.temp_c == -40.0).unwrap();
    for (name, cell, device) in MUTANTS {
        // the clean copy at ss -40 C, where the review measured the mutation
        let clean = run(&cells, &sizes, &root().join("target/test-runs/sat-mutants/design"), None, &POINTS[ss_cold..=ss_cold]);
        assert!(clean.pass(), "design:\n{}", clean.summary());
        let before = clean.least(cell, None).unwrap().2;

        let v = run(&cells, &sizes, &root().join("target/test-runs/sat-mutants").join(name), Some(name), &POINTS);
        assert!(!v.pass(), "{name} passes:\n{}", v.summary());
        let named = v.failures().iter().any(|r| r.cell == cell && r.device == device);
        assert!(named, "{name}: the check does not fail naming {cell} {device}\n{}", v.summary());
        let (row, _, after) = v.least(cell, Some(ss_cold)).unwrap();
        assert_eq!(row.device, device);
        assert!(before > 80.0 && after < 30.0, "{name}: {cell} at ss -40 C {before:.1} mV before, {after:.1} mV after");
    }
}

#[test]
fn bias_vcp_diode_drawn_long_fails_naming_the_mirror_cascode() {
    let points = POINTS;
    let cells = cells(&landed()).unwrap();
    let clean = run_biquad(&cells, &root().join("target/test-runs/sat-mutants/biquad"), None, &points);
    assert!(clean.pass(), "design:\n{}", clean.summary());
    for (name, cell, device) in BIQUAD_MUTANTS {
        let before = clean.rows.iter().find(|r| r.cell == cell && r.device == device).unwrap().mv.clone();
        let v = run_biquad(&cells, &root().join("target/test-runs/sat-mutants").join(name), Some(name), &points);
        println!("{name}:\n{}", v.summary());
        assert!(!v.pass(), "{name} passes:\n{}", v.summary());
        let row = v.failures().into_iter().find(|r| r.cell == cell && r.device == device);
        let row = row.unwrap_or_else(|| panic!("{name}: the check does not fail naming {cell} {device}\n{}", v.summary()));
        for (k, (b, a)) in before.iter().zip(&row.mv).enumerate() {
            println!("{name}: {cell} {device} at {}: {:.1} mV before, {:.1} mV after", v.points[k], b.unwrap(), a.unwrap());
        }
        let (k, least) = row.least().unwrap();
        assert!(least < 0.0 && before[k].unwrap() > 50.0, "{name}: {cell} {device} at {}: {least:.1} mV", v.points[k]);
    }
}

#[test]
fn bias_output_unit_drawn_long_is_a_listed_miss() {
    // fs -40 C is where the output units have least margin
    let points = [point("fs", -40.0)];
    let cells = cells(&landed()).unwrap();
    for name in BIQUAD_MISSES {
        let v = run_biquad(&cells, &root().join("target/test-runs/sat-mutants").join(name), Some(name), &points);
        let unit = v.rows.iter().find(|r| r.cell == "biquad/Xbias" && r.device == "MP_O1_1").unwrap();
        println!("{name}: MP_O1_1 {:.1} mV at {}; least of biquad/Xcf1 {:.1} mV", unit.mv[0].unwrap(), v.points[0], v.least("biquad/Xcf1", None).unwrap().2);
        assert!(v.pass(), "{name} is listed as a miss but fails now; move it to BIQUAD_MUTANTS:\n{}", v.summary());
    }
}
