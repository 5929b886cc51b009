use super::centre::{Centred, centre, end_caps};
use super::compliance::Compliance;
use super::extract;
use super::macromodel::Follower;
use super::nodal::{self, Core};
use crate::circuits::biquad_core::Drawn;
use crate::sizing::headroom::Condition;
use crate::sky130::resistor::{ModelCard, TNOM_C, Tempco};
use anyhow::{Context, Result, bail, ensure};
use num_complex::Complex64;
use std::f64::consts::{FRAC_1_SQRT_2, PI};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

// CONDITIONS AND LIMITS

/// The resistor levels tabulated, ohm at 27 C, finer near the level drawn and where the swing
/// bound falls.
pub const LEVELS_OHM: [f64; 14] = [25e3, 30e3, 32e3, 33e3, 34e3, 35e3, 36e3, 37e3, 38e3, 40e3, 42e3, 43e3, 44e3, 45e3];
pub const CORNERS: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
pub const TEMPS_C: [f64; 3] = [-40.0, 27.0, 125.0];
pub const SUPPLIES_V: [f64; 3] = [3.0, 3.3, 3.6];

/// Everything on node A in the front end (window 5), of which the input stage at most 30 fF.
pub const C_A_BOUND_F: f64 = 80e-15;
pub const INPUT_STAGE_C_F: f64 = 30e-15;
/// The rows' f0/10 and 10 f0.
pub const LOW_HZ: f64 = 100e3;
pub const HIGH_HZ: f64 = 10e6;
/// Window 5: |Zx2|/R1 + C_A/C1 at every point.
pub const BUDGET: f64 = 0.06;
pub const HP_LIMIT_DB: f64 = 1.0;
pub const NOTCH_STRETCH_DB: f64 = 30.0;

/// VREF, and the margin DR-16 keeps inside the outputs' compliance.
pub const VREF: f64 = 1.5;
pub const SWING_MARGIN_V: f64 = 0.05;
pub const VX_OFFSET_V: f64 = 0.010; // row vx_offset
pub const SIGNAL_A: f64 = 10e-6;
/// sigma of one Z output's offset current that row iz_offset_mc allows: 1.5 uA over 3.5 (doc/cf.md).
pub const SIGMA_IZ_A: f64 = 1.5e-6 / 3.5;
/// Offset currents that settle in X3 (z11, z31, z33) and in X1 (z11, z31).
pub const OUTPUTS_INTO_X3: f64 = 3.0;
pub const OUTPUTS_INTO_X1: f64 = 2.0;

pub const NOISE_BAND_HZ: (f64, f64) = (100.0, 10e6);
const BOLTZMANN: f64 = 1.380649e-23;

/// Input stage terms of the 10 MHz chain (architecture section 7).
pub const INPUT_STAGE_POLE_HZ: f64 = 100e6;
pub const INPUT_STAGE_GAIN_ERROR: f64 = 0.01;
/// The chain's sum must leave this much of the 1 dB row for mismatch and extraction.
pub const CHAIN_RESERVE_DB: f64 = 0.2;

const BP_BAND_HZ: (f64, f64) = (10e3, 100e6);
const SWING_BAND_HZ: (f64, f64) = (10.0, 100e6);
const PER_DECADE: usize = 40;
const NOISE_PER_DECADE: usize = 200;
const STAMP: &str = "stamp.txt";

/// The 45 points: five processes, three temperatures, three supplies.
pub fn points() -> Vec<Condition<'static>> {
    let mut out = Vec::new();
    for corner in CORNERS {
        for temp_c in TEMPS_C {
            for vdd in SUPPLIES_V {
                out.push(Condition { corner, temp_c, vdd });
            }
        }
    }
    out
}

pub fn label(at: Condition) -> String {
    format!("{} {} C {:.1} V", at.corner, at.temp_c, at.vdd)
}

fn folder(at: Condition) -> String {
    format!("{}_{}_{:.1}", at.corner, at.temp_c, at.vdd)
}

pub const TYPICAL: Condition<'static> = Condition { corner: "tt", temp_c: 27.0, vdd: 3.3 };
pub const HOT: Condition<'static> = Condition { corner: "ss", temp_c: 125.0, vdd: 3.0 };

// EXTRACTION AT THE 45 POINTS

/// The followers' macromodels at one point.
#[derive(Clone, Debug)]
pub struct PointModels {
    pub at: Condition<'static>,
    pub followers: Vec<Follower>,
    pub seconds: f64, // wall time of the run that made them
    pub cached: bool,
}

/// FNV-1a over the deck and the netlists it includes, so that a cached run is taken only for the
/// same deck on the same cells.
fn stamp(parts: &[&str]) -> String {
    let mut h: u64 = 0xcbf29ce484222325;
    for part in parts {
        for b in part.bytes().chain([0u8]) {
            h ^= b as u64;
            h = h.wrapping_mul(0x100000001b3);
        }
    }
    format!("{h:016x}")
}

fn one_point(netlists: &Path, work: &Path, lib: &Path, files: &[PathBuf], texts: &[String], at: Condition<'static>) -> Result<PointModels> {
    let deck = extract::deck(lib, files, at);
    let mut parts: Vec<&str> = vec![&deck];
    parts.extend(texts.iter().map(String::as_str));
    let key = stamp(&parts);

    // A cached run that no longer reads is run again.
    if let Ok(text) = std::fs::read_to_string(work.join(STAMP)) {
        let mut lines = text.lines();
        if lines.next() == Some(key.as_str())
            && let (Some(seconds), Ok(e)) = (lines.next().and_then(|s| s.parse::<f64>().ok()), extract::read(work, at))
        {
            return Ok(PointModels { at, followers: e.followers, seconds, cached: true });
        }
    }
    let start = Instant::now();
    let followers = extract::run(netlists, work, at)?.followers;
    let seconds = start.elapsed().as_secs_f64();
    std::fs::write(work.join(STAMP), format!("{key}\n{seconds}\n"))?;
    Ok(PointModels { at, followers, seconds, cached: false })
}

/// The macromodels of cf1, cf2, cf3 at the 45 points from `netlists`/cf*.spice, each point run in
/// its own folder under `run_dir` by `threads` workers. A point whose folder holds a finished run
/// of the same deck on the same netlists is read back instead.
pub fn extract_points(netlists: &Path, run_dir: &Path, threads: usize) -> Result<Vec<PointModels>> {
    ensure!(threads >= 1, "no worker threads");
    let mut files = Vec::new();
    let mut texts = Vec::new();
    for cell in ["cf1", "cf2", "cf3"] {
        let path = netlists.join(format!("{cell}.spice"));
        let path = std::fs::canonicalize(&path).with_context(|| format!("no netlist {}", path.display()))?;
        texts.push(std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?);
        files.push(path);
    }
    let lib = crate::bias::pdk_root()?.join("sky130A/libs.tech/combined/sky130.lib.spice");
    ensure!(lib.is_file(), "no model library {}", lib.display());
    std::fs::create_dir_all(run_dir).with_context(|| format!("making {}", run_dir.display()))?;

    let all = points();
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Result<PointModels>>>> = Mutex::new((0..all.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..threads.min(all.len()) {
            scope.spawn(|| {
                loop {
                    let k = next.fetch_add(1, Ordering::SeqCst);
                    if k >= all.len() {
                        break;
                    }
                    let at = all[k];
                    let result = one_point(netlists, &run_dir.join(folder(at)), &lib, &files, &texts, at)
                        .with_context(|| format!("extraction at {}", label(at)));
                    results.lock().unwrap()[k] = Some(result);
                }
            });
        }
    });

    let mut out = Vec::new();
    let mut failures = Vec::new();
    for (k, r) in results.into_inner().unwrap().into_iter().enumerate() {
        match r {
            Some(Ok(p)) => out.push(p),
            Some(Err(e)) => failures.push(format!("{e:#}")),
            None => failures.push(format!("{}: not run", label(all[k]))),
        }
    }
    if !failures.is_empty() {
        bail!("{} of {} points failed:\n{}", failures.len(), all.len(), failures.join("\n"));
    }
    Ok(out)
}

// NODES AND INJECTIONS

pub use super::nodal::{ACROSS_R1, ACROSS_R2, INPUT, Injection, Nodes, nodes};

// MEASURES

/// Index of the least value; the first of equals. A value that is not a number fails.
pub fn least_index(values: &[f64]) -> Result<usize> {
    ensure!(!values.is_empty(), "no values");
    if let Some(k) = values.iter().position(|v| v.is_nan()) {
        bail!("value {k} is not a number");
    }
    let mut best = 0;
    for (k, v) in values.iter().enumerate() {
        if *v < values[best] {
            best = k;
        }
    }
    Ok(best)
}

pub fn most_index(values: &[f64]) -> Result<usize> {
    let negated: Vec<f64> = values.iter().map(|v| -v).collect();
    least_index(&negated)
}

/// The least of `g` over `lo` to `hi` Hz and where: a sweep at `per_decade` points a decade, then
/// golden-section search in log frequency between the neighbours of the least sample.
pub fn least_on_log(g: &dyn Fn(f64) -> Result<f64>, lo: f64, hi: f64, per_decade: usize) -> Result<(f64, f64)> {
    ensure!(lo.is_finite() && hi.is_finite() && lo > 0.0 && hi > lo, "{lo} to {hi} Hz is no band");
    ensure!(per_decade >= 1, "no sweep points");
    let n = (((hi / lo).log10() * per_decade as f64).ceil() as usize).max(2);
    let (a0, b0) = (lo.ln(), hi.ln());
    let x: Vec<f64> = (0..=n).map(|k| if k == n { b0 } else { a0 + (b0 - a0) * k as f64 / n as f64 }).collect();
    let at = |ln_f: f64| -> Result<f64> {
        let f = ln_f.exp().clamp(lo, hi);
        let v = g(f)?;
        ensure!(v.is_finite(), "{v} at {f} Hz is not finite");
        Ok(v)
    };
    let y = x.iter().map(|&v| at(v)).collect::<Result<Vec<f64>>>()?;
    let best = least_index(&y)?;

    let ratio = (5f64.sqrt() - 1.0) / 2.0;
    let (mut a, mut b) = (x[best.saturating_sub(1)], x[(best + 1).min(n)]);
    let (mut p, mut q) = (b - ratio * (b - a), a + ratio * (b - a));
    let (mut gp, mut gq) = (at(p)?, at(q)?);
    while b - a > 1e-12 {
        if gp < gq {
            b = q;
            (q, gq) = (p, gp);
            p = b - ratio * (b - a);
            gp = at(p)?;
        } else {
            a = p;
            (p, gp) = (q, gq);
            q = a + ratio * (b - a);
            gq = at(q)?;
        }
    }
    let mid = 0.5 * (a + b);
    let v = at(mid)?;
    if v < y[best] { Ok((mid.exp().clamp(lo, hi), v)) } else { Ok((x[best].exp().clamp(lo, hi), y[best])) }
}

/// Where `g` crosses zero between `lo` and `hi` Hz, bisected in log frequency.
fn crossing(g: &dyn Fn(f64) -> Result<f64>, lo: f64, hi: f64) -> Result<f64> {
    let (ga, gb) = (g(lo)?, g(hi)?);
    ensure!(ga.is_finite() && gb.is_finite() && ga.signum() != gb.signum(), "no crossing between {lo:e} and {hi:e} Hz");
    let (mut a, mut b) = (lo.ln(), hi.ln());
    for _ in 0..200 {
        let m = 0.5 * (a + b);
        if g(m.exp())?.signum() == ga.signum() {
            a = m;
        } else {
            b = m;
        }
    }
    Ok((0.5 * (a + b)).exp())
}

/// f0 = sqrt(f_lo f_hi) and Q0 = f0/(f_hi - f_lo) from the BP -3 dB points, which must lie inside
/// 10 kHz to 100 MHz.
pub fn bp_f0_q0(bp: &dyn Fn(f64) -> Result<Complex64>) -> Result<(f64, f64)> {
    let (lo, hi) = BP_BAND_HZ;
    let (f_peak, negative) = least_on_log(&|f| Ok(-bp(f)?.norm()), lo, hi, PER_DECADE)?;
    ensure!(f_peak > lo * (1.0 + 1e-9) && f_peak < hi * (1.0 - 1e-9), "the BP peak lies at the sweep's edge ({f_peak} Hz)");
    let half = -negative * FRAC_1_SQRT_2;
    let g = |f: f64| Ok(bp(f)?.norm() - half);
    let f_lo = crossing(&g, lo, f_peak).context("no BP -3 dB point below the peak")?;
    let f_hi = crossing(&g, f_peak, hi).context("no BP -3 dB point above the peak")?;
    let f0 = (f_lo * f_hi).sqrt();
    Ok((f0, f0 / (f_hi - f_lo)))
}

