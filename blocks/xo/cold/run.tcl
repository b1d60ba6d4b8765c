# run.tcl -- the xo cold start, once, by hand (long run, not CI):
#   tclsh blocks/xo/cold/run.tcl ?CORNER? ?SEED? ?AF? ?TSTOP? ?VIEW?
# Fills xo_cold.sp like the driver fills a bench and runs it with the driver's runall.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require ksc
set defaults {tt_1.5_27 9.1u 0.911m 0.5m sch}
lassign [concat $argv [lrange $defaults [llength $argv] end]] c seed af tstop view
lassign [ksc::corner::parse $c] p v t
set d [ksc::rundir xo_cold]
set map [dict create LIB [ksc::deck::libline $p] DUT ".include \"[ksc::deck::dutfile xo $view]\"" \
    TEMP $t VDD $v ROOT $root SEED $seed AF $af TSTOP $tstop]
set deck [file join $d xo_cold.sp]
set fh [open $deck w]; puts -nonewline $fh [ksc::deck::fill [ksc::deck::slurp [file join $root blocks xo cold xo_cold.sp]] $map]; close $fh
puts "xo_cold: $c $view seed $seed af $af tstop $tstop -> $d"
ksc::deck::runall [list [list $d xo_cold.sp]]
foreach l [split [ksc::deck::slurp [file join $d ngspice.log]] \n] {
    if {[regexp {^(x_\w+|t90|p1|p2)\s*=|^env:} $l]} { puts $l }
}
