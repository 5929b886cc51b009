use anyhow::{Context, Result, bail};

pub const TYP_ROW: &str = "f0_typ_mc";
pub const CORNERS_ROW: &str = "f0_corners";

/// All shifts of f0 other than the resistor's temperature (Rx, current gains, parasitics): the
/// allocation of design window 1.
pub const OTHER_SHIFT: f64 = 0.015;

/// f0 limits of the typical and the corners rows, in MHz.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Limits {
    pub typ_lo: f64,
    pub typ_hi: f64,
    pub corners_lo: f64,
    pub corners_hi: f64,
}

/// The f0 range at tt, 27 C, 3.3 V that keeps both rows, and the row that sets each edge.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Window {
    pub lo_mhz: f64,
    pub hi_mhz: f64,
    pub centre_mhz: f64,
    pub lo_row: &'static str,
    pub hi_row: &'static str,
}

/// Reads the f0 rows from the text of a limits file such as signoff/biquad.limits.toml.
pub fn read_limits(biquad_limits_toml: &str) -> Result<Limits> {
    let table: toml::Table = toml::from_str(biquad_limits_toml).context("the limits file is no valid TOML")?;
    let rows = table.get("spec").and_then(|v| v.as_array()).context("the limits file has no [[spec]] rows")?;
    let (typ_lo, typ_hi) = row(rows, TYP_ROW)?;
    let (corners_lo, corners_hi) = row(rows, CORNERS_ROW)?;
    Ok(Limits { typ_lo, typ_hi, corners_lo, corners_hi })
}

fn row(rows: &[toml::Value], name: &str) -> Result<(f64, f64)> {
    let mut hits = rows.iter().filter(|r| r.get("name").and_then(|n| n.as_str()) == Some(name));
    let spec = hits.next().with_context(|| format!("the limits file has no row {name}"))?;
    if hits.next().is_some() {
        bail!("the limits file has two rows named {name}");
    }
    let bound = |key: &str| -> Result<f64> {
        let value = spec.get(key).with_context(|| format!("row {name} has no {key}"))?;
        let x = match value {
            toml::Value::Float(x) => *x,
            toml::Value::Integer(i) => *i as f64,
            other => bail!("row {name}: {key} = {other} is not a number"),
        };
        if !x.is_finite() || x <= 0.0 {
            bail!("row {name}: {key} = {x} is no positive frequency");
        }
        Ok(x)
    };
    let (lo, hi) = (bound("min")?, bound("max")?);
    if lo >= hi {
        bail!("row {name}: min {lo} is not below max {hi}");
    }
    Ok((lo, hi))
}

/// The nominal f0 range that keeps f0 x (1 +- other_shift) inside the typical row and
/// f0 x ratio x (1 +- other_shift) inside the corners row for every temperature ratio.
/// The ratios are f0(125 C)/f0(27 C) and f0(-40 C)/f0(27 C), so R(27 C)/R(T).
pub fn window(limits: &Limits, f0_hot_ratio: f64, f0_cold_ratio: f64, other_shift: f64) -> Result<Window> {
    for (what, x) in [("hot ratio", f0_hot_ratio), ("cold ratio", f0_cold_ratio)] {
        if !x.is_finite() || x <= 0.0 {
            bail!("the f0 {what} {x} is no positive number");
        }
    }
    if f0_hot_ratio < f0_cold_ratio {
        bail!(
            "the f0 hot ratio {f0_hot_ratio} is below the cold ratio {f0_cold_ratio}: \
             pass f0 ratios R(27 C)/R(T), not resistance ratios"
        );
    }
    if !(0.0..1.0).contains(&other_shift) {
        bail!("other_shift {other_shift} must lie in [0, 1)");
    }
    let (down, up) = (1.0 - other_shift, 1.0 + other_shift);

    // The corners row holds 27 C as well, so the ratio 1 is in its span
    let least = f0_cold_ratio.min(1.0);
    let most = f0_hot_ratio.max(1.0);

    // Lower edge
    let typ_lo = limits.typ_lo / down;
    let corners_lo = limits.corners_lo / (least * down);
    let (lo_mhz, lo_row) = if corners_lo > typ_lo { (corners_lo, CORNERS_ROW) } else { (typ_lo, TYP_ROW) };

    // Upper edge
    let typ_hi = limits.typ_hi / up;
    let corners_hi = limits.corners_hi / (most * up);
    let (hi_mhz, hi_row) = if corners_hi < typ_hi { (corners_hi, CORNERS_ROW) } else { (typ_hi, TYP_ROW) };

    if lo_mhz >= hi_mhz {
        bail!(
            "{TYP_ROW} and {CORNERS_ROW} leave no f0: the lower edge {lo_mhz:.4} MHz ({lo_row}) \
             is not below the upper edge {hi_mhz:.4} MHz ({hi_row})"
        );
    }
    Ok(Window { lo_mhz, hi_mhz, centre_mhz: 0.5 * (lo_mhz + hi_mhz), lo_row, hi_row })
}

