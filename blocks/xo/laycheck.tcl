# blocks/xo/laycheck.tcl -- the xo's layout checks for `ksc check`, run in
# an interpreter of their own on the freshly laid-out top cell:
#   laycheck MAGFILE -> {{xo_shield_pct VALUE NOTE}}
# xo_shield_pct: the smaller of the two sides' vss cover along the clk
# route on metal3, in % (blocks/xo/shield.tcl); 0 when no route is found.
source [file join $::blockdir shield.tcl]
proc laycheck {mag} {
    set r [xoshield::check $mag]
    set c [expr {100.0 * min([dict get $r cover above], [dict get $r cover below])}]
    if {[dict get $r track] eq ""} { set c 0 }
    list [list xo_shield_pct [format %.1f $c] [dict get $r reason]]
}