/// The notch's depth, dB: |LP + HP| at 100 kHz over its least from 100 kHz to 10 MHz, and where
/// the least lies.
pub fn notch_depth(notch: &dyn Fn(f64) -> Result<Complex64>) -> Result<(f64, f64)> {
    let reference = notch(LOW_HZ)?.norm();
    ensure!(reference.is_finite() && reference > 0.0, "the notch carries nothing at {LOW_HZ} Hz");
    let (f, least) = least_on_log(&|f| Ok(notch(f)?.norm()), LOW_HZ, HIGH_HZ, 4 * PER_DECADE)?;
    Ok((20.0 * (reference / least).log10(), f))
}

/// The largest |g| over the band and where.
fn peak(g: &dyn Fn(f64) -> Result<Complex64>, lo: f64, hi: f64) -> Result<(f64, f64)> {
    let (f, v) = least_on_log(&|f| Ok(-g(f)?.norm()), lo, hi, PER_DECADE)?;
    Ok((-v, f))
}

/// The integral of `g` (per Hz) from `lo` to `hi` Hz, trapezoids in log frequency.
pub fn integrate_log(g: &dyn Fn(f64) -> Result<f64>, lo: f64, hi: f64, per_decade: usize) -> Result<f64> {
    ensure!(lo.is_finite() && hi.is_finite() && lo > 0.0 && hi > lo, "{lo} to {hi} Hz is no band");
    let n = (((hi / lo).log10() * per_decade as f64).ceil() as usize).max(2);
    let step = (hi / lo).ln() / n as f64;
    let mut sum = 0.0;
    for k in 0..=n {
        let f = if k == n { hi } else { lo * (step * k as f64).exp() };
        let v = g(f)?;
        ensure!(v.is_finite(), "{v} at {f} Hz is not finite");
        let weight = if k == 0 || k == n { 0.5 } else { 1.0 };
        sum += weight * v * f;
    }
    Ok(sum * step)
}

// CHAIN TERMS

/// One pole's loss at `f_hz`, dB (zero for no pole).
pub fn pole_db(f_hz: f64, pole_hz: f64) -> f64 {
    if pole_hz.is_infinite() { 0.0 } else { -10.0 * (1.0 + (f_hz / pole_hz).powi(2)).log10() }
}

pub fn gain_error_db(error: f64) -> f64 {
    20.0 * (1.0 - error).log10()
}

/// HP at 10 f0 falls by 20 log10(1 + |Zx2|/R1 + C_A/C1) (window 5).
pub fn window5_db(share: f64) -> f64 {
    -20.0 * (1.0 + share).log10()
}

/// The largest |Zx2| that keeps |Zx2|/R1 + C_A/C1 within the budget with R1 at `hot_ratio` of R.
pub fn zx2_bound_ohm(r_ohm: f64, c1_f: f64, c_a_f: f64, hot_ratio: f64) -> Result<f64> {
    for (what, v) in [("R", r_ohm), ("C1", c1_f), ("R(T)/R", hot_ratio)] {
        ensure!(v.is_finite() && v > 0.0, "{what} = {v} is no positive number");
    }
    ensure!(c_a_f.is_finite() && c_a_f >= 0.0, "C_A = {c_a_f} F is out of range");
    let room = BUDGET - c_a_f / c1_f;
    ensure!(room > 0.0, "C_A/C1 = {:.2} % leaves nothing of the {} % budget", 100.0 * c_a_f / c1_f, 100.0 * BUDGET);
    Ok(room * hot_ratio * r_ohm)
}

// ONE CORE

/// The core drawn at one level, with its resistors at R(T)/R(27 C) = `ratio` and one point's
/// followers. Node A carries `c_a` but never less than R1's first end capacitance, which it holds
/// in any case, and node B R2's.
pub fn core_at(drawn: &Drawn, ratio: f64, followers: &[Follower], c_a: f64) -> Result<Core> {
    ensure!(ratio.is_finite() && ratio > 0.0, "R(T)/R(27 C) = {ratio}");
    ensure!(c_a.is_finite() && c_a >= 0.0, "C_A = {c_a} F");
    let (end_a, end_b) = end_caps(drawn)?;
    let names: Vec<&str> = followers.iter().map(|f| f.name.as_str()).collect();
    ensure!(names == ["cf1", "cf2", "cf3"], "the core needs cf1, cf2 and cf3, given {names:?}");
    Ok(Core {
        r1: drawn.drawn.r1 * ratio,
        r2: drawn.drawn.r2 * ratio,
        c1: drawn.drawn.c1,
        c2: drawn.drawn.c2,
        c_a: c_a.max(end_a),
        c_b: end_b,
        cf1: followers[0].clone(),
        cf2: followers[1].clone(),
        cf3: followers[2].clone(),
    })
}

/// The rows' figures of one core at one point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub at: Condition<'static>,
    pub hp_db: f64, // at 10 MHz
    pub notch_db: f64,
    pub notch_hz: f64, // where the notch is deepest
    pub f0_hz: f64,
    pub q0: f64,
    pub zx2_ohm: f64, // |Zx2| at 10 MHz
    pub r1_ohm: f64,  // R1(T) + Rx1
}

pub fn figures_of(core: &Core, at: Condition<'static>) -> Result<Figures> {
    let response = |f: f64| nodal::solve(core, f);
    let hp_db = 20.0 * response(HIGH_HZ)?.hp.norm().log10();
    let (notch_db, notch_hz) = notch_depth(&|f| Ok(response(f)?.notch()))?;
    let (f0_hz, q0) = bp_f0_q0(&|f| Ok(response(f)?.bp))?;
    let zx2_ohm = (1.0 / core.cf2.x_admittance(Complex64::new(0.0, 2.0 * PI * HIGH_HZ))).norm();
    Ok(Figures { at, hp_db, notch_db, notch_hz, f0_hz, q0, zx2_ohm, r1_ohm: core.r1 + 1.0 / core.cf1.g_x })
}

/// Swing of A and B at one point: the signal's peak over frequency for 10 uA in, and the offsets.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Swing {
    pub at: Condition<'static>,
    pub a_signal_v: f64,
    pub a_signal_hz: f64,
    pub a_offset_v: f64,
    pub b_signal_v: f64,
    pub b_signal_hz: f64,
    pub b_offset_v: f64,
    /// what DR-16 lets A and B move from VREF: the outputs' compliance less its margin
    pub limit_v: f64,
}

impl Swing {
    pub fn a_v(&self) -> f64 {
        self.a_signal_v + self.a_offset_v
    }

    pub fn b_v(&self) -> f64 {
        self.b_signal_v + self.b_offset_v
    }

    /// Room left under the limit by the larger of the two; negative where the bound fails.
    pub fn room_v(&self) -> f64 {
        self.limit_v - self.a_v().max(self.b_v())
    }
}

/// The offsets follow from DC: i_x1 = -(I11 + I31) and i_x3 = I11 + I31 - I33, so A carries
/// (R1 + Rx1) times two outputs' offsets and B (R2 + Rx3) times three, each at 3 sigma, on top of
/// the X offset. `limit_v` is how far the two may move from VREF.
pub fn swing(core: &Core, at: Condition<'static>, sigma_iz_a: f64, limit_v: f64) -> Result<Swing> {
    ensure!(sigma_iz_a.is_finite() && sigma_iz_a >= 0.0, "sigma(Iz) = {sigma_iz_a} A");
    ensure!(limit_v.is_finite() && limit_v > 0.0, "a swing limit of {limit_v} V");
    let (lo, hi) = SWING_BAND_HZ;
    let (a, a_hz) = peak(&|f| Ok(nodes(core, f, INPUT)?.v_a), lo, hi)?;
    let (b, b_hz) = peak(&|f| Ok(nodes(core, f, INPUT)?.v_b), lo, hi)?;
    let r1 = core.r1 + 1.0 / core.cf1.g_x;
    let r2 = core.r2 + 1.0 / core.cf3.g_x;
    Ok(Swing {
        at,
        a_signal_v: a * SIGNAL_A,
        a_signal_hz: a_hz,
        a_offset_v: VX_OFFSET_V + r1 * 3.0 * OUTPUTS_INTO_X1.sqrt() * sigma_iz_a,
        b_signal_v: b * SIGNAL_A,
        b_signal_hz: b_hz,
        b_offset_v: VX_OFFSET_V + r2 * 3.0 * OUTPUTS_INTO_X3.sqrt() * sigma_iz_a,
        limit_v,
    })
}

/// R1's and R2's thermal noise at ILP, A rms over the noise band.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Noise {
    pub r1_a: f64,
    pub r2_a: f64,
}

impl Noise {
    pub fn both_a(&self) -> f64 {
        self.r1_a.hypot(self.r2_a)
    }
}

/// 4kT/R of the drawn R1 and R2 (Rx is the followers' own) through the core to ILP.
pub fn noise(core: &Core, temp_c: f64) -> Result<Noise> {
    let four_kt = 4.0 * BOLTZMANN * (temp_c + 273.15);
    ensure!(four_kt > 0.0, "{temp_c} C is below absolute zero");
    let (lo, hi) = NOISE_BAND_HZ;
    let r1 = integrate_log(&|f| Ok(nodes(core, f, ACROSS_R1)?.lp.norm_sqr() * four_kt / core.r1), lo, hi, NOISE_PER_DECADE)?;
    let r2 = integrate_log(&|f| Ok(nodes(core, f, ACROSS_R2)?.lp.norm_sqr() * four_kt / core.r2), lo, hi, NOISE_PER_DECADE)?;
    Ok(Noise { r1_a: r1.sqrt(), r2_a: r2.sqrt() })
}

// THE STUDY

/// R(T)/R(27 C) at the three temperatures under one set of the kit's coefficients.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Law {
    pub name: &'static str,
    pub tc1: f64, // 1/K
    pub tc2: f64, // 1/K^2
    pub tnom_c: f64,
    pub ratios: [f64; 3], // at TEMPS_C
}

impl Law {
    /// The combined library's body model card, which signoff's runs do not apply.
    pub fn card(c: &ModelCard) -> Law {
        Law { name: "the combined library's model card", tc1: c.tc1, tc2: c.tc2, tnom_c: c.tnom_c, ratios: TEMPS_C.map(|t| c.ratio(t)) }
    }

    /// The ngspice library's inline body coefficients.
    pub fn inline(t: &Tempco) -> Law {
        Law {
            name: "the ngspice library's inline set",
            tc1: t.body_tc1,
            tc2: t.body_tc2,
            tnom_c: TNOM_C,
            ratios: TEMPS_C.map(|c| t.body_ratio(c, TNOM_C)),
        }
    }

    pub fn ratio(&self, temp_c: f64) -> Result<f64> {
        let k = TEMPS_C.iter().position(|&t| t == temp_c).with_context(|| format!("{}: no R(T) at {temp_c} C", self.name))?;
        Ok(self.ratios[k])
    }

    pub fn cold(&self) -> f64 {
        self.ratios[0]
    }

    pub fn hot(&self) -> f64 {
        self.ratios[2]
    }

    fn validate(&self) -> Result<()> {
        for (t, r) in TEMPS_C.iter().zip(self.ratios) {
            ensure!(r.is_finite() && r > 0.0, "{} gives R({t} C)/R(27 C) = {r}", self.name);
        }
        ensure!((self.ratio(27.0)? - 1.0).abs() < 1e-12, "{} is not 1 at 27 C", self.name);
        Ok(())
    }
}

/// What the table is made from.
#[derive(Clone, Debug)]
pub struct Study<'a> {
    pub levels_ohm: &'a [f64],
    pub points: &'a [PointModels],
    /// R(T) of every point, each set in turn
    pub laws: &'a [Law],
    pub sigma_iz_a: f64,
    /// where the model puts f0 at tt, 27 C, 3.3 V, and the drawn Q0
    pub f0_target_hz: f64,
    pub q0: f64,
    /// the outputs' compliance, which bounds the swing
    pub compliance: &'a Compliance,
}

