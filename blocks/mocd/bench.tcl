# blocks/mocd/bench.tcl -- benchmark (not a test) of issue 5 item 5: wall time
# of the full 512-point mocd_sweep in ONE ngspice load against one ngspice
# process per code point, measured side by side in one run.
#
#   tclsh blocks/mocd/bench.tcl ?-points K? ?-corner tt_1.5_27?
#
# Side 1: the bench template with CODES all, SIGN both (256 codes x 2 signs,
# one model load, one process).  Side 2: K code points (default 16, spread
# over the codes and both signs; -points 512 does every one), each its own
# ngspice process with the same template (CODES = that code, SIGN = that
# sign, ENDS 0 so the deck solves exactly one point), run one after another
# like side 1.  If K < 512 the per-point total is K's measured mean times
# 512 and the line says so.  Both sides run on the same machine in the same
# invocation; decks and logs go to build/runs/bench_mocd-*.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]
package require ksc

proc run1 {dir name text map} {
    set deck [file join $dir $name.sp]
    set fh [open $deck w]; puts -nonewline $fh [ksc::deck::fill $text $map]; close $fh
    set t0 [::tcl::clock::milliseconds]
    catch {exec sh -c "cd '$dir' && ngspice -b '$deck' > '$name.log' 2>&1"}
    set dt [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
    set fh [open [file join $dir $name.log]]; set log [read $fh]; close $fh
    if {![string match *KSC_DONE* $log]} { error "ngspice run $name did not finish (see [file join $dir $name.log])" }
    return $dt
}

set o [ksc::opts $argv {-points -corner}]
set K [expr {[dict exists $o -points] ? [dict get $o -points] : 16}]
set corner [expr {[dict exists $o -corner] ? [dict get $o -corner] : "tt_1.5_27"}]
if {![string is integer -strict $K] || $K < 1 || $K > 512} { puts stderr "bad -points '$K'; valid: 1..512"; exit 2 }
lassign [ksc::corner::parse $corner] p v t
ksc::need ngspice
set text [ksc::deck::slurp [ksc::benchfile mocd_sweep]]
set dir [ksc::rundir bench_mocd]
set map [dict create LIB [ksc::deck::libline $p 0] DUT ".include \"[file join $here mocd.spice]\"" \
             CORNER $p TEMP $t VDD $v SHORT 0 MC 0 RUNS 1 SEED 1 RUNDIR $dir BENCH mocd_sweep \
             VIEW sch ROOT [ksc::root] CODES all SIGN both ENDS 1]
set tone [run1 $dir one_load $text $map]
puts [format "one load, 512 points:           %8.2f s" $tone]

set tper 0.0
for {set k 0} {$k < $K} {incr k} {
    # spread the K points over codes and signs
    set idx [expr {$K == 512 ? $k : int($k * 512.0 / $K)}]
    set code [expr {$idx / 2}]
    set sg [expr {$idx % 2 ? "s1" : "s0"}]
    dict set map CODES [format %02X $code]
    dict set map SIGN $sg
    dict set map ENDS 0
    set tper [expr {$tper + [run1 $dir pt_$k $text $map]}]
}
set mean [expr {$tper / $K}]
set total [expr {$mean * 512}]
if {$K < 512} {
    puts [format "one process per point, %3d run: %8.2f s (mean %.2f s) -> 512 points: %.0f s (mean x 512)" $K $tper $mean $total]
} else {
    puts [format "one process per point, 512 run: %8.2f s" $total]
}
catch {exec ngspice -v} vv
set ver ngspice
regexp {ngspice-[0-9]+} $vv ver
puts [format "ratio (per-point / one load):    %8.1f x   (%s, %s, run folder %s)" \
          [expr {$total / $tone}] $corner $ver $dir]
