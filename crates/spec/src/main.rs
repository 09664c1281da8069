//! speccheck: holds the measurements against spec/spec.toml, prints the table and the unmet list.
//! Exit 0: every measured gating row passes; 1: one fails (or, with --release, the unmet list holds a row);
//! 2: the inputs are broken (one line naming the file, the value and the fix).

use spec::Error;
use spec::{cases, check, makevars, measure::MeasureSet, readme, report, spec::Spec, table};
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: speccheck --spec spec/spec.toml --measure DIR [--measure DIR ...] [--report FILE] [--release] [--figures] [--readme] [--readme-check README.md]\n\
                     \x20      speccheck --spec spec/spec.toml --write-cases tests/cases/gates\n\
                     \x20      speccheck --spec spec/spec.toml --make-vars";

#[derive(Default)]
struct Args {
    spec: Option<PathBuf>,
    measure: Vec<PathBuf>,
    report: Option<PathBuf>,
    release: bool,
    figures: bool,
    readme: bool,
    readme_check: Option<PathBuf>,
    write_cases: Option<PathBuf>,
    make_vars: bool,
}

fn usage_error(what: String) -> Error {
    Error::new("speccheck", what, USAGE.replace('\n', " or "))
}

fn parse_args(mut it: impl Iterator<Item = String>) -> Result<Args, Error> {
    let mut a = Args::default();
    while let Some(arg) = it.next() {
        let mut value =
            |flag: &str| it.next().map(PathBuf::from).ok_or_else(|| usage_error(format!("{flag} needs a value")));
        match arg.as_str() {
            "--spec" => a.spec = Some(value("--spec")?),
            "--measure" => a.measure.push(value("--measure")?),
            "--report" => a.report = Some(value("--report")?),
            "--write-cases" => a.write_cases = Some(value("--write-cases")?),
            "--release" => a.release = true,
            "--figures" => a.figures = true,
            "--readme" => a.readme = true,
            "--readme-check" => a.readme_check = Some(value("--readme-check")?),
            "--make-vars" => a.make_vars = true,
            "-h" | "--help" => {
                println!("{USAGE}");
                std::process::exit(0);
            }
            other => return Err(usage_error(format!("unknown argument '{other}'"))),
        }
    }
    if a.spec.is_none() {
        return Err(usage_error("--spec is missing".into()));
    }
    let modes = [!a.measure.is_empty(), a.write_cases.is_some(), a.make_vars].iter().filter(|m| **m).count();
    if modes != 1 {
        return Err(usage_error("give one of --measure DIR, --write-cases DIR, --make-vars".into()));
    }
    Ok(a)
}

fn run() -> Result<i32, Error> {
    let a = parse_args(std::env::args().skip(1))?;
    let spec = Spec::load(a.spec.as_ref().unwrap())?;
    if a.make_vars {
        print!("{}", makevars::text(&spec));
        return Ok(0);
    }
    if let Some(dir) = &a.write_cases {
        let n = cases::write_cases(&spec, dir)?;
        println!("speccheck: wrote {n} gate cases and {} under {}", cases::BASE, dir.display());
        return Ok(0);
    }
    let set = MeasureSet::load_dirs(&a.measure)?;
    if a.readme {
        print!("{}", readme::tables(&spec, &set)?);
        return Ok(0);
    }
    if let Some(p) = &a.readme_check {
        let text = std::fs::read_to_string(p).map_err(|e| {
            Error::new(p.display(), format!("cannot read ({e})"), "give --readme-check the README's path")
        })?;
        let made = readme::tables(&spec, &set)?;
        if made.is_empty() {
            return Err(Error::new(
                p.display(),
                "the runs give no table to hold it to",
                "run the benches first (make)",
            ));
        }
        let d = readme::differences(&made, &text);
        for l in &d {
            println!("{}: {l}; fix: paste `speccheck --readme` of the same runs into it", p.display());
        }
        return Ok(if d.is_empty() { 0 } else { 1 });
    }
    if a.figures {
        // figures of different design points are never printed side by side either
        let design = set.design_point()?;
        print!("{}", table::text(&spec, &set, design.as_ref()));
        return Ok(0);
    }
    let ev = check::evaluate(&spec, &set)?;
    print!("{}", report::text(&spec, &ev));
    if let Some(p) = &a.report {
        std::fs::write(p, report::markdown(&spec, &ev)).map_err(|e| {
            Error::new(p.display(), format!("cannot write the report ({e})"), "give --report a writable path")
        })?;
    }
    let code = ev.exit_code(a.release);
    if a.release && !(ev.unmet().is_empty() && ev.unbuilt().is_empty()) {
        println!(
            "\nno release: the unmet list holds {} row(s) and {} item(s) not built yet",
            ev.unmet().len(),
            ev.unbuilt().len()
        );
    }
    Ok(code)
}

fn main() -> ExitCode {
    match run() {
        Ok(code) => ExitCode::from(code as u8),
        Err(e) => {
            eprintln!("{e}");
            ExitCode::from(2)
        }
    }
}
