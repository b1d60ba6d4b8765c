# fault.tcl -- planted layout faults.  Each one lays the block out fresh in
# its own run folder under build/runs/ (a copy: blocks/ is never written),
# plants the fault in that copy, runs the checker that must catch it and
# returns a dict:
#   fault NAME  planted TEXT  caught 0|1  dir RUNDIR  + the checker's result
#
#   ksc::fault::spacing ?BLOCK? ?PIN?        met1 sliver 0.07 um beside PIN's pad
#                                            -> Magic AND KLayout DRC must flag it
#   ksc::fault::short ?BLOCK? ?PINA? ?PINB?  met1 strap joining two pin pads
#                                            -> LVS must fail
#   ksc::fault::missize ?BLOCK? ?INST? ?L?   one resistor regenerated with a
#                                            different l -> LVS property error
#   ksc::fault::all ?BLOCK?                  the three, -> list of dicts
#   ksc::fault::cmdetshort TEXT              the op-amp schematic TEXT with its
#                                            CM detector XM3 shorted -> {n TEXT'}
#   ksc::fault::row NAME ID CORNER ?DIR?     a result row -> {value status}
#   ksc::fault::simstatus NAME ID CORNER ?DIR?  its status, but "nosim" for a
#                                            row without a simulated number
# Procs only.

namespace eval ksc::fault {}
namespace eval ksc::phys {}
namespace eval ksc::verb {}

# Edit the laid-out copy in DIR with a Magic body run on cell CELL, then
# save the edited top cell (only it changes; `writeall force` rewrote the
# generated device cells at magscale 1 and rounded their half-lambda edges:
# measured, the shorted op-amp copy extracted XM3 at w 0.41, a width the
# model bins do not cover, so the simulation errored) and rewrite the GDS.
proc ksc::fault::edit {dir cell body} {
    ksc::phys::magic $dir fault_edit [string map [list @C@ $cell @BODY@ $body] {
        load @C@
        units internal
        snap internal
        select top cell
        @BODY@
        select clear
        save @C@
        gds write @C@.gds
    }]
}

