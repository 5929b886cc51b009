use super::level::{CORNERS, least_index, most_index};
use crate::ngspice;
use anyhow::{Context, Result, bail, ensure};
use std::path::{Path, PathBuf};

// THE RUNS OF MAKE COMPLIANCE

/// Temperatures and supply of the compliance runs (DR-16).
pub const TEMPS_C: [f64; 2] = [-40.0, 125.0];
pub const SUPPLY_V: f64 = 3.0;
/// The outputs in the order the deck prints them.
pub const OUTPUTS: [&str; 6] = ["cf1 Z1", "cf1 Z2", "cf2 Z1", "cf3 Z1", "cf3 Z2", "cf3 Z3"];
/// The deck's ramps: from VREF up to 2.8 V and down to 0.3 V.
pub const RAMP_V: (f64, f64) = (0.3, 2.8);
pub const VREF_V: f64 = 1.5;
const CELLS: [&str; 3] = ["cf1", "cf2", "cf3"];

/// The signoff run folder of one process, as `make compliance` names it.
pub fn corner_dir(build: &Path, corner: &str) -> PathBuf {
    build.join("signoff").join(format!("cf-compliance.{corner}"))
}

/// The run of one process and temperature inside its folder.
pub fn run_dir(build: &Path, corner: &str, temp_c: f64) -> PathBuf {
    corner_dir(build, corner).join("spec/compliance").join(format!("{corner}_temp_{temp_c:.1}_vdd_{SUPPLY_V:.1}"))
}

/// One output's edge at one point.
#[derive(Clone, Debug, PartialEq)]
pub struct Edge {
    pub corner: String,
    pub temp_c: f64,
    pub output: &'static str,
    pub v: f64,
}

impl Edge {
    pub fn label(&self) -> String {
        format!("{} of {} {} C {SUPPLY_V:.1} V", self.output, self.corner, self.temp_c)
    }
}

/// Every output's edges at every process and temperature.
#[derive(Clone, Debug, PartialEq)]
pub struct Compliance {
    pub top: Vec<Edge>,
    pub bottom: Vec<Edge>,
}

impl Compliance {
    /// V_top: the least voltage above VREF where an output's Rz falls under 5 Mohm.
    pub fn v_top(&self) -> Result<&Edge> {
        let v: Vec<f64> = self.top.iter().map(|e| e.v).collect();
        Ok(&self.top[least_index(&v)?])
    }

    /// The greatest voltage below VREF where an output's Rz falls under 5 Mohm.
    pub fn v_bottom(&self) -> Result<&Edge> {
        let v: Vec<f64> = self.bottom.iter().map(|e| e.v).collect();
        Ok(&self.bottom[most_index(&v)?])
    }

    /// How far a node may move from VREF either way with every output above 5 Mohm.
    pub fn room_v(&self) -> Result<f64> {
        Ok((self.v_top()?.v - VREF_V).min(VREF_V - self.v_bottom()?.v))
    }
}

/// The six v_top_v and v_bottom_v figures of one run's log, each inside the ramp on its side of VREF.
/// `run_sp` is the deck signoff ran, which must be at `temp_c` and 3.0 V.
pub fn parse_run(log: &str, run_sp: &str, temp_c: f64) -> Result<(Vec<f64>, Vec<f64>)> {
    let temp = format!(".temp {temp_c:.1}");
    let supply = format!(".param vdd={SUPPLY_V:.1}");
    for line in [&temp, &supply] {
        ensure!(run_sp.lines().any(|l| l.trim() == line.as_str()), "the deck lacks the line '{line}'");
    }
    let values = ngspice::parse_values(log)?;
    let take = |name: &str, lo: f64, hi: f64| -> Result<Vec<f64>> {
        let v = values.get(name).cloned().unwrap_or_default();
        ensure!(v.len() == OUTPUTS.len(), "{} lines '{name} = number', {} expected", v.len(), OUTPUTS.len());
        for (k, x) in v.iter().enumerate() {
            ensure!(*x > lo && *x < hi, "{name} of {} is {x} V, outside {lo} to {hi} V", OUTPUTS[k]);
        }
        Ok(v)
    };
    Ok((take("v_top_v", VREF_V, RAMP_V.1)?, take("v_bottom_v", RAMP_V.0, VREF_V)?))
}

