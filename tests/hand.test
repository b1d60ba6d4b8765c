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

# ---- track loop model (pure parts: no ngspice)
test tl-wirecaps-1 {wiring C: SPICE suffixes, continuation lines, sums per loop net, couplings under both nets} -body {
    set f [makeFile {* fabricated C-only extraction
.subckt sh_core inp inn va vb vss
C0 ga vss 10f
C1 ga XOA.x1a 2.5f
C2 XOA.x1a a_1_2# 0.5p
C3 ga
+ gb 1e-15
C4 gb vdd 3f
C5 ga ga 7f
X1 ga vss sky130_fd_pr__cap_mim_m3_1 l=22.4 w=22.4
.ends} tlwire.spice]
    set caps [ksc::hand::tl_wirecaps [ksc::deck::slurp $f]]
    set s [ksc::hand::tl_wiresum $caps {ga {g 1} gb {g -1} XOA.x1a {x1 1}}]
    list [llength $caps] [near [lindex $caps 2 2] 0.5e-12] \
        [near [dict get $s ga gnd] 10e-15] [near [dict get $s ga to XOA.x1a] 2.5e-15] [near [dict get $s ga to gb] 1e-15] \
        [near [dict get $s XOA.x1a gnd] 0.5e-12] [near [dict get $s XOA.x1a to ga] 2.5e-15] [near [dict get $s gb gnd] 3e-15]
} -cleanup { removeFile tlwire.spice } -result {6 1 1 1 1 1 1 1}
test tl-num-1 {SPICE numbers with scale suffixes} -body {
    list [ksc::hand::tl_num 18.9732f] [ksc::hand::tl_num 2meg] [ksc::hand::tl_num 1.5] [ksc::hand::tl_num 3pF] [ksc::hand::tl_num abc]
} -result {1.89732e-14 2000000.0 1.5 3e-12 {}}
test tl-findnets-1 {an unnamed extracted net is found through the schematic element joining it to named nets} -body {
    set text "X1 XOA.x1a a_5_6# vss sky130_fd_pr__res_high_po_0p35 l=5\nX2 XOA.x1b a_7_8# vss sky130_fd_pr__res_high_po_0p35 l=5\nX3 a_5_6# ga sky130_fd_pr__cap_mim_m3_1 l=16 w=16\n"
    set schem {{XOA.XRZA {XOA.x1a XOA.za vss} sky130_fd_pr__res_high_po_0p35 l=5} {XOA.XRZB {XOA.x1b XOA.zb vss} sky130_fd_pr__res_high_po_0p35 l=5}
               {XOA.XCCA {XOA.za ga} sky130_fd_pr__cap_mim_m3_1 {w=16 l=16}}}
    ksc::hand::tl_findnets $text $schem {ga XOA.x1a XOA.za XOA.zb}
} -result {ga ga XOA.x1a XOA.x1a XOA.za a_5_6# XOA.zb a_7_8#}
test tl-findnets-2 {four equal resistors to vss do not decide a net; the MOSFET on it does, with drain and source in either order} -body {
    set text ""
    foreach {i n} {1 a_1# 2 a_2# 3 a_3# 4 a_4#} { append text "XR$i $n vss vss sky130_fd_pr__res_high_po_1p41 l=1.4\n" }
    append text "XM1 a_1# ga inp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2\nXM2 outp ga a_2# vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2\n"
    set schem {{XM1A {inp ga s1a vss} sky130_fd_pr__nfet_01v8_lvt {w=5 l=2}} {XM2A {outp ga s2a vss} sky130_fd_pr__nfet_01v8_lvt {w=5 l=2}}
               {XRDA1 {s1a vss vss} sky130_fd_pr__res_high_po_1p41 l=1.4} {XRDA2 {s2a vss vss} sky130_fd_pr__res_high_po_1p41 l=1.4}}
    set r1 [ksc::hand::tl_findnets $text $schem {s1a s2a}]
    # without the MOSFETs the resistors alone cannot tell the four nets apart
    set r2 [catch {ksc::hand::tl_findnets [join [lrange [split $text \n] 0 3] \n] [lrange $schem 2 3] {s1a}} e]
    list $r1 $r2 [string match "*net s1a not found*candidates*" $e]
} -result {{s1a a_1# s2a a_2#} 1 1}
test tl-half-1 {differential half circuit: ground, same-side, partner and cross-side capacitors} -body {
    set nm {a {x 1} b {x -1} c {g 1} d {g -1}}
    set H [ksc::hand::tl_half {{C a 0 4 o1} {C b vss 2 o2} {C a c 6 o3} {C a b 1 o4} {C a d 8 o5}} $nm]
    lmap k {{C x 0} {C c g} {C g x} {C x g~} {C g x~}} { expr {[dict exists $H $k] ? [dict get $H $k value] : "-"} }
} -result {5.0 - 3.0 4.0 4.0}
test tl-half-2 {differential half circuit: a VCCS and its mirror give one gm, control from the other side flips its sign} -body {
    set nm {a {x 1} b {x -1} c {g 1} d {g -1}}
    set H [ksc::hand::tl_half {{VCCS a 0 c 0 2e-3 M1A} {VCCS b 0 d vss 2e-3 M1B} {VCCS c 0 b 0 1e-3 X} {CT a c -3e-15 M1A}} $nm]
    list [dict get $H {VCCS x g} value] [dict get $H {VCCS g x} value] [dict get $H {CT x g} value] [dict keys [dict get $H {VCCS x g} org]]
} -result {0.002 -0.0005 -1.5e-15 {M1A M1B}}
test tl-stamps-1 {a MOSFET's capacitors keep each terminal's total; the drain's non-reciprocal rest is a transcapacitance} -body {
    set p {}
    foreach q [ksc::hand::tl_mosparams] { dict set p $q 0.0 }
    dict set p gm 1e-3; dict set p gds 1e-5
    dict set p cgg 10e-15; dict set p cgd -0.1e-15; dict set p cgs -8e-15; dict set p cgb -1.9e-15
    dict set p cdg -4e-15; dict set p cdd 0.2e-15; dict set p cds 4e-15; dict set p cdb -0.2e-15
    dict set p csg -5e-15; dict set p csd 0; dict set p css 6e-15; dict set p csb -1e-15
    dict set p cgso 1e-15; dict set p cgdo 1e-15; dict set p capbd 2e-15; dict set p capbs 2e-15
    set st [ksc::hand::tl_stamps {{xm1 {d g 0 0} sky130_fd_pr__nfet_01v8_lvt {w=1 l=1}}} [dict create mos [dict create xm1 $p]]]
    foreach n {d g} { set tot($n) 0.0 }
    foreach s $st {
        if {[lindex $s 0] ne "C" || [lindex $s 1] eq [lindex $s 2]} continue
        foreach n {d g} { if {$n in [lrange $s 1 2]} { set tot($n) [expr {$tot($n) + [lindex $s 3]}] } }
    }
    set ct [lsearch -inline -index 0 [lsearch -all -inline -index 4 $st {XM1 cdg-cgd}] CT]
    list [near $tot(g) 12e-15] [near $tot(d) 3.2e-15] [lrange $ct 1 2] [near [lindex $ct 3] -3.9e-15] \
        [lsearch -inline -index 6 [lsearch -all -inline -index 0 $st VCCS] {XM1 gm}]
} -result {1 1 {d g} 1 {VCCS d 0 g 0 1e-3 {XM1 gm}}}
test tl-deck-1 {model deck writer: loop mode probes va-sw, rr drives the mirror's gm from tst, cl joins sw to va, capacitor scale} -body {
    set H [dict create]
    foreach {k v} {{C g 0} 2e-12 {C va g~} 0.5e-12 {G sw x} 4e-3 {G x 0} 8e-5 {VCCS x g} 3e-4 {VCCS g x1} 2e-3
                   {VCCS x1 va} 4e-4 {C x1 0} 1e-13 {CT x g} -3e-14 {G g 0} 1e-20} {
        dict set H $k [dict create value $v org [dict create test $v]]
    }
    set loop [dict get [ksc::hand::tl_deck $H loop t ac.dat] text]
    set rr [ksc::hand::tl_deck $H rr t ac.dat 1000]
    set cl [dict get [ksc::hand::tl_deck $H cl t ac.dat] text]
    set rt [dict get $rr text]
    list [regexp -line {^Vprb va sw dc 0 ac 0$} $loop] [regexp -line {^R\d+ sw x 2\.5} $loop] \
        [regexp -line {^Gi_g g_n 0 g 0 } $loop] [regexp -line {^C\d+ x g_b 3\.0+e-14$} $loop] [regexp -line {^C\d+ x 0 -3\.0+e-14$} $loop] \
        [regexp -line {^G\d+ x 0 tst 0 3\.0+e-04$} $rt] [regexp -line {^C\d+ g 0 2\.0+e-09$} $rt] [regexp -line {^pz tst 0 g 0 cur pz$} $rt] \
        [regexp -line {^R\d+ va x } $cl] [regexp {\ysw\y} [join [lsearch -all -inline -regexp [split $cl \n] {^[CRG]}] \n]] \
        [regexp -line {^\* left out.*G g-gnd} $loop] [dict size [dict get $rr names]] [regexp {@[A-Z]+@} $loop$rt$cl]
} -result {1 1 1 1 1 1 1 1 1 0 1 9 0}
test tl-margins-1 {crossover and phase margin as sh_loop computes them: integrator with one pole (never -180: GM at the last point)} -body {
    # T = w0/s / (1 + s/wp): |T| = 1 at w with w^2 (1 + w^2/wp^2) = w0^2; PM = 90 - atan(w/wp)
    set w0 [expr {2 * 3.141592653589793 * 1e8}]; set wp [expr {2 * 3.141592653589793 * 1e8}]
    set f {}; set db {}; set ph {}
    for {set i 0} {$i <= 140} {incr i} {
        set x [expr {1e3 * 10 ** ($i / 20.0)}]; set w [expr {2 * 3.141592653589793 * $x}]
        lappend f $x; lappend db [expr {20 * log10($w0 / $w / sqrt(1 + ($w / $wp) ** 2))}]
        lappend ph [expr {-90 - atan($w / $wp) * 180 / 3.141592653589793}]
    }
    set m [ksc::hand::tl_margins $f $db $ph]
    set wc [expr {sqrt(($wp ** 2) * (sqrt(1 + 4 * $w0 ** 2 / $wp ** 2) - 1) / 2)}]
    list [near [dict get $m ugf] [expr {$wc / 2 / 3.141592653589793}] 0.01] [near [dict get $m pm] [expr {90 - atan($wc / $wp) * 180 / 3.141592653589793}] 0.01] \
        [near [dict get $m gm] [expr {-[lindex $db end]}]] [dict get $m f180]
} -result {1 1 1 {}}
test tl-margins-2 {gain margin at the -180 deg crossing after the crossover, interpolated (two poles: |T| = w0/(2 wp) at wp)} -body {
    set pi 3.141592653589793
    set w0 [expr {2 * $pi * 1e7}]; set wp [expr {2 * $pi * 1.1e8}]
    set f {}; set db {}; set ph {}
    for {set i 0} {$i <= 140} {incr i} {
        set x [expr {1e3 * 10 ** ($i / 20.0)}]; set w [expr {2 * $pi * $x}]
        lappend f $x; lappend db [expr {20 * log10($w0 / $w / (1 + ($w / $wp) ** 2))}]
        lappend ph [expr {-90 - 2 * atan($w / $wp) * 180 / $pi}]
    }
    set m [ksc::hand::tl_margins $f $db $ph]
    list [near [dict get $m gm] [expr {-20 * log10($w0 / $wp / 2)}] 0.01] [near [dict get $m f180] 1.1e8 0.01]
} -result {1 1}
test tl-clpoles-1 {closed-loop poles of RR = K/((s+a)(s+b)): roots of s^2 + (a+b)s + ab + K; the roots reproduce a response} -body {
    set a 1e6; set b 1e9; set K 1e17
    set w [expr {2 * 3.141592653589793 * 1e3}]
    # RR(jw) = K/((jw+a)(jw+b))
    set dr [expr {$a * $b - $w * $w}]; set di [expr {$w * ($a + $b)}]
    set d2 [expr {$dr * $dr + $di * $di}]
    set rr [list [expr {$K * $dr / $d2}] [expr {-$K * $di / $d2}]]
    set p [ksc::hand::tl_clpoles [list [list -$a 0] [list -$b 0]] {} $rr 1e3]
    set disc [expr {($a + $b) ** 2 - 4 * ($a * $b + $K)}]
    set want [list [expr {(-($a + $b) + sqrt($disc)) / 2}] [expr {(-($a + $b) - sqrt($disc)) / 2}]]
    set got [lsort -real [lmap r $p {lindex $r 0}]]
    # one real pole: its response (dB, deg) is reproduced exactly
    set f {1e3 1e6 1e9}
    set e [ksc::hand::tl_pzerr {{-1e6 0}} {} $f [lmap x $f {expr {-10 * log10(1 + (2 * 3.141592653589793 * $x / 1e6) ** 2)}}] \
        [lmap x $f {expr {-atan(2 * 3.141592653589793 * $x / 1e6) * 180 / 3.141592653589793}}]]
    list [near [lindex $got 0] [lindex [lsort -real $want] 0] 1e-6] [near [lindex $got 1] [lindex [lsort -real $want] 1] 1e-6] \
        [expr {[lindex $e 0] < 1e-9 && [lindex $e 1] < 1e-9}]
} -result {1 1 1}
test tl-parsepz-1 {pz lines of a log per KSC_PZ tag, multiplied by the capacitor scale; the 1 kHz return ratio} -body {
    set log "KSC_PZ base\npole(1) = -1.0e+05,0.0e+00\npole(2) = -2.0e+06,3.0e+06\nzero(1) = 4.0e+07,0.0e+00\nksc_rre = 2.5e+03\nksc_rim = -1.0e+01\nKSC_PZ C1\nDoing analysis\npole(1) = -1.1e+05,0.0e+00\n"
    set p [ksc::hand::tl_parsepz $log 1000]
    list [dict get $p base poles] [dict get $p base zeros] [dict get $p base rrre] [dict get $p base f0] [dict get $p C1 poles]
} -result {{{-100000000.0 0.0} {-2000000000.0 3000000000.0}} {{40000000000.0 0.0}} 2.5e+03 1000000.0 {{-110000000.0 0.0}}}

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
