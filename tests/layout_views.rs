use gds21::{GdsElement, GdsLibrary};
use incufo::layout::{draw, samples};
use incufo::netlist::{Mos, MosKind, Subckt};
use std::sync::atomic::{AtomicUsize, Ordering};

type R = (i64, i64, i64, i64);
type Layer = (i16, i16);
type Text = (Layer, String, (i64, i64));

/// Rectangles and texts of the one top cell, after a write and a read.
fn read_back(c: &Subckt) -> (Vec<(Layer, R)>, Vec<Text>) {
    let lib = draw(c).unwrap().to_gds();
    static N: AtomicUsize = AtomicUsize::new(0);
    let k = N.fetch_add(1, Ordering::Relaxed);
    let path = std::env::temp_dir().join(format!(
        "incufo_layout_views_{}_{}_{k}.gds",
        c.name,
        std::process::id()
    ));
    lib.save(&path).unwrap();
    let lib = GdsLibrary::load(&path).unwrap();
    std::fs::remove_file(&path).unwrap();
    assert_eq!(lib.structs.len(), 1);
    assert_eq!(lib.structs[0].name, c.name);
    let (mut rects, mut texts) = (vec![], vec![]);
    for e in &lib.structs[0].elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let xs = b.xy.iter().map(|p| p.x as i64);
                let ys = b.xy.iter().map(|p| p.y as i64);
                let r = (
                    xs.clone().min().unwrap(),
                    ys.clone().min().unwrap(),
                    xs.max().unwrap(),
                    ys.max().unwrap(),
                );
                assert_eq!(b.xy.len(), 5, "rectangles only");
                assert!(
                    [r.0, r.1, r.2, r.3].iter().all(|v| v % 5 == 0),
                    "{}: off the 5 nm grid",
                    c.name
                );
                rects.push(((b.layer, b.datatype), r));
            }
            GdsElement::GdsTextElem(t) => texts.push((
                (t.layer, t.texttype),
                t.string.clone(),
                (t.xy.x as i64, t.xy.y as i64),
            )),
            _ => {}
        }
    }
    (rects, texts)
}

fn inside(o: R, i: R) -> bool {
    o.0 <= i.0 && o.1 <= i.1 && o.2 >= i.2 && o.3 >= i.3
}

fn and(a: R, b: R) -> Option<R> {
    let r = (a.0.max(b.0), a.1.max(b.1), a.2.min(b.2), a.3.min(b.3));
    (r.0 < r.2 && r.1 < r.3).then_some(r)
}

#[test]
fn every_port_is_labelled_on_metal() {
    for c in [samples::mirror(), samples::big()] {
        let (rects, texts) = read_back(&c);
        for p in &c.ports {
            let on_metal = texts.iter().any(|(l, s, (x, y))| {
                s == p
                    && [68, 69, 70].contains(&l.0)
                    && l.1 == 5
                    && rects.iter().any(|(m, r)| {
                        *m == (l.0, 20) && r.0 <= *x && *x <= r.2 && r.1 <= *y && *y <= r.3
                    })
            });
            assert!(on_metal, "{}: port {p} has no label on metal", c.name);
        }
    }
}

#[test]
fn devices_read_back_from_the_geometry() {
    for c in [
        samples::fingers(),
        samples::mirror(),
        samples::big(),
        samples::random(7, 40, 16),
    ] {
        let (rects, _) = read_back(&c);
        let of = |l: (i16, i16)| rects.iter().filter(move |(m, _)| *m == l).map(|(_, r)| *r);
        let hvi: Vec<R> = of((75, 20)).collect();
        // One device for each diffusion that a gate crosses: W sums its gates' heights.
        let mut got: Vec<(bool, i64, i64)> = vec![];
        for diff in of((65, 20)) {
            let gates: Vec<R> = of((66, 20)).filter_map(|p| and(p, diff)).collect();
            if gates.is_empty() {
                continue;
            }
            assert!(
                gates.iter().all(|g| hvi.iter().any(|h| inside(*h, *g))),
                "{}: a gate outside hvi",
                c.name
            );
            let l = gates[0].2 - gates[0].0;
            assert!(gates.iter().all(|g| g.2 - g.0 == l));
            let w: i64 = gates.iter().map(|g| g.3 - g.1).sum();
            let n = of((125, 20)).any(|h| inside(h, diff));
            let p = of((64, 20)).any(|h| inside(h, diff));
            assert!(
                n != p,
                "{}: a device is neither nfet nor pfet, or both",
                c.name
            );
            got.push((p, w, l));
        }
        assert_eq!(got.len(), c.devices.len(), "{}: device count", c.name);
        let mut want: Vec<&Mos> = c.devices.iter().collect();
        for (p, w, l) in got {
            let k = want
                .iter()
                .position(|m| {
                    m.kind.is_p() == p
                        && ((w as f64 / 1000.0) / m.w - 1.0).abs() < 0.01
                        && ((l as f64 / 1000.0) / m.l - 1.0).abs() < 0.01
                })
                .unwrap_or_else(|| {
                    panic!("{}: no device of p = {p}, W = {w} nm, L = {l} nm", c.name)
                });
            want.remove(k);
        }
    }
}

fn one(kind: MosKind, b: &str, w: f64, l: f64, nf: u32) -> Subckt {
    Subckt {
        name: "bad".into(),
        ports: vec!["D".into(), "G".into(), "S".into(), "AVSS".into()],
        devices: vec![Mos {
            name: "M1".into(),
            kind,
            d: "D".into(),
            g: "G".into(),
            s: "S".into(),
            b: b.into(),
            w,
            l,
            nf,
            role: "test".into(),
            id_ua: None,
        }],
    }
}

#[test]
fn refuses_what_it_cannot_draw() {
    assert!(draw(&one(MosKind::Nfet5, "AVSS", 2.0, 0.5, 1)).is_ok());
    let e = draw(&one(MosKind::Nfet5, "S", 2.0, 0.5, 1))
        .unwrap_err()
        .to_string();
    assert!(e.contains("body"), "{e}");
    let e = draw(&one(MosKind::Nfet5, "AVSS", 2.0, 0.4, 1))
        .unwrap_err()
        .to_string();
    assert!(e.contains("0.5 um"), "{e}");
    let e = draw(&one(MosKind::Pfet5, "AVDD", 0.8, 0.5, 2))
        .unwrap_err()
        .to_string();
    assert!(e.contains("0.42 um"), "{e}");
}
