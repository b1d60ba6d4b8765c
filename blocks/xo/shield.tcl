# blocks/xo/shield.tcl -- layout check: is the clock route shielded?
# Sourced by tests/xo.test (not by the ksc package).  Pure Tcl: reads the
# top cell's .mag written by the layout flow (build/lay/xo/xo.mag or a run
# folder's copy); the routes live in the top cell, the generated device
# cells are not read.
#
#   xoshield::check MAGFILE ?options?  -> dict
#     options: -net clk -gnd vss -layer metal3 -frac 0.9 -gap 2.0 (um)
#     result:  ok 0|1, reason TEXT, track {x0 y0 x1 y1} (internal units),
#              length_um, cover {above F below F} (fractions 0..1),
#              bbox {above {x0 y0 x1 y1} below {...}} of the shield shapes
#
# Method: top-cell paint on metal1..metal4 and the vias joining them
# (a via belongs to both metals) is split into nets by touching shapes; the
# nets of NET and GND are the ones holding their labels.  The NET route on
# LAYER is its longest shape there (a horizontal or vertical track; its
# via pads do not count).  For each side of the track, the GND shapes on
# LAYER (or a via touching LAYER) whose near edge lies within GAP of the
# track edge, with nothing of any other net on LAYER between, are projected
# on the track; the union of those projections over the track length is
# that side's cover.  ok when both sides cover >= FRAC.

namespace eval xoshield {
    # conducting layers of each .mag paint type (top cell of a routed block)
    variable cls {
        metal1 {m1} via1 {m1 m2} metal2 {m2} via2 {m2 m3}
        metal3 {m3} via3 {m3 m4} metal4 {m4} via4 {m4 m5} metal5 {m5}
    }
    variable lmap {metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5}
}

