use super::biquad::{Elements, Response};
use anyhow::{Context, Result, bail};
use num_complex::Complex64;
use std::f64::consts::FRAC_PI_2;

/// f0, bandwidth, Q0 and H0 found on the responses themselves, without the closed forms.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Measured {
    pub f0_hz: f64,
    pub f_lo_hz: f64,
    pub f_hi_hz: f64,
    pub bandwidth_hz: f64,
    pub q0: f64,
    pub h0: f64,
}

/// The root of `g` between `lo` and `hi` (Hz), bisected on a log frequency axis; `g` must change
/// sign across the bracket.
fn bisect(g: impl Fn(f64) -> f64, lo: f64, hi: f64) -> Result<f64> {
    let (mut a, mut b) = (lo.ln(), hi.ln());
    let (ga, gb) = (g(lo), g(hi));
    if !(ga.is_finite() && gb.is_finite()) || ga.signum() == gb.signum() {
        bail!("no crossing between {lo:e} and {hi:e} Hz");
    }
    for _ in 0..200 {
        let m = 0.5 * (a + b);
        if g(m.exp()).signum() == ga.signum() {
            a = m;
        } else {
            b = m;
        }
    }
    Ok((0.5 * (a + b)).exp())
}

/// f0 where the lowpass phase crosses -90 degrees, H0 as the bandpass gain there, and the
/// bandpass half-power frequencies on either side.
pub fn measure(e: &Elements) -> Result<Measured> {
    let (lo, hi) = (1e-3, 1e15);
    let f0 = bisect(|f| e.gain(Response::Lowpass, f).arg() + FRAC_PI_2, lo, hi)
        .context("the lowpass phase does not cross -90 degrees")?;
    let h0 = e.gain(Response::Bandpass, f0).norm();
    let half = |f: f64| e.gain(Response::Bandpass, f).norm() - h0 / 2f64.sqrt();
    let f_lo = bisect(half, lo, f0).context("no half-power point below f0")?;
    let f_hi = bisect(half, f0, hi).context("no half-power point above f0")?;
    Ok(Measured {
        f0_hz: f0,
        f_lo_hz: f_lo,
        f_hi_hz: f_hi,
        bandwidth_hz: f_hi - f_lo,
        q0: f0 / (f_hi - f_lo),
        h0,
    })
}

/// f0 and Q0 from a sampled lowpass response: f0 where the unwrapped phase crosses -90 degrees,
/// Q0 = -(1/2) d(phase)/d(ln f) there (exact for a second-order lowpass).
pub fn phase_slope_q0(freq_hz: &[f64], lowpass: &[Complex64]) -> Result<(f64, f64)> {
    if freq_hz.len() != lowpass.len() || freq_hz.len() < 3 {
        bail!("the lowpass response needs at least 3 points, one a frequency");
    }
    let mut phase = Vec::with_capacity(lowpass.len());
    for (i, h) in lowpass.iter().enumerate() {
        let mut p = h.arg();
        if let Some(&prev) = phase.last() {
            while p - prev > std::f64::consts::PI {
                p -= 2.0 * std::f64::consts::PI;
            }
            while prev - p > std::f64::consts::PI {
                p += 2.0 * std::f64::consts::PI;
            }
        }
        if !p.is_finite() || !(freq_hz[i] > 0.0) {
            bail!("point {i}: no phase or no positive frequency");
        }
        phase.push(p);
    }
    let target = -FRAC_PI_2;
    let i = (1..phase.len() - 1)
        .find(|&i| (phase[i] - target) * (phase[i + 1] - target) <= 0.0 && phase[i] != phase[i + 1])
        .context("the lowpass phase does not cross -90 degrees inside the sweep (end points excluded)")?;
    let u = |k: usize| freq_hz[k].ln();
    let t = (target - phase[i]) / (phase[i + 1] - phase[i]);
    let f0 = (u(i) + t * (u(i + 1) - u(i))).exp();

    // central differences at the two bracketing points, interpolated to the crossing
    let slope_at = |k: usize| (phase[k + 1] - phase[k - 1]) / (u(k + 1) - u(k - 1));
    let upper = if i + 2 < phase.len() { slope_at(i + 1) } else { slope_at(i) };
    let slope = slope_at(i) + t * (upper - slope_at(i));
    Ok((f0, -0.5 * slope))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn measured_matches_closed_forms() {
        let e = Elements { r1: 1e3, r2: 1e3, c1: 112.5e-12, c2: 225e-12 };
        let m = measure(&e).unwrap();
        assert!((m.f0_hz / e.f0_hz() - 1.0).abs() < 1e-12);
        assert!((m.bandwidth_hz / e.bandwidth_hz() - 1.0).abs() < 1e-12);
        assert!((m.q0 / e.q0() - 1.0).abs() < 1e-12);
        assert!((m.h0 - 1.0).abs() < 1e-12);
        // the half-power points are symmetric on a log axis
        assert!(((m.f_lo_hz * m.f_hi_hz).sqrt() / m.f0_hz - 1.0).abs() < 1e-12);
    }

    fn sweep(e: &Elements, per_decade: usize) -> (Vec<f64>, Vec<Complex64>) {
        let f: Vec<f64> = (0..=5 * per_decade)
            .map(|k| 1e3 * 10f64.powf(k as f64 / per_decade as f64))
            .collect();
        let h = f.iter().map(|&x| e.gain(Response::Lowpass, x)).collect();
        (f, h)
    }

    #[test]
    fn phase_slope_gives_q0() {
        // the central difference errs by about (Q step)^2: 0.3 % at Q 2 and 100 points a decade
        for (q, per_decade) in [(0.5, 100), (0.7071, 100), (2.0, 1000)] {
            let e = Elements::from_f0_q0(1e6, q, 20e3);
            let (f, h) = sweep(&e, per_decade);
            let (f0, q0) = phase_slope_q0(&f, &h).unwrap();
            assert!((f0 / 1e6 - 1.0).abs() < 1e-4, "f0 {f0}");
            assert!((q0 / q - 1.0).abs() < 1e-3, "q {q}: {q0}");
        }
    }

    #[test]
    fn phase_slope_refuses_bad_input() {
        let e = Elements::from_f0_q0(1e6, 0.7071, 20e3);
        let (f, h) = sweep(&e, 10);
        assert!(phase_slope_q0(&f[..3], &h).is_err());
        // a sweep that ends before f0
        assert!(phase_slope_q0(&f[..25], &h[..25]).is_err());
        let mut g = h.clone();
        g[7] = Complex64::new(f64::NAN, 0.0);
        assert!(phase_slope_q0(&f, &g).is_err());
    }
}
