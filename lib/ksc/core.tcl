# core.tcl -- paths, errors, corners, the spec table and result rows.
# Every verb lives in its own file and is called as ksc::verb::<verb>.

namespace eval ksc {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable runseq 0
    namespace eval verb {}
    namespace eval spec {
        variable rows {}
        variable frozen 0
        variable loaded 0
    }
}

proc ksc::root {} { variable root; return $root }

# Where result rows go; tests point it at a run folder of their own so that
# their synthetic rows never reach build/results or the datasheet.
proc ksc::resultsdir {{dir ""}} {
    variable results
    if {$dir ne ""} { set results $dir }
    if {![info exists results] || $results eq ""} { return [file join [root] build results] }
    return $results
}

# Errors: usage and badinput -> exit 2, die -> exit 1; one line, no Tcl trace.
proc ksc::usage {msg} { return -code error -errorcode {KSC USAGE} "ksc: $msg" }
proc ksc::die {msg}   { return -code error -errorcode {KSC FAIL} "ksc: $msg" }
# An input the verb cannot run without is missing or unreadable: exit 2.
proc ksc::badinput {msg} { return -code error -errorcode {KSC INPUT} "ksc: $msg" }

proc ksc::pdk {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        die "PDK_ROOT is not set (expected the folder holding sky130A)"
    }
    set p [file join $::env(PDK_ROOT) sky130A]
    if {![file isdirectory $p]} { die "PDK not found: $p" }
    return $p
}

# A file of the kit, under $PDK_ROOT/sky130A; a missing one stops the verb.
proc ksc::kitfile {args} {
    set f [file join [pdk] {*}$args]
    if {![file exists $f]} { die "kit file missing: $f" }
    return $f
}
proc ksc::modellib {} { kitfile libs.tech combined sky130.lib.spice }

proc ksc::need {tool} {
    if {[auto_execok $tool] eq ""} { die "tool not found on PATH: $tool" }
    return [lindex [auto_execok $tool] 0]
}

proc ksc::ncores {} {
    if {[info exists ::env(KSC_JOBS)]} { return $::env(KSC_JOBS) }
    if {![catch {exec nproc} n] && [string is integer -strict $n]} { return $n }
    return 2
}

# A fresh folder per invocation: time, pid and a sequence number, so two
# runs (even in one process) never share a folder.
proc ksc::rundir {tag} {
    variable runseq
    incr runseq
    set stamp [::tcl::clock::format [::tcl::clock::seconds] -format %Y%m%d-%H%M%S]
    set d [file join [root] build runs "$tag-$stamp-[pid]-$runseq"]
    file mkdir $d
    return $d
}

proc ksc::blocks {} {
    set out {}
    foreach d [lsort [glob -nocomplain -type d -directory [file join [root] blocks] *]] {
        set b [file tail $d]
        if {[file exists [file join $d $b.spice]]} { lappend out $b }
    }
    return $out
}

