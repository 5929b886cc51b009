use crate::netlist::{Mos, MosKind, Subckt};

pub const NAME: &str = "en_buffer";
pub const PORTS: [&str; 4] = ["DVDD", "DVSS", "EN", "ENA"];

/// Gate length of every device, um
const L_UM: f64 = 0.5;
/// PMOS and NMOS widths of the input inverter, then of the output inverter, um
const FIRST: (f64, f64) = (1.0, 0.5);
const SECOND: (f64, f64) = (4.0, 2.0);

fn device(name: &str, kind: MosKind, d: &str, g: &str, w: f64) -> Mos {
    let rail = if kind.is_p() { "DVDD" } else { "DVSS" };
    Mos {
        name: name.into(),
        kind,
        d: d.into(),
        g: g.into(),
        s: rail.into(),
        b: rail.into(),
        w,
        l: L_UM,
        nf: 1,
        role: "EN buffer inverter".into(),
        id_ua: None,
    }
}

/// Two inverters on DVDD/DVSS: ENA follows EN. The output inverter drives every EN gate of the
/// bias cell and the followers (some 40 fF) within a nanosecond.
pub fn cell() -> Subckt {
    use MosKind::{Nfet5, Pfet5};
    Subckt {
        name: NAME.into(),
        ports: PORTS.iter().map(|p| p.to_string()).collect(),
        devices: vec![
            device("MP1", Pfet5, "enb", "EN", FIRST.0),
            device("MN1", Nfet5, "enb", "EN", FIRST.1),
            device("MP2", Pfet5, "ENA", "enb", SECOND.0),
            device("MN2", Nfet5, "ENA", "enb", SECOND.1),
        ],
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The inverter whose output is `net`: its gate, with a PMOS to DVDD and an NMOS to DVSS.
    fn driver_gate<'a>(c: &'a Subckt, net: &str) -> Option<&'a str> {
        let p = c.devices.iter().find(|d| d.d == net && d.kind == MosKind::Pfet5 && d.s == "DVDD" && d.b == "DVDD")?;
        let n = c.devices.iter().find(|d| d.d == net && d.kind == MosKind::Nfet5 && d.s == "DVSS" && d.b == "DVSS")?;
        (p.g == n.g).then_some(p.g.as_str())
    }

    #[test]
    fn two_inverters_keep_the_sense() {
        let c = cell();
        let middle = driver_gate(&c, "ENA").expect("ENA is driven by an inverter");
        assert_ne!(middle, "EN");
        assert_eq!(driver_gate(&c, middle), Some("EN"), "two inversions from EN to ENA");
        assert_eq!(c.devices.len(), 4);
        assert!(c.devices.iter().all(|d| d.g != "ENA" && d.d != "EN" && d.s != "EN"));
    }

    #[test]
    fn only_the_digital_rails() {
        let nets = cell().nets();
        assert!(!nets.iter().any(|n| n == "AVDD" || n == "AVSS"));
    }
}
