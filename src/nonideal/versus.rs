use crate::filter::biquad::Response;
use crate::filter::compare::{self, Worst};
use crate::ngspice;
use crate::nonideal::extract::{self, value_at};
use crate::nonideal::macromodel::Follower;
use crate::nonideal::nodal::{self, Core, Responses};
use crate::sizing::headroom::Condition;
use crate::sky130::passives::RES_DW_UM;
use anyhow::{Context, Result, bail, ensure};
use num_complex::Complex64;
use serde::Deserialize;
use std::fmt::Write;
use std::path::Path;
use std::time::Instant;

/// Largest relative error of the model's f0 against ngspice's.
pub const F0_TOLERANCE: f64 = 0.10;
/// Largest error of the model's HP gain at HP_AT_HZ against ngspice's, dB.
pub const HP_TOLERANCE_DB: f64 = 1.0;

/// The sweep, f0/100 to 100 f0 around the drawn 0.98 MHz.
pub const START_HZ: f64 = 10e3;
pub const STOP_HZ: f64 = 100e6;
pub const POINTS_PER_DECADE: u32 = 50;
pub const HP_AT_HZ: f64 = 10e6;
/// The errors are also taken over f0/10 to 10 f0 alone, well below the followers' own poles.
pub const INNER_BAND_HZ: (f64, f64) = (100e3, 10e6);
/// The notch depth is the notch gain here over its least gain in the sweep, as the core's bench.
pub const NOTCH_REFERENCE_HZ: f64 = 100e3;
/// The hold sources whose branch currents the deck writes: LP, BP, HP.
pub const SOURCES: [&str; 3] = ["i(vlp)", "i(vbp)", "i(vhp)"];

const RESPONSES_FILE: &str = "responses.txt";
const BENCH_IBIAS: &str = "10u"; // as benches/biquad/core_ac.sp
const HOLD_V: f64 = 1.5;

// POLY SUBSTRATE CAPACITANCE

/// sky130_fd_pr__model__parasitic__cap_p2ps: crpf_precision of 1.06e-4 F/m2 over weff x (l + 2.08 um).
/// The xhigh_po subcircuit places one at each end of a segment with m = 0.5, and sw_fox_poly_cap is
/// 1 in the tt, ss and ff sections of the combined library (all take parameters_cap_nom).
pub const P2PS_F_PER_UM2: f64 = 1.06e-16;
pub const P2PS_DL_UM: f64 = 2.08;
pub const P2PS_END_SHARE: f64 = 0.5;

/// Substrate capacitance at one end of a res_xhigh_po segment of w x l, F. sw_polycd (5.5e-9 um at
/// ss and ff) is left out of weff.
pub fn end_capacitance_f(w_um: f64, l_um: f64) -> Result<f64> {
    let weff = w_um - RES_DW_UM;
    ensure!(weff.is_finite() && weff > 0.0 && l_um.is_finite() && l_um > 0.0, "a resistor segment of {w_um} x {l_um} um");
    Ok(P2PS_END_SHARE * weff * (l_um + P2PS_DL_UM) * P2PS_F_PER_UM2)
}

// DRAWN PASSIVES

/// The keys of build/biquad_core/design.toml that the model takes. R1 and R2 are as drawn, without
/// the followers' Rx.
#[derive(Clone, Debug, PartialEq, Deserialize)]
pub struct Design {
    pub segments: u32,
    pub res_w_um: f64,
    pub r1_segment_l_um: f64,
    pub r2_segment_l_um: f64,
    pub r1_drawn_ohm: f64,
    pub r2_drawn_ohm: f64,
    pub c1_pf: f64,
    pub c2_pf: f64,
}

impl Design {
    pub fn from_toml(text: &str) -> Result<Design> {
        let d: Design = toml::from_str(text)?;
        ensure!(d.segments >= 1, "segments = {}", d.segments);
        for (key, value) in [
            ("res_w_um", d.res_w_um),
            ("r1_segment_l_um", d.r1_segment_l_um),
            ("r2_segment_l_um", d.r2_segment_l_um),
            ("r1_drawn_ohm", d.r1_drawn_ohm),
            ("r2_drawn_ohm", d.r2_drawn_ohm),
            ("c1_pf", d.c1_pf),
            ("c2_pf", d.c2_pf),
        ] {
            ensure!(value.is_finite() && value > 0.0, "{key} = {value} is no positive value");
        }
        Ok(d)
    }

    pub fn load(path: &Path) -> Result<Design> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        Design::from_toml(&text).with_context(|| format!("{}: not the core's design file", path.display()))
    }

    /// C_A and C_B: the substrate capacitance at the first end of R1 (node A) and of R2 (node B).
    pub fn end_caps(&self) -> Result<(f64, f64)> {
        Ok((end_capacitance_f(self.res_w_um, self.r1_segment_l_um)?, end_capacitance_f(self.res_w_um, self.r2_segment_l_um)?))
    }
}

/// The core from the drawn passives and the macromodels cf1, cf2 and cf3, with C_A and C_B either
/// zero or the resistors' first-end capacitances.
pub fn core(design: &Design, followers: &[Follower], end_caps: bool) -> Result<Core> {
    let find = |name: &str| -> Result<Follower> {
        let mut matching = followers.iter().filter(|f| f.name == name);
        let found = matching.next().with_context(|| format!("no macromodel of {name}"))?;
        ensure!(matching.next().is_none(), "two macromodels of {name}");
        Ok(found.clone())
    };
    let (c_a, c_b) = if end_caps { design.end_caps()? } else { (0.0, 0.0) };
    Ok(Core {
        r1: design.r1_drawn_ohm,
        r2: design.r2_drawn_ohm,
        c1: design.c1_pf * 1e-12,
        c2: design.c2_pf * 1e-12,
        c_a,
        c_b,
        cf1: find("cf1")?,
        cf2: find("cf2")?,
        cf3: find("cf3")?,
    })
}

