mod common;
use common::root;
use incufo::bias::{Verdict, check};
use incufo::circuits::cf::{Cell, Sizes, cells};
use std::path::Path;
use std::sync::Mutex;

/// Every patch of tests/mutants and the cell and device the check must name.
const MUTANTS: [(&str, &str, &str); 9] = [
    ("cf1_nmos_tail_unit_missing", "cf1", "MN_AT_2"),
    ("cf3_x_mirror_unit_wide", "cf3", "MP_LX_5"),
    ("cf3_gn_mirror_unit_wide", "cf3", "MN_SN_4"),
    ("cf3_tail_unit_gate_on_output_node", "cf3", "MN_AT_4"),
    ("cf1_tail_unit_long", "cf1", "MN_AT_7"),
    ("cf3_bias_diode_unit_narrow", "cf3", "MN_B_3"),
    ("cf2_x_mirror_unit_wide", "cf2", "MP_LX_3"),
    ("cf1_ptail_unit_wide", "cf1", "MP_AT_2"),
    ("cf1_bias_diode_unit_missing", "cf1", "MN_B_5"),
];

/// Fresh netlists from the generator in `dir`/netlist, with the named patch applied; then the check.
fn run(cells: &[Cell], sizes: &Sizes, dir: &Path, mutant: Option<&str>) -> Result<Verdict, String> {
    let netlists = common::fresh_netlists(cells, dir, mutant)?;
    check(cells, sizes, &netlists, &dir.join("work")).map_err(|e| format!("{e:#}"))
}

#[test]
fn every_mutant_fails_naming_its_device_and_the_design_passes() {
    let sizes = Sizes::default();
    let cells = cells(&sizes).unwrap();

    // every patch is listed; other checks' patches sit in folders of their own
    let mut patches: Vec<String> = std::fs::read_dir(root().join("tests/mutants"))
        .unwrap()
        .map(|e| e.unwrap())
        .filter(|e| e.file_type().unwrap().is_file())
        .map(|e| e.file_name().to_string_lossy().into_owned())
        .collect();
    patches.sort();
    let mut listed: Vec<String> = MUTANTS.iter().map(|m| format!("{}.patch", m.0)).collect();
    listed.sort();
    assert_eq!(patches, listed, "tests/mutants and the list here differ");

    // one ngspice run a case, as many at a time as this process may use cores
    let mut cases: Vec<Option<(&str, &str, &str)>> = vec![None];
    cases.extend(MUTANTS.iter().map(|m| Some(*m)));
    let queue = Mutex::new(cases.into_iter());
    let results = Mutex::new(Vec::new());
    let threads = std::thread::available_parallelism().map_or(1, |n| n.get()).min(MUTANTS.len() + 1);
    std::thread::scope(|s| {
        for _ in 0..threads {
            s.spawn(|| {
                loop {
                    let Some(case) = queue.lock().unwrap().next() else { break };
                    let name = case.map_or("design", |m| m.0);
                    let dir = root().join("target/test-runs/bias").join(name);
                    let verdict = run(&cells, &sizes, &dir, case.map(|m| m.0));
                    results.lock().unwrap().push((case, verdict));
                }
            });
        }
    });

    // judge every case, then report them all
    let mut wrong = Vec::new();
    for (case, verdict) in results.into_inner().unwrap() {
        match (case, verdict) {
            (_, Err(e)) => wrong.push(format!("{}: the check did not run: {e}", case.map_or("design", |m| m.0))),
            (None, Ok(v)) if !v.pass() => wrong.push(format!("design: the check fails\n{}", v.summary())),
            (None, Ok(_)) => {}
            (Some((name, cell, device)), Ok(v)) => {
                let named = v.failures().iter().any(|r| r.cell == cell && r.device == device);
                if v.pass() || !named {
                    wrong.push(format!("{name}: the check does not fail naming {cell} {device}\n{}", v.summary()));
                }
            }
        }
    }
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}
