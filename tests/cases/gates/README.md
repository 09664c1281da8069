# Gate cases (written by `speccheck --write-cases`; do not edit by hand)

`base/` passes every block row of spec/spec.toml. Each other folder holds only the files that differ from `base/`,
with one row's figure just past (`-fail`) or just inside (`-pass`) one side of its limit, or, for a row whose bench
exists, with some of its keys taken out of one file (`-missing-fail`, `-cell-fail`, `-partial-fail`):

speccheck --spec spec/spec.toml --measure tests/cases/gates/base --measure tests/cases/gates/<case>

After changing a limit in spec/spec.toml, rewrite them:

cargo run -p spec --bin speccheck -- --spec spec/spec.toml --write-cases tests/cases/gates
