# lay.tcl -- `ksc lay BLOCK|all`: Magic layout from blocks/BLOCK/layout.tcl.
# Lays out in a fresh run folder, then copies the .mag tree and GDS to
# build/lay/BLOCK/ (emptied first).  Procs only.

# files are sourced alphabetically: make sure the namespaces exist
namespace eval ksc::phys {}
namespace eval ksc::verb {}

proc ksc::verb::lay {args} {
    set blocks [ksc::phys::blockargs lay $args]
    set bad 0
    foreach b $blocks {
        if {[catch {ksc::phys::publish $b} msg]} {
            puts "lay $b: FAIL: $msg"
            incr bad
        } else {
            puts "lay $b: ok -> $msg"
        }
    }
    return [expr {$bad ? 1 : 0}]
}

# Fresh layout of BLOCK, copied to build/lay/BLOCK.  Returns the run dict
# with `out` = the build/lay folder.
proc ksc::phys::publish {block} {
    set run [ksc::rundir lay_$block]
    set d [layout $block $run]
    set out [file join [ksc::root] build lay $block]
    file delete -force $out
    file mkdir $out
    foreach f [glob -nocomplain -directory $run *.mag *.gds] { file copy $f $out }
    dict set d out $out
    return $out
}
