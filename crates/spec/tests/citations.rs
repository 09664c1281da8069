//! A reference document is cited by title and section ("Allan thesis, section 4.2"; docs/RULES.md), never by line
//! number or by file name. The check reads every committed text file (git ls-files) whole: each line's comment
//! leader is dropped and white space folded, so a citation a line break splits (the word on one line, its number
//! on the next) is one phrase to it. A line number counts as a citation when a reference document is named within
//! `NEAR` characters of it; a file name counts wherever it stands. The check knows the reference files by the form
//! INDEX.md gives them, an author's name, a dash and a year (the head every file name and its shortenings keep),
//! never by the names themselves, so that no file of the project spells one out.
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

/// The reference documents' authors (lower case): a file name starts with one, a dash and a four-digit year.
const AUTHORS: [&str; 3] = ["allan", "toifl", "razavi"];

/// Whether a reference file's name starts in `t` at i: an author at a word's start, a dash, four digits and a
/// dash or a dot (the name going on, or its extension).
fn file_name_at(t: &[u8], i: usize) -> bool {
    word_start(t, i)
        && AUTHORS.iter().any(|a| {
            let r = &t[i..];
            let n = a.len();
            r.starts_with(a.as_bytes())
                && r.len() > n + 5
                && r[n] == b'-'
                && r[n + 1..n + 5].iter().all(u8::is_ascii_digit)
                && matches!(r[n + 5], b'-' | b'.')
        })
}

/// A name in the reference files' form, built from its pieces (the tests' planted cases).
fn planted_name(author: &str, year: u32, rest: &str) -> String {
    format!("{author}-{year}{rest}")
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

/// Where a line number starts in `t` at i, if one does: "line 12", "lines 12-14", "l. 12", "ll. 12".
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
    let mut out = Vec::new();
    for i in 0..t.len() {
        if let Some(j) = line_number_at(&t, i) {
            let near = &t[i.saturating_sub(NEAR)..(j + NEAR).min(t.len())];
            if REFERENCES.iter().any(|r| contains(near, r)) {
                out.push(Find { line: at[i], kind: "by line number", phrase: phrase(i, j) });
            }
        }
        if file_name_at(&t, i) {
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
    let md = format!("the loop (Allan {} {}\n{}-{}) and more", "thesis", "lines", 86, 104);
    let f = finds(&md);
    assert_eq!(f.len(), 1, "{f:?}");
    assert_eq!((f[0].line, f[0].kind), (1, "by line number"), "{f:?}");
    // a Rust comment: the leader of the next line is dropped before the lines are joined
    let rs = format!("//! the loop (Allan {} {}\n//!    {}-{})\nfn x() {{}}\n", "thesis", "lines", 86, 104);
    assert_eq!(finds(&rs).len(), 1, "{:?}", finds(&rs));
    // the same on one line, and the other spellings
    for s in [["thesis ", "line", " 27"], ["Toifl 2005, ", "l.", " 12"], ["Razavi 2018 ", "ll.", " 3-9"]] {
        let t = s.concat();
        assert_eq!(finds(&t).len(), 1, "{t}: {:?}", finds(&t));
    }
}

#[test]
fn a_file_name_is_a_citation() {
    // each author's form, whole (a name going on after the year) and shortened to its head and extension
    for (a, y) in AUTHORS.iter().zip([2009, 2005, 2018]) {
        for name in [planted_name(a, y, "-some-title.txt"), planted_name(a, y, ".txt")] {
            let t = format!("as in\n{name}, the loop");
            let f = finds(&t);
            assert_eq!(f.len(), 1, "{t}: {f:?}");
            assert_eq!((f[0].line, f[0].kind), (2, "by file name"));
        }
    }
    // as a path
    let t = format!("see ../shared/seeds/{}", planted_name("allan", 2009, "-x.txt"));
    assert_eq!(finds(&t).len(), 1, "{t}");
    // not a file name: an author and a year as prose cites them, a year of other digits, a name inside a word
    for t in [
        "Allan thesis, section 4.2; Toifl 2005, section III".to_string(),
        planted_name("allan", 200, "-x"),
        format!("x{}", planted_name("toifl", 2005, "-x")),
    ] {
        assert_eq!(finds(&t), vec![], "{t}");
    }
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
    std::fs::write(d.join("README.md"), format!("The model ({} {}\n {}-{}).\n", "thesis", "lines", 86, 104)).unwrap();
    std::fs::write(d.join("docs/a.md"), format!("From {}.\n", planted_name("toifl", 2005, "-x.txt"))).unwrap();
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
