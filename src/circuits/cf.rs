use crate::netlist::{Mos, MosKind, Subckt};
use anyhow::{Result, bail};

/// Sign of an output: + delivers out of Z the current that flows into X, - sinks it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    Plus,
    Minus,
}

/// Device sizes in um (finger width, length, fingers) and currents in uA. Every bias mirror is
/// built of equal one-finger units, so that current ratios are unit counts.
#[derive(Clone, Debug, serde::Deserialize, serde::Serialize)]
#[serde(default, deny_unknown_fields)]
pub struct Sizes {
    /// reference current into IBIAS, uA (a bench source; the cell's bias diode takes it)
    pub ib: f64,
    /// NMOS bias unit (width, length; one finger) and the IBIAS diode's units: ib / units each
    pub nb: (f64, f64),
    pub nb_nf: u32,
    /// PMOS bias unit (width, length; one finger) and the units of the PMOS bias diode
    pub pb: (f64, f64),
    pub pb_nf: u32,
    /// units of the NMOS pair's tail (2 ia, an even count) and of the X-side mirror beside the gp
    /// driver diode (it takes ia - pd)
    pub tail_nf: u32,
    pub src_nf: u32,
    /// units of the PMOS pair's tail (an even count). Its X-side mirror takes the whole X-side
    /// current, so that a change of the tail current (its channel-length modulation follows AVDD)
    /// cancels at gn; the gn diode's pd comes from a cascoded PMOS source of tail_nf/2 - src_nf units.
    pub ptail_nf: u32,
    /// amplifier input pairs: PMOS (wells on its tail) driving gn, NMOS driving gp
    pub a: (f64, f64, u32),
    pub an: (f64, f64, u32),
    /// cascodes of the NMOS pair, gates on IBIAS: the pair's drains follow AVDD (PMOS diodes), and
    /// without them the X-side device's Cgd couples AVDD into X
    pub anc: (f64, f64, u32),
    /// push-pull PMOS and NMOS (finger width, length, fingers), copied to every output
    pub p: (f64, f64, u32),
    pub n: (f64, f64, u32),
    /// crossed mirrors of a + output, PMOS and NMOS: on gates of their own, so they may be larger than
    /// the push-pull (their mismatch adds to the replicas', their pole is their own)
    pub pm: (f64, f64, u32),
    pub nm: (f64, f64, u32),
    /// fingers of the gate-driver diodes: the push-pull carries p.2 / diode_nf times their current
    pub diode_nf: u32,
    /// low-voltage cascodes, PMOS and NMOS
    pub pc: (f64, f64, u32),
    pub nc: (f64, f64, u32),
    /// cascode-bias diodes (width, length), one bias unit current each
    pub vcp: (f64, f64),
    pub vcn: (f64, f64),
    /// second PMOS cascode of every PMOS output stack (finger width, length, fingers) and its bias
    /// diode (width, length, one bias unit). A + output's mirror diode sits at AVDD - Vsg, its output
    /// at Z, so AVDD ripple is across the output stack alone; the second cascode divides it again.
    pub pc2: (f64, f64, u32),
    pub vcp2: (f64, f64),
    /// + outputs: second NMOS cascode under the mirror diode gpm (which follows AVDD); its gate is on
    /// IBIAS (two NMOS Vgs above AVSS, quiet), which leaves the first cascode room at the peak current
    pub nc2: (f64, f64, u32),
    /// MOS capacitor at X (finger width, length, fingers)
    pub cx: (f64, f64, u32),
    /// + outputs: PMOS capacitor from AVDD to gnm (finger width, length, fingers).
    /// AVDD ripple reaches a + output through the stray capacitance at X, at Z and at gpm; charge put
    /// on gnm comes out of Z with the opposite sign, so this one cancels them.
    pub cz: (f64, f64, u32),
    /// power-down switches
    pub sw: (f64, f64),
    /// NMOS in triode from the X capacitor's well to AVSS (finger width, length, fingers), gate on
    /// vcn: a zero in X's admittance near the gate nodes' pole. Its resistance rises with
    /// temperature as the loop's need does (0.82x at -40 C, 1.26x at 125 C).
    pub rz: Option<(f64, f64, u32)>,
    /// cf2's own amplifier and X node, applied over the sizes above
    pub cf2: Cf2,
}

