# sheet.tcl -- ksc sheet: the datasheet from this spec table and the rows
# in build/results. Per figure: typical (tt_1.5_27) value, the worst-margin
# corner, and PASS/FAIL over every corner that ran.  Then the op-amp GBW
# section (ksc::sheet::gbwsection), read from the opamp_ac run logs.

namespace eval ksc::sheet {}

# Rows of a results table; the status column is the verdict's
# (ksc::unmet::tablerows: each value re-judged against the spec, a
# malformed line a FAIL of its own).
proc ksc::sheet::readtsv {f} {
    set t [ksc::deck::slurp $f]
    set judged [ksc::unmet::tablerows [file rootname [file tail $f]] $t]
    # a table without its header: one FAIL row naming it
    if {[lindex $judged 0 1] eq "(table)"} { return [list [list (table) - "bad header" - - - - FAIL]] }
    # tablerows keeps the non-empty lines in order: one judged row each
    set lines [lsearch -all -inline -not -exact [lrange [split $t \n] 1 end] ""]
    lmap l $lines j $judged {
        set x [split $l \t]
        while {[llength $x] < 8} { lappend x - }
        lset x 7 [lindex $j 4]
        set x
    }
}

# ---- Op-amp GBW: the definition the row opamp_gbw_mhz uses, with the two
# other frequencies opamp_ac prints beside it (x_a0f3db_mhz = A0 x f-3dB,
# x_ugf_mhz = the loop crossover |T| = 1; blocks/opamp/bench/opamp_ac.sp
# defines all three).  x_ figures have no spec row, so they are read from
# the run logs the rows come from: RUNS/<bench>-<stamp>-<pid>-<seq>/<corner>/
# ngspice.log (ksc::rundir, ksc::deck::prepare); every view shares the tag.

# The view a corner folder ran: its deck includes the extracted netlist
# <block>_<view>.spice (ksc::phys::extract) or else the schematic.
proc ksc::sheet::runview {cdir bench} {
    set t [ksc::deck::slurp [file join $cdir $bench.sp]]
    if {$t eq ""} { return "" }
    set b [ksc::benchblock $bench]
    if {[regexp -line "^\\.include\\s+\"\[^\"\]*/${b}_(lay|pexc|pex)\\.spice\"" $t -> v]} { return $v }
    return sch
}

# The corner folder of the newest run of BENCH on VIEW at CORNER, or "".
proc ksc::sheet::newestrun {runs bench view corner} {
    set best ""; set bk ""
    foreach d [glob -nocomplain -type d -directory $runs $bench-*] {
        set tail [string range [file tail $d] [string length $bench] end]
        if {![regexp {^-(\d{8}-\d{6})-\d+-(\d+)$} $tail -> st sq]} continue
        set cd [file join $d $corner]
        if {![file exists [file join $cd ngspice.log]] || [runview $cd $bench] ne $view} continue
        set k [format %s-%09d $st $sq]
        if {[string compare $k $bk] > 0} { set best $cd; set bk $k }
    }
    return $best
}

# Markdown lines of the section, from the logs under RUNS; a value that
# differs from the row in RESDIR/<table>.tsv is marked (another run).
proc ksc::sheet::gbwsection {runs resdir {bench opamp_ac}} {
    set ids {opamp_gbw_mhz x_a0f3db_mhz x_ugf_mhz opamp_pm_deg}
    set L [list "## Op-amp GBW: the definition the row uses" ""]
    lappend L "The row `opamp_gbw_mhz` (\"GBW >= 100 MHz into 2 pF\") is the frequency where the open-loop gain |A| = |T/beta| = 1, measured on the op-amp's pins with its real 2 pF load and feedback network (the op-amp's own bandwidth into the brief's load); the nulling resistor's zero (Rz) lifts it above the classical A0 x f-3dB, and the loop crossover |T| = 1, where the PM is read, lies lower still (beta = 1/2)."
    lappend L "" "Each figure is from the newest `$bench` run of the view at that corner (`build/runs/$bench-*/<corner>/ngspice.log`, the folder in the last column); \"not run\": no log of that view at that corner."
    foreach {view title} {sch schematic pexc "C extracted" pex "R+C extracted"} {
        set name [expr {$view eq "sch" ? $bench : "${bench}_$view"}]
        set row {}
        set tsv [file join $resdir $name.tsv]
        if {[file exists $tsv]} {
            foreach r [readtsv $tsv] { if {[lindex $r 0] eq "opamp_gbw_mhz"} { dict set row [lindex $r 1] [lindex $r 2] } }
        }
        lappend L "" "### $title (`$name`)" ""
        lappend L "| corner | opamp_gbw_mhz: \\|A\\| = 1, the row (MHz) | A0 x f-3dB (MHz) | loop crossover \\|T\\| = 1 (MHz) | PM (deg) | run |"
        lappend L "|---|---|---|---|---|---|"
        foreach c $::ksc::corner::sets(ci) {
            set cd [newestrun $runs $bench $view $c]
            if {$cd eq ""} { lappend L "| $c | not run | not run | not run | not run | |"; continue }
            set txt [ksc::deck::slurp [file join $cd ngspice.log]]
            set rc [string trim [ksc::deck::slurp [file join $cd rc]]]
            set bad [expr {($rc ne "" && $rc ne "0") || [ksc::deck::trouble $txt] ne ""}]
            set vals [dict get [ksc::deck::parse $txt] vals]
            set cells {}
            foreach id $ids {
                set v [expr {$bad ? "failed" : ([dict exists $vals $id] ? [ksc::fmt [lindex [dict get $vals $id] end]] : "missing")}]
                if {$id eq "opamp_gbw_mhz" && [dict exists $row $c] && [dict get $row $c] ne $v} {
                    append v " (row: [dict get $row $c], another run)"
                }
                lappend cells $v
            }
            lappend L "| $c | [join $cells { | }] | [file tail [file dirname $cd]] |"
        }
    }
    return $L
}

