# blocks/xo/layout.tcl -- Magic layout of the 20 MHz Pierce oscillator `xo`.
#
# Sourced by ksc::phys::layout inside magic -dnull (sky130A.magicrc), with the
# current directory set to a fresh run folder; builds the top cell `xo`.
# Same scheme as blocks/opamp/layout.tcl (its place/read-back/terminal code
# is reused): devices are read from blocks/xo/xo.spice, every device is made
# by the kit's generators (magic::gencell; no kit cell copied).  A MOS wider
# than 20 um is drawn as N equal single-finger devices (w/N <= 20 um, each in
# its own guard ring); a device with m = N as N instances; netgen adds the
# parallel devices back (MOS: w add, MIM: area add).
#
# Floor plan: one row, bottoms at y = 0:
#   vdd pfets (bias, start-up, enable, Mt, Mp) | nfets (bias, Mn, buffer,
#   M5n last) | vddb pfets (buffer, M5p first) | CLo | pin pads + links |
#   CLi, Cbp | resistors | Ca, Cda, Cdb.  The load caps sit on both sides
#   of the crystal pads (short, wide xin / xout paths).
# The vdd and vddb n-wells are kept apart by a gap.
# Routing: drains/sources, resistor tops and MIM top plates rise in met2 to
# one met3 track per net above the row; gates, bulk ties, resistor bottoms
# and MIM bottom plates to met3 tracks below; links join nets present in
# both channels (right of the pads, clear of clk); pins are
# met1 pads in schematic order.
#
# Clock shield: vss is the innermost track of the top channel (short drops
# for the sources and the MIM top plates) and clk the next one.  vss runs on
# met3 directly inside it, a second vss met3 line directly outside it, and
# met3 end caps join the two around both ends of the clk track, so clk has
# vss on the same metal on both sides over its whole length
# (blocks/xo/shield.tcl checks that).
#
# Planted fault hook ("amplifier width halved"): a COPY of this file with the
# three lines below changed draws Mt, Mp, Mn at another total width.  Keep
# each on one line.  (Equal to the schematic's w.)
set W(Mt) 200
set W(Mp) 480
set W(Mn) 320

units internal
snap internal
cellname rename (UNNAMED) xo
load xo
select top cell

# the schematic beside this script, or (a planted-fault copy under
# build/runs/...) the project's blocks/xo/xo.spice found upwards
set here [file dirname [file normalize [info script]]]
set schf [file join $here xo.spice]
set up $here
while {![file exists $schf] && [file dirname $up] ne $up} {
    set up [file dirname $up]
    set schf [file join $up blocks xo xo.spice]
}
set fh [open $schf]; set sch [read $fh]; close $fh
regsub -all {\n\+} $sch { } sch

# ---- devices from the schematic
set ports {}
array set D {}
set devnames {}
foreach line [split $sch \n] {
    if {[regexp -nocase {^\.subckt\s+xo\s+(.*)$} $line -> p]} { set ports $p; continue }
    if {![regexp {^X(\S+)\s+(.*)$} $line -> n rest]} continue
    set toks {}; set kv {}
    foreach t $rest { if {[regexp {^(\w+)=(\S+)$} $t -> k v]} { dict set kv $k $v } else { lappend toks $t } }
    set model [lindex $toks end]
    set nets [lrange $toks 0 end-1]
    set m [expr {[dict exists $kv m] ? [dict get $kv m] : 1}]
    set w [expr {[dict exists $kv w] ? [dict get $kv w] : 0}]
    set l [dict get $kv l]
    if {[info exists W($n)] && $W($n) ne ""} { set w $W($n) }
    if {[string match *fet* $model] && $w > 20} {
        set m [expr {int(ceil($w / 20.0 - 1e-9))}]
        set w [expr {$w / double($m)}]
        if {abs(round($w * 200) - $w * 200) > 1e-6} { error "xo layout: $n: finger width $w off grid" }
        set w [expr {round($w * 200) / 200.0}]
    }
    set D($n) [list $model $w $l $m $nets]
    lappend devnames $n
}
if {[llength $devnames] < 28} { error "xo layout: read only [llength $devnames] devices" }

