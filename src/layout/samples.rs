use crate::netlist::{Mos, MosKind, Subckt};

#[allow(clippy::too_many_arguments)]
fn mos(
    name: &str,
    kind: MosKind,
    d: &str,
    g: &str,
    s: &str,
    b: &str,
    w: f64,
    l: f64,
    nf: u32,
) -> Mos {
    Mos {
        name: name.into(),
        kind,
        d: d.into(),
        g: g.into(),
        s: s.into(),
        b: b.into(),
        w,
        l,
        nf,
        role: "test".into(),
        id_ua: None,
    }
}

fn cell(name: &str, ports: &str, devices: Vec<Mos>) -> Subckt {
    Subckt {
        name: name.into(),
        ports: ports.split_whitespace().map(String::from).collect(),
        devices,
    }
}

use MosKind::{Nfet5 as N, Pfet5 as P};

pub fn nfet1() -> Subckt {
    cell(
        "lt_nfet1",
        "D G S AVSS",
        vec![mos("M1", N, "D", "G", "S", "AVSS", 2.0, 1.0, 1)],
    )
}

pub fn pfet1() -> Subckt {
    cell(
        "lt_pfet1",
        "D G S AVDD AVSS",
        vec![mos("M1", P, "D", "G", "S", "AVDD", 4.0, 0.5, 2)],
    )
}

pub fn fingers() -> Subckt {
    cell(
        "lt_fingers",
        "A B G1 G2 AVDD AVSS",
        vec![
            mos("M1", N, "A", "G1", "AVSS", "AVSS", 8.0, 0.5, 4),
            mos("M2", P, "A", "G2", "AVDD", "AVDD", 6.0, 2.0, 3),
            mos("M3", N, "B", "G1", "A", "AVSS", 0.42, 0.5, 1),
        ],
    )
}

/// Cascoded NMOS and PMOS current mirrors: IN sinks into the NMOS mirror, whose output the
/// PMOS mirror turns round to OUT.
pub fn mirror() -> Subckt {
    cell(
        "lt_mirror",
        "AVDD AVSS IN OUT",
        vec![
            mos("MN1", N, "n1", "n1", "AVSS", "AVSS", 4.0, 2.0, 2),
            mos("MN2", N, "n2", "n1", "AVSS", "AVSS", 4.0, 2.0, 2),
            mos("MN3", N, "IN", "IN", "n1", "AVSS", 4.0, 1.0, 2),
            mos("MN4", N, "m", "IN", "n2", "AVSS", 4.0, 1.0, 2),
            mos("MP1", P, "p1", "p1", "AVDD", "AVDD", 8.0, 2.0, 4),
            mos("MP2", P, "p2", "p1", "AVDD", "AVDD", 8.0, 2.0, 4),
            mos("MP3", P, "m", "m", "p1", "AVDD", 8.0, 1.0, 4),
            mos("MP4", P, "OUT", "m", "p2", "AVDD", 8.0, 1.0, 4),
        ],
    )
}

/// About 30 devices on 20 nets, widths 0.5 to 40 um, L 0.5 to 8 um, two PMOS bodies.
pub fn big() -> Subckt {
    let mut d = Vec::new();
    let nets = [
        "a", "b", "c", "e", "f", "h", "k", "m", "n", "p", "q", "r", "t", "u",
    ];
    let ws = [0.5, 1.0, 2.0, 4.5, 8.0, 12.0, 20.0, 40.0];
    let ls = [0.5, 0.8, 1.0, 2.0, 4.0, 8.0];
    for i in 0..16 {
        let w = ws[i % ws.len()];
        let nf = if w >= 8.0 { 1 + (i as u32 % 4) } else { 1 };
        let (dn, gn, sn) = (
            nets[i % nets.len()],
            nets[(i * 3 + 1) % nets.len()],
            if i % 3 == 0 {
                "AVSS"
            } else {
                nets[(i * 5 + 2) % nets.len()]
            },
        );
        let gn = if i == 2 {
            "X"
        } else if i == 5 {
            "Y"
        } else {
            gn
        };
        d.push(mos(
            &format!("MN{i}"),
            N,
            dn,
            gn,
            sn,
            "AVSS",
            w,
            ls[i % ls.len()],
            nf,
        ));
    }
    for i in 0..14 {
        let w = ws[(i + 3) % ws.len()];
        let nf = if w >= 8.0 { 2 + (i as u32 % 3) } else { 1 };
        let body = if i < 10 { "AVDD" } else { "VB" };
        let sn = if i < 10 {
            if i % 2 == 0 {
                "AVDD"
            } else {
                nets[(i * 7 + 3) % nets.len()]
            }
        } else {
            "VB"
        };
        let (dn, gn) = (nets[(i * 2 + 5) % nets.len()], nets[(i + 9) % nets.len()]);
        let dn = if i == 4 { "Z" } else { dn };
        d.push(mos(
            &format!("MP{i}"),
            P,
            dn,
            gn,
            sn,
            body,
            w,
            ls[(i + 2) % ls.len()],
            nf,
        ));
    }
    cell("lt_big", "AVDD AVSS VB X Y Z", d)
}

