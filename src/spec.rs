use crate::filter::biquad::Elements;
use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::path::Path;

/// A filter specification: the targets, and either the resistor level (the capacitors follow) or
/// every element value as drawn.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct FilterSpec {
    pub name: String,
    pub f0_hz: f64,
    pub q0: f64,
    pub h0: f64,
    /// How far the elements may put f0 and Q0 from the targets, in percent.
    pub tolerance_pct: f64,
    pub r_ohm: Option<f64>,
    /// The kit resistor R1 and R2 are drawn in; absent for discrete parts.
    pub resistor: Option<String>,
    pub elements: Option<ElementValues>,
}

/// The kit resistors the tool knows the temperature behaviour of.
pub const RESISTORS: [&str; 1] = ["res_xhigh_po"];

#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ElementValues {
    pub r1_ohm: f64,
    pub r2_ohm: f64,
    pub c1_pf: f64,
    pub c2_pf: f64,
}

fn positive(key: &str, v: f64) -> Result<()> {
    if !(v.is_finite() && v > 0.0) {
        bail!("key {key}: {v} is not a positive number");
    }
    Ok(())
}

impl FilterSpec {
    pub fn parse(text: &str) -> Result<FilterSpec> {
        let spec: FilterSpec = toml::from_str(text)?;
        spec.validate()?;
        Ok(spec)
    }

