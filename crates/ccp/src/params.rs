//! The compiler's inputs and their allowed ranges. Every check names the value, the range and the fix.

use sky130::rules::MIN_W_NM;
use sky130::um_to_nm;

pub const N_MIN: usize = 4;
pub const N_MAX: usize = 16;
/// Trim width = width of the N stack's devices (um); the P stack is `P_OVER_N` times wider so that UP and DN
/// currents match at mid-rail at tt (measured: see bench/cp_gain/README.md).
pub const TRIM_MIN_UM: f64 = 0.42;
pub const TRIM_MAX_UM: f64 = 2.0;
pub const P_OVER_N: f64 = 3.6;
/// Length of the current-setting enable device and of the switch (um).
pub const L_EN_UM: f64 = 3.0;
pub const L_SW_UM: f64 = 0.35;
pub const CAP_MIN_UM: f64 = 2.0; // Magic's MiM generator range, KIT-NOTES.md
pub const CAP_MAX_UM: f64 = 30.0;
// Supply range the array's 1.8 V devices take (V). Above: 1.95 V is the highest operating voltage of the kit's
// 1.8 V devices (nfet/pfet_01v8_lvt). Below: the lvt pfet's |Vth| is 0.64 V at ss -40 C (W 1.8 / L 3 um,
// combined models, measured once with an ngspice op), so under 0.8 V a pump whose gate swings to the far rail
// has less than 0.16 V of overdrive and runs subthreshold.
// (the supply is the run's, not the design's: the bench runner holds it to this range; see bench/run_bench.sh)

/// What ccpc compiles when no flag says otherwise (the flow passes its own knobs: N = 8 there).
pub const CCPC_N: usize = 4;
pub const CCPC_TRIM_UM: f64 = 0.5;
pub const CCPC_CAP_UM: f64 = 10.0;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ArrayParams {
    pub n: usize,
    pub trim_um: f64,
    pub cap_um: f64,
}

impl Default for ArrayParams {
    fn default() -> Self {
        ArrayParams { n: CCPC_N, trim_um: CCPC_TRIM_UM, cap_um: CCPC_CAP_UM }
    }
}

impl ArrayParams {
    pub fn validate(&self) -> Result<(), String> {
        if self.n < N_MIN || self.n > N_MAX {
            return Err(format!(
                "nodes N = {} is out of range: N must be {N_MIN} to {N_MAX} (give --nodes {N_MIN}..{N_MAX})",
                self.n
            ));
        }
        if !self.trim_um.is_finite() || self.trim_um < TRIM_MIN_UM || self.trim_um > TRIM_MAX_UM {
            return Err(format!(
                "trim width = {} um is out of range: it must be {TRIM_MIN_UM} to {TRIM_MAX_UM} um \
                 (give --trim {TRIM_MIN_UM}..{TRIM_MAX_UM})",
                self.trim_um
            ));
        }
        if !self.cap_um.is_finite() || self.cap_um < CAP_MIN_UM || self.cap_um > CAP_MAX_UM {
            return Err(format!(
                "capacitor side = {} um is out of range: it must be {CAP_MIN_UM} to {CAP_MAX_UM} um \
                 (give --cap {CAP_MIN_UM}..{CAP_MAX_UM})",
                self.cap_um
            ));
        }
        debug_assert!(um_to_nm(TRIM_MIN_UM) >= MIN_W_NM);
        Ok(())
    }
    pub fn wn_nm(&self) -> i32 {
        um_to_nm(self.trim_um)
    }
    pub fn wp_nm(&self) -> i32 {
        um_to_nm(self.trim_um * P_OVER_N)
    }
    pub fn top_name(&self) -> String {
        format!("ccp_array_n{}", self.n)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn ranges() {
        let ok = ArrayParams::default();
        assert!(ok.validate().is_ok());
        for bad in [
            ArrayParams { n: 3, ..ok },
            ArrayParams { n: 17, ..ok },
            ArrayParams { trim_um: 0.0, ..ok },
            ArrayParams { trim_um: -0.5, ..ok },
            ArrayParams { trim_um: f64::NAN, ..ok },
            ArrayParams { cap_um: 1.0, ..ok },
        ] {
            let e = bad.validate().unwrap_err();
            assert!(e.contains("out of range") && e.contains("must be"), "{e}");
        }
        assert!(ArrayParams { n: 16, ..ok }.validate().is_ok());
        assert!(ArrayParams { n: 4, ..ok }.validate().is_ok());
    }
}
