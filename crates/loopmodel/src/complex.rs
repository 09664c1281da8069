//! The few complex operations the loop model needs (no crate for eight functions).

use std::ops::{Add, Div, Mul, Sub};

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct C64 {
    pub re: f64,
    pub im: f64,
}

impl C64 {
    pub const fn new(re: f64, im: f64) -> C64 {
        C64 { re, im }
    }
    pub const fn re(re: f64) -> C64 {
        C64 { re, im: 0.0 }
    }
    /// j*w
    pub const fn jw(w: f64) -> C64 {
        C64 { re: 0.0, im: w }
    }
    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }
    /// Argument in radians, (-pi, pi].
    pub fn arg(self) -> f64 {
        self.im.atan2(self.re)
    }
    pub fn inv(self) -> C64 {
        let d = self.re * self.re + self.im * self.im;
        C64 { re: self.re / d, im: -self.im / d }
    }
    /// e^(j phi)
    pub fn cis(phi: f64) -> C64 {
        C64 { re: phi.cos(), im: phi.sin() }
    }
}

impl Add for C64 {
    type Output = C64;
    fn add(self, o: C64) -> C64 {
        C64::new(self.re + o.re, self.im + o.im)
    }
}
impl Sub for C64 {
    type Output = C64;
    fn sub(self, o: C64) -> C64 {
        C64::new(self.re - o.re, self.im - o.im)
    }
}
impl Mul for C64 {
    type Output = C64;
    fn mul(self, o: C64) -> C64 {
        C64::new(self.re * o.re - self.im * o.im, self.re * o.im + self.im * o.re)
    }
}
impl Mul<f64> for C64 {
    type Output = C64;
    fn mul(self, k: f64) -> C64 {
        C64::new(self.re * k, self.im * k)
    }
}
impl Div for C64 {
    type Output = C64;
    fn div(self, o: C64) -> C64 {
        let d = o.re * o.re + o.im * o.im;
        C64::new((self.re * o.re + self.im * o.im) / d, (self.im * o.re - self.re * o.im) / d)
    }
}
impl Add<f64> for C64 {
    type Output = C64;
    fn add(self, k: f64) -> C64 {
        C64::new(self.re + k, self.im)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn arithmetic() {
        let a = C64::new(1.0, 2.0);
        let b = C64::new(3.0, -1.0);
        assert_eq!(a * b, C64::new(5.0, 5.0));
        let q = (a / b) * b;
        assert!((q.re - 1.0).abs() < 1e-12 && (q.im - 2.0).abs() < 1e-12);
        assert!((C64::jw(1.0).arg() - std::f64::consts::FRAC_PI_2).abs() < 1e-15);
        assert!((C64::cis(0.3).abs() - 1.0).abs() < 1e-15);
    }
}
