# Parasitic reduction of an extracted SPICE netlist: every resistor below RMIN ohm is shorted (its two nodes
# become one) and capacitors left between one node and itself are dropped. The time constant of a shorted resistor
# with the tens of fF a node carries is under the simulator's time step, so the waveforms stay what they were and
# the simulation loses thousands of nodes. Port and labelled nets keep their names (a shorted pair takes the
# shorter name, so `r0` wins over `r0.t3`).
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
  for (i = 1; i <= NR; i++) {
    if (i in shorted) continue
    $0 = line[i]
    if ($1 ~ /^[RC]/) {
      a = find($2); b = find($3)
      if (a == b) continue
      $2 = a; $3 = b
      print; continue
    }
    if ($1 ~ /^X/) {
      # devices: every node field before the model name
      for (f = 2; f <= NF && $f !~ /^sky130_/; f++) $f = find($f)
      print; continue
    }
    print line[i]
  }
}
