# blocks/mocd/layout.tcl -- Magic layout of the MOS current-divider pair `mocd`.
#
# Sourced by ksc::phys::layout inside magic -dnull (sky130A.magicrc), with
# the current directory set to a fresh run folder; builds the top cell `mocd`.
#
# The device list is read from blocks/mocd/mocd.spice (the schematic), so the
# layout cannot drift from it.  Every device is made by the kit's generator
# (magic::gencell, no kit cells copied), nf = 1, its own guard ring (bulk).
#
# Floor plan: one row of devices, all cell bottoms at y = 0:
#   [logic nfets] [logic pfets] [D  A B A B ... A B  D]
# The 64 ladder units of A and B are interleaved unit by unit (A1 B1 A2 B2 ..,
# same order inside each ladder), so the two dividers see the same gradient;
# a dummy unit (all terminals to vss, also in the schematic) ends the array
# at each side so every unit has a unit beside it.
# Routing is two channels: source/drain terminals rise in met2 to met3
# tracks above the row, gate and guard-ring terminals drop in met2 to met3
# tracks below it; a net in both channels is joined by a met2 link right of
# the row.  Ladder and output nets use met3 stubs and met4 tracks instead
# (see `wide` below).
# Pins: labels on the nets' tracks (met4 for ina inb outp outn, met3 else),
# in the schematic's port order.
#
# Planted fault hook ("one divider unit opened"): a COPY of this file with
# the line below set to a unit's instance name leaves out that unit's
# source/drain connection to its ladder node (first S/D terminal).  Keep it
# on one line.
set OPEN_UNIT {}

units internal
snap internal
cellname rename (UNNAMED) mocd
load mocd
select top cell

set here [file dirname [file normalize [info script]]]
set fh [open [file join $here mocd.spice]]; set sch [read $fh]; close $fh
regsub -all {\n\+} $sch { } sch

# ---- devices from the schematic: name model w l {d g s b}
set devs {}
set ports {}
foreach line [split $sch \n] {
    if {[regexp -nocase {^\.subckt\s+mocd\s+(.*)$} $line -> p]} { set ports $p }
    if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)} $line -> n d g s b m w l]} {
        lappend devs [list $n $m $w $l [list $d $g $s $b]]
    }
}
if {[llength $devs] < 100} { error "mocd layout: read only [llength $devs] devices from mocd.spice" }

# ---- generator geometry, cell-local (internal units, centre at 0,0), per
# model: S/D met1 stripes (x0 x1), their top y, gate pad x0 x1 top, guard
# bar x0 x1 y0 y1, half width, half height.  Checked against the generated
# cell below (bounding box) so a changed generator stops the script.
set G(sky130_fd_pr__nfet_01v8)  {sdl {-70 -24} sdr {24 70} sdtop 73 gx {-32 32} gtop -43 gbar {-156 156 -191 -145} hw 214 hh 221}
set G(sky130_fd_pr__pfet_01v8)  {sdl {-70 -24} sdr {24 70} sdtop 120 gx {-32 32} gtop -89 gbar {-156 156 -238 -192} hw 214 hh 268}
set G(sky130_fd_pr__nfet_05v0_nvt) {sdl {-252 -206} sdr {206 252} sdtop 2031 gx {-196 196} gtop -2001 gbar {-358 358 -2185 -2139} hw 428 hh 2227}

proc mo_box {x0 y0 x1 y1 layer} {
    box [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}
# via1 / via2 stacks centred at x y (pads 0.32 um, vias 0.26 / 0.30 um drawn)
proc mo_via1 {x y} {
    mo_box [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}] metal1
    mo_box [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}] metal2
    mo_box [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}] via1
}
proc mo_via2 {x y} {
    mo_box [expr {$x-32}] [expr {$y-40}] [expr {$x+32}] [expr {$y+40}] metal2
    mo_box [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}] metal3
    mo_box [expr {$x-30}] [expr {$y-30}] [expr {$x+30}] [expr {$y+30}] via2
}

# ---- placement order
set nf {}; set pf {}; set lad {}; set dum {}
foreach d $devs {
    lassign $d n m
    if {[string match DUM* $n]} { lappend dum $d
    } elseif {$m eq "sky130_fd_pr__nfet_01v8"} { lappend nf $d
    } elseif {$m eq "sky130_fd_pr__pfet_01v8"} { lappend pf $d
    } else { lappend lad $d }
}
set la {}; set lb {}
foreach d $lad {
    if {[regexp {^.A} [lindex $d 0]]} { lappend la $d } else { lappend lb $d }
}
if {[llength $la] != [llength $lb] || [llength $dum] != 2} { error "mocd layout: ladders A/B or dummies not as expected" }
set ladrow [list [lindex $dum 0]]
foreach a $la b $lb { lappend ladrow $a $b }
lappend ladrow [lindex $dum 1]

