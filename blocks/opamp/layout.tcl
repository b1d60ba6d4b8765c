# blocks/opamp/layout.tcl -- Magic layout of the fully balanced op-amp `opamp`.
#
# Sourced by ksc::phys::layout inside magic -dnull (sky130A.magicrc), with the
# current directory set to a fresh run folder; builds the top cell `opamp`.
#
# Devices are read from blocks/opamp/opamp.spice (the schematic), so the
# layout cannot drift from it.  Every device is made by the kit's generators
# (magic::gencell; no kit cell copied).  A MOS with m = N is drawn as N
# single-finger instances (nf 1, w = the schematic's w), each in its own
# guard ring (p+ ring to vss around nfets, n+ ring to vdd around pfets);
# netgen adds the parallel fingers back to the schematic's device.
#
# Floor plan: one row, all cell bottoms at y = 0, left to right:
#   start-up, bias mirror (XBMP1/XBMP2 interleaved), tail XM0, routing gap,
#   dummy, input pair XM1A/XM1B in ABBA order (common centroid, 8 + 8
#   fingers), dummy, Rz, dummy, XM6A/B and XM5A/B in ABBA order, dummy,
#   CMFB diodes XMD1/XMD2, CMFB tail and pair (XMC1 XMC2 XMC2 XMC1 =
#   common centroid), Miller caps, detector XM3 XM4 and its caps,
#   stage-2 sources XM7A/B in ABBA order, bias nfets, bias resistor.
#   XMD1/XMD2 and the CMFB pair sit beside XM5 and the detector (they were
#   at the row's ends): the vcmfb and y tracks are shorter, +10 deg of
#   extracted CM-loop phase margin.
# The A and B halves are mirror images in the finger order, so both halves
# see the same gradients and the same routing.
# Routing (as blocks/mocd): every terminal gets a via1 pad; source/drain and
# resistor tops and MIM top plates rise in met2 to one met3 track per net
# above the row; gates, bulk ties, resistor bottoms and MIM bottom plates
# drop in met2 to met3 tracks below; a net in both channels is joined by a
# met2 link right of the row.  Pins: met1 pads (via1 + met2 to the net's
# track) in a column right of the links, labelled in the schematic's port
# order; the internal nets y x1a x1b get labelled pads too, vcmfb a label on
# its track (they name the nodes the benches' .nodeset uses, in every view).
# vcmfb and y are linked locally (LGAP), not in the routing gap.  The pad of y sits
# right of the pad of outp: the planted fault "detector shorted" joins them.
#
# Generator geometry is not hard-coded: after placement the cells are written
# (writeall) and each generated cell's .mag is read back to find its metal
# stripes, gate pad, guard bar and plates.
#
# Planted fault hook ("input pair mis-sized"): a COPY of this file with the
# line below changed draws XM1B's fingers with another L.  Keep on one line.
# (Equal to the schematic's L; LVS checks it like every other size.)
set L(M1B) 0.6
set L(M1A) 0.6

units internal
snap internal
cellname rename (UNNAMED) opamp
load opamp
select top cell

# the schematic beside this script, or (a planted-fault copy under
# build/runs/...) the project's blocks/opamp/opamp.spice found upwards
set here [file dirname [file normalize [info script]]]
set schf [file join $here opamp.spice]
set up $here
while {![file exists $schf] && [file dirname $up] ne $up} {
    set up [file dirname $up]
    set schf [file join $up blocks opamp opamp.spice]
}
set fh [open $schf]; set sch [read $fh]; close $fh
regsub -all {\n\+} $sch { } sch

# ---- devices from the schematic
set ports {}
array set D {}
set devnames {}
foreach line [split $sch \n] {
    if {[regexp -nocase {^\.subckt\s+opamp\s+(.*)$} $line -> p]} { set ports $p; continue }
    if {![regexp {^X(\S+)\s+(.*)$} $line -> n rest]} continue
    set toks {}; set kv {}
    foreach t $rest { if {[regexp {^(\w+)=(\S+)$} $t -> k v]} { dict set kv $k $v } else { lappend toks $t } }
    set model [lindex $toks end]
    set nets [lrange $toks 0 end-1]
    set m [expr {[dict exists $kv m] ? [dict get $kv m] : 1}]
    set w [expr {[dict exists $kv w] ? [dict get $kv w] : 0}]
    set l [dict get $kv l]
    if {[info exists L($n)] && $L($n) ne ""} { set l $L($n) }
    set D($n) [list $model $w $l $m $nets]
    lappend devnames $n
}
if {[llength $devnames] < 30} { error "opamp layout: read only [llength $devnames] devices" }

