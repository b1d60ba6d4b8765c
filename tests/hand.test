# hand.test -- the hand-analysis arithmetic (lib/ksc/hand.tcl) and one run
# of `ksc hand sh` that must write the eq 4.7 and kT/C lines to docs/hand.md.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc

proc near {a b {rel 1e-3}} { expr {abs($a - $b) <= $rel * max(abs($a), abs($b))} }
# ngspice and the kit are required (CI installs them): no test here is
# skipped when they are missing; it fails and says what is missing.

# ---- eq 4.5 / 4.7
test eq47-1 {eq 4.7: gamma 1 %, N 2, T 50 ns: 0.5 pF needs g2 = 92.1 uS} -body {
    near [ksc::hand::eq47g2 50e-9 2 0.01 0.5e-12] [expr {0.5e-12 * 2 * log(100) / 50e-9}]
} -result 1
test eq47-2 {eq 4.7 and its inverse agree} -body {
    set g2 [ksc::hand::eq47g2 50e-9 2 0.01 0.5e-12]
    near [ksc::hand::eq47 50e-9 2 0.01 $g2] 0.5e-12
} -result 1
test eq47-3 {eq 4.7 Cmax grows linearly with g2 and only |gamma| counts} -body {
    list [near [ksc::hand::eq47 50e-9 2 0.01 200e-6] [expr {2 * [ksc::hand::eq47 50e-9 2 0.01 100e-6]}]] \
         [near [ksc::hand::eq47 50e-9 2 -0.01 100e-6] [ksc::hand::eq47 50e-9 2 0.01 100e-6]]
} -result {1 1}
test eq45-1 {eq 4.5 at the eq 4.7 boundary gives gamma back} -body {
    set C [ksc::hand::eq47 50e-9 2 0.01 100e-6]
    near [ksc::hand::eq45 50e-9 2 [expr {$C / 100e-6}]] 0.01
} -result 1
test settle-1 {t1% = tau ln 100: 0.5 pF at g2 = C ln100/22 ns settles in 22 ns} -body {
    near [ksc::hand::tsettle 0.5e-12 [expr {0.5e-12 * log(100) / 22e-9}] 0.01] 22e-9
} -result 1
test settle2-1 {a far op-amp pole leaves the first-order settling time} -body {
    set w0 [expr {100e-6 / 0.5e-12}]
    near [ksc::hand::settle2 $w0 [expr {1e4 * $w0}] 0.01] [ksc::hand::tsettle 0.5e-12 100e-6 0.01] 0.01
} -result 1
test settle2-2 {a pole at the loop bandwidth rings: slower than at 4x (critical damping)} -body {
    set w0 2e8
    expr {[ksc::hand::settle2 $w0 $w0 0.01] > [ksc::hand::settle2 $w0 [expr {4 * $w0}] 0.01]}
} -result 1

# ---- kT/C
test ktc-1 {kT/C of 0.5 pF at 27 C is the chapter's 91 uV} -body {
    format %.1f [expr {[ksc::hand::ktc 0.5e-12 27] * 1e6}]
} -result 91.0
test ktc-2 {kT/C scales with sqrt(T in kelvin) and 1/sqrt(C)} -body {
    list [near [expr {[ksc::hand::ktc 0.5e-12 85] / [ksc::hand::ktc 0.5e-12 27]}] [expr {sqrt(358.15 / 300.15)}]] \
         [near [expr {[ksc::hand::ktc 0.125e-12 27] / [ksc::hand::ktc 0.5e-12 27]}] 2.0]
} -result {1 1}

# ---- Pierce
test pierce-1 {without C0 the real part is -gm/(w^2 C1 C2)} -body {
    set w [expr {2 * 3.141592653589793 * 20e6}]
    near [lindex [ksc::hand::pierce 1e-3 $w 16e-12 16e-12 0] 0] [expr {-1e-3 / ($w * $w * 16e-12 * 16e-12)}]
} -result 1
test pierce-2 {pierce_gm reaches the asked |Rneg|, and C0 caps it} -body {
    set w [expr {2 * 3.141592653589793 * 20e6}]
    set g [ksc::hand::pierce_gm 180 $w 20e-12 20e-12 3e-12]
    list [near [expr {-[lindex [ksc::hand::pierce $g $w 20e-12 20e-12 3e-12] 0]}] 180 1e-6] \
         [expr {[lindex [ksc::hand::pierce_max $w 20e-12 20e-12 5e-12] 0] < [lindex [ksc::hand::pierce_max $w 20e-12 20e-12 1e-12] 0]}] \
         [ksc::hand::pierce_gm 1e6 $w 20e-12 20e-12 3e-12]
} -result {1 1 {}}

