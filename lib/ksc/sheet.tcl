# sheet.tcl -- ksc sheet: the datasheet from this spec table and the rows
# in build/results. Per figure: typical (tt_1.5_27) value, the worst-margin
# corner, and PASS/FAIL over every corner that ran.

namespace eval ksc::sheet {}

proc ksc::sheet::readtsv {f} {
    set rows {}
    set fh [open $f]
    gets $fh
    while {[gets $fh l] >= 0} {
        if {$l eq ""} continue
        lappend rows [split $l \t]
    }
    close $fh
    return $rows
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
    lappend L "Made by `ksc sheet` from `spec/table.tcl` and `build/results/*.tsv` (the runs of this checkout)."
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
