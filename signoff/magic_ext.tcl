# Magic extraction of one GDS top cell, flattened first (hierarchical C extraction gave a negative capacitor).
# env: GDS (absolute path), TOP (cell name), OUT (SPICE file to write), MODE (lvs: devices only | pex: R and C |
# pexc: C with coupling, no wire R)
# Run in a folder of your own (extract do local keeps .ext files out of the kit's folders).
set gds $::env(GDS)
set top $::env(TOP)
set out $::env(OUT)
set mode $::env(MODE)
# no file locks: the kit's cell views are only read, and two Magic runs at once (two blocks, two streams of CI)
# read the same ones; a lock makes the second open them read-only and say so in its log, which the caller fails
locking disable
gds read $gds
load $top
select top cell
expand
# flatten into a fresh cell, drop the hierarchy, and give the flat cell the top's name
flatten ${top}_flat
load ${top}_flat
cellname delete $top
cellname rename ${top}_flat $top
load $top
select top cell
extract do local
if {$mode eq "pex"} {
    extract do capacitance
    extract do coupling
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
} elseif {$mode eq "pexc"} {
    # capacitance with coupling and no wire resistance: extresist (pex) adds each coupling capacitor of a node it
    # splits to that node's ground capacitance too, while ext2spice still writes the coupling capacitor (Magic issue
    # 550, open): for a block whose wires carry microamps, the wires' R is nothing and that double count is not
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
} else {
    extract no capacitance
    extract no coupling
    extract no resistance
    extract all
    ext2spice lvs
}
ext2spice subcircuit top on
ext2spice -o $out
puts "magic_ext: $top ($mode) -> $out"
quit -noprompt
