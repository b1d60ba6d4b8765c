# unmet.tcl -- the one list of figures not yet met (spec/unmet.tcl), the
# verdict over a run's results, and the release rule.
#
#   spec/unmet.tcl:  unmet ID VIEW CORNERS MEASURED WHY FIX
#     ID        a spec row
#     VIEW      sch pexc pex mc pvt pexc_pvt pex_pvt (benches) or lay
#               (physical rows: DRC, LVS, layout checks)
#     CORNERS   where it fails: corner names, the sets ci and pvt, globs
#               (mc7_* for Monte Carlo runs), block names for lay rows
#     MEASURED  the figure as measured when the entry was written
#     WHY, FIX  why it fails and what would fix it
#
# A FAIL row that matches an entry (id, view, corner) is UNMET; one that
# matches none is an unexpected FAIL; an entry whose rows ran and all pass
# is stale.  Rows the plan of `ksc check` expects but no run wrote are FAIL
# ("not measured") like any other.

namespace eval ksc::unmet {
    variable entries {}
    variable loaded 0
    variable views {sch pexc pex mc pvt pexc_pvt pex_pvt lay}
}

proc ksc::unmet::path {} { return [file join [ksc::root] spec unmet.tcl] }

# A missing, unreadable or malformed list stops every verb that reads it
# (exit 2): an absent list is never an empty one.
proc ksc::unmet::load {{f ""}} {
    variable entries; variable loaded
    if {$f eq ""} { set f [path] }
    set entries {}
    set loaded 0
    if {![file exists $f]} { ksc::badinput "the unmet list $f is missing" }
    if {[catch {open $f} fh]} { ksc::badinput "the unmet list $f cannot be read: $fh" }
    set src [read $fh]; close $fh
    set i [interp create -safe]
    $i alias unmet ksc::unmet::add
    if {[catch {$i eval $src} err]} { interp delete $i; set entries {}; ksc::badinput "unmet: [file tail $f]: $err" }
    interp delete $i
    set loaded 1
    return [llength $entries]
}

# The views an entry may name: the fixed ones, and each with a bench
# variant's name added (sch_hiz, pex_hiz, pvt_hiz ...: a `*@variant` of a
# bench, run beside its default form).
proc ksc::unmet::allviews {} {
    variable views
    set out $views
    foreach var [ksc::variantnames] {
        foreach v $views { if {$v ni {lay mc}} { lappend out ${v}_$var } }
    }
    return $out
}

proc ksc::unmet::add {id view corners measured why fix} {
    variable entries
    if {[ksc::spec::get $id] eq ""} { error "entry for '$id', which is not a spec row" }
    set views [allviews]
    if {$view ni $views} { error "entry $id: bad view '$view'; valid: [join $views {, }]" }
    foreach {k v} [list corners $corners measured $measured why $why fix $fix] {
        if {[string trim $v] eq ""} { error "entry $id $view: empty $k" }
    }
    foreach e $entries {
        if {[dict get $e id] eq $id && [dict get $e view] eq $view} { error "entry $id $view listed twice" }
    }
    lappend entries [dict create id $id view $view corners $corners measured $measured why $why fix $fix]
}

proc ksc::unmet::entries {} {
    variable loaded; if {!$loaded} { load }
    variable entries; return $entries
}

# corner patterns of an entry: set names expanded
proc ksc::unmet::patterns {corners} {
    set out {}
    foreach c $corners {
        switch -- $c {
            ci  { lappend out {*}$::ksc::corner::sets(ci) }
            pvt { lappend out {*}[ksc::corner::pvt] }
            default { lappend out $c }
        }
    }
    return $out
}
proc ksc::unmet::covers {e corner} {
    foreach p [patterns [dict get $e corners]] { if {[string match $p $corner]} { return 1 } }
    return 0
}
# the entry a FAIL row (id, view, corner) falls under, or {}
proc ksc::unmet::find {id view corner} {
    foreach e [entries] {
        if {[dict get $e id] eq $id && [dict get $e view] eq $view && [covers $e $corner]} { return $e }
    }
    return {}
}

