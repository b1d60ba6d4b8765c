# drc.tcl -- `ksc drc BLOCK|all`: fresh layout, Magic drc(full) and the
# kit's KLayout deck sky130A_mr.drc (feol beol offgrid floating_met).
# Rows drc_magic_errors / drc_klayout_errors, corner = block, bench drc_BLOCK.

# files are sourced alphabetically: make sure the namespaces exist
namespace eval ksc::phys {}
namespace eval ksc::verb {}

proc ksc::verb::drc {args} {
    set blocks [ksc::phys::blockargs drc $args]
    # earlier rows go first; then a missing kit stops the verb in one line
    foreach b $blocks { file delete [file join [ksc::resultsdir] drc_$b.tsv] }
    ksc::phys::kitcheck
    set bad 0
    foreach b $blocks {
        if {[catch {ksc::phys::drcblock $b} res]} {
            # a run that stops before its counts still rewrites the rows
            puts "drc $b: FAIL: $res"
            ksc::phys::failrecord drc $b $res
            incr bad
            continue
        }
        lassign $res nm nk d why rules
        foreach w $why { puts "  magic: $w" }
        dict for {k v} $rules { puts "  klayout: $v x $k" }
        set nf [ksc::record drc_$b [list \
            [list drc_magic_errors $b $nm [file join $d drc_magic.log]] \
            [list drc_klayout_errors $b $nk [file join $d $b.lyrdb]]]]
        if {$nf || $nm || $nk} { incr bad }
    }
    return [expr {$bad ? 1 : 0}]
}

# -> {magic_count klayout_count rundir magic_why klayout_rules}
proc ksc::phys::drcblock {block} {
    set d [ksc::rundir drc_$block]
    layout $block $d
    set nm [drc_magic $d $block why]
    set nk [drc_klayout [file join $d $block.gds] $block rules]
    return [list $nm $nk $d $why $rules]
}
