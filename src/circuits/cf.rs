//! The class-AB current follower: an error amplifier holds X at VREF and drives the
//! push-pull at X through two gate drivers; the push-pull, with its low-voltage cascodes,
//! is copied to every Z. A + output takes its copy through crossed cascoded mirrors,
//! a - output is the straight copy. cf1, cf2 and cf3 come from this one description.

use crate::netlist::{Mos, MosKind, Subckt};
use anyhow::{Result, bail};

/// Sign of an output: + delivers out of Z the current that flows into X, - sinks it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    Plus,
    Minus,
}

/// Device sizes in um and currents in uA. The derived widths keep current densities equal
/// between a diode and its copies, so ratios are set by W alone.
#[derive(Clone, Debug)]
pub struct Sizes {
    /// push-pull PMOS and every PMOS copy (and the + output's PMOS mirror)
    pub p: (f64, f64, u32),
    /// push-pull NMOS and every NMOS copy (and the + output's NMOS mirror)
    pub n: (f64, f64, u32),
    /// low-voltage cascodes, PMOS and NMOS
    pub pc: (f64, f64, u32),
    pub nc: (f64, f64, u32),
    /// amplifier input pair (PMOS, wells on the tail) and tail finger count
    pub a: (f64, f64, u32),
    pub t_nf: u32,
    /// quiescent current of one push-pull branch over the gate drivers' diode current
    pub kd: f64,
    /// gq diode and its mirror to the gp node
    pub q: (f64, f64, u32),
    /// reference current into IBIAS, uA
    pub ib: f64,
    /// nb diode (IBIAS)
    pub nb: (f64, f64, u32),
    /// pb diode and its current, uA
    pub pb: (f64, f64, u32),
    pub pb_i: f64,
    /// amplifier branch current per side, uA
    pub ia: f64,
    /// cascode-bias diodes and their currents, uA
    pub vcp: (f64, f64),
    pub vcp_i: f64,
    pub vcn: (f64, f64),
    pub vcn_i: f64,
    /// MOS capacitor at X
    pub cx: (f64, f64, u32),
    /// power-down switches
    pub sw: (f64, f64),
    /// quiescent current of one push-pull branch, uA
    pub iq: f64,
}

impl Default for Sizes {
    /// The hand-sized design of docs/cf.md.
    fn default() -> Self {
        Sizes {
            p: (8.0, 2.0, 2),
            n: (5.0, 2.0, 1),
            pc: (4.0, 0.5, 1),
            nc: (4.0, 0.5, 1),
            a: (40.0, 0.5, 4),
            t_nf: 4,
            kd: 1.5,
            q: (4.0, 0.5, 1),
            ib: 10.0,
            nb: (10.0, 2.0, 1),
            pb: (4.0, 1.0, 1),
            pb_i: 4.0,
            ia: 14.0,
            vcp: (1.0, 4.0),
            vcp_i: 2.0,
            vcn: (0.7, 4.0),
            vcn_i: 2.0,
            cx: (10.0, 10.0, 1),
            sw: (0.42, 0.5),
            iq: 8.0,
        }
    }
}

/// A cell and the polarity of each of its outputs Z1..Zn.
#[derive(Clone, Debug)]
pub struct Cell {
    pub subckt: Subckt,
    pub outputs: Vec<Polarity>,
}

impl Cell {
    pub fn polarity_text(&self) -> String {
        self.outputs
            .iter()
            .enumerate()
            .map(|(i, p)| format!("Z{} {}", i + 1, if *p == Polarity::Plus { "+" } else { "-" }))
            .collect::<Vec<_>>()
            .join(", ")
    }
}

struct Builder {
    devices: Vec<Mos>,
}

