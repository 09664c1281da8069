//! The binary after the crash, with one test that passes and one that fails (DELIBERATE TEST BUG): cargo must still
//! run it, and both must be counted.

#[test]
fn passes_after_the_crash() {
    assert_eq!(cargo_crash::two(), 2);
}

#[test]
fn fails_after_the_crash() {
    assert_eq!(cargo_crash::two(), 3, "a deliberate test bug: this test fails");
}