set order {}
foreach n {MS2 Men Mb MP4 Mt Mp} { lappend order {*}[fingers $n] }
lappend order GAP 300
foreach n {MS1 MS3 MN1 MN2 Mn M2n M1n M3n M4n M5n} { lappend order {*}[fingers $n] }
lappend order GAP 300
foreach n {M5p M4p M3p M1p M2p} { lappend order {*}[fingers $n] }
lappend order GAP 400 {*}[fingers CLo] GAP 100 RGAP @RGAP@ {*}[fingers CLi] {*}[fingers Cbp]
lappend order GAP 100 {*}[fingers Rs] GAP 300 {*}[fingers Rf1] {*}[fingers Rf2] {*}[fingers Rf3] {*}[fingers Rf4] GAP 300 {*}[fingers Rsq] GAP 400
foreach n {Ca Cda Cdb} { lappend order {*}[fingers $n] }
set want {}
foreach n $devnames { lappend want {*}[fingers $n] }
set got [lsearch -all -inline -not -regexp $order {^R?GAP$|^@RGAP@$}]
set got [lsearch -all -inline -not -regexp $got {^[0-9]+$}]
if {[lsort $want] ne [lsort $got]} { error "xo layout: placement list differs from the schematic's devices" }
# channel membership, for the width of the link/pad gap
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
set npad [llength $ports]
set rgap [expr {400 + 200 * $nlink + 540 * $npad + 300}]
set order [lmap it $order { expr {$it eq "@RGAP@" ? $rgap : $it} }]


# ---- place
set x 0
set placed {}
foreach it $order {
    if {$it eq "GAP"} { set gapnext 1; continue }
    if {$it eq "RGAP"} { set gapnext 1; set xgap $x; continue }
    if {[info exists gapnext]} { incr x $it; unset gapnext; continue }
    regexp {^(.*)_(\d+)$} $it -> n k
    lassign $D($n) model w l m nets
    box $x 0 $x 0
    switch -glob -- $model {
        *fet* { magic::gencell sky130::$model $it w $w l $l nf 1 m 1 guard 1 topc 0 botc 1 viagb 100 }
        *res_*high_po* { magic::gencell sky130::$model $it l $l m 1 nx 1 viagb 60 }
        *cap_mim* { magic::gencell sky130::$model $it w $w l [lindex $D($n) 2] }
        default { error "xo layout: no generator for $model" }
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
set fh [open xo.mag]; set topt [read $fh]; close $fh
array set OFF {}
set cur {}
foreach l [split $topt \n] {
    if {[regexp {^use (\S+)\s+(\S+)} $l -> def inst]} { set cur [list $def $inst]; continue }
    if {$cur ne "" && [regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d e f]} {
        lassign $cur def inst
        if {$a != 1 || $e != 1 || $b != 0 || $d != 0} { error "xo layout: $inst is rotated" }
        set OFF($inst) [list $def $c $f]
        set cur {}
    }
}
array set RC {}

# ---- terminals {net channel x y}
set terms {}
set m4vss {}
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
        if {[llength $sds] != 2} { error "xo layout: $it: [llength $m1] met1 pieces, expected 4" }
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
    } elseif {[string match *res_*high_po* $model]} {
        lassign $nets r0 r1 rb
        set bys [op_sorty $m1]
        if {[llength $bys] != 3} { error "xo layout: $it: [llength $bys] met1 pieces, expected 3" }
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
        if {$tp eq ""} { error "xo layout: $it: no top plate met4" }
        lassign $p3 a b c d
        lassign $tp e f g h
        set cx [expr {$ox + ($e + $g) / 2}]
        # top plate: met4 up out of the cap, via3 to a met3 pad, via2
        # (a vss top plate instead: a 2 um met4 strap straight up to the
        # vss track, three via3 onto it; drawn after the tracks)
        set yv [expr {$oy + $d + 300}]
        if {$c1 eq "vss"} {
            lappend m4vss [list $cx [expr {$oy + $h - 60}] $yv]
        } else {
            op_box [expr {$cx - 60}] [expr {$oy + $h - 60}] [expr {$cx + 60}] [expr {$yv + 60}] metal4
            op_via3 $cx $yv
            op_via2 $cx $yv
            lappend terms [list $c1 top $cx $yv]
        }
        # bottom plate: a 2 um met3 stub down out of the cap, three via2
        set yb [expr {$oy + $b - 200}]
        op_box [expr {$cx - 200}] [expr {$yb - 40}] [expr {$cx + 200}] [expr {$oy + $b + 40}] metal3
        foreach o {-130 0 130} { op_via2 [expr {$cx + $o}] $yb }
        lappend terms [list $c2 bot $cx $yb wide]
        set ymax [expr {max($ymax, $yv + 60)}]
    }
}

