# check.test -- the CI gate.  `ksc check` runs here, once, before every
# other test file (tests/all.tcl runs this file first): every block's
# layout, both DRC decks, LVS and layout checks, every bench in its short
# form at the ci corners on the schematic, C and R+C extracted views, and a
# 10-run seed-7 Monte Carlo.  It is the one place where the project's own
# figures are simulated; the block tests read the rows it wrote.
# Then the verdict: a FAIL row must be on the unmet list (spec/unmet.tcl),
# an unmet entry whose rows now pass is stale, and both checks are shown to
# bite (one entry taken off the list, one limit tightened).
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc tsvrows {name {dir ""}} {
    if {$dir eq ""} { set dir [ksc::resultsdir] }
    lrange [split [string trim [slurp [file join $dir $name.tsv]]] \n] 1 end
}
proc ksc_exec {args} {
    set rc [catch {exec tclsh [file join $::root bin ksc] {*}$args 2>@1} out opt]
    regsub {\nchild process exited abnormally$} $out {} out
    if {$rc} {
        set ec [dict get $opt -errorcode]
        return [list [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}] $out]
    }
    return [list 0 $out]
}
# Re-judge result rows with the spec's limits as they are now (after a
# limit was changed in memory): {name id corner value status} -> same.
proc rejudge {rows} {
    lmap r $rows {
        lassign $r name id corner value
        set s [ksc::spec::get $id]
        lset r 4 [ksc::spec::judge [dict get $s limit] $value]
        set r
    }
}

# ---- the run
# its tables and the wall time of each stage go straight to the CI log
# (no -output: tcltest does not capture them)
test check-1 {ksc check: every block's physical checks and every bench on every view ran} -body {
    ksc::verb::check -noverdict
} -result 0

set rows [ksc::unmet::readresults]
set plan [ksc::unmet::plan]
set res [ksc::unmet::judge $rows $plan]
puts [ksc::unmet::summary $res]

test check-2 {verdict: every FAIL row (and every planned row not measured) is on the unmet list} -body {
    lmap r [dict get $res fail] { lrange $r 0 3 }
} -result {}

