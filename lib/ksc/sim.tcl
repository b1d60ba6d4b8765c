# sim.tcl -- ksc sim BENCH: one ngspice per corner, rows against the spec.

namespace eval ksc::sim {}

# Bench parameters are declared in the template as "*@param NAME default";
# each becomes an option -name and fills @NAME@.
proc ksc::sim::params {bench} {
    set d {}
    foreach l [split [ksc::deck::slurp [ksc::benchfile $bench]] \n] {
        if {[regexp {^\*@param\s+([A-Z][A-Z0-9_]*)\s+(.*)$} $l -> k v]} { dict set d $k [string trim $v] }
    }
    return $d
}

# Split argv into the driver's options and the bench's own parameters.
proc ksc::sim::argsplit {bench argv allowed flags} {
    set pd [params $bench]
    set mine {}
    set rest {}
    while {[llength $argv]} {
        set argv [lassign $argv k]
        set P [string toupper [string range $k 1 end]]
        if {[string index $k 0] eq "-" && $k ni $allowed && $k ni $flags && [dict exists $pd $P]} {
            if {![llength $argv]} { ksc::usage "option $k needs a value" }
            set argv [lassign $argv v]
            dict set pd $P $v
        } elseif {$k in $flags} {
            lappend mine $k
        } else {
            if {![llength $argv]} { lappend mine $k; break }
            set argv [lassign $argv v]
            lappend mine $k $v
        }
    }
    set o [ksc::opts $mine $allowed $flags]
    return [list $o $pd]
}

# Parse a sim command line -> {name bench corners opts}: name is the
# results table (BENCH, BENCH_VIEW, +_pvt for the 45-corner run), opts
# those of ksc::deck::prepare.  Writes nothing.
proc ksc::sim::plan {args} {
    if {![llength $args]} { ksc::usage "sim needs a bench; valid: [join [ksc::benches] {, }]" }
    set args [lassign $args bench]
    ksc::benchfile $bench
    lassign [ksc::sim::argsplit $bench $args {-corner -temp -vdd -corners -view -variant} {-short}] o pd
    # -variant NAME: the bench's `*@variant NAME ...` parameters; its
    # results go to their own table (BENCH_NAME ...), never the default's
    set var ""
    if {[dict exists $o -variant]} {
        set var [dict get $o -variant]
        set vs [ksc::benchvariants $bench]
        if {![dict exists $vs $var]} {
            ksc::usage "bench $bench has no variant '$var'; valid: [expr {[dict size $vs] ? [join [dict keys $vs] {, }] : {none}}]"
        }
        set given [ksc::sim::params $bench]
        dict for {k v} [dict get $vs $var params] {
            if {![dict exists $given $k]} { ksc::die "bench $bench: variant $var sets $k, which is not a *@param of the template" }
            if {[dict get $pd $k] ne [dict get $given $k]} {
                ksc::usage "-[string tolower $k] is set by -variant $var ($v); give one or the other"
            }
            dict set pd $k $v
        }
    }
    if {[dict exists $o -short] && ![dict exists $o -corners] && ![dict exists $o -corner]} {
        dict set o -corners ci
    }
    set corners [ksc::corner::resolve $o]
    set view [expr {[dict exists $o -view] ? [dict get $o -view] : "sch"}]
    if {$view ni {sch lay pexc pex}} { ksc::usage "unknown view '$view'; valid: sch, lay, pexc, pex" }
    set name [expr {$var eq "" ? $bench : "${bench}_$var"}]
    if {$view ne "sch"} { append name _$view }
    # the 45-corner long run keeps its own table beside the ci one
    if {[dict exists $o -corners] && [dict get $o -corners] eq "pvt"} { append name _pvt }
    set popts [dict create view $view short [dict exists $o -short] params $pd \
                   tag [expr {$var eq "" ? $bench : "${bench}_$var"}]]
    return [list $name $bench $corners $popts]
}

# Parse a sim command line and write its decks -> {name prep}.
proc ksc::sim::prep {args} {
    lassign [plan {*}$args] name bench corners popts
    return [list $name [ksc::deck::prepare $bench $corners $popts]]
}

proc ksc::verb::sim {args} {
    lassign [ksc::sim::plan {*}$args] name bench corners popts
    return [ksc::deck::runtable $name $bench $corners $popts]
}
