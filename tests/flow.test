# flow.test -- physical flow of block vi (Magic, KLayout, netgen, ngspice).
# The intact vi is not laid out, checked or extracted again here:
# tests/check.test runs `ksc check` first, and these tests assert on the
# rows it wrote to build/results (drc_vi, lvs_vi) and on the netlists it
# extracted in its layout folder under build/runs (port order, parasitics,
# and one ngspice run of the four views' resistance; not a project bench).
# `ksc lvs vi` (the verb, user's form) writes its lvs_vi row to a results
# folder of its own, never over check's.
# Physical gates, each a planted fault on a layout copy in its own run
# folder under build/runs, each shown to FAIL its row (ksc::record into a
# private results folder):
#   spacing  met1 sliver 0.07 um beside outp -> drc_magic_errors and
#            drc_klayout_errors FAIL (both tools name a spacing rule)
#   short    met1 strap outp-outn            -> LVS fails, lvs_match FAILs
#   missize  R2 l +5 %                       -> LVS property error, lvs_match FAILs
#   pin      pin label outp renamed outx     -> LVS pin/port failure, lvs_match FAILs
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc

# ---- check's rows.  tests/check.test runs `ksc check` first: its rows are
# in build/results (ksc::resultsdir), its layouts, netlists and bench runs
# under build/runs.  A missing table is an error naming check.test.
source [file join [file dirname [file normalize [info script]]] chk.tcl]
namespace eval ::flowtest {
    variable memo
    array set memo {}
}
# Run a step once per file, keep its result (or its error) for every test.
proc ::flowtest::once {key script} {
    variable memo
    if {![info exists memo($key)]} {
        set memo($key) [list [catch {uplevel #0 $script} r] $r]
    }
    lassign $memo($key) code r
    if {$code} { error $r }
    return $r
}
proc ::flowtest::fault {name} { once f_$name [list ksc::fault::$name vi] }
proc ::flowtest::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# check's netlist of vi for VIEW (lay pexc pex), from its layout folder
proc ::flowtest::net {view} {
    set f [file join [::chk::physdir vi] vi_$view.spice]
    if {![file exists $f]} { error "$f is missing: tests/check.test (ksc check) did not extract it" }
    return $f
}
# ROWS ({id corner value note}) recorded as results NAME in a results folder
# of their own -> list of their statuses (the gate `ksc check` applies)
proc ::flowtest::gate {name rows} {
    set d [ksc::rundir gate_$name]
    set keep [ksc::resultsdir]
    ksc::resultsdir $d
    try { ksc::record $name $rows } finally { ksc::resultsdir $keep }
    lmap r $rows { lindex [ksc::fault::row $name [lindex $r 0] [lindex $r 1] $d] 1 }
}
# The pin fault: a fresh vi layout in its own run folder, the outp pin
# label renamed outx in it (Magic setlabel on the saved copy), extracted
# without the port check, LVS'd against the schematic.
proc ::flowtest::pinfault {} {
    once f_pin {
        set d [ksc::rundir fault_pin_vi]
        ksc::phys::layout vi $d
        lassign [ksc::fault::labelbox $d vi outp] layer x0 y0 x1 y1
        ksc::fault::edit $d vi "box $x0 $y0 $x1 $y1; select area labels; setlabel text outx"
        set lay [ksc::phys::extract $d vi lay 0]
        set r [ksc::phys::lvs $lay [ksc::phys::lvsref vi $d] vi]
        dict merge $r [dict create fault pin dir $d planted "pin label outp renamed outx" \
                           ports [ksc::phys::ports $lay vi] caught [expr {![dict get $r ok]}]]
    }
}

# Resistance of each side of vi for the schematic and check's three layout
# views, one ngspice run (tt, 27 C, 0.25 V across, body at 0 V).
proc ::flowtest::rsim {} {
    once rsim {
        set d [ksc::rundir test_rsim_vi]
        set views [list sch [ksc::phys::schematic vi]]
        foreach v {lay pexc pex} { lappend views $v [::flowtest::net $v] }
        set deck "* vi resistance, every view\n.lib [ksc::modellib] tt\n.temp 27\n"
        append deck "Vp ip 0 1.0\nVn in 0 0.5\nVo o 0 0.75\nVs s 0 0\n"
        set i 0
        foreach {v f} $views {
            # give each copy of .subckt vi its own name
            set t [::flowtest::slurp $f]
            regsub -all -line -nocase {^(\.subckt|\.ends)\s+vi\y} $t "\\1 vi_$v" t
            set g [file join $d vi_$v.spice]
            set fh [open $g w]; puts $fh $t; close $fh
            append deck ".include $g\n"
            append deck "Vp$v ip ip$v 0\nVn$v in in$v 0\nX$v ip$v in$v o o s vi_$v\n"
        }
        append deck ".control\nop\n"
        foreach {v f} $views {
            append deck "let rp = 0.25/i(vp$v)\nlet rn = 0.25/(-i(vn$v))\necho KSC $v \$&rp \$&rn\n"
        }
        append deck ".endc\n.end\n"
        set sp [file join $d rsim.sp]
        set fh [open $sp w]; puts $fh $deck; close $fh
        catch {exec [ksc::need ngspice] -b $sp 2>@1} out
        set fh [open [file join $d rsim.log] w]; puts $fh $out; close $fh
        set r {}
        foreach {- v a b} [regexp -all -inline -line {^KSC (\S+) (\S+) (\S+)} $out] { dict set r $v [list $a $b] }
        if {[dict size $r] != 4} { error "ngspice gave [dict size $r] of 4 views (see [file join $d rsim.log])" }
        set r
    }
}

# ---- the intact vi: check's rows and netlists
test flow-1.1 {vi: Magic drc(full) is clean (check's drc_vi.tsv)} -body {
    lrange [::chk::row drc_vi drc_magic_errors vi] 0 1
} -result {0 PASS}

test flow-1.2 {vi: KLayout sky130A_mr.drc (feol beol offgrid floating_met) is clean (check's drc_vi.tsv)} -body {
    lrange [::chk::row drc_vi drc_klayout_errors vi] 0 1
} -result {0 PASS}

test flow-2.1 {vi: LVS matches uniquely, no property, pin or port errors (check's lvs_vi.tsv and netgen log)} -body {
    set t [::flowtest::slurp [file join [::chk::physdir vi] lvs_vi.log]]
    list [lrange [::chk::row lvs_vi lvs_match vi] 0 1] \
        [string match "*Final result: Circuits match uniquely.*" $t] \
        [string match "*Property errors were found*" $t] \
        [regexp -nocase {failed pin matching|pin mismatch|port errors|ports do not match} $t]
} -result {{1 PASS} 1 0 0}

test flow-2.2 {vi: check's extracted subckt has the schematic's port order} -body {
    ksc::phys::ports [::flowtest::net lay] vi
} -result {inp inn outp outn vss}

test flow-2.3 {ksc lvs vi returns 0 and records lvs_match 1 (in a results folder of its own)} -setup {
    set keep [ksc::resultsdir]
    set ::flowtest::lvsdir [ksc::rundir flow_lvs_verb]
    ksc::resultsdir $::flowtest::lvsdir
} -body {
    set rc [ksc::verb::lvs vi]
    set t [::flowtest::slurp [file join $::flowtest::lvsdir lvs_vi.tsv]]
    list $rc [regexp -line {^lvs_match\tvi\t1\t.*\tPASS} $t]
} -cleanup {
    ksc::resultsdir $keep
} -result {0 1} -output {*lvs_match*} -match glob

test flow-3.1 {vi: check's C-only netlist defines .subckt vi with parasitic caps, no R} -body {
    set f [::flowtest::net pexc]
    lassign [ksc::phys::pexstats $f] nr nc
    list [ksc::phys::ports $f vi] [expr {$nc > 0}] $nr
} -result {{inp inn outp outn vss} 1 0}

test flow-3.2 {vi: check's R+C netlist defines .subckt vi with parasitic R and C} -body {
    set f [::flowtest::net pex]
    lassign [ksc::phys::pexstats $f] nr nc
    list [ksc::phys::ports $f vi] [expr {$nr > 0}] [expr {$nc > 0}]
} -result {{inp inn outp outn vss} 1 1}

test flow-3.3 {vi: every view simulates to 12.5 kohm +/-1% per side; pex adds wiring R} -body {
    set r [::flowtest::rsim]
    set bad {}
    dict for {v rr} $r {
        foreach x $rr { if {abs($x / 12500.0 - 1.0) > 0.01} { lappend bad "$v=$x" } }
    }
    if {[lindex [dict get $r pex] 0] <= [lindex [dict get $r lay] 0]} { lappend bad "pex R not above lay R" }
    set bad
} -result {}

# ---- planted faults on layout copies: each must FAIL its row
test flow-4.1 {fault spacing: Magic DRC reports a met1 spacing error, drc_magic_errors FAILs} -body {
    set r [::flowtest::fault spacing]
    list [expr {[dict get $r magic] > 0}] [dict get $r magic_spacing] \
        [::flowtest::gate drc_vi [list [list drc_magic_errors vi [dict get $r magic]]]]
} -output {*} -match glob -result {1 1 FAIL}

test flow-4.2 {fault spacing: KLayout DRC reports m1.2, drc_klayout_errors FAILs} -body {
    set r [::flowtest::fault spacing]
    list [expr {[dict get $r klayout] > 0}] [dict get $r klayout_spacing] \
        [::flowtest::gate drc_vi [list [list drc_klayout_errors vi [dict get $r klayout]]]]
} -output {*} -match glob -result {1 1 FAIL}

test flow-4.3 {fault short (met1 strap outp-outn): LVS fails, lvs_match FAILs} -body {
    set r [::flowtest::fault short]
    list [dict get $r caught] [dict get $r ok] [::flowtest::gate lvs_vi [list [list lvs_match vi [dict get $r ok]]]]
} -output {*} -match glob -result {1 0 FAIL}

test flow-4.4 {fault mis-sized R2 (l +5%): LVS reports a property error, lvs_match FAILs} -body {
    set r [::flowtest::fault missize]
    list [dict get $r caught] [dict get $r ok] [dict get $r property_errors] \
        [::flowtest::gate lvs_vi [list [list lvs_match vi [dict get $r ok]]]]
} -output {*} -match glob -result {1 0 1 FAIL}

test flow-4.5 {faults never touch blocks/: every copy is a run folder under build/runs} -body {
    set dirs {}
    foreach f {spacing short missize} {
        lappend dirs [string match [file join [ksc::root] build runs]/* [dict get [::flowtest::fault $f] dir]]
    }
    lappend dirs [string match [file join [ksc::root] build runs]/* [dict get [::flowtest::pinfault] dir]]
} -result {1 1 1 1}

test flow-4.6 {fault pin (label outp renamed outx): LVS pin/port failure, lvs_match FAILs} -body {
    set r [::flowtest::pinfault]
    list [dict get $r ports] [dict get $r caught] [dict get $r ok] \
        [regexp {pin/port failure} [dict get $r reason]] [regexp {port order} [dict get $r reason]] \
        [::flowtest::gate lvs_vi [list [list lvs_match vi [dict get $r ok]]]]
} -output {*} -match glob -result {{inp inn outx outn vss} 1 0 1 1 FAIL}

cleanupTests
