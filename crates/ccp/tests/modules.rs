//! A block's code stays in its folder: no file under `cells/<block>/` names another block's module (the pump drew
//! with the VCO's `Placed` and `Routes` until they moved to `cells/mos/`, which every block may use). The check
//! reads the Rust source with its comments and string literals blanked and its white space folded, so an import
//! split across lines or grouped in braces is seen, and a comment or a message that mentions a block is not.

use std::path::{Path, PathBuf};

fn cells() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("src/cells")
}

/// The code of a Rust source: comments and the insides of string and char literals blanked, white space folded.
fn code(src: &str) -> String {
    let b: Vec<char> = src.chars().collect();
    let (mut out, mut i) = (String::new(), 0);
    while i < b.len() {
        let next = b.get(i + 1).copied();
        if b[i] == '/' && next == Some('/') {
            while i < b.len() && b[i] != '\n' {
                i += 1;
            }
        } else if b[i] == '/' && next == Some('*') {
            i += 2;
            while i < b.len() && !(b[i] == '*' && b.get(i + 1) == Some(&'/')) {
                i += 1;
            }
            i += 2;
            out.push(' ');
        } else if b[i] == '"' {
            i += 1;
            while i < b.len() && b[i] != '"' {
                i += if b[i] == '\\' { 2 } else { 1 };
            }
            i += 1;
            out.push_str("\"\"");
        } else {
            out.push(if b[i].is_whitespace() { ' ' } else { b[i] });
            i += 1;
        }
    }
    out.split_whitespace().collect::<Vec<_>>().join(" ")
}

/// Whether `code` names the module `m` (the identifier as a whole word).
fn names(code: &str, m: &str) -> bool {
    let ident = |c: char| c.is_alphanumeric() || c == '_';
    code.match_indices(m).any(|(k, _)| {
        !code[..k].chars().next_back().is_some_and(ident) && !code[k + m.len()..].chars().next().is_some_and(ident)
    })
}

/// The blocks: each folder under `cells/` but `mos` (the shared device and routing helpers).
fn blocks() -> Vec<String> {
    let mut v: Vec<String> = std::fs::read_dir(cells())
        .expect("crates/ccp/src/cells is readable")
        .map(|e| e.unwrap().path())
        .filter(|p| p.is_dir())
        .map(|p| p.file_name().unwrap().to_string_lossy().into_owned())
        .filter(|n| n != "mos")
        .collect();
    v.sort();
    v
}

/// Every `file: names <module>` where a file of `dir` names one of `others`; Err when `dir` holds no .rs file.
fn crossings(dir: &Path, others: &[String]) -> Result<Vec<String>, String> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(dir)
        .map_err(|e| format!("{}: {e}", dir.display()))?
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|x| x == "rs"))
        .collect();
    files.sort();
    if files.is_empty() {
        return Err(format!("{}: no .rs file; the check has nothing to read", dir.display()));
    }
    let mut out = Vec::new();
    for f in &files {
        let src = std::fs::read_to_string(f).map_err(|e| format!("{}: {e}", f.display()))?;
        let c = code(&src);
        for o in others.iter().filter(|o| names(&c, o)) {
            out.push(format!("{}: names {o}", f.display()));
        }
    }
    Ok(out)
}

#[test]
fn the_check_sees_an_import_however_it_is_written() {
    let vco = ["vco".to_string()];
    for (src, crosses) in [
        ("use crate::cells::vco::Placed;\n", true),
        ("use super::super::{mos, vco::route};\n", true),
        ("use super::super::\n    vco::{Placed, rail};\n", true),
        ("fn f() { crate::cells::\n        vco::add_chain(&mut c, &ch)?; }\n", true),
        ("use crate::cells::mos::placed::Placed; // was vco::Placed\n", false),
        ("/* vco::route */ fn f() -> &'static str { \"vco::x \\\" vco\" }\n", false),
        ("use crate::cells::vcos::X; use crate::vco_n::Y;\n", false),
    ] {
        assert_eq!(names(&code(src), "vco"), crosses, "{src}");
    }
    // through the files: one crossing in a folder of two files, and an empty folder is no pass
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join("modules-check");
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    assert!(crossings(&d, &vco).unwrap_err().contains("no .rs file"));
    std::fs::write(d.join("a.rs"), "use super::super::mos::Chain;\n").unwrap();
    std::fs::write(d.join("b.rs"), "use super::super::{mos::Chain,\n vco::Placed};\n").unwrap();
    let f = crossings(&d, &vco).unwrap();
    assert_eq!(f.len(), 1, "{f:?}");
    assert!(f[0].ends_with("b.rs: names vco"), "{f:?}");
}

#[test]
fn no_file_under_cells_pump_imports_from_cells_vco() {
    let f = crossings(&cells().join("pump"), &["vco".to_string()]).unwrap();
    assert!(f.is_empty(), "the pump reaches into the VCO's folder (use cells/mos/ instead):\n{}", f.join("\n"));
}

#[test]
fn no_block_names_another_blocks_module() {
    let b = blocks();
    for want in ["pfd", "pump", "vco"] {
        assert!(b.iter().any(|x| x == want), "cells/{want} is not among the blocks {b:?}");
    }
    let mut all = Vec::new();
    for x in &b {
        let others: Vec<String> = b.iter().filter(|o| *o != x).cloned().collect();
        all.extend(crossings(&cells().join(x), &others).unwrap());
    }
    assert!(
        all.is_empty(),
        "a block reaches into another's folder (shared code goes in cells/mos/):\n{}",
        all.join("\n")
    );
}
