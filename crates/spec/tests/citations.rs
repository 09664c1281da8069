//! A reference document is cited by title and section ("Allan thesis, section 4.2"; docs/RULES.md), never by line
//! number or by file name. The check reads every committed text file (git ls-files) whole: each line's comment
//! leader is dropped and white space folded, so a citation a line break splits ("thesis lines" / "860-1040") is
//! one phrase to it. A line number counts as a citation when a reference document is named within `NEAR`
//! characters of it; a file name counts wherever it stands.
//!
//! The planted cases below are built from pieces, so that this file's own text holds none of the phrases it
//! looks for.

use std::path::{Path, PathBuf};
use std::process::Command;

/// How far (folded characters, each side) a reference document's name may stand from a line number for the pair
/// to read as a citation: a sentence or two.
const NEAR: usize = 160;

/// Words that name a reference document (lower case).
const REFERENCES: [&str; 4] = ["thesis", "allan", "toifl", "razavi"];

/// The reference documents' files as INDEX.md lists them (no extension): a citation by any of these, or by its
/// author-year head alone, is one by file name.
fn seed_files() -> [String; 3] {
    [
        ["allan-2009", "-thesis-low-complexity-delay-and-phase-locked-loops"].concat(),
        ["toifl-2005", "-jssc-multiphase-generator-pll"].concat(),
        ["razavi-2018", "-ssc-magazine-the-delay-locked-loop"].concat(),
    ]
}

/// The author-year heads of the files' names (author, dash, year, dash): the part a shortened file name keeps.
fn seed_heads() -> Vec<String> {
    seed_files().iter().map(|f| f.split('-').take(2).collect::<Vec<_>>().join("-") + "-").collect()
}

/// Comment leaders dropped from the start of a line before the lines are joined.
const LEADERS: [&str; 9] = ["//!", "///", "//", "#", "*", ";", "--", "%", ">"];

/// The text in lower case, each line's leading white space and comment leader dropped, every run of white space
/// one space; beside it, the 1-based source line of each byte.
fn fold(text: &str) -> (Vec<u8>, Vec<usize>) {
    let (mut out, mut at) = (Vec::new(), Vec::new());
    for (k, line) in text.lines().enumerate() {
        let mut s = line.trim_start();
        if let Some(l) = LEADERS.iter().find(|l| s.starts_with(**l)) {
            s = &s[l.len()..];
        }
        for b in s.to_lowercase().bytes().chain([b' ']) {
            if b.is_ascii_whitespace() {
                if out.last().is_some_and(|c: &u8| *c != b' ') {
                    out.push(b' ');
                    at.push(k + 1);
                }
            } else {
                out.push(b);
                at.push(k + 1);
            }
        }
    }
    (out, at)
}

fn contains(hay: &[u8], needle: &str) -> bool {
    hay.windows(needle.len()).any(|w| w == needle.as_bytes())
}

fn word_start(t: &[u8], i: usize) -> bool {
    i == 0 || !t[i - 1].is_ascii_alphanumeric()
}

/// Where a line number starts in `t` at i, if one does: "line 860", "lines 860-1040", "l. 860", "ll. 860".
fn line_number_at(t: &[u8], i: usize) -> Option<usize> {
    if !word_start(t, i) {
        return None;
    }
    let mut j = if t[i..].starts_with(b"lines") {
        i + 5
    } else if t[i..].starts_with(b"line") {
        i + 4
    } else if t[i..].starts_with(b"ll.") {
        i + 3
    } else if t[i..].starts_with(b"l.") {
        i + 2
    } else {
        return None;
    };
    while j < t.len() && matches!(t[j], b' ' | b':' | b'#' | b'~') {
        j += 1;
    }
    (j < t.len() && t[j].is_ascii_digit()).then_some(j)
}

/// One citation by line number or file name: the source line it starts on and the folded phrase around it.
#[derive(Debug, PartialEq)]
struct Find {
    line: usize,
    kind: &'static str,
    phrase: String,
}

/// Every citation of a reference document by line number or by file name in `text`.
fn finds(text: &str) -> Vec<Find> {
    let (t, at) = fold(text);
    let phrase = |a: usize, b: usize| {
        let (a, b) = (a.saturating_sub(40), (b + 40).min(t.len()));
        String::from_utf8_lossy(&t[a..b]).trim().to_string()
    };
    let heads = seed_heads();
    let mut out = Vec::new();
    for i in 0..t.len() {
        if let Some(j) = line_number_at(&t, i) {
            let near = &t[i.saturating_sub(NEAR)..(j + NEAR).min(t.len())];
            if REFERENCES.iter().any(|r| contains(near, r)) {
                out.push(Find { line: at[i], kind: "by line number", phrase: phrase(i, j) });
            }
        }
        if heads.iter().any(|h| t[i..].starts_with(h.as_bytes())) && word_start(&t, i) {
            out.push(Find { line: at[i], kind: "by file name", phrase: phrase(i, i + 20) });
        }
    }
    out
}

