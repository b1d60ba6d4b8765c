# pex.tcl -- `ksc pex BLOCK|all`: C-only and R+C extraction from a fresh
# layout; netlists define .subckt BLOCK with the schematic's port order.
# Copies go to build/pex/BLOCK/BLOCK_pexc.spice and BLOCK_pex.spice.

# files are sourced alphabetically: make sure the namespaces exist
namespace eval ksc::phys {}
namespace eval ksc::verb {}

proc ksc::verb::pex {args} {
    set blocks [ksc::phys::blockargs pex $args]
    set bad 0
    foreach b $blocks {
        if {[catch {ksc::phys::pexblock $b} r]} {
            puts "pex $b: FAIL: $r"
            incr bad
            continue
        }
        foreach f $r {
            lassign [ksc::phys::pexstats $f] nr nc
            puts "pex $b: $f  ($nr R, $nc C)"
        }
    }
    return [expr {$bad ? 1 : 0}]
}

# -> list of the two published netlists {pexc pex}
proc ksc::phys::pexblock {block} {
    set d [ksc::rundir pex_$block]
    layout $block $d
    set out [file join [ksc::root] build pex $block]
    file delete -force $out
    file mkdir $out
    set res {}
    foreach v {pexc pex} {
        set f [extract $d $block $v]
        file copy $f $out
        lappend res [file join $out [file tail $f]]
    }
    return $res
}

# Count parasitic R and C element lines in a netlist -> {nR nC}
proc ksc::phys::pexstats {spice} {
    set fh [open $spice]; set t [read $fh]; close $fh
    return [list [llength [regexp -all -inline -line -nocase {^R\S*\s} $t]] \
                 [llength [regexp -all -inline -line -nocase {^C\S*\s} $t]]]
}
