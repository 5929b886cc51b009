use crate::netlist::{Mos, MosKind, Subckt};
use anyhow::{Result, bail};

pub const NAME: &str = "en_buffer";
pub const PORTS: [&str; 6] = ["AVDD", "AVSS", "DVDD", "DVSS", "EN", "ENA"];

/// Gate length of the switching devices, um
const L_UM: f64 = 0.5;
/// PMOS and NMOS widths of each inverter, um
const INPUT: (f64, f64) = (1.0, 0.5);
const OUTPUT: (f64, f64) = (4.0, 2.0);
/// Latch of the level shifter: NMOS pull-downs from the DVDD side, weak cross-coupled PMOS loads
/// (width, length), um
const PULL_DOWN_W: f64 = 2.0;
const LOAD: (f64, f64) = (0.42, 1.0);

/// The supply domain a device belongs to, by the rails of its source and body.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Domain {
    Digital,
    Analog,
}

impl Domain {
    fn rail(self, kind: MosKind) -> &'static str {
        match (self, kind.is_p()) {
            (Domain::Digital, true) => "DVDD",
            (Domain::Digital, false) => "DVSS",
            (Domain::Analog, true) => "AVDD",
            (Domain::Analog, false) => "AVSS",
        }
    }

    /// The domain whose rail `d` sits on, source and body alike.
    pub fn of(d: &Mos) -> Option<Domain> {
        [Domain::Digital, Domain::Analog].into_iter().find(|k| d.s == k.rail(d.kind) && d.b == k.rail(d.kind))
    }
}

fn device(name: &str, kind: MosKind, domain: Domain, d: &str, g: &str, size: (f64, f64), role: &str) -> Mos {
    let rail = domain.rail(kind);
    Mos::new(name, kind, d, g, rail, rail, size.0, size.1, 1, role)
}

fn inverter(name: &str, domain: Domain, input: &str, output: &str, w: (f64, f64)) -> [Mos; 2] {
    [
        device(&format!("MP{name}"), MosKind::Pfet5, domain, output, input, (w.0, L_UM), "EN buffer inverter"),
        device(&format!("MN{name}"), MosKind::Nfet5, domain, output, input, (w.1, L_UM), "EN buffer inverter"),
    ]
}

/// EN into the AVDD domain. Two inverters on DVDD/DVSS give EN and its complement at DVDD's level,
/// which reach only the NMOS gates of a cross-coupled latch on AVDD/AVSS; two inverters on AVDD/AVSS
/// drive ENA from the latch. ENA then swings from AVSS to AVDD whatever DVDD is.
pub fn cell() -> Subckt {
    use Domain::{Analog, Digital};
    let mut devices = Vec::new();
    devices.extend(inverter("1", Digital, "EN", "enb", INPUT));
    devices.extend(inverter("2", Digital, "enb", "end", INPUT));

    // the level shifter: the latch on AVDD/AVSS, pulled down from the DVDD side
    devices.push(device("MN_LB", MosKind::Nfet5, Analog, "lsb", "end", (PULL_DOWN_W, L_UM), "EN level shifter pull-down"));
    devices.push(device("MN_LA", MosKind::Nfet5, Analog, "lsa", "enb", (PULL_DOWN_W, L_UM), "EN level shifter pull-down"));
    devices.push(device("MP_LA", MosKind::Pfet5, Analog, "lsa", "lsb", LOAD, "EN level shifter load"));
    devices.push(device("MP_LB", MosKind::Pfet5, Analog, "lsb", "lsa", LOAD, "EN level shifter load"));

    devices.extend(inverter("3", Analog, "lsa", "enab", INPUT));
    devices.extend(inverter("4", Analog, "enab", "ENA", OUTPUT));
    Subckt { name: NAME.into(), ports: PORTS.iter().map(|p| p.to_string()).collect(), devices }
}