/// The figures of one level under one set of coefficients.
#[derive(Clone, Debug)]
pub struct UnderLaw {
    /// the 45 points with R1's end alone at A, then with C_A = 80 fF
    pub figures: [Vec<Figures>; 2],
    /// the 45 points, each the worse of the two C_A
    pub swing: Vec<Swing>,
}

impl UnderLaw {
    pub fn swing_holds(&self) -> bool {
        self.swing.iter().all(|s| s.room_v() >= 0.0)
    }
}

/// Everything at one level.
#[derive(Clone, Debug)]
pub struct Level {
    pub r_ohm: f64,
    pub centred: Centred,
    /// one a law, in the study's order
    pub laws: Vec<UnderLaw>,
    /// tt, 27 C, 3.3 V and ss, 125 C, 3.0 V with R flat, then ss, 125 C, 3.0 V under each law (R1's end alone at A)
    pub bench: Vec<Figures>,
    pub noise: Noise, // tt, 27 C, 3.3 V, R1's end alone at A
    pub zx2_bound_ohm: f64,
}

impl Level {
    pub fn drawn(&self) -> &Drawn {
        &self.centred.drawn
    }

    pub fn swing_holds(&self) -> bool {
        self.laws.iter().all(UnderLaw::swing_holds)
    }
}

#[derive(Clone, Debug)]
pub struct Evaluation {
    pub levels: Vec<Level>,
    pub rx1_ohm: f64, // tt, 27 C, 3.3 V, taken off R1
    pub rx3_ohm: f64,
    pub laws: Vec<Law>,
    pub sigma_iz_a: f64,
    pub f0_target_hz: f64,
    pub q0: f64,
    pub compliance: Compliance,
    /// V_top less VREF or VREF less the bottom edge, the lesser, less DR-16's margin
    pub swing_limit_v: f64,
    /// cf2 at ss, 125 C, 3.0 V: 1/g_x and |Zx| at 10 MHz
    pub hot_rx2_ohm: f64,
    pub hot_zx2_ohm: f64,
    /// cf2's least alpha bandwidth over the points and where
    pub fa21_hz: f64,
    pub fa21_at: Condition<'static>,
    /// index into `levels`: the largest R whose swing bound holds at every point under every law
    pub favoured: Option<usize>,
    pub seconds: f64,
}

impl Evaluation {
    /// The law with the least R at 125 C, the worse for window 5.
    pub fn hot_law(&self) -> Result<&Law> {
        let hot: Vec<f64> = self.laws.iter().map(Law::hot).collect();
        Ok(&self.laws[least_index(&hot)?])
    }
}

pub const C_A_CASES_F: [f64; 2] = [0.0, C_A_BOUND_F];
const C_A_CASES: [&str; 2] = ["C_A of R1's end alone", "C_A = 80 fF"];

fn check_points(models: &[PointModels]) -> Result<()> {
    let want = points();
    ensure!(models.len() == want.len(), "{} points given, the study needs the {} of every process, temperature and supply", models.len(), want.len());
    for at in &want {
        let n = models.iter().filter(|p| p.at == *at).count();
        ensure!(n == 1, "{} is given {n} times", label(*at));
    }
    for p in models {
        let names: Vec<&str> = p.followers.iter().map(|f| f.name.as_str()).collect();
        ensure!(names == ["cf1", "cf2", "cf3"], "{}: followers {names:?}, expected cf1, cf2, cf3", label(p.at));
        for f in &p.followers {
            f.validate().with_context(|| label(p.at))?;
        }
    }
    Ok(())
}

fn models_at<'a>(models: &'a [PointModels], at: Condition) -> &'a [Follower] {
    &models.iter().find(|p| p.at == at).expect("every point is checked to be there").followers
}

/// One law's figures and swings of a drawn core over the points.
fn under_law(drawn: &Drawn, law: &Law, study: &Study, limit_v: f64) -> Result<UnderLaw> {
    let mut figures: [Vec<Figures>; 2] = [Vec::new(), Vec::new()];
    let mut swings = Vec::new();
    for p in study.points {
        let ratio = law.ratio(p.at.temp_c)?;
        let mut worst: Option<Swing> = None;
        for (case, &c_a) in C_A_CASES_F.iter().enumerate() {
            let core = core_at(drawn, ratio, &p.followers, c_a)?;
            let context = || format!("{}, {}, {}", law.name, C_A_CASES[case], label(p.at));
            figures[case].push(figures_of(&core, p.at).with_context(context)?);
            let s = swing(&core, p.at, study.sigma_iz_a, limit_v).with_context(context)?;
            if worst.is_none_or(|w| s.room_v() < w.room_v()) {
                worst = Some(s);
            }
        }
        swings.push(worst.expect("two cases"));
    }
    Ok(UnderLaw { figures, swing: swings })
}

pub fn evaluate(study: &Study) -> Result<Evaluation> {
    let start = Instant::now();
    check_points(study.points)?;
    ensure!(!study.levels_ohm.is_empty(), "no resistor levels");
    ensure!(study.levels_ohm.windows(2).all(|w| w[0] < w[1]), "the levels {:?} must rise", study.levels_ohm);
    ensure!(study.sigma_iz_a.is_finite() && study.sigma_iz_a >= 0.0, "sigma(Iz) = {}", study.sigma_iz_a);
    ensure!(!study.laws.is_empty(), "no R(T) law");
    for law in study.laws {
        law.validate()?;
    }
    let swing_limit_v = study.compliance.room_v()? - SWING_MARGIN_V;
    ensure!(swing_limit_v > 0.0, "the outputs' compliance leaves {swing_limit_v} V of swing after DR-16's margin");

    let typical = models_at(study.points, TYPICAL);
    let (rx1_ohm, rx3_ohm) = (1.0 / typical[0].g_x, 1.0 / typical[2].g_x);
    let hot = models_at(study.points, HOT);
    let hot_rx2_ohm = 1.0 / hot[1].g_x;
    let hot_zx2_ohm = (1.0 / hot[1].x_admittance(Complex64::new(0.0, 2.0 * PI * HIGH_HZ))).norm();
    let wa: Vec<f64> = study.points.iter().map(|p| p.followers[1].outputs[0].wa).collect();
    let k = least_index(&wa)?;
    let (fa21_hz, fa21_at) = (wa[k] / (2.0 * PI), study.points[k].at);
    let hot_ratio = study.laws.iter().map(Law::hot).fold(f64::INFINITY, f64::min);

    let mut levels = Vec::new();
    for &r_ohm in study.levels_ohm {
        let centred = centre(r_ohm, study.f0_target_hz, study.q0, typical).with_context(|| format!("drawing R = {r_ohm} ohm"))?;
        let drawn = &centred.drawn;
        let laws = study.laws.iter().map(|law| under_law(drawn, law, study, swing_limit_v)).collect::<Result<Vec<_>>>()?;
        let mut bench = vec![figures_of(&core_at(drawn, 1.0, typical, 0.0)?, TYPICAL)?, figures_of(&core_at(drawn, 1.0, hot, 0.0)?, HOT)?];
        for law in study.laws {
            bench.push(figures_of(&core_at(drawn, law.hot(), hot, 0.0)?, HOT)?);
        }
        let noise = noise(&core_at(drawn, 1.0, typical, 0.0)?, TYPICAL.temp_c)?;
        let zx2_bound_ohm = zx2_bound_ohm(r_ohm, drawn.drawn.c1, C_A_BOUND_F, hot_ratio)?;
        levels.push(Level { r_ohm, centred, laws, bench, noise, zx2_bound_ohm });
    }
    let favoured = levels.iter().rposition(Level::swing_holds);
    Ok(Evaluation {
        levels,
        rx1_ohm,
        rx3_ohm,
        laws: study.laws.to_vec(),
        sigma_iz_a: study.sigma_iz_a,
        f0_target_hz: study.f0_target_hz,
        q0: study.q0,
        compliance: study.compliance.clone(),
        swing_limit_v,
        hot_rx2_ohm,
        hot_zx2_ohm,
        fa21_hz,
        fa21_at,
        favoured,
        seconds: start.elapsed().as_secs_f64(),
    })
}

// THE TABLES

/// The worst HP (largest |dB|), the least notch, the least and most f0 and Q0 over the points.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Worst {
    pub hp: Figures,
    pub notch: Figures,
    pub f0_least: Figures,
    pub f0_most: Figures,
    pub q0_least: Figures,
    pub q0_most: Figures,
}

pub fn worst(figures: &[Figures]) -> Result<Worst> {
    let pick = |values: Vec<f64>, most: bool| -> Result<Figures> {
        Ok(figures[if most { most_index(&values)? } else { least_index(&values)? }])
    };
    Ok(Worst {
        hp: pick(figures.iter().map(|f| f.hp_db.abs()).collect(), true)?,
        notch: pick(figures.iter().map(|f| f.notch_db).collect(), false)?,
        f0_least: pick(figures.iter().map(|f| f.f0_hz).collect(), false)?,
        f0_most: pick(figures.iter().map(|f| f.f0_hz).collect(), true)?,
        q0_least: pick(figures.iter().map(|f| f.q0).collect(), false)?,
        q0_most: pick(figures.iter().map(|f| f.q0).collect(), true)?,
    })
}

/// The point whose swing leaves the least room.
pub fn worst_swing(swing: &[Swing]) -> Result<Swing> {
    let room: Vec<f64> = swing.iter().map(Swing::room_v).collect();
    Ok(swing[least_index(&room)?])
}

fn kohm(v: f64) -> String {
    format!("{:.2}", v / 1e3)
}

