use super::biquad::Response;
use anyhow::{Result, bail};
use num_complex::Complex64;

/// Largest magnitude deviation at any point, dB. A factor of 2 is 6 dB.
pub const DB_TOLERANCE: f64 = 0.01;
/// Largest phase deviation at any point, degrees. A swapped sign is 180 degrees.
pub const DEG_TOLERANCE: f64 = 0.1;
/// Under this gain (-180 dB) phase and dB mean nothing (the notch exactly at f0); there the
/// simulated gain must itself be under twice the floor. The HP at 1 kHz is -120 dB and is judged.
pub const FLOOR: f64 = 1e-9;
/// f0 as sqrt(f_lo f_hi) of the BP -3 dB points against the equation, percent.
pub const F0_TOLERANCE_PCT: f64 = 0.1;
/// Q0 from the BP bandwidth against the equation, and the LP phase slope against the bandwidth, percent.
pub const Q0_TOLERANCE_PCT: f64 = 0.1;

/// One deviation and where it is.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Deviation {
    pub response: Response,
    pub freq_hz: f64,
    pub value: f64,
}

/// The worst magnitude and phase deviations of a set of responses.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Worst {
    pub db: Deviation,
    pub deg: Deviation,
    /// Points under FLOOR, where only the depth was judged.
    pub nulls: usize,
}

/// The larger in magnitude; the first of equal ones.
fn larger(a: Deviation, b: Deviation) -> Deviation {
    if b.value.abs() > a.value.abs() { b } else { a }
}

impl Worst {
    pub fn merge(self, other: Worst) -> Worst {
        Worst {
            db: larger(self.db, other.db),
            deg: larger(self.deg, other.deg),
            nulls: self.nulls + other.nulls,
        }
    }
}

/// Phase difference folded into -180..180 degrees.
fn wrapped_deg(a: Complex64, b: Complex64) -> f64 {
    (a / b).arg().to_degrees()
}

/// Compares a simulated response with the equation's at every frequency.
pub fn compare(response: Response, freq_hz: &[f64], simulated: &[Complex64], equation: &[Complex64]) -> Result<Worst> {
    if freq_hz.is_empty() || simulated.len() != freq_hz.len() || equation.len() != freq_hz.len() {
        bail!(
            "{}: {} frequencies, {} simulated and {} computed points",
            response.name(),
            freq_hz.len(),
            simulated.len(),
            equation.len()
        );
    }
    let zero = Deviation { response, freq_hz: freq_hz[0], value: 0.0 };
    let mut worst = Worst { db: zero, deg: zero, nulls: 0 };
    for ((&f, &s), &e) in freq_hz.iter().zip(simulated).zip(equation) {
        if !(s.re.is_finite() && s.im.is_finite() && e.re.is_finite() && e.im.is_finite()) {
            bail!("{} at {f:e} Hz: not a number", response.name());
        }
        if e.norm() < FLOOR {
            if s.norm() >= 2.0 * FLOOR {
                bail!(
                    "{} at {f:e} Hz: simulated {:.1} dB where the equation has a null",
                    response.name(),
                    20.0 * s.norm().log10()
                );
            }
            worst.nulls += 1;
            continue;
        }
        if s.norm() == 0.0 {
            bail!("{} at {f:e} Hz: simulated gain is zero", response.name());
        }
        let db = 20.0 * (s.norm() / e.norm()).log10();
        let deg = wrapped_deg(s, e);
        worst.db = larger(worst.db, Deviation { response, freq_hz: f, value: db });
        worst.deg = larger(worst.deg, Deviation { response, freq_hz: f, value: deg });
    }
    Ok(worst)
}

/// Fails when either worst deviation is past its tolerance.
pub fn check(w: &Worst) -> Result<()> {
    if w.db.value.abs() > DB_TOLERANCE {
        bail!(
            "{} is {:+.4} dB off the equation at {:.4e} Hz (tolerance {DB_TOLERANCE} dB)",
            w.db.response.name(),
            w.db.value,
            w.db.freq_hz
        );
    }
    if w.deg.value.abs() > DEG_TOLERANCE {
        bail!(
            "{} is {:+.4} degrees off the equation at {:.4e} Hz (tolerance {DEG_TOLERANCE} degrees)",
            w.deg.response.name(),
            w.deg.value,
            w.deg.freq_hz
        );
    }
    Ok(())
}

