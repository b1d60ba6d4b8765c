# check.tcl -- ksc check: the CI form, and the one place where the project's
# own figures are simulated in a CI run.  For every block:
#   physical  one fresh layout: Magic drc(full) and KLayout DRC (drc_B),
#             extraction + netgen LVS (lvs_B), the block's layout checks
#             (lay_B, from blocks/B/laycheck.tcl), C and R+C extraction
#   benches   every bench in its short form at the ci corners on the
#             schematic and, for a laid-out block, on the C (pexc) and R+C
#             (pex) extracted views; every bench with mc rows as a short
#             fixed-seed Monte Carlo
# then the verdict (lib/ksc/unmet.tcl): each FAIL must be on the unmet list.
# Nothing is skipped: a block without a layout or a row without a bench
# shows up as "not measured" in the verdict.

namespace eval ksc::check {
    variable stages {}
}

proc ksc::check::stage {name script} {
    variable stages
    set t0 [::tcl::clock::milliseconds]
    set rc [uplevel 1 $script]
    set dt [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
    lappend stages $name $dt
    puts [format "== stage %s: %.1f s" $name $dt]
    flush stdout
    return $rc
}

# The physical checks of BLOCK on one layout; the extracted netlists are
# left in ::ksc::phys::made for the benches of this run.
proc ksc::check::physical {block} {
    set d [ksc::rundir check_$block]
    ksc::phys::layout $block $d
    set nm [ksc::phys::drc_magic $d $block why]
    set nk [ksc::phys::drc_klayout [file join $d $block.gds] $block rules]
    foreach w $why { puts "  magic: $w" }
    dict for {k v} $rules { puts "  klayout: $v x $k" }
    ksc::record drc_$block [list [list drc_magic_errors $block $nm [file join $d drc_magic.log]] \
                               [list drc_klayout_errors $block $nk [file join $d $block.lyrdb]]]
    set lay [ksc::phys::extract $d $block lay]
    set r [ksc::phys::lvs $lay [ksc::phys::lvsref $block $d] $block]
    puts "lvs $block: [dict get $r reason]"
    ksc::record lvs_$block [list [list lvs_match $block [dict get $r ok] [dict get $r log]]]
    set lc [laychecks $block [file join $d $block.mag]]
    if {[llength $lc]} { ksc::record lay_$block $lc }
    foreach v {pexc pex} {
        set ::ksc::phys::made($block,$v) [ksc::phys::extract $d $block $v]
    }
}

proc ksc::check::physguard {block} {
    if {![catch {physical $block} err]} { return 0 }
    puts "check $block: physical checks FAILED: $err"
    ksc::phys::failrecord drc $block $err
    ksc::phys::failrecord lvs $block $err
    set rows [layfailed $block $err]
    if {[llength $rows]} { ksc::record lay_$block $rows }
    return 1
}

# The block's layout-check rows, each failed with ERR: {id block failed err}
proc ksc::check::layfailed {block err} {
    set rows {}
    foreach r [ksc::spec::rows] {
        if {[dict get $r bench] eq "lay_$block"} { lappend rows [list [dict get $r id] $block failed $err] }
    }
    return $rows
}

# Record failed rows for a bench run that could not even be prepared (an
# extraction or a deck that cannot be written): never lost, never skipped.
proc ksc::check::failrows {bench view err {var ""}} {
    puts "check $bench $view: FAILED: $err"
    set mode [expr {$view eq "mc" ? "mc" : "ci"}]
    set corners [expr {$view eq "mc" ? {mc} : $::ksc::corner::sets(ci)}]
    set rows [ksc::deck::failed $bench $mode $corners $err]
    set name [expr {$var eq "" ? $bench : "${bench}_$var"}]
    if {$view ne "sch"} { append name _$view }
    return [ksc::record $name $rows]
}

# Order of the pool: the longest jobs first, so that the last to finish is
# a short one and no core waits (R+C views, then Monte Carlo, then C, then
# the schematic).
proc ksc::check::weight {view} {
    return [dict get {pex 0 mc 1 pexc 2 sch 3} $view]
}

# blocks/B/laycheck.tcl, if any, defines `laycheck MAGFILE` -> list of
# {id value note} rows (layout checks: guard ring, shield).  It runs in an
# interpreter of its own.
proc ksc::check::laychecks {block mag} {
    set f [file join [ksc::root] blocks $block laycheck.tcl]
    if {![file exists $f]} { return {} }
    set i [interp create]
    try {
        $i eval [list set ::blockdir [file dirname $f]]
        $i eval [list source $f]
        set rows [$i eval [list laycheck $mag]]
        set rows [lmap r $rows { linsert $r 1 $block }]
    } on error {err} {
        set rows [layfailed $block $err]
    } finally {
        interp delete $i
    }
    return $rows
}

proc ksc::verb::check {args} {
    set o [ksc::opts $args {-runs -seed -blocks} {-noverdict -nolay -longviews}]
    # -longviews: only the extracted views that benches leave out of CI
    # (their `*@views` line), at the ci corners: the long run's share
    set long [dict exists $o -longviews]
    if {$long} { dict set o -nolay 1; dict set o -noverdict 1 }
    set runs [expr {[dict exists $o -runs] ? [dict get $o -runs] : 10}]
    set seed [expr {[dict exists $o -seed] ? [dict get $o -seed] : 7}]
    set blocks [expr {[dict exists $o -blocks] ? [dict get $o -blocks] : [ksc::blocks]}]
    foreach b $blocks { if {$b ni [ksc::blocks]} { ksc::usage "unknown block '$b'; valid: [join [ksc::blocks] {, }]" } }
    set laid {}
    foreach b [ksc::phys::blocks_with_layout] { if {$b in $blocks} { lappend laid $b } }
    set ::ksc::phys::reuse 1
    array unset ::ksc::phys::made
    set ::ksc::check::stages {}
    try {
        if {![dict exists $o -nolay]} {
            foreach b $laid { ksc::check::stage "physical $b" [list ksc::check::physguard $b] }
        }
        # every bench run of this check is prepared first, then all their
        # ngspice jobs share one pool of KSC_JOBS processes
        set runs_ {}
        foreach b [ksc::benches] {
            set blk [ksc::benchblock $b]
            if {$blk ni $blocks} continue
            set todo {}
            if {[llength [ksc::spec::forbench $b ci]]} {
                set vs [ksc::benchviews $b]
                if {$long} {
                    set vs [lmap v {pexc pex} { expr {$v in $vs ? [continue] : $v} }]
                }
                if {$blk ni $laid} { set vs [lsearch -all -inline -exact $vs sch] }
                foreach v $vs {
                    lappend todo $v [list ksc::sim::prep $b -short -corners ci -view $v]
                }
                # the bench's variants (`*@variant`: another source, say) on their views
                dict for {var vd} [ksc::benchvariants $b] {
                    set vv [dict get $vd views]
                    if {$long} {
                        set vv [lmap v {pexc pex} { expr {$v ni $vv ? $v : [continue]} }]
                    }
                    if {$blk ni $laid} { set vv [lsearch -all -inline -exact $vv sch] }
                    foreach v $vv {
                        lappend todo $v [list ksc::sim::prep $b -short -corners ci -view $v -variant $var]
                    }
                }
            }
            if {!$long && [llength [ksc::spec::forbench $b mc]]} {
                lappend todo mc [list ksc::mc::prep $b -runs $runs -seed $seed -short]
            }
            foreach {v cmd} $todo {
                if {[catch {uplevel #0 $cmd} r]} {
                    set var [expr {[set i [lsearch -exact $cmd -variant]] >= 0 ? [lindex $cmd $i+1] : ""}]
                    ksc::check::failrows $b $v $r $var
                    continue
                }
                lappend runs_ [list $b $v {*}$r]
            }
        }
        # this run's tables go before its jobs start: a run that stops in
        # the pool leaves them missing ("not measured"), never the old rows
        foreach r $runs_ { file delete [file join [ksc::resultsdir] [lindex $r 2].tsv] }
        set jobs {}
        foreach w {0 1 2 3} {
            foreach r $runs_ {
                lassign $r b v name prep
                if {[ksc::check::weight $v] == $w} { lappend jobs {*}[dict get $prep jobs] }
            }
        }
        puts "check: [llength $runs_] bench runs, [llength $jobs] ngspice jobs on [ksc::ncores] cores"
        flush stdout
        set done [ksc::check::stage "benches ([llength $jobs] ngspice jobs)" [list ksc::deck::runall $jobs]]
        foreach r $runs_ {
            lassign $r b v name prep
            ksc::record $name [ksc::deck::collect $prep $done]
        }
        puts "== ngspice job wall times (s)"
        foreach r $runs_ {
            lassign $r b v name prep
            set ts {}
            foreach j [dict get $prep jobs] {
                set dir [lindex $j 0]
                lappend ts "[file tail $dir] [format %.1f [lindex [dict get $done $dir] 2]]"
            }
            puts [format "   %-14s %-5s %s" $b $v [join $ts {, }]]
        }
    } finally {
        set ::ksc::phys::reuse 0
    }
    set tot 0
    foreach {n t} $::ksc::check::stages { set tot [expr {$tot + $t}] }
    puts [format "== check: %d stages, %.1f s" [expr {[llength $::ksc::check::stages] / 2}] $tot]
    if {[dict exists $o -noverdict]} { return 0 }
    return [ksc::verb::verdict -blocks $blocks]
}
