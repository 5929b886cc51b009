use anyhow::{Result, ensure};
use num_complex::Complex64;
use std::f64::consts::PI;

use super::macromodel::{Follower, Output};
use super::nodal::{Core, Responses};
use crate::filter::biquad::Elements;

/// The parameters of the paper's Appendix A: real X resistances, constant real current gains and
/// Rz || Cz on the outputs that load nodes A and B (z11, z31, z33). The gains are magnitudes, the
/// senses are those of the topology. The outputs into the held nodes ILP, IBP and IHP carry no
/// load current, so their Rz and Cz do not appear.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct AppendixParams {
    pub r1: f64, // ohm
    pub r2: f64,
    pub c1: f64, // F
    pub c2: f64,
    pub r_x1: f64, // ohm
    pub r_x2: f64,
    pub r_x3: f64,
    pub alpha11: f64,
    pub alpha12: f64,
    pub alpha21: f64,
    pub alpha31: f64,
    pub alpha32: f64,
    pub alpha33: f64,
    pub r_z11: f64, // ohm, infinite for none
    pub r_z31: f64,
    pub r_z33: f64,
    pub c_z11: f64, // F
    pub c_z31: f64,
    pub c_z33: f64,
}

impl AppendixParams {
    /// No parasitics and unity gains.
    pub fn ideal(e: &Elements) -> AppendixParams {
        AppendixParams {
            r1: e.r1,
            r2: e.r2,
            c1: e.c1,
            c2: e.c2,
            r_x1: 0.0,
            r_x2: 0.0,
            r_x3: 0.0,
            alpha11: 1.0,
            alpha12: 1.0,
            alpha21: 1.0,
            alpha31: 1.0,
            alpha32: 1.0,
            alpha33: 1.0,
            r_z11: f64::INFINITY,
            r_z31: f64::INFINITY,
            r_z33: f64::INFINITY,
            c_z11: 0.0,
            c_z31: 0.0,
            c_z33: 0.0,
        }
    }

    /// R1' = R1 + Rx1, the whole path of CF1's input current
    pub fn r1_prime(&self) -> f64 {
        self.r1 + self.r_x1
    }

    /// R2' = R2 + Rx3, the whole path of CF3's input current
    pub fn r2_prime(&self) -> f64 {
        self.r2 + self.r_x3
    }

    /// C2' = C2 + Cz11 + Cz31, all the capacitance at B
    pub fn c2_prime(&self) -> f64 {
        self.c2 + self.c_z11 + self.c_z31
    }

    /// 1/R2'' = (1 - alpha31)/R2' + 1/Rz11 + 1/Rz31, the conductance left at B once z31 has
    /// returned alpha31 of R2's current. It is zero for ideal followers, so it is kept as a
    /// conductance and R2'' itself is infinite there.
    pub fn g2_double_prime(&self) -> f64 {
        (1.0 - self.alpha31) / self.r2_prime() + 1.0 / self.r_z11 + 1.0 / self.r_z31
    }

    pub fn r2_double_prime(&self) -> f64 {
        1.0 / self.g2_double_prime()
    }

    pub fn validate(&self) -> Result<()> {
        let positive = [("R1", self.r1), ("R2", self.r2), ("C1", self.c1), ("C2", self.c2)];
        let gains = [
            ("alpha11", self.alpha11),
            ("alpha12", self.alpha12),
            ("alpha21", self.alpha21),
            ("alpha31", self.alpha31),
            ("alpha32", self.alpha32),
            ("alpha33", self.alpha33),
        ];
        for (name, value) in positive.into_iter().chain(gains) {
            ensure!(value.is_finite() && value > 0.0, "{name} = {value} is not positive");
        }
        let parasitic = [
            ("Rx1", self.r_x1),
            ("Rx2", self.r_x2),
            ("Rx3", self.r_x3),
            ("Cz11", self.c_z11),
            ("Cz31", self.c_z31),
            ("Cz33", self.c_z33),
        ];
        for (name, value) in parasitic {
            ensure!(value.is_finite() && value >= 0.0, "{name} = {value} is out of range");
        }
        for (name, value) in [("Rz11", self.r_z11), ("Rz31", self.r_z31), ("Rz33", self.r_z33)] {
            ensure!(value > 0.0, "{name} = {value} is not a positive resistance");
        }
        Ok(())
    }