#[cfg(test)]
mod tests {
    use super::*;

    const SPEC: Limits = Limits { typ_lo: 0.95, typ_hi: 1.05, corners_lo: 0.7, corners_hi: 1.3 };

    /// Every f0 the filter reaches from a nominal f0, checked row by row.
    fn fits(l: &Limits, hot: f64, cold: f64, shift: f64, f0: f64) -> bool {
        let typ = [f0 * (1.0 - shift), f0 * (1.0 + shift)];
        let corners = [hot, 1.0, cold].into_iter().flat_map(|r| [f0 * r * (1.0 - shift), f0 * r * (1.0 + shift)]);
        typ.iter().all(|f| (l.typ_lo..=l.typ_hi).contains(f))
            && corners.into_iter().all(|f| (l.corners_lo..=l.corners_hi).contains(&f))
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-12
    }

    #[test]
    fn hand_case() {
        // 1.134 and 0.9 are near the kit's xhigh_po at 125 C and -40 C
        let w = window(&SPEC, 1.134, 0.9, 0.015).unwrap();
        assert!(close(w.lo_mhz, 0.95 / 0.985), "{w:?}");
        assert!(close(w.hi_mhz, 1.05 / 1.015), "{w:?}");
        assert!(close(w.centre_mhz, 0.5 * (0.95 / 0.985 + 1.05 / 1.015)), "{w:?}");
        assert_eq!((w.lo_row, w.hi_row), (TYP_ROW, TYP_ROW));
    }

    #[test]
    fn just_past_each_edge() {
        for (hot, cold) in [(1.134, 0.9), (1.28, 0.85), (1.1, 0.7)] {
            let w = window(&SPEC, hot, cold, 0.015).unwrap();
            for f0 in [w.lo_mhz + 1e-9, w.centre_mhz, w.hi_mhz - 1e-9] {
                assert!(fits(&SPEC, hot, cold, 0.015, f0), "{f0} MHz must fit for {hot}, {cold}");
            }
            for f0 in [w.lo_mhz - 1e-9, w.hi_mhz + 1e-9] {
                assert!(!fits(&SPEC, hot, cold, 0.015, f0), "{f0} MHz must not fit for {hot}, {cold}");
            }
        }
    }

    #[test]
    fn upper_edge_from_either_row() {
        // 1.3 / (1.28 x 1.015) = 1.0006 lies below 1.05 / 1.015 = 1.0345
        let w = window(&SPEC, 1.28, 0.85, 0.015).unwrap();
        assert_eq!(w.hi_row, CORNERS_ROW);
        assert!(close(w.hi_mhz, 1.3 / (1.28 * 1.015)), "{w:?}");

        // 1.3 / (1.2 x 1.015) = 1.0673 lies above the typical edge
        let w = window(&SPEC, 1.2, 0.85, 0.015).unwrap();
        assert_eq!(w.hi_row, TYP_ROW);
        assert!(close(w.hi_mhz, 1.05 / 1.015), "{w:?}");
    }

    #[test]
    fn lower_edge_from_either_row() {
        // 0.7 / (0.7 x 0.985) = 1.0152 lies above 0.95 / 0.985 = 0.9645
        let w = window(&SPEC, 1.0, 0.7, 0.015).unwrap();
        assert_eq!(w.lo_row, CORNERS_ROW);
        assert!(close(w.lo_mhz, 1.0 / 0.985), "{w:?}");

        let w = window(&SPEC, 1.0, 0.8, 0.015).unwrap();
        assert_eq!(w.lo_row, TYP_ROW);
        assert!(close(w.lo_mhz, 0.95 / 0.985), "{w:?}");
    }

