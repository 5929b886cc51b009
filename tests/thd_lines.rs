use incufo::ngspice::{require, run};
use std::path::PathBuf;

#[test]
fn thd_of_a_known_signal() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let deck = std::fs::read_to_string(root.join("benches/tests/thd_check.sp")).unwrap();
    let dir = root.join("target/test-runs/thd_check");
    let v = run(&dir, &deck).expect("ngspice must run the THD check");
    let thd = require(&v, &["thd_pct"]).unwrap()[0];
    // 0.02 % apart from 1.1180 % keeps the 1.1874 %, 1.0 % and 0.5 % slips out.
    assert!((thd - 1.1180).abs() < 0.02, "thd_pct = {thd} %, expected 1.1180 %");
}
