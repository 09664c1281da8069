//! Planted faults. Each one is a case the sign-off must catch (brief, "Proof"): a fault file in tests/cases/faults/
//! names one, and `ccpc --fault FILE` builds the array with it.
//! - `pullup_quarter = k`: slice k's pull-up (P stack) at a quarter of its width, in netlist and layout alike;
//! - `short_nodes = k`:    nodes k and k+1 bridged in met2 in the layout only;
//! - `open_cap = k`:       node k's via2 into its capacitor plate left out of the layout only;
//! - `spacing_cut = true`: a met1 tab 0.10 um from the VDD rail (m1.2 asks 0.14), layout only;
//! - `swap_updn = true`:   UP/UPB and DN/DNB swapped where they enter the array, in netlist and layout alike
//!   (LVS agrees; the pump runs the wrong way round, which the benches must see).
//!
//! Property faults: the wiring agrees, one size does not; netgen still says "match uniquely", so only its
//! property errors can catch them.
//! - `sch_w_double = k`:   slice k's P-stack switch at twice its width, in the netlist only;
//! - `sch_l_skew = k`:     slice k's N-stack enable device 1.4 % longer, in the netlist only (netgen's W/L
//!   tolerance is 1 %; 3 um -> 3.042 um, off the 5 nm grid, which a netlist may be);
//! - `narrow_diff = k`:    slice k's P-stack diffusion at 90 % of its width, in the layout only (both devices of
//!   the stack sit on that one diffusion);
//! - `mim_grow = k`:       slice k's MiM capm drawn 0.5 um taller (10 x 10.5 um), in the layout only.
//!
//! VCO faults (`vco_n{N}`; the array ignores them):
//! - `vco_node_open = k`:  node k's tuning device drains into a net of its own instead of its summing node, in
//!   schematic and layout alike: its step vanishes, LVS still passes (the benches must see the missing step);
//! - `vco_ctrl_open = k`:  node k's CTRL pin left on met2 of its own beside the gate track (no stub), in the layout
//!   only: the pin reaches no gate, LVS must fail.
//!
//! Digital-block faults (`pfd_div8`; the array and the VCO ignore them):
//! - `pfd_swap = true`:    REF and FB swapped at the PFD's flip-flop clocks, in netlist and layout alike (LVS
//!   agrees; the phase-to-charge transfer's sense must fail);
//! - `div_clk_open = k`:   divider flip-flop k's clock pin left off its net in the layout only (LVS must fail).

/// How much longer `sch_l_skew` makes the enable device: past netgen's 1 % tolerance, by little.
pub const L_SKEW: f64 = 1.014;
/// `narrow_diff`: the drawn width over the schematic's.
pub const NARROW: f64 = 0.9;
/// `mim_grow`: extra capm height in nm (5 % of a 10 um plate).
pub const MIM_GROW_NM: i32 = 500;

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Faults {
    pub pullup_quarter: Option<usize>,
    pub short_nodes: Option<usize>,
    pub open_cap: Option<usize>,
    pub spacing_cut: bool,
    pub swap_updn: bool,
    pub sch_w_double: Option<usize>,
    pub sch_l_skew: Option<usize>,
    pub narrow_diff: Option<usize>,
    pub mim_grow: Option<usize>,
    pub vco_node_open: Option<usize>,
    pub vco_ctrl_open: Option<usize>,
    pub pfd_swap: bool,
    pub div_clk_open: Option<usize>,
}

const NAMES: &str = "pullup_quarter, short_nodes, open_cap, spacing_cut, swap_updn, sch_w_double, sch_l_skew, \
                     narrow_diff, mim_grow, vco_node_open, vco_ctrl_open, pfd_swap or div_clk_open";
/// The divider's flip-flops (`div_clk_open` names one).
pub const DIV_FLOPS: usize = 3;

