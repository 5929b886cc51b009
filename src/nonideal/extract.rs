use crate::circuits::cf::{Polarity, Sizes, cells};
use crate::ngspice;
use crate::nonideal::macromodel::{Follower, Output};
use crate::sizing::headroom::Condition;
use anyhow::{Context, Result, bail};
use num_complex::Complex64;
use std::f64::consts::{FRAC_1_SQRT_2, PI};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// Largest relative error of the model's |Zx| against ngspice at the check frequencies.
pub const ZX_TOLERANCE: f64 = 0.10;
/// Where the model's |Zx| is compared with ngspice, Hz.
pub const CHECK_HZ: [f64; 2] = [1e6, 10e6];

const LOW_HZ: f64 = 100e3; // g_x, alpha and r_z are read here
const CZ_HZ: f64 = 1e6;
const FIT_BAND_HZ: (f64, f64) = (1e6, 20e6); // wp_x and c_x are fitted over this band
/// The golden-section search leaves wp_x wobbling by about 1e-9 of itself, which moves g_x by
/// about 2e-14, so g_x is taken as settled at 1e-12 to avoid a fit that alternates for good.
const SETTLE: f64 = 1e-12;
const BENCH_IBIAS: &str = "10u"; // as benches/cf/ac.sp
const SWEEP: &str = "ac dec 20 10k 1g";
const ZX_REPORT: &str = "zx_check.md";

/// One |Zx| comparison of a cell's model with ngspice.
#[derive(Clone, Debug, PartialEq)]
pub struct ZxCheck {
    pub cell: String,
    pub f_hz: f64,
    pub model_ohm: f64,
    pub simulated_ohm: f64,
    pub error: f64, // relative
}

/// The macromodels of one condition and the |Zx| checks that passed.
#[derive(Clone, Debug)]
pub struct Extraction {
    pub followers: Vec<Follower>,
    pub checks: Vec<ZxCheck>,
    pub seconds: f64, // ngspice wall time, zero when read from a finished run
}

impl Extraction {
    pub fn table(&self) -> String {
        zx_table(&self.checks)
    }
}

fn zx_table(checks: &[ZxCheck]) -> String {
    let mut o = String::from("| cell | f, MHz | model, ohm | ngspice, ohm | error |\n|---|---|---|---|---|\n");
    for c in checks {
        writeln!(
            o,
            "| {} | {} | {:.1} | {:.1} | {:.2} % |",
            c.cell,
            c.f_hz / 1e6,
            c.model_ohm,
            c.simulated_ohm,
            c.error * 100.0
        )
        .unwrap();
    }
    o
}

/// Name and output senses of each follower, cf1 to cf3. The polarities do not depend on the
/// sizes, so the built-in sizes serve.
fn layout() -> Vec<(String, Vec<String>, Vec<i8>)> {
    cells(&Sizes::default())
        .expect("the built-in sizes make every cell")
        .into_iter()
        .map(|c| {
            let senses = c.outputs.iter().map(|p| if *p == Polarity::Plus { 1 } else { -1 }).collect();
            (c.subckt.name, c.subckt.ports, senses)
        })
        .collect()
}

fn condition_text(at: Condition) -> String {
    format!("{} {} C {:.1} V, schematic", at.corner, at.temp_c, at.vdd)
}

