# A block's port declaration (<top>.ports: ccpc writes it from the top cell's declared ports; docs/INTERFACES.md),
# read strictly: prints the port names in declared order, one a line.
# Each line is a comment (`#`) or `<position> <name> <direction> <use>`: positions 1, 2, 3, ... in order, each name
# once, direction input, output or inout, use signal, analog, power, ground or clock. Any other line, or a file
# with no port, is an error (exit 2, one line on stderr naming the file and the line): a declaration that cannot be
# read holds nothing.
# usage: awk -f signoff/ports.awk TOP.ports
function bad(why) { printf "ports.awk: %s line %d: %s: %s\n", FILENAME, FNR, why, $0 > "/dev/stderr"; failed = 1; exit 2 }
/^#/ { next }
{
  if (NF != 4) bad("want `<position> <name> <direction> <use>`")
  if ($1 != n + 1) bad("position " $1 " where " (n + 1) " comes next")
  if ($2 !~ /^[A-Za-z_][A-Za-z0-9_\[\]<>.]*$/) bad("port name " $2 " is not a net name")
  if ($2 in seen) bad("port " $2 " is declared twice")
  if ($3 !~ /^(input|output|inout)$/) bad("direction " $3 " is not input, output or inout")
  if ($4 !~ /^(signal|analog|power|ground|clock)$/) bad("use " $4 " is not signal, analog, power, ground or clock")
  seen[$2] = 1; name[++n] = $2
}
END {
  if (failed) exit 2
  if (n == 0) { printf "ports.awk: %s declares no port\n", FILENAME > "/dev/stderr"; exit 2 }
  for (i = 1; i <= n; i++) print name[i]
}
