# blocks/sh_core/layout.tcl -- Magic layout of the SI sample-hold core `sh_core`.
#
# Sourced by ksc::phys::layout inside magic -dnull (sky130A.magicrc), with the
# current directory set to a fresh run folder; builds the top cell `sh_core`.
#
# The op-amp is a subcell: blocks/opamp/layout.tcl is sourced first (it builds
# cell `opamp` in the same run folder, whatever that generator now draws) and
# one instance `XOA` of it is placed above the device row.  Its pins are found
# from the port labels of the generated opamp.mag (met1 pads); each gets a
# via2/via3 stack and a met4 drop down to this cell's top channel.
#
# Devices are read from blocks/sh_core/sh_core.spice (w, l, m per instance),
# so LVS follows the schematic.  Every device is made by the kit's generators
# (magic::gencell, nf 1, own guard ring; no kit cell copied); a MOS with m = N
# is N fingers, netgen adds them back.  Placement is by instance name; a
# device the plan does not know is appended at the row end (so a schematic
# that grows keeps laying out; names DM* are taken as mirror dummies and put
# at both ends of the mirror arrays).
#
# Floor plan (one row, cell bottoms at y = 0; op-amp above the top channel):
#   clock phases | bias core | VCM divider | input-CM loop (MCE MCT, MCA1 MCB
#   MCB MCA2 common centroid, MCLA MCLB, SC) | MF, MPD | symmetric core |
#   routing gap (links, pin pads) | hold caps in guard ring | CV, CR
# symmetric core, the B half the mirror image of the A half about SH:
#   MPOA MPXA  M1A M2A M2A M1A  DA SA  SH  SB DB  M1B M2B M2B M1B  MPXB MPOB
# (each hold mirror M1/M2 in ABBA order = common centroid; switch dummies
# DA/DB beside their switches).  Hold caps CHA CHB side by side inside one
# p+ tap ring (psubdiff + licon + li) tied to vss: blocks/sh_core/guardring.tcl
# finds it.
# Routing as blocks/opamp: S/D, resistor tops and MIM top plates rise in met2
# to one met3 track per net above the row; gates, bulk ties, resistor bottoms
# and MIM bottom plates drop to met3 tracks below; a net in both channels is
# joined by a met2 link in the routing gap right of the core.  Pins: met1
# pads right of the links, labelled in the schematic's port order; va vb ga
# gb vcmo vcmx get labels on their met3 tracks (node names the benches use).
#
# Planted fault hook ("M2 of the hold mirror widened"): a COPY of this file
# with one of the lines below set to a width (um) draws that device's fingers
# with it.  Empty = the schematic's w.  Keep each on one line.
set SC_W(M2A) ""
set SC_W(M2B) ""

units internal
snap internal

set sc_here [file dirname [file normalize [info script]]]
# the project root: upwards from this script (a fault copy lives under build/)
set sc_root $sc_here
while {![file exists [file join $sc_root blocks sh_core sh_core.spice]] && [file dirname $sc_root] ne $sc_root} {
    set sc_root [file dirname $sc_root]
}
set sc_schf [file join $sc_root blocks sh_core sh_core.spice]
set sc_opf [file join $sc_root blocks opamp layout.tcl]
set sc_ops [file join $sc_root blocks opamp opamp.spice]
foreach f [list $sc_schf $sc_opf $sc_ops] { if {![file exists $f]} { error "sh_core layout: missing $f" } }

# ---- the op-amp subcell: its own generator, in this run folder
source $sc_opf
if {[cellname list self] ne "opamp"} { error "sh_core layout: opamp generator left [cellname list self]" }
writeall force
# its globals are not ours
foreach v {D L OFF RC PADX chk chnets ty xs order placed terms} { catch {unset $v} }

load sh_core
select top cell

# ---- schematic
set fh [open $sc_schf]; set sc_sch [read $fh]; close $fh
regsub -all {\n\+} $sc_sch { } sc_sch
set fh [open $sc_ops]; set t [read $fh]; close $fh
regsub -all {\n\+} $t { } t
if {![regexp -nocase -line {^\.subckt\s+opamp\s+(.*)$} $t -> sc_opports]} { error "sh_core layout: no .subckt opamp" }

