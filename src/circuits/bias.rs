use super::cf::Clamps;
use crate::netlist::{Mos, MosKind, Subckt};
use anyhow::{Result, bail};

pub const NAME: &str = "bias";
pub const PORTS: [&str; 7] = ["AVDD", "AVSS", "EN", "VREF", "IB1", "IB2", "IB3"];

/// Sizes of the reference in um (width, length), currents in uA.
///
/// The reference is a beta multiplier whose resistor is two NMOS in triode side by side. One is
/// gated by an NMOS diode's voltage, which rises with temperature, the other by a PMOS diode's,
/// which falls. Their channel conductances add, so the resistor sees the weighted mean of the two
/// gate voltages, and the width ratio sets the current's temperature law.
#[derive(Clone, Debug, serde::Deserialize, serde::Serialize)]
#[serde(default, deny_unknown_fields)]
pub struct BiasSizes {
    /// design current of one PMOS unit, uA (the followers' IBIAS takes `out_units` of them)
    pub unit_ua: f64,
    /// PMOS mirror unit and its cascode
    pub pu: (f64, f64),
    pub pc: (f64, f64),
    /// the beta multiplier's NMOS: the diode side's unit, the ratio of the other side, their cascode
    pub nm: (f64, f64),
    pub ratio: u32,
    pub nc: (f64, f64),
    /// triode NMOS of the resistor, gated by the NMOS diode and by the PMOS diode
    pub rn: (f64, f64),
    pub rp: (f64, f64),
    /// the gate diodes: NMOS to AVSS, PMOS (in a well of its own) to AVSS
    pub gn: (f64, f64),
    pub gp: (f64, f64),
    /// VREF diode (NMOS) and the number of units that feed it
    pub vref: (f64, f64),
    pub vref_units: u32,
    /// NMOS capacitor units at VREF (gate on VREF)
    pub cref: (f64, f64),
    pub cref_units: u32,
    /// units of the same capacitor at each gate diode of the resistor
    pub cgate_units: u32,
    /// cascode bias diodes: NMOS for vcn, PMOS for vcp
    pub vcn: (f64, f64),
    pub vcp: (f64, f64),
    /// units into each follower
    pub out_units: u32,
    /// start-up: the pull-up (PMOS, in series), the pull-down gated by VREF and the kick device
    pub su_up: (f64, f64),
    pub su_up_count: u32,
    pub su_down: (f64, f64),
    pub su_kick: (f64, f64),
    /// power-down switches
    pub sw: (f64, f64),
}

impl Default for BiasSizes {
    fn default() -> Self {
        BiasSizes {
            unit_ua: 2.0,
            pu: (8.0, 4.0),
            pc: (4.0, 1.0),
            nm: (60.0, 2.0),
            ratio: 8,
            nc: (4.0, 1.0),
            rn: (1.4, 4.45),
            rp: (0.6, 4.45),
            gn: (0.5, 4.0),
            gp: (1.0, 2.0),
            vref: (1.35, 4.0),
            vref_units: 3,
            cref: (20.0, 20.0),
            cref_units: 40,
            cgate_units: 4,
            vcn: (0.8, 2.0),
            vcp: (0.5, 4.0),
            out_units: 5,
            su_up: (0.42, 20.0),
            su_up_count: 4,
            su_down: (0.42, 4.0),
            su_kick: (0.42, 1.0),
            sw: (0.42, 0.5),
        }
    }
}

impl BiasSizes {
    pub fn from_toml(text: &str) -> Result<BiasSizes> {
        Ok(toml::from_str(text)?)
    }
    /// Current out of each IB pin, uA.
    pub fn out_ua(&self) -> f64 {
        self.unit_ua * self.out_units as f64
    }
}

/// The nets the power-down switches clamp with EN low.
pub fn clamps() -> Clamps {
    Clamps {
        to_avdd: vec!["pb".into(), "vcp".into()],
        to_avss: vec!["n1".into(), "vcn".into(), "vgn".into(), "vgp".into(), "VREF".into(), "su".into()],
    }
}

struct Cell {
    devices: Vec<Mos>,
    err: Vec<String>,
}

impl Cell {
    #[allow(clippy::too_many_arguments)]
    fn add(&mut self, name: &str, kind: MosKind, d: &str, g: &str, s: &str, b: &str, f: (f64, f64), role: &str, id: Option<f64>) {
        let w = (f.0 / 0.005).round() * 0.005;
        if w + 1e-9 < 0.42 || f.1 + 1e-9 < 0.5 || f.1 > 20.0 + 1e-9 {
            self.err.push(format!("M{name}: W {w} um, L {} um is outside the kit's 0.42/0.5 to 20 um", f.1));
        }
        self.devices.push(Mos { id_ua: id, ..Mos::new(&format!("M{name}"), kind, d, g, s, b, w, f.1, 1, role) });
    }
    fn n(&mut self, name: &str, d: &str, g: &str, s: &str, f: (f64, f64), role: &str, id: Option<f64>) {
        self.add(name, MosKind::Nfet5, d, g, s, "AVSS", f, role, id);
    }
    fn p(&mut self, name: &str, d: &str, g: &str, s: &str, f: (f64, f64), role: &str, id: Option<f64>) {
        self.add(name, MosKind::Pfet5, d, g, s, "AVDD", f, role, id);
    }
    /// A cascoded PMOS unit from AVDD into `d`.
    fn source(&mut self, tag: &str, d: &str, z: &BiasSizes, role: &str) {
        let s = format!("s{}", tag.to_lowercase());
        let id = Some(z.unit_ua);
        self.p(&format!("P_{tag}"), &s, "pb", "AVDD", z.pu, role, id);
        self.p(&format!("PC_{tag}"), d, "vcp", &s, z.pc, &format!("{role}, cascode"), id);
    }
}

