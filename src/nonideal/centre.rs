use super::level::bp_f0_q0;
use super::macromodel::Follower;
use super::nodal::{self, Core};
use super::versus::{self, end_capacitance_f};
use crate::circuits::biquad_core::{Drawn, Plan, draw};
use crate::filter::biquad::Elements;
use crate::sky130::passives::RES_W_UM;
use crate::sizing::headroom::Condition;
use anyhow::{Context, Result, bail, ensure};
use std::path::Path;

/// How far the model's f0 of the drawn core may lie from the target. The MIM's 0.01 um grid moves
/// f0 by up to about 0.02 %.
pub const TOLERANCE: f64 = 1e-3;
/// The search on unquantized capacitors stops when a step moves the drawn f0 less than this.
const SETTLED: f64 = 1e-9;
const STEPS: usize = 50;

/// A core drawn so that the nodal model puts f0 at the target with the followers given.
#[derive(Clone, Debug, PartialEq)]
pub struct Centred {
    pub f0_target_hz: f64,
    /// `plan.f0_hz` is the f0 that C1 and C2 are drawn for at R + Rx, above the target by what the
    /// followers' X admittance, gains and the resistors' end capacitance take off
    pub plan: Plan,
    pub drawn: Drawn,
    pub f0_model_hz: f64, // the model's f0 of the drawn core
    pub q0_model: f64,
    pub steps: usize,
}

fn check_followers(followers: &[Follower]) -> Result<()> {
    let names: Vec<&str> = followers.iter().map(|f| f.name.as_str()).collect();
    ensure!(names == ["cf1", "cf2", "cf3"], "the core needs cf1, cf2 and cf3, given {names:?}");
    for f in followers {
        f.validate()?;
    }
    Ok(())
}

/// The substrate capacitance of R1's and R2's first segment end, at A and B.
pub fn end_caps(drawn: &Drawn) -> Result<(f64, f64)> {
    Ok((end_capacitance_f(RES_W_UM, drawn.r1_segment_l_um)?, end_capacitance_f(RES_W_UM, drawn.r2_segment_l_um)?))
}

/// The core as the model sees it: the drawn resistors and `c1`, `c2`, with the end capacitances.
fn model_core(drawn: &Drawn, c1: f64, c2: f64, followers: &[Follower]) -> Result<Core> {
    let (c_a, c_b) = end_caps(drawn)?;
    Ok(Core {
        r1: drawn.drawn.r1,
        r2: drawn.drawn.r2,
        c1,
        c2,
        c_a,
        c_b,
        cf1: followers[0].clone(),
        cf2: followers[1].clone(),
        cf3: followers[2].clone(),
    })
}

/// f0 and Q0 of the model.
pub fn model_f0_q0(core: &Core) -> Result<(f64, f64)> {
    bp_f0_q0(&|f| Ok(nodal::solve(core, f)?.bp))
}

/// The model's f0 of a drawn core against its target: within TOLERANCE, or an error.
pub fn settled(f0_model_hz: f64, f0_target_hz: f64) -> Result<()> {
    let miss = f0_model_hz / f0_target_hz - 1.0;
    ensure!(miss.abs() <= TOLERANCE, "the model puts f0 at {:.6} MHz, {:+.3} % from the target {:.6} MHz", f0_model_hz / 1e6, 100.0 * miss, f0_target_hz / 1e6);
    Ok(())
}

