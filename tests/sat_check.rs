use incufo::circuits::cf::{Cell, Polarity, Sizes};
use incufo::netlist::{Mos, MosKind, Subckt, write_spice};
use incufo::ngspice::parse_values;
use incufo::sat::{Device, Inside, Output, Verdict, biquad_label, biquad_probe, biquad_required, check, judge, judge_biquad, label, probe};
use incufo::sizing::headroom::Condition;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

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
        within: "xs1".into(),
        probe: probe(1, name),
        source: "cf1.spice".into(),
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

// WHOLE BIQUAD

fn placed(instance: &str, cell: &str, name: &str, role: &str, model: &'static str) -> Device {
    Device {
        cell: biquad_label(instance),
        device: name.into(),
        role: role.into(),
        model,
        within: format!("x1.{}", instance.to_lowercase()),
        probe: biquad_probe(instance, name),
        source: format!("biquad.spice, .subckt {cell}"),
        in_netlist: true,
    }
}

/// The three devices the biquad's cases print: two of the bias cell's, one of cf1's.
fn inside() -> [Device; 3] {
    [
        placed("Xbias", "bias", "MN_VCP", "vcp sink", incufo::sky130::NFET5),
        placed("Xbias", "bias", "MP_O1_1", "output unit", incufo::sky130::PFET5),
        placed("Xcf1", "cf1", "MN_Z1", "push-pull NMOS", incufo::sky130::NFET5),
    ]
}

#[test]
fn biquad_margin_just_under_the_limit_fails_and_just_over_passes() {
    let under = judge_biquad(&inside(), &[COLD], &outputs(&[(COLD, "biquad_edge_under.txt")]));
    assert_eq!(failing(&under), ["biquad/Xbias MP_O1_1"]);
    let last = under.summary().lines().last().unwrap().to_string();
    assert!(last.starts_with("sat: FAIL 1 device(s): biquad/Xbias MP_O1_1 49.9 mV at ss -40 C 3.0 V"), "{last}");

    let over = judge_biquad(&inside(), &[COLD], &outputs(&[(COLD, "biquad_edge_over.txt")]));
    assert!(over.pass(), "{}", over.summary());
    assert_eq!(over.least("biquad/Xbias", None).unwrap().2, 50.1);
    assert_eq!(over.least("biquad/Xcf1", None).unwrap().2, 90.6);
}

#[test]
fn biquad_rows_keep_their_own_least_in_either_order_and_after_either_merge() {
    let fixture = judge(&pair(), &[COLD, HOT], &outputs(&[(COLD, "order_cold.txt"), (HOT, "order_hot.txt")]));
    let runs = outputs(&[(COLD, "biquad_order_cold.txt"), (HOT, "biquad_order_hot.txt")]);
    let [a, b, c] = inside();
    for devices in [vec![a.clone(), b.clone(), c.clone()], vec![c.clone(), b.clone(), a.clone()]] {
        let inner = judge_biquad(&devices, &[COLD, HOT], &runs);
        let mut first = fixture.clone();
        first.merge(inner.clone()).unwrap();
        let mut second = inner.clone();
        second.merge(fixture.clone()).unwrap();
        for v in [&inner, &first, &second] {
            assert!(v.pass(), "{}", v.summary());
            let (row, i, mv) = v.least("biquad/Xbias", None).unwrap();
            assert_eq!((row.device.as_str(), v.points[i].as_str(), mv), ("MN_VCP", "ss 125 C 3.0 V", 65.0));
            let (row, _, mv) = v.least("biquad/Xbias", Some(0)).unwrap();
            assert_eq!((row.device.as_str(), mv), ("MP_O1_1", 75.0));
            assert_eq!(v.least("biquad/Xcf1", None).unwrap().2, 80.0);
        }
        for v in [&first, &second] {
            assert_eq!(v.least("cf1", None).unwrap().2, 60.0, "the fixture's rows stay apart from the biquad's cf1");
            let summary = v.summary();
            assert!(summary.contains("biquad/Xbias     65.0  ss 125 C 3.0 V   MN_VCP     vcp sink"), "{summary}");
            assert!(summary.contains("cf1              60.0  ss -40 C 3.0 V   MPC2_X"), "{summary}");
        }
    }
    let mut other = fixture.clone();
    assert!(other.merge(judge_biquad(&inside(), &[HOT, COLD], &runs)).is_err(), "points in another order");
}

#[test]
fn biquad_garbled_missing_or_silent_output_fails() {
    let runs = outputs(&[(COLD, "biquad_garbled.txt"), (HOT, "biquad_order_hot.txt")]);
    assert!(runs[&label(&COLD)].is_err());
    let v = judge_biquad(&inside(), &[COLD, HOT], &runs);
    assert!(!v.pass());
    assert_eq!(v.broken.len(), 1);
    assert_eq!(v.broken[0].0, "biquad ss -40 C 3.0 V");
    assert!(v.summary().lines().last().unwrap().ends_with("1 point(s) without a result: biquad ss -40 C 3.0 V"), "{}", v.summary());

    let v = judge_biquad(&inside(), &[COLD, HOT], &outputs(&[(HOT, "biquad_order_hot.txt")]));
    assert_eq!(v.broken, [("biquad ss -40 C 3.0 V".to_string(), "no run".to_string())]);
    assert!(!v.pass());

    let v = judge_biquad(&inside(), &[COLD], &outputs(&[(COLD, "biquad_silent.txt")]));
    assert_eq!(failing(&v), ["biquad/Xbias MP_O1_1"]);
    assert_eq!(v.failures()[0].fault.as_deref(), Some("no line 'mg_xbias_mp_o1_1 = value' at ss -40 C 3.0 V"));
}

