# check.tcl -- ksc check: the CI form. Every bench in its short form at the
# ci corners, every bench with mc rows as a short fixed-seed Monte Carlo,
# then one summary line per spec row. Rows whose bench does not exist yet
# are listed as "not measured": they are neither PASS nor hidden.

proc ksc::verb::check {args} {
    set o [ksc::opts $args {-runs -seed -corners} {-short}]
    set runs [expr {[dict exists $o -runs] ? [dict get $o -runs] : 5}]
    set seed [expr {[dict exists $o -seed] ? [dict get $o -seed] : 7}]
    set corners [expr {[dict exists $o -corners] ? [dict get $o -corners] : "ci"}]
    set fails 0
    set have [ksc::benches]
    set wip {}
    foreach b $have {
        set w [ksc::wip [ksc::benchblock $b]]
        if {$w ne ""} { dict lappend wip "[ksc::benchblock $b]: $w; benches" $b; continue }
        if {[llength [ksc::spec::forbench $b ci]]} {
            incr fails [ksc::verb::sim $b -short -corners $corners]
        }
        if {[llength [ksc::spec::forbench $b mc]]} {
            incr fails [ksc::verb::mc $b -runs $runs -seed $seed -short]
        }
    }
    set missing {}
    foreach r [ksc::spec::rows] {
        set b [dict get $r bench]
        if {"ci" in [dict get $r corners] || "mc" in [dict get $r corners]} {
            if {$b ni $have} { lappend missing "[dict get $r id] ($b)" }
        }
    }
    if {[llength $missing]} {
        puts "not measured yet (bench not written): [join $missing {, }]"
    }
    dict for {k bs} $wip { puts "not signed off, not checked (blocks/<b>/WIP): $k [join $bs {, }]" }
    puts "check: $fails FAIL rows"
    return [expr {$fails > 0}]
}
