use incufo::netlist::{Mos, MosKind, Subckt, write_spice};

fn mirror() -> Subckt {
    let m = |name: &str, kind, d: &str, g: &str, s: &str, b: &str, w, l, nf| Mos {
        name: name.into(),
        kind,
        d: d.into(),
        g: g.into(),
        s: s.into(),
        b: b.into(),
        w,
        l,
        nf,
        role: "mirror".into(),
        id_ua: None,
    };
    Subckt {
        name: "mirror".into(),
        ports: vec!["AVDD".into(), "AVSS".into(), "IN".into(), "OUT".into()],
        devices: vec![
            m("MN_IN", MosKind::Nfet5, "IN", "IN", "AVSS", "AVSS", 8.0, 2.0, 2),
            m("MN_OUT", MosKind::Nfet5, "OUT", "IN", "AVSS", "AVSS", 8.0, 2.0, 2),
            m("MP_DUMMY", MosKind::Pfet5, "AVDD", "AVDD", "AVDD", "AVDD", 1.25, 0.5, 1),
        ],
    }
}

#[test]
fn writer_matches_fixture() {
    let want = std::fs::read_to_string("tests/cases/netlist_writer.spice").unwrap();
    assert_eq!(write_spice(&mirror()), want);
}
