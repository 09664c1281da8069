# Parasitic reduction of an extracted SPICE netlist: every resistor below RMIN ohm is shorted (its two nodes
# become one) and capacitors left between one node and itself are dropped. The time constant of a shorted resistor
# with the tens of fF a node carries is under the simulator's time step, so the waveforms stay what they were and
# the simulation loses thousands of nodes. Port and labelled nets keep their names (a shorted pair takes the
# shorter name, so `r0` wins over `r0.t3`). What is then in parallel is merged, as the schematic writes it: the
# capacitors between one pair of nodes into one (their sum), the drawn copies of one device (same model, nodes, W
# and L) into one device with m (junction areas and perimeters their mean a copy).
# usage: awk -v RMIN=200 -f signoff/pex_reduce.awk in.spice > out.spice
function find(x) { while (x in parent && parent[x] != x) x = parent[x]; return x }
function better(a, b) { return (length(a) < length(b) || (length(a) == length(b) && a < b)) }
function join(a, b,   ra, rb) {
  ra = find(a); rb = find(b)
  if (ra == rb) return
  if (better(ra, rb)) parent[rb] = ra; else parent[ra] = rb
}
function num(v,   m) {
  m = 1
  if (v ~ /[fF]$/) { m = 1e-15; sub(/[fF]$/, "", v) }
  else if (v ~ /[pP]$/) { m = 1e-12; sub(/[pP]$/, "", v) }
  else if (v ~ /[kK]$/) { m = 1e3; sub(/[kK]$/, "", v) }
  return v * m
}
BEGIN { if (RMIN == "") RMIN = 200 }
{ line[NR] = $0 }
/^R/ && num($4) < RMIN { join($2, $3); shorted[NR] = 1 }
END {
  if (RMIN + 0 == 0) { for (i = 1; i <= NR; i++) print line[i]; exit }
  nd = 0; nc = 0
  for (i = 1; i <= NR; i++) {
    if (i in shorted) continue
    $0 = line[i]
    if ($1 ~ /^R/) {
      a = find($2); b = find($3)
      if (a == b) continue
      $2 = a; $3 = b
      print; continue
    }
    if ($1 ~ /^C/) {
      a = find($2); b = find($3)
      if (a == b) continue
      if (b < a) { t = a; a = b; b = t }
      k = a SUBSEP b
      if (!(k in cval)) { corder[++nc] = k; cname[k] = $1 }
      cval[k] += num($4)
      continue
    }
    if ($1 ~ /^X/) {
      # devices: every node field before the model name (the kit's sky130_fd_pr__ prefix: a net may start with
      # sky130_ too, e.g. one named after a kit cell's pin); the key leaves out the junction geometry
      key = ""
      for (f = 2; f <= NF && $f !~ /^sky130_fd_pr__/; f++) { $f = find($f); key = key " " $f }
      key = key " " $f
      delete one
      for (g = f + 1; g <= NF; g++) {
        split($g, kv, "=")
        if (kv[1] ~ /^(ad|as|pd|ps)$/) one[kv[1]] = kv[2]
        else key = key " " $g
      }
      for (p in one) geo[key, p] += one[p]
      if (!(key in dm)) { dorder[++nd] = key; dname[key] = $1 }
      dm[key]++
      continue
    }
    if ($1 == ".ends") {
      for (j = 1; j <= nd; j++) {
        k = dorder[j]; m = dm[k]
        out = dname[k] k
        for (q = 1; q <= 4; q++) { p = substr("adaspdps", 2 * q - 1, 2); if ((k, p) in geo) out = out " " p "=" geo[k, p] / m }
        if (m > 1) out = out " m=" m
        print out
      }
      for (j = 1; j <= nc; j++) { k = corder[j]; split(k, ab, SUBSEP); printf "%s %s %s %.6gf\n", cname[k], ab[1], ab[2], cval[k] * 1e15 }
      nd = 0; nc = 0; delete dm; delete geo; delete cval
    }
    print line[i]
  }
}
