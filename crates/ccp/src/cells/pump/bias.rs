//! STUB (replaced at merge): the bias generator `ccp_pump_bias` is drawn in its own worktree; this file only holds
//! the sizes' type so that the block compiles without it. Nothing here is drawn.

/// The bias generator's sizes (the real table comes with the drawn cell).
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct BiasSizes {}