# bench name -> template path; a bench is blocks/<block>/bench/<bench>.sp
proc ksc::benches {} {
    set out {}
    foreach f [lsort [glob -nocomplain [file join [root] blocks * bench *.sp]]] {
        lappend out [file rootname [file tail $f]]
    }
    return $out
}
proc ksc::benchfile {bench} {
    set f [glob -nocomplain [file join [root] blocks * bench $bench.sp]]
    if {[llength $f] != 1} {
        usage "unknown bench '$bench'; valid: [join [benches] {, }]"
    }
    return [lindex $f 0]
}
# The views `ksc check` (CI) runs a bench on at the ci corners.  Default:
# the schematic, and for a laid-out block the C (pexc) and R+C (pex)
# extracted views.  A template may declare `*@views sch pex` or `*@views
# sch`, with its reason on the comment lines that follow, to leave the
# extracted views of a long transient to the long run (`ksc check
# -longviews`, in `make pvt`), so that CI stays inside 60 minutes on 2
# cores.  Every bench keeps the schematic, and every laid-out block keeps
# benches on both extracted views at every ci corner (tests/spec.test).
proc ksc::benchviews {bench} {
    set laid [file exists [file join [root] blocks [benchblock $bench] layout.tcl]]
    set v {sch pexc pex}
    set fh [open [benchfile $bench]]; set t [read $fh 8000]; close $fh
    if {[regexp -line {^\*@views\s+(.*?)\s*$} $t -> d]} { set v $d }
    if {!$laid} { return [lsearch -all -inline -exact $v sch] }
    return $v
}
# Variants of a bench that `ksc check` runs beside its default form: a
# template line `*@variant NAME KEY=VALUE ... ?views=sch,pex?` fills the
# bench parameters KEY (its `*@param` lines) with VALUE; `views=` names the
# views CI runs it on (default: the bench's own, ksc::benchviews).  The
# results table is BENCH_NAME (BENCH_NAME_pex ...), and the unmet list's
# view is the view with _NAME added (sch_hiz, pex_hiz, pvt_hiz).
# -> dict NAME -> {params DICT views LIST}
proc ksc::benchvariants {bench} {
    set fh [open [benchfile $bench]]; set t [read $fh 8000]; close $fh
    set out {}
    foreach {- name rest} [regexp -all -inline -line {^\*@variant\s+([a-z][a-z0-9]*)\s*(.*?)\s*$} $t] {
        set params {}
        set views [benchviews $bench]
        foreach kv $rest {
            if {![regexp {^([A-Za-z][A-Za-z0-9_]*)=(.*)$} $kv -> k v]} { die "bench $bench: bad *@variant item '$kv'" }
            if {$k eq "views"} {
                set views [split $v ,]
                foreach x $views { if {$x ni [benchviews $bench]} { die "bench $bench: variant $name view '$x' is not one of the bench's views" } }
            } else {
                dict set params [string toupper $k] $v
            }
        }
        dict set out $name [dict create params $params views $views]
    }
    return $out
}
# every variant name declared by any bench
proc ksc::variantnames {} {
    set out {}
    foreach b [benches] { lappend out {*}[dict keys [benchvariants $b]] }
    return [lsort -unique $out]
}
proc ksc::benchblock {bench} {
    return [file tail [file dirname [file dirname [benchfile $bench]]]]
}
# First comment line of a file, for `ksc list`.
proc ksc::headline {f} {
    set fh [open $f]; set t [read $fh 4000]; close $fh
    foreach l [split $t \n] {
        if {[regexp {^\s*[*#]+\s*(\S.*)$} $l -> s] && ![string match "*@*@*" $s]} { return $s }
    }
    return ""
}

# ---------------------------------------------------------------- corners
namespace eval ksc::corner {
    variable procs {tt ss ff sf fs}
    variable vdds  {1.35 1.5 1.65}
    variable temps {-40 27 85}
    variable sets
    array set sets {
        ci  {tt_1.5_27 ss_1.35_85 ff_1.65_-40}
        typ {tt_1.5_27}
    }
}
proc ksc::corner::name {p v t} { return "${p}_${v}_${t}" }
proc ksc::corner::pvt {} {
    variable procs; variable vdds; variable temps
    set out {}
    foreach p $procs { foreach v $vdds { foreach t $temps { lappend out [name $p $v $t] } } }
    return $out
}
# Split and validate one full corner name p_v_t.
proc ksc::corner::parse {c} {
    variable procs; variable vdds; variable temps
    if {![regexp {^([a-z]+)_([0-9.]+)_(-?[0-9]+)$} $c -> p v t]} {
        ksc::usage "bad corner '$c'; write it like tt_1.5_27, or use ci, pvt or one of: $procs"
    }
    check $p $v $t
    return [list $p $v $t]
}
proc ksc::corner::check {p v t} {
    variable procs; variable vdds; variable temps
    if {$p ni $procs} { ksc::usage "unknown corner '$p'; valid: [join $procs {, }]" }
    if {![string is double -strict $v] || $v < 1.0 || $v > 2.0} {
        ksc::usage "bad supply '$v'; valid: [join $vdds {, }] (or any value 1.0..2.0 V)"
    }
    if {![string is integer -strict $t] || $t < -55 || $t > 150} {
        ksc::usage "bad temperature '$t'; valid: [join $temps {, }] (or an integer -55..150 C)"
    }
}
# Resolve -corner/-temp/-vdd/-corners into a list of full corner names.
proc ksc::corner::resolve {opts} {
    variable sets
    set v [expr {[dict exists $opts -vdd] ? [dict get $opts -vdd] : "1.5"}]
    set t [expr {[dict exists $opts -temp] ? [dict get $opts -temp] : "27"}]
    if {[dict exists $opts -corners]} {
        set out {}
        foreach c [dict get $opts -corners] {
            if {[info exists sets($c)]} {
                lappend out {*}$sets($c)
            } elseif {$c eq "pvt"} {
                lappend out {*}[pvt]
            } elseif {[string first _ $c] >= 0} {
                parse $c; lappend out $c
            } else {
                check $c $v $t; lappend out [name $c $v $t]
            }
        }
        if {![llength $out]} { ksc::usage "empty -corners list" }
        return [lsort -unique $out]
    }
    set p [expr {[dict exists $opts -corner] ? [dict get $opts -corner] : "tt"}]
    if {[string first _ $p] >= 0} { parse $p; return [list $p] }
    check $p $v $t
    return [list [name $p $v $t]]
}

# ---------------------------------------------------------------- options
# Parse "-key value" pairs against the allowed keys; flags take no value.
proc ksc::opts {argv allowed {flags {}}} {
    set d {}
    while {[llength $argv]} {
        set argv [lassign $argv k]
        if {$k in $flags} { dict set d $k 1; continue }
        if {$k ni $allowed} {
            usage "unknown option '$k'; valid: [join [concat $allowed $flags] {, }]"
        }
        if {![llength $argv]} { usage "option $k needs a value" }
        set argv [lassign $argv val]
        dict set d $k $val
    }
    return $d
}

# ---------------------------------------------------------------- spec table
proc ksc::spec::load {{file ""}} {
    variable rows; variable frozen; variable loaded
    if {$file eq ""} { set file [file join [ksc::root] spec table.tcl] }
    set rows {}
    set frozen 0
    set i [interp create -safe]
    $i alias row  ksc::spec::addrow
    $i alias frozen ksc::spec::setfrozen
    # table.tcl holds the brief's rows; spec/rows/<block>.tcl add each
    # block's own rows (same syntax, read in name order, still one table)
    set files [list $file]
    if {[file tail $file] eq "table.tcl"} {
        lappend files {*}[lsort [glob -nocomplain [file join [file dirname $file] rows *.tcl]]]
    }
    foreach f $files {
        set fh [open $f]; set src [read $fh]; close $fh
        if {[catch {$i eval $src} err]} { interp delete $i; error "spec: [file tail $f]: $err" }
    }
    interp delete $i
    set loaded 1
    return [llength $rows]
}
proc ksc::spec::setfrozen {v} { variable frozen; set frozen $v }
# row ID BRIEF LIMIT UNIT BENCH CORNERS REASON ?-was LIMIT0? ?-revised WHY?
#   -was      the limit the row was first written with (default: LIMIT)
#   -revised  the written engineering reason of its one revision.  The
#             loader keeps every -revised it is given; tests/spec.test
#             requires exactly one when LIMIT differs from -was, none
#             otherwise, and fails on a second.
proc ksc::spec::addrow {id brief limit unit bench corners reason args} {
    variable rows
    foreach r $rows { if {[dict get $r id] eq $id} { error "spec: duplicate row $id" } }
    checklimit $id $limit
    set was $limit
    set revised {}
    if {[llength $args] % 2} { error "spec: row $id: options come in pairs (-was LIMIT, -revised WHY)" }
    foreach {k v} $args {
        switch -- $k {
            -was     { checklimit $id $v; set was $v }
            -revised { lappend revised $v }
            default  { error "spec: row $id: unknown option '$k'; valid: -was, -revised" }
        }
    }
    lappend rows [dict create id $id brief $brief limit $limit unit $unit \
                      bench $bench corners $corners reason $reason was $was revised $revised]
}
proc ksc::spec::checklimit {id limit} {
    set op [lindex $limit 0]
    set n [expr {$op eq "in" ? 3 : 2}]
    if {$op ni {>= <= in ==} || [llength $limit] != $n} { error "spec: bad limit '$limit' in row $id" }
    foreach x [lrange $limit 1 end] {
        if {![string is double -strict $x]} { error "spec: bad limit '$limit' in row $id" }
    }
    if {$op eq "in" && [lindex $limit 1] > [lindex $limit 2]} { error "spec: bad limit '$limit' in row $id (lo > hi)" }
}
proc ksc::spec::rows {} {
    variable loaded; if {!$loaded} { load }
    variable rows; return $rows
}
proc ksc::spec::get {id} {
    foreach r [rows] { if {[dict get $r id] eq $id} { return $r } }
    return {}
}
proc ksc::spec::forbench {bench {mode ci}} {
    set out {}
    foreach r [rows] {
        if {[dict get $r bench] eq $bench && $mode in [dict get $r corners]} { lappend out [dict get $r id] }
    }
    return $out
}
proc ksc::spec::frozen {} { variable loaded; if {!$loaded} { load }; variable frozen; return $frozen }
proc ksc::spec::limtext {limit} {
    switch -- [lindex $limit 0] {
        in { return "[lindex $limit 1]..[lindex $limit 2]" }
        default { return "[lindex $limit 0] [lindex $limit 1]" }
    }
}
# Margin: positive when passing, in the row's unit.
proc ksc::spec::margin {limit value} {
    lassign $limit op a b
    switch -- $op {
        >=  { return [expr {$value - $a}] }
        <=  { return [expr {$a - $value}] }
        in  { return [expr {min($value - $a, $b - $value)}] }
        ==  { return [expr {$value == $a ? 0.0 : -abs($value - $a)}] }
    }
}
# Is VALUE a finite number?  NaN, inf, "", "missing", "failed" are not.
proc ksc::spec::isnum {value} {
    expr {[string is double -strict $value] && $value == $value
          && ![string match -nocase *nan* $value] && ![string match -nocase *inf* $value]}
}
# The one gate: PASS or FAIL of VALUE against LIMIT.  A value that is not a
# finite number fails.
proc ksc::spec::judge {limit value} {
    if {![isnum $value]} { return FAIL }
    expr {[margin $limit $value] >= 0 ? "PASS" : "FAIL"}
}

# ---------------------------------------------------------------- results
proc ksc::fmt {x} {
    if {![string is double -strict $x]} { return $x }
    if {$x == 0} { return 0 }
    set a [expr {abs($x)}]
    if {$a >= 1e5 || $a < 1e-3} { return [format %.4g $x] }
    return [format %.5g $x]
}

# rows: {id corner value ?note?}. A value that is not a finite number is a
# FAIL with its note (the log path). Returns the number of FAIL rows.
# The table is printed unless PRINT is 0 (a verb that stops says why in
# its one line instead).
proc ksc::record {bench rows {print 1}} {
    set out {}
    set nfail 0
    foreach r $rows {
        lassign $r id corner value note
        set s [spec::get $id]
        if {$s eq ""} {
            set lim -; set brief -; set unit -; set margin -; set status FAIL
            set note "no spec row for '$id'"
        } else {
            set lim [spec::limtext [dict get $s limit]]
            set brief [dict get $s brief]
            set unit [dict get $s unit]
            set status [spec::judge [dict get $s limit] $value]
            if {[spec::isnum $value]} {
                set margin [fmt [spec::margin [dict get $s limit] $value]]
                # the printed value must tell the same verdict as the value
                set p [fmt $value]
                if {[spec::judge [dict get $s limit] $p] ne $status} { set p [format %.12g $value] }
                set value $p
            } else {
                if {$value eq ""} { set value missing }
                set margin -
            }
        }
        if {$status eq "FAIL"} { incr nfail }
        lappend out [list $id $corner $value $unit $lim $brief $margin $status $note]
    }
    set dir [resultsdir]
    file mkdir $dir
    set fh [open [file join $dir $bench.tsv] w]
    puts $fh [join {id corner value unit limit brief margin status} \t]
    foreach r $out {
        set line [join [lrange $r 0 7] \t]
        if {[lindex $r 8] ne ""} { append line \t[lindex $r 8] }
        puts $fh $line
    }
    close $fh
    if {$print} { printtable $bench $out }
    return $nfail
}

proc ksc::printtable {title rows} {
    set hdr {figure corner measured unit limit brief margin status}
    set w {}
    foreach h $hdr { lappend w [string length $h] }
    foreach r $rows {
        for {set i 0} {$i < 8} {incr i} {
            lset w $i [expr {max([lindex $w $i], [string length [lindex $r $i]])}]
        }
    }
    puts "== $title"
    set fmt ""
    foreach x $w { append fmt "%-${x}s  " }
    puts [string trimright [format $fmt {*}$hdr]]
    foreach r $rows {
        set line [string trimright [format $fmt {*}[lrange $r 0 7]]]
        if {[lindex $r 8] ne ""} { append line "  ([lindex $r 8])" }
        puts $line
    }
    flush stdout
}

# ---------------------------------------------------------------- dispatch
proc ksc::verbs {} { return {hand sim mc lay drc lvs pex sheet check verdict release list help} }

proc ksc::verb::help {args} {
    puts {ksc -- kosampleclock driver (SKY130, 1.5 V)
  ksc hand sh|opamp|mocd|xo|vi|all       hand analysis beside the spec table -> docs/hand.md
  ksc sim BENCH [-corner tt|ss|ff|sf|fs] [-temp T] [-vdd V] [-corners {tt ss}|ci|pvt] [-view sch|lay|pexc|pex] [-short]
  ksc mc BENCH -runs N -seed S [-corner tt]   mismatch Monte Carlo (<proc>_mm sections)
  ksc lay BLOCK|all                       Magic layout from blocks/BLOCK/layout.tcl
  ksc drc BLOCK|all                       Magic drc(full) and KLayout sky130A_mr.drc
  ksc lvs BLOCK|all                       netgen LVS against blocks/BLOCK/BLOCK.spice
  ksc pex BLOCK                           C and R+C extraction
  ksc check [-runs N] [-seed S] [-blocks {..}] [-noverdict]
                                          the CI form: every block's layout, DRC, LVS and layout
                                          checks, every bench at the ci corners on the schematic,
                                          C and R+C extracted views, a short fixed-seed Monte Carlo,
                                          then the verdict
  ksc verdict                             build/results against spec/table.tcl and spec/unmet.tcl:
                                          PASS, UNMET, unexpected FAIL, stale unmet entries
  ksc release                             refuses while spec/unmet.tcl holds a row
  ksc sheet                               datasheet from build/results -> docs/datasheet.md
  ksc list                                blocks (with their unmet entries) and benches}
    return 0
}

# named _list so that `list` inside ksc::verb procs stays the Tcl command
proc ksc::verb::_list {args} {
    set per [ksc::unmet::perblock]
    puts "blocks:"
    foreach b [ksc::blocks] {
        set n [expr {[dict exists $per $b] ? [dict get $per $b] : 0}]
        puts [format "  %-10s %-9s %s" $b "unmet $n" [ksc::headline [file join [ksc::root] blocks $b $b.spice]]]
    }
    dict for {b n} $per {
        if {$b ni [ksc::blocks]} { puts [format "  %-10s %-9s %s" $b "unmet $n" "(no block yet: rows whose bench is not written)"] }
    }
    puts "benches:"
    foreach b [ksc::benches] {
        puts [format "  %-12s %-8s %s" $b [ksc::benchblock $b] [ksc::headline [ksc::benchfile $b]]]
    }
    return 0
}

# Run one verb; returns the process exit code (0 ok, 1 fail, 2 usage).
proc ksc::main {argv} {
    if {![llength $argv]} { verb::help; return 2 }
    set argv [lassign $argv v]
    if {$v in {-h --help}} { set v help }
    set p [expr {$v eq "list" ? "_list" : $v}]
    if {$v ni [verbs] || [info commands ::ksc::verb::$p] eq ""} {
        puts stderr "ksc: unknown verb '$v'; valid: [join [verbs] {, }]"
        return 2
    }
    if {[catch {verb::$p {*}$argv} rc opt]} {
        set code [dict get $opt -errorcode]
        if {[lindex $code 0] eq "KSC"} {
            puts stderr $rc
            return [expr {[lindex $code 1] in {USAGE INPUT} ? 2 : 1}]
        }
        puts stderr "ksc: internal error: $rc\n[dict get $opt -errorinfo]"
        return 1
    }
    if {![string is integer -strict $rc]} { set rc 0 }
    return [expr {$rc ? 1 : 0}]
}
