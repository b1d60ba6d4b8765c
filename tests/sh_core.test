# sh_core.test -- the fully balanced SI sample-hold core (blocks/sh_core).
# The intact core is not simulated here: tests/check.test runs `ksc check`
# first, and these tests assert on the rows it wrote to build/results:
#   - every planned row of the block (sh_step, sh_thd, sh_pattern, sh_noise
#     at ci on the schematic and the extracted layout: R+C for every bench,
#     C-only where the bench's *@views line keeps it (ksc::benchviews:
#     sh_step, sh_noise); the seed-7 Monte Carlo; DRC, LVS, guard ring)
#     PASS or on the unmet list (spec/unmet.tcl);
#   - the schematic's sh_step, sh_thd and sh_pattern rows PASS at every ci
#     corner (sh_droop_na passes since the 2 pF gate load XCLA/XCLB gave the
#     hold-phase CM loop its margin back, see opamp_cmhold; sh_pattern since
#     the input-CM integrator is frozen during hold and faster);
#   - sh_noise_na / sh_noise_ratio PASS or UNMET at every ci corner and view
#     (the held noise misses 89 nA at tt and ff: on the unmet list);
#   - the extracted views (which miss settling, full scale and hold settling
#     from track-loop ringing: on the unmet list) PASS or UNMET, and check's
#     extracted runs used its own extracted netlists.
# Planted faults on COPIES under build/runs that the spec rows must catch
# (different netlists, so not reruns; rows in the fault's own run folder,
# never build/results):
#   - M2 of the hold mirror (both halves) widened 20 % -> sh_gain_err_pct FAILs
#   - the op-amp's M3-M4 CM detector with XM3 shorted (drain to source: net y
#     joined to outp) in a copy of blocks/opamp/opamp.spice, used through a
#     copy of the sh_step template -> sh_settle_ns FAILs
# Layout checks (guard ring around the hold caps, LVS property error for the
# widened M2) live in tests/sh_layout.test, owned with blocks/sh_core/layout.tcl.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc

