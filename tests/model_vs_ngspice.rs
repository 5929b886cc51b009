use incufo::nonideal::versus::{self, Point, check, print_table, table};
use incufo::sizing::headroom::{Condition, TYPICAL};
use std::path::{Path, PathBuf};

const SLOW_HOT: Condition<'static> = Condition { corner: "ss", temp_c: 125.0, vdd: 3.0 };
const FAST_COLD: Condition<'static> = Condition { corner: "ff", temp_c: -40.0, vdd: 3.6 };

fn crate_dir() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn runs() -> PathBuf {
    crate_dir().join("target/test-runs/model_vs_ngspice")
}

/// build/netlist with the core and its three followers, and build/biquad_core/design.toml.
fn inputs() -> (PathBuf, PathBuf) {
    let netlists = crate_dir().join("build/netlist");
    for cell in ["biquad_core", "cf1", "cf2", "cf3"] {
        let path = netlists.join(format!("{cell}.spice"));
        assert!(path.is_file(), "{} is missing: the schematic netlists come from `make core`", path.display());
    }
    let design = crate_dir().join("build/biquad_core/design.toml");
    assert!(design.is_file(), "{} is missing: it comes from `make core`", design.display());
    (netlists, design)
}

#[test]
fn model_against_ngspice_at_three_points() {
    let (netlists, design) = inputs();
    // the three points run side by side, one ngspice thread each, in folders of their own
    let points: Vec<Point> = std::thread::scope(|scope| {
        let runs: Vec<_> = [(TYPICAL, "tt"), (SLOW_HOT, "ss125"), (FAST_COLD, "ff-40")]
            .into_iter()
            .map(|(at, tag)| {
                let (netlists, design) = (&netlists, &design);
                scope.spawn(move || versus::run(netlists, design, &runs().join(tag), at).unwrap_or_else(|e| panic!("{tag}: {e:#}")))
            })
            .collect();
        runs.into_iter().map(|h| h.join().expect("a point's run panicked")).collect()
    });
    print_table(&points);
    let text = format!("# Biquad core: macromodel against ngspice\n\n{}", table(&points));
    std::fs::write(runs().join("table.md"), text).unwrap();

    let failures: Vec<String> =
        points.iter().flat_map(|p| [&p.without_caps, &p.with_caps]).filter_map(|c| check(c).err().map(|e| format!("{e:#}"))).collect();
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn a_missing_netlist_fails() {
    let (_, design) = inputs();
    let error = versus::run(Path::new("/nokit/netlist"), &design, &runs().join("missing"), TYPICAL).unwrap_err();
    assert!(format!("{error:#}").contains("no netlist /nokit/netlist/biquad_core.spice"), "{error:#}");
    let (netlists, _) = inputs();
    let error = versus::run(&netlists, Path::new("/nokit/design.toml"), &runs().join("missing"), TYPICAL).unwrap_err();
    assert!(format!("{error:#}").contains("/nokit/design.toml"), "{error:#}");
}