# ---- placement order (instance names; fingers NAME_k)
# ABBA interleave of two equal devices: A B B A A B B A ...
proc abba {a b} {
    set fa [fingers $a]; set fb [fingers $b]
    if {[llength $fa] != [llength $fb]} { error "opamp layout: $a and $b differ in m" }
    set o {}
    foreach x $fa y $fb k [lsearch -all $fa *] {
        if {$k % 2 == 0} { lappend o $x $y } else { lappend o $y $x }
    }
    return $o
}
set half [expr {[lindex $D(M0) 3] / 2}]
set m0 [fingers M0]
# channel membership of every net, known before placement: the routing gap
# in the middle of the row holds one met2 link per net found in both
# channels, then the pin/label pads
set chk(top) {}; set chk(bot) {}
foreach n $devnames {
    lassign $D($n) model w l m nets
    switch -glob -- $model {
        *fet* { lassign $nets nd ng ns nb; set tt [list $nd $ns]; set bb [list $ng $nb] }
        *res* { lassign $nets r0 r1 rb; set tt [list $r0]; set bb [list $r1 $rb] }
        default { lassign $nets c1 c2; set tt [list $c1]; set bb [list $c2] }
    }
    foreach q $tt { if {$q ni $chk(top)} { lappend chk(top) $q } }
    foreach q $bb { if {$q ni $chk(bot)} { lappend chk(bot) $q } }
}
set nlink 0
foreach q $chk(top) { if {$q in $chk(bot)} { incr nlink } }
set npad [expr {[llength $ports] + 4}]
set rgap [expr {400 + 200 * $nlink + 340 * $npad + 300}]
set order {}
lappend order BMS2_1 {*}[abba BMP1 BMP2]
lappend order {*}$m0
lappend order GAP 400 RGAP $rgap
lappend order DP1_1 {*}[abba M1A M1B] DP2_1
lappend order GAP 200 RZA_1 GAP 300 RZB_1 GAP 200
lappend order DN1_1 {*}[abba M6A M6B] {*}[abba M5A M5B] DN2_1 MD1_1 MD2_1
lappend order LGAP vcmfb 200 {*}[lrange [fingers MCT] 0 1] {*}[abba MC1 MC2] {*}[lrange [fingers MCT] 2 end]
lappend order GAP 300 CCA_1 CCB_1 GAP 200
lappend order M3_1 M4_1 LGAP y 300 CD3_1 CD4_1 GAP 200
lappend order {*}[abba M7A M7B]
lappend order BMN1_1 {*}[fingers BMN2] BMS1_1 BMS3_1
lappend order GAP 300 BRS1_1 GAP 300 BRS2_1
# every device finger exactly once
set want {}
foreach n $devnames { lappend want {*}[fingers $n] }
set got [lsearch -all -inline -not -regexp $order {^[RL]?GAP$}]
set got [lsearch -all -inline -not -regexp $got {^(vcmfb|y)$}]
set got [lsearch -all -inline -not -regexp $got {^[0-9]+$}]
if {[lsort $want] ne [lsort $got]} { error "opamp layout: placement list differs from the schematic's devices" }


