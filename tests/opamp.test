# opamp.test -- the fully balanced op-amp (blocks/opamp).  The intact
# op-amp is not simulated, laid out or checked here: tests/check.test runs
# `ksc check` first, and these tests assert on the rows it wrote to
# build/results: every planned row (ci on the schematic, C and R+C extracted
# views; Monte Carlo; DRC, LVS) PASS or on the unmet list (spec/unmet.tcl);
# gain/GBW/PM PASS at ci on the schematic and the R+C view, the CM loop in
# hold (opamp_cmhold) on the schematic; slew and 1 % settling PASS or UNMET
# on every view; the extracted runs used check's own extracted netlists.
# Planted faults, each on a COPY under build/runs with its rows in that run
# folder (a different netlist or layout, so not reruns):
#   - the M3-M4 common-mode detector with one device shorted (drain to
#     source: outp joined to the detector midpoint y) in a copy of the
#     schematic: opamp_vocm_fs_mv FAILs, at >= 1.5 x the intact value that
#     check measured (the detector as drawn misses the 60 mV limit too: it
#     is on the unmet list, so the fault is shown by how far it moves the row);
#   - opamp_cmhold without sh_core's gate load (a copy of the bench) FAILs;
#   - layout copies: the detector shorted (met1 strap outp-y) fails LVS
#     (lvs_match FAILs) and its extracted netlist fails
#     opamp_vocm_fs_mv; the input pair mis-sized gives an LVS property error
#     (lvs_match FAILs).
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc

# ---- check's rows.  tests/check.test runs `ksc check` first: its rows are
# in build/results (ksc::resultsdir), its layouts, netlists and bench runs
# under build/runs.  A missing table is an error naming check.test.
source [file join [file dirname [file normalize [info script]]] chk.tcl]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set ci {tt_1.5_27 ss_1.35_85 ff_1.65_-40}
# A planted fault is caught only by a simulated number on the failing side:
# row ID at CORNER of results NAME (in DIR, default the results folder) ->
# {status finite}: ksc::fault::simstatus ("nosim" when the deck left no
# number: failed, missing) and whether the value is a finite number
# (simstatus takes NaN and Inf for numbers).  A deck that did not run gives
# {nosim 0}.
proc faultrow {name id corner {dir ""}} {
    list [ksc::fault::simstatus $name $id $corner $dir] \
        [ksc::spec::isnum [lindex [ksc::fault::row $name $id $corner $dir] 0]]
}

# ---- the intact op-amp: check's rows
test opamp-rows-1 {every planned row of opamp (ci on the schematic and extracted views; mc; DRC, LVS) is PASS or on the unmet list} -body {
    ::chk::bad opamp
} -result {}

