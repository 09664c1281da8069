# The ports of one subcircuit of a SPICE netlist, in the order its `.subckt` line gives them (continuation lines
# joined), one a line. Exit 2 with one line on stderr when the netlist defines `top` not once, or with no port.
# usage: awk -v top=TOP -f signoff/subckt_ports.awk NETLIST
tolower($1) == ".subckt" && $2 == top { defs++; on = 1; for (i = 3; i <= NF; i++) port[++n] = $i; next }
on && $1 == "+" { for (i = 2; i <= NF; i++) port[++n] = $i; next }
on && /^\+/ { sub(/^\+/, ""); for (i = 1; i <= NF; i++) port[++n] = $i; next }
{ on = 0 }
END {
  if (defs != 1) { printf "subckt_ports.awk: %s defines subcircuit %s %d times (want once)\n", FILENAME, top, defs > "/dev/stderr"; exit 2 }
  if (n == 0) { printf "subckt_ports.awk: subcircuit %s in %s has no port\n", top, FILENAME > "/dev/stderr"; exit 2 }
  for (i = 1; i <= n; i++) print port[i]
}
