# lvs.tcl -- `ksc lvs BLOCK|all`: fresh layout and extraction, netgen with
# the kit's sky130A_setup.tcl against blocks/BLOCK/BLOCK.spice.
# Row lvs_match (1/0), corner = block, bench lvs_BLOCK.

# files are sourced alphabetically: make sure the namespaces exist
namespace eval ksc::phys {}
namespace eval ksc::verb {}

proc ksc::verb::lvs {args} {
    set blocks [ksc::phys::blockargs lvs $args]
    # earlier rows go first; then a missing kit stops the verb in one line
    foreach b $blocks { file delete [file join [ksc::resultsdir] lvs_$b.tsv] }
    ksc::phys::kitcheck
    set bad 0
    foreach b $blocks {
        if {[catch {ksc::phys::lvsblock $b} r]} {
            # a run that stops before its verdict still rewrites the row
            puts "lvs $b: FAIL: $r"
            ksc::phys::failrecord lvs $b $r
            incr bad
            continue
        }
        set ok [dict get $r ok]
        puts "lvs $b: [expr {$ok ? {match} : {MISMATCH}}]: [dict get $r reason] (log [dict get $r log])"
        set nf [ksc::record lvs_$b [list [list lvs_match $b $ok [dict get $r log]]]]
        if {$nf || !$ok} { incr bad }
    }
    return [expr {$bad ? 1 : 0}]
}

# Fresh layout + lay extraction + LVS of BLOCK -> the ksc::phys::lvs dict.
proc ksc::phys::lvsblock {block} {
    set d [ksc::rundir lvs_$block]
    layout $block $d
    set lay [extract $d $block lay]
    return [lvs $lay [lvsref $block $d] $block]
}
