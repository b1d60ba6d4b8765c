# spec.test -- the specification table as a contract (issue 13): the gate
# on every row and every kind of limit, the table against the brief's
# figures, the corner sets and the plan of `ksc check`, the 20 MHz clock
# of the S/H benches, the limit history against spec/frozen.tsv, no
# skipped tests, and a well-formed unmet list.  Pure Tcl, no simulator:
# it runs in seconds.  Tests are generated from the table, so a new row is
# covered without writing a test.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc
# synthetic result rows go to a run folder of this file, never build/results
ksc::resultsdir [ksc::rundir spectest]

namespace eval ::spectest {}
proc ::spectest::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc ::spectest::spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh; return $f }

# ======================================================================
# 1. The gate.  ksc::fmt prints %.5g for 1e-3 <= |x| < 1e5 and %.4g
# otherwise, so one step of the printed precision of a bound x is
# 10^(e - 4) or 10^(e - 3) with e its decimal exponent.  delta is the
# larger of that step and 1e-6 |x|, so bound +/- delta prints differently
# from the bound; a bound of 0 has no precision, 1e-6 absolute is used.
# hidden = delta/100 is below the printed precision: ksc::record must
# then print more digits so that the printed value keeps the verdict.
proc ::spectest::delta {x} {
    if {$x == 0} { return 1e-6 }
    set a [expr {abs(double($x))}]
    # decimal exponent from the printed form, not log10 (exact at powers of ten)
    set s [format %.4e $a]
    scan [string range $s [string first e $s]+1 end] %d e
    set digits [expr {($a >= 1e-3 && $a < 1e5) ? 5 : 4}]
    set step [expr {10.0 ** ($e - ($digits - 1))}]
    expr {max($step, 1e-6 * $a)}
}
proc ::spectest::hidden {x} { expr {[delta $x] / 100.0} }

# The values put to LIMIT: {label value verdict}.  Just past each bound
# must FAIL (by one printed step and by a hidden step), the bound itself and
# just inside must PASS; `==` fails from both sides.  The inside value of
# a window never crosses its middle.
proc ::spectest::cases {limit} {
    lassign $limit op a b
    set out {}
    switch -- $op {
        >= {
            lappend out [list lo_past   [expr {$a - [delta $a]}]  FAIL] \
                        [list lo_hidden [expr {$a - [hidden $a]}] FAIL] \
                        [list lo_at     $a                         PASS] \
                        [list lo_inside [expr {$a + [delta $a]}]  PASS]
        }
        <= {
            lappend out [list hi_past   [expr {$a + [delta $a]}]  FAIL] \
                        [list hi_hidden [expr {$a + [hidden $a]}] FAIL] \
                        [list hi_at     $a                         PASS] \
                        [list hi_inside [expr {$a - [delta $a]}]  PASS]
        }
        in {
            set mid [expr {($a + $b) / 2.0}]
            lappend out [list lo_past   [expr {$a - [delta $a]}]  FAIL] \
                        [list lo_hidden [expr {$a - [hidden $a]}] FAIL] \
                        [list lo_at     $a                         PASS] \
                        [list lo_inside [expr {min($a + [delta $a], $mid)}] PASS] \
                        [list hi_past   [expr {$b + [delta $b]}]  FAIL] \
                        [list hi_hidden [expr {$b + [hidden $b]}] FAIL] \
                        [list hi_at     $b                         PASS] \
                        [list hi_inside [expr {max($b - [delta $b], $mid)}] PASS]
        }
        == {
            lappend out [list eq_below  [expr {$a - [delta $a]}]  FAIL] \
                        [list eq_above  [expr {$a + [delta $a]}]  FAIL] \
                        [list eq_hbelow [expr {$a - [hidden $a]}] FAIL] \
                        [list eq_habove [expr {$a + [hidden $a]}] FAIL] \
                        [list eq_at     $a                         PASS]
        }
        default { error "spectest: unknown limit '$limit'" }
    }
    # what a failed or absent measurement looks like: never a PASS
    foreach {lab v} {nan NaN nan_lc nan empty "" missing missing failed failed \
                     inf inf minf -inf Inf Inf} {
        lappend out [list $lab $v FAIL]
    }
    return $out
}

# Put every case of ROW through the gate and through ksc::record (bench
# gate_ID in the private results folder); -> list of disagreements.
proc ::spectest::gate {row} {
    set id [dict get $row id]; set lim [dict get $row limit]
    set bad {}
    set recs {}; set want {}
    foreach c [cases $lim] {
        lassign $c lab v exp
        set got [ksc::spec::judge $lim $v]
        if {$got ne $exp} { lappend bad "judge $lab {$v}: $got, want $exp" }
        lappend recs [list $id $lab $v]
        dict set want $lab [list $v $exp]
    }
    set nfail [ksc::record gate_$id $recs]
    set nexp 0
    dict for {lab ve} $want { if {[lindex $ve 1] eq "FAIL"} { incr nexp } }
    if {$nfail != $nexp} { lappend bad "record counted $nfail FAIL, want $nexp" }
    set lines [lrange [split [string trim [slurp [file join [ksc::resultsdir] gate_$id.tsv]] \n] \n] 1 end]
    if {[llength $lines] != [dict size $want]} { lappend bad "record wrote [llength $lines] rows, want [dict size $want]" }
    foreach l $lines {
        set f [split $l \t]
        lassign $f rid lab pv
        set st [lindex $f 7]
        lassign [dict get $want $lab] v exp
        if {$st ne $exp} { lappend bad "record $lab {$v}: status $st, want $exp" }
        # the printed figure, read back, must tell the same verdict
        set rj [ksc::spec::judge $lim $pv]
        if {$rj ne $exp} { lappend bad "record $lab {$v} printed {$pv}: re-judged $rj, want $exp" }
    }
    return $bad
}