// DECK

pub fn condition_text(at: Condition) -> String {
    format!("{} {} C {:.1} V", at.corner, at.temp_c, at.vdd)
}

/// One core biased as in benches/biquad/core_ac.sp at `at`, 1 A ac into IIN, and the three held outputs
/// written with wrdata.
pub fn deck(lib: &Path, core_netlist: &Path, at: Condition) -> String {
    let mut o = String::new();
    writeln!(o, "biquad core ac against the macromodel: LP, BP and HP at {}", condition_text(at)).unwrap();
    writeln!(o, "* Written by incufo (src/nonideal/versus.rs).").unwrap();
    writeln!(o, ".lib {} {}\n.temp {}\n.include {}", lib.display(), at.corner, at.temp_c, core_netlist.display()).unwrap();
    writeln!(o, "\nVREF vref 0 {HOLD_V}\nVEN en 0 {}\nVDD avdd 0 dc {} ac 0", at.vdd, at.vdd).unwrap();
    for k in 1..=3 {
        writeln!(o, "IB{k} 0 ibias{k} {BENCH_IBIAS}").unwrap();
    }
    writeln!(o, "IIN 0 iin dc 0 ac 1").unwrap();
    writeln!(o, "X1 avdd 0 en ibias1 ibias2 ibias3 vref iin ilp ibp ihp biquad_core").unwrap();
    for output in ["lp", "bp", "hp"] {
        writeln!(o, "V{} i{output} 0 dc {HOLD_V} ac 0", output.to_uppercase()).unwrap();
    }
    writeln!(o, "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12").unwrap();
    // The operating point starts with gmin stepping, as in the core's ac bench: from the junction
    // guesses an iterate can overflow a resistor body's expression, an error that voids the run.
    writeln!(o, "optran 0 1 1 100n 10u 0").unwrap();
    writeln!(o, "ac dec {POINTS_PER_DECADE} {}k {}meg", START_HZ / 1e3, STOP_HZ / 1e6).unwrap();
    writeln!(o, "wrdata {RESPONSES_FILE} {}\n.endc\n.end", SOURCES.join(" ")).unwrap();
    o
}

// SWEEPS

/// Output currents per ampere into IIN at every frequency of a sweep.
#[derive(Clone, Debug, PartialEq)]
pub struct Sweep {
    pub freq_hz: Vec<f64>,
    pub points: Vec<Responses>,
}

impl Sweep {
    pub fn response(&self, response: Response) -> Vec<Complex64> {
        self.points.iter().map(|p| p.get(response)).collect()
    }

    /// The model solved at each frequency.
    pub fn model(core: &Core, freq_hz: &[f64]) -> Result<Sweep> {
        let points = freq_hz.iter().map(|&f| nodal::solve(core, f)).collect::<Result<Vec<_>>>()?;
        Ok(Sweep { freq_hz: freq_hz.to_vec(), points })
    }
}

/// The wrdata text of a finished run, which must span START_HZ to STOP_HZ.
pub fn parse_sweep(text: &str) -> Result<Sweep> {
    let (freq, vectors) = ngspice::parse_wrdata(text, &SOURCES)?;
    let (first, last) = (freq[0], freq[freq.len() - 1]);
    if first > START_HZ * (1.0 + 1e-9) || last < STOP_HZ * (1.0 - 1e-9) {
        bail!("the sweep runs from {first:e} to {last:e} Hz, short of {START_HZ:e} to {STOP_HZ:e} Hz");
    }
    let points = (0..freq.len()).map(|k| Responses { lp: vectors[0][k], bp: vectors[1][k], hp: vectors[2][k] }).collect();
    Ok(Sweep { freq_hz: freq, points })
}

pub fn read_sweep(dir: &Path) -> Result<Sweep> {
    let path = dir.join(RESPONSES_FILE);
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    parse_sweep(&text).with_context(|| path.display().to_string())
}

// MEASURES

/// f0 and Q0 from the BP -3 dB points, the HP gain at HP_AT_HZ and the notch depth.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub f_lo_hz: f64,
    pub f_hi_hz: f64,
    pub f0_hz: f64,
    pub q0: f64,
    pub hp_db: f64,
    pub notch_depth_db: f64,
}

fn half_power_db() -> f64 {
    10.0 * 2f64.log10()
}

fn db(h: Complex64) -> f64 {
    20.0 * h.norm().log10()
}

/// |BP| in dB at every point and the index of the largest, which must lie inside the sweep.
fn bp_peak(freq: &[f64], bp: &[Complex64]) -> Result<(Vec<f64>, usize)> {
    ensure!(freq.len() == bp.len() && freq.len() >= 3, "{} frequencies against {} BP points", freq.len(), bp.len());
    for (k, w) in freq.windows(2).enumerate() {
        ensure!(w[0] > 0.0 && w[1] > w[0], "frequency {} at point {} does not rise from {}", w[1], k + 1, w[0]);
    }
    let levels: Vec<f64> = bp.iter().map(|&h| db(h)).collect();
    if let Some(k) = levels.iter().position(|v| !v.is_finite()) {
        bail!("BP at {:e} Hz is {} and has no level in dB", freq[k], bp[k]);
    }
    let peak = (0..levels.len()).max_by(|&a, &b| levels[a].total_cmp(&levels[b])).unwrap();
    if peak == 0 || peak == levels.len() - 1 {
        bail!("the BP peak lies at the end of the sweep ({:e} Hz)", freq[peak]);
    }
    Ok((levels, peak))
}