/// Relative deviation of `measured` from `expected` in percent, failing past `tolerance_pct`.
pub fn within_pct(what: &str, measured: f64, expected: f64, tolerance_pct: f64) -> Result<f64> {
    if !(measured.is_finite() && expected.is_finite() && expected != 0.0) {
        bail!("{what}: {measured} against {expected} can't be compared");
    }
    let pct = 100.0 * (measured / expected - 1.0);
    if pct.abs() > tolerance_pct {
        bail!("{what}: {measured:.6e} is {pct:+.4} % from {expected:.6e} (tolerance {tolerance_pct} %)");
    }
    Ok(pct)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::filter::biquad::Elements;

    fn sweep(e: &Elements, r: Response) -> (Vec<f64>, Vec<Complex64>) {
        let f: Vec<f64> = (0..=500).map(|k| 1e3 * 10f64.powf(k as f64 / 100.0)).collect();
        let h = f.iter().map(|&x| e.gain(r, x)).collect();
        (f, h)
    }

    fn paper() -> Elements {
        Elements { r1: 1e3, r2: 1e3, c1: 112.5e-12, c2: 225e-12 }
    }

    #[test]
    fn identical_responses_pass() {
        for r in Response::ALL {
            let (f, h) = sweep(&paper(), r);
            let w = compare(r, &f, &h, &h).unwrap();
            check(&w).unwrap();
            assert_eq!(w.db.value, 0.0);
        }
    }

    #[test]
    fn just_past_each_tolerance_fails() {
        let (f, h) = sweep(&paper(), Response::Lowpass);
        let gain = |db: f64| 10f64.powf(db / 20.0);
        let under: Vec<Complex64> = h.iter().map(|x| x * gain(0.99 * DB_TOLERANCE)).collect();
        let over: Vec<Complex64> = h.iter().map(|x| x * gain(1.01 * DB_TOLERANCE)).collect();
        assert!(check(&compare(Response::Lowpass, &f, &under, &h).unwrap()).is_ok());
        assert!(check(&compare(Response::Lowpass, &f, &over, &h).unwrap()).is_err());
        let turn = |deg: f64| Complex64::from_polar(1.0, deg.to_radians());
        let under: Vec<Complex64> = h.iter().map(|x| x * turn(-0.99 * DEG_TOLERANCE)).collect();
        let over: Vec<Complex64> = h.iter().map(|x| x * turn(-1.01 * DEG_TOLERANCE)).collect();
        assert!(check(&compare(Response::Lowpass, &f, &under, &h).unwrap()).is_ok());
        assert!(check(&compare(Response::Lowpass, &f, &over, &h).unwrap()).is_err());
        assert!(within_pct("f0", 1.000999e6, 1e6, F0_TOLERANCE_PCT).is_ok());
        assert!(within_pct("f0", 1.001001e6, 1e6, F0_TOLERANCE_PCT).is_err());
        assert!(within_pct("f0", 0.998999e6, 1e6, F0_TOLERANCE_PCT).is_err());
    }

    #[test]
    fn factor_two_sign_and_swapped_output_fail() {
        let e = paper();
        let (f, lp) = sweep(&e, Response::Lowpass);
        let (_, bp) = sweep(&e, Response::Bandpass);
        let (_, hp) = sweep(&e, Response::Highpass);
        let doubled: Vec<Complex64> = lp.iter().map(|x| x * 2.0).collect();
        let flipped: Vec<Complex64> = bp.iter().map(|x| -x).collect();
        assert!(check(&compare(Response::Lowpass, &f, &doubled, &lp).unwrap()).is_err());
        assert!(check(&compare(Response::Bandpass, &f, &flipped, &bp).unwrap()).is_err());
        assert!(check(&compare(Response::Lowpass, &f, &hp, &lp).unwrap()).is_err());
        assert!(check(&compare(Response::Highpass, &f, &lp, &hp).unwrap()).is_err());
    }

    #[test]
    fn worst_is_picked_in_either_order() {
        let dev = |v: f64, f: f64| Deviation { response: Response::Lowpass, freq_hz: f, value: v };
        let a = Worst { db: dev(0.002, 1e3), deg: dev(-0.05, 1e3), nulls: 0 };
        let b = Worst { db: dev(-0.004, 2e3), deg: dev(0.01, 2e3), nulls: 1 };
        for w in [a.merge(b), b.merge(a)] {
            assert_eq!(w.db.value, -0.004);
            assert_eq!(w.deg.value, -0.05);
            assert_eq!(w.nulls, 1);
        }
        // inside one sweep, the larger deviation wins wherever it lies
        let (f, h) = sweep(&paper(), Response::Highpass);
        for k in [3, 400] {
            let mut s = h.clone();
            s[k] *= 1.01;
            s[250] *= 1.001;
            let w = compare(Response::Highpass, &f, &s, &h).unwrap();
            assert_eq!(w.db.freq_hz, f[k]);
        }
    }

    #[test]
    fn a_null_is_judged_by_its_depth() {
        let f = vec![0.9e6, 1e6, 1.1e6];
        let e = vec![Complex64::new(0.1, 0.0), Complex64::new(0.0, 0.0), Complex64::new(0.1, 0.0)];
        let mut s = e.clone();
        s[1] = Complex64::new(1e-12, 1e-12);
        assert_eq!(compare(Response::Notch, &f, &s, &e).unwrap().nulls, 1);
        s[1] = Complex64::new(1e-6, 0.0);
        assert!(compare(Response::Notch, &f, &s, &e).is_err());
    }

    #[test]
    fn garbled_input_fails() {
        let (f, h) = sweep(&paper(), Response::Lowpass);
        assert!(compare(Response::Lowpass, &f, &h[1..], &h).is_err());
        assert!(compare(Response::Lowpass, &[], &[], &[]).is_err());
        let mut s = h.clone();
        s[10] = Complex64::new(f64::NAN, 0.0);
        assert!(compare(Response::Lowpass, &f, &s, &h).is_err());
        s[10] = Complex64::new(0.0, 0.0);
        assert!(compare(Response::Lowpass, &f, &s, &h).is_err());
        assert!(within_pct("q0", f64::NAN, 0.7, 1.0).is_err());
    }
}
