# Magic extraction of one GDS top cell, flat, with capacitance (area, fringe and coupling) and no resistance: the
# C-only view of study/nodec, each coupling capacitor written once (signoff/magic_ext.tcl's R+C mode runs extresist,
# which also adds every coupling capacitor of a node it splits to that node's ground capacitance: README here).
# env: GDS (absolute path), TOP (cell name), OUT (SPICE file to write). Run in a folder of your own.
set gds $::env(GDS)
set top $::env(TOP)
set out $::env(OUT)
locking disable
gds read $gds
load $top
select top cell
expand
# flatten into a fresh cell, as signoff/magic_ext.tcl does (hierarchical C extraction gave a negative capacitor)
flatten ${top}_flat
load ${top}_flat
cellname delete $top
cellname rename ${top}_flat $top
load $top
select top cell
extract do local
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice -o $out
puts "magic_cext: $top -> $out"
quit -noprompt
