# tests/all.tcl -- run every tests/*.test in its own tclsh (so one crashing
# file cannot hide another's results) and print "N passed, N failed".
# check.test runs first: it runs `ksc check`, the one place where the
# project's figures are simulated; the other files read its rows.
# Each file is a stage whose wall time is printed; at the end come the
# verdict's summary and the whole unmet list, one line an entry, then the
# last line.  When check.test ran, an unexpected FAIL or a stale entry in
# that final verdict counts as one failure.  A file that ends without tcltest's summary line counts as one
# failure.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set env(TCLLIBPATH) [file join $root lib]
set files [lsort [glob -directory $here *.test]]
set first [file join $here check.test]
set files [linsert [lsearch -all -inline -not -exact $files $first] 0 $first]
if {[llength $argv]} {
    set files [lmap f $files {expr {[file rootname [file tail $f]] in $argv ? $f : [continue]}}]
}
set P 0; set F 0
set times {}
set T0 [::tcl::clock::milliseconds]
foreach f $files {
    set t0 [::tcl::clock::milliseconds]
    set rc [catch {exec [info nameofexecutable] $f -verbose e 2>@1} out]
    set dt [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr P $p; incr F $fl
        # nothing may be skipped: a skipped test counts as failed
        if {$s} { incr F $s }
        puts [format "-- %s: %d passed, %d failed, %d skipped (%.1f s)" [file tail $f] $p $fl $s $dt]
    } else {
        incr F
        puts "-- [file tail $f]: no tcltest summary (crashed?), counted as 1 failed"
    }
    lappend times [file tail $f] $dt
    flush stdout
}
puts "== stage wall times"
foreach {f dt} $times { puts [format "   %-16s %7.1f s" $f $dt] }
puts [format "   %-16s %7.1f s" total [expr {([::tcl::clock::milliseconds] - $T0) / 1000.0}]]
# the verdict over this run's rows and the whole unmet list
lappend auto_path [file join $root lib]
if {[catch {
    package require ksc
    set res [ksc::unmet::judge [ksc::unmet::readresults] [ksc::unmet::plan]]
    puts [ksc::unmet::summary $res]
    ksc::unmet::printlist $res
    # after every file has run, check's rows must still stand: a test that
    # overwrote one (or an entry gone stale) fails the run
    if {$first in $files} {
        foreach r [dict get $res fail] {
            lassign $r name id corner value
            puts "verdict after all tests: unexpected FAIL $id [lindex [ksc::unmet::nameview $name] 1] $corner: $value ($name)"
        }
        foreach e [dict get $res stale] { puts "verdict after all tests: STALE [dict get $e id] [dict get $e view]" }
        if {[llength [dict get $res fail]] || [llength [dict get $res stale]]} { incr F }
    }
} err]} {
    puts "verdict: $err"
    incr F
}
puts "$P passed, $F failed"
# exit 0: the verdict is the last line, so that `make test` ends on it
exit 0
