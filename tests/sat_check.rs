use incufo::circuits::cf::{Cell, Polarity, Sizes};
use incufo::netlist::{Mos, MosKind, Subckt, write_spice};
use incufo::ngspice::parse_values;
use incufo::sat::{Device, Output, Verdict, check, judge, label, probe};
use incufo::sizing::headroom::Condition;
use std::collections::BTreeMap;
use std::path::PathBuf;

const COLD: Condition<'static> = Condition { corner: "ss", temp_c: -40.0, vdd: 3.0 };
const HOT: Condition<'static> = Condition { corner: "ss", temp_c: 125.0, vdd: 3.0 };

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn device(name: &str, role: &str, model: &'static str) -> Device {
    Device {
        cell: "cf1".into(),
        device: name.into(),
        role: role.into(),
        model,
        instance: 1,
        probe: probe(1, name),
        in_netlist: true,
    }
}

/// The two devices the cases print: the push-pull NMOS and the X side's second PMOS cascode.
fn pair() -> [Device; 2] {
    [
        device("MN_Z1", "push-pull NMOS", incufo::sky130::NFET5),
        device("MPC2_X", "PMOS second cascode", incufo::sky130::PFET5),
    ]
}

/// A case's run.log as the check reads it.
fn output(case: &str) -> Output {
    let path = root().join("tests/cases/sat").join(case);
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    parse_values(&text).map_err(|e| format!("{e:#}"))
}

fn outputs(runs: &[(Condition, &str)]) -> BTreeMap<String, Output> {
    runs.iter().map(|(at, case)| (label(at), output(case))).collect()
}

fn failing(v: &Verdict) -> Vec<String> {
    v.failures().iter().map(|r| format!("{} {}", r.cell, r.device)).collect()
}

// PARSED RUNS

#[test]
fn margin_just_under_the_limit_fails_and_just_over_passes() {
    let under = judge(&pair(), &[COLD], &outputs(&[(COLD, "edge_under.txt")]));
    assert!(!under.pass());
    assert_eq!(failing(&under), ["cf1 MN_Z1"]);
    let fault = under.failures()[0].fault.clone().unwrap();
    assert!(fault.starts_with("49.9 mV at ss -40 C 3.0 V, under 50 mV at 1 of 1 points"), "{fault}");
    assert!(under.summary().lines().last().unwrap().starts_with("sat: FAIL 1 device(s): cf1 MN_Z1 49.9 mV at ss -40 C 3.0 V"), "{}", under.summary());

    let over = judge(&pair(), &[COLD], &outputs(&[(COLD, "edge_over.txt")]));
    assert!(over.pass(), "{}", over.summary());
    assert_eq!(over.least("cf1", None).unwrap().2, 50.1);
}

#[test]
fn least_margin_in_either_order_of_devices_and_points() {
    let runs = outputs(&[(COLD, "order_cold.txt"), (HOT, "order_hot.txt")]);
    let [a, b] = pair();
    for devices in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
        for points in [[COLD, HOT], [HOT, COLD]] {
            let v = judge(&devices, &points, &runs);
            assert!(v.pass(), "{}", v.summary());
            let (row, i, mv) = v.least("cf1", None).unwrap();
            assert_eq!((row.device.as_str(), v.points[i].as_str(), mv), ("MPC2_X", "ss -40 C 3.0 V", 60.0));
            let hot = points.iter().position(|p| *p == HOT).unwrap();
            let (row, _, mv) = v.least("cf1", Some(hot)).unwrap();
            assert_eq!((row.device.as_str(), mv), ("MN_Z1", 70.0));
            let summary = v.summary();
            assert!(summary.contains("cf1       60.0  ss -40 C 3.0 V   MPC2_X     PMOS second cascode"), "{summary}");
        }
    }
}

#[test]
fn a_design_that_fails_only_hot_fails() {
    // the hand sizes: 82 mV at ss -40 C, 33 mV at ss 125 C (DR-20)
    let cold = judge(&pair(), &[COLD], &outputs(&[(COLD, "hand_ss_-40C.txt")]));
    assert!(cold.pass(), "{}", cold.summary());
    let both = judge(&pair(), &[COLD, HOT], &outputs(&[(COLD, "hand_ss_-40C.txt"), (HOT, "hand_ss_125C.txt")]));
    assert!(!both.pass());
    assert_eq!(failing(&both), ["cf1 MPC2_X"]);
    let fault = both.failures()[0].fault.clone().unwrap();
    assert!(fault.starts_with("32.7 mV at ss 125 C 3.0 V, under 50 mV at 1 of 2 points"), "{fault}");
    assert!(both.summary().contains("fails: cf1 MPC2_X (PMOS second cascode): 32.7 mV at ss 125 C 3.0 V"), "{}", both.summary());
}

#[test]
fn garbled_or_errored_output_fails() {
    for case in ["garbled.txt", "error.txt"] {
        let runs = outputs(&[(COLD, case), (HOT, "hand_ss_125C.txt")]);
        assert!(runs[&label(&COLD)].is_err(), "{case} must not parse");
        let v = judge(&pair(), &[COLD, HOT], &runs);
        assert!(!v.pass(), "{case}");
        assert_eq!(v.broken.len(), 1, "{case}");
        assert_eq!(v.broken[0].0, "ss -40 C 3.0 V");
        assert!(v.summary().contains("point(s) without a result: ss -40 C 3.0 V"), "{}", v.summary());
    }
}