# ---- place
set x 0
set placed {}
foreach it $order {
    if {$it eq "GAP"} { set gapnext 1; continue }
    if {$it eq "RGAP"} { set gapnext 1; set xgap $x; continue }
    if {$it eq "LGAP"} { set lgapnext 1; continue }
    if {[info exists lgapnext]} { set LX($it) $x; unset lgapnext; set gapnext 1; continue }
    if {[info exists gapnext]} { incr x $it; unset gapnext; continue }
    regexp {^(.*)_(\d+)$} $it -> n k
    lassign $D($n) model w l m nets
    box $x 0 $x 0
    switch -glob -- $model {
        *fet* { magic::gencell sky130::$model $it w $w l $l nf 1 m 1 guard 1 topc 0 botc 1 viagb 100 }
        *res_generic* { magic::gencell sky130::$model $it w $w l $l m 1 nx 1 viagb 60 }
        *res_high_po* { magic::gencell sky130::$model $it l $l m 1 nx 1 viagb 60 }
        *cap_mim* { magic::gencell sky130::$model $it w $w l [lindex $D($n) 2] }
        default { error "opamp layout: no generator for $model" }
    }
    select cell $it
    lassign [box values] bx0 by0 bx1 by1
    move [expr {$x - $bx0}] [expr {0 - $by0}]
    select clear
    lappend placed $it
    set x [expr {$x + $bx1 - $bx0}]
    # MIM caps: leave room for the next cap's plate spacing
    if {[string match *cap_mim* $model]} { incr x 300 }
}
set xrow $x

# ---- read back the generated cells
writeall force
# connected components (touching or overlapping rects) -> list of bboxes
set fh [open opamp.mag]; set topt [read $fh]; close $fh
array set OFF {}
set cur {}
foreach l [split $topt \n] {
    if {[regexp {^use (\S+)\s+(\S+)} $l -> def inst]} { set cur [list $def $inst]; continue }
    if {$cur ne "" && [regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d e f]} {
        lassign $cur def inst
        if {$a != 1 || $e != 1 || $b != 0 || $d != 0} { error "opamp layout: $inst is rotated" }
        set OFF($inst) [list $def $c $f]
        set cur {}
    }
}
array set RC {}