/// What cf2 changes: its X impedance at 10 MHz sets the biquad's HP gain, so its loop runs at
/// several times the transconductance of cf1 and cf3.
#[derive(Clone, Debug, PartialEq, serde::Deserialize, serde::Serialize)]
#[serde(default, deny_unknown_fields)]
pub struct Cf2 {
    /// factor on both pairs: tails, fingers and the X-side mirrors; the driver diodes keep iq
    pub pairs: u32,
    pub diode_nf: u32,
    pub cx_nf: u32,
    /// absent in a [cf2] table: no zero, the capacitor straight at X
    #[serde(default)]
    pub rz: Option<(f64, f64, u32)>,
    /// the tied-off copy that gives cf2's gate nodes cf1's load
    pub dummy: bool,
}

impl Default for Cf2 {
    /// Pairs at five times cf1's current, and the X capacitor over a triode NMOS whose zero takes
    /// the gate nodes' pole out of the loop.
    fn default() -> Self {
        Cf2 { pairs: 5, diode_nf: 2, cx_nf: 14, rz: Some((4.6, 1.0, 2)), dummy: false }
    }
}

impl Default for Sizes {
    /// The hand-sized design of the follower's design notes.
    fn default() -> Self {
        Sizes {
            ib: 10.0,
            nb: (2.0, 2.0),
            nb_nf: 5,
            pb: (4.0, 2.0),
            pb_nf: 2,
            tail_nf: 12,
            src_nf: 2,
            ptail_nf: 8,
            a: (10.0, 1.0, 4),
            an: (10.0, 1.0, 2),
            anc: (10.0, 0.5, 2),
            p: (4.0, 2.0, 2),
            n: (2.5, 2.0, 2),
            pm: (4.0, 2.0, 2),
            nm: (2.5, 2.0, 2),
            diode_nf: 2,
            pc: (8.0, 1.0, 1),
            nc: (8.0, 1.0, 1),
            vcp: (0.5, 4.0),
            vcn: (0.7, 4.0),
            pc2: (4.0, 0.5, 1),
            vcp2: (0.42, 6.0),
            nc2: (4.0, 1.0, 1),
            cx: (10.0, 10.0, 3),
            cz: (1.0, 1.0, 1),
            sw: (0.42, 0.5),
            rz: Some((2.6, 1.0, 1)),
            cf2: Cf2::default(),
        }
    }
}

