use incufo::filter::biquad::Elements;
use incufo::filter::ideal;
use incufo::ngspice;
use std::path::PathBuf;

fn work(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("equations_ideal").join(name)
}

fn onchip() -> Elements {
    Elements { r1: 20e3, r2: 20e3, c1: 5.625e-12, c2: 11.25e-12 }
}

/// Runs a deck changed by `edit` and reads it against the unchanged equations.
fn report(name: &str, edit: impl Fn(String) -> String) -> anyhow::Result<ideal::Report> {
    let e = onchip();
    let dir = work(name);
    let deck = edit(ideal::deck(name, &e));
    let log = ngspice::run(&dir, &deck)?;
    ideal::read(&dir, &log, &e)
}

fn verdict(name: &str, edit: impl Fn(String) -> String) -> anyhow::Result<()> {
    ideal::check(&report(name, edit)?, &onchip())
}

#[test]
fn ideal_biquad_meets_its_equations() {
    verdict("clean", |d| d).unwrap();
}

#[test]
fn wrong_sense_of_the_bp_output_fails() {
    let edit = |d: String| d.replace("F12 ibp vref VX1 1", "F12 vref ibp VX1 1");
    let rep = report("bp_sense", edit).unwrap();
    assert!((rep.worst[1].deg.value.abs() - 180.0).abs() < 1e-3, "{:?}", rep.worst[1]);
    assert!(verdict("bp_sense", edit).is_err());
}

#[test]
fn swapped_outputs_fail() {
    // the LP output now carries a highpass, whose phase never crosses -90 degrees
    let err = verdict("lp_hp_swapped", |d| {
        d.replace("F21 vref ihp VX2 1", "F21 vref ilp VX2 1")
            .replace("F32 vref ilp VX3 1", "F32 vref ihp VX3 1")
    })
    .unwrap_err();
    assert!(format!("{err:#}").contains("lowpass"), "{err:#}");
}

#[test]
fn doubled_output_fails() {
    let edit = |d: String| d.replace("F21 vref ihp VX2 1", "F21 vref ihp VX2 2");
    let rep = report("hp_doubled", edit).unwrap();
    assert!((rep.worst[2].db.value - 6.0206).abs() < 1e-3, "{:?}", rep.worst[2]);
    assert!(verdict("hp_doubled", edit).is_err());
}

#[test]
fn f0_off_by_more_than_a_tenth_of_a_percent_fails() {
    // C2 0.3 % larger moves f0 by -0.15 % and every response by less than the dB tolerance near f0
    let edit = |d: String| d.replace("C2 b avss c = 1.125e-11", "C2 b avss c = 1.128375e-11");
    let rep = report("c2_high", edit).unwrap();
    assert!((rep.f0_hz / onchip().f0_hz() - 1.0 + 0.0015).abs() < 1e-4, "{}", rep.f0_hz);
    assert!(verdict("c2_high", edit).is_err());
}

#[test]
fn missing_or_garbled_output_fails() {
    let e = onchip();
    let dir = work("garbled");
    let log = ngspice::run(&dir, &ideal::deck("garbled", &e)).unwrap();
    assert!(ideal::check(&ideal::read(&dir, &log, &e).unwrap(), &e).is_ok());

    // no f_hi line
    let mut partial = log.clone();
    partial.remove("f_hi");
    assert!(ideal::read(&dir, &partial, &e).is_err());

    // a truncated row, then no file at all
    let path = dir.join("responses.txt");
    let text = std::fs::read_to_string(&path).unwrap();
    let cut = &text[..text.len() - 30];
    std::fs::write(&path, cut).unwrap();
    assert!(ideal::read(&dir, &log, &e).is_err());
    std::fs::remove_file(&path).unwrap();
    assert!(ideal::read(&dir, &log, &e).is_err());

    // a deck whose measure fails voids the run
    let broken = ideal::deck("garbled", &e).replace("rise = 1", "rise = 5");
    assert!(ngspice::run(&work("no_crossing"), &broken).is_err());
}
