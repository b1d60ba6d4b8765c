# core.test -- unit tests of the driver: templates, .meas parsing, corners,
# the spec table, result rows and bad input.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc
set cases [file join $root tests cases]
ksc::resultsdir [ksc::rundir coretest]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
source [file join $root tests chk.tcl]
# The logs the parser is tested on are made here, from decks kept in
# tests/cases, into a run folder: no simulator output is committed.
set logs [ksc::rundir corelogs]
foreach deck {print5 meas_failed no_converge} {
    catch {exec ngspice -b [file join $root tests cases $deck.sp] > [file join $logs $deck.log] 2>@1}
}
proc ksc_exec {args} {
    # run bin/ksc; return {exitcode stdout+stderr}
    set rc [catch {exec tclsh [file join $::root bin ksc] {*}$args 2>@1} out opt]
    regsub {\nchild process exited abnormally$} $out {} out
    if {$rc} {
        set ec [dict get $opt -errorcode]
        return [list [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}] $out]
    }
    return [list 0 $out]
}

# ---- template filling
test fill-1 {placeholders are filled} -body {
    ksc::deck::fill "a @TEMP@ b @VDD@" {TEMP 85 VDD 1.35}
} -result {a 85 b 1.35}
test fill-2 {an unfilled placeholder is an error, not a silent default} -body {
    ksc::deck::fill "x @TEMP@ @NOPE@" {TEMP 27}
} -returnCodes error -match glob -result {*@NOPE@*}
test fill-3 {lower-case and lone @ are left alone} -body {
    ksc::deck::fill "user@host @t@ @TEMP@" {TEMP 1}
} -result {user@host @t@ 1}
test fill-4 {the model library line names the corner section} -body {
    list [string match "*combined/sky130.lib.spice\" ss" [ksc::deck::libline ss]] \
         [string match "*\" ff_mm" [ksc::deck::libline ff 1]]
} -result {1 1}

# ---- conditional template lines (*@if NAME=VALUE / NAME!=VALUE, *@else, *@endif)
test cond-1 {*@if keeps or drops lines by a parameter's value; nesting; directives stay as comments} -body {
    set t "a\n*@if RSRC=vi\nVI @RSRC@\n*@else\nNORTON\n*@if RSRC!=inf\nR @RSRC@\n*@endif\n*@endif\nz"
    lmap v {vi 1e6 inf} { lsearch -all -inline -not -glob [split [ksc::deck::fill $t [list RSRC $v]] \n] {\*@*} }
} -result {{a {VI vi} z} {a NORTON {R 1e6} z} {a NORTON z}}
test cond-2 {malformed conditionals are errors, never silently kept} -body {
    list [catch {ksc::deck::fill "*@if RSRC=vi\nx" {RSRC vi}} e1] [string match *endif* $e1] \
         [catch {ksc::deck::fill "*@endif" {RSRC vi}}] \
         [catch {ksc::deck::fill "*@if NOPE=1\n*@endif" {RSRC vi}} e3] [string match *NOPE* $e3] \
         [catch {ksc::deck::fill "*@if RSRC\n*@endif" {RSRC vi}}]
} -result {1 1 1 1 1 1}

