# seed.test -- a figure that rests on random draws repeats: every bench
# template with a random source takes the driver's seed, and a seeded
# bench run twice gives the same number.
#   seed-scan-1  every blocks/*/bench/*.sp with a random source (trnoise,
#                trrandom, agauss/gauss/aunif/unif/sunif/sgauss, mc_source,
#                a *_mm or mc model section, @MC@, Monte Carlo spec rows)
#                has `setseed @SEED@` in its .control block before the
#                first analysis or draw, and, for draws made when the
#                netlist is read, an mc_source after it; none uses trnoise;
#   seed-scan-2  the same scan on hand-made templates: each unseeded form is
#                reported, the seeded ones are not;
#   seed-ng-1    the ngspice facts the scan rests on, on one-resistor decks
#                (well under a second): setseed fixes trrandom and, through
#                mc_source, agauss; it fixes neither trnoise nor agauss
#                without mc_source;
#   seed-xo-1    xo_jitter -short at tt, the deck `ksc sim xo_jitter -corner
#                tt -short` writes, run twice: the same number;
#   seed-xo-2    the same deck with @SEED@ = 2 (the only changed line): a
#                different number, so seed-xo-1's identity can fail.
# The three xo_jitter decks run in one pool (ksc::deck::runall): about
# 45 s wall on KSC_JOBS=2 (two at once, then one; about 21 s a deck).
# Rows go to a results folder of this file's own, never build/results.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc
ksc::resultsdir [ksc::rundir seedtest]

