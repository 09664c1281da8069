#!/usr/bin/env bash
# The rules only one of the two DRC decks checks, by name (issue 24, item 3): Magic's full deck (the drc section of
# sky130A.tech, the rules of the drc(full) style: those under no `variants` line or under one naming (full) or *)
# against the KLayout deck as it ran (the categories of a sign-off run's report: every check that deck ran, with
# feol, beol and offgrid on, each named by the rule its message starts with).
# usage: signoff/rules_only_one.sh LYRDB   (a report of signoff/drc_klayout.sh: BUILD/run/<block>__drc_klayout/
# drc_klayout.lyrdb); prints `magic_only RULE` and `klayout_only RULE` lines, sorted, then the counts.
# The names are put in one spelling first: Magic's met1..met5, diff/tap, mcon, nsd, psd are KLayout's m1..m5,
# difftap, ct, nsdm, psdm; a Magic message naming several rules ("licon.9 + psdm.5a", "diff/tap.17,19") counts for
# each, while a rule after a minus only gives the value ("capm.4 - via3.4" is capm.4); KLayout's sub-checks
# ("licon.4_a", "via.1a_b") are their rule's, and its joined names ("m1.3ab") are each rule. A name both decks
# hold may still be checked with other values or on other layers: this compares names only.
# A deck or report that cannot be read, or that yields no rule, fails (exit 1) with one line.
set -euo pipefail
# one order whatever the caller's locale (sort and comm)
export LC_ALL=C
[ $# -eq 1 ] || { echo "rules_only_one.sh: want LYRDB, got $# arguments" >&2; exit 2; }
rep=$1
tech="${PDK_ROOT:?nokit: PDK_ROOT is not set}/sky130A/libs.tech/magic/sky130A.tech"
[ -f "$tech" ] || { echo "nokit: PDK_ROOT=$PDK_ROOT holds no sky130A ($tech missing)" >&2; exit 3; }
[ -s "$rep" ] || { echo "rules_only_one.sh: no KLayout report $rep: run make drc first" >&2; exit 1; }
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
# one spelling: KLayout's prefixes
canon='{ sub(/^met/, "m"); sub(/^diff\/tap\./, "difftap."); sub(/^mcon\./, "ct."); sub(/^nsd\./, "nsdm."); sub(/^psd\./, "psdm."); print }'
awk '
  /^drc$/ { on = 1; act = 1; next }
  on && /^end$/ { done = 1; exit }
  on && /^[ \t]*variants / { act = ($0 ~ /\(full\)/ || $0 ~ /\*/); next }
  on && act {
    s = $0
    while (match(s, /"[^"]*"/)) {
      m = substr(s, RSTART + 1, RLENGTH - 2); s = substr(s, RSTART + RLENGTH)
      if (!match(m, /\([^()]*\)[ \t]*$/)) continue
      g = substr(m, RSTART + 1, RLENGTH - 2)
      sub(/ - .*/, "", g)                  # after a minus: where the value comes from
      n = split(g, part, /[+,]/)
      for (i = 1; i <= n; i++) {
        t = part[i]; gsub(/^[ \t]+|[ \t]+$/, "", t)
        if (t ~ /^[0-9][0-9a-z]*$/ && last != "") { print last "." t; continue }   # "diff/tap.17,19", "nwell.5a, 7"
        if (!match(t, /[A-Za-z][A-Za-z0-9\/]*\.[0-9][0-9a-z]*/)) continue
        r = substr(t, RSTART, RLENGTH)
        last = r; sub(/\.[^.]*$/, "", last)
        if (r ~ /^[a-z]+\/[a-z]+\.[0-9]/ && r !~ /^diff\/tap\./) {   # "denmos/depmos.2", "nsd/psd.5": each
          split(r, ab, "/"); k = ab[2]; sub(/^[^.]*/, "", k); print ab[1] k; print ab[2]; continue
        }
        print r
      }
    }
  }
  END { if (!done) exit 1 }' "$tech" | awk "$canon" | sort -u > "$tmp/magic" \
  || { echo "rules_only_one.sh: $tech has no whole drc section" >&2; exit 1; }
# the report's categories: a <name> then its <description>, whose first word before ':' is the rule
awk '
  /<items>/ { exit }
  /<name>/ { n = $0; sub(/.*<name>/, "", n); sub(/<\/name>.*/, "", n); next }
  /<description>/ && n != "" {
    d = $0; sub(/.*<description>/, "", d); sub(/[ \t]*:.*/, "", d); n = ""
    sub(/^[0-9]+_/, "", d)                 # "791_m1.4"
    sub(/_[a-zA-Z](\/[a-zA-Z])?$/, "", d)  # a sub-check: "licon.4_a", "ct.1_a/b"
    if (d ~ /^[a-z][a-z0-9_]*$/) { print d; next }   # a check the manual numbers not: "nsdm_psdm_overlap"
    if (d !~ /^[a-z0-9]+\.[0-9][0-9a-z]*$/) { print "unread " d; next }
    if (match(d, /[0-9][a-z][a-z]$/)) {   # "m1.3ab": m1.3a and m1.3b
      b = substr(d, 1, length(d) - 2); print b substr(d, length(d) - 1, 1); print b substr(d, length(d), 1)
    } else print d
  }' "$rep" | sort -u > "$tmp/klayout"
if grep -q '^unread ' "$tmp/klayout"; then
  echo "rules_only_one.sh: $rep: a category whose rule this does not read: $(grep -m1 '^unread ' "$tmp/klayout")" >&2
  exit 1
fi
[ -s "$tmp/magic" ] && [ -s "$tmp/klayout" ] || { echo "rules_only_one.sh: no rule read from $tech or $rep" >&2; exit 1; }
comm -23 "$tmp/magic" "$tmp/klayout" | sed 's/^/magic_only /'
comm -13 "$tmp/magic" "$tmp/klayout" | sed 's/^/klayout_only /'
echo "rules: magic $(wc -l < "$tmp/magic"), klayout $(wc -l < "$tmp/klayout"), both $(comm -12 "$tmp/magic" "$tmp/klayout" | wc -l), magic_only $(comm -23 "$tmp/magic" "$tmp/klayout" | wc -l), klayout_only $(comm -13 "$tmp/magic" "$tmp/klayout" | wc -l)"
