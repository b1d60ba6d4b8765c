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
source [file join [file dirname [file normalize [info script]]] chk.tcl]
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