/// A netlist's devices and subcircuit lines, compared without comments, case or spacing.
fn body(netlist: &str) -> Vec<String> {
    netlist
        .lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && !l.starts_with('*'))
        .map(|l| l.split_whitespace().collect::<Vec<_>>().join(" ").to_ascii_lowercase())
        .collect()
}

/// The cells signoff simulated must be the ones under `netlists`, so that V_top is today's.
pub fn same_cells(simulated: &str, built: &str) -> bool {
    body(simulated) == body(built)
}

/// Reads the ten runs of `make compliance` under `build`/signoff, each checked against the
/// followers' netlists under `netlists`.
pub fn read(build: &Path, netlists: &Path) -> Result<Compliance> {
    let mut top = Vec::new();
    let mut bottom = Vec::new();
    for corner in CORNERS {
        let dir = corner_dir(build, corner);
        for cell in CELLS {
            let simulated = dir.join("netlists").join(format!("{cell}.schematic.spice"));
            let built = netlists.join(format!("{cell}.spice"));
            let read = |p: &Path| std::fs::read_to_string(p).with_context(|| format!("reading {}: the runs come from `make compliance`", p.display()));
            ensure!(
                same_cells(&read(&simulated)?, &read(&built)?),
                "{} is not {}: V_top is of other followers, run `make compliance` again",
                simulated.display(),
                built.display()
            );
        }
        for temp_c in TEMPS_C {
            let run = run_dir(build, corner, temp_c);
            let log = std::fs::read_to_string(run.join("run.log")).with_context(|| format!("reading {}: the runs come from `make compliance`", run.join("run.log").display()))?;
            let deck = std::fs::read_to_string(run.join("run.sp")).with_context(|| format!("reading {}", run.join("run.sp").display()))?;
            let (t, b) = parse_run(&log, &deck, temp_c).with_context(|| format!("in {}", run.display()))?;
            for (k, output) in OUTPUTS.iter().enumerate() {
                top.push(Edge { corner: corner.to_string(), temp_c, output, v: t[k] });
                bottom.push(Edge { corner: corner.to_string(), temp_c, output, v: b[k] });
            }
        }
    }
    if top.is_empty() {
        bail!("no compliance runs");
    }
    Ok(Compliance { top, bottom })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn log(top: &[f64], bottom: &[f64]) -> String {
        let mut o = String::from("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n");
        for (t, b) in top.iter().zip(bottom) {
            o.push_str(&format!("v_top_v             =  {t:e}\nv_bottom_v          =  {b:e}\n"));
        }
        o
    }

    const DECK: &str = "* run at ss, 3 V, 125 C\n.temp 125.0\n.param vdd=3.0\n";
    const TOP: [f64; 6] = [2.169204, 2.169027, 2.177362, 2.169204, 2.169204, 2.169027];
    const BOTTOM: [f64; 6] = [0.5536, 0.5535, 0.5485, 0.5536, 0.5536, 0.5535];

    #[test]
    fn a_run_reads_in_order() {
        let (t, b) = parse_run(&log(&TOP, &BOTTOM), DECK, 125.0).unwrap();
        assert_eq!(t, TOP.to_vec());
        assert_eq!(b, BOTTOM.to_vec());
    }

    #[test]
    fn garbled_or_short_runs_fail() {
        let error = |log: &str, deck: &str, t: f64| format!("{:#}", parse_run(log, deck, t).unwrap_err());
        assert!(error(&log(&TOP[..5], &BOTTOM[..5]), DECK, 125.0).contains("5 lines 'v_top_v = number', 6 expected"));
        assert!(error(&log(&TOP, &BOTTOM), DECK, -40.0).contains("lacks the line '.temp -40.0'"));
        assert!(error(&log(&TOP, &BOTTOM), &DECK.replace("vdd=3.0", "vdd=3.3"), 125.0).contains(".param vdd=3.0"));
        let failed = log(&TOP, &BOTTOM).replacen("v_top_v             =  2.169204e0", "v_top_v failed", 1);
        assert!(parse_run(&failed, DECK, 125.0).is_err());
        let text = log(&TOP, &BOTTOM).replacen("2.169204e0", "2.16x", 1);
        assert!(parse_run(&text, DECK, 125.0).is_err());
        assert!(parse_run("", DECK, 125.0).is_err());
    }

    #[test]
    fn edges_just_inside_and_past_the_ramp() {
        for (v, holds) in [(VREF_V + 1e-6, true), (VREF_V, false), (RAMP_V.1 - 1e-6, true), (RAMP_V.1, false)] {
            let mut top = TOP;
            top[3] = v;
            assert_eq!(parse_run(&log(&top, &BOTTOM), DECK, 125.0).is_ok(), holds, "top {v}");
        }
        for (v, holds) in [(VREF_V - 1e-6, true), (VREF_V, false), (RAMP_V.0 + 1e-6, true), (RAMP_V.0, false)] {
            let mut bottom = BOTTOM;
            bottom[2] = v;
            assert_eq!(parse_run(&log(&TOP, &bottom), DECK, 125.0).is_ok(), holds, "bottom {v}");
        }
    }

    fn edge(corner: &str, output: &'static str, v: f64) -> Edge {
        Edge { corner: corner.into(), temp_c: 125.0, output, v }
    }

    #[test]
    fn the_least_top_and_greatest_bottom_in_both_orders() {
        let (a, b) = (edge("ss", "cf2 Z1", 2.17), edge("ff", "cf1 Z1", 2.21));
        let (c, d) = (edge("ss", "cf3 Z3", 0.55), edge("ff", "cf1 Z2", 0.53));
        for (top, bottom) in [(vec![a.clone(), b.clone()], vec![c.clone(), d.clone()]), (vec![b.clone(), a.clone()], vec![d.clone(), c.clone()])] {
            let comp = Compliance { top, bottom };
            assert_eq!(comp.v_top().unwrap(), &a);
            assert_eq!(comp.v_bottom().unwrap(), &c);
            assert!((comp.room_v().unwrap() - 0.67).abs() < 1e-12);
        }
        // the bottom sets the room when it is nearer VREF
        let comp = Compliance { top: vec![a.clone()], bottom: vec![edge("tt", "cf1 Z1", 0.9)] };
        assert!((comp.room_v().unwrap() - 0.6).abs() < 1e-12);
        assert!(Compliance { top: vec![], bottom: vec![c.clone()] }.room_v().is_err());
        assert!(Compliance { top: vec![edge("tt", "cf1 Z1", f64::NAN)], bottom: vec![c] }.v_top().is_err());
        assert_eq!(a.label(), "cf2 Z1 of ss 125 C 3.0 V");
    }

    #[test]
    fn cells_compare_without_comments_case_or_spacing() {
        let built = "* Generated by incufo build\n.subckt cf1 A B\nXM1 a b c d sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2.02 nf=1 m=1\n.ends cf1\n";
        let simulated = "* cf1\n.subckt cf1 A B\nXM1 a b c d  sky130_fd_pr__nfet_g5v0d10v5 l=2 w=2.02 nf=1 m=1\n\n.ends cf1\n";
        assert!(same_cells(simulated, built));
        assert!(!same_cells(&simulated.replace("w=2.02", "w=2.04"), built));
        assert!(!same_cells(&simulated.replace(".ends cf1\n", ""), built));
    }

    #[test]
    fn missing_runs_fail() {
        let scratch = std::env::temp_dir().join(format!("incufo_compliance_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&scratch);
        let netlists = scratch.join("netlist");
        std::fs::create_dir_all(&netlists).unwrap();
        let error = format!("{:#}", read(&scratch, &netlists).unwrap_err());
        assert!(error.contains("cf-compliance.tt/netlists/cf1.schematic.spice") && error.contains("make compliance"), "{error}");

        // cells there and equal, the tt runs missing
        let cell = ".subckt cf1 A\n.ends cf1\n";
        std::fs::create_dir_all(corner_dir(&scratch, "tt").join("netlists")).unwrap();
        for c in CELLS {
            std::fs::write(corner_dir(&scratch, "tt").join(format!("netlists/{c}.schematic.spice")), cell).unwrap();
            std::fs::write(netlists.join(format!("{c}.spice")), cell).unwrap();
        }
        let error = format!("{:#}", read(&scratch, &netlists).unwrap_err());
        assert!(error.contains("tt_temp_-40.0_vdd_3.0/run.log"), "{error}");

        // another follower than the built one
        std::fs::write(netlists.join("cf2.spice"), ".subckt cf2 A\n.ends cf2\n").unwrap();
        let error = format!("{:#}", read(&scratch, &netlists).unwrap_err());
        assert!(error.contains("cf2.schematic.spice is not") && error.contains("run `make compliance` again"), "{error}");
        std::fs::remove_dir_all(&scratch).unwrap();
    }
}
