//! DELIBERATE TEST BUG: this binary aborts its process, so it prints no `test result` line (as a crash, a stack
//! overflow or a kill does). tests/run.sh must count it as a FAIL and still run the binary after it.

#[test]
fn aborts() {
    std::process::abort();
}