/// The buffer's own rule. Every device sits on one domain's rails, and no net joins the channels
/// of the two domains. EN meets only DVDD-side gates, and ENA is driven from AVDD/AVSS alone. A
/// DVDD-side net may reach AVDD-side NMOS gates (the latch's pull-downs) but no AVDD-side PMOS gate,
/// since a PMOS on AVDD whose gate stops at DVDD conducts when DVDD is under AVDD.
pub fn check_domains(c: &Subckt) -> Result<()> {
    if c.ports != PORTS {
        bail!("{} has ports {:?}, the EN buffer {:?}", c.name, c.ports, PORTS);
    }
    let mut domains = Vec::new();
    for d in &c.devices {
        let Some(k) = Domain::of(d) else {
            bail!("{} {}: source {} and body {} are not one domain's rail", c.name, d.name, d.s, d.b);
        };
        domains.push(k);
    }
    let channel = |k: Domain| -> Vec<&str> {
        c.devices.iter().zip(&domains).filter(|(_, dk)| **dk == k).flat_map(|(d, _)| [d.d.as_str(), d.s.as_str()]).collect()
    };
    let (digital, analog) = (channel(Domain::Digital), channel(Domain::Analog));
    if let Some(n) = digital.iter().find(|n| analog.contains(n)) {
        bail!("{}: {n} joins the channels of DVDD-side and AVDD-side devices", c.name);
    }
    for (d, k) in c.devices.iter().zip(&domains) {
        if d.g == "EN" && *k == Domain::Analog {
            bail!("{} {}: EN reaches an AVDD-side gate without a level shift", c.name, d.name);
        }
        if d.kind.is_p() && *k == Domain::Analog && digital.contains(&d.g.as_str()) {
            bail!("{} {}: the gate of a PMOS on AVDD is on {}, which the DVDD side drives", c.name, d.name, d.g);
        }
        if [&d.d, &d.s, &d.b].iter().any(|n| *n == "EN") {
            bail!("{} {}: EN is on a terminal other than the gate", c.name, d.name);
        }
    }
    let drives = |kind: MosKind| c.devices.iter().zip(&domains).any(|(d, k)| d.kind == kind && *k == Domain::Analog && d.d == "ENA");
    if !drives(MosKind::Pfet5) || !drives(MosKind::Nfet5) || digital.contains(&"ENA") {
        bail!("{}: ENA is not driven from AVDD and AVSS alone", c.name);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The inverter whose output is `net`: its gate, with a PMOS to `vdd` and an NMOS to `vss`.
    fn driver_gate<'a>(c: &'a Subckt, net: &str, vdd: &str, vss: &str) -> Option<&'a str> {
        let p = c.devices.iter().find(|d| d.d == net && d.kind == MosKind::Pfet5 && d.s == vdd && d.b == vdd)?;
        let n = c.devices.iter().find(|d| d.d == net && d.kind == MosKind::Nfet5 && d.s == vss && d.b == vss)?;
        (p.g == n.g).then_some(p.g.as_str())
    }

    #[test]
    fn the_sense_is_kept_through_the_latch() {
        let c = cell();
        let enab = driver_gate(&c, "ENA", "AVDD", "AVSS").expect("ENA is driven by an inverter on AVDD");
        let lsa = driver_gate(&c, enab, "AVDD", "AVSS").expect("and that one by another");
        let enb = driver_gate(&c, "enb", "DVDD", "DVSS").unwrap();
        let end = driver_gate(&c, "end", "DVDD", "DVSS").unwrap();
        assert_eq!((enb, end), ("EN", "enb"));
        // EN high: end high pulls lsb low, so the load on lsa turns on
        let pull = |net: &str| c.devices.iter().find(|d| d.d == net && !d.kind.is_p() && d.s == "AVSS").map(|d| d.g.as_str());
        let load = |net: &str| c.devices.iter().find(|d| d.d == net && d.kind.is_p() && d.s == "AVDD").map(|d| d.g.as_str());
        assert_eq!(pull("lsb"), Some("end"));
        assert_eq!(pull(lsa), Some("enb"));
        assert_eq!(load(lsa), Some("lsb"));
        assert_eq!(load("lsb"), Some(lsa));
        assert_eq!(c.devices.len(), 12);
        check_domains(&c).unwrap();
    }

    /// The cell with one device changed.
    fn with(change: impl Fn(&mut Vec<Mos>)) -> Subckt {
        let mut c = cell();
        change(&mut c.devices);
        c
    }

    fn find<'a>(devices: &'a mut [Mos], name: &str) -> &'a mut Mos {
        devices.iter_mut().find(|d| d.name == name).unwrap()
    }

    #[test]
    fn ena_from_the_dvdd_side_fails() {
        // the buffer as first built: two inverters on DVDD/DVSS straight into ENA
        let old = with(|ds| {
            ds.retain(|d| d.name.ends_with('1'));
            ds.extend(inverter("2", Domain::Digital, "enb", "ENA", OUTPUT));
        });
        let e = check_domains(&old).unwrap_err().to_string();
        assert!(e.contains("ENA is not driven from AVDD and AVSS alone"), "{e}");
    }

    #[test]
    fn a_pmos_on_avdd_gated_from_the_dvdd_side_fails() {
        let e = check_domains(&with(|ds| find(ds, "MP_LA").g = "end".into())).unwrap_err().to_string();
        assert!(e.contains("MP_LA") && e.contains("end"), "{e}");
        let e = check_domains(&with(|ds| find(ds, "MP3").g = "EN".into())).unwrap_err().to_string();
        assert!(e.contains("MP3"), "{e}");
    }

    #[test]
    fn a_channel_across_the_domains_fails() {
        assert!(check_domains(&with(|ds| find(ds, "MN_LB").s = "DVSS".into())).is_err(), "source on DVSS, body on AVSS");
        assert!(check_domains(&with(|ds| find(ds, "MN2").d = "lsb".into())).is_err(), "a DVDD-side drain on the latch");
        assert!(check_domains(&with(|ds| find(ds, "MP_LB").d = "DVDD".into())).is_err(), "an AVDD-side drain on DVDD");
        assert!(check_domains(&with(|ds| find(ds, "MN_LA").g = "EN".into())).is_err(), "EN on an AVDD-side gate");
        assert!(check_domains(&with(|ds| find(ds, "MN1").d = "EN".into())).is_err(), "EN on a drain");
    }

    #[test]
    fn ports_out_of_order_fail() {
        let mut c = cell();
        c.ports.swap(0, 2);
        assert!(check_domains(&c).is_err());
    }
}
