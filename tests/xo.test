# xo.test -- the 20 MHz Pierce oscillator (blocks/xo).  The intact
# oscillator is not simulated, laid out or checked here: tests/check.test
# runs `ksc check` first (every xo bench -short at the ci corners on the
# schematic and on the extracted views its template's *@views line keeps
# in CI (ksc::benchviews; xo_negres keeps both, C and R+C); DRC, LVS, the
# clock shield), and these tests assert on the rows it wrote
# to build/results (row counts, PASS at every ci corner and view, that the
# extracted runs used check's own extracted netlists).
#
# Planted faults on COPIES under build/runs, each with its rows in a run
# folder of its own (different netlists and layouts, so not reruns):
#   - amplifier width halved in the schematic -> xo_negres_ratio FAILs at
#     every ci corner;
#   - the vss shield line above clk erased on a fresh layout ->
#     blocks/xo/laycheck.tcl, run the way `ksc check` runs it, gives
#     xo_shield_pct < 90 and the row (recorded through ksc::record into a
#     private results folder) FAILs;
#   - amplifier width halved in a layout copy -> LVS property error,
#     lvs_match FAILs.
#
# CI cost: about 30 s on 2 cores of a loaded 8-core machine for the fault
# runs (one xo_negres at ci, two Magic layouts, one extraction and LVS);
# the rest reads check's rows.  The benches' own cost is
# in `ksc check`: xo_kick runs -short (the equilibrium search stops after
# one secant step; the kick and the 20 %-low runs are the full 40 cycles,
# so every row is measured as in the long run).  The long run covers what
# CI leaves out: xo_kick without -short, the extracted views left out by
# *@views (ksc check -longviews), xo_negres at the 45 pvt corners and the
# cold start (blocks/xo/cold/run.tcl); figures in blocks/xo/README.md.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc

# ---- check's rows.  tests/check.test runs `ksc check` first: its rows are
# in build/results (ksc::resultsdir), its layouts, netlists and bench runs
# under build/runs.  A missing table is an error naming check.test.
source [file join [file dirname [file normalize [info script]]] chk.tcl]
namespace eval ::xotest {}
proc ::xotest::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc ::xotest::rows {name {dir ""}} {
    if {$dir eq ""} { set dir [ksc::resultsdir] }
    set f [file join $dir $name.tsv]
    if {![file exists $f]} { return {} }
    lmap r [lrange [split [string trim [slurp $f]] \n] 1 end] { split $r \t }
}
# check's rows of BENCH on VIEW (sch pexc pex) -> {count {rows that are not PASS}}
proc ::xotest::ci {bench {view sch}} {
    set name [expr {$view eq "sch" ? $bench : "${bench}_$view"}]
    set rows [::chk::rows $name]
    set bad {}
    foreach r $rows {
        lassign $r id c
        set s [ksc::unmet::rowstatus $name $id $c]
        if {$s ne "PASS"} { lappend bad [list $id $c $s] }
    }
    list [llength $rows] $bad
}
# Judge a layout copy the way `ksc check` does: blocks/BLOCK/laycheck.tcl in
# an interpreter of its own (ksc::check::laychecks), its rows recorded by
# ksc::record into a results folder of its own -> {value status} of row ID
proc ::xotest::laygate {block mag id} {
    set rows [ksc::check::laychecks $block $mag]
    set d [ksc::rundir laygate_$block]
    set keep [ksc::resultsdir]
    ksc::resultsdir $d
    try { ksc::record lay_$block $rows } finally { ksc::resultsdir $keep }
    ksc::fault::row lay_$block $id $block $d
}

# ---- the intact oscillator: check's rows
test xo-rows-1 {every planned row of xo (ci on the schematic and extracted views; DRC, LVS, shield) is PASS or on the unmet list} -body {
    ::chk::bad xo
} -result {}

