use num_complex::Complex64;
use std::f64::consts::PI;

/// The passive elements of the three-follower biquad, in ohm and farad.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Elements {
    pub r1: f64,
    pub r2: f64,
    pub c1: f64,
    pub c2: f64,
}

/// The outputs of the biquad. Notch and allpass are sums of the three followers' outputs.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Response {
    Lowpass,
    Bandpass,
    Highpass,
    Notch,
    Allpass,
}

impl Response {
    pub const ALL: [Response; 5] = [
        Response::Lowpass,
        Response::Bandpass,
        Response::Highpass,
        Response::Notch,
        Response::Allpass,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Response::Lowpass => "lp",
            Response::Bandpass => "bp",
            Response::Highpass => "hp",
            Response::Notch => "notch",
            Response::Allpass => "allpass",
        }
    }
}

impl Elements {
    /// R1 = R2 = R, with C1 and C2 placing the poles at f0 with quality factor Q0.
    pub fn from_f0_q0(f0_hz: f64, q0: f64, r_ohm: f64) -> Elements {
        let w0r = 2.0 * PI * f0_hz * r_ohm;
        Elements {
            r1: r_ohm,
            r2: r_ohm,
            c1: q0 / w0r,
            c2: 1.0 / (w0r * q0),
        }
    }

    /// D(s) = s^2 + s/(C1 R1) + 1/(C1 C2 R1 R2)
    pub fn denominator(&self, s: Complex64) -> Complex64 {
        s * s + s / (self.c1 * self.r1) + 1.0 / (self.c1 * self.c2 * self.r1 * self.r2)
    }

    /// Output current over input current at complex frequency s.
    pub fn gain_at(&self, response: Response, s: Complex64) -> Complex64 {
        let d = self.denominator(s);
        let lp = 1.0 / (self.c1 * self.c2 * self.r1 * self.r2) / d;
        let bp = -(s / (self.c1 * self.r1)) / d;
        let hp = s * s / d;
        match response {
            Response::Lowpass => lp,
            Response::Bandpass => bp,
            Response::Highpass => hp,
            Response::Notch => lp + hp,
            Response::Allpass => lp + bp + hp,
        }
    }

    /// The same at a real frequency in Hz.
    pub fn gain(&self, response: Response, f_hz: f64) -> Complex64 {
        self.gain_at(response, Complex64::new(0.0, 2.0 * PI * f_hz))
    }

    pub fn f0_hz(&self) -> f64 {
        1.0 / (2.0 * PI * (self.c1 * self.c2 * self.r1 * self.r2).sqrt())
    }

    pub fn q0(&self) -> f64 {
        (self.c1 * self.r1 / (self.c2 * self.r2)).sqrt()
    }

    /// The -3 dB bandwidth of the bandpass, f0/Q0.
    pub fn bandwidth_hz(&self) -> f64 {
        1.0 / (2.0 * PI * self.c1 * self.r1)
    }

    /// Passband gain of LP (at DC), BP (at f0) and HP (at infinity): all three are 1 in this topology.
    pub fn h0(&self) -> f64 {
        1.0
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn paper() -> Elements {
        Elements { r1: 1e3, r2: 1e3, c1: 112.5e-12, c2: 225e-12 }
    }

    #[test]
    fn paper_example_by_hand() {
        // 1/(2 pi sqrt(112.5p 225p 1k 1k)) = 1/(2 pi 159.1 ps) = 1.00035 MHz
        let e = paper();
        assert!((e.f0_hz() - 1.000_352e6).abs() < 1.0, "{}", e.f0_hz());
        assert!((e.q0() - 0.5f64.sqrt()).abs() < 1e-12);
        assert!((e.bandwidth_hz() - 1.414_71e6).abs() < 10.0, "{}", e.bandwidth_hz());
    }

    #[test]
    fn inverse_returns_the_elements() {
        let e = Elements::from_f0_q0(1e6, 0.7071, 20e3);
        assert!((e.f0_hz() - 1e6).abs() < 1e-6);
        assert!((e.q0() - 0.7071).abs() < 1e-12);
        assert!((e.c1 - 5.6270e-12).abs() < 1e-15, "{}", e.c1);
        assert!((e.c2 - 11.254e-12).abs() < 1e-14, "{}", e.c2);
    }

    #[test]
    fn limits_of_each_response() {
        let e = paper();
        let f0 = e.f0_hz();
        assert!((e.gain(Response::Lowpass, 1e-3) - 1.0).norm() < 1e-6);
        assert!((e.gain(Response::Highpass, 1e15) - 1.0).norm() < 1e-6);
        // inverting bandpass: -1 at f0
        assert!((e.gain(Response::Bandpass, f0) + 1.0).norm() < 1e-12);
        assert!(e.gain(Response::Notch, f0).norm() < 1e-12);
        for f in [1e3, f0, 1e8] {
            assert!((e.gain(Response::Allpass, f).norm() - 1.0).abs() < 1e-12);
        }
        // lowpass is -90 degrees at f0, highpass +90
        assert!((e.gain(Response::Lowpass, f0).arg().to_degrees() + 90.0).abs() < 1e-9);
        assert!((e.gain(Response::Highpass, f0).arg().to_degrees() - 90.0).abs() < 1e-9);
    }
}