/// Draws the core at level `r_ohm` so that the nodal model with `followers` (cf1, cf2, cf3 at the
/// point the core is centred at) puts f0 at `f0_target_hz`. Rx1 and Rx3 are the followers' 1/g_x.
/// The drawn f0 is found on unquantized capacitors by fixed-point steps, then drawn once on the
/// MIM grid, whose f0 must stay within TOLERANCE of the target.
pub fn centre(r_ohm: f64, f0_target_hz: f64, q0: f64, followers: &[Follower]) -> Result<Centred> {
    ensure!(f0_target_hz.is_finite() && f0_target_hz > 0.0, "target f0 {f0_target_hz} Hz");
    check_followers(followers)?;
    let plan_at = |f0_hz: f64| Plan { r_ohm, f0_hz, q0, rx1_ohm: 1.0 / followers[0].g_x, rx3_ohm: 1.0 / followers[2].g_x };

    // R1 and R2 do not depend on f0, so one drawing gives them
    let base = draw(&plan_at(f0_target_hz))?;
    let mut f0_drawn = f0_target_hz;
    let mut steps = 0;
    loop {
        steps += 1;
        let c1 = Elements::from_f0_q0(f0_drawn, q0, r_ohm).c1;
        let core = model_core(&base, c1, 2.0 * c1, followers)?;
        let (f0, _) = model_f0_q0(&core).with_context(|| format!("the model at f0 drawn {:.6} MHz", f0_drawn / 1e6))?;
        let next = f0_drawn * f0_target_hz / f0;
        ensure!(next.is_finite() && next > 0.0, "step {steps}: f0 drawn {next} Hz");
        let moved = (next / f0_drawn - 1.0).abs();
        f0_drawn = next;
        if moved < SETTLED {
            break;
        }
        if steps == STEPS {
            bail!("the drawn f0 did not settle in {STEPS} steps (last {:.6} MHz, moved {moved:.2e})", f0_drawn / 1e6);
        }
    }

    let plan = plan_at(f0_drawn);
    let drawn = draw(&plan)?;
    let core = model_core(&drawn, drawn.drawn.c1, drawn.drawn.c2, followers)?;
    let (f0_model_hz, q0_model) = model_f0_q0(&core)?;
    settled(f0_model_hz, f0_target_hz).with_context(|| format!("drawing R = {r_ohm} ohm"))?;
    Ok(Centred { f0_target_hz, plan, drawn, f0_model_hz, q0_model, steps })
}

/// The drawing moved by the ratio of the target to `f0_hz`, an f0 the drawing was found to have,
/// with the model's f0 and Q0 of the new drawing. The model's f0 is not held to the target here.
pub fn moved(c: &Centred, f0_hz: f64, followers: &[Follower]) -> Result<Centred> {
    ensure!(f0_hz.is_finite() && f0_hz > 0.0, "f0 {f0_hz} Hz");
    check_followers(followers)?;
    let plan = Plan { f0_hz: c.plan.f0_hz * c.f0_target_hz / f0_hz, ..c.plan.clone() };
    let drawn = draw(&plan)?;
    let (f0_model_hz, q0_model) = model_f0_q0(&model_core(&drawn, drawn.drawn.c1, drawn.drawn.c2, followers)?)?;
    Ok(Centred { f0_target_hz: c.f0_target_hz, plan, drawn, f0_model_hz, q0_model, steps: c.steps + 1 })
}

/// Where the core is centred.
pub const AT: Condition<'static> = Condition { corner: "tt", temp_c: 27.0, vdd: 3.3 };