impl Faults {
    /// Read a fault file: `key = value` lines, `#` comments.
    pub fn parse(text: &str, file: &str, n: usize) -> Result<Faults, String> {
        let mut f = Faults::default();
        for (i, raw) in text.lines().enumerate() {
            let line = raw.split('#').next().unwrap_or("").trim();
            if line.is_empty() {
                continue;
            }
            let (k, v) = line
                .split_once('=')
                .map(|(k, v)| (k.trim(), v.trim()))
                .ok_or_else(|| format!("{file}:{}: '{line}' is not `key = value`", i + 1))?;
            let idx = |max: usize| -> Result<usize, String> {
                let x: usize = v.parse().map_err(|_| format!("{file}:{}: {k} = {v} is not a node index", i + 1))?;
                if x >= max {
                    return Err(format!("{file}:{}: {k} = {x} is out of range: it must be 0 to {}", i + 1, max - 1));
                }
                Ok(x)
            };
            match k {
                "pullup_quarter" => f.pullup_quarter = Some(idx(n)?),
                "open_cap" => f.open_cap = Some(idx(n)?),
                "short_nodes" => f.short_nodes = Some(idx(n - 1)?),
                "sch_w_double" => f.sch_w_double = Some(idx(n)?),
                "sch_l_skew" => f.sch_l_skew = Some(idx(n)?),
                "narrow_diff" => f.narrow_diff = Some(idx(n)?),
                "mim_grow" => f.mim_grow = Some(idx(n)?),
                "vco_node_open" => f.vco_node_open = Some(idx(n)?),
                "vco_ctrl_open" => f.vco_ctrl_open = Some(idx(n)?),
                "div_clk_open" => f.div_clk_open = Some(idx(DIV_FLOPS)?),
                "spacing_cut" | "swap_updn" | "pfd_swap" => {
                    let b = v.parse().map_err(|_| format!("{file}:{}: {k} = {v} must be true or false", i + 1))?;
                    match k {
                        "spacing_cut" => f.spacing_cut = b,
                        "swap_updn" => f.swap_updn = b,
                        _ => f.pfd_swap = b,
                    }
                }
                other => return Err(format!("{file}:{}: unknown fault '{other}': use {NAMES}", i + 1)),
            }
        }
        // three faults redraw a slice's P stack; two on one slice would hide each other
        let p: Vec<usize> = [f.pullup_quarter, f.sch_w_double, f.narrow_diff].into_iter().flatten().collect();
        if let Some(k) = p.iter().find(|k| p.iter().filter(|x| x == k).count() > 1) {
            return Err(format!(
                "{file}: pullup_quarter, sch_w_double and narrow_diff name slice {k} together: \
                 each redraws its P stack, so plant them on different slices"
            ));
        }
        Ok(f)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn parse_and_reject() {
        let f = Faults::parse("pullup_quarter = 2 # mid cell\n", "x", 4).unwrap();
        assert_eq!(f.pullup_quarter, Some(2));
        assert!(Faults::parse("short_nodes = 3", "x", 4).unwrap_err().contains("0 to 2"));
        assert!(Faults::parse("melt = 1", "x", 4).unwrap_err().contains("unknown fault"));
        let g = Faults::parse("sch_w_double = 1\nsch_l_skew = 2\nnarrow_diff = 3\nmim_grow = 0\n", "x", 4).unwrap();
        assert_eq!((g.sch_w_double, g.sch_l_skew, g.narrow_diff, g.mim_grow), (Some(1), Some(2), Some(3), Some(0)));
        assert!(Faults::parse("mim_grow = 4", "x", 4).unwrap_err().contains("0 to 3"));
        assert!(Faults::parse("narrow_diff = 1\npullup_quarter = 1", "x", 4).unwrap_err().contains("slice 1"));
        let v = Faults::parse("vco_node_open = 3\nvco_ctrl_open = 5", "x", 8).unwrap();
        assert_eq!((v.vco_node_open, v.vco_ctrl_open), (Some(3), Some(5)));
        assert!(Faults::parse("vco_ctrl_open = 8", "x", 8).unwrap_err().contains("0 to 7"));
        let d = Faults::parse("pfd_swap = true\ndiv_clk_open = 1", "x", 8).unwrap();
        assert_eq!((d.pfd_swap, d.div_clk_open), (true, Some(1)));
        assert!(Faults::parse("div_clk_open = 3", "x", 8).unwrap_err().contains("0 to 2"));
    }
}
