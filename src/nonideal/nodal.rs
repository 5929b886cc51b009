use anyhow::{Result, bail, ensure};
use nalgebra::{DMatrix, DVector};
use num_complex::Complex64;
use std::f64::consts::PI;

use super::macromodel::Follower;
use crate::filter::biquad::{Elements, Response};

/// The biquad's passive elements with its three followers.
#[derive(Clone, Debug, PartialEq)]
pub struct Core {
    pub r1: f64, // ohm
    pub r2: f64,
    pub c1: f64, // F
    pub c2: f64,
    pub c_a: f64, // node A to ground
    pub c_b: f64, // node B to ground, beside C2
    pub cf1: Follower, // z11 (+) into B, z12 (-) to IBP
    pub cf2: Follower, // z21 (+) to IHP
    pub cf3: Follower, // z31 (+) into B, z32 (+) to ILP, z33 (-) into A
}

/// Output currents per ampere into IIN.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Responses {
    pub lp: Complex64,
    pub bp: Complex64,
    pub hp: Complex64,
}

impl Responses {
    pub fn notch(&self) -> Complex64 {
        self.lp + self.hp
    }

    pub fn allpass(&self) -> Complex64 {
        self.lp + self.bp + self.hp
    }

    pub fn get(&self, response: Response) -> Complex64 {
        match response {
            Response::Lowpass => self.lp,
            Response::Bandpass => self.bp,
            Response::Highpass => self.hp,
            Response::Notch => self.notch(),
            Response::Allpass => self.allpass(),
        }
    }
}

/// The core with ideal followers, which must reproduce `filter::biquad` exactly.
pub fn ideal(e: &Elements) -> Core {
    Core {
        r1: e.r1,
        r2: e.r2,
        c1: e.c1,
        c2: e.c2,
        c_a: 0.0,
        c_b: 0.0,
        cf1: Follower::ideal("cf1", &[1, -1]),
        cf2: Follower::ideal("cf2", &[1]),
        cf3: Follower::ideal("cf3", &[1, 1, -1]),
    }
}

fn check(core: &Core) -> Result<()> {
    for (name, value) in [("R1", core.r1), ("R2", core.r2), ("C1", core.c1), ("C2", core.c2)] {
        ensure!(value.is_finite() && value > 0.0, "{name} = {value} is not a positive element value");
    }
    for (name, value) in [("C_A", core.c_a), ("C_B", core.c_b)] {
        ensure!(value.is_finite() && value >= 0.0, "{name} = {value} F is out of range");
    }
    for (follower, count) in [(&core.cf1, 2), (&core.cf2, 1), (&core.cf3, 3)] {
        follower.validate()?;
        if follower.outputs.len() != count {
            bail!("{} has {} outputs where the biquad needs {count}", follower.name, follower.outputs.len());
        }
    }
    Ok(())
}

fn x_impedance(follower: &Follower, s: Complex64) -> Result<Complex64> {
    let z = 1.0 / follower.x_admittance(s);
    ensure!(z.re.is_finite() && z.im.is_finite(), "{}: X admittance is zero at s = {s}", follower.name);
    Ok(z)
}

/// Currents put into the core: into A (IIN), and across R1 or R2 as a source in parallel with
/// the resistor, flowing from its node (A or B) towards X.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Injection {
    pub at_a: f64,
    pub across_r1: f64,
    pub across_r2: f64,
}

pub const INPUT: Injection = Injection { at_a: 1.0, across_r1: 0.0, across_r2: 0.0 };
pub const ACROSS_R1: Injection = Injection { at_a: 0.0, across_r1: 1.0, across_r2: 0.0 };
pub const ACROSS_R2: Injection = Injection { at_a: 0.0, across_r1: 0.0, across_r2: 1.0 };

/// Node voltages against VREF, X currents and outputs for an injection of 1 A.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Nodes {
    pub v_a: Complex64,
    pub v_b: Complex64,
    pub i_x1: Complex64,
    pub i_x2: Complex64,
    pub i_x3: Complex64,
    pub lp: Complex64,
    pub bp: Complex64,
    pub hp: Complex64,
}