/// The ends of the ranges: 40 um in one finger and in 95, L = 8 um, the narrowest finger,
/// a MOS capacitor (d = s), a PMOS in a well of its own source.
pub fn extremes() -> Subckt {
    cell(
        "lt_extremes",
        "AVDD AVSS A B C",
        vec![
            mos("M1", N, "A", "B", "AVSS", "AVSS", 40.0, 8.0, 1),
            mos("M2", N, "B", "B", "A", "AVSS", 0.42, 0.5, 1),
            mos("M3", N, "C", "A", "C", "AVSS", 3.3, 0.55, 7),
            mos("M4", P, "A", "C", "AVDD", "AVDD", 40.0, 0.5, 95),
            mos("M5", P, "B", "A", "s5", "s5", 0.5, 8.0, 1),
            mos("M6", P, "s5", "C", "AVDD", "AVDD", 10.0, 0.503, 3),
        ],
    )
}

/// PMOS only, with no substrate port.
pub fn pmos_only() -> Subckt {
    cell(
        "lt_ponly",
        "A B AVDD",
        vec![
            mos("M1", P, "A", "B", "AVDD", "AVDD", 2.0, 1.0, 1),
            mos("M2", P, "B", "B", "AVDD", "AVDD", 2.0, 1.0, 2),
        ],
    )
}

pub fn all() -> Vec<Subckt> {
    vec![
        nfet1(),
        pfet1(),
        fingers(),
        mirror(),
        big(),
        extremes(),
        pmos_only(),
    ]
}

/// A random cell of `n` devices on up to `nets` inner nets, from a fixed seed: widths 0.5
/// to 40 um, L 0.5 to 8 um, up to 6 fingers of at least 0.42 um, three PMOS bodies.
/// Sizes are not on the grid, as a sizing run gives them.
pub fn random(seed: u64, n: usize, nets: usize) -> Subckt {
    let mut s = seed
        .wrapping_mul(6364136223846793005)
        .wrapping_add(1442695040888963407);
    let mut next = move || {
        s = s
            .wrapping_mul(6364136223846793005)
            .wrapping_add(1442695040888963407);
        (s >> 33) as f64 / (1u64 << 31) as f64
    };
    let pool: Vec<String> = (0..nets).map(|i| format!("n{i}")).collect();
    let pick = |next: &mut dyn FnMut() -> f64, supply: &str| -> String {
        let k = (next() * (pool.len() + 2) as f64) as usize;
        if k >= pool.len() {
            supply.to_string()
        } else {
            pool[k].clone()
        }
    };
    let mut d = Vec::new();
    for i in 0..n {
        let p = next() < 0.45;
        let w = 0.5 * (80.0f64).powf(next());
        let l = 0.5 * (16.0f64).powf(next());
        let nf = (1 + (next() * 6.0) as u32)
            .min((w / 0.42).floor() as u32)
            .max(1);
        let supply = if p { "AVDD" } else { "AVSS" };
        let body = if !p {
            "AVSS".to_string()
        } else {
            ["AVDD", "AVDD", "VB1", "VB2"][(next() * 4.0) as usize % 4].to_string()
        };
        let dn = pick(&mut next, supply);
        let gn = pick(&mut next, supply);
        let sn = if next() < 0.3 {
            body.clone()
        } else {
            pick(&mut next, supply)
        };
        let kind = if p { P } else { N };
        d.push(mos(&format!("M{i}"), kind, &dn, &gn, &sn, &body, w, l, nf));
    }
    cell(&format!("lt_rand{seed}"), "AVDD AVSS VB1 VB2 n0 n1", d)
}
