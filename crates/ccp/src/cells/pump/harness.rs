//! The pump's bench harness (bench/pump), written by ccpc as `<build>/ccp_pump_n{N}.harness.spice`: the block
//! `ccp_pump_n{N}` (ports `VDD VSS UP UPB DN DNB TRIM0 TRIM1 TRIM2 TRIM3 CTRL0 .. CTRL{N-1}`) as the deck needs it.
//! The deck (bench/pump/pump.spice, README beside it) gives the supplies, the pump lines UP UPB DN DNB, the trim
//! bits TR0..TR3 and the hold line SEN, and sets every node's level from the run's supply `run_vdd`.
//!
//! - `XA`, the instance under test: node k on `A<k>`, held by the source `VA<k>` through the hold `BA<k>` while
//!   SEN is high (the DC benches read each node's current as `VA<k>`'s, and the AC probe its capacitance), and free
//!   on the bench capacitor `CA<k>` once SEN falls (the transient). The sources start at logical zero. The hold is
//!   a conductance of v(SEN) siemens (1 S held, 0 free), a B source: ngspice 45's ideal switch read as open in an
//!   AC analysis after an operating point that had it closed.
//!
//! One instance: every instance of the block costs the run its devices' set-up (a second or more each in ngspice
//! 45 with the kit's models) and every analysis their evaluation, so the deck walks the nodes by altering the
//! sources, and ramps this instance's own supply for the start-up. Logical level of node k: its voltage for even
//! k, the supply less it for odd k (docs/INTERFACES.md).

/// The bench capacitor on each node (F), about the design point's C1 (1.785 pF): a transient's node moves at the
/// pace it does in the loop, and the couplings of the block's own devices (a neighbour's hand-off switch gate) weigh
/// on it as little as there (with 50 fF they moved the transient's current by up to 28 %). The transient's length
/// is a count of node times, so its cost does not grow with it.
pub const BENCH_CAP_F: f64 = 1e-12;

/// The harness of the pump block `top` with `n` nodes.
pub fn harness(n: usize, top: &str) -> String {
    // logical zero: even nodes at VSS, odd nodes at the supply
    let zero = |k: usize| if k.is_multiple_of(2) { "0" } else { "{run_vdd}" };
    let a: Vec<String> = (0..n).map(|k| format!("A{k}")).collect();
    let mut s = format!(
        "* bench harness for {top}, written by ccpc\n\
         * design point: N={n} Icp=1 uA at trim code 7 of 0..15 (125 nA a step) zero_R=1.28 MOhm (ccploop design)\n\
         * ports: VDD VSS UP UPB DN DNB TRIM0 TRIM1 TRIM2 TRIM3 CTRL0 .. CTRL{last}\n\
         .csparam pump_n={n}\n\
         .param pump_cb={cb:.6e}\n.csparam pump_cb={cb:.6e}\n\
         * XA: node k held by VA<k> through BA<k> (v(SEN) siemens) while SEN is high, free on CA<k> once it falls\n\
         XA VDD 0 UP UPB DN DNB TR0 TR1 TR2 TR3 {nodes} {top}\n",
        last = n - 1,
        cb = BENCH_CAP_F,
        nodes = a.join(" "),
    );
    for k in 0..n {
        s += &format!("BA{k} A{k} H{k} I = v(A{k},H{k})*v(SEN)\nVA{k} H{k} 0 {}\nCA{k} A{k} 0 {{pump_cb}}\n", zero(k));
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_node_is_held_through_its_hold_and_starts_at_logical_zero() {
        let h = harness(8, "ccp_pump_n8");
        assert!(h.starts_with("* bench harness for ccp_pump_n8, written by ccpc\n* design point: N=8 "), "{h}");
        assert!(h.contains(".csparam pump_n=8\n"));
        assert!(h.contains("XA VDD 0 UP UPB DN DNB TR0 TR1 TR2 TR3 A0 A1 A2 A3 A4 A5 A6 A7 ccp_pump_n8\n"));
        assert!(h.contains("BA3 A3 H3 I = v(A3,H3)*v(SEN)\nVA3 H3 0 {run_vdd}\nCA3 A3 0 {pump_cb}\n"));
        assert!(h.contains("VA4 H4 0 0\n"));
        assert_eq!(h.lines().filter(|l| l.starts_with("VA")).count(), 8);
        assert_eq!(h.lines().filter(|l| l.starts_with("BA")).count(), 8);
        assert_eq!(h.lines().filter(|l| l.starts_with("CA")).count(), 8);
        assert!(h.ends_with("BA7 A7 H7 I = v(A7,H7)*v(SEN)\nVA7 H7 0 {run_vdd}\nCA7 A7 0 {pump_cb}\n"));
    }

    #[test]
    fn other_sizes() {
        let h = harness(4, "ccp_pump_n4");
        assert!(h.contains("XA VDD 0 UP UPB DN DNB TR0 TR1 TR2 TR3 A0 A1 A2 A3 ccp_pump_n4\n"));
        assert!(h.contains("* design point: N=4 "));
        assert_eq!(harness(16, "ccp_pump_n16").lines().filter(|l| l.starts_with("VA")).count(), 16);
    }
}
