//! STUB (replaced at merge): the pump block's bench harness is written with the bench; this one is a header only.

/// The harness file's text for the pump block `top` of `n` nodes: a comment header only (stub).
pub fn harness(n: usize, top: &str) -> String {
    format!("* bench harness for {top}, written by ccpc (stub: no instance yet)\n* design point: N={n}\n")
}
