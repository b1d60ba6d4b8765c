# flow.test -- physical flow of block vi (Magic, KLayout, netgen, ngspice)
# and the three planted layout faults.  Every figure is built fresh here.
package require tcltest
namespace import ::tcltest::*
package require ksc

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
proc ::flowtest::drc {}   { once drc   {ksc::phys::drcblock vi} }
proc ::flowtest::lvs {}   { once lvs   {ksc::phys::lvsblock vi} }
proc ::flowtest::pex {}   { once pex   {ksc::phys::pexblock vi} }
proc ::flowtest::fault {name} { once f_$name [list ksc::fault::$name vi] }
proc ::flowtest::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# Resistance of each side of vi for the schematic and the three layout
# views, one ngspice run (tt, 27 C, 0.25 V across, body at 0 V).
proc ::flowtest::rsim {} {
    once rsim {
        set d [ksc::rundir test_rsim_vi]
        set views [list sch [ksc::phys::schematic vi]]
        foreach v {lay pexc pex} { lappend views $v [ksc::phys::netlist vi $v] }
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

test flow-1.1 {vi: Magic drc(full) is clean} -body {
    lindex [::flowtest::drc] 0
} -result 0

test flow-1.2 {vi: KLayout sky130A_mr.drc (feol beol offgrid floating_met) is clean} -body {
    lindex [::flowtest::drc] 1
} -result 0

test flow-2.1 {vi: LVS matches uniquely, no property, pin or port errors} -body {
    set r [::flowtest::lvs]
    list [dict get $r ok] [dict get $r unique] [dict get $r property_errors] \
        [dict get $r badnets] [dict get $r badelements]
} -result {1 1 0 0 0}

test flow-2.2 {vi: extracted subckt has the schematic's port order} -body {
    set d [file dirname [dict get [::flowtest::lvs] log]]
    ksc::phys::ports [file join $d vi_lay.spice] vi
} -result {inp inn outp outn vss}

test flow-2.3 {ksc lvs vi returns 0 and records lvs_match 1} -body {
    set rc [ksc::verb::lvs vi]
    set t [::flowtest::slurp [file join [ksc::root] build results lvs_vi.tsv]]
    list $rc [regexp -line {^lvs_match\tvi\t1\t.*\tPASS} $t]
} -result {0 1} -output {*lvs_match*} -match glob

test flow-3.1 {vi: C-only netlist defines .subckt vi with parasitic caps, no R} -body {
    set f [lindex [::flowtest::pex] 0]
    lassign [ksc::phys::pexstats $f] nr nc
    list [ksc::phys::ports $f vi] [expr {$nc > 0}] $nr
} -result {{inp inn outp outn vss} 1 0}

test flow-3.2 {vi: R+C netlist defines .subckt vi with parasitic R and C} -body {
    set f [lindex [::flowtest::pex] 1]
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

test flow-4.1 {fault spacing: Magic DRC reports a met1 spacing error} -body {
    set r [::flowtest::fault spacing]
    list [expr {[dict get $r magic] > 0}] [dict get $r magic_spacing]
} -result {1 1}

test flow-4.2 {fault spacing: KLayout DRC reports m1.2} -body {
    set r [::flowtest::fault spacing]
    list [expr {[dict get $r klayout] > 0}] [dict get $r klayout_spacing]
} -result {1 1}

test flow-4.3 {fault short (met1 strap outp-outn): LVS fails} -body {
    set r [::flowtest::fault short]
    list [dict get $r caught] [dict get $r ok]
} -result {1 0}

test flow-4.4 {fault mis-sized R2 (l +5%): LVS reports a property error} -body {
    set r [::flowtest::fault missize]
    list [dict get $r caught] [dict get $r ok] [dict get $r property_errors]
} -result {1 0 1}

test flow-4.5 {faults never touch blocks/} -body {
    set dirs {}
    foreach f {spacing short missize} {
        lappend dirs [string match [file join [ksc::root] build runs]/* [dict get [::flowtest::fault $f] dir]]
    }
    set dirs
} -result {1 1 1}

cleanupTests