test xo-negres-1 {xo_negres: Rneg/ESR >= 3 at every ci corner (check's xo_negres.tsv)} -body {
    ::xotest::ci xo_negres
} -result {3 {}}

# every extracted view check runs BENCH on (ksc::benchviews, from the
# template's *@views line): the views whose row count is not N or that hold
# a row that is not PASS
proc ::xotest::pexviews {bench n} {
    set out {}
    foreach v [lsearch -all -inline -not -exact [ksc::benchviews $bench] sch] {
        set r [::xotest::ci $bench $v]
        if {$r ne [list $n {}]} { lappend out [list $v {*}$r] }
    }
    return $out
}

test xo-negres-2 {xo_negres on the extracted netlists check runs it on (C and R+C): Rneg/ESR >= 3 at every ci corner} -body {
    ::xotest::pexviews xo_negres 3
} -result {}

test xo-kick-1 {xo_kick (40 cycles): frequency, duty, currents, drive, envelope at ci (check's xo_kick.tsv)} -body {
    ::xotest::ci xo_kick
} -result {21 {}}

test xo-kick-2 {xo_kick (40 cycles) on the extracted netlists check runs it on (R+C) at ci} -body {
    ::xotest::pexviews xo_kick 21
} -result {}

test xo-jitter-1 {xo_jitter: period jitter at ci, on the schematic and any extracted view check runs it on} -body {
    list [::xotest::ci xo_jitter] [::xotest::pexviews xo_jitter 3]
} -result {{3 {}} {}}

test xo-views-1 {check's extracted runs simulated its own extracted netlists (C only: no R; R+C: R and C)} -body {
    set out {}
    foreach b {xo_negres xo_kick xo_jitter} {
        foreach v [lsearch -all -inline -not -exact [ksc::benchviews $b] sch] {
            lassign [::chk::viewnet $b $v] - nr nc
            if {!($nc > 0 && ($v eq "pex" ? $nr > 0 : $nr == 0))} { lappend out "$b $v: $nr R, $nc C" }
        }
    }
    set out
} -result {}

test xo-spec-1 {the brief's xo rows exist and are held by the xo benches} -body {
    lmap id {xo_negres_ratio clock_mhz xo_duty_pct xo_current_ua} { dict get [ksc::spec::get $id] bench }
} -result {xo_negres xo_kick xo_kick xo_kick}

# Planted fault: W of the three amplifier devices (Mt, Mp, Mn) halved in a
# copy of the schematic under build/runs -> xo_negres_ratio must FAIL at
# every ci corner on a simulated, finite number: ksc::fault::simstatus is
# "nosim" for a row the deck left without a number (failed, missing), and
# isnum rules out NaN and Inf (which simstatus takes for numbers), so a deck
# that did not run gives {nosim 0} and can never pass.  Its rows go to a run
# folder of their own.
test xo-fault-1 {amplifier width halved: xo_negres_ratio FAILs on a simulated, finite number at every ci corner} -setup {
    set keep [ksc::resultsdir]
    set ::xotest::faultres [ksc::rundir fault_xo_results]
    ksc::resultsdir $::xotest::faultres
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
    set st [lmap c [ksc::corner::resolve {-corners ci}] {
        list [ksc::fault::simstatus xo_negres xo_negres_ratio $c $::xotest::faultres] \
            [ksc::spec::isnum [lindex [ksc::fault::row xo_negres xo_negres_ratio $c $::xotest::faultres] 0]]
    }]
    list $n $st
} -cleanup {
    rename ksc::deck::dutfile {}
    rename ::xotest::_dutfile ksc::deck::dutfile
    ksc::resultsdir $keep
} -output {*} -match glob -result {3 {{FAIL 1} {FAIL 1} {FAIL 1}}}

# ---- layout: check's DRC, LVS and shield rows for the intact layout; the
# erased shield and the halved-width fault on layout copies, each laid out
# fresh in its own run folder.
source [file join $root blocks xo shield.tcl]

test xo-drc-1 {xo layout: Magic drc(full) and KLayout sky130A_mr.drc both 0 (check's drc_xo.tsv)} -body {
    list [lrange [::chk::row drc_xo drc_magic_errors xo] 0 1] [lrange [::chk::row drc_xo drc_klayout_errors xo] 0 1]
} -result {{0 PASS} {0 PASS}}

test xo-lvs-1 {xo layout: netgen unique match, no property errors, pins in order (check's lvs_xo.tsv)} -body {
    lrange [::chk::row lvs_xo lvs_match xo] 0 1
} -result {1 PASS}

test xo-shield-1 {the clk route has vss on met3 along >= 90 % of it on both sides (check's lay_xo.tsv)} -body {
    lassign [::chk::row lay_xo xo_shield_pct xo] v st note
    list [expr {[ksc::spec::isnum $v] && $v >= 90}] $st $note
} -match glob -result {1 PASS {clk route * um on metal3: vss both sides*}}

# The same check on a copy with one shield line (the vss line above clk)
# erased: its row must FAIL, the cover failing on that side and only there.
test xo-shield-2 {shield erased on a layout copy under build/runs: xo_shield_pct < 90, the row FAILs} -body {
    set d [ksc::rundir fault_xo_noshield]
    ksc::phys::layout xo $d
    set r0 [xoshield::check [file join $d xo.mag]]
    lassign [dict get $r0 bbox above] x0 y0 x1 y1
    ksc::fault::edit $d xo "box $x0 $y0 $x1 $y1; erase metal3"
    set r [xoshield::check [file join $d xo.mag]]
    lassign [::xotest::laygate xo [file join $d xo.mag] xo_shield_pct] v st
    list [dict get $r0 ok] [dict get $r ok] [expr {[dict get $r cover above] < 0.9}] [expr {[dict get $r cover below] >= 0.9}] \
        [expr {[ksc::spec::isnum $v] && $v < 90}] $st
} -output {*} -match glob -result {1 0 1 1 1 FAIL}

# Planted fault on a layout copy: blocks/xo/layout.tcl copied with the
# total widths of Mt, Mp and Mn halved (the `set W(..)` hook lines) ->
# LVS against the unchanged schematic must report a property error.
test xo-fault-2 {amplifier width halved in a layout copy: LVS property error, lvs_match FAILs} -body {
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
    list $n [dict get $r ok] [dict get $r property_errors] [::chk::gate lvs_match [dict get $r ok]]
} -result {3 0 1 FAIL}

cleanupTests
