# Magic full-deck DRC of one GDS top cell.
# env: GDS (absolute path), TOP (cell name), REPORT (file to write: one line per error box, then `errors N`)
# Run from a folder of your own: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
set gds $::env(GDS)
set top $::env(TOP)
set report $::env(REPORT)
gds read $gds
load $top
select top cell
expand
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