# results name -> {bench view}: drc_B, lvs_B and lay_B are physical (lay);
# BENCH, BENCH_pexc, BENCH_pex, BENCH_mc, BENCH_pvt, BENCH_pex_pvt ...
# A variant's tables: BENCH_VAR, BENCH_VAR_pex, BENCH_VAR_pvt -> {BENCH
# sch_VAR}, {BENCH pex_VAR}, {BENCH pvt_VAR} (VAR declared by BENCH).
proc ksc::unmet::nameview {name} {
    if {[regexp {^(drc|lvs)_} $name -> b]} { return [list $b lay] }
    if {[string match lay_* $name]} { return [list $name lay] }
    if {[regexp {^(.*?)(?:_(pexc|pex|lay|mc))?(_pvt)?$} $name -> b v p]} {
        if {$v eq ""} { set v sch }
        if {$p ne ""} { set v [expr {$v eq "sch" ? "pvt" : "${v}_pvt"}] }
        if {[regexp {^(.*)_([a-z][a-z0-9]*)$} $b -> b0 var] && $b ni [ksc::benches] && $b0 in [ksc::benches]
            && [dict exists [ksc::benchvariants $b0] $var]} {
            return [list $b0 ${v}_$var]
        }
        return [list $b $v]
    }
    return [list $name sch]
}

# The block an entry belongs to (for `ksc list`): the bench's block; for
# physical rows the block named in the corners; `top` for rows whose bench
# is not written yet.
proc ksc::unmet::blockof {e} {
    set s [ksc::spec::get [dict get $e id]]
    set b [dict get $s bench]
    if {[dict get $e view] eq "lay"} {
        if {[string match lay_* $b]} { return [string range $b 4 end] }
        return [lindex [dict get $e corners] 0]
    }
    if {$b in [ksc::benches]} { return [ksc::benchblock $b] }
    return top
}
proc ksc::unmet::perblock {} {
    set d {}
    foreach e [entries] { dict incr d [blockof $e] }
    return $d
}

# What `ksc check` must produce: {name id corners} with corners a list of
# corner names, or {*} for "at least one row" (Monte Carlo).  A row whose
# bench is not written is still expected (it will be "not measured").
proc ksc::unmet::plan {{blocks ""}} {
    if {$blocks eq ""} { set blocks [ksc::blocks] }
    set laid {}
    foreach b [ksc::phys::blocks_with_layout] { if {$b in $blocks} { lappend laid $b } }
    set have [ksc::benches]
    set ci $::ksc::corner::sets(ci)
    set out {}
    foreach r [ksc::spec::rows] {
        set id [dict get $r id]; set b [dict get $r bench]
        set blk [expr {$b in $have ? [ksc::benchblock $b] : ""}]
        foreach mode [dict get $r corners] {
            switch -- $mode {
                ci {
                    if {$blk ne "" && $blk ni $blocks} continue
                    lappend out [list $b $id $ci]
                    if {$blk in $laid} {
                        foreach v [ksc::benchviews $b] {
                            if {$v ne "sch"} { lappend out [list ${b}_$v $id $ci] }
                        }
                    }
                    if {$blk ne ""} {
                        dict for {var vd} [ksc::benchvariants $b] {
                            foreach v [dict get $vd views] {
                                if {$v eq "sch"} { lappend out [list ${b}_$var $id $ci]; continue }
                                if {$blk in $laid} { lappend out [list ${b}_${var}_$v $id $ci] }
                            }
                        }
                    }
                }
                mc {
                    if {$blk ne "" && $blk ni $blocks} continue
                    lappend out [list ${b}_mc $id *]
                }
                lay {
                    if {$b in {drc lvs}} {
                        foreach k $laid { lappend out [list ${b}_$k $id [list $k]] }
                    } elseif {[string match lay_* $b]} {
                        set k [string range $b 4 end]
                        if {$k in $blocks || $k ni [ksc::blocks]} { lappend out [list $b $id [list $k]] }
                    } else {
                        error "spec row $id: a lay row's bench is drc, lvs or lay_BLOCK, not '$b'"
                    }
                }
            }
        }
    }
    return $out
}

