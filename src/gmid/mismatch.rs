use crate::netlist::MosKind;
use crate::sky130::rules::{HV_L_MIN, W_MIN};
use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

/// The kit's global parameters and its FET models, under $PDK_ROOT.
pub const MODELS_GLOBAL: &str = "sky130A/libs.tech/combined/continuous/models_global.spice";
pub const MODELS_FET: &str = "sky130A/libs.tech/combined/continuous/models_fet.spice";

/// Threshold matching constants of the 5 V devices, sigma(Vt) of one device times sqrt(W L).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Matching {
    pub nfet_v_um: f64, // V um
    pub pfet_v_um: f64, // V um
}

impl Matching {
    pub fn of(&self, kind: MosKind) -> f64 {
        if kind.is_p() { self.pfet_v_um } else { self.nfet_v_um }
    }
}

/// The parameter that holds a device's constant in models_global.spice.
pub fn parameter_name(kind: MosKind) -> String {
    format!("sw_mm_vth0_{}", kind.model())
}

// READING THE KIT

/// Reads both constants. Each must be assigned exactly once, to a plain positive number.
pub fn read(models_global_text: &str) -> Result<Matching> {
    Ok(Matching {
        nfet_v_um: constant(models_global_text, &parameter_name(MosKind::Nfet5))?,
        pfet_v_um: constant(models_global_text, &parameter_name(MosKind::Pfet5))?,
    })
}

fn constant(text: &str, name: &str) -> Result<f64> {
    let mut found: Option<f64> = None;
    for (n, raw) in text.lines().enumerate() {
        let line = raw.split(';').next().unwrap_or("").trim();
        if line.starts_with('*') {
            continue;
        }
        let lower = line.to_ascii_lowercase();
        let mut from = 0;
        while let Some(at) = lower[from..].find(name) {
            let start = from + at;
            let end = start + name.len();
            from = end;
            let word_char = |c: char| c.is_ascii_alphanumeric() || c == '_';
            if lower[..start].chars().next_back().is_some_and(word_char)
                || lower[end..].chars().next().is_some_and(word_char)
            {
                continue;
            }
            let rest = line[end..].trim_start();
            let Some(value) = rest.strip_prefix('=') else {
                bail!("line {}: {name} is not followed by '= value'", n + 1);
            };
            let word = value.split_whitespace().next().unwrap_or("");
            let v: f64 =
                word.parse().with_context(|| format!("line {}: {name} = {word:?} is not a plain number", n + 1))?;
            if !v.is_finite() || v <= 0.0 {
                bail!("line {}: {name} = {word} must be a positive number of V um", n + 1);
            }
            if found.is_some() {
                bail!("line {}: {name} is assigned a second time", n + 1);
            }
            found = Some(v);
        }
    }
    found.with_context(|| format!("no {name} in the global parameters"))
}

/// Checks that the device's subcircuit adds exactly one mismatch term to delvto, the constant
/// times AGAUSS(0,1,1) over sqrt(l w mult), and draws no other. The sigmas below rest on that form.
pub fn check_fet_form(models_fet_text: &str, kind: MosKind) -> Result<()> {
    let model = kind.model();
    let term = format!("+{}*mismatch_factor*mc_mm_switch*agauss(0,1.0,1)/sqrt(l*w*mult)", parameter_name(kind));
    let statements = crate::sky130::subcircuit_statements(models_fet_text, model)?;
    let flat: Vec<String> = statements
        .iter()
        .map(|s| s.chars().filter(|c| !c.is_whitespace()).collect::<String>().to_ascii_lowercase())
        .collect();

    let draws: usize = flat.iter().map(|s| s.matches("agauss(").count()).sum();
    if draws != 1 {
        bail!("{model}: {draws} AGAUSS draws in the subcircuit, expected the one of delvto");
    }
    let delvto = flat
        .iter()
        .find_map(|s| s.find("delvto={").map(|at| &s[at + 8..]))
        .with_context(|| format!("{model}: no delvto = {{...}}"))?;
    let mut depth = 1usize;
    let close = delvto
        .char_indices()
        .find(|&(_, c)| {
            match c {
                '{' => depth += 1,
                '}' => depth -= 1,
                _ => {}
            }
            depth == 0
        })
        .map(|(i, _)| i)
        .with_context(|| format!("{model}: delvto has no closing brace"))?;
    if !delvto[..close].contains(&term) {
        bail!("{model}: delvto does not add {term}");
    }
    Ok(())
}


