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
    set nf 0
    foreach s [ksc::spec::rows] {
        set id [dict get $s id]
        set bysrc {}
        foreach r $all {
            if {[lindex $r 1] eq $id} { dict lappend bysrc [lindex $r 0] $r }
        }
        set lim [ksc::spec::limtext [dict get $s limit]]
        if {![dict size $bysrc]} {
            lappend L "| $id | [dict get $s brief] | $lim | [dict get $s unit] | [dict get $s bench] | not measured | | | | 0 | - |"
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
            if {$st eq "FAIL"} { incr nf }
            set bn [regsub {(_(pex|pexc|lay|mc))?(_pvt)?$} $src {}]
            if {$bn in [ksc::benches] && [ksc::wip [ksc::benchblock $bn]] ne ""} {
                append st " (block [ksc::benchblock $bn] not signed off: WIP)"
            }
            lappend L "| $id | [dict get $s brief] | $lim | [dict get $s unit] | $src | $typ | [lindex $worst 2] | [lindex $worst 3] | [lindex $worst 7] | [llength $rs] | $st |"
        }
    }
    lappend L "" "## Reasons for each limit" ""
    foreach s [ksc::spec::rows] { lappend L "- `[dict get $s id]`: [dict get $s reason]" }
    file mkdir [file dirname $out]
    set fh [open $out w]; puts $fh [join $L \n]; close $fh
    puts "ksc sheet: wrote $out ($nf figures failing)"
    return 0
}