test gate-delta {the helper's steps are one printed digit of ksc::fmt} -body {
    set out {}
    foreach x {22 -50 0.15 1.5 19.998 300 1e5 5e-4 0} { lappend out [format %.6g [::spectest::delta $x]] }
    # the step is visible in print, the hidden step is not
    lappend out [expr {[ksc::fmt [expr {22 + [::spectest::delta 22]}]] ne [ksc::fmt 22]}] \
                [expr {[ksc::fmt [expr {22 + [::spectest::hidden 22]}]] eq [ksc::fmt 22]}]
} -result {0.001 0.001 1e-05 0.0001 0.001 0.01 100 1e-07 1e-06 1 1}

foreach row [ksc::spec::rows] {
    test gate-[dict get $row id] "gate of [dict get $row id] [dict get $row limit]: just past fails, just inside passes, non-numbers fail, in judge and in ksc::record" \
        -body [list ::spectest::gate $row] -output * -match glob -result {}
}

# ======================================================================
# 2. The table against the brief.  The brief's figure is parsed from the
# row's brief text (verbatim from BRIEF.md, checked by core.test spec-2):
#   "<= N unit" / ">= N unit"           -> {<= N} / {>= N}
#   "N unit +/-T%"                       -> in N(1-T/100) N(1+T/100)
#   "N +/- T%" (no unit before +/-)      -> in N-T N+T, unit % (points)
#   "+/-N unit" (no %)                   -> {>= N}: a reach of at least N
#   "N unit" (nothing else)              -> nominal: N inside the window
#   no number ("monotonic")              -> {== 1}, unit -
# -> dict kind (limit|nominal) limit|value unit
proc ::spectest::num {} { return {(-?[0-9]*\.?[0-9]+)} }
proc ::spectest::briefparse {text} {
    set n [num]; set u {([A-Za-z%][A-Za-z0-9%]*)?}
    if {[regexp "(<=|>=)\\s*$n\\s*$u" $text -> op x unit]} {
        return [dict create kind limit limit [list $op $x] unit $unit]
    }
    if {[regexp "$n\\s*(\[A-Za-z\]\[A-Za-z0-9\]*)?\\s*\\+/-\\s*$n\\s*%" $text -> x unit t]} {
        if {$unit eq ""} {
            return [dict create kind limit limit [list in [expr {$x - $t}] [expr {$x + $t}]] unit %]
        }
        return [dict create kind limit unit $unit \
                    limit [list in [expr {$x * (1 - $t / 100.0)}] [expr {$x * (1 + $t / 100.0)}]]]
    }
    if {[regexp "\\+/-\\s*$n\\s*$u" $text -> x unit]} {
        return [dict create kind limit limit [list >= $x] unit $unit]
    }
    if {[regexp "$n\\s*$u" $text -> x unit]} {
        return [dict create kind nominal value $x unit $unit]
    }
    return [dict create kind limit limit {== 1} unit -]
}
proc ::spectest::near {a b} { expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-300)} }
# within a factor of 2, measured from zero: same sign; zero stays zero
proc ::spectest::within2 {a b} {
    if {$a == 0 || $b == 0} { return [expr {$a == 0 && $b == 0}] }
    if {($a > 0) != ($b > 0)} { return 0 }
    expr {double(max(abs($a), abs($b))) / min(abs($a), abs($b)) <= 2.0 + 1e-12}
}
proc ::spectest::limeq {l m} {
    if {[lindex $l 0] ne [lindex $m 0] || [llength $l] != [llength $m]} { return 0 }
    foreach x [lrange $l 1 end] y [lrange $m 1 end] { if {![near $x $y]} { return 0 } }
    return 1
}
proc ::spectest::limfactor2 {l m} {
    if {[lindex $l 0] ne [lindex $m 0] || [llength $l] != [llength $m]} { return 0 }
    foreach x [lrange $l 1 end] y [lrange $m 1 end] { if {![within2 $x $y]} { return 0 } }
    return 1
}
# One row against its brief text -> list of problems.
proc ::spectest::briefcheck {row} {
    set id [dict get $row id]; set lim [dict get $row limit]
    set p [briefparse [dict get $row brief]]
    set bad {}
    if {[dict get $p unit] ne "" && [dict get $p unit] ne [dict get $row unit]} {
        lappend bad "$id: unit [dict get $row unit], the brief says [dict get $p unit]"
    }
    if {[dict get $p kind] eq "nominal"} {
        if {[ksc::spec::judge $lim [dict get $p value]] ne "PASS"} {
            lappend bad "$id: the brief's [dict get $p value] is outside {$lim}"
        }
        return $bad
    }
    set want [dict get $p limit]
    if {[llength [dict get $row revised]]} {
        if {![limfactor2 $lim $want]} { lappend bad "$id: revised {$lim} is more than 2x from the brief's {$want}" }
    } elseif {![limeq $lim $want]} {
        lappend bad "$id: {$lim} is not the brief's {$want} (and the row is not revised)"
    }
    return $bad
}

set brieftext [regsub -all {\s+} [::spectest::slurp [file join $root .. shared docs BRIEF.md]] " "]
# Every figure of the brief's table is the brief text of some row: the
# items of the "Table (...): a; b, c; ..." paragraph, split at ; and ,
test brief-items {every figure of the brief's table has a row (16 figures)} -body {
    regexp {Table \(first milestone[^)]*\): ([^.]*(?:\.[0-9][^.]*)*)\.} $brieftext -> tab
    set items {}
    foreach part [split $tab ";"] { foreach it [split $part ,] { lappend items [string trim $it] } }
    set have [lmap r [ksc::spec::rows] {dict get $r brief}]
    list [llength $items] [lmap it $items { expr {$it in $have ? [continue] : $it} }]
} -result {16 {}}