/// All tables of the study as Markdown.
pub fn table(e: &Evaluation) -> String {
    let mut o = String::new();
    let hot_law = e.hot_law().ok().copied();
    let hot = hot_law.map_or(f64::NAN, |l| l.hot());

    writeln!(o, "# Resistor level of the biquad over the 45 points\n").unwrap();
    writeln!(
        o,
        "Every level is centred: C1 and C2 are drawn so that the nodal model with the followers of tt, 27 C, 3.3 V puts f0 at {:.4} MHz \
         (Q0 {}), and Rx1 {:.0} ohm and Rx3 {:.0} ohm of that point are taken off R1 and R2. The drawn values stay fixed over the points, \
         and each point sees its own followers and R(T). R(T) is taken in turn from each set of the kit's body coefficients below. \
         The whole drawn resistor follows the body's coefficients; the heads are under 1 % of it.\n",
        e.f0_target_hz / 1e6,
        e.q0,
        e.rx1_ohm,
        e.rx3_ohm
    )
    .unwrap();
    writeln!(o, "| set | tc1, 1/K | tc2, 1/K2 | tnom, C | R(-40 C) | R(125 C) |\n|---|---|---|---|---|---|").unwrap();
    for law in &e.laws {
        writeln!(o, "| {} | {:.3e} | {:.2e} | {} | {:.4}x | {:.4}x |", law.name, law.tc1, law.tc2, law.tnom_c, law.cold(), law.hot()).unwrap();
    }
    o.push('\n');

    // WINDOW 5 AND F0
    for (k, law) in e.laws.iter().enumerate() {
        for (case, heading) in C_A_CASES.iter().enumerate() {
            writeln!(o, "## Rows over the 45 points, {}, {heading}\n", law.name).unwrap();
            writeln!(
                o,
                "| R, kohm | R1, R2 drawn, kohm | C1, C2, pF | f0 drawn, MHz | HP at 10 MHz, worst dB | notch, least dB | f0 least, MHz | f0 most, MHz | Q0 least | Q0 most |\n\
                 |---|---|---|---|---|---|---|---|---|---|"
            )
            .unwrap();
            for l in &e.levels {
                let d = &l.drawn().drawn;
                match worst(&l.laws[k].figures[case]) {
                    Ok(w) => writeln!(
                        o,
                        "| {:.0} | {}, {} | {:.4}, {:.4} | {:.4} | {:+.3} ({}) | {:.1} ({}) | {:.4} ({}) | {:.4} ({}) | {:.4} ({}) | {:.4} ({}) |",
                        l.r_ohm / 1e3,
                        kohm(d.r1),
                        kohm(d.r2),
                        d.c1 * 1e12,
                        d.c2 * 1e12,
                        l.centred.plan.f0_hz / 1e6,
                        w.hp.hp_db,
                        label(w.hp.at),
                        w.notch.notch_db,
                        label(w.notch.at),
                        w.f0_least.f0_hz / 1e6,
                        label(w.f0_least.at),
                        w.f0_most.f0_hz / 1e6,
                        label(w.f0_most.at),
                        w.q0_least.q0,
                        label(w.q0_least.at),
                        w.q0_most.q0,
                        label(w.q0_most.at)
                    )
                    .unwrap(),
                    Err(err) => writeln!(o, "| {:.0} | {err:#} | | | | | | | | |", l.r_ohm / 1e3).unwrap(),
                }
            }
            o.push('\n');
        }
    }
    writeln!(
        o,
        "HP is the model's |IHP/IIN| at 10 MHz, the worst being the largest |dB|. The notch is |LP + HP| at 100 kHz over its \
         least from 100 kHz to 10 MHz. f0 and Q0 come from the BP -3 dB points. f0 drawn is the f0 that C1 and C2 are drawn for \
         at R, which the followers and the resistors' end capacitance take down to the target. Rows: HP within {HP_LIMIT_DB} dB, \
         notch at least {NOTCH_STRETCH_DB} dB (stretch), f0 0.70 to 1.30 MHz, Q0 0.601 to 0.813.\n"
    )
    .unwrap();

    // BENCH POINTS
    writeln!(o, "## The model at the core bench's points\n").unwrap();
    writeln!(
        o,
        "HP at 10 MHz, f0 and Q0 with R1's end alone at A, for comparison with `signoff sim signoff/biquad_core.toml ac`. signoff's library keeps \
         R flat, so the R(T) columns compare with runs whose resistor segments are scaled to R(T).\n"
    )
    .unwrap();
    let mut heads = vec![format!("{}, R at 27 C", label(TYPICAL)), format!("{}, R flat", label(HOT))];
    heads.extend(e.laws.iter().map(|law| format!("{}, {} ({:.4}x)", label(HOT), law.name, law.hot())));
    writeln!(o, "| R, kohm | {} |\n|---|{}", heads.join(" | "), "---|".repeat(heads.len())).unwrap();
    for l in &e.levels {
        let cells: Vec<String> = l.bench.iter().map(|f| format!("{:+.3} dB, {:.4} MHz, {:.4}", f.hp_db, f.f0_hz / 1e6, f.q0)).collect();
        writeln!(o, "| {:.0} | {} |", l.r_ohm / 1e3, cells.join(" | ")).unwrap();
    }
    o.push('\n');

    // SWING
    let sigma_x3 = OUTPUTS_INTO_X3.sqrt() * e.sigma_iz_a;
    let sigma_x1 = OUTPUTS_INTO_X1.sqrt() * e.sigma_iz_a;
    writeln!(o, "## Swing of A and B (DR-16)\n").unwrap();
    match (e.compliance.v_top(), e.compliance.v_bottom()) {
        (Ok(top), Ok(bottom)) => writeln!(
            o,
            "The outputs' compliance comes from the runs of `make compliance` (every output of cf1, cf2 and cf3, five processes, \
             -40 and 125 C, 3.0 V, schematic): V_top = {:.4} V ({}), and the bottom edge is {:.4} V ({}). A and B may move {:.3} V \
             from VREF, the lesser of the two sides, less DR-16's {:.0} mV: {:.3} V.\n",
            top.v,
            top.label(),
            bottom.v,
            bottom.label(),
            e.swing_limit_v + SWING_MARGIN_V,
            SWING_MARGIN_V * 1e3,
            e.swing_limit_v
        )
        .unwrap(),
        (Err(err), _) | (_, Err(err)) => writeln!(o, "The outputs' compliance gives no edge: {err:#}\n").unwrap(),
    }
    writeln!(
        o,
        "For {:.0} uA into IIN, the peak over {} Hz to {} MHz of |V_A| and |V_B| against VREF, at the point that leaves the least room \
         (the worse of R1's end alone and 80 fF at A). Offsets: the X offset of {:.0} mV plus 3 sigma of the X current offset through R + Rx at the point. \
         At DC the offset currents settle as i_x3 = I11 + I31 - I33 and i_x1 = -(I11 + I31), so sigma(i_x3) = sqrt(3) x {:.3} uA = {:.3} uA \
         (3 sigma {:.2} uA) and sigma(i_x1) = {:.3} uA, from the {:.3} uA a Z output may have under row iz_offset_mc (1.5 uA over 3.5, doc/cf.md). \
         The largest measured sigmas in doc/cf.md (0.39 uA for a + output, 0.35 uA for a - output) would give sigma(i_x3) = 0.65 uA.\n",
        SIGNAL_A * 1e6,
        SWING_BAND_HZ.0,
        SWING_BAND_HZ.1 / 1e6,
        VX_OFFSET_V * 1e3,
        e.sigma_iz_a * 1e6,
        sigma_x3 * 1e6,
        3.0 * sigma_x3 * 1e6,
        sigma_x1 * 1e6,
        e.sigma_iz_a * 1e6
    )
    .unwrap();
    for (k, law) in e.laws.iter().enumerate() {
        writeln!(o, "### R(T) from {} ({:.4}x at -40 C)\n", law.name, law.cold()).unwrap();
        writeln!(
            o,
            "| R, kohm | worst point | A: signal + offset, mV | B: signal + offset, mV | room, mV | holds at every point |\n|---|---|---|---|---|---|"
        )
        .unwrap();
        for l in &e.levels {
            let under = &l.laws[k];
            match worst_swing(&under.swing) {
                Ok(s) => writeln!(
                    o,
                    "| {:.0} | {} | {:.0} + {:.0} = {:.0} | {:.0} + {:.0} = {:.0} | {:+.0} | {} |",
                    l.r_ohm / 1e3,
                    label(s.at),
                    s.a_signal_v * 1e3,
                    s.a_offset_v * 1e3,
                    s.a_v() * 1e3,
                    s.b_signal_v * 1e3,
                    s.b_offset_v * 1e3,
                    s.b_v() * 1e3,
                    s.room_v() * 1e3,
                    if under.swing_holds() { "yes" } else { "no" }
                )
                .unwrap(),
                Err(err) => writeln!(o, "| {:.0} | {err:#} | | | | |", l.r_ohm / 1e3).unwrap(),
            }
        }
        let closed = (e.swing_limit_v - VX_OFFSET_V) / (law.cold() * (SIGNAL_A + 3.0 * sigma_x3));
        writeln!(
            o,
            "\nDR-16's closed form, R(27 C) <= (V_top - VREF - vx_offset - 50 mV) / ({:.3} (10 uA + 3 sigma(i_x3))), gives {:.1} kohm.\n",
            law.cold(),
            closed / 1e3
        )
        .unwrap();
    }

    // NOISE
    writeln!(o, "## Thermal noise of R1 and R2 at ILP\n").unwrap();
    writeln!(
        o,
        "4kT/R of the drawn R1 and R2 at tt, 27 C, 3.3 V (R1's end alone at A), through the model to ILP, integrated from {} Hz to {} MHz.\n",
        NOISE_BAND_HZ.0,
        NOISE_BAND_HZ.1 / 1e6
    )
    .unwrap();
    writeln!(o, "| R, kohm | R1, nA rms | R2, nA rms | both, nA rms |\n|---|---|---|---|").unwrap();
    for l in &e.levels {
        writeln!(o, "| {:.0} | {:.2} | {:.2} | {:.2} |", l.r_ohm / 1e3, l.noise.r1_a * 1e9, l.noise.r2_a * 1e9, l.noise.both_a() * 1e9).unwrap();
    }
    o.push('\n');

    // ZX2 BOUND
    writeln!(o, "## What window 5 allows CF2\n").unwrap();
    writeln!(
        o,
        "The largest |Zx2| (at 10 MHz, taken real) with |Zx2|/R1 + C_A/C1 <= {:.0} % at R1 = {hot:.3} R (125 C, {}) and C_A = {:.0} fF, \
         against cf2 today at ss, 125 C, 3.0 V: Rx2 = 1/g_x = {} kohm and |Zx2| = {} kohm at 10 MHz.\n",
        100.0 * BUDGET,
        hot_law.map_or("no law", |l| l.name),
        C_A_BOUND_F * 1e15,
        kohm(e.hot_rx2_ohm),
        kohm(e.hot_zx2_ohm)
    )
    .unwrap();
    writeln!(
        o,
        "| R, kohm | C1, pF | R1 at 125 C, kohm | C_A/C1 | largest \\|Zx2\\|, kohm | the same with C_A = 0, kohm | today's \\|Zx2\\| over it | HP by the window's formula today, dB |\n\
         |---|---|---|---|---|---|---|---|"
    )
    .unwrap();
    for l in &e.levels {
        let c1 = l.drawn().drawn.c1;
        let share = e.hot_zx2_ohm / (hot * l.r_ohm) + C_A_BOUND_F / c1;
        writeln!(
            o,
            "| {:.0} | {:.4} | {} | {:.2} % | {} | {} | {:.2}x | {:.2} |",
            l.r_ohm / 1e3,
            c1 * 1e12,
            kohm(hot * l.r_ohm),
            100.0 * C_A_BOUND_F / c1,
            kohm(l.zx2_bound_ohm),
            kohm(BUDGET * hot * l.r_ohm),
            e.hot_zx2_ohm / l.zx2_bound_ohm,
            window5_db(share)
        )
        .unwrap();
    }
    o.push('\n');

    // FAVOURED LEVEL AND THE CHAIN
    writeln!(o, "## The favoured level\n").unwrap();
    let Some(k) = e.favoured else {
        writeln!(o, "No level holds the swing bound at every point under every set, so none is favoured and the 10 MHz chain is not printed.").unwrap();
        return o;
    };
    let l = &e.levels[k];
    writeln!(
        o,
        "The largest level whose swing bound holds at every point under every set is R = {:.0} kohm. It needs |Zx2| <= {} kohm at ss, 125 C, 3.0 V, \
         where cf2 has {} kohm at 10 MHz today (Rx2 = 1/g_x = {} kohm).\n",
        l.r_ohm / 1e3,
        kohm(l.zx2_bound_ohm),
        kohm(e.hot_zx2_ohm),
        kohm(e.hot_rx2_ohm)
    )
    .unwrap();
    for (n, law) in e.laws.iter().enumerate() {
        for (case, c_a) in C_A_CASES_F.iter().enumerate() {
            let Ok(w) = worst(&l.laws[n].figures[case]) else { continue };
            let hp_ok = w.hp.hp_db.abs() <= HP_LIMIT_DB;
            let notch_ok = w.notch.notch_db >= NOTCH_STRETCH_DB;
            writeln!(
                o,
                "- {}, {}: HP at 10 MHz is {:+.3} dB at {} ({} the {HP_LIMIT_DB} dB row), the notch {:.1} dB at {} ({} {NOTCH_STRETCH_DB} dB).",
                law.name,
                C_A_CASES[case],
                w.hp.hp_db,
                label(w.hp.at),
                if hp_ok { "within" } else { "outside" },
                w.notch.notch_db,
                label(w.notch.at),
                if notch_ok { "at least" } else { "under" }
            )
            .unwrap();
            if !hp_ok || !notch_ok {
                let r1 = w.hp.r1_ohm;
                writeln!(
                    o,
                    "  The cause is CF2's X impedance in series with C1: |Zx2| at 10 MHz is {} kohm at {}, {:.1} % of R1 + Rx1 there \
                     ({} kohm), where the budget is {:.0} % less C_A/C1 ({:.2} %).",
                    kohm(w.hp.zx2_ohm),
                    label(w.hp.at),
                    100.0 * w.hp.zx2_ohm / r1,
                    kohm(r1),
                    100.0 * BUDGET,
                    100.0 * c_a / l.drawn().drawn.c1
                )
                .unwrap();
            }
        }
    }

    let share_budget = BUDGET;
    let share_today = e.hot_zx2_ohm / (hot * l.r_ohm) + C_A_BOUND_F / l.drawn().drawn.c1;
    let terms = [
        ("input stage bandwidth", format!("{:.0} MHz, one pole", INPUT_STAGE_POLE_HZ / 1e6), pole_db(HIGH_HZ, INPUT_STAGE_POLE_HZ), None),
        ("input stage gain", format!("within {:.0} %", 100.0 * INPUT_STAGE_GAIN_ERROR), gain_error_db(INPUT_STAGE_GAIN_ERROR), None),
        (
            "input stage output capacitance",
            format!("{:.0} fF, {:.2} % of C1, counted in C_A", INPUT_STAGE_C_F * 1e15, 100.0 * INPUT_STAGE_C_F / l.drawn().drawn.c1),
            0.0,
            None,
        ),
        (
            "CF2 alpha bandwidth",
            format!("{:.1} MHz at {} (the macromodel's least)", e.fa21_hz / 1e6, label(e.fa21_at)),
            pole_db(HIGH_HZ, e.fa21_hz),
            None,
        ),
        (
            "window 5: \\|Zx2\\|/R1 + C_A/C1",
            format!("{:.0} % budget; today {:.2} %", 100.0 * share_budget, 100.0 * share_today),
            window5_db(share_budget),
            Some(window5_db(share_today)),
        ),
    ];
    writeln!(o, "\n## The 10 MHz chain from the sensor current to IHP at R = {:.0} kohm\n", l.r_ohm / 1e3).unwrap();
    writeln!(o, "| term | figure | budget, dB | today, dB |\n|---|---|---|---|").unwrap();
    let (mut budget_sum, mut today_sum) = (0.0, 0.0);
    for (name, figure, db, today) in &terms {
        let today = today.unwrap_or(*db);
        budget_sum += db;
        today_sum += today;
        writeln!(o, "| {name} | {figure} | {db:+.3} | {today:+.3} |").unwrap();
    }
    let allowed = -(HP_LIMIT_DB - CHAIN_RESERVE_DB);
    writeln!(o, "| sum | against {allowed:+.1} dB ({CHAIN_RESERVE_DB} dB of the -1 dB row left for mismatch and extraction) | {budget_sum:+.3} | {today_sum:+.3} |").unwrap();
    writeln!(
        o,
        "\nWith the budget the chain {} {allowed:+.1} dB; with today's cf2 it {}.",
        if budget_sum >= allowed { "closes within" } else { "misses" },
        if today_sum >= allowed { "closes too" } else { "misses" }
    )
    .unwrap();
    o
}