    /// The same circuit as a macromodel core, for `nodal::solve`.
    pub fn core(&self) -> Core {
        // Rx = 0 is taken as the project's ideal X (1e12 S), because the macromodel needs a
        // finite conductance
        let follower = |name: &str, r_x: f64, outputs: Vec<Output>| Follower {
            name: name.into(),
            condition: "Appendix A".into(),
            g_x: if r_x == 0.0 { 1e12 } else { 1.0 / r_x },
            wp_x: f64::INFINITY,
            c_x: 0.0,
            outputs,
        };
        let output = |sense: i8, alpha: f64, r_z: f64, c_z: f64| Output { sense, alpha, wa: f64::INFINITY, r_z, c_z };
        let held = |sense: i8, alpha: f64| output(sense, alpha, f64::INFINITY, 0.0);
        Core {
            r1: self.r1,
            r2: self.r2,
            c1: self.c1,
            c2: self.c2,
            c_a: 0.0,
            c_b: 0.0,
            cf1: follower("cf1", self.r_x1, vec![output(1, self.alpha11, self.r_z11, self.c_z11), held(-1, self.alpha12)]),
            cf2: follower("cf2", self.r_x2, vec![held(1, self.alpha21)]),
            cf3: follower(
                "cf3",
                self.r_x3,
                vec![
                    output(1, self.alpha31, self.r_z31, self.c_z31),
                    held(1, self.alpha32),
                    output(-1, self.alpha33, self.r_z33, self.c_z33),
                ],
            ),
        }
    }
}