foreach row [ksc::spec::rows] {
    if {[dict get $row brief] eq "-"} continue
    test brief-[dict get $row id] "[dict get $row id] {[dict get $row limit]} against the brief's \"[dict get $row brief]\"" \
        -body [list ::spectest::briefcheck $row] -result {}
}
test brief-neg {the brief check bites: wrong figure, wrong unit, >2x revision, clock outside} -body {
    set out {}
    foreach {brief lim unit rev} {
        "total <= 1.5 mA"               {<= 1.6}       mA {}
        "total <= 1.5 mA"               {<= 1.5}       uA {}
        "total <= 1.5 mA"               {<= 3.5}       mA {r}
        "total <= 1.5 mA"               {<= 2.9}       mA {r}
        "supply 1.5 V +/-10%"           {in 1.3 1.65}  V  {}
        "duty 50 +/- 5%"                {in 47.5 52.5} %  {}
        "clock 20 MHz"                  {in 20.1 20.2} MHz {}
        "monotonic"                     {== 0}         -  {}
        "full-scale +/-20 uA differential" {>= 19}     uA {}
        "crystal amplifier negative resistance >= 3x ESR" {>= 3} x {}
    } {
        lappend out [llength [::spectest::briefcheck [dict create id t brief $brief limit $lim unit $unit revised $rev]]]
    }
    set out
} -result {1 1 1 0 1 1 1 1 1 0}

# ======================================================================
# 3. Corner sets, the plan of `ksc check`, the S/H clock
test sets-ci {the ci set is typical plus two extremes} -body {
    lsort $::ksc::corner::sets(ci)
} -result [lsort {tt_1.5_27 ss_1.35_85 ff_1.65_-40}]
test sets-pvt {pvt is {tt ss ff sf fs} x {1.35 1.5 1.65} x {-40 27 85}, 45 names} -body {
    set want {}
    foreach p {tt ss ff sf fs} { foreach v {1.35 1.5 1.65} { foreach t {-40 27 85} { lappend want ${p}_${v}_$t } } }
    set got [ksc::corner::pvt]
    list [llength $got] [expr {[lsort $got] eq [lsort $want]}] [llength [lsort -unique $got]]
} -result {45 1 45}

