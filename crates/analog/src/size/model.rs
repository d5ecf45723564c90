// Two-stage Miller small-signal model

use std::f64::consts::PI;

/// Small-signal values of the op-amp at one bias point, in SI units.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stage {
    /// Input-pair transconductance.
    pub gm1: f64,
    /// Second-stage transconductance.
    pub gm6: f64,
    /// Output resistances of the first and second stage.
    pub r1: f64,
    pub r2: f64,
    /// Capacitances at the first-stage output and at the op-amp output.
    pub c1: f64,
    pub c2: f64,
    /// Mirror pole of the first stage, rad/s.
    pub mirror_pole: f64,
    pub cc: f64,
    pub rz: f64,
}

/// Complex numbers, enough for the transfer function.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    fn mul(self, other: Complex) -> Complex {
        Complex::new(self.re * other.re - self.im * other.im, self.re * other.im + self.im * other.re)
    }

    fn div(self, other: Complex) -> Complex {
        let scale = other.re * other.re + other.im * other.im;
        Complex::new((self.re * other.re + self.im * other.im) / scale, (self.im * other.re - self.re * other.im) / scale)
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn arg(self) -> f64 {
        self.im.atan2(self.re)
    }
}

impl Stage {
    /// DC gain, V/V.
    pub fn gain(&self) -> f64 {
        self.gm1 * self.r1 * self.gm6 * self.r2
    }

    /// Coefficients of the denominator 1 + a s + b s^2 + c s^3.
    pub fn coefficients(&self) -> (f64, f64, f64) {
        let Stage { gm6, r1, r2, c1, c2, cc, rz, .. } = *self;
        let a = r1 * (c1 + cc) + r2 * (c2 + cc) + gm6 * r1 * r2 * cc + rz * cc;
        let b = r1 * r2 * (c1 * c2 + cc * c1 + cc * c2) + rz * cc * (r1 * c1 + r2 * c2);
        let c = r1 * r2 * rz * c1 * c2 * cc;
        (a, b, c)
    }

    /// DC gain times the -3 dB frequency, Hz: A0 / (2 pi a).
    pub fn gbw(&self) -> f64 {
        self.gain() / (2.0 * PI * self.coefficients().0)
    }

    /// The hand formula gm1 / (2 pi Cc), Hz.
    pub fn gbw_hand(&self) -> f64 {
        self.gm1 / (2.0 * PI * self.cc)
    }

    /// Poles p1, p2 and p3 of the widely spaced approximation, Hz.
    pub fn poles(&self) -> [f64; 3] {
        let (a, b, c) = self.coefficients();
        let p3 = if c > 0.0 { b / c } else { f64::INFINITY };
        [1.0 / (2.0 * PI * a), a / (2.0 * PI * b), p3 / (2.0 * PI)]
    }

    /// The zero of the Miller branch, Hz; positive in the right half-plane, infinite when Rz = 1/gm6.
    pub fn zero(&self) -> f64 {
        let difference = 1.0 / self.gm6 - self.rz;
        if difference.abs() <= 1e-9 * self.rz.abs().max(1.0 / self.gm6) {
            return f64::INFINITY;
        }
        1.0 / (2.0 * PI * self.cc * difference)
    }

    /// The mirror pole, Hz.
    pub fn mirror(&self) -> f64 {
        self.mirror_pole / (2.0 * PI)
    }

    /// Open-loop response at a frequency in Hz.
    pub fn response(&self, frequency: f64) -> Complex {
        let w = 2.0 * PI * frequency;
        let (a, b, c) = self.coefficients();
        let numerator = Complex::new(self.gain(), -self.gain() * w * self.cc * (1.0 / self.gm6 - self.rz));
        let denominator = Complex::new(1.0 - b * w * w, a * w - c * w * w * w);
        let mirror = Complex::new(1.0, w / (2.0 * self.mirror_pole)).div(Complex::new(1.0, w / self.mirror_pole));
        numerator.div(denominator).mul(mirror)
    }
}

