use super::biquad::{Elements, Response};
use super::{bode, centring, compare, ideal, sensitivity};
use crate::sky130::resistor;
use crate::files::write_atomic;
use crate::spec::FilterSpec;
use anyhow::{Result, bail};
use num_complex::Complex64;
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// The sweep of the CSV and the plot, the same as the ideal run's.
pub fn frequencies() -> Vec<f64> {
    let n = 5 * ideal::POINTS_PER_DECADE;
    (0..=n)
        .map(|k| 1e3 * 10f64.powf(k as f64 / ideal::POINTS_PER_DECADE as f64))
        .collect()
}

fn eng(v: f64, unit: &str) -> String {
    let (scale, prefix) = match v.abs() {
        x if x >= 1e6 => (1e-6, "M"),
        x if x >= 1e3 => (1e-3, "k"),
        x if x >= 1.0 || x == 0.0 => (1.0, ""),
        x if x >= 1e-9 => (1e9, "n"),
        _ => (1e12, "p"),
    };
    format!("{} {prefix}{unit}", v * scale)
}

/// Magnitude (dB) and phase (degrees) of the five responses, one row a frequency.
pub fn csv(e: &Elements, freq_hz: &[f64]) -> String {
    let mut o = String::from("freq_hz");
    for r in Response::ALL {
        write!(o, ",{0}_db,{0}_deg", r.name()).unwrap();
    }
    o.push('\n');
    for &f in freq_hz {
        write!(o, "{f:.6e}").unwrap();
        for r in Response::ALL {
            let h = e.gain(r, f);
            write!(o, ",{:.6},{:.4}", 20.0 * h.norm().log10(), h.arg().to_degrees()).unwrap();
        }
        o.push('\n');
    }
    o
}

/// The equation's figures and the sensitivity table, as printed.
fn figures(spec: &FilterSpec, e: &Elements, rows: &[sensitivity::Row]) -> String {
    let mut o = String::new();
    let pct = |v: f64, t: f64| 100.0 * (v / t - 1.0);
    writeln!(
        o,
        "  elements: R1 = {}, R2 = {}, C1 = {}, C2 = {}",
        eng(e.r1, "ohm"),
        eng(e.r2, "ohm"),
        eng(e.c1, "F"),
        eng(e.c2, "F")
    )
    .unwrap();
    writeln!(
        o,
        "  f0 = {:.6} MHz ({:+.4} % from the target {} MHz)",
        e.f0_hz() / 1e6,
        pct(e.f0_hz(), spec.f0_hz),
        spec.f0_hz / 1e6
    )
    .unwrap();
    writeln!(o, "  Q0 = {:.6} ({:+.4} % from the target {})", e.q0(), pct(e.q0(), spec.q0), spec.q0).unwrap();
    writeln!(o, "  H0 = {} (LP at DC, BP at f0, HP at high frequency)", e.h0()).unwrap();
    writeln!(o, "  bandwidth = {:.6} MHz (f0/Q0)", e.bandwidth_hz() / 1e6).unwrap();
    writeln!(
        o,
        "  sensitivities d ln(figure)/d ln(element): the paper's against central differences of {} % on the responses",
        100.0 * sensitivity::STEP
    )
    .unwrap();
    writeln!(o, "    {:<10} {:<8} {:>7} {:>12} {:>10}", "figure", "element", "paper", "numerical", "deviation").unwrap();
    for r in rows {
        writeln!(
            o,
            "    {:<10} {:<8} {:>7.3} {:>12.6} {:>10.1e}",
            r.figure.name(),
            r.element.name(),
            r.paper,
            r.numerical,
            r.deviation()
        )
        .unwrap();
    }
    o
}