impl Sizes {
    /// The built-in sizes with the keys of a TOML table put over them; an unknown key or a value
    /// of the wrong shape is an error.
    pub fn from_toml(text: &str) -> Result<Sizes> {
        Ok(toml::from_str(text)?)
    }
    /// Bias unit current, uA.
    pub fn unit(&self) -> f64 {
        self.ib / self.nb_nf as f64
    }
    /// Current of one amplifier side, uA.
    pub fn ia(&self) -> f64 {
        self.unit() * self.tail_nf as f64 / 2.0
    }
    /// Current of a gate-driver diode, uA.
    pub fn pd(&self) -> f64 {
        self.ia() - self.unit() * self.src_nf as f64
    }
    /// Quiescent current of one push-pull branch, uA.
    pub fn iq(&self) -> f64 {
        self.pd() * self.p.2 as f64 / self.diode_nf as f64
    }
    /// cf2's sizes: the pairs and their tails scaled, the driver diodes' sources set so that the
    /// push-pull keeps iq, cf2's own X capacitor and zero.
    pub fn for_cf2(&self) -> Result<Sizes> {
        let c = &self.cf2;
        let mut z = self.clone();
        if c.pairs == 0 || c.diode_nf == 0 {
            bail!("cf2: pairs and diode_nf must be at least 1");
        }
        z.tail_nf *= c.pairs;
        z.ptail_nf *= c.pairs;
        z.a.2 *= c.pairs;
        z.an.2 *= c.pairs;
        z.anc.2 *= c.pairs;
        z.diode_nf = c.diode_nf;
        z.cx.2 = c.cx_nf;
        z.rz = c.rz;
        let pd = self.iq() * c.diode_nf as f64 / self.p.2 as f64;
        let src = (z.ia() - pd) / z.unit();
        if (src - src.round()).abs() > 1e-9 || src < 1.0 {
            bail!("cf2: the driver diodes' {pd} uA leave {src} bias units for the X-side mirror; a whole count of at least 1 is needed");
        }
        z.src_nf = src.round() as u32;
        Ok(z)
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

    /// The nets its power-down switches clamp.
    pub fn clamps(&self) -> Clamps {
        clamps(&self.outputs)
    }
}

/// The nets that the power-down switches pull to each rail with EN low.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Clamps {
    pub to_avdd: Vec<String>,
    pub to_avss: Vec<String>,
}

/// The clamped nets of a follower with these outputs: every PMOS gate and cascode bias to AVDD,
/// every NMOS one to AVSS.
pub fn clamps(outputs: &[Polarity]) -> Clamps {
    let mut to_avdd = vec!["gp".to_string(), "pb".into(), "vcp".into(), "vcp2".into()];
    let mut to_avss = vec!["gn".to_string(), "nb".into(), "IBIAS".into(), "vcn".into()];
    for (i, pol) in outputs.iter().enumerate() {
        if *pol == Polarity::Plus {
            to_avdd.push(format!("gpm_Z{}", i + 1));
            to_avss.push(format!("gnm_Z{}", i + 1));
        }
    }
    Clamps { to_avdd, to_avss }
}

struct Builder {
    devices: Vec<Mos>,
    err: Vec<String>,
    unit: f64, // every bias unit's current, uA
}

