# The damage tests/lvs_damage.sh plants in a copy of a block's schematic, chosen from the netlist alone (no block is
# named here). Three modes, each on a SPICE netlist (`+` continuation lines joined):
#  mode=pick   SCHEMATIC KITLIB: the first transistor, in the order the top cell's hierarchy is flattened, that no
#              other device could be merged with: no other transistor of its model, gate and bulk shares a source or
#              drain net with any flat copy of it (netgen adds the widths of parallel devices before it compares, and
#              the lengths of series ones, so a twin would halve the damage). The schematic's own cells come first;
#              a cell it uses and does not define is read from KITLIB (the digital block is all kit cells). Prints
#              `<cell> <instance> <W as written> own|kit`; exit 1 when no transistor qualifies.
#  mode=scale  NETLIST with cell=, inst=, scale=: the netlist with that instance's W (in that cell) times scale,
#              written with its unit suffix (w=650000u -> w=659750u); exit 1 unless exactly one W was changed.
#  mode=swap   NETLIST with top=, a=, b=: the netlist with ports a and b swapped in the .subckt line of top (written
#              on one line); exit 1 unless both were found there once.
#  mode=cell   KITLIB with cell=: that cell's definition, `.subckt` to `.ends`.
#  mode=fpick  SCHEMATIC: the widest multi-finger transistor of the schematic's own cells: the device line of largest
#              W x m among those with m >= 2 (the first of equals); prints `<cell> <instance> <W> <m>`; exit 1 when
#              no device line has m >= 2.
#  mode=split  NETLIST with cell=, inst=, scale=: that device's m fingers written as m-1 fingers (the line as it
#              was) and one finger `<inst>_f` of W x scale (m left out), so that one finger alone moves; exit 1
#              unless exactly one line was split.
function flush() { if (cur != "") statement(cur); cur = "" }
function master(f, n,   i) { for (i = n; i > 1; i--) if (f[i] !~ /=/) return i; return 0 }
function statement(s,   f, n) {
  n = split(s, f, " ")
  if (tolower(f[1]) == ".subckt") {
    c = f[2]
    if (file == 2 && (c in def)) { c = ""; return }   # the schematic's own definition stands
    def[c] = 1; src[c] = file == 1 ? "own" : "kit"; np[c] = n - 2
    for (i = 3; i <= n; i++) pin[c, i - 2] = f[i]
    return
  }
  if (tolower(f[1]) == ".ends") { c = ""; return }
  if (c != "" && f[1] ~ /^[Xx]/) line[c, ++ne[c]] = s
}
function net(x, d, path) { return ((d, x) in map) ? map[d, x] : path "/" x }
function param(f, n, k,   i) { for (i = 1; i <= n; i++) if (tolower(f[i]) ~ "^" k "=") return substr(f[i], length(k) + 2); return "" }
function expand(cc, path, d,   j, f, n, mi, m, k) {
  for (j = 1; j <= ne[cc]; j++) {
    n = split(line[cc, j], f, " ")
    mi = master(f, n); m = f[mi]
    if (m in def) {
      if (mi - 2 != np[m]) continue
      for (k = 1; k <= np[m]; k++) map[d + 1, pin[m, k]] = net(f[k + 1], d, path)
      expand(m, path "/" f[1], d + 1)
      for (k = 1; k <= np[m]; k++) delete map[d + 1, pin[m, k]]
      continue
    }
    # a transistor: four nets (drain gate source bulk), a kit device model, a W and an L
    if (mi != 6 || m !~ /^sky130_fd_pr__.*fet/ || param(f, n, "w") == "" || param(f, n, "l") == "") continue
    nf++
    id[nf] = cc SUBSEP f[1]; mod[nf] = m; dn[nf] = net(f[2], d, path); gn[nf] = net(f[3], d, path)
    sn[nf] = net(f[4], d, path); bn[nf] = net(f[5], d, path); wv[nf] = param(f, n, "w")
    if (!(id[nf] in seen)) { seen[id[nf]] = 1; order[++no] = id[nf] }
  }
}
function twin(i, j) {
  return mod[i] == mod[j] && gn[i] == gn[j] && bn[i] == bn[j] &&
    (dn[i] == dn[j] || dn[i] == sn[j] || sn[i] == dn[j] || sn[i] == sn[j])
}
mode == "pick" && FNR == 1 { flush(); file++; c = "" }
mode == "pick" && /^\+/ { cur = cur " " substr($0, 2); next }
mode == "pick" { flush(); cur = $0; next }
# scale: one W in one cell
mode == "scale" && tolower($1) == ".subckt" { in_cell = ($2 == cell) }
mode == "scale" && tolower($1) == ".ends" { in_cell = 0 }
mode == "scale" && in_cell && $1 == inst {
  for (i = 2; i <= NF; i++) if (tolower($i) ~ /^w=/) {
    v = substr($i, 3)
    if (!match(v, /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?/)) continue
    num = substr(v, 1, RLENGTH); suf = substr(v, RLENGTH + 1)
    $i = substr($i, 1, 2) sprintf("%.6g", num * scale) suf; changed++
  }
}
mode == "scale" { print; next }
# fpick: the widest multi-finger device line of the schematic's own cells (the compiler writes one line a device)
mode == "fpick" && tolower($1) == ".subckt" { fcell = $2; next }
mode == "fpick" && tolower($1) == ".ends" { fcell = ""; next }
mode == "fpick" && fcell != "" && $1 ~ /^[Xx]/ {
  fm = 0; fw = ""
  for (i = 2; i <= NF; i++) { if (tolower($i) ~ /^m=/) fm = substr($i, 3) + 0; if (tolower($i) ~ /^w=/) fw = substr($i, 3) }
  if (fm >= 2 && fw ~ /^[0-9.]+$/ && $0 ~ /sky130_fd_pr__[a-z0-9_]*fet/ && (best == "" || fw * fm > best)) {
    best = fw * fm; pick = fcell " " $1 " " fw " " fm
  }
  next
}
# split: one finger of one device line apart from the rest
mode == "split" && tolower($1) == ".subckt" { in_cell = ($2 == cell) }
mode == "split" && tolower($1) == ".ends" { in_cell = 0 }
mode == "split" && in_cell && $1 == inst {
  fm = 0
  for (i = 2; i <= NF; i++) if (tolower($i) ~ /^m=/) { fm = substr($i, 3) + 0; mi = i }
  if (fm < 2) { print "lvs_damage.awk: " inst " in " cell " has no m of 2 or more" > "/dev/stderr"; exit 1 }
  one = $0
  $mi = "m=" (fm - 1)
  if (fm - 1 == 1) { $mi = ""; $0 = $0; $1 = $1 }
  print
  n = split(one, f, " ")
  s = inst "_f"
  for (i = 2; i <= n; i++) {
    if (tolower(f[i]) ~ /^m=/) continue
    if (tolower(f[i]) ~ /^w=/) { v = substr(f[i], 3); f[i] = substr(f[i], 1, 2) sprintf("%.6g", v * scale) }
    s = s " " f[i]
  }
  print s
  split_n++
  next
}
mode == "split" { print; next }
# swap: two ports of one .subckt line
mode == "swap" && tolower($1) == ".subckt" && $2 == top { hold = $0; on = 1; next }
mode == "swap" && on && /^\+/ { hold = hold " " substr($0, 2); next }
mode == "swap" && on { emit(); on = 0 }
mode == "swap" { print; next }
function emit(   f, n, i, na, nb) {
  n = split(hold, f, " ")
  for (i = 3; i <= n; i++) { if (f[i] == a) { f[i] = b; na++ } else if (f[i] == b) { f[i] = a; nb++ } }
  if (na == 1 && nb == 1) swapped++
  s = f[1]; for (i = 2; i <= n; i++) s = s " " f[i]
  print s
}
# cell: one definition
mode == "cell" && tolower($1) == ".subckt" && $2 == cell { out = 1 }
mode == "cell" && out { print; found = 1 }
mode == "cell" && out && tolower($1) == ".ends" { out = 0 }
END {
  if (mode == "swap") { if (on) emit(); if (swapped != 1) { print "lvs_damage.awk: ports " a " and " b " not both in the .subckt line of " top > "/dev/stderr"; exit 1 } }
  if (mode == "scale" && changed != 1) { print "lvs_damage.awk: " changed + 0 " W changed for " inst " in " cell " (want 1)" > "/dev/stderr"; exit 1 }
  if (mode == "cell" && !found) { print "lvs_damage.awk: no cell " cell > "/dev/stderr"; exit 1 }
  if (mode == "fpick") { if (pick == "") { print "lvs_damage.awk: no device line with m >= 2" > "/dev/stderr"; exit 1 }; print pick; exit 0 }
  if (mode == "split" && split_n != 1) { print "lvs_damage.awk: " split_n + 0 " lines split for " inst " in " cell " (want 1)" > "/dev/stderr"; exit 1 }
  if (mode != "pick") exit 0
  flush()
  if (!(top in def)) { print "lvs_damage.awk: no subcircuit " top > "/dev/stderr"; exit 1 }
  for (k = 1; k <= np[top]; k++) map[0, pin[top, k]] = pin[top, k]
  expand(top, "", 0)
  for (i = 1; i <= nf; i++) for (j = 1; j <= nf; j++) if (id[i] != id[j] && twin(i, j)) has_twin[id[i]] = 1
  for (k = 1; k <= no; k++) if (!(order[k] in has_twin)) {
    split(order[k], p, SUBSEP)
    for (i = 1; i <= nf; i++) if (id[i] == order[k]) { w = wv[i]; break }
    print p[1], p[2], w, src[p[1]]
    exit 0
  }
  print "lvs_damage.awk: no transistor of " top " without a twin" > "/dev/stderr"
  exit 1
}