# PLAN ({name id corners}) against the table -> list of what is missing:
# every ci row on the schematic at the ci corners, and on the C (_pexc)
# and R+C (_pex) extracted views when its bench's block is laid out; every
# mc row as BENCH_mc; drc/lvs rows for every laid-out block; lay_B rows as
# themselves; every bench of a laid-out block has at least one ci row.
proc ::spectest::plancheck {plan} {
    set have {}
    foreach p $plan { lassign $p n id c; dict set have "$n $id" [lsort $c] }
    set ci [lsort $::ksc::corner::sets(ci)]
    set laid [ksc::phys::blocks_with_layout]
    set bad {}
    set benchrows {}
    foreach r [ksc::spec::rows] {
        set id [dict get $r id]; set b [dict get $r bench]
        set blk [expr {$b in [ksc::benches] ? [ksc::benchblock $b] : ""}]
        set want {}
        foreach mode [dict get $r corners] {
            switch -- $mode {
                ci {
                    dict lappend benchrows $b $id
                    lappend want $b $ci
                    # the extracted views unless the bench declares
                    # *@views without them (plan-2 checks the reasons)
                    if {$blk in $laid} {
                        foreach v {pexc pex} {
                            if {$v in [ksc::benchviews $b]} { lappend want ${b}_$v $ci }
                        }
                    }
                }
                mc  { lappend want ${b}_mc * }
                lay {
                    if {$b in {drc lvs}} {
                        foreach k $laid { lappend want ${b}_$k [list $k] }
                    } else { lappend want $b [list [string range $b 4 end]] }
                }
            }
        }
        foreach {n c} $want {
            if {![dict exists $have "$n $id"]} {
                lappend bad "$id not planned on $n"
            } elseif {[dict get $have "$n $id"] ne $c} {
                lappend bad "$id on $n planned at {[dict get $have "$n $id"]}, want {$c}"
            }
        }
    }
    foreach k $laid {
        foreach f [lsort [glob -nocomplain [file join [ksc::root] blocks $k bench *.sp]]] {
            set b [file rootname [file tail $f]]
            if {![dict exists $benchrows $b]} { lappend bad "bench $b of laid-out block $k has no ci row" }
        }
    }
    return $bad
}
test plan-1 {every row is planned where the table says; benches of laid-out blocks on sch, pexc and pex at every ci corner} -body {
    ::spectest::plancheck [ksc::unmet::plan]
} -result {}
# Every laid-out block runs on both extracted views at every ci corner:
# each of its benches on the schematic; on the C-only and R+C views every
# bench but those whose template declares `*@views` without them, with its
# written reason (the long run, `ksc check -longviews`, runs those); and
# at least one bench of the block stays on each extracted view in CI.
proc ::spectest::viewcheck {plan} {
    set have {}
    foreach p $plan { lassign $p n id c; dict set have $n [lsort $c] }
    set ci [lsort $::ksc::corner::sets(ci)]
    set bad {}
    foreach k [ksc::phys::blocks_with_layout] {
        foreach n [list drc_$k lvs_$k] { if {![dict exists $have $n]} { lappend bad $n } }
        set nb 0; set nv {pexc 0 pex 0}
        foreach b [ksc::benches] {
            if {[ksc::benchblock $b] ne $k} continue
            incr nb
            set vs [ksc::benchviews $b]
            if {"sch" ni $vs} { lappend bad "$b leaves out sch" }
            foreach v $vs {
                if {$v ni {sch pexc pex}} { lappend bad "$b: unknown view $v"; continue }
                set n [expr {$v eq "sch" ? $b : "${b}_$v"}]
                if {![dict exists $have $n]} { lappend bad "$n not planned" } elseif {[dict get $have $n] ne $ci} { lappend bad "$n not at every ci corner" }
            }
            foreach v {pexc pex} {
                if {[dict exists $have ${b}_$v] && [dict get $have ${b}_$v] eq $ci} { dict incr nv $v }
            }
            if {"pexc" ni $vs || "pex" ni $vs} {
                # the declaration carries its reason and the long run on the following comment lines
                set t [::spectest::slurp [ksc::benchfile $b]]
                if {![regexp {\*@views[^\n]*\n(?:\*[^\n]*\n){0,5}?\*[^\n]*long run[^\n]*check -longviews} $t]} {
                    lappend bad "$b leaves out an extracted view without a reason"
                }
            }
        }
        if {!$nb} { lappend bad "$k has no bench" }
        foreach v {pexc pex} {
            if {![dict get $nv $v]} { lappend bad "$k has no bench on the [expr {$v eq "pex" ? "R+C" : "C-only"}] view" }
        }
    }
    return $bad
}
test plan-2 {every laid-out block runs on the schematic, C and R+C extracted views at every ci corner, and in drc and lvs} -body {
    list [expr {[llength [ksc::phys::blocks_with_layout]] > 0}] [::spectest::viewcheck [ksc::unmet::plan]]
} -result {1 {}}
test plan-2neg {the view check bites: a block with no bench left on the C-only view, a bench off the R+C view} -body {
    set plan [ksc::unmet::plan]
    set nopexc [lmap p $plan { expr {[string match xo_*_pexc [lindex $p 0]] ? [continue] : $p} }]
    set nopex [lmap p $plan { expr {[lindex $p 0] eq "sh_step_pex" ? [continue] : $p} }]
    set nopexall [lmap p $plan { expr {[string match xo_*_pex [lindex $p 0]] ? [continue] : $p} }]
    list [lsearch -inline [::spectest::viewcheck $nopexc] "xo has no bench*"] \
         [lsearch -inline [::spectest::viewcheck $nopex] "sh_step_pex*"] \
         [lsearch -inline [::spectest::viewcheck $nopexall] "xo has no bench*"]
} -result {{xo has no bench on the C-only view} {sh_step_pex not planned} {xo has no bench on the R+C view}}
test plan-neg {the plan check bites: a plan without the R+C view or with one ci corner short is refused} -body {
    set plan [ksc::unmet::plan]
    set nopex [lmap p $plan { expr {[string match *_pex [lindex $p 0]] ? [continue] : $p} }]
    set short [lmap p $plan { expr {[lindex $p 0] eq "sh_step" ? [lreplace $p 2 2 [lrange [lindex $p 2] 0 1]] : $p} }]
    set nomc  [lmap p $plan { expr {[string match *_mc [lindex $p 0]] ? [continue] : $p} }]
    list [expr {[llength [::spectest::plancheck $nopex]] > 0}] [expr {[llength [::spectest::plancheck $short]] > 0}] \
         [expr {[llength [::spectest::plancheck $nomc]] > 0}]
} -result {1 1 1}