/// The biquad's netlist from the generator (hand sizes), edited by `edit`, in a folder of its own.
fn biquad_netlist(name: &str, edit: impl Fn(String) -> String) -> PathBuf {
    use incufo::circuits::{bias, biquad, biquad_core};
    let dir = root().join("target/test-runs/sat-netlist").join(name);
    std::fs::create_dir_all(&dir).unwrap();
    let plan = biquad_core::Plan { r_ohm: 35e3, f0_hz: 1.0159e6, q0: 0.7071, rx1_ohm: 4452.0, rx3_ohm: 4452.0 };
    let cells = incufo::circuits::cf::cells(&Sizes::default()).unwrap();
    let text = biquad::netlist(&bias::cell(&bias::BiasSizes::default()).unwrap(), &cells, &biquad_core::draw(&plan).unwrap()).unwrap();
    let path = dir.join("biquad.spice");
    std::fs::write(&path, edit(text)).unwrap();
    path
}

fn required_in(path: &Path) -> anyhow::Result<Inside> {
    let bias = incufo::circuits::bias::cell(&incufo::circuits::bias::BiasSizes::default()).unwrap();
    biquad_required(&bias, &incufo::circuits::cf::cells(&Sizes::default()).unwrap(), path)
}

#[test]
fn biquad_device_missing_or_added_fails() {
    let line = |text: &str, start: &str| text.lines().find(|l| l.starts_with(start)).unwrap().to_string();
    let path = biquad_netlist("bias_unit_missing", |t| {
        let gone = line(&t, "XMP_O2_3 ");
        t.replace(&format!("{gone}\n"), "")
    });
    let Inside { devices, strangers, .. } = required_in(&path).unwrap();
    assert!(strangers.is_empty());
    let missing: Vec<&Device> = devices.iter().filter(|d| !d.in_netlist).collect();
    assert_eq!(missing.len(), 1);
    assert_eq!((missing[0].cell.as_str(), missing[0].device.as_str()), ("biquad/Xbias", "MP_O2_3"));
    let values: BTreeMap<String, Vec<f64>> = devices.iter().map(|d| (d.probe.clone(), vec![200.0])).collect();
    let v = judge_biquad(&devices, &[COLD], &BTreeMap::from([(label(&COLD), Ok(values))]));
    assert_eq!(failing(&v), ["biquad/Xbias MP_O2_3"]);
    assert_eq!(v.failures()[0].fault.as_deref(), Some("missing from biquad.spice, .subckt bias"));

    let path = biquad_netlist("bias_unit_added", |t| {
        let unit = line(&t, "XMP_O2_3 ");
        t.replace(&unit, &format!("{unit}\n{}", unit.replace("XMP_O2_3 ", "XMP_O2_6 ")))
    });
    let Inside { devices, strangers, .. } = required_in(&path).unwrap();
    assert!(devices.iter().all(|d| d.in_netlist));
    assert_eq!(strangers, [("biquad/Xbias".to_string(), "MP_O2_6".to_string())]);
}

#[test]
fn biquad_netlist_that_cannot_be_read_fails() {
    let cases: [(&str, fn(String) -> String, &str); 6] = [
        ("no_cf2", |t| t.replace("Xcf2 AVDD AVSS ena ib2 vref x2 IHP cf2\n", ""), "holds 0 instances of cf2"),
        ("cf2_twice", |t| t.replace("Xcf2 AVDD AVSS ena ib2 vref x2 IHP cf2\n", "Xcf2 AVDD AVSS ena ib2 vref x2 IHP cf2\nXcf2b AVDD AVSS ena ib2 vref x2 IHP cf2\n"), "holds 2 instances of cf2"),
        ("bias_net_missing", |t| t.replace("Xbias AVDD AVSS ena vref ib1 ib2 ib3 bias", "Xbias AVDD AVSS ena vref ib1 ib2 bias"), "Xbias has 6 nets, bias has 7 ports"),
        ("continuation", |t| t.replace("Xbias AVDD AVSS ena vref ib1 ib2 ib3 bias", "Xbias AVDD AVSS ena vref\n+ ib1 ib2 ib3 bias"), "a continuation line"),
        ("no_top", |t| t.replace(".subckt biquad ", ".subckt biquad2 "), "no complete .subckt biquad"),
        ("no_ends", |t| t.replace(".ends biquad\n", ""), "no complete .subckt biquad"),
    ];
    for (name, edit, why) in cases {
        let path = biquad_netlist(name, edit);
        let e = format!("{:#}", required_in(&path).unwrap_err());
        assert!(e.contains(why), "{name}: {e}");
    }
    assert!(required_in(&root().join("target/test-runs/sat-netlist/nowhere/biquad.spice")).is_err(), "no file");
}