/// The bias cell: the reference, VREF, and one cascoded current source into each follower.
pub fn cell(z: &BiasSizes) -> Result<Subckt> {
    if z.ratio < 2 || z.out_units == 0 || z.vref_units == 0 || z.su_up_count == 0 {
        bail!("bias: ratio {} (at least 2), out_units {}, vref_units {} and su_up_count {} (at least 1)", z.ratio, z.out_units, z.vref_units, z.su_up_count);
    }
    let mut c = Cell { devices: vec![], err: vec![] };
    let unit = Some(z.unit_ua);

    // EN inverter on the analog supply
    c.p("P_INV", "enb", "EN", "AVDD", (1.0, 0.5), "EN inverter", None);
    c.n("N_INV", "enb", "EN", "AVSS", (0.42, 0.5), "EN inverter", None);

    // BETA MULTIPLIER
    // The mirror is cascoded: its drains sit at n1 and pb, and a Vds that follows AVDD on one side
    // alone moves the current some 4 %/V.
    c.source("1", "n1", z, "reference mirror unit");
    c.p("P_2", "s2", "pb", "AVDD", z.pu, "reference mirror diode", unit);
    c.p("PC_2", "pb", "vcp", "s2", z.pc, "reference mirror diode, cascode", unit);
    c.n("NC_1", "n1", "vcn", "ng1", z.nc, "beta multiplier cascode, diode side", unit);
    c.n("N_1", "ng1", "n1", "AVSS", z.nm, "beta multiplier pair, diode side", unit);
    let wide = (z.nc.0 * z.ratio as f64, z.nc.1);
    c.n("NC_2", "pb", "vcn", "d2", wide, "beta multiplier cascode, wide side", unit);
    let each = Some(z.unit_ua / z.ratio as f64);
    for k in 1..=z.ratio {
        c.n(&format!("N_2_{k}"), "d2", "n1", "sr", z.nm, "beta multiplier pair, wide side unit", each);
    }
    c.n("N_RN", "sr", "vgn", "AVSS", z.rn, "reference resistor, triode, rising gate", None);
    c.n("N_RP", "sr", "vgp", "AVSS", z.rp, "reference resistor, triode, falling gate", None);

    // GATE DIODES OF THE RESISTOR
    c.source("GN", "vgn", z, "gate diode source");
    c.n("N_DGN", "vgn", "vgn", "AVSS", z.gn, "NMOS gate diode", unit);
    c.source("GP", "vgp", z, "gate diode source");
    c.add("P_DGP", MosKind::Pfet5, "AVSS", "AVSS", "vgp", "vgp", z.gp, "PMOS gate diode", unit);
    // The loop feeds its own gate diodes, so a current that AVDD moves at 100 kHz moves them too
    // and comes back larger; capacitors hold both gates (psr_hp 1.66 to 0.89 uA/V at tt, 27 C, 3.3 V).
    for k in 1..=z.cgate_units {
        c.n(&format!("N_CGN_{k}"), "AVSS", "vgn", "AVSS", z.cref, "MOS capacitor at vgn", None);
        c.n(&format!("N_CGP_{k}"), "AVSS", "vgp", "AVSS", z.cref, "MOS capacitor at vgp", None);
    }

    // CASCODE BIASES
    c.p("P_VCN", "vcn", "pb", "AVDD", z.pu, "vcn source", unit);
    c.n("N_VCN", "vcn", "vcn", "AVSS", z.vcn, "vcn diode", unit);
    // vcp's sink is a copy of the loop's diode, so that vcp follows AVDD as closely as pb does; the
    // start-up kick pulls vcp down as well as pb, because every branch of the loop passes a cascode on
    // vcp and a dead loop leaves vcp one threshold under AVDD.
    c.p("P_VCP", "vcp", "vcp", "AVDD", z.vcp, "vcp diode", unit);
    c.n("NC_VCP", "vcp", "vcn", "svcp", z.nc, "vcp sink cascode", unit);
    c.n("N_VCP", "svcp", "n1", "AVSS", z.nm, "vcp sink", unit);

    // VREF
    for k in 1..=z.vref_units {
        let tag = if z.vref_units == 1 { "REF".to_string() } else { format!("REF{k}") };
        c.source(&tag, "VREF", z, "VREF source");
    }
    c.n("N_REF", "VREF", "VREF", "AVSS", z.vref, "VREF diode", Some(z.unit_ua * z.vref_units as f64));
    // VREF feeds the gates of every follower's pair, whose capacitance carries the signal of the
    // tails into it; the capacitor holds VREF at 10 MHz and against AVDD at 100 kHz.
    for k in 1..=z.cref_units {
        c.n(&format!("N_CREF_{k}"), "AVSS", "VREF", "AVSS", z.cref, "MOS capacitor at VREF", None);
    }

    // OUTPUTS
    // No cascodes: a follower's IBIAS sits two NMOS Vgs above AVSS, up to 2.54 V at fs -40 C,
    // which leaves 0.46 V at 3.0 V for the output units.
    for out in 1..=3 {
        for k in 1..=z.out_units {
            c.p(&format!("P_O{out}_{k}"), &format!("IB{out}"), "pb", "AVDD", z.pu, "output unit", unit);
        }
    }

    // START-UP
    // The pull-up is on while enabled; once VREF rises the pull-down holds su low and the kick is off.
    let mut top = "AVDD".to_string();
    for k in 1..=z.su_up_count {
        let d = if k == z.su_up_count { "su".to_string() } else { format!("su{k}") };
        c.p(&format!("P_SU{k}"), &d, "enb", &top, z.su_up, "start-up pull-up", None);
        top = d;
    }
    c.n("N_SUD", "su", "VREF", "AVSS", z.su_down, "start-up pull-down", None);
    c.n("N_SUK", "pb", "su", "AVSS", z.su_kick, "start-up kick", None);
    c.n("N_SUKC", "vcp", "su", "AVSS", z.su_kick, "start-up kick of the cascodes", None);

    // POWER-DOWN
    let Clamps { to_avdd, to_avss } = clamps();
    for net in &to_avdd {
        c.p(&format!("P_K{}", net.to_uppercase()), net, "EN", "AVDD", z.sw, "power-down clamp to AVDD", None);
    }
    for net in &to_avss {
        c.n(&format!("N_K{}", net.to_uppercase()), net, "enb", "AVSS", z.sw, "power-down clamp to AVSS", None);
    }

    if !c.err.is_empty() {
        bail!("bias: {}", c.err.join("; "));
    }
    Ok(Subckt { name: NAME.into(), ports: PORTS.iter().map(|s| s.to_string()).collect(), devices: c.devices })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_clamped_net_has_its_switch() {
        let c = cell(&BiasSizes::default()).unwrap();
        let k = clamps();
        for net in k.to_avdd.iter() {
            assert!(c.devices.iter().any(|d| d.d == *net && d.g == "EN" && d.s == "AVDD" && d.kind.is_p()), "{net}");
        }
        for net in k.to_avss.iter() {
            assert!(c.devices.iter().any(|d| d.d == *net && d.g == "enb" && d.s == "AVSS" && !d.kind.is_p()), "{net}");
        }
    }

    #[test]
    fn three_outputs_of_equal_units() {
        let z = BiasSizes::default();
        let c = cell(&z).unwrap();
        for out in ["IB1", "IB2", "IB3"] {
            let n = c.devices.iter().filter(|d| d.d == out).count();
            assert_eq!(n as u32, z.out_units, "{out}");
        }
        assert_eq!(z.out_ua(), 10.0);
    }

    #[test]
    fn roles_say_which_devices_must_be_saturated() {
        let c = cell(&BiasSizes::default()).unwrap();
        for d in &c.devices {
            assert_eq!(crate::benches::saturated(&d.role), d.id_ua.is_some(), "{} ({})", d.name, d.role);
        }
        let saturated = |name: &str| crate::benches::saturated(&c.devices.iter().find(|d| d.name == name).unwrap().role);
        for name in ["MP_1", "MPC_1", "MP_2", "MNC_1", "MN_1", "MN_2_8", "MN_DGN", "MP_DGP", "MN_VCP", "MN_REF", "MP_O3_5"] {
            assert!(saturated(name), "{name}");
        }
        for name in ["MP_INV", "MN_RN", "MN_RP", "MN_CREF_1", "MP_SU1", "MN_SUD", "MN_SUK", "MP_KPB", "MN_KSU"] {
            assert!(!saturated(name), "{name}");
        }
    }

    #[test]
    fn bad_sizes_fail() {
        assert!(cell(&BiasSizes { ratio: 1, ..BiasSizes::default() }).is_err());
        assert!(cell(&BiasSizes { rn: (0.3, 4.0), ..BiasSizes::default() }).is_err());
        assert!(cell(&BiasSizes { su_up: (0.42, 25.0), ..BiasSizes::default() }).is_err());
        assert!(BiasSizes::from_toml("ratio = 4\nextra = 1\n").is_err());
        assert_eq!(BiasSizes::from_toml("ratio = 4\n").unwrap().ratio, 4);
    }
}
