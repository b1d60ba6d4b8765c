# xo.test -- the 20 MHz Pierce oscillator (blocks/xo): every xo bench at the
# ci corners against the spec table, and the planted fault "crystal
# amplifier width halved" caught by xo_negres_ratio.
#
# Each bench runs here, in this invocation: nothing earlier in build/ is read.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc

namespace eval ::xotest {}
proc ::xotest::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc ::xotest::rows {name} {
    set f [file join [ksc::resultsdir] $name.tsv]
    if {![file exists $f]} { return {} }
    lmap r [lrange [split [string trim [slurp $f]] \n] 1 end] { split $r \t }
}
# -> list of {id corner status} for BENCH at ci, in its short form;
# "-view pex" among ARGS runs it on the R+C netlist extracted fresh here.
proc ::xotest::ci {bench args} { ::xotest::at ci $bench {*}$args }
proc ::xotest::at {corners bench args} {
    ksc::verb::sim $bench -short -corners $corners {*}$args
    set i [lsearch -exact $args -view]
    set name [expr {$i >= 0 && [lindex $args $i+1] ne "sch" ? "${bench}_[lindex $args $i+1]" : $bench}]
    lmap r [rows $name] { list [lindex $r 0] [lindex $r 1] [lindex $r 7] }
}
proc ::xotest::fails {rows} { lmap r $rows { expr {[lindex $r 2] eq "PASS" ? [continue] : $r} } }

# CI cost (2 cores): the transients run one OpenMP thread per ngspice with
# KLU and a save list (see blocks/xo/bench/xo_kick.sp): about 0.5 min per
# corner for xo_kick on the schematic, 2 min on the R+C netlist, 0.5 min
# for xo_jitter; this whole file took 8.1 min with all three pex corners on
# 2 jobs of a loaded 8-core machine (load ~17), 5.2 min with the reduced set below.
# Since the 0.1 ns search step and the wider amplifier (more extracted
# devices): 13.4 min for this file on 2 idle cores (measured 2026-12-16).
# Reduced CI form:
# - xo_kick runs -short: the equilibrium search stops after one secant step
#   (two 20-cycle runs instead of three); the kick and the 20 %-low runs
#   are the full 40 cycles, so every row is measured as in the long run.
# - xo_kick on the R+C netlist runs at ss_1.35_85 and ff_1.65_-40 only (one
#   round on 2 cores): the low-Rneg and the high-current / fast-edge ends;
#   tt pex lies between them.
# The long run covers what CI leaves out: xo_kick without -short at ci on
# sch and pex, xo_jitter on pex, xo_negres at the 45 pvt corners and the
# cold start (blocks/xo/cold/run.tcl); figures in blocks/xo/README.md.

test xo-negres-1 {xo_negres: Rneg/ESR >= 3 at every ci corner} -body {
    set r [::xotest::ci xo_negres]
    list [llength $r] [::xotest::fails $r]
} -output {*} -match glob -result {3 {}}

test xo-negres-2 {xo_negres on the R+C extracted netlist: Rneg/ESR >= 3 at every ci corner} -body {
    set r [::xotest::ci xo_negres -view pex]
    list [llength $r] [::xotest::fails $r]
} -output {*} -match glob -result {3 {}}

test xo-kick-1 {xo_kick -cycles 40: frequency, duty, currents, drive, envelope at ci} -body {
    set r [::xotest::ci xo_kick -cycles 40]
    list [llength $r] [::xotest::fails $r]
} -output {*} -match glob -result {21 {}}

test xo-kick-2 {xo_kick -cycles 40 on the R+C extracted netlist at ss and ff} -body {
    set r [::xotest::at {ss_1.35_85 ff_1.65_-40} xo_kick -cycles 40 -view pex]
    list [llength $r] [::xotest::fails $r]
} -output {*} -match glob -result {14 {}}

test xo-jitter-1 {xo_jitter: period jitter at ci} -body {
    set r [::xotest::ci xo_jitter]
    list [llength $r] [::xotest::fails $r]
} -output {*} -match glob -result {3 {}}

test xo-spec-1 {the brief's xo rows exist and are held by the xo benches} -body {
    lmap id {xo_negres_ratio clock_mhz xo_duty_pct xo_current_ua} { dict get [ksc::spec::get $id] bench }
} -result {xo_negres xo_kick xo_kick xo_kick}

