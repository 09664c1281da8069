# Magic full-deck DRC of one GDS top cell.
# env: GDS (absolute path), TOP (cell name), REPORT (file to write: one line per error box, then `errors N`)
# Run from a folder of your own: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# A check that cannot run writes no report and prints `magic_drc: cannot check: WHY` (signoff/drc_magic.sh reads
# it, and Magic's log besides): Magic itself would check an empty stand-in and find it clean.
set gds $::env(GDS)
set top $::env(TOP)
set report $::env(REPORT)
proc cannot {why} {
    puts "magic_drc: cannot check: $why"
    quit -noprompt
}
# no file locks: the kit's cell views are only read, and two Magic runs at once (two blocks, two streams of CI)
# read the same ones; a lock makes the second open them read-only and say so in its log, which the caller fails
locking disable
gds read $gds
# `load` of a name the file does not hold creates a new, empty cell
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    cannot "$gds holds no cell $top"
}
load $top
# `expand` and `drc check` cover the box: a cell placed by reference is a 1x1 stand-in until it is read from the
# kit, so the top's extent is taken again once expanded
select top cell
expand
select top cell
# a cell placed by reference that neither the file nor the kit's libraries hold stays a flagged, empty stand-in
foreach c [cellname list allcells] {
    if {$c eq "(UNNAMED)"} { continue }
    set flags [cellname flags $c]
    if {[lsearch -exact $flags available] < 0 || [lsearch -exact $flags not-found] >= 0} {
        cannot "cell $c, placed by reference, is in neither $gds nor the kit's libraries"
    }
}
select area
set held [what -list]
select clear
if {[llength [join $held]] == 0} {
    cannot "cell $top in $gds is empty (no paint, no label, no cell placed)"
}
# drc(fast), the magicrc's default, has no tap or latch-up rules
drc style drc(full)
drc check
drc catchup
set count 0
set fh [open $report w]
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        puts $fh "$why :: $b"
        incr count
    }
}
puts $fh "errors $count"
close $fh
puts "magic_drc: $top errors $count"
quit -noprompt