/// LP, BP and HP from Appendix A's closed forms, corrected where the printed ones are wrong:
/// - the BP constant term and the alpha11 alpha33 part of its s^1 term carry R2', not R2''
/// - BP carries a minus sign (IBP is the sinking output z12)
/// - the HP numerator's zero is at 1/(C2' R2''), not 1/(C2 R2'')
/// - in all three, the s^1 group of the denominator is its own term, not part of the s^2 bracket
/// - in all three, Rx2 multiplies 1/R1' + 1/Rz33 in the s^2 term, not 1/R2' + 1/Rz33 (the
///   conductance of node A, which R2 does not touch)
pub fn responses(p: &AppendixParams, f_hz: f64) -> Responses {
    let s = Complex64::new(0.0, 2.0 * PI * f_hz);
    let (r1, r2, c1, c2) = (p.r1_prime(), p.r2_prime(), p.c1, p.c2_prime());
    let g2 = p.g2_double_prime();
    let (rx2, rz33, cz33) = (p.r_x2, p.r_z33, p.c_z33);
    let loop_gain = p.alpha11 * p.alpha33 / (r1 * r2);

    // Denominator, normalised to s^2
    let d3 = rx2 * cz33;
    let d2 = 1.0 + rx2 * (1.0 / r1 + 1.0 / rz33) + cz33 * (1.0 / c1 + rx2 * g2 / c2);
    let d1 = 1.0 / (c1 * r1)
        + rx2 / c2 * (g2 / rz33 + g2 / r1 + loop_gain)
        + g2 * (1.0 / c2 + cz33 / (c1 * c2))
        + 1.0 / (rz33 * c1);
    let d0 = loop_gain / (c1 * c2) + g2 / (c1 * c2) * (1.0 / r1 + 1.0 / rz33);
    let d = ((d3 * s + d2) * s + d1) * s + d0;

    // Numerators
    let x2_zero = 1.0 + s * c1 * rx2;
    let b_pole = s + g2 / c2;
    Responses {
        lp: p.alpha11 * p.alpha32 / (c1 * c2 * r1 * r2) * x2_zero / d,
        bp: -(p.alpha12 / (c1 * r1)) * b_pole * x2_zero / d,
        hp: p.alpha21 * s * b_pole / d,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::filter::biquad::Response;
    use crate::nonideal::nodal;

    fn moderate() -> AppendixParams {
        AppendixParams {
            r1: 20e3,
            r2: 20e3,
            c1: 5.625e-12,
            c2: 11.25e-12,
            r_x1: 180.0,
            r_x2: 1.3e3,
            r_x3: 240.0,
            alpha11: 0.997,
            alpha12: 1.004,
            alpha21: 0.992,
            alpha31: 0.995,
            alpha32: 1.006,
            alpha33: 0.998,
            r_z11: 7e6,
            r_z31: 5e6,
            r_z33: 11e6,
            c_z11: 35e-15,
            c_z31: 28e-15,
            c_z33: 43e-15,
        }
    }

    // Parasitics far beyond any follower's, with R1 and R2 apart, so that no term hides
    fn exaggerated() -> AppendixParams {
        AppendixParams {
            r1: 13e3,
            r2: 31e3,
            c1: 4.1e-12,
            c2: 17.3e-12,
            r_x1: 2.1e3,
            r_x2: 3.3e3,
            r_x3: 0.9e3,
            alpha11: 0.91,
            alpha12: 1.07,
            alpha21: 0.88,
            alpha31: 0.93,
            alpha32: 1.12,
            alpha33: 0.95,
            r_z11: 0.6e6,
            r_z31: 1.3e6,
            r_z33: 0.4e6,
            c_z11: 0.6e-12,
            c_z31: 0.25e-12,
            c_z33: 0.9e-12,
        }
    }

    // The same values moved between the followers, so each pair is tried in both orders
    fn swapped(p: AppendixParams) -> AppendixParams {
        AppendixParams {
            r1: p.r2,
            r2: p.r1,
            r_x1: p.r_x3,
            r_x3: p.r_x1,
            alpha11: p.alpha33,
            alpha33: p.alpha11,
            alpha12: p.alpha32,
            alpha32: p.alpha12,
            alpha21: p.alpha31,
            alpha31: p.alpha21,
            r_z11: p.r_z33,
            r_z33: p.r_z11,
            c_z11: p.c_z33,
            c_z33: p.c_z11,
            ..p
        }
    }

    fn f0(p: &AppendixParams) -> f64 {
        Elements { r1: p.r1, r2: p.r2, c1: p.c1, c2: p.c2 }.f0_hz()
    }

    // f0/100 to 100 f0, 25 steps a decade
    fn sweep(p: &AppendixParams) -> Vec<f64> {
        (-50..=50).map(|k| f0(p) * 10f64.powf(k as f64 / 25.0)).collect()
    }

    fn relative(a: Complex64, b: Complex64) -> f64 {
        (a - b).norm() / b.norm()
    }

    fn worst_against_nodal(p: &AppendixParams, form: impl Fn(f64) -> Responses) -> [f64; 3] {
        let core = p.core();
        let mut worst = [0.0f64; 3];
        for f in sweep(p) {
            let (closed, nodal) = (form(f), nodal::solve(&core, f).unwrap());
            for (k, response) in [Response::Lowpass, Response::Bandpass, Response::Highpass].into_iter().enumerate() {
                worst[k] = worst[k].max(relative(closed.get(response), nodal.get(response)));
            }
        }
        worst
    }

    #[test]
    fn closed_forms_match_the_nodal_solution() {
        for p in [moderate(), swapped(moderate()), exaggerated(), swapped(exaggerated())] {
            p.validate().unwrap();
            let worst = worst_against_nodal(&p, |f| responses(&p, f));
            assert!(worst.iter().all(|&w| w < 1e-6), "{p:?}: {worst:?}");
        }
    }

    #[test]
    fn ideal_parameters_give_the_biquad() {
        let e = Elements { r1: 13e3, r2: 31e3, c1: 4.1e-12, c2: 17.3e-12 };
        let p = AppendixParams::ideal(&e);
        assert_eq!(p.g2_double_prime(), 0.0);
        for f in sweep(&p) {
            let r = responses(&p, f);
            for response in Response::ALL {
                assert!(relative(r.get(response), e.gain(response, f)) < 1e-12, "{response:?} {f}");
            }
        }
    }

    #[test]
    fn reduced_forms_hold_with_unequal_gains() {
        // Rx = Cz = 0, Rz infinite and alpha31 = 1: the appendix's reduced forms, in which only
        // alpha11 alpha33 moves the poles
        let mut p = AppendixParams::ideal(&Elements { r1: 13e3, r2: 31e3, c1: 4.1e-12, c2: 17.3e-12 });
        (p.alpha11, p.alpha12, p.alpha21, p.alpha32, p.alpha33) = (0.91, 1.07, 0.88, 1.12, 0.95);
        for f in sweep(&p) {
            let s = Complex64::new(0.0, 2.0 * PI * f);
            let w2 = p.alpha11 * p.alpha33 / (p.c1 * p.c2 * p.r1 * p.r2);
            let d = s * s + s / (p.c1 * p.r1) + w2;
            let r = responses(&p, f);
            assert!(relative(r.bp, -p.alpha12 * s / (p.c1 * p.r1) / d) < 1e-12);
            assert!(relative(r.hp, p.alpha21 * s * s / d) < 1e-12);
            assert!(relative(r.lp, p.alpha32 / p.alpha33 * w2 / d) < 1e-12);
        }
    }

    #[test]
    fn primes_by_hand() {
        let p = moderate();
        assert_eq!(p.r1_prime(), 20_180.0);
        assert_eq!(p.r2_prime(), 20_240.0);
        assert!((p.c2_prime() - 11.313e-12).abs() < 1e-24);
        // 0.005/20240 + 1/7M + 1/5M = 247.036n + 142.857n + 200n = 589.893 nS
        assert!((p.r2_double_prime() - 1.695223e6).abs() < 2.0, "{}", p.r2_double_prime());
    }

    struct Fixes {
        sign: bool,       // BP's minus sign
        loop_r2: bool,    // R2' in the alpha11 alpha33 terms of BP
        node_a_r1: bool,  // 1/R1' beside 1/Rz33 in the s^2 term
    }

    // BP as Appendix A prints it, with a choice of corrections
    fn appendix_bp(p: &AppendixParams, f: f64, fixes: &Fixes) -> Complex64 {
        let s = Complex64::new(0.0, 2.0 * PI * f);
        let (r1, r2, c1, c2) = (p.r1_prime(), p.r2_prime(), p.c1, p.c2_prime());
        let g2 = p.g2_double_prime();
        let (rx2, rz33, cz33) = (p.r_x2, p.r_z33, p.c_z33);
        let loop_g = if fixes.loop_r2 { 1.0 / r2 } else { g2 };
        let node_a = if fixes.node_a_r1 { 1.0 / r1 } else { 1.0 / r2 };
        let numerator = p.alpha12 / (c1 * r1) * (s + g2 / c2) * (1.0 + s * c1 * rx2);
        let d = rx2 * cz33 * s * s * s
            + s * s * (1.0 + rx2 * (node_a + 1.0 / rz33) + cz33 * (1.0 / c1 + rx2 * g2 / c2))
            + s * (1.0 / (c1 * r1)
                + rx2 / c2 * (g2 / rz33 + g2 / r1 + p.alpha11 * p.alpha33 * loop_g / r1)
                + g2 * (1.0 / c2 + cz33 / (c1 * c2))
                + 1.0 / (rz33 * c1))
            + (p.alpha11 * p.alpha33 * loop_g / (c1 * c2 * r1) + g2 / (c1 * c2) * (1.0 / r1 + 1.0 / rz33));
        let sign = if fixes.sign { -1.0 } else { 1.0 };
        sign * numerator / d
    }

    #[test]
    fn printed_bp_is_off() {
        let p = moderate();
        let printed = Fixes { sign: false, loop_r2: false, node_a_r1: false };
        let at = |f: f64| (appendix_bp(&p, f, &printed) / nodal::solve(&p.core(), f).unwrap().bp).norm();
        let (at_100k, at_f0) = (at(100e3), at(f0(&p)));
        eprintln!("printed BP over nodal: {at_100k:.3} at 100 kHz, {at_f0:.3} at f0");
        assert!((at_100k - 6.914).abs() < 0.001 && (at_f0 - 0.830).abs() < 0.001, "{at_100k} {at_f0}");

        // with every correction it is the closed form
        let all = Fixes { sign: true, loop_r2: true, node_a_r1: true };
        for f in sweep(&p) {
            assert!(relative(appendix_bp(&p, f, &all), responses(&p, f).bp) < 1e-12);
        }
    }

    #[test]
    fn node_a_term_matters_when_r1_and_r2_differ() {
        // Sign and R2' alone fix BP where R1' = R2' but not where they differ
        let listed = Fixes { sign: true, loop_r2: true, node_a_r1: false };
        let mut equal = exaggerated();
        equal.r2 = equal.r1 + equal.r_x1 - equal.r_x3;
        let miss = |p: &AppendixParams| {
            let core = p.core();
            sweep(p)
                .into_iter()
                .map(|f| relative(appendix_bp(p, f, &listed), nodal::solve(&core, f).unwrap().bp))
                .fold(0.0, f64::max)
        };
        let (same, apart) = (miss(&equal), miss(&exaggerated()));
        eprintln!("BP with the sign and R2' fixed: {same:.1e} at R1' = R2', {apart:.1e} at R1' != R2'");
        assert!(same < 1e-9 && apart > 1e-3, "{same:e} {apart:e}");
    }

    #[test]
    fn printed_hp_zero_is_off_below_f0() {
        // The printed C2 in place of C2' moves the HP zero by (Cz11 + Cz31)/C2', which shows
        // below f0/10
        let p = moderate();
        let core = p.core();
        let (mut worst, mut at_f0) = (0.0f64, 0.0);
        for f in sweep(&p) {
            let s = Complex64::new(0.0, 2.0 * PI * f);
            let corrected = responses(&p, f).hp;
            let printed = corrected * (s + p.g2_double_prime() / p.c2) / (s + p.g2_double_prime() / p.c2_prime());
            let miss = relative(printed, nodal::solve(&core, f).unwrap().hp);
            worst = worst.max(miss);
            if (f / f0(&p) - 1.0).abs() < 1e-9 {
                at_f0 = miss;
            }
        }
        eprintln!("printed HP zero: {worst:.1e} worst, {at_f0:.1e} at f0");
        assert!(worst > 1e-3 && at_f0 > 1e-6, "{worst:e} {at_f0:e}");
    }

    #[test]
    fn comparison_sees_a_slightly_wrong_form() {
        // Rz33 off by 1e-4 in the closed form must fail the 1e-6 comparison
        let p = exaggerated();
        let wrong = AppendixParams { r_z33: p.r_z33 * 1.0001, ..p };
        let worst = worst_against_nodal(&p, |f| responses(&wrong, f));
        assert!(worst.iter().any(|&w| w > 1e-6), "{worst:?}");
    }

    #[test]
    fn zero_rx_core_is_solvable() {
        let p = AppendixParams { r_x1: 0.0, r_x2: 0.0, r_x3: 0.0, ..moderate() };
        let worst = worst_against_nodal(&p, |f| responses(&p, f));
        assert!(worst.iter().all(|&w| w < 1e-6), "{worst:?}");
    }

    #[test]
    fn garbled_parameters_fail() {
        let good = moderate();
        good.validate().unwrap();
        let mut bad = Vec::new();
        for value in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            bad.push(AppendixParams { r1: value, ..good });
            bad.push(AppendixParams { c2: value, ..good });
            bad.push(AppendixParams { alpha31: value, ..good });
        }
        for value in [-1e-15, f64::NAN, f64::INFINITY] {
            bad.push(AppendixParams { r_x2: value, ..good });
            bad.push(AppendixParams { c_z33: value, ..good });
        }
        for value in [0.0, -1.0, f64::NAN] {
            bad.push(AppendixParams { r_z31: value, ..good });
        }
        for p in &bad {
            assert!(p.validate().is_err(), "{p:?}");
            assert!(nodal::solve(&p.core(), 1e6).is_err(), "{p:?}");
        }

        // the limits pass: no Rx, no Cz, no Rz
        let limits = AppendixParams { r_x1: 0.0, c_z11: 0.0, r_z33: f64::INFINITY, ..good };
        assert!(limits.validate().is_ok());
    }
}
