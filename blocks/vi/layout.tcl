# blocks/vi/layout.tcl -- Magic layout of the balanced V/I converter `vi`.
#
# Sourced by ksc::phys::layout inside
#   magic -dnull -noconsole -rcfile $PDK/libs.tech/magic/sky130A.magicrc
# with the current directory set to a fresh run folder.  It builds the top
# cell `vi` in memory; the caller saves it (writeall force) and writes GDS.
#
# Two sky130_fd_pr__res_xhigh_po_2p85 resistors (W = 2.85 um), made by the
# kit's device generator (no kit cells copied), side by side in the same
# orientation, each inside its own generated p+ guard ring.  Both rings'
# bottom sides get mcon+met1 (generator option viagb) and one met1 strap
# joins them: that strap is the `vss` pin (substrate / resistor body).  The
# terminal pads are the generator's met1 pads, repeated in the top cell and
# labelled as ports in the schematic's order: inp inn outp outn vss.
#
# No geometry of the generated cell is hard-coded: the pad, guard-bar and
# guard-ring extents are measured from the placed instance (Magic's area
# selection sees subcell paint), so the script follows the device and L.
#
# R1: top = inp, bottom = outp.   R2: top = inn, bottom = outn.
#
# Resistor lengths (um).  The planted fault "mis-sized resistor" rewrites the
# L(R2) line below in a COPY of this file; keep it on one line.
set L(R1) 17.4
set L(R2) 17.4
set vi_dev sky130_fd_pr__res_xhigh_po_2p85

units internal
snap internal
cellname rename (UNNAMED) vi
load vi
select top cell

# Internal units are 5 nm: 1 um = 200.
proc vi_iu {um} { return [expr {int(round($um * 200.0))}] }

# Bounding box of LAYER's paint (own or subcell) inside box x0 y0 x1 y1,
# relative to (cx, cy).
proc vi_meas {layer x0 y0 x1 y1 cx cy} {
    select clear
    box $x0 $y0 $x1 $y1
    select area $layer
    set bb [select bbox]
    select clear
    if {[llength $bb] != 4} { error "vi layout: no $layer found in $x0 $y0 $x1 $y1" }
    lassign $bb a b c d
    return [list [expr {$a - $cx}] [expr {$b - $cy}] [expr {$c - $cx}] [expr {$d - $cy}]]
}

# Measure one generated resistor placed at the origin (this instance is
# R1; R2 is generated later at the pitch derived here).
#   pad(top) pad(bot) : terminal met1 pads;  bar : guard-ring bottom met1;
#   ring : outer edge of the guard-ring diffusion / li.
proc vi_place {r dev l x} {
    box $x 0 $x 0
    magic::gencell sky130::$dev $r l $l m 1 nx 1 viagb 60
    # The generated cell is symmetric about its origin: find where Magic put
    # it from the instance bounding box.
    select cell $r
    lassign [box values] x0 y0 x1 y1
    select clear
    set cx [expr {($x0 + $x1) / 2}]
    set cy [expr {($y0 + $y1) / 2}]
    set g [dict create cx $cx cy $cy]
    dict set g top [vi_meas metal1 $x0 $cy $x1 $y1 $cx $cy]
    set xpc [vi_meas xpolycontact $x0 $y0 $x1 $cy $cx $cy]
    # below the bottom poly contact only the guard bar has met1
    dict set g bar [vi_meas metal1 $x0 $y0 $x1 [expr {$cy + [lindex $xpc 1] - 1}] $cx $cy]
    set bot [vi_meas metal1 $x0 [expr {$cy + [lindex $xpc 1]}] $x1 $cy $cx $cy]
    dict set g bot $bot
    set li [vi_meas locali $x0 $y0 $x1 $y1 $cx $cy]
    set pd [vi_meas psd $x0 $y0 $x1 $y1 $cx $cy]
    dict set g ring [expr {max([lindex $li 2], [lindex $pd 2])}]
    # sanity: the pads and the bar must lie in the expected places
    set hl [expr {[vi_iu $l] / 2}]
    if {[lindex [dict get $g top] 1] < $hl - 20 || [lindex [dict get $g bot] 3] > 20 - $hl
        || [lindex [dict get $g bar] 3] >= [lindex $bot 1]} {
        error "vi layout: unexpected generated geometry for $r: $g"
    }
    return $g
}

# Space between the two guard-ring diffusions (0.49 um, > diff/tap spacing).
set ringgap 98

set g(R1) [vi_place R1 $vi_dev $L(R1) 0]
# pitch between centres = one ring's outer width + the gap
set pitch [expr {2 * [dict get $g(R1) ring] + $ringgap}]
set g(R2) [vi_place R2 $vi_dev $L(R2) $pitch]
# the generator places the instance relative to the box: correct R2 onto the
# pitch if needed
set dx [expr {[dict get $g(R1) cx] + $pitch - [dict get $g(R2) cx]}]
if {$dx != 0} {
    select cell R2
    move e $dx
    select clear
    dict set g(R2) cx [expr {[dict get $g(R2) cx] + $dx}]
}

# Pin patches repeating a terminal pad in the top cell.
proc vi_pin {g which name idx} {
    lassign [dict get $g $which] a b c d
    set cx [dict get $g cx]; set cy [dict get $g cy]
    box [expr {$cx + $a}] [expr {$cy + $b}] [expr {$cx + $c}] [expr {$cy + $d}]
    paint metal1
    label $name c metal1
    port make $idx
}
vi_pin $g(R1) top inp 1
vi_pin $g(R2) top inn 2
vi_pin $g(R1) bot outp 3
vi_pin $g(R2) bot outn 4

# vss strap along the two guard-ring bottom met1 bars
lassign [dict get $g(R1) bar] a1 b1 c1 d1
lassign [dict get $g(R2) bar] a2 b2 c2 d2
set cx1 [dict get $g(R1) cx]; set cy1 [dict get $g(R1) cy]
set cx2 [dict get $g(R2) cx]; set cy2 [dict get $g(R2) cy]
box [expr {$cx1 + $a1}] [expr {min($cy1 + $b1, $cy2 + $b2)}] \
    [expr {$cx2 + $c2}] [expr {max($cy1 + $d1, $cy2 + $d2)}]
paint metal1
label vss c metal1
port make 5

select clear
box values 0 0 0 0
