//! Planted faults. Each one is a case the sign-off must catch (brief, "Proof"): a fault file in tests/cases/faults/
//! names one, and `ccpc --fault FILE` builds the array with it.
//! - `pullup_quarter = k`: slice k's pull-up (P stack) at a quarter of its width, in netlist and layout alike;
//! - `short_nodes = k`:    nodes k and k+1 bridged in met2 in the layout only;
//! - `open_cap = k`:       node k's via2 into its capacitor plate left out of the layout only;
//! - `spacing_cut = true`: a met1 tab 0.10 um from the VDD rail (m1.2 asks 0.14), layout only;
//! - `swap_updn = true`:   UP/UPB and DN/DNB swapped where they enter the array, in netlist and layout alike
//!                         (LVS agrees; the pump runs the wrong way round, which the benches must see).

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Faults {
    pub pullup_quarter: Option<usize>,
    pub short_nodes: Option<usize>,
    pub open_cap: Option<usize>,
    pub spacing_cut: bool,
    pub swap_updn: bool,
}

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
                "spacing_cut" | "swap_updn" => {
                    let b = v.parse().map_err(|_| format!("{file}:{}: {k} = {v} must be true or false", i + 1))?;
                    if k == "spacing_cut" {
                        f.spacing_cut = b
                    } else {
                        f.swap_updn = b
                    }
                }
                other => {
                    return Err(format!(
                        "{file}:{}: unknown fault '{other}': use pullup_quarter, short_nodes, open_cap, spacing_cut or swap_updn",
                        i + 1
                    ))
                }
            }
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
    }
}
