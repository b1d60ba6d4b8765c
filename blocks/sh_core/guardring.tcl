# blocks/sh_core/guardring.tcl -- layout check: is there a guard ring around
# the hold capacitors?
# Sourced by tests/sh_layout.test (not by the ksc package).  Pure Tcl: reads
# the top cell's .mag written by the layout flow (build/lay/sh_core/sh_core.mag
# or a run folder's copy); the ring and its tie live in the top cell, the
# generated device cells are not read (only their `use` bounding boxes).
#
#   shguard::check MAGFILE ?options?  -> dict
#     options: -caps {CHA CHB} (instance-name prefixes of the hold caps)
#              -gnd vss  -maxgap 10.0 (um, ring inner edge to the caps)
#              -cfrac 0.8 (contacted fraction of each side)
#     result:  ok 0|1, reason TEXT, caps {x0 y0 x1 y1} (internal units, the
#              union of the caps' cell boxes), ring {x0 y0 x1 y1} (outer
#              box of the ring found), sides {left F right F bottom F top F}
#              (closure: fraction of each side covered by tap diffusion),
#              contact {...} (same for the tap contact), tied 0|1
#
# Method: top-cell paint is split into nets by touching shapes
# (psubdiff/psubdiffcont = tap, psubdiffcont/locali/viali = li, metal1..4 with
# their vias).  The hold caps are the `use` instances whose names start with
# a -caps prefix; their box is the union of the transformed cell boxes.  A
# ring candidate is a net holding tap diffusion; for each side of the caps'
# box, its tap-diffusion shapes lying wholly outside that side, within
# -maxgap of it, are projected onto that side extended to the ring corners:
# the ring is closed when all four projections cover 100 %.  Contacts
# (psubdiffcont) must cover -cfrac of each side, and the ring's net must
# hold the -gnd label (tied to the ground pin by top-cell metal).  ok when
# one candidate passes all three.

namespace eval shguard {
    variable cls {
        psubdiff {tap} psubstratepdiff {tap}
        psubdiffcont {tap li} psubstratepcontact {tap li}
        locali {li} viali {li m1} mcon {li m1}
        metal1 {m1} via1 {m1 m2} metal2 {m2} via2 {m2 m3}
        metal3 {m3} via3 {m3 m4} metal4 {m4}
    }
    variable lmap {locali li metal1 m1 metal2 m2 metal3 m3 metal4 m4}
}

