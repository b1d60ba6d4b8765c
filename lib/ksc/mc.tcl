# mc.tcl -- ksc mc BENCH -runs N -seed S: mismatch Monte Carlo from the
# kit's <proc>_mm sections; the bench loops mc_source after setseed S, so a
# seed gives the same draws every time.

proc ksc::verb::mc {args} {
    lassign [ksc::mc::plan {*}$args] name bench corners popts
    return [ksc::deck::runtable $name $bench $corners $popts]
}

namespace eval ksc::mc {}
# Parse an mc command line -> {name bench corners opts} (ksc::sim::plan).
proc ksc::mc::plan {args} {
    if {![llength $args]} { ksc::usage "mc needs a bench; valid: [join [ksc::benches] {, }]" }
    set args [lassign $args bench]
    ksc::benchfile $bench
    lassign [ksc::sim::argsplit $bench $args {-runs -seed -corner -temp -vdd -view} {-short}] o pd
    set runs [expr {[dict exists $o -runs] ? [dict get $o -runs] : 30}]
    set seed [expr {[dict exists $o -seed] ? [dict get $o -seed] : 7}]
    if {![string is integer -strict $runs] || $runs < 1 || $runs > 1000} { ksc::usage "bad -runs '$runs'; valid: 1..1000" }
    if {![string is integer -strict $seed] || $seed < 0} { ksc::usage "bad -seed '$seed'; valid: a non-negative integer" }
    dict unset o -runs; dict unset o -seed
    set view [expr {[dict exists $o -view] ? [dict get $o -view] : "sch"}]
    dict unset o -view
    set corners [ksc::corner::resolve $o]
    if {[llength $corners] != 1} { ksc::usage "mc runs at one corner" }
    return [list ${bench}_mc $bench $corners [dict create view $view mc 1 runs $runs seed $seed \
                  short [dict exists $o -short] params $pd]]
}
# Parse an mc command line and write its deck -> {name prep}.
proc ksc::mc::prep {args} {
    lassign [plan {*}$args] name bench corners popts
    return [list $name [ksc::deck::prepare $bench $corners $popts]]
}
