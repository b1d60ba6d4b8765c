# sh_layout.test -- the sample-hold core's layout (blocks/sh_core/layout.tcl):
# zero errors on both DRC decks, LVS unique match with pins and sizes, the
# guard ring around the hold capacitors found by blocks/sh_core/guardring.tcl
# (and missed once it is erased on a copy), and the planted fault "M2 of the
# hold mirror widened 20 %" on a layout copy caught by LVS as a property error.
#
# Every layout is made here, in its own run folder under build/runs; nothing
# earlier in build/ is read and blocks/ is never written.  40 s (idle) to
# 75 s (loaded 8-core machine): two Magic layouts, one full DRC on each
# deck, two extractions and LVS runs, two Magic edits.
#
# The op-amp is a subcell of the layout and is referenced by name in
# sh_core.spice (`XOA ... opamp`); ksc::phys::lvsref (what `ksc lvs` uses)
# writes sh_core.spice followed by the sub-blocks' .spice as the reference.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc
source [file join $root blocks sh_core guardring.tcl]
namespace eval ::shlay {}
proc ::shlay::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc ::shlay::spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# sh_core.spice + the netlists of the blocks it instantiates -> file in DIR

# ---- the intact layout: both DRC decks, LVS
test sh-drc-1 {sh_core layout: Magic drc(full) and KLayout sky130A_mr.drc both 0} -body {
    lassign [ksc::phys::drcblock sh_core] nm nk ::shlay::d why rules
    list $nm $nk $why $rules
} -output {*} -match glob -result {0 0 {} {}}

test sh-lvs-1 {sh_core layout (op-amp subcell) vs schematic + opamp.spice: unique match, no property errors, pins in order} -body {
    set lay [ksc::phys::extract $::shlay::d sh_core lay]
    set r [ksc::phys::lvs $lay [ksc::phys::lvsref sh_core $::shlay::d] sh_core]
    list [dict get $r ok] [dict get $r reason]
} -result {1 {circuits match uniquely}}

# ---- guard ring around the hold caps
test sh-guard-1 {a closed p+ ring, contacted and tied to vss, around CHA/CHB} -body {
    set r [shguard::check [file join $::shlay::d sh_core.mag]]
    list [dict get $r ok] [dict get $r reason]
} -match glob -result {1 {closed p+ ring * around the hold caps*tied to vss}}

# The ring erased on a copy (tap, contact and li over the ring's outline,
# Magic `erase` on the saved copy): the check must fail.  A second copy with
# only the left side erased must fail on that side.
test sh-guard-2 {guard ring erased on a layout copy under build/: the check fails} -body {
    set r0 [shguard::check [file join $::shlay::d sh_core.mag]]
    lassign [dict get $r0 ring] x0 y0 x1 y1
    lassign [dict get $r0 caps] c0 c1 c2 c3
    set res {}
    foreach cut {all left} {
        set d [ksc::rundir fault_sh_noring_$cut]
        foreach f [glob -directory $::shlay::d *.mag] { file copy $f $d }
        if {$cut eq "all"} {
            set body "box $x0 $y0 $x1 $y1; erase psubdiff; erase psc; erase locali"
        } else {
            set body "box $x0 $y0 [expr {$c0 - 1}] $y1; erase psubdiff; erase psc; erase locali"
        }
        ksc::fault::edit $d sh_core $body
        set r [shguard::check [file join $d sh_core.mag]]
        lappend res [dict get $r ok]
        if {$cut eq "left"} { lappend res [dict get $r sides left] [dict get $r sides right] }
    }
    set res
} -result {0 0 0.000 1.000}

# ---- planted fault: M2 of the hold mirror widened 20 % on a layout copy
# (the `set SC_W(M2A) ""` hook line of the copy set to 1.2 x the schematic's w)
test sh-fault-1 {M2A widened 20 % in a layout copy: LVS property error} -body {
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
    list $n [dict get $r ok] [dict get $r property_errors] [dict get $r unique]
} -result {1 0 1 1}

cleanupTests