/// The ac deck: every cell enabled as in the sign-off bench, first with 1 A ac into X and every
/// output held at 1.5 V, then with X open and 1 V ac on one holding source at a time. Each
/// analysis writes its vectors with wrdata.
pub fn deck(lib: &Path, netlists: &[PathBuf], at: Condition) -> String {
    let cells = cells(&Sizes::default()).expect("the built-in sizes make every cell");
    let layout = layout();
    let mut o = String::new();
    writeln!(o, "cf macromodel: Zx, current gain and output admittance of cf1, cf2, cf3 at {}", condition_text(at)).unwrap();
    writeln!(o, "* Written by incufo (src/nonideal/extract.rs) from the cells' ports.").unwrap();
    writeln!(o, ".lib {} {}\n.temp {}", lib.display(), at.corner, at.temp_c).unwrap();
    for n in netlists {
        writeln!(o, ".include {}", n.display()).unwrap();
    }
    o.push_str(&crate::benches::enabled_fixture(&cells, &format!("{}", at.vdd), BENCH_IBIAS));
    for k in 1..=layout.len() {
        writeln!(o, "IX_S{k} 0 x_s{k} dc 0 ac 0\nRX_S{k} vref x_s{k} 1e15").unwrap();
    }

    writeln!(o, ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12").unwrap();
    writeln!(o, "\n* X DRIVEN, OUTPUTS HELD").unwrap();
    for k in 1..=layout.len() {
        writeln!(o, "alter @ix_s{k}[acmag] = 1").unwrap();
    }
    writeln!(o, "{SWEEP}").unwrap();
    for (k, (_, _, senses)) in layout.iter().enumerate() {
        let k = k + 1;
        writeln!(o, "let zx_s{k} = v(x_s{k})").unwrap();
        for i in 1..=senses.len() {
            writeln!(o, "let gain{i}_s{k} = i(vz{i}_s{k})").unwrap();
        }
    }
    writeln!(o, "wrdata drive.txt {}", drive_names().join(" ")).unwrap();

    // The holding source's branch current flows into Z, so the current the output takes is -i().
    writeln!(o, "\n* X OPEN, ONE OUTPUT DRIVEN").unwrap();
    for k in 1..=layout.len() {
        writeln!(o, "alter @ix_s{k}[acmag] = 0").unwrap();
    }
    for (k, (_, _, senses)) in layout.iter().enumerate() {
        let k = k + 1;
        for i in 1..=senses.len() {
            writeln!(o, "alter @vz{i}_s{k}[acmag] = 1\n{SWEEP}").unwrap();
            writeln!(o, "let yz{i}_s{k} = -i(vz{i}_s{k})\nwrdata yz{i}_s{k}.txt yz{i}_s{k}").unwrap();
            writeln!(o, "alter @vz{i}_s{k}[acmag] = 0").unwrap();
        }
    }
    writeln!(o, ".endc\n.end").unwrap();
    o
}

/// Vectors of drive.txt in the order written.
fn drive_names() -> Vec<String> {
    let mut names = Vec::new();
    for (k, (_, _, senses)) in layout().iter().enumerate() {
        let k = k + 1;
        names.push(format!("zx_s{k}"));
        names.extend((1..=senses.len()).map(|i| format!("gain{i}_s{k}")));
    }
    names
}

/// The macromodels of cf1, cf2, cf3 at `at` from the netlists `<cell>.spice` in `netlists_dir`,
/// run in `work` (made anew). The |Zx| checks are left in `work`/zx_check.md.
pub fn extract(netlists_dir: &Path, work: &Path, at: Condition) -> Result<Vec<Follower>> {
    Ok(run(netlists_dir, work, at)?.followers)
}

/// As `extract`, returning the |Zx| checks and the ngspice time as well.
pub fn run(netlists_dir: &Path, work: &Path, at: Condition) -> Result<Extraction> {
    let mut files = Vec::new();
    for (name, ports, _) in layout() {
        let path = netlists_dir.join(format!("{name}.spice"));
        let path = std::fs::canonicalize(&path).with_context(|| format!("no netlist {}", path.display()))?;
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        check_ports(&text, &name, &ports).with_context(|| format!("{}", path.display()))?;
        files.push(path);
    }
    let lib = crate::bias::pdk_root()?.join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !lib.is_file() {
        bail!("no model library {}", lib.display());
    }

    let start = Instant::now();
    ngspice::run(work, &deck(&lib, &files, at))
        .with_context(|| format!("the macromodel deck at {} did not run", condition_text(at)))?;
    let seconds = start.elapsed().as_secs_f64();

    let mut extraction = read(work, at)?;
    extraction.seconds = seconds;
    let report = format!("# |Zx| of the macromodels against ngspice, {}\n\n{}", condition_text(at), extraction.table());
    std::fs::write(work.join(ZX_REPORT), report)?;
    Ok(extraction)
}

/// The netlist's `.subckt` line of `name` must list exactly `ports`.
fn check_ports(text: &str, name: &str, ports: &[String]) -> Result<()> {
    let line = text
        .lines()
        .map(|l| l.split_whitespace().collect::<Vec<_>>())
        .find(|w| w.len() >= 2 && w[0].eq_ignore_ascii_case(".subckt") && w[1].eq_ignore_ascii_case(name))
        .with_context(|| format!("no .subckt {name}"))?;
    let got: Vec<String> = line[2..].iter().map(|p| p.to_ascii_uppercase()).collect();
    let want: Vec<String> = ports.iter().map(|p| p.to_ascii_uppercase()).collect();
    if got != want {
        bail!(".subckt {name} has ports {got:?}, expected {want:?}");
    }
    Ok(())
}

/// Fits every cell from the wrdata files of a finished run in `work` and checks |Zx|.
pub fn read(work: &Path, at: Condition) -> Result<Extraction> {
    let load = |file: &str, names: &[&str]| -> Result<(Vec<f64>, Vec<Vec<Complex64>>)> {
        let path = work.join(file);
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        ngspice::parse_wrdata(&text, names).with_context(|| format!("{}", path.display()))
    };
    let names = drive_names();
    let (freq, drive) = load("drive.txt", &names.iter().map(String::as_str).collect::<Vec<_>>())?;

    let mut followers = Vec::new();
    let mut checks = Vec::new();
    let mut column = 0;
    for (k, (name, _, senses)) in layout().into_iter().enumerate() {
        let k = k + 1;
        let zx = &drive[column];
        let (g_x, wp_x, c_x) = fit_x(&freq, zx).with_context(|| format!("{name}: X admittance"))?;
        let mut outputs = Vec::new();
        for (i, &sense) in senses.iter().enumerate() {
            let i = i + 1;
            let vector = format!("yz{i}_s{k}");
            let (zfreq, yz) = load(&format!("{vector}.txt"), &[&vector])?;
            let output = fit_output(sense, &freq, &drive[column + i], &zfreq, &yz[0]).with_context(|| format!("{name} Z{i}"))?;
            outputs.push(output);
        }
        column += 1 + senses.len();

        let follower = Follower { name: name.clone(), condition: condition_text(at), g_x, wp_x, c_x, outputs };
        follower.validate()?;
        checks.extend(zx_checks(&follower, &freq, zx)?);
        followers.push(follower);
    }

    if checks.iter().any(|c| !(c.error <= ZX_TOLERANCE)) {
        bail!(
            "|Zx| of the model is more than {} % off ngspice at {}:\n{}",
            ZX_TOLERANCE * 100.0,
            condition_text(at),
            zx_table(&checks)
        );
    }
    Ok(Extraction { followers, checks, seconds: 0.0 })
}

// INTERPOLATION

/// The vector at `f_hz`, linear in log frequency between the two points around it.
pub fn value_at(freq: &[f64], values: &[Complex64], f_hz: f64) -> Result<Complex64> {
    if freq.len() != values.len() || freq.len() < 2 {
        bail!("{} frequencies against {} values", freq.len(), values.len());
    }
    let near = |a: f64, b: f64| (a - b).abs() <= 1e-9 * b;
    if let Some(k) = freq.iter().position(|&f| near(f, f_hz)) {
        return Ok(values[k]);
    }
    let Some(k) = freq.windows(2).position(|w| w[0] < f_hz && f_hz < w[1]) else {
        bail!("{f_hz} Hz is outside the sweep {} to {} Hz", freq[0], freq[freq.len() - 1]);
    };
    let t = (f_hz / freq[k]).ln() / (freq[k + 1] / freq[k]).ln();
    Ok(values[k] + (values[k + 1] - values[k]) * t)
}

// X ADMITTANCE

/// Cost of a pole time constant `u` = 1/wp_x over the band, with the best c_x (never below zero)
/// for it: the sum of |Ymodel - Y|^2 / |Y|^2.
fn x_cost(g: f64, u: f64, w: &[f64], y: &[Complex64]) -> (f64, f64) {
    let rest: Vec<Complex64> = w.iter().zip(y).map(|(&w, &y)| y - g / Complex64::new(1.0, w * u)).collect();
    let weight: Vec<f64> = y.iter().map(|y| 1.0 / y.norm_sqr()).collect();
    let num: f64 = (0..w.len()).map(|k| weight[k] * w[k] * rest[k].im).sum();
    let den: f64 = (0..w.len()).map(|k| weight[k] * w[k] * w[k]).sum();
    let c = (num / den).max(0.0);
    let cost = (0..w.len()).map(|k| weight[k] * (rest[k] - Complex64::new(0.0, w[k] * c)).norm_sqr()).sum();
    (cost, c)
}

/// g_x, wp_x (rad/s) and c_x from Zx over the sweep. g_x is Re(1/Zx) at 100 kHz, divided by the
/// fitted pole's own roll-off there, 1/(1 + (w/wp_x)^2). wp_x and c_x are the least-squares fit of
/// Yx over the sweep points from 1 to 20 MHz with g_x held. The two are repeated until g_x settles.
pub fn fit_x(freq: &[f64], zx: &[Complex64]) -> Result<(f64, f64, f64)> {
    let (low, w, y) = x_band(freq, zx)?;
    settle(low, SETTLE, |g| fit_pole(g, &w, &y))
}

/// Re(1/Zx) at 100 kHz, and w and Yx at the sweep points of the fit band.
fn x_band(freq: &[f64], zx: &[Complex64]) -> Result<(f64, Vec<f64>, Vec<Complex64>)> {
    let low = (1.0 / value_at(freq, zx, LOW_HZ)?).re;
    if !(low.is_finite() && low > 0.0) {
        bail!("Re(1/Zx) at {} kHz is {low} S, no positive conductance", LOW_HZ / 1e3);
    }

    let (first, last) = (FIT_BAND_HZ.0 * (1.0 - 1e-9), FIT_BAND_HZ.1 * (1.0 + 1e-9));
    let band: Vec<usize> = (0..freq.len()).filter(|&k| freq[k] >= first && freq[k] <= last).collect();
    if band.len() < 3 {
        bail!("{} sweep points from {} to {} MHz, at least 3 needed", band.len(), FIT_BAND_HZ.0 / 1e6, FIT_BAND_HZ.1 / 1e6);
    }
    let w: Vec<f64> = band.iter().map(|&k| 2.0 * PI * freq[k]).collect();
    let y: Vec<Complex64> = band.iter().map(|&k| 1.0 / zx[k]).collect();
    if y.iter().any(|y| !(y.re.is_finite() && y.im.is_finite())) {
        bail!("Zx is zero within the fit band");
    }
    Ok((low, w, y))
}

/// Repeats `fit` (wp_x and c_x for a held g_x) from g_x = `low`, each time taking g_x afresh from
/// the pole, until g_x moves by no more than `tolerance` of itself.
fn settle(low: f64, tolerance: f64, fit: impl Fn(f64) -> (f64, f64)) -> Result<(f64, f64, f64)> {
    let mut g = low;
    for _ in 0..20 {
        let (wp, c) = fit(g);
        let next = low * (1.0 + (2.0 * PI * LOW_HZ / wp).powi(2));
        if (next - g).abs() <= tolerance * g {
            return Ok((next, wp, c));
        }
        g = next;
    }
    bail!("g_x does not settle to {tolerance:e} between {low} and {g} S")
}

/// wp_x and c_x for a held g: a scan of wp_x from 1e5 to 1e13 rad/s, then golden-section search
/// between the neighbours of the best. No pole at all is a candidate too, and wins as infinity.
fn fit_pole(g: f64, w: &[f64], y: &[Complex64]) -> (f64, f64) {
    const STEPS: usize = 400;
    let (first, last) = (5.0, 13.0); // log10 of wp_x
    let at = |lw: f64| x_cost(g, 10f64.powf(-lw), w, y);
    let grid: Vec<f64> = (0..=STEPS).map(|s| first + (last - first) * s as f64 / STEPS as f64).collect();
    let costs: Vec<f64> = grid.iter().map(|&lw| at(lw).0).collect();
    let best = (0..costs.len()).min_by(|&a, &b| costs[a].total_cmp(&costs[b])).unwrap();

    let (mut a, mut b) = (grid[best.saturating_sub(1)], grid[(best + 1).min(STEPS)]);
    let ratio = (5f64.sqrt() - 1.0) / 2.0;
    let (mut p, mut q) = (b - ratio * (b - a), a + ratio * (b - a));
    let (mut cost_p, mut cost_q) = (at(p).0, at(q).0);
    while b - a > 1e-13 {
        if cost_p < cost_q {
            b = q;
            (q, cost_q) = (p, cost_p);
            p = b - ratio * (b - a);
            cost_p = at(p).0;
        } else {
            a = p;
            (p, cost_p) = (q, cost_q);
            q = a + ratio * (b - a);
            cost_q = at(q).0;
        }
    }
    let lw = (a + b) / 2.0;
    let (cost, c) = at(lw);
    let (open_cost, open_c) = x_cost(g, 0.0, w, y);
    if open_cost <= cost { (f64::INFINITY, open_c) } else { (10f64.powf(lw), c) }
}

// OUTPUTS

/// The frequency, Hz, where |gain| first falls to 0.7071 of its 100 kHz value, or none within the
/// sweep. Between the two points around it, 1/|gain|^2 is taken as linear in f^2, which is exact
/// for a single pole.
pub fn corner_hz(freq: &[f64], gain: &[Complex64]) -> Result<Option<f64>> {
    let reference = value_at(freq, gain, LOW_HZ)?.norm();
    if !(reference > 0.0) {
        bail!("no gain at {} kHz", LOW_HZ / 1e3);
    }
    let target = (reference * FRAC_1_SQRT_2).powi(2);
    let start = freq.iter().position(|&f| f > LOW_HZ * (1.0 + 1e-9)).context("the sweep ends at 100 kHz")?;
    let mut previous = (LOW_HZ, reference * reference);
    for k in start..freq.len() {
        let now = (freq[k], gain[k].norm_sqr());
        if now.1 <= target {
            let (x0, y0) = (previous.0.powi(2), 1.0 / previous.1);
            let (x1, y1) = (now.0.powi(2), 1.0 / now.1);
            let x = x0 + (1.0 / target - y0) * (x1 - x0) / (y1 - y0);
            return Ok(Some(x.sqrt()));
        }
        previous = now;
    }
    Ok(None)
}

/// One output from its gain Iz/Ix (sweep `freq`) and its own admittance (sweep `zfreq`).
pub fn fit_output(sense: i8, freq: &[f64], gain: &[Complex64], zfreq: &[f64], yz: &[Complex64]) -> Result<Output> {
    let low = value_at(freq, gain, LOW_HZ)?;
    if !(sense as f64 * low.re > 0.0) {
        bail!("Iz/Ix at {} kHz is {low:.4}, not of sense {sense:+}", LOW_HZ / 1e3);
    }
    let alpha = low.norm();
    let wa = corner_hz(freq, gain)?.map_or(f64::INFINITY, |f| 2.0 * PI * f);

    let y_low = value_at(zfreq, yz, LOW_HZ)?;
    if !(y_low.re > 0.0) {
        bail!("Re(Yz) at {} kHz is {} S, no positive conductance", LOW_HZ / 1e3, y_low.re);
    }
    let c_z = value_at(zfreq, yz, CZ_HZ)?.im / (2.0 * PI * CZ_HZ);
    if !(c_z >= 0.0) {
        bail!("Im(Yz)/w at {} MHz is {c_z} F, no capacitance", CZ_HZ / 1e6);
    }
    Ok(Output { sense, alpha, wa, r_z: 1.0 / y_low.re, c_z })
}

// ZX CHECK

/// Relative error of the model's |Zx| at `f_hz` against the simulated Zx. A simulated Zx of zero
/// or not finite gives an infinite error.
pub fn zx_error(model: &Follower, f_hz: f64, simulated: Complex64) -> f64 {
    let z = 1.0 / model.x_admittance(Complex64::new(0.0, 2.0 * PI * f_hz));
    let reference = simulated.norm();
    if !(reference.is_finite() && reference > 0.0) {
        return f64::INFINITY;
    }
    let error = (z.norm() - reference).abs() / reference;
    if error.is_nan() { f64::INFINITY } else { error }
}

/// The model's |Zx| against the simulated one at every check frequency.
pub fn zx_checks(model: &Follower, freq: &[f64], zx: &[Complex64]) -> Result<Vec<ZxCheck>> {
    CHECK_HZ
        .iter()
        .map(|&f| {
            let simulated = value_at(freq, zx, f)?;
            Ok(ZxCheck {
                cell: model.name.clone(),
                f_hz: f,
                model_ohm: (1.0 / model.x_admittance(Complex64::new(0.0, 2.0 * PI * f))).norm(),
                simulated_ohm: simulated.norm(),
                error: zx_error(model, f, simulated),
            })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::headroom::{TYPICAL, WORST};

    // 20 points a decade, 10 kHz to 1 GHz, as the deck sweeps
    fn sweep() -> Vec<f64> {
        (0..=100).map(|k| 1e4 * 10f64.powf(k as f64 / 20.0)).collect()
    }

    fn s(f: f64) -> Complex64 {
        Complex64::new(0.0, 2.0 * PI * f)
    }

    fn model(g: f64, wp: f64, c: f64) -> Follower {
        let mut f = Follower::ideal("cf2", &[1]);
        (f.g_x, f.wp_x, f.c_x) = (g, wp, c);
        f
    }

    fn zx_of(m: &Follower) -> Vec<Complex64> {
        sweep().iter().map(|&f| 1.0 / m.x_admittance(s(f))).collect()
    }

    fn close(a: f64, b: f64, tol: f64) -> bool {
        (a - b).abs() <= tol * b.abs()
    }

    #[test]
    fn a_known_x_admittance_is_fitted_back() {
        // the pole below and above the fit band, and the capacitor large and small against it
        for (g, wp, c) in [(2.3e-4, 2.9e8, 0.72e-12), (2.3e-4, 2.5e9, 0.2e-12), (4e-4, 4e7, 2e-12), (1e-4, 6e8, 1e-14)] {
            let (fg, fwp, fc) = fit_x(&sweep(), &zx_of(&model(g, wp, c))).unwrap();
            assert!(close(fg, g, 1e-9), "g {fg} against {g}");
            assert!(close(fwp, wp, 1e-6), "wp {fwp} against {wp}");
            assert!(close(fc, c, 1e-6), "c {fc} against {c}");
        }
    }

    #[test]
    fn no_pole_is_fitted_as_infinite() {
        let (g, wp, c) = fit_x(&sweep(), &zx_of(&model(2e-4, f64::INFINITY, 0.5e-12))).unwrap();
        assert!(close(g, 2e-4, 1e-9) && wp.is_infinite() && close(c, 0.5e-12, 1e-9), "{g} {wp} {c}");
    }

    /// The Zx of `model` times 1 + j 0.2 f/50 MHz, which a single pole and capacitor cannot
    /// follow exactly. Its cost is flat enough at the best wp_x for g_x to alternate between two
    /// values 2.2e-14 apart.
    fn wobbling_zx() -> Vec<Complex64> {
        let m = model(2.1e-4, 2.59e8, 0.56e-12);
        sweep().iter().map(|&f| 1.0 / m.x_admittance(s(f)) * (1.0 + 0.2 * s(f) / (2.0 * PI * 50e6))).collect()
    }

    #[test]
    fn a_wobbling_pole_fit_settles() {
        let zx = wobbling_zx();
        let (g, wp, c) = fit_x(&sweep(), &zx).unwrap();
        assert!(close(g, 2.1e-4, 1e-7) && close(wp, 2.4995e8, 1e-4) && close(c, 0.4628e-12, 1e-3), "{g} {wp} {c}");
        assert!(zx_checks(&model(g, wp, c), &sweep(), &zx).unwrap().iter().all(|c| c.error < 1e-4));

        // the same fit held to 1e-14 never settles
        let (low, w, y) = x_band(&sweep(), &zx).unwrap();
        assert!(format!("{:#}", settle(low, 1e-14, |g| fit_pole(g, &w, &y)).unwrap_err()).contains("does not settle"));
    }

    /// A pole fit that gives g_x = 1.000001 `LOW`, then alternates between that and 1 + `step` times it.
    fn alternating(step: f64) -> impl Fn(f64) -> (f64, f64) {
        const LOW: f64 = 2e-4;
        let pole = |g: f64| 2.0 * PI * LOW_HZ / (g / LOW - 1.0).sqrt();
        let first = LOW * (1.0 + 1e-6);
        let calls = std::cell::Cell::new(0);
        move |_| {
            calls.set(calls.get() + 1);
            let g = if calls.get() % 2 == 1 { first } else { first * (1.0 + step) };
            (pole(g), 1e-12)
        }
    }

    #[test]
    fn g_x_settles_just_inside_the_tolerance_only() {
        let (g, _, _) = settle(2e-4, SETTLE, alternating(SETTLE * 0.99)).unwrap();
        assert!(close(g, 2e-4 * (1.0 + 1e-6) * (1.0 + SETTLE * 0.99), 1e-15), "{g}");
        let error = format!("{:#}", settle(2e-4, SETTLE, alternating(SETTLE * 1.01)).unwrap_err());
        assert!(error.contains("does not settle to 1e-12"), "{error}");
        // a step down as well as up
        assert!(settle(2e-4, SETTLE, alternating(-SETTLE * 0.99)).is_ok());
        assert!(settle(2e-4, SETTLE, alternating(-SETTLE * 1.01)).is_err());
    }

    #[test]
    fn a_negative_conductance_or_a_short_sweep_fails() {
        let zx: Vec<Complex64> = zx_of(&model(2e-4, 3e8, 0.5e-12)).iter().map(|z| -z).collect();
        assert!(fit_x(&sweep(), &zx).is_err());
        let short: Vec<f64> = sweep().into_iter().filter(|&f| f <= 1.2e6).collect();
        let zx = zx_of(&model(2e-4, 3e8, 0.5e-12));
        assert!(fit_x(&short, &zx[..short.len()]).is_err());
    }

    #[test]
    fn interpolation_stays_within_the_sweep() {
        let freq = [1e5, 1e6];
        let v = [Complex64::new(1.0, 0.0), Complex64::new(3.0, -2.0)];
        assert_eq!(value_at(&freq, &v, 1e6).unwrap(), v[1]);
        let mid = value_at(&freq, &v, 10f64.powf(5.5)).unwrap();
        assert!((mid - Complex64::new(2.0, -1.0)).norm() < 1e-12);
        assert!(value_at(&freq, &v, 2e6).is_err());
        assert!(value_at(&freq, &v, 5e4).is_err());
        assert!(value_at(&freq, &v[..1], 1e5).is_err());
    }

    fn pole_gain(sense: f64, alpha: f64, fa: f64, peak: bool) -> Vec<Complex64> {
        sweep()
            .iter()
            .map(|&f| {
                let x = Complex64::new(0.0, f / fa);
                // a resonance at 0.7 fa with Q 2 that peaks before the fall
                let bump = if peak { 1.0 / (1.0 + x / 1.4 + (x / 0.7).powi(2)) } else { Complex64::new(1.0, 0.0) };
                sense * alpha / (1.0 + x) * bump
            })
            .collect()
    }

    #[test]
    fn a_single_pole_gain_is_fitted_back() {
        let yz: Vec<Complex64> = sweep().iter().map(|&f| 1.0 / 80e6 + s(f) * 25e-15).collect();
        for (sense, alpha, fa) in [(1i8, 0.999, 55e6), (-1, 1.002, 7.3e6)] {
            let o = fit_output(sense, &sweep(), &pole_gain(sense as f64, alpha, fa, false), &sweep(), &yz).unwrap();
            assert!(close(o.alpha, alpha / (1.0 + (1e5 / fa).powi(2)).sqrt(), 1e-9));
            // the -3 dB point of a single pole, taken against its 100 kHz gain
            let f3 = (fa * fa + 2.0 * 1e5 * 1e5).sqrt();
            assert!(close(o.wa, 2.0 * PI * f3, 1e-9), "wa {} against {}", o.wa, 2.0 * PI * f3);
            assert!(close(o.r_z, 80e6, 1e-9) && close(o.c_z, 25e-15, 1e-9));
            assert_eq!(o.sense, sense);
        }
    }

    #[test]
    fn the_first_fall_is_taken_after_a_peak() {
        let gain = pole_gain(1.0, 1.0, 50e6, true);
        let peak = gain.iter().map(|g| g.norm()).fold(0.0, f64::max);
        assert!(peak > 1.2, "the test gain must peak ({peak})");
        let f3 = corner_hz(&sweep(), &gain).unwrap().unwrap();
        let k = sweep().iter().position(|&f| f > f3).unwrap();
        assert!(gain[k].norm() < FRAC_1_SQRT_2 && gain[k - 1].norm() > FRAC_1_SQRT_2);
        assert!(gain[..k].iter().skip(20).all(|g| g.norm() > FRAC_1_SQRT_2));
    }

    #[test]
    fn a_gain_that_never_falls_has_no_pole() {
        let flat = vec![Complex64::new(1.0, 0.0); sweep().len()];
        assert_eq!(corner_hz(&sweep(), &flat).unwrap(), None);
        let yz = vec![Complex64::new(1e-8, 0.0); sweep().len()];
        assert!(fit_output(1, &sweep(), &flat, &sweep(), &yz).unwrap().wa.is_infinite());
    }

    #[test]
    fn a_wrong_sense_or_a_bad_output_admittance_fails() {
        let yz: Vec<Complex64> = sweep().iter().map(|&f| 1e-8 + s(f) * 20e-15).collect();
        let gain = pole_gain(-1.0, 1.0, 50e6, false);
        assert!(fit_output(1, &sweep(), &gain, &sweep(), &yz).is_err());
        assert!(fit_output(-1, &sweep(), &gain, &sweep(), &yz).is_ok());
        let negative: Vec<Complex64> = yz.iter().map(|y| Complex64::new(-y.re, y.im)).collect();
        assert!(fit_output(-1, &sweep(), &gain, &sweep(), &negative).is_err());
        let inductive: Vec<Complex64> = yz.iter().map(|y| y.conj()).collect();
        assert!(fit_output(-1, &sweep(), &gain, &sweep(), &inductive).is_err());
    }

    #[test]
    fn zx_error_is_relative_to_ngspice() {
        let m = model(1e-3, f64::INFINITY, 0.0);
        assert!(zx_error(&m, 1e6, Complex64::new(0.0, 1000.0)) < 1e-12);
        assert!(close(zx_error(&m, 1e6, Complex64::new(800.0, 0.0)), 0.25, 1e-12));
        assert!(zx_error(&m, 1e6, Complex64::new(0.0, 0.0)).is_infinite());
        assert!(zx_error(&m, 1e6, Complex64::new(f64::NAN, 0.0)).is_infinite());
    }

    /// A simulated Zx of 1 kohm flat, except that `f_hz` reads `ohm`.
    fn flat_zx_but(f_hz: f64, ohm: f64) -> Vec<Complex64> {
        sweep().iter().map(|&f| Complex64::new(if (f / f_hz - 1.0).abs() < 1e-9 { ohm } else { 1000.0 }, 0.0)).collect()
    }

    #[test]
    fn just_past_the_tolerance_fails_at_either_frequency() {
        let m = model(1e-3, f64::INFINITY, 0.0);
        for (bad, good) in [(CHECK_HZ[0], CHECK_HZ[1]), (CHECK_HZ[1], CHECK_HZ[0])] {
            let inside = 1000.0 / (1.0 + ZX_TOLERANCE * 0.999);
            let checks = zx_checks(&m, &sweep(), &flat_zx_but(bad, inside)).unwrap();
            assert!(checks.iter().all(|c| c.error <= ZX_TOLERANCE), "{checks:?}");

            let past = 1000.0 / (1.0 + ZX_TOLERANCE * 1.001);
            let checks = zx_checks(&m, &sweep(), &flat_zx_but(bad, past)).unwrap();
            let worst = checks.iter().max_by(|a, b| a.error.total_cmp(&b.error)).unwrap();
            assert_eq!(worst.f_hz, bad);
            assert!(worst.error > ZX_TOLERANCE);
            assert!(checks.iter().find(|c| c.f_hz == good).unwrap().error < 1e-12);
        }
    }

    #[test]
    fn the_deck_drives_every_output_alone() {
        let netlists: Vec<PathBuf> = ["cf1", "cf2", "cf3"].iter().map(|n| PathBuf::from(format!("/n/{n}.spice"))).collect();
        let text = deck(Path::new("/kit/sky130.lib.spice"), &netlists, WORST);
        assert!(text.starts_with("cf macromodel: "));
        assert!(text.contains(".lib /kit/sky130.lib.spice ss\n.temp -40\n"));
        assert!(text.contains("VDD_S1 avdd_s1 0 3\n"));
        assert_eq!(text.matches("\nXS").count(), 3);
        assert_eq!(text.matches(SWEEP).count(), 1 + 6);
        for (k, i) in [(1, 1), (1, 2), (2, 1), (3, 1), (3, 2), (3, 3)] {
            assert_eq!(text.matches(&format!("alter @vz{i}_s{k}[acmag] = 1\n")).count(), 1);
            assert_eq!(text.matches(&format!("alter @vz{i}_s{k}[acmag] = 0\n")).count(), 1);
        }
        assert!(text.contains("wrdata drive.txt zx_s1 gain1_s1 gain2_s1 zx_s2 gain1_s2 zx_s3 gain1_s3 gain2_s3 gain3_s3\n"));
    }

    #[test]
    fn netlist_ports_must_match_the_cell() {
        let ports: Vec<String> = ["AVDD", "AVSS", "EN", "IBIAS", "VREF", "X", "Z1"].iter().map(|p| p.to_string()).collect();
        assert!(check_ports("* x\n.subckt cf2 AVDD AVSS EN IBIAS VREF X Z1\n.ends\n", "cf2", &ports).is_ok());
        assert!(check_ports(".subckt cf2 AVDD AVSS EN IBIAS VREF X Z1 Z2\n", "cf2", &ports).is_err());
        assert!(check_ports(".subckt cf3 AVDD AVSS EN IBIAS VREF X Z1\n", "cf2", &ports).is_err());
    }

    // SYNTHETIC RUNS

    fn wrdata(names: &[String], columns: &[Vec<Complex64>]) -> String {
        let mut o = String::from(" frequency");
        for n in names {
            write!(o, " {n} {n}").unwrap();
        }
        o.push('\n');
        for (r, f) in sweep().iter().enumerate() {
            write!(o, " {f:.12e}").unwrap();
            for c in columns {
                write!(o, " {:.12e} {:.12e}", c[r].re, c[r].im).unwrap();
            }
            o.push('\n');
        }
        o
    }

    /// A run folder as ngspice leaves it, for followers whose cf`k` has g_x = k x 100 uS.
    fn synthetic_run(dir: &Path) -> Vec<Follower> {
        if dir.exists() {
            std::fs::remove_dir_all(dir).unwrap();
        }
        std::fs::create_dir_all(dir).unwrap();
        let mut models = Vec::new();
        let mut columns = Vec::new();
        for (k, (name, _, senses)) in layout().iter().enumerate() {
            let mut m = model((k + 1) as f64 * 1e-4, 3e8, 0.6e-12);
            m.name = name.clone();
            m.outputs = senses.iter().map(|&sense| Output { sense, alpha: 1.0, wa: f64::INFINITY, r_z: 1e8, c_z: 20e-15 }).collect();
            columns.push(zx_of(&m));
            for (i, &sense) in senses.iter().enumerate() {
                let gain = pole_gain(sense as f64, 1.0, 40e6, false);
                columns.push(gain);
                let yz: Vec<Complex64> = sweep().iter().map(|&f| m.outputs[i].admittance(s(f))).collect();
                let name = format!("yz{}_s{}", i + 1, k + 1);
                std::fs::write(dir.join(format!("{name}.txt")), wrdata(&[name], &[yz])).unwrap();
            }
            models.push(m);
        }
        std::fs::write(dir.join("drive.txt"), wrdata(&drive_names(), &columns)).unwrap();
        models
    }

    fn scratch(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/test-runs/macromodel_unit").join(name)
    }

    #[test]
    fn a_synthetic_run_is_read_back() {
        let dir = scratch("good");
        let models = synthetic_run(&dir);
        let got = read(&dir, TYPICAL).unwrap();
        assert_eq!(got.followers.len(), 3);
        assert_eq!(got.checks.len(), 6);
        for (f, m) in got.followers.iter().zip(&models) {
            assert_eq!(f.name, m.name);
            assert_eq!(f.condition, "tt 27 C 3.3 V, schematic");
            assert!(close(f.g_x, m.g_x, 1e-9) && close(f.wp_x, m.wp_x, 1e-6) && close(f.c_x, m.c_x, 1e-6));
            let senses: Vec<i8> = f.outputs.iter().map(|o| o.sense).collect();
            assert_eq!(senses, m.outputs.iter().map(|o| o.sense).collect::<Vec<_>>());
            assert!(f.outputs.iter().all(|o| close(o.r_z, 1e8, 1e-9) && close(o.wa, 2.0 * PI * 40e6, 1e-4)));
        }
        assert_eq!(got.followers.iter().map(|f| f.name.as_str()).collect::<Vec<_>>(), ["cf1", "cf2", "cf3"]);
        assert!(got.checks.iter().all(|c| c.error < 1e-6));
    }

    #[test]
    fn a_missing_or_garbled_wrdata_file_fails() {
        let dir = scratch("missing");
        synthetic_run(&dir);
        std::fs::remove_file(dir.join("yz2_s3.txt")).unwrap();
        assert!(format!("{:#}", read(&dir, TYPICAL).unwrap_err()).contains("yz2_s3.txt"));

        let dir = scratch("no_drive");
        synthetic_run(&dir);
        std::fs::remove_file(dir.join("drive.txt")).unwrap();
        assert!(format!("{:#}", read(&dir, TYPICAL).unwrap_err()).contains("drive.txt"));

        let dir = scratch("garbled");
        synthetic_run(&dir);
        let text = std::fs::read_to_string(dir.join("drive.txt")).unwrap();
        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        lines[30] = lines[30].replacen(" ", " x", 2);
        std::fs::write(dir.join("drive.txt"), lines.join("\n")).unwrap();
        assert!(format!("{:#}", read(&dir, TYPICAL).unwrap_err()).contains("is not a number"));

        let dir = scratch("short_row");
        synthetic_run(&dir);
        let text = std::fs::read_to_string(dir.join("yz1_s2.txt")).unwrap();
        let cut: String = text.lines().enumerate().map(|(n, l)| if n == 5 { l.rsplit_once(' ').unwrap().0.to_string() } else { l.to_string() } + "\n").collect();
        std::fs::write(dir.join("yz1_s2.txt"), cut).unwrap();
        assert!(format!("{:#}", read(&dir, TYPICAL).unwrap_err()).contains("columns"));
    }

    #[test]
    fn a_run_whose_zx_misses_the_model_fails() {
        let dir = scratch("off");
        synthetic_run(&dir);
        // cf2's Zx 12 % higher above 500 kHz: g_x still reads right, the check does not
        let text = std::fs::read_to_string(dir.join("drive.txt")).unwrap();
        let mut out = String::new();
        for (n, line) in text.lines().enumerate() {
            let mut words: Vec<String> = line.split_whitespace().map(String::from).collect();
            if n > 0 && words[0].parse::<f64>().unwrap() > 5e5 {
                for col in [7, 8] {
                    words[col] = format!("{:.12e}", words[col].parse::<f64>().unwrap() * 1.12);
                }
            }
            out.push_str(&words.join(" "));
            out.push('\n');
        }
        std::fs::write(dir.join("drive.txt"), out).unwrap();
        let error = read(&dir, TYPICAL).unwrap_err().to_string();
        assert!(error.contains("| cf2 | 1 |") && error.contains("more than 10 %"), "{error}");
    }
}
