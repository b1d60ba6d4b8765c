# mocd.test -- the MOS current-divider pair (blocks/mocd).  The intact
# design is not simulated, laid out or checked here: tests/check.test runs
# `ksc check` first, and these tests assert on the rows it wrote to
# build/results: the short sweep at the ci corners on the schematic, the C
# and the R+C extracted layout (mocd_sweep, _pexc, _pex), the seed-7 Monte
# Carlo (mocd_sweep_mc), DRC and LVS (drc_mocd, lvs_mocd), and on check's
# run folders (the deck's form; the extracted runs used check's netlists).
# Still simulated here, each into a results folder of its own (never
# build/results):
#   - the user's form -codes {00 40 80 FF} -sign both at tt, which check
#     does not run;
#   - the planted fault "one divider unit opened in the layout" (a layout
#     copy under build/runs), which the extracted INL row and LVS (lvs_match
#     FAILs) must both catch.
# Short form (@SHORT@ = 1: 128 codes x 2 signs) throughout.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc

# ---- check's rows.  tests/check.test runs `ksc check` first: its rows are
# in build/results (ksc::resultsdir), its layouts, netlists and bench runs
# under build/runs.  A missing table is an error naming check.test.
source [file join [file dirname [file normalize [info script]]] chk.tcl]
namespace eval ::mocdtest {
    variable memo
    array set memo {}
}
proc ::mocdtest::once {key script} {
    variable memo
    if {![info exists memo($key)]} {
        set memo($key) [list [catch {uplevel #0 $script} r] $r]
    }
    lassign $memo($key) code r
    if {$code} { error $r }
    return $r
}
proc ::mocdtest::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# The planted fault: layout.tcl copied with OPEN_UNIT = SA1A (one of the two
# parallel units of divider A's MSB series element loses its connection to
# node na2), laid out, extracted (devices only: the fault is a connectivity
# one), LVS'd, and the sweep run on that netlist at tt; its rows go to the
# fault's run folder (mocd_sweep_lay.tsv there).
proc ::mocdtest::fault {} {
    once fault {
        set d [ksc::rundir fault_open_mocd]
        set src [file join $::root blocks mocd layout.tcl]
        set t [::mocdtest::slurp $src]
        if {![regsub -line {^set OPEN_UNIT \{\}$} $t {set OPEN_UNIT SA1A} t]} { error "no OPEN_UNIT line in $src" }
        # the copy reads mocd.spice from its own folder
        file copy -force [file join $::root blocks mocd mocd.spice] [file join $d mocd.spice]
        set copy [file join $d layout.tcl]
        set fh [open $copy w]; puts -nonewline $fh $t; close $fh
        set lay [file join $d lay]
        ksc::phys::layout mocd $lay $copy
        set net [ksc::phys::extract $lay mocd lay]
        set lvs [ksc::phys::lvs $net [ksc::phys::schematic mocd] mocd]
        rename ksc::deck::dutfile ::mocdtest::_dutfile
        proc ksc::deck::dutfile {b v} [list return $net]
        set keep [ksc::resultsdir]
        ksc::resultsdir $d
        try {
            set nf [ksc::verb::sim mocd_sweep -short -corner tt -view lay]
        } finally {
            ksc::resultsdir $keep
            rename ksc::deck::dutfile {}
            rename ::mocdtest::_dutfile ksc::deck::dutfile
        }
        dict create lvs $lvs nfail $nf dir $d inl [ksc::fault::row mocd_sweep_lay mocd_inl_lsb tt_1.5_27 $d]
    }
}

# ---- the intact block: check's rows
test mocd-rows-1 {every planned row of mocd (ci on the schematic and extracted views; mc; DRC, LVS) is PASS or on the unmet list} -body {
    ::chk::bad mocd
} -result {}

test mocd-sim-1 {schematic, short form, ci corners: every mocd_sweep row PASSes (check's mocd_sweep.tsv)} -body {
    lassign [::chk::statuses mocd_sweep] cnt st
    list [expr {$cnt == 3 * [llength [ksc::spec::forbench mocd_sweep ci]]}] $st
} -result {1 PASS}

test mocd-sim-2 {code 40 gives beta = -0.5 / +0.5 for the two signs at every ci corner} -body {
    set out {}
    foreach c [ksc::corner::resolve {-corners ci}] {
        foreach id {mocd_beta40_s0 mocd_beta40_s1} {
            set v [::chk::val mocd_sweep $id $c]
            if {[ksc::spec::isnum $v]} { lappend out [format %.2f $v] } else { lappend out "$id@$c=$v" }
        }
    }
    list [llength $out] [lsort -unique $out]
} -result {6 {-0.50 0.50}}

test mocd-sim-3 {the user's form: -codes "00 40 80 FF" -sign both runs and passes (own results folder)} -setup {
    set keep [ksc::resultsdir]
    set ::mocdtest::userdir [ksc::rundir mocd_userform]
    ksc::resultsdir $::mocdtest::userdir
} -body {
    list [ksc::verb::sim mocd_sweep -codes {00 40 80 FF} -sign both -corner tt] \
        [file exists [file join $::mocdtest::userdir mocd_sweep.tsv]]
} -cleanup {
    ksc::resultsdir $keep
} -output {*} -match glob -result {0 1}

test mocd-sim-4 {one model load per corner: check's sweep deck is a .control loop of alter + op} -body {
    set d [file join [::chk::benchrun mocd_sweep sch] tt_1.5_27]
    set deck [::chk::slurp [file join $d mocd_sweep.sp]]
    list [regexp -all -line {^\.lib } $deck] [regexp {alter \$src dc} $deck] [file exists [file join $d beta.dat]]
} -result {1 1 1}

test mocd-drc-1 {layout: zero Magic and KLayout DRC errors (check's drc_mocd.tsv)} -body {
    list [lrange [::chk::row drc_mocd drc_magic_errors mocd] 0 1] [lrange [::chk::row drc_mocd drc_klayout_errors mocd] 0 1]
} -result {{0 PASS} {0 PASS}}

test mocd-lvs-1 {layout: unique LVS match with pins and sizes (check's lvs_mocd.tsv)} -body {
    lrange [::chk::row lvs_mocd lvs_match mocd] 0 1
} -result {1 PASS}

test mocd-pex-1 {R+C extracted netlist, short form, ci corners: INL and monotonic PASS (check's mocd_sweep_pex.tsv)} -body {
    set out {}
    foreach r [::chk::rows mocd_sweep_pex] {
        if {[lindex $r 0] in {mocd_inl_lsb mocd_monotonic}} {
            lappend out [ksc::unmet::rowstatus mocd_sweep_pex [lindex $r 0] [lindex $r 1]]
        }
    }
    list [llength $out] [lsort -unique $out]
} -result {6 PASS}

test mocd-pex-2 {C extracted netlist: every mocd_sweep row PASSes (check's mocd_sweep_pexc.tsv)} -body {
    lassign [::chk::statuses mocd_sweep_pexc] cnt st
    list [expr {$cnt == 3 * [llength [ksc::spec::forbench mocd_sweep ci]]}] $st
} -result {1 PASS}

test mocd-pex-3 {check's extracted sweeps simulated its own extracted netlists (C only; R and C)} -body {
    lassign [::chk::viewnet mocd_sweep pexc] - rc cc
    lassign [::chk::viewnet mocd_sweep pex] - rr cr
    list [expr {$rc == 0 && $cc > 0}] [expr {$rr > 0 && $cr > 0}]
} -result {1 1}

test mocd-mc-1 {seed-7 Monte Carlo: every run of every mc row PASSes (check's mocd_sweep_mc.tsv)} -body {
    set n [llength [ksc::spec::forbench mocd_sweep mc]]
    lassign [::chk::statuses mocd_sweep_mc] cnt st
    list [expr {$cnt >= $n && $cnt % $n == 0}] $st
} -result {1 PASS}

# ---- planted fault on a layout copy
test mocd-fault-1 {opened divider unit: LVS fails, lvs_match FAILs} -body {
    set f [::mocdtest::fault]
    list [dict get $f lvs ok] [::chk::gate lvs_match [dict get $f lvs ok]]
} -output {*} -match glob -result {0 FAIL}

# caught only on a simulated, finite number: ksc::fault::simstatus is
# "nosim" for a row the deck left without a number (failed, missing), and
# isnum rules out NaN and Inf (simstatus takes them for numbers)
test mocd-fault-2 {opened divider unit: the extracted INL row FAILs on a simulated number over 1 LSB (rows in the fault's own folder)} -body {
    set f [::mocdtest::fault]
    lassign [dict get $f inl] v
    list [ksc::fault::simstatus mocd_sweep_lay mocd_inl_lsb tt_1.5_27 [dict get $f dir]] \
        [expr {![ksc::spec::isnum $v] ? "no value" : ($v > 1 ? "over 1 LSB" : $v)}] \
        [string match [file join [ksc::root] build runs]/* [dict get $f dir]]
} -output {*} -match glob -result {FAIL {over 1 LSB} 1}

cleanupTests