/// The half-power points of a sampled BP: the peak is the vertex of the parabola through the
/// largest sample and its neighbours on a log frequency axis, and each crossing is interpolated
/// linearly in dB against log frequency.
pub fn sampled_band(freq: &[f64], bp: &[Complex64]) -> Result<(f64, f64)> {
    let (levels, k) = bp_peak(freq, bp)?;
    let x: Vec<f64> = freq.iter().map(|f| f.ln()).collect();
    let (x0, x1, x2) = (x[k - 1], x[k], x[k + 1]);
    let (y0, y1, y2) = (levels[k - 1], levels[k], levels[k + 1]);
    let d01 = (y1 - y0) / (x1 - x0);
    let d12 = (y2 - y1) / (x2 - x1);
    let curve = (d12 - d01) / (x2 - x0);
    let top = if curve < 0.0 {
        let vertex = 0.5 * (x0 + x1) - d01 / (2.0 * curve);
        y1 + d01 * (vertex - x1) + curve * (vertex - x0) * (vertex - x1)
    } else {
        y1
    };
    let level = top - half_power_db();
    let cross = |a: usize, b: usize| (x[a] + (level - levels[a]) * (x[b] - x[a]) / (levels[b] - levels[a])).exp();

    let low = (1..=k).rev().find(|&j| levels[j - 1] <= level).context("BP does not fall 3 dB below its peak before the sweep starts")?;
    let high =
        (k..levels.len() - 1).find(|&j| levels[j + 1] <= level).context("BP does not fall 3 dB below its peak before the sweep ends")?;
    Ok((cross(low - 1, low), cross(high, high + 1)))
}

/// The half-power points of the model's BP: the peak by golden-section search between the
/// neighbours of the largest grid point, each crossing by bisection between grid points.
pub fn model_band(core: &Core, grid: &[f64]) -> Result<(f64, f64)> {
    let bp: Vec<Complex64> = grid.iter().map(|&f| Ok(nodal::solve(core, f)?.bp)).collect::<Result<_>>()?;
    let (levels, k) = bp_peak(grid, &bp)?;
    let level_at = |x: f64| -> Result<f64> { Ok(db(nodal::solve(core, x.exp())?.bp)) };

    let ratio = (5f64.sqrt() - 1.0) / 2.0;
    let (mut a, mut b) = (grid[k - 1].ln(), grid[k + 1].ln());
    let (mut p, mut q) = (b - ratio * (b - a), a + ratio * (b - a));
    let (mut level_p, mut level_q) = (level_at(p)?, level_at(q)?);
    for _ in 0..100 {
        if level_p > level_q {
            b = q;
            (q, level_q) = (p, level_p);
            p = b - ratio * (b - a);
            level_p = level_at(p)?;
        } else {
            a = p;
            (p, level_p) = (q, level_q);
            q = a + ratio * (b - a);
            level_q = level_at(q)?;
        }
    }
    let top = level_at(0.5 * (a + b))?.max(levels[k]);
    let level = top - half_power_db();

    let bisect = |below: f64, above: f64| -> Result<f64> {
        let (mut under, mut over) = (below.ln(), above.ln());
        for _ in 0..100 {
            let mid = 0.5 * (under + over);
            if level_at(mid)? <= level { under = mid } else { over = mid }
        }
        Ok((0.5 * (under + over)).exp())
    };
    let low = (1..=k)
        .rev()
        .find(|&j| levels[j - 1] <= level)
        .context("the model's BP does not fall 3 dB below its peak before the sweep starts")?;
    let high = (k..levels.len() - 1)
        .find(|&j| levels[j + 1] <= level)
        .context("the model's BP does not fall 3 dB below its peak before the sweep ends")?;
    Ok((bisect(grid[low - 1], grid[low])?, bisect(grid[high + 1], grid[high])?))
}

/// The notch gain at NOTCH_REFERENCE_HZ over its least sampled gain, dB.
pub fn notch_depth_db(freq: &[f64], notch: &[Complex64]) -> Result<f64> {
    let reference = db(value_at(freq, notch, NOTCH_REFERENCE_HZ)?);
    let least = notch.iter().map(|&h| db(h)).fold(f64::INFINITY, f64::min);
    ensure!(reference.is_finite() && least.is_finite(), "the notch has no level in dB (reference {reference}, least {least})");
    Ok(reference - least)
}

fn figures(sweep: &Sweep, (f_lo, f_hi): (f64, f64)) -> Result<Figures> {
    let f0 = (f_lo * f_hi).sqrt();
    let hp = db(value_at(&sweep.freq_hz, &sweep.response(Response::Highpass), HP_AT_HZ)?);
    ensure!(hp.is_finite(), "HP at {HP_AT_HZ:e} Hz has no level in dB");
    Ok(Figures {
        f_lo_hz: f_lo,
        f_hi_hz: f_hi,
        f0_hz: f0,
        q0: f0 / (f_hi - f_lo),
        hp_db: hp,
        notch_depth_db: notch_depth_db(&sweep.freq_hz, &sweep.response(Response::Notch))?,
    })
}

pub fn simulated_figures(sweep: &Sweep) -> Result<Figures> {
    figures(sweep, sampled_band(&sweep.freq_hz, &sweep.response(Response::Bandpass))?)
}

/// The model's figures. The notch depth is taken on the model sampled at the simulated
/// frequencies, so that the two depths see the same grid.
pub fn model_figures(core: &Core, model: &Sweep) -> Result<Figures> {
    figures(model, model_band(core, &model.freq_hz)?)
}

// COMPARISON

/// One model of the core against one ngspice sweep.
#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub condition: String,
    pub c_a: f64,
    pub c_b: f64,
    /// Response::ALL order; dB and degrees are the model's deviation from ngspice
    pub worst: Vec<Worst>,
    pub worst_inner: Vec<Worst>, // over INNER_BAND_HZ
    pub model: Figures,
    pub simulated: Figures,
}

