# LVS finger by finger: netgen's setup adds the widths of parallel devices (and the lengths of series ones) before it
# applies its 1 % tolerance, so one finger of an m-finger device can be off by about m x 1 % and match. This holds
# each finger of the block's own devices to a schematic finger of its own instead.
# usage: awk -v top=TOP [-v tol=0.01] -f signoff/fingers.awk SCHEMATIC LAYOUT
#  SCHEMATIC: the compiler's netlist, hierarchical; from .subckt TOP down, each instance of a cell it defines is
#    expanded, each device's and each instance's m multiplied through, into fingers (model, W, L); instances of the
#    kit's standard cells (sky130_fd_sc_hd__*) are not expanded: their devices keep the kit's setup (netgen);
#  LAYOUT: Magic's flat device extraction (one device a drawn finger, W and L in um), .subckt TOP.
# A device is a line X... whose model is sky130_fd_pr__* and which carries w= and l=. The layout's devices that are
# the kit cells' (named by the kit cells' netlists in KITCELLS, read with -v kitcells=FILE, expanded the same way) are
# taken out first, each paired with a layout finger of its model within the tolerance.
# Per model the schematic's and the layout's fingers are sorted by (L, W) and paired in that order; a pair apart on
# W or on L by more than tol of the larger is one error, and so is each finger left without a partner.
# Prints `<errors> <own fingers compared> <kit cell fingers paired>` on stdout and one line a miss on stderr (model, W, L of each side); exit 2
# (no count) when a file is missing or empty, TOP is not defined in it, a device's W or L is not a number, or the
# schematic holds no finger of its own and the layout none either (nothing compared is no result).
function flush() { if (cur != "") statement(cur); cur = "" }
function num(v,   s, x) {
  if (!match(v, /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?/)) return "bad"
  x = substr(v, 1, RLENGTH) + 0; s = tolower(substr(v, RLENGTH + 1))
  # the compiler and Magic write um without a unit; the kit's cell netlists write u under their scale of 1e-6
  # (w=650000u is 0.65 um); any other unit is not read
  if (s == "") return x
  if (s == "u") return x * 1e-6
  return "bad"
}
function param(f, n, k,   i) { for (i = 1; i <= n; i++) if (tolower(f[i]) ~ "^" k "=") return substr(f[i], length(k) + 2); return "" }
function master(f, n,   i) { for (i = n; i > 1; i--) if (f[i] !~ /=/) return i; return 0 }
function statement(s,   f, n) {
  n = split(s, f, " ")
  if (tolower(f[1]) == ".subckt") { c = f[2]; if (!((which, c) in def)) { def[which, c] = 1; ne[which, c] = 0 } else c = ""; return }
  if (tolower(f[1]) == ".ends") { c = ""; return }
  if (c != "" && f[1] ~ /^[Xx]/) line[which, c, ++ne[which, c]] = s
}
# expand cell cc of file w with multiplicity mult into list `into` (s = schematic, k = kit)
function expand(w, cc, mult, into, depth,   j, f, n, mi, m, k, wv, lv) {
  if (depth > 50) { print "fingers.awk: the hierarchy under " cc " is deeper than 50 (a loop?)" > "/dev/stderr"; failed = 1; exit 2 }
  for (j = 1; j <= ne[w, cc]; j++) {
    n = split(line[w, cc, j], f, " ")
    mi = master(f, n); m = f[mi]
    k = param(f, n, "m"); k = (k == "") ? 1 : k + 0
    if (k < 1 || k != int(k)) { print "fingers.awk: " f[1] " in " cc " has m=" param(f, n, "m") ", not a whole count" > "/dev/stderr"; failed = 1; exit 2 }
    # a cell the netlist defines is expanded as its own (a schematic's own copy of a kit cell too), a kit cell it
    # only uses is taken from KITCELLS
    if ((w, m) in def) { expand(w, m, mult * k, into, depth + 1); continue }
    if (m ~ /^sky130_fd_sc_hd__/) { if (into == "s") kitinst[m] += mult * k; continue }
    if (m !~ /^sky130_fd_pr__/) continue
    wv = param(f, n, "w"); lv = param(f, n, "l")
    if (wv == "" || lv == "") continue
    wv = num(wv); lv = num(lv)
    if (wv == "bad" || lv == "bad") { print "fingers.awk: " f[1] " in " cc ": W or L is not a number: " line[w, cc, j] > "/dev/stderr"; failed = 1; exit 2 }
    add(into, m, wv, lv, mult * k)
  }
}
function add(side, m, wv, lv, k,   i) {
  if (!((side, m) in cnt)) { cnt[side, m] = 0; if (!(m in model)) { model[m] = 1; models[++nm] = m } }
  for (i = 0; i < k; i++) { cnt[side, m]++; W[side, m, cnt[side, m]] = wv; L[side, m, cnt[side, m]] = lv }
}
function apart(a, b) { return (a > b ? a - b : b - a) > tol * (a > b ? a : b) + 1e-9 }
# sort side's fingers of model m by (L, W) into order o[]
function order(side, m, o,   n, i, j, t) {
  n = cnt[side, m]
  for (i = 1; i <= n; i++) o[i] = i
  for (i = 2; i <= n; i++) {
    t = o[i]
    for (j = i - 1; j >= 1 && (L[side, m, o[j]] > L[side, m, t] || (L[side, m, o[j]] == L[side, m, t] && W[side, m, o[j]] > W[side, m, t])); j--) o[j + 1] = o[j]
    o[j + 1] = t
  }
  return n
}
FNR == 1 { flush(); which = (FILENAME == kitcells) ? "k" : (++file == 1 ? "s" : "l"); c = "" }
/^\*/ { next }
/^\+/ { cur = cur " " substr($0, 2); next }
{ flush(); cur = $0 }
END {
  if (failed) exit 2
  flush()
  if (tol == "") tol = 0.01
  if (file != 2) { print "fingers.awk: want a schematic and a layout netlist, got " file + 0 " files" > "/dev/stderr"; exit 2 }
  if (!(("s", top) in def)) { print "fingers.awk: the schematic defines no .subckt " top > "/dev/stderr"; exit 2 }
  if (!(("l", top) in def)) { print "fingers.awk: the layout defines no .subckt " top > "/dev/stderr"; exit 2 }
  expand("s", top, 1, "s", 0)
  expand("l", top, 1, "l", 0)
  for (kc in kitinst) {
    if (!(("k", kc) in def)) { print "fingers.awk: the kit cell " kc " is used and not defined in " kitcells > "/dev/stderr"; exit 2 }
    expand("k", kc, kitinst[kc], "k", 0)
  }
  if (cnt_all("s") + cnt_all("l") == 0) { print "fingers.awk: neither netlist holds a device with W and L under " top > "/dev/stderr"; exit 2 }
  # the kit cells' fingers out of the layout: each takes the first unused layout finger of its model within tol
  for (i = 1; i <= nm; i++) {
    m = models[i]
    for (j = 1; j <= cnt["k", m]; j++) {
      for (q = 1; q <= cnt["l", m]; q++)
        if (!(("l", m, q) in used) && !apart(W["k", m, j], W["l", m, q]) && !apart(L["k", m, j], L["l", m, q])) { used["l", m, q] = 1; kit++; break }
      if (q > cnt["l", m]) { err++; printf "fingers.awk: kit cell finger %s W=%g L=%g has no layout finger\n", m, W["k", m, j], L["k", m, j] > "/dev/stderr" }
    }
    # what is left of the layout, then both sides in (L, W) order
    nl = 0
    for (q = 1; q <= cnt["l", m]; q++) if (!(("l", m, q) in used)) { nl++; W["r", m, nl] = W["l", m, q]; L["r", m, nl] = L["l", m, q] }
    cnt["r", m] = nl
    ns = order("s", m, os); nl = order("r", m, ol)
    for (q = 1; q <= (ns > nl ? ns : nl); q++) {
      if (q > ns) { err++; printf "fingers.awk: %s layout finger W=%g L=%g has no schematic finger\n", m, W["r", m, ol[q]], L["r", m, ol[q]] > "/dev/stderr"; continue }
      if (q > nl) { err++; printf "fingers.awk: %s schematic finger W=%g L=%g has no layout finger\n", m, W["s", m, os[q]], L["s", m, os[q]] > "/dev/stderr"; continue }
      compared++
      a = os[q]; b = ol[q]
      if (apart(W["s", m, a], W["r", m, b]) || apart(L["s", m, a], L["r", m, b])) {
        err++
        printf "fingers.awk: %s schematic finger W=%g L=%g against layout finger W=%g L=%g: apart beyond %g\n", m, W["s", m, a], L["s", m, a], W["r", m, b], L["r", m, b], tol > "/dev/stderr"
      }
    }
  }
  print err + 0, compared + 0, kit + 0
}
function cnt_all(side,   i, t) { for (i = 1; i <= nm; i++) t += cnt[side, models[i]]; return t + 0 }