// THE STUDY FROM THE BUILD

/// f0 of every core at every point must lie in this band, Hz, whatever the level.
pub const F0_SANE_HZ: (f64, f64) = (0.6e6, 1.4e6);
/// Tables with a row per level: both C_A cases and the swing under each law, then the bench's
/// points, noise and the |Zx2| bound.
fn tables_per_level(laws: usize) -> usize {
    3 * laws + 3
}

fn number(v: &toml::Value) -> Option<f64> {
    v.as_float().or_else(|| v.as_integer().map(|i| i as f64))
}

/// The followers' netlists and the drawn core that `make build` and `make core` leave under `build`.
pub fn inputs(build: &Path) -> Result<(PathBuf, toml::Table)> {
    let netlists = build.join("netlist");
    for cell in ["cf1", "cf2", "cf3"] {
        let path = netlists.join(format!("{cell}.spice"));
        ensure!(path.is_file(), "{} is missing: the netlists come from `make build`", path.display());
    }
    let design = build.join("biquad_core/design.toml");
    let text = std::fs::read_to_string(&design).with_context(|| format!("{} is missing: it comes from `make core`", design.display()))?;
    let table: toml::Table = toml::from_str(&text).with_context(|| format!("{}: not TOML", design.display()))?;
    for key in ["r_level_ohm", "rx1_ohm", "rx3_ohm", "f0_target_hz", "q0"] {
        ensure!(table.get(key).and_then(number).is_some(), "{}: no number {key}", design.display());
    }
    Ok((netlists, table))
}

/// The resistor levels over the 45 points from the netlists under `build`, centred on the f0 target
/// and Q0 of the core `make core` drew, with the outputs' compliance of `make compliance`. The
/// macromodels are extracted under `work`/points by `threads` ngspice runs at a time, and a point
/// whose run is there already is read back. The tables are written to `work`/table.md and returned.
pub fn study(build: &Path, work: &Path, threads: usize) -> Result<String> {
    let (netlists, design) = inputs(build)?;
    let compliance = super::compliance::read(build, &netlists)?;
    let models = extract_points(&netlists, &work.join("points"), threads)?;
    let (_, inline) = crate::sky130::resistor::from_kit()?;
    let (_, card) = crate::sky130::resistor::combined_from_kit()?;
    let laws = [Law::card(&card), Law::inline(&inline)];
    let key = |k: &str| design.get(k).and_then(number).expect("checked by inputs");
    let e = evaluate(&Study {
        levels_ohm: &LEVELS_OHM,
        points: &models,
        laws: &laws,
        sigma_iz_a: SIGMA_IZ_A,
        f0_target_hz: key("f0_target_hz"),
        q0: key("q0"),
        compliance: &compliance,
    })?;
    let text = table(&e);
    let path = work.join("table.md");
    std::fs::write(&path, &text).with_context(|| format!("writing {}", path.display()))?;
    check(&e, &LEVELS_OHM, &text).with_context(|| format!("checking the study in {}", path.display()))?;
    Ok(text)
}

/// Adds the rule `what` to `broken` with how many points break it and the first of them.
fn first_of(broken: &mut Vec<String>, what: &str, offending: Vec<String>) {
    if let Some(first) = offending.first() {
        broken.push(format!("{what} at {} of the points, first {first}", offending.len()));
    }
}