namespace eval ::seedtest {
    # ngspice commands a seed must come before: analyses, and mc_source
    variable analysis {^\s*(op|dc|ac|tran|noise|pz|sens|tf|disto|pss|sp|run)\M}
    variable ctlrand {\m(sgauss|sunif|rnd|poisson|exponential)\s*\(}
    variable memo
    array set memo {}
}
proc ::seedtest::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc ::seedtest::spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc ::seedtest::once {key script} {
    variable memo
    if {![info exists memo($key)]} { set memo($key) [list [catch {uplevel #0 $script} r] $r] }
    lassign $memo($key) code r
    if {$code} { error $r }
    return $r
}

# The lines of a template that are not comments (`*` first), each with 1
# inside the .control block and 0 outside -> {in line in line ...}
proc ::seedtest::lines {text} {
    set out {}
    set in 0
    foreach l [split $text \n] {
        if {[regexp {^\s*\*} $l]} continue
        if {[regexp -nocase {^\s*\.control\M} $l]} { set in 1; continue }
        if {[regexp -nocase {^\s*\.endc\M} $l]} { set in 0; continue }
        lappend out $in $l
    }
    return $out
}

# The random draws of a template -> sorted list of {kind what}.  kind:
#   run     drawn while the deck runs (trrandom, the control language's
#           sgauss ...): setseed before them fixes them;
#   parse   drawn when the netlist is read, before .control starts (agauss
#           and friends, a *_mm or mc model section, @MC@ which selects
#           the kit's _mm section): only an mc_source after setseed redraws
#           them from the seed;
#   noseed  trnoise: ngspice-45 draws it from a pool filled at start-up,
#           which no seed reaches (seed-ng-1).
proc ::seedtest::uses {text} {
    variable ctlrand
    set u {}
    foreach {in l} [lines $text] {
        if {[regexp -nocase {\mtrnoise\s*\(} $l]} { lappend u {noseed trnoise} }
        if {[regexp -nocase {\mtrrandom\s*\(} $l]} { lappend u {run trrandom} }
        if {$in && [regexp -nocase $ctlrand $l -> f]} { lappend u [list run [string tolower $f]] }
        if {!$in && [regexp -nocase {\m(agauss|gauss|aunif|unif|sgauss|sunif)\s*\(} $l -> f]} {
            lappend u [list parse [string tolower $f]]
        }
        if {[regexp -nocase {^\s*\.lib\s+\S+\s+(\w+_mm|mc)\s*$} $l -> s]} { lappend u [list parse ".lib $s"] }
        if {[string match *@MC@* $l]} { lappend u {parse @MC@} }
        if {$in && [regexp -nocase {^\s*mc_source\M} $l]} { lappend u {parse mc_source} }
    }
    lsort -unique $u
}

# What keeps a template's draws from repeating -> list of problems ({} when
# it has no random draw, or every draw follows the driver's seed).  EXTRA:
# draws the template does not show (a bench with Monte Carlo rows is
# prepared with the kit's _mm section).
proc ::seedtest::problems {text {extra {}}} {
    variable analysis
    variable ctlrand
    set u [lsort -unique [concat [uses $text] $extra]]
    if {![llength $u]} { return {} }
    set p {}
    foreach x $u {
        if {[lindex $x 0] eq "noseed"} { lappend p "[lindex $x 1]: no seed reaches it in ngspice-45 (use trrandom)" }
    }
    # line numbers inside the .control block: the seed, the first analysis
    # or draw, the first analysis proper, the first mc_source after the seed
    set k 0; set nctl 0; set seed -1; set lit ""; set first -1; set firstan -1; set redraw -1
    foreach {in l} [lines $text] {
        if {!$in} continue
        incr nctl
        if {$seed < 0 && [regexp {^\s*setseed\s+@SEED@\s*$} $l]} { set seed $k }
        if {[regexp {^\s*setseed\M(.*)$} $l -> a] && [string trim $a] ne "@SEED@"} { set lit [string trim $l] }
        set an [regexp -nocase $analysis $l]
        set mc [regexp -nocase {^\s*mc_source\M} $l]
        if {$first < 0 && ($an || $mc || [regexp -nocase $ctlrand $l])} { set first $k }
        if {$firstan < 0 && $an} { set firstan $k }
        if {$seed >= 0 && $redraw < 0 && $mc} { set redraw $k }
        incr k
    }
    if {!$nctl} { return [lappend p "no .control block: no place for setseed @SEED@"] }
    if {$seed < 0} {
        lappend p "no `setseed @SEED@` in .control[expr {$lit ne {} ? " (has `$lit`: not the driver's seed)" : {}}]"
    } elseif {$first >= 0 && $seed > $first} {
        lappend p "`setseed @SEED@` after the first analysis or draw"
    }
    set parse [lmap x $u { if {[lindex $x 0] eq "parse" && [lindex $x 1] ne "mc_source"} { lindex $x 1 } else continue }]
    if {[llength $parse] && $seed >= 0 && !($redraw > $seed && ($firstan < 0 || $redraw < $firstan))} {
        lappend p "draws made when the netlist is read ([join $parse {, }]) not redrawn: no mc_source between setseed and the first analysis"
    }
    return $p
}

# ---- the templates
test seed-scan-1 {every bench template with a random source takes the driver's seed (setseed @SEED@ first in .control; mc_source after it for parse-time draws; no trnoise); xo_jitter is one} -body {
    set rand {}
    set bad {}
    foreach f [lsort [glob [file join $root blocks * bench *.sp]]] {
        set b [file rootname [file tail $f]]
        set extra [expr {[llength [ksc::spec::forbench $b mc]] ? {{parse {Monte Carlo rows}}} : {}}]
        set t [::seedtest::slurp $f]
        if {![llength [concat [::seedtest::uses $t] $extra]]} continue
        lappend rand $b
        foreach p [::seedtest::problems $t $extra] { lappend bad "$b: $p" }
    }
    puts "templates with random draws: $rand"
    list [expr {"xo_jitter" in $rand}] $bad
} -output {templates with random draws: *} -match glob -result {1 {}}

# Hand-made templates: one resistor fed by a random source, the seed line
# (if any) where the case puts it.
proc ::seedtest::tpl {src pre post} {
    return "* hand-made\n$src\nR1 n 0 1k\n.control\n$pre\ntran 0.05n 10n\n$post\n.endc\n.end\n"
}
test seed-scan-2 {the scan on hand-made templates: trnoise, a missing, late or literal seed, agauss without mc_source are reported; seeded forms and a template with no draw are not} -body {
    set tr {V1 n 0 trrandom(2 0.5n 0 1 0)}
    set tn {V1 n 0 trnoise(1 0.5n 0 0)}
    set ag ".param p = agauss(1, 0.1, 1)\nV1 n 0 {p}"
    set cases [list \
        trnoise_noseed     [::seedtest::tpl $tn {} {}] \
        trnoise_seeded     [::seedtest::tpl $tn {setseed @SEED@} {}] \
        trrandom_noseed    [::seedtest::tpl $tr {} {}] \
        trrandom_late      [::seedtest::tpl $tr {} {setseed @SEED@}] \
        trrandom_literal   [::seedtest::tpl $tr {setseed 7} {}] \
        agauss_nomcsource  [::seedtest::tpl $ag {setseed @SEED@} {}] \
        mm_nomcsource      [::seedtest::tpl ".lib \"k.lib\" tt_mm\nV1 n 0 1" {setseed @SEED@} {}] \
        nocontrol          "* hand-made\nV1 n 0 trrandom(2 0.5n 0 1 0)\nR1 n 0 1k\n.tran 0.05n 10n\n.end\n" \
        trrandom_seeded    [::seedtest::tpl $tr {setseed @SEED@} {}] \
        agauss_mcsource    [::seedtest::tpl $ag "setseed @SEED@\nmc_source" {}] \
        nodraw             [::seedtest::tpl {V1 n 0 1} {} {}]]
    set out {}
    foreach {name t} $cases { lappend out $name [llength [::seedtest::problems $t]] }
    # the brief's case, by what it says
    lappend out [::seedtest::problems [::seedtest::tpl $tn {} {}]]
} -result {trnoise_noseed 2 trnoise_seeded 1 trrandom_noseed 1 trrandom_late 1 trrandom_literal 1 agauss_nomcsource 1 mm_nomcsource 1 nocontrol 1 trrandom_seeded 0 agauss_mcsource 0 nodraw 0 {{trnoise: no seed reaches it in ngspice-45 (use trrandom)} {no `setseed @SEED@` in .control}}}

# ---- ngspice: which draws a seed fixes.  Each deck run twice as separate
# ngspice processes (seed 5 both times); a value printed as `a = ...`.
test seed-ng-1 {ngspice-45: setseed fixes trrandom and (through mc_source) agauss; it fixes neither trnoise nor agauss without mc_source} -body {
    set decks [dict create \
        trrandom "* t\nV1 n 0 trrandom(2 0.5n 0 1 0)\nR1 n 0 1k\n.control\nsetseed 5\ntran 0.05n 10n\nlet a = v(n)\[150\]\nprint a\n.endc\n.end\n" \
        agauss_mcsource "* t\n.param p = agauss(1k, 100, 1)\nV1 n 0 1\nR1 n 0 {p}\n.control\nsetseed 5\nmc_source\nop\nlet a = -i(v1)\nprint a\n.endc\n.end\n" \
        trnoise "* t\nV1 n 0 trnoise(1 0.5n 0 0)\nR1 n 0 1k\n.control\nsetseed 5\ntran 0.05n 10n\nlet a = v(n)\[150\]\nprint a\n.endc\n.end\n" \
        agauss_parse "* t\n.param p = agauss(1k, 100, 1)\nV1 n 0 1\nR1 n 0 {p}\n.control\nsetseed 5\nop\nlet a = -i(v1)\nprint a\n.endc\n.end\n"]
    set top [ksc::rundir seedtest_ng]
    set jobs {}
    dict for {name t} $decks {
        foreach k {1 2} {
            set d [file join $top ${name}_$k]
            file mkdir $d
            ::seedtest::spit [file join $d deck.sp] $t
            lappend jobs [list $d [file join $d deck.sp]]
        }
    }
    set done [ksc::deck::runall $jobs]
    set out {}
    dict for {name t} $decks {
        set v {}
        foreach k {1 2} {
            set p [ksc::deck::parse [::seedtest::slurp [file join $top ${name}_$k ngspice.log]]]
            lappend v [lindex [dict get [dict get $p vals] a] end]
        }
        lassign $v v1 v2
        if {![ksc::spec::isnum $v1] || ![ksc::spec::isnum $v2]} { lappend out $name "no number: $v" ; continue }
        lappend out $name [expr {$v1 eq $v2 ? "same" : "differ"}]
    }
    set out
} -result {trrandom same agauss_mcsource same trnoise differ agauss_parse differ}

# ---- xo_jitter: the deck `ksc sim xo_jitter -corner tt -short` writes, twice,
# and once more with @SEED@ = 2, all three in one pool.
proc ::seedtest::xo {} {
    ::seedtest::once xo {
        set preps {}
        foreach k {1 2} { lappend preps [lindex [ksc::sim::prep xo_jitter -corner tt -short] 1] }
        lappend preps [ksc::deck::prepare xo_jitter [dict get [lindex $preps 0] corners] \
                           [dict create view sch short 1 seed 2 params [ksc::sim::params xo_jitter] tag xo_jitter_seed2]]
        set jobs {}
        foreach p $preps { lappend jobs {*}[dict get $p jobs] }
        set t0 [::tcl::clock::milliseconds]
        set done [ksc::deck::runall $jobs]
        set secs [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
        set vals {}; set decks {}
        foreach p $preps name {xo_jitter_run1 xo_jitter_run2 xo_jitter_seed2} {
            set rows [ksc::deck::collect $p $done]
            ksc::record $name $rows
            set r [lsearch -inline -index 0 $rows xo_jitter_ps]
            lappend vals [lindex $r 2]
            lappend decks [::seedtest::slurp [lindex [dict get $p jobs] 0 1]]
        }
        puts "xo_jitter -short tt, 3 decks in one pool of [ksc::ncores]: $secs s; xo_jitter_ps: $vals"
        dict create vals $vals decks $decks secs $secs
    }
}
# the lines ngspice reads (comment lines aside) that differ between two decks
proc ::seedtest::difflines {a b} {
    set la [lsearch -all -inline -not -regexp [split $a \n] {^\s*\*}]
    set lb [lsearch -all -inline -not -regexp [split $b \n] {^\s*\*}]
    set out {}
    if {[llength $la] != [llength $lb]} { return [list "[llength $la] vs [llength $lb] lines"] }
    foreach x $la y $lb { if {$x ne $y} { lappend out [string trim $x] [string trim $y] } }
    return $out
}

test seed-xo-1 {xo_jitter -short at tt, the same deck run twice: xo_jitter_ps is a finite number and the same both times} -body {
    set r [::seedtest::xo]
    lassign [dict get $r vals] v1 v2
    lassign [dict get $r decks] d1 d2
    list [ksc::spec::isnum $v1] [ksc::spec::isnum $v2] [expr {$v1 eq $v2}] [::seedtest::difflines $d1 $d2]
} -output {*} -match glob -result {1 1 1 {}}

test seed-xo-2 {the same deck with @SEED@ = 2 (the setseed line its only change): a different xo_jitter_ps, so the identity check can fail} -body {
    set r [::seedtest::xo]
    lassign [dict get $r vals] v1 - v3
    lassign [dict get $r decks] d1 - d3
    list [ksc::spec::isnum $v3] [expr {$v1 ne $v3}] [::seedtest::difflines $d1 $d3]
} -output {*} -match glob -result {1 1 {{setseed 1} {setseed 2}}}

cleanupTests
