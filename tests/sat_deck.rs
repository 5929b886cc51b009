use incufo::benches::sat_deck;
use incufo::circuits::cf::{Cell, Polarity};
use incufo::netlist::{Mos, MosKind, Subckt, write_spice};
use incufo::ngspice::run;
use std::path::PathBuf;

fn mos(name: &str, d: &str, g: &str) -> Mos {
    Mos {
        name: name.into(),
        kind: MosKind::Nfet5,
        d: d.into(),
        g: g.into(),
        s: "AVSS".into(),
        b: "AVSS".into(),
        w: 2.0,
        l: 1.0,
        nf: 1,
        role: "test device".into(),
        id_ua: None,
    }
}

fn cell(devices: Vec<Mos>) -> Cell {
    let ports = ["AVDD", "AVSS", "EN", "IBIAS", "VREF", "X", "Z1"].iter().map(|s| s.to_string()).collect();
    Cell { subckt: Subckt { name: "tcell".into(), ports, devices }, outputs: vec![Polarity::Minus] }
}

/// The sat deck as signoff runs it: its title, the kit's tt models, the cell, the rest.
fn deck(c: &Cell) -> String {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit's folder");
    let mut head = incufo::sky130::combined_tt(&pdk);
    head.push_str(".temp 27\n.param vdd=3.3\n");
    let text = sat_deck(std::slice::from_ref(c));
    let (title, rest) = text.split_once('\n').unwrap();
    format!("{title}\n{head}{}{rest}", write_spice(&c.subckt))
}

fn dir(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/test-runs").join(name)
}

#[test]
fn least_margin_is_the_open_drain_in_either_order() {
    // IBIAS gets 10 uA from the deck: the diode sits at Vgs; X is open, so MOPEN has no Vds.
    let diode = mos("MDIODE", "IBIAS", "IBIAS");
    let open = mos("MOPEN", "X", "VREF");
    for (k, devs) in [vec![diode.clone(), open.clone()], vec![open, diode]].into_iter().enumerate() {
        let d = dir(&format!("sat_order_{k}"));
        let v = run(&d, &deck(&cell(devs))).expect("the sat deck must run");
        let m = v["sat_margin_mv"][0];
        assert!((-1000.0..-10.0).contains(&m), "order {k}: least margin {m} mV, expected the open drain's");
        let log = std::fs::read_to_string(d.join("run.log")).unwrap();
        assert!(log.to_lowercase().contains("sat_least: tcell mopen"), "order {k}: the least device is not named MOPEN");
    }
}

#[test]
fn a_device_the_netlist_lacks_fails() {
    let c = cell(vec![mos("MDIODE", "IBIAS", "IBIAS")]);
    let text = deck(&c).replace("xs1.xmdiode.", "xs1.xmgone.");
    assert!(run(&dir("sat_missing"), &text).is_err(), "a probe of a missing device must fail the run");
}