proc xoshield::parse {magfile} {
    variable cls
    set fh [open $magfile]; set t [read $fh]; close $fh
    set shapes {}; set labels {}
    set layer ""
    foreach l [split $t \n] {
        if {[regexp {^<< (\S+) >>} $l -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
            if {[dict exists $cls $layer]} { lappend shapes [list [dict get $cls $layer] $a $b $c $d] }
            continue
        }
        if {[regexp {^[fr]?label\s+(\S+)\s+(?:\S+\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+(\S+)$} $l -> ly a b c d name]} {
            lappend labels [list $name $ly $a $b $c $d]
        }
    }
    return [list $shapes $labels]
}

proc xoshield::find {i} {
    variable P
    while {$P($i) != $i} { set P($i) $P($P($i)); set i $P($i) }
    return $i
}

# union-find over touching shapes that share a conducting layer
proc xoshield::nets {shapes} {
    variable P
    array unset P
    set n [llength $shapes]
    set g 2000
    array set bin {}
    for {set i 0} {$i < $n} {incr i} {
        set P($i) $i
        lassign [lindex $shapes $i] ls a b c d
        for {set x [expr {$a / $g - 1}]} {$x <= $c / $g + 1} {incr x} {
            for {set y [expr {$b / $g - 1}]} {$y <= $d / $g + 1} {incr y} {
                foreach m $ls { lappend bin($m,$x,$y) $i }
            }
        }
    }
    foreach k [array names bin] {
        set ids [lsort -integer -unique $bin($k)]
        set len [llength $ids]
        for {set p 0} {$p < $len} {incr p} {
            set i [lindex $ids $p]
            lassign [lindex $shapes $i] - a b c d
            for {set q [expr {$p + 1}]} {$q < $len} {incr q} {
                set j [lindex $ids $q]
                lassign [lindex $shapes $j] - e f gg h
                if {$e <= $c && $gg >= $a && $f <= $d && $h >= $b} {
                    set ri [find $i]; set rj [find $j]
                    if {$ri != $rj} { set P($ri) $rj }
                }
            }
        }
    }
    set root {}
    for {set i 0} {$i < $n} {incr i} { lappend root [find $i] }
    return $root
}

# net root of the label NAME (a shape on the label's layer under its centre)
proc xoshield::labelnet {shapes root labels name} {
    variable lmap
    foreach lb $labels {
        lassign $lb nm ly a b c d
        if {$nm ne $name} continue
        set m [expr {[dict exists $lmap $ly] ? [dict get $lmap $ly] : $ly}]
        set cx [expr {($a + $c) / 2}]; set cy [expr {($b + $d) / 2}]
        set i 0
        foreach s $shapes {
            lassign $s ls x0 y0 x1 y1
            if {$m in $ls && $x0 <= $cx && $cx <= $x1 && $y0 <= $cy && $cy <= $y1} { return [lindex $root $i] }
            incr i
        }
    }
    return ""
}

# total length of the union of intervals (each {a b}) clipped to [lo, hi]
proc xoshield::cover {ivs lo hi} {
    set ivs [lsort -integer -index 0 $ivs]
    set tot 0; set cur $lo
    foreach iv $ivs {
        lassign $iv a b
        set a [expr {max($a, $cur)}]; set b [expr {min($b, $hi)}]
        if {$b > $a} { incr tot [expr {$b - $a}]; set cur $b }
    }
    return $tot
}

proc xoshield::check {magfile args} {
    set o [dict merge {-net clk -gnd vss -layer metal3 -frac 0.9 -gap 2.0} $args]
    set net [dict get $o -net]; set gnd [dict get $o -gnd]
    variable lmap
    set m [dict get $lmap [dict get $o -layer]]
    set gap [expr {int(round([dict get $o -gap] * 200))}]
    set r [dict create ok 0 reason "" track {} length_um 0 cover {above 0 below 0} bbox {above {} below {}}]
    if {![file exists $magfile]} { dict set r reason "no file $magfile"; return $r }
    lassign [parse $magfile] shapes labels
    set root [nets $shapes]
    set rn [labelnet $shapes $root $labels $net]
    set rg [labelnet $shapes $root $labels $gnd]
    if {$rn eq ""} { dict set r reason "no $net label on paint"; return $r }
    if {$rg eq ""} { dict set r reason "no $gnd label on paint"; return $r }
    if {$rn == $rg} { dict set r reason "$net and $gnd are one net"; return $r }
    # the route: longest pure-metal shape of NET on the layer
    set best {}; set bl 0
    foreach s $shapes rt $root {
        lassign $s ls x0 y0 x1 y1
        if {$rt != $rn || $ls ne [list $m]} continue
        set len [expr {max($x1 - $x0, $y1 - $y0)}]
        if {$len > $bl} { set bl $len; set best [list $x0 $y0 $x1 $y1] }
    }
    if {$best eq ""} { dict set r reason "$net has no [dict get $o -layer] route"; return $r }
    lassign $best tx0 ty0 tx1 ty1
    set horiz [expr {$tx1 - $tx0 >= $ty1 - $ty0}]
    # work in track coordinates: u along, v across
    if {$horiz} { set u0 $tx0; set u1 $tx1; set v0 $ty0; set v1 $ty1 } else { set u0 $ty0; set u1 $ty1; set v0 $tx0; set v1 $tx1 }
    # extend the route along its own direction over NET's collinear pieces
    foreach s $shapes rt $root {
        lassign $s ls x0 y0 x1 y1
        if {$rt != $rn || $m ni $ls} continue
        if {$horiz} { set a $x0; set b $x1; set c $y0; set d $y1 } else { set a $y0; set b $y1; set c $x0; set d $x1 }
        if {$c <= $v0 && $d >= $v1 && $b >= $u0 && $a <= $u1} { set u0 [expr {min($u0, $a)}]; set u1 [expr {max($u1, $b)}] }
    }
    dict set r track [expr {$horiz ? [list $u0 $v0 $u1 $v1] : [list $v0 $u0 $v1 $u1]}]
    dict set r length_um [expr {($u1 - $u0) / 200.0}]
    # shapes on the layer, in track coordinates, with their net
    set on {}
    foreach s $shapes rt $root {
        lassign $s ls x0 y0 x1 y1
        if {$m ni $ls} continue
        if {$horiz} { lappend on [list $rt $x0 $x1 $y0 $y1] } else { lappend on [list $rt $y0 $y1 $x0 $x1] }
    }
    set why {}
    foreach side {above below} {
        set ivs {}; set bb {}
        foreach s $on {
            lassign $s rt a b c d
            if {$rt != $rg || $b <= $u0 || $a >= $u1} continue
            if {$side eq "above"} {
                if {$c < $v1 || $c - $v1 > $gap} continue
                set lo $v1; set hi $c
            } else {
                if {$d > $v0 || $v0 - $d > $gap} continue
                set lo $d; set hi $v0
            }
            # nothing of another net (NET's own pads aside) in between
            set blocked 0
            foreach q $on {
                lassign $q rq e f g h
                if {$rq == $rg || $rq == $rn} continue
                if {$f > max($a, $u0) && $e < min($b, $u1) && $h > $lo && $g < $hi} { set blocked 1; break }
            }
            if {$blocked} continue
            lappend ivs [list $a $b]
            set box [expr {$horiz ? [list $a $c $b $d] : [list $c $a $d $b]}]
            if {$bb eq ""} { set bb $box } else {
                lassign $bb p0 p1 p2 p3; lassign $box q0 q1 q2 q3
                set bb [list [expr {min($p0,$q0)}] [expr {min($p1,$q1)}] [expr {max($p2,$q2)}] [expr {max($p3,$q3)}]]
            }
        }
        set f [expr {double([cover $ivs $u0 $u1]) / ($u1 - $u0)}]
        dict set r cover $side [format %.3f $f]
        dict set r bbox $side $bb
        if {$f < [dict get $o -frac]} {
            lappend why [format "%s side: %s over %.1f %% of the %s route (need %.0f %%)" \
                             $side $gnd [expr {100 * $f}] $net [expr {100 * [dict get $o -frac]}]]
        }
    }
    if {[llength $why]} {
        dict set r reason [join $why "; "]
    } else {
        dict set r ok 1
        dict set r reason [format "%s route %.1f um on %s: %s both sides (%.1f %% / %.1f %%)" $net \
            [dict get $r length_um] [dict get $o -layer] $gnd \
            [expr {100 * [dict get $r cover above]}] [expr {100 * [dict get $r cover below]}]]
    }
    return $r
}