# ---- bench variants (*@variant NAME PARAM=VALUE ?views=...?)
test variant-1 {sh_step and sh_loop declare the high-impedance source variant} -body {
    list [dict get [ksc::benchvariants sh_step] hiz params] [dict get [ksc::benchvariants sh_loop] hiz params] \
         [dict get [ksc::benchvariants sh_loop] hiz views] [dict size [ksc::benchvariants vi_dc]]
} -result {{RSRC inf} {RSRC inf} sch 0}
test variant-2 {a variant's tables map to its own views in the unmet list} -body {
    lmap n {sh_step_hiz sh_step_hiz_pex sh_step_hiz_pexc sh_loop_hiz_pvt sh_step sh_step_pex opamp_ac_pvt} { ksc::unmet::nameview $n }
} -result {{sh_step sch_hiz} {sh_step pex_hiz} {sh_step pexc_hiz} {sh_loop pvt_hiz} {sh_step sch} {sh_step pex} {opamp_ac pvt}}
test variant-3 {an unknown variant, or a parameter given twice (by -variant and by hand), is a usage error} -body {
    list [ksc_exec sim sh_step -variant nope] [lindex [ksc_exec sim sh_step -variant hiz -rsrc 1e6] 0] [lindex [ksc_exec sim vi_dc -variant hiz] 0]
} -match glob -result {{2 *no variant 'nope'*} 2 2}
test variant-4 {check plans every ci row of a variant on each of its views (the ideal source on the schematic only: its extracted views are the long run's)} -body {
    set plan [ksc::unmet::plan sh_core]
    lmap n {sh_step_hiz sh_step_hiz_pexc sh_step_hiz_pex sh_loop_hiz sh_loop_hiz_pex sh_loop_hiz_pexc} {
        llength [lsearch -all -index 0 $plan $n]
    }
} -result [list 8 0 0 13 0 0]

# ---- .meas parsing on logs made above from the decks in tests/cases
test parse-1 {print lines of an ngspice log} -body {
    set d [dict get [ksc::deck::parse [slurp [file join $logs print5.log]]] vals]
    list [lsort [dict keys $d]] [expr {abs([lindex [dict get $d vi_gm_us] 0] - 80.0) < 0.01}]
} -result {{vi_fs_ua vi_gm_us vi_lin_pct vi_match_pct} 1}
test parse-2 {a Monte Carlo log gives one value per run, in order} -body {
    set d [dict get [ksc::deck::parse [slurp [file join $logs print5.log]]] vals]
    llength [dict get $d vi_match_pct]
} -result 5
test parse-3 {a failed meas is reported as failed, with no value} -body {
    set p [ksc::deck::parse [slurp [file join $logs meas_failed.log]]]
    list [dict get $p failed] [dict exists [dict get $p vals] foo] [dict exists [dict get $p vals] r]
} -result {foo 0 1}
test parse-4 {a run that did not converge is flagged} -body {
    expr {[ksc::deck::trouble [slurp [file join $logs no_converge.log]]] ne ""}
} -result 1
test parse-5 {a clean log is not flagged} -body {
    ksc::deck::trouble [slurp [file join $logs print5.log]]
} -result {}
test parse-6 {nan is kept as NaN, never as a number} -body {
    dict get [dict get [ksc::deck::parse "x_a = nan\n"] vals] x_a
} -result NaN

# ---- corners
test corner-1 {ci set} -body { ksc::corner::resolve {-corners ci} } \
    -result {ff_1.65_-40 ss_1.35_85 tt_1.5_27}
test corner-2 {pvt is all 45} -body { llength [ksc::corner::resolve {-corners pvt}] } -result 45
test corner-3 {-corner -temp -vdd} -body { ksc::corner::resolve {-corner ss -temp 85 -vdd 1.35} } \
    -result {ss_1.35_85}
test corner-4 {process list with common temp} -body { ksc::corner::resolve {-corners {tt ss ff} -temp 85} } \
    -result {ff_1.5_85 ss_1.5_85 tt_1.5_85}
test corner-5 {unknown process} -body { ksc::corner::resolve {-corner xx} } \
    -returnCodes error -match glob -result {*unknown corner 'xx'; valid: tt, ss, ff, sf, fs*}
test corner-6 {bad temperature} -body { ksc::corner::resolve {-corner tt -temp hot} } \
    -returnCodes error -match glob -result {*bad temperature*}
test corner-7 {full corner names parse} -body { ksc::corner::parse sf_1.65_-40 } -result {sf 1.65 -40}

# ---- spec table
set brief [slurp [file join $root .. shared docs BRIEF.md]]
set briefrows {supply_v clock_mhz sh_settle_ns sh_fullscale_ua sh_thd_db opamp_gain_db opamp_gbw_mhz
    opamp_pm_deg mocd_inl_lsb mocd_monotonic psr_spur_dbc xo_negres_ratio xo_current_ua xo_duty_pct
    total_current_ma area_mm2}
test spec-1 {every brief row is present} -body {
    lmap id $briefrows { expr {[ksc::spec::get $id] eq "" ? $id : [continue]} }
} -result {}
test spec-2 {each brief row's figure is the brief's text, verbatim} -body {
    set bad {}
    set flat [regsub -all {\s+} $brief " "]
    foreach id $briefrows {
        set b [dict get [ksc::spec::get $id] brief]
        if {[string first $b $flat] < 0} { lappend bad $id }
    }
    set bad
} -result {}
test spec-3 {the table is frozen after the first milestone} -body { ksc::spec::frozen } -result 1
test spec-4 {every brief row has a reason} -body {
    lmap id $briefrows { expr {[string length [dict get [ksc::spec::get $id] reason]] > 20 ? [continue] : $id} }
} -result {}
test spec-5 {every printed figure of every bench template is a spec row} -body {
    set bad {}
    foreach b [ksc::benches] {
        foreach l [split [slurp [ksc::benchfile $b]] \n] {
            # a print redirected to a file (print ... > f) is a table, not a figure
            if {[string first > $l] < 0 && [regexp {^\s*(?:print|\.?meas\s+\S+)\s+(.*)$} $l -> rest]} {
                foreach n $rest {
                    if {[regexp {^[a-z][a-z0-9]*_[a-z0-9_]+$} $n] && ![string match x_* $n]
                        && [ksc::spec::get $n] eq ""} { lappend bad "$b:$n" }
                }
            }
        }
    }
    set bad
} -result {}
test spec-6 {a bad limit in a table is refused} -body {
    set f [file join [ksc::rundir spectest] t.tcl]
    set fh [open $f w]; puts $fh {row a "-" {>> 3} V b ci "r"}; close $fh
    ksc::spec::load $f
} -returnCodes error -match glob -result {*bad limit*} -cleanup { ksc::spec::load }
test margin-1 {margins are positive when passing} -body {
    list [ksc::spec::margin {>= 50} 53] [ksc::spec::margin {<= 22} 25] \
         [ksc::spec::margin {in 45 55} 54] [ksc::spec::margin {== 1} 0]
} -result {3 -3 1 -1}

# ---- result rows
test record-1 {TSV columns exactly, FAIL on missing and NaN, PASS on margin} -body {
    set n [ksc::record _unit {{vi_gm_us tt_1.5_27 80} {vi_gm_us ss_1.35_85 NaN log1} {vi_gm_us ff_1.65_-40 missing log2}}]
    set rows [split [string trim [slurp [file join [ksc::resultsdir] _unit.tsv]]] \n]
    list $n [lindex $rows 0] [lindex [split [lindex $rows 1] \t] 7] [lindex [split [lindex $rows 2] \t] 7] \
        [lindex [split [lindex $rows 3] \t] 8]
} -output {*} -match glob -result [list 2 "id\tcorner\tvalue\tunit\tlimit\tbrief\tmargin\tstatus" PASS FAIL log2]
test record-2 {a figure with no spec row is a FAIL, never dropped} -body {
    ksc::record _unit {{no_such_row tt_1.5_27 1}}
} -output {*} -match glob -result 1
test record-3 {a later run replaces, never mixes with, an earlier one} -body {
    ksc::record _unit {{vi_gm_us tt_1.5_27 80} {vi_gm_us ss_1.35_85 81}}
    ksc::record _unit {{vi_gm_us tt_1.5_27 79}}
    llength [split [string trim [slurp [file join [ksc::resultsdir] _unit.tsv]]] \n]
} -output {*} -match glob -result 2
test rundir-1 {two run folders never collide} -body {
    expr {[ksc::rundir x] ne [ksc::rundir x]}
} -result 1

# ---- bad input, through the shell front end
test bad-1 {unknown verb: one line, exit 2} -body { ksc_exec frob } \
    -result {2 {ksc: unknown verb 'frob'; valid: hand, sim, mc, lay, drc, lvs, pex, sheet, check, verdict, release, list, help}}
test bad-2 {unknown bench} -body { ksc_exec sim nosuch } -match glob -result {2 {ksc: unknown bench 'nosuch'; valid: *vi_dc*}}
test bad-3 {unknown corner} -body { ksc_exec sim vi_dc -corner zz } -match glob \
    -result {2 {ksc: unknown corner 'zz'; valid: tt, ss, ff, sf, fs}}
test bad-4 {unknown option} -body { ksc_exec sim vi_dc -colour red } -match glob -result {2 {ksc: unknown option '-colour'*}}
# run in a scratch copy of the tree: the stopped verb rewrites its table
# (as failed), which must not be check's vi_dc table of this run
test bad-5 {missing PDK_ROOT names it (a scratch copy of the tree), and the table it stopped on is failed} -body {
    set t [::chk::tree bad5]
    set save $::env(PDK_ROOT); unset ::env(PDK_ROOT)
    try {
        set rc [catch {exec tclsh [file join $t bin ksc] sim vi_dc 2>@1} out]
    } finally { set ::env(PDK_ROOT) $save }
    regsub {\nchild process exited abnormally$} $out {} out
    set tab [slurp [file join $t build results vi_dc.tsv]]
    list $rc $out [regexp -all -line {\tfailed\t.*\tFAIL\tPDK_ROOT is not set} $tab]
} -result {1 {ksc: PDK_ROOT is not set (expected the folder holding sky130A)} 3}
test bad-6 {missing tool names it} -body {
    set save $::env(PATH); set ::env(PATH) /nonexistent
    set r [catch {ksc::need ngspice} m]
    set ::env(PATH) $save
    list $r $m
} -result {1 {ksc: tool not found on PATH: ngspice}}
test bad-7 {unknown view} -body { ksc_exec sim vi_dc -view gds } -result {2 {ksc: unknown view 'gds'; valid: sch, lay, pexc, pex}}
test bad-8 {bad mc runs} -body { ksc_exec mc vi_dc -runs many } -match glob -result {2 {ksc: bad -runs*}}

# ---- fault-test helpers (lib/ksc/fault.tcl): a row without a number is
# "nosim", never FAIL, so a deck that did not run cannot pass a fault test
test faultrow-1 {simstatus: FAIL with a number, nosim without, none when absent} -body {
    set d [ksc::rundir faultrow]
    set fh [open [file join $d b.tsv] w]
    puts $fh "id\tcorner\tvalue\tunit\tlimit\tbrief\tmargin\tstatus"
    puts $fh "x_a\ttt_1.5_27\t250.3\tmV\t<= 150\t-\t-100.3\tFAIL"
    puts $fh "x_b\ttt_1.5_27\tfailed\tmV\t<= 150\t-\t-\tFAIL"
    close $fh
    list [ksc::fault::simstatus b x_a tt_1.5_27 $d] [ksc::fault::simstatus b x_b tt_1.5_27 $d] \
         [ksc::fault::simstatus b x_c tt_1.5_27 $d] [ksc::fault::row b x_a tt_1.5_27 $d]
} -result {FAIL nosim none {250.3 FAIL}}
test faultrow-2 {cmdetshort plants one 1 ohm outp-y resistor before .ends opamp and keeps net y} -body {
    lassign [ksc::fault::cmdetshort [slurp [file join $root blocks opamp opamp.spice]]] n t
    list $n [regexp {(?n)^RFAULT outp y 1\n\.ends opamp} $t] [regexp {(?n)^XM3 outp vdd y } $t]
} -result {1 1 1}

test list-1 {ksc list shows blocks and benches} -body { ksc_exec list } -match glob -result {0 {blocks:*vi*benches:*vi_dc*}}
test pkg-1 {package require ksc from plain tclsh} -body {
    exec tclsh << "lappend auto_path [file join $root lib]; puts \[package require ksc\]"
} -result 0.1

cleanupTests
