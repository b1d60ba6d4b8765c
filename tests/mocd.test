# mocd.test -- the MOS current-divider pair (blocks/mocd): the sweep at the
# ci corners (schematic and R+C extracted), the user's -codes/-sign form,
# DRC/LVS of the layout, and the planted fault "one divider unit opened in
# the layout" (a copy under build/runs), which the extracted INL row and LVS
# must both catch.  Short form (@SHORT@ = 1: 128 codes x 2 signs) throughout.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc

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
# rows of a result table as {id corner value status}
proc ::mocdtest::rows {name} {
    set out {}
    foreach l [lrange [split [string trim [slurp [file join $::root build results $name.tsv]]] \n] 1 end] {
        set f [split $l \t]
        lappend out [list [lindex $f 0] [lindex $f 1] [lindex $f 2] [lindex $f 7]]
    }
    return $out
}
proc ::mocdtest::get {name id corner} {
    foreach r [rows $name] {
        if {[lindex $r 0] eq $id && [lindex $r 1] eq $corner} { return [lrange $r 2 3] }
    }
    return {missing FAIL}
}

# The planted fault: layout.tcl copied with OPEN_UNIT = SA1A (one of the two
# parallel units of divider A's MSB series element loses its connection to
# node na2), laid out, extracted (devices only: the fault is a connectivity
# one), LVS'd, and the sweep run on that netlist at tt.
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
        try {
            set nf [ksc::verb::sim mocd_sweep -short -corner tt -view lay]
        } finally {
            rename ksc::deck::dutfile {}
            rename ::mocdtest::_dutfile ksc::deck::dutfile
        }
        dict create lvs $lvs nfail $nf inl [::mocdtest::get mocd_sweep_lay mocd_inl_lsb tt_1.5_27]
    }
}

test mocd-sim-1 {schematic, short form, ci corners: every mocd row passes} -body {
    ksc::verb::sim mocd_sweep -short -corners ci
} -output {*} -match glob -result 0

test mocd-sim-2 {code 40 gives beta = -0.5 / +0.5 for the two signs at every ci corner} -body {
    set out {}
    foreach c [ksc::corner::resolve {-corners ci}] {
        lassign [::mocdtest::get mocd_sweep mocd_beta40_s0 $c] v0
        lassign [::mocdtest::get mocd_sweep mocd_beta40_s1 $c] v1
        lappend out [format %.2f $v0] [format %.2f $v1]
    }
    lsort -unique $out
} -result {-0.50 0.50}

test mocd-sim-3 {the user's form: -codes "00 40 80 FF" -sign both runs and passes} -body {
    ksc::verb::sim mocd_sweep -codes {00 40 80 FF} -sign both -corner tt
} -output {*} -match glob -result 0

test mocd-sim-4 {one model load per corner: the sweep is a .control loop of alter + op} -body {
    set d [lindex [lsort [glob [file join $root build runs mocd_sweep-* tt_1.5_27]]] end]
    set deck [::mocdtest::slurp [file join $d mocd_sweep.sp]]
    list [regexp -all -line {^\.lib } $deck] [regexp {alter \$src dc} $deck] [file exists [file join $d beta.dat]]
} -result {1 1 1}

test mocd-drc-1 {layout: zero Magic and KLayout DRC errors} -body {
    lrange [::mocdtest::once drc {ksc::phys::drcblock mocd}] 0 1
} -result {0 0}

test mocd-lvs-1 {layout: unique LVS match with pins and sizes} -body {
    set r [::mocdtest::once lvs {ksc::phys::lvsblock mocd}]
    list [dict get $r ok] [dict get $r reason]
} -result {1 {circuits match uniquely}}

test mocd-pex-1 {R+C extracted netlist, short form, ci corners: INL and monotonic pass} -body {
    ksc::verb::sim mocd_sweep -short -view pex -corners ci
    set out {}
    foreach r [::mocdtest::rows mocd_sweep_pex] {
        if {[lindex $r 0] in {mocd_inl_lsb mocd_monotonic}} { lappend out [lindex $r 3] }
    }
    list [llength $out] [lsort -unique $out]
} -output {*} -match glob -result {6 PASS}

test mocd-fault-1 {opened divider unit: LVS fails} -body {
    set f [::mocdtest::fault]
    dict get $f lvs ok
} -output {*} -match glob -result 0

test mocd-fault-2 {opened divider unit: the extracted INL row FAILs} -body {
    set f [::mocdtest::fault]
    lassign [dict get $f inl] v st
    list $st [expr {$v eq "failed" || $v eq "missing" ? "no value" : ($v > 1 ? "over 1 LSB" : $v)}]
} -output {*} -match glob -result {FAIL {over 1 LSB}}

cleanupTests