# A SPICE time: mantissa, exponent, scale (f p n u m k meg mil g t, any
# case), the unit s if written.  Anything else is an error, not a guess:
# ngspice ignores letters it does not know, so 50x would quietly be 50 s.
proc ::spectest::spicenum {s} {
    set re {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpf])?s?$}
    if {![regexp -nocase $re $s -> x suf]} { error "bad number '$s'" }
    set m [dict get {"" 1.0 meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suf]]
    expr {$x * $m}
}
# The clock of a bench: "" when it has no clock line, dc when its clock
# is held at a level (the op, ac and noise benches), else the period in
# seconds of its pulse(V1 V2 TD TR TF PW PER).  A clock line is the Vclk
# source or any V source on node clk; one whose period cannot be read is
# an error naming the line, so that a bench cannot drop out of the check.
proc ::spectest::clockper {text} {
    set found {}
    # a SPICE line goes on over `+` lines
    foreach l [split [regsub -all {\n\s*\+\s*} $text " "] \n] {
        if {![regexp -nocase {^\s*(v\S*)\s+(\S+)\s+(\S+)\s+(.*?)\s*$} $l -> name n1 n2 src]} continue
        if {[string tolower $name] ne "vclk" && "clk" ni [string tolower [list $n1 $n2]]} continue
        if {[llength $found]} { error "a second clock line: $l" }
        if {[regexp -nocase {^pulse\s*\(?([^()]*?)\)?$} $src -> args]} {
            set a [regexp -all -inline {[^\s,]+} $args]
            if {[llength $a] < 7} { error "clock without a period: $l" }
            if {[catch {spicenum [lindex $a 6]} per]} { error "clock period '[lindex $a 6]' is not a number: $l" }
            if {$per <= 0} { error "clock period '[lindex $a 6]' is not positive: $l" }
            set found [list $per]
        } elseif {[regexp -nocase {^(?:dc\s+)?[^\s()]+$} $src]} {
            set found dc
        } else {
            error "clock neither a pulse nor a level: $l"
        }
    }
    lindex $found 0
}
# -> list of problems of the S/H clocks: every bench has a clock line
# (clk is a pin of the core), read without error; a transient bench clocks
# with a pulse of 1/PER = 20 MHz, inside clock_mhz
proc ::spectest::clockcheck {texts} {
    set lim [dict get [ksc::spec::get clock_mhz] limit]
    set bad {}
    dict for {name t} $texts {
        if {[catch {clockper $t} per]} { lappend bad "$name: $per"; continue }
        if {$per eq ""} { lappend bad "$name: no clock line"; continue }
        if {$per eq "dc"} {
            if {[regexp -nocase -line {^\s*\.?tran\s} $t]} { lappend bad "$name: a transient with the clock held at a level" }
            continue
        }
        set f [expr {1e-6 / $per}]
        if {![near $f 20.0]} { lappend bad "$name: clock [format %.6g $f] MHz, want 20" }
        if {[ksc::spec::judge $lim $f] ne "PASS"} { lappend bad "$name: clock [format %.6g $f] MHz outside clock_mhz {$lim}" }
    }
    return $bad
}
test clock-1 {every S/H bench has a clock; the transient ones (sh_step among them) a 20 MHz pulse inside the clock_mhz window, the others a held level} -body {
    set texts {}
    foreach f [lsort [glob [file join $root blocks sh_core bench *.sp]]] {
        dict set texts [file rootname [file tail $f]] [::spectest::slurp $f]
    }
    # an unreadable clock shows in clockcheck's list, by bench
    set pulsed [lmap {n t} $texts { expr {![catch {::spectest::clockper $t} p] && [string is double -strict $p] ? $n : [continue]} }]
    list [expr {"sh_step" in $pulsed}] [::spectest::clockcheck $texts]
} -result {1 {}}
test clock-neg {the clock check bites: a 40 ns period (25 MHz) is refused} -body {
    llength [::spectest::clockcheck [dict create x "Vclk clk 0 pulse(1.5 0 35n 0.1n 0.1n 19.9n 40n)\n"]]
} -result 2
# Each bench whose clock cannot be read is a FAIL naming it and its line.
test clock-neg-read {a clock whose period cannot be read is refused, by name: garbled periods, no period, a source neither pulse nor level, a pulse on clk under another name, two clock lines, a continued line short of its period, a zero period} -body {
    set ok "Vclk clk 0 pulse(1.5 0 35n 0.1n 0.1n 24.9n 50n)"
    ::spectest::clockcheck [dict create \
        garbled "Vclk clk 0 pulse(1.5 0 35n 0.1n 0.1n 24.9n 50x)\n" \
        truncexp "Vclk clk 0 pulse(1.5 0 35n 0.1n 0.1n 24.9n 8.0e)\n" \
        noper "Vclk clk 0 pulse(1.5 0 35n 0.1n 0.1n 24.9n)\n" \
        sine "Vclk clk 0 sin(0.75 0.75 20meg)\n" \
        other "V1 clk 0 pulse(1.5 0 35n 0.1n 0.1n 24.9n 1.2.3)\n" \
        two "$ok\nV2 0 clk pulse(1.5 0 35n 0.1n 0.1n 24.9n 50n)\n" \
        cont "Vclk clk 0 pulse(1.5 0 35n\n+ 0.1n 0.1n 24.9n)\n" \
        zero "Vclk clk 0 pulse(1.5 0 35n 0.1n 0.1n 24.9n 0)\n"]
} -result [list \
    {garbled: clock period '50x' is not a number: Vclk clk 0 pulse(1.5 0 35n 0.1n 0.1n 24.9n 50x)} \
    {truncexp: clock period '8.0e' is not a number: Vclk clk 0 pulse(1.5 0 35n 0.1n 0.1n 24.9n 8.0e)} \
    {noper: clock without a period: Vclk clk 0 pulse(1.5 0 35n 0.1n 0.1n 24.9n)} \
    {sine: clock neither a pulse nor a level: Vclk clk 0 sin(0.75 0.75 20meg)} \
    {other: clock period '1.2.3' is not a number: V1 clk 0 pulse(1.5 0 35n 0.1n 0.1n 24.9n 1.2.3)} \
    {two: a second clock line: V2 0 clk pulse(1.5 0 35n 0.1n 0.1n 24.9n 50n)} \
    {cont: clock without a period: Vclk clk 0 pulse(1.5 0 35n 0.1n 0.1n 24.9n)} \
    {zero: clock period '0' is not positive: Vclk clk 0 pulse(1.5 0 35n 0.1n 0.1n 24.9n 0)}]
test clock-neg-need {a bench without a clock line, and a transient with its clock held at a level, are refused; a held clock elsewhere and a continued pulse line pass} -body {
    ::spectest::clockcheck [dict create \
        noclk "Xdut inp inn outp outn clk vcm vdd 0 sh_core\n" \
        heldtran "Vclk clk 0 dc 1.5\n.control\n  tran 100p 560n\n.endc\n" \
        heldac "Vclk clk 0 dc 1.5\nac dec 10 1e4 1e10\n" \
        bare "Vclk CLK 0 @VDD@\nop\n" \
        cont "Vclk clk 0 pulse(1.5 0 35n\n+ 0.1n 0.1n 24.9n 50n)\ntran 100p 560n\n"]
} -result {{noclk: no clock line} {heldtran: a transient with the clock held at a level}}
test clock-num {SPICE times with scale suffixes and the unit s} -body {
    lmap s {50n 50ns 50NS 1.5 2meg 3k 0.1u 4e-9 .5p 5.} { format %.4g [::spectest::spicenum $s] }
} -result {5e-08 5e-08 5e-08 1.5 2e+06 3000 1e-07 4e-09 5e-13 5}
test clock-num-neg {a garbled SPICE number is an error, not a guess} -body {
    lmap s {8.0e 1.2.3 {} 50x 1e . - 5megx n 50n5} { list [catch {::spectest::spicenum $s} e] $e }
} -result {{1 {bad number '8.0e'}} {1 {bad number '1.2.3'}} {1 {bad number ''}} {1 {bad number '50x'}} {1 {bad number '1e'}} {1 {bad number '.'}} {1 {bad number '-'}} {1 {bad number '5megx'}} {1 {bad number 'n'}} {1 {bad number '50n5'}}}