#[test]
fn missing_output_or_value_fails() {
    // a run that stopped before the operating point: no device has a value
    let v = judge(&pair(), &[COLD], &outputs(&[(COLD, "truncated.txt")]));
    assert!(v.broken.is_empty() && !v.pass());
    assert_eq!(failing(&v).len(), 2);
    assert!(v.failures().iter().all(|r| r.fault.as_deref().unwrap().starts_with("no line 'mg_s1_")));
    assert!(v.summary().contains("cf1   no device measured"), "{}", v.summary());

    // one device not named in the output
    let v = judge(&pair(), &[COLD], &outputs(&[(COLD, "silent.txt")]));
    assert!(!v.pass());
    assert_eq!(failing(&v), ["cf1 MN_Z1"]);
    assert_eq!(v.failures()[0].fault.as_deref(), Some("no line 'mg_s1_mn_z1 = value' at ss -40 C 3.0 V"));
}

#[test]
fn missing_point_fails() {
    let v = judge(&pair(), &[COLD, HOT], &outputs(&[(COLD, "hand_ss_-40C.txt")]));
    assert!(!v.pass());
    assert_eq!(v.broken, [("ss 125 C 3.0 V".to_string(), "no run".to_string())]);
    assert!(failing(&v).is_empty(), "the devices are judged at the points that ran");
    assert!(v.summary().lines().last().unwrap().ends_with("1 point(s) without a result: ss 125 C 3.0 V"), "{}", v.summary());
}

// NGSPICE RUNS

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

/// Runs the check at ss -40 C 3.0 V on `written` as the netlist of the cell `listed`.
fn run_one(name: &str, listed: &Cell, written: &Cell) -> Verdict {
    let dir = root().join("target/test-runs/sat").join(name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(dir.join("netlist")).unwrap();
    std::fs::write(dir.join("netlist/tcell.spice"), write_spice(&written.subckt)).unwrap();
    check(std::slice::from_ref(listed), 10.0, &dir.join("netlist"), &dir.join("work"), &[COLD], 1).expect("the check must run")
}

#[test]
fn open_drain_fails_in_either_order_and_the_diode_passes() {
    // IBIAS gets 10 uA: the diode sits at Vgs; X is open, so MOPEN has no Vds
    let diode = mos("MDIODE", "IBIAS", "IBIAS");
    let open = mos("MOPEN", "X", "VREF");
    for (k, devices) in [vec![diode.clone(), open.clone()], vec![open, diode]].into_iter().enumerate() {
        let c = cell(devices);
        let v = run_one(&format!("order_{k}"), &c, &c);
        assert_eq!(failing(&v), ["tcell MOPEN"], "order {k}\n{}", v.summary());
        let (row, _, mv) = v.least("tcell", None).unwrap();
        assert_eq!(row.device, "MOPEN");
        assert!((-1000.0..-10.0).contains(&mv), "order {k}: {mv} mV, expected the open drain's");
        let diode = v.rows.iter().find(|r| r.device == "MDIODE").unwrap();
        assert!(diode.mv[0].unwrap() > 300.0, "order {k}: a diode keeps about Vt of margin");
    }
}

#[test]
fn a_device_the_netlist_lacks_fails() {
    let listed = cell(vec![mos("MDIODE", "IBIAS", "IBIAS"), mos("MGONE", "IBIAS", "IBIAS")]);
    let written = cell(vec![mos("MDIODE", "IBIAS", "IBIAS")]);
    let v = run_one("missing", &listed, &written);
    assert!(v.broken.is_empty(), "the missing device is not probed: {:?}", v.broken);
    assert_eq!(failing(&v), ["tcell MGONE"]);
    assert_eq!(v.failures()[0].fault.as_deref(), Some("missing from tcell.spice"));

    let stranger = run_one("stranger", &written, &listed);
    assert!(!stranger.pass());
    assert_eq!(stranger.strangers, [("tcell".to_string(), "MGONE".to_string())]);
}

#[test]
fn hand_sizes_fail_at_ss_125c_only() {
    // DR-20: the hand sizes keep 82 mV at ss -40 C and lose it at ss 125 C
    let sizes = Sizes::default();
    let cells = incufo::circuits::cf::cells(&sizes).unwrap();
    let dir = root().join("target/test-runs/sat/hand");
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(dir.join("netlist")).unwrap();
    for c in &cells {
        std::fs::write(dir.join("netlist").join(format!("{}.spice", c.subckt.name)), incufo::circuits::netlist_file(&c.subckt)).unwrap();
    }
    let v = check(&cells, sizes.ib, &dir.join("netlist"), &dir.join("work"), &[COLD, HOT], 2).expect("the check must run");
    assert!(!v.pass());
    for r in v.failures() {
        let (i, mv) = r.least().unwrap();
        assert_eq!(v.points[i], "ss 125 C 3.0 V", "{} {}", r.cell, r.device);
        assert!(r.mv[0].unwrap() >= 50.0 && mv < 50.0, "{} {}: {:?}", r.cell, r.device, r.mv);
    }
    for cell in ["cf1", "cf2", "cf3"] {
        let (row, _, mv) = v.least(cell, Some(0)).unwrap();
        assert!(mv > 75.0, "{cell} at ss -40 C: {mv} mV at {}", row.device);
        let (row, _, _) = v.least(cell, None).unwrap();
        assert_eq!(row.device, "MPC2_X", "{cell}: the X side's second cascode is the least when hot");
    }
}
