use super::biquad::{Elements, Response};
use super::compare::{self, Worst};
use super::measure::phase_slope_q0;
use crate::ngspice;
use anyhow::{Context, Result};
use num_complex::Complex64;
use std::fmt::Write;
use std::path::Path;

/// Points a decade of the sweep, 1 kHz to 100 MHz. The biquad's own bench uses the same density,
/// so the BP -3 dB measure is proved here at the density it will run at.
pub const POINTS_PER_DECADE: u32 = 100;

/// The output hold sources whose currents the deck writes, in Response::ALL order.
pub const SOURCES: [&str; 5] = ["i(vlp1)", "i(vbp1)", "i(vhp1)", "i(vnt2)", "i(vap3)"];

/// The biquad of the paper's Fig. 2 with ideal followers: X held at VREF by a 0 V source that
/// senses the current into X, every Z output a current-controlled current source. A + output
/// delivers that current out of Z; a - output sinks it. A bench model only.
pub fn subckt(e: &Elements) -> String {
    let mut o = String::new();
    writeln!(o, ".subckt biquad_ideal iin ilp ibp ihp vref avss").unwrap();
    writeln!(o, "R1 iin x1 r = {:e}", e.r1).unwrap();
    writeln!(o, "C1 iin x2 c = {:e}", e.c1).unwrap();
    writeln!(o, "C2 b avss c = {:e}", e.c2).unwrap();
    writeln!(o, "R2 b x3 r = {:e}", e.r2).unwrap();
    o.push_str(
        "* X of each follower, held at VREF
VX1 x1 vref 0
VX2 x2 vref 0
VX3 x3 vref 0
* cf1: z11 (+) into B, z12 (-) at IBP
F11 vref b VX1 1
F12 ibp vref VX1 1
* cf2: z21 (+) at IHP
F21 vref ihp VX2 1
* cf3: z31 (+) into B, z32 (+) at ILP, z33 (-) at A
F31 vref b VX3 1
F32 vref ilp VX3 1
F33 iin vref VX3 1
.ends biquad_ideal
",
    );
    o
}

/// The ac deck: three copies, with the outputs apart, LP and HP joined (notch) and all three
/// joined (allpass), each output held at VREF by its own source.
pub fn deck(title: &str, e: &Elements) -> String {
    let mut o = format!("{title}: ideal-follower biquad against its equations (written by incufo equations)\n");
    o.push_str(&subckt(e));
    write!(
        o,
        "
VREF vref 0 dc 1.5

IIN1 0 iin1 dc 0 ac 1
X1 iin1 lp1 bp1 hp1 vref 0 biquad_ideal
VLP1 lp1 vref 0
VBP1 bp1 vref 0
VHP1 hp1 vref 0

IIN2 0 iin2 dc 0 ac 1
X2 iin2 nt2 bp2 nt2 vref 0 biquad_ideal
VNT2 nt2 vref 0
VBP2 bp2 vref 0

IIN3 0 iin3 dc 0 ac 1
X3 iin3 ap3 ap3 ap3 vref 0 biquad_ideal
VAP3 ap3 vref 0

.control
set num_threads=1
ac dec {POINTS_PER_DECADE} 1k 100meg
set wr_singlescale
set wr_vecnames
wrdata responses.txt {sources}

* BP -3 dB POINTS
let bp_db = db(i(vbp1))
meas ac bp_peak_db max bp_db
let level = bp_peak_db - 3.0103
meas ac f_lo when bp_db = level rise = 1
meas ac f_hi when bp_db = level fall = 1
.endc
.end
",
        sources = SOURCES.join(" ")
    )
    .unwrap();
    o
}

/// What the ideal run gave, beside the equation's figures.
#[derive(Clone, Debug)]
pub struct Report {
    pub freq_hz: Vec<f64>,
    pub simulated: Vec<Vec<Complex64>>,
    pub worst: Vec<Worst>,
    pub f_lo_hz: f64,
    pub f_hi_hz: f64,
    pub f0_hz: f64,
    pub q0_bandwidth: f64,
    pub f0_phase_hz: f64,
    pub q0_phase: f64,
}

impl Report {
    pub fn overall(&self) -> Worst {
        self.worst.iter().copied().reduce(Worst::merge).unwrap()
    }
}

/// Reads a finished run: the swept responses and the two -3 dB frequencies.
pub fn read(dir: &Path, log: &std::collections::BTreeMap<String, Vec<f64>>, e: &Elements) -> Result<Report> {
    let [f_lo, f_hi]: [f64; 2] = ngspice::require(log, &["f_lo", "f_hi"])?.try_into().unwrap();
    let path = dir.join("responses.txt");
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    let (freq, simulated) = ngspice::parse_wrdata(&text, &SOURCES).with_context(|| path.display().to_string())?;
    let mut worst = Vec::new();
    for (r, sim) in Response::ALL.iter().zip(&simulated) {
        let eq: Vec<Complex64> = freq.iter().map(|&f| e.gain(*r, f)).collect();
        worst.push(compare::compare(*r, &freq, sim, &eq)?);
    }
    let (f0_phase, q0_phase) = phase_slope_q0(&freq, &simulated[0])?;
    let f0 = (f_lo * f_hi).sqrt();
    Ok(Report {
        f_lo_hz: f_lo,
        f_hi_hz: f_hi,
        f0_hz: f0,
        q0_bandwidth: f0 / (f_hi - f_lo),
        f0_phase_hz: f0_phase,
        q0_phase,
        freq_hz: freq,
        simulated,
        worst,
    })
}

/// Runs the deck in `dir` and reads it.
pub fn run(dir: &Path, title: &str, e: &Elements) -> Result<Report> {
    let log = ngspice::run(dir, &deck(title, e))?;
    read(dir, &log, e)
}

/// Every comparison of a report: each response at every point, f0 from the -3 dB points, Q0 from
/// the bandwidth, and Q0 from the LP phase slope against the bandwidth's.
pub fn check(report: &Report, e: &Elements) -> Result<()> {
    compare::check(&report.overall())?;
    compare::within_pct("f0 = sqrt(f_lo f_hi)", report.f0_hz, e.f0_hz(), compare::F0_TOLERANCE_PCT)?;
    compare::within_pct("Q0 from the BP bandwidth", report.q0_bandwidth, e.q0(), compare::Q0_TOLERANCE_PCT)?;
    compare::within_pct(
        "Q0 from the LP phase slope, against the bandwidth's",
        report.q0_phase,
        report.q0_bandwidth,
        compare::Q0_TOLERANCE_PCT,
    )?;
    Ok(())
}
