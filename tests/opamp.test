# opamp.test -- the fully balanced op-amp (blocks/opamp): the brief's rows at
# the ci corners (short form), and a planted fault in simulation: the M3-M4
# common-mode detector with one device shorted (drain to source: outp joined
# to the detector midpoint y) on a COPY of the schematic under build/, which
# the output-CM-at-full-scale row must catch.
# Layout faults on copies under build/runs: the detector shorted in layout
# (met1 strap between the outp and y pads) must fail LVS, and its extracted
# netlist must fail the output-CM-at-full-scale row; the input pair
# mis-sized must give an LVS property error.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# status of row ID at CORNER in the last results of BENCH
proc status {bench id corner} { lindex [ksc::fault::row $bench $id $corner] 1 }
test opamp-ac-1 {gain, GBW, PM meet the brief at tt, ss/1.35/85, ff/1.65/-40} -body {
    ksc::verb::sim opamp_ac -corners ci -short
    lmap c {tt_1.5_27 ss_1.35_85 ff_1.65_-40} {
        lmap id {opamp_gain_db opamp_gbw_mhz opamp_pm_deg} { status opamp_ac $id $c }
    }
} -output {*} -match glob -result {{PASS PASS PASS} {PASS PASS PASS} {PASS PASS PASS}}

test opamp-pex-1 {R+C extracted layout: gain, GBW, PM meet the brief at the ci corners} -body {
    ksc::verb::lay opamp
    ksc::verb::pex opamp
    ksc::verb::sim opamp_ac -corners ci -short -view pex
    lmap c {tt_1.5_27 ss_1.35_85 ff_1.65_-40} {
        lmap id {opamp_gain_db opamp_gbw_mhz opamp_pm_deg} { status opamp_ac_pex $id $c }
    }
} -output {*} -match glob -result {{PASS PASS PASS} {PASS PASS PASS} {PASS PASS PASS}}

test opamp-fault-1 {CM detector device shorted (copy under build/): the CM-at-full-scale row fails} -setup {
    set d [ksc::rundir fault_cmdet_opamp]
    lassign [ksc::fault::cmdetshort [slurp [file join $root blocks opamp opamp.spice]]] n t
    set f [file join $d opamp.spice]
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    rename ksc::deck::dutfile _dutfile
    proc ksc::deck::dutfile {b v} [list return $f]
    set keep [ksc::resultsdir]
    ksc::resultsdir $d
} -body {
    ksc::verb::sim opamp_dc -corner tt
    list $n [ksc::fault::simstatus opamp_dc opamp_vocm_fs_mv tt_1.5_27]
} -cleanup {
    ksc::resultsdir $keep
    rename ksc::deck::dutfile {}
    rename _dutfile ksc::deck::dutfile
} -output {*} -match glob -result {1 FAIL}

test opamp-fault-2 {the same bench on the intact schematic passes that row (the fault test can fail)} -body {
    ksc::verb::sim opamp_dc -corner tt
    ksc::fault::simstatus opamp_dc opamp_vocm_fs_mv tt_1.5_27
} -output {*} -match glob -result PASS

# The CM loop in the S/H's hold configuration (opamp_cmhold): the inputs
# float on the hold caps, which return ~0.85 of the output CM to them, and
# the outputs carry sh_core's gate load XCLA/XCLB (2 pF, the rated load).
# On the bare gates the gain margin is 2.2 dB at ff (the cause of the
# hold-phase ringing that failed sh_droop_na); the second test removes the
# load from a copy of the bench and must see the row fail.

# the bench writes sh_core's hold network by hand: its devices must keep
# sh_core.spice's models and sizes (model, w, l, m of each named instance)
proc devsizes {text names} {
    set o {}
    foreach l [split $text \n] {
        if {![regexp {^(X\S+)\s} $l -> n] || $n ni $names} continue
        set kv {}
        foreach t $l { if {[regexp {^(w|l|m)=(\S+)$} $t -> k v]} { dict set kv $k $v } }
        lappend o $n [list [lsearch -inline -glob $l sky130_fd_pr__*] [dict get $kv w] [dict get $kv l] \
                          [expr {[dict exists $kv m] ? [dict get $kv m] : 1}]]
    }
    lsort -stride 2 $o
}
test opamp-cmhold-0 {opamp_cmhold's hold network has sh_core's devices and sizes} -body {
    set names {XCHA XCHB XCLA XCLB XM1A XM2A XM1B XM2B XSA XSB XDA XDB}
    set a [devsizes [slurp [ksc::benchfile opamp_cmhold]] $names]
    set b [devsizes [slurp [file join $root blocks sh_core sh_core.spice]] $names]
    list [expr {[llength $a] / 2}] [expr {$a eq $b}]
} -result {12 1}