/// The core's model against the simulated sweep at every simulated frequency, for every response.
pub fn compare(condition: &str, core: &Core, simulated: &Sweep) -> Result<Comparison> {
    let model = Sweep::model(core, &simulated.freq_hz)?;
    let freq = &simulated.freq_hz;
    let (first, last) = (INNER_BAND_HZ.0 * (1.0 - 1e-9), INNER_BAND_HZ.1 * (1.0 + 1e-9));
    let inner: Vec<usize> = (0..freq.len()).filter(|&k| freq[k] >= first && freq[k] <= last).collect();
    let pick = |values: &[Complex64]| inner.iter().map(|&k| values[k]).collect::<Vec<_>>();
    let inner_freq: Vec<f64> = inner.iter().map(|&k| freq[k]).collect();

    let mut worst = Vec::new();
    let mut worst_inner = Vec::new();
    for response in Response::ALL {
        let (ours, theirs) = (model.response(response), simulated.response(response));
        let w = compare::compare(response, freq, &ours, &theirs).with_context(|| format!("{condition}: the model against ngspice"))?;
        worst.push(w);
        let w = compare::compare(response, &inner_freq, &pick(&ours), &pick(&theirs))
            .with_context(|| format!("{condition}: the model against ngspice from {:e} to {:e} Hz", INNER_BAND_HZ.0, INNER_BAND_HZ.1))?;
        worst_inner.push(w);
    }
    Ok(Comparison {
        condition: condition.to_string(),
        c_a: core.c_a,
        c_b: core.c_b,
        worst,
        worst_inner,
        model: model_figures(core, &model).with_context(|| format!("{condition}: the model's figures"))?,
        simulated: simulated_figures(simulated).with_context(|| format!("{condition}: the ngspice figures"))?,
    })
}

/// The model's f0 within F0_TOLERANCE of ngspice's and its HP at HP_AT_HZ within HP_TOLERANCE_DB.
pub fn check(c: &Comparison) -> Result<()> {
    let f0_error = c.model.f0_hz / c.simulated.f0_hz - 1.0;
    if !(f0_error.abs() <= F0_TOLERANCE) {
        bail!(
            "{}: the model's f0 {:.4} MHz is {:+.2} % from ngspice's {:.4} MHz (tolerance {} %)",
            c.condition,
            c.model.f0_hz / 1e6,
            100.0 * f0_error,
            c.simulated.f0_hz / 1e6,
            100.0 * F0_TOLERANCE
        );
    }
    let hp_error = c.model.hp_db - c.simulated.hp_db;
    if !(hp_error.abs() <= HP_TOLERANCE_DB) {
        bail!(
            "{}: the model's HP at {} MHz is {:.3} dB against ngspice's {:.3} dB (tolerance {HP_TOLERANCE_DB} dB)",
            c.condition,
            HP_AT_HZ / 1e6,
            c.model.hp_db,
            c.simulated.hp_db
        );
    }
    Ok(())
}

// RUNS

/// One condition: the models without and with the end capacitances against one ngspice run.
#[derive(Clone, Debug)]
pub struct Point {
    pub condition: String,
    pub followers: Vec<Follower>,
    pub without_caps: Comparison,
    pub with_caps: Comparison,
    pub extract_seconds: f64,
    pub ac_seconds: f64,
}

/// Extracts the macromodels at `at` from `netlists_dir` (cf1.spice to cf3.spice), runs the core of
/// `netlists_dir`/biquad_core.spice, and compares. `work` holds both runs afterwards.
pub fn run(netlists_dir: &Path, design_path: &Path, work: &Path, at: Condition) -> Result<Point> {
    let condition = condition_text(at);
    let netlist = netlists_dir.join("biquad_core.spice");
    let netlist = std::fs::canonicalize(&netlist).with_context(|| format!("no netlist {}", netlist.display()))?;
    let design = Design::load(design_path)?;
    let lib = crate::bias::pdk_root()?.join("sky130A/libs.tech/combined/sky130.lib.spice");
    ensure!(lib.is_file(), "no model library {}", lib.display());

    let extraction = extract::run(netlists_dir, &work.join("extract"), at).with_context(|| format!("{condition}: extraction"))?;

    let ac = work.join("ac");
    let start = Instant::now();
    ngspice::run(&ac, &deck(&lib, &netlist, at)).with_context(|| format!("the core's ac deck at {condition} did not run"))?;
    let ac_seconds = start.elapsed().as_secs_f64();
    let simulated = read_sweep(&ac)?;

    let without_caps = compare(&condition, &core(&design, &extraction.followers, false)?, &simulated)?;
    let with_caps = compare(&condition, &core(&design, &extraction.followers, true)?, &simulated)?;
    Ok(Point { condition, followers: extraction.followers, without_caps, with_caps, extract_seconds: extraction.seconds, ac_seconds })
}

// TABLES

fn error_table(o: &mut String, points: &[Point], pick: fn(&Point) -> &Comparison) {
    let (first, last) = (INNER_BAND_HZ.0 / 1e6, INNER_BAND_HZ.1 / 1e6);
    writeln!(
        o,
        "| point | output | worst dB | at, Hz | worst degrees | at, Hz | dB, {first} to {last} MHz | degrees, {first} to {last} MHz |\n\
         |---|---|---|---|---|---|---|---|"
    )
    .unwrap();
    for p in points {
        let c = pick(p);
        for (w, inner) in c.worst.iter().zip(&c.worst_inner) {
            writeln!(
                o,
                "| {} | {} | {:+.3} | {:.3e} | {:+.2} | {:.3e} | {:+.3} | {:+.2} |",
                p.condition,
                w.db.response.name(),
                w.db.value,
                w.db.freq_hz,
                w.deg.value,
                w.deg.freq_hz,
                inner.db.value,
                inner.deg.value
            )
            .unwrap();
        }
    }
}

