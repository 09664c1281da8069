//! The netlister: the array's top subcircuit, the harness the benches instance it with, and the whole netlist.

use crate::params::ArrayParams;
use layout::Port;

/// `.subckt name <ports in order>`, from the ports the cell's layout declares.
pub fn subckt_line(name: &str, ports: &[Port]) -> String {
    let names: Vec<&str> = ports.iter().map(|p| p.name.as_str()).collect();
    format!(".subckt {name} {}\n", names.join(" "))
}

/// The block's port declaration as a file (`<top>.ports`, docs/INTERFACES.md): one line a port in `.subckt` order,
/// `<position> <name> <direction> <use>`, from the ports the top cell's layout declares. LVS holds the schematic's
/// `.subckt` line and the layout's pins against it (signoff/lvs.sh), and extraction orders the extracted view's
/// ports by it (signoff/extract.sh): netgen pairs top-level pins by name only, so the order is held here.
pub fn ports_view(name: &str, ports: &[Port]) -> String {
    let mut s = format!(
        "# {name}: ports in .subckt order, written by ccpc from the top cell's declaration\n\
         # position name direction use\n"
    );
    for (i, p) in ports.iter().enumerate() {
        s += &format!("{} {} {} {}\n", i + 1, p.name, p.direction.word(), p.use_.word());
    }
    s
}

/// Top subcircuit on `ports`, the top cell's declared ports (VDD VSS UP UPB DN DNB CTRL0..CTRL{N-1}); slice k
/// sees node k-1 on LEFT, k+1 on RIGHT.
pub fn top(p: &ArrayParams, ports: &[Port], slice_names: &[String]) -> String {
    let n = p.n;
    let name = p.top_name();
    let ctrl: Vec<String> = (0..n).map(|k| format!("CTRL{k}")).collect();
    let mut s = format!(
        "* {name}: cascaded charge-pump array, {n} nodes, inverting thermometer code\n{}",
        subckt_line(&name, ports)
    );
    // the missing neighbours: position -1 is logical 1 of an odd node (0 V); position N is logical 0
    let right_tie = if n.is_multiple_of(2) { "VSS" } else { "VDD" };
    let ctl = "UP UPB DN DNB";
    for k in 0..n {
        let left = if k == 0 { "VSS".to_string() } else { ctrl[k - 1].clone() };
        let right = if k + 1 == n { right_tie.to_string() } else { ctrl[k + 1].clone() };
        s += &format!("X{k} VDD VSS {ctl} {left} {right} {} {}\n", ctrl[k], slice_names[k]);
    }
    s += &format!(".ends {name}\n");
    s
}

/// The harness the benches include (docs/INTERFACES.md): the design point the array was compiled at (a comment:
/// the bench runner writes it into every measurement file), a transient instance with free nodes starting at
/// logical zero, and a DC instance with every node held by a source. The supply is the run's (`run_vdd`, which
/// the runner's setup.spice gives), not the design's.
pub fn harness(p: &ArrayParams, cnode_f: f64) -> String {
    let n = p.n;
    let name = p.top_name();
    let t: Vec<String> = (0..n).map(|k| format!("T{k}")).collect();
    let d: Vec<String> = (0..n).map(|k| format!("D{k}")).collect();
    let mut s = format!(
        "* bench harness for {name}, written by ccpc\n\
         * design point: N={n} trim={trim} um cap={cap} um\n\
         .csparam ccp_n={n}\n.csparam ccp_cnode={cnode_f:.6e}\n\
         XT VDD 0 UPT UPBT DNT DNBT {} {name}\nXD VDD 0 UPD UPBD DND DNBD {} {name}\n",
        t.join(" "),
        d.join(" "),
        trim = p.trim_um,
        cap = p.cap_um,
    );
    for k in 0..n {
        s += &format!("VD{k} D{k} 0 0\n");
    }
    // logical all-zero: even nodes at 0 V, odd nodes at the run's supply
    let ic: Vec<String> = (0..n).map(|k| format!("v(T{k})={}", if k % 2 == 0 { "0" } else { "{run_vdd}" })).collect();
    s += &format!(".ic {}\n", ic.join(" "));
    s
}

/// The VCO's harness (the bench deck instantiates the VCO itself): its node count for the deck and the design
/// point it was compiled at, as a comment.
pub fn vco_harness(d: &crate::cells::vco::VcoDesign) -> String {
    let name = &d.top().layout.name;
    let s = &d.sizes;
    let n = d.n;
    // the band bits are the ports after the nodes, before OUT
    let bits: Vec<&str> = d.top().layout.port_names().filter(|p| p.starts_with("BAND")).collect();
    let nodes: Vec<String> = (0..n).map(|k| format!("C{k}")).collect();
    let bnets: Vec<String> = (0..bits.len()).map(|i| format!("B{i}")).collect();
    let mut h = format!(
        "* bench harness for {name}, written by ccpc\n\
         * design point: N={n} node_m={m} (node pair m = {nm} x 8 / N) base_m={bm} stages={st} \
         node W/L={w}/{l} um\n\
         * ports: VDD VSS CTRL0..CTRL{last} {b} OUT\n\
         .csparam vco_n={n}\n.csparam vco_bits={nbits}\n\
         * the VCO under test; the deck drives its nodes (PWL, six points, altered per run) and its band bits, and loads\n\
         * OUT with about one sky130_fd_sc_hd flip-flop clock input and its wiring\n\
         XV VDD 0 {} {} OUT {name}\nCL OUT 0 10f\n",
        nodes.join(" "),
        bnets.join(" "),
        m = d.node_m,
        nm = s.node_m,
        bm = s.base_m,
        st = s.stages,
        w = s.nu_w as f64 / 1000.0,
        l = s.nt_l as f64 / 1000.0,
        last = n - 1,
        b = bits.join(" "),
        nbits = bits.len(),
    );
    for k in 0..n {
        h += &format!("VC{k} C{k} 0 pwl(0 0 1 0 2 0 3 0 4 0 5 0)\n");
    }
    for i in 0..bits.len() {
        h += &format!("VB{i} B{i} 0 0\n");
    }
    // start-up kick: the operating point is solved with three ring nodes held apart (the layout labels them, so
    // the extracted view keeps their names), then the transient releases them
    h += ".ic v(xv.r0)=0 v(xv.r1)={run_vdd} v(xv.r2)=0\n";
    h
}