# ======================================================================
# 4. Limit history against the milestone-1 snapshot spec/frozen.tsv
# (id, was, limit; written from the table by command, never retyped).
proc ::spectest::readfrozen {f} {
    set lines [split [string trimright [slurp $f] \n] \n]
    if {[lindex $lines 0] ne "id\twas\tlimit"} { error "[file tail $f]: bad header '[lindex $lines 0]'" }
    set d {}
    foreach l [lrange $lines 1 end] {
        set x [split $l \t]
        if {[llength $x] != 3} { error "[file tail $f]: bad line '$l'" }
        lassign $x id was lim
        if {[dict exists $d $id]} { error "[file tail $f]: $id twice" }
        dict set d $id [dict create was $was limit $lim]
    }
    return $d
}
# ROWS against SNAP (from readfrozen) and the table's frozen flag -> list
# of problems "id: rule: what".  Rules (issue 13):
#  a  every row is in the snapshot and keeps the snapshot's `was`; no
#     snapshot row is dropped (every row of the brief's table stays)
#  b  a brief row keeps the snapshot's limit
#  c  every bound within 2x of `was`, from zero (same sign, zero stays 0)
#  d  limit != was <=> exactly one -revised reason (> 20 characters)
#  e  a row revised in the snapshot keeps the snapshot's limit (no second
#     revision)
#  f  the table is frozen
proc ::spectest::history {rows snap frozen} {
    set bad {}
    if {$frozen ne "1"} { lappend bad "table: f: frozen flag is '$frozen', not 1" }
    set ids {}
    foreach r $rows {
        set id [dict get $r id]; set lim [dict get $r limit]; set was [dict get $r was]
        set rev [dict get $r revised]
        lappend ids $id
        if {![dict exists $snap $id]} {
            lappend bad "$id: a: no line in frozen.tsv"
        } else {
            set s [dict get $snap $id]
            if {![limeq $was [dict get $s was]]} { lappend bad "$id: a: was {$was} rewritten, frozen.tsv says {[dict get $s was]}" }
            if {[dict get $r brief] ne "-" && ![limeq $lim [dict get $s limit]]} {
                lappend bad "$id: b: brief row's limit {$lim} is not the frozen {[dict get $s limit]}"
            }
            if {![limeq [dict get $s limit] [dict get $s was]] && ![limeq $lim [dict get $s limit]]} {
                lappend bad "$id: e: revised a second time: {[dict get $s was]} -> {[dict get $s limit]} -> {$lim}"
            }
        }
        if {![limfactor2 $lim $was]} { lappend bad "$id: c: {$lim} is more than 2x from was {$was}" }
        if {[llength $rev] > 1} { lappend bad "$id: d: [llength $rev] -revised reasons; a limit changes once" }
        if {[limeq $lim $was]} {
            if {[llength $rev]} { lappend bad "$id: d: -revised but the limit is its was {$was}" }
        } elseif {[llength $rev] != 1 || [string length [string trim [lindex $rev 0]]] <= 20} {
            lappend bad "$id: d: limit {$lim} differs from was {$was} without one written reason"
        }
    }
    dict for {id s} $snap { if {$id ni $ids} { lappend bad "$id: a: in frozen.tsv but no longer in the table" } }
    return $bad
}
set frozentsv [file join $root spec frozen.tsv]
test hist-1 {the table keeps the milestone-1 snapshot: was, brief limits, 2x, one reasoned revision, frozen} -body {
    ::spectest::history [ksc::spec::rows] [::spectest::readfrozen $frozentsv] [ksc::spec::frozen]
} -result {}
test hist-2 {every was and limit in frozen.tsv is a well-formed limit} -body {
    set bad {}
    dict for {id s} [::spectest::readfrozen $frozentsv] {
        foreach k {was limit} { if {[catch {ksc::spec::checklimit $id [dict get $s $k]} e]} { lappend bad $e } }
    }
    set bad
} -result {}
test hist-3 {the frozen flag of the table is 1} -body { ksc::spec::frozen } -result 1