/// The errors of both models per point and output, then f0, Q0, HP and notch depth of ngspice and
/// of both models side by side.
pub fn table(points: &[Point]) -> String {
    let mut o = String::new();
    let caps = |p: &Point| format!("{:.2} / {:.2}", p.with_caps.c_a * 1e15, p.with_caps.c_b * 1e15);
    writeln!(o, "## Model with C_A = C_B = 0 against ngspice\n").unwrap();
    error_table(&mut o, points, |p| &p.without_caps);
    writeln!(o, "\n## Model with the resistors' end capacitances on A and B against ngspice\n").unwrap();
    writeln!(o, "C_A / C_B, fF: {}\n", points.iter().map(|p| format!("{} at {}", caps(p), p.condition)).collect::<Vec<_>>().join(", "))
        .unwrap();
    error_table(&mut o, points, |p| &p.with_caps);

    writeln!(o, "\n## Figures\n").unwrap();
    o.push_str(&format!(
        "| point | source | f0, MHz | f0 error | Q0 | HP at {} MHz, dB | notch depth, dB |\n|---|---|---|---|---|---|---|\n",
        HP_AT_HZ / 1e6
    ));
    for p in points {
        let reference = p.without_caps.simulated;
        let rows = [("ngspice", reference), ("model, C_A = C_B = 0", p.without_caps.model), ("model, end caps", p.with_caps.model)];
        for (source, f) in rows {
            writeln!(
                o,
                "| {} | {source} | {:.4} | {:+.2} % | {:.4} | {:+.3} | {:.2} |",
                p.condition,
                f.f0_hz / 1e6,
                100.0 * (f.f0_hz / reference.f0_hz - 1.0),
                f.q0,
                f.hp_db,
                f.notch_depth_db
            )
            .unwrap();
        }
    }

    writeln!(o, "\n## Run times\n\n| point | extraction, s | core ac, s |\n|---|---|---|").unwrap();
    for p in points {
        writeln!(o, "| {} | {:.1} | {:.1} |", p.condition, p.extract_seconds, p.ac_seconds).unwrap();
    }
    o
}

