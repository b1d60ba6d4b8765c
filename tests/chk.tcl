# tests/chk.tcl -- helpers the block tests share to read the rows and run
# folders that `ksc check` (tests/check.test) wrote in this run.  Sourced by
# the .test files (not a test file itself).
namespace eval ::chk {}
proc ::chk::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc ::chk::need {name} {
    set f [file join [ksc::resultsdir] $name.tsv]
    if {![file exists $f]} { error "$f is missing: tests/check.test (ksc check) did not write it" }
    return $f
}
# rows of NAME -> list of {id corner value status note}
proc ::chk::rows {name} {
    lmap l [lrange [split [string trim [slurp [need $name]]] \n] 1 end] {
        set x [split $l \t]
        list [lindex $x 0] [lindex $x 1] [lindex $x 2] [lindex $x 7] [lindex $x 8]
    }
}
# one row -> {value status note}
proc ::chk::row {name id corner} {
    foreach r [rows $name] {
        if {[lindex $r 0] eq $id && [lindex $r 1] eq $corner} { return [lrange $r 2 4] }
    }
    error "no row $id at $corner in [need $name]: tests/check.test (ksc check) did not write it"
}
proc ::chk::val {name id corner} { lindex [row $name $id $corner] 0 }
# status under the unmet list: PASS, UNMET (FAIL listed in spec/unmet.tcl) or FAIL
proc ::chk::st {name id corner} { row $name $id $corner; ksc::unmet::rowstatus $name $id $corner }
# every row of NAME -> {count {its statuses under the unmet list, sorted, unique}}
proc ::chk::statuses {name} {
    set s [lmap r [rows $name] { ksc::unmet::rowstatus $name [lindex $r 0] [lindex $r 1] }]
    list [llength $s] [lsort -unique $s]
}
# the planned rows of BLOCK (ksc::unmet::plan) that are neither PASS nor UNMET ({} = fine)
proc ::chk::bad {block} {
    set out [ksc::unmet::blockbad $block]
    foreach b $out { if {[lindex $b 3] eq "missing"} { need [lindex $b 0] } }
    return $out
}
# The verdict a physical or layout-check row would get: the one gate.
proc ::chk::gate {id value} { ksc::spec::judge [dict get [ksc::spec::get $id] limit] $value }
# check's layout folder of BLOCK (named by its drc_BLOCK row), under build/runs
proc ::chk::physdir {block} {
    set note [lindex [row drc_$block drc_magic_errors $block] 2]
    set d [file join [ksc::root] build runs [file tail [file dirname $note]]]
    if {![string match check_$block-* [file tail $d]] || ![file isdirectory $d]} {
        error "check's layout folder of $block not under build/runs (drc_$block names '$note')"
    }
    return $d
}
# check's run folder of BENCH on VIEW (sch pexc pex): the run of check's
# process (the pid in its layout folder's name) whose tt deck includes the
# view's netlist (sch: blocks/B/B.spice with the tt models, not tt_mm)
proc ::chk::benchrun {bench view} {
    set block [ksc::benchblock $bench]
    set pd [file tail [physdir $block]]
    regexp {(\d+)-(\d+)$} $pd -> pid seq
    set dut [expr {$view eq "sch" ? "/blocks/$block/$block.spice" : "/$pd/${block}_$view.spice"}]
    set hit {}
    foreach d [glob -nocomplain -type d -directory [file join [ksc::root] build runs] $bench-*-$pid-*] {
        set f [file join $d tt_1.5_27 $bench.sp]
        if {![regexp {(\d+)$} $d -> s] || $s <= $seq || ![file exists $f]} continue
        set inc 0; set tt 0
        foreach l [split [slurp $f] \n] {
            if {[string match ".include \"*$dut\"" $l]} { set inc 1 }
            if {[string match {.lib "*" tt} [string trim $l]]} { set tt 1 }
        }
        if {$inc && $tt} { lappend hit $d }
    }
    if {[llength $hit] != 1} {
        error "check's $view run of $bench: [llength $hit] run folders under build/runs (expected 1)"
    }
    return [lindex $hit 0]
}
# the netlist check's VIEW run of BENCH simulated -> {path nR nC}
proc ::chk::viewnet {bench view} {
    benchrun $bench $view
    set block [ksc::benchblock $bench]
    set f [file join [physdir $block] ${block}_$view.spice]
    list $f {*}[ksc::phys::pexstats $f]
}
# A scratch copy of the driver and the design under build/runs (bin, lib,
# spec, blocks, tests/fixtures): a verb run from it writes into the copy's
# own build/, never over the rows check wrote in this run.  -> its root
proc ::chk::tree {tag} {
    set root [ksc::root]
    set d [ksc::rundir tree_$tag]
    foreach p {bin lib spec blocks} { file copy [file join $root $p] $d }
    file mkdir [file join $d tests]
    file copy [file join $root tests fixtures] [file join $d tests]
    return $d
}