test opamp-cmhold-1 {opamp_cmhold: CM gain margin in hold >= 6 dB at the ci corners} -body {
    ksc::verb::sim opamp_cmhold -corners ci
    lmap c {tt_1.5_27 ss_1.35_85 ff_1.65_-40} { ksc::fault::simstatus opamp_cmhold opamp_cmhold_gm_db $c }
} -output {*} -match glob -result {PASS PASS PASS}

test opamp-cmhold-2 {the same bench without the gate load (a copy under build/) FAILs at ff: the check can fail} -setup {
    set d [ksc::rundir cmhold_noload]
    set t [slurp [ksc::benchfile opamp_cmhold]]
    set n [regsub -all {(?n)^XCL[AB] .*\n} $t {} t]
    set f [file join $d opamp_cmhold.sp]
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    rename ksc::benchfile _benchfile
    proc ksc::benchfile {bench} [list return $f]
    rename ksc::benchblock _benchblock
    proc ksc::benchblock {bench} { return opamp }
    set keep [ksc::resultsdir]
    ksc::resultsdir $d
} -body {
    ksc::verb::sim opamp_cmhold -corner ff -vdd 1.65 -temp -40
    list $n [ksc::fault::simstatus opamp_cmhold opamp_cmhold_gm_db ff_1.65_-40]
} -cleanup {
    ksc::resultsdir $keep
    rename ksc::benchfile {}
    rename _benchfile ksc::benchfile
    rename ksc::benchblock {}
    rename _benchblock ksc::benchblock
} -output {*} -match glob -result {2 FAIL}

test opamp-lay-1 {CM detector shorted in a layout copy (met1 strap outp-y) -> LVS fails} -body {
    set ::shortres [ksc::fault::short opamp outp y]
    dict get $::shortres caught
} -output {*} -match glob -result 1

test opamp-lay-2 {the extracted shorted copy fails the CM-at-full-scale row in simulation} -setup {
    set f0 [ksc::phys::extract [dict get $::shortres dir] opamp lay 0]
    # the strap merged y into outp, so the extracted netlist has no node y
    # for the bench's .nodeset: name it again as an alias of outp (1 mohm,
    # the same node electrically) in a copy
    set f [file join [dict get $::shortres dir] opamp_lay_alias.spice]
    set t [slurp $f0]
    set i [string first "\n.subckt opamp " $t]
    set j [string first "\n.ends" $t [expr {$i + 1}]]
    set ::aliased [expr {$i >= 0 && $j > $i && ![regexp {\sy\s} [string range $t $i $j]]}]
    set t "[string range $t 0 $j]Rnodeset_y y outp 0.001[string range $t $j end]"
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    rename ksc::deck::dutfile _dutfile
    proc ksc::deck::dutfile {b v} [list return $f]
    set keep [ksc::resultsdir]
    ksc::resultsdir [dict get $::shortres dir]
} -body {
    ksc::verb::sim opamp_dc -corner tt
    list $::aliased [ksc::fault::simstatus opamp_dc opamp_vocm_fs_mv tt_1.5_27]
} -cleanup {
    ksc::resultsdir $keep
    rename ksc::deck::dutfile {}
    rename _dutfile ksc::deck::dutfile
} -output {*} -match glob -result {1 FAIL}

test opamp-lay-3 {input pair mis-sized (XM1B L 0.6 -> 0.7 um in a layout copy) -> LVS property error} -body {
    set r [ksc::fault::missize opamp M1B 0.7]
    list [dict get $r caught] [dict get $r property_errors]
} -output {*} -match glob -result {1 1}

test opamp-lay-4 {the intact layout: zero DRC errors (Magic, KLayout), LVS unique match} -body {
    lassign [ksc::phys::drcblock opamp] nm nk
    set r [ksc::phys::lvsblock opamp]
    list $nm $nk [dict get $r ok]
} -output {*} -match glob -result {0 0 1}

cleanupTests