pub fn print_table(points: &[Point]) {
    println!("{}", table(points));
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::filter::biquad::Elements;
    use crate::sizing::headroom::TYPICAL;
    use std::path::PathBuf;

    const DESIGN: &str = "# Generated by incufo core: the drawn passives of biquad_core; do not edit.
r_level_ohm = 37500
segments = 4
res_w_um = 5.73
r1_segment_l_um = 23.35
r2_segment_l_um = 23.35
r1_drawn_ohm = 33051.2
r2_drawn_ohm = 33051.2
c1_pf = 3.0492
c2_pf = 6.0985
";

    fn release() -> Elements {
        Elements::from_f0_q0(0.9842e6, 0.7071, 37.5e3)
    }

    /// `per_decade` points a decade from `start` to `stop`, both included.
    fn grid(start: f64, stop: f64, per_decade: u32) -> Vec<f64> {
        let steps = ((stop / start).log10() * per_decade as f64).round() as i32;
        (0..=steps).map(|k| start * 10f64.powf(k as f64 / per_decade as f64)).collect()
    }

    fn ideal_sweep(e: &Elements, freq: &[f64]) -> Sweep {
        Sweep::model(&nodal::ideal(e), freq).unwrap()
    }

    fn close(a: f64, b: f64, tol: f64) -> bool {
        (a / b - 1.0).abs() <= tol
    }

    #[test]
    fn end_capacitance_by_hand() {
        // 0.5 x 5.674 x 25.43 um2 x 1.06e-16 F/um2 = 7.64736 fF; ngspice at tt gives 7.647360 fF
        let c = end_capacitance_f(5.73, 23.35).unwrap();
        assert!((c - 7.64736e-15).abs() < 1e-20, "{c:e}");
        for (w, l) in [(RES_DW_UM, 23.35), (5.73, 0.0), (f64::NAN, 23.35), (5.73, -1.0)] {
            assert!(end_capacitance_f(w, l).is_err(), "{w} x {l}");
        }
    }

    #[test]
    fn design_file_is_read_and_checked() {
        let d = Design::from_toml(DESIGN).unwrap();
        assert_eq!((d.segments, d.r1_drawn_ohm, d.c2_pf), (4, 33051.2, 6.0985));
        let (c_a, c_b) = d.end_caps().unwrap();
        assert_eq!(c_a, c_b);
        let longer = Design::from_toml(&DESIGN.replace("r2_segment_l_um = 23.35", "r2_segment_l_um = 30")).unwrap();
        assert!(longer.end_caps().unwrap().1 > c_a);

        assert!(Design::from_toml(&DESIGN.replace("c1_pf = 3.0492\n", "")).is_err());
        assert!(Design::from_toml(&DESIGN.replace("c1_pf = 3.0492", "c1_pf = \"3.0492\"")).is_err());
        assert!(Design::from_toml(&DESIGN.replace("r2_drawn_ohm = 33051.2", "r2_drawn_ohm = -33051.2")).is_err());
        assert!(Design::from_toml(&DESIGN.replace("segments = 4", "segments = 0")).is_err());
        assert!(Design::from_toml("r1_drawn_ohm = = 3").is_err());
        assert!(Design::load(Path::new("/nokit/design.toml")).is_err());
    }

    fn followers() -> Vec<Follower> {
        vec![Follower::ideal("cf1", &[1, -1]), Follower::ideal("cf2", &[1]), Follower::ideal("cf3", &[1, 1, -1])]
    }

    #[test]
    fn core_takes_each_follower_by_name() {
        let d = Design::from_toml(DESIGN).unwrap();
        let bare = core(&d, &followers(), false).unwrap();
        assert_eq!((bare.r1, bare.c_a, bare.c_b), (33051.2, 0.0, 0.0));
        assert!((bare.c1 - 3.0492e-12).abs() < 1e-24);
        let capped = core(&d, &followers(), true).unwrap();
        assert_eq!((capped.c_a, capped.c_b), d.end_caps().unwrap());

        let mut shuffled = followers();
        shuffled.reverse();
        assert_eq!(core(&d, &shuffled, true).unwrap(), capped);
        assert!(core(&d, &followers()[..2], false).is_err());
        let mut twice = followers();
        twice.push(Follower::ideal("cf2", &[1]));
        assert!(core(&d, &twice, false).is_err());
    }

    #[test]
    fn deck_holds_one_core_at_the_condition() {
        let hot = Condition { corner: "ss", temp_c: 125.0, vdd: 3.0 };
        let text = deck(Path::new("/kit/sky130.lib.spice"), Path::new("/build/biquad_core.spice"), hot);
        assert!(text.starts_with("biquad core ac against the macromodel: LP, BP and HP at ss 125 C 3.0 V\n"));
        assert!(text.contains(".lib /kit/sky130.lib.spice ss\n.temp 125\n.include /build/biquad_core.spice\n"));
        assert!(text.contains("VEN en 0 3\nVDD avdd 0 dc 3 ac 0\n"));
        assert_eq!(text.matches("\nX").count(), 1);
        assert_eq!(text.matches(" 10u\n").count(), 3);
        assert!(text.contains("IIN 0 iin dc 0 ac 1\n"));
        assert!(text.contains("VLP ilp 0 dc 1.5 ac 0\nVBP ibp 0 dc 1.5 ac 0\nVHP ihp 0 dc 1.5 ac 0\n"));
        assert!(text.contains("\noptran 0 1 1 100n 10u 0\nac dec 50 10k 100meg\nwrdata responses.txt i(vlp) i(vbp) i(vhp)\n"));
        assert!(text.contains("set num_threads=1\n") && text.contains("set wr_singlescale\nset wr_vecnames\n"));
    }

    fn wrdata(sweep: &Sweep) -> String {
        let mut o = String::from(" frequency");
        for n in SOURCES {
            write!(o, " {n} {n}").unwrap();
        }
        o.push('\n');
        for (f, p) in sweep.freq_hz.iter().zip(&sweep.points) {
            write!(o, " {f:.12e}").unwrap();
            for h in [p.lp, p.bp, p.hp] {
                write!(o, " {:.12e} {:.12e}", h.re, h.im).unwrap();
            }
            o.push('\n');
        }
        o
    }

    #[test]
    fn a_written_sweep_is_read_back() {
        let sweep = ideal_sweep(&release(), &grid(START_HZ, STOP_HZ, POINTS_PER_DECADE));
        let back = parse_sweep(&wrdata(&sweep)).unwrap();
        assert_eq!(back.freq_hz.len(), 201);
        for (a, b) in back.points.iter().zip(&sweep.points) {
            assert!((a.hp - b.hp).norm() < 1e-11 && (a.lp - b.lp).norm() < 1e-11 && (a.bp - b.bp).norm() < 1e-11);
        }

        let dir = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/test-runs/versus_unit");
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join(RESPONSES_FILE), wrdata(&sweep)).unwrap();
        assert_eq!(read_sweep(&dir).unwrap().freq_hz.len(), 201);
        assert!(format!("{:#}", read_sweep(Path::new("/nokit")).unwrap_err()).contains("/nokit/responses.txt"));
    }

    #[test]
    fn a_short_or_garbled_sweep_fails() {
        let e = release();
        let full = grid(START_HZ, STOP_HZ, POINTS_PER_DECADE);
        assert!(parse_sweep(&wrdata(&ideal_sweep(&e, &full[1..]))).is_err());
        assert!(parse_sweep(&wrdata(&ideal_sweep(&e, &full[..full.len() - 1]))).is_err());
        let text = wrdata(&ideal_sweep(&e, &full));
        assert!(parse_sweep(&text.replacen("i(vhp) i(vhp)", "i(vlp) i(vlp)", 1)).is_err());
        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        lines[40] = lines[40].replacen(" ", " x", 3);
        assert!(parse_sweep(&lines.join("\n")).is_err());
        assert!(parse_sweep("").is_err());
    }

    #[test]
    fn sampled_band_finds_f0_and_q0() {
        for e in [release(), Elements::from_f0_q0(1.3e6, 0.5, 20e3), Elements::from_f0_q0(0.7e6, 2.0, 20e3)] {
            let freq = grid(START_HZ, STOP_HZ, POINTS_PER_DECADE);
            let bp: Vec<Complex64> = freq.iter().map(|&f| e.gain(Response::Bandpass, f)).collect();
            let (lo, hi) = sampled_band(&freq, &bp).unwrap();
            let f0 = (lo * hi).sqrt();
            assert!(close(f0, e.f0_hz(), 2e-4), "f0 {f0} against {}", e.f0_hz());
            assert!(close(f0 / (hi - lo), e.q0(), 2e-3), "Q0 {} against {}", f0 / (hi - lo), e.q0());
        }
    }

    #[test]
    fn model_band_is_the_closed_form() {
        let e = release();
        let core = nodal::ideal(&e);
        let (lo, hi) = model_band(&core, &grid(START_HZ, STOP_HZ, POINTS_PER_DECADE)).unwrap();
        let f0 = (lo * hi).sqrt();
        assert!(close(f0, e.f0_hz(), 1e-9), "{f0}");
        assert!(close(f0 / (hi - lo), e.q0(), 1e-9), "{}", f0 / (hi - lo));
    }

    /// The ideal BP's lower half-power point.
    fn f_lo(e: &Elements) -> f64 {
        let b = e.bandwidth_hz();
        (b * b / 4.0 + e.f0_hz().powi(2)).sqrt() - b / 2.0
    }

    #[test]
    fn a_band_edge_just_outside_the_sweep_fails() {
        let e = release();
        let (lo, hi) = (f_lo(&e), f_lo(&e) + e.bandwidth_hz());
        for (start, stop, ok) in [(lo * 0.995, hi * 1.005, true), (lo * 1.005, hi * 1.005, false), (lo * 0.995, hi * 0.995, false)] {
            let freq = grid(start, stop, 1000);
            let bp: Vec<Complex64> = freq.iter().map(|&f| e.gain(Response::Bandpass, f)).collect();
            assert_eq!(sampled_band(&freq, &bp).is_ok(), ok, "{start:e} to {stop:e} Hz");
            let core = nodal::ideal(&e);
            assert_eq!(model_band(&core, &freq).is_ok(), ok, "model, {start:e} to {stop:e} Hz");
        }
    }

    #[test]
    fn the_larger_peak_sets_the_band() {
        // two separate bandpass humps at 100 kHz and 10 MHz, the larger one first and then second
        let freq = grid(START_HZ, STOP_HZ, POINTS_PER_DECADE);
        let (low, high) = (Elements::from_f0_q0(100e3, 2.0, 20e3), Elements::from_f0_q0(10e6, 2.0, 20e3));
        for (scale_low, scale_high, f0) in [(1.0, 0.5, 100e3), (0.5, 1.0, 10e6)] {
            let bp: Vec<Complex64> = freq
                .iter()
                .map(|&f| {
                    let (a, b) = (low.gain(Response::Bandpass, f) * scale_low, high.gain(Response::Bandpass, f) * scale_high);
                    if a.norm() > b.norm() { a } else { b }
                })
                .collect();
            let (lo, hi) = sampled_band(&freq, &bp).unwrap();
            assert!(close((lo * hi).sqrt(), f0, 2e-3), "{} against {f0}", (lo * hi).sqrt());
        }
    }

    #[test]
    fn garbled_bandpass_fails() {
        let e = release();
        let freq = grid(START_HZ, STOP_HZ, POINTS_PER_DECADE);
        let bp: Vec<Complex64> = freq.iter().map(|&f| e.gain(Response::Bandpass, f)).collect();
        assert!(sampled_band(&freq[1..], &bp).is_err());
        assert!(sampled_band(&freq[..2], &bp[..2]).is_err());
        for value in [Complex64::new(f64::NAN, 0.0), Complex64::new(0.0, 0.0)] {
            let mut bad = bp.clone();
            bad[120] = value;
            assert!(sampled_band(&freq, &bad).is_err(), "{value}");
        }
        let mut falling = freq.clone();
        falling.swap(100, 101);
        assert!(sampled_band(&falling, &bp).is_err());
        // a peak at either end of the sweep
        let rising: Vec<Complex64> = freq.iter().map(|&f| Complex64::new(f, 0.0)).collect();
        let sinking: Vec<Complex64> = freq.iter().map(|&f| Complex64::new(1.0 / f, 0.0)).collect();
        assert!(sampled_band(&freq, &rising).is_err() && sampled_band(&freq, &sinking).is_err());
    }

    #[test]
    fn notch_depth_takes_the_least_anywhere() {
        let freq = grid(START_HZ, STOP_HZ, POINTS_PER_DECADE);
        for (deep, shallow) in [(100, 170), (170, 100)] {
            let mut notch = vec![Complex64::new(0.5, 0.0); freq.len()];
            notch[deep] = Complex64::new(0.0, 0.5e-3);
            notch[shallow] = Complex64::new(0.5e-2, 0.0);
            let depth = notch_depth_db(&freq, &notch).unwrap();
            assert!((depth - 60.0).abs() < 1e-9, "{depth}");
        }
        let notch = vec![Complex64::new(0.5, 0.0); freq.len()];
        let from_reference: Vec<f64> = freq.iter().map(|f| f * 10.0).collect();
        assert_eq!(notch_depth_db(&from_reference, &notch).unwrap(), 0.0);
        let late: Vec<f64> = freq.iter().map(|f| f * 10.5).collect();
        assert!(notch_depth_db(&late, &notch).is_err());
        let mut zero = notch.clone();
        zero[7] = Complex64::new(0.0, 0.0);
        assert!(notch_depth_db(&freq, &zero).is_err());
    }

    fn capped(e: &Elements) -> Core {
        let mut core = nodal::ideal(e);
        core.c_a = 7.65e-15;
        core.c_b = 7.65e-15;
        core
    }

    #[test]
    fn a_model_against_its_own_sweep_has_no_error() {
        let e = release();
        let freq = grid(START_HZ, STOP_HZ, POINTS_PER_DECADE);
        let core = capped(&e);
        let c = compare("tt 27 C 3.3 V", &core, &Sweep::model(&core, &freq).unwrap()).unwrap();
        assert_eq!(c.worst.len(), 5);
        assert!(c.worst.iter().all(|w| w.db.value.abs() < 1e-12 && w.deg.value.abs() < 1e-9), "{:?}", c.worst);
        assert_eq!(c.worst_inner.len(), 5);
        assert!(c.worst_inner.iter().all(|w| w.db.value == 0.0 && w.deg.value == 0.0));
        assert!(close(c.model.f0_hz, c.simulated.f0_hz, 2e-4) && close(c.model.q0, c.simulated.q0, 2e-3));
        assert_eq!(c.model.hp_db, c.simulated.hp_db);
        assert_eq!(c.model.notch_depth_db, c.simulated.notch_depth_db);
        check(&c).unwrap();
        assert_eq!((c.c_a, c.c_b), (7.65e-15, 7.65e-15));
    }

    #[test]
    fn a_doubled_resistor_shows_in_every_figure() {
        let e = release();
        let freq = grid(START_HZ, STOP_HZ, POINTS_PER_DECADE);
        let simulated = ideal_sweep(&e, &freq);
        let doubled = nodal::ideal(&Elements { r1: 2.0 * e.r1, r2: 2.0 * e.r2, ..e });
        let c = compare("tt 27 C 3.3 V", &doubled, &simulated).unwrap();
        assert!(close(c.model.f0_hz, c.simulated.f0_hz / 2.0, 1e-3));
        let lp = &c.worst[0];
        assert_eq!(lp.db.response, Response::Lowpass);
        // w0^2 falls by 4, so LP is 12 dB low far above f0
        assert!((lp.db.value + 12.04).abs() < 0.1 && lp.db.freq_hz > 10e6, "{lp:?}");
        assert!(check(&c).unwrap_err().to_string().contains("f0"));
    }

    #[test]
    fn the_inner_band_ends_at_its_edges() {
        let e = release();
        let freq = grid(START_HZ, STOP_HZ, POINTS_PER_DECADE);
        let core = nodal::ideal(&e);
        let edge = |f: f64| freq.iter().position(|&x| (x / f - 1.0).abs() < 1e-9).unwrap();
        let (low, high) = (edge(INNER_BAND_HZ.0), edge(INNER_BAND_HZ.1));
        for (k, inside) in [(low - 1, false), (low, true), (high, true), (high + 1, false)] {
            let mut simulated = ideal_sweep(&e, &freq);
            simulated.points[k].hp *= 1.1;
            simulated.points[100].hp *= 1.01;
            let c = compare("tt", &core, &simulated).unwrap();
            let (all, inner) = (c.worst[2], c.worst_inner[2]);
            assert_eq!(all.db.freq_hz, freq[k]);
            assert!((all.db.value + 20.0 * 1.1f64.log10()).abs() < 1e-9);
            if inside {
                assert_eq!(inner.db.freq_hz, freq[k]);
            } else {
                assert_eq!(inner.db.freq_hz, freq[100]);
                assert!((inner.db.value + 20.0 * 1.01f64.log10()).abs() < 1e-9);
            }
        }
    }

    #[test]
    fn a_model_sweep_on_another_grid_fails() {
        let e = release();
        let freq = grid(START_HZ, STOP_HZ, POINTS_PER_DECADE);
        let mut simulated = ideal_sweep(&e, &freq);
        simulated.points.pop();
        assert!(compare("tt", &nodal::ideal(&e), &simulated).is_err());
    }

    fn comparison(f0_ratio: f64, hp_step_db: f64) -> Comparison {
        let e = release();
        let freq = grid(START_HZ, STOP_HZ, POINTS_PER_DECADE);
        let core = nodal::ideal(&e);
        let mut c = compare(&condition_text(TYPICAL), &core, &ideal_sweep(&e, &freq)).unwrap();
        c.model.f0_hz = c.simulated.f0_hz * f0_ratio;
        c.model.hp_db = c.simulated.hp_db + hp_step_db;
        c
    }

    #[test]
    fn just_past_each_tolerance_fails() {
        for sign in [1.0, -1.0] {
            assert!(check(&comparison(1.0 + sign * 0.999 * F0_TOLERANCE, 0.0)).is_ok());
            let error = check(&comparison(1.0 + sign * 1.001 * F0_TOLERANCE, 0.0)).unwrap_err().to_string();
            assert!(error.starts_with("tt 27 C 3.3 V: the model's f0"), "{error}");
            assert!(check(&comparison(1.0, sign * 0.999 * HP_TOLERANCE_DB)).is_ok());
            let error = check(&comparison(1.0, sign * 1.001 * HP_TOLERANCE_DB)).unwrap_err().to_string();
            assert!(error.contains("HP at 10 MHz"), "{error}");
        }
        for ratio in [2.0, 0.5] {
            assert!(check(&comparison(ratio, 0.0)).is_err());
        }
        // a factor of 2 in HP is 6 dB
        assert!(check(&comparison(1.0, 20.0 * 2f64.log10())).is_err());
        assert!(check(&comparison(f64::NAN, 0.0)).is_err());
        assert!(check(&comparison(1.0, f64::NAN)).is_err());
    }

    #[test]
    fn the_table_has_a_row_per_point_and_output() {
        let c = comparison(1.0, 0.0);
        let point = |condition: &str| Point {
            condition: condition.to_string(),
            followers: followers(),
            without_caps: c.clone(),
            with_caps: Comparison { c_a: 7.65e-15, c_b: 7.7e-15, ..c.clone() },
            extract_seconds: 2.5,
            ac_seconds: 1.3,
        };
        let text = table(&[point("tt 27 C 3.3 V"), point("ff -40 C 3.6 V")]);
        for response in Response::ALL {
            assert_eq!(text.matches(&format!("| ff -40 C 3.6 V | {} |", response.name())).count(), 2, "{text}");
        }
        assert_eq!(text.matches("| tt 27 C 3.3 V | model, end caps |").count(), 1);
        assert!(text.contains("7.65 / 7.70 at tt 27 C 3.3 V"));
        assert!(text.contains("| ff -40 C 3.6 V | 2.5 | 1.3 |"));
    }
}
