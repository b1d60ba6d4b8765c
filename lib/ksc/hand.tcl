# hand.tcl -- ksc hand sh|opamp|mocd|xo|vi|all: hand analysis from the
# chapter's equations (4.4-4.8) with kit device parameters MEASURED by small
# ngspice runs (lib/ksc/hand/mos.sp per corner, lib/ksc/hand/mm.sp for
# mismatch). Prints to stdout and rewrites the topic's section of
# docs/hand.md. Only procs are defined when this file is sourced.
#
# Numbers typed in this file are design inputs or stated assumptions (each
# printed as such), physical constants, or the chapter's/brief's figures
# printed beside the computed ones. Every result is arithmetic below or a
# value parsed from an ngspice run made by the command.

namespace eval ksc::hand {}

proc ksc::hand::topics {} { return {sh opamp mocd xo vi} }

# ====================================================================
# pure arithmetic (tested in tests/hand.test)
# ====================================================================
proc ksc::hand::kB {} { return 1.380649e-23 }
proc ksc::hand::pi {} { return 3.141592653589793 }

# eq. 4.5: settling error after T/N with time constant tau
proc ksc::hand::eq45 {T N tau} { return [expr {exp(-double($T) / ($N * $tau))}] }
# eq. 4.7: the largest hold capacitor for g2: C < T g2 / (N ln(1/|gamma|))
proc ksc::hand::eq47 {T N gamma g2} {
    return [expr {double($T) * $g2 / ($N * log(1.0 / abs($gamma)))}]
}
# eq. 4.7 solved for g2
proc ksc::hand::eq47g2 {T N gamma C} {
    return [expr {double($C) * $N * log(1.0 / abs($gamma)) / $T}]
}
# first-order settling time to error gamma: tau ln(1/gamma), tau = C/g2
proc ksc::hand::tsettle {C g2 gamma} { return [expr {double($C) / $g2 * log(1.0 / $gamma)}] }
# kT/C rms noise voltage, single-ended
proc ksc::hand::ktc {C tempC} { return [expr {sqrt([kB] * ($tempC + 273.15) / $C)}] }

# Step settling (to gamma) of the loop w0 (rad/s) with one extra op-amp pole
# wp inside it: H = w0 wp / (s^2 + wp s + w0 wp). Closed form, scanned.
proc ksc::hand::settle2 {w0 wp gamma} {
    set wn [expr {sqrt($w0 * $wp)}]
    set z [expr {$wp / (2.0 * $wn)}]
    set tmax [expr {60.0 / $w0}]
    set dt [expr {$tmax / 60000.0}]
    set last 0.0
    for {set i 1} {$i <= 60000} {incr i} {
        set t [expr {$i * $dt}]
        if {abs($z - 1.0) < 1e-6} {
            set e [expr {(1.0 + $wn * $t) * exp(-$wn * $t)}]
        } elseif {$z < 1.0} {
            set wd [expr {$wn * sqrt(1.0 - $z * $z)}]
            set e [expr {exp(-$z * $wn * $t) * (cos($wd * $t) + $z * $wn / $wd * sin($wd * $t))}]
        } else {
            set q [expr {$wn * sqrt($z * $z - 1.0)}]
            set s1 [expr {-$z * $wn + $q}]; set s2 [expr {-$z * $wn - $q}]
            set e [expr {($s2 * exp($s1 * $t) - $s1 * exp($s2 * $t)) / ($s2 - $s1)}]
        }
        if {abs($e) > $gamma} { set last $t }
    }
    return $last
}

# Pierce amplifier: impedance seen by the motional branch, {re im} ohm.
# Za = 1/(jwC1) + 1/(jwC2) - gm/(w^2 C1 C2), in parallel with C0.
proc ksc::hand::pierce {gm w C1 C2 C0} {
    set ar [expr {-$gm / ($w * $w * $C1 * $C2)}]
    set ai [expr {-($C1 + $C2) / ($w * $C1 * $C2)}]
    if {$C0 <= 0} { return [list $ar $ai] }
    set bi [expr {-1.0 / ($w * $C0)}]
    # Za*Zb/(Za+Zb), Zb = j bi
    set nr [expr {-$ai * $bi}]; set ni [expr {$ar * $bi}]
    set dr $ar; set di [expr {$ai + $bi}]
    set d2 [expr {$dr * $dr + $di * $di}]
    return [list [expr {($nr * $dr + $ni * $di) / $d2}] [expr {($ni * $dr - $nr * $di) / $d2}]]
}
# largest |Rneg| over gm (golden section on log gm) -> {Rmax gm_at_max}
proc ksc::hand::pierce_max {w C1 C2 C0} {
    set a [expr {log(1e-6)}]; set b [expr {log(10.0)}]
    set r [expr {(sqrt(5.0) - 1) / 2}]
    for {set i 0} {$i < 200} {incr i} {
        set c [expr {$b - $r * ($b - $a)}]; set d [expr {$a + $r * ($b - $a)}]
        set fc [lindex [pierce [expr {exp($c)}] $w $C1 $C2 $C0] 0]
        set fd [lindex [pierce [expr {exp($d)}] $w $C1 $C2 $C0] 0]
        if {$fc < $fd} { set b $d } else { set a $c }
    }
    set g [expr {exp(($a + $b) / 2)}]
    return [list [expr {-[lindex [pierce $g $w $C1 $C2 $C0] 0]}] $g]
}
# smallest gm giving |Rneg| >= R (bisection below the optimum), or "" if none
proc ksc::hand::pierce_gm {R w C1 C2 C0} {
    lassign [pierce_max $w $C1 $C2 $C0] rmax gopt
    if {$rmax < $R} { return "" }
    set lo 0.0; set hi $gopt
    for {set i 0} {$i < 100} {incr i} {
        set m [expr {($lo + $hi) / 2}]
        if {-[lindex [pierce $m $w $C1 $C2 $C0] 0] >= $R} { set hi $m } else { set lo $m }
    }
    return $hi
}

# MOS R-2R ladder (Bult-Geelen): n sections; vertical branch = the ON device
# of the bit's SUM/DUMP pair (1 unit), horizontal = 2 units in parallel,
# termination = 1 unit. d: dict with lists v0 v1 (per node k, MSB first: the
# DUMP/SUM device's relative error), h1 h2 (horizontal errors), t
# (termination error). Returns the SUM current for every code 0..2^n-1
# (input current 1). Node k looks right into G(k, suffix bits); the input
# current splits gv/G into the vertical branch at each node.
proc ksc::hand::ladder {n d} {
    set v0 [dict get $d v0]; set v1 [dict get $d v1]
    set h1 [dict get $d h1]; set h2 [dict get $d h2]; set gt [expr {1.0 + [dict get $d t]}]
    # G($k,$s): s = the n-k low bits of the code (bits of nodes k..n-1)
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set nb [expr {$n - $k}]
        if {$k < $n - 1} { set rh [expr {1.0 / (2.0 + [lindex $h1 $k] + [lindex $h2 $k])}] }
        for {set s 0} {$s < (1 << $nb)} {incr s} {
            set b [expr {$s >> ($nb - 1)}]
            set gv [expr {1.0 + [lindex [expr {$b ? $v1 : $v0}] $k]}]
            set GV($k,$s) $gv
            if {$k == $n - 1} {
                set G($k,$s) [expr {$gv + $gt}]
            } else {
                set G($k,$s) [expr {$gv + 1.0 / ($rh + 1.0 / $G([expr {$k + 1}],[expr {$s & ((1 << ($nb - 1)) - 1)}]))}]
            }
        }
    }
    set out {}
    set full [expr {(1 << $n) - 1}]
    for {set code 0} {$code <= $full} {incr code} {
        set I 1.0; set sum 0.0
        for {set k 0} {$k < $n} {incr k} {
            set s [expr {$code & ((1 << ($n - $k)) - 1)}]
            set iv [expr {$I * $GV($k,$s) / $G($k,$s)}]
            if {($code >> ($n - 1 - $k)) & 1} { set sum [expr {$sum + $iv}] }
            set I [expr {$I - $iv}]
        }
        lappend out $sum
    }
    return $out
}
# endpoint INL and DNL (LSB) of a list of outputs for codes 0..
proc ksc::hand::inldnl {y} {
    set n [expr {[llength $y] - 1}]
    set y0 [lindex $y 0]
    set lsb [expr {([lindex $y end] - $y0) / $n}]
    set inl {}; set dnl {}
    for {set c 0} {$c <= $n} {incr c} {
        lappend inl [expr {([lindex $y $c] - $y0 - $c * $lsb) / $lsb}]
        if {$c > 0} { lappend dnl [expr {([lindex $y $c] - [lindex $y [expr {$c - 1}]]) / $lsb - 1.0}] }
    }
    return [list $inl $dnl]
}
# deterministic standard normal sequence (Box-Muller on a private LCG)
proc ksc::hand::gauss {seedvar} {
    upvar 1 $seedvar s
    set s [expr {(1103515245 * $s + 12345) % 2147483648}]; set u1 [expr {($s + 1.0) / 2147483649.0}]
    set s [expr {(1103515245 * $s + 12345) % 2147483648}]; set u2 [expr {($s + 1.0) / 2147483649.0}]
    return [expr {sqrt(-2.0 * log($u1)) * cos(2 * [pi] * $u2)}]
}
# Monte Carlo of the ladder with unit conductance error sigma. Returns a dict:
# inl3 = max over codes of |mean| + 3 sigma of INL, dnl3 = max over codes of
# -(mean - 3 sigma) of DNL (the monotonicity side), dmin = per ladder the
# lowest DNL divided by sigma (errors are small: DNL scales with sigma).
proc ksc::hand::ladder_mc {n sigma runs seed} {
    set s $seed
    set codes [expr {1 << $n}]
    set sum [lrepeat $codes 0.0]; set sq [lrepeat $codes 0.0]
    set dsum [lrepeat $codes 0.0]; set dsq [lrepeat $codes 0.0]
    set dmin {}
    for {set r 0} {$r < $runs} {incr r} {
        set d {}
        foreach k {v0 v1 h1 h2} {
            set l {}
            for {set i 0} {$i < $n} {incr i} { lappend l [expr {$sigma * [gauss s]}] }
            dict set d $k $l
        }
        dict set d t [expr {$sigma * [gauss s]}]
        lassign [inldnl [ladder $n $d]] inl dnl
        set c 0
        foreach x $inl {
            lset sum $c [expr {[lindex $sum $c] + $x}]; lset sq $c [expr {[lindex $sq $c] + $x * $x}]
            incr c
        }
        set c 0; set mn 1e9
        foreach x $dnl {
            if {$x < $mn} { set mn $x }
            lset dsum $c [expr {[lindex $dsum $c] + $x}]; lset dsq $c [expr {[lindex $dsq $c] + $x * $x}]
            incr c
        }
        lappend dmin [expr {$mn / $sigma}]
    }
    set im 0.0; set dm 0.0
    for {set c 0} {$c < $codes} {incr c} {
        set m [expr {[lindex $sum $c] / $runs}]
        set sd [expr {sqrt(max(0.0, [lindex $sq $c] / $runs - $m * $m))}]
        set im [expr {max($im, abs($m) + 3 * $sd)}]
        if {$c < $codes - 1} {
            set m [expr {[lindex $dsum $c] / $runs}]
            set sd [expr {sqrt(max(0.0, [lindex $dsq $c] / $runs - $m * $m))}]
            set dm [expr {max($dm, -($m - 3 * $sd))}]
        }
    }
    return [dict create inl3 $im dnl3 $dm dmin $dmin]
}
# fraction of MC ladders monotonic at unit sigma (DNL scaled from ladder_mc)
proc ksc::hand::mono_yield {dmin sigma} {
    set ok 0
    foreach x $dmin { if {$x * $sigma > -1.0} { incr ok } }
    return [expr {double($ok) / [llength $dmin]}]
}

# sample standard deviation
proc ksc::hand::stdev {l} {
    set n [llength $l]; set m 0.0
    foreach x $l { set m [expr {$m + $x}] }
    set m [expr {$m / $n}]; set s 0.0
    foreach x $l { set s [expr {$s + ($x - $m) ** 2}] }
    return [expr {sqrt($s / ($n - 1))}]
}
proc ksc::hand::mean {l} {
    set m 0.0; foreach x $l { set m [expr {$m + $x}] }; return [expr {$m / [llength $l]}]
}
proc ksc::hand::db {x} { return [expr {20.0 * log10($x)}] }

# ---- formatting
proc ksc::hand::eng {x unit {sig 3}} {
    if {![string is double -strict $x]} { return "$x $unit" }
    if {$x == 0} { return "0 $unit" }
    set a [expr {abs($x)}]
    foreach {p e} {T 12 G 9 M 6 k 3 "" 0 m -3 u -6 n -9 p -12 f -15 a -18} {
        if {$a >= 10.0 ** $e * 0.9995} { break }
    }
    set v [expr {$x / 10.0 ** $e}]
    set d [expr {max(0, $sig - 1 - int(floor(log10(abs($v)) + 1e-9)))}]
    return "[format %.${d}f $v] $p$unit"
}
proc ksc::hand::num {x {sig 3}} { return [string trim [eng $x "" $sig]] }
proc ksc::hand::fx {x {d 2}} { return [format %.${d}f $x] }
# aligned text table
proc ksc::hand::table {hdr rows} {
    set w {}
    foreach h $hdr { lappend w [string length $h] }
    foreach r $rows {
        set i 0
        foreach c $r { lset w $i [expr {max([lindex $w $i], [string length $c])}]; incr i }
    }
    set out {}
    set f ""; foreach x $w { append f "%-${x}s  " }
    lappend out [string trimright [format $f {*}$hdr]]
    set dash {}; foreach x $w { lappend dash [string repeat - $x] }
    lappend out [string trimright [format $f {*}$dash]]
    foreach r $rows { lappend out [string trimright [format $f {*}$r]] }
    return $out
}

# ---- spec rows
proc ksc::hand::lim {id} {
    set r [ksc::spec::get $id]
    if {$r eq ""} { ksc::die "hand: spec row '$id' missing from spec/table.tcl" }
    return [dict get $r limit]
}
# the number a limit bounds: in a b -> {a b}; others -> value
proc ksc::hand::limv {id {which lo}} {
    set l [lim $id]
    if {[lindex $l 0] eq "in"} { return [expr {$which eq "lo" ? [lindex $l 1] : ($which eq "hi" ? [lindex $l 2] : ([lindex $l 1] + [lindex $l 2]) / 2.0)}] }
    return [lindex $l 1]
}
# verdict line: ok -> confirm; else revise to NEW
proc ksc::hand::verdict {id ok reason {new ""}} {
    set r [ksc::spec::get $id]
    set brief [expr {$r eq "" ? "?" : [dict get $r brief]}]
    set lt [expr {$r eq "" ? "?" : [ksc::spec::limtext [dict get $r limit]]}]
    if {$ok} {
        return [format "verdict %-16s confirm (%s; brief: %s) because %s" $id $lt $brief $reason]
    }
    return [format "verdict %-16s revise to %s (now %s; brief: %s) because %s" $id $new $lt $brief $reason]
}

