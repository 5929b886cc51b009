//! Stand-in for the bias cell until its own module lands, so that the biquad can be built and
//! simulated: a PMOS mirror whose reference current a long NMOS with its gate on EN sets, and VREF
//! from one NMOS diode. It follows AVDD and temperature closely and has no start-up, so it is no
//! design; the bias cell's module replaces it.
use crate::netlist::{Mos, MosKind, Subckt};
use anyhow::Result;

pub const NAME: &str = "bias";
pub const PORTS: [&str; 7] = ["AVDD", "AVSS", "EN", "VREF", "IB1", "IB2", "IB3"];

#[derive(Clone, Debug, Default)]
pub struct BiasSizes {}

pub fn cell(_z: &BiasSizes) -> Result<Subckt> {
    let m = |name: &str, kind: MosKind, d: &str, g: &str, w: f64, l: f64, role: &str| {
        let rail = if kind.is_p() { "AVDD" } else { "AVSS" };
        Mos { name: name.into(), kind, d: d.into(), g: g.into(), s: rail.into(), b: rail.into(), w, l, nf: 1, role: role.into(), id_ua: None }
    };
    use MosKind::{Nfet5, Pfet5};
    Ok(Subckt {
        name: NAME.into(),
        ports: PORTS.iter().map(|p| p.to_string()).collect(),
        devices: vec![
            m("MN_R", Nfet5, "pg", "EN", 0.42, 9.6, "stand-in reference"),
            m("MP_D", Pfet5, "pg", "pg", 4.0, 2.0, "stand-in mirror diode"),
            m("MP_1", Pfet5, "IB1", "pg", 4.0, 2.0, "stand-in mirror"),
            m("MP_2", Pfet5, "IB2", "pg", 4.0, 2.0, "stand-in mirror"),
            m("MP_3", Pfet5, "IB3", "pg", 4.0, 2.0, "stand-in mirror"),
            m("MP_V", Pfet5, "VREF", "pg", 4.0, 2.0, "stand-in mirror"),
            m("MN_V", Nfet5, "VREF", "VREF", 1.0, 2.05, "stand-in VREF diode"),
        ],
    })
}