set sc_ports {}
array set SD {}
set sc_devs {}
set sc_oanets {}
foreach line [split $sc_sch \n] {
    if {[regexp -nocase {^\.subckt\s+sh_core\s+(.*)$} $line -> p]} { set sc_ports $p; continue }
    if {[regexp -nocase {^\.ends} $line]} break
    if {![regexp {^X(\S+)\s+(.*)$} $line -> n rest]} continue
    set toks {}; set kv {}
    foreach tk $rest { if {[regexp {^(\w+)=(\S+)$} $tk -> k v]} { dict set kv [string tolower $k] $v } else { lappend toks $tk } }
    set model [lindex $toks end]
    set nets [lrange $toks 0 end-1]
    if {$model eq "opamp"} { set sc_oanets $nets; set sc_oaname X$n; continue }
    set m [expr {[dict exists $kv m] ? [dict get $kv m] : 1}]
    set w [expr {[dict exists $kv w] ? [dict get $kv w] : 0}]
    set l [dict get $kv l]
    if {[info exists SC_W($n)] && $SC_W($n) ne ""} { set w $SC_W($n) }
    set SD($n) [list $model $w $l $m $nets]
    lappend sc_devs $n
}
if {[llength $sc_devs] < 40 || [llength $sc_oanets] != [llength $sc_opports]} {
    error "sh_core layout: read [llength $sc_devs] devices, op-amp nets '$sc_oanets'"
}

proc sc_fingers {n} {
    global SD
    if {![info exists SD($n)]} { return {} }
    set o {}
    for {set k 1} {$k <= [lindex $SD($n) 3]} {incr k} { lappend o ${n}_$k }
    return $o
}
# two equal devices in ABBA order (A B B A A B B A ...)
proc sc_abba {a b} {
    set fa [sc_fingers $a]; set fb [sc_fingers $b]
    if {[llength $fa] != [llength $fb]} { return [concat $fa $fb] }
    set o {}
    set k 0
    foreach x $fa y $fb {
        if {$k % 2 == 0} { lappend o $x $y } else { lappend o $y $x }
        incr k
    }
    return $o
}
proc sc_rev {l} { return [lreverse $l] }
proc sc_f {args} { set o {}; foreach n $args { lappend o {*}[sc_fingers $n] }; return $o }

# ---- placement plan
set dumA {}; set dumB {}
set k 0
foreach n $sc_devs {
    if {[string match DM* $n]} {
        foreach f [sc_fingers $n] { if {$k % 2 == 0} { lappend dumA $f } else { lappend dumB $f }; incr k }
    }
}
set mirA [sc_abba M1A M2A]
set mirB [sc_rev [sc_abba M1B M2B]]
set order {}
lappend order {*}[sc_f CI1 CI2 N1A N1B N1C N1D N2A N2B N2C N2D B1A B1B B1C B1D B1E B1F B2A B2B B2C B2D]
lappend order GAP 300
lappend order {*}[sc_abba RP1 RP2] {*}[sc_f RN1 RN2 RS1 RS2 RS3]
lappend order GAP 300 {*}[sc_f RRS] GAP 300 {*}[sc_f RV1 RV2 RV3] GAP 300
set mcb [sc_fingers MCB]
lappend order {*}[sc_f MCE MCT MCA1] {*}$mcb {*}[sc_f MCA2 MCLA MCLB SC]
lappend order {*}[sc_f MF MPD]
lappend order GAP 300
lappend order {*}[sc_f MPOA MPXA] {*}[lrange $dumA 0 [expr {[llength $dumA]/2 - 1}]] {*}$mirA \
    {*}[lrange $dumA [expr {[llength $dumA]/2}] end] {*}[sc_f DA SA SH SB DB]
lappend order {*}[lrange $dumB 0 [expr {[llength $dumB]/2 - 1}]] {*}$mirB \
    {*}[lrange $dumB [expr {[llength $dumB]/2}] end] {*}[sc_f MPXB MPOB]