/// The constants of the kit in `pdk_root`, after checking how its FET models apply them.
pub fn from_root(pdk_root: &Path) -> Result<(PathBuf, Matching)> {
    let global = pdk_root.join(MODELS_GLOBAL);
    let fet = pdk_root.join(MODELS_FET);
    let text = std::fs::read_to_string(&global).with_context(|| format!("reading {}", global.display()))?;
    let matching = read(&text).with_context(|| format!("in {}", global.display()))?;
    let fet_text = std::fs::read_to_string(&fet).with_context(|| format!("reading {}", fet.display()))?;
    for kind in [MosKind::Nfet5, MosKind::Pfet5] {
        check_fet_form(&fet_text, kind).with_context(|| format!("in {}", fet.display()))?;
    }
    Ok((global, matching))
}

/// The constants of the kit under $PDK_ROOT.
pub fn from_kit() -> Result<(PathBuf, Matching)> {
    let root = crate::bias::pdk_root()?;
    if root.as_os_str().is_empty() {
        bail!("PDK_ROOT is empty: it must name the folder that holds sky130A");
    }
    from_root(&root)
}

// THRESHOLD SIGMAS

/// sigma(Vt) of one device in V. `w_um` is the total width over all fingers.
pub fn sigma_vt(m: &Matching, kind: MosKind, w_um: f64, l_um: f64) -> f64 {
    let w_min = W_MIN as f64 / 1000.0;
    let l_min = HV_L_MIN as f64 / 1000.0;
    assert!(w_um.is_finite() && w_um >= w_min, "W = {w_um} um is under the kit's {w_min} um");
    assert!(l_um.is_finite() && l_um >= l_min, "L = {l_um} um is under the kit's {l_min} um");
    m.of(kind) / (w_um * l_um).sqrt()
}

/// sigma of the Vt difference between two equal devices in V.
pub fn sigma_dvt_pair(m: &Matching, kind: MosKind, w_um: f64, l_um: f64) -> f64 {
    std::f64::consts::SQRT_2 * sigma_vt(m, kind, w_um, l_um)
}

// COPIES OF A PUSH-PULL

/// One half of a class-AB push-pull and its copy, at the quiescent point. The gm/ID and the
/// relative gm slope come from the gm/ID tables (or `square_law`).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Half {
    pub kind: MosKind,
    pub w_um: f64,
    pub l_um: f64,
    pub gm_id: f64,    // 1/V
    pub gm_slope: f64, // (1/gm) dgm/dVgs, 1/V
}

impl Half {
    fn checked(&self) -> &Self {
        assert!(self.gm_id.is_finite() && self.gm_id > 0.0, "gm/ID = {} must be positive", self.gm_id);
        assert!(
            self.gm_slope.is_finite() && self.gm_slope > 0.0,
            "(1/gm) dgm/dVgs = {} must be positive",
            self.gm_slope
        );
        self
    }
}

/// gm/ID and (1/gm) dgm/dVgs of the square law in strong inversion, both in 1/V.
pub fn square_law(vov: f64) -> (f64, f64) {
    assert!(vov.is_finite() && vov > 0.0, "Vov = {vov} V must be positive");
    (2.0 / vov, 1.0 / vov)
}

/// sigma of the copy's current error in A, for a device pair carrying `iq`.
pub fn sigma_copy_current(m: &Matching, iq: f64, h: &Half) -> f64 {
    assert!(iq.is_finite() && iq > 0.0, "iq = {iq} A must be positive");
    let h = h.checked();
    iq * h.gm_id * sigma_dvt_pair(m, h.kind, h.w_um, h.l_um)
}

/// Relative sigma of the copy's gm against the original's.
pub fn sigma_copy_gm(m: &Matching, h: &Half) -> f64 {
    let h = h.checked();
    h.gm_slope * sigma_dvt_pair(m, h.kind, h.w_um, h.l_um)
}

