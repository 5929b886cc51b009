#![allow(dead_code)] // each test binary uses its own part

use incufo::circuits::cf::Cell;
use incufo::circuits::{bias, biquad, biquad_core, netlist_file};
use std::path::{Path, PathBuf};
use std::process::Command;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Fresh netlists from the generator in `dir`/netlist (`dir` emptied first), with the patch
/// `tests/mutants/<patch>.patch` applied when one is named.
pub fn fresh_netlists(cells: &[Cell], dir: &Path, patch: Option<&str>) -> Result<PathBuf, String> {
    let netlists = dir.join("netlist");
    if dir.exists() {
        std::fs::remove_dir_all(dir).map_err(|e| format!("emptying {}: {e}", dir.display()))?;
    }
    std::fs::create_dir_all(&netlists).map_err(|e| e.to_string())?;
    for c in cells {
        std::fs::write(netlists.join(format!("{}.spice", c.subckt.name)), netlist_file(&c.subckt)).map_err(|e| e.to_string())?;
    }
    if let Some(name) = patch {
        apply_patch(&netlists, name)?;
    }
    Ok(netlists)
}

/// A fresh netlist of the whole biquad from the generator in `dir`/netlist/biquad.spice (`dir`
/// emptied first): the bias cell's own sizes, the followers `cells` and the passives of the build's
/// drawing, with the patch `tests/mutants/<patch>.patch` applied when one is named.
pub fn fresh_biquad(cells: &[Cell], dir: &Path, patch: Option<&str>) -> Result<PathBuf, String> {
    let netlists = dir.join("netlist");
    if dir.exists() {
        std::fs::remove_dir_all(dir).map_err(|e| format!("emptying {}: {e}", dir.display()))?;
    }
    std::fs::create_dir_all(&netlists).map_err(|e| e.to_string())?;
    let plan = biquad_core::Plan { r_ohm: 35e3, f0_hz: 1.0159e6, q0: 0.7071, rx1_ohm: 4452.0, rx3_ohm: 4452.0 };
    let drawn = biquad_core::draw(&plan).map_err(|e| e.to_string())?;
    let cell = bias::cell(&bias::BiasSizes::default()).map_err(|e| e.to_string())?;
    let text = biquad::netlist(&cell, cells, &drawn).map_err(|e| e.to_string())?;
    std::fs::write(netlists.join(format!("{}.spice", biquad::NAME)), text).map_err(|e| e.to_string())?;
    if let Some(name) = patch {
        apply_patch(&netlists, name)?;
    }
    Ok(netlists)
}

/// The patch files under `tests/mutants/<folder>`, sorted.
pub fn patches_in(folder: &str) -> Vec<String> {
    let mut found: Vec<String> = std::fs::read_dir(root().join("tests/mutants").join(folder))
        .unwrap_or_else(|e| panic!("tests/mutants/{folder}: {e}"))
        .map(|e| e.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    found.sort();
    found
}

/// Applies `tests/mutants/<name>.patch` to the files in `folder`.
pub fn apply_patch(folder: &Path, name: &str) -> Result<(), String> {
    let patch = root().join("tests/mutants").join(format!("{name}.patch"));
    let out = Command::new("patch")
        .args(["-p1", "--batch", "--forward", "-i"])
        .arg(&patch)
        .current_dir(folder)
        .output()
        .map_err(|e| format!("patch could not be started: {e}"))?;
    if !out.status.success() {
        return Err(format!("{} does not apply: {}", patch.display(), String::from_utf8_lossy(&out.stdout)));
    }
    Ok(())
}