# Negative cases: a small table (and its snapshot) in a run folder with one
# row per rule; the check must name each.  A row the loader itself refuses
# gives the one problem "load: MESSAGE".
proc ::spectest::histof {table snap} {
    set d [ksc::rundir spectest_hist]
    spit [file join $d t.tcl] $table
    spit [file join $d frozen.tsv] $snap
    if {[catch {ksc::spec::load [file join $d t.tcl]} err]} { return [list "load: $err"] }
    history [ksc::spec::rows] [readfrozen [file join $d frozen.tsv]] [ksc::spec::frozen]
}
# GOT (from histof) against the refusal a case expects, WANT: a rule
# pattern ("x: c:*") that every problem matches, or "load: MESSAGE", the
# loader's exact refusal and nothing else.  -> caught, or GOT when the
# problems are none, another rule's or another refusal (so that a case
# cannot pass on the wrong error).
proc ::spectest::refused {got want} {
    if {[string match "load: *" $want]} {
        set ok [expr {$got eq [list $want]}]
    } else {
        set ok [expr {[llength $got] >= 1 && [llength [lsearch -all -glob $got $want]] == [llength $got]}]
    }
    expr {$ok ? "caught" : $got}
}
set R {"a reason that is long enough to count"}
set negsnap "id\twas\tlimit\nok\t<= 30\t<= 30\nx\t<= 30\t<= 30\n"
foreach {name what table snap want} [list \
    x25  "a 2.5x revision" \
        "frozen 1\nrow ok - {<= 30} mV b ci r\nrow x - {<= 75} mV b ci r -was {<= 30} -revised $R\n" $negsnap {x: c:*} \
    noreason "a revision without a reason" \
        "frozen 1\nrow ok - {<= 30} mV b ci r\nrow x - {<= 45} mV b ci r -was {<= 30}\n" $negsnap {x: d:*} \
    shortreason "a revision with a reason of a few words" \
        "frozen 1\nrow ok - {<= 30} mV b ci r\nrow x - {<= 45} mV b ci r -was {<= 30} -revised {too lax}\n" $negsnap {x: d:*} \
    tworev "two -revised" \
        "frozen 1\nrow ok - {<= 30} mV b ci r\nrow x - {<= 45} mV b ci r -was {<= 30} -revised $R -revised $R\n" $negsnap {x: d:*} \
    revnochange "a -revised on an unchanged limit" \
        "frozen 1\nrow ok - {<= 30} mV b ci r\nrow x - {<= 30} mV b ci r -revised $R\n" $negsnap {x: d:*} \
    waschanged "a changed was" \
        "frozen 1\nrow ok - {<= 30} mV b ci r\nrow x - {<= 45} mV b ci r -was {<= 40} -revised $R\n" $negsnap {x: a:*} \
    second "a second revision of a row revised in the snapshot" \
        "frozen 1\nrow ok - {<= 30} mV b ci r\nrow x - {<= 50} mV b ci r -was {<= 30} -revised $R\n" \
        "id\twas\tlimit\nok\t<= 30\t<= 30\nx\t<= 30\t<= 45\n" {x: e:*} \
    nosnap "a row missing from frozen.tsv" \
        "frozen 1\nrow ok - {<= 30} mV b ci r\nrow x - {<= 30} mV b ci r\nrow y - {<= 1} mV b ci r\n" $negsnap {y: a:*} \
    dropped "a frozen row dropped from the table" \
        "frozen 1\nrow ok - {<= 30} mV b ci r\n" $negsnap {x: a:*} \
    zero "a zero bound moved off zero" \
        "frozen 1\nrow ok - {<= 30} mV b ci r\nrow x - {in 0.1 30} mV b ci r -was {in 0 30} -revised $R\n" \
        "id\twas\tlimit\nok\t<= 30\t<= 30\nx\tin 0 30\tin 0 30\n" {x: c:*} \
    sign "a bound that changed sign" \
        "frozen 1\nrow ok - {<= 30} mV b ci r\nrow x - {in 3 6} mV b ci r -was {in -6 6} -revised $R\n" \
        "id\twas\tlimit\nok\t<= 30\t<= 30\nx\tin -6 6\tin -6 6\n" {x: c:*} \
    briefrow "a brief row whose limit moved from the snapshot" \
        "frozen 1\nrow ok - {<= 30} mV b ci r\nrow x {x <= 30 mV} {<= 45} mV b ci r -was {<= 30} -revised $R\n" $negsnap {x: b:*} \
    unfrozen "a table not frozen" \
        "row ok - {<= 30} mV b ci r\nrow x - {<= 30} mV b ci r\n" $negsnap {table: f:*} \
    badwas "a -was that is not a limit (the loader refuses it)" \
        "frozen 1\nrow ok - {<= 30} mV b ci r\nrow x - {<= 45} mV b ci r -was {<= 3O} -revised $R\n" $negsnap \
        {load: spec: t.tcl: spec: bad limit '<= 3O' in row x} \
    wasnolimit "a -was without its limit (the loader refuses it)" \
        "frozen 1\nrow ok - {<= 30} mV b ci r\nrow x - {<= 45} mV b ci r -was\n" $negsnap \
        {load: spec: t.tcl: spec: row x: options come in pairs (-was LIMIT, -revised WHY)} \
    revtypo "a misspelt -revised (the loader refuses it)" \
        "frozen 1\nrow ok - {<= 30} mV b ci r\nrow x - {<= 45} mV b ci r -was {<= 30} -revise $R\n" $negsnap \
        {load: spec: t.tcl: spec: row x: unknown option '-revise'; valid: -was, -revised} \
    revinverted "a revised window with lo > hi (the loader refuses it)" \
        "frozen 1\nrow ok - {<= 30} mV b ci r\nrow x - {in 30 20} mV b ci r -was {in 20 30} -revised $R\n" $negsnap \
        {load: spec: t.tcl: spec: bad limit 'in 30 20' in row x (lo > hi)} \
    ] {
    test hist-neg-$name "the history check bites: $what" -body {
        ::spectest::refused [::spectest::histof $table $snap] $want
    } -result caught -cleanup { ksc::spec::load }
}
test hist-neg-match {a case is caught only by its own refusal: not by none, another rule, another loader error, or a loader error where a rule is due} -body {
    set load {load: spec: t.tcl: spec: bad limit '<= 3O' in row x}
    list [::spectest::refused {} {x: c:*}] \
         [::spectest::refused {{x: c: one} {x: d: two}} {x: c:*}] \
         [::spectest::refused [list $load] {x: c:*}] \
         [::spectest::refused {{load: spec: t.tcl: spec: duplicate row x}} $load] \
         [::spectest::refused [list $load {x: c: one}] $load] \
         [::spectest::refused {{x: c: one}} $load] \
         [::spectest::refused [list $load] $load]
} -result [list {} {{x: c: one} {x: d: two}} {{load: spec: t.tcl: spec: bad limit '<= 3O' in row x}} \
    {{load: spec: t.tcl: spec: duplicate row x}} \
    {{load: spec: t.tcl: spec: bad limit '<= 3O' in row x} {x: c: one}} {{x: c: one}} caught]