impl Builder {
    #[allow(clippy::too_many_arguments)]
    fn add(&mut self, name: &str, kind: MosKind, d: &str, g: &str, s: &str, b: &str, w: f64, l: f64, nf: u32, role: &str) {
        // Widths come from current ratios; 5 nm is the drawing grid of one finger.
        let step = 0.005 * nf as f64;
        let w = (w / step).round() * step;
        self.devices.push(Mos {
            name: format!("M{name}"),
            kind,
            d: d.into(),
            g: g.into(),
            s: s.into(),
            b: b.into(),
            w,
            l,
            nf,
            role: role.into(),
        });
    }
    fn n(&mut self, name: &str, d: &str, g: &str, s: &str, w: f64, l: f64, nf: u32, role: &str) {
        self.add(name, MosKind::Nfet5, d, g, s, "AVSS", w, l, nf, role);
    }
    fn p(&mut self, name: &str, d: &str, g: &str, s: &str, b: &str, w: f64, l: f64, nf: u32, role: &str) {
        self.add(name, MosKind::Pfet5, d, g, s, b, w, l, nf, role);
    }
    /// One push-pull replica: PMOS and NMOS with their cascodes, drains at dp and dn.
    fn push_pull(&mut self, z: &Sizes, tag: &str, dp: &str, dn: &str) {
        let (sp, sn) = (format!("sp_{tag}"), format!("sn_{tag}"));
        self.p(&format!("P_{tag}"), &sp, "gp", "AVDD", "AVDD", z.p.0, z.p.1, z.p.2, "push-pull PMOS");
        self.p(&format!("PC_{tag}"), dp, "vcp", &sp, "AVDD", z.pc.0, z.pc.1, z.pc.2, "PMOS cascode");
        self.n(&format!("NC_{tag}"), dn, "vcn", &sn, z.nc.0, z.nc.1, z.nc.2, "NMOS cascode");
        self.n(&format!("N_{tag}"), &sn, "gn", "AVSS", z.n.0, z.n.1, z.n.2, "push-pull NMOS");
    }
}

