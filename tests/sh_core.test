# sh_core.test -- the fully balanced SI sample-hold core (blocks/sh_core).
# The intact core is not simulated here: tests/check.test runs `ksc check`
# first, and these tests assert on the rows it wrote to build/results:
#   - every planned row of the block (sh_step, sh_thd, sh_pattern, sh_noise
#     at ci on the schematic and on the extracted views each template's
#     *@views line keeps in CI (ksc::benchviews); the seed-7 Monte Carlo;
#     DRC, LVS, guard ring) PASS or on the unmet list (spec/unmet.tcl);
#   - the schematic's sh_step, sh_thd and sh_pattern rows PASS at every ci
#     corner (sh_pattern at ff: UNMET since the junction geometry) (sh_droop_na passes since the 2 pF gate load XCLA/XCLB gave the
#     hold-phase CM loop its margin back, see opamp_cmhold; sh_pattern since
#     the input-CM integrator is frozen during hold and faster);
#   - sh_noise_na / sh_noise_ratio PASS or UNMET at every ci corner and view
#     (the held noise misses 89 nA at tt and ff: on the unmet list);
#   - sh_loop (the loops measured in place) and the high-impedance source
#     variant (sh_step_hiz, sh_loop_hiz) run at every ci corner; their
#     failing rows are on the unmet list (sh-rows-1); the probes never move
#     the operating point (sh_loop_probe_mv PASSes everywhere);
#   - the extracted views (which miss settling, full scale, hold settling and
#     the pattern read-back from track-loop ringing, and the noise rows: on
#     the unmet list) PASS or UNMET, and check's extracted runs used its own
#     extracted netlists.
# Planted faults on COPIES under build/runs that the spec rows must catch
# with a simulated, finite number (a deck that did not run leaves "failed"
# rows, FAIL too, which never count; different netlists, so not reruns;
# rows in the fault's own run folder, never build/results):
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
source [file join [file dirname [file normalize [info script]]] chk.tcl]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
# A planted fault is caught only by a simulated number on the failing side:
# row ID at CORNER of results NAME in a fault's run folder DIR -> {status
# finite}: ksc::fault::simstatus ("nosim" when the deck left no number:
# failed, missing) and whether the value is a finite number (simstatus
# takes NaN and Inf for numbers).  A deck that did not run gives {nosim 0}.
proc faultrow {name id corner dir} {
    list [ksc::fault::simstatus $name $id $corner $dir] \
        [ksc::spec::isnum [lindex [ksc::fault::row $name $id $corner $dir] 0]]
}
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

