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

#[test]
fn biquad_lp_thd_of_a_known_signal() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let check = std::fs::read_to_string(root.join("benches/tests/thd_check_lp.sp")).unwrap();
    let bench = std::fs::read_to_string(root.join("benches/biquad/tran.sp")).unwrap();
    for line in ["set nfreqs=10", "tran 20n 13u 0 20n", "fourier 100k i(vlp)", "let lp_thd_pct = thd11", "print lp_thd_pct"] {
        assert!(bench.lines().any(|l| l == line) && check.lines().any(|l| l == line), "{line:?} in one deck only");
    }
    let fouriers = |text: &str| text.lines().filter(|l| l.starts_with("fourier")).count();
    assert_eq!((fouriers(&bench), fouriers(&check)), (1, 1), "thd11 is the first fourier command's first vector");
    let v = run(&root.join("target/test-runs/thd_check_lp"), &check).expect("ngspice must run the LP THD check");
    let thd = require(&v, &["lp_thd_pct"]).unwrap()[0];
    assert!((thd - 1.1180).abs() < 0.02, "lp_thd_pct = {thd} %, expected 1.1180 %");
}