# -> {shapes labels uses}; shapes {classes layer x0 y0 x1 y1},
# uses {inst x0 y0 x1 y1} (parent coordinates)
proc shguard::parse {magfile} {
    variable cls
    set fh [open $magfile]; set t [read $fh]; close $fh
    set shapes {}; set labels {}; set uses {}
    set layer ""; set inst ""; set tr {}
    foreach l [split $t \n] {
        if {[regexp {^use (\S+)\s+(\S+)} $l -> def inst]} { set tr {}; continue }
        if {$inst ne "" && [regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d e f]} {
            set tr [list $a $b $c $d $e $f]; continue
        }
        if {$inst ne "" && $tr ne "" && [regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> x0 y0 x1 y1]} {
            lassign $tr a b c d e f
            set xs {}; set ys {}
            foreach {px py} [list $x0 $y0 $x1 $y1 $x0 $y1 $x1 $y0] {
                lappend xs [expr {$a * $px + $b * $py + $c}]
                lappend ys [expr {$d * $px + $e * $py + $f}]
            }
            lappend uses [list $inst [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                              [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
            set inst ""; continue
        }
        if {[regexp {^<< (\S+) >>} $l -> layer]} { set inst ""; continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
            if {[dict exists $cls $layer]} { lappend shapes [list [dict get $cls $layer] $layer $a $b $c $d] }
            continue
        }
        if {[regexp {^[fr]?label\s+(\S+)\s+(?:\S+\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+(\S+)$} $l -> ly a b c d name]} {
            lappend labels [list $name $ly $a $b $c $d]
        }
    }
    return [list $shapes $labels $uses]
}

proc shguard::find {i} {
    variable P
    while {$P($i) != $i} { set P($i) $P($P($i)); set i $P($i) }
    return $i
}

# union-find over touching shapes sharing a conducting class -> root per shape
proc shguard::nets {shapes} {
    variable P
    array unset P
    set n [llength $shapes]
    set g 2000
    array set bin {}
    for {set i 0} {$i < $n} {incr i} {
        set P($i) $i
        lassign [lindex $shapes $i] ls - a b c d
        for {set x [expr {$a / $g}]} {$x <= $c / $g} {incr x} {
            for {set y [expr {$b / $g}]} {$y <= $d / $g} {incr y} {
                foreach m $ls { lappend bin($m,$x,$y) $i }
            }
        }
    }
    foreach k [array names bin] {
        set ids [lsort -integer -unique $bin($k)]
        set len [llength $ids]
        for {set p 0} {$p < $len} {incr p} {
            set i [lindex $ids $p]
            lassign [lindex $shapes $i] - - a b c d
            for {set q [expr {$p + 1}]} {$q < $len} {incr q} {
                set j [lindex $ids $q]
                lassign [lindex $shapes $j] - - e f gg h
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

# union length of intervals clipped to [lo, hi]
proc shguard::cover {ivs lo hi} {
    set ivs [lsort -integer -index 0 $ivs]
    set tot 0; set cur $lo
    foreach iv $ivs {
        lassign $iv a b
        set a [expr {max($a, $cur)}]; set b [expr {min($b, $hi)}]
        if {$b > $a} { incr tot [expr {$b - $a}]; set cur $b }
    }
    return $tot
}

# per side: fraction of that side covered by the given shapes {x0 y0 x1 y1}
# lying wholly outside the caps box on that side (within gap of it).  The
# spans run between the inner edges of the neighbouring sides, so a missing
# corner opens the ring too.
proc shguard::sides {rects caps gap} {
    lassign $caps cx0 cy0 cx1 cy1
    set S(left) {}; set S(right) {}; set S(bottom) {}; set S(top) {}
    foreach r $rects {
        lassign $r a b c d
        if {$c <= $cx0 && $cx0 - $c <= $gap} { lappend S(left) $r }
        if {$a >= $cx1 && $a - $cx1 <= $gap} { lappend S(right) $r }
        if {$d <= $cy0 && $cy0 - $d <= $gap} { lappend S(bottom) $r }
        if {$b >= $cy1 && $b - $cy1 <= $gap} { lappend S(top) $r }
    }
    # inner edges (the caps' own edges where a side is empty)
    set xl [expr {[llength $S(left)] ? [tcl::mathfunc::max {*}[lmap r $S(left) {lindex $r 2}]] : $cx0}]
    set xr [expr {[llength $S(right)] ? [tcl::mathfunc::min {*}[lmap r $S(right) {lindex $r 0}]] : $cx1}]
    set yb [expr {[llength $S(bottom)] ? [tcl::mathfunc::max {*}[lmap r $S(bottom) {lindex $r 3}]] : $cy0}]
    set yt [expr {[llength $S(top)] ? [tcl::mathfunc::min {*}[lmap r $S(top) {lindex $r 1}]] : $cy1}]
    set out {}
    foreach side {left right bottom top} {
        if {$side in {left right}} { set lo $yb; set hi $yt; set k0 1; set k1 3 } else { set lo $xl; set hi $xr; set k0 0; set k1 2 }
        set ivs [lmap r $S($side) { list [lindex $r $k0] [lindex $r $k1] }]
        dict set out $side [format %.3f [expr {double([cover $ivs $lo $hi]) / ($hi - $lo)}]]
    }
    return $out
}

proc shguard::check {magfile args} {
    set o [dict merge {-caps {CHA CHB} -gnd vss -maxgap 10.0 -cfrac 0.8} $args]
    variable lmap
    set gap [expr {int(round([dict get $o -maxgap] * 200))}]
    set r [dict create ok 0 reason "" caps {} ring {} sides {} contact {} tied 0]
    if {![file exists $magfile]} { dict set r reason "no file $magfile"; return $r }
    lassign [parse $magfile] shapes labels uses
    # the hold caps' box
    set cb {}
    foreach u $uses {
        lassign $u inst a b c d
        set hit 0
        foreach p [dict get $o -caps] { if {[string match ${p}* $inst]} { set hit 1 } }
        if {!$hit} continue
        if {$cb eq ""} { set cb [list $a $b $c $d] } else {
            lassign $cb p q s t
            set cb [list [expr {min($p,$a)}] [expr {min($q,$b)}] [expr {max($s,$c)}] [expr {max($t,$d)}]]
        }
    }
    if {$cb eq ""} { dict set r reason "no instance named [join [dict get $o -caps] { or }]* in $magfile"; return $r }
    dict set r caps $cb
    set root [nets $shapes]
    # ground net: shape under the -gnd label
    set gr ""
    foreach lb $labels {
        lassign $lb nm ly a b c d
        if {$nm ne [dict get $o -gnd]} continue
        set m [expr {[dict exists $lmap $ly] ? [dict get $lmap $ly] : $ly}]
        set cx [expr {($a + $c) / 2}]; set cy [expr {($b + $d) / 2}]
        foreach s $shapes rt $root {
            lassign $s ls - x0 y0 x1 y1
            if {$m in $ls && $x0 <= $cx && $cx <= $x1 && $y0 <= $cy && $cy <= $y1} { set gr $rt; break }
        }
    }
    # candidates: nets holding tap diffusion near the caps
    set cand {}
    foreach s $shapes rt $root {
        lassign $s ls ly
        if {"tap" in $ls && $rt ni $cand} { lappend cand $rt }
    }
    if {![llength $cand]} { dict set r reason "no tap diffusion in the top cell"; return $r }
    set best {}; set bestscore -1
    lassign $cb cx0 cy0 cx1 cy1
    foreach c $cand {
        set diff {}; set cont {}
        foreach s $shapes rt $root {
            if {$rt != $c} continue
            lassign $s ls ly a b cc d
            if {$ly in {psubdiff psubstratepdiff psubdiffcont psubstratepcontact}} { lappend diff [list $a $b $cc $d] }
            if {$ly in {psubdiffcont psubstratepcontact}} { lappend cont [list $a $b $cc $d] }
        }
        if {![llength $diff]} continue
        set sd [sides $diff $cb $gap]
        set sc [sides $cont $cb $gap]
        set score 0.0
        foreach {k v} $sd { set score [expr {$score + $v}] }
        if {$score > $bestscore} {
            set bestscore $score
            set xs {}; set ys {}
            foreach q $diff { lassign $q a b cc d; lappend xs $a $cc; lappend ys $b $d }
            set best [list $c $sd $sc [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                                           [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]]
        }
    }
    lassign $best c sd sc rbox
    dict set r sides $sd
    dict set r contact $sc
    dict set r ring $rbox
    dict set r tied [expr {$gr ne "" && $gr == $c}]
    set why {}
    foreach {k v} $sd { if {$v < 0.9995} { lappend why [format "%s side open (tap over %.1f %%)" $k [expr {100 * $v}]] } }
    # closed: the ring box must also enclose the caps' box on every side
    lassign $rbox rx0 ry0 rx1 ry1
    if {!($rx0 < $cx0 && $ry0 < $cy0 && $rx1 > $cx1 && $ry1 > $cy1)} { lappend why "ring does not enclose the caps" }
    foreach {k v} $sc { if {$v < [dict get $o -cfrac]} { lappend why [format "%s side contacted over %.1f %%" $k [expr {100 * $v}]] } }
    if {![dict get $r tied]} { lappend why "ring not tied to [dict get $o -gnd] by top-cell metal" }
    if {[llength $why]} {
        dict set r reason "guard ring around [join [dict get $o -caps] {, }]: [join $why {; }]"
    } else {
        dict set r ok 1
        dict set r reason [format "closed p+ ring %.1f x %.1f um around the hold caps (%.1f x %.1f um), contacted, tied to %s" \
            [expr {($rx1 - $rx0) / 200.0}] [expr {($ry1 - $ry0) / 200.0}] \
            [expr {($cx1 - $cx0) / 200.0}] [expr {($cy1 - $cy0) / 200.0}] [dict get $o -gnd]]
    }
    return $r
}