# ---- check's rows.  tests/check.test runs `ksc check` first: its rows are
# in build/results (ksc::resultsdir), its layouts, netlists and bench runs
# under build/runs.  A missing table is an error naming check.test.
namespace eval ::chk {}
proc ::chk::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc ::chk::need {name} {
    set f [file join [ksc::resultsdir] $name.tsv]
    if {![file exists $f]} { error "$f is missing: tests/check.test (ksc check) did not write it" }
    return $f
}
# rows of NAME -> list of {id corner value status note}
proc ::chk::rows {name} {
    lmap l [lrange [split [string trim [slurp [need $name]]] \n] 1 end] {
        set x [split $l \t]
        list [lindex $x 0] [lindex $x 1] [lindex $x 2] [lindex $x 7] [lindex $x 8]
    }
}
# one row -> {value status note}
proc ::chk::row {name id corner} {
    foreach r [rows $name] {
        if {[lindex $r 0] eq $id && [lindex $r 1] eq $corner} { return [lrange $r 2 4] }
    }
    error "no row $id at $corner in [need $name]: tests/check.test (ksc check) did not write it"
}
proc ::chk::val {name id corner} { lindex [row $name $id $corner] 0 }
# status under the unmet list: PASS, UNMET (FAIL listed in spec/unmet.tcl) or FAIL
proc ::chk::st {name id corner} { row $name $id $corner; ksc::unmet::rowstatus $name $id $corner }
# every row of NAME -> {count {its statuses under the unmet list, sorted, unique}}
proc ::chk::statuses {name} {
    set s [lmap r [rows $name] { ksc::unmet::rowstatus $name [lindex $r 0] [lindex $r 1] }]
    list [llength $s] [lsort -unique $s]
}
# the planned rows of BLOCK (ksc::unmet::plan) that are neither PASS nor UNMET ({} = fine)
proc ::chk::bad {block} {
    set out [ksc::unmet::blockbad $block]
    foreach b $out { if {[lindex $b 3] eq "missing"} { need [lindex $b 0] } }
    return $out
}
# The verdict a physical or layout-check row would get: the one gate.
proc ::chk::gate {id value} { ksc::spec::judge [dict get [ksc::spec::get $id] limit] $value }
# check's layout folder of BLOCK (named by its drc_BLOCK row), under build/runs
proc ::chk::physdir {block} {
    set note [lindex [row drc_$block drc_magic_errors $block] 2]
    set d [file join [ksc::root] build runs [file tail [file dirname $note]]]
    if {![string match check_$block-* [file tail $d]] || ![file isdirectory $d]} {
        error "check's layout folder of $block not under build/runs (drc_$block names '$note')"
    }
    return $d
}
# check's run folder of BENCH on VIEW (sch pexc pex): the run of check's
# process (the pid in its layout folder's name) whose tt deck includes the
# view's netlist (sch: blocks/B/B.spice with the tt models, not tt_mm)
proc ::chk::benchrun {bench view} {
    set block [ksc::benchblock $bench]
    set pd [file tail [physdir $block]]
    regexp {(\d+)-(\d+)$} $pd -> pid seq
    set dut [expr {$view eq "sch" ? "/blocks/$block/$block.spice" : "/$pd/${block}_$view.spice"}]
    set hit {}
    foreach d [glob -nocomplain -type d -directory [file join [ksc::root] build runs] $bench-*-$pid-*] {
        set f [file join $d tt_1.5_27 $bench.sp]
        if {![regexp {(\d+)$} $d -> s] || $s <= $seq || ![file exists $f]} continue
        set inc 0; set tt 0
        foreach l [split [slurp $f] \n] {
            if {[string match ".include \"*$dut\"" $l]} { set inc 1 }
            if {[string match {.lib "*" tt} [string trim $l]]} { set tt 1 }
        }
        if {$inc && $tt} { lappend hit $d }
    }
    if {[llength $hit] != 1} {
        error "check's $view run of $bench: [llength $hit] run folders under build/runs (expected 1)"
    }
    return [lindex $hit 0]
}
# the netlist check's VIEW run of BENCH simulated -> {path nR nC}
proc ::chk::viewnet {bench view} {
    benchrun $bench $view
    set block [ksc::benchblock $bench]
    set f [file join [physdir $block] ${block}_$view.spice]
    list $f {*}[ksc::phys::pexstats $f]
}

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
# status of row ID at CORNER in the results NAME of a fault's run folder DIR
proc status {name id corner dir} { lindex [ksc::fault::row $name $id $corner $dir] 1 }
set ci {tt_1.5_27 ss_1.35_85 ff_1.65_-40}
# rows of BENCH's ci ids on VIEWS that are neither PASS nor UNMET
proc notmet {bench views} {
    set out {}
    foreach v $views {
        if {$v ni [ksc::benchviews $bench]} { lappend out "$bench: check does not run view $v"; continue }
        set name [expr {$v eq "sch" ? $bench : "${bench}_$v"}]
        foreach c $::ci {
            foreach id [ksc::spec::forbench $bench ci] {
                set s [::chk::st $name $id $c]
                if {$s ni {PASS UNMET}} { lappend out "$name $id $c $s" }
            }
        }
    }
    return $out
}

# ---- the intact core: check's rows
test sh-rows-1 {every planned row of sh_core (ci on the schematic and extracted views; mc; DRC, LVS, guard ring) is PASS or on the unmet list} -body {
    ::chk::bad sh_core
} -result {}

