# biasvcm.test -- the two reference blocks, blocks/bias (constant-gm beta
# multiplier with start-up) and blocks/vcm (VDD/3 divider), signed off as
# stand-alone layouts: their rows (bias_dc, vcm_dc) at the ci corners on the
# schematic and on the R+C extracted layout, zero Magic and KLayout DRC
# errors, unique LVS matches, and planted faults on COPIES under build/runs:
#   vcm:  divider unit R3A lengthened 28 -> 35 um in the layout
#         -> LVS property error, and the extracted netlist fails vcm_ratio_pct
#   bias: RS1 (first of the two series n-diffusion resistors) lengthened
#         46 -> 80 um in the layout
#         -> LVS property error, and the extracted netlist fails bias_iref_ua
#   bias: start-up device MS1 left out of the layout -> LVS fails, and the
#         start-up row (from the zero-current state) fails on its extraction
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc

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
# value and status of row ID at CORNER in the results NAME (in DIR, default
# the project's results folder)
proc ::bvtest::get {name id corner {dir ""}} {
    if {$dir eq ""} { set dir [file join $::root build results] }
    ksc::fault::row $name $id $corner $dir
}
# statuses of every row of NAME -> sorted unique list, and the row count
proc ::bvtest::statuses {name} {
    set f [file join $::root build results $name.tsv]
    set s {}
    foreach l [lrange [split [string trim [slurp $f]] \n] 1 end] { lappend s [lindex [split $l \t] 7] }
    list [llength $s] [lsort -unique $s]
}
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

foreach {b bench ids} {bias bias_dc {bias_iref_ua bias_start_ua} vcm vcm_dc {vcm_v vcm_ratio_pct}} {
    test biasvcm-sim-$b {schematic, ci corners: every row of the block passes} -body {
        list [ksc::verb::sim $bench -corners ci] [::bvtest::statuses $bench]
    } -output {*} -match glob -result {0 {6 PASS}}

    test biasvcm-pex-$b {R+C extracted layout, ci corners: every row of the block passes} -body {
        list [ksc::verb::sim $bench -corners ci -view pex] [::bvtest::statuses ${bench}_pex]
    } -output {*} -match glob -result {0 {6 PASS}}

    test biasvcm-drc-$b {layout: zero Magic drc(full) and KLayout sky130A_mr.drc errors} -body {
        lrange [ksc::phys::drcblock $b] 0 1
    } -output {*} -match glob -result {0 0}

    test biasvcm-lvs-$b {layout: unique LVS match, pins and sizes} -body {
        set r [ksc::phys::lvsblock $b]
        list [dict get $r ok] [dict get $r reason]
    } -output {*} -match glob -result {1 {circuits match uniquely}}
}

test biasvcm-fault-vcm-1 {vcm unit R3A lengthened 28 -> 35 um in a layout copy: LVS property error} -body {
    set r [::bvtest::missize vcm R3A 35 vcm_dc]
    list [dict get $r caught] [dict get $r property_errors]
} -output {*} -match glob -result {1 1}

test biasvcm-fault-vcm-2 {the lengthened unit's extracted netlist fails vcm_ratio_pct} -body {
    set r [::bvtest::missize vcm R3A 35 vcm_dc]
    lassign [::bvtest::get vcm_dc_lay vcm_ratio_pct tt_1.5_27 [dict get $r dir]] v st
    list $st [expr {[string is double -strict $v] && $v > 1}]
} -output {*} -match glob -result {FAIL 1}

test biasvcm-fault-bias-1 {bias RS1 lengthened 46 -> 80 um in a layout copy: LVS property error} -body {
    set r [::bvtest::missize bias RS1 80 bias_dc]
    list [dict get $r caught] [dict get $r property_errors]
} -output {*} -match glob -result {1 1}

test biasvcm-fault-bias-2 {the lengthened RS1's extracted netlist fails bias_iref_ua (current too low)} -body {
    set r [::bvtest::missize bias RS1 80 bias_dc]
    lassign [::bvtest::get bias_dc_lay bias_iref_ua tt_1.5_27 [dict get $r dir]] v st
    list $st [expr {[string is double -strict $v] && $v < 8}]
} -output {*} -match glob -result {FAIL 1}

test biasvcm-fault-bias-3 {bias start-up MS1 left out of a layout copy: LVS fails} -body {
    set d [ksc::rundir fault_nostart_bias]
    set t [::bvtest::slurp [file join $root blocks bias layout.tcl]]
    set n [regsub -line {^set DROP \{\}$} $t {set DROP {MS1}} t]
    set copy [file join $d layout.tcl]
    set fh [open $copy w]; puts -nonewline $fh $t; close $fh
    ksc::phys::layout bias [file join $d lay] $copy
    set net [ksc::phys::extract [file join $d lay] bias lay 0]
    set r [ksc::phys::lvs $net [ksc::phys::schematic bias] bias]
    set ::bvtest::nostart [list $net [file join $d lay]]
    list $n [dict get $r ok] [expr {[dict get $r badelements] > 0}]
} -output {*} -match glob -result {1 0 1}

test biasvcm-fault-bias-4 {without MS1 the extracted netlist stays in the zero-current state: bias_start_ua fails} -body {
    lassign $::bvtest::nostart net d
    ::bvtest::simon bias_dc $net $d
    lassign [::bvtest::get bias_dc_lay bias_start_ua tt_1.5_27 $d] v st
    list $st [expr {[string is double -strict $v] && $v < 1}]
} -output {*} -match glob -result {FAIL 1}

cleanupTests
