//! A deliberate test bug's crate (tests/run.sh section 1): nothing here but what its tests call.

/// One and one.
pub fn two() -> u32 {
    1 + 1
}
