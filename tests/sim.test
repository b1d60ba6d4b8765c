# sim.test -- integration: every bench at the ci corners against the spec
# table (the CI check), a fixed-seed Monte Carlo twice, and the V/I figures
# from the extracted netlist.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc tsvrows {name} {
    lrange [split [string trim [slurp [file join $::root build results $name.tsv]]] \n] 1 end
}
proc statuses {name} { lmap r [tsvrows $name] { lindex [split $r \t] 7 } }

test check-1 {every bench, short form, ci corners + short mc: no FAIL row} -body {
    set fails [ksc::verb::check -runs 10 -seed 7]
    set fails
} -output {*} -match glob -result 0

test check-2 {the ci corners are typical and both extremes} -body {
    lsort -unique [lmap r [tsvrows vi_dc] { lindex [split $r \t] 1 }]
} -result {ff_1.65_-40 ss_1.35_85 tt_1.5_27}

test mc-1 {a fixed seed gives the same mismatch draws run to run} -body {
    ksc::verb::mc vi_dc -runs 5 -seed 7
    set a [tsvrows vi_dc_mc]
    ksc::verb::mc vi_dc -runs 5 -seed 7
    set b [tsvrows vi_dc_mc]
    ksc::verb::mc vi_dc -runs 5 -seed 8
    set c [tsvrows vi_dc_mc]
    list [expr {$a eq $b}] [expr {$a ne $c}] [llength $a] [lindex [split [lindex $a 4] \t] 1]
} -output {*} -match glob -result {1 1 5 mc7_4}

test mc-2 {mismatch really draws: the runs differ from each other} -body {
    set vs [lsort -unique [lmap r [tsvrows vi_dc_mc] { lindex [split $r \t] 2 }]]
    expr {[llength $vs] > 1}
} -result 1

test pex-1 {vi_dc from the R+C extracted netlist meets the spec at ci} -body {
    ksc::verb::sim vi_dc -view pex -corners ci
} -output {*} -match glob -result 0

test pex-2 {the extracted run really used an extracted netlist} -body {
    set decks [glob [file join $root build runs vi_dc-* tt_1.5_27 vi_dc.sp]]
    set d [lindex [lsort $decks] end]
    regexp {\.include "([^"]+)"} [slurp $d] -> inc
    list [string match *blocks/vi/vi.spice $inc] [file exists $inc]
} -result {0 1}

test fail-1 {a bench whose DUT does not simulate gives FAIL rows with the log} -setup {
    set keep [ksc::resultsdir]
    ksc::resultsdir [ksc::rundir failtest]
    rename ksc::deck::dutfile _dutfile
    proc ksc::deck::dutfile {b v} {
        set f [file join [ksc::rundir broken] vi.spice]
        set fh [open $f w]
        puts $fh ".subckt vi inp inn outp outn vss\nR1 inp outp 1k\nV1 inp 0 1\nV2 inp 0 2\n.ends"
        close $fh
        return $f
    }
} -body {
    set n [ksc::verb::sim vi_dc -corner tt]
    set rows [lrange [split [string trim [slurp [file join [ksc::resultsdir] vi_dc.tsv]]] \n] 1 end]
    list $n [lsort -unique [lmap r $rows {lindex [split $r \t] 7}]] [string match *ngspice.log* [lindex $rows 0]]
} -cleanup {
    ksc::resultsdir $keep
    rename ksc::deck::dutfile {}
    rename _dutfile ksc::deck::dutfile
} -output {*} -match glob -result {3 FAIL 1}

test sheet-1 {the datasheet lists every spec row, with brief and limit, and the V/I figures measured} -body {
    set f [file join [ksc::rundir sheet] ds.md]
    ksc::verb::sheet -out $f
    set t [slurp $f]
    set miss {}
    foreach r [ksc::spec::rows] { if {[string first "| [dict get $r id] |" $t] < 0} { lappend miss [dict get $r id] } }
    list $miss [regexp {\| vi_gm_us \|[^\n]*\| vi_dc \| [0-9.]+ \|[^\n]*PASS \|} $t]
} -output {*} -match glob -result {{} 1}

cleanupTests