/// What holds whatever the followers are. The error names every rule that broke.
fn check(e: &Evaluation, levels_ohm: &[f64], text: &str) -> Result<()> {
    let n = points().len();
    let mut broken = Vec::new();
    let given: Vec<f64> = e.levels.iter().map(|l| l.r_ohm).collect();
    if given != levels_ohm {
        broken.push(format!("levels {given:?} evaluated, {levels_ohm:?} asked for"));
    }

    // EACH LEVEL
    let rows_wanted = tables_per_level(e.laws.len());
    for l in &e.levels {
        let r = l.r_ohm / 1e3;
        if l.laws.len() != e.laws.len() || l.bench.len() != 2 + e.laws.len() {
            broken.push(format!("R = {r:.0} kohm: {} laws and {} bench points, {} and {} expected", l.laws.len(), l.bench.len(), e.laws.len(), 2 + e.laws.len()));
        }
        for (law, under) in e.laws.iter().zip(&l.laws) {
            let counts = [under.figures[0].len(), under.figures[1].len(), under.swing.len()];
            if counts.iter().any(|&c| c != n) {
                broken.push(format!("R = {r:.0} kohm, {}: {counts:?} figures at the two C_A and swings, {n} of each expected", law.name));
            }
            let (lo, hi) = F0_SANE_HZ;
            let outside: Vec<String> = under
                .figures
                .iter()
                .flatten()
                .filter(|f| !(lo..hi).contains(&f.f0_hz))
                .map(|f| format!("{} with f0 {:.4} MHz", label(f.at), f.f0_hz / 1e6))
                .collect();
            first_of(&mut broken, &format!("R = {r:.0} kohm, {}: f0 outside {} to {} MHz", law.name, lo / 1e6, hi / 1e6), outside);
        }
        let rows = text.matches(&format!("\n| {r:.0} |")).count();
        if rows != rows_wanted {
            broken.push(format!("R = {r:.0} kohm has {rows} table rows, {rows_wanted} expected"));
        }
    }

    // NEIGHBOURING LEVELS
    for pair in e.levels.windows(2) {
        let (low, high) = (&pair[0], &pair[1]);
        for (k, law) in e.laws.iter().enumerate() {
            let span = format!("from {:.0} to {:.0} kohm, {}", low.r_ohm / 1e3, high.r_ohm / 1e3, law.name);
            let complete = |l: &Level| l.laws.get(k).is_some_and(|u| u.figures[0].len() == n && u.swing.len() == n);
            if !(complete(low) && complete(high)) {
                continue;
            }
            let (lu, hu) = (&low.laws[k], &high.laws[k]);
            let mut apart = Vec::new();
            let mut hp = Vec::new();
            let mut b = Vec::new();
            for p in 0..n {
                let (a, z) = (&lu.figures[0][p], &hu.figures[0][p]);
                let (sa, sz) = (&lu.swing[p], &hu.swing[p]);
                if a.at != z.at || sa.at != a.at || sz.at != a.at {
                    apart.push(label(a.at));
                    continue;
                }
                // each point keeps its followers, so HP loses more at the lower level
                if a.hp_db >= z.hp_db {
                    hp.push(format!("{} with {:+.4} dB and {:+.4} dB", label(a.at), a.hp_db, z.hp_db));
                }
                if !(sa.b_signal_v < sz.b_signal_v && sa.b_offset_v < sz.b_offset_v) {
                    b.push(format!(
                        "{} with {:.1} + {:.1} mV and {:.1} + {:.1} mV",
                        label(a.at),
                        sa.b_signal_v * 1e3,
                        sa.b_offset_v * 1e3,
                        sz.b_signal_v * 1e3,
                        sz.b_offset_v * 1e3
                    ));
                }
            }
            first_of(&mut broken, &format!("the points' order differs {span}"), apart);
            first_of(&mut broken, &format!("HP at 10 MHz with R1's end alone at A does not rise {span}"), hp);
            first_of(&mut broken, &format!("B's signal and offset do not both grow {span}"), b);
        }
    }

    // THE FAVOURED LEVEL
    let holds: Vec<bool> = e.levels.iter().map(Level::swing_holds).collect();
    let agrees = match e.favoured {
        Some(k) => k < holds.len() && holds[k] && !holds[k + 1..].contains(&true),
        None => !holds.contains(&true),
    };
    if !agrees {
        broken.push(format!("the favoured level {:?} disagrees with where the swing holds ({holds:?})", e.favoured));
    }

    ensure!(broken.is_empty(), "{}", broken.join("\n"));
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::filter::biquad::{Elements, Response};
    use crate::nonideal::nodal::ideal;

    fn release() -> Elements {
        Elements { r1: 20e3, r2: 20e3, c1: 5.625e-12, c2: 11.25e-12 }
    }

    fn uneven() -> Elements {
        Elements { r1: 13e3, r2: 31e3, c1: 4.1e-12, c2: 17.3e-12 }
    }

    fn relative(a: Complex64, b: Complex64) -> f64 {
        (a - b).norm() / b.norm()
    }

    fn close(a: f64, b: f64, tol: f64) -> bool {
        (a - b).abs() <= tol * b.abs()
    }

    fn sweep() -> Vec<f64> {
        (0..120).map(|k| 1e3 * 10f64.powf((k as f64 + 0.5) / 20.0)).collect()
    }

    fn parasitic() -> Core {
        let mut core = ideal(&uneven());
        for (follower, r_x) in [(&mut core.cf1, 310.0), (&mut core.cf2, 920.0), (&mut core.cf3, 170.0)] {
            follower.g_x = 1.0 / r_x;
            follower.wp_x = 2.0 * PI * 35e6;
            follower.c_x = 0.15e-12;
            for (k, output) in follower.outputs.iter_mut().enumerate() {
                output.alpha = 0.993 + 0.004 * k as f64;
                output.wa = 2.0 * PI * (70e6 + 5e6 * k as f64);
                output.r_z = 9e6 + 1e6 * k as f64;
                output.c_z = 30e-15 + 4e-15 * k as f64;
            }
        }
        core.c_a = 40e-15;
        core.c_b = 25e-15;
        core
    }

    // NODES

    #[test]
    fn nodes_agree_with_the_nodal_solution() {
        let core = parasitic();
        for f in sweep() {
            let n = nodes(&core, f, INPUT).unwrap();
            let r = nodal::solve(&core, f).unwrap();
            assert!(relative(n.lp, r.lp) < 1e-12 && relative(n.bp, r.bp) < 1e-12 && relative(n.hp, r.hp) < 1e-12, "{f}");

            let s = Complex64::new(0.0, 2.0 * PI * f);
            let zx1 = 1.0 / core.cf1.x_admittance(s);
            let zx3 = 1.0 / core.cf3.x_admittance(s);
            assert!(relative(n.v_a, n.i_x1 * (core.r1 + zx1)) < 1e-12, "{f}");
            assert!(relative(n.v_b, n.i_x3 * (core.r2 + zx3)) < 1e-12, "{f}");
        }
    }

    #[test]
    fn ideal_noise_transfers_by_hand() {
        // Across R2, ILP/i_n = 1 - LP; across R1, ILP/i_n = -BP C1 R1/(C2 R2)
        let e = uneven();
        let core = ideal(&e);
        for f in sweep() {
            let r2 = nodes(&core, f, ACROSS_R2).unwrap().lp;
            assert!(relative(r2, 1.0 - e.gain(Response::Lowpass, f)) < 1e-9, "{f}");
            let r1 = nodes(&core, f, ACROSS_R1).unwrap().lp;
            let hand = -e.gain(Response::Bandpass, f) * (e.c1 * e.r1 / (e.c2 * e.r2));
            assert!(relative(r1, hand) < 1e-9, "{f}");
        }
    }

    #[test]
    fn a_garbled_core_fails() {
        let mut core = parasitic();
        core.r2 = f64::NAN;
        assert!(nodes(&core, 1e6, INPUT).is_err());
        let mut core = parasitic();
        core.cf3.outputs.pop();
        assert!(nodes(&core, 1e6, INPUT).is_err());
        assert!(nodes(&parasitic(), -1.0, INPUT).is_err());
    }

    // PICKING

    #[test]
    fn least_and_most_in_both_orders() {
        assert_eq!(least_index(&[0.3, 0.1]).unwrap(), 1);
        assert_eq!(least_index(&[0.1, 0.3]).unwrap(), 0);
        assert_eq!(most_index(&[0.3, 0.1]).unwrap(), 0);
        assert_eq!(most_index(&[0.1, 0.3]).unwrap(), 1);
        assert_eq!(least_index(&[2.0, -1.0, 5.0]).unwrap(), 1);
        assert!(least_index(&[]).is_err());
        assert!(least_index(&[1.0, f64::NAN]).is_err());
        assert!(most_index(&[f64::NAN, 1.0]).is_err());
    }

    fn figure(corner: &'static str, hp_db: f64, notch_db: f64, f0_hz: f64, q0: f64) -> Figures {
        let at = Condition { corner, temp_c: 27.0, vdd: 3.3 };
        Figures { at, hp_db, notch_db, notch_hz: 1e6, f0_hz, q0, zx2_ohm: 1e3, r1_ohm: 40e3 }
    }

    #[test]
    fn the_worst_figures_in_both_orders() {
        // HP: +0.9 dB is worse than -0.7 dB
        let a = figure("ss", -0.7, 25.0, 0.9e6, 0.72);
        let b = figure("ff", 0.9, 35.0, 1.1e6, 0.69);
        for pair in [[a, b], [b, a]] {
            let w = worst(&pair).unwrap();
            assert_eq!(w.hp.at.corner, "ff");
            assert_eq!(w.notch.at.corner, "ss");
            assert_eq!((w.f0_least.at.corner, w.f0_most.at.corner), ("ss", "ff"));
            assert_eq!((w.q0_least.at.corner, w.q0_most.at.corner), ("ff", "ss"));
        }
        assert!(worst(&[]).is_err());
        assert!(worst(&[figure("tt", f64::NAN, 30.0, 1e6, 0.7)]).is_err());
    }

    fn swing_of(corner: &'static str, b_v: f64) -> Swing {
        let at = Condition { corner, temp_c: -40.0, vdd: 3.0 };
        Swing { at, a_signal_v: 0.2, a_signal_hz: 1e6, a_offset_v: 0.03, b_signal_v: b_v - 0.05, b_signal_hz: 10.0, b_offset_v: 0.05, limit_v: LIMIT_V }
    }

    const LIMIT_V: f64 = 0.55;

    #[test]
    fn swing_room_just_past_the_limit() {
        assert!(swing_of("ss", LIMIT_V - 1e-6).room_v() > 0.0);
        assert!(swing_of("ss", LIMIT_V + 1e-6).room_v() < 0.0);
        let (a, b) = (swing_of("ss", 0.52), swing_of("ff", 0.54));
        assert_eq!(worst_swing(&[a, b]).unwrap().at.corner, "ff");
        assert_eq!(worst_swing(&[b, a]).unwrap().at.corner, "ff");
        // A sets the room where it is larger than B
        let mut c = swing_of("fs", 0.1);
        c.a_offset_v = 0.4;
        assert!((c.room_v() - (LIMIT_V - 0.6)).abs() < 1e-12);
        assert!(worst_swing(&[]).is_err());
    }

    // MEASURES

    #[test]
    fn least_on_log_finds_a_known_minimum() {
        let g = |f: f64| Ok((f / 3.3e5).ln().powi(2) + 0.25);
        let (f, v) = least_on_log(&g, 1e3, 1e8, 20).unwrap();
        assert!(close(f, 3.3e5, 1e-5) && close(v, 0.25, 1e-12), "{f} {v}");

        // just inside and just past the upper edge
        let (f, _) = least_on_log(&g, 1e3, 3.31e5, 20).unwrap();
        assert!(close(f, 3.3e5, 1e-5), "{f}");
        let (f, v) = least_on_log(&g, 1e3, 3.29e5, 20).unwrap();
        assert!(close(f, 3.29e5, 1e-12) && close(v, g(3.29e5).unwrap(), 1e-12), "{f}");

        assert!(least_on_log(&g, 1e5, 1e3, 20).is_err());
        assert!(least_on_log(&g, 0.0, 1e3, 20).is_err());
        assert!(least_on_log(&|f: f64| Ok(if f > 1e4 { f64::NAN } else { 1.0 }), 1e3, 1e5, 20).is_err());
        assert!(least_on_log(&|_| bail!("no solution"), 1e3, 1e5, 20).is_err());
    }

    fn bp_of(e: Elements) -> impl Fn(f64) -> Result<Complex64> {
        move |f| Ok(e.gain(Response::Bandpass, f))
    }

    /// Elements whose lower (or upper) BP -3 dB point lies at `edge`.
    fn with_corner_at(edge: f64, upper: bool) -> Elements {
        let q = release().q0();
        let (a, b) = ((1.0 + 1.0 / (4.0 * q * q)).sqrt(), 1.0 / (2.0 * q));
        let f0 = if upper { edge / (a + b) } else { edge / (a - b) };
        Elements::from_f0_q0(f0, q, 20e3)
    }

    #[test]
    fn bp_f0_q0_of_the_ideal_biquad() {
        for e in [release(), uneven()] {
            let (f0, q0) = bp_f0_q0(&bp_of(e)).unwrap();
            assert!(close(f0, e.f0_hz(), 1e-9) && close(q0, e.q0(), 1e-9), "{f0} {q0}");
        }
        let (lo, hi) = BP_BAND_HZ;
        assert!(bp_f0_q0(&bp_of(with_corner_at(lo * 1.001, false))).is_ok());
        assert!(bp_f0_q0(&bp_of(with_corner_at(lo * 0.999, false))).is_err());
        assert!(bp_f0_q0(&bp_of(with_corner_at(hi * 0.999, true))).is_ok());
        assert!(bp_f0_q0(&bp_of(with_corner_at(hi * 1.001, true))).is_err());
        assert!(bp_f0_q0(&|_| Ok(Complex64::new(1.0, 0.0))).is_err());
    }

    /// |1 - (f/fn)^2 + j 1e-3 f/fn|: a notch at fn, 60 dB deep.
    fn notch_at(f_n: f64) -> impl Fn(f64) -> Result<Complex64> {
        move |f| Ok(Complex64::new(1.0 - (f / f_n).powi(2), 1e-3 * f / f_n))
    }

    #[test]
    fn notch_depth_just_inside_and_past_the_band() {
        let (depth, f) = notch_depth(&notch_at(HIGH_HZ * 0.99)).unwrap();
        let reference = notch_at(HIGH_HZ * 0.99)(LOW_HZ).unwrap().norm();
        let least = (1e-3f64 * (1.0 - 0.25e-6f64).sqrt()).min(1e-3);
        assert!(close(f, HIGH_HZ * 0.99, 1e-3) && (depth - 20.0 * (reference / least).log10()).abs() < 0.01, "{depth} {f}");

        let (depth, f) = notch_depth(&notch_at(HIGH_HZ * 1.01)).unwrap();
        let edge = notch_at(HIGH_HZ * 1.01)(HIGH_HZ).unwrap().norm();
        assert!(close(f, HIGH_HZ, 1e-12), "{f}");
        assert!((depth - 20.0 * (notch_at(HIGH_HZ * 1.01)(LOW_HZ).unwrap().norm() / edge).log10()).abs() < 1e-9);
        assert!(depth < 40.0, "{depth}");

        assert!(notch_depth(&|_| Ok(Complex64::new(0.0, 0.0))).is_err());
    }

    #[test]
    fn notch_depth_against_a_fine_sweep() {
        let mut core = ideal(&release());
        core.cf2.g_x = 1.0 / 1.3e3;
        let n = |f: f64| Ok(nodal::solve(&core, f)?.notch());
        let (depth, _) = notch_depth(&n).unwrap();
        let reference = n(LOW_HZ).unwrap().norm();
        let fine = (0..=200_000)
            .map(|k| n(LOW_HZ * 100f64.powf(k as f64 / 200_000.0)).unwrap().norm())
            .fold(f64::INFINITY, f64::min);
        let brute = 20.0 * (reference / fine).log10();
        assert!(depth >= brute - 1e-9 && depth - brute < 0.05, "{depth} against {brute}");
        // the window's estimate: the notch keeps 30 dB up to |Zx2|/R1 of about 4.8 %, 6.5 % leaves less
        assert!(depth < 30.0, "{depth}");
    }

    #[test]
    fn integrals_by_hand() {
        let (lo, hi) = NOISE_BAND_HZ;
        let flat = integrate_log(&|_| Ok(1.0), lo, hi, NOISE_PER_DECADE).unwrap();
        assert!(close(flat, hi - lo, 1e-4), "{flat}");
        let square = integrate_log(&|f| Ok(f * f), lo, hi, NOISE_PER_DECADE).unwrap();
        assert!(close(square, (hi.powi(3) - lo.powi(3)) / 3.0, 1e-4), "{square}");
        let doubled = integrate_log(&|_| Ok(1.0), lo, 2.0 * hi, NOISE_PER_DECADE).unwrap();
        assert!(!close(doubled, hi - lo, 1e-2));
        assert!(integrate_log(&|_| Ok(f64::INFINITY), lo, hi, 10).is_err());
        assert!(integrate_log(&|_| Ok(1.0), hi, lo, 10).is_err());
    }

    #[test]
    fn noise_of_the_ideal_core_by_hand() {
        // With x = f/f0, |1 - LP|^2 - 1 = (2x^2 - 1)/|D|^2, whose integral over all x is pi Q0/2 and
        // whose tail above x falls as 2/x^2. |BP|^2 integrates to pi/(2 Q0) with a tail of 1/(Q0^2 x).
        // At 20 kohm this gives R2 3.0 nA rms, DR-12's figure.
        let e = release();
        let (lo, hi) = NOISE_BAND_HZ;
        let (f0, q) = (e.f0_hz(), e.q0());
        let n = noise(&ideal(&e), 27.0).unwrap();
        let four_kt = 4.0 * BOLTZMANN * 300.15;
        let r2 = (four_kt / e.r2 * (hi - lo + f0 * PI * q / 2.0 - 2.0 * f0 * f0 / hi)).sqrt();
        let r1 = (four_kt / e.r1 * (q.powi(3) * PI * f0 / 2.0 - q * q * f0 * f0 / hi)).sqrt();
        assert!(close(n.r2_a, r2, 1e-3), "{} against {r2}", n.r2_a);
        assert!(close(n.r1_a, r1, 1e-3), "{} against {r1}", n.r1_a);
        assert!((n.r2_a * 1e9 - 3.0).abs() < 0.05);
        assert!((n.both_a() - n.r1_a.hypot(n.r2_a)).abs() < 1e-18);
        assert!(noise(&ideal(&e), -300.0).is_err());
    }

    #[test]
    fn swing_of_the_ideal_core() {
        // A peaks at f0 with Iin R1, B at low frequency with Iin R2
        let e = Elements { r2: 30e3, c2: 7.5e-12, ..release() };
        let core = ideal(&e);
        let at = Condition { corner: "tt", temp_c: 27.0, vdd: 3.3 };
        let s = swing(&core, at, 0.4e-6, LIMIT_V).unwrap();
        assert!(close(s.a_signal_v, 20e3 * SIGNAL_A, 1e-6) && close(s.a_signal_hz, e.f0_hz(), 1e-3), "{s:?}");
        assert!(close(s.b_signal_v, 30e3 * SIGNAL_A, 1e-6) && s.b_signal_hz < 100.0, "{s:?}");
        assert!(close(s.a_offset_v, VX_OFFSET_V + 20e3 * 3.0 * 2f64.sqrt() * 0.4e-6, 1e-9));
        assert!(close(s.b_offset_v, VX_OFFSET_V + 30e3 * 3.0 * 3f64.sqrt() * 0.4e-6, 1e-9));
        assert!(swing(&core, at, f64::NAN, LIMIT_V).is_err());
        assert!(swing(&core, at, 0.4e-6, f64::NAN).is_err());
        assert!(swing(&core, at, 0.4e-6, 0.0).is_err());
        assert!(close(s.room_v(), LIMIT_V - s.a_v().max(s.b_v()), 1e-12));
    }

    // BUDGET AND CHAIN

    #[test]
    fn the_zx2_bound_spends_the_budget_exactly() {
        let (r, c1, c_a, hot) = (40e3, 2.86e-12, 80e-15, 0.7839);
        let bound = zx2_bound_ohm(r, c1, c_a, hot).unwrap();
        let share = |z: f64| z / (hot * r) + c_a / c1;
        assert!((share(bound) - BUDGET).abs() < 1e-12);
        assert!(share(bound * 1.001) > BUDGET && share(bound * 0.999) < BUDGET);
        assert!(zx2_bound_ohm(r, c1, c1 * (BUDGET - 1e-4), hot).unwrap() > 0.0);
        assert!(zx2_bound_ohm(r, c1, c1 * (BUDGET + 1e-4), hot).is_err());
        assert!(zx2_bound_ohm(-r, c1, c_a, hot).is_err());
        assert!(zx2_bound_ohm(r, c1, f64::NAN, hot).is_err());
    }

    #[test]
    fn chain_terms_by_hand() {
        assert!((pole_db(10e6, 100e6) + 0.043214).abs() < 1e-6);
        assert!((pole_db(10e6, 70e6) + 0.087739).abs() < 1e-6);
        assert_eq!(pole_db(10e6, f64::INFINITY), 0.0);
        assert!((gain_error_db(0.01) + 0.087296).abs() < 1e-6);
        assert!((window5_db(0.06) + 0.506117).abs() < 1e-6);
    }

    // THE STUDY

    fn follower(name: &str, senses: &[i8], r_x: f64) -> Follower {
        let mut f = Follower::ideal(name, senses);
        f.g_x = 1.0 / r_x;
        f.wp_x = 2.0 * PI * 300e6;
        f.c_x = 0.5e-12;
        for o in &mut f.outputs {
            o.alpha = 0.999;
            o.wa = 2.0 * PI * 60e6;
            o.r_z = 50e6;
            o.c_z = 5e-15;
        }
        f
    }

    /// Followers whose cf2 Rx grows with temperature, and whose cf2 gain is slowest at ff.
    fn synthetic_points() -> Vec<PointModels> {
        points()
            .into_iter()
            .map(|at| {
                let mut cf2 = follower("cf2", &[1], 1500.0 + 10.0 * at.temp_c);
                if at.corner == "ff" && at.temp_c == 27.0 && at.vdd == 3.6 {
                    cf2.outputs[0].wa = 2.0 * PI * 45e6;
                }
                PointModels {
                    at,
                    followers: vec![follower("cf1", &[1, -1], 4000.0), cf2, follower("cf3", &[1, 1, -1], 4400.0)],
                    seconds: 0.0,
                    cached: true,
                }
            })
            .collect()
    }

    fn card() -> ModelCard {
        ModelCard { tc1: -2.47e-3, tc2: 2.7e-6, tnom_c: 25.0 }
    }

    fn inline() -> Tempco {
        Tempco { body_tc1: -1.47e-3, body_tc2: 2.7e-6, head_tc1: -4.3e-4, head_tc2: -1.3e-5 }
    }

    fn laws() -> Vec<Law> {
        vec![Law::card(&card()), Law::inline(&inline())]
    }

    fn edge(v: f64) -> crate::nonideal::compliance::Edge {
        crate::nonideal::compliance::Edge { corner: "ss".into(), temp_c: 125.0, output: "cf2 Z1", v }
    }

    /// V_top 2.1 V and the bottom edge 0.7 V, as the plan had them: 0.55 V of swing after the margin.
    fn compliance() -> Compliance {
        Compliance { top: vec![edge(2.2), edge(2.1)], bottom: vec![edge(0.7), edge(0.6)] }
    }

    const TARGET_HZ: f64 = 0.9842e6;

    fn study<'a>(levels: &'a [f64], models: &'a [PointModels], laws: &'a [Law], compliance: &'a Compliance, sigma: f64) -> Study<'a> {
        Study { levels_ohm: levels, points: models, laws, sigma_iz_a: sigma, f0_target_hz: TARGET_HZ, q0: 0.7071, compliance }
    }

    #[test]
    fn a_synthetic_study() {
        let (models, laws, comp) = (synthetic_points(), laws(), compliance());
        // at 0.5 uA, B at -40 C holds at 30 kohm and not at 40 kohm
        let e = evaluate(&study(&[30e3, 40e3], &models, &laws, &comp, 0.5e-6)).unwrap();
        assert_eq!((e.rx1_ohm, e.rx3_ohm), (4000.0, 4400.0));
        assert!(close(e.hot_rx2_ohm, 2750.0, 1e-12) && e.hot_zx2_ohm < e.hot_rx2_ohm);
        assert_eq!(label(e.fa21_at), "ff 27 C 3.6 V");
        assert!(close(e.fa21_hz, 45e6, 1e-12));
        assert!(close(e.swing_limit_v, 0.55, 1e-12));
        assert_eq!(e.favoured, Some(0));
        assert!(e.levels[0].swing_holds() && !e.levels[1].swing_holds());
        assert_eq!(e.hot_law().unwrap().name, Law::card(&card()).name);

        for l in &e.levels {
            // every level is centred on the target with the tt, 27 C, 3.3 V followers
            assert!((l.centred.f0_model_hz / TARGET_HZ - 1.0).abs() <= crate::nonideal::centre::TOLERANCE);
            assert!(close(l.bench[0].f0_hz, l.centred.f0_model_hz, 1e-9), "{}", l.bench[0].f0_hz);
            assert_eq!(l.bench.len(), 4);
            // R(T) at 125 C raises f0 at ss, 125 C, 3.0 V, the more so under the card
            assert!(l.bench[2].f0_hz > l.bench[3].f0_hz && l.bench[3].f0_hz > l.bench[1].f0_hz);
        }
        for (k, law) in laws.iter().enumerate() {
            let b = worst_swing(&e.levels[1].laws[k].swing).unwrap();
            assert_eq!(b.at.temp_c, -40.0, "{}", law.name);
            for case in 0..2 {
                let (low, high) = (worst(&e.levels[0].laws[k].figures[case]).unwrap(), worst(&e.levels[1].laws[k].figures[case]).unwrap());
                // Rx2 is largest and R1 smallest at 125 C, so HP is worst there, and worse at the lower level
                assert_eq!(low.hp.at.temp_c, 125.0);
                assert!(low.hp.hp_db < high.hp.hp_db && high.hp.hp_db < 0.0, "{} {}", low.hp.hp_db, high.hp.hp_db);
                assert_eq!((low.f0_least.at.temp_c, low.f0_most.at.temp_c), (-40.0, 125.0));
            }
        }
        // C_A takes HP further down, and the card's lower R at 125 C more than the inline set's
        let under = |k: usize, case: usize| worst(&e.levels[1].laws[k].figures[case]).unwrap().hp.hp_db;
        assert!(under(0, 1) < under(0, 0) && under(0, 0) < under(1, 0));
        // the card's larger R at -40 C swings B further
        let room = |k: usize| worst_swing(&e.levels[1].laws[k].swing).unwrap().room_v();
        assert!(room(0) < room(1));

        let text = table(&e);
        for heading in [
            "the combined library's model card, C_A of R1's end alone",
            "the ngspice library's inline set, C_A = 80 fF",
            "core bench's points",
            "Swing of A and B",
            "V_top = 2.1000 V (cf2 Z1 of ss 125 C 3.0 V)",
            "Thermal noise",
            "What window 5 allows",
            "10 MHz chain",
        ] {
            assert!(text.contains(heading), "{heading}");
        }
        assert!(text.contains("R = 30 kohm"), "{text}");
    }

    #[test]
    fn node_a_holds_at_least_the_end_capacitance() {
        let models = synthetic_points();
        let c = centre(40e3, TARGET_HZ, 0.7071, &models[0].followers).unwrap();
        let (end_a, end_b) = end_caps(&c.drawn).unwrap();
        assert!(end_a > 5e-15 && end_a < 10e-15, "{end_a}");
        for (c_a, want) in [(0.0, end_a), (end_a * 0.999, end_a), (end_a * 1.001, end_a * 1.001), (80e-15, 80e-15)] {
            let core = core_at(&c.drawn, 0.9, &models[0].followers, c_a).unwrap();
            assert_eq!((core.c_a, core.c_b), (want, end_b));
            assert!(close(core.r1, 0.9 * c.drawn.drawn.r1, 1e-12));
        }
        assert!(core_at(&c.drawn, 0.9, &models[0].followers, f64::NAN).is_err());
        assert!(core_at(&c.drawn, 0.9, &models[0].followers, -1e-15).is_err());
        assert!(core_at(&c.drawn, 0.0, &models[0].followers, 0.0).is_err());
    }

    #[test]
    fn the_nearer_compliance_edge_sets_the_swing() {
        let (models, laws) = (synthetic_points(), laws());
        let low = Compliance { top: vec![edge(2.1)], bottom: vec![edge(0.95)] };
        let e = evaluate(&study(&[30e3], &models, &laws, &low, 0.5e-6)).unwrap();
        assert!(close(e.swing_limit_v, 0.5, 1e-12));
        assert!(e.levels[0].laws[0].swing.iter().all(|s| s.limit_v == e.swing_limit_v));
        let none = Compliance { top: vec![edge(1.52)], bottom: vec![edge(0.6)] };
        assert!(format!("{:#}", evaluate(&study(&[30e3], &models, &laws, &none, 0.5e-6)).unwrap_err()).contains("swing after DR-16's margin"));
    }

    #[test]
    fn every_law_must_hold_the_swing() {
        let (models, comp) = (synthetic_points(), compliance());
        // at 0.5 uA and 38 kohm the inline set's 1.11x at -40 C holds and the card's 1.18x does not
        let both = laws();
        for order in [vec![both[0], both[1]], vec![both[1], both[0]]] {
            let e = evaluate(&study(&[38e3], &models, &order, &comp, 0.5e-6)).unwrap();
            let holds: Vec<bool> = e.levels[0].laws.iter().map(UnderLaw::swing_holds).collect();
            assert_eq!(holds.iter().filter(|&&h| h).count(), 1, "{holds:?}");
            assert_eq!(e.favoured, None);
            assert_eq!(e.hot_law().unwrap().name, both[0].name);
        }
        let inline_only = [both[1]];
        let e = evaluate(&study(&[38e3], &models, &inline_only, &comp, 0.5e-6)).unwrap();
        assert_eq!(e.favoured, Some(0));
    }

    #[test]
    fn garbled_laws_fail() {
        let law = Law::card(&card());
        assert!(close(law.ratio(-40.0).unwrap(), 1.1778, 1e-4) && close(law.ratio(125.0).unwrap(), 0.7839, 1e-4));
        assert_eq!(law.ratio(27.0).unwrap(), 1.0);
        assert!(format!("{:#}", law.ratio(85.0).unwrap_err()).contains("no R(T) at 85 C"));
        let (models, comp) = (synthetic_points(), compliance());
        let mut nan = law;
        nan.ratios[2] = f64::NAN;
        assert!(evaluate(&study(&[30e3], &models, &[nan], &comp, 0.5e-6)).is_err());
        let mut off = law;
        off.ratios[1] = 1.01;
        assert!(format!("{:#}", evaluate(&study(&[30e3], &models, &[off], &comp, 0.5e-6)).unwrap_err()).contains("not 1 at 27 C"));
        assert!(evaluate(&study(&[30e3], &models, &[], &comp, 0.5e-6)).is_err());
    }

    #[test]
    fn no_level_is_favoured_when_the_swing_fails_everywhere() {
        let (models, laws, comp) = (synthetic_points(), laws(), compliance());
        let e = evaluate(&study(&[30e3], &models, &laws, &comp, 3e-6)).unwrap();
        assert_eq!(e.favoured, None);
        assert!(table(&e).contains("No level holds the swing bound"));
    }

    #[test]
    fn garbled_studies_fail() {
        let (models, laws, comp) = (synthetic_points(), laws(), compliance());
        let error = |s: Study| format!("{:#}", evaluate(&s).unwrap_err());

        assert!(error(study(&[30e3], &models[1..], &laws, &comp, 0.4e-6)).contains("44 points"));
        let mut twice = models.clone();
        twice[3].at = twice[4].at;
        assert!(error(study(&[30e3], &twice, &laws, &comp, 0.4e-6)).contains("tt 27 C 3.0 V is given 0 times"));
        let mut swapped = models.clone();
        swapped[7].followers.swap(0, 1);
        assert!(error(study(&[30e3], &swapped, &laws, &comp, 0.4e-6)).contains("expected cf1, cf2, cf3"));
        let mut bad = models.clone();
        bad[9].followers[2].outputs[1].alpha = f64::NAN;
        assert!(evaluate(&study(&[30e3], &bad, &laws, &comp, 0.4e-6)).is_err());

        assert!(error(study(&[40e3, 30e3], &models, &laws, &comp, 0.4e-6)).contains("must rise"));
        assert!(evaluate(&study(&[], &models, &laws, &comp, 0.4e-6)).is_err());
        assert!(evaluate(&study(&[30e3], &models, &laws, &comp, -1e-9)).is_err());
        // a level under Rx cannot be drawn
        assert!(error(study(&[3e3], &models, &laws, &comp, 0.4e-6)).contains("drawing R = 3000 ohm"));
        let empty = Compliance { top: vec![], bottom: vec![] };
        assert!(evaluate(&study(&[30e3], &models, &laws, &empty, 0.4e-6)).is_err());
        let mut target = study(&[30e3], &models, &laws, &comp, 0.4e-6);
        target.f0_target_hz = f64::NAN;
        assert!(error(target).contains("drawing R = 30000 ohm"));
    }

    // CHECKS ON THE STUDY

    fn checked() -> (Evaluation, String) {
        let (models, laws, comp) = (synthetic_points(), laws(), compliance());
        let e = evaluate(&study(&[30e3, 40e3], &models, &laws, &comp, 0.5e-6)).unwrap();
        let text = table(&e);
        (e, text)
    }

    fn broken(e: &Evaluation, text: &str) -> String {
        format!("{:#}", check(e, &[30e3, 40e3], text).unwrap_err())
    }

    #[test]
    fn a_sound_study_passes_its_checks() {
        let (e, text) = checked();
        check(&e, &[30e3, 40e3], &text).unwrap();
        assert!(format!("{:#}", check(&e, &[30e3, 45e3], &text).unwrap_err()).contains("[30000.0, 45000.0] asked for"));
    }

    #[test]
    fn f0_just_past_either_edge_breaks() {
        let (lo, hi) = F0_SANE_HZ;
        for (f0, holds) in [(lo, true), (lo * (1.0 - 1e-9), false), (hi * (1.0 - 1e-9), true), (hi, false), (f64::NAN, false)] {
            for (law, case) in [(0, 0), (0, 1), (1, 0), (1, 1)] {
                let (mut e, text) = checked();
                e.levels[1].laws[law].figures[case][7].f0_hz = f0;
                let result = check(&e, &[30e3, 40e3], &text);
                assert_eq!(result.is_ok(), holds, "{f0} Hz, law {law}, case {case}: {result:?}");
                if !holds {
                    let error = format!("{:#}", result.unwrap_err());
                    let name = e.laws[law].name;
                    assert!(error.contains(&format!("R = 40 kohm, {name}: f0 outside 0.6 to 1.4 MHz at 1 of the points, first tt 125 C 3.3 V")), "{error}");
                }
            }
        }
    }

    #[test]
    fn hp_that_does_not_rise_with_r_breaks() {
        let (e, text) = checked();
        let k = 12;
        for law in 0..2 {
            let (low, high) = (e.levels[0].laws[law].figures[0][k].hp_db, e.levels[1].laws[law].figures[0][k].hp_db);
            assert!(low < high);

            // the two levels' HP swapped, then equal
            for (a, b) in [(high, low), (high, high)] {
                let mut e = e.clone();
                e.levels[0].laws[law].figures[0][k].hp_db = a;
                e.levels[1].laws[law].figures[0][k].hp_db = b;
                let error = broken(&e, &text);
                let span = format!("from 30 to 40 kohm, {}", e.laws[law].name);
                assert!(error.contains(&format!("HP at 10 MHz with R1's end alone at A does not rise {span} at 1 of the points")), "{error}");
                assert!(error.contains(&label(points()[k])), "{error}");
            }
        }
        // C_A = 80 fF is not held to it
        let mut e = e.clone();
        e.levels[0].laws[0].figures[1][k].hp_db = 0.0;
        check(&e, &[30e3, 40e3], &text).unwrap();
    }

    #[test]
    fn b_swing_that_does_not_grow_with_r_breaks() {
        let (e, text) = checked();
        let mut signal = e.clone();
        signal.levels[1].laws[1].swing[3].b_signal_v = signal.levels[0].laws[1].swing[3].b_signal_v;
        let error = broken(&signal, &text);
        assert!(
            error.contains("B's signal and offset do not both grow from 30 to 40 kohm, the ngspice library's inline set at 1 of the points, first tt 27 C 3.0 V"),
            "{error}"
        );
        let mut offset = e.clone();
        offset.levels[0].laws[0].swing[3].b_offset_v = offset.levels[1].laws[0].swing[3].b_offset_v * 1.001;
        assert!(broken(&offset, &text).contains("B's signal and offset"));
        let mut order = e.clone();
        order.levels[1].laws[0].swing.swap(3, 4);
        assert!(broken(&order, &text).contains("the points' order differs from 30 to 40 kohm, the combined library's model card at 2 of the points"));
    }

    #[test]
    fn a_favoured_level_against_the_swing_breaks() {
        let (e, text) = checked();
        assert_eq!(e.favoured, Some(0));
        for favoured in [Some(1), None, Some(2)] {
            let mut wrong = e.clone();
            wrong.favoured = favoured;
            assert!(broken(&wrong, &text).contains("the favoured level"), "{favoured:?}");
        }
        // none favoured is right when no level holds under one of the laws
        let mut none = e.clone();
        none.levels[0].laws[1].swing[0].a_offset_v = 1.0;
        none.favoured = None;
        check(&none, &[30e3, 40e3], &text).unwrap();
    }

    #[test]
    fn a_missing_figure_or_table_row_breaks() {
        let (e, text) = checked();
        let mut short = e.clone();
        short.levels[0].laws[1].figures[1].pop();
        assert!(broken(&short, &text).contains(
            "R = 30 kohm, the ngspice library's inline set: [45, 44, 45] figures at the two C_A and swings, 45 of each expected"
        ));
        let mut swings = e.clone();
        swings.levels[1].laws[0].swing.pop();
        assert!(broken(&swings, &text).contains("R = 40 kohm, the combined library's model card: [45, 45, 44]"));
        let mut law = e.clone();
        law.levels[1].laws.pop();
        assert!(broken(&law, &text).contains("R = 40 kohm: 1 laws and 4 bench points, 2 and 4 expected"));
        let mut bench = e.clone();
        bench.levels[0].bench.pop();
        assert!(broken(&bench, &text).contains("R = 30 kohm: 2 laws and 3 bench points"));
        let cut = text.replacen("\n| 40 |", "\n| 41 |", 1);
        assert!(broken(&e, &cut).contains("R = 40 kohm has 8 table rows, 9 expected"));
    }

    // INPUTS

    #[test]
    fn missing_or_garbled_inputs_fail() {
        let error = format!("{:#}", inputs(Path::new("/nokit/build")).unwrap_err());
        assert!(error.contains("/nokit/build/netlist/cf1.spice is missing"), "{error}");
        let error = format!("{:#}", super::study(Path::new("/nokit/build"), Path::new("/nokit/work"), 2).unwrap_err());
        assert!(error.contains("/nokit/build/netlist/cf1.spice is missing"), "{error}");

        // netlists there, the core's design missing or garbled
        let scratch = std::env::temp_dir().join(format!("incufo_level_inputs_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&scratch);
        std::fs::create_dir_all(scratch.join("netlist")).unwrap();
        std::fs::create_dir_all(scratch.join("biquad_core")).unwrap();
        for cell in ["cf1", "cf2"] {
            std::fs::write(scratch.join(format!("netlist/{cell}.spice")), "* empty\n").unwrap();
        }
        assert!(format!("{:#}", inputs(&scratch).unwrap_err()).contains("netlist/cf3.spice is missing"));
        std::fs::write(scratch.join("netlist/cf3.spice"), "* empty\n").unwrap();
        let error = format!("{:#}", inputs(&scratch).unwrap_err());
        assert!(error.contains("biquad_core/design.toml is missing"), "{error}");

        let design = scratch.join("biquad_core/design.toml");
        std::fs::write(&design, "r_level_ohm = 37500.0\nrx1_ohm = 4452.1\n").unwrap();
        assert!(format!("{:#}", inputs(&scratch).unwrap_err()).contains("no number rx3_ohm"));
        std::fs::write(&design, "r_level_ohm = 37500.0\nrx1_ohm = 4452.1\nrx3_ohm = \"x\"\n").unwrap();
        assert!(format!("{:#}", inputs(&scratch).unwrap_err()).contains("no number rx3_ohm"));
        std::fs::write(&design, "r_level_ohm = 37500.0\nrx1_ohm = [4452.1\n").unwrap();
        assert!(format!("{:#}", inputs(&scratch).unwrap_err()).contains("not TOML"));
        std::fs::write(&design, "r_level_ohm = 37500\nrx1_ohm = 4452.1\nrx3_ohm = 4452.1\nq0 = 0.7071\n").unwrap();
        assert!(format!("{:#}", inputs(&scratch).unwrap_err()).contains("no number f0_target_hz"));
        std::fs::write(&design, "r_level_ohm = 37500\nrx1_ohm = 4452.1\nrx3_ohm = 4452.1\nf0_target_hz = 984215.3\nq0 = 0.7071\n").unwrap();
        let (netlists, table) = inputs(&scratch).unwrap();
        assert_eq!(netlists, scratch.join("netlist"));
        assert_eq!(table.get("r_level_ohm").and_then(number), Some(37500.0));
        std::fs::remove_dir_all(&scratch).unwrap();
    }

    // EXTRACTION

    #[test]
    fn the_stamp_sees_every_part() {
        let base = stamp(&["deck", "cf1", "cf2"]);
        assert_eq!(base, stamp(&["deck", "cf1", "cf2"]));
        assert_ne!(base, stamp(&["deck", "cf1", "cf3"]));
        assert_ne!(base, stamp(&["deckcf1", "cf2"]));
        assert_ne!(base, stamp(&["deck", "cf2", "cf1"]));
        assert_eq!(base.len(), 16);
    }

    #[test]
    fn the_points_are_every_condition_once() {
        let all = points();
        assert_eq!(all.len(), 45);
        for (k, a) in all.iter().enumerate() {
            assert!(all[k + 1..].iter().all(|b| b != a));
        }
        assert_eq!(folder(all[0]), "tt_-40_3.0");
        assert_eq!(label(HOT), "ss 125 C 3.0 V");
    }

    #[test]
    fn missing_netlists_or_no_threads_fail() {
        let run = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/test-runs/resistor_level_unit");
        let error = format!("{:#}", extract_points(Path::new("/nokit/netlist"), &run, 2).unwrap_err());
        assert!(error.contains("no netlist /nokit/netlist/cf1.spice"), "{error}");
        assert!(extract_points(Path::new("/nokit/netlist"), &run, 0).is_err());
    }
}
