//! The kit's passive devices as the loop design uses them, with the values of the kit's own model files
//! ($PDK_ROOT/sky130A/libs.tech/combined/, the model set every bench loads; tests/kit_values.rs reads them back):
//! - cap_mim_m3_1: C = ca (W + dw)(L + dw), ca = 2.0 fF/um2 +0.23/-0.22 (parameters_cap_{nom,high,low}.spice,
//!   `sw_cap_mim_ca`), dw = 0.15 um +- 0.095 (`sw_cap_mim_dw`); no temperature coefficient.
//! - res_xhigh_po_0p35: body rs * (L - 0.0592) / weff, rs = 2000 ohm/sq +- 300 (parameters_res_*.spice,
//!   `sw_sky130_fd_pr__res_xhigh_po_rs`), weff = 0.35 - 0.056 - 0.0672 (0.69 - 0.35) um, two heads of
//!   188.2 / (weff + 1.41) ohm; tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom 25 C (models_resistors.spice).
//!
//! Areas: a MiM row needs capm + 1.48 um of pitch (KIT-NOTES: capm.2a and capm.11); a 0.35 um xhrpoly snake with
//! its guard takes about 1.18 um2 a micron of length (KIT-NOTES: 175 um in 9.5 x 21.8 um).

pub const MIM_CA: f64 = 2.0e-15; // F/um2
/// The cap corners move ca by +0.23 (high) and -0.22 (low) fF/um2.
pub const MIM_CA_HIGH: f64 = 0.23e-15;
pub const MIM_CA_LOW: f64 = -0.22e-15;
pub const MIM_DW_UM: f64 = 0.15;
pub const MIM_DW_CORNER_UM: f64 = 0.095;
pub const MIM_PITCH_EXTRA_UM: f64 = 1.48;
pub const MIM_SIDE_MIN_UM: f64 = 2.0;
pub const MIM_SIDE_MAX_UM: f64 = 30.0;

pub const XHR_RS: f64 = 2000.0; // ohm/sq
pub const XHR_RS_CORNER: f64 = 300.0;
pub const XHR_W_UM: f64 = 0.35;
pub const XHR_TC2: f64 = 2.7e-6;
pub const XHR_TNOM: f64 = 25.0;
pub const XHR_AREA_PER_UM: f64 = 1.18;

/// xhrpoly first-order temperature coefficient (1/K), from its sheet resistance as the model writes it.
pub fn xhr_tc1(rs: f64) -> f64 {
    -1.47e-3 - 5e-7 * rs
}

/// Effective width of the 0.35 um resistor (um).
pub fn xhr_weff() -> f64 {
    XHR_W_UM - 0.056 - 0.0672 * (0.69 - XHR_W_UM)
}

/// Resistance of a 0.35 um xhrpoly of body length l_um at 25 C, nominal sheet (ohm).
pub fn xhr_r(l_um: f64) -> f64 {
    let w = xhr_weff();
    XHR_RS * (l_um - 0.0592) / w + 2.0 * 188.2 / (w + 1.41)
}

/// Body length for a resistance (um).
pub fn xhr_len_for(r: f64) -> f64 {
    let w = xhr_weff();
    (r - 2.0 * 188.2 / (w + 1.41)) * w / XHR_RS + 0.0592
}

/// Resistance factor at temperature t (C) and sheet rs, relative to nominal at 25 C.
pub fn xhr_factor(rs: f64, t: f64) -> f64 {
    let dt = t - XHR_TNOM;
    rs / XHR_RS * (1.0 + xhr_tc1(rs) * dt + XHR_TC2 * dt * dt)
}

/// The resistor's spread over the kit's sheet corners and -40 .. 125 C, relative to nominal: (low, high).
pub fn xhr_window(t_lo: f64, t_hi: f64) -> (f64, f64) {
    let lo = xhr_factor(XHR_RS - XHR_RS_CORNER, t_hi).min(xhr_factor(XHR_RS - XHR_RS_CORNER, t_lo));
    let hi = xhr_factor(XHR_RS + XHR_RS_CORNER, t_lo).max(xhr_factor(XHR_RS + XHR_RS_CORNER, t_hi));
    (lo, hi)
}

/// MiM capacitance of a square plate of side s (um), nominal (F).
pub fn mim_c(side_um: f64) -> f64 {
    MIM_CA * (side_um + MIM_DW_UM).powi(2)
}

/// MiM capacitance at the kit's cap corner (+1 high, -1 low, 0 nominal).
pub fn mim_c_corner(side_um: f64, corner: f64) -> f64 {
    let dca = if corner >= 0.0 { corner * MIM_CA_HIGH } else { -corner * MIM_CA_LOW };
    (MIM_CA + dca) * (side_um + MIM_DW_UM + corner * MIM_DW_CORNER_UM).powi(2)
}

/// Side of a square MiM for capacitance c, on the 5 nm grid, rounded up (um).
pub fn mim_side_for(c: f64) -> f64 {
    let s = (c / MIM_CA).sqrt() - MIM_DW_UM;
    (s / 0.005).ceil() * 0.005
}

/// Area a MiM of this side takes in a row (um2).
pub fn mim_area(side_um: f64) -> f64 {
    (side_um + MIM_PITCH_EXTRA_UM).powi(2)
}

/// Area of an xhrpoly resistor with its guard (um2).
pub fn xhr_area_for(r: f64) -> f64 {
    xhr_len_for(r) * XHR_AREA_PER_UM
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn kit_notes_values() {
        // KIT-NOTES: a 10 x 10 um MiM is 206 fF; 0.35 um xhrpoly simulates at about 7.4 kOhm a micron
        assert!((mim_c(10.0) * 1e15 - 206.045).abs() < 0.01);
        let per_um = (xhr_r(101.0) - xhr_r(1.0)) / 100.0;
        assert!((per_um - 7375.0).abs() < 10.0, "{per_um}");
        assert!((xhr_len_for(xhr_r(175.0)) - 175.0).abs() < 1e-9);
        let s = mim_side_for(1.0e-12);
        assert!(mim_c(s) >= 1.0e-12 && mim_c(s - 0.005) < 1.0e-12);
        // temperature: the model's tc1 at 2 kOhm/sq is -2.47e-3 /K
        assert!((xhr_tc1(2000.0) + 2.47e-3).abs() < 1e-12);
        let (lo, hi) = xhr_window(-40.0, 125.0);
        assert!(lo > 0.6 && lo < 0.7 && hi > 1.3 && hi < 1.4, "{lo} {hi}");
    }
}
