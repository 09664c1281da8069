//! The netlister: the array's top subcircuit, the harness the benches instance it with, and the whole netlist.

use crate::params::ArrayParams;
use layout::Port;

/// `.subckt name <ports in order>`, from the ports the cell's layout declares.
pub fn subckt_line(name: &str, ports: &[Port]) -> String {
    let names: Vec<&str> = ports.iter().map(|p| p.name.as_str()).collect();
    format!(".subckt {name} {}\n", names.join(" "))
}

/// Top subcircuit on `ports`, the top cell's declared ports (VDD VSS UP UPB DN DNB CTRL0..CTRL{N-1}); slice k
/// sees node k-1 on LEFT, k+1 on RIGHT. `swap_updn` (a planted fault) feeds the slices DN where UP enters the
/// array, and back.
pub fn top(p: &ArrayParams, ports: &[Port], slice_names: &[String], swap_updn: bool) -> String {
    let n = p.n;
    let name = p.top_name();
    let ctrl: Vec<String> = (0..n).map(|k| format!("CTRL{k}")).collect();
    let mut s = format!(
        "* {name}: cascaded charge-pump array, {n} nodes, inverting thermometer code\n{}",
        subckt_line(&name, ports)
    );
    // the missing neighbours: position -1 is logical 1 of an odd node (0 V); position N is logical 0
    let right_tie = if n.is_multiple_of(2) { "VSS" } else { "VDD" };
    let ctl = if swap_updn { "DN DNB UP UPB" } else { "UP UPB DN DNB" };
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
/// the runner's setup.spice gives), not the design's. `fault` is the fault file as given, or `none`.
pub fn harness(p: &ArrayParams, cnode_f: f64, fault: &str) -> String {
    let n = p.n;
    let name = p.top_name();
    let t: Vec<String> = (0..n).map(|k| format!("T{k}")).collect();
    let d: Vec<String> = (0..n).map(|k| format!("D{k}")).collect();
    let mut s = format!(
        "* bench harness for {name}, written by ccpc\n\
         * design point: N={n} trim={trim} um cap={cap} um fault={fault}\n\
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
pub fn vco_harness(d: &crate::cells::vco::VcoDesign, fault: &str) -> String {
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
         node W/L={w}/{l} um fault={fault}\n\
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
