//! OverLockCheck's hand analysis of the cascaded charge-pump (CCP) PLL (the Allan thesis, "Low Complexity Delay
//! and Phase-Locked Loops"; cited by section, figure and appendix).
//!
//! - [`linear`]: the s-domain loop seen from the active node, with every way of making the zero ([`net`]);
//!   [`closed`] holds the second-order type-II closed forms it reduces to.
//! - [`handoff`]: the frequency step a node contributes and the spread of bandwidth and phase margin when the
//!   pump current varies at hand-off; reads the VCO bench's frequency-against-code table.
//! - [`timesim`]: a deterministic behavioural simulator of the whole loop (tri-state PFD, N nodes with the
//!   square-law soft hand-off, VCO phase integrator, divide-by-M), limited by step and cycle counts.
//! - [`stepresp`]: the cross-check of the two: a small reference step in the simulator, read back as damping,
//!   phase margin and bandwidth.
//! - [`thesis`]: the thesis' one-node against ten-node comparison (Allan thesis, section 3.4), with [`plot`].
//! - [`process`]: the kit's MiM and resistor values and the area model; [`design`]: our PLL's design point.

pub mod closed;
pub mod complex;
pub mod design;
pub mod handoff;
pub mod linear;
pub mod net;
pub mod plot;
pub mod process;
pub mod stepresp;
pub mod thesis;
pub mod timesim;

use std::fmt;

/// One-line error naming the value, its allowed range or the file, and the fix.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

/// Numbers as the CLI and the reports print them: six significant digits, `inf` where a pole does not exist.
pub fn num(v: f64) -> String {
    if v.is_infinite() {
        return if v > 0.0 { "inf".into() } else { "-inf".into() };
    }
    if v == 0.0 {
        return "0".into();
    }
    let s = format!("{v:.6e}");
    // 1.234560e5 -> 1.23456e5; keep it parseable by every reader
    let (m, e) = s.split_once('e').unwrap();
    let m = m.trim_end_matches('0').trim_end_matches('.');
    if e == "0" { m.to_string() } else { format!("{m}e{e}") }
}