# ---- MOS R-2R ladder
test ladder-1 {matched ladder: SUM = code/256 exactly, INL = DNL = 0} -body {
    set z [lrepeat 8 0.0]
    set y [ksc::hand::ladder 8 [dict create v0 $z v1 $z h1 $z h2 $z t 0.0]]
    lassign [ksc::hand::inldnl $y] inl dnl
    set bad 0
    for {set c 0} {$c < 256} {incr c} { if {![near [lindex $y $c] [expr {$c / 256.0}] 1e-12] && $c} { incr bad } }
    set m 0.0; foreach x [concat $inl $dnl] { set m [expr {max($m, abs($x))}] }
    list $bad [expr {$m < 1e-9}]
} -result {0 1}
test ladder-2 {an MSB SUM device 1 % strong moves midscale by about 0.5 % of I/2} -body {
    set z [lrepeat 8 0.0]
    set y [ksc::hand::ladder 8 [dict create v0 $z v1 [lreplace $z 0 0 0.01] h1 $z h2 $z t 0.0]]
    expr {[lindex $y 128] > 0.5 && [lindex $y 127] < 0.5}
} -result 1
test ladder-mc-1 {ladder Monte Carlo: 3 sigma INL is fixed-seed and scales with sigma} -body {
    set a [ksc::hand::ladder_mc 8 0.01 40 99]
    set b [ksc::hand::ladder_mc 8 0.005 40 99]
    list [expr {[dict get $a inl3] == [dict get [ksc::hand::ladder_mc 8 0.01 40 99] inl3]}] \
         [near [dict get $b inl3] [expr {[dict get $a inl3] / 2}] 0.05] \
         [expr {[ksc::hand::mono_yield [dict get $a dmin] 1e-6] == 1.0}]
} -result {1 1 1}

# ---- spec and kit reads
test limv-1 {limits read from the spec table} -body {
    list [ksc::hand::limv supply_v lo] [ksc::hand::limv sh_settle_ns] [expr {[ksc::hand::limv clock_mhz mid] > 19.9}]
} -result {1.35 22 1}
test xhigh-1 {res_xhigh_po tc1 read from the kit is a negative number near -2.5e-3/K} -body {
    set x [ksc::hand::xhigh_param tc]
    list [expr {[dict get $x tc1] < -1e-3 && [dict get $x tc1] > -5e-3}] [string is double -strict [dict get $x tc2]]
} -result {1 1}
test runcheck-1 {a run that exits non-zero is a failure naming its log} -body {
    set d [file join [tcltest::temporaryDirectory] hand_fail]
    file mkdir $d
    set fh [open [file join $d ngspice.log] w]; puts $fh "KSC_DONE"; close $fh
    set r [ksc::hand::runcheck [dict create $d [list 1 [file join $d ngspice.log]]] $d]
    list [dict get $r ok] [file tail [dict get $r log]]
} -cleanup {
    file delete -force $d
} -result {0 ngspice.log}
test usage-1 {an unknown topic is a usage error listing the topics} -body {
    catch {ksc::verb::hand bogus} msg opt
    list [dict get $opt -errorcode] $msg
} -result {{KSC USAGE} {ksc: unknown topic bogus; valid: sh opamp mocd xo vi all}}

# ---- one real run
namespace eval ::nullchan {
    proc initialize {h m} { return {initialize finalize write} }
    proc finalize {h} {}
    proc write {h d} { return "" }
    namespace export *; namespace ensemble create
}
test hand-sh-1 {ksc hand sh runs ngspice and writes eq 4.7 and kT/C to docs/hand.md} -body {
    chan push stdout ::nullchan
    set rc [catch {ksc::verb::hand sh} res]
    chan pop stdout
    set fh [open [file join $root docs hand.md]]; set t [read $fh]; close $fh
    regexp {<!-- hand:sh -->.*<!-- /hand:sh -->} $t sec
    list $rc $res [regexp {eq 4.7 for 0.5 pF: g2 >= C N ln\(1/gamma\)/T = [^\n]*= 92.1 uS} $sec] \
        [regexp {27 C\s+91.0 uV\s+129 uV} $sec] [regexp {91 uV -> reproduced at 27 C} $sec] \
        [regexp {verdict sh_settle_ns\s+(confirm|revise)} $sec]
} -result {0 0 1 1 1 1}

cleanupTests