# the x window (issue 25) is the one row sh_step misses on the schematic:
# x leaves vcm by 99-148 mV right after the track phase starts on the
# record's 1.5 FS steps (spec/unmet.tcl)
test sh-step-1 {sh_step, both sources: every row but the x window PASSes at the three ci corners (short form; check's sh_step.tsv, sh_step_hiz.tsv)} -body {
    set ids [lsearch -all -inline -not -exact [ksc::spec::forbench sh_step ci] sh_x_vcm_mv]
    list [llength $ids] [lmap t {sh_step sh_step_hiz} { lmap c $::ci { lsort -unique [lmap id $ids { ::chk::st $t $id $c }] } }] \
        [lmap t {sh_step sh_step_hiz} { lmap c $::ci { ::chk::st $t sh_x_vcm_mv $c } }]
} -result {7 {{PASS PASS PASS} {PASS PASS PASS}} {{UNMET UNMET PASS} {UNMET UNMET UNMET}}}

# the short record reports SNDR only: no THD is read from one cycle (the
# THD row is the 40-cycle record's, the long run's; spec/unmet.tcl)
test sh-thd-1 {sh_thd, both sources: SNDR PASSes at the ci corners; the short record prints no THD (check's sh_thd.tsv, sh_thd_hiz.tsv)} -body {
    lmap t {sh_thd sh_thd_hiz} { lmap c $::ci { list [::chk::val $t sh_thd_db $c] [::chk::st $t sh_thd_db $c] [::chk::st $t sh_sndr_db $c] } }
} -result {{{missing UNMET PASS} {missing UNMET PASS} {missing UNMET PASS}} {{missing UNMET PASS} {missing UNMET PASS} {missing UNMET PASS}}}

test sh-pattern-1 {sh_pattern, both sources: 20 values written and read back within 1 % of full scale at every ci corner (check's sh_pattern.tsv, sh_pattern_hiz.tsv)} -body {
    lmap t {sh_pattern sh_pattern_hiz} { lmap c $::ci { list [::chk::st $t sh_pattern_err_pct $c] [::chk::st $t sh_pattern_nvals $c] } }
} -result {{{PASS PASS} {PASS PASS} {PASS PASS}} {{PASS PASS} {PASS PASS} {PASS PASS}}}

test sh-noise-1 {sh_noise: held noise and its ratio to the hand kT/C PASS or UNMET at every ci corner, schematic and extracted} -body {
    notmet sh_noise [ksc::benchviews sh_noise]
} -result {}

test sh-pex-1 {the extracted views check runs sh_step, sh_thd, sh_pattern on (ksc::benchviews): every row PASS or UNMET at every ci corner} -body {
    set out {}
    foreach b {sh_step sh_thd sh_pattern} {
        lappend out {*}[notmet $b [lsearch -all -inline -not -exact [ksc::benchviews $b] sch]]
    }
    set out
} -result {}

test sh-pex-2 {check's extracted runs simulated its own extracted netlists (C only; R and C)} -body {
    lassign [::chk::viewnet sh_noise pexc] - rc cc
    lassign [::chk::viewnet sh_step pex] - rr cr
    list [expr {$rc == 0 && $cc > 0}] [expr {$rr > 0 && $cr > 0}]
} -result {1 1}

test sh-loop-1 {sh_probe: the loop probes leave the operating point alone (sh_loop_probe_mv PASSes, never UNMET) at every ci corner: schematic with both sources, R+C view with the V/I source} -body {
    set out {}
    foreach name {sh_probe sh_probe_pex sh_probe_hiz} {
        foreach c $::ci {
            set s [::chk::st $name sh_loop_probe_mv $c]
            if {$s ne "PASS"} { lappend out "$name $c $s" }
        }
    }
    set out
} -result {}

test sh-hiz-1 {check runs sh_step, sh_loop and sh_probe with the high-impedance source (variant hiz) beside the default, on the views they declare} -body {
    set out {}
    foreach b {sh_step sh_loop sh_probe} {
        foreach v [dict get [ksc::benchvariants $b] hiz views] {
            set name [expr {$v eq "sch" ? "${b}_hiz" : "${b}_hiz_$v"}]
            foreach c $::ci { lappend out [expr {[llength [lsearch -all -index 1 [::chk::rows $name] $c]] == [llength [ksc::spec::forbench $b ci]]}] }
        }
    }
    lsort -unique $out
} -result 1

test sh-mc-1 {seed-7 Monte Carlo: every run of every sh_step mc row PASSes (check's sh_step_mc.tsv)} -body {
    set n [llength [ksc::spec::forbench sh_step mc]]
    lassign [::chk::statuses sh_step_mc] cnt st
    list [expr {$cnt >= $n && $cnt % $n == 0}] $st
} -result {1 PASS}

# ---- planted faults on copies
test sh-fault-1 {M2 widened 20 % (copy under build/runs): sh_gain_err_pct FAILs on a simulated, finite number} -setup {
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
    list $n [faultrow sh_step sh_gain_err_pct tt_1.5_27 $d]
} -cleanup {
    ksc::resultsdir $keep
    rename ksc::deck::dutfile {}
    rename _dutfile ksc::deck::dutfile
} -output {*} -match glob -result {2 {FAIL 1}}

test sh-fault-2 {op-amp CM detector device shorted (copies under build/runs): sh_settle_ns FAILs on a simulated, finite number} -setup {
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
    list $n $m [faultrow sh_step sh_settle_ns tt_1.5_27 $d]
} -cleanup {
    ksc::resultsdir $keep
    rename ksc::benchfile {}
    rename _benchfile ksc::benchfile
    rename ksc::benchblock {}
    rename _benchblock ksc::benchblock
} -output {*} -match glob -result {1 1 {FAIL 1}}

cleanupTests