# gaps between groups (internal units): 1.8 V n/p, then the 5 V array
set order {}
foreach d $nf { lappend order $d 0 }
lappend order GAP 400
foreach d $pf { lappend order $d 0 }
lappend order GAP 800
foreach d $ladrow { lappend order $d 0 }

# terminals: list of {net channel x y kind}; kind sd (pad above the cell),
# g / b (pad below the cell)
set terms {}
set x 0
set ymaxcell 0
foreach {d gap} $order {
    if {$d eq "GAP"} { incr x $gap; continue }
    lassign $d n m w l nets
    lassign $nets nd ng ns nb
    array unset geo; array set geo $G($m)
    set cx [expr {$x + $geo(hw)}]
    set cy $geo(hh)
    box $x 0 $x 0
    if {$m eq "sky130_fd_pr__nfet_05v0_nvt"} {
        magic::gencell sky130::$m $n w $w l $l nf 1 m 1 guard 1 topc 0 botc 1 viagb 100 full_metal 1
    } else {
        magic::gencell sky130::$m $n w $w l $l nf 1 m 1 guard 1 topc 0 botc 1 viagb 100
    }
    select cell $n
    lassign [box values] bx0 by0 bx1 by1
    if {$bx1 - $bx0 != 2 * $geo(hw) || $by1 - $by0 != 2 * $geo(hh)} {
        error "mocd layout: generated $m is [expr {$bx1-$bx0}] x [expr {$by1-$by0}], expected [expr {2*$geo(hw)}] x [expr {2*$geo(hh)}]"
    }
    move [expr {$cx - ($bx0 + $bx1) / 2}] [expr {$cy - ($by0 + $by1) / 2}]
    select clear
    set ymaxcell [expr {max($ymaxcell, 2 * $geo(hh))}]
    # source/drain: met1 up from the stripe top to a pad above the cell
    set py [expr {2 * $geo(hh) + 60}]
    foreach side {sdl sdr} net [list $nd $ns] {
        lassign $geo($side) s0 s1
        if {$side eq "sdl"} { set p0 [expr {$s1 - 64}]; set p1 $s1 } else { set p0 $s0; set p1 [expr {$s0 + 64}] }
        mo_box [expr {$cx + $s0}] [expr {$cy + $geo(sdtop) - 12}] [expr {$cx + $s1}] $py metal1
        set vx [expr {$cx + ($p0 + $p1) / 2}]
        if {$n eq $OPEN_UNIT && $side eq "sdl"} { continue }
        mo_via1 $vx [expr {$py + 32}]
        lappend terms [list $net top $vx [expr {$py + 32}]]
    }
    # gate: pad grown down to 0.14 um above the guard bar, via1 at its centre
    lassign $geo(gx) g0 g1
    lassign $geo(gbar) b0 b1 by0 by1
    set gy0 [expr {$cy + $by1 + 28}]
    set gy1 [expr {$cy + $geo(gtop)}]
    mo_box [expr {$cx + $g0}] $gy0 [expr {$cx + $g1}] $gy1 metal1
    set gvx $cx
    set gvy [expr {($gy0 + $gy1) / 2}]
    mo_via1 $gvx $gvy
    lappend terms [list $ng bot $gvx $gvy]
    # guard ring (bulk): met1 tab below the bar at its left end
    set tx0 [expr {$cx + $b0}]
    set ty1 [expr {$cy + $by1}]
    set ty0 [expr {$cy + $by0 - 100}]
    mo_box $tx0 $ty0 [expr {$tx0 + 64}] $ty1 metal1
    mo_via1 [expr {$tx0 + 32}] [expr {$ty0 + 32}]
    lappend terms [list $nb bot [expr {$tx0 + 32}] [expr {$ty0 + 32}]]
    set x [expr {$x + 2 * $geo(hw)}]
}
set xrow $x