fn ideal_text(rep: &ideal::Report, e: &Elements) -> String {
    let mut o = String::new();
    writeln!(o, "  ideal-follower ngspice .ac, 1 kHz to 100 MHz, {} points a decade:", ideal::POINTS_PER_DECADE).unwrap();
    writeln!(o, "    {:<8} {:>12} {:>12} {:>14} {:>12}", "output", "worst dB", "at Hz", "worst degrees", "at Hz").unwrap();
    for w in &rep.worst {
        writeln!(
            o,
            "    {:<8} {:>12.2e} {:>12.4e} {:>14.2e} {:>12.4e}",
            w.db.response.name(),
            w.db.value,
            w.db.freq_hz,
            w.deg.value,
            w.deg.freq_hz
        )
        .unwrap();
    }
    let nulls: usize = rep.worst.iter().map(|w| w.nulls).sum();
    if nulls > 0 {
        writeln!(o, "    {nulls} points under {:e} judged by depth only", compare::FLOOR).unwrap();
    }
    let pct = |v: f64, t: f64| 100.0 * (v / t - 1.0);
    writeln!(
        o,
        "    BP -3 dB points {:.6} and {:.6} MHz: f0 = sqrt(f_lo f_hi) = {:.6} MHz ({:+.4} % from the equation)",
        rep.f_lo_hz / 1e6,
        rep.f_hi_hz / 1e6,
        rep.f0_hz / 1e6,
        pct(rep.f0_hz, e.f0_hz())
    )
    .unwrap();
    writeln!(
        o,
        "    Q0 = f0/(f_hi - f_lo) = {:.6} ({:+.4} % from the equation)",
        rep.q0_bandwidth,
        pct(rep.q0_bandwidth, e.q0())
    )
    .unwrap();
    writeln!(
        o,
        "    LP phase -90 degrees at {:.6} MHz, Q0 from its slope = {:.6} ({:+.4} % from the bandwidth's)",
        rep.f0_phase_hz / 1e6,
        rep.q0_phase,
        pct(rep.q0_phase, rep.q0_bandwidth)
    )
    .unwrap();
    o
}

/// One source of the resistor's temperature behaviour and the f0 window it leaves.
struct Source {
    what: &'static str,
    tc1: f64,
    tc2: f64,
    tnom_c: f64,
    cold: f64,
    hot: f64,
    window: centring::Window,
}

/// The f0 window of each set of the kit's resistor coefficients.
fn sources(limits_path: &Path) -> Result<Vec<Source>> {
    let text = std::fs::read_to_string(limits_path)
        .map_err(|err| anyhow::anyhow!("reading {}: {err}", limits_path.display()))?;
    let limits = centring::read_limits(&text).map_err(|err| anyhow::anyhow!("{}: {err:#}", limits_path.display()))?;
    let (_, inline) = resistor::from_kit()?;
    let (_, card) = resistor::combined_from_kit()?;
    let mut sources = Vec::new();
    for (what, tc1, tc2, tnom_c, cold, hot) in [
        (
            "ngspice library, inline on the body",
            inline.body_tc1,
            inline.body_tc2,
            resistor::TNOM_C,
            inline.body_ratio(-40.0, resistor::TNOM_C),
            inline.body_ratio(125.0, resistor::TNOM_C),
        ),
        ("combined library, body model card", card.tc1, card.tc2, card.tnom_c, card.ratio(-40.0), card.ratio(125.0)),
    ] {
        let window = centring::window(&limits, 1.0 / hot, 1.0 / cold, centring::OTHER_SHIFT)?;
        sources.push(Source { what, tc1, tc2, tnom_c, cold, hot, window });
    }
    Ok(sources)
}

/// The f0 at tt, 27 C that keeps f0_typ_mc and f0_corners under both sets of coefficients, MHz.
pub fn window_under_both(limits_path: &Path) -> Result<(f64, f64)> {
    let s = sources(limits_path)?;
    let lo = s.iter().map(|s| s.window.lo_mhz).fold(f64::MIN, f64::max);
    let hi = s.iter().map(|s| s.window.hi_mhz).fold(f64::MAX, f64::min);
    if !(lo < hi) {
        bail!("no f0 keeps both rows under both sets of coefficients ({lo:.4} to {hi:.4} MHz)");
    }
    Ok((lo, hi))
}

/// f0 over temperature with the kit resistor's coefficients, from both model libraries of the kit,
/// and the f0 window at tt, 27 C that keeps f0_typ_mc and f0_corners under either.
fn centring_text(spec: &FilterSpec, e: &Elements, limits_path: &Path) -> Result<String> {
    let mut o = String::new();
    let Some(res) = &spec.resistor else {
        writeln!(o, "  f0 over temperature: not computed, the specification names no kit resistor").unwrap();
        return Ok(o);
    };
    let sources = sources(limits_path)?;
    writeln!(
        o,
        "  f0 over temperature, {res} from the kit (tt; R against R(27 C); the MIM has no coefficient), other shifts {} %:",
        100.0 * centring::OTHER_SHIFT
    )
    .unwrap();
    writeln!(
        o,
        "    {:<37} {:>10} {:>9} {:>7} {:>10} {:>10}  f0 window at tt, 27 C (MHz)",
        "coefficients", "tc1 1/K", "tc2 1/K2", "tnom C", "R(-40 C)", "R(125 C)"
    )
    .unwrap();
    for s in &sources {
        writeln!(
            o,
            "    {:<37} {:>10.3e} {:>9.2e} {:>7} {:>9.4}x {:>9.4}x  {:.4} ({}) to {:.4} ({})",
            s.what, s.tc1, s.tc2, s.tnom_c, s.cold, s.hot, s.window.lo_mhz, s.window.lo_row, s.window.hi_mhz, s.window.hi_row
        )
        .unwrap();
    }
    let lo = sources.iter().map(|s| s.window.lo_mhz).fold(f64::MIN, f64::max);
    let hi = sources.iter().map(|s| s.window.hi_mhz).fold(f64::MAX, f64::min);
    let f0 = e.f0_hz() / 1e6;
    if lo < hi {
        let place = if (lo..=hi).contains(&f0) { "inside" } else { "outside" };
        writeln!(
            o,
            "    under both: {lo:.4} to {hi:.4} MHz, centre {:.4} MHz; these elements put f0 at {f0:.5} MHz, {place}",
            0.5 * (lo + hi)
        )
        .unwrap();
    } else {
        writeln!(o, "    no f0 keeps both rows under both sets of coefficients").unwrap();
    }
    Ok(o)
}