test sh-step-1 {sh_step: every row PASSes at the three ci corners (short form; check's sh_step.tsv)} -body {
    set ids [ksc::spec::forbench sh_step ci]
    list [llength $ids] [lmap c $::ci { lsort -unique [lmap id $ids { ::chk::st sh_step $id $c }] }]
} -result {7 {PASS PASS PASS}}

test sh-thd-1 {sh_thd: THD and SNDR PASS at the ci corners (short record; check's sh_thd.tsv)} -body {
    lmap c $::ci { list [::chk::st sh_thd sh_thd_db $c] [::chk::st sh_thd sh_sndr_db $c] }
} -result {{PASS PASS} {PASS PASS} {PASS PASS}}

test sh-pattern-1 {sh_pattern: 20 values written and read back within 1 % of full scale, ci corners (check's sh_pattern.tsv)} -body {
    lmap c $::ci { list [::chk::st sh_pattern sh_pattern_err_pct $c] [::chk::st sh_pattern sh_pattern_nvals $c] }
} -result {{PASS PASS} {PASS PASS} {PASS PASS}}

test sh-noise-1 {sh_noise: held noise and its ratio to the hand kT/C PASS or UNMET at every ci corner, schematic and extracted} -body {
    notmet sh_noise [ksc::benchviews sh_noise]
} -result {}

test sh-pex-1 {extracted views check runs (R+C always, C where the bench's *@views keeps it): every row of sh_step, sh_thd, sh_pattern PASS or UNMET at every ci corner} -body {
    set out {}
    foreach b {sh_step sh_thd sh_pattern} {
        set vs [lsearch -all -inline -not -exact [ksc::benchviews $b] sch]
        if {"pex" ni $vs} { lappend out "$b: no R+C view" }
        lappend out {*}[notmet $b $vs]
    }
    set out
} -result {}

test sh-pex-2 {check's extracted runs simulated its own extracted netlists (C only; R and C)} -body {
    lassign [::chk::viewnet sh_step pexc] - rc cc
    lassign [::chk::viewnet sh_step pex] - rr cr
    list [expr {$rc == 0 && $cc > 0}] [expr {$rr > 0 && $cr > 0}]
} -result {1 1}

test sh-mc-1 {seed-7 Monte Carlo: every run of every sh_step mc row PASSes (check's sh_step_mc.tsv)} -body {
    set n [llength [ksc::spec::forbench sh_step mc]]
    lassign [::chk::statuses sh_step_mc] cnt st
    list [expr {$cnt >= $n && $cnt % $n == 0}] $st
} -result {1 PASS}

# ---- planted faults on copies
test sh-fault-1 {M2 widened 20 % (copy under build/runs): sh_gain_err_pct FAILs} -setup {
    set d [ksc::rundir fault_m2wide_sh_core]
    set t [slurp [file join $root blocks sh_core sh_core.spice]]
    set n [regsub -all -line {^(XM2[AB] .* sky130_fd_pr__nfet_01v8_lvt) w=5 } $t {\1 w=6 } t]
    spit [file join $d sh_core.spice] $t
    rename ksc::deck::dutfile _dutfile
    proc ksc::deck::dutfile {b v} [list return [file join $d sh_core.spice]]
    set keep [ksc::resultsdir]
    ksc::resultsdir $d
} -body {
    ksc::verb::sim sh_step -corner tt
    list $n [status sh_step sh_gain_err_pct tt_1.5_27 $d]
} -cleanup {
    ksc::resultsdir $keep
    rename ksc::deck::dutfile {}
    rename _dutfile ksc::deck::dutfile
} -output {*} -match glob -result {2 FAIL}

test sh-fault-2 {op-amp CM detector device shorted (copies under build/runs): sh_settle_ns FAILs} -setup {
    set d [ksc::rundir fault_cmdet_sh_core]
    lassign [ksc::fault::cmdetshort [slurp [file join $root blocks opamp opamp.spice]]] n t
    spit [file join $d opamp.spice] $t
    set b [slurp [file join $root blocks sh_core bench sh_step.sp]]
    set m [regsub {@ROOT@/blocks/opamp/opamp.spice} $b [file join $d opamp.spice] b]
    spit [file join $d sh_step.sp] $b
    rename ksc::benchfile _benchfile
    proc ksc::benchfile {bench} [list return [file join $d sh_step.sp]]
    rename ksc::benchblock _benchblock
    proc ksc::benchblock {bench} { return sh_core }
    set keep [ksc::resultsdir]
    ksc::resultsdir $d
} -body {
    ksc::verb::sim sh_step -corner tt
    list $n $m [ksc::fault::simstatus sh_step sh_settle_ns tt_1.5_27 $d]
} -cleanup {
    ksc::resultsdir $keep
    rename ksc::benchfile {}
    rename _benchfile ksc::benchfile
    rename ksc::benchblock {}
    rename _benchblock ksc::benchblock
} -output {*} -match glob -result {1 1 FAIL}

cleanupTests
