# lib/magic/layhelp.tcl -- Magic-side helpers shared by the block layout
# generators (blocks/*/layout.tcl).  ksc::phys::layout sources this file in
# the Magic process before the block's layout.tcl, so every generator (and
# every planted-fault copy of one) sees the same procs.
#
# Units are Magic internal units of the sky130A tech (5 nm); via sizes are
# the kit's minimum enclosures.  Generators keep their placement globals:
# D(name) = device record (fingers reads its m), OFF(inst) = {def x y} and
# RC(def) = cached rectangles of a generated cell (op_geom).

# instance names of the m fingers of device N: N_1 .. N_m
proc fingers {n} { global D; set o {}; for {set k 1} {$k <= [lindex $D($n) 3]} {incr k} { lappend o ${n}_$k }; return $o }
# paint LAYER over the box spanned by two corners, in any order
proc op_box {x0 y0 x1 y1 layer} {
    box [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}
# met1-via1-met2 pad centred on (x, y)
proc op_via1 {x y} {
    op_box [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}] metal1
    op_box [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}] metal2
    op_box [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}] via1
}
# met2-via2-met3
proc op_via2 {x y} {
    op_box [expr {$x-32}] [expr {$y-40}] [expr {$x+32}] [expr {$y+40}] metal2
    op_box [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}] metal3
    op_box [expr {$x-30}] [expr {$y-30}] [expr {$x+30}] [expr {$y+30}] via2
}
# met3-via3-met4
proc op_via3 {x y} {
    op_box [expr {$x-60}] [expr {$y-60}] [expr {$x+60}] [expr {$y+60}] metal3
    op_box [expr {$x-60}] [expr {$y-60}] [expr {$x+60}] [expr {$y+60}] metal4
    op_box [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}] via3
}
# rectangles of a .mag file -> dict layer -> {x0 y0 x1 y1}
proc op_magrects {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    set layer ""; set out {}
    foreach l [split $t \n] {
        if {[regexp {^<< (\S+) >>} $l -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} { dict lappend out $layer [list $a $b $c $d] }
    }
    return $out
}
# merge touching or overlapping rectangles into the bounding boxes of their groups
proc op_comps {rects} {
    set bbs {}
    foreach r $rects { lappend bbs $r }
    set changed 1
    while {$changed} {
        set changed 0
        set out {}
        foreach r $bbs {
            set merged 0
            for {set i 0} {$i < [llength $out]} {incr i} {
                lassign [lindex $out $i] a b c d
                lassign $r e f g h
                if {$e <= $c && $g >= $a && $f <= $d && $h >= $b} {
                    lset out $i [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]]
                    set merged 1; set changed 1; break
                }
            }
            if {!$merged} { lappend out $r }
        }
        set bbs $out
    }
    return $bbs
}
# rectangles of instance INST (cell rects, its x and y offset)
proc op_geom {inst} {
    global OFF RC
    lassign $OFF($inst) def ox oy
    if {![info exists RC($def)]} { set RC($def) [op_magrects $def.mag] }
    return [list $RC($def) $ox $oy]
}
proc op_sortx {bbs} { lsort -integer -index 0 $bbs }
proc op_sorty {bbs} { lsort -integer -index 1 $bbs }
