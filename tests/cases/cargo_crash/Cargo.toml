# A crate of its own (its own workspace), for tests/run.sh section 1: it checks that the counting of cargo's output
# counts a test binary that crashes as a FAIL and still runs every binary after it. Its tests hold deliberate test
# bugs: tests/b_abort.rs aborts its process, tests/c_fail.rs holds one test that fails.
[package]
name = "cargo_crash"
version = "0.1.0"
edition = "2021"
publish = false

[workspace]