# Rows of every results table in DIR -> list of {name id corner value
# status}.  The status is the verdict's own: each row's value re-judged
# against the spec table (ksc::unmet::rejudge), never the table's status
# column taken on trust.  A table without the header ksc::record writes,
# or a line without its eight columns, is a FAIL row of its own.
proc ksc::unmet::readresults {{dir ""}} {
    if {$dir eq ""} { set dir [ksc::resultsdir] }
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *.tsv]] {
        set name [file rootname [file tail $f]]
        lappend out {*}[tablerows $name [ksc::deck::slurp $f]]
    }
    return $out
}
proc ksc::unmet::header {} { return [join {id corner value unit limit brief margin status} \t] }
# the rows of one results table NAME from its TEXT (see readresults)
proc ksc::unmet::tablerows {name text} {
    set lines [split $text \n]
    if {[lindex $lines 0] ne [header]} {
        return [list [list $name (table) - "bad or missing header" FAIL]]
    }
    set out {}
    set n 1
    foreach l [lrange $lines 1 end] {
        incr n
        if {$l eq ""} continue
        set x [split $l \t]
        if {[llength $x] < 8} {
            lappend out [list $name [lindex $x 0] "line $n" "[llength $x] columns, expected 8" FAIL]
            continue
        }
        lassign $x id corner value
        lappend out [list $name $id $corner $value [rejudge $id $value [lindex $x 7]]]
    }
    return $out
}
# The status of a recorded row: its VALUE judged against the limit of spec
# row ID.  FAIL when there is no such row, when the value is not a finite
# number or misses the limit, and when the recorded STATUS says otherwise
# (a table edited by hand, or a limit changed since the run).
proc ksc::unmet::rejudge {id value status} {
    set s [ksc::spec::get $id]
    if {$s eq ""} { return FAIL }
    set st [ksc::spec::judge [dict get $s limit] $value]
    if {$st ne $status} { return FAIL }
    return $st
}

# Judge ROWS ({name id corner value status}) with the plan PLAN.
# -> dict: pass unmet fail (lists of rows), stale notrun confirmed (lists
# of entries), hits (entry key -> rows)
proc ksc::unmet::judge {rows plan} {
    set seen {}
    foreach r $rows {
        lassign $r name id corner
        dict set seen $name,$id,$corner 1
        dict set seen $name,$id,* 1
    }
    foreach p $plan {
        lassign $p name id corners
        foreach c $corners {
            if {![dict exists $seen $name,$id,$c]} {
                lappend rows [list $name $id $c "not measured" FAIL]
                dict set seen $name,$id,$c 1
            }
        }
    }
    set res [dict create pass {} unmet {} fail {} stale {} notrun {} confirmed {} hits {}]
    set hits {}
    foreach r $rows {
        lassign $r name id corner value status
        lassign [nameview $name] bench view
        set e [expr {[ksc::spec::get $id] eq "" ? {} : [find $id $view $corner]}]
        if {$e ne ""} { dict lappend hits "[dict get $e id] [dict get $e view]" $r }
        if {$status eq "PASS"} { dict lappend res pass $r; continue }
        if {$e ne ""} { dict lappend res unmet $r } else { dict lappend res fail $r }
    }
    dict set res hits $hits
    foreach e [entries] {
        set k "[dict get $e id] [dict get $e view]"
        set hs [expr {[dict exists $hits $k] ? [dict get $hits $k] : {}}]
        if {![llength $hs]} { dict lappend res notrun $e; continue }
        set nf 0
        foreach h $hs { if {[lindex $h 4] ne "PASS"} { incr nf } }
        if {$nf} { dict lappend res confirmed $e } else { dict lappend res stale $e }
    }
    return $res
}

# One line per entry.  NOW: the rows of this run that fall under it.
proc ksc::unmet::line {e {now {}}} {
    set s [ksc::spec::get [dict get $e id]]
    set w "[dict get $e id] [dict get $e view] {[dict get $e corners]}: [ksc::spec::limtext [dict get $s limit]] [dict get $s unit];"
    if {[llength $now]} {
        set f {}
        foreach h $now { if {[lindex $h 4] ne "PASS"} { lappend f "[lindex $h 3]@[lindex $h 2]" } }
        append w " now [join [lrange $f 0 3] {, }][expr {[llength $f] > 4 ? " (+[expr {[llength $f] - 4}] more)" : ""}];"
    }
    append w " listed [dict get $e measured]; why: [dict get $e why]; fix: [dict get $e fix]"
    return $w
}

# Print the whole list, one line an entry.
proc ksc::unmet::printlist {{res {}}} {
    set es [entries]
    puts "unmet list (spec/unmet.tcl): [llength $es] entries"
    foreach e $es {
        set k "[dict get $e id] [dict get $e view]"
        set now [expr {$res ne "" && [dict exists $res hits $k] ? [dict get $res hits $k] : {}}]
        set tag UNMET
        if {$res ne ""} {
            if {$e in [dict get $res stale]} { set tag STALE } elseif {$e in [dict get $res notrun]} { set tag NOTRUN }
        }
        puts "  $tag [line $e $now]"
    }
}