/// f0 of the core in `netlist` from an ngspice ac run at tt, 27 C, 3.3 V in `work` (made anew), with
/// bench bias as the core's ac bench: the geometric mean of the BP -3 dB points.
pub fn simulated_f0(netlist: &Path, work: &Path) -> Result<f64> {
    let netlist = std::fs::canonicalize(netlist).with_context(|| format!("no netlist {}", netlist.display()))?;
    let lib = crate::bias::pdk_root()?.join("sky130A/libs.tech/combined/sky130.lib.spice");
    ensure!(lib.is_file(), "no model library {}", lib.display());
    crate::ngspice::run(work, &versus::deck(&lib, &netlist, AT)).with_context(|| format!("the core's ac deck in {}", work.display()))?;
    Ok(versus::simulated_figures(&versus::read_sweep(work)?)?.f0_hz)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::f64::consts::PI;

    fn followers() -> Vec<Follower> {
        let mut out = Vec::new();
        for (name, senses, r_x, c_x) in [("cf1", &[1, -1][..], 4450.0, 0.0), ("cf2", &[1][..], 775.0, 0.15e-12), ("cf3", &[1, 1, -1][..], 4450.0, 0.0)] {
            let mut f = Follower::ideal(name, senses);
            f.g_x = 1.0 / r_x;
            f.wp_x = 2.0 * PI * 70e6;
            f.c_x = c_x;
            for o in &mut f.outputs {
                o.alpha = 0.999;
                o.wa = 2.0 * PI * 60e6;
                o.r_z = 100e6;
                o.c_z = 4e-15;
            }
            out.push(f);
        }
        out
    }

    #[test]
    fn the_model_lands_on_the_target() {
        let fs = followers();
        for r in [25e3, 37.5e3, 45e3] {
            let c = centre(r, 0.9842e6, 0.7071, &fs).unwrap();
            assert!((c.f0_model_hz / 0.9842e6 - 1.0).abs() < 4e-4, "{r}: {}", c.f0_model_hz);
            // the followers' gain poles take f0 down, so the drawing sits above the target
            assert!(c.plan.f0_hz > 1.005 * 0.9842e6, "{r}: {}", c.plan.f0_hz);
            assert!((c.drawn.seen.f0_hz() / c.plan.f0_hz - 1.0).abs() < 1e-3);
            assert_eq!(c.drawn, draw(&c.plan).unwrap());
            assert!(c.steps > 1 && c.steps < STEPS);
        }
    }

    #[test]
    fn ideal_followers_leave_only_the_end_capacitance() {
        // with ideal followers C_A sits beside C1 and C_B beside C2
        let fs = vec![Follower::ideal("cf1", &[1, -1]), Follower::ideal("cf2", &[1]), Follower::ideal("cf3", &[1, 1, -1])];
        let c = centre(37.5e3, 0.9842e6, 0.7071, &fs).unwrap();
        let c1 = Elements::from_f0_q0(c.plan.f0_hz, 0.7071, 37.5e3).c1;
        let c_a = end_capacitance_f(RES_W_UM, c.drawn.r1_segment_l_um).unwrap();
        let c_b = end_capacitance_f(RES_W_UM, c.drawn.r2_segment_l_um).unwrap();
        let (r1, r2) = (c.drawn.seen.r1, c.drawn.seen.r2);
        let f0 = 1.0 / (2.0 * PI * (r1 * r2 * (c1 + c_a) * (2.0 * c1 + c_b)).sqrt());
        assert!((f0 / 0.9842e6 - 1.0).abs() < 1e-6, "{f0}");
        assert!(c.plan.f0_hz > 1.001 * 0.9842e6);
    }

    #[test]
    fn settled_just_inside_and_past_the_tolerance() {
        let t = 0.9842e6;
        assert!(settled(t * (1.0 + 0.999 * TOLERANCE), t).is_ok());
        assert!(settled(t * (1.0 - 0.999 * TOLERANCE), t).is_ok());
        assert!(settled(t * (1.0 + 1.001 * TOLERANCE), t).is_err());
        assert!(settled(t * (1.0 - 1.001 * TOLERANCE), t).is_err());
        assert!(settled(f64::NAN, t).is_err());
    }

    #[test]
    fn a_move_scales_the_drawn_f0() {
        let fs = followers();
        let c = centre(37.5e3, 0.9842e6, 0.7071, &fs).unwrap();
        // a core found 2 % under its target is drawn 2 % higher
        let m = moved(&c, 0.98 * 0.9842e6, &fs).unwrap();
        assert!((m.plan.f0_hz / c.plan.f0_hz - 1.0 / 0.98).abs() < 1e-12);
        assert!(m.f0_model_hz > c.f0_model_hz * 1.015, "{} {}", m.f0_model_hz, c.f0_model_hz);
        assert_eq!((m.plan.r_ohm, m.drawn.drawn.r1), (c.plan.r_ohm, c.drawn.drawn.r1));
        assert_eq!(m.steps, c.steps + 1);
        assert!(moved(&c, f64::NAN, &fs).is_err());
        assert!(moved(&c, 0.0, &fs).is_err());
        assert!(moved(&c, 1e6, &fs[1..]).is_err());
    }

    #[test]
    fn a_simulation_without_its_netlist_fails() {
        let work = std::env::temp_dir().join(format!("incufo_centre_{}", std::process::id()));
        let error = format!("{:#}", simulated_f0(Path::new("/nokit/biquad_core.spice"), &work).unwrap_err());
        assert!(error.contains("no netlist /nokit/biquad_core.spice"), "{error}");
    }

    #[test]
    fn garbled_inputs_fail() {
        let fs = followers();
        assert!(centre(37.5e3, f64::NAN, 0.7071, &fs).is_err());
        assert!(centre(37.5e3, -1e6, 0.7071, &fs).is_err());
        assert!(centre(37.5e3, 0.9842e6, 1.0, &fs).is_err());
        assert!(centre(3e3, 0.9842e6, 0.7071, &fs).is_err());
        let mut swapped = fs.clone();
        swapped.swap(0, 2);
        assert!(format!("{:#}", centre(37.5e3, 0.9842e6, 0.7071, &swapped).unwrap_err()).contains("cf1, cf2 and cf3"));
        let mut bad = fs.clone();
        bad[1].outputs[0].alpha = f64::NAN;
        assert!(centre(37.5e3, 0.9842e6, 0.7071, &bad).is_err());
        assert!(centre(37.5e3, 0.9842e6, 0.7071, &fs[..2]).is_err());
    }
}
