//! What each control node of the array drives: its capacitor, the element that makes the loop's zero, the ripple
//! capacitor, and the pump's finite output resistance (Allan thesis,
//! sections 4.4.1, 4.5 and 4.6).

use crate::complex::C64;

/// How the stabilising zero is made. Every option is seen by the loop as an impedance in series with C1, so one
/// linear model (`Loop`) and one time-domain model (`timesim`) serve them all.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Zero {
    /// No zero: a pure integrator on each node (DLL, or a type I loop through `r_out`).
    None,
    /// R in series with C1 at every node, C2 across the node (Allan thesis, section 3.3.4, Figure 3.6b).
    SeriesR { r: f64 },
    /// `sections` RC sections shared by all nodes and rotated to the code's transition point through
    /// transmission gates of on-resistance `r_sw` (thesis section 4.6, Figure 4.12c); each node keeps only C2.
    /// Linear model: a series R of `r + r_sw`; the rotation itself is not modelled.
    SharedRc { r: f64, r_sw: f64, sections: usize },
    /// A proportional path into the VCO: while UP is high the VCO runs `kp_hz` faster (DN: slower), smoothed by a
    /// first-order pole `tau_p` (s). To the loop it is a series resistance kp/(Icp Kv) with a pole.
    Proportional { kp_hz: f64, tau_p: f64 },
}

impl Zero {
    pub fn name(&self) -> &'static str {
        match self {
            Zero::None => "none",
            Zero::SeriesR { .. } => "series-r",
            Zero::SharedRc { .. } => "shared-rc",
            Zero::Proportional { .. } => "proportional",
        }
    }
}

/// One node's network. `c1` is the node's integrating capacitor (farad), `c2` the ripple capacitor across the
/// node, `r_out` the pump's output resistance (ohm, `f64::INFINITY` for an ideal source).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NodeNet {
    pub c1: f64,
    pub c2: f64,
    pub zero: Zero,
    pub r_out: f64,
}

impl NodeNet {
    /// Series resistance between the node and C1 (0 when the zero is not a resistor).
    pub fn r_series(&self) -> f64 {
        match self.zero {
            Zero::SeriesR { r } => r,
            Zero::SharedRc { r, r_sw, .. } => r + r_sw,
            Zero::None | Zero::Proportional { .. } => 0.0,
        }
    }

    pub fn c_total(&self) -> f64 {
        self.c1 + self.c2
    }

    /// The impedance the pump drives at complex frequency s (ohm).
    pub fn z(&self, s: C64) -> C64 {
        let g_out = if self.r_out.is_finite() { 1.0 / self.r_out } else { 0.0 };
        let r = self.r_series();
        let y = if r > 0.0 {
            // C2 and r_out across the node, R + 1/(s C1) to ground
            s * self.c2 + g_out + (C64::re(r) + (s * self.c1).inv()).inv()
        } else {
            s * self.c_total() + g_out
        };
        y.inv()
    }

    /// The impedance the loop sees, the proportional path included as its equivalent series resistance
    /// kp / (Icp Kv) behind its smoothing pole.
    pub fn z_eff(&self, s: C64, icp: f64, kv_node: f64) -> C64 {
        match self.zero {
            Zero::Proportional { kp_hz, tau_p } => {
                let rp = kp_hz / (icp * kv_node);
                self.z(s) + C64::re(rp) / (s * tau_p + 1.0)
            }
            _ => self.z(s),
        }
    }

    /// Time constant of the zero, 1/wz (s); 0 for no zero.
    pub fn tau_z(&self, icp: f64, kv_node: f64) -> f64 {
        match self.zero {
            Zero::None => 0.0,
            Zero::SeriesR { .. } | Zero::SharedRc { .. } => self.r_series() * self.c1,
            Zero::Proportional { kp_hz, .. } => kp_hz / (icp * kv_node) * self.c_total(),
        }
    }

    /// Time constant of the ripple pole, 1/wp2 (s); 0 when there is none.
    pub fn tau_p2(&self) -> f64 {
        match self.zero {
            Zero::None => 0.0,
            Zero::SeriesR { .. } | Zero::SharedRc { .. } if self.c2 > 0.0 => {
                self.r_series() * self.c1 * self.c2 / self.c_total()
            }
            Zero::SeriesR { .. } | Zero::SharedRc { .. } => 0.0,
            Zero::Proportional { tau_p, .. } => tau_p,
        }
    }

    /// Time constant of the pole the pump's output resistance moves off the origin, 1/wp1 (s); infinite for an
    /// ideal pump.
    pub fn tau_p1(&self) -> f64 {
        self.r_out * self.c_total()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn series_r_impedance_limits() {
        let n = NodeNet { c1: 1e-12, c2: 1e-14, zero: Zero::SeriesR { r: 1e5 }, r_out: f64::INFINITY };
        // far below the zero: 1/(s (C1 + C2)); between zero and pole: about R; far above: 1/(s C2)
        let lo = n.z(C64::jw(1.0)).abs();
        assert!((lo * (n.c1 + n.c2) - 1.0).abs() < 1e-6);
        let mid = n.z(C64::jw((1.0 / n.tau_z(1.0, 1.0) * (1.0 / n.tau_p2())).sqrt())).abs();
        assert!((mid / 1e5 - 1.0).abs() < 0.15, "{mid}");
        let hi = n.z(C64::jw(1e13)).abs();
        assert!((hi * 1e13 * n.c2 - 1.0).abs() < 1e-3);
    }

    #[test]
    fn proportional_path_is_an_equivalent_resistance() {
        let (icp, kv) = (1e-6, 1e7);
        let p =
            NodeNet { c1: 1e-12, c2: 0.0, zero: Zero::Proportional { kp_hz: 2e6, tau_p: 0.0 }, r_out: f64::INFINITY };
        let r = NodeNet { c1: 1e-12, c2: 0.0, zero: Zero::SeriesR { r: 2e6 / (icp * kv) }, r_out: f64::INFINITY };
        for w in [1e3, 1e5, 1e7] {
            let (a, b) = (p.z_eff(C64::jw(w), icp, kv), r.z_eff(C64::jw(w), icp, kv));
            assert!((a - b).abs() < 1e-9 * b.abs());
        }
        assert!((p.tau_z(icp, kv) - r.tau_z(icp, kv)).abs() < 1e-18);
    }
}
