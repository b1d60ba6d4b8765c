# blocks/sh_core/laycheck.tcl -- the core's layout checks for `ksc check`,
# run in an interpreter of their own on the freshly laid-out top cell:
#   laycheck MAGFILE -> {{sh_guard_ring 1|0 NOTE}}
# sh_guard_ring: 1 when a closed, contacted p+ ring tied to vss surrounds
# the hold capacitors CHA/CHB (blocks/sh_core/guardring.tcl).
source [file join $::blockdir guardring.tcl]
proc laycheck {mag} {
    set r [shguard::check $mag]
    list [list sh_guard_ring [dict get $r ok] [dict get $r reason]]
}