/// The whole `incufo equations` command: prints, writes and checks. Ok(false) when a check failed.
pub fn run(spec_path: &Path, out: &Path, limits_path: &Path) -> Result<bool> {
    let spec = FilterSpec::load(spec_path)?;
    let e = spec.elements();
    let dir: PathBuf = out.join("equations").join(&spec.name);
    println!("incufo equations: {} ({})", spec.name, spec_path.display());

    let rows = sensitivity::table(&e)?;
    print!("{}", figures(&spec, &e, &rows));
    let mut failures = Vec::new();
    if let Err(err) = sensitivity::check(&rows) {
        failures.push(format!("sensitivities: {err:#}"));
    }

    match centring_text(&spec, &e, limits_path) {
        Ok(text) => print!("{text}"),
        Err(err) => failures.push(format!("f0 over temperature: {err:#}")),
    }

    let freq = frequencies();
    let csv_path = dir.join("responses.csv");
    write_atomic(&csv_path, csv(&e, &freq).as_bytes())?;
    let values: Vec<Vec<Complex64>> = Response::ALL
        .iter()
        .map(|&r| freq.iter().map(|&f| e.gain(r, f)).collect())
        .collect();
    let curves: Vec<bode::Curve> = Response::ALL
        .iter()
        .zip(&values)
        .map(|(r, v)| bode::Curve { label: r.name(), values: v })
        .collect();
    let title = format!("{}: f0 {:.4} MHz, Q0 {:.4}", spec.name, e.f0_hz() / 1e6, e.q0());
    let svg_path = dir.join("bode.svg");
    write_atomic(&svg_path, bode::svg(&title, &freq, &curves)?.as_bytes())?;

    match ideal::run(&dir.join("ideal"), &spec.name, &e) {
        Ok(rep) => {
            print!("{}", ideal_text(&rep, &e));
            if let Err(err) = ideal::check(&rep, &e) {
                failures.push(format!("ideal-follower run: {err:#}"));
            }
        }
        Err(err) => failures.push(format!("ideal-follower run: {err:#}")),
    }

    println!("wrote {}", csv_path.display());
    println!("wrote {}", svg_path.display());
    for f in &failures {
        println!("equations: FAIL {f}");
    }
    if failures.is_empty() {
        println!("equations: PASS {}", spec.name);
    }
    Ok(failures.is_empty())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn csv_has_every_response_at_every_point() {
        let e = Elements { r1: 1e3, r2: 1e3, c1: 112.5e-12, c2: 225e-12 };
        let f = frequencies();
        assert_eq!(f.len(), 501);
        assert!((f[500] / 1e8 - 1.0).abs() < 1e-12);
        let text = csv(&e, &f);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 502);
        assert_eq!(lines[0].split(',').count(), 11);
        assert!(lines[0].starts_with("freq_hz,lp_db,lp_deg,bp_db,bp_deg"));
        // BP at 1 kHz: -57 dB, -90 degrees (inverting)
        let row: Vec<f64> = lines[1].split(',').map(|w| w.parse().unwrap()).collect();
        assert!((row[3] + 56.99).abs() < 0.01 && (row[4] + 90.08).abs() < 0.01, "{row:?}");
    }

    #[test]
    fn centring_needs_a_kit_resistor_and_a_limits_file() {
        let text = "name = \"x\"\nf0_hz = 1e6\nq0 = 0.7071\nh0 = 1\ntolerance_pct = 0.1\nr_ohm = 2e4\n";
        let spec = FilterSpec::parse(text).unwrap();
        let e = spec.elements();
        assert!(centring_text(&spec, &e, Path::new("/nonexistent")).unwrap().contains("not computed"));
        let kit = FilterSpec::parse(&format!("{text}resistor = \"res_xhigh_po\"\n")).unwrap();
        assert!(centring_text(&kit, &e, Path::new("/nonexistent/biquad.limits.toml")).is_err());
    }
}
