use crate::netlist::Subckt;

/// The nets that follow the positive supply at AC, the supply first.
///
/// A ripple on AVDD reaches a quiet high-impedance net (X, an output, an NMOS mirror gate)
/// through wiring capacitance from any net that moves with AVDD. Such nets are found from
/// the devices alone, so that no cell names them:
/// - the positive supply: a port that is the body of a PMOS;
/// - the gate of a PMOS whose source follows, when that gate is also its drain, directly or
///   through PMOS cascodes whose gates follow (a PMOS diode, plain or cascoded);
/// - the source of a PMOS whose gate follows (a cascode's source rides on its gate).
///
/// Drains of current sources and cascodes stay quiet: they are the high-impedance nodes.
pub fn supply_following(c: &Subckt) -> Vec<String> {
    let pmos: Vec<_> = c.devices.iter().filter(|d| d.kind.is_p()).collect();
    let mut out: Vec<String> = Vec::new();
    for d in &pmos {
        if c.ports.contains(&d.b) && !out.contains(&d.b) {
            out.push(d.b.clone());
        }
    }
    loop {
        let mut new: Vec<String> = Vec::new();
        for d in &pmos {
            // A device with drain on source is a capacitor, not a diode or a cascode.
            if d.d == d.s {
                continue;
            }
            if out.contains(&d.s) {
                let mut n = &d.d;
                for _ in 0..=pmos.len() {
                    if *n == d.g {
                        new.push(d.g.clone());
                        break;
                    }
                    match pmos
                        .iter()
                        .find(|k| &k.s == n && k.d != k.s && out.contains(&k.g))
                    {
                        Some(k) => n = &k.d,
                        None => break,
                    }
                }
            }
            if out.contains(&d.g) {
                new.push(d.s.clone());
            }
        }
        let before = out.len();
        for n in new {
            if !out.contains(&n) {
                out.push(n);
            }
        }
        if out.len() == before {
            return out;
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::{Mos, MosKind};

    fn m(kind: MosKind, d: &str, g: &str, s: &str, b: &str) -> Mos {
        Mos {
            name: format!("M{d}{g}{s}"),
            kind,
            d: d.into(),
            g: g.into(),
            s: s.into(),
            b: b.into(),
            w: 1.0,
            l: 1.0,
            nf: 1,
            role: String::new(),
            id_ua: None,
        }
    }

    #[test]
    fn diodes_and_cascode_sources_follow_drains_do_not() {
        use MosKind::*;
        let c = Subckt {
            name: "t".into(),
            ports: vec!["AVDD".into(), "AVSS".into(), "OUT".into()],
            devices: vec![
                m(Pfet5, "vc", "vc", "AVDD", "AVDD"),
                m(Pfet5, "sd", "gm", "AVDD", "AVDD"),
                m(Pfet5, "gm", "vc", "sd", "AVDD"),
                m(Pfet5, "so", "gm", "AVDD", "AVDD"),
                m(Pfet5, "OUT", "vc", "so", "AVDD"),
                m(Nfet5, "gm", "bn", "AVSS", "AVSS"),
                m(Nfet5, "OUT", "gn", "AVSS", "AVSS"),
                m(Pfet5, "AVDD", "gn", "AVDD", "AVDD"),
            ],
        };
        let f = supply_following(&c);
        for n in ["AVDD", "vc", "gm", "sd", "so"] {
            assert!(f.contains(&n.to_string()), "{n} follows AVDD");
        }
        for n in ["OUT", "gn", "bn", "AVSS"] {
            assert!(!f.contains(&n.to_string()), "{n} is quiet");
        }
    }
}