/// Every citation by line number or file name in the committed text files under `root`, as `path:line: ...`
/// lines. It fails (Err) when git does not list the files, when it lists none or no README.md, or when a listed
/// file cannot be read: a check that cannot read its input is no pass.
fn scan(root: &Path) -> Result<Vec<String>, String> {
    let o = Command::new("git")
        .args(["ls-files", "-z"])
        .current_dir(root)
        .output()
        .map_err(|e| format!("git ls-files in {}: {e}; the citation check needs git", root.display()))?;
    if !o.status.success() {
        return Err(format!(
            "git ls-files in {} exited {}: {}; run the check in a clone",
            root.display(),
            o.status,
            String::from_utf8_lossy(&o.stderr).trim()
        ));
    }
    let files: Vec<String> =
        String::from_utf8_lossy(&o.stdout).split('\0').filter(|s| !s.is_empty()).map(String::from).collect();
    if !files.iter().any(|f| f == "README.md") {
        return Err(format!(
            "git ls-files in {} lists {} files and no README.md: not the project's tree",
            root.display(),
            files.len()
        ));
    }
    let mut out = Vec::new();
    for f in &files {
        let bytes = std::fs::read(root.join(f)).map_err(|e| format!("{f}: {e}; a listed file must be readable"))?;
        if bytes.contains(&0) {
            continue; // a binary file holds no prose
        }
        for x in finds(&String::from_utf8_lossy(&bytes)) {
            out.push(format!("{f}:{}: citation {}: \"{}\"", x.line, x.kind, x.phrase));
        }
    }
    Ok(out)
}

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

#[test]
fn a_line_number_split_across_a_line_break_is_a_citation() {
    let md = format!("the loop (Allan thesis {}\n{}-1040) and more", "lines", "860");
    let f = finds(&md);
    assert_eq!(f.len(), 1, "{f:?}");
    assert_eq!((f[0].line, f[0].kind), (1, "by line number"), "{f:?}");
    // a Rust comment: the leader of the next line is dropped before the lines are joined
    let rs = format!("//! the loop (Allan thesis {}\n//!    {}-1040)\nfn x() {{}}\n", "lines", "860");
    assert_eq!(finds(&rs).len(), 1, "{:?}", finds(&rs));
    // the same on one line, and the other spellings
    for s in [["thesis ", "line", " 2716"], ["Toifl 2005, ", "l.", " 12"], ["Razavi 2018 ", "ll.", " 3-9"]] {
        let t = s.concat();
        assert_eq!(finds(&t).len(), 1, "{t}: {:?}", finds(&t));
    }
}

#[test]
fn a_file_name_is_a_citation() {
    for name in seed_files() {
        let t = format!("as in\n{name}.txt, the loop");
        let f = finds(&t);
        assert_eq!(f.len(), 1, "{t}: {f:?}");
        assert_eq!((f[0].line, f[0].kind), (2, "by file name"));
    }
    // shortened, and as a path
    let t = format!("see ../shared/seeds/{}-thesis.txt", "allan-2009");
    assert_eq!(finds(&t).len(), 1, "{t}");
}

#[test]
fn a_title_and_section_is_no_citation_by_line() {
    for t in [
        "the loop (Allan thesis, section 4.2) and its\nfilter (Toifl 2005, section III)",
        "Allan thesis,\nsection 4.5.1; Razavi 2018, \"The delay-locked loop\"",
        // a line number with no reference document near: a file's own line, not a citation
        ["speccheck prints the verdict on li", "ne 3 of its report"].concat().as_str(),
    ] {
        assert_eq!(finds(t), vec![], "{t}");
    }
    // the window: a reference document's name wholly within NEAR characters of the number ties it, one character
    // further does not; before the number and after it
    let before = |k: usize| format!("thesis {}{} 12", "x".repeat(k), [" li", "ne"].concat());
    let after = |k: usize| format!("{} 12 {} thesis", ["li", "ne"].concat(), "x".repeat(k));
    assert_eq!(finds(&before(NEAR - 8)).len(), 1, "{}", before(NEAR - 8));
    assert_eq!(finds(&before(NEAR - 7)), vec![], "{}", before(NEAR - 7));
    assert_eq!(finds(&after(NEAR - 10)).len(), 1, "{}", after(NEAR - 10));
    assert_eq!(finds(&after(NEAR - 9)), vec![], "{}", after(NEAR - 9));
}

#[test]
fn a_tree_that_git_does_not_list_fails_the_check() {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join("citations-nogit");
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    // not a repository of its own: git lists nothing of it (inside the worktree) or fails (outside)
    let e = scan(&d).unwrap_err();
    assert!(e.contains("git ls-files in"), "{e}");
}

#[test]
fn a_planted_tree_is_read_whole() {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join("citations-tree");
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(d.join("docs")).unwrap();
    std::fs::write(d.join("README.md"), format!("The model (thesis {}\n{} 860-1040).\n", "lines", "")).unwrap();
    std::fs::write(d.join("docs/a.md"), format!("From {}.txt.\n", seed_files()[1])).unwrap();
    std::fs::write(d.join("b.rs"), "//! Allan thesis, section 4.2\n").unwrap();
    std::fs::write(d.join("c.bin"), [&b"\0thesis li"[..], b"ne 5"].concat()).unwrap();
    let git = |args: &[&str]| assert!(Command::new("git").args(args).current_dir(&d).status().unwrap().success());
    git(&["init", "-q"]);
    git(&["add", "."]);
    let f = scan(&d).unwrap();
    assert_eq!(f.len(), 2, "{f:?}");
    assert!(
        f[0].starts_with("README.md:1: citation by line number")
            && f[1].starts_with("docs/a.md:1: citation by file name"),
        "{f:?}"
    );
    // a file git lists that is gone: the check cannot read it, so it fails
    std::fs::remove_file(d.join("b.rs")).unwrap();
    assert!(scan(&d).unwrap_err().contains("b.rs"));
}

#[test]
fn no_committed_file_cites_a_reference_by_line_number_or_file_name() {
    let f = scan(&root()).unwrap_or_else(|e| panic!("{e}"));
    assert!(
        f.is_empty(),
        "{} citation(s) by line number or file name; cite by title and section (\"Allan thesis, section 4.2\"):\n{}",
        f.len(),
        f.join("\n")
    );
}