# Box (internal units) of a label in the saved copy: parsed from the .mag.
proc ksc::fault::labelbox {dir cell pin} {
    set fh [open [file join $dir $cell.mag]]; set t [read $fh]; close $fh
    foreach l [split $t \n] {
        if {[regexp {^[fr]?label\s+(\S+)\s+(?:\S+\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+(\S+)$} $l -> layer x0 y0 x1 y1 name]
            && $name eq $pin} {
            return [list $layer $x0 $y0 $x1 $y1]
        }
    }
    ksc::die "fault: no label '$pin' in $cell.mag"
}

# (1) spacing cut: a met1 sliver 0.20 um wide, 0.07 um left of PIN's met1
# pad (m1.2 minimum is 0.14 um).
proc ksc::fault::spacing {{block vi} {pin outp}} {
    set d [ksc::rundir fault_spacing_$block]
    ksc::phys::layout $block $d
    lassign [labelbox $d $block $pin] layer x0 y0 x1 y1
    if {$layer ne "metal1"} { ksc::die "fault spacing: pin $pin is on $layer, expected metal1" }
    set gap 14; set w 40
    set sx1 [expr {$x0 - $gap}]; set sx0 [expr {$sx1 - $w}]
    edit $d $block "box $sx0 $y0 $sx1 $y1; paint metal1"
    set planted [format "met1 sliver %.2f x %.2f um at %.3f um from the %s pad (m1.2 min 0.14 um)" \
                     [expr {$w / 200.0}] [expr {($y1 - $y0) / 200.0}] [expr {$gap / 200.0}] $pin]
    set nm [ksc::phys::drc_magic $d $block why]
    set nk [ksc::phys::drc_klayout [file join $d $block.gds] $block rules]
    # caught only when each tool names a spacing rule
    set mspace 0
    foreach w $why { if {[string match -nocase "*metal1*spacing*" $w]} { set mspace 1 } }
    set kspace [dict exists $rules m1.2]
    return [dict create fault spacing planted $planted dir $d \
                magic $nm klayout $nk magic_why $why klayout_rules $rules \
                magic_spacing $mspace klayout_spacing $kspace \
                caught [expr {$nm > 0 && $nk > 0 && $mspace && $kspace}]]
}

# (2) net short: a met1 strap over the bounding box of two pin pads.
proc ksc::fault::short {{block vi} {pa outp} {pb outn}} {
    set d [ksc::rundir fault_short_$block]
    ksc::phys::layout $block $d
    lassign [labelbox $d $block $pa] la ax0 ay0 ax1 ay1
    lassign [labelbox $d $block $pb] lb bx0 by0 bx1 by1
    if {$la ne "metal1" || $lb ne "metal1"} { ksc::die "fault short: pins must be on metal1" }
    set x0 [expr {min($ax0, $bx0)}]; set x1 [expr {max($ax1, $bx1)}]
    set y0 [expr {max($ay0, $by0)}]; set y1 [expr {min($ay1, $by1)}]
    if {$y1 - $y0 < 28} { ksc::die "fault short: pads $pa and $pb do not face each other" }
    edit $d $block "box $x0 $y0 $x1 $y1; paint metal1"
    set lay [ksc::phys::extract $d $block lay 0]
    set r [ksc::phys::lvs $lay [ksc::phys::lvsref $block $d] $block]
    return [dict merge $r [dict create fault short dir $d \
                planted "met1 strap joining $pa and $pb" caught [expr {![dict get $r ok]}]]]
}

# (3) mis-sized device: the block's layout.tcl copied with `set L(INST) L`,
# so the generator redraws that one resistor; LVS against the unchanged
# schematic must report a property error.
proc ksc::fault::missize {{block vi} {inst R2} {l 18.27}} {
    set d [ksc::rundir fault_missize_$block]
    set src [ksc::phys::layoutscript $block]
    set fh [open $src]; set t [read $fh]; close $fh
    set re "(?n)^set L\\($inst\\)\\s+(\\S+)\\s*\$"
    if {![regexp $re $t -> orig]} { ksc::die "fault missize: no 'set L($inst) ...' line in $src" }
    regsub $re $t "set L($inst) $l" t
    set copy [file join $d layout_missized.tcl]
    set fh [open $copy w]; puts -nonewline $fh $t; close $fh
    ksc::phys::layout $block $d $copy
    set lay [ksc::phys::extract $d $block lay 0]
    set r [ksc::phys::lvs $lay [ksc::phys::lvsref $block $d] $block]
    return [dict merge $r [dict create fault missize dir $d \
                planted "$inst l $orig -> $l um ([format %+.1f [expr {100.0 * ($l - $orig) / $orig}]]%)" \
                caught [expr {![dict get $r ok] && [dict get $r property_errors]}]]]
}

proc ksc::fault::all {{block vi}} {
    return [list [spacing $block] [short $block] [missize $block]]
}

# The op-amp's CM detector device XM3 shorted drain (outp) to source (y)
# through 1 ohm, added to the subcircuit in TEXT (opamp.spice).  Net y
# stays, so the benches' .nodeset on the op-amp's y still applies (renaming
# y to outp removed the node: the deck stopped on a .nodeset syntax error and
# the row read "failed", not a value).  -> {number of plants (1) text}
proc ksc::fault::cmdetshort {text} {
    set n [regsub {(?n)^\.ends opamp} $text "RFAULT outp y 1\n.ends opamp" text]
    list $n $text
}

# Row ID at CORNER of results NAME (NAME.tsv in DIR, default the results
# folder) -> {value status}; {"" none} when there is no such row.  The
# status is the value re-judged against the spec (ksc::unmet::rejudge).
proc ksc::fault::row {name id corner {dir ""}} {
    if {$dir eq ""} { set dir [ksc::resultsdir] }
    set f [file join $dir $name.tsv]
    if {![file exists $f]} { return {{} none} }
    set fh [open $f]; set t [read $fh]; close $fh
    foreach r [lrange [split [string trim $t] \n] 1 end] {
        set x [split $r \t]
        if {[lindex $x 0] eq $id && [lindex $x 1] eq $corner} {
            return [list [lindex $x 2] [ksc::unmet::rejudge $id [lindex $x 2] [lindex $x 7]]]
        }
    }
    return {{} none}
}

# A planted fault is caught only by a simulated value: a deck that did not
# run leaves "failed" rows, which are FAIL too and would let a broken copy
# pass a fault test.  -> the row's status, "nosim" when it has no finite
# number (failed, missing, NaN, Inf).
proc ksc::fault::simstatus {name id corner {dir ""}} {
    lassign [row $name $id $corner $dir] v st
    if {$st ne "none" && ![ksc::spec::isnum $v]} { return nosim }
    return $st
}