# ---- channels: one met3 track per net and channel
# xin, xout, vt and vss carry the load / bypass caps' current: wide tracks
# (series R in a load cap's path eats the negative resistance)
proc op_width {net} { return [expr {$net in {vdd vddb} ? 300 : ($net in {xin xout vt vss} ? 560 : ($net in {pb n1 ns st} ? 160 : 60))}] }
set chnets(top) {}; set chnets(bot) {}
foreach t $terms {
    lassign $t net ch
    if {$net ni $chnets($ch)} { lappend chnets($ch) $net }
}
if {"clk" ni $chnets(top) || "vss" ni $chnets(top)} { error "xo layout: clk and vss must be in the top channel" }
# top channel: vss first, clk next (shielded), then the rest
set pref(top) {vss clk xout vt vdd pb n1 ns st s1 s2 s3 xin xa}
set pref(bot) {xin xout vt vss vdd pb n1 st en xa s1 s2 s3 vddb}
foreach ch {top bot} {
    set o {}
    foreach n $pref($ch) { if {$n in $chnets($ch)} { lappend o $n } }
    foreach n $chnets($ch) { if {$n ni $o} { lappend o $n } }
    set chnets($ch) $o
}
set y [expr {$ymax + 300}]
foreach net $chnets(top) {
    set w [op_width $net]
    set ty($net,top) [expr {$y + $w / 2}]
    set y [expr {$y + $w + 200}]
    # room for the outer shield line above clk
    if {$net eq "clk"} { set y [expr {$y + 10 + 300 + 200}] }
}
set ytopend $y
set y -600
foreach net $chnets(bot) {
    set w [op_width $net]
    set ty($net,bot) [expr {$y - $w / 2}]
    set y [expr {$y - $w - 200}]
}
foreach t $terms {
    lassign $t net ch vx vy wide
    set yt $ty($net,$ch)
    set hw [expr {$wide eq "wide" ? 170 : 32}]
    if {$ch eq "top"} {
        op_box [expr {$vx - $hw}] [expr {$vy - 32}] [expr {$vx + $hw}] [expr {$yt + 40}] metal2
    } else {
        op_box [expr {$vx - $hw}] [expr {$yt - 40}] [expr {$vx + $hw}] [expr {$vy + 32}] metal2
    }
    if {$wide eq "wide"} {
        foreach o {-130 0 130} { op_via2 [expr {$vx + $o}] $yt }
        op_box [expr {$vx - 170}] [expr {$yt - 40}] [expr {$vx + 170}] [expr {$yt + 40}] metal3
        lappend xs($net,$ch) [expr {$vx - $hw}] [expr {$vx + $hw}]
    } else {
        op_via2 $vx $yt
        lappend xs($net,$ch) $vx
    }
}
# pin pads: met1 + via1, met2 to the net's track (top channel if any; the
# crystal pins in the bottom channel, where their load caps are); the wide
# nets get three via1 / via2 side by side
set xp [expr {$xgap + 400}]
set yp 400
array set PADX {}
foreach net $ports {
    set ch [expr {[info exists ty($net,top)] ? "top" : "bot"}]
    if {$net in {xin xout} && [info exists ty($net,bot)]} { set ch bot }
    if {![info exists ty($net,$ch)]} { error "xo layout: net $net has no track" }
    set yt $ty($net,$ch)
    set offs [expr {[op_width $net] > 60 ? {-100 0 100} : {0}}]
    set hw [expr {[llength $offs] > 1 ? 170 : 70}]
    op_box [expr {$xp - $hw + 38}] [expr {min($yt, $yp) - 40}] [expr {$xp + $hw - 38}] [expr {max($yt, $yp) + 40}] metal2
    foreach o $offs { op_via2 [expr {$xp + $o}] $yt; op_via1 [expr {$xp + $o}] $yp }
    op_box [expr {$xp - $hw}] [expr {$yp - $hw}] [expr {$xp + $hw}] [expr {$yp + $hw}] metal1
    lappend xs($net,$ch) [expr {$xp - $hw + 38}] [expr {$xp + $hw - 38}]
    set PADX($net) [list $xp $hw]
    set xp [expr {$xp + 2 * $hw + 200}]
}
# links right of the pads (so none crosses the clk track)
set xl [expr {$xp + 100}]
foreach net $chnets(top) {
    if {$net in $chnets(bot)} {
        lappend xs($net,top) $xl
        lappend xs($net,bot) $xl
        op_box [expr {$xl - 32}] [expr {$ty($net,bot) - 40}] [expr {$xl + 32}] [expr {$ty($net,top) + 40}] metal2
        op_via2 $xl $ty($net,top)
        op_via2 $xl $ty($net,bot)
        set xl [expr {$xl + 200}]
    }
}
if {$xl > $xgap + $rgap} { error "xo layout: pads overrun the gap" }
foreach t $m4vss { lappend xs(vss,top) [expr {[lindex $t 0] - 200}] [expr {[lindex $t 0] + 200}] }
foreach ch {top bot} {
    foreach net $chnets($ch) {
        set x0($net,$ch) [expr {[tcl::mathfunc::min {*}$xs($net,$ch)] - 40}]
        set x1($net,$ch) [expr {[tcl::mathfunc::max {*}$xs($net,$ch)] + 40}]
    }
}
# clk shield: the vss track (inside) reaches 300 past both ends of clk
set sx0 [expr {$x0(clk,top) - 400}]
set sx1 [expr {$x1(clk,top) + 400}]
set x0(vss,top) [expr {min($x0(vss,top), $sx0)}]
set x1(vss,top) [expr {max($x1(vss,top), $sx1)}]
foreach ch {top bot} {
    foreach net $chnets($ch) {
        set w [op_width $net]
        op_box $x0($net,$ch) [expr {$ty($net,$ch) - $w / 2}] $x1($net,$ch) [expr {$ty($net,$ch) + $w / 2}] metal3
    }
}
set bx0 {}; set bx1 {}; set by0 {}
foreach t $m4vss {
    lassign $t cx yb yv
    op_box [expr {$cx - 200}] $yb [expr {$cx + 200}] [expr {$ty(vss,top) + 200}] metal4
    foreach o {-130 0 130} { op_via3 [expr {$cx + $o}] $ty(vss,top) }
    lappend bx0 [expr {$cx - 200}]; lappend bx1 [expr {$cx + 200}]; lappend by0 [expr {$yv - 60}]
}
# met4 vss band over the vss track joining the MIM top-plate straps: the
# load caps' common (vss) end is in series with the crystal loop
if {[llength $m4vss] > 1} {
    op_box [tcl::mathfunc::min {*}$bx0] [tcl::mathfunc::max {*}$by0] [tcl::mathfunc::max {*}$bx1] [expr {$ty(vss,top) + 280}] metal4
}
# outer vss line 200 above the clk track (its via2 pads reach 40 above the
# track centre), 300 wide, and the two end caps down to the vss track
set cy $ty(clk,top)
set oy0 [expr {$cy + 40 + 200}]
set oy1 [expr {$oy0 + 300}]
op_box $sx0 $oy0 $sx1 $oy1 metal3
op_box $sx0 $ty(vss,top) [expr {$sx0 + 200}] $oy1 metal3
op_box [expr {$sx1 - 200}] $ty(vss,top) $sx1 $oy1 metal3
foreach net $ports {
    lassign $PADX($net) xp hw
    box [expr {$xp - $hw}] [expr {$yp - $hw}] [expr {$xp + $hw}] [expr {$yp + $hw}]
    label $net c metal1
    port make [expr {[lsearch -exact $ports $net] + 1}]
}
select clear
box values 0 0 0 0