test hist-neg-real {a copy of the real table with supply_v moved to 1.3..1.65 V fails the brief and history checks on that row only} -body {
    set d [ksc::rundir spectest_real]
    file mkdir [file join $d rows]
    foreach f [glob [file join $root spec rows *.tcl]] { file copy $f [file join $d rows] }
    set t [::spectest::slurp [file join $root spec table.tcl]]
    set n [regsub {(row supply_v "[^"]*" )\{in 1.35 1.65\}} $t {\1{in 1.3 1.65}} t]
    ::spectest::spit [file join $d table.tcl] $t
    ksc::spec::load [file join $d table.tcl]
    set h [::spectest::history [ksc::spec::rows] [::spectest::readfrozen $frozentsv] [ksc::spec::frozen]]
    list $n [llength [::spectest::briefcheck [ksc::spec::get supply_v]]] \
        [expr {[llength $h] > 0 && [llength [lsearch -all -glob $h {supply_v: *}]] == [llength $h]}]
} -result {1 1 1} -cleanup { ksc::spec::load }
test hist-neg-reload {after the negative cases the real table is back} -body {
    list [expr {[ksc::spec::get supply_v] ne ""}] [ksc::spec::frozen]
} -result {1 1}

# ======================================================================
# 5. No test is skipped.  The mechanisms of tcltest that skip a test are
# searched for in every tests/*.test outside comment lines; the patterns
# are put together here so that this file does not contain them whole.
proc ::spectest::skippats {} {
    list [string cat - constraints] [string cat known Bug] [string cat test Constraint] \
         [string cat tcltest:: skip] [string cat {(?:^|[;\[\{])\s*} sk ip {\s}] [string cat {\s-} sk ip {\s}]
}
# -> list of "LINENO: line" of TEXT that use a skip
proc ::spectest::skipfinds {text} {
    set out {}
    set n 0
    foreach l [split $text \n] {
        incr n
        if {[regexp {^\s*#} $l]} continue
        foreach p [skippats] {
            if {[regexp -- $p $l]} { lappend out "$n: [string trim $l]"; break }
        }
    }
    return $out
}
test noskip-1 {no tests/*.test skips a test (constraints, known bugs, skip)} -body {
    set bad {}
    foreach f [lsort [glob [file join $root tests *.test]]] {
        foreach h [::spectest::skipfinds [::spectest::slurp $f]] { lappend bad "[file tail $f]:$h" }
    }
    join $bad \n
} -result {}
test noskip-neg {the skip scan bites on each form, and not on comments or the word skipped} -body {
    set lines [list \
        "test a {x} -[string cat con straints] unix -body {}" \
        "test b {x} -body {} ;# [string cat known Bug]" \
        "[string cat test Constraint] foo 0" \
        "::tcltest::[string cat sk ip] a*" \
        "[string cat sk ip] {a b}" \
        "configure -[string cat sk ip] {a*}" \
        "# a comment about [string cat known Bug] is not a skip" \
        "puts {the rows are [string cat sk ip]ped nowhere}"]
    llength [::spectest::skipfinds [join $lines \n]]
} -result 6

# ======================================================================
# 6. The unmet list: every entry names a spec row, an allowed view, and
# has its corners, measured figure, why and fix.  Any well-formed list
# passes, the empty one too.
proc ::spectest::unmetcheck {entries} {
    set bad {}
    foreach e $entries {
        set id [dict get $e id]
        if {[ksc::spec::get $id] eq ""} { lappend bad "$id: not a spec row" }
        if {[dict get $e view] ni [ksc::unmet::allviews]} { lappend bad "$id: bad view [dict get $e view]" }
        foreach k {corners measured why fix} {
            if {[string trim [dict get $e $k]] eq ""} { lappend bad "$id: empty $k" }
        }
        # a corner is a set (ci, pvt), a corner name, a glob, or for lay a block
        foreach c [dict get $e corners] {
            if {$c in {ci pvt} || [string match {*[*?]*} $c] || [regexp {^mc[0-9]+_[0-9]+$} $c]} continue
            if {[dict get $e view] eq "lay" && ($c in [ksc::blocks] || $c eq "top")} continue
            if {[catch {ksc::corner::parse $c}]} { lappend bad "$id: bad corner '$c'" }
        }
    }
    return $bad
}
test unmet-1 {spec/unmet.tcl loads and every entry is well-formed} -body {
    ksc::unmet::load
    ::spectest::unmetcheck [ksc::unmet::entries]
} -result {}
test unmet-neg-1 {an entry for a row that does not exist is refused} -body {
    set f [::spectest::spit [file join [ksc::rundir spectest_unmet] u.tcl] \
        "unmet no_such_row sch ci {1 mV} {a why} {a fix}\n"]
    ksc::unmet::load $f
} -returnCodes error -match glob -result {*no_such_row*not a spec row*} -cleanup { ksc::unmet::load }
test unmet-neg-2 {an entry with a bad view or an empty fix is refused} -body {
    set d [ksc::rundir spectest_unmet]
    set f1 [::spectest::spit [file join $d u1.tcl] "unmet supply_v gds ci {1 V} {a why} {a fix}\n"]
    set f2 [::spectest::spit [file join $d u2.tcl] "unmet supply_v sch ci {1 V} {a why} {}\n"]
    list [catch {ksc::unmet::load $f1}] [catch {ksc::unmet::load $f2}]
} -result {1 1} -cleanup { ksc::unmet::load }
test unmet-neg-3 {the entry check bites on a hand-made bad entry} -body {
    llength [::spectest::unmetcheck [list [dict create id nosuch view gds corners {zz_9_9} measured "" why w fix f]]]
} -result 4

cleanupTests