fn check_halves(p: &Half, n: &Half) {
    assert!(p.kind.is_p() && !n.kind.is_p(), "the halves must be given PMOS first, then NMOS");
}

/// Shares of the small signal carried by the PMOS and the NMOS half. The halves sit in parallel
/// at X and carry the same iq, so each takes its gm over the sum: gm/ID over the sum of both.
pub fn signal_share(p: &Half, n: &Half) -> (f64, f64) {
    check_halves(p, n);
    let total = p.checked().gm_id + n.checked().gm_id;
    (p.gm_id / total, n.gm_id / total)
}

/// sigma of one output's offset current in A, both halves at quiescent current `iq`.
pub fn sigma_iz(m: &Matching, iq: f64, p: &Half, n: &Half) -> f64 {
    check_halves(p, n);
    sigma_copy_current(m, iq, p).hypot(sigma_copy_current(m, iq, n))
}

/// Relative sigma of one output's small-signal current gain: each half's gm error weighted by
/// its share of the signal (`signal_share`).
pub fn sigma_alpha(m: &Matching, p: &Half, n: &Half) -> f64 {
    let (share_p, share_n) = signal_share(p, n);
    (share_p * sigma_copy_gm(m, p)).hypot(share_n * sigma_copy_gm(m, n))
}

#[cfg(test)]
mod tests {
    use super::*;

    const KIT: Matching = Matching { nfet_v_um: 8.2e-3, pfet_v_um: 12e-3 };

    const GLOBAL: &str = "\
*************************************************************
* Matching constants.
.param
+ sw_mm_tox_hv = {5.800e-03*sw_tox_hv_nom} ;  116A gate oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT, data 11.6/sqrt(2)
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT, estimated, was zero
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d16v0 = 1.200e-02 ;  12V Pmos VT, was 0.0
";

    fn close(a: f64, b: f64, rel: f64) -> bool {
        (a - b).abs() <= rel * b.abs()
    }

    #[test]
    fn reads_both_constants() {
        let m = read(GLOBAL).unwrap();
        assert_eq!(m, KIT);
        assert_eq!(m.of(MosKind::Nfet5), 8.2e-3);
        assert_eq!(m.of(MosKind::Pfet5), 12e-3);
    }

    #[test]
    fn missing_or_garbled_constant_fails() {
        let nfet = "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03";
        let pfet = "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02";
        assert!(read("").is_err());
        assert!(read(&GLOBAL.replace(nfet, "")).is_err());
        assert!(read(&GLOBAL.replace(pfet, "")).is_err());
        assert!(
            read(&GLOBAL.replace(&format!("+ {pfet}"), &format!("*+ {pfet}"))).is_err(),
            "a commented line is no assignment"
        );
        assert!(read(&GLOBAL.replace("8.200e-03", "8.2.0e-03")).is_err());
        assert!(read(&GLOBAL.replace("8.200e-03", "8.2m")).is_err());
        assert!(read(&GLOBAL.replace("1.200e-02", "{1.2e-2*x}")).is_err());
        assert!(read(&GLOBAL.replace("1.200e-02 ;  5V", "nan ;  5V")).is_err());
        assert!(read(&GLOBAL.replace("1.200e-02 ;  5V", ";  5V")).is_err());
        assert!(read(&GLOBAL.replace(pfet, "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 1.200e-02")).is_err());
        assert!(read(&format!("{GLOBAL}+ {nfet}\n")).is_err(), "a second assignment is ambiguous");
    }

    #[test]
    fn zero_constant_fails_and_the_least_positive_passes() {
        assert!(read(&GLOBAL.replace("1.200e-02 ;  5V", "0.0 ;  5V")).is_err());
        assert!(read(&GLOBAL.replace("1.200e-02 ;  5V", "-1.2e-2 ;  5V")).is_err());
        assert_eq!(read(&GLOBAL.replace("1.200e-02 ;  5V", "1e-300 ;  5V")).unwrap().pfet_v_um, 1e-300);
    }

    #[test]
    fn a_longer_name_is_not_taken() {
        let text = GLOBAL.replace("pfet_g5v0d10v5 = 1.200e-02", "pfet_g5v0d10v5_x = 1.200e-02");
        assert!(read(&text).is_err());
    }

