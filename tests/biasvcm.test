# biasvcm.test -- the two reference blocks, blocks/bias (constant-gm beta
# multiplier with start-up) and blocks/vcm (VDD/3 divider), signed off as
# stand-alone layouts.  The intact blocks are not simulated, laid out or
# checked here: tests/check.test runs `ksc check` first, and these tests
# assert on the rows it wrote to build/results: bias_dc and vcm_dc at the ci
# corners on the schematic and on the C and R+C extracted layout (all PASS),
# drc_B (zero Magic and KLayout errors), lvs_B (unique match), and that the
# extracted rows came from check's own extracted netlists.
# Planted faults on COPIES under build/runs (different layouts and netlists,
# so not reruns; their rows go to the fault's own run folder):
#   vcm:  divider unit R3A lengthened 28 -> 35 um in the layout
#         -> LVS property error (lvs_match FAILs), and the extracted netlist
#            fails vcm_ratio_pct
#   bias: RS1 (first of the two series n-diffusion resistors) lengthened
#         46 -> 80 um in the layout
#         -> LVS property error (lvs_match FAILs), and the extracted netlist
#            fails bias_iref_ua
#   bias: start-up device MS1 left out of the layout -> LVS fails, and the
#         start-up row (from the zero-current state) fails on its extraction
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc

# ---- check's rows.  tests/check.test runs `ksc check` first: its rows are
# in build/results (ksc::resultsdir), its layouts, netlists and bench runs
# under build/runs.  A missing table is an error naming check.test.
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