test check-3 {verdict: no stale unmet entry (each entry's rows that ran still fail)} -body {
    lmap e [dict get $res stale] { list [dict get $e id] [dict get $e view] }
} -result {}

test check-4 {every unmet entry on a view this run plans is judged by it (the rest belong to the long run)} -body {
    set planned {}
    foreach p $plan {
        lassign $p name id
        dict set planned "$id [lindex [ksc::unmet::nameview $name] 1]" 1
    }
    lmap e [dict get $res notrun] {
        expr {[dict exists $planned "[dict get $e id] [dict get $e view]"] ? [dict get $e id] : [continue]}
    }
} -result {}

test check-5 {the schematic tables hold exactly the ci corners} -body {
    set cs {}
    foreach r $rows {
        lassign $r name id corner
        if {[lindex [ksc::unmet::nameview $name] 1] in {sch pexc pex}} { lappend cs $corner }
    }
    lsort -unique $cs
} -result {ff_1.65_-40 ss_1.35_85 tt_1.5_27}

test check-6 {every bench ran on each view it declares for CI (schematic, C and R+C extracted), every laid-out block on DRC and LVS} -body {
    set names [lsort -unique [lmap r $rows { lindex $r 0 }]]
    set miss {}
    foreach b [ksc::benches] {
        if {![llength [ksc::spec::forbench $b ci]]} continue
        # the views of the bench's *@views line (default sch, pexc, pex)
        foreach v [ksc::benchviews $b] {
            set n [expr {$v eq "sch" ? $b : "${b}_$v"}]
            if {$n ni $names} { lappend miss $n }
        }
    }
    foreach b [ksc::phys::blocks_with_layout] {
        foreach n [list drc_$b lvs_$b] { if {$n ni $names} { lappend miss $n } }
    }
    set miss
} -result {}

test check-7 {the extracted runs simulated the netlists extracted in this run, not the schematic} -body {
    set bad {}
    foreach {b blk} {vi_dc vi sh_step sh_core sh_noise sh_core opamp_ac opamp} {
        # the extracted views check runs this bench on (its *@views line)
        foreach v [lsearch -all -inline -not -exact [ksc::benchviews $b] sch] {
            set decks [lsort [glob -nocomplain [file join $root build runs $b-* tt_1.5_27 $b.sp]]]
            set hit 0
            foreach d $decks {
                if {[regexp {\.include "([^"]+)"} [slurp $d] -> inc] && [file tail $inc] eq "${blk}_$v.spice"} {
                    if {[string match */build/runs/check_$blk-* $inc] && [file exists $inc]} { set hit 1 }
                }
            }
            if {!$hit} { lappend bad $b/$v }
        }
    }
    set bad
} -result {}

# ---- the checks bite
test bite-1 {taking any one confirmed entry off the unmet list turns its rows into unexpected FAILs} -body {
    set keep [ksc::unmet::entries]
    set bad {}
    try {
        foreach e [dict get $res confirmed] {
            set ::ksc::unmet::entries [lsearch -all -inline -not -exact $keep $e]
            set r2 [ksc::unmet::judge $rows $plan]
            if {![llength [dict get $r2 fail]]} { lappend bad [dict get $e id] }
        }
    } finally {
        set ::ksc::unmet::entries $keep
    }
    list [expr {[llength [dict get $res confirmed]] > 0}] $bad
} -result {1 {}}

test bite-2 {tightening a limit just past a measured value fails the verdict (one brief row per kind)} -body {
    set out {}
    foreach {id how} {sh_settle_ns <= opamp_gain_db >= vcm_v in} {
        set s [ksc::spec::get $id]
        set keep [dict get $s limit]
        # the typical schematic value of the row
        set v {}
        foreach r $rows { if {[lindex $r 1] eq $id && [lindex $r 0] eq [dict get $s bench] && [lindex $r 2] eq "tt_1.5_27"} { set v [lindex $r 3] } }
        set eps [expr {1e-3 * max(abs($v), 1e-3)}]
        switch -- $how {
            <= { set lim [list <= [expr {$v - $eps}]] }
            >= { set lim [list >= [expr {$v + $eps}]] }
            in { set lim [list in [expr {$v + $eps}] [expr {$v + 2 * $eps}]] }
        }
        set i [lsearch -exact [lmap x $ksc::spec::rows {dict get $x id}] $id]
        lset ::ksc::spec::rows $i [dict replace $s limit $lim]
        try {
            set r2 [ksc::unmet::judge [rejudge $rows] $plan]
            lappend out $id [expr {[llength [dict get $r2 fail]] > 0}]
        } finally {
            lset ::ksc::spec::rows $i [dict replace $s limit $keep]
        }
    }
    set out
} -result {sh_settle_ns 1 opamp_gain_db 1 vcm_v 1}

test bite-3 {a planned row that no run wrote is a FAIL ("not measured"), unless listed} -body {
    set r2 [ksc::unmet::judge [lsearch -all -inline -not -index 0 $rows vi_dc_pex] $plan]
    lsort -unique [lmap r [dict get $r2 fail] { list [lindex $r 0] [lindex $r 3] }]
} -result {{vi_dc_pex {not measured}}}

# ---- Monte Carlo: a fixed seed gives the same draws.  vi_dc (one small
# deck, seconds) runs again here into a folder of its own: comparing two
# runs needs a second run; check's rows are not touched.
test mc-1 {a fixed seed gives the same mismatch draws run to run, another seed others} -setup {
    set keep [ksc::resultsdir]
    ksc::resultsdir [ksc::rundir mcrepeat]
} -body {
    ksc::verb::mc vi_dc -runs 3 -seed 7
    set a [tsvrows vi_dc_mc]
    ksc::verb::mc vi_dc -runs 3 -seed 8
    set c [tsvrows vi_dc_mc]
    # check's own 10-run seed-7 table begins with the same three draws
    set b [lrange [tsvrows vi_dc_mc $keep] 0 end]
    set b3 [lmap r $b { expr {[lindex [split $r \t] 1] in {mc7_0 mc7_1 mc7_2} ? $r : [continue]} }]
    list [expr {[lmap r $a {lrange [split $r \t] 0 2}] eq [lmap r $b3 {lrange [split $r \t] 0 2}]}] \
        [expr {$a ne $c}] [llength $a] [lindex [split [lindex $a 2] \t] 1]
} -cleanup {
    ksc::resultsdir $keep
} -output {*} -match glob -result {1 1 3 mc7_2}

test mc-2 {mismatch really draws: check's Monte Carlo runs differ from each other} -body {
    set vs [lsort -unique [lmap r [tsvrows vi_dc_mc] { lindex [split $r \t] 2 }]]
    expr {[llength $vs] > 1}
} -result 1

# ---- a DUT that does not simulate gives FAIL rows naming the log
test fail-1 {a bench whose DUT does not simulate gives FAIL rows with the log} -setup {
    set keep [ksc::resultsdir]
    ksc::resultsdir [ksc::rundir failtest]
    rename ksc::deck::dutfile _dutfile
    proc ksc::deck::dutfile {b v} {
        set f [file join [ksc::rundir broken] vi.spice]
        set fh [open $f w]
        puts $fh ".subckt vi inp inn outp outn vss\nR1 inp outp 1k\nV1 inp 0 1\nV2 inp 0 2\n.ends"
        close $fh
        return $f
    }
} -body {
    set n [ksc::verb::sim vi_dc -corner tt]
    set rows2 [tsvrows vi_dc]
    list $n [lsort -unique [lmap r $rows2 {lindex [split $r \t] 7}]] [string match *ngspice.log* [lindex $rows2 0]]
} -cleanup {
    ksc::resultsdir $keep
    rename ksc::deck::dutfile {}
    rename _dutfile ksc::deck::dutfile
} -output {*} -match glob -result {3 FAIL 1}

# ---- the datasheet, the list, the release rule
test sheet-1 {the datasheet lists every spec row; UNMET rows show their measured value} -body {
    set f [file join [ksc::rundir sheet] ds.md]
    ksc::verb::sheet -out $f
    set t [slurp $f]
    set miss {}
    foreach r [ksc::spec::rows] { if {[string first "| [dict get $r id] |" $t] < 0} { lappend miss [dict get $r id] } }
    # an entry with a measured number (not a "not measured" row)
    set e {}
    foreach c [dict get $res confirmed] {
        set k "[dict get $c id] [dict get $c view]"
        foreach h [dict get $res hits $k] {
            if {[string is double -strict [lindex $h 3]] && [lindex [ksc::unmet::nameview [lindex $h 0]] 1] in {sch pexc pex}} { set e $c; break }
        }
        if {$e ne ""} break
    }
    list $miss [regexp {\| vi_gm_us \|[^\n]*\| vi_dc \| [0-9.]+ \|[^\n]*PASS \|} $t] \
        [regexp "\\| [dict get $e id] \\|\[^\\n\]*\\| -?\[0-9.\]+ \\|\[^\\n\]*UNMET \\|" $t] \
        [regexp {\| FAIL \|} $t]
} -output {*} -match glob -result {{} 1 1 0}

test release-1 {ksc release refuses, exit 1, naming every unmet row, while the list holds one} -body {
    lassign [ksc_exec release] rc out
    set miss {}
    foreach e [ksc::unmet::entries] { if {[string first "[dict get $e id] [dict get $e view]" $out] < 0} { lappend miss [dict get $e id] } }
    list $rc [string match "release refused*" $out] $miss
} -result {1 1 {}}

test release-2 {with an empty list the release is possible, naming the commit} -setup {
    set f [file join [ksc::rundir emptyunmet] unmet.tcl]
    set fh [open $f w]; puts $fh "# nothing unmet"; close $fh
    ksc::unmet::load $f
} -body {
    set rc [ksc::verb::release]
    list $rc
} -cleanup {
    ksc::unmet::load
} -output {release possible at commit *} -match glob -result 0

test list-1 {ksc list shows each block's count of unmet entries} -body {
    lassign [ksc_exec list] rc out
    set bad {}
    dict for {b n} [ksc::unmet::perblock] {
        if {![regexp -line "^\\s+$b\\s+unmet $n\\s" $out]} { lappend bad $b }
    }
    list $rc $bad [regexp -line {^\s+vi\s+unmet \d+\s} $out]
} -result {0 {} 1}

cleanupTests