    const FET: &str = "\
.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc}
Msky130_fd_pr__nfet_g5v0d10v5  d g s b nhv_model l = {l} w = {w} nf = {nf}
* + deltox = 0.3*(sw_tox_hv_corner - sw_tox_hv_nom) + sw_mm_tox_hv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {swx_vth*(0.10*8/l+0.90)+sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__nfet_g5v0d10v5
";

    #[test]
    fn fet_form_is_checked() {
        assert!(check_fet_form(FET, MosKind::Nfet5).is_ok());
        assert!(check_fet_form(FET, MosKind::Pfet5).is_err(), "no pfet subcircuit");
        assert!(check_fet_form(&FET.replace("sqrt(l*w*mult)}", "sqrt(w*mult)}"), MosKind::Nfet5).is_err());
        assert!(check_fet_form(&FET.replace("mismatch_factor*MC_MM", "2*MC_MM"), MosKind::Nfet5).is_err());
        let second = FET.replace(
            "_g5v0d10v5_mc}",
            "_g5v0d10v5_mc+sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}",
        );
        assert!(check_fet_form(&second, MosKind::Nfet5).is_err(), "a second draw doubles the variance");
        assert!(check_fet_form(&FET.replace(".ends sky130_fd_pr__nfet_g5v0d10v5", ""), MosKind::Nfet5).is_err());
        assert!(check_fet_form(&format!("{FET}{FET}"), MosKind::Nfet5).is_err());
    }

    #[test]
    fn wrong_kit_folder_fails() {
        let err = from_root(Path::new("/nonexistent/nokit")).unwrap_err();
        assert!(format!("{err:#}").contains("nokit"), "{err:#}");
    }

    #[test]
    fn sigmas_by_hand() {
        // 8.2 mV um over sqrt(10 um2) is 2.593 mV, 12 mV um over sqrt(16 um2) is 3.0 mV
        assert!(close(sigma_vt(&KIT, MosKind::Nfet5, 5.0, 2.0), 2.5931e-3, 1e-4));
        assert!(close(sigma_vt(&KIT, MosKind::Pfet5, 8.0, 2.0), 3.0e-3, 1e-12));
        assert!(close(sigma_dvt_pair(&KIT, MosKind::Nfet5, 5.0, 2.0), 3.6671e-3, 1e-4));
        assert!(close(sigma_dvt_pair(&KIT, MosKind::Pfet5, 8.0, 2.0), 4.2426e-3, 1e-4));
        assert_eq!(sigma_vt(&KIT, MosKind::Nfet5, 10.0, 1.0), sigma_vt(&KIT, MosKind::Nfet5, 5.0, 2.0));
    }

    #[test]
    fn least_size_passes_and_just_under_panics() {
        assert!(sigma_vt(&KIT, MosKind::Nfet5, 0.42, 0.5) > 0.0);
        for (w, l) in [(0.4199, 0.5), (0.42, 0.4999), (f64::NAN, 1.0), (1.0, f64::INFINITY)] {
            let r = std::panic::catch_unwind(|| sigma_vt(&KIT, MosKind::Pfet5, w, l));
            assert!(r.is_err(), "W = {w}, L = {l} must be refused");
        }
    }

    fn halves() -> (Half, Half) {
        // the follower's X-side devices of the design note: P 16 um2 at 43.2 uS, N 10 um2 at 52.5 uS, 10 uA each
        let p = Half { kind: MosKind::Pfet5, w_um: 8.0, l_um: 2.0, gm_id: 4.32, gm_slope: 1.0 / 0.337 };
        let n = Half { kind: MosKind::Nfet5, w_um: 5.0, l_um: 2.0, gm_id: 5.25, gm_slope: 1.0 / 0.277 };
        (p, n)
    }

    #[test]
    fn offset_current_by_hand() {
        let (p, n) = halves();
        // 43.2 uS x 4.243 mV = 183.3 nA, 52.5 uS x 3.667 mV = 192.5 nA, root sum square 265.8 nA
        assert!(close(sigma_copy_current(&KIT, 10e-6, &p), 183.28e-9, 1e-3));
        assert!(close(sigma_copy_current(&KIT, 10e-6, &n), 192.52e-9, 1e-3));
        assert!(close(sigma_iz(&KIT, 10e-6, &p, &n), 265.82e-9, 1e-3));
        assert!(close(sigma_iz(&KIT, 20e-6, &p, &n), 2.0 * 265.82e-9, 1e-3));
    }

    #[test]
    fn gain_error_by_hand() {
        let (p, n) = halves();
        // shares 4.32/9.57 = 0.4514 and 0.5486; 0.4514 x 4.243 mV / 0.337 V = 0.5683 %,
        // 0.5486 x 3.667 mV / 0.277 V = 0.7263 %, root sum square 0.9222 %
        let (share_p, share_n) = signal_share(&p, &n);
        assert!(close(share_p, 0.45141, 1e-4) && close(share_n, 0.54859, 1e-4));
        assert!(close(sigma_copy_gm(&KIT, &p), 1.2589e-2, 1e-3));
        assert!(close(sigma_alpha(&KIT, &p, &n), 0.9222e-2, 1e-3));
    }

    #[test]
    fn unequal_halves_keep_their_own_weights() {
        // the larger gm/ID takes the larger share, whichever half has it
        let (mut p, mut n) = halves();
        (p.gm_id, n.gm_id) = (9.0, 3.0);
        let (share_p, share_n) = signal_share(&p, &n);
        assert!(close(share_p, 0.75, 1e-12) && close(share_n, 0.25, 1e-12));
        let first = sigma_alpha(&KIT, &p, &n);
        (p.gm_id, n.gm_id) = (3.0, 9.0);
        let (share_p, share_n) = signal_share(&p, &n);
        assert!(close(share_p, 0.25, 1e-12) && close(share_n, 0.75, 1e-12));
        let second = sigma_alpha(&KIT, &p, &n);
        // 0.75 x 12.59e-3 = 9.442e-3 with 0.25 x 13.24e-3 = 3.310e-3, then 0.25 x 12.59e-3 with 0.75 x 13.24e-3
        assert!(close(first, 10.005e-3, 1e-3), "{first}");
        assert!(close(second, 10.416e-3, 1e-3), "{second}");
    }

    #[test]
    fn halves_in_the_wrong_order_panic() {
        let (p, n) = halves();
        assert!(std::panic::catch_unwind(|| sigma_iz(&KIT, 10e-6, &n, &p)).is_err());
        assert!(std::panic::catch_unwind(|| sigma_alpha(&KIT, &n, &p)).is_err());
        assert!(std::panic::catch_unwind(|| sigma_alpha(&KIT, &p, &p)).is_err());
    }

    #[test]
    fn bad_operating_point_panics() {
        let (p, n) = halves();
        assert!(std::panic::catch_unwind(|| sigma_iz(&KIT, 0.0, &p, &n)).is_err());
        assert!(std::panic::catch_unwind(|| sigma_iz(&KIT, f64::NAN, &p, &n)).is_err());
        let flat = Half { gm_slope: 0.0, ..n };
        assert!(std::panic::catch_unwind(|| sigma_alpha(&KIT, &p, &flat)).is_err());
        let off = Half { gm_id: -1.0, ..p };
        assert!(std::panic::catch_unwind(|| sigma_iz(&KIT, 10e-6, &off, &n)).is_err());
    }

    #[test]
    fn square_law_helper() {
        assert_eq!(square_law(0.25), (8.0, 4.0));
        let (gm_id, slope) = square_law(0.2);
        let n = Half { kind: MosKind::Nfet5, w_um: 5.0, l_um: 2.0, gm_id, gm_slope: slope };
        // 10 /V x 3.667 mV = 3.667 %, 5 /V x 3.667 mV = 1.834 %
        assert!(close(sigma_copy_current(&KIT, 1.0, &n), 3.6671e-2, 1e-4));
        assert!(close(sigma_copy_gm(&KIT, &n), 1.8336e-2, 1e-4));
        assert!(std::panic::catch_unwind(|| square_law(0.0)).is_err());
        assert!(std::panic::catch_unwind(|| square_law(-0.1)).is_err());
    }
}