# ---- channels: one met3 track per net
# ladder nets (signal current): met4 tracks nearest the row, reached by
# 1.4 um met3 stubs, so the wiring in series with each unit stays ~1 ohm
# against the ~1.1 kohm unit; every other net: met2 stub, met3 track.
set wide {outp outn ina inb}
foreach k {2 3 4 5 6 7 8} { lappend wide na$k }
foreach k {2 3 4 5 6 7 8} { lappend wide nb$k }
proc mo_width {net} {
    global wide
    if {$net in {outp outn}} { return 600 }
    return [expr {$net in $wide ? 200 : 80}]
}
proc mo_via3 {x0 x1 y} {
    mo_box $x0 [expr {$y-40}] $x1 [expr {$y+40}] metal3
    mo_box $x0 [expr {$y-60}] $x1 [expr {$y+60}] metal4
    mo_box [expr {$x0+10}] [expr {$y-32}] [expr {$x1-10}] [expr {$y+32}] via3
}
set chnets(top) {}; set chnets(bot) {}
foreach net $wide { lappend chnets(top) $net }
foreach t $terms {
    lassign $t net ch
    if {$net ni $chnets($ch)} { lappend chnets($ch) $net }
}
# track y per channel/net; top tracks rise from above the pads, bottom ones fall
set ytop [expr {$ymaxcell + 60 + 64 + 300}]
set y $ytop
foreach net $chnets(top) {
    set w [mo_width $net]
    set ty($net,top) [expr {$y + $w / 2}]
    set y [expr {$y + $w + 100}]
}
set ybot -400
set y $ybot
foreach net $chnets(bot) {
    set w [mo_width $net]
    set ty($net,bot) [expr {$y - $w / 2}]
    set y [expr {$y - $w - 100}]
}
# stubs and via2
foreach t $terms {
    lassign $t net ch vx vy
    set yt $ty($net,$ch)
    set w [mo_width $net]
    if {$ch eq "top" && $net in $wide} {
        # ladder terminal: via2 just above the via1 pad, wide met3 stub, via3 row
        mo_box [expr {$vx - 32}] [expr {$vy - 32}] [expr {$vx + 32}] [expr {$vy + 132}] metal2
        mo_via2 $vx [expr {$vy + 100}]
        mo_box [expr {$vx - 140}] [expr {$vy + 60}] [expr {$vx + 140}] [expr {$yt + 60}] metal3
        mo_via3 [expr {$vx - 140}] [expr {$vx + 140}] $yt
        lappend xs($net,$ch) [expr {$vx - 140}] [expr {$vx + 140}]
        continue
    } elseif {$ch eq "top"} {
        mo_box [expr {$vx - 32}] [expr {$vy - 32}] [expr {$vx + 32}] [expr {$yt + 40}] metal2
    } else {
        mo_box [expr {$vx - 32}] [expr {$yt - 40}] [expr {$vx + 32}] [expr {$vy + 32}] metal2
    }
    mo_via2 $vx $yt
    lappend xs($net,$ch) $vx
}
# links right of the row for nets in both channels, then the tracks
set xl [expr {$xrow + 400}]
foreach net $chnets(top) {
    if {$net in $chnets(bot)} {
        lappend xs($net,top) $xl
        lappend xs($net,bot) $xl
        mo_box [expr {$xl - 32}] [expr {$ty($net,bot) - 40}] [expr {$xl + 32}] [expr {$ty($net,top) + 40}] metal2
        mo_via2 $xl $ty($net,top)
        mo_via2 $xl $ty($net,bot)
        set xl [expr {$xl + 200}]
    }
}
set xend $xl
foreach ch {top bot} {
    foreach net $chnets($ch) {
        set w [mo_width $net]
        set x0 [expr {[tcl::mathfunc::min {*}$xs($net,$ch)] - 40}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs($net,$ch)] + 40}]
        set tl($net,$ch) [expr {$net in $wide ? "metal4" : "metal3"}]
        mo_box $x0 [expr {$ty($net,$ch) - $w / 2}] $x1 [expr {$ty($net,$ch) + $w / 2}] $tl($net,$ch)
        set trk0($net,$ch) $x0
    }
}
# ---- pins: label on the net's track (top channel if it has one)
set i 0
foreach p $ports {
    incr i
    set ch [expr {$p in $chnets(top) ? "top" : "bot"}]
    if {![info exists ty($p,$ch)]} { error "mocd layout: port $p has no track" }
    set lx [expr {$trk0($p,$ch) + 10}]
    set w [mo_width $p]
    box $lx [expr {$ty($p,$ch) - $w / 2 + 10}] [expr {$lx + 60}] [expr {$ty($p,$ch) + $w / 2 - 10}]
    label $p c $tl($p,$ch)
    port make $i
}
select clear
box values 0 0 0 0
