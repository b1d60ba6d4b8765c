# sh_layout.test -- the sample-hold core's layout (blocks/sh_core/layout.tcl).
# The intact layout is not laid out or checked again here: tests/check.test
# runs `ksc check` first, and these tests assert on the rows it wrote to
# build/results: drc_sh_core (zero errors on both DRC decks), lvs_sh_core
# (unique match with pins and sizes; its netgen log in check's layout
# folder), lay_sh_core (sh_guard_ring = 1: the guard ring around the hold
# capacitors found by blocks/sh_core/guardring.tcl through laycheck.tcl).
#
# Physical gates, each on a layout copy in a run folder of its own under
# build/runs (blocks/ is never written, build/results never touched):
#   - the guard ring erased (all of it; its left side only) on a fresh
#     layout: blocks/sh_core/laycheck.tcl, run the way `ksc check` runs it
#     (ksc::check::laychecks: an interpreter of its own), gives
#     sh_guard_ring 0 and the row, recorded through ksc::record into a
#     private results folder, FAILs; the left-only cut fails on that side;
#   - M2 of the hold mirror widened 20 %: LVS property error, lvs_match FAILs.
# 25-35 s on 2 cores of a loaded 8-core machine: two Magic layouts, two
# Magic edits, one extraction and LVS.
#
# The op-amp is a subcell of the layout and is referenced by name in
# sh_core.spice (`XOA ... opamp`); ksc::phys::lvsref (what `ksc lvs` and
# `ksc check` use) writes sh_core.spice followed by the sub-blocks' .spice
# as the reference.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc

# ---- check's rows.  tests/check.test runs `ksc check` first: its rows are
# in build/results (ksc::resultsdir), its layouts, netlists and bench runs
# under build/runs.  A missing table is an error naming check.test.
source [file join [file dirname [file normalize [info script]]] chk.tcl]
source [file join $root blocks sh_core guardring.tcl]
namespace eval ::shlay {}
proc ::shlay::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc ::shlay::spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
# Judge a layout copy the way `ksc check` does: blocks/BLOCK/laycheck.tcl in
# an interpreter of its own (ksc::check::laychecks), its rows recorded by
# ksc::record into a results folder of its own -> {value status} of row ID
proc ::shlay::laygate {block mag id} {
    set rows [ksc::check::laychecks $block $mag]
    set d [ksc::rundir laygate_$block]
    set keep [ksc::resultsdir]
    ksc::resultsdir $d
    try { ksc::record lay_$block $rows } finally { ksc::resultsdir $keep }
    ksc::fault::row lay_$block $id $block $d
}

# ---- the intact layout: check's rows
test sh-drc-1 {sh_core layout: Magic drc(full) and KLayout sky130A_mr.drc both 0 (check's drc_sh_core.tsv)} -body {
    list [lrange [::chk::row drc_sh_core drc_magic_errors sh_core] 0 1] \
        [lrange [::chk::row drc_sh_core drc_klayout_errors sh_core] 0 1]
} -result {{0 PASS} {0 PASS}}

test sh-lvs-1 {sh_core layout (op-amp subcell) vs schematic + opamp.spice: unique match, no property errors, pins in order (check's lvs_sh_core.tsv)} -body {
    set log [file join [::chk::physdir sh_core] lvs_sh_core.log]
    set t [::chk::slurp $log]
    list [lrange [::chk::row lvs_sh_core lvs_match sh_core] 0 1] \
        [string match "*Final result: Circuits match uniquely.*" $t] [string match "*Property errors were found*" $t]
} -result {{1 PASS} 1 0}

test sh-guard-1 {a closed p+ ring, contacted and tied to vss, around CHA/CHB (check's lay_sh_core.tsv)} -body {
    ::chk::row lay_sh_core sh_guard_ring sh_core
} -match glob -result {1 PASS {closed p+ ring * around the hold caps*tied to vss}}

# The ring erased on copies of a fresh layout (tap, contact and li over the
# ring's outline, Magic `erase` on the saved copy): the layout check must
# give 0 and its row FAIL.  A second copy with only the left side erased
# must fail on that side.
test sh-guard-2 {guard ring erased on a layout copy under build/runs: sh_guard_ring 0, the row FAILs} -body {
    set d0 [ksc::rundir sh_guard_layout]
    ksc::phys::layout sh_core $d0
    set r0 [shguard::check [file join $d0 sh_core.mag]]
    lassign [dict get $r0 ring] x0 y0 x1 y1
    lassign [dict get $r0 caps] c0 c1 c2 c3
    set res [list [dict get $r0 ok]]
    foreach cut {all left} {
        set d [ksc::rundir fault_sh_noring_$cut]
        foreach f [glob -directory $d0 *.mag] { file copy $f $d }
        if {$cut eq "all"} {
            set body "box $x0 $y0 $x1 $y1; erase psubdiff; erase psc; erase locali"
        } else {
            set body "box $x0 $y0 [expr {$c0 - 1}] $y1; erase psubdiff; erase psc; erase locali"
        }
        ksc::fault::edit $d sh_core $body
        lappend res {*}[lrange [::shlay::laygate sh_core [file join $d sh_core.mag] sh_guard_ring] 0 1]
        if {$cut eq "left"} {
            set r [shguard::check [file join $d sh_core.mag]]
            lappend res [dict get $r sides left] [dict get $r sides right]
        }
    }
    set res
} -output {*} -match glob -result {1 0 FAIL 0 FAIL 0.000 1.000}

# ---- planted fault: M2 of the hold mirror widened 20 % on a layout copy
# (the `set SC_W(M2A) ""` hook line of the copy set to 1.2 x the schematic's w)
test sh-fault-1 {M2A widened 20 % in a layout copy: LVS property error, lvs_match FAILs} -body {
    set d [ksc::rundir fault_sh_m2wide]
    set w ""
    regexp -line {^XM2A\s.*\sw=([0-9.]+)} [::shlay::slurp [ksc::phys::schematic sh_core]] -> w
    set t [::shlay::slurp [file join $root blocks sh_core layout.tcl]]
    set re {(?n)^set SC_W\(M2A\) ""\s*$}
    set n [regsub $re $t "set SC_W(M2A) [format %.4g [expr {1.2 * $w}]]" t]
    set copy [file join $d layout_m2wide.tcl]
    ::shlay::spit $copy $t
    ksc::phys::layout sh_core $d $copy
    set lay [ksc::phys::extract $d sh_core lay 0]
    set r [ksc::phys::lvs $lay [ksc::phys::lvsref sh_core $d] sh_core]
    list $n [dict get $r ok] [dict get $r property_errors] [dict get $r unique] [::chk::gate lvs_match [dict get $r ok]]
} -result {1 0 1 1 FAIL}

cleanupTests