    #[test]
    fn ratios_on_one_side_of_one_keep_27_c_in_the_corners_row() {
        // Both ratios above 1: 27 C still sets the low end of the corners span
        let corners = Limits { typ_lo: 0.5, typ_hi: 2.0, corners_lo: 0.7, corners_hi: 1.3 };
        let w = window(&corners, 1.1, 1.05, 0.0).unwrap();
        assert!(close(w.lo_mhz, 0.7), "{w:?}");
        assert_eq!(w.lo_row, CORNERS_ROW);
        assert!(close(w.hi_mhz, 1.3 / 1.1), "{w:?}");
    }

    #[test]
    fn empty_window_fails() {
        let msg = format!("{:#}", window(&SPEC, 1.28, 0.7, 0.015).unwrap_err());
        assert!(msg.contains(TYP_ROW) && msg.contains(CORNERS_ROW), "{msg}");

        // Typical row alone: 0.95 / 0.95 = 1.0 is not below 1.05 / 1.05 = 1.0
        assert!(window(&SPEC, 1.0, 1.0, 0.05).is_err());
    }

    #[test]
    fn bad_arguments_fail() {
        assert!(window(&SPEC, 0.88, 1.11, 0.015).is_err(), "resistance ratios in place of f0 ratios");
        assert!(window(&SPEC, f64::NAN, 0.9, 0.015).is_err());
        assert!(window(&SPEC, 1.1, 0.0, 0.015).is_err());
        assert!(window(&SPEC, 1.1, 0.9, -0.01).is_err());
        assert!(window(&SPEC, 1.1, 0.9, 1.0).is_err());
    }

    const TOML: &str = r#"
kind = "analog"

[[spec]]
name = "f0_typ"
min = 0.9
max = 1.1

[[spec]]
name = "f0_typ_mc"
figure = "ac.f0_mhz"
min = 0.95
max = 1.05

[[spec]]
name = "f0_corners"
min = 0.7
max = 2
"#;

    #[test]
    fn reads_the_named_rows() {
        let l = read_limits(TOML).unwrap();
        assert_eq!(l, Limits { typ_lo: 0.95, typ_hi: 1.05, corners_lo: 0.7, corners_hi: 2.0 });
    }

    #[test]
    fn reads_the_signoff_file() {
        let l = read_limits(include_str!("../../signoff/biquad.limits.toml")).unwrap();
        assert_eq!(l, SPEC);
    }

    #[test]
    fn missing_or_garbled_limits_fail() {
        let message = |text: &str| format!("{:#}", read_limits(text).expect_err("the limits must not be read"));

        let msg = message(&TOML.replace("\"f0_corners\"", "\"f0_hot\""));
        assert!(msg.contains(CORNERS_ROW), "{msg}");
        let msg = message(&TOML.replace("min = 0.95\n", ""));
        assert!(msg.contains(TYP_ROW) && msg.contains("min"), "{msg}");
        let msg = message(&TOML.replace("max = 2\n", ""));
        assert!(msg.contains(CORNERS_ROW) && msg.contains("max"), "{msg}");
        let msg = message(&TOML.replace("max = 1.05", "max = \"1.05\""));
        assert!(msg.contains(TYP_ROW) && msg.contains("max"), "{msg}");

        assert!(read_limits(&TOML.replace("max = 1.05", "max = 1.0.5")).is_err(), "garbled TOML");
        assert!(read_limits(&TOML.replace("max = 1.05", "max = 0.9")).is_err(), "max below min");
        assert!(read_limits(&TOML.replace("min = 0.7", "min = -0.7")).is_err(), "negative frequency");
        assert!(read_limits(&TOML.replace("max = 1.05", "max = nan")).is_err());
        assert!(
            read_limits(&format!("{TOML}\n[[spec]]\nname = \"f0_typ_mc\"\nmin = 0.9\nmax = 1.1\n")).is_err(),
            "two rows"
        );
        assert!(read_limits("kind = \"analog\"\n").is_err());
    }
}