/// The digital block's harness (bench/pfd_div): the block `XP` on its own supply `VDDP` (its current is the block's
/// power), and the real array of the same build (`ccp_array_n{N}.spice`, included from the harness's own folder)
/// on its four outputs as their load and for the cross-check: `XA`, every node held by `VA<k>` but node N/2,
/// which a switch holds on `VHK` until `SEN` falls and then leaves to its pumps; and `XD`, the DC instance,
/// every node held by `VD<k>`, its pump lines the deck's own. The deck sets every level from the run's supply.
pub fn pfd_harness(b: &crate::cells::pfd::Block, p: &ArrayParams) -> String {
    let n = p.n;
    let array = p.top_name();
    let k = n / 2;
    let ports: Vec<&str> = b.ports.iter().map(|q| q.name.as_str()).collect();
    let a: Vec<String> = (0..n).map(|i| format!("A{i}")).collect();
    let d: Vec<String> = (0..n).map(|i| format!("D{i}")).collect();
    let mut h = format!(
        "* bench harness for {name}, written by ccpc\n\
         * design point: N={n} trim={trim} um cap={cap} um\n\
         * ports: {ports}\n\
         .include \"{array}.spice\"\n\
         .csparam pfd_ccp_n={n}\n.csparam pfd_node={k}\n\
         XP VDDP 0 REF CKV FB UP UPB DN DNB {name}\n\
         * the array on the block's outputs (their load), node {k} free once its hold opens (the cross-check)\n\
         XA VDDA 0 UP UPB DN DNB {a} {array}\n",
        name = b.name,
        trim = p.trim_um,
        cap = p.cap_um,
        ports = ports.join(" "),
        a = a.join(" "),
    );
    for i in (0..n).filter(|&i| i != k) {
        h += &format!("VA{i} A{i} 0 0\n");
    }
    h += &format!(
        "SHK A{k} HK SEN 0 pfd_hold\nVHK HK 0 0\nVSEN SEN 0 pwl(0 0 1 0)\n\
         .model pfd_hold sw vt=0.5 vh=0.1 ron=100 roff=1e15\n\
         * the DC instance: node {k}'s pump currents and capacitance at a held level\n\
         XD VDDA 0 UPD UPBD DND DNBD {} {array}\n",
        d.join(" ")
    );
    for i in 0..n {
        h += &format!("VD{i} D{i} 0 0\n");
    }
    // the flip-flops are bistable: their state at the operating point is whatever the solver falls into, and
    // the extraction's element order alone moved the comparisons by hundreds of ps; so each starts known (every
    // divider stage at Q = 0, both PFD flip-flops reset), the nets named as the layout labels them
    h += ".ic v(XP.q0n)={run_vdd} v(XP.q1n)={run_vdd} v(XP.q2n)={run_vdd} v(XP.upq)=0 v(XP.dnq)=0\n";
    h
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::pfd;

    #[test]
    fn the_pfd_harness_loads_the_block_with_the_array_of_its_build() {
        let b = pfd::describe().unwrap();
        let p = ArrayParams { n: 8, ..Default::default() };
        let h = pfd_harness(&b, &p);
        assert!(h.contains("* design point: N=8 trim=0.5 um cap=10 um\n"), "{h}");
        assert!(
            h.contains(".ic v(XP.q0n)={run_vdd} v(XP.q1n)={run_vdd} v(XP.q2n)={run_vdd} v(XP.upq)=0 v(XP.dnq)=0\n")
        );
        assert!(h.contains(".include \"ccp_array_n8.spice\"\n"));
        assert!(h.contains("XP VDDP 0 REF CKV FB UP UPB DN DNB pfd_div8\n"));
        assert!(h.contains("XA VDDA 0 UP UPB DN DNB A0 A1 A2 A3 A4 A5 A6 A7 ccp_array_n8\n"));
        assert!(h.contains(".csparam pfd_node=4\n") && h.contains("SHK A4 HK SEN 0 pfd_hold\n"));
        // every node of XA held but the free one, every node of XD held
        assert_eq!(h.lines().filter(|l| l.starts_with("VA")).count(), 7);
        assert!(!h.contains("VA4 "));
        assert_eq!(h.lines().filter(|l| l.starts_with("VD")).count(), 8);
    }
}
