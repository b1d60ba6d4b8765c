# blocks/vi/layout.tcl -- Magic layout of the balanced V/I converter `vi`.
#
# Sourced by ksc::phys::layout inside
#   magic -dnull -noconsole -rcfile $PDK/libs.tech/magic/sky130A.magicrc
# with the current directory set to a fresh run folder.  It builds the top
# cell `vi` in memory; the caller saves it (writeall force) and writes GDS.
#
# Two sky130_fd_pr__res_xhigh_po_1p41 resistors, made by the kit's device
# generator (no kit cells copied), side by side in the same orientation,
# each inside its own generated p+ guard ring.  Both rings' bottom sides get
# mcon+met1 (generator option viagb) and one met1 strap joins them: that
# strap is the `vss` pin (substrate / resistor body).  The terminal pads are
# the generator's met1 pads, repeated in the top cell and labelled as ports
# in the schematic's order: inp inn outp outn vss.
#
# R1: top = inp, bottom = outp.   R2: top = inn, bottom = outn.
#
# Resistor lengths (um).  The planted fault "mis-sized resistor" rewrites the
# L(R2) line below in a COPY of this file; keep it on one line.
set L(R1) 8.43
set L(R2) 8.43

units internal
snap internal
cellname rename (UNNAMED) vi
load vi
select top cell

# Internal units are 5 nm: 1 um = 200.
proc vi_iu {um} { return [expr {int(round($um * 200.0))}] }

# Horizontal pitch between the two resistor centres (internal units).  The
# generated cell is 614 iu wide (pwell); 640 leaves 0.49 um between the two
# guard-ring diffusions.
set pitch 640

set ports {}
set x 0
foreach r {R1 R2} {
    box $x 0 $x 0
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 $r \
        l $L($r) m 1 nx 1 viagb 60
    # The generated cell is symmetric about its origin: find where Magic put
    # it from the instance bounding box.
    select cell $r
    lassign [box values] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2}]
    set cy [expr {($y0 + $y1) / 2}]
    set hl [expr {[vi_iu $L($r)] / 2}]
    # sanity: pwell half height is hl + 582 for this generator version
    if {($y1 - $y0) != 2 * ($hl + 582)} {
        error "vi layout: unexpected generated cell height [expr {$y1-$y0}] for l=$L($r)"
    }
    set c($r) [list $cx $cy $hl]
    set x [expr {$x + $pitch}]
    select clear
}

# Pin patches on the terminal met1 pads (x -131..131, y hl-11..hl+410).
proc vi_pin {cx cy y0 y1 name idx} {
    box [expr {$cx - 131}] [expr {$cy + $y0}] [expr {$cx + 131}] [expr {$cy + $y1}]
    paint metal1
    label $name c metal1
    port make $idx
}
lassign $c(R1) cx1 cy1 hl1
lassign $c(R2) cx2 cy2 hl2
vi_pin $cx1 $cy1 [expr {$hl1 - 11}] [expr {$hl1 + 410}] inp 1
vi_pin $cx2 $cy2 [expr {$hl2 - 11}] [expr {$hl2 + 410}] inn 2
vi_pin $cx1 $cy1 [expr {-$hl1 - 410}] [expr {-$hl1 + 11}] outp 3
vi_pin $cx2 $cy2 [expr {-$hl2 - 410}] [expr {-$hl2 + 11}] outn 4

# vss strap along the two guard-ring bottom met1 bars
# (x -154..154, y -(hl+552)..-(hl+506) in each cell).
set yb0 [expr {min($cy1 - $hl1, $cy2 - $hl2) - 552}]
set yb1 [expr {max($cy1 - $hl1, $cy2 - $hl2) - 506}]
box [expr {$cx1 - 154}] $yb0 [expr {$cx2 + 154}] $yb1
paint metal1
label vss c metal1
port make 5

select clear
box values 0 0 0 0
