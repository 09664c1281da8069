# netgen's LVS report (netgen 1.5) read for its errors: prints `<property errors> <pin errors>`.
# usage: awk -f signoff/netgen_errors.awk lvs_report.txt
# - a property error is one line `<device> circuit1: <value> circuit2: <value>` under a device's property table,
#   or `Property X in circuit1 has no matching property in circuit2`;
# - a pin error is one row of a "Subcircuit pins:" table marked `**Mismatch**`, `(no pin, node is X)` or
#   `(no matching pin)`.
# Should netgen word them otherwise, its summary lines ("with property errors", "failed pin matching") still
# count as one error each, so a new format can never read as clean.
/^ *[^ ]+ circuit1: .* circuit2: / || /^Property .* has no matching property in circuit[12]/ { prop++ }
/with property errors|^Property errors were found/ { said_prop = 1 }
/^Subcircuit pins:/ { table = 1; next }
table == 1 && /^-+\|-+$/ { table = 2; next }
table == 2 && /^-+$/ { table = 0; next }
table == 2 && /\*\*Mismatch\*\*|\(no pin|\(no matching pin\)/ { pins++ }
/failed pin matching/ { said_pins = 1 }
END {
  if (said_prop && !prop) prop = 1
  if (said_pins && !pins) pins = 1
  print prop + 0, pins + 0
}
