# tests/all.tcl -- run every tests/*.test in its own tclsh (so one crashing
# file cannot hide another's results) and print "N passed, N failed".
# A file that ends without tcltest's summary line counts as one failure.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set env(TCLLIBPATH) [file join $root lib]
set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap f $files {expr {[file rootname [file tail $f]] in $argv ? $f : [continue]}}]
}
set P 0; set F 0
foreach f $files {
    set t0 [::tcl::clock::milliseconds]
    set rc [catch {exec [info nameofexecutable] $f -verbose e 2>@1} out]
    set dt [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr P $p; incr F $fl
        puts [format "-- %s: %d passed, %d failed, %d skipped (%.1f s)" [file tail $f] $p $fl $s $dt]
    } else {
        incr F
        puts "-- [file tail $f]: no tcltest summary (crashed?), counted as 1 failed"
    }
}
puts "$P passed, $F failed"
# exit 0: the verdict is the last line, so that `make test` ends on it
exit 0