/// Loop crossover (Hz) and phase margin (deg) of beta times the open-loop response.
pub fn phase_margin(stage: &Stage, beta: f64) -> Option<(f64, f64)> {
    const PER_DECADE: usize = 200;
    let (start, stop) = (-3.0_f64, 11.0_f64);
    let steps = ((stop - start) * PER_DECADE as f64) as usize;
    let mut phase = stage.response(10f64.powf(start)).arg();
    let mut previous: Option<(f64, f64, f64)> = None;
    for step in 0..=steps {
        let frequency = 10f64.powf(start + step as f64 / PER_DECADE as f64);
        let value = stage.response(frequency);

        // Unwrap the phase along the sweep
        let mut arg = value.arg();
        while arg - phase > PI {
            arg -= 2.0 * PI;
        }
        while arg - phase < -PI {
            arg += 2.0 * PI;
        }
        phase = arg;

        let magnitude = beta * value.abs();
        if let Some((last_frequency, last_magnitude, last_phase)) = previous {
            if last_magnitude >= 1.0 && magnitude < 1.0 {
                let share = last_magnitude.ln() / (last_magnitude.ln() - magnitude.ln());
                let crossing = (last_frequency.ln() + share * (frequency.ln() - last_frequency.ln())).exp();
                let at = last_phase + share * (phase - last_phase);
                return Some((crossing, 180.0 + at.to_degrees()));
            }
        }
        previous = Some((frequency, magnitude, phase));
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case() -> Stage {
        // gm1 = gm/ID 15 x 0.125 uA, gm6 = gm/ID 10 x 0.5 uA, both stages at 50 MOhm and 200 MOhm
        Stage {
            gm1: 15.0 * 0.125e-6,
            gm6: 10.0 * 0.5e-6,
            r1: 50e6,
            r2: 200e6,
            c1: 50e-15,
            c2: 1e-12,
            mirror_pole: 1e12,
            cc: 0.4e-12,
            rz: 1.0 / 5e-6,
        }
    }

    #[test]
    fn hand_formulas_on_one_small_case() {
        println!("model: gm = gm/ID x ID, GBW = gm1 / (2 pi Cc), p2 = gm6 / (2 pi CL) against hand values");
        let stage = case();
        // gm1 = 1.875 uS and gm6 = 5 uS by hand
        assert!((stage.gm1 - 1.875e-6).abs() < 1e-15);
        assert!((stage.gm6 - 5e-6).abs() < 1e-15);
        // A0 = 1.875e-6 x 50e6 x 5e-6 x 200e6 = 93750
        assert!((stage.gain() - 93_750.0).abs() < 1e-6);
        // GBW = 1.875e-6 / (2 pi 0.4e-12) = 746.039 kHz
        assert!((stage.gbw_hand() - 746_039.0).abs() < 1.0, "{}", stage.gbw_hand());
        // a = gm6 R1 R2 Cc + R2 (C2 + Cc) + R1 (C1 + Cc) + Rz Cc = 0.02 + 2.8e-4 + 2.25e-5 + 8e-8 = 0.0203026 s,
        // so A0 / (2 pi a) = 734.93 kHz, 1.5 % under the hand GBW
        assert!((stage.gbw() - 734_930.0).abs() / 734_930.0 < 1e-4, "{}", stage.gbw());
        assert!((stage.gbw() / stage.gbw_hand() - 1.0).abs() < 0.02);
        // b = R1 R2 (C1 C2 + Cc C1 + Cc C2) + Rz Cc (R1 C1 + R2 C2) = 4.7162e-9 s2, p2 = a / b / (2 pi) = 685.1 kHz,
        // near gm6 / (2 pi CL) = 796 kHz
        let [_, p2, _] = stage.poles();
        assert!((p2 - 685_140.0).abs() / 685_140.0 < 1e-3, "{p2}");
        // The hand formula gm2 / (2 pi CL) = 5e-6 / (2 pi 1e-12) = 795.8 kHz lies 14 % above it
        let hand = stage.gm6 / (2.0 * PI * stage.c2);
        assert!((hand - 795_775.0).abs() < 1.0, "{hand}");
        assert!((p2 / hand - 1.0).abs() < 0.15, "{p2} {hand}");
        // Rz = 1/gm6 puts the zero at infinity
        assert!(stage.zero().is_infinite());
    }

    #[test]
    fn one_pole_margin_by_hand() {
        println!("model: a response with one pole in reach has about 90 deg margin; two equal poles at crossover give 0 to 90");
        let mut stage = case();
        stage.cc = 10e-12;
        let (crossing, margin) = phase_margin(&stage, 0.5).unwrap();
        // Crossover near beta gm1 / (2 pi Cc) = 14.9 kHz, far below p2, so the margin is near 90 deg
        assert!((crossing / 14_920.0 - 1.0).abs() < 0.03, "{crossing}");
        assert!(margin > 85.0 && margin < 90.5, "{margin}");
        stage.cc = 0.1e-12;
        let (_, small) = phase_margin(&stage, 0.5).unwrap();
        assert!(small < margin, "{small} {margin}");
    }

    #[test]
    fn margin_falls_with_beta() {
        println!("model: a larger feedback factor gives a higher crossover and less margin");
        let stage = case();
        let (low_crossing, low) = phase_margin(&stage, 0.27).unwrap();
        let (high_crossing, high) = phase_margin(&stage, 0.6).unwrap();
        assert!(high_crossing > low_crossing);
        assert!(high < low, "{high} {low}");
    }
}
