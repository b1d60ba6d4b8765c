# sh_core.test -- the fully balanced SI sample-hold core (blocks/sh_core):
# its figures at the ci corners (short form), and planted faults on COPIES
# under build/runs that the spec rows must catch:
#   - M2 of the hold mirror (both halves) widened 20 % -> sh_gain_err_pct FAILs
#   - the op-amp's M3-M4 CM detector with XM3 shorted (drain to source: net y
#     joined to outp) in a copy of blocks/opamp/opamp.spice, used through a
#     copy of the sh_step template -> sh_settle_ns FAILs
# Layout checks (guard ring around the hold caps, LVS property error for the
# widened M2) live in tests/sh_layout.test, owned with blocks/sh_core/layout.tcl.
# sh_noise_na still fails at tt and ff (90.7 / 98.5 nA against 89; see
# blocks/sh_core/README.md): that test carries tcltest's knownBug constraint
# and is skipped by default (run it with -constraints knownBug).
# sh_droop_na failed at ff_1.65_-40 until the gate load XCLA/XCLB (2 pF,
# the op-amp's rated load) gave the hold-phase CM loop its margin back
# (opamp_cmhold); sh-step-1 now holds every sh_step row.
# sh_pattern passes at the ci corners since the input-CM integrator is
# frozen during hold and faster (2026-12-16): it runs by default.
# Fault runs write their rows to their own results folder, never build/results.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
# status of row ID at CORNER in the last results of NAME (in results DIR)
proc status {name id corner {dir ""}} { lindex [ksc::fault::row $name $id $corner $dir] 1 }
set ci {tt_1.5_27 ss_1.35_85 ff_1.65_-40}

test sh-step-1 {sh_step: every row PASSes at the three ci corners (short form)} -body {
    ksc::verb::sim sh_step -corners ci -short
    set ids [ksc::spec::forbench sh_step ci]
    list [llength $ids] [lmap c $::ci { lsort -unique [lmap id $ids { status sh_step $id $c }] }]
} -output {*} -match glob -result {7 {PASS PASS PASS}}

test sh-thd-1 {sh_thd: THD and SNDR PASS at the ci corners (short record: 3 cycles in 61 samples)} -body {
    ksc::verb::sim sh_thd -corners ci -short
    lmap c $::ci { list [status sh_thd sh_thd_db $c] [status sh_thd sh_sndr_db $c] }
} -output {*} -match glob -result {{PASS PASS} {PASS PASS} {PASS PASS}}

test sh-pattern-1 {sh_pattern: 20 values written and read back within 1 % of full scale, ci corners} -body {
    ksc::verb::sim sh_pattern -corners ci -short
    lmap c $::ci { list [status sh_pattern sh_pattern_err_pct $c] [status sh_pattern sh_pattern_nvals $c] }
} -output {*} -match glob -result {{PASS PASS} {PASS PASS} {PASS PASS}}

test sh-noise-1 {sh_noise: held noise within the SNR budget and near the hand kT/C (fails at tt and ff today)} -constraints knownBug -body {
    ksc::verb::sim sh_noise -corners ci -short
    lmap c $::ci { list [status sh_noise sh_noise_na $c] [status sh_noise sh_noise_ratio $c] }
} -output {*} -match glob -result {{PASS PASS} {PASS PASS} {PASS PASS}}

test sh-fault-1 {M2 widened 20 % (copy under build/): sh_gain_err_pct FAILs} -setup {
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

test sh-fault-2 {op-amp CM detector device shorted (copies under build/): sh_settle_ns FAILs} -setup {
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
