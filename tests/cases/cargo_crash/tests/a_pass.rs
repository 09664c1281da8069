//! The first binary: one test that passes.

#[test]
fn passes() {
    assert_eq!(cargo_crash::two(), 2);
}