/// One follower with the given outputs. `dummy` adds a tied-off copy (cf2), so that its
/// gate drivers carry the same load as cf1's.
pub fn follower(name: &str, outputs: &[Polarity], dummy: bool, z: &Sizes) -> Result<Cell> {
    if outputs.is_empty() {
        bail!("{name}: a follower needs at least one output");
    }
    let mut ports: Vec<String> = ["AVDD", "AVSS", "EN", "IBIAS", "VREF", "X"].iter().map(|s| s.to_string()).collect();
    ports.extend((1..=outputs.len()).map(|i| format!("Z{i}")));
    let mut b = Builder { devices: vec![] };
    let pd = z.iq / z.kd;
    let isrc = z.ia - pd;
    let nbd = z.nb.0 / z.ib;
    let pbd = z.pb.0 / z.pb_i;

    b.p("P_INV", "enb", "EN", "AVDD", "AVDD", 1.0, 0.5, 1, "EN inverter");
    b.n("N_INV", "enb", "EN", "AVSS", 0.42, 0.5, 1, "EN inverter");

    b.n("N_B2", "IBIAS", "IBIAS", "nb", z.nb.0, z.nb.1, z.nb.2, "bias cascode diode");
    b.n("N_B", "nb", "nb", "AVSS", z.nb.0, z.nb.1, z.nb.2, "bias diode");
    b.n("N_BP", "sbp", "nb", "AVSS", nbd * z.pb_i, z.nb.1, 1, "bias mirror");
    b.n("NC_BP", "pb", "IBIAS", "sbp", nbd * z.pb_i, z.nb.1, 1, "bias mirror cascode");
    b.p("P_B", "pb", "pb", "AVDD", "AVDD", z.pb.0, z.pb.1, z.pb.2, "PMOS bias diode");
    b.n("N_BVP", "sbvp", "nb", "AVSS", nbd * z.vcp_i, z.nb.1, 1, "bias mirror");
    b.n("NC_BVP", "vcp", "IBIAS", "sbvp", nbd * z.vcp_i, z.nb.1, 1, "bias mirror cascode");
    b.p("P_VCP", "vcp", "vcp", "AVDD", "AVDD", z.vcp.0, z.vcp.1, 1, "PMOS cascode bias diode");
    b.p("P_BVN", "vcn", "pb", "AVDD", "AVDD", pbd * z.vcn_i, z.pb.1, 1, "bias mirror");
    b.n("N_VCN", "vcn", "vcn", "AVSS", z.vcn.0, z.vcn.1, 1, "NMOS cascode bias diode");

    b.p("P_AT", "tail", "pb", "AVDD", "AVDD", pbd * 2.0 * z.ia, z.pb.1, z.t_nf, "amplifier tail");
    b.p("P_AR", "gn", "VREF", "tail", "tail", z.a.0, z.a.1, z.a.2, "amplifier pair");
    b.p("P_AX", "gq", "X", "tail", "tail", z.a.0, z.a.1, z.a.2, "amplifier pair");

    b.n("N_L", "gn", "gn", "AVSS", z.n.0 * pd / z.iq, z.n.1, 1, "gn driver diode");
    b.n("N_SN", "gn", "nb", "AVSS", nbd * isrc, z.nb.1, 1, "gn driver sink");
    b.n("N_Q", "sq", "gq", "AVSS", z.q.0, z.q.1, z.q.2, "gq diode");
    b.n("NC_Q", "gq", "vcn", "sq", z.nc.0, z.nc.1, z.nc.2, "gq diode cascode");
    b.n("N_M", "sm", "gq", "AVSS", z.q.0, z.q.1, z.q.2, "gq mirror");
    b.n("NC_M", "gp", "vcn", "sm", z.nc.0, z.nc.1, z.nc.2, "gq mirror cascode");
    b.p("P_L", "gp", "gp", "AVDD", "AVDD", z.p.0 * pd / z.iq, z.p.1, 1, "gp driver diode");
    b.p("P_SP", "gp", "pb", "AVDD", "AVDD", pbd * isrc, z.pb.1, 1, "gp driver source");

    b.push_pull(z, "X", "X", "X");
    b.n("N_CX", "AVSS", "X", "AVSS", z.cx.0, z.cx.1, z.cx.2, "MOS capacitor at X");

    for (i, pol) in outputs.iter().enumerate() {
        let zn = format!("Z{}", i + 1);
        match pol {
            Polarity::Minus => b.push_pull(z, &zn, &zn, &zn),
            Polarity::Plus => {
                let (gpm, gnm) = (format!("gpm_{zn}"), format!("gnm_{zn}"));
                b.push_pull(z, &zn, &gnm, &gpm);
                let t = |s: &str| format!("{s}_{zn}");
                b.p(&t("PD"), &t("spd"), &gpm, "AVDD", "AVDD", z.p.0, z.p.1, z.p.2, "+ output PMOS mirror diode");
                b.p(&t("PDC"), &gpm, "vcp", &t("spd"), "AVDD", z.pc.0, z.pc.1, z.pc.2, "+ output PMOS mirror cascode");
                b.p(&t("PO"), &t("spo"), &gpm, "AVDD", "AVDD", z.p.0, z.p.1, z.p.2, "+ output PMOS mirror");
                b.p(&t("POC"), &zn, "vcp", &t("spo"), "AVDD", z.pc.0, z.pc.1, z.pc.2, "+ output PMOS cascode");
                b.n(&t("ND"), &t("snd"), &gnm, "AVSS", z.n.0, z.n.1, z.n.2, "+ output NMOS mirror diode");
                b.n(&t("NDC"), &gnm, "vcn", &t("snd"), z.nc.0, z.nc.1, z.nc.2, "+ output NMOS mirror cascode");
                b.n(&t("NO"), &t("sno"), &gnm, "AVSS", z.n.0, z.n.1, z.n.2, "+ output NMOS mirror");
                b.n(&t("NOC"), &zn, "vcn", &t("sno"), z.nc.0, z.nc.1, z.nc.2, "+ output NMOS cascode");
            }
        }
    }
    if dummy {
        b.p("P_DUM", "sp_DUM", "gp", "AVDD", "AVDD", z.p.0, z.p.1, z.p.2, "dummy copy");
        b.p("PC_DUM", "AVSS", "AVDD", "sp_DUM", "AVDD", z.pc.0, z.pc.1, z.pc.2, "dummy copy cascode, off");
        b.n("NC_DUM", "AVSS", "AVSS", "sn_DUM", z.nc.0, z.nc.1, z.nc.2, "dummy copy cascode, off");
        b.n("N_DUM", "sn_DUM", "gn", "AVSS", z.n.0, z.n.1, z.n.2, "dummy copy");
    }
    let mut pclamp = vec!["gp".to_string(), "pb".into(), "vcp".into()];
    let mut nclamp = vec!["gn".to_string(), "nb".into(), "IBIAS".into(), "vcn".into(), "gq".into()];
    for (i, pol) in outputs.iter().enumerate() {
        if *pol == Polarity::Plus {
            pclamp.push(format!("gpm_Z{}", i + 1));
            nclamp.push(format!("gnm_Z{}", i + 1));
        }
    }
    for net in &pclamp {
        let tag = format!("P_K{}", net.to_uppercase().replace('_', ""));
        b.p(&tag, net, "EN", "AVDD", "AVDD", z.sw.0, z.sw.1, 1, "power-down clamp to AVDD");
    }
    for net in &nclamp {
        let tag = format!("N_K{}", net.to_uppercase().replace('_', ""));
        b.n(&tag, net, "enb", "AVSS", z.sw.0, z.sw.1, 1, "power-down clamp to AVSS");
    }
    Ok(Cell {
        subckt: Subckt { name: name.into(), ports, devices: b.devices },
        outputs: outputs.to_vec(),
    })
}

/// The three followers of the biquad.
pub fn cells() -> Result<Vec<Cell>> {
    use Polarity::*;
    let z = Sizes::default();
    Ok(vec![
        follower("cf1", &[Plus, Minus], false, &z)?,
        follower("cf2", &[Plus], true, &z)?,
        follower("cf3", &[Plus, Plus, Minus], false, &z)?,
    ])
}