/// The nodal system with its node voltages and X currents kept, for an injection of 1 A into A or
/// across R1 or R2. A source across a resistor changes only that branch's equation, because the
/// current leaving the node through the pair is the X current either way.
pub fn nodes(core: &Core, f_hz: f64, injection: Injection) -> Result<Nodes> {
    check(core)?;
    ensure!(f_hz.is_finite() && f_hz >= 0.0, "frequency {f_hz} Hz is out of range");
    let s = Complex64::new(0.0, 2.0 * PI * f_hz);

    // Follower terms
    let zx1 = x_impedance(&core.cf1, s)?;
    let zx2 = x_impedance(&core.cf2, s)?;
    let zx3 = x_impedance(&core.cf3, s)?;
    let [z11, z12] = [&core.cf1.outputs[0], &core.cf1.outputs[1]];
    let z21 = &core.cf2.outputs[0];
    let [z31, z32, z33] = [&core.cf3.outputs[0], &core.cf3.outputs[1], &core.cf3.outputs[2]];

    // The X currents are unknowns in place of the X voltages (V_Xk = Zx_k i_xk). With an
    // ideal follower Yx is 1e12 S, and X voltages would make the matrix span 24 decades.
    const A: usize = 0;
    const B: usize = 1;
    const I1: usize = 2;
    const I2: usize = 3;
    const I3: usize = 4;
    let one = Complex64::new(1.0, 0.0);
    let mut m = DMatrix::<Complex64>::zeros(5, 5);
    let mut rhs = DVector::<Complex64>::zeros(5);

    // Node A: R1, C1, z33, C_A
    m[(A, A)] = s * core.c_a + z33.admittance(s);
    m[(A, I1)] = one;
    m[(A, I2)] = one;
    m[(A, I3)] = -z33.gain(s);
    rhs[A] = Complex64::new(injection.at_a, 0.0);

    // Node B: C2, C_B, z11, z31, R2
    m[(B, B)] = s * (core.c2 + core.c_b) + z11.admittance(s) + z31.admittance(s);
    m[(B, I1)] = -z11.gain(s);
    m[(B, I3)] = one - z31.gain(s);

    // X1 through R1, X2 through C1, X3 through R2
    m[(I1, A)] = -one / core.r1;
    m[(I1, I1)] = one + zx1 / core.r1;
    rhs[I1] = Complex64::new(injection.across_r1, 0.0);
    m[(I2, A)] = -s * core.c1;
    m[(I2, I2)] = one + s * core.c1 * zx2;
    m[(I3, B)] = -one / core.r2;
    m[(I3, I3)] = one + zx3 / core.r2;
    rhs[I3] = Complex64::new(injection.across_r2, 0.0);

    let Some(x) = m.lu().solve(&rhs) else {
        bail!("the core's nodal system is singular at {f_hz} Hz");
    };
    let n = Nodes {
        v_a: x[A],
        v_b: x[B],
        i_x1: x[I1],
        i_x2: x[I2],
        i_x3: x[I3],
        lp: z32.gain(s) * x[I3],
        bp: z12.gain(s) * x[I1],
        hp: z21.gain(s) * x[I2],
    };
    for value in [n.v_a, n.v_b, n.lp, n.bp, n.hp] {
        ensure!(value.re.is_finite() && value.im.is_finite(), "the core's solution at {f_hz} Hz is not finite");
    }
    Ok(n)
}

