use anyhow::{Result, bail, ensure};
use num_complex::Complex64;
use std::fmt::Write;

/// One response to plot, sampled at the plot's frequencies.
pub struct Curve<'a> {
    pub label: &'a str,
    pub values: &'a [Complex64],
}

// PAGE LAYOUT
const WIDTH: f64 = 960.0;
const HEIGHT: f64 = 700.0;
const LEFT: f64 = 90.0; // plot area, both panels
const RIGHT: f64 = 760.0;
const MAGNITUDE: Panel = Panel { top: 60.0, bottom: 340.0 };
const PHASE: Panel = Panel { top: 370.0, bottom: 610.0 };
const LEGEND_X: f64 = 785.0;
const LEGEND_PITCH: f64 = 22.0;

const DB_STEP: f64 = 20.0;
const DB_DEPTH: f64 = 80.0; // least depth below the largest value before clipping
const DB_HEADROOM: f64 = 3.0;
const DB_SPAN: f64 = 40.0; // least span, so that a flat response sits inside the panel

const MAJOR_GRID: &str = "#c8c8c8";
const MINOR_GRID: &str = "#ececec";
const PALETTE: [&str; 8] = ["#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b", "#e377c2", "#17becf"];

#[derive(Clone, Copy)]
struct Panel {
    top: f64,
    bottom: f64,
}

impl Panel {
    fn y(&self, value: f64, low: f64, high: f64) -> f64 {
        let clipped = value.clamp(low, high);
        self.bottom - (clipped - low) / (high - low) * (self.bottom - self.top)
    }
}

/// Shared logarithmic frequency axis, in decades.
struct Axis {
    low: f64,
    high: f64,
}

impl Axis {
    fn new(freq_hz: &[f64]) -> Axis {
        let low = freq_hz[0].log10();
        let high = freq_hz[freq_hz.len() - 1].log10();
        // A single frequency still needs a span to map onto.
        if high - low < 1e-9 { Axis { low: low - 0.5, high: high + 0.5 } } else { Axis { low, high } }
    }

    fn x(&self, decade: f64) -> f64 {
        LEFT + (decade - self.low) / (self.high - self.low) * (RIGHT - LEFT)
    }

    fn contains(&self, decade: f64) -> bool {
        decade >= self.low - 1e-9 && decade <= self.high + 1e-9
    }

    /// Whole decades inside the axis.
    fn decades(&self) -> std::ops::RangeInclusive<i64> {
        (self.low - 1e-9).ceil() as i64..=(self.high + 1e-9).floor() as i64
    }

    /// Decades between labelled grid lines, so that a wide span keeps to about ten labels.
    fn stride(&self) -> i64 {
        let count = self.decades().count() as i64;
        [1, 2, 3, 5, 10, 20, 30, 50, 100, 200].into_iter().find(|s| count <= 10 * s).unwrap_or(1000)
    }
}