proc ksc::unmet::summary {res} {
    format "summary: %d PASS, %d UNMET, %d unexpected FAIL, %d stale unmet entries" \
        [llength [dict get $res pass]] [llength [dict get $res unmet]] \
        [llength [dict get $res fail]] [llength [dict get $res stale]]
}

# ksc verdict [-blocks {..}] [-plan 0|1]: judge build/results.  Exit 1 on
# an unexpected FAIL or a stale entry.  The last line is the summary.
proc ksc::verb::verdict {args} {
    set o [ksc::opts $args {-blocks -plan} {-quiet}]
    ksc::unmet::entries
    set blocks [expr {[dict exists $o -blocks] ? [dict get $o -blocks] : ""}]
    foreach b $blocks { if {$b ni [ksc::blocks]} { ksc::usage "unknown block '$b'; valid: [join [ksc::blocks] {, }]" } }
    set plan [expr {![dict exists $o -plan] || [dict get $o -plan] ? [ksc::unmet::plan $blocks] : {}}]
    set res [ksc::unmet::judge [ksc::unmet::readresults] $plan]
    puts "== verdict: [ksc::resultsdir] against spec/table.tcl and spec/unmet.tcl"
    if {[llength [dict get $res fail]]} {
        puts "unexpected FAIL (not on the unmet list):"
        foreach r [dict get $res fail] {
            lassign $r name id corner value
            puts "  FAIL $id [lindex [ksc::unmet::nameview $name] 1] $corner: $value ($name)"
        }
    }
    if {[llength [dict get $res stale]]} {
        puts "stale unmet entries (every row of theirs that ran passes: take them off the list):"
        foreach e [dict get $res stale] { puts "  STALE [dict get $e id] [dict get $e view] {[dict get $e corners]}" }
    }
    if {![dict exists $o -quiet]} { ksc::unmet::printlist $res }
    puts [ksc::unmet::summary $res]
    return [expr {[llength [dict get $res fail]] || [llength [dict get $res stale]]}]
}

# ksc release: refused while the unmet list holds a row.  Tags nothing yet.
proc ksc::verb::release {args} {
    ksc::opts $args {} {}
    set es [ksc::unmet::entries]
    if {[llength $es]} {
        puts "release refused: spec/unmet.tcl holds [llength $es] entries"
        foreach e $es { puts "  [dict get $e id] [dict get $e view] {[dict get $e corners]}: [dict get $e measured]" }
        return 1
    }
    set rev unknown
    catch {set rev [exec git -C [ksc::root] rev-parse HEAD]}
    puts "release possible at commit $rev"
    return 0
}

# ---- for the block tests, which assert on the rows `ksc check` wrote

# Status of one result row under the unmet list: PASS, UNMET, FAIL, or
# missing (no such row in the results of NAME).
proc ksc::unmet::rowstatus {name id corner {dir ""}} {
    lassign [ksc::fault::row $name $id $corner $dir] v st
    if {$st eq "none"} { return missing }
    if {$st eq "PASS"} { return PASS }
    expr {[find $id [lindex [nameview $name] 1] $corner] ne "" ? "UNMET" : "FAIL"}
}

# Every row that `ksc check` must write for BLOCK (its benches on each
# view, its physical rows), judged: -> list of "NAME ID CORNER STATUS" for
# the rows that are neither PASS nor UNMET (empty when the block is as the
# spec and the unmet list say).  Monte Carlo rows: every run present.
proc ksc::unmet::blockbad {block {dir ""}} {
    set rows [readresults $dir]
    set out {}
    foreach p [plan [list $block]] {
        lassign $p name id corners
        lassign [nameview $name] bench view
        if {$view eq "lay"} {
            if {$corners ne [list $block]} continue
        } elseif {$bench ni [ksc::benches] || [ksc::benchblock $bench] ne $block} continue
        if {$corners eq "*"} {
            set corners {}
            foreach r $rows { if {[lindex $r 0] eq $name && [lindex $r 1] eq $id} { lappend corners [lindex $r 2] } }
            if {![llength $corners]} { lappend out "$name $id * missing"; continue }
        }
        foreach c $corners {
            set st [rowstatus $name $id $c $dir]
            if {$st ni {PASS UNMET}} { lappend out "$name $id $c $st" }
        }
    }
    return $out
}
