use incufo::circuits::cf::{Cell, Sizes, cells};
use incufo::circuits::netlist_file;
use incufo::powerdown::{Verdict, check, structure};
use std::path::{Path, PathBuf};
use std::process::Command;

const KEEPER: &str = "cf1_vcp2_keeper_gate_wrong";
const TAIL: &str = "cf1_tail_unit_gate_off_nb";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn jobs() -> usize {
    std::thread::available_parallelism().map_or(1, |n| n.get())
}

/// Fresh netlists from the generator in `dir`/netlist, with the named patch applied.
fn netlists(cells: &[Cell], dir: &Path, mutant: Option<&str>) -> PathBuf {
    let out = dir.join("netlist");
    if dir.exists() {
        std::fs::remove_dir_all(dir).unwrap();
    }
    std::fs::create_dir_all(&out).unwrap();
    for c in cells {
        std::fs::write(out.join(format!("{}.spice", c.subckt.name)), netlist_file(&c.subckt)).unwrap();
    }
    if let Some(name) = mutant {
        let patch = root().join("tests/mutants/powerdown").join(format!("{name}.patch"));
        let run = Command::new("patch").args(["-p1", "--batch", "--forward", "-i"]).arg(&patch).current_dir(&out).output().unwrap();
        assert!(run.status.success(), "{} does not apply: {}", patch.display(), String::from_utf8_lossy(&run.stdout));
    }
    out
}

fn run(case: &str, mutant: Option<&str>) -> Verdict {
    let cells = cells(&Sizes::default()).unwrap();
    let dir = root().join("target/test-runs/powerdown").join(case);
    let nets = netlists(&cells, &dir, mutant);
    check(&cells, &nets, &dir.join("work"), jobs()).unwrap()
}

#[test]
fn every_patch_is_listed() {
    let mut found: Vec<String> = std::fs::read_dir(root().join("tests/mutants/powerdown"))
        .unwrap()
        .map(|e| e.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    found.sort();
    assert_eq!(found, [format!("{TAIL}.patch"), format!("{KEEPER}.patch")]);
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