/// A standalone SVG 1.1 Bode plot of the curves: magnitude in dB above, phase in degrees below.
pub fn svg(title: &str, freq_hz: &[f64], curves: &[Curve]) -> Result<String> {
    check(freq_hz, curves)?;
    let axis = Axis::new(freq_hz);
    let (db_low, db_high) = decibel_range(curves);
    let decades: Vec<f64> = freq_hz.iter().map(|f| f.log10()).collect();
    let mut out = String::new();

    writeln!(out, r#"<?xml version="1.0" encoding="UTF-8"?>"#)?;
    writeln!(
        out,
        r#"<svg xmlns="http://www.w3.org/2000/svg" version="1.1" width="{w}" height="{h}" viewBox="0 0 {w} {h}" font-family="sans-serif">"#,
        w = num(WIDTH),
        h = num(HEIGHT)
    )?;
    writeln!(out, r#"<rect width="100%" height="100%" fill="white"/>"#)?;
    writeln!(
        out,
        r#"<text x="{}" y="32" font-size="18" text-anchor="middle">{}</text>"#,
        num((LEFT + RIGHT) / 2.0),
        escape(title)
    )?;

    // GRID
    writeln!(out, r#"<g id="grid" stroke-width="1">"#)?;
    frequency_grid(&mut out, &axis)?;
    let mut db = db_low;
    while db <= db_high + 1e-9 {
        horizontal(&mut out, MAGNITUDE.y(db, db_low, db_high), MAJOR_GRID)?;
        db += DB_STEP;
    }
    for degrees in [-180.0, -90.0, 0.0, 90.0, 180.0] {
        horizontal(&mut out, PHASE.y(degrees, -180.0, 180.0), MAJOR_GRID)?;
    }
    writeln!(out, "</g>")?;

    // MAGNITUDE
    writeln!(out, r#"<g id="magnitude" fill="none" stroke-width="1.5" stroke-linejoin="round">"#)?;
    for (i, curve) in curves.iter().enumerate() {
        let points: Vec<(f64, f64)> =
            decades.iter().zip(curve.values).map(|(&d, v)| (axis.x(d), decibels(*v))).collect();
        for run in magnitude_runs(&points, db_low) {
            let placed: Vec<(f64, f64)> = run.iter().map(|&(x, db)| (x, MAGNITUDE.y(db, db_low, db_high))).collect();
            polyline(&mut out, &placed, &colour(i))?;
        }
    }
    writeln!(out, "</g>")?;

    // PHASE
    writeln!(out, r#"<g id="phase" fill="none" stroke-width="1.5" stroke-linejoin="round">"#)?;
    for (i, curve) in curves.iter().enumerate() {
        let points: Vec<(f64, f64)> =
            decades.iter().zip(curve.values).map(|(&d, v)| (axis.x(d), v.arg().to_degrees())).collect();
        for run in phase_runs(&points) {
            let placed: Vec<(f64, f64)> = run.iter().map(|&(x, p)| (x, PHASE.y(p, -180.0, 180.0))).collect();
            polyline(&mut out, &placed, &colour(i))?;
        }
    }
    writeln!(out, "</g>")?;

    // FRAMES AND LABELS
    writeln!(out, r#"<g id="axes" font-size="12">"#)?;
    for panel in [MAGNITUDE, PHASE] {
        writeln!(
            out,
            r#"<rect x="{}" y="{}" width="{}" height="{}" fill="none" stroke="black"/>"#,
            num(LEFT),
            num(panel.top),
            num(RIGHT - LEFT),
            num(panel.bottom - panel.top)
        )?;
    }
    for (decade, label) in frequency_labels(&axis, freq_hz) {
        writeln!(
            out,
            r#"<text x="{}" y="{}" text-anchor="middle">{}</text>"#,
            num(axis.x(decade)),
            num(PHASE.bottom + 18.0),
            escape(&label)
        )?;
    }
    let mut db = db_low;
    while db <= db_high + 1e-9 {
        tick_label(&mut out, MAGNITUDE.y(db, db_low, db_high), db)?;
        db += DB_STEP;
    }
    for degrees in [-180.0, -90.0, 0.0, 90.0, 180.0] {
        tick_label(&mut out, PHASE.y(degrees, -180.0, 180.0), degrees)?;
    }
    writeln!(
        out,
        r#"<text x="{}" y="{}" font-size="14" text-anchor="middle">Frequency (Hz)</text>"#,
        num((LEFT + RIGHT) / 2.0),
        num(PHASE.bottom + 44.0)
    )?;
    for (panel, name) in [(MAGNITUDE, "Magnitude (dB)"), (PHASE, "Phase (deg)")] {
        let middle = (panel.top + panel.bottom) / 2.0;
        writeln!(
            out,
            r#"<text x="30" y="{m}" font-size="14" text-anchor="middle" transform="rotate(-90 30 {m})">{name}</text>"#,
            m = num(middle)
        )?;
    }
    writeln!(out, "</g>")?;

    // LEGEND
    writeln!(out, r#"<g id="legend" font-size="13">"#)?;
    for (i, curve) in curves.iter().enumerate() {
        let y = MAGNITUDE.top + 12.0 + LEGEND_PITCH * i as f64;
        writeln!(
            out,
            r#"<line x1="{}" y1="{y}" x2="{}" y2="{y}" stroke="{}" stroke-width="2.5"/>"#,
            num(LEGEND_X),
            num(LEGEND_X + 26.0),
            colour(i),
            y = num(y)
        )?;
        writeln!(out, r#"<text x="{}" y="{}">{}</text>"#, num(LEGEND_X + 34.0), num(y + 4.5), escape(curve.label))?;
    }
    writeln!(out, "</g>")?;
    writeln!(out, "</svg>")?;
    Ok(out)
}

// INPUT CHECKS
fn check(freq_hz: &[f64], curves: &[Curve]) -> Result<()> {
    ensure!(!freq_hz.is_empty(), "no frequencies to plot");
    for (i, &f) in freq_hz.iter().enumerate() {
        ensure!(f.is_finite() && f > 0.0, "frequency {i} is {f} Hz, but it must be finite and above zero");
        if i > 0 && f <= freq_hz[i - 1] {
            bail!("frequency {i} ({f} Hz) does not rise above frequency {} ({} Hz)", i - 1, freq_hz[i - 1]);
        }
    }
    ensure!(!curves.is_empty(), "no curves to plot");
    for curve in curves {
        ensure!(
            curve.values.len() == freq_hz.len(),
            "curve {} has {} values for {} frequencies",
            curve.label,
            curve.values.len(),
            freq_hz.len()
        );
        if let Some((i, v)) = curve.values.iter().enumerate().find(|(_, v)| !v.is_finite()) {
            bail!("curve {} has a value that is not finite at frequency {i}: {v}", curve.label);
        }
    }
    Ok(())
}

// SCALES
fn decibels(value: Complex64) -> f64 {
    // Scaled by the larger part, because the norm of a value near f64::MAX overflows.
    let (a, b) = (value.re.abs(), value.im.abs());
    let (large, small) = if a >= b { (a, b) } else { (b, a) };
    if large == 0.0 {
        return f64::NEG_INFINITY;
    }
    20.0 * large.log10() + 10.0 * (1.0 + (small / large).powi(2)).log10()
}

/// Magnitude range (low, high) in dB, on the grid step.
fn decibel_range(curves: &[Curve]) -> (f64, f64) {
    let finite = curves.iter().flat_map(|c| c.values.iter()).map(|v| decibels(*v)).filter(|d| d.is_finite());
    let Some((lowest, highest)) = finite.fold(None, |range: Option<(f64, f64)>, d| match range {
        None => Some((d, d)),
        Some((low, high)) => Some((low.min(d), high.max(d))),
    }) else {
        // Every value is an exact zero, so nothing shows above the floor.
        return (-DB_DEPTH, 0.0);
    };
    let high = DB_STEP * ((highest + DB_HEADROOM) / DB_STEP).ceil();
    let floor = DB_STEP * ((highest - DB_DEPTH) / DB_STEP).floor();
    let low = (DB_STEP * (lowest / DB_STEP).floor()).max(floor).min(high - DB_SPAN);
    (low, high)
}

/// Splits a magnitude trace where it leaves through the floor, and ends each piece on the floor.
/// The part under the floor is left out rather than drawn along the bottom edge, because a flat line
/// there would read as a real feedthrough floor.
fn magnitude_runs(points: &[(f64, f64)], floor: f64) -> Vec<Vec<(f64, f64)>> {
    let crossing = |(x0, d0): (f64, f64), (x1, d1): (f64, f64)| {
        // An exact zero is -inf dB, so the crossing sits on the finite side.
        let t = if d0.is_infinite() {
            1.0
        } else if d1.is_infinite() {
            0.0
        } else {
            (floor - d0) / (d1 - d0)
        };
        (x0 + t * (x1 - x0), floor)
    };

    let mut runs = vec![];
    let mut run = vec![];
    for (i, &point) in points.iter().enumerate() {
        let above = point.1 >= floor;
        if i > 0 {
            let previous = points[i - 1];
            let was_above = previous.1 >= floor;
            if was_above && !above {
                run.push(crossing(previous, point));
                runs.push(std::mem::take(&mut run));
            } else if !was_above && above {
                run.push(crossing(previous, point));
            }
        }
        if above {
            run.push(point);
        }
    }
    if !run.is_empty() {
        runs.push(run);
    }
    runs
}

/// Splits a phase trace where it wraps past +-180 degrees, and carries each piece to the panel edge.
fn phase_runs(points: &[(f64, f64)]) -> Vec<Vec<(f64, f64)>> {
    let mut runs = vec![];
    let mut run = vec![points[0]];
    for pair in points.windows(2) {
        let ((x0, p0), (x1, p1)) = (pair[0], pair[1]);
        let step = p1 - p0;
        if step.abs() > 180.0 {
            let (leave, enter) = if step > 0.0 { (-180.0, 180.0) } else { (180.0, -180.0) };
            let unwrapped = if step > 0.0 { p1 - 360.0 } else { p1 + 360.0 };
            // From -180 to +180 (or back) is no move at all, and would divide zero by zero.
            let t = if unwrapped == p0 { 0.0 } else { (leave - p0) / (unwrapped - p0) };
            let x = x0 + t * (x1 - x0);
            run.push((x, leave));
            runs.push(std::mem::replace(&mut run, vec![(x, enter)]));
        }
        run.push((x1, p1));
    }
    runs.push(run);
    runs
}

// FREQUENCY AXIS
fn frequency_grid(out: &mut String, axis: &Axis) -> Result<()> {
    // Minor lines only while every decade has its own line, drawn first to stay under the major ones
    let stride = axis.stride();
    if stride == 1 {
        for k in axis.low.floor() as i64..=axis.high.ceil() as i64 {
            for m in 2..=9 {
                let decade = k as f64 + (m as f64).log10();
                if axis.contains(decade) {
                    vertical(out, axis.x(decade), MINOR_GRID)?;
                }
            }
        }
    }
    for k in axis.decades().filter(|k| k % stride == 0) {
        vertical(out, axis.x(k as f64), MAJOR_GRID)?;
    }
    Ok(())
}

/// Labels on the decade lines, and on the ends of the sweep when fewer than two decades fall inside.
fn frequency_labels(axis: &Axis, freq_hz: &[f64]) -> Vec<(f64, String)> {
    let stride = axis.stride();
    let mut labels: Vec<(f64, String)> =
        axis.decades().filter(|k| k % stride == 0).map(|k| (k as f64, decade_label(k))).collect();
    if labels.len() >= 2 {
        return labels;
    }
    for f in [freq_hz[0], freq_hz[freq_hz.len() - 1]] {
        let d = f.log10();
        if labels.iter().all(|(l, _)| (l - d).abs() > 0.15) {
            labels.push((d, hertz(f)));
        }
    }
    labels
}

const PREFIXES: [&str; 10] = ["f", "p", "n", "µ", "m", "", "k", "M", "G", "T"];

fn prefix(group: i64) -> Option<&'static str> {
    usize::try_from(group + 5).ok().and_then(|i| PREFIXES.get(i)).copied()
}

fn decade_label(k: i64) -> String {
    let group = k.div_euclid(3);
    let mantissa = 10_i64.pow(k.rem_euclid(3) as u32);
    match prefix(group) {
        Some(p) => format!("{mantissa} {p}Hz"),
        None => format!("1e{k} Hz"),
    }
}

fn hertz(f: f64) -> String {
    let group = (f.log10() / 3.0).floor() as i64;
    match prefix(group) {
        Some(p) => {
            let scaled = f / 1000_f64.powi(group as i32);
            let digits = if scaled >= 100.0 {
                0
            } else if scaled >= 10.0 {
                1
            } else {
                2
            };
            format!("{} {p}Hz", trim(format!("{scaled:.digits$}")))
        }
        None => format!("{f:.2e} Hz"),
    }
}

// SVG PIECES
fn horizontal(out: &mut String, y: f64, stroke: &str) -> Result<()> {
    writeln!(out, r#"<line x1="{}" y1="{y}" x2="{}" y2="{y}" stroke="{stroke}"/>"#, num(LEFT), num(RIGHT), y = num(y))?;
    Ok(())
}

fn vertical(out: &mut String, x: f64, stroke: &str) -> Result<()> {
    for panel in [MAGNITUDE, PHASE] {
        writeln!(
            out,
            r#"<line x1="{x}" y1="{}" x2="{x}" y2="{}" stroke="{stroke}"/>"#,
            num(panel.top),
            num(panel.bottom),
            x = num(x)
        )?;
    }
    Ok(())
}

fn tick_label(out: &mut String, y: f64, value: f64) -> Result<()> {
    writeln!(out, r#"<text x="{}" y="{}" text-anchor="end">{}</text>"#, num(LEFT - 6.0), num(y + 4.0), num(value))?;
    Ok(())
}

fn polyline(out: &mut String, points: &[(f64, f64)], stroke: &str) -> Result<()> {
    // A lone point would draw nothing as a polyline.
    if let [(x, y)] = points {
        writeln!(out, r#"<circle cx="{}" cy="{}" r="2.5" fill="{stroke}" stroke="none"/>"#, num(*x), num(*y))?;
        return Ok(());
    }
    let coordinates: Vec<String> = points.iter().map(|&(x, y)| format!("{},{}", num(x), num(y))).collect();
    writeln!(out, r#"<polyline stroke="{stroke}" points="{}"/>"#, coordinates.join(" "))?;
    Ok(())
}

fn colour(i: usize) -> String {
    if let Some(c) = PALETTE.get(i) {
        return c.to_string();
    }
    // Past the palette, step the hue by the golden angle to keep neighbours apart.
    let hue = (i as f64 * 137.508) % 360.0;
    let (value, saturation) = (0.75, 0.8);
    let chroma = value * saturation;
    let h = hue / 60.0;
    let second = chroma * (1.0 - (h % 2.0 - 1.0).abs());
    let (r, g, b) = match h as u32 {
        0 => (chroma, second, 0.0),
        1 => (second, chroma, 0.0),
        2 => (0.0, chroma, second),
        3 => (0.0, second, chroma),
        4 => (second, 0.0, chroma),
        _ => (chroma, 0.0, second),
    };
    let base = value - chroma;
    let byte = |c: f64| ((c + base) * 255.0).round() as u8;
    format!("#{:02x}{:02x}{:02x}", byte(r), byte(g), byte(b))
}

fn num(v: f64) -> String {
    let s = trim(format!("{v:.2}"));
    if s == "-0" { "0".into() } else { s }
}

fn trim(s: String) -> String {
    if s.contains('.') { s.trim_end_matches('0').trim_end_matches('.').to_string() } else { s }
}

fn escape(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;")
}

#[cfg(test)]
mod tests {
    use super::*;

    const BUTTERWORTH: f64 = std::f64::consts::FRAC_1_SQRT_2;

    /// 1 kHz to 100 MHz, 100 points a decade.
    fn sweep() -> Vec<f64> {
        (0..=500).map(|i| 10_f64.powf(3.0 + i as f64 / 100.0)).collect()
    }

    /// Second-order lowpass, bandpass, highpass, notch and allpass at f0 with quality factor q.
    fn biquad(f0: f64, q: f64, freq_hz: &[f64]) -> [Vec<Complex64>; 5] {
        let mut out: [Vec<Complex64>; 5] = Default::default();
        for &f in freq_hz {
            let s = Complex64::new(0.0, f / f0);
            let d = s * s + s / q + 1.0;
            out[0].push(1.0 / d);
            out[1].push(s / q / d);
            out[2].push(s * s / d);
            out[3].push((s * s + 1.0) / d);
            out[4].push((s * s - s / q + 1.0) / d);
        }
        out
    }

    fn group<'a>(doc: &'a str, id: &str) -> &'a str {
        let start = doc.find(&format!(r#"<g id="{id}""#)).unwrap();
        let end = start + doc[start..].find("</g>").unwrap();
        &doc[start..end]
    }

    fn points(element: &str) -> Vec<(f64, f64)> {
        let start = element.find(r#"points=""#).unwrap() + 8;
        let end = start + element[start..].find('"').unwrap();
        element[start..end]
            .split(' ')
            .map(|p| {
                let (x, y) = p.split_once(',').unwrap();
                (x.parse().unwrap(), y.parse().unwrap())
            })
            .collect()
    }

    fn polylines(doc: &str, id: &str) -> Vec<String> {
        group(doc, id).split("<polyline").skip(1).map(|s| s.to_string()).collect()
    }

    /// Magnitude grid labels, lowest first.
    fn db_labels(doc: &str) -> Vec<f64> {
        let axes = group(doc, "axes");
        let mut labels: Vec<f64> =
            axes.split(r#"text-anchor="end">"#).skip(1).map(|s| s[..s.find('<').unwrap()].parse().unwrap()).collect();
        // The last five are the phase labels.
        labels.truncate(labels.len() - 5);
        labels
    }

    fn flat(values: &[f64]) -> Vec<Complex64> {
        values.iter().map(|&v| Complex64::new(v, 0.0)).collect()
    }

    #[test]
    fn two_curves() {
        let f = sweep();
        let [lp, bp, ..] = biquad(1e6, BUTTERWORTH, &f);
        let doc = svg("cf1", &f, &[Curve { label: "LP", values: &lp }, Curve { label: "BP", values: &bp }]).unwrap();
        assert!(doc.contains(r#"xmlns="http://www.w3.org/2000/svg""#));
        assert_eq!(polylines(&doc, "magnitude").len(), 2);
        assert_eq!(polylines(&doc, "phase").len(), 2);
        for label in ["1 kHz", "10 kHz", "100 kHz", "1 MHz", "10 MHz", "100 MHz"] {
            assert!(doc.contains(&format!(">{label}</text>")), "{label}");
        }
        for text in ["Frequency (Hz)", "Magnitude (dB)", "Phase (deg)", ">cf1<", ">LP<", ">BP<"] {
            assert!(doc.contains(text), "{text}");
        }
        assert!(doc.contains(PALETTE[0]) && doc.contains(PALETTE[1]));
        assert_eq!(db_labels(&doc), [-80.0, -60.0, -40.0, -20.0, 0.0, 20.0]);
        assert!(doc.trim_end().ends_with("</svg>"));
    }

    #[test]
    fn curve_shapes_land_where_expected() {
        let f = sweep();
        let [lp, bp, hp, ..] = biquad(1e6, BUTTERWORTH, &f);
        let doc = svg(
            "",
            &f,
            &[
                Curve { label: "LP", values: &lp },
                Curve { label: "BP", values: &bp },
                Curve { label: "HP", values: &hp },
            ],
        )
        .unwrap();
        let magnitude = polylines(&doc, "magnitude");
        let phase = polylines(&doc, "phase");
        let y_db = |db: f64| MAGNITUDE.y(db, -80.0, 20.0);
        let y_deg = |p: f64| PHASE.y(p, -180.0, 180.0);

        // Ends of the sweep and the -3 dB point at f0
        let lp_points = points(&magnitude[0]);
        assert_eq!(lp_points.len(), 501);
        assert_eq!(lp_points[0].0, LEFT);
        assert_eq!(lp_points[500].0, RIGHT);
        assert!((lp_points[0].1 - y_db(0.0)).abs() < 0.01);
        assert!((lp_points[300].1 - y_db(-3.01)).abs() < 0.02, "{:?}", lp_points[300]);
        assert!((lp_points[500].1 - y_db(-80.0)).abs() < 0.01);

        // HP starts at -120 dB and comes through the -80 dB floor at 10 kHz
        let hp_points = points(&magnitude[2]);
        assert!((hp_points[0].0 - (LEFT + 0.2 * (RIGHT - LEFT))).abs() < 0.5, "{:?}", hp_points[0]);
        assert_eq!(hp_points[0].1, MAGNITUDE.bottom);
        assert_eq!(hp_points.len(), 401);
        assert!((hp_points[400].1 - y_db(0.0)).abs() < 0.02);

        // Phase: LP 0 to -180, BP +90 to -90, HP +180 to 0
        let lp_phase = points(&phase[0]);
        assert!((lp_phase[0].1 - y_deg(0.0)).abs() < 1.0 && (lp_phase[500].1 - y_deg(-180.0)).abs() < 1.0);
        assert!((lp_phase[300].1 - y_deg(-90.0)).abs() < 0.02);
        let bp_phase = points(&phase[1]);
        assert!((bp_phase[0].1 - y_deg(90.0)).abs() < 1.0 && (bp_phase[500].1 - y_deg(-90.0)).abs() < 1.0);
        let hp_phase = points(&phase[2]);
        assert!((hp_phase[0].1 - y_deg(180.0)).abs() < 1.0 && (hp_phase[500].1 - y_deg(0.0)).abs() < 1.0);
    }

    #[test]
    fn exact_zero_is_clipped() {
        let f = sweep();
        let [.., notch, allpass] = biquad(1e6, BUTTERWORTH, &f);
        let mut notch = notch;
        notch[300] = Complex64::new(0.0, 0.0);
        let silent = vec![Complex64::new(0.0, 0.0); f.len()];
        for curves in [
            vec![Curve { label: "notch", values: &notch }, Curve { label: "AP", values: &allpass }],
            vec![Curve { label: "silent", values: &silent }],
            vec![Curve { label: "silent", values: &silent }, Curve { label: "notch", values: &notch }],
        ] {
            let doc = svg("zero", &f, &curves).unwrap();
            assert!(!doc.contains("NaN") && !doc.contains("inf"), "{doc}");
            for line in polylines(&doc, "magnitude") {
                for (_, y) in points(&line) {
                    assert!((MAGNITUDE.top..=MAGNITUDE.bottom).contains(&y), "{y}");
                }
            }
        }

        // The notch leaves through the floor beside f0 and comes back on the other side.
        let doc = svg("zero", &f, &[Curve { label: "notch", values: &notch }]).unwrap();
        let runs: Vec<Vec<(f64, f64)>> = polylines(&doc, "magnitude").iter().map(|l| points(l)).collect();
        assert_eq!(runs.len(), 2);
        let x = |i: usize| LEFT + i as f64 / 500.0 * (RIGHT - LEFT);
        let (end, start) = (runs[0][runs[0].len() - 1], runs[1][0]);
        assert!((end.0 - x(299)).abs() < 0.01 && end.1 == MAGNITUDE.bottom, "{end:?}");
        assert!((start.0 - x(301)).abs() < 0.01 && start.1 == MAGNITUDE.bottom, "{start:?}");
        assert_eq!(runs[0].len() + runs[1].len(), 500 + 2);

        // Nothing of an all-zero curve shows above the floor, but its legend entry and phase remain.
        let doc = svg("zero", &f, &[Curve { label: "silent", values: &silent }]).unwrap();
        assert!(polylines(&doc, "magnitude").is_empty());
        assert_eq!(polylines(&doc, "phase").len(), 1);
        assert!(doc.contains(">silent</text>"));
    }

    #[test]
    fn magnitude_leaves_through_the_floor() {
        let at = |db: &[f64]| -> Vec<Vec<(f64, f64)>> {
            let points: Vec<(f64, f64)> = db.iter().enumerate().map(|(i, &d)| (i as f64 * 10.0, d)).collect();
            magnitude_runs(&points, -80.0)
        };
        assert_eq!(at(&[-60.0, -80.0, -60.0]), [vec![(0.0, -60.0), (10.0, -80.0), (20.0, -60.0)]]);
        assert_eq!(at(&[-60.0, -100.0, -60.0]), [vec![(0.0, -60.0), (5.0, -80.0)], vec![(15.0, -80.0), (20.0, -60.0)]]);
        assert_eq!(at(&[-100.0, -60.0]), [vec![(5.0, -80.0), (10.0, -60.0)]]);
        assert_eq!(at(&[-60.0, -100.0]), [vec![(0.0, -60.0), (5.0, -80.0)]]);
        assert_eq!(
            at(&[-60.0, f64::NEG_INFINITY, -60.0]),
            [vec![(0.0, -60.0), (0.0, -80.0)], vec![(20.0, -80.0), (20.0, -60.0)]]
        );
        assert_eq!(at(&[-100.0, f64::NEG_INFINITY, -90.0]), Vec::<Vec<(f64, f64)>>::new());
        assert_eq!(at(&[-60.0]), [vec![(0.0, -60.0)]]);
        let just_under = at(&[-60.0, -80.01, -60.0]);
        assert_eq!(just_under.len(), 2);
    }

    #[test]
    fn single_frequency_is_a_dot() {
        let one = flat(&[0.5]);
        let doc = svg("", &[1e6], &[Curve { label: "a", values: &one }]).unwrap();
        assert_eq!(group(&doc, "magnitude").matches("<circle").count(), 1);
        assert_eq!(group(&doc, "phase").matches("<circle").count(), 1);
        assert!(doc.contains(">1 MHz</text>"));
    }

    #[test]
    fn phase_is_broken_at_the_wrap() {
        let f = sweep();
        let [.., allpass] = biquad(1e6, BUTTERWORTH, &f);
        let doc = svg("AP", &f, &[Curve { label: "AP", values: &allpass }]).unwrap();
        let runs: Vec<Vec<(f64, f64)>> = polylines(&doc, "phase").iter().map(|l| points(l)).collect();
        assert_eq!(runs.len(), 2);

        // The first run leaves through the bottom edge, the second enters at the top at the same x.
        let (end, start) = (runs[0][runs[0].len() - 1], runs[1][0]);
        assert_eq!(end.1, PHASE.bottom);
        assert_eq!(start.1, PHASE.top);
        assert_eq!(end.0, start.0);
        // The wrap is at f0, three decades into five
        assert!((end.0 - (LEFT + 0.6 * (RIGHT - LEFT))).abs() < 1.0, "{end:?}");
        for run in &runs {
            for pair in run.windows(2) {
                assert!((pair[1].1 - pair[0].1).abs() < (PHASE.bottom - PHASE.top) / 2.0, "{pair:?}");
            }
        }

        // Rising through +180, and falling through -180, midway between two samples
        let rising: Vec<Complex64> =
            [170.0_f64, 179.0, -179.0, -170.0].iter().map(|d| Complex64::from_polar(1.0, d.to_radians())).collect();
        let falling: Vec<Complex64> = rising.iter().rev().copied().collect();
        let four = [1e3, 1e4, 1e5, 1e6];
        for values in [&rising, &falling] {
            let doc = svg("wrap", &four, &[Curve { label: "w", values }]).unwrap();
            let runs: Vec<Vec<(f64, f64)>> = polylines(&doc, "phase").iter().map(|l| points(l)).collect();
            assert_eq!(runs.len(), 2);
            assert_eq!(runs[0].len(), 3);
            assert_eq!(runs[1].len(), 3);
            assert_eq!(runs[0][2].0, runs[1][0].0);
            assert!((runs[0][2].0 - (LEFT + RIGHT) / 2.0).abs() < 0.01);
        }
    }

    #[test]
    fn steps_under_half_a_turn_are_not_broken() {
        for (degrees, runs) in
            [([0.0_f64, 179.0, 0.0, -179.0], 1), ([0.0, 90.0, -91.0, 0.0], 2), ([0.0, -90.0, 91.0, 0.0], 2)]
        {
            let values: Vec<Complex64> = degrees.iter().map(|d| Complex64::from_polar(1.0, d.to_radians())).collect();
            let doc = svg("steps", &[1e3, 1e4, 1e5, 1e6], &[Curve { label: "s", values: &values }]).unwrap();
            assert_eq!(polylines(&doc, "phase").len(), runs, "{degrees:?}");
        }
    }

    #[test]
    fn steps_of_exactly_half_a_turn_and_a_whole_turn() {
        let four = [1e3, 1e4, 1e5, 1e6];
        let half =
            [Complex64::new(0.0, 1.0), Complex64::new(0.0, -1.0), Complex64::new(0.0, 1.0), Complex64::new(1.0, 0.0)];
        let doc = svg("half", &four, &[Curve { label: "h", values: &half }]).unwrap();
        assert_eq!(polylines(&doc, "phase").len(), 1);

        // -0.0 and +0.0 imaginary parts put the same point at -180 and +180
        let edge = [
            Complex64::new(-1.0, -0.0),
            Complex64::new(-1.0, 0.0),
            Complex64::new(-1.0, -0.0),
            Complex64::new(-1.0, 0.0),
        ];
        let doc = svg("edge", &four, &[Curve { label: "e", values: &edge }]).unwrap();
        assert!(!doc.contains("NaN") && !doc.contains("inf"), "{doc}");
        let runs: Vec<Vec<(f64, f64)>> = polylines(&doc, "phase").iter().map(|l| points(l)).collect();
        assert_eq!(runs.len(), 4);
        for run in runs {
            assert!(run.iter().all(|&(_, y)| y == PHASE.top || y == PHASE.bottom), "{run:?}");
        }
    }

    #[test]
    fn decibel_range_follows_the_data() {
        let f = [1e3, 1e4];
        let db = |v: f64| 10_f64.powf(v / 20.0);
        let cases: [(f64, f64, [f64; 2]); 8] = [
            (0.0, -59.0, [-60.0, 20.0]),
            (0.0, -61.0, [-80.0, 20.0]),
            (0.0, -200.0, [-80.0, 20.0]),
            (-5.0, -200.0, [-100.0, 0.0]),
            (16.9, 0.0, [-20.0, 20.0]),
            (17.1, 0.0, [0.0, 40.0]),
            (0.0, 0.0, [-20.0, 20.0]),
            (-30.0, -45.0, [-60.0, -20.0]),
        ];
        for (high, low, expected) in cases {
            // The extremes in both orders, within one curve and across two
            for values in [[db(high), db(low)], [db(low), db(high)]] {
                let one = flat(&values);
                let doc = svg("", &f, &[Curve { label: "a", values: &one }]).unwrap();
                let labels = db_labels(&doc);
                assert_eq!([labels[0], labels[labels.len() - 1]], expected, "{high} {low}");
                let first = flat(&[values[0]; 2]);
                let second = flat(&[values[1]; 2]);
                let doc = svg("", &f, &[Curve { label: "a", values: &first }, Curve { label: "b", values: &second }])
                    .unwrap();
                let labels = db_labels(&doc);
                assert_eq!([labels[0], labels[labels.len() - 1]], expected, "{high} {low}");
            }
        }
    }

    #[test]
    fn coordinates_have_at_most_two_decimals() {
        let f = sweep();
        let [lp, bp, hp, notch, allpass] = biquad(1e6, BUTTERWORTH, &f);
        let curves: Vec<Curve> = [("LP", &lp), ("BP", &bp), ("HP", &hp), ("notch", &notch), ("AP", &allpass)]
            .into_iter()
            .map(|(label, values)| Curve { label, values })
            .collect();
        let doc = svg("five", &f, &curves).unwrap();
        let mut count = 0;
        for token in doc.split(|c: char| !(c.is_ascii_digit() || c == '.')) {
            if let Some((_, decimals)) = token.split_once('.') {
                assert!(decimals.len() <= 2, "{token}");
                count += 1;
            }
        }
        assert!(count > 1000);
    }

    #[test]
    fn number_format() {
        for (value, text) in
            [(116.0, "116"), (2.5, "2.5"), (0.125, "0.12"), (-0.004, "0"), (-0.006, "-0.01"), (99.999, "100")]
        {
            assert_eq!(num(value), text, "{value}");
        }
    }

    #[test]
    fn labels_outside_the_sample_decades() {
        let value = flat(&[1.0, 1.0]);
        let curve = [Curve { label: "a", values: &value }];
        let labels = |doc: &str| group(doc, "axes").matches(r#"text-anchor="middle">"#).count() - 1;
        let doc = svg("", &[0.1, 1e8], &curve).unwrap();
        for label in ["100 mHz", "1 Hz", "10 Hz", "1 kHz", "100 MHz"] {
            assert!(doc.contains(&format!(">{label}</text>")), "{label}");
        }
        assert_eq!(labels(&doc), 10);

        // Eleven decades and more are thinned
        let doc = svg("", &[0.1, 1e9], &curve).unwrap();
        assert_eq!(labels(&doc), 5);
        assert!(doc.contains(">1 Hz</text>") && doc.contains(">100 MHz</text>") && !doc.contains(">10 Hz</text>"));
        let doc = svg("", &[1e-300, 1e300], &curve).unwrap();
        assert!(doc.contains(">1e-300 Hz</text>") && doc.contains(">1 Hz</text>") && doc.contains(">1e300 Hz</text>"));
        assert_eq!(labels(&doc), 7);
        assert!(!doc.contains("NaN") && !doc.contains("inf"));

        // Fewer than two decades inside
        let doc = svg("", &[2e3, 5e3], &curve).unwrap();
        assert!(doc.contains(">2 kHz</text>") && doc.contains(">5 kHz</text>"));
        assert_eq!(labels(&doc), 2);
        let doc = svg("", &[2e3, 50e3], &curve).unwrap();
        assert!(doc.contains(">2 kHz</text>") && doc.contains(">10 kHz</text>") && doc.contains(">50 kHz</text>"));
        assert_eq!(labels(&doc), 3);
        let one = flat(&[1.0]);
        let doc = svg("", &[f64::MIN_POSITIVE], &[Curve { label: "a", values: &one }]).unwrap();
        assert!(!doc.contains("NaN") && !doc.contains("inf"));
    }

    #[test]
    fn one_colour_per_curve() {
        let value = flat(&[1.0, 0.5]);
        let curves: Vec<Curve> = (0..12).map(|_| Curve { label: "c", values: &value }).collect();
        let doc = svg("", &[1e3, 1e4], &curves).unwrap();
        let mut colours: Vec<String> =
            polylines(&doc, "magnitude").iter().map(|l| l.split('"').nth(1).unwrap().to_string()).collect();
        assert_eq!(colours.len(), 12);
        colours.sort();
        colours.dedup();
        assert_eq!(colours.len(), 12);
    }

    #[test]
    fn bad_input_fails() {
        let two = flat(&[1.0, 0.5]);
        let ok = [Curve { label: "ok", values: &two }];
        fn must_fail(freq: &[f64], curves: &[Curve<'_>], reason: &str) {
            let error = svg("x", freq, curves).expect_err(reason).to_string();
            assert!(error.contains(reason), "{error}");
        }
        assert!(svg("x", &[1e3, 1e4], &ok).is_ok());

        // Frequencies
        must_fail(&[], &[], "no frequencies");
        must_fail(&[], &ok, "no frequencies");
        for bad in [0.0, -0.0, -1e3, f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            must_fail(&[bad, 1e4], &ok, "finite and above zero");
            must_fail(&[1e3, bad], &ok, "finite and above zero");
        }
        must_fail(&[1e3, 1e3], &ok, "does not rise");
        must_fail(&[1e4, 1e3], &ok, "does not rise");
        must_fail(&[1e3, 1e3 * (1.0 - f64::EPSILON)], &ok, "does not rise");
        assert!(svg("x", &[1e3, 1e3 * (1.0 + 2.0 * f64::EPSILON)], &ok).is_ok());
        assert!(svg("x", &[f64::MIN_POSITIVE, f64::MAX], &ok).is_ok());

        // Curves
        must_fail(&[1e3, 1e4], &[], "no curves");
        let one = flat(&[1.0]);
        let three = flat(&[1.0, 1.0, 1.0]);
        must_fail(&[1e3, 1e4], &[Curve { label: "short", values: &one }], "short has 1 values for 2");
        must_fail(&[1e3, 1e4], &[Curve { label: "long", values: &three }], "long has 3 values for 2");
        let mixed = [Curve { label: "ok", values: &two }, Curve { label: "second", values: &one }];
        must_fail(&[1e3, 1e4], &mixed, "second has 1 values for 2");
        for bad in [
            Complex64::new(f64::NAN, 0.0),
            Complex64::new(0.0, f64::NAN),
            Complex64::new(f64::INFINITY, 0.0),
            Complex64::new(0.0, f64::NEG_INFINITY),
        ] {
            for values in [vec![bad, two[1]], vec![two[0], bad]] {
                let curves = [Curve { label: "ok", values: &two }, Curve { label: "bad", values: &values }];
                must_fail(&[1e3, 1e4], &curves, "bad has a value that is not finite");
            }
        }
        let huge = [Complex64::new(f64::MAX, f64::MAX), Complex64::new(f64::MIN_POSITIVE / 4.0, 0.0)];
        let doc = svg("x", &[1e3, 1e4], &[Curve { label: "edge", values: &huge }]).unwrap();
        assert!(!doc.contains("NaN") && !doc.contains("inf"));
        assert_eq!(*db_labels(&doc).last().unwrap(), 6180.0);
    }

    #[test]
    fn text_is_escaped() {
        let value = flat(&[1.0, 0.5]);
        let doc = svg("H(s) <cf1> & cf2", &[1e3, 1e4], &[Curve { label: "a<b>&c", values: &value }]).unwrap();
        assert!(doc.contains(">H(s) &lt;cf1&gt; &amp; cf2</text>"));
        assert!(doc.contains(">a&lt;b&gt;&amp;c</text>"));
        assert!(!doc.contains("<cf1>") && !doc.contains("<b>") && !doc.contains("&c"));
    }
}
