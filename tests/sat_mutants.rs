mod common;
use common::root;
use incufo::circuits::cf::{Cell, Sizes, cells};
use incufo::sat::{POINTS, Verdict, check};
use incufo::sizing::command::sizes_from_design;
use std::path::Path;

/// Every patch of tests/mutants/sat and the cell and device the check must name.
const MUTANTS: [(&str, &str, &str); 1] = [("cf1_z1_second_cascode_long", "cf1", "MPOC_Z1")];

/// The landed sizes, which the review's figures are from.
fn landed() -> Sizes {
    let text = std::fs::read_to_string(root().join("build/cf/design.toml")).expect("build/cf/design.toml from `make build`");
    sizes_from_design(&text).unwrap()
}

/// Fresh netlists from the generator in `dir`/netlist, with the named patch applied; then the check.
fn run(cells: &[Cell], sizes: &Sizes, dir: &Path, mutant: Option<&str>, points: &[incufo::sizing::headroom::Condition]) -> Verdict {
    let netlists = common::fresh_netlists(cells, dir, mutant.map(|m| format!("sat/{m}")).as_deref()).unwrap();
    check(cells, sizes.ib, &netlists, &dir.join("work"), points, 2).unwrap_or_else(|e| panic!("the check did not run: {e:#}"))
}

#[test]
fn second_cascode_drawn_long_fails_naming_the_cascode_below_it() {
    let mut patches: Vec<String> = std::fs::read_dir(root().join("tests/mutants/sat"))
        .unwrap()
        .map(|e| e.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    patches.sort();
    let listed: Vec<String> = MUTANTS.iter().map(|m| format!("{}.patch", m.0)).collect();
    assert_eq!(patches, listed, "tests/mutants/sat and the list here differ");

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
