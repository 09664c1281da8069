# Black-box declarations of the kit's sc_hd cells for Yosys (tests/logic/equiv.sh), derived at run time from the
# kit's own files, never copied into the repository: the port ORDER of each cell's .subckt line in the kit's SPICE
# (libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, the order netgen and ccpc's SPICE use, so write_spice
# writes each instance's nets in it) and each port's DIRECTION from the kit's Verilog black boxes
# (verilog/sky130_fd_sc_hd__blackbox_pp.v, so Yosys's `check` knows drivers from loads).
# usage: awk -v cells="sky130_fd_sc_hd__inv_4 ..." -f blackbox.awk BLACKBOX_PP.v SC_HD.spice > cells_bb.v
BEGIN {
  n = split(cells, want, " ")
  if (n == 0) { print "blackbox.awk: no cell named (-v cells=...)" > "/dev/stderr"; exit 2 }
  for (i = 1; i <= n; i++) need[want[i]] = 1
}
FNR == 1 { file++ }
file == 1 && $1 == "module" { m = $2; sub(/\(.*/, "", m); inmod = (m in need) }
file == 1 && inmod && ($1 == "input" || $1 == "output" || $1 == "inout") { p = $2; sub(/;.*/, "", p); dir[m, p] = $1 }
file == 1 && $1 == "endmodule" { inmod = 0 }
file == 2 && tolower($1) == ".subckt" && ($2 in need) { order[$2] = $0 }
END {
  if (n == 0) exit 2
  for (i = 1; i <= n; i++) {
    c = want[i]
    if (!(c in order)) { print "blackbox.awk: " c " has no .subckt in " ARGV[2] > "/dev/stderr"; exit 1 }
    k = split(order[c], f, " ")
    ports = ""; decl = ""
    for (j = 3; j <= k; j++) {
      if (!((c, f[j]) in dir)) { print "blackbox.awk: " c " pin " f[j] " has no direction in " ARGV[1] > "/dev/stderr"; exit 1 }
      ports = ports (j > 3 ? ", " : "") f[j]
      decl = decl "    " dir[c, f[j]] " " f[j] ";\n"
    }
    printf "(* blackbox *)\nmodule %s (%s);\n%sendmodule\n", c, ports, decl
  }
}