# channel membership of every net, known before placement: the routing gap
# right of the core holds one met2 link per net found in both channels, then
# the pin pads (so the core's nets, inp/inn above all, stay short)
set chk(top) $sc_oanets; set chk(bot) {vss}
foreach n $sc_devs {
    lassign $SD($n) model w l m nets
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
set rgap [expr {400 + 200 * $nlink + 340 * [llength $sc_ports] + 300}]
lappend order GAP 300 RGAP $rgap
lappend order GAP 600 RING0 {*}[sc_f CHA CHB] RING1 GAP 600
lappend order {*}[sc_f CLA CLB CV CR]
# every device finger exactly once; unknown ones appended
set want {}
foreach n $sc_devs { lappend want {*}[sc_fingers $n] }
set got {}
foreach it $order { if {[regexp {_\d+$} $it]} { lappend got $it } }
foreach f $want { if {$f ni $got} { lappend order $f; lappend got $f } }
if {[lsort $want] ne [lsort $got]} { error "sh_core layout: placement list differs from the schematic's devices" }


# ---- place
set x 0
set placed {}
set ringx {}
set gapnext 0
foreach it $order {
    if {$it eq "GAP"} { set gapnext 1; continue }
    if {$it eq "RGAP"} { set gapnext 1; set xgap $x; continue }
    if {$gapnext} { incr x $it; set gapnext 0; continue }
    if {$it eq "RING0" || $it eq "RING1"} { lappend ringx $x; continue }
    regexp {^(.*)_(\d+)$} $it -> n k
    lassign $SD($n) model w l m nets
    box $x 0 $x 0
    switch -glob -- $model {
        *fet* { magic::gencell sky130::$model $it w $w l $l nf 1 m 1 guard 1 topc 0 botc 1 viagb 100 }
        *res_*high_po* { magic::gencell sky130::$model $it l $l m 1 nx 1 viagb 60 }
        *cap_mim* { magic::gencell sky130::$model $it w $w l $l }
        default { error "sh_core layout: no generator for $model" }
    }
    select cell $it
    lassign [box values] bx0 by0 bx1 by1
    move [expr {$x - $bx0}] [expr {0 - $by0}]
    select clear
    lappend placed $it
    set x [expr {$x + $bx1 - $bx0}]
    if {[string match *cap_mim* $model]} { incr x 300 }
    # a resistor's bottom terminal drops in met2 0.9 um right of its cell:
    # keep the next cell's drops clear of it (m2.2)
    if {[string match *res_*high_po* $model]} { incr x 300 }
}
set xrow $x

# ---- read back the generated cells
writeall force
set fh [open sh_core.mag]; set topt [read $fh]; close $fh
array set SOFF {}
set cur {}
foreach l [split $topt \n] {
    if {[regexp {^use (\S+)\s+(\S+)} $l -> def inst]} { set cur [list $def $inst]; continue }
    if {$cur ne "" && [regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d e f]} {
        lassign $cur def inst
        if {$a != 1 || $e != 1 || $b != 0 || $d != 0} { error "sh_core layout: $inst is rotated" }
        set SOFF($inst) [list $def $c $f]
        set cur {}
    }
}
array set SRC {}
proc sc_geom {inst} {
    global SOFF SRC
    lassign $SOFF($inst) def ox oy
    if {![info exists SRC($def)]} { set SRC($def) [op_magrects $def.mag] }
    return [list $SRC($def) $ox $oy]
}

# ---- terminals {net channel x y}
set terms {}
set ymax 0
set capy0 1000000; set capy1 -1000000
foreach it $placed {
    regexp {^(.*)_(\d+)$} $it -> n k
    lassign $SD($n) model w l m nets
    lassign [sc_geom $it] rc ox oy
    set m1 [op_comps [expr {[dict exists $rc metal1] ? [dict get $rc metal1] : {}}]]
    if {[string match *fet* $model]} {
        lassign $nets nd ng ns nb
        set bys [op_sorty $m1]
        set bar [lindex $bys 0]
        set gate [lindex $bys 1]
        set sds [op_sortx [lrange $bys 2 end]]
        if {[llength $sds] != 2} { error "sh_core layout: $it: [llength $m1] met1 pieces, expected 4" }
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
        if {[llength $bys] != 3} { error "sh_core layout: $it: [llength $bys] met1 pieces, expected 3" }
        lassign $bys bar bot topp
        lassign $topp a b c d
        set vx [expr {$ox + ($a + $c) / 2}]; set vy [expr {$oy + ($b + $d) / 2}]
        op_via1 $vx $vy
        lappend terms [list $r0 top $vx $vy]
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
        set tp {}
        foreach c $m4 { if {[lindex $c 2] < [lindex $p3 2] - 200} { set tp $c; break } }
        if {$tp eq ""} { error "sh_core layout: $it: no top plate met4" }
        lassign $p3 a b c d
        lassign $tp e f g h
        set cx [expr {$ox + ($e + $g) / 2}]
        set yv [expr {$oy + $d + 300}]
        op_box [expr {$cx - 60}] [expr {$oy + $h - 60}] [expr {$cx + 60}] [expr {$yv + 60}] metal4
        op_via3 $cx $yv
        op_via2 $cx $yv
        lappend terms [list $c1 top $cx $yv]
        set yb [expr {$oy + $b - 200}]
        op_box [expr {$cx - 40}] $yb [expr {$cx + 40}] [expr {$oy + $b + 40}] metal3
        op_via2 $cx $yb
        lappend terms [list $c2 bot $cx $yb]
        set ymax [expr {max($ymax, $yv + 60)}]
        if {$n in {CHA CHB}} {
            set capy0 [expr {min($capy0, $oy + $b)}]
            set capy1 [expr {max($capy1, $oy + $d)}]
        }
    }
}

# ---- guard ring around the hold caps: p+ tap (psubdiff, psc, li) to vss
# inner edge 2 um off the caps' plates left/right; below the bottom-plate
# vias and above the plates (under the top-plate via stacks: met2..met4 only)
lassign $ringx rx0 rx1
set rx0 [expr {$rx0 - 300}]
set rx1 [expr {$rx1 - 300 + 300}]
set ry0 [expr {$capy0 - 420}]
set ry1 [expr {$capy1 + 120}]
set rw 100
proc sc_ring {x0 y0 x1 y1 w layer} {
    op_box $x0 $y0 $x1 [expr {$y0 + $w}] $layer
    op_box $x0 [expr {$y1 - $w}] $x1 $y1 $layer
    op_box $x0 $y0 [expr {$x0 + $w}] $y1 $layer
    op_box [expr {$x1 - $w}] $y0 $x1 $y1 $layer
}
sc_ring [expr {$rx0 - $rw}] [expr {$ry0 - $rw}] [expr {$rx1 + $rw}] [expr {$ry1 + $rw}] $rw psubdiff
sc_ring [expr {$rx0 - $rw + 33}] [expr {$ry0 - $rw + 33}] [expr {$rx1 + $rw - 33}] [expr {$ry1 + $rw - 33}] 34 psc
sc_ring [expr {$rx0 - $rw}] [expr {$ry0 - $rw}] [expr {$rx1 + $rw}] [expr {$ry1 + $rw}] $rw locali
# ties to vss: mcon + met1 + via1 at both lower corners, down to the vss track
foreach tx [list [expr {$rx0 - $rw + 50}] [expr {$rx1 + $rw - 50}]] {
    set tyy [expr {$ry0 - $rw + 50}]
    op_box [expr {$tx - 17}] [expr {$tyy - 17}] [expr {$tx + 17}] [expr {$tyy + 17}] mcon
    op_box [expr {$tx - 32}] [expr {$tyy - 132}] [expr {$tx + 32}] [expr {$tyy + 32}] metal1
    op_via1 $tx [expr {$tyy - 100}]
    lappend terms [list vss bot $tx [expr {$tyy - 100}]]
}

# ---- op-amp instance above the row: pins from the generated opamp.mag
set fh [open opamp.mag]; set opt [read $fh]; close $fh
set oppins {}
foreach l [split $opt \n] {
    if {[regexp {^[fr]?label\s+(\S+)\s+(?:\S+\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+(\S+)$} $l -> ly a b c d name]
        && $name in $sc_opports && ![dict exists $oppins $name]} {
        dict set oppins $name [list $ly [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]]
    }
}
foreach p $sc_opports { if {![dict exists $oppins $p]} { error "sh_core layout: opamp.mag has no pin label $p" } }

# ---- channels: one met3 track per net and channel
proc sc_width {net} { return [expr {$net in {vdd vss} ? 300 : ($net in {outp outn inp inn} ? 120 : 80)}] }
set chnets(top) {}; set chnets(bot) {}
foreach t $terms {
    lassign $t net ch
    if {$net ni $chnets($ch)} { lappend chnets($ch) $net }
}
# op-amp nets arrive from above: top channel
foreach p $sc_opports q $sc_oanets { if {$q ni $chnets(top)} { lappend chnets(top) $q } }
# Track order, mirror-symmetric about the centre track (vcmo on top, vss
# below): every net of the A half has the mirror image of its B twin's
# neighbours, and each high-impedance or signal net (va vb ga gb inp inn
# outp outn) has quiet nets (supplies, bias, vcm, vcmo) on both sides, so no
# track of one half runs beside a track of the other half or beside a clock
# phase.  Measured on the extracted first draft (order va vdd vb vcmo ga vss
# gb inp vcm inn ..., clock tracks right after): inn-clk 0.69 fF against
# inp-clk 0 and outn-clkb 1.74 fF against outp-clkb 0.08; the 0.69 fF alone
# (clk falls before p1 opens the switches: ~1 fC into x_b while sampling)
# made the extracted offset 417/60/208 nA (ff/ss/tt, removed: -58/-18/-51).
# Also gone with this order: gb-inp 6.1 fF vs ga-inn 0.4, inn-outp 4.2 vs
# inp-outn 0.3.
set sc_pref(top) {outp pb inp vdd ga vcm va vcmo vb pbx gb vss inn nb outn v1}
set sc_pref(bot) {vcm inp vdd ga vss gb pbx inn nb}
foreach ch {top bot} {
    set o {}
    foreach n $sc_pref($ch) { if {$n in $chnets($ch)} { lappend o $n } }
    foreach n $chnets($ch) { if {$n ni $o} { lappend o $n } }
    set chnets($ch) $o
}
set y [expr {$ymax + 300}]
foreach net $chnets(top) {
    set w [sc_width $net]
    set ty($net,top) [expr {$y + $w / 2}]
    set y [expr {$y + $w + 200}]
}
set ytopend $y
set y [expr {min(-600, $ry0 - $rw - 400)}]
foreach net $chnets(bot) {
    set w [sc_width $net]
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

# place the op-amp: its bounding box 3 um above the top channel, left-aligned
# (child origin at parent origin, so the instance's translation is the move)
box 0 0 0 0
getcell opamp child 0 0 parent 0 0
identify $sc_oaname
select cell $sc_oaname
lassign [box values] bx0 by0 bx1 by1
# pin column of the op-amp over the core's centre (SH), so the op-amp's
# nets (va vb ga gb: the hold nodes) take the shortest tracks
set pxs {}
foreach p $sc_opports { lappend pxs [lindex [dict get $oppins $p] 1] }
set pmid [expr {([tcl::mathfunc::min {*}$pxs] + [tcl::mathfunc::max {*}$pxs]) / 2}]
lassign $SOFF(SH_1) - shx
set oax [expr {$shx - $pmid}]
set oay [expr {$ytopend + 600 - $by0}]
move $oax $oay
select clear
set oatop [expr {$by1 + $oay}]
set bx1 [expr {$bx1 + $oax}]
foreach p $sc_opports q $sc_oanets {
    lassign [dict get $oppins $p] ly px py
    set px [expr {$px + $oax}]; set py [expr {$py + $oay}]
    op_box [expr {$px - 32}] [expr {$py - 40}] [expr {$px + 32}] [expr {$py + 40}] metal2
    op_via2 $px $py
    op_via3 $px $py
    set yt $ty($q,top)
    op_box [expr {$px - 60}] [expr {$yt - 60}] [expr {$px + 60}] [expr {$py + 60}] metal4
    op_via3 $px $yt
    lappend xs($q,top) $px
}

# ---- links right of the row
set xl [expr {$xgap + 400}]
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
# pin and label pads: met1 + via1, met2 to the net's track (top channel if any)
set padnets $sc_ports
set xp [expr {$xl + 200}]
set yp 400
array set PADX {}
foreach net $padnets {
    set ch [expr {[info exists ty($net,top)] ? "top" : "bot"}]
    if {![info exists ty($net,$ch)]} { error "sh_core layout: net $net has no track" }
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
        set w [sc_width $net]
        set x0 [expr {[tcl::mathfunc::min {*}$xs($net,$ch)] - 60}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs($net,$ch)] + 60}]
        op_box $x0 [expr {$ty($net,$ch) - $w / 2}] $x1 [expr {$ty($net,$ch) + $w / 2}] metal3
    }
}
foreach net $padnets {
    set xp $PADX($net)
    box [expr {$xp - 70}] [expr {$yp - 70}] [expr {$xp + 70}] [expr {$yp + 70}]
    label $net c metal1
    set k [lsearch -exact $sc_ports $net]
    if {$k >= 0} { port make [expr {$k + 1}] }
}
# internal nets the benches name (xdut.ga ...): labels on their tracks
foreach net {va vb ga gb vcmo vcmx} {
    set ch [expr {[info exists ty($net,top)] ? "top" : "bot"}]
    if {![info exists ty($net,$ch)]} continue
    set x0 [expr {[tcl::mathfunc::min {*}$xs($net,$ch)] - 60}]
    set yc $ty($net,$ch)
    box $x0 [expr {$yc - 40}] [expr {$x0 + 80}] [expr {$yc + 40}]
    label $net c metal3
}
select clear
box values 0 0 0 0