# ---- terminals {net channel x y}
set terms {}
set ymax 0
foreach it $placed {
    regexp {^(.*)_(\d+)$} $it -> n k
    lassign $D($n) model w l m nets
    lassign [op_geom $it] rc ox oy
    set m1 [op_comps [expr {[dict exists $rc metal1] ? [dict get $rc metal1] : {}}]]
    if {[string match *fet* $model]} {
        lassign $nets nd ng ns nb
        # components: guard bar (lowest), gate pad (centred), two stripes
        set bys [op_sorty $m1]
        set bar [lindex $bys 0]
        set gate [lindex $bys 1]
        set sds [op_sortx [lrange $bys 2 end]]
        if {[llength $sds] != 2} { error "opamp layout: $it: [llength $m1] met1 pieces, expected 4" }
        # cell top: highest paint of the generated cell
        set top -1000000
        foreach r [concat {*}[dict values $rc]] { set top [expr {max($top, [lindex $r 3])}] }
        set py [expr {$oy + $top + 60}]
        set ymax [expr {max($ymax, $py + 64)}]
        foreach sd $sds net [list $nd $ns] side {l r} {
            lassign $sd s0 s1 s2 s3
            if {$side eq "l"} { set p0 [expr {$s2 - 64}]; set p1 $s2 } else { set p0 $s0; set p1 [expr {$s0 + 64}] }
            op_box [expr {$ox + $s0}] [expr {$oy + $s3 - 12}] [expr {$ox + $s2}] $py metal1
            op_box [expr {$ox + $p0}] [expr {$oy + $s3 - 12}] [expr {$ox + $p1}] $py metal1
            set vx [expr {$ox + ($p0 + $p1) / 2}]
            op_via1 $vx [expr {$py + 32}]
            lappend terms [list $net top $vx [expr {$py + 32}]]
        }
        lassign $gate g0 g1 g2 g3
        lassign $bar b0 b1 b2 b3
        set gy0 [expr {$oy + $b3 + 28}]
        set gy1 [expr {$oy + $g3}]
        op_box [expr {$ox + $g0}] $gy0 [expr {$ox + $g2}] $gy1 metal1
        set gx [expr {$ox + ($g0 + $g2) / 2}]
        set gy [expr {($gy0 + $gy1) / 2}]
        op_via1 $gx $gy
        lappend terms [list $ng bot $gx $gy]
        set tx0 [expr {$ox + $b0}]
        op_box $tx0 [expr {$oy + $b1 - 100}] [expr {$tx0 + 64}] [expr {$oy + $b3}] metal1
        op_via1 [expr {$tx0 + 32}] [expr {$oy + $b1 - 68}]
        lappend terms [list $nb bot [expr {$tx0 + 32}] [expr {$oy + $b1 - 68}]]
    } elseif {[string match *res_* $model]} {
        lassign $nets r0 r1 rb
        set bys [op_sorty $m1]
        if {[llength $bys] != 3} { error "opamp layout: $it: [llength $bys] met1 pieces, expected 3" }
        lassign $bys bar bot topp
        lassign $topp a b c d
        set vx [expr {$ox + ($a + $c) / 2}]; set vy [expr {$oy + ($b + $d) / 2}]
        op_via1 $vx $vy
        lappend terms [list $r0 top $vx $vy]
        # bottom pad: met1 jog right of the cell, so its met2 stub clears
        # the guard-bar tie below the pad
        lassign $bot a b c d
        set vx [expr {$ox + $c + 180}]; set vy [expr {$oy + ($b + $d) / 2}]
        op_box [expr {$ox + $a}] [expr {$vy - 32}] $vx [expr {$vy + 32}] metal1
        op_via1 $vx $vy
        lappend terms [list $r1 bot $vx $vy]
        lassign $bar b0 b1 b2 b3
        set tx0 [expr {$ox + $b0}]
        op_box $tx0 [expr {$oy + $b1 - 100}] [expr {$tx0 + 64}] [expr {$oy + $b3}] metal1
        op_via1 [expr {$tx0 + 32}] [expr {$oy + $b1 - 68}]
        lappend terms [list $rb bot [expr {$tx0 + 32}] [expr {$oy + $b1 - 68}]]
        set ymax [expr {max($ymax, $oy + $d + 100)}]
    } else {
        # MIM: c1 = top plate (met4 over capm), c2 = bottom plate (met3)
        lassign $nets c1 c2
        set p3 [lindex [op_comps [dict get $rc metal3]] 0]
        set m4 [lsort -integer -decreasing -index 2 [op_comps [dict get $rc metal4]]]
        # the top-plate met4 is the piece left of the bottom-plate contact strip
        set tp {}
        foreach c $m4 { if {[lindex $c 2] < [lindex $p3 2] - 200} { set tp $c; break } }
        if {$tp eq ""} { error "opamp layout: $it: no top plate met4" }
        lassign $p3 a b c d
        lassign $tp e f g h
        set cx [expr {$ox + ($e + $g) / 2}]
        # top plate: met4 up out of the cap, via3 to a met3 pad, via2
        set yv [expr {$oy + $d + 300}]
        op_box [expr {$cx - 60}] [expr {$oy + $h - 60}] [expr {$cx + 60}] [expr {$yv + 60}] metal4
        op_via3 $cx $yv
        op_via2 $cx $yv
        lappend terms [list $c1 top $cx $yv]
        # bottom plate: met3 down out of the cap, via2
        set yb [expr {$oy + $b - 200}]
        op_box [expr {$cx - 40}] $yb [expr {$cx + 40}] [expr {$oy + $b + 40}] metal3
        op_via2 $cx $yb
        lappend terms [list $c2 bot $cx $yb]
        set ymax [expr {max($ymax, $yv + 60)}]
    }
}

