//! Reads the kit's Makefile variables (VDD, CORNERS, TEMP_<corner>, MODELS, optional RC_<corner>) and compares
//! them with the table's [conditions], so the benches run at the conditions the table claims.

use crate::Error;
use crate::spec::Conditions;
use std::collections::BTreeMap;
use std::path::Path;

/// Simple variable assignments (`=`, `:=`, `::=`, `?=`, `+=`, with `export`/`override`); rules, recipes and
/// target-specific variables are skipped. Continuation lines are joined, comments dropped.
pub fn parse(text: &str) -> BTreeMap<String, String> {
    let mut vars = BTreeMap::new();
    let mut logical = Vec::new();
    let mut cur = String::new();
    for raw in text.lines() {
        if cur.is_empty() && raw.starts_with('\t') {
            continue; // recipe line
        }
        match raw.strip_suffix('\\') {
            Some(head) => {
                cur.push_str(head);
                cur.push(' ');
            }
            None => {
                cur.push_str(raw);
                logical.push(std::mem::take(&mut cur));
            }
        }
    }
    logical.push(cur);
    for line in logical {
        let line = line.split('#').next().unwrap_or("");
        let Some(eq) = line.find('=') else { continue };
        let (mut lhs, rhs) = (&line[..eq], line[eq + 1..].trim());
        let mut op = "";
        for o in ["::", ":", "?", "+"] {
            if let Some(l) = lhs.strip_suffix(o) {
                op = o;
                lhs = l;
                break;
            }
        }
        let mut name = lhs.trim();
        for kw in ["export ", "override "] {
            name = name.strip_prefix(kw).map(str::trim).unwrap_or(name);
        }
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '.' || c == '-') {
            continue; // a rule or a target-specific variable
        }
        if op == "+" {
            let v = vars.entry(name.to_string()).or_insert_with(String::new);
            if !v.is_empty() {
                v.push(' ');
            }
            v.push_str(rhs);
        } else if !(op == "?" && vars.contains_key(name)) {
            vars.insert(name.to_string(), rhs.to_string());
        }
    }
    vars
}

/// Expand `$(X)` and `${X}` from the same file; a name it does not define (e.g. PDK_ROOT) stays as written.
pub fn expand(vars: &BTreeMap<String, String>, value: &str) -> String {
    let mut s = value.to_string();
    for _ in 0..16 {
        let mut changed = false;
        for (k, v) in vars {
            for pat in [format!("$({k})"), format!("${{{k}}}")] {
                if s.contains(&pat) {
                    s = s.replace(&pat, v);
                    changed = true;
                }
            }
        }
        if !changed {
            break;
        }
    }
    s
}

pub fn load(path: &Path) -> Result<BTreeMap<String, String>, Error> {
    let text = std::fs::read_to_string(path).map_err(|e| {
        Error::new(path.display(), format!("cannot read ({e})"), "give the path of the kit's top-level Makefile")
    })?;
    Ok(parse(&text))
}

/// Every difference between the Makefile's variables and the table's conditions, one line each (empty = agree).
pub fn compare(cond: &Conditions, vars: &BTreeMap<String, String>) -> Vec<String> {
    let mut out = Vec::new();
    let get = |k: &str| vars.get(k).map(|v| expand(vars, v).trim().to_string());
    let num = |k: &str, want: f64, out: &mut Vec<String>| match get(k) {
        None => out.push(format!("Makefile lacks {k}; fix: add `{k} = {want}`")),
        Some(v) => match v.parse::<f64>() {
            Ok(x) if (x - want).abs() < 1e-9 => {}
            _ => out.push(format!("Makefile {k} = {v}, spec [conditions] gives {want}; fix: make them agree")),
        },
    };
    num("VDD", cond.vdd, &mut out);
    match get("CORNERS") {
        None => out.push(format!("Makefile lacks CORNERS; fix: add `CORNERS = {}`", cond.corners.join(" "))),
        Some(v) => {
            let got: Vec<&str> = v.split_whitespace().collect();
            if got != cond.corners.iter().map(String::as_str).collect::<Vec<_>>() {
                out.push(format!(
                    "Makefile CORNERS = {v}, spec [conditions] gives {}; fix: make them agree",
                    cond.corners.join(" ")
                ));
            }
        }
    }
    for c in &cond.corners {
        num(&format!("TEMP_{c}"), cond.temperature[c], &mut out);
        // RC_<corner> is optional in the Makefile: Magic extracts at one RC corner.
        if let Some(v) = get(&format!("RC_{c}")).filter(|v| *v != cond.rc[c]) {
            out.push(format!("Makefile RC_{c} = {v}, spec [conditions.rc] gives {}; fix: make them agree", cond.rc[c]));
        }
    }
    match get("MODELS") {
        None => out
            .push(format!("Makefile lacks MODELS; fix: add `MODELS = $(PDK_ROOT)/sky130A/libs.tech/{}`", cond.models)),
        Some(v) if v == cond.models || v.ends_with(&format!("/{}", cond.models)) => {}
        Some(v) => {
            out.push(format!("Makefile MODELS = {v}, spec [conditions] gives {}; fix: make them agree", cond.models))
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn assignments_rules_and_recipes() {
        let v = parse(
            "# c\nVDD = 1.2 # supply\nA := x\nB ?= y\nB ?= z\nC = a \\\n  b\nC += c\nexport D = 4\n\
             all: foo\n\techo X = 3\nfoo: E = 5\nTEMP_ss=85\n",
        );
        assert_eq!(v["VDD"], "1.2");
        assert_eq!(v["A"], "x");
        assert_eq!(v["B"], "y");
        assert_eq!(v["C"].split_whitespace().collect::<Vec<_>>(), ["a", "b", "c"]);
        assert_eq!(v["D"], "4");
        assert_eq!(v["TEMP_ss"], "85");
        assert!(!v.contains_key("X") && !v.contains_key("E") && !v.contains_key("foo: E"));
    }

    #[test]
    fn expands_known_names_only() {
        let v = parse("LIB = libs.tech\nMODELS = $(PDK_ROOT)/sky130A/${LIB}/combined/sky130.lib.spice\n");
        assert_eq!(expand(&v, &v["MODELS"]), "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice");
    }
}