/// Solves the core at f_hz for 1 A into IIN.
pub fn solve(core: &Core, f_hz: f64) -> Result<Responses> {
    let n = nodes(core, f_hz, INPUT)?;
    Ok(Responses { lp: n.lp, bp: n.bp, hp: n.hp })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn release() -> Elements {
        Elements { r1: 20e3, r2: 20e3, c1: 5.625e-12, c2: 11.25e-12 }
    }

    fn uneven() -> Elements {
        Elements { r1: 13e3, r2: 31e3, c1: 4.1e-12, c2: 17.3e-12 }
    }

    fn relative(a: Complex64, b: Complex64) -> f64 {
        (a - b).norm() / b.norm()
    }

    // f0/1000 to 1000 f0 in 20 steps a decade, offset by half a step so that f0 itself (where
    // the notch is zero) is not among them
    fn sweep(f0: f64) -> Vec<f64> {
        (-60..60).map(|k| f0 * 10f64.powf((k as f64 + 0.5) / 20.0)).collect()
    }

    fn worst_against_ideal(core: &Core, e: &Elements) -> f64 {
        let mut worst = 0.0f64;
        for f in sweep(e.f0_hz()) {
            let r = solve(core, f).unwrap();
            for response in Response::ALL {
                worst = worst.max(relative(r.get(response), e.gain(response, f)));
            }
        }
        worst
    }

    fn with_rx(follower: &mut Follower, r_x: f64) {
        follower.g_x = 1.0 / r_x;
    }

    // f where the LP phase passes -90 degrees, which is f0 for any 2R-2C set
    fn lp_quadrature(core: &Core, guess: f64) -> f64 {
        let (mut low, mut high) = (guess / 2.0, guess * 2.0);
        for _ in 0..200 {
            let mid = (low * high).sqrt();
            if solve(core, mid).unwrap().lp.re > 0.0 { low = mid } else { high = mid }
        }
        (low * high).sqrt()
    }

    #[test]
    fn ideal_core_is_the_biquad() {
        for e in [release(), uneven(), Elements { r1: 1e3, r2: 1e3, c1: 112.5e-12, c2: 225e-12 }] {
            let worst = worst_against_ideal(&ideal(&e), &e);
            assert!(worst < 1e-9, "{e:?}: {worst:e}");
            let at_f0 = solve(&ideal(&e), e.f0_hz()).unwrap();
            assert!(at_f0.notch().norm() < 1e-9, "{:e}", at_f0.notch().norm());
            assert!((at_f0.bp + 1.0).norm() < 1e-9);
        }
    }

    #[test]
    fn comparison_sees_a_small_rx() {
        // Rx1 of 1e-9 R1 moves the responses by about 1e-8 near f0 and must fail the 1e-9
        // comparison, which the ideal core passes with 3e-11 (its 1e18 ohm Rz at f0/1000)
        let e = release();
        let mut core = ideal(&e);
        with_rx(&mut core.cf1, 1e-9 * e.r1);
        let worst = worst_against_ideal(&core, &e);
        assert!(worst > 1e-9 && worst < 1e-7, "{worst:e}");
    }

    #[test]
    fn rx1_adds_to_r1() {
        let e = release();
        for r_x1 in [150.0, 2.2e3] {
            let mut core = ideal(&e);
            with_rx(&mut core.cf1, r_x1);
            let series = Elements { r1: e.r1 + r_x1, ..e };
            let worst = worst_against_ideal(&core, &series);
            assert!(worst < 1e-9, "Rx1 {r_x1}: {worst:e}");

            let f0 = lp_quadrature(&core, e.f0_hz());
            let expected = e.f0_hz() * (e.r1 / (e.r1 + r_x1)).sqrt();
            assert!((f0 / expected - 1.0).abs() < 1e-9, "Rx1 {r_x1}: {f0} against {expected}");
        }
    }

    #[test]
    fn rx3_adds_to_r2() {
        let e = uneven();
        let mut core = ideal(&e);
        with_rx(&mut core.cf3, 870.0);
        let worst = worst_against_ideal(&core, &Elements { r2: e.r2 + 870.0, ..e });
        assert!(worst < 1e-9, "{worst:e}");
    }

    // IHP = Y Iin / (1/R1 + Y + 1/(s C2 R1 R2)) with Y = 1/(Zx2 + 1/(s C1)), the series branch
    // that replaces C1 when CF2 alone is not ideal
    fn hp_by_hand(e: &Elements, zx2: Complex64, f: f64) -> Complex64 {
        let s = Complex64::new(0.0, 2.0 * PI * f);
        let y = 1.0 / (zx2 + 1.0 / (s * e.c1));
        y / (1.0 / e.r1 + y + 1.0 / (s * e.c2 * e.r1 * e.r2))
    }

    fn hp_drop_db(core: &Core, e: &Elements, f: f64) -> f64 {
        20.0 * (e.gain(Response::Highpass, f).norm() / solve(core, f).unwrap().hp.norm()).log10()
    }

    #[test]
    fn zx2_in_series_with_c1_lowers_hp() {
        let e = release();
        let f = 10.0 * e.f0_hz();
        let mut drops = Vec::new();
        for r_x2 in [1.3e3, 650.0] {
            let mut core = ideal(&e);
            with_rx(&mut core.cf2, r_x2);
            for g in [f / 100.0, e.f0_hz(), f] {
                let hand = hp_by_hand(&e, Complex64::new(r_x2, 0.0), g);
                assert!(relative(solve(&core, g).unwrap().hp, hand) < 1e-9);
            }

            // the window's estimate holds to 0.02 dB at 10 f0
            let drop = hp_drop_db(&core, &e, f);
            let estimate = 20.0 * (1.0 + r_x2 / e.r1).log10();
            assert!((drop - estimate).abs() < 0.02, "Rx2 {r_x2}: {drop} dB against {estimate} dB");
            drops.push(drop);
        }
        // At 10 f0 with Q0 = 0.7071, 1/(s C1 R1) = -j 0.14142, 1/(s^2 C1 C2 R1 R2) = -0.01 and
        // Zx2/(s C2 R1 R2) = -j 0.070711 x with x = Rx2/R1, so the drop is
        // |1.055 - j 0.14602| / |0.99 - j 0.14142| = 1.065004 (0.5470216 dB) at x = 0.065 and
        // |1.0225 - j 0.14372| / |0.99 - j 0.14142| = 1.032499 (0.2777958 dB) at x = 0.0325
        assert!((drops[0] - 0.5470216).abs() < 1e-6 && (drops[1] - 0.2777958).abs() < 1e-6, "{drops:?}");
    }

    #[test]
    fn complex_zx2_against_hand() {
        // a follower whose Zx rises with frequency, as the landed ones do
        let e = release();
        let mut core = ideal(&e);
        core.cf2.g_x = 1.0 / 1.2e3;
        core.cf2.wp_x = 2.0 * PI * 4e6;
        core.cf2.c_x = 0.3e-12;
        for f in sweep(e.f0_hz()) {
            let s = Complex64::new(0.0, 2.0 * PI * f);
            let hand = hp_by_hand(&e, 1.0 / core.cf2.x_admittance(s), f);
            assert!(relative(solve(&core, f).unwrap().hp, hand) < 1e-9, "{f}");
        }
        let zx2 = (1.0 / core.cf2.x_admittance(Complex64::new(0.0, 2.0 * PI * 10.0 * e.f0_hz()))).norm();
        let drop = hp_drop_db(&core, &e, 10.0 * e.f0_hz());
        assert!(zx2 > 1.2e3 && drop > 0.0, "{zx2} {drop}");
    }

    fn follower_mut(core: &mut Core, k: usize) -> &mut Follower {
        match k {
            0 => &mut core.cf1,
            1 => &mut core.cf2,
            _ => &mut core.cf3,
        }
    }

    fn parasitic() -> Core {
        let mut core = ideal(&uneven());
        for (follower, r_x) in [(&mut core.cf1, 310.0), (&mut core.cf2, 920.0), (&mut core.cf3, 170.0)] {
            with_rx(follower, r_x);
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

    #[test]
    fn doubled_alpha21_doubles_hp() {
        let core = parasitic();
        let mut doubled = core.clone();
        doubled.cf2.outputs[0].alpha *= 2.0;
        for f in sweep(uneven().f0_hz()) {
            let (one, two) = (solve(&core, f).unwrap(), solve(&doubled, f).unwrap());
            assert!(relative(two.hp, 2.0 * one.hp) < 1e-12);
            assert!(relative(two.lp, one.lp) < 1e-12 && relative(two.bp, one.bp) < 1e-12);
        }
    }

    #[test]
    fn held_output_senses_flip_their_response() {
        let core = parasitic();
        for (follower, output) in [(0, 1), (1, 0), (2, 1)] {
            let mut flipped = core.clone();
            let cf = follower_mut(&mut flipped, follower);
            cf.outputs[output].sense = -cf.outputs[output].sense;
            for f in [1e5, 1e6, 1e7] {
                let (a, b) = (solve(&core, f).unwrap(), solve(&flipped, f).unwrap());
                let (changed, same) = match follower {
                    0 => ((a.bp, b.bp), [(a.lp, b.lp), (a.hp, b.hp)]),
                    1 => ((a.hp, b.hp), [(a.lp, b.lp), (a.bp, b.bp)]),
                    _ => ((a.lp, b.lp), [(a.bp, b.bp), (a.hp, b.hp)]),
                };
                assert!(relative(changed.1, -changed.0) < 1e-12);
                assert!(same.iter().all(|&(x, y)| relative(y, x) < 1e-12));
            }
        }
    }

    #[test]
    fn z33_sense_sets_the_feedback_sign() {
        // z33 (+) turns the constant term of D(s) negative, D = s^2 + s/(C1 R1) - 1/(C1 C2 R1 R2),
        // and leaves the numerators alone
        let e = uneven();
        let mut core = ideal(&e);
        core.cf3.outputs[2].sense = 1;
        for f in sweep(e.f0_hz()) {
            let s = Complex64::new(0.0, 2.0 * PI * f);
            let w2 = 1.0 / (e.c1 * e.c2 * e.r1 * e.r2);
            let d = s * s + s / (e.c1 * e.r1) - w2;
            let r = solve(&core, f).unwrap();
            assert!(relative(r.hp, s * s / d) < 1e-9);
            assert!(relative(r.lp, w2 / d) < 1e-9, "{f}");
        }
    }

    #[test]
    fn dc_gain_is_alpha32_over_alpha33() {
        let mut core = ideal(&release());
        core.cf3.outputs[1].alpha = 0.98;
        core.cf3.outputs[2].alpha = 1.01;
        core.cf1.outputs[0].r_z = f64::INFINITY;
        core.cf3.outputs[0].r_z = f64::INFINITY;
        let r = solve(&core, 0.0).unwrap();
        assert!((r.lp - 0.98 / 1.01).norm() < 1e-12 && r.hp.norm() == 0.0);
    }

    #[test]
    fn wrong_output_counts_fail() {
        let e = release();
        let cases: [(usize, &[i8]); 6] = [
            (0, &[1]),
            (0, &[1, -1, 1]),
            (1, &[1, 1]),
            (2, &[1, 1]),
            (2, &[1, 1, -1, 1]),
            (1, &[]),
        ];
        for (follower, senses) in cases {
            let mut core = ideal(&e);
            let name = ["cf1", "cf2", "cf3"][follower];
            *follower_mut(&mut core, follower) = Follower::ideal(name, senses);
            assert!(solve(&core, 1e6).is_err(), "{name} with {senses:?}");
        }
    }

    #[test]
    fn garbled_core_fails() {
        let e = release();
        let mut bad: Vec<Core> = Vec::new();
        for field in 0..6 {
            for value in [-1e-15, f64::NAN, f64::INFINITY] {
                let mut core = ideal(&e);
                *[&mut core.r1, &mut core.r2, &mut core.c1, &mut core.c2, &mut core.c_a, &mut core.c_b][field] = value;
                bad.push(core);
            }
        }
        for field in 0..4 {
            let mut core = ideal(&e);
            *[&mut core.r1, &mut core.r2, &mut core.c1, &mut core.c2][field] = 0.0;
            bad.push(core);
        }
        let mut core = ideal(&e);
        core.cf3.outputs[2].sense = 0;
        bad.push(core);
        let mut core = ideal(&e);
        core.cf2.g_x = f64::NAN;
        bad.push(core);
        for core in &bad {
            assert!(solve(core, 1e6).is_err(), "{core:?}");
        }

        // zero shunt capacitance is the limit and passes
        assert!(solve(&ideal(&e), 1e6).is_ok());
        for f in [-1.0, f64::NAN, f64::INFINITY] {
            assert!(solve(&ideal(&e), f).is_err(), "{f}");
        }
    }

    #[test]
    fn singular_system_fails() {
        // At DC with no Rz, alpha31 = 1 + alpha11 alpha33 gives B a negative conductance that the
        // loop through z33 cancels exactly. Powers of two keep the elimination exact.
        let e = Elements { r1: 1024.0, r2: 1024.0, c1: 1e-12, c2: 2e-12 };
        let mut core = ideal(&e);
        for follower in [&mut core.cf1, &mut core.cf2, &mut core.cf3] {
            follower.g_x = 1.0 / 256.0;
            for output in &mut follower.outputs {
                output.r_z = f64::INFINITY;
            }
        }
        core.cf3.outputs[0].alpha = 2.0;
        assert!(solve(&core, 0.0).is_err());

        // just off it the system solves, with a DC gain of alpha32 / (alpha11 alpha33 + 1 - alpha31)
        core.cf3.outputs[0].alpha = 1.75;
        let r = solve(&core, 0.0).unwrap();
        assert!((r.lp - 4.0).norm() < 1e-12, "{}", r.lp);
    }
}
