# netgen's LVS report (netgen 1.5) read whole: prints `<match> <property errors> <pin errors>`.
# usage: awk [-v blackbox=REGEX] -f signoff/netgen_errors.awk lvs_report.txt
# - match is 1 when the final result is netgen's "Circuits match uniquely.", no line of it says a cell failed, and
#   no cell was compared as a black box but those `blackbox` names (default ^sky130_fd_pr__, the kit's device
#   models, which netgen always treats so);
# - a property error is one line `<property> circuit1: <value> circuit2: <value>`, or one of netgen's other property
#   mismatch lines (`Property X in circuit1 has no matching property in circuit2`, `... has no (property) match in
#   circuit N.`, `... parallel/series network does not match ...`);
# - a pin error is one row of a "Subcircuit pins:" table marked `**Mismatch**`, `(no pin...)` or `(no matching pin)`;
#   every other row must pair a name with itself. A table ends with its closing rule, or (after a top cell whose nets
#   did not match) with netgen's "Cell pin lists are equivalent." in its place.
# Where the verdict and the counts are read, every line must be one netgen is known to write there, or the report is
# not read at all (exit 2, one line on stderr naming the file, the line and why): the final result section (one
# "Final result:" with its verdict, then netgen's closing lines), each pin table (header, rule, two-column rows,
# closing rule) and each property list. A missing or empty report is not read either. The summary lines ("property
# errors were found", "failed pin matching") count as one error each when nothing else was counted, so a new wording
# of the detail can never read as clean.
function bad(why) {
  printf "netgen_errors.awk: %s line %d: %s: %s\n", FILENAME, FNR, why, $0 > "/dev/stderr"
  failed = 1
  exit 2
}
function is_prop(s) {
  return s ~ /^ *[^ ]+ circuit1: .* circuit2: / || s ~ /^Property .* has no matching property in circuit[12]$/ ||
    s ~ /^Circuit [12] parallel\/series network does not match Circuit [12]$/ ||
    s ~ /^Circuit [12] .* has no (property )?match in circuit [12]\.$/
}
# the final result section: netgen's verdict on the top cell, then the cells with property errors or failed matches
function final_line(s) {
  if (s == "Circuits match uniquely.") { good++; return }
  if (s ~ /^(Netlists do not match|Circuits match uniquely with port errors|Circuits match with [0-9]+ symmetr(y|ies)|Subcell\(s\) failed matching|Top level cell failed pin matching)\.$/) { fails++; return }
  if (s ~ /^Netlists match (uniquely|with [0-9]+ symmetr(y|ies)) with port( and property)? errors\.$/) { fails++; return }
  if (s ~ /^Verify: +(cell .* has no elements and\/or nodes\. +Not checked|no current cell to verify)\.$/) { fails++; return }
  # notes netgen adds to a verdict
  if (s == "Port matching may fail to disambiguate symmetries." || s == "Netlists match uniquely.") return
  if (s ~ /^Netlists match (uniquely|with [0-9]+ symmetr(y|ies)) with property errors\.$/) { said_prop = 1; return }
  if (s == "Property errors were found.") { said_prop = 1; return }
  if (s == "The following cells had property errors:") { said_prop = 1; list = 1; return }
  if (s == "The following subcells failed to match:") { fails++; list = 1; return }
  if (list && s ~ /^ [^ ]+$/) return
  bad("a line netgen's final result section does not hold")
}
{ sub(/\r$/, "") }
fin {
  if ($0 !~ /^ *$/ && $0 != ".") final_line($0)
  next
}
/^Final result:/ {
  fin = 1
  rest = $0
  sub(/^Final result: */, "", rest)
  if (rest != "") final_line(rest)
  next
}
# cells compared as black boxes (netgen names them in these lines)
/black box/ {
  s = $0
  while (match(s, /cell [^ ]+/)) {
    c = substr(s, RSTART + 5, RLENGTH - 5)
    if (c !~ blackbox) boxes++
    s = substr(s, RSTART + RLENGTH)
  }
}
# a property list: a device pair, then its properties apart, until a blank line
plist && /^Subcircuit pins:/ { plist = 0 }
plist {
  if ($0 ~ /^ *$/) { plist = 0; next }
  if ($0 ~ /^.+ vs\. .+:$/) next
  if (is_prop($0)) { prop++; next }
  bad("a line a property list does not hold")
}
/^Netlists match (uniquely|with [0-9]+ symmetr(y|ies)) with (port and )?property errors\.$/ { plist = 1; said_prop = 1; next }
is_prop($0) { prop++; next }
# a pin table: header, rule, rows of two columns, closing rule
/^Subcircuit pins:/ { if (table) bad("a pin table inside a pin table"); table = 1; next }
table == 1 { if ($0 ~ /^Circuit 1: .*\|Circuit 2: /) { table = 2; next }; bad("a pin table without its header") }
table == 2 { if ($0 ~ /^-+\|-+ *$/) { table = 3; next }; bad("a pin table header without its rule") }
table == 3 && /^-+ *$/ { table = 0; tables++; next }
# after a top cell whose nets did not match, netgen 1.5 leaves the table's closing rule out and goes on with this line
# (its mismatched rows are counted above)
table == 3 && /^Cell pin lists are equivalent\.$/ { table = 0; tables++; next }
# a row pairs one name with the same name, or is marked as netgen marks what does not pair
table == 3 {
  if (split($0, side, "|") != 2) bad("a pin table row that is not two columns")
  if ($0 ~ /\*\*Mismatch\*\*|\(no pin|\(no matching pin\)/) { pins++; next }
  l = side[1]; r = side[2]
  gsub(/^ +| +$/, "", l); gsub(/^ +| +$/, "", r)
  if (l == "" || l != r || l ~ / /) bad("a pin table row that pairs no name with itself and is not marked")
  next
}
/failed pin matching/ { said_pins = 1 }
END {
  if (failed) exit 2
  if (NR == 0) { printf "netgen_errors.awk: %s is empty or missing: netgen wrote no report\n", ARGV[1] > "/dev/stderr"; exit 2 }
  if (table) { printf "netgen_errors.awk: %s ends inside a pin table (cut short?)\n", FILENAME > "/dev/stderr"; exit 2 }
  if (plist && !fin) { printf "netgen_errors.awk: %s ends inside a property list (cut short?)\n", FILENAME > "/dev/stderr"; exit 2 }
  if (!fin) { printf "netgen_errors.awk: %s has no \"Final result:\" section (netgen stopped early, or not its report)\n", FILENAME > "/dev/stderr"; exit 2 }
  if (good + fails == 0) { printf "netgen_errors.awk: %s: its final result gives no verdict\n", FILENAME > "/dev/stderr"; exit 2 }
  if (good > 1) { printf "netgen_errors.awk: %s: its final result says \"Circuits match uniquely.\" %d times\n", FILENAME, good > "/dev/stderr"; exit 2 }
  if (said_prop && !prop) prop = 1
  if (said_pins && !pins) pins = 1
  print (good == 1 && fails == 0 && boxes == 0) ? 1 : 0, prop + 0, pins + 0
}
BEGIN { if (blackbox == "") blackbox = "^sky130_fd_pr__" }