namespace eval ::bvtest {
    variable memo
    array set memo {}
}
proc ::bvtest::once {key script} {
    variable memo
    if {![info exists memo($key)]} {
        set memo($key) [list [catch {uplevel #0 $script} r] $r]
    }
    lassign $memo($key) code r
    if {$code} { error $r }
    return $r
}
proc ::bvtest::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# value and status of row ID at CORNER in the results NAME of a fault's DIR
proc ::bvtest::get {name id corner dir} { ksc::fault::row $name $id $corner $dir }
# Run BENCH at tt on the netlist NET (view lay).  The faulty results go to
# DIR/BENCH_lay.tsv, not to build/results (they are not the project's figures).
proc ::bvtest::simon {bench net dir} {
    rename ::ksc::deck::dutfile ::bvtest::_dutfile
    proc ::ksc::deck::dutfile {b v} [list return $net]
    set keep [::ksc::resultsdir]
    ::ksc::resultsdir $dir
    try {
        ::ksc::verb::sim $bench -corner tt -view lay
    } finally {
        ::ksc::resultsdir $keep
        rename ::ksc::deck::dutfile {}
        rename ::bvtest::_dutfile ::ksc::deck::dutfile
    }
}
# A planted missize fault (ksc::fault::missize: layout.tcl copied with one
# `set L(INST) L` line changed), LVS'd, then BENCH on its extracted netlist.
proc ::bvtest::missize {block inst l bench} {
    once missize_$block [list ::bvtest::missize_run $block $inst $l $bench]
}
proc ::bvtest::missize_run {block inst l bench} {
    set r [::ksc::fault::missize $block $inst $l]
    set net [::ksc::phys::extract [dict get $r dir] $block lay 0]
    simon $bench $net [dict get $r dir]
    return $r
}

# ---- the intact blocks: check's rows
foreach {b bench} {bias bias_dc vcm vcm_dc} {
    test biasvcm-rows-$b "every planned row of $b (ci on sch, pexc, pex; DRC, LVS) is PASS or on the unmet list" -body {
        ::chk::bad $b
    } -result {}

    test biasvcm-sim-$b "schematic, ci corners: every row of $bench PASSes (check's $bench.tsv)" -body {
        ::chk::statuses $bench
    } -result {6 PASS}

    test biasvcm-pexc-$b "C extracted layout, ci corners: every row of $bench PASSes (check's ${bench}_pexc.tsv)" -body {
        ::chk::statuses ${bench}_pexc
    } -result {6 PASS}

    test biasvcm-pex-$b "R+C extracted layout, ci corners: every row of $bench PASSes (check's ${bench}_pex.tsv)" -body {
        ::chk::statuses ${bench}_pex
    } -result {6 PASS}

    test biasvcm-views-$b "check's extracted runs of $bench simulated its own extracted netlists (C only; R and C)" -body {
        lassign [::chk::viewnet $bench pexc] - rc cc
        lassign [::chk::viewnet $bench pex] - rr cr
        list [expr {$rc == 0 && $cc > 0}] [expr {$rr > 0 && $cr > 0}]
    } -result {1 1}

    test biasvcm-drc-$b "layout: zero Magic drc(full) and KLayout sky130A_mr.drc errors (check's drc_$b.tsv)" -body {
        list [lrange [::chk::row drc_$b drc_magic_errors $b] 0 1] [lrange [::chk::row drc_$b drc_klayout_errors $b] 0 1]
    } -result {{0 PASS} {0 PASS}}

    test biasvcm-lvs-$b "layout: unique LVS match, pins and sizes (check's lvs_$b.tsv)" -body {
        lrange [::chk::row lvs_$b lvs_match $b] 0 1
    } -result {1 PASS}
}

# ---- planted faults on copies
test biasvcm-fault-vcm-1 {vcm unit R3A lengthened 28 -> 35 um in a layout copy: LVS property error, lvs_match FAILs} -body {
    set r [::bvtest::missize vcm R3A 35 vcm_dc]
    list [dict get $r caught] [dict get $r property_errors] [::chk::gate lvs_match [dict get $r ok]]
} -output {*} -match glob -result {1 1 FAIL}

test biasvcm-fault-vcm-2 {the lengthened unit's extracted netlist fails vcm_ratio_pct} -body {
    set r [::bvtest::missize vcm R3A 35 vcm_dc]
    lassign [::bvtest::get vcm_dc_lay vcm_ratio_pct tt_1.5_27 [dict get $r dir]] v st
    list $st [expr {[string is double -strict $v] && $v > 1}]
} -output {*} -match glob -result {FAIL 1}

test biasvcm-fault-bias-1 {bias RS1 lengthened 46 -> 80 um in a layout copy: LVS property error, lvs_match FAILs} -body {
    set r [::bvtest::missize bias RS1 80 bias_dc]
    list [dict get $r caught] [dict get $r property_errors] [::chk::gate lvs_match [dict get $r ok]]
} -output {*} -match glob -result {1 1 FAIL}

test biasvcm-fault-bias-2 {the lengthened RS1's extracted netlist fails bias_iref_ua (current too low)} -body {
    set r [::bvtest::missize bias RS1 80 bias_dc]
    lassign [::bvtest::get bias_dc_lay bias_iref_ua tt_1.5_27 [dict get $r dir]] v st
    list $st [expr {[string is double -strict $v] && $v < 8}]
} -output {*} -match glob -result {FAIL 1}

test biasvcm-fault-bias-3 {bias start-up MS1 left out of a layout copy: LVS fails, lvs_match FAILs} -body {
    set d [ksc::rundir fault_nostart_bias]
    set t [::bvtest::slurp [file join $root blocks bias layout.tcl]]
    set n [regsub -line {^set DROP \{\}$} $t {set DROP {MS1}} t]
    set copy [file join $d layout.tcl]
    set fh [open $copy w]; puts -nonewline $fh $t; close $fh
    ksc::phys::layout bias [file join $d lay] $copy
    set net [ksc::phys::extract [file join $d lay] bias lay 0]
    set r [ksc::phys::lvs $net [ksc::phys::schematic bias] bias]
    set ::bvtest::nostart [list $net [file join $d lay]]
    list $n [dict get $r ok] [expr {[dict get $r badelements] > 0}] [::chk::gate lvs_match [dict get $r ok]]
} -output {*} -match glob -result {1 0 1 FAIL}

test biasvcm-fault-bias-4 {without MS1 the extracted netlist stays in the zero-current state: bias_start_ua fails} -body {
    lassign $::bvtest::nostart net d
    ::bvtest::simon bias_dc $net $d
    lassign [::bvtest::get bias_dc_lay bias_start_ua tt_1.5_27 $d] v st
    list $st [expr {[string is double -strict $v] && $v < 1}]
} -output {*} -match glob -result {FAIL 1}

cleanupTests