proc ksc::verb::sheet {args} {
    set o [ksc::opts $args {-out} {}]
    set out [expr {[dict exists $o -out] ? [dict get $o -out] : [file join [ksc::root] docs datasheet.md]}]
    set res [file join [ksc::root] build results]
    set all {}
    foreach f [lsort [glob -nocomplain -directory $res *.tsv]] {
        set src [file rootname [file tail $f]]
        foreach r [ksc::sheet::readtsv $f] { lappend all [linsert $r 0 $src] }
    }
    set L {}
    lappend L "# kosampleclock datasheet" ""
    lappend L "Made by `ksc sheet` from `spec/table.tcl` and `build/results/*.tsv` (the runs of this checkout); the op-amp GBW section also reads the `opamp_ac` run logs under `build/runs`."
    lappend L "Spec table frozen: [expr {[ksc::spec::frozen] ? yes : no}]." ""
    lappend L "| figure | brief | limit | unit | source | typical | worst corner | worst value | worst margin | corners | status |"
    lappend L "|---|---|---|---|---|---|---|---|---|---|---|"
    set nf 0; set nu 0
    foreach s [ksc::spec::rows] {
        set id [dict get $s id]
        set bysrc {}
        foreach r $all {
            if {[lindex $r 1] eq $id} { dict lappend bysrc [lindex $r 0] $r }
        }
        set lim [ksc::spec::limtext [dict get $s limit]]
        if {![dict size $bysrc]} {
            set st "FAIL (not measured)"
            foreach e [ksc::unmet::entries] { if {[dict get $e id] eq $id} { set st "UNMET (not measured)" } }
            lappend L "| $id | [dict get $s brief] | $lim | [dict get $s unit] | [dict get $s bench] | not measured | | | | 0 | $st |"
            continue
        }
        dict for {src rs} $bysrc {
            set typ -; set worst ""; set wm ""; set st PASS
            foreach r $rs {
                lassign $r - - corner value unit limit brief margin status
                if {$corner eq "tt_1.5_27"} { set typ $value }
                if {$status ne "PASS"} { set st FAIL }
                if {![string is double -strict $margin]} { set worst $r; set wm -inf; continue }
                if {$wm eq "" || ($wm ne "-inf" && $margin < $wm)} { set worst $r; set wm $margin }
            }
            if {$st eq "FAIL"} {
                # UNMET when every failing corner is on the unmet list
                set view [lindex [ksc::unmet::nameview $src] 1]
                set st UNMET
                foreach r $rs {
                    lassign $r - - corner - - - - - status
                    if {$status ne "PASS" && [ksc::unmet::find $id $view $corner] eq ""} { set st FAIL }
                }
                if {$st eq "FAIL"} { incr nf } else { incr nu }
            }
            lappend L "| $id | [dict get $s brief] | $lim | [dict get $s unit] | $src | $typ | [lindex $worst 2] | [lindex $worst 3] | [lindex $worst 7] | [llength $rs] | $st |"
        }
    }
    lappend L "" "UNMET: failing where spec/unmet.tcl lists it (measured value above; the list says why and what would fix it). FAIL: failing and not listed." 
    lappend L "" {*}[ksc::sheet::gbwsection [file join [ksc::root] build runs] $res]
    lappend L "" "## The unmet list (spec/unmet.tcl)" ""
    foreach e [ksc::unmet::entries] {
        lappend L "- `[dict get $e id]` [dict get $e view] [dict get $e corners]: [dict get $e measured]. Why: [dict get $e why] Fix: [dict get $e fix]"
    }
    lappend L "" "## Reasons for each limit" ""
    foreach s [ksc::spec::rows] {
        set t "- `[dict get $s id]`: [dict get $s reason]"
        if {[dict get $s was] ne [dict get $s limit]} {
            append t " (revised from [ksc::spec::limtext [dict get $s was]]: [join [dict get $s revised] {; }])"
        }
        lappend L $t
    }
    file mkdir [file dirname $out]
    set fh [open $out w]; puts $fh [join $L \n]; close $fh
    puts "ksc sheet: wrote $out ($nu figures UNMET, on spec/unmet.tcl; $nf failing and not listed)"
    return 0
}