# Planted fault: W of the three amplifier devices (Mt, Mp, Mn) halved in a
# copy of the schematic under build/ -> xo_negres_ratio must FAIL at every
# ci corner.  Its rows go to a run folder of their own.
test xo-fault-1 {amplifier width halved: xo_negres_ratio FAILs at every ci corner} -setup {
    set keep [ksc::resultsdir]
    ksc::resultsdir [ksc::rundir fault_xo_results]
    set d [ksc::rundir fault_xo_halfwidth]
    set t [::xotest::slurp [file join $root blocks xo xo.spice]]
    set n 0
    foreach dev {XMt XMp XMn} {
        set re "(?n)^($dev \[^\\n\]* w=)(\[0-9.\]+)"
        if {[regexp $re $t -> pre w]} {
            regsub $re $t "\\1[expr {$w / 2.0}]" t
            incr n
        }
    }
    set ::xotest::faulty [file join $d xo.spice]
    set fh [open $::xotest::faulty w]; puts -nonewline $fh $t; close $fh
    rename ksc::deck::dutfile ::xotest::_dutfile
    proc ksc::deck::dutfile {b v} { return $::xotest::faulty }
} -body {
    ksc::verb::sim xo_negres -short -corners ci
    set st [lmap r [::xotest::rows xo_negres] { lindex $r 7 }]
    list $n $st
} -cleanup {
    rename ksc::deck::dutfile {}
    rename ::xotest::_dutfile ksc::deck::dutfile
    ksc::resultsdir $keep
} -output {*} -match glob -result {3 {FAIL FAIL FAIL}}

# ---- layout: DRC, LVS, the clock shield and the halved-width fault on a
# layout copy.  Each lays the block out fresh in its own run folder.
source [file join $root blocks xo shield.tcl]

test xo-drc-1 {xo layout: Magic drc(full) and KLayout sky130A_mr.drc both 0} -body {
    lassign [ksc::phys::drcblock xo] nm nk d why rules
    list $nm $nk
} -result {0 0}

test xo-lvs-1 {xo layout: netgen unique match, no property errors, pins in order} -body {
    set r [ksc::phys::lvsblock xo]
    list [dict get $r ok] [dict get $r reason]
} -result {1 {circuits match uniquely}}

test xo-shield-1 {the clk route has vss on met3 along >= 90 % of it on both sides} -body {
    set d [ksc::rundir xo_shield]
    ksc::phys::layout xo $d
    set r [xoshield::check [file join $d xo.mag]]
    list [dict get $r ok] [expr {[dict get $r length_um] > 10}] [dict get $r reason]
} -match glob -result {1 1 {clk route * um on metal3: vss both sides*}}

# The same check on a copy with one shield line (the vss line above clk)
# erased: it must fail on that side and only there.
test xo-shield-2 {shield erased on a layout copy under build/: the check fails} -body {
    set d [ksc::rundir fault_xo_noshield]
    ksc::phys::layout xo $d
    set r0 [xoshield::check [file join $d xo.mag]]
    lassign [dict get $r0 bbox above] x0 y0 x1 y1
    ksc::fault::edit $d xo "box $x0 $y0 $x1 $y1; erase metal3"
    set r [xoshield::check [file join $d xo.mag]]
    list [dict get $r0 ok] [dict get $r ok] [expr {[dict get $r cover above] < 0.9}] [expr {[dict get $r cover below] >= 0.9}]
} -result {1 0 1 1}

# Planted fault on a layout copy: blocks/xo/layout.tcl copied with the
# total widths of Mt, Mp and Mn halved (the `set W(..)` hook lines) ->
# LVS against the unchanged schematic must report a property error.
test xo-fault-2 {amplifier width halved in a layout copy: LVS property error} -body {
    set d [ksc::rundir fault_xo_halfwidth_lay]
    set t [::xotest::slurp [file join $root blocks xo layout.tcl]]
    set n 0
    foreach dev {Mt Mp Mn} {
        set re "(?n)^set W\\($dev\\)\\s+(\[0-9.\]+)\\s*\$"
        if {[regexp $re $t -> w]} {
            regsub $re $t "set W($dev) [expr {$w / 2.0}]" t
            incr n
        }
    }
    set copy [file join $d layout_halfwidth.tcl]
    set fh [open $copy w]; puts -nonewline $fh $t; close $fh
    ksc::phys::layout xo $d $copy
    set lay [ksc::phys::extract $d xo lay 0]
    set r [ksc::phys::lvs $lay [ksc::phys::schematic xo] xo]
    list $n [dict get $r ok] [dict get $r property_errors]
} -result {3 0 1}

cleanupTests
