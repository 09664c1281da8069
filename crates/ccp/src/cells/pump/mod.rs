//! The CCP array's pump cells (issue 15). This file declares only the bias generator (`bias`); the slices, the top
//! and the harness are drawn beside it.
pub mod bias;
