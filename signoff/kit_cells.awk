# The kit's cells a schematic uses and does not define itself, as the kit's SPICE library writes them (each from its
# `.subckt` to its `.ends`, and the cells those use in turn), for netgen to read in one file with the schematic: a
# schematic's own definition of a cell is the one compared, as in any SPICE deck.
# usage: awk -v prefix=sky130_fd_sc_hd__ -f signoff/kit_cells.awk SCHEMATIC KITLIB > cells.spice
# Prints nothing for a schematic that uses no cell named `prefix*`. Exit 2 with one line on stderr when a used cell
# is in neither file.
# one logical line a statement: a `+` line continues the one before
function flush() {
  if (cur == "") return
  statement(cur)
  cur = ""
}
function statement(s,   f, n, i, m) {
  n = split(s, f, " ")
  if (tolower(f[1]) == ".subckt") {
    cell = f[2]
    if (file == 1) own[cell] = 1
    else { kit[cell] = 1; korder[++nk] = cell }
    return
  }
  if (tolower(f[1]) == ".ends") { cell = ""; return }
  if (f[1] !~ /^[Xx]/) return
  # the instance's master: its last field that is not a parameter
  m = ""
  for (i = n; i > 1; i--) if (f[i] !~ /=/) { m = f[i]; break }
  if (index(m, prefix) != 1) return
  if (file == 1) { if (!(m in used)) { used[m] = 1; uorder[++nu] = m } }
  else if (cell != "") { nkuse[cell]++; kuse[cell, nkuse[cell]] = m }
}
FNR == 1 { flush(); file++; cell = "" }
file == 2 { text[++nl] = $0; lcell[nl] = kcell }
/^\+/ { cur = cur " " substr($0, 2); next }
{ flush(); cur = $0 }
file == 2 && tolower($1) == ".subckt" { kcell = $2; lcell[nl] = kcell }
file == 2 && tolower($1) == ".ends" { kcell = "" }
END {
  flush()
  # the closure: every used cell not defined in the schematic, and what the kit's cells use in turn
  for (i = 1; i <= nu; i++) want(uorder[i])
  if (missing != "") {
    printf "kit_cells.awk: %s uses %s, defined neither there nor in %s\n", ARGV[1], missing, ARGV[2] > "/dev/stderr"
    exit 2
  }
  for (i = 1; i <= nl; i++) if (lcell[i] in need) print text[i]
}
function want(c,   j) {
  if ((c in own) || (c in need)) return
  if (!(c in kit)) { missing = missing (missing == "" ? "" : ", ") c; return }
  need[c] = 1
  for (j = 1; j <= nkuse[c]; j++) want(kuse[c, j])
}