test opamp-ac-1 {gain, GBW, PM meet the brief at tt, ss/1.35/85, ff/1.65/-40 (check's opamp_ac.tsv)} -body {
    lmap c $::ci {
        lmap id {opamp_gain_db opamp_gbw_mhz opamp_pm_deg} { ::chk::st opamp_ac $id $c }
    }
} -result {{PASS PASS PASS} {PASS PASS PASS} {PASS PASS PASS}}

test opamp-pex-1 {R+C extracted layout: gain, GBW, PM meet the brief at the ci corners (check's opamp_ac_pex.tsv)} -body {
    lmap c $::ci {
        lmap id {opamp_gain_db opamp_gbw_mhz opamp_pm_deg} { ::chk::st opamp_ac_pex $id $c }
    }
} -result {{PASS PASS PASS} {PASS PASS PASS} {PASS PASS PASS}}

test opamp-pex-2 {check's extracted runs simulated its own extracted netlists (C only; R and C)} -body {
    lassign [::chk::viewnet opamp_ac pexc] - rc cc
    lassign [::chk::viewnet opamp_ac pex] - rr cr
    list [expr {$rc == 0 && $cc > 0}] [expr {$rr > 0 && $cr > 0}]
} -result {1 1}

test opamp-step-1 {slew and 1 % settling: PASS or on the unmet list at every ci corner and view} -body {
    set out {}
    foreach v [ksc::benchviews opamp_step] {
        set name [expr {$v eq "sch" ? "opamp_step" : "opamp_step_$v"}]
        foreach c $::ci {
            foreach id {opamp_slew_vus opamp_settle_ns} {
                set s [::chk::st $name $id $c]
                if {$s ni {PASS UNMET}} { lappend out "$name $id $c $s" }
            }
        }
    }
    set out
} -result {}

test opamp-fault-1 {CM detector device shorted (copy under build/runs): the CM-at-full-scale row fails on a simulated, finite number} -setup {
    set d [ksc::rundir fault_cmdet_opamp]
    set ::opamp_faultdir $d
    lassign [ksc::fault::cmdetshort [slurp [file join $root blocks opamp opamp.spice]]] n t
    set f [file join $d opamp.spice]
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    rename ksc::deck::dutfile _dutfile
    proc ksc::deck::dutfile {b v} [list return $f]
    set keep [ksc::resultsdir]
    ksc::resultsdir $d
} -body {
    ksc::verb::sim opamp_dc -corner tt
    list $n [faultrow opamp_dc opamp_vocm_fs_mv tt_1.5_27]
} -cleanup {
    ksc::resultsdir $keep
    rename ksc::deck::dutfile {}
    rename _dutfile ksc::deck::dutfile
} -output {*} -match glob -result {1 {FAIL 1}}

test opamp-fault-2 {the shorted detector moves opamp_vocm_fs_mv to >= 1.5 x the intact value (check's opamp_dc.tsv, tt)} -body {
    if {![info exists ::opamp_faultdir]} { error "opamp-fault-1 did not run" }
    set vi [::chk::val opamp_dc opamp_vocm_fs_mv tt_1.5_27]
    lassign [ksc::fault::row opamp_dc opamp_vocm_fs_mv tt_1.5_27 $::opamp_faultdir] vf sf
    list [ksc::spec::isnum $vi] $sf \
        [expr {[ksc::spec::isnum $vi] && [ksc::spec::isnum $vf] && abs($vf) >= 1.5 * abs($vi)}]
} -result {1 FAIL 1}

# The CM loop in the S/H's hold configuration (opamp_cmhold): the inputs
# float on the hold caps, which return ~0.85 of the output CM to them, and
# the outputs carry sh_core's gate load XCLA/XCLB (2 pF, the rated load).
# On the bare gates the gain margin is 2.2 dB at ff (the cause of the
# hold-phase ringing that failed sh_droop_na); the second test removes the
# load from a copy of the bench and must see the row fail.

# the bench writes sh_core's hold network by hand: its devices must keep
# sh_core.spice's models and sizes (model, w, l, m of each named instance)
proc devsizes {text names} {
    set o {}
    foreach l [split $text \n] {
        if {![regexp {^(X\S+)\s} $l -> n] || $n ni $names} continue
        set kv {}
        foreach t $l { if {[regexp {^(w|l|m)=(\S+)$} $t -> k v]} { dict set kv $k $v } }
        lappend o $n [list [lsearch -inline -glob $l sky130_fd_pr__*] [dict get $kv w] [dict get $kv l] \
                          [expr {[dict exists $kv m] ? [dict get $kv m] : 1}]]
    }
    lsort -stride 2 $o
}
test opamp-cmhold-0 {opamp_cmhold's hold network has sh_core's devices and sizes} -body {
    set names {XCHA XCHB XCLA XCLB XM1A XM2A XM1B XM2B XSA XSB XDA XDB}
    set a [devsizes [slurp [ksc::benchfile opamp_cmhold]] $names]
    set b [devsizes [slurp [file join $root blocks sh_core sh_core.spice]] $names]
    list [expr {[llength $a] / 2}] [expr {$a eq $b}]
} -result {12 1}

test opamp-cmhold-1 {opamp_cmhold: CM gain margin in hold >= 6 dB at the ci corners (check's opamp_cmhold.tsv)} -body {
    lmap c $::ci { ::chk::st opamp_cmhold opamp_cmhold_gm_db $c }
} -result {PASS PASS PASS}

test opamp-cmhold-2 {the same bench without the gate load (a copy under build/runs) FAILs at ff on a simulated, finite number: the check can fail} -setup {
    set d [ksc::rundir cmhold_noload]
    set t [slurp [ksc::benchfile opamp_cmhold]]
    set n [regsub -all {(?n)^XCL[AB] .*\n} $t {} t]
    set f [file join $d opamp_cmhold.sp]
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    rename ksc::benchfile _benchfile
    proc ksc::benchfile {bench} [list return $f]
    rename ksc::benchblock _benchblock
    proc ksc::benchblock {bench} { return opamp }
    set keep [ksc::resultsdir]
    ksc::resultsdir $d
} -body {
    ksc::verb::sim opamp_cmhold -corner ff -vdd 1.65 -temp -40
    list $n [faultrow opamp_cmhold opamp_cmhold_gm_db ff_1.65_-40]
} -cleanup {
    ksc::resultsdir $keep
    rename ksc::benchfile {}
    rename _benchfile ksc::benchfile
    rename ksc::benchblock {}
    rename _benchblock ksc::benchblock
} -output {*} -match glob -result {2 {FAIL 1}}

# ---- layout: check's rows for the intact layout, faults on copies
test opamp-lay-1 {CM detector shorted in a layout copy (met1 strap outp-y) -> LVS fails, lvs_match FAILs} -body {
    set ::shortres [ksc::fault::short opamp outp y]
    list [dict get $::shortres caught] [::chk::gate lvs_match [dict get $::shortres ok]]
} -output {*} -match glob -result {1 FAIL}

test opamp-lay-2 {the extracted shorted copy fails the CM-at-full-scale row in simulation, on a finite number} -setup {
    set f0 [ksc::phys::extract [dict get $::shortres dir] opamp lay 0]
    # the strap merged y into outp, so the extracted netlist has no node y
    # for the bench's .nodeset: name it again as an alias of outp (1 mohm,
    # the same node electrically) in a copy
    set f [file join [dict get $::shortres dir] opamp_lay_alias.spice]
    set t [slurp $f0]
    set i [string first "\n.subckt opamp " $t]
    set j [string first "\n.ends" $t [expr {$i + 1}]]
    set ::aliased [expr {$i >= 0 && $j > $i && ![regexp {\sy\s} [string range $t $i $j]]}]
    set t "[string range $t 0 $j]Rnodeset_y y outp 0.001[string range $t $j end]"
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    rename ksc::deck::dutfile _dutfile
    proc ksc::deck::dutfile {b v} [list return $f]
    set keep [ksc::resultsdir]
    ksc::resultsdir [dict get $::shortres dir]
} -body {
    ksc::verb::sim opamp_dc -corner tt
    list $::aliased [faultrow opamp_dc opamp_vocm_fs_mv tt_1.5_27]
} -cleanup {
    ksc::resultsdir $keep
    rename ksc::deck::dutfile {}
    rename _dutfile ksc::deck::dutfile
} -output {*} -match glob -result {1 {FAIL 1}}

test opamp-lay-3 {input pair mis-sized (XM1B L 0.6 -> 0.7 um in a layout copy) -> LVS property error, lvs_match FAILs} -body {
    set r [ksc::fault::missize opamp M1B 0.7]
    list [dict get $r caught] [dict get $r property_errors] [::chk::gate lvs_match [dict get $r ok]]
} -output {*} -match glob -result {1 1 FAIL}

test opamp-lay-4 {the intact layout: zero DRC errors (Magic, KLayout), LVS unique match (check's drc_opamp, lvs_opamp)} -body {
    list [lrange [::chk::row drc_opamp drc_magic_errors opamp] 0 1] \
        [lrange [::chk::row drc_opamp drc_klayout_errors opamp] 0 1] \
        [lrange [::chk::row lvs_opamp lvs_match opamp] 0 1]
} -result {{0 PASS} {0 PASS} {1 PASS}}

cleanupTests