    /// Reads and checks a specification; every error names the file.
    pub fn load(path: &Path) -> Result<FilterSpec> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        FilterSpec::parse(&text).with_context(|| format!("{}: not a valid filter specification", path.display()))
    }

    fn validate(&self) -> Result<()> {
        if self.name.trim().is_empty() || !self.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("key name: {:?} must be letters, digits and underscores", self.name);
        }
        positive("f0_hz", self.f0_hz)?;
        positive("q0", self.q0)?;
        positive("tolerance_pct", self.tolerance_pct)?;
        if let Some(r) = &self.resistor {
            if !RESISTORS.contains(&r.as_str()) {
                bail!("key resistor: {r:?} is not a resistor this tool knows (one of {RESISTORS:?})");
            }
        }
        if self.h0 != 1.0 {
            bail!("key h0: {} is out of reach; the LP, BP and HP gains of this biquad are 1", self.h0);
        }
        match (self.r_ohm, &self.elements) {
            (Some(_), Some(_)) => bail!("key r_ohm: give either r_ohm or [elements], not both"),
            (None, None) => bail!("key r_ohm: missing (or give [elements])"),
            (Some(r), None) => positive("r_ohm", r)?,
            (None, Some(v)) => {
                positive("elements.r1_ohm", v.r1_ohm)?;
                positive("elements.r2_ohm", v.r2_ohm)?;
                positive("elements.c1_pf", v.c1_pf)?;
                positive("elements.c2_pf", v.c2_pf)?;
                let e = self.elements();
                let f0_err = 100.0 * (e.f0_hz() / self.f0_hz - 1.0);
                let q0_err = 100.0 * (e.q0() / self.q0 - 1.0);
                if f0_err.abs() > self.tolerance_pct {
                    bail!(
                        "key elements: they give f0 = {:.6} MHz, {f0_err:+.3} % from f0_hz",
                        e.f0_hz() / 1e6
                    );
                }
                if q0_err.abs() > self.tolerance_pct {
                    bail!("key elements: they give Q0 = {:.5}, {q0_err:+.3} % from q0", e.q0());
                }
            }
        }
        Ok(())
    }

    /// The element values: as given, or R1 = R2 = r_ohm with C1 and C2 from f0 and Q0.
    pub fn elements(&self) -> Elements {
        match (&self.elements, self.r_ohm) {
            (Some(v), _) => Elements {
                r1: v.r1_ohm,
                r2: v.r2_ohm,
                c1: v.c1_pf * 1e-12,
                c2: v.c2_pf * 1e-12,
            },
            (None, Some(r)) => Elements::from_f0_q0(self.f0_hz, self.q0, r),
            (None, None) => unreachable!("validated"),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const PAPER: &str = "name = \"paper_example\"\nf0_hz = 1.0e6\nq0 = 0.7071\nh0 = 1.0\ntolerance_pct = 0.1\n\n\
        [elements]\nr1_ohm = 1.0e3\nr2_ohm = 1.0e3\nc1_pf = 112.5\nc2_pf = 225.0\n";

    fn error(text: &str) -> String {
        format!("{:#}", FilterSpec::parse(text).unwrap_err())
    }

    #[test]
    fn reads_elements_or_resistor_level() {
        let s = FilterSpec::parse(PAPER).unwrap();
        assert_eq!(s.elements().c2, 225e-12);
        let t = FilterSpec::parse("name = \"x\"\nf0_hz = 1e6\nq0 = 0.7071\nh0 = 1\ntolerance_pct = 0.1\nr_ohm = 20e3\n").unwrap();
        assert!((t.elements().c1 - 5.627e-12).abs() < 1e-15);
    }

    #[test]
    fn errors_name_the_key() {
        assert!(error(&PAPER.replace("q0 = 0.7071", "q0 = -0.7071")).contains("key q0"));
        assert!(error(&PAPER.replace("q0 = 0.7071\n", "")).contains("q0"));
        assert!(error(&PAPER.replace("h0 = 1.0", "h0 = 2.0")).contains("key h0"));
        assert!(error(&PAPER.replace("c1_pf = 112.5", "c1_pf = \"big\"")).contains("c1_pf"));
        assert!(error(&PAPER.replace("c2_pf = 225.0", "c2_pf = 0.0")).contains("elements.c2_pf"));
        assert!(error(&format!("{PAPER}c3_pf = 1.0\n")).contains("c3_pf"));
        assert!(error(&PAPER.replace("tolerance_pct = 0.1", "tolerance_pct = 0.1\nr_ohm = 1e3")).contains("key r_ohm"));
        assert!(error("name = \"x\"\nf0_hz = 1e6\nq0 = 1\nh0 = 1\ntolerance_pct = 1\n").contains("key r_ohm"));
        assert!(error("f0_hz = [").contains("line 1"));
        assert!(error(&PAPER.replace("h0 = 1.0", "h0 = 1.0\nresistor = \"nokit_res\"")).contains("key resistor"));
        assert!(FilterSpec::parse(&PAPER.replace("h0 = 1.0", "h0 = 1.0\nresistor = \"res_xhigh_po\"")).is_ok());
    }

    #[test]
    fn elements_just_past_the_tolerance_fail() {
        // 112.5 pF and 225 pF give 1.000351 MHz, 0.0351 % over the target
        assert!(error(&PAPER.replace("tolerance_pct = 0.1", "tolerance_pct = 0.035")).contains("f0 = 1.000351"));
        assert!(FilterSpec::parse(&PAPER.replace("tolerance_pct = 0.1", "tolerance_pct = 0.036")).is_ok());
        // Q0 = sqrt(0.5) = 0.707107 is 0.0015 % over 0.7071; C2 2 % larger moves f0 by -0.950 % and Q0 by -0.984 %
        assert!(error(&PAPER.replace("c2_pf = 225.0", "c2_pf = 229.5").replace("tolerance_pct = 0.1", "tolerance_pct = 0.97")).contains("Q0"));
    }

    #[test]
    fn the_file_is_named() {
        let dir = std::env::temp_dir().join(format!("incufo-spec-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("broken.toml");
        std::fs::write(&path, PAPER.replace("q0 = 0.7071", "q0 = \"high\"")).unwrap();
        let msg = format!("{:#}", FilterSpec::load(&path).unwrap_err());
        assert!(msg.contains("broken.toml") && msg.contains("q0"), "{msg}");
        assert!(FilterSpec::load(&dir.join("absent.toml")).is_err());
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