# ====================================================================
# measurement: decks and parsing
# ====================================================================
proc ksc::hand::tpl {name} {
    set f [file join [ksc::root] lib ksc hand $name.sp]
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}
# characterised devices: key -> {subckt W L}
proc ksc::hand::devices {} {
    set d {}
    foreach L {0.15 0.25 0.35 0.5 1 2 4} { dict set d nl$L [list sky130_fd_pr__nfet_01v8_lvt 5 $L] }
    foreach L {0.35 0.5 1 2 4} { dict set d pl$L [list sky130_fd_pr__pfet_01v8_lvt 5 $L] }
    foreach L {0.15 0.5 1 2} { dict set d nr$L [list sky130_fd_pr__nfet_01v8 5 $L] }
    return $d
}
proc ksc::hand::inst {key} { return x[string map {. p} $key] }
proc ksc::hand::mname {key sub} { return "@m.[inst $key].m$sub" }
# corner runs: proc temp
proc ksc::hand::corners {} { return {{tt 27} {ss 85} {ff -40}} }
# the design operating voltages from the spec table
proc ksc::hand::vddmin {} { return [limv supply_v lo] }
proc ksc::hand::vcm {} { return [expr {[vddmin] / 2.0}] }
# hold capacitor and V/I full-scale voltage: design values from the brief
proc ksc::hand::Chold {} { return 0.5e-12 }
proc ksc::hand::Vfs {} { return 0.25 }
proc ksc::hand::Ifs {} { return [expr {[limv sh_fullscale_ua] * 1e-6}] }
# V/I resistor geometry: w fixed, l from the kit's sheet resistance
proc ksc::hand::res_geom {} {
    set rs [xhigh_param rs]
    set w 1.0
    set R [expr {[Vfs] / [Ifs]}]
    set l [expr {$R * ($w - 0.056) / $rs + 0.0592}]
    return [list $w [format %.2f $l]]
}
# kit file values read by regexp
proc ksc::hand::kitfile {args} { return [file join [ksc::pdk] libs.tech combined continuous {*}$args] }
proc ksc::hand::xhigh_param {what} {
    set fh [open [kitfile parameters_res_nom.spice]]; set t [read $fh]; close $fh
    if {![regexp {sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $t -> rs]} {
        ksc::die "hand: xhigh_po sheet resistance not found in parameters_res_nom.spice"
    }
    if {$what eq "rs"} { return $rs }
    set fh [open [kitfile models_resistors.spice]]; set m [read $fh]; close $fh
    if {![regexp {subckt\s+sky130_fd_pr__res_xhigh_po\s.*?\.ends} $m body]} {
        ksc::die "hand: res_xhigh_po subcircuit not found in models_resistors.spice"
    }
    if {![regexp {\.model\s+resbody\s+r\s+tc1\s*=\s*\{\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([-+])\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*\*\s*sw_sky130_fd_pr__res_xhigh_po_rs\s*\}\s*tc2\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*tnom\s*=\s*([-0-9.]+)} $body -> a sg b tc2 tnom]} {
        ksc::die "hand: resbody tc1/tc2 not found in models_resistors.spice"
    }
    if {![regexp {\.model\s+reshead\s+r\s+tc1\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*tc2\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $body -> htc1 htc2]} {
        ksc::die "hand: reshead tc1/tc2 not found in models_resistors.spice"
    }
    set tc1 [expr {$a + ($sg eq "-" ? -1 : 1) * $b * $rs}]
    return [dict create rs $rs tc1 $tc1 tc2 $tc2 tnom $tnom a $a b $b sign $sg htc1 $htc1 htc2 $htc2]
}
proc ksc::hand::mim_side {} {
    # side of a square cap_mim_m3_1 for 0.5 pF from the kit's area cap and dw
    set fh [open [kitfile parameters_cap_nom.spice]]; set t [read $fh]; close $fh
    regexp {sw_cap_mim_ca\s*=\s*\{\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $t -> ca
    regexp {sw_cap_mim_dw\s*=\s*\{\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $t -> dw
    return [format %.2f [expr {sqrt([Chold] / $ca) - $dw * 1e6}]]
}
# switch test geometry (the chapter's W with the kit's minimum L)
proc ksc::hand::sw_geom {} { return {3 0.15} }
# candidate VCM (switch source) values; the last is VDDmin/2
proc ksc::hand::vcms {} { return [list 0.4 0.45 0.5 0.55 0.6 [vcm]] }

proc ksc::hand::mosdeck {proc temp} {
    set devs ""; set save {}
    dict for {k v} [devices] {
        lassign $v sub w l
        set ch [string index $k 0]
        if {$ch eq "p"} { set dn "dp gp" } else { set dn "d g" }
        append devs "[inst $k] $dn 0 0 $sub w=$w l=$l\n"
        foreach q {id gm gds vth cgg vdsat} { lappend save "[mname $k $sub]\[$q\]" }
    }
    lassign [sw_geom] sww swl
    set sws ""; set swe ""; set i 0
    foreach v [vcms] {
        append sws "vsws$i sws$i 0 $v\nvswd$i swd$i 0 [expr {$v + 0.005}]\n"
        append sws "xsw$i swd$i swg sws$i 0 sky130_fd_pr__nfet_01v8_lvt w=$sww l=$swl\n"
        set m "@m.xsw$i.msky130_fd_pr__nfet_01v8_lvt"
        append swe "echo KSC_SW $v \$&$m\[id\] \$&$m\[gds\] \$&$m\[vth\] \$&$m\[cgg\]\n"
        incr i
    }
    lassign [res_geom] rw rl
    return [ksc::deck::fill [tpl mos] [dict create \
        LIB "\"[ksc::modellib]\"" CORNER $proc TEMP $temp VDS [vcm] DEVICES $devs \
        VDD [vddmin] SWITCHES $sws SWECHO [string trimright $swe] \
        VR [Vfs] RW $rw RL $rl CW [mim_side] SAVE [join $save] OUT mos.dat \
        VGMIN 0 VGMAX 1.5 VGSTEP 0.01 RTEMPS {-40 27 85}]]
}
# mismatch devices: key -> {subckt W L}, 8 copies each
proc ksc::hand::mmdevices {} {
    return [dict create nr_u {sky130_fd_pr__nfet_01v8 6 2.5} nr_s {sky130_fd_pr__nfet_01v8 1.5 0.625} \
                nl_u {sky130_fd_pr__nfet_01v8_lvt 6 2.5} nl_s {sky130_fd_pr__nfet_01v8_lvt 1.5 0.625}]
}
proc ksc::hand::mmcopies {} { return 8 }
proc ksc::hand::mmruns {} { return 40 }
proc ksc::hand::mmseed {} { return 7 }
proc ksc::hand::ladder_runs {} { return 300 }
proc ksc::hand::mmdeck {vc fam} {
    set devs ""; set echo ""
    dict for {k v} [mmdevices] {
        if {![string match ${fam}_* $k]} continue
        lassign $v sub w l
        for {set i 0} {$i < [mmcopies]} {incr i} {
            set x "x${k}_$i"
            append devs "$x d g s 0 $sub w=$w l=$l\n"
            append echo "  echo KSC_MM $k $vc \$&run \$&@m.$x.m$sub\[vth\] \$&@m.$x.m$sub\[id\]\n"
        }
    }
    return [ksc::deck::fill [tpl mm] [dict create LIB "\"[ksc::modellib]\"" CORNER tt_mm TEMP 27 \
        RUNS [mmruns] SEED [mmseed] VDD [vddmin] VCM $vc VD [expr {$vc + 0.025}] VDSMM 0.025 \
        DEVICES $devs ECHO [string trimright $echo]]]
}

# check one finished run; "" when fine, else a dict ok 0 log why
proc ksc::hand::runcheck {res d {need ""}} {
    lassign [dict get $res $d] rc log
    set txt [ksc::deck::slurp $log]
    set bad [ksc::deck::trouble $txt]
    if {$rc != 0 || $bad ne "" || ![string match *KSC_DONE* $txt] || ($need ne "" && ![file exists [file join $d $need]])} {
        return [dict create ok 0 log $log why [expr {$bad ne "" ? $bad : ($rc != 0 ? "exit $rc" : "incomplete")}]]
    }
    return ""
}
# Phase 1: one ngspice per corner, in parallel. Phase 2 (mocd, xo): the
# mismatch Monte Carlo at the VCM that hand sh picks from phase 1, one
# ngspice per device family, in parallel. Returns dict ok 1 data D, or
# ok 0 log LOG why WHY.
proc ksc::hand::measure {withmm} {
    set top [ksc::rundir hand]
    set jobs {}
    foreach c [corners] {
        lassign $c p t
        set d [file join $top $p]; file mkdir $d
        set fh [open [file join $d mos.sp] w]; puts -nonewline $fh [mosdeck $p $t]; close $fh
        lappend jobs [list $d [file join $d mos.sp]]
    }
    set res [ksc::deck::runall $jobs]
    set data [dict create rundir $top]
    foreach c [corners] {
        lassign $c p t
        set d [file join $top $p]
        set e [runcheck $res $d mos.dat]
        if {$e ne ""} { return $e }
        dict set data $p [parse_mos [file join $d mos.dat] [ksc::deck::slurp [file join $d ngspice.log]]]
        dict set data $p temp $t
    }
    if {$withmm} {
        set vc [dict get [sh_design $data] vcm]
        set jobs {}
        foreach fam {nr nl} {
            set d [file join $top mm_$fam]; file mkdir $d
            set fh [open [file join $d mm.sp] w]; puts -nonewline $fh [mmdeck $vc $fam]; close $fh
            lappend jobs [list $d [file join $d mm.sp]]
        }
        set res [ksc::deck::runall $jobs]
        set mm {}
        foreach fam {nr nl} {
            set d [file join $top mm_$fam]
            set e [runcheck $res $d]
            if {$e ne ""} { return $e }
            set mm [dict merge $mm [dict get [parse_mm [ksc::deck::slurp [file join $d ngspice.log]]] $vc]]
        }
        dict set data mm $vc $mm
    }
    return [dict create ok 1 data $data]
}
proc ksc::hand::parse_mos {datfile log} {
    set fh [open $datfile]; set lines [split [string trim [read $fh]] \n]; close $fh
    set hdr [lindex $lines 0]
    set cols {}
    foreach l [lrange $lines 1 end] {
        set i 0
        foreach v $l { dict lappend cols [lindex $hdr $i] $v; incr i }
    }
    set vg [dict get $cols [lindex $hdr 0]]
    set out [dict create]
    dict for {k v} [devices] {
        lassign $v sub w l
        set e [dict create W $w L $l sub $sub vgs $vg]
        foreach q {id gm gds vth cgg vdsat} {
            set key "[mname $k $sub]\[$q\]"
            if {![dict exists $cols $key]} { ksc::die "hand: column $key missing in $datfile" }
            set vals [dict get $cols $key]
            if {$q in {id vdsat}} { set vals [lmap x $vals {expr {abs($x)}}] }
            if {$q eq "vth" && [string index $k 0] eq "p"} { set vals [lmap x $vals {expr {abs($x)}}] }
            dict set e $q $vals
        }
        dict set out dev $k $e
    }
    if {![regexp {KSC_CAP\s+(\S+)} $log -> cap]} { ksc::die "hand: KSC_CAP missing in log" }
    dict set out cap $cap
    foreach {- vc i g v c} [regexp -all -inline -line {^KSC_SW\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $log] {
        dict set out sw $vc [dict create id $i gds $g vth $v cgg $c]
    }
    if {![dict exists $out sw]} { ksc::die "hand: KSC_SW missing in log" }
    foreach {- t r} [regexp -all -inline {KSC_R\s+(\S+)\s+(\S+)} $log] { dict set out res $t $r }
    return $out
}
proc ksc::hand::parse_mm {log} {
    set out {}
    foreach {- k vc run vth id} [regexp -all -inline -line {^KSC_MM\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $log] {
        dict update out $vc sub { dict lappend sub $k [list $vth $id] }
    }
    return $out
}

# ---- device lookup (linear interpolation along the Vgs sweep)
proc ksc::hand::at_index {e i f} {
    set r [dict create W [dict get $e W] L [dict get $e L]]
    foreach q {vgs id gm gds vth cgg vdsat} {
        set l [dict get $e $q]
        set a [lindex $l $i]; set b [lindex $l [expr {$i + 1}]]
        dict set r $q [expr {$a + $f * ($b - $a)}]
    }
    dict set r gmid [expr {[dict get $r gm] / [dict get $r id]}]
    dict set r ft [expr {[dict get $r gm] / (2 * [pi] * [dict get $r cgg])}]
    dict set r J [expr {[dict get $r id] / [dict get $r W]}]
    return $r
}
# point where gm/Id = target, on the strong-inversion side of the peak
proc ksc::hand::at_gmid {D corner key target} {
    set e [dict get $D $corner dev $key]
    set id [dict get $e id]; set gm [dict get $e gm]
    set n [llength $id]
    for {set i [expr {$n - 2}]} {$i >= 0} {incr i -1} {
        set a [expr {[lindex $gm $i] / max(1e-30, [lindex $id $i])}]
        set b [expr {[lindex $gm $i+1] / max(1e-30, [lindex $id $i+1])}]
        if {$a >= $target && $b <= $target} {
            return [at_index $e $i [expr {$a == $b ? 0.0 : ($a - $target) / ($a - $b)}]]
        }
    }
    return ""
}
# point where Id/W = J
proc ksc::hand::at_J {D corner key J} {
    set e [dict get $D $corner dev $key]
    set id [dict get $e id]; set W [dict get $e W]
    set t [expr {$J * $W}]
    for {set i 0} {$i < [llength $id] - 1} {incr i} {
        set a [lindex $id $i]; set b [lindex $id $i+1]
        if {$a <= $t && $b >= $t} { return [at_index $e $i [expr {($t - $a) / ($b - $a)}]] }
    }
    return ""
}
# point where Vgs - Vth = vov
proc ksc::hand::at_vov {D corner key vov} {
    set e [dict get $D $corner dev $key]
    set vg [dict get $e vgs]; set vt [dict get $e vth]
    for {set i 0} {$i < [llength $vg] - 1} {incr i} {
        set a [expr {[lindex $vg $i] - [lindex $vt $i]}]; set b [expr {[lindex $vg $i+1] - [lindex $vt $i+1]}]
        if {$a <= $vov && $b >= $vov} { return [at_index $e $i [expr {($vov - $a) / ($b - $a)}]] }
    }
    return ""
}
# device at current I in width W (same current density as the sweep device)
proc ksc::hand::scaled {D corner key I W} {
    set p [at_J $D $corner $key [expr {$I / $W}]]
    if {$p eq ""} { return "" }
    set k [expr {double($W) / [dict get $p W]}]
    foreach q {id gm gds cgg} { dict set p $q [expr {[dict get $p $q] * $k}] }
    dict set p W $W
    return $p
}
proc ksc::hand::Ls {D pre} {
    set out {}
    dict for {k v} [dict get $D tt dev] { if {[string match $pre* $k]} { lappend out [string range $k [string length $pre] end] } }
    return [lsort -real $out]
}

# ====================================================================
# designs (pure functions of the measured data)
# ====================================================================
proc ksc::hand::sh_design {D} {
    # memo per measurement (the topics reuse the S/H design)
    variable shmemo
    set key [dict get $D rundir]
    if {[info exists shmemo] && [dict exists $shmemo $key]} { return [dict get $shmemo $key] }
    set r [sh_design_ $D]
    dict set shmemo $key $r
    return $r
}
proc ksc::hand::sh_design_ {D} {
    set r [dict create]
    set f [expr {[limv clock_mhz mid] * 1e6}]
    set T [expr {1.0 / $f}]; set N 2; set gam 0.01
    set C [Chold]; set tl [expr {[limv sh_settle_ns] * 1e-9}]
    set Ifs [Ifs]
    dict set r f $f; dict set r T $T; dict set r N $N; dict set r gamma $gam; dict set r C $C
    dict set r tlim $tl; dict set r Ifs $Ifs
    dict set r g2_47 [eq47g2 $T $N $gam $C]
    dict set r g2_22 [expr {$C * log(1 / $gam) / $tl}]
    # design margin 1.25 on g2 (op-amp pole, mirror and switch), a choice
    set marg 1.25
    dict set r margin $marg
    dict set r g2_d [expr {$marg * max([dict get $r g2_47], [dict get $r g2_22])}]
    # bias: modulation index Ifs/Ib = 0.5 (design choice)
    set Ib [expr {2.0 * $Ifs}]
    dict set r Ib $Ib
    set Imin [expr {$Ib - $Ifs}]; set Imax [expr {$Ib + $Ifs}]
    dict set r Imin $Imin; dict set r Imax $Imax
    set gmid [expr {[dict get $r g2_d] / $Imin}]
    dict set r gmid $gmid
    # L: largest measured nfet_01v8_lvt L with fT >= 10 fclk at that gm/Id, ss 85 C
    set ftmin [expr {10 * $f}]
    dict set r ftmin $ftmin
    set Lt {}; set Lpick ""
    foreach L [Ls $D nl] {
        set p [at_gmid $D ss nl$L $gmid]
        set q [at_gmid $D tt nl$L $gmid]
        if {$p eq ""} continue
        lappend Lt [list $L $p $q]
        if {[dict get $p ft] >= $ftmin} { set Lpick $L }
    }
    if {$Lpick eq ""} { set Lpick [lindex [Ls $D nl] 0] }
    dict set r Ltab $Lt; dict set r L $Lpick
    set p [at_gmid $D ss nl$Lpick $gmid]
    set W [expr {[dict get $p W] * $Imin / [dict get $p id]}]
    set W [expr {ceil($W * 20) / 20.0}]
    dict set r W $W
    # per corner: g2 at Imin, Ib, Imax; settling; gate voltage
    foreach c {tt ss ff} {
        foreach {tag I} [list min $Imin b $Ib max $Imax] {
            dict set r c $c $tag [scaled $D $c nl$Lpick $I $W]
        }
        set pm [dict get $r c $c min]
        set Ctot [expr {$C + 2 * [dict get $r c $c b cgg]}]
        dict set r c $c Ctot $Ctot
        dict set r c $c t1 [tsettle $Ctot [dict get $pm gm] $gam]
        dict set r c $c g47 [eq45 $T $N [expr {$Ctot / [dict get $pm gm]}]]
    }
    # switch: Ron <= tau/10 / C -> Ron <= 1/(10 g2); scale the measured W
    # VCM: the highest candidate whose switch needs W <= 10 um (a choice:
    # keeps the switch charge and clock load small)
    lassign [sw_geom] sw0 swl
    set ronmax [expr {1.0 / (10 * [dict get $r g2_d])}]
    set swt {}; set vpick ""
    foreach v [lsort -real [dict keys [dict get $D ss sw]]] {
        set sw [dict get $D ss sw $v]
        set ron0 [expr {1.0 / [dict get $sw gds]}]
        set sww [expr {max(0.42, ceil($sw0 * $ron0 / $ronmax * 10) / 10.0)}]
        lappend swt [list $v $ron0 [dict get $sw vth] [expr {[vddmin] - $v - [dict get $sw vth]}] $sww]
        if {$sww <= 10} { set vpick $v }
    }
    if {$vpick eq ""} { set vpick [lindex [lsort -real [dict keys [dict get $D ss sw]]] 0] }
    dict set r swtab $swt; dict set r vcm $vpick
    set sw [dict get $D ss sw $vpick]
    set ron0 [expr {1.0 / [dict get $sw gds]}]
    set sww [expr {max(0.42, ceil($sw0 * $ron0 / $ronmax * 10) / 10.0)}]
    dict set r sw [dict create W0 $sw0 L $swl ron0 $ron0 ronmax $ronmax W $sww \
        ron [expr {$ron0 * $sw0 / $sww}] vth [dict get $sw vth] \
        cox [expr {[dict get $sw cgg] / ($sw0 * $swl * 1e-12)}] cggW [expr {[dict get $sw cgg] / $sw0}] \
        vov [expr {[vddmin] - $vpick - [dict get $sw vth]}]]
    set q [expr {$sww * $swl * 1e-12 * [dict get $r sw cox] * [dict get $r sw vov] / 2}]
    dict set r sw Q $q
    dict set r sw dV [expr {$q / [dict get $r c ss Ctot]}]
    dict set r sw dI [expr {[dict get $r c ss b gm] * $q / [dict get $r c ss Ctot]}]
    dict set r sw RC [expr {[dict get $r sw ron] * [dict get $r c ss Ctot]}]
    # eq 4.4.a: gm >> g1 + gL + gL g1/g2 ; g1 = g2 = gm(M1,M2), gL = g3 + go,
    # g3 = g2 of the next cell (assumption), go = gds(M1)+gds(M2)+gds(bias)
    set pb [dict get $r c ss b]
    set pbias [scaled $D ss pl1 $Ib [expr {[dict get [at_gmid $D ss pl1 10] W] * $Ib / [dict get [at_gmid $D ss pl1 10] id]}]]
    dict set r pbias $pbias
    set g2 [dict get $pb gm]; set g1 $g2
    set go [expr {2 * [dict get $pb gds] + [dict get $pbias gds]}]
    set gL [expr {$g2 + $go}]
    dict set r g1 $g1; dict set r go $go; dict set r gL $gL
    dict set r gsum [expr {$g1 + $gL + $gL * $g1 / $g2}]
    dict set r gm_oa [expr {10 * [dict get $r gsum]}]
    # GBW: design step 10 g2/C (rad/s) -> Hz
    set w0 [expr {[dict get $r c ss min gm] / [dict get $r c ss Ctot]}]
    dict set r w0 $w0
    dict set r gbw_rule [expr {10 * [dict get $r g2_d] / $C / (2 * [pi])}]
    # settling with one op-amp pole 2 pi GBW in the loop: GBW needed for tlim
    set lo 1e6; set hi 1e10
    if {[settle2 $w0 [expr {2 * [pi] * $hi}] $gam] > $tl} { set gneed inf } else {
        for {set i 0} {$i < 40} {incr i} {
            set m [expr {sqrt($lo * $hi)}]
            if {[settle2 $w0 [expr {2 * [pi] * $m}] $gam] <= $tl} { set hi $m } else { set lo $m }
        }
        set gneed $hi
    }
    dict set r gbw_need $gneed
    set gspec [expr {[limv opamp_gbw_mhz] * 1e6}]
    dict set r gbw_spec $gspec
    dict set r t1_gbw [settle2 $w0 [expr {2 * [pi] * $gspec}] $gam]
    # THD at 1 MHz from the signal-dependent settling error (ss 85 C)
    dict set r thd [sh_thd $D $r ss 1e6]
    # kT/C
    foreach t {27 85} { dict set r ktc $t [ktc $C $t] }
    # supply ripple -> differential spur (bias source gds, 10 % gds mismatch assumed)
    dict set r ripple 0.1
    dict set r gdsmis 0.10
    dict set r ir [expr {[dict get $pbias gds] * 0.1}]
    dict set r spur [db [expr {[dict get $r ir] * 0.10 / $Ifs}]]
    # headroom at VDDmin: gate of M1/M2 at Imax (ss) + op-amp output pfet vdsat
    dict set r vgmax [dict get $r c ss max vgs]
    dict set r vgmax_ff [dict get $r c ff max vgs]
    return $r
}
# THD of the differential held output from the settling error eps(i) per side
proc ksc::hand::sh_thd {D r c fin} {
    set T [dict get $r T]; set N [dict get $r N]; set Ib [dict get $r Ib]; set A [dict get $r Ifs]
    set W [dict get $r W]; set L [dict get $r L]
    set Ctot [dict get $r c $c Ctot]
    set M [expr {int(round(1.0 / ($fin * $T)))}]
    set yp 0.0; set ym 0.0; set out {}
    for {set n 0} {$n < 10 * $M} {incr n} {
        set x [expr {$A * sin(2 * [pi] * $n / $M)}]
        set ep [eq45 $T $N [expr {$Ctot / [dict get [scaled $D $c nl$L [expr {$Ib + $x}] $W] gm]}]]
        set em [eq45 $T $N [expr {$Ctot / [dict get [scaled $D $c nl$L [expr {$Ib - $x}] $W] gm]}]]
        set yp [expr {$x + ($yp - $x) * $ep}]
        set ym [expr {-$x + ($ym + $x) * $em}]
        if {$n >= 9 * $M} { lappend out [expr {($yp - $ym) / 2}] }
    }
    set p {}
    for {set h 1} {$h <= $M / 2} {incr h} {
        set re 0.0; set im 0.0
        for {set n 0} {$n < $M} {incr n} {
            set re [expr {$re + [lindex $out $n] * cos(2 * [pi] * $h * $n / $M)}]
            set im [expr {$im + [lindex $out $n] * sin(2 * [pi] * $h * $n / $M)}]
        }
        lappend p [expr {$re * $re + $im * $im}]
    }
    set hs 0.0; foreach x [lrange $p 1 end] { set hs [expr {$hs + $x}] }
    return [expr {10 * log10(max(1e-30, $hs) / [lindex $p 0])}]
}

proc ksc::hand::opamp_design {D sh} {
    set r [dict create]
    set gbw [expr {[limv opamp_gbw_mhz] * 1e6}]
    set CL 2e-12
    set pm_t [expr {[limv opamp_pm_deg] + 5.0}]
    set a_t [expr {[limv opamp_gain_db] + 6.0}]
    set ratio [expr {1.0 / tan((90.0 - $pm_t) * [pi] / 180)}]
    dict set r gbw $gbw; dict set r CL $CL; dict set r pm_t $pm_t; dict set r a_t $a_t; dict set r ratio $ratio
    # operating points (gm/Id design choices): input 12, others 10; ss 85 C
    set c ss
    set best ""
    foreach Cc {0.25e-12 0.5e-12 1e-12} {
        foreach Lin {0.35 0.5 1} {
            set pin [at_gmid $D $c pl$Lin 12]; if {$pin eq ""} continue
            foreach Lld {0.5 1 2} {
                set pld [at_gmid $D $c nl$Lld 10]; if {$pld eq ""} continue
                foreach L6 {0.15 0.25 0.5} {
                    set p6 [at_gmid $D $c nl$L6 10]; if {$p6 eq ""} continue
                    foreach L7 {0.35 0.5 1 2} {
                        set p7 [at_gmid $D $c pl$L7 10]; if {$p7 eq ""} continue
                        # signal-path devices' fT >= 3 GBW (their own poles beyond)
                        if {min([dict get $pin ft], [dict get $p6 ft]) < 3 * $gbw} continue
                        set gm1 [expr {2 * [pi] * $gbw * $Cc}]
                        set I1 [expr {$gm1 / [dict get $pin gmid]}]
                        # M7 drain cap on the output ~ 0.3 Cgg7 (assumption), Cgg7 = I2 (gm/Id)7/(2 pi fT7)
                        set k7 [expr {0.3 * [dict get $p7 gmid] / [dict get $p6 gmid] / (2 * [pi] * [dict get $p7 ft])}]
                        set den [expr {1.0 - 2 * [pi] * $ratio * $gbw * ($k7 + (1 + $CL / $Cc) / (2 * [pi] * [dict get $p6 ft]))}]
                        if {$den <= 0.05} continue
                        set gm6 [expr {2 * [pi] * $ratio * $gbw * $CL / $den}]
                        set I2 [expr {$gm6 / [dict get $p6 gmid]}]
                        set gds1 [expr {$I1 * [dict get $pin gds] / [dict get $pin id]}]
                        set gds3 [expr {$I1 * [dict get $pld gds] / [dict get $pld id]}]
                        set gds6 [expr {$I2 * [dict get $p6 gds] / [dict get $p6 id]}]
                        set gds7 [expr {$I2 * [dict get $p7 gds] / [dict get $p7 id]}]
                        set A1 [expr {$gm1 / ($gds1 + $gds3)}]
                        set A2 [expr {$gm6 / ($gds6 + $gds7)}]
                        set A [db [expr {$A1 * $A2}]]
                        if {$A < $a_t} continue
                        # fully balanced: 2 halves, CM detector branch ~ I1, bias 10 %
                        set Itot [expr {1.1 * (2 * $I1 + 2 * $I2 + $I1)}]
                        set C1 [expr {$gm6 / (2 * [pi] * [dict get $p6 ft])}]
                        set C7 [expr {$k7 * $gm6}]
                        set p2 [expr {$gm6 / (2 * [pi] * ($CL + $C7 + $C1 * (1 + $CL / $Cc)))}]
                        set pm [expr {90.0 - atan($gbw / $p2) * 180 / [pi]}]
                        set cand [dict create Gm [expr {$gm6 * $A1}] Cc $Cc Lin $Lin Lld $Lld L6 $L6 L7 $L7 gm1 $gm1 I1 $I1 gm6 $gm6 \
                            I2 $I2 A1 $A1 A2 $A2 A $A Itot $Itot C1 $C1 p2 $p2 pm $pm pin $pin p6 $p6 p7 $p7 pld $pld \
                            sr [expr {2 * $I1 / $Cc}] W1 [expr {[dict get $pin W] * $I1 / [dict get $pin id]}] \
                            W6 [expr {[dict get $p6 W] * $I2 / [dict get $p6 id]}]]
                        if {$best eq "" || $Itot < [dict get $best Itot]} { set best $cand }
                    }
                }
            }
        }
    }
    dict set r two $best
    # folded cascode: gm1 = 2 pi GBW CL; input pl (gm/Id 12), cascodes at gm/Id 10
    set fc ""
    foreach Lin {0.35 0.5 1} {
        set pin [at_gmid $D $c pl$Lin 12]
        foreach Lc {0.15 0.25 0.5} {
            set pcn [at_gmid $D $c nl$Lc 10]
            foreach Lcp {0.35 0.5 1} {
                set pcp [at_gmid $D $c pl$Lcp 10]
                foreach Ls {0.5 1 2} {
                    set psn [at_gmid $D $c nl$Ls 10]; set psp [at_gmid $D $c pl$Ls 10]
                    if {"" in [list $pin $pcn $pcp $psn $psp]} continue
                    if {min([dict get $pin ft], [dict get $pcn ft], [dict get $pcp ft]) < 3 * $gbw} continue
                    set gm1 [expr {2 * [pi] * $gbw * $CL}]
                    set I1 [expr {$gm1 / [dict get $pin gmid]}]
                    # per side: sink carries 2 I1 (I1 input + I1 cascode branch)
                    set g [lmap {p I} [list $pin $I1 $pcn $I1 $pcp $I1 $psn [expr {2 * $I1}] $psp $I1] {
                        expr {$I * [dict get $p gds] / [dict get $p id]}}]
                    lassign $g gin gcn gcp gsn gsp
                    set gmcn [expr {$I1 * [dict get $pcn gmid]}]; set gmcp [expr {$I1 * [dict get $pcp gmid]}]
                    set Rn [expr {$gmcn / $gcn / ($gin + $gsn)}]
                    set Rp [expr {$gmcp / $gcp / $gsp}]
                    set A [db [expr {$gm1 * $Rn * $Rp / ($Rn + $Rp)}]]
                    # non-dominant pole at the folding node: gm_cn / (Cgg_cn + Cgg_in + Cgg_sn)
                    set Cf [expr {$gmcn / (2 * [pi] * [dict get $pcn ft]) + $gm1 / (2 * [pi] * [dict get $pin ft]) \
                                  + 2 * $I1 * [dict get $psn gmid] / (2 * [pi] * [dict get $psn ft])}]
                    set pnd [expr {$gmcn / (2 * [pi] * $Cf)}]
                    set pm [expr {90.0 - atan($gbw / $pnd) * 180 / [pi]}]
                    set Itot [expr {1.1 * (4 * $I1 + $I1)}]
                    set swing [expr {[vddmin] - 2 * [dict get $psn vdsat] - 2 * [dict get $pcp vdsat]}]
                    if {$A < $a_t || $pm < $pm_t} continue
                    set cand [dict create Gm $gm1 Lin $Lin Lc $Lc Lcp $Lcp Ls $Ls gm1 $gm1 I1 $I1 A $A pnd $pnd pm $pm \
                        Itot $Itot lo [expr {2 * [dict get $psn vdsat]}] hi [expr {[vddmin] - 2 * [dict get $pcp vdsat]}] swing $swing]
                    if {$fc eq "" || $Itot < [dict get $fc Itot]} { set fc $cand }
                }
            }
        }
    }
    dict set r fc $fc
    # the op-amp chosen: lowest current among those whose Gm also meets eq 4.4.a
    set need [dict get $sh gm_oa]
    set pick ""
    foreach k {two fc} {
        set o [dict get $r $k]
        if {$o eq "" || [dict get $o Gm] < $need} continue
        if {$pick eq "" || [dict get $o Itot] < [dict get $r $pick Itot]} { set pick $k }
    }
    if {$pick eq ""} { set pick [expr {$best ne "" ? "two" : "fc"}] }
    dict set r pick $pick
    # SE-to-balanced converter: single-stage OTA, GBW 10 x fclk/2 into 0.5 pF
    # (assumed load), plus class-A drive of 1.5 Ifs per side into the V/I R
    set fc2 [expr {10 * [limv clock_mhz mid] * 1e6 / 2}]
    set gmc [expr {2 * [pi] * $fc2 * 0.5e-12}]
    set pin [at_gmid $D ss pl0.5 12]
    dict set r se [dict create gbw $fc2 gm $gmc I [expr {1.1 * (2 * $gmc / [dict get $pin gmid] + 2 * 1.5 * [Ifs])}]]
    return $r
}

proc ksc::hand::xo_design {D mm} {
    set r [dict create]
    set f [expr {[limv clock_mhz mid] * 1e6}]; set w [expr {2 * [pi] * $f}]
    set esr 60.0; set ratio [limv xo_negres_ratio]
    dict set r f $f; dict set r esr $esr; dict set r ratio $ratio
    set C0 3e-12
    dict set r C0 $C0
    set rows {}
    foreach CL {8e-12 10e-12} {
        set C1 [expr {2 * $CL}]; set C2 $C1
        set gs [expr {$ratio * $esr * $w * $w * $C1 * $C2}]
        lassign [pierce_max $w $C1 $C2 $C0] rmax gopt
        set g [pierce_gm [expr {$ratio * $esr}] $w $C1 $C2 $C0]
        lappend rows [dict create CL $CL C1 $C1 gsimple $gs rmax $rmax gopt $gopt gm $g]
    }
    dict set r cl $rows
    set gmneed 0.0
    foreach x $rows {
        set g [dict get $x gm]
        if {$g eq ""} { set gmneed inf; break }
        set gmneed [expr {max($gmneed, $g)}]
    }
    dict set r gmneed $gmneed
    # max |Rneg| vs C0 (CL 10 pF)
    set t {}
    foreach c0 {1e-12 3e-12 5e-12} {
        lappend t [list $c0 [lindex [pierce_max $w 20e-12 20e-12 $c0] 0]]
    }
    dict set r c0tab $t
    # current from measured gm/Id, ss 85 C (worst), Vgs - Vth = 0.1 V
    set opts {}
    foreach key {nl0.5 nl1 pl0.5 pl1} {
        set p [at_vov $D ss $key 0.1]
        if {$p eq ""} continue
        lappend opts [list $key $p [expr {$gmneed / [dict get $p gmid]}]]
    }
    # CMOS inverter: n and p share the current, gm = gmn + gmp
    set pn [at_vov $D ss nl0.5 0.1]; set pp [at_vov $D ss pl0.5 0.1]
    set gmid_inv [expr {[dict get $pn gmid] + [dict get $pp gmid]}]
    dict set r inv [dict create gmid $gmid_inv I [expr {$gmneed / $gmid_inv}] ft [expr {min([dict get $pn ft], [dict get $pp ft])}]]
    dict set r opts $opts
    # clock buffer: C V f of the clock load. Assumed load: 4 switches (switch
    # W from hand sh) + 0.2 pF shielded route + 0.05 pF buffer input.
    dict set r Iamp [dict get $r inv I]
    return $r
}

proc ksc::hand::mocd_design {D mm vc} {
    set r [dict create]
    set n 8
    dict set r n $n
    dict set r vcm $vc
    set mm [dict get $mm $vc]
    # sigma of Vth and of Id/Id per device and area
    foreach {k v} [mmdevices] {
        lassign $v sub w l
        set vth [lmap x [dict get $mm $k] {lindex $x 0}]
        set id  [lmap x [dict get $mm $k] {lindex $x 1}]
        set mi [mean $id]
        dict set r s $k [dict create W $w L $l sub $sub n [llength $vth] svt [stdev $vth] \
            sid [expr {[stdev $id] / $mi}] id $mi vth [mean $vth]]
    }
    # Pelgrom fit through the origin, sigma = A / sqrt(WL): single-device A
    foreach dev {nr nl} {
        set sxx 0.0; set sxv 0.0; set sxi 0.0
        foreach a {u s} {
            set e [dict get $r s ${dev}_$a]
            set x [expr {1.0 / sqrt([dict get $e W] * [dict get $e L])}]
            set sxx [expr {$sxx + $x * $x}]
            set sxv [expr {$sxv + $x * [dict get $e svt]}]
            set sxi [expr {$sxi + $x * [dict get $e sid]}]
        }
        dict set r A $dev avt [expr {$sxv / $sxx}]
        dict set r A $dev aid [expr {$sxi / $sxx}]
    }
    # ladder MC at sigma_ref; INL and DNL scale with sigma (first order)
    set sref 0.01
    set mc [ladder_mc $n $sref [ladder_runs] 12345]
    dict set r kinl [expr {[dict get $mc inl3] / $sref}]; dict set r kdnl [expr {[dict get $mc dnl3] / $sref}]
    set inlmax [limv mocd_inl_lsb]
    dict set r su_inl [expr {$inlmax / [dict get $r kinl]}]
    dict set r su_mono [expr {1.0 / [dict get $r kdnl]}]
    set su [expr {min([dict get $r su_inl], [dict get $r su_mono])}]
    dict set r sig_u $su
    # device with the lower A_Id wins
    set dev [expr {[dict get $r A nl aid] <= [dict get $r A nr aid] ? "nl" : "nr"}]
    dict set r dev $dev
    set aid [dict get $r A $dev aid]
    set area [expr {($aid / $su) ** 2}]
    # keep the chapter's aspect 6/2.5; round W up to 0.05 um
    set W [expr {ceil(sqrt($area * 6 / 2.5) * 20) / 20.0}]
    set L [expr {ceil($W * 2.5 / 6 * 20) / 20.0}]
    dict set r W $W; dict set r L $L; dict set r area $area
    set sig [expr {$aid / sqrt($W * $L)}]
    dict set r sig $sig
    dict set r inl [expr {[dict get $r kinl] * $sig}]; dict set r dnl [expr {[dict get $r kdnl] * $sig}]
    dict set r pmono [mono_yield [dict get $mc dmin] $sig]
    dict set r area_inl [expr {($aid / [dict get $r su_inl]) ** 2}]
    dict set r pmono_inl [mono_yield [dict get $mc dmin] [dict get $r su_inl]]
    dict set r mcruns [llength [dict get $mc dmin]]
    # chapter unit 6/2.5
    set sigc [expr {$aid / sqrt(6 * 2.5)}]
    dict set r sigc $sigc
    dict set r inlc [expr {[dict get $r kinl] * $sigc}]
    # first-order MSB estimate: sigma(I_MSB)/I_MSB = sigma_u/2 (two 1-unit branches)
    dict set r inl_formula [expr {3 * $sig / 2 * (1 << ($n - 1))}]
    # units: 8 sections x (2 switched + 2 horizontal) + 1 termination, 2 dividers
    dict set r units [expr {2 * (4 * $n + 1)}]
    return $r
}

proc ksc::hand::vi_design {D} {
    set r [dict create]
    set R [expr {[Vfs] / [Ifs]}]
    dict set r R $R
    set x [xhigh_param tc]
    dict set r x $x
    foreach t {-40 27 85} {
        set dt [expr {$t - [dict get $x tnom]}]
        dict set r rel $t [expr {1 + [dict get $x tc1] * $dt + [dict get $x tc2] * $dt * $dt}]
    }
    foreach t {-40 85} {
        dict set r drift $t [expr {[dict get $r rel $t] / [dict get $r rel 27] - 1}]
    }
    lassign [res_geom] w l
    dict set r w $w; dict set r l $l
    dict set r sim [dict get $D tt res]
    return $r
}

# ====================================================================
# topic reports (lists of lines)
# ====================================================================
proc ksc::hand::rep_devices {D} {
    set L {}
    lappend L "Kit devices, measured (ngspice, combined sky130.lib.spice; W = 5 um, |Vds| = VCM = [fx [vcm] 3] V, bulk = source):"
    set rows {}
    foreach c {tt ss ff} {
        foreach key [list nl0.15 nl0.5 nl1 nl2 nl4 pl0.35 pl0.5 pl1 pl2 nr0.5] {
            set p [at_gmid $D $c $key 10]
            if {$p eq ""} continue
            set e [dict get $D $c dev $key]
            lappend rows [list "$c [dict get $D $c temp]C" [dict get $e sub] [dict get $e L] [fx [dict get $p vth] 3] \
                [fx [dict get $p vgs] 3] [eng [dict get $p J] A/um] [eng [dict get $p ft] Hz] \
                [eng [expr {[dict get $p cgg] / ([dict get $p W] * [dict get $p L])}] F/um2] [num [expr {[dict get $p gm] / [dict get $p gds]}] 3]]
        }
    }
    lappend L {*}[table {corner device L/um Vth/V Vgs/V Id/W fT Cgg/WL gm/gds} $rows]
    lappend L "(all at gm/Id = 10 /V; fT = gm/(2 pi Cgg))"
    return $L
}

proc ksc::hand::rep_sh {D} {
    set r [sh_design $D]
    set T [dict get $r T]; set N [dict get $r N]; set g [dict get $r gamma]; set C [dict get $r C]
    set L {}
    lappend L "Inputs: fclk = [eng [dict get $r f] Hz] (spec clock_mhz), T = [eng $T s], N = $N phases, gamma = [expr {$g * 100}] %,"
    lappend L "        C = [eng $C F] (brief), full scale Ifs = [eng [dict get $r Ifs] A], settling limit [eng [dict get $r tlim] s] (spec sh_settle_ns)."
    lappend L ""
    lappend L "eq. 4.5: gamma = exp(-T/(N tau));  eq. 4.7: C < T g2 / (N ln(1/|gamma|))"
    set rows {}
    foreach g2 {50e-6 92.1e-6 100e-6 150e-6 200e-6 300e-6} {
        set cm [eq47 $T $N $g $g2]
        lappend rows [list [eng $g2 S] [eng $cm F] [eng [tsettle $cm $g2 $g] s] [eng [tsettle $C $g2 $g] s]]
    }
    lappend L {*}[table {g2 "Cmax (eq 4.7)" "t1% at Cmax" "t1% at 0.5 pF"} $rows]
    lappend L "eq 4.7 for 0.5 pF: g2 >= C N ln(1/gamma)/T = [eng $C F] x $N x [fx [expr {log(1 / $g)}] 3] / [eng $T s] = [eng [dict get $r g2_47] S]  (t1% = T/N = [eng [expr {$T / $N}] s])"
    lappend L "22 ns limit:       g2 >= C ln(100)/t_lim = [eng [dict get $r g2_22] S]  (tau = C/g2 = [eng [expr {$C / [dict get $r g2_22]}] s], t1% = tau ln100)"
    lappend L "design g2 = [dict get $r margin] x max(...) = [eng [dict get $r g2_d] S] at the lowest mirror current (margin for op-amp pole, switch, corners: a choice)"
    lappend L ""
    lappend L "kT/C for C = 0.5 pF: v = sqrt(k T / C); differential = sqrt(2) x"
    set rows {}
    foreach t {27 85} {
        set v [dict get $r ktc $t]
        lappend rows [list "$t C" [eng $v V] [eng [expr {sqrt(2) * $v}] V] [eng [expr {[dict get $r c ss b gm] * $v}] A]]
    }
    lappend L {*}[table {T "single-ended" "differential" "as current (x g2, ss)"} $rows]
    set v27 [dict get $r ktc 27]; set v85 [dict get $r ktc 85]
    set rep [expr {abs($v27 - 91e-6) / 91e-6 < 0.01 ? "reproduced at 27 C single-ended ([eng $v27 V])" :
                   (abs($v85 - 91e-6) / 91e-6 < 0.01 ? "reproduced at 85 C single-ended" : "not reproduced")}]
    lappend L "chapter: sqrt(kT/C) = 91 uV -> $rep; differential at 85 C is [eng [expr {sqrt(2) * $v85}] V]"
    set snr [db [expr {[dict get $r Ifs] / sqrt(2) / ([dict get $r c ss b gm] * sqrt(2) * $v85)}]]
    lappend L "kT/C-limited SNR (full-scale sine, differential, ss 85 C) = [fx $snr 1] dB"
    lappend L ""
    lappend L "Hold mirror M1/M2 (nfet_01v8_lvt): bias Ib = 2 Ifs = [eng [dict get $r Ib] A] (modulation index 0.5, a choice),"
    lappend L "  currents [eng [dict get $r Imin] A] .. [eng [dict get $r Imax] A]; g2 >= [eng [dict get $r g2_d] S] at [eng [dict get $r Imin] A] -> gm/Id = [fx [dict get $r gmid]] /V"
    lappend L "  L: largest L with fT >= 10 fclk = [eng [dict get $r ftmin] Hz] at that gm/Id, ss 85 C (chapter design step, eq 2.14):"
    set rows {}
    foreach x [dict get $r Ltab] {
        lassign $x l p q
        lappend rows [list $l [eng [dict get $q ft] Hz] [eng [dict get $p ft] Hz] [fx [dict get $p vgs] 3] \
            [expr {[dict get $p ft] >= [dict get $r ftmin] ? "yes" : "no"}]]
    }
    lappend L {*}[table {L/um "fT tt27" "fT ss85" "Vgs ss85" "fT>=10fclk"} $rows]
    lappend L "  -> L = [dict get $r L] um, W = W0 Imin/Id0 = [dict get $r W] um  (chapter: 6/5 um; fT falls with L and L = 4 um is already below 10 fclk)"
    set rows {}
    foreach c {tt ss ff} {
        set a [dict get $r c $c min]; set b [dict get $r c $c b]; set m [dict get $r c $c max]
        lappend rows [list $c [eng [dict get $a gm] S] [eng [dict get $b gm] S] [eng [dict get $m gm] S] \
            [fx [dict get $m vgs] 3] [eng [dict get $r c $c Ctot] F] [eng [dict get $r c $c t1] s] [fx [expr {[dict get $r c $c g47] * 100}] 3]%]
    }
    lappend L {*}[table {corner "g2@Imin" "g2@Ib" "g2@Imax" "Vgs@Imax/V" "C+2Cgg" "t1% (tau ln100)" "gamma@T/N"} $rows]
    lappend L ""
    set s [dict get $r sw]
    lappend L "Switch (nfet_01v8_lvt, gate VDDmin = [vddmin] V, source at VCM, bulk 0), measured at W/L = [dict get $s W0]/[dict get $s L], ss 85 C;"
    lappend L "  Ron C << tau taken as Ron <= 1/(10 g2) = [eng [dict get $s ronmax] Ohm]; VCM = highest with switch W <= 10 um (a choice):"
    set rows {}
    foreach x [dict get $r swtab] {
        lassign $x v ron vt vov w
        lappend rows [list [fx $v 3] [eng $ron Ohm] [fx $vt 3] [fx $vov 3] $w]
    }
    lappend L {*}[table {VCM/V "Ron (3/0.15)" "Vth/V" "Vgs-Vt/V" "W for Ron/um"} $rows]
    lappend L "  -> VCM = [dict get $r vcm] V: Ron = [eng [dict get $s ron0] Ohm] at 3 um, Vth (body effect) = [fx [dict get $s vth] 3] V, Vgs - Vt = [fx [dict get $s vov] 3] V"
    lappend L "  -> W = [dict get $s W] um, L = [dict get $s L] um, Ron = [eng [dict get $s ron] Ohm], Ron C = [eng [dict get $s RC] s] vs tau = [eng [expr {[dict get $r c ss Ctot] / [dict get $r c ss min gm]}] s]"
    lappend L "  charge injection Q = W L Cox (Vgs - Vt)/2, Cox = Cgg/(WL) measured = [eng [dict get $s cox] F/m2]:"
    lappend L "  Q = [eng [dict get $s Q] C], dV = Q/C = [eng [dict get $s dV] V], dI = g2 dV = [eng [dict get $s dI] A] = [fx [expr {100 * [dict get $s dI] / [dict get $r Ifs]}]] % of Ifs"
    lappend L "  (VCM-biased: signal-independent offset; common mode in the balanced pair, so it cancels to first order)"
    lappend L ""
    lappend L "Op-amp from eq 4.4.a: gm >> g1 + gL + gL g1/g2, with g1 = g2 = [eng [dict get $r g1] S] (ss, Ib), gL = g3 + go,"
    lappend L "  g3 = g2 of the next cell (assumption), go = 2 gds(M) + gds(pfet bias L=1) = [eng [dict get $r go] S]"
    lappend L "  sum = [eng [dict get $r gsum] S]; '>>' taken as 10x -> gm(op-amp) >= [eng [dict get $r gm_oa] S]  (chapter Table 4.1: 55 mA/V)"
    lappend L "  GBW by the design step 10 g2/C: 10 x [eng [dict get $r g2_d] S] / 0.5 pF / 2 pi = [eng [dict get $r gbw_rule] Hz]  (chapter used 100 MHz)"
    lappend L "  loop with one op-amp pole at 2 pi GBW: w0 = g2/C (ss, Imin) = [eng [dict get $r w0] rad/s];"
    lappend L "  t1% at GBW = [eng [dict get $r gbw_spec] Hz]: [eng [dict get $r t1_gbw] s]; GBW needed for [eng [dict get $r tlim] s]: [eng [dict get $r gbw_need] Hz]"
    lappend L ""
    lappend L "THD at 1 MHz, 20 samples/period, from the signal-dependent settling error eps(i) = exp(-T/(N C/g2(Ib +/- i))),"
    lappend L "  differential, ss 85 C (mirror and op-amp taken linear): THD = [fx [dict get $r thd] 1] dB"
    lappend L "Supply: gate of M1/M2 at Imax = [fx [dict get $r vgmax] 3] V (ss 85), [fx [dict get $r vgmax_ff] 3] V (ff -40); bias pfet vdsat = [fx [dict get $r pbias vdsat] 3] V vs VDD - VCM = [fx [expr {[vddmin] - [dict get $r vcm]}] 3] V"
    lappend L "Mirror drain at VCM = [dict get $r vcm] V: vdsat(M1/M2, Imax, ss) = [fx [dict get $r c ss max vdsat] 3] V (device sweeps were at |Vds| = [fx [vcm] 3] V)"
    lappend L "PSR: 100 mV ripple x gds(bias pfet) = [eng [dict get $r ir] A] per side, common mode; 10 % gds mismatch (assumption) -> [fx [dict get $r spur] 1] dBc of Ifs"
    lappend L "Current: 2 sides x (M1 + M2) x Ib = [eng [expr {4 * [dict get $r Ib]}] A]"
    lappend L ""
    set tss [dict get $r c ss t1]
    set t2 [dict get $r t1_gbw]
    set tl [dict get $r tlim]
    set head [expr {[vddmin] - [dict get $r vgmax]}]
    set vc [dict get $r vcm]
    set okv [expr {$head > 0.15 && [dict get $r pbias vdsat] < [vddmin] - $vc && $vc - [Vfs] > 0.1 && [dict get $s W] <= 10 && [dict get $r c ss max vdsat] < $vc}]
    lappend L [verdict supply_v $okv "at [vddmin] V the M1/M2 gate needs [fx [dict get $r vgmax] 3] V at Imax (ss) leaving [fx $head 3] V for the op-amp output; with VCM = $vc V (not VDD/2 = [fx [vcm] 3] V, where the switch has Vgs-Vt = [fx [lindex [lindex [dict get $r swtab] end] 3] 3] V) the switch is [dict get $s W] um, the bias pfet needs [fx [dict get $r pbias vdsat] 3] V < VDD-VCM and the V/I input VCM-0.25 V stays above ground" "the switch W needed at VCM = $vc V"]
    set okc [expr {max($tss, $t2) <= $tl && $tl <= $T / $N}]
    lappend L [verdict clock_mhz $okc "T/N = [eng [expr {$T / $N}] s] holds the [eng $tl s] settling with [eng [expr {$T / $N - $tl}] s] for non-overlap; ss 85 C t1% = [eng $tss s] (ideal op-amp), [eng $t2 s] with a [eng [dict get $r gbw_spec] Hz] op-amp" "[fx [expr {1e-6 / (2 * max($tss, $t2))}] 1] MHz"]
    lappend L [verdict sh_settle_ns [expr {max($tss, $t2) <= $tl}] "eq 4.7 needs g2 >= [eng [dict get $r g2_47] S] for 25 ns; the mirror sized for [eng [dict get $r g2_d] S] settles in [eng $tss s] (ss 85, C+Cgg) and [eng $t2 s] with a [eng [dict get $r gbw_spec] Hz] op-amp" "[fx [expr {max($tss, $t2) * 1e9 * 1.1}] 1] ns"]
    lappend L [verdict sh_fullscale_ua [expr {[dict get $r Imin] > 0}] "Ib = [eng [dict get $r Ib] A] keeps M1/M2 at >= [eng [dict get $r Imin] A] at +/-[eng [dict get $r Ifs] A]; g2 at the lowest current still meets the settling" "?"]
    lappend L [verdict sh_thd_db [expr {[dict get $r thd] <= [limv sh_thd_db]}] "settling-error distortion (differential, ss 85 C) is [fx [dict get $r thd] 1] dB; the square-law even order cancels in the balanced pair" "[fx [expr {ceil([dict get $r thd] + 3)}] 0] dB"]
    lappend L [verdict psr_spur_dbc [expr {[dict get $r spur] <= [limv psr_spur_dbc]}] "ripple through the bias-source gds is common mode; with 10 % gds mismatch the differential spur is [fx [dict get $r spur] 1] dBc" "[fx [expr {ceil([dict get $r spur] + 6)}] 0] dBc"]
    lappend L "" {*}[rep_trackloop $D]
    return [list $L $r]
}

proc ksc::hand::rep_opamp {D} {
    lassign [rep_sh_quiet $D] sh
    set r [opamp_design $D $sh]
    set L {}
    lappend L "Targets: GBW = [eng [dict get $r gbw] Hz] into CL = [eng [dict get $r CL] F], A0 >= [dict get $r a_t] dB (spec + 6 dB), PM >= [dict get $r pm_t] deg (spec + 5), VDD = [vddmin] V"
    lappend L "Devices at ss 85 C; gm/Id = 12 /V (input pair, pfet_01v8_lvt), 10 /V elsewhere (choices); gds from the measured gm/gds;"
    lappend L "signal-path devices fT >= 3 GBW; L searched over the measured set for the lowest current meeting A0 and PM"
    lappend L ""
    set t [dict get $r two]
    lappend L "Two-stage Miller, per half (nulling resistor Rz = 1/gm6 moves the zero away):"
    if {$t eq ""} {
        lappend L "  no combination of the measured L meets gain and PM"
    } else {
        lappend L "  gm1 = 2 pi GBW Cc = 2 pi x [eng [dict get $r gbw] Hz] x [eng [dict get $t Cc] F] = [eng [dict get $t gm1] S]   (chapter: gmI = 315 uA/V at Cc = 0.5 pF)"
        lappend L "  PM = 90 - atan(GBW/p2) -> p2/GBW = 1/tan(90 - [dict get $r pm_t]) = [fx [dict get $r ratio]]   (chapter: P2/GB = 5)"
        lappend L "  p2 = gm6 / (CL + C7 + C1 (1 + CL/Cc)), C1 = Cgg6 = gm6/(2 pi fT6), C7 = 0.3 Cgg7 (assumption) -> gm6 = [eng [dict get $t gm6] S]  (chapter: gmII = 6.3 mA/V at P2/GB = 5)"
        set rows [list \
            [list M1,2 "pfet_01v8_lvt" [dict get $t Lin] [fx [dict get $t W1] 1] [eng [dict get $t I1] A] [eng [dict get $t gm1] S] [eng [dict get [dict get $t pin] ft] Hz]] \
            [list M3,4 "nfet_01v8_lvt" [dict get $t Lld] - [eng [dict get $t I1] A] - [eng [dict get [dict get $t pld] ft] Hz]] \
            [list M6 "nfet_01v8_lvt" [dict get $t L6] [fx [dict get $t W6] 1] [eng [dict get $t I2] A] [eng [dict get $t gm6] S] [eng [dict get [dict get $t p6] ft] Hz]] \
            [list M7 "pfet_01v8_lvt" [dict get $t L7] - [eng [dict get $t I2] A] - [eng [dict get [dict get $t p7] ft] Hz]]]
        lappend L {*}[table {device type L/um W/um Id gm fT} $rows]
        lappend L "  A0 = gm1/(gds1+gds3) x gm6/(gds6+gds7) = [fx [dict get $t A1] 1] x [fx [dict get $t A2] 1] = [fx [dict get $t A] 1] dB"
        lappend L "  p2 = [eng [dict get $t p2] Hz], PM = [fx [dict get $t pm] 1] deg, slew 2 I1/Cc = [eng [dict get $t sr] V/s]"
        lappend L "  current: 1.1 x (2 I1 + 2 I2 + I1 for the M3-M4 CM detector) = [eng [dict get $t Itot] A]"
        lappend L "  short-circuit transconductance Gm = gm6 A1 = [eng [dict get $t Gm] S] vs eq 4.4.a need [eng [dict get $sh gm_oa] S] (chapter Gm(OTA) = 55 mA/V)"
    }
    lappend L ""
    set f [dict get $r fc]
    lappend L "Folded cascode, per half: gm1 = 2 pi GBW CL = [eng [expr {2 * [pi] * [dict get $r gbw] * [dict get $r CL]}] S]"
    if {$f eq ""} {
        lappend L "  no combination of the measured L meets gain and PM"
    } else {
        lappend L "  L: input [dict get $f Lin], n-cascode [dict get $f Lc], p-cascode [dict get $f Lcp], sources [dict get $f Ls] um; I1 = [eng [dict get $f I1] A]"
        lappend L "  Gm = gm1 = [eng [dict get $f Gm] S] vs eq 4.4.a need [eng [dict get $sh gm_oa] S]"
        lappend L "  A0 = gm1 (Rn || Rp) = [fx [dict get $f A] 1] dB; folding-node pole [eng [dict get $f pnd] Hz] -> PM = [fx [dict get $f pm] 1] deg"
        lappend L "  output range [fx [dict get $f lo] 3] .. [fx [dict get $f hi] 3] V at [vddmin] V; current 1.1 x (4 I1 + I1 CM) = [eng [dict get $f Itot] A]"
    }
    set pick [dict get $r pick]
    set o [dict get $r $pick]
    lappend L "  -> chosen: [expr {$pick eq "two" ? "two-stage Miller" : "folded cascode"}] (lowest current whose Gm meets eq 4.4.a), [eng [dict get $o Itot] A]"
    lappend L ""
    # budget
    set x [xo_design $D {}]
    set Ish [expr {4 * [dict get $sh Ib]}]
    set Ioa [dict get $o Itot]
    set Ise [dict get $r se I]
    set Ixo [xo_total $D $x $sh]
    set tot [expr {$Ish + $Ioa + $Ise + $Ixo}]
    set budget [expr {[limv total_current_ma] * 1e-3}]
    set rows [list [list "S/H mirrors (4 x Ib)" [eng $Ish A]] [list "S/H op-amp" [eng $Ioa A]] \
        [list "SE-to-balanced converter: OTA gm = 2 pi [eng [dict get $r se gbw] Hz] x 0.5 pF, + 2 x 1.5 Ifs drive" [eng $Ise A]] \
        [list "crystal amplifier + clock buffer (hand xo)" [eng $Ixo A]] [list "V/I and MOCD (signal current, from the input)" "0 A"] \
        [list total [eng $tot A]] [list "budget (spec total_current_ma)" [eng $budget A]]]
    lappend L "Chip current budget at VDDmin:"
    lappend L {*}[table {block current} $rows]
    lappend L ""
    set gn [dict get $sh gbw_need]
    set okA [expr {$o ne "" && [dict get $o A] >= [limv opamp_gain_db] && [dict get $o Gm] >= [dict get $sh gm_oa]}]
    lappend L [verdict opamp_gain_db $okA "the chosen op-amp reaches [fx [dict get $o A] 1] dB at ss 85 C with measured gm/gds and Gm = [eng [dict get $o Gm] S] >= [eng [dict get $sh gm_oa] S] asked by eq 4.4.a" "[fx [expr {floor([dict get $o A])}] 0] dB"]
    set okg [expr {$gn <= [dict get $r gbw]}]
    lappend L [verdict opamp_gbw_mhz $okg "with one op-amp pole in the S/H loop the 22 ns settling needs GBW >= [eng $gn Hz] (ss 85 C); the design-step 10 g2/C would ask [eng [dict get $sh gbw_rule] Hz], which the 2nd-order settling does not need" "[fx [expr {ceil($gn / 1e7) * 10}] 0] MHz"]
    lappend L [verdict opamp_pm_deg [expr {[dict get $o pm] >= [limv opamp_pm_deg]}] "p2 = [eng [dict get $o [expr {$pick eq "two" ? "p2" : "pnd"}]] Hz] gives PM = [fx [dict get $o pm] 1] deg for the chosen op-amp" "50 deg"]
    lappend L [verdict total_current_ma [expr {$tot <= $budget}] "the hand sum is [eng $tot A] at [vddmin] V" "[fx [expr {ceil($tot * 1e4 * 1.1) / 10.0}] 1] mA"]
    return [list $L $r]
}
proc ksc::hand::rep_sh_quiet {D} { return [list [sh_design $D]] }
# amplifier current at CL 10 pF + clock buffer C V f
proc ksc::hand::xo_total {D x sh} {
    set cgg_sw [expr {[dict get $sh sw cggW] * [dict get $sh sw W]}]
    set Cclk [expr {4 * $cgg_sw + 0.2e-12 + 0.05e-12}]
    return [expr {[dict get $x Iamp] + $Cclk * [limv supply_v hi] * [dict get $x f]}]
}

proc ksc::hand::rep_xo {D} {
    set sh [sh_design $D]
    set x [xo_design $D {}]
    set w [expr {2 * [pi] * [dict get $x f]}]
    set L {}
    lappend L "Crystal: f = [eng [dict get $x f] Hz] AT-cut; ESR = [eng [dict get $x esr] Ohm] worst case, CL = 8-10 pF, C0 = [eng [dict get $x C0] F]:"
    lappend L "  PLACEHOLDER values until the crystal fixture lands in tests/fixtures/. C1 = C2 = 2 CL (pad and gate caps included)."
    lappend L "Pierce: Rneg = -gm/(w^2 C1 C2) without C0; with C0 the network Za = 1/(jwC1) + 1/(jwC2) - gm/(w^2 C1 C2) is shunted by C0"
    set rows {}
    foreach c [dict get $x cl] {
        lappend rows [list [eng [dict get $c CL] F] [eng [dict get $c C1] F] [eng [dict get $c gsimple] S] \
            [expr {[dict get $c gm] eq "" ? "none" : [eng [dict get $c gm] S]}] [eng [dict get $c rmax] Ohm] [eng [dict get $c gopt] S] \
            [fx [expr {[dict get $c rmax] / [dict get $x esr]}] 1]]
    }
    lappend L {*}[table {CL C1=C2 "gm(3xESR) no C0" "gm(3xESR) with C0" "max|Rneg|" "at gm" "max/ESR"} $rows]
    set rows {}
    foreach c [dict get $x c0tab] { lappend rows [list [eng [lindex $c 0] F] [eng [lindex $c 1] Ohm]] }
    lappend L "max |Rneg| against C0 (CL = 10 pF):"
    lappend L {*}[table {C0 "max|Rneg|"} $rows]
    lappend L "gm needed (worst CL) = [eng [dict get $x gmneed] S]; current = gm / (gm/Id), measured at Vgs - Vth = 0.1 V, ss 85 C:"
    set rows {}
    foreach o [dict get $x opts] {
        lassign $o key p I
        lappend rows [list [dict get $D ss dev $key sub] [dict get $p L] [fx [dict get $p gmid] 1] [eng [dict get $p ft] Hz] [eng $I A]]
    }
    set inv [dict get $x inv]
    lappend rows [list "CMOS inverter (nl0.5 + pl0.5)" 0.5 [fx [dict get $inv gmid] 1] [eng [dict get $inv ft] Hz] [eng [dict get $inv I] A]]
    lappend L {*}[table {device L/um gm/Id fT "I for gm"} $rows]
    set Itot [xo_total $D $x $sh]
    set cgg_sw [expr {[dict get $sh sw cggW] * [dict get $sh sw W]}]
    lappend L "Clock buffer: C V f with C = 4 switches x [eng $cgg_sw F] + 0.2 pF route + 0.05 pF buffer (assumption) at [limv supply_v hi] V"
    lappend L "Total: inverter amplifier + buffer = [eng $Itot A]"
    # duty from the squaring inverter's threshold offset; A(Vth) measured (mm run)
    set avt [dict get [avt_fit [dict get $D mm [dict get $sh vcm]]] nl]
    set amp 0.3
    set tol [expr {([limv xo_duty_pct hi] - [limv xo_duty_pct lo]) / 2.0}]
    set d0 [expr {asin(min(1.0, 3 * sqrt(2) * $avt / sqrt(1.0 * 0.15) / $amp)) / [pi] * 100}]
    set smax [expr {$amp * sin([pi] * $tol / 2 / 100) / 3}]
    set Lq 0.5
    set WLq [expr {(sqrt(2) * $avt / $smax) ** 2}]
    set Wq [expr {max(0.42, ceil($WLq / $Lq * 10) / 10.0)}]
    set sv [expr {sqrt(2) * $avt / sqrt($Wq * $Lq)}]
    set dduty [expr {asin(min(1.0, 3 * $sv / $amp)) / [pi] * 100}]
    set cin [expr {2 * $Wq * $Lq * 1e-12 * [dict get $sh sw cox]}]
    lappend L "Duty: self-biased squaring inverter; threshold offset sigma(Vm) ~ sqrt(2) A(Vth)/sqrt(WL), A(Vth) nfet_01v8_lvt = [fx [expr {$avt * 1e3}] 2] mV.um measured"
    lappend L "  (pfet assumed to match as well); amplitude at its input 0.3 V peak (placeholder); duty error = asin(3 sigma/A)/pi"
    lappend L "  minimum 1/0.15 um: [fx $d0 2] %; for half the tolerance ([fx [expr {$tol / 2}] 2] %): WL >= [fx $WLq 2] um2 -> W/L = $Wq/$Lq um,"
    lappend L "  sigma(Vm) = [eng $sv V], duty error [fx $dduty 2] %, input cap ~ [eng $cin F] (added to C1)"
    lappend L ""
    set g [dict get $x gmneed]
    set cl10 [lindex [dict get $x cl] end]
    lappend L [verdict xo_negres_ratio [expr {$g ne "inf" && [dict get $cl10 rmax] >= [dict get $x ratio] * [dict get $x esr]}] "with C0 = 3 pF the largest |Rneg| is [eng [dict get $cl10 rmax] Ohm] = [fx [expr {[dict get $cl10 rmax] / [dict get $x esr]}] 1] x ESR at CL 10 pF, and 3x ESR needs gm = [eng $g S], reached at [eng [dict get $x inv I] A]" "[fx [expr {floor([dict get $cl10 rmax] / [dict get $x esr])}] 0] x"]
    lappend L [verdict xo_current_ua [expr {$Itot <= [limv xo_current_ua] * 1e-6}] "inverter amplifier ([eng [dict get $inv I] A]) plus the clock buffer sum to [eng $Itot A] at ss 85 C" "[fx [expr {ceil($Itot * 1.2e6 / 10) * 10}] 0] uA"]
    lappend L [verdict xo_duty_pct [expr {$dduty <= $tol}] "a $Wq/$Lq um squaring inverter holds the 3 sigma duty error to [fx $dduty 2] % at 0.3 V amplitude (placeholder); minimum size would give [fx $d0 2] %" "50 +/- [fx [expr {ceil($dduty + 1)}] 0] %"]
    return [list $L $x]
}
# A(Vth) per device family from the mismatch run at one VCM
proc ksc::hand::avt_fit {mm} {
    set out {}
    foreach dev {nr nl} {
        set sxx 0.0; set sxv 0.0
        foreach a {u s} {
            lassign [dict get [mmdevices] ${dev}_$a] sub w l
            set svt [stdev [lmap x [dict get $mm ${dev}_$a] {lindex $x 0}]]
            set xx [expr {1.0 / sqrt($w * $l)}]
            set sxx [expr {$sxx + $xx * $xx}]; set sxv [expr {$sxv + $xx * $svt}]
        }
        dict set out $dev [expr {$sxv / $sxx}]
    }
    return $out
}

proc ksc::hand::rep_mocd {D} {
    set sh [sh_design $D]
    set vc [dict get $sh vcm]
    set r [mocd_design $D [dict get $D mm] $vc]
    set L {}
    lappend L "Mismatch Monte Carlo: .lib tt_mm, 27 C, setseed [mmseed] then mc_source per run, [mmruns] runs x [mmcopies] copies;"
    lappend L "gate VDDmin = [vddmin] V, source VCM = $vc V (hand sh), bulk 0, Vds = 25 mV (a MOCD unit between virtual grounds)"
    set rows {}
    foreach k {nr_u nr_s nl_u nl_s} {
        set e [dict get $r s $k]
        lappend rows [list [dict get $e sub] "[dict get $e W]/[dict get $e L]" [dict get $e n] [fx [dict get $e vth] 3] [eng [dict get $e svt] V] \
            [eng [dict get $e id] A] [fx [expr {100 * [dict get $e sid]}] 3]%]
    }
    lappend L {*}[table {device W/L/um samples "Vth/V" "sigma(Vth)" "Id" "sigma(Id)/Id"} $rows]
    lappend L "Pelgrom fit through the origin, sigma = A/sqrt(WL), two areas (single device; a pair difference is sqrt(2) x):"
    set rows {}
    foreach d {nr nl} {
        lappend rows [list [expr {$d eq "nr" ? "nfet_01v8" : "nfet_01v8_lvt"}] [fx [expr {[dict get $r A $d avt] * 1e3}] 2] \
            [fx [expr {[dict get $r A $d avt] * 1e3 * sqrt(2)}] 2] [fx [expr {[dict get $r A $d aid] * 100}] 3]]
    }
    lappend L {*}[table {device "A(Vth) mV.um" "A_VT pair mV.um" "A(Id/Id) %.um"} $rows]
    lappend L ""
    lappend L "Ladder (8-bit MOS R-2R, Bult-Geelen): vertical = ON device of the SUM/DUMP pair (1 unit), horizontal = 2 units,"
    lappend L "termination 1 unit; each unit's conductance error ~ N(0, sigma_u). Tcl Monte Carlo of the network, [dict get $r mcruns] ladders,"
    lappend L "endpoint INL, per code |mean| + 3 sigma, max over codes:  INL_3s = [fx [dict get $r kinl] 1] x sigma_u"
    lappend L "lowest DNL, per code mean - 3 sigma, max over codes:      -DNL_3s = [fx [dict get $r kdnl] 1] x sigma_u"
    lappend L "  (first-order check: MSB error sigma_u/2 x 2^7 LSB -> 3 sigma INL = 192 sigma_u)"
    lappend L "INL <= [limv mocd_inl_lsb] LSB at 3 sigma -> sigma_u <= [fx [expr {100 * [dict get $r su_inl]}] 3] %  (monotonic yield then [fx [expr {100 * [dict get $r pmono_inl]}] 1] %)"
    lappend L "DNL > -1 LSB at 3 sigma (monotonic) -> sigma_u <= [fx [expr {100 * [dict get $r su_mono]}] 3] %"
    set dev [dict get $r dev]
    set dn [expr {$dev eq "nr" ? "nfet_01v8" : "nfet_01v8_lvt"}]
    lappend L "unit device: $dn (lower A(Id/Id) at this bias); WL >= (A/sigma_u)^2 = [fx [dict get $r area] 1] um2 (INL alone: [fx [dict get $r area_inl] 1] um2)"
    lappend L "  -> W/L = [dict get $r W]/[dict get $r L] um (chapter aspect 6/2.5), sigma_u = [fx [expr {100 * [dict get $r sig]}] 3] %:"
    lappend L "     INL_3s = [fx [dict get $r inl] 2] LSB, DNL_3s = -[fx [dict get $r dnl] 2] LSB, monotonic in [fx [expr {100 * [dict get $r pmono]}] 1] % of MC ladders"
    lappend L "chapter unit 6/2.5 um: sigma_u = [fx [expr {100 * [dict get $r sigc]}] 3] % -> INL_3s = [fx [dict get $r inlc] 2] LSB"
    set au [expr {[dict get $r units] * [dict get $r W] * [dict get $r L]}]
    set fp [expr {[dict get $r units] * ([dict get $r W] + 0.6) * ([dict get $r L] + 1.2) * 1.5}]
    lappend L "units: 2 dividers x (8 x 4 + 1) = [dict get $r units]; gate area [fx $au 0] um2;"
    lappend L "  footprint (W + 0.6)(L + 1.2) x 1.5 per unit (diffusion, spacing, routing: assumption) = [fx $fp 0] um2"
    lappend L ""
    set cap [dict get $D tt cap]
    set side [mim_side]
    set capA [expr {2 * $side ** 2}]
    set op [opamp_design $D $sh]
    set o [dict get $op [dict get $op pick]]
    set ccA [expr {[dict exists $o Cc] ? 4 * [dict get $o Cc] / ($cap / $side ** 2) : 0}]
    set rows [list [list "hold caps: 2 x cap_mim_m3_1 $side um square, measured [eng $cap F] each" [fx $capA 0]] \
        [list "Miller caps 4 x Cc at the same density" [fx $ccA 0]] [list "MOCD units (footprint above)" [fx $fp 0]] \
        [list "op-amps, mirrors, switches, xo, V/I, bias, guard rings (allowance, assumption)" 20000]]
    set tot 0.0; foreach x $rows { set tot [expr {$tot + [lindex $x 1]}] }
    lappend rows [list "total" [fx $tot 0]]
    lappend L "Area estimate (um2):"
    lappend L {*}[table {item area} $rows]
    lappend L ""
    lappend L [verdict mocd_inl_lsb [expr {[dict get $r inl] <= [limv mocd_inl_lsb]}] "a [dict get $r W]/[dict get $r L] um $dn unit (A(Id/Id) = [fx [expr {[dict get $r A $dev aid] * 100}] 2] %.um measured) gives 3 sigma INL [fx [dict get $r inl] 2] LSB; the chapter's 6/2.5 would give [fx [dict get $r inlc] 2] LSB" "[fx [expr {ceil([dict get $r inl] * 10) / 10.0}] 1] LSB"]
    lappend L [verdict mocd_monotonic [expr {[dict get $r pmono] >= 0.99}] "the unit is sized for 3 sigma DNL > -1 LSB ([fx [dict get $r kdnl] 0] sigma_u), which needs [fx [expr {[dict get $r area] / [dict get $r area_inl]}] 2] x the INL-only area; [fx [expr {100 * [dict get $r pmono]}] 1] % of MC ladders are monotonic" "monotonic in MC >= [fx [expr {floor(100 * [dict get $r pmono])}] 0] %"]
    lappend L [verdict area_mm2 [expr {$tot * 1e-6 <= [limv area_mm2]}] "hand estimate [fx [expr {$tot * 1e-6}] 3] mm2 of which the MOCD units are [fx [expr {$fp * 1e-6}] 3] mm2" "[fx [expr {ceil($tot * 1.2e-4) / 100.0}] 2] mm2"]
    return [list $L $r]
}

proc ksc::hand::rep_vi {D} {
    set r [vi_design $D]
    set sh [sh_design $D]
    set x [dict get $r x]
    set R [dict get $r R]
    set L {}
    lappend L "R = Vfs/Ifs = [Vfs] V / [eng [Ifs] A] = [eng $R Ohm] per side (res_xhigh_po, w = [dict get $r w] um, l = [dict get $r l] um from rs = [dict get $x rs] ohm/sq)"
    set C [dict get $sh C]; set g2 [dict get $sh c ss b gm]
    set rows {}
    foreach t {27 85} {
        set kT [expr {[kB] * ($t + 273.15)}]
        set in [expr {sqrt(4 * $kT / $R)}]
        set enbw [expr {$g2 / (4 * $C)}]
        set iR [expr {$in * sqrt($enbw)}]
        set ikt [expr {$g2 * sqrt($kT / $C)}]
        lappend rows [list "$t C" [eng $in A/rtHz] [eng $enbw Hz] [eng $iR A] [eng $ikt A] [fx [expr {$iR / $ikt}] 2]]
    }
    lappend L "Thermal noise of R, 4kT/R, sampled through the hold loop (ENBW = g2/(4C), g2 = [eng $g2 S] ss Ib) vs kT/C as current (g2 sqrt(kT/C)):"
    lappend L {*}[table {T "sqrt(4kT/R)" ENBW "R noise rms" "kT/C rms" ratio} $rows]
    lappend L "  ratio = sqrt(1/(R g2)): per side; both sides add in power, as does kT/C"
    lappend L ""
    lappend L "Drift: kit resbody tc1 = [dict get $x a] [dict get $x sign] [dict get $x b] x rs = [format %.4g [dict get $x tc1]] /K, tc2 = [dict get $x tc2] /K^2, tnom = [dict get $x tnom] C"
    lappend L "  (read from models_resistors.spice and parameters_res_nom.spice; heads: tc1 = [dict get $x htc1], tc2 = [dict get $x htc2], not counted)"
    set rows {}
    foreach t {-40 27 85} {
        set rr [expr {[dict get $r rel $t] / [dict get $r rel 27]}]
        set sim [expr {[dict exists $r sim $t] ? [eng [dict get $r sim $t] Ohm 4] : "-"}]
        lappend rows [list "$t C" [fx [expr {100 * ($rr - 1)}] 2]% [eng [expr {$R * $rr}] Ohm] [eng [expr {[Vfs] / ($R * $rr)}] A] $sim]
    }
    lappend L {*}[table {T "dR/R (model tc)" R "I at 0.25 V" "R ngspice tt"} $rows]
    set s [dict get $r sim]
    set sd [expr {([dict get $s 85] - [dict get $s -40]) / [dict get $s 27] * 100}]
    lappend L "  ngspice moves R by [fx $sd 3] % from -40 to 85 C: the body resistor's value is an expression, and its model tc1/tc2 do not"
    lappend L "  take effect in this ngspice run; the simulated drift understates the model file's, so V/I limits follow the tc arithmetic above"
    lappend L ""
    set i85 [expr {[Vfs] / ($R * [dict get $r rel 85] / [dict get $r rel 27])}]
    set im40 [expr {[Vfs] / ($R * [dict get $r rel -40] / [dict get $r rel 27])}]
    set imin [expr {[dict get $sh Ib] - $i85}]
    set p [scaled $D ss nl[dict get $sh L] $imin [dict get $sh W]]
    set t85 [tsettle [dict get $sh c ss Ctot] [dict get $p gm] [dict get $sh gamma]]
    set t85b [settle2 [expr {[dict get $p gm] / [dict get $sh c ss Ctot]}] [expr {2 * [pi] * [dict get $sh gbw_spec]}] [dict get $sh gamma]]
    set ibneed [expr {[dict get $sh Ib] + $i85 - [Ifs]}]
    lappend L "At 85 C the full-scale input 0.25 V drives [eng $i85 A]: M1/M2 then go down to Ib - I = [eng $imin A], g2 = [eng [dict get $p gm] S] (ss),"
    lappend L "  t1% = [eng $t85 s] (ideal op-amp), [eng $t85b s] with the [eng [dict get $sh gbw_spec] Hz] op-amp, against [eng [dict get $sh tlim] s];"
    lappend L "  keeping the designed lowest current needs Ib >= [eng $ibneed A] or a V/I input of [fx [expr {[Vfs] * [Ifs] / $i85}] 3] V at 85 C; at -40 C 0.25 V drives only [eng $im40 A]"
    set ok [expr {$t85b <= [dict get $sh tlim]}]
    lappend L [verdict sh_fullscale_ua $ok "the S/H takes +/-[eng [Ifs] A] at its input; the V/I turns 0.25 V into [eng $im40 A] at -40 C and [eng $i85 A] at 85 C, where the mirror still settles in [eng $t85b s] with the [eng [dict get $sh gbw_spec] Hz] op-amp" ">= 20 uA with Ib >= [eng $ibneed A]"]
    return [list $L $r]
}

# ====================================================================
# track loop model (sh topic): the sample-hold's differential track loop
# (x -> SA -> va -> op-amp -> ga -> M1 -> x) as a linear half circuit of
# VCCS, R and C.  Device parameters from an ngspice operating point of
# the schematic core at each ci corner; wiring C from the C-only extracted
# netlist; ngspice solves the model (.pz, and the loop gain broken where
# sh_loop breaks it); the measured sh_loop figures are printed beside.
# ====================================================================

# The loop's nets (design input): role -> {side-a net, side-b net} in the
# sh_core subcircuit.  sw is added by the break (sh_loop's swa/swb probes:
# the switch's op-amp-side terminal moved off va/vb).
proc ksc::hand::tl_roles {} {
    return {x {inp inn} va {va vb} x1 {XOA.x1a XOA.x1b} z {XOA.za XOA.zb} g {ga gb}}
}
proc ksc::hand::tl_rolename {r} {
    return [dict get {x "x (inp)" va "va (op-amp input)" sw "sw (SA, op-amp side)" x1 "x1 (XOA.x1a)"
        z "z (XOA Rz-Cc)" g "g (ga, held gate)"} $r]
}
proc ksc::hand::tl_bench {} { return sh_loop }
proc ksc::hand::tl_breaktags {} { return {swa swb} }
# the bench around the core (sh_step at t = 0): the DUT and the V/I converter
proc ksc::hand::tl_top {} { return "Xdut inp inn outp outn clk vcm vdd 0 sh_core\nXin vcmb vcmb inp inn 0 vi" }
# BSIM4 values read per MOSFET (ngspice `show` names)
proc ksc::hand::tl_mosparams {} {
    return {id vgs vds gm gds gmbs cgg cgd cgs cgb cdg cdd cds cdb csg csd css csb cbd cbs capbd capbs cgso cgdo cgbo}
}
# gain of the ideal inverters/buffers (S, into 1/gain ohm)
proc ksc::hand::tl_ginv {} { return 1000.0 }
# poles/zeros above this (Hz) belong to the helper nodes, not to the circuit
proc ksc::hand::tl_fmax {} { return 1e12 }
# relative step of the sensitivity runs
proc ksc::hand::tl_step {} { return 0.01 }
# capacitor scales of the .pz decks (tl_deck, tl_pzpick)
proc ksc::hand::tl_kscales {} { return {1 1000} }

proc ksc::hand::tl_kind {model} {
    if {[regexp {^sky130_fd_pr__[np]fet_} $model]} { return mos }
    if {[regexp {^sky130_fd_pr__cap_mim_m[34]_[12]$} $model]} { return mim }
    if {[regexp {^sky130_fd_pr__res_x?high_po_[0-9]+p[0-9]+$} $model]} { return res }
    return ""
}
# SPICE number with scale suffix -> double ("" if not a number)
proc ksc::hand::tl_num {s} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $s -> v sfx]} { return "" }
    set m [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} [string tolower $sfx]]
    return [expr {$v * $m}]
}

# Flat element list {path nodes model params} of subcircuit TOP (own
# subcircuits expanded; paths and inner nets INST.name as Magic and
# ngspice name them).
proc ksc::hand::tl_flat {subs top {prefix ""} {map {}}} {
    set out {}
    foreach line [dict get $subs $top lines] {
        lassign [ksc::probe::split_el $line] name nodes model params
        set nn {}
        foreach n $nodes {
            if {$n eq "0"} { lappend nn 0 } elseif {[dict exists $map $n]} { lappend nn [dict get $map $n] } elseif {$prefix eq ""} { lappend nn $n } else { lappend nn $prefix.$n }
        }
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        if {[string match -nocase x* $name] && [dict exists $subs $model]} {
            set m {}
            foreach p [dict get $subs $model ports] n $nn { dict set m $p $n }
            lappend out {*}[tl_flat $subs $model $path $m]
        } else {
            lappend out [list $path $nn $model $params]
        }
    }
    return $out
}

# The circuit of the operating-point deck, flattened: dict
#   elems   {path nodes model params} of every element (ngspice names,
#           lower case; the DUT's under xdut., the V/I's under xin.),
#           the switch's op-amp-side terminal on swa_d/swb_d (the break)
#   netmap  net -> {role side} (side 1 = a, -1 = b) for the loop nets
#   blkmap  sh_core net -> bench net
proc ksc::hand::tl_circuit {} {
    set subs {}
    foreach b {sh_core opamp vi} {
        set subs [dict merge $subs [ksc::probe::parse [ksc::deck::slurp [file join [ksc::root] blocks $b $b.spice]]]]
    }
    set top [ksc::probe::parse ".subckt ksc_tltop\n[tl_top]\n.ends"]
    set subs [dict merge $subs $top]
    # sh_core's ports -> bench nets (from the Xdut line)
    set blkmap {}
    foreach l [dict get $top ksc_tltop lines] {
        lassign [ksc::probe::split_el $l] name nodes model
        if {$model eq "sh_core"} {
            foreach p [dict get $subs sh_core ports] n $nodes { dict set blkmap $p $n }
        }
    }
    # the break: sh_loop's probes, applied to the block-level flat netlist
    set dirs [ksc::probe::directives [ksc::deck::slurp [ksc::benchfile [tl_bench]]]]
    set brks {}
    foreach b [dict get $dirs breaks] { if {[lindex $b 0] in [tl_breaktags]} { lappend brks $b } }
    if {[llength $brks] != [llength [tl_breaktags]]} { ksc::die "hand: [tl_bench] has no '*@probe break' [join [tl_breaktags] /]" }
    set lines {}
    foreach e [tl_flat $subs sh_core] { lappend lines [join [concat [lindex $e 0] [lindex $e 1] [lindex $e 2] [lindex $e 3]]] }
    lassign [ksc::probe::breaks $lines $brks] lines bports
    set elems {}
    foreach l $lines {
        lassign [ksc::probe::split_el $l] path nodes model params
        set nn {}
        foreach n $nodes {
            if {[dict exists $blkmap $n]} { lappend nn [dict get $blkmap $n] } elseif {[dict exists $bports $n] || $n eq "0"} { lappend nn $n } else { lappend nn [string tolower xdut.$n] }
        }
        lappend elems [list [string tolower xdut.$path] $nn $model $params]
    }
    foreach e [tl_flat $subs ksc_tltop] {
        lassign $e path nodes model params
        if {[string match -nocase xdut.* $path]} continue
        lappend elems [list [string tolower $path] [string tolower $nodes] $model $params]
    }
    set netmap {}
    dict for {r nets} [tl_roles] {
        foreach n $nets s {1 -1} {
            set bn [expr {[dict exists $blkmap $n] ? [dict get $blkmap $n] : [string tolower xdut.$n]}]
            dict set netmap $bn [list $r $s]
        }
    }
    foreach {d -} $bports s {1 -1} { dict set netmap $d [list sw $s] }
    return [dict create elems $elems netmap $netmap blkmap $blkmap]
}
# elements with a terminal on a loop net
proc ksc::hand::tl_loopelems {elems netmap} {
    set out {}
    foreach e $elems {
        foreach n [lindex $e 1] { if {[dict exists $netmap $n]} { lappend out $e; break } }
    }
    return $out
}

# The operating-point deck of one corner for the loop elements.
proc ksc::hand::tl_opdeck {corner elems} {
    lassign [ksc::corner::parse $corner] p v t
    set echo {}; set reps {}; set i 0
    foreach e $elems {
        lassign $e path nodes model params
        switch -- [tl_kind $model] {
            mos {
                foreach q [tl_mosparams] { lappend echo "echo KSC_OP $path $q \$&@m.$path.m$model\[$q\]" }
            }
            mim { lappend echo "echo KSC_C $path c \$&@c.$path.c1\[capacitance\]" }
            res {
                lappend echo "echo KSC_C $path c0 \$&@c.$path.x0.xc0.c0\[capacitance\]" \
                             "echo KSC_C $path c1 \$&@c.$path.x0.xc1.c0\[capacitance\]"
                lassign $nodes n0 n1 sub
                incr i
                lappend reps "Era$i ra$i 0 $n0 0 1" "Erb$i rb$i 0 $n1 0 1"
                foreach {s d} {p 0.5m m -0.5m} {
                    lappend reps "Vr$s$i r$s$i rb$i dc $d" "Xr$s$i ra$i r$s$i $sub $model [join $params]"
                }
                lappend echo "let ksc_r$i = -1e-3/(i(vrp$i) - i(vrm$i))" "echo KSC_R $path \$&ksc_r$i"
            }
            default { ksc::die "hand: track loop: no small-signal rule for $model ($path on [join $nodes {, }])" }
        }
    }
    return [ksc::deck::fill [tpl tlop] [dict create LIB [ksc::deck::libline $p] ROOT [ksc::root] \
        CORNER $corner VDD $v TEMP $t TOP [tl_top] REPLICAS [join $reps \n] ECHO [join $echo \n]]]
}
# KSC_ lines of the operating-point log -> dict mos PATH Q v, cap PATH WHICH v, res PATH v
proc ksc::hand::tl_parseop {log} {
    set out [dict create mos {} cap {} res {}]
    foreach {- p q v} [regexp -all -inline -line {^KSC_OP\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $log] {
        if {[string is double -strict $v]} { dict set out mos $p $q $v }
    }
    foreach {- p q v} [regexp -all -inline -line {^KSC_C\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $log] {
        if {[string is double -strict $v]} { dict set out cap $p $q $v }
    }
    foreach {- p v} [regexp -all -inline -line {^KSC_R\s+(\S+)\s+(\S+)\s*$} $log] {
        if {[string is double -strict $v]} { dict set out res $p $v }
    }
    return $out
}

# Small-signal stamps of the loop elements from the operating point:
#   {C n1 n2 F org class}    capacitor (class mos, cap or wiring)
#   {G n1 n2 S org}          conductance
#   {VCCS o1 o2 c1 c2 S org} current o1 -> o2 (out of o1) = S (v(c1) - v(c2))
#   {CT o c F org}           transcapacitance: current out of o = s F v(c)
# A MOSFET's charge derivatives (BSIM4, intrinsic + overlap + junction)
# become capacitors: between the gate and each other terminal the gate's
# own row (cgX - cgXo), between drain and source the mean of the two rows,
# and to ground what keeps each terminal's total (cgg+cgso+cgdo+cgbo,
# cdd+cgdo+capbd, css+cgso+capbs); the rest of the drain and source rows
# (cdg - cgd: the channel charge the gate moves into the drain) is the
# transcapacitance.
proc ksc::hand::tl_stamps {elems op} {
    set st {}
    foreach e $elems {
        lassign $e path nodes model params
        set org [string toupper [regsub {^xdut\.} $path {}]]
        switch -- [tl_kind $model] {
            mos {
                if {![dict exists $op mos $path]} { ksc::die "hand: track loop: no operating point of $path" }
                set P [dict get $op mos $path]
                foreach q [tl_mosparams] {
                    if {![dict exists $P $q]} { ksc::die "hand: track loop: $path has no '$q' in the operating-point log" }
                    set $q [dict get $P $q]
                }
                lassign $nodes d g s b
                lappend st [list G $d $s $gds "$org gds"] [list VCCS $d $s $g $s $gm "$org gm"] \
                    [list VCCS $d $s $b $s $gmbs "$org gmbs"]
                set Cg [expr {$cgg + $cgso + $cgdo + $cgbo}]
                set Cd [expr {$cdd + $cgdo + $capbd}]
                set Cs [expr {$css + $cgso + $capbs}]
                set cgd_ [expr {$cgdo - $cgd}]; set cgs_ [expr {$cgso - $cgs}]; set cgb_ [expr {$cgbo - $cgb}]
                set cds_ [expr {-($cds + $csd) / 2.0}]
                set cdb_ [expr {$capbd - $cdb}]; set csb_ [expr {$capbs - $csb}]
                lappend st [list C $g $d $cgd_ "$org cgd" mos] [list C $g $s $cgs_ "$org cgs" mos] [list C $g $b $cgb_ "$org cgb" mos] \
                    [list C $d $s $cds_ "$org cds" mos] [list C $d $b $cdb_ "$org cdb" mos] [list C $s $b $csb_ "$org csb" mos] \
                    [list C $g 0 [expr {$Cg - $cgd_ - $cgs_ - $cgb_}] "$org cg rest" mos] \
                    [list C $d 0 [expr {$Cd - $cgd_ - $cds_ - $cdb_}] "$org cd rest" mos] \
                    [list C $s 0 [expr {$Cs - $cgs_ - $cds_ - $csb_}] "$org cs rest" mos] \
                    [list CT $d $g [expr {($cdg - $cgdo) + $cgd_}] "$org cdg-cgd"] \
                    [list CT $s $g [expr {($csg - $cgso) + $cgs_}] "$org csg-cgs"] \
                    [list CT $d $s [expr {$cds + $cds_}] "$org cds-csd"] \
                    [list CT $s $d [expr {$csd + $cds_}] "$org csd-cds"]
            }
            mim {
                if {![dict exists $op cap $path c]} { ksc::die "hand: track loop: no capacitance of $path" }
                lassign $nodes a b
                lappend st [list C $a $b [dict get $op cap $path c] $org cap]
            }
            res {
                foreach k {c0 c1} { if {![dict exists $op cap $path $k]} { ksc::die "hand: track loop: no parasitic $k of $path" } }
                if {![dict exists $op res $path]} { ksc::die "hand: track loop: no resistance of $path" }
                lassign $nodes a b sub
                lappend st [list G $a $b [expr {1.0 / [dict get $op res $path]}] $org] \
                    [list C $a $sub [dict get $op cap $path c0] "$org c0" cap] [list C $b $sub [dict get $op cap $path c1] "$org c1" cap]
            }
            default { ksc::die "hand: track loop: no small-signal rule for $model ($path)" }
        }
    }
    return $st
}

# ---- C-only extracted netlist: the wiring capacitors
# C elements of a netlist text -> list {n1 n2 F} (continuations joined)
proc ksc::hand::tl_wirecaps {text} {
    set out {}
    regsub -all {\n\+} $text { } text
    foreach l [split $text \n] {
        if {![regexp -nocase {^\s*C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} continue
        set f [tl_num $v]
        if {$f eq ""} { ksc::die "hand: capacitor value '$v' not understood in: $l" }
        lappend out [list $a $b $f]
    }
    return $out
}
# Sum the wiring capacitors on the loop nets.  netmap: extracted net -> {role
# side}.  -> dict NET -> {gnd F to nets that are not loop nets (DM ground),
# to {NET2 F ...} to other loop nets}; a capacitor between two loop nets is
# listed under both.
proc ksc::hand::tl_wiresum {caps netmap} {
    set out {}
    foreach n [dict keys $netmap] { dict set out $n [dict create gnd 0.0 to {}] }
    foreach c $caps {
        lassign $c a b f
        if {$a eq $b} continue
        foreach {x y} [list $a $b $b $a] {
            if {![dict exists $netmap $x]} continue
            if {[dict exists $netmap $y]} {
                set t [dict get $out $x to]
                dict set t $y [expr {([dict exists $t $y] ? [dict get $t $y] : 0.0) + $f}]
                dict set out $x to $t
            } else {
                dict set out $x gnd [expr {[dict get $out $x gnd] + $f}]
            }
        }
    }
    return $out
}
# Nets of the loop that the extraction left unnamed (a_..#): found through
# the element of the schematic that joins them to a named loop net (Rz:
# XOA.za is the far end of the res_high_po whose near end is XOA.x1a).
# schem: {path nodes model params} block-level; want: nets to find.
# -> dict schematic net -> extracted net
proc ksc::hand::tl_findnets {text schem want} {
    regsub -all {\n\+} $text { } text
    set ext {}
    foreach l [split $text \n] {
        if {[regexp -nocase {^\s*X} $l]} { lappend ext [ksc::probe::split_el [string trim $l]] }
    }
    set named {}
    foreach e $ext { foreach n [lindex $e 1] { dict set named $n 1 } }
    set out {}
    foreach w $want {
        if {[dict exists $named $w]} { dict set out $w $w; continue }
        set found {}
        set sure {}
        # an extracted element of the same model and size whose other
        # terminals are on the same named nets as the schematic's; an
        # element that several extracted ones match (four equal resistors
        # to vss) does not decide, one matched by exactly one does
        foreach e $schem {
            set mine {}
            lassign $e - nodes model params
            set i [lsearch -exact $nodes $w]
            if {$i < 0} continue
            set known {}
            foreach k [lsearch -all -exact -not $nodes $w] {
                if {[dict exists $named [lindex $nodes $k]]} { dict set known $k [lindex $nodes $k] }
            }
            if {![dict size $known]} continue
            foreach x $ext {
                lassign $x - xn0 xm xp
                if {$xm ne $model || [llength $xn0] != [llength $nodes]} continue
                set size 1
                foreach p {w l} {
                    set a [ksc::probe::pval $params $p]; set c [ksc::probe::pval $xp $p]
                    if {$a ne "" && ($c eq "" || abs([tl_num $a] - [tl_num $c]) > 1e-6 * abs([tl_num $a]))} { set size 0 }
                }
                if {!$size} continue
                # a MOSFET's drain and source come out of the extraction in either order
                set orders [list $xn0]
                if {[tl_kind $model] eq "mos"} { lappend orders [lreplace $xn0 0 2 [lindex $xn0 2] [lindex $xn0 1] [lindex $xn0 0]] }
                foreach xn $orders {
                    set ok 1
                    dict for {k K} $known { if {[lindex $xn $k] ne $K} { set ok 0 } }
                    if {$ok} { lappend mine [lindex $xn $i] }
                }
            }
            set mine [lsort -unique $mine]
            lappend found {*}$mine
            if {[llength $mine] == 1} { lappend sure {*}$mine }
        }
        set found [lsort -unique $found]
        set sure [lsort -unique $sure]
        if {[llength $sure] == 1} { set found $sure }
        if {[llength $found] != 1} {
            ksc::die "hand: track loop: net $w not found in the extracted netlist ([expr {[llength $found] ? "candidates [join $found {, }]" : "no matching element"}])"
        }
        dict set out $w [lindex $found 0]
    }
    return $out
}
# The newest C-only extracted netlist of sh_core; made by the flow if none.
proc ksc::hand::tl_pexcfile {} {
    set fs {}
    foreach pat {check_sh_core-* pexc_sh_core-*} {
        lappend fs {*}[glob -nocomplain [file join [ksc::root] build runs $pat sh_core_pexc.spice]]
    }
    if {![llength $fs]} {
        if {[info commands ::ksc::phys::netlist] eq ""} { ksc::die "physical flow not loaded (lib/ksc/phys.tcl)" }
        return [list [ksc::phys::netlist sh_core pexc] made]
    }
    set best ""; set bt -1
    foreach f $fs { if {[file mtime $f] > $bt} { set bt [file mtime $f]; set best $f } }
    return [list $best found]
}
# wiring stamps {C n1 n2 F wiring} on the bench's nets, and the per-net sums
proc ksc::hand::tl_wiring {file circ schemblk} {
    set text [ksc::deck::slurp $file]
    set blkmap [dict get $circ blkmap]
    set want {}
    dict for {r nets} [tl_roles] { lappend want {*}$nets }
    set found [tl_findnets $text $schemblk $want]
    # extracted net -> bench net
    set e2b {}
    dict for {w x} $found {
        dict set e2b $x [expr {[dict exists $blkmap $w] ? [dict get $blkmap $w] : [string tolower xdut.$w]}]
    }
    set caps [tl_wirecaps $text]
    set st {}
    foreach c $caps {
        lassign $c a b f
        set a [expr {[dict exists $e2b $a] ? [dict get $e2b $a] : "w:$a"}]
        set b [expr {[dict exists $e2b $b] ? [dict get $e2b $b] : "w:$b"}]
        lappend st [list C $a $b $f wiring wiring]
    }
    set netmap {}
    dict for {x bn} $e2b { dict set netmap $bn [dict get [dict get $circ netmap] $bn] }
    set sums [tl_wiresum [lmap s $st {lrange $s 1 3}] $netmap]
    return [dict create stamps $st sums $sums found $found ncaps [llength $caps]]
}

# ---- the differential-mode half circuit
proc ksc::hand::tl_side {netmap n} {
    if {[dict exists $netmap $n]} { return [dict get $netmap $n] }
    return {0 0}
}
proc ksc::hand::tl_add {hv key v org} {
    upvar 1 $hv H
    if {$v == 0} return
    if {![dict exists $H $key]} { dict set H $key [dict create value 0.0 org {}] }
    dict set H $key value [expr {[dict get $H $key value] + $v}]
    set o [dict get $H $key org]
    dict set o $org [expr {([dict exists $o $org] ? [dict get $o $org] : 0.0) + $v}]
    dict set H $key org $o
}
# Stamps -> half-circuit elements of the differential mode (v(side b) =
# -v(side a), every other net at AC ground): each node's KCL row is the
# mean of its side-a row and its side-b row negated, so a pair of mirror
# elements gives one element of their mean value.  Keys:
#   {C a b} {G a b}   two-terminal (b may be 0, or R~ = the inverted node R)
#   {VCCS o c}        current out of o = value v(c)
#   {CT o c}          current out of o = s value v(c)
# -> dict key -> {value v org {origin v ...}}
proc ksc::hand::tl_half {stamps netmap} {
    set H {}
    foreach st $stamps {
        set kind [lindex $st 0]
        if {$kind in {C G}} {
            lassign $st - n1 n2 y org
            lassign [tl_side $netmap $n1] r1 s1
            lassign [tl_side $netmap $n2] r2 s2
            if {$s1 == 0} { lassign [list $r2 $s2 $r1 $s1] r1 s1 r2 s2 }
            if {$s1 == 0} continue
            if {$s2 == 0} {
                tl_add H [list $kind $r1 0] [expr {$y / 2.0}] $org
            } elseif {$s1 == $s2} {
                if {$r1 ne $r2} { tl_add H [list $kind {*}[lsort [list $r1 $r2]]] [expr {$y / 2.0}] $org }
            } elseif {$r1 eq $r2} {
                tl_add H [list $kind $r1 0] [expr {2.0 * $y}] $org
            } else {
                tl_add H [list $kind $r1 $r2~] [expr {$y / 2.0}] $org
                tl_add H [list $kind $r2 $r1~] [expr {$y / 2.0}] $org
            }
            continue
        }
        if {$kind eq "VCCS"} {
            lassign $st - o1 o2 c1 c2 k org
        } elseif {$kind eq "CT"} {
            lassign $st - o1 c1 k org
            set o2 0; set c2 0
        } else {
            ksc::die "hand: unknown stamp '$kind'"
        }
        foreach o [list $o1 $o2] eo {1 -1} {
            lassign [tl_side $netmap $o] ro so
            if {$so == 0} continue
            foreach c [list $c1 $c2] ec {1 -1} {
                lassign [tl_side $netmap $c] rc sc
                if {$sc == 0} continue
                tl_add H [list $kind $ro $rc] [expr {$so * $sc * $eo * $ec * $k / 2.0}] $org
            }
        }
    }
    return $H
}
# short label of a half-circuit element
proc ksc::hand::tl_label {key} {
    lassign $key k a b
    set nb [expr {$b eq "0" ? "gnd" : ([string index $b end] eq "~" ? "(-[string range $b 0 end-1])" : $b)}]
    switch -- $k {
        C { return "C $a-$nb" }
        G { return "G $a-$nb" }
        VCCS { return [expr {$a eq $b ? "G $a (controlled)" : "gm $b->$a"}] }
        CT { return "sC $b->$a" }
    }
}
# origins of an element, per device (the first word of each origin),
# largest first: "DEV v, ..." (n at most)
proc ksc::hand::tl_orgtext {org unit {n 4}} {
    set agg {}
    dict for {o v} $org {
        set dev [lindex $o 0]
        dict set agg $dev [expr {([dict exists $agg $dev] ? [dict get $agg $dev] : 0.0) + $v}]
    }
    set l {}
    dict for {o v} $agg { lappend l [list $o [expr {abs($v)}] $v] }
    set l [lsort -real -decreasing -index 1 $l]
    set out {}
    foreach x [lrange $l 0 [expr {$n - 1}]] { lappend out "[lindex $x 0] [tl_eng [lindex $x 2] $unit]" }
    if {[llength $l] > $n} { lappend out "+[expr {[llength $l] - $n}] more" }
    return [join $out ", "]
}
# eng, with values below the atto range as plain numbers
proc ksc::hand::tl_eng {x unit} {
    if {[string is double -strict $x] && $x != 0 && abs($x) < 1e-18} { return "[format %.3g $x] $unit" }
    return [eng $x $unit]
}
# an element too small to matter (left out of the decks)
proc ksc::hand::tl_small {key v} {
    return [expr {abs($v) < ([lindex $key 0] in {C CT} ? 1e-19 : 1e-12)}]
}
# ---- the model deck
# Half-circuit elements (tl_half) -> dict text (the deck), names (deck
# element name -> {key alter value}).  mode: loop = the loop closed
# through the 0 V probe va-sw, for the loop gain at the break (AC only);
# cl = closed, sw joined to va: the response v(g) to input current at
# x (AC); rr = the hold mirror's gm (the VCCS x <- g) driven from tst
# instead of g, sw joined to va (ngspice's .pz gives wrong roots with a
# voltage source inside the loop): its return ratio -v(g)/v(tst), AC,
# .pz and its value at 1 kHz, also with each element 1 % up in turn.
# (ngspice's .pz on the closed loop gives up after one or two roots, at
# most capacitor scales: the closed-loop poles come from the return
# ratio's roots instead, tl_clpoles.)
# A transcapacitance s T v(c) out of o is a capacitor |T| from o to an
# ideal buffer of v(c) (T < 0) or inverter (T > 0) with -|T| from o to
# ground (a derivative node instead made ngspice's .pz give up).
# Elements below 1 pS / 0.1 aF are left out (listed in the deck).
# kscale multiplies every capacitor (all time constants: the roots come
# out divided by it): ngspice's .pz (Muller's method) gives up on some
# root sets at one frequency scale and finds them at another.
proc ksc::hand::tl_deck {H mode title out {kscale 1}} {
    set L {}; set names {}; set inv {}; set der {}
    set ic 0; set ir 0; set ig 0
    set rrkey {VCCS x g}
    if {$mode eq "rr" && ![dict exists $H $rrkey]} { ksc::die "hand: track loop model has no gm of the hold mirror (VCCS x <- g)" }
    set skip {}
    foreach key [lsort [dict keys $H]] {
        set v [dict get $H $key value]
        lassign $key k a b
        if {[tl_small $key $v]} { lappend skip "[tl_label $key] [format %.3g $v]"; continue }
        # node names in this deck
        set nn {}
        foreach n [list $a $b] {
            set inv_ [expr {[string index $n end] eq "~"}]
            set r [expr {$inv_ ? [string range $n 0 end-1] : $n}]
            if {$mode ne "loop" && $r eq "sw"} { set r va }
            if {$inv_} { dict set inv $r 1; lappend nn ${r}_n } else { lappend nn $r }
        }
        lassign $nn na nb
        lappend L "* [tl_label $key]: [tl_orgtext [dict get $H $key org] [dict get {C F G S VCCS S CT F} $k] 6]"
        switch -- $k {
            C { set nm C[incr ic]; set v [expr {$v * $kscale}]; lappend L "$nm $na $nb [format %.6e $v]"; dict set names $nm [list $key "alter $nm =" $v] }
            G { set nm R[incr ir]; set r [expr {1.0 / $v}]; lappend L "$nm $na $nb [format %.6e $r]"; dict set names $nm [list $key "alter $nm =" $r] }
            VCCS {
                set nm G[incr ig]
                set c [expr {$mode eq "rr" && $key eq $rrkey ? "tst" : $nb}]
                lappend L "$nm $na 0 $c 0 [format %.6e $v]"; dict set names $nm [list $key "alter @[string tolower $nm]\[gain\] =" $v]
            }
            CT {
                # s T v(c) out of o: |T| from o to v(c) (T < 0) or to -v(c)
                # (T > 0), and -|T| from o to ground
                set nm C[incr ic]; set nm2 C[incr ic]
                set r [string range $nb 0 end]
                if {$v < 0} { dict set der $r 1; set to ${r}_b } else { dict set inv $r 1; set to ${r}_n }
                set v [expr {abs($v) * $kscale}]
                lappend L "$nm $na $to [format %.6e $v]" "$nm2 $na 0 [format %.6e [expr {-$v}]]"
                dict set names $nm [list $key "alter $nm =" $v "alter $nm2 =" [expr {-$v}]]
            }
        }
    }
    if {[llength $skip]} { lappend L "* left out (below 1 pS / 0.1 aF): [join $skip {, }]" }
    set gi [tl_ginv]
    foreach n [dict keys $inv] {
        lappend L "* ${n}_n = -v($n) (ideal inverter: VCCS into [eng [expr {1.0 / $gi}] Ohm])" \
            "Gi_$n ${n}_n 0 $n 0 $gi" "Ri_$n ${n}_n 0 [expr {1.0 / $gi}]"
    }
    foreach n [dict keys $der] {
        lappend L "* ${n}_b = v($n) (ideal buffer: VCCS into [eng [expr {1.0 / $gi}] Ohm])" \
            "Gb_$n 0 ${n}_b $n 0 $gi" "Rb_$n ${n}_b 0 [expr {1.0 / $gi}]"
    }
    set S {}
    if {$mode eq "rr"} {
        set f [expr {1.0 + [tl_step]}]
        foreach nm [dict keys $names] {
            set a [lassign [dict get $names $nm] key]
            foreach {alt v} $a { lappend S "$alt [format %.9e [expr {$v * $f}]]" }
            lappend S "echo KSC_PZ $nm" "pz tst 0 g 0 cur pz" "let ksc_end = 0" "print all" \
                "ac lin 1 1e3 1e3" "let ksc_rr = -v(g)/v(tst)" "let ksc_rre = real(ksc_rr)" "let ksc_rim = imag(ksc_rr)" "print ksc_rre ksc_rim"
            foreach {alt v} $a { lappend S "$alt [format %.9e $v]" }
        }
    } else {
        set names {}
    }
    if {$kscale != 1} { set title "$title, capacitors x $kscale" }
    set text [ksc::deck::fill [tpl tloop] [dict create TITLE $title MODE $mode AC [expr {$kscale == 1}] \
        ELEMENTS [join $L \n] OUT $out SENS [join $S \n]]]
    return [dict create text $text names $names]
}
# pz results of a model log -> dict TAG -> {poles {{re im} ...} zeros {...}},
# roots multiplied by kscale (the deck's capacitor scale); rrre rrim f0:
# the return ratio at 1 kHz (f0: the frequency that is, unscaled).  ngspice's
# warning when it gives up on a root lands anywhere in the log (stderr),
# so a list is judged by tl_pzpick against the AC response instead.
proc ksc::hand::tl_parsepz {log {kscale 1}} {
    set out {}
    set tag ""
    foreach l [split $log \n] {
        if {[regexp {^KSC_PZ\s+(\S+)} $l -> t]} { set tag $t; dict set out $tag [dict create poles {} zeros {}]; continue }
        if {$tag eq ""} continue
        if {[regexp {^\s*ksc_r(re|im)\s*=\s*(\S+)\s*$} $l -> k v] && [string is double -strict $v]} {
            dict set out $tag rr$k $v
            dict set out $tag f0 [expr {1e3 * $kscale}]
        }
        if {[regexp {^\s*(pole|zero)\(\d+\)\s*=\s*(\S+?)\s*,\s*(\S+)\s*$} $l -> k re im]} {
            if {[string is double -strict $re] && [string is double -strict $im]} {
                dict update out $tag d { dict lappend d ${k}s [list [expr {$re * $kscale}] [expr {$im * $kscale}]] }
            }
        }
    }
    return $out
}
# How far the roots reproduce a response (f Hz, dB, continuous phase in
# deg): H = K prod(s - z)/prod(s - p) with K fitted at the first point;
# -> {largest |dB error| largest |phase error| in deg} (log domain: the
# helper roots reach 1e18 rad/s).
proc ksc::hand::tl_pzerr {poles zeros f db ph} {
    set mdb 0.0; set mph 0.0
    set k0 ""
    foreach x $f d $db p $ph {
        set w [expr {2 * [pi] * $x}]
        set lm 0.0; set an 0.0
        foreach {l sg} [list $zeros 1 $poles -1] {
            foreach r $l {
                lassign $r re im
                set lm [expr {$lm + $sg * log(hypot(-$re, $w - $im))}]
                set an [expr {$an + $sg * atan2($w - $im, -$re)}]
            }
        }
        set mdbv [expr {20.0 * $lm / log(10.0)}]
        set mph_ [expr {$an * 180.0 / [pi]}]
        if {$k0 eq ""} { set k0 [list [expr {$d - $mdbv}] [expr {$p - $mph_}]] }
        set ed [expr {abs($mdbv + [lindex $k0 0] - $d)}]
        set ep [expr {fmod(abs($mph_ + [lindex $k0 1] - $p), 360.0)}]
        if {$ep > 180} { set ep [expr {360.0 - $ep}] }
        set mdb [expr {max($mdb, $ed)}]; set mph [expr {max($mph, $ep)}]
    }
    return [list $mdb $mph]
}
# The .pz of one model at several capacitor scales (dict kscale -> parsed
# log) -> dict TAG -> {poles zeros scale err}: per tag the first scale
# whose roots reproduce the model's AC response (curve {f db ph}, of the
# unperturbed model: within 0.1 dB / 1 deg for the base run, 1 dB / 10 deg
# for the 1 % sensitivity runs); a tag without one is left out.
proc ksc::hand::tl_pzpick {byscale curve} {
    lassign $curve f db ph
    set out {}
    set tags {}
    dict for {k v} $byscale { lappend tags {*}[dict keys $v] }
    foreach tag [lsort -unique $tags] {
        lassign [expr {$tag eq "base" ? {0.1 1.0} : {1.0 10.0}}] tdb tph
        dict for {k v} $byscale {
            if {![dict exists $v $tag]} continue
            set a [dict get $v $tag]
            if {![llength [dict get $a poles]]} continue
            lassign [tl_pzerr [dict get $a poles] [dict get $a zeros] $f $db $ph] ed ep
            if {$ed <= $tdb && $ep <= $tph} {
                dict set out $tag [dict merge $a [dict create scale $k err [list $ed $ep]]]
                break
            }
        }
    }
    return $out
}
# Closed-loop poles from the return ratio RR = K prod(s - z)/prod(s - p)
# (roots of ngspice's .pz, rad/s; K from RR's value rr = {re im} at f0 Hz):
# the roots of prod(s - p) + K prod(s - z), by Durand-Kerner from the open
# loop's poles, in log-polar form (the helper roots reach 1e18 rad/s).
# -> list of {re im}, "" if it does not converge.
proc ksc::hand::tl_clpoles {poles zeros rr f0} {
    set w0 [expr {2 * [pi] * $f0}]
    lassign $rr rre rim
    set lk [expr {log(hypot($rre, $rim))}]; set ak [expr {atan2($rim, $rre)}]
    foreach {l sg} [list $poles 1 $zeros -1] {
        foreach r $l {
            lassign $r re im
            set lk [expr {$lk + $sg * log(hypot(-$re, $w0 - $im))}]
            set ak [expr {$ak + $sg * atan2($w0 - $im, -$re)}]
        }
    }
    set n [llength $poles]
    set s {}
    set i 0
    foreach r $poles {
        lassign $r re im
        set m [expr {hypot($re, $im)}]
        lappend s [list [expr {$re * 1.01 + 1e-3 * $m * ($i % 3 - 1)}] [expr {$im * 1.01 + 1e-2 * $m * (1 + $i % 2)}]]
        incr i
    }
    for {set it 0} {$it < 500} {incr it} {
        set big 0.0
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $s $i] x y
            # A = prod(s - p)/prod_{j != i}(s - s_j), B = K prod(s - z)/prod_{j != i}(s - s_j)
            set la 0.0; set aa 0.0; set lb $lk; set ab $ak
            foreach r $poles { lassign $r re im; set la [expr {$la + log(hypot($x - $re, $y - $im))}]; set aa [expr {$aa + atan2($y - $im, $x - $re)}] }
            foreach r $zeros { lassign $r re im; set lb [expr {$lb + log(hypot($x - $re, $y - $im))}]; set ab [expr {$ab + atan2($y - $im, $x - $re)}] }
            for {set j 0} {$j < $n} {incr j} {
                if {$j == $i} continue
                lassign [lindex $s $j] u v
                set d [expr {log(hypot($x - $u, $y - $v))}]; set e [expr {atan2($y - $v, $x - $u)}]
                set la [expr {$la - $d}]; set aa [expr {$aa - $e}]; set lb [expr {$lb - $d}]; set ab [expr {$ab - $e}]
            }
            set dx [expr {exp($la) * cos($aa) + exp($lb) * cos($ab)}]
            set dy [expr {exp($la) * sin($aa) + exp($lb) * sin($ab)}]
            lset s $i [list [expr {$x - $dx}] [expr {$y - $dy}]]
            set big [expr {max($big, hypot($dx, $dy) / max(1e-300, hypot($x, $y)))}]
        }
        if {$big < 1e-10} { return $s }
    }
    return ""
}
# sh_loop's margins of a loop gain (dB, continuous phase in deg, at f):
# phase moved by 360s so the first point lies in (-270, 90]; crossover =
# the last falling 0 dB crossing (linear in f); PM = 180 + phase there;
# GM = -dB where the phase first crosses -180 deg after the crossover
# (linear in f), or -dB at the last point if it never does (a lower
# bound).  -> dict ugf pm gm f180 t0 ("" if none)
proc ksc::hand::tl_margins {f db ph} {
    set p0 [lindex $ph 0]
    set sh 0.0
    while {$p0 + $sh > 90} { set sh [expr {$sh - 360}] }
    while {$p0 + $sh <= -270} { set sh [expr {$sh + 360}] }
    set ph [lmap x $ph {expr {$x + $sh}}]
    set ugf ""; set pm ""
    for {set i 0} {$i < [llength $f] - 1} {incr i} {
        set a [lindex $db $i]; set b [lindex $db $i+1]
        if {$a > 0 && $b <= 0} {
            set u [expr {$a == $b ? 0.0 : $a / ($a - $b)}]
            set ugf [expr {[lindex $f $i] + $u * ([lindex $f $i+1] - [lindex $f $i])}]
            set pm [expr {180.0 + [lindex $ph $i] + $u * ([lindex $ph $i+1] - [lindex $ph $i])}]
        }
    }
    set gm [expr {-[lindex $db end]}]
    set f180 ""
    if {$ugf ne ""} {
        for {set i 0} {$i < [llength $f] - 1} {incr i} {
            if {[lindex $f $i+1] < $ugf} continue
            set a [lindex $ph $i]; set b [lindex $ph $i+1]
            if {($a + 180) * ($b + 180) <= 0 && $a != $b} {
                set u [expr {($a + 180) / ($a - $b)}]
                set fx_ [expr {[lindex $f $i] + $u * ([lindex $f $i+1] - [lindex $f $i])}]
                if {$fx_ < $ugf} continue
                set f180 $fx_
                set gm [expr {-([lindex $db $i] + $u * ([lindex $db $i+1] - [lindex $db $i]))}]
                break
            }
        }
    }
    return [dict create ugf $ugf pm $pm gm $gm f180 $f180 t0 [lindex $db 0]]
}
# wrdata file (frequency, dB, phase) -> {f db ph}
proc ksc::hand::tl_readcurve {file} {
    set fh [open $file]; set lines [split [string trim [read $fh]] \n]; close $fh
    set f {}; set db {}; set ph {}
    foreach l [lrange $lines 1 end] {
        lassign $l x d p
        lappend f $x; lappend db $d; lappend ph $p
    }
    return [list $f $db $ph]
}
# Poles or zeros (rad/s) -> list of {f_Hz Q re im} for display: one line
# per conjugate pair (Q = |p|/(2|re|)), real ones (|im| <= 1e-6 |p|) with Q ""; those above
# tl_fmax dropped (the helper nodes).  -> {items dropped}
proc ksc::hand::tl_roots {l} {
    set out {}; set drop 0
    foreach p $l {
        lassign $p re im
        set w [expr {hypot($re, $im)}]
        if {$w / (2 * [pi]) > [tl_fmax]} { incr drop; continue }
        if {abs($im) <= 1e-6 * $w} { set im 0.0 }
        if {$im < 0} continue
        set q [expr {$im > 0 && $re != 0 ? $w / (2 * abs($re)) : ""}]
        lappend out [list [expr {$w / (2 * [pi])}] $q $re $im]
    }
    return [list [lsort -real -index 0 $out] $drop]
}
# Which elements move a root: relative shift per relative step of each
# element, largest first -> list of {label S}
proc ksc::hand::tl_sens {root kind pz names} {
    lassign $root - - re im
    set w [expr {hypot($re, $im)}]
    set out {}
    dict for {nm d} $names {
        if {![dict exists $pz $nm]} continue
        set best ""
        foreach q [dict get $pz $nm ${kind}s] {
            lassign $q r2 i2
            set dd [expr {hypot($r2 - $re, abs($i2) - abs($im))}]
            if {$best eq "" || $dd < $best} { set best $dd }
        }
        if {$best eq ""} continue
        lappend out [list [tl_label [lindex $d 0]] [expr {$best / $w / [tl_step]}]]
    }
    return [lsort -real -decreasing -index 1 $out]
}

# a path relative to the project root when it lies inside it
proc ksc::hand::tl_rel {f} {
    set r [ksc::root]/
    return [expr {[string first $r $f] == 0 ? [string range $f [string length $r] end] : $f}]
}
# ---- the measured figures (sh_loop): results table and the run's log
# view sch | pex.  -> dict pm gm ugf (MHz) from (text).  The crossover is
# taken from the newest sh_loop run of that view (by its netlist: *_pex.spice
# for pex) whose phase and gain margins are the table's, so the three come
# from one run.
proc ksc::hand::tl_measured {view corner} {
    set b [tl_bench]
    set tsv [file join [ksc::resultsdir] [expr {$view eq "sch" ? "$b.tsv" : "${b}_$view.tsv"}]]
    set r [dict create pm "not run" gm "not run" ugf "not run" from "[file tail $tsv]: not run"]
    if {![file exists $tsv]} { return $r }
    foreach l [lrange [split [string trim [ksc::deck::slurp $tsv]] \n] 1 end] {
        set c [split $l \t]
        if {[lindex $c 1] ne $corner} continue
        switch -- [lindex $c 0] {
            sh_loop_dm_pm_deg { dict set r pm [lindex $c 2] }
            sh_loop_dm_gm_db { dict set r gm [lindex $c 2] }
        }
    }
    if {![string is double -strict [dict get $r pm]]} {
        return [dict create pm "no row" gm "no row" ugf "no row" from "[file tail $tsv]: no $corner row"]
    }
    dict set r from [file tail $tsv]
    dict set r ugf "no matching log"
    # the crossover is printed in the run log only: the newest run of that
    # view whose PM is the table's
    set runs [glob -nocomplain [file join [ksc::root] build runs $b-* $corner ngspice.log]]
    set runs [lsort -command {apply {{a b} {expr {[file mtime $b] - [file mtime $a]}}}} $runs]
    foreach log $runs {
        set top [file dirname [file dirname $log]]
        set first [lindex [split [ksc::deck::slurp [file join $top sh_core_probed.spice]] \n] 0]
        if {![regexp {made by ksc::probe::make from (\S+)} $first -> dut]} continue
        set v [expr {[string match *_pex.spice $dut] ? "pex" : ([string match *_pexc.spice $dut] ? "pexc" : "sch")}]
        if {$v ne $view} continue
        set vals [dict get [ksc::deck::parse [ksc::deck::slurp $log]] vals]
        if {![dict exists $vals sh_loop_dm_pm_deg] || ![dict exists $vals sh_loop_dm_gm_db] || ![dict exists $vals x_dm_ugf_mhz]} continue
        set pm [lindex [dict get $vals sh_loop_dm_pm_deg] end]
        set gm [lindex [dict get $vals sh_loop_dm_gm_db] end]
        if {abs($pm - [dict get $r pm]) > 1e-4 * max(1.0, abs($pm))} continue
        if {[string is double -strict [dict get $r gm]] && abs($gm - [dict get $r gm]) > 1e-4 * max(1.0, abs($gm))} continue
        dict set r ugf [lindex [dict get $vals x_dm_ugf_mhz] end]
        dict set r from "[file tail $tsv], [tl_rel $log] (netlist [tl_rel $dut])"
        break
    }
    return $r
}

# ---- the section of the sh topic
proc ksc::hand::rep_trackloop {D} {
    set top [file join [dict get $D rundir] trackloop]
    file mkdir $top
    set circ [tl_circuit]
    set netmap [dict get $circ netmap]
    set lel [tl_loopelems [dict get $circ elems] $netmap]
    set corners [set ::ksc::corner::sets(ci)]
    # 1. operating points
    set jobs {}
    foreach c $corners {
        set d [file join $top op_$c]; file mkdir $d
        set fh [open [file join $d tlop.sp] w]; puts -nonewline $fh [tl_opdeck $c $lel]; close $fh
        lappend jobs [list $d [file join $d tlop.sp]]
    }
    set res [ksc::deck::runall $jobs]
    set OP {}
    foreach c $corners {
        set d [file join $top op_$c]
        set e [runcheck $res $d]
        if {$e ne ""} { ksc::die "hand: track loop operating point ($c) failed: [dict get $e why] ([dict get $e log])" }
        dict set OP $c [tl_parseop [ksc::deck::slurp [file join $d ngspice.log]]]
    }
    # 2. wiring
    lassign [tl_pexcfile] pexc how
    set subs {}
    foreach b {sh_core opamp} { set subs [dict merge $subs [ksc::probe::parse [ksc::deck::slurp [file join [ksc::root] blocks $b $b.spice]]]] }
    set W [tl_wiring $pexc $circ [tl_flat $subs sh_core]]
    # 3. models: schematic caps, + wiring; closed loop and return ratio
    set jobs {}
    set M {}
    foreach c $corners {
        set st [tl_stamps $lel [dict get $OP $c]]
        dict set M $c stamps $st
        foreach col {sch wire} {
            set all [expr {$col eq "sch" ? $st : [concat $st [dict get $W stamps]]}]
            set H [tl_half $all $netmap]
            dict set M $c $col H $H
            if {$col eq "wire"} {
                # the wiring's cost per node: the loop gain without the
                # wiring capacitors on that node's nets (both sides)
                dict for {r nets} [tl_roles] {
                    set bn {}
                    dict for {n rs} $netmap { if {[lindex $rs 0] eq $r} { lappend bn $n } }
                    set ws {}
                    foreach w [dict get $W stamps] {
                        if {[lindex $w 1] ni $bn && [lindex $w 2] ni $bn} { lappend ws $w }
                    }
                    set d [file join $top model_${c}_wire_no${r}]; file mkdir $d
                    set dk [tl_deck [tl_half [concat $st $ws] $netmap] loop "$c, device + extracted wiring caps except on $r" ac.dat]
                    set fh [open [file join $d tloop.sp] w]; puts -nonewline $fh [dict get $dk text]; close $fh
                    lappend jobs [list $d [file join $d tloop.sp]]
                }
            }
            foreach {mode k} [concat {loop 1 cl 1} {*}[lmap k [tl_kscales] {list rr $k}]] {
                set d [file join $top model_${c}_${col}_${mode}_k$k]; file mkdir $d
                set dk [tl_deck $H $mode "$c, [expr {$col eq "sch" ? "schematic device caps" : "device + extracted wiring caps"}]" ac.dat $k]
                set fh [open [file join $d tloop.sp] w]; puts -nonewline $fh [dict get $dk text]; close $fh
                if {$k == 1} { dict set M $c $col $mode names [dict get $dk names] }
                lappend jobs [list $d [file join $d tloop.sp]]
            }
        }
    }
    set res [ksc::deck::runall $jobs]
    foreach c $corners {
        dict for {r -} [tl_roles] {
            set d [file join $top model_${c}_wire_no${r}]
            lassign [dict get $res $d] rc log
            if {$rc != 0 || ![file exists [file join $d ac.dat]]} { ksc::die "hand: track loop model ($c, wiring except on $r) failed: see $log" }
            dict set M $c wire no$r [tl_margins {*}[tl_readcurve [file join $d ac.dat]]]
        }
        foreach col {sch wire} {
            foreach mode {loop cl rr} {
                set bys {}
                foreach k [expr {$mode eq "rr" ? [tl_kscales] : 1}] {
                    set d [file join $top model_${c}_${col}_${mode}_k$k]
                    lassign [dict get $res $d] rc log
                    set txt [ksc::deck::slurp $log]
                    if {$rc != 0 || ![string match *KSC_DONE* $txt] || ($k == 1 && ![file exists [file join $d ac.dat]])} {
                        ksc::die "hand: track loop model ($c $col $mode, capacitors x $k) failed: see $log"
                    }
                    if {$k == 1} {
                        set curve [tl_readcurve [file join $d ac.dat]]
                        dict set M $c $col $mode ac [tl_margins {*}$curve]
                    }
                    if {$mode eq "cl"} { dict set M $c $col cl curve $curve }
                    if {$mode eq "rr"} { dict set bys $k [tl_parsepz $txt $k] }
                }
                if {$mode eq "rr"} {
                    set pz [tl_pzpick $bys $curve]
                    dict set M $c $col rr pz $pz
                    # the closed loop's poles, per run: 1 + RR = 0
                    set cl {}
                    dict for {tag r} $pz {
                        if {![dict exists $r rrre]} continue
                        set p [tl_clpoles [dict get $r poles] [dict get $r zeros] [list [dict get $r rrre] [dict get $r rrim]] [dict get $r f0]]
                        if {$p ne ""} { dict set cl $tag [dict create poles $p zeros [dict get $r zeros]] }
                    }
                    # checked against the closed loop's own AC response (its zeros are RR's)
                    if {[dict exists $cl base]} {
                        dict set cl base err [tl_pzerr [dict get $cl base poles] [dict get $cl base zeros] {*}[dict get $M $c $col cl curve]]
                    }
                    dict set M $c $col cl pz $cl
                    dict set M $c $col cl names [dict get $M $c $col rr names]
                }
            }
        }
    }
    return [tl_report $D $top $circ $lel $OP $W $pexc $how $M $corners]
}

# lines of the section
proc ksc::hand::tl_report {D top circ lel OP W pexc how M corners} {
    set netmap [dict get $circ netmap]
    set L {}
    lappend L "Track loop (differential, track phase): linear model vs sh_loop"
    lappend L "  loop x -> SA -> va -> op-amp (XOA.XM1A, x1a, XOA.XM6A) -> ga -> M1 -> x, broken for the loop gain at SA's op-amp side"
    lappend L "  (sh_loop's probes [join [tl_breaktags] /]); CHA/CHB (va to gb, vb to ga) keep the op-amp an integrator inside it."
    lappend L "  Operating point: ngspice per ci corner on the schematic core in track (clk = VDD, V/I inputs at vcm,"
    lappend L "  outputs held at vcm; lib/ksc/hand/tlop.sp), runs in [tl_rel $top]."
    lappend L "  Model: the half circuit of the differential mode (v(side b) = -v(side a), every other net AC ground;"
    lappend L "  each element the mean of the two sides'), VCCS, R, C only (lib/ksc/hand/tloop.sp), solved by ngspice."
    # ---- 1. devices
    lappend L "" "1. Small-signal parameters of the elements on the loop nets, side a (ngspice op; BSIM4 values of m.<inst>.msky130_fd_pr__...):"
    set rows {}
    foreach c $corners {
        set op [dict get $OP $c]
        foreach e $lel {
            lassign $e path nodes model params
            if {[tl_kind $model] ne "mos"} continue
            set sides {}
            foreach n $nodes { lappend sides [lindex [tl_side $netmap $n] 1] }
            if {1 ni $sides} continue
            set P [dict get $op mos $path]
            set term {}
            foreach t {d g s} n [lrange $nodes 0 2] {
                lassign [tl_side $netmap $n] r s
                lappend term "$t=[expr {$s == 0 ? "gnd" : ($s == 1 ? $r : "-$r")}]"
            }
            dict with P {
                set Cg [expr {$cgg + $cgso + $cgdo + $cgbo}]
                set Cd [expr {$cdd + $cgdo + $capbd}]
                set Cgd [expr {$cgdo - $cgd}]
                set Tdg [expr {$cdg - $cgd}]
            }
            lappend rows [list $c [string toupper [regsub {^xdut\.} $path {}]] [join $term " "] [tl_eng [dict get $P id] A] \
                [tl_eng [dict get $P gm] S] [tl_eng [dict get $P gds] S] [tl_eng $Cg F] [tl_eng $Cgd F] [tl_eng $Cd F] [tl_eng $Tdg F]]
        }
    }
    lappend L {*}[table {corner device terminals Id gm gds "Cg total" "Cgd" "Cd total" "cdg-cgd"} $rows]
    lappend L "  Cg total = cgg+cgso+cgdo+cgbo, Cgd = cgdo-cgd (the gate's row), Cd total = cdd+cgdo+capbd; cdg-cgd = the drain's"
    lappend L "  non-reciprocal part (the model's transcapacitance, current s (cdg-cgd) v(g) out of the drain)."
    set rows {}
    foreach e $lel {
        lassign $e path nodes model params
        set k [tl_kind $model]
        if {$k eq "mos"} continue
        set r [list [string toupper [regsub {^xdut\.} $path {}]] [regsub {^sky130_fd_pr__} $model {}] [join $nodes " "]]
        foreach c $corners {
            set op [dict get $OP $c]
            lappend r [expr {$k eq "mim" ? [eng [dict get $op cap $path c] F] :
                "[eng [dict get $op res $path] Ohm], [eng [dict get $op cap $path c0] F]+[eng [dict get $op cap $path c1] F]"}]
        }
        lappend rows $r
    }
    lappend L "  Capacitors and resistors on the loop nets (resistors: small-signal R by replicas, then the kit's parasitic C at each end):"
    lappend L {*}[table [concat element model nodes $corners] $rows]
    # ---- 2. node capacitances
    lappend L "" "2. Node capacitances, both sides: devices (sum of the MOSFET terminal totals on the net, va/vb with SA/SB's), capacitors (MIM and"
    lappend L "   resistor parasitics, schematic values), wiring from the C-only extracted netlist ($how: [tl_rel $pexc],"
    lappend L "   [dict get $W ncaps] capacitors; wiring to nets outside the loop counts as ground in differential mode):"
    set sums [dict get $W sums]
    set found [dict get $W found]
    set b2e {}
    dict for {w x} $found { dict set b2e [expr {[dict exists [dict get $circ blkmap] $w] ? [dict get [dict get $circ blkmap] $w] : [string tolower xdut.$w]}] [list $w $x] }
    set rows {}
    dict for {r nets} [tl_roles] {
        foreach w $nets s {1 -1} {
            set bn [expr {[dict exists [dict get $circ blkmap] $w] ? [dict get [dict get $circ blkmap] $w] : [string tolower xdut.$w]}]
            # the net with the switch's terminal that the break moved off it
            set nets [list $bn]
            dict for {n rs} $netmap { if {$rs eq [list sw $s] && $r eq "va"} { lappend nets $n } }
            set dev {}
            foreach c $corners {
                set t 0.0
                foreach st [dict get $M $c stamps] {
                    if {[lindex $st 0] ne "C" || [lindex $st 5] ne "mos"} continue
                    lassign $st - a b
                    set ia [expr {$a in $nets}]; set ib [expr {$b in $nets}]
                    if {$ia != $ib} { set t [expr {$t + [lindex $st 3]}] }
                }
                lappend dev [eng $t F]
            }
            set caps {}
            foreach st [dict get $M [lindex $corners 0] stamps] {
                if {[lindex $st 0] ne "C" || !($bn in [lrange $st 1 2])} continue
                if {[lindex $st 5] eq "cap"} { lappend caps "[lindex [lindex $st 4] 0] [eng [lindex $st 3] F]" }
            }
            set wn [lindex [dict get $b2e $bn] 1]
            set ws [dict get $sums $bn]
            set to {}
            foreach {n2 f} [lsort -real -decreasing -stride 2 -index 1 [dict get $ws to]] {
                lappend to "[lindex [dict get $b2e $n2] 0] [eng $f F]"
            }
            lappend rows [list "$w ($r)" [expr {$wn eq $w ? $w : $wn}] {*}$dev [join $caps ", "] [eng [dict get $ws gnd] F] [join $to ", "]]
        }
    }
    lappend L {*}[table [list net extracted "devices [lindex $corners 0]" {*}[lrange $corners 1 end] capacitors "wiring to gnd" "wiring to loop nets"] $rows]
    # the CM detector node: ground in differential mode, its wiring for reference
    set yc 0.0; set yn 0
    foreach st [dict get $W stamps] {
        if {"w:XOA.y" in [lrange $st 1 2]} { set yc [expr {$yc + [lindex $st 3]}]; incr yn }
    }
    lappend L "  XOA.y (CM detector; an AC ground in differential mode): wiring [eng $yc F] in $yn capacitors."
    # ---- 3. model elements
    lappend L "" "3. Model elements (half circuit; (-n) = the other side's net n, an inverted copy of node n)."
    lappend L "   Nodes: [join [lmap r {x sw va x1 z g} {tl_rolename $r}] {, }]."
    lappend L "   Schematic values per corner, the extracted wiring's share (added in the second model), and where each"
    lappend L "   value comes from ([lindex $corners 0]; per device, the two sides' halves):"
    set WH [tl_half [dict get $W stamps] $netmap]
    set keys {}
    foreach c $corners { lappend keys {*}[dict keys [dict get $M $c wire H]] }
    set rows {}
    set small {}
    foreach key [lsort -unique $keys] {
        set k [lindex $key 0]
        set u [dict get {C F G S VCCS S CT F} $k]
        set big 0
        foreach c $corners {
            set H [dict get $M $c wire H]
            if {[dict exists $H $key] && ![tl_small $key [dict get $H $key value]]} { set big 1 }
        }
        if {!$big} { lappend small [tl_label $key]; continue }
        set r [list [tl_label $key]]
        foreach c $corners {
            set H [dict get $M $c sch H]
            lappend r [expr {[dict exists $H $key] ? [eng [dict get $H $key value] $u] : "-"}]
        }
        lappend r [expr {[dict exists $WH $key] ? [eng [dict get $WH $key value] $u] : "-"}]
        set H [dict get $M [lindex $corners 0] sch H]
        lappend r [expr {[dict exists $H $key] ? [tl_orgtext [dict get $H $key org] $u 3] : "wiring"}]
        lappend rows $r
    }
    lappend L {*}[table [list element {*}$corners wiring "origin ([lindex $corners 0], largest first)"] $rows]
    if {[llength $small]} { lappend L "  left out (below 1 pS / 0.1 aF at every corner): [join $small {, }]" }
    # ---- 4. poles and zeros
    lappend L "" "4. Poles and zeros (Hz = |s|/2pi; Q of a complex pair = |s|/(2|Re s|); 'moved by' = the elements whose"
    lappend L "   [expr {int([tl_step] * 100)}] % change moves the root most, relative shift per relative change)."
    lappend L "   Loop gain: ngspice .pz of the hold mirror's return ratio RR = -v(g)/v(tst) (its gm driven from tst);"
    lappend L "   its zeros are also those of input current at x -> v(g).  Closed loop: the roots of 1 + RR, from RR's"
    lappend L "   .pz roots and its value at 1 kHz (ngspice's .pz on the closed loop gives up after one or two roots),"
    lappend L "   checked against the closed loop's AC response x -> v(g)."
    foreach c $corners {
        foreach col {sch wire} {
            lappend L "  $c, [expr {$col eq "sch" ? "schematic device caps" : "device + extracted wiring caps"}]:"
            set rows {}
            foreach {mode kind what} {rr pole "loop gain pole" rr zero "zero" cl pole "closed-loop pole"} {
                set pz [dict get $M $c $col $mode pz]
                if {![dict exists $pz base]} {
                    lappend rows [list $what [expr {$mode eq "rr" ? "no .pz result reproduces the AC response (capacitor scales [join [tl_kscales] {, }])" : "1 + RR = 0 not solved"}] "" ""]
                    continue
                }
                lassign [tl_roots [dict get $pz base ${kind}s]] items drop
                foreach it $items {
                    lassign $it f q re im
                    set s [lrange [tl_sens $it $kind $pz [dict get $M $c $col $mode names]] 0 1]
                    set side [expr {$re > 0 ? " RHP" : ""}]
                    lappend rows [list $what [eng $f Hz] [expr {$q eq "" ? "real$side" : "Q [fx $q 2]$side"}] \
                        [join [lmap x $s {format "%s (%.2f)" [lindex $x 0] [lindex $x 1]}] ", "]]
                }
                if {$drop} { lappend rows [list $what "($drop above [eng [tl_fmax] Hz]: the helper nodes)" "" ""] }
            }
            lappend L {*}[lmap x [table {root f type "moved by"} $rows] {string cat "    " $x}]
            set chk {}
            foreach {mode what} {rr "loop gain" cl "closed loop"} {
                set pz [dict get $M $c $col $mode pz]
                if {[dict exists $pz base err]} {
                    lassign [dict get $pz base err] ed ep
                    lappend chk "$what [format %.3f $ed] dB / [format %.2f $ep] deg[expr {[dict exists $pz base scale] ? " (capacitors x [dict get $pz base scale])" : ""}]"
                }
                set nsens [expr {[dict size $pz] - [dict exists $pz base]}]
                set nall [dict size [dict get $M $c $col $mode names]]
                if {$nsens < $nall} { lappend chk "$what: [expr {$nall - $nsens}] of $nall sensitivity runs without a valid result" }
            }
            lappend L "    roots against the model's AC response (largest error, 1 kHz-10 GHz): [join $chk {; }]"
        }
    }
    # ---- 5. against sh_loop
    lappend L "" "5. Crossover, phase margin, gain margin: the model (loop gain at SA's op-amp side as sh_loop computes it: Tv, Ti,"
    lappend L "   T = (Tv Ti - 1)/(Tv + Ti + 2), PM at the last 0 dB crossing, GM at the next -180 deg) beside sh_loop (sh_loop_dm_pm_deg,"
    lappend L "   sh_loop_dm_gm_db from build/results, x_dm_ugf_mhz from the run's log); schematic model vs sh_loop on the"
    lappend L "   schematic, model with wiring vs sh_loop on the R+C extracted view (pex)."
    set pairs {sch sch wire pex}
    set b [tl_bench]
    set pexcnote ""
    if {[file exists [file join [ksc::resultsdir] ${b}_pexc.tsv]]} {
        lappend pairs wire pexc
    } else {
        set pexcnote "  sh_loop on the C-only extracted view (pexc: the model's own wiring, without its R): not run (${b}_pexc.tsv absent; the long run's view)."
    }
    set rows {}
    set notes {}
    foreach c $corners {
        foreach {col view} $pairs {
            set a [dict get $M $c $col loop ac]
            set rr [dict get $M $c $col rr ac]
            set m [tl_measured $view $c]
            set fc [expr {[dict get $a ugf] eq "" ? "none" : [fx [expr {[dict get $a ugf] / 1e6}] 1]}]
            set pm [expr {[dict get $a pm] eq "" ? "-" : [fx [dict get $a pm] 1]}]
            set gm [fx [dict get $a gm] 1]
            set mf [dict get $m ugf]; set mp [dict get $m pm]; set mg [dict get $m gm]
            set dfc [expr {[string is double -strict $mf] && [dict get $a ugf] ne "" ? "[fx [expr {100.0 * ([dict get $a ugf] / 1e6 - $mf) / $mf}] 1] %" : "-"}]
            set dpm [expr {[string is double -strict $mp] && [dict get $a pm] ne "" ? [fx [expr {[dict get $a pm] - $mp}] 1] : "-"}]
            set dgm [expr {[string is double -strict $mg] ? [fx [expr {[dict get $a gm] - $mg}] 1] : "-"}]
            set rfc [expr {[dict get $rr ugf] eq "" ? "none" : [fx [expr {[dict get $rr ugf] / 1e6}] 1]}]
            set rpm [expr {[dict get $rr pm] eq "" ? "-" : [fx [dict get $rr pm] 1]}]
            lappend rows [list $c [expr {$col eq "sch" ? "sch" : "sch+wiring"}] $fc $pm $gm $view \
                [expr {[string is double -strict $mf] ? [fx $mf 1] : $mf}] $mp $mg $dfc $dpm $dgm "$rfc / $rpm"]
            lappend notes "$c $view: [dict get $m from]"
        }
    }
    lappend L {*}[table {corner model "fc/MHz" "PM/deg" "GM/dB" sh_loop "fc/MHz" "PM/deg" "GM/dB" "dfc" "dPM" "dGM" "RR fc/PM"} $rows]
    lappend L "  d = model - sh_loop.  GM at the first -180 deg crossing after the crossover, interpolated (sh_loop's rule since"
    lappend L "  it interpolates; a table written before took the largest |T| past -180 on its grid, up to a grid step, ~1 dB, more)."
    lappend L "  RR = the return ratio at M1's gm (crossover MHz / PM deg), for comparison."
    if {$pexcnote ne ""} { lappend L $pexcnote }
    lappend L "  measured from:" {*}[lmap n $notes {string cat "    " $n}]
    # the wiring's cost per node
    lappend L "" "   Where the wiring costs phase: the model with all extracted wiring, and with the wiring capacitors on one"
    lappend L "   node's nets left out (both sides; those between two loop nodes leave with either), crossover MHz / PM deg:"
    set rows {}
    foreach c $corners {
        set r [list $c]
        foreach a [list [dict get $M $c sch loop ac] [dict get $M $c wire loop ac] {*}[lmap x [dict keys [tl_roles]] {dict get $M $c wire no$x}]] {
            lappend r "[expr {[dict get $a ugf] eq "" ? "none" : [fx [expr {[dict get $a ugf] / 1e6}] 1]}] / [expr {[dict get $a pm] eq "" ? "-" : [fx [dict get $a pm] 1]}]"
        }
        lappend rows $r
    }
    lappend L {*}[table [list corner "no wiring" "all wiring" {*}[lmap x [dict keys [tl_roles]] {string cat "all but on " $x}]] $rows]
    return $L
}

# ====================================================================
# the verb
# ====================================================================
proc ksc::hand::docfile {} { return [file join [ksc::root] docs hand.md] }
proc ksc::hand::title {t} {
    return [dict get {sh "S/H: settling, kT/C, hold mirror, switch, op-amp need (eq 4.4-4.7)"
        opamp "Op-amp: GBW, gain, phase margin, current budget"
        mocd "MOCD: 8-bit MOS-only current divider, mismatch and INL"
        xo "Crystal amplifier (Pierce), 20 MHz"
        vi "V/I converter: res_xhigh_po, noise and drift"} $t]
}
proc ksc::hand::writedoc {sections} {
    set f [docfile]
    set old ""
    if {[file exists $f]} { set fh [open $f]; set old [read $fh]; close $fh }
    set out "# Hand analysis\n\nWritten by `ksc hand all` (single topics by `ksc hand TOPIC`); do not edit by hand.\n"
    append out "Device parameters are measured by ngspice runs of the kit models made by the command\n"
    append out "(lib/ksc/hand/mos.sp at tt 27 C, ss 85 C, ff -40 C; lib/ksc/hand/mm.sp, tt_mm, fixed seed).\n"
    append out "Verdict lines judge the spec rows (spec/table.tcl): confirm, or revise with the reason.\n"
    foreach t [topics] {
        set b "<!-- hand:$t -->"; set e "<!-- /hand:$t -->"
        if {[dict exists $sections $t]} {
            set body "$b\n## [title $t]\n\n```\n[join [dict get $sections $t] \n]\n```\n$e"
        } elseif {[regexp -indices "<!-- hand:$t -->.*?<!-- /hand:$t -->" $old idx]} {
            set body [string range $old {*}$idx]
        } else {
            set body "$b\n## [title $t]\n\n(not generated yet: run `ksc hand $t`)\n$e"
        }
        append out "\n$body\n"
    }
    file mkdir [file dirname $f]
    set fh [open $f w]; puts -nonewline $fh $out; close $fh
}

proc ksc::verb::hand {args} {
    set valid {sh opamp mocd xo vi all}
    if {[llength $args] != 1 || [lindex $args 0] ni $valid} {
        set x [expr {[llength $args] ? [join $args] : "(none)"}]
        ksc::usage "unknown topic $x; valid: $valid"
    }
    set topic [lindex $args 0]
    ksc::need ngspice
    ksc::pdk
    set todo [expr {$topic eq "all" ? [ksc::hand::topics] : [list $topic]}]
    set withmm [expr {[llength [lsearch -all -inline -regexp $todo {^(mocd|xo)$}]] > 0}]
    set m [ksc::hand::measure $withmm]
    if {![dict get $m ok]} {
        puts stderr "ksc: hand: ngspice run failed ([dict get $m why]): [dict get $m log]"
        return 1
    }
    set D [dict get $m data]
    set sections {}
    foreach t $todo {
        lassign [ksc::hand::rep_$t $D] lines
        if {$t eq "sh"} { set lines [concat [ksc::hand::rep_devices $D] [list ""] $lines] }
        dict set sections $t $lines
        puts "== hand $t: [ksc::hand::title $t]"
        puts [join $lines \n]
        puts ""
    }
    ksc::hand::writedoc $sections
    puts "wrote [ksc::hand::docfile] ([join $todo {, }]); runs in [dict get $D rundir]"
    return 0
}