# ---- channels: one met3 track per net and channel
proc op_width {net} { return [expr {$net in {vdd vss outp outn} ? 300 : 60}] }
set chnets(top) {}; set chnets(bot) {}
foreach t $terms {
    lassign $t net ch
    if {$net ni $chnets($ch)} { lappend chnets($ch) $net }
}
# track order: the high-impedance and the output nets of the two halves are
# separated by quiet nets (supplies, bias), so no track of one half runs
# beside a track of the other half or beside its own stage's output (the
# x1b-outp coupling is positive feedback around stage 2)
# vcmfb sits between the two bias nets: beside outn (its old place) its
# 18 fF of coupling cost the extracted CM loop ~9 deg of phase margin
set pref {x1a vdd x1b inp vss inn pbias vcmfb nbias zb vcm rs za st cd2 tail outp y outn ctail rs1}
foreach ch {top bot} {
    set o {}
    foreach n $pref { if {$n in $chnets($ch)} { lappend o $n } }
    foreach n $chnets($ch) { if {$n ni $o} { lappend o $n } }
    set chnets($ch) $o
}
set y [expr {$ymax + 300}]
foreach net $chnets(top) {
    set w [op_width $net]
    set ty($net,top) [expr {$y + $w / 2}]
    set y [expr {$y + $w + 200}]
}
set ytopend $y
set y -600
foreach net $chnets(bot) {
    set w [op_width $net]
    set ty($net,bot) [expr {$y - $w / 2}]
    set y [expr {$y - $w - 200}]
}
set ybotend $y
foreach t $terms {
    lassign $t net ch vx vy
    set yt $ty($net,$ch)
    if {$ch eq "top"} {
        op_box [expr {$vx - 32}] [expr {$vy - 32}] [expr {$vx + 32}] [expr {$yt + 40}] metal2
    } else {
        op_box [expr {$vx - 32}] [expr {$yt - 40}] [expr {$vx + 32}] [expr {$vy + 32}] metal2
    }
    op_via2 $vx $yt
    lappend xs($net,$ch) $vx
}
# local links: vcmfb and y join their two channels in the gap beside their
# devices (LGAP), not in the routing gap: their tracks stay short (the
# extracted CM loop's phase margin is set by the C on vcmfb and y)
foreach net [array names LX] {
    set xk [expr {$LX($net) + 100}]
    lappend xs($net,top) $xk
    lappend xs($net,bot) $xk
    op_box [expr {$xk - 32}] [expr {$ty($net,bot) - 40}] [expr {$xk + 32}] [expr {$ty($net,top) + 40}] metal2
    op_via2 $xk $ty($net,top)
    op_via2 $xk $ty($net,bot)
}
# links right of the row
set xl [expr {$xgap + 400}]
foreach net $chnets(top) {
    if {$net in $chnets(bot) && ![info exists LX($net)]} {
        lappend xs($net,top) $xl
        lappend xs($net,bot) $xl
        op_box [expr {$xl - 32}] [expr {$ty($net,bot) - 40}] [expr {$xl + 32}] [expr {$ty($net,top) + 40}] metal2
        op_via2 $xl $ty($net,top)
        op_via2 $xl $ty($net,bot)
        set xl [expr {$xl + 200}]
    }
}
# pin and label pads: met1 + via1, met2 to the net's track (top channel if any)
set padnets [concat $ports {y x1a x1b}]
# y right after outp (the planted short joins these two pads)
set padnets [lsearch -all -inline -not -exact $padnets y]
set i [lsearch -exact $padnets outp]
set padnets [linsert $padnets [expr {$i + 1}] y]
set xp [expr {$xl + 200}]
set yp 400
array set PADX {}
foreach net $padnets {
    set ch [expr {[info exists ty($net,top)] ? "top" : "bot"}]
    if {![info exists ty($net,$ch)]} { error "opamp layout: net $net has no track" }
    set yt $ty($net,$ch)
    op_box [expr {$xp - 32}] [expr {min($yt, $yp) - 40}] [expr {$xp + 32}] [expr {max($yt, $yp) + 40}] metal2
    op_via2 $xp $yt
    op_via1 $xp $yp
    op_box [expr {$xp - 70}] [expr {$yp - 70}] [expr {$xp + 70}] [expr {$yp + 70}] metal1
    lappend xs($net,$ch) $xp
    set PADX($net) $xp
    set xp [expr {$xp + 340}]
}
foreach ch {top bot} {
    foreach net $chnets($ch) {
        set w [op_width $net]
        set x0 [expr {[tcl::mathfunc::min {*}$xs($net,$ch)] - 40}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs($net,$ch)] + 40}]
        op_box $x0 [expr {$ty($net,$ch) - $w / 2}] $x1 [expr {$ty($net,$ch) + $w / 2}] metal3
    }
}
set i 0
foreach net $padnets {
    set xp $PADX($net)
    box [expr {$xp - 70}] [expr {$yp - 70}] [expr {$xp + 70}] [expr {$yp + 70}]
    label $net c metal1
    set k [lsearch -exact $ports $net]
    if {$k >= 0} { port make [expr {$k + 1}] }
}
# vcmfb: a label on its bottom track beside the local link (no pad: no
# track to the routing gap)
set xk [expr {$LX(vcmfb) + 100}]
box [expr {$xk - 30}] [expr {$ty(vcmfb,bot) - 30}] [expr {$xk + 30}] [expr {$ty(vcmfb,bot) + 30}]
label vcmfb c metal3
select clear
box values 0 0 0 0
