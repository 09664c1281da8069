//! The pump's bench harness (bench/pump), written by ccpc as `<build>/ccp_pump_n{N}.harness.spice`: the block
//! `ccp_pump_n{N}` (ports `VDD VSS UP UPB DN DNB TRIM0 TRIM1 TRIM2 TRIM3 CTRL0 .. CTRL{N-1}`) as the deck needs it.
//! The deck (bench/pump/pump.spice, README beside it) gives the supplies, the pump lines UP UPB DN DNB and the trim
//! bits TR0..TR3, and sets every node's level and hold from the run's supply `run_vdd`.
//!
//! - `XA`, the instance under test: node k on `A<k>`, held by the source `VA<k>` through the hold `BA<k>` while its
//!   own hold line `S<k>` (source `VS<k>`) is high, free once the deck takes that line low. The DC benches read each
//!   node's current as `VA<k>`'s, and the AC probe the node's filter (its zero resistor, C1 and C2, the block's own)
//!   through it. A hold line a node: the transient cross-check frees a few nodes while it holds their neighbours at
//!   the levels the DC bench held them at. The sources start at logical zero, every line high. The hold is a
//!   conductance of v(S<k>) siemens (1 S held, 0 free), a B source: ngspice 45's ideal switch read as open in an AC
//!   analysis after an operating point that had it closed.
//!
//! No bench capacitor: each node carries its own filter in the block (issue 15, item 3), and the deck measures it.
//!
//! One instance: every instance of the block costs the run its devices' set-up (a second or more each in ngspice
//! 45 with the kit's models) and every analysis their evaluation, so the deck walks the nodes by altering the
//! sources, and ramps this instance's own supply for the start-up. Logical level of node k: its voltage for even
//! k, the supply less it for odd k (docs/INTERFACES.md).

/// The harness of the pump block `top` with `n` nodes.
pub fn harness(n: usize, top: &str) -> String {
    // logical zero: even nodes at VSS, odd nodes at the supply
    let zero = |k: usize| if k.is_multiple_of(2) { "0" } else { "{run_vdd}" };
    let a: Vec<String> = (0..n).map(|k| format!("A{k}")).collect();
    let mut s = format!(
        "* bench harness for {top}, written by ccpc\n\
         * design point: N={n} Icp=1 uA at trim code 7 of 0..15 (125 nA a step) zero_R=1.28 MOhm C1=1.785 pF \
         C2=59.5 fF (ccploop design)\n\
         * ports: VDD VSS UP UPB DN DNB TRIM0 TRIM1 TRIM2 TRIM3 CTRL0 .. CTRL{last}\n\
         .csparam pump_n={n}\n\
         * XA: node k held by VA<k> through BA<k> (v(S<k>) siemens) while its line S<k> is high, free once it falls\n\
         XA VDD 0 UP UPB DN DNB TR0 TR1 TR2 TR3 {nodes} {top}\n",
        last = n - 1,
        nodes = a.join(" "),
    );
    for k in 0..n {
        s += &format!(
            "BA{k} A{k} H{k} I = v(A{k},H{k})*v(S{k})\nVA{k} H{k} 0 {}\nVS{k} S{k} 0 dc 1 pwl(0 1 1 1)\n",
            zero(k)
        );
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_node_is_held_through_its_own_hold_and_starts_at_logical_zero() {
        let h = harness(8, "ccp_pump_n8");
        assert!(h.starts_with("* bench harness for ccp_pump_n8, written by ccpc\n* design point: N=8 "), "{h}");
        assert!(h.contains(".csparam pump_n=8\n"));
        assert!(h.contains("XA VDD 0 UP UPB DN DNB TR0 TR1 TR2 TR3 A0 A1 A2 A3 A4 A5 A6 A7 ccp_pump_n8\n"));
        assert!(h.contains("BA3 A3 H3 I = v(A3,H3)*v(S3)\nVA3 H3 0 {run_vdd}\nVS3 S3 0 dc 1 pwl(0 1 1 1)\n"));
        assert!(h.contains("VA4 H4 0 0\n"));
        for p in ["VA", "BA", "VS"] {
            assert_eq!(h.lines().filter(|l| l.starts_with(p)).count(), 8, "{p}");
        }
        // the block carries its own filter: no bench capacitor, no shared hold line
        assert!(!h.contains("CA") && !h.contains("pump_cb") && !h.contains("SEN"), "{h}");
        assert!(h.ends_with("BA7 A7 H7 I = v(A7,H7)*v(S7)\nVA7 H7 0 {run_vdd}\nVS7 S7 0 dc 1 pwl(0 1 1 1)\n"));
    }

    #[test]
    fn other_sizes() {
        let h = harness(4, "ccp_pump_n4");
        assert!(h.contains("XA VDD 0 UP UPB DN DNB TR0 TR1 TR2 TR3 A0 A1 A2 A3 ccp_pump_n4\n"));
        assert!(h.contains("* design point: N=4 "));
        assert_eq!(harness(16, "ccp_pump_n16").lines().filter(|l| l.starts_with("VS")).count(), 16);
    }
}