impl Builder {
    #[allow(clippy::too_many_arguments)]
    /// `w` is the total width of `nf` equal fingers. The device gets no design current; the caller
    /// sets one on the device returned.
    fn add(&mut self, name: &str, kind: MosKind, d: &str, g: &str, s: &str, b: &str, w: f64, l: f64, nf: u32, role: &str) -> &mut Mos {
        // 5 nm is the drawing grid of one finger.
        let step = 0.005 * nf as f64;
        let w = (w / step).round() * step;
        if nf == 0 {
            self.err.push(format!("M{name}: no fingers"));
        }
        // The kit's least width of one finger of either 5 V device.
        if w / nf as f64 + 1e-9 < 0.42 || l + 1e-9 < 0.5 {
            self.err.push(format!("M{name}: W {w:.3} um in {nf} fingers, L {l} um is below the kit's 0.42/0.5 um"));
        }
        self.devices.push(Mos::new(&format!("M{name}"), kind, d, g, s, b, w, l, nf, role));
        self.devices.last_mut().unwrap()
    }
    fn n(&mut self, name: &str, d: &str, g: &str, s: &str, w: f64, l: f64, nf: u32, role: &str) -> &mut Mos {
        self.add(name, MosKind::Nfet5, d, g, s, "AVSS", w, l, nf, role)
    }
    fn p(&mut self, name: &str, d: &str, g: &str, s: &str, b: &str, w: f64, l: f64, nf: u32, role: &str) -> &mut Mos {
        self.add(name, MosKind::Pfet5, d, g, s, b, w, l, nf, role)
    }
    /// `count` parallel one-finger devices of the unit `f` (width, length), each carrying the bias
    /// unit current. The kit's models pick
    /// their parameter bin by a device's total width, so a mirror of one wide many-finger device
    /// and one narrow device is off by some 20 %; equal units in parallel match.
    #[allow(clippy::too_many_arguments)]
    fn units(&mut self, kind: MosKind, name: &str, d: &str, g: &str, s: &str, f: (f64, f64), count: u32, role: &str) {
        let b = if kind == MosKind::Nfet5 { "AVSS" } else { "AVDD" };
        for k in 1..=count {
            let n = if count == 1 { name.to_string() } else { format!("{name}_{k}") };
            let unit = self.unit;
            self.add(&n, kind, d, g, s, b, f.0, f.1, 1, role).id_ua = Some(unit);
        }
        if count == 0 {
            self.err.push(format!("M{name}: no units"));
        }
    }
    /// One push-pull replica: PMOS and NMOS with their cascodes, drains at dp and dn, each
    /// carrying the quiescent current.
    fn push_pull(&mut self, z: &Sizes, tag: &str, dp: &str, dn: &str) {
        let (sp, sp2, sn) = (format!("sp_{tag}"), format!("sp2_{tag}"), format!("sn_{tag}"));
        let iq = Some(z.iq());
        self.p(&format!("P_{tag}"), &sp, "gp", "AVDD", "AVDD", z.p.0 * z.p.2 as f64, z.p.1, z.p.2, "push-pull PMOS").id_ua = iq;
        // Every PMOS stack carries AVDD ripple across it; the X copy cancels it in a copy only as far
        // as their drains sit alike, which a + output's (at gnm) does not: a second cascode makes the
        // stack's own conductance small instead.
        self.p(&format!("PC_{tag}"), &sp2, "vcp", &sp, "AVDD", z.pc.0 * z.pc.2 as f64, z.pc.1, z.pc.2, "PMOS cascode").id_ua = iq;
        self.p(&format!("PC2_{tag}"), dp, "vcp2", &sp2, "AVDD", z.pc2.0 * z.pc2.2 as f64, z.pc2.1, z.pc2.2, "PMOS second cascode").id_ua = iq;
        self.n(&format!("NC_{tag}"), dn, "vcn", &sn, z.nc.0 * z.nc.2 as f64, z.nc.1, z.nc.2, "NMOS cascode").id_ua = iq;
        self.n(&format!("N_{tag}"), &sn, "gn", "AVSS", z.n.0 * z.n.2 as f64, z.n.1, z.n.2, "push-pull NMOS").id_ua = iq;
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
    let mut b = Builder { devices: vec![], err: vec![], unit: z.unit() };
    if z.pd() <= 0.0 {
        bail!("{name}: the driver diodes need a positive current, not {} uA", z.pd());
    }
    let (nb, pb) = (z.nb, z.pb);
    let (unit, ia, pd, iq) = (Some(z.unit()), Some(z.ia()), Some(z.pd()), Some(z.iq()));
    use MosKind::{Nfet5 as N, Pfet5 as P};

    b.p("P_INV", "enb", "EN", "AVDD", "AVDD", 1.0, 0.5, 1, "EN inverter");
    b.n("N_INV", "enb", "EN", "AVSS", 0.42, 0.5, 1, "EN inverter");

    // IBIAS sees a cascoded diode; every NMOS mirror is cascoded from it except the tails and the
    // X-side mirrors, whose drains sit near the diode's own Vds, and the vcp and vcp2 sinks: at 3 V
    // those nodes sit too low for a cascode under them.
    b.units(N, "N_B2", "IBIAS", "IBIAS", "nb", nb, z.nb_nf, "bias cascode diode");
    b.units(N, "N_B", "nb", "nb", "AVSS", nb, z.nb_nf, "bias diode");
    b.units(N, "N_BP", "sbp", "nb", "AVSS", nb, z.pb_nf, "bias mirror");
    b.units(N, "NC_BP", "pb", "IBIAS", "sbp", nb, z.pb_nf, "bias mirror cascode");
    b.units(N, "N_BVP", "vcp", "nb", "AVSS", nb, 1, "bias mirror");
    b.units(N, "N_BVP2", "vcp2", "nb", "AVSS", nb, 1, "bias mirror");
    b.p("P_VCP2", "vcp2", "vcp2", "AVDD", "AVDD", z.vcp2.0, z.vcp2.1, 1, "PMOS second-cascode bias diode").id_ua = unit;
    b.units(P, "P_B", "pb", "pb", "AVDD", pb, z.pb_nf, "PMOS bias diode");
    b.p("P_VCP", "vcp", "vcp", "AVDD", "AVDD", z.vcp.0, z.vcp.1, 1, "PMOS cascode bias diode").id_ua = unit;
    // cascoded, so that vcn does not follow AVDD through the mirror's channel-length modulation
    b.units(P, "P_BVN", "sbvn", "pb", "AVDD", pb, 1, "bias mirror");
    b.p("PC_BVN", "vcn", "vcp", "sbvn", "AVDD", z.pc.0 * z.pc.2 as f64, z.pc.1, z.pc.2, "bias mirror cascode").id_ua = unit;
    b.n("N_VCN", "vcn", "vcn", "AVSS", z.vcn.0, z.vcn.1, 1, "NMOS cascode bias diode").id_ua = unit;

    // Two complementary pairs, each driving one push-pull gate from its VREF side through a diode,
    // so that each gate is one pole from X. The X side of each pair is a diode of bias units whose
    // mirror takes current out of the VREF side, so the driver diode sees both halves of the pair's
    // signal. NMOS pair: the mirror takes ia - pd (loop gain up by 2 - pd/ia at no current). PMOS pair:
    // its tail follows AVDD through channel-length modulation, so its mirror takes the whole X-side
    // current (common mode cancels at gn, loop gain up by 2) and pd comes from a cascoded PMOS source.
    let (dpw, dnw) = (z.p.0 * z.diode_nf as f64, z.n.0 * z.diode_nf as f64);
    let half = z.tail_nf / 2;
    let phalf = z.ptail_nf / 2;
    let ipair = Some(z.unit() * phalf as f64);
    b.units(P, "P_AT", "tail", "pb", "AVDD", pb, z.ptail_nf, "PMOS pair tail");
    b.p("P_AR", "gn", "VREF", "tail", "tail", z.a.0 * z.a.2 as f64, z.a.1, z.a.2, "PMOS pair").id_ua = ipair;
    b.p("P_AX", "gnx", "X", "tail", "tail", z.a.0 * z.a.2 as f64, z.a.1, z.a.2, "PMOS pair").id_ua = ipair;
    b.n("N_L", "gn", "gn", "AVSS", dnw, z.n.1, z.diode_nf, "gn driver diode").id_ua = pd;
    b.units(N, "N_LX", "gnx", "gnx", "AVSS", nb, phalf, "PMOS pair X-side diode");
    b.units(N, "N_SN", "gn", "gnx", "AVSS", nb, phalf, "PMOS pair X-side mirror");
    b.units(P, "P_GN", "sp_GN", "pb", "AVDD", pb, half - z.src_nf, "gn driver diode source");
    b.p("PC_GN", "gn", "vcp", "sp_GN", "AVDD", z.pc.0 * z.pc.2 as f64, z.pc.1, z.pc.2, "gn driver diode source cascode").id_ua = pd;

    b.units(N, "N_AT", "ntail", "nb", "AVSS", nb, z.tail_nf, "NMOS pair tail");
    b.n("N_AR", "dar", "VREF", "ntail", z.an.0 * z.an.2 as f64, z.an.1, z.an.2, "NMOS pair").id_ua = ia;
    b.n("N_AX", "dax", "X", "ntail", z.an.0 * z.an.2 as f64, z.an.1, z.an.2, "NMOS pair").id_ua = ia;
    b.n("NC_AR", "gp", "IBIAS", "dar", z.anc.0 * z.anc.2 as f64, z.anc.1, z.anc.2, "NMOS pair cascode").id_ua = ia;
    b.n("NC_AX", "gpx", "IBIAS", "dax", z.anc.0 * z.anc.2 as f64, z.anc.1, z.anc.2, "NMOS pair cascode").id_ua = ia;
    b.p("P_L", "gp", "gp", "AVDD", "AVDD", dpw, z.p.1, z.diode_nf, "gp driver diode").id_ua = pd;
    b.units(P, "P_LX", "gpx", "gpx", "AVDD", pb, half, "NMOS pair X-side diode");
    b.units(P, "P_SP", "gp", "gpx", "AVDD", pb, z.src_nf, "NMOS pair X-side mirror");

    b.push_pull(z, "X", "X", "X");
    match z.rz {
        // The capacitor is a PMOS in accumulation in a well of its own, so that nothing of it but
        // the well's junction lies across the resistor: an NMOS capacitor's channel would couple to
        // the substrate in parallel with it.
        Some(r) => {
            b.p("P_CX", "cxb", "X", "cxb", "cxb", z.cx.0 * z.cx.2 as f64, z.cx.1, z.cx.2, "MOS capacitor at X, accumulation");
            b.n("N_RZ", "cxb", "vcn", "AVSS", r.0 * r.2 as f64, r.1, r.2, "zero of the X capacitor, triode");
        }
        None => {
            b.n("N_CX", "AVSS", "X", "AVSS", z.cx.0 * z.cx.2 as f64, z.cx.1, z.cx.2, "MOS capacitor at X");
        }
    }

    for (i, pol) in outputs.iter().enumerate() {
        let zn = format!("Z{}", i + 1);
        match pol {
            Polarity::Minus => b.push_pull(z, &zn, &zn, &zn),
            Polarity::Plus => {
                let (gpm, gnm) = (format!("gpm_{zn}"), format!("gnm_{zn}"));
                let snc = format!("snc_{zn}");
                b.push_pull(z, &zn, &gnm, &snc);
                b.n(&format!("NC2_{zn}"), &gpm, "IBIAS", &snc, z.nc2.0 * z.nc2.2 as f64, z.nc2.1, z.nc2.2, "+ output NMOS second cascode").id_ua = iq;
                let t = |s: &str| format!("{s}_{zn}");
                b.p(&t("PD"), &t("spd"), &gpm, "AVDD", "AVDD", z.pm.0 * z.pm.2 as f64, z.pm.1, z.pm.2, "+ output PMOS mirror diode").id_ua = iq;
                b.p(&t("PDC"), &gpm, "vcp", &t("spd"), "AVDD", z.pc.0 * z.pc.2 as f64, z.pc.1, z.pc.2, "+ output PMOS mirror cascode").id_ua = iq;
                b.p(&t("PO"), &t("spo"), &gpm, "AVDD", "AVDD", z.pm.0 * z.pm.2 as f64, z.pm.1, z.pm.2, "+ output PMOS mirror").id_ua = iq;
                b.p(&t("POC"), &t("spo2"), "vcp", &t("spo"), "AVDD", z.pc.0 * z.pc.2 as f64, z.pc.1, z.pc.2, "+ output PMOS cascode").id_ua = iq;
                b.p(&t("POC2"), &zn, "vcp2", &t("spo2"), "AVDD", z.pc2.0 * z.pc2.2 as f64, z.pc2.1, z.pc2.2, "+ output PMOS second cascode").id_ua = iq;
                b.n(&t("ND"), &t("snd"), &gnm, "AVSS", z.nm.0 * z.nm.2 as f64, z.nm.1, z.nm.2, "+ output NMOS mirror diode").id_ua = iq;
                b.n(&t("NDC"), &gnm, "vcn", &t("snd"), z.nc.0 * z.nc.2 as f64, z.nc.1, z.nc.2, "+ output NMOS mirror cascode").id_ua = iq;
                b.n(&t("NO"), &t("sno"), &gnm, "AVSS", z.nm.0 * z.nm.2 as f64, z.nm.1, z.nm.2, "+ output NMOS mirror").id_ua = iq;
                b.n(&t("NOC"), &zn, "vcn", &t("sno"), z.nc.0 * z.nc.2 as f64, z.nc.1, z.nc.2, "+ output NMOS cascode").id_ua = iq;
                b.p(&t("PCZ"), "AVDD", &gnm, "AVDD", "AVDD", z.cz.0 * z.cz.2 as f64, z.cz.1, z.cz.2, "+ output ripple-cancelling MOS capacitor");
            }
        }
    }
    if dummy {
        b.p("P_DUM", "sp_DUM", "gp", "AVDD", "AVDD", z.p.0 * z.p.2 as f64, z.p.1, z.p.2, "dummy copy");
        b.p("PC_DUM", "AVSS", "AVDD", "sp_DUM", "AVDD", z.pc.0 * z.pc.2 as f64, z.pc.1, z.pc.2, "dummy copy cascode, off");
        b.n("NC_DUM", "AVSS", "AVSS", "sn_DUM", z.nc.0 * z.nc.2 as f64, z.nc.1, z.nc.2, "dummy copy cascode, off");
        b.n("N_DUM", "sn_DUM", "gn", "AVSS", z.n.0 * z.n.2 as f64, z.n.1, z.n.2, "dummy copy");
    }
    let Clamps { to_avdd: pclamp, to_avss: nclamp } = clamps(outputs);
    for net in &pclamp {
        let tag = format!("P_K{}", net.to_uppercase().replace('_', ""));
        b.p(&tag, net, "EN", "AVDD", "AVDD", z.sw.0, z.sw.1, 1, "power-down clamp to AVDD");
    }
    for net in &nclamp {
        let tag = format!("N_K{}", net.to_uppercase().replace('_', ""));
        b.n(&tag, net, "enb", "AVSS", z.sw.0, z.sw.1, 1, "power-down clamp to AVSS");
    }
    if !b.err.is_empty() {
        bail!("{name}: {}", b.err.join("; "));
    }
    Ok(Cell {
        subckt: Subckt { name: name.into(), ports, devices: b.devices },
        outputs: outputs.to_vec(),
    })
}

/// The three followers of the biquad, sized by `z`.
pub fn cells(z: &Sizes) -> Result<Vec<Cell>> {
    use Polarity::*;
    Ok(vec![
        follower("cf1", &[Plus, Minus], false, z)?,
        follower("cf2", &[Plus], z.cf2.dummy, &z.for_cf2()?)?,
        follower("cf3", &[Plus, Plus, Minus], false, z)?,
    ])
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sizes_file_overrides_and_refuses_what_it_does_not_know() {
        let z = Sizes::from_toml("p = [4.0, 3.0, 2]\ncx = [10.0, 10.0, 1]\n").unwrap();
        assert_eq!((z.p, z.cx.2, z.n), ((4.0, 3.0, 2), 1, Sizes::default().n));
        assert!(Sizes::from_toml("q = [4.0, 0.5, 1]\n").is_err(), "an unknown key");
        assert!(Sizes::from_toml("p = [4.0, 3.0]\n").is_err(), "a tuple of the wrong length");
        assert!(Sizes::from_toml("p = [4.0, 3.0, 2\n").is_err(), "garbled TOML");
    }

    #[test]
    fn polarity_sets_the_output_structure() {
        let cells = cells(&Sizes::default()).unwrap();
        let has = |c: &Cell, dev: &str| c.subckt.devices.iter().any(|d| d.name == dev);
        // cf1: Z1 + goes through crossed mirrors, Z2 - is the straight copy
        assert!(has(&cells[0], "MPO_Z1") && has(&cells[0], "MNO_Z1"));
        assert!(!has(&cells[0], "MPO_Z2") && has(&cells[0], "MP_Z2"));
        assert!(!has(&cells[1], "MP_DUM") && !has(&cells[0], "MP_DUM"));
        assert!(cells.iter().all(|c| has(c, "MN_RZ")));
    }

    #[test]
    fn cf2_scales_its_pairs_and_keeps_the_push_pull_current() {
        let z = Sizes::default();
        let two = z.for_cf2().unwrap();
        assert_eq!((two.tail_nf, two.ptail_nf, two.a.2), (z.tail_nf * 5, z.ptail_nf * 5, z.a.2 * 5));
        assert_eq!((two.ia(), two.iq(), two.cx.2), (5.0 * z.ia(), z.iq(), 14));
        let mut bad = z.clone();
        bad.cf2.pairs = 0;
        assert!(bad.for_cf2().is_err(), "no pairs");
        bad.cf2 = Cf2 { pairs: 1, diode_nf: 3, ..Cf2::default() };
        assert!(bad.for_cf2().is_err(), "driver diodes that take the whole pair current");
        let text = "[cf2]\npairs = 4\ndiode_nf = 2\ncx_nf = 8\ndummy = true\n";
        let open = Sizes::from_toml(text).unwrap();
        assert_eq!(open.cf2.rz, None, "a [cf2] table without rz has no zero");
        let c = cells(&open).unwrap();
        let has = |dev: &str| c[1].subckt.devices.iter().any(|d| d.name == dev);
        assert!(has("MP_DUM") && has("MN_CX") && !has("MN_RZ") && !has("MP_CX"));
        assert!(Sizes::from_toml("[cf2]\npairs = 2\nextra = 1\n").is_err(), "an unknown cf2 key");
    }

    #[test]
    fn every_clamped_net_has_its_switch() {
        let mut z = Sizes::default();
        z.cf2.dummy = true;
        for cell in cells(&z).unwrap() {
            let c = cell.clamps();
            for (role, kind, gate, nets) in [("power-down clamp to AVDD", MosKind::Pfet5, "EN", &c.to_avdd), ("power-down clamp to AVSS", MosKind::Nfet5, "enb", &c.to_avss)] {
                let switched: Vec<&String> = cell.subckt.devices.iter().filter(|d| d.role == role).map(|d| &d.d).collect();
                assert_eq!(switched, nets.iter().collect::<Vec<_>>(), "{} {role}", cell.subckt.name);
                let rail = if kind.is_p() { "AVDD" } else { "AVSS" };
                assert!(cell.subckt.devices.iter().filter(|d| d.role == role).all(|d| d.kind == kind && d.g == gate && d.s == rail));
            }
        }
    }

    #[test]
    fn design_currents_balance_at_the_driver_gates() {
        let z = Sizes::default();
        for cell in cells(&z).unwrap() {
            let sum = |prefix: &str| -> f64 {
                let of = |d: &&Mos| d.name == prefix || d.name.strip_prefix(prefix).is_some_and(|r| r.starts_with('_') && r[1..].parse::<u32>().is_ok());
                cell.subckt.devices.iter().filter(of).map(|d| d.id_ua.unwrap()).sum()
            };
            assert_eq!(sum("MN_L"), sum("MP_AR") + sum("MPC_GN") - sum("MN_SN"), "{}: gn", cell.subckt.name);
            assert_eq!(sum("MP_L"), sum("MNC_AR") - sum("MP_SP"), "{}: gp", cell.subckt.name);
            assert_eq!(sum("MN_AR") + sum("MN_AX"), sum("MN_AT"), "{}: NMOS tail", cell.subckt.name);
            assert_eq!(sum("MP_AR") + sum("MP_AX"), sum("MP_AT"), "{}: PMOS tail", cell.subckt.name);
            assert_eq!(sum("MN_B"), z.ib, "{}: IBIAS", cell.subckt.name);
            assert_eq!(sum("MP_X"), z.iq());
        }
    }
}
