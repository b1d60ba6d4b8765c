# gates.test -- every gate fails closed (issue 24): each checker is fed its
# whole input (which must pass, or count what it holds), the input removed,
# and the input garbled; every removed or garbled one must FAIL, with one
# line naming the input and what is wrong.  The damaged inputs are committed
# in tests/cases/gates (written by tests/cases/gates/make.tcl from the
# project's own runs on block vi); the layout checks are fed damaged copies
# of the .mag that tests/check.test (`ksc check`) laid out in this run.
#
#   gate                       whole            removed              garbled
#   Magic DRC count            gates-magic-1    gates-magic-2 (empty, no count)   gates-magic-3 (cut, 2x, no rule)
#   KLayout report             gates-klayout-1  gates-klayout-2 (empty)          gates-klayout-3 (truncated, no items, top cell, category)
#   netgen LVS                 gates-lvs-1      gates-lvs-2 (final line only + {}, no json, no log)  gates-lvs-3 (no final line, no badnets, no pins, devices, properties, cut json, ports swapped)
#   .meas parser               gates-meas-1     gates-meas-2 (empty log, missing figure)  gates-meas-3 (cut mid-line, 8.0e, 1.2.3)
#   deck end mark              gates-deck-1     gates-deck-2 (no .endc)          gates-deck-2 (two .endc)
#   verdict                    gates-verdict-1  gates-verdict-2 (no header)      gates-verdict-3 (garbage PASS, missing column, value outside with PASS)
#   unmet loader               gates-unmet-1    gates-unmet-2 (missing: verdict, release exit 2)  gates-unmet-3 (malformed: exit 2)
#   verbs that stop early      gates-verb-1 (lvs), gates-verb-2 (drc), gates-verb-3 (sim), gates-verb-4 (mc): old PASS rows rewritten as failed
#   wrong kit                  gates-kit-1 (sim vi_dc, drc vi with PDK_ROOT at .../nokit, empty and absent)
#   guard ring check           gates-ring-1     gates-ring-2 (no file)           gates-ring-3 (no caps, no vss label, empty)
#   shield check               gates-shield-1   gates-shield-2 (no file)         gates-shield-3 (no clk label, no vss label, no metal3, empty)
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc
source [file join $root tests chk.tcl]
# synthetic rows go to a folder of this file, never build/results
set keepres [ksc::resultsdir]
ksc::resultsdir [ksc::rundir gatestest]
set cases [file join $root tests cases gates]

namespace eval ::gt {}
proc ::gt::case {name} { ksc::deck::slurp [file join $::cases $name] }
proc ::gt::spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh; return $f }
# the error message of SCRIPT, or "no error: RESULT"
proc ::gt::err {script} {
    if {[catch {uplevel 1 $script} e]} { return $e }
    return "no error: $e"
}
# the verdict (ksc::record, then the re-judged row) of VALUE for row ID
proc ::gt::gate {id corner value} {
    set name gate_$id
    ksc::record $name [list [list $id $corner $value]] 0
    lindex [ksc::fault::row $name $id $corner] 1
}
# run bin/ksc of TREE (a scratch copy) with ENV (a dict) -> {exitcode output}
proc ::gt::ksc {tree envd args} {
    set keep [array get ::env]
    try {
        dict for {k v} $envd { set ::env($k) $v }
        set rc [catch {exec tclsh [file join $tree bin ksc] {*}$args 2>@1} out opt]
    } finally {
        foreach k [array names ::env] { if {![dict exists $keep $k]} { unset ::env($k) } }
        array set ::env $keep
    }
    regsub {\nchild process exited abnormally$} $out {} out
    if {$rc} {
        set ec [dict get $opt -errorcode]
        return [list [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}] $out]
    }
    return [list 0 $out]
}
proc ::gt::tree {tag} { ::chk::tree gates_$tag }

# ======================================================================
# Magic DRC: the count line, KSC_DONE after it, rules named iff errors
test gates-magic-1 {Magic DRC: a whole clean log counts 0, a whole faulted log counts 2 with its rule} -body {
    list [ksc::phys::drc_magic_parse [::gt::case magic_clean.log] clean] \
         [ksc::phys::drc_magic_parse [::gt::case magic_spacing.log] spacing]
} -result {{0 {}} {2 {{Metal1 spacing < 0.14um (met1.2)}}}}
test gates-magic-2 {Magic DRC: an empty log, a log without its count line: FAIL naming the log} -body {
    list [::gt::err { ksc::phys::drc_magic_parse [::gt::case magic_empty.log] E.log }] \
         [::gt::err { ksc::phys::drc_magic_parse [::gt::case magic_nocount.log] N.log }]
} -result {{ksc: magic DRC log has 0 count lines, expected 1 (log E.log)} {ksc: magic DRC log has 0 count lines, expected 1 (log N.log)}}
test gates-magic-3 {Magic DRC: a log cut after its count, a garbled count, errors counted with no rule named: FAIL} -body {
    list [::gt::err { ksc::phys::drc_magic_parse [::gt::case magic_cut.log] C.log }] \
         [::gt::err { ksc::phys::drc_magic_parse [::gt::case magic_garbled.log] G.log }] \
         [::gt::err { ksc::phys::drc_magic_parse [::gt::case magic_norule.log] R.log }]
} -result {{ksc: magic DRC log ends before its script finished (no KSC_DONE after the count; log C.log)} {ksc: magic DRC count unreadable: 'KSC_DRC_COUNT 2x' (log G.log)} {ksc: magic DRC counts 2 errors but names no rule (log R.log)}}
test gates-magic-4 {the DRC rows: 0 passes, the faulted count (2) and a count just past the limit (1) FAIL} -body {
    lmap v {0 1 2 failed} { ::gt::gate drc_magic_errors vi $v }
} -result {PASS FAIL FAIL FAIL}

# ======================================================================
# KLayout report: whole XML, top cell, one closed <items>, items with category
test gates-klayout-1 {KLayout report: a whole clean report counts 0; a whole faulted one 2, by rule} -body {
    list [ksc::phys::lyrdb_parse [::gt::case clean.lyrdb] vi clean] [ksc::phys::lyrdb_parse [::gt::case spacing.lyrdb] vi spacing]
} -result {{0 {}} {2 {m1.2 1 m1.x 1}}}
test gates-klayout-2 {KLayout report: an empty report FAILs naming it} -body {
    ::gt::err { ksc::phys::lyrdb_parse [::gt::case empty.lyrdb] vi E.lyrdb }
} -result {ksc: klayout DRC report is empty (E.lyrdb)}
test gates-klayout-3 {KLayout report: truncated, without <items>, of another top cell, an item without category: each FAILs} -body {
    lmap {f cell} {truncated.lyrdb vi noitems.lyrdb vi othertop.lyrdb vi nocategory.lyrdb vi clean.lyrdb vcm} {
        ::gt::err { ksc::phys::lyrdb_parse [::gt::case $f] $cell $f }
    }
} -result [list \
    {ksc: klayout DRC report is cut short: no closing </report-database> (truncated.lyrdb)} \
    {ksc: klayout DRC report has no single closed <items> element (0 open, 0 closed, 0 empty; noitems.lyrdb)} \
    {ksc: klayout DRC report's top cell is 'vcm', expected vi (othertop.lyrdb)} \
    {ksc: klayout DRC report: item 2 names no category (nocategory.lyrdb)} \
    {ksc: klayout DRC report's top cell is 'vi', expected vcm (clean.lyrdb)}]

# ======================================================================
# netgen LVS: the final line AND the -json report's sections
set ::gt::ports {inp inn outp outn vss}
proc ::gt::lvs {log json {pl ""}} {
    if {$pl eq ""} { set pl $::gt::ports }
    set r [ksc::phys::lvs_judge [::gt::case $log] [expr {$json eq "" ? "" : [::gt::case $json]}] vi $pl $::gt::ports]
    list [dict get $r ok] [dict get $r reason]
}
test gates-lvs-1 {LVS: the whole match passes; the whole shorted layout fails on the log and the json} -body {
    list [::gt::lvs match.log match.json] [lindex [::gt::lvs short.log short.json] 0] \
         [regexp {failed pin matching.*badnets not empty \(1\); net counts differ: layout 4, schematic 5} [lindex [::gt::lvs short.log short.json] 1]]
} -result {{1 {circuits match uniquely}} 0 1}
test gates-lvs-2 {LVS: the final line alone beside {}, a match log without its json, an empty log: FAIL} -body {
    set r [ksc::phys::lvs_judge "" [::gt::case match.json] vi $::gt::ports $::gt::ports]
    list [::gt::lvs finalonly.log emptyobject.json] [::gt::lvs match.log ""] [list [dict get $r ok] [dict get $r reason]]
} -result {{0 {json report has no circuit vi}} {0 {no json report}} {0 {netgen log is empty}}}
test gates-lvs-3 {LVS: no final line, json without badnets or pins, devices differing, properties, a cut json, two ports swapped: each FAILs} -body {
    list [::gt::lvs nofinal.log match.json] [::gt::lvs match.log nobadnets.json] [::gt::lvs match.log nopins.json] \
         [::gt::lvs match.log devicesdiffer.json] [::gt::lvs match.log properties.json] [::gt::lvs match.log cut.json] \
         [::gt::lvs match.log match.json {inn inp outp outn vss}]
} -result [list \
    {0 {not a unique match (no final result)}} \
    {0 {json report lacks badnets for vi}} \
    {0 {json report lacks pins for vi}} \
    {0 {devices differ: layout {{sky130_fd_pr__res_xhigh_po_2p85 2}}, schematic {{sky130_fd_pr__res_xhigh_po_2p85 1}}}} \
    {0 {property errors (json)}} \
    {0 {json report does not parse}} \
    {0 {port order: layout 'inn inp outp outn vss' vs schematic 'inp inn outp outn vss'}}]
test gates-lvs-4 {LVS: property errors in the json set the flag; a mismatch's row FAILs, a match's passes} -body {
    set r [ksc::phys::lvs_judge [::gt::case match.log] [::gt::case properties.json] vi $::gt::ports $::gt::ports]
    list [dict get $r property_errors] [::gt::gate lvs_match vi [dict get $r ok]] [::gt::gate lvs_match vi 1] [::gt::gate lvs_match vi failed]
} -result {1 FAIL PASS FAIL}

# ======================================================================
# .meas parser and the deck's end mark
# COLLECT rows of bench vi_dc at tt from LOG (a case), as ksc::deck::collect
# reads a finished run: -> list of {id value note-prefix}
proc ::gt::collect {log {rc 0}} {
    set top [ksc::rundir gates_collect]
    set dir [file join $top tt_1.5_27]
    file mkdir $dir
    ::gt::spit [file join $dir ngspice.log] [::gt::case $log]
    set prep [dict create bench vi_dc ids [ksc::spec::forbench vi_dc ci] mc 0 runs 1 seed 1 \
                  corners tt_1.5_27 top $top jobs {}]
    set rows [ksc::deck::collect $prep [dict create $dir [list $rc [file join $dir ngspice.log] 0]]]
    lmap r $rows { list [lindex $r 0] [lindex $r 2] [lindex [split [lindex $r 3] ";"] 0] }
}
test gates-meas-1 {a whole vi_dc log gives its three figures, no note} -body {
    lmap r [::gt::collect ngspice_whole.log] { lreplace $r 1 1 [format %.6e [lindex $r 1]] }
} -result {{vi_gm_us 8.001851e+01 {}} {vi_fs_ua 2.000463e+01 {}} {vi_lin_pct 9.799327e-04 {}}}
test gates-meas-2 {an empty log, a log that exits non-zero, a figure missing from the log: failed or missing, never a value} -body {
    set cut [join [lsearch -all -inline -not -glob [split [::gt::case ngspice_whole.log] \n] vi_fs_ua*] \n]
    list [::gt::collect ngspice_empty.log] [lindex [::gt::collect ngspice_whole.log 1] 0] \
         [dict get [ksc::deck::parse $cut] failed] [dict exists [dict get [ksc::deck::parse $cut] vals] vi_fs_ua]
} -result {{{vi_gm_us failed {empty log}} {vi_fs_ua failed {empty log}} {vi_lin_pct failed {empty log}}} {vi_gm_us failed {ngspice exit 1}} {} 0}
test gates-meas-3 {a log cut in the middle of a line, and garbled numbers (8.0e, 1.2.3, 1e5x): failed or NaN, and each FAILs its row} -body {
    set p [dict get [ksc::deck::parse "vi_gm_us = 8.0e\nvi_fs_ua = 1.2.3\nvi_lin_pct = 1e5x\n"] vals]
    list [::gt::collect ngspice_cut.log] [dict values $p] \
        [::gt::gate vi_gm_us tt_1.5_27 [dict get $p vi_gm_us]] [::gt::gate vi_gm_us tt_1.5_27 80]
} -result {{{vi_gm_us failed {log ends before the deck's last line}} {vi_fs_ua failed {log ends before the deck's last line}} {vi_lin_pct failed {log ends before the deck's last line}}} {NaN NaN NaN} FAIL PASS}
test gates-deck-1 {a deck's .control block ends with the end mark} -body {
    ksc::deck::endmark ".control\nop\n.endc\n.end"
} -result ".control\nop\necho KSC_DECK_END\n.endc\n.end"
test gates-deck-2 {a template with no .endc, or two, cannot be marked: the run stops} -body {
    list [::gt::err { ksc::deck::endmark "op\n.end" }] [::gt::err { ksc::deck::endmark ".control\n.endc\n.control\n.endc" }]
} -result {{ksc: deck has 0 .endc lines, expected 1: its end cannot be marked} {ksc: deck has 2 .endc lines, expected 1: its end cannot be marked}}
test gates-deck-3 {every bench template has exactly one .endc (so every deck is marked)} -body {
    lmap b [ksc::benches] { expr {[regexp -all -line -nocase {^\.endc\s*$} [ksc::deck::slurp [ksc::benchfile $b]]] == 1 ? [continue] : $b} }
} -result {}

# ======================================================================
# the verdict re-judges every value; malformed tables are FAIL rows
proc ::gt::tables {args} {
    set d [ksc::rundir gates_results]
    foreach {case name} $args { file copy [file join $::cases $case] [file join $d $name.tsv] }
    return $d
}
test gates-verdict-1 {a whole table passes the verdict} -body {
    ksc::unmet::readresults [::gt::tables whole.tsv vi_dc]
} -result {{vi_dc vi_gm_us tt_1.5_27 80.019 PASS}}
test gates-verdict-2 {a table without its header is one FAIL row naming the table} -body {
    set res [ksc::unmet::judge [ksc::unmet::readresults [::gt::tables noheader.tsv vi_dc]] {}]
    list [llength [dict get $res pass]] [dict get $res fail]
} -result {0 {{vi_dc (table) - {bad or missing header} FAIL}}}
test gates-verdict-3 {value garbage with status PASS, a line missing its status column, a value outside the limit marked PASS: each an unexpected FAIL} -body {
    set d [::gt::tables garbage_value.tsv vi_dc missing_column.tsv vi_dc_pexc outside_pass.tsv vi_dc_pex]
    set res [ksc::unmet::judge [ksc::unmet::readresults $d] {}]
    list [llength [dict get $res pass]] [lmap r [dict get $res fail] { lrange $r 0 1 }]
} -result {0 {{vi_dc vi_gm_us} {vi_dc_pex vi_gm_us} {vi_dc_pexc vi_gm_us}}}
test gates-verdict-6 {one corner past either side of its window (marked PASS) among whole corners: that row alone is an unexpected FAIL} -body {
    set out {}
    foreach bad {95 65} {
        set d [ksc::rundir gates_results]
        set fh [open [file join $d vi_dc.tsv] w]
        puts $fh [ksc::unmet::header]
        foreach {c v} [list tt_1.5_27 80.019 ss_1.35_85 $bad ff_1.65_-40 79.5] {
            puts $fh [join [list vi_gm_us $c $v uS 66..94 - 1 PASS] \t]
        }
        close $fh
        set res [ksc::unmet::judge [ksc::unmet::readresults $d] {}]
        lappend out [llength [dict get $res pass]] [lmap r [dict get $res fail] { lrange $r 2 3 }]
    }
    set out
} -result {2 {{ss_1.35_85 95}} 2 {{ss_1.35_85 65}}}
test gates-verdict-4 {ksc verdict on a scratch tree whose results hold a garbage PASS row: exit 1, the row named} -body {
    set t [::gt::tree verdict]
    file mkdir [file join $t build results]
    file copy [file join $::cases garbage_value.tsv] [file join $t build results vi_dc.tsv]
    lassign [::gt::ksc $t {} verdict -plan 0 -quiet] rc out
    list $rc [regexp -line {^  FAIL vi_gm_us sch tt_1.5_27: garbage \(vi_dc\)$} $out] [lindex [split $out \n] end]
} -result {1 1 {summary: 0 PASS, 0 UNMET, 1 unexpected FAIL, 0 stale unmet entries}}
test gates-verdict-5 {the block tests' row status and the datasheet re-judge too: a garbage PASS row is FAIL} -body {
    set d [::gt::tables garbage_value.tsv vi_dc]
    list [lindex [ksc::fault::row vi_dc vi_gm_us tt_1.5_27 $d] 1] [lindex [ksc::sheet::readtsv [file join $d vi_dc.tsv]] 0 7]
} -result {FAIL FAIL}

# ======================================================================
# the unmet list: missing or malformed stops verdict and release (exit 2)
test gates-unmet-1 {the real list loads} -body {
    expr {[ksc::unmet::load] >= 0}
} -result 1
test gates-unmet-2 {without spec/unmet.tcl, ksc verdict and ksc release stop with exit 2, one line naming the file} -body {
    set t [::gt::tree nounmet]
    file delete [file join $t spec unmet.tcl]
    set f [file join $t spec unmet.tcl]
    list [::gt::ksc $t {} verdict -plan 0] [::gt::ksc $t {} release] [::gt::err { ksc::unmet::load $f }]
} -cleanup { ksc::unmet::load } -result [list \
    [list 2 "ksc: the unmet list [file join [ksc::root] build runs]/*/spec/unmet.tcl is missing"] \
    [list 2 "ksc: the unmet list [file join [ksc::root] build runs]/*/spec/unmet.tcl is missing"] \
    "ksc: the unmet list [file join [ksc::root] build runs]/*/spec/unmet.tcl is missing"] -match glob
test gates-unmet-3 {a malformed spec/unmet.tcl (cut mid-entry) stops ksc release with exit 2 naming it} -body {
    set t [::gt::tree badunmet]
    set f [file join $t spec unmet.tcl]
    set src [ksc::deck::slurp $f]
    ::gt::spit $f [string range $src 0 [expr {[string last "\nunmet " $src] + 20}]]
    lassign [::gt::ksc $t {} release] rc out
    list $rc [llength [split $out \n]] [string match "ksc: unmet: unmet.tcl: *" $out]
} -result {2 1 1}

# ======================================================================
# verbs that stop before their rows: the old PASS rows never stay
# a PASS row of TABLE in the private results folder, as an earlier run left it
proc ::gt::oldpass {table rows} {
    set fh [open [file join [ksc::resultsdir] $table.tsv] w]
    puts $fh [ksc::unmet::header]
    foreach r $rows { puts $fh [join [concat $r {- - - - 0 PASS}] \t] }
    close $fh
}
proc ::gt::statuses {table} {
    lmap l [lrange [split [string trim [ksc::deck::slurp [file join [ksc::resultsdir] $table.tsv]]] \n] 1 end] {
        set x [split $l \t]; list [lindex $x 0] [lindex $x 2] [lindex $x 7]
    }
}
# replace proc NAME by one that stops like a failing step, for the duration of SCRIPT
proc ::gt::failing {name script} {
    set name ::$name
    rename $name ::gt::_saved
    proc $name args [list ksc::die "[namespace tail $name] stopped (gates.test)"]
    try { uplevel 1 $script } finally { rename $name {}; rename ::gt::_saved $name }
}
test gates-verb-1 {ksc lvs vi stopping inside extraction rewrites its lvs_match row as failed (exit 1)} -body {
    ::gt::oldpass lvs_vi {{lvs_match vi 1}}
    ::gt::failing ksc::phys::extract { set rc [ksc::verb::lvs vi] }
    list $rc [::gt::statuses lvs_vi]
} -output {*} -match glob -result {1 {{lvs_match failed FAIL}}}
test gates-verb-2 {ksc drc vi stopping inside KLayout's DRC rewrites both drc rows as failed (exit 1)} -body {
    ::gt::oldpass drc_vi {{drc_magic_errors vi 0} {drc_klayout_errors vi 0}}
    ::gt::failing ksc::phys::drc_klayout { set rc [ksc::verb::drc vi] }
    list $rc [::gt::statuses drc_vi]
} -output {*} -match glob -result {1 {{drc_magic_errors failed FAIL} {drc_klayout_errors failed FAIL}}}
test gates-verb-3 {ksc sim vi_dc -view pex stopping in its extraction rewrites every row as failed and stops (exit 1)} -body {
    ::gt::oldpass vi_dc_pex {{vi_gm_us tt_1.5_27 80} {vi_fs_ua tt_1.5_27 20} {vi_lin_pct tt_1.5_27 0}}
    set e [::gt::failing ksc::phys::netlist { ::gt::err { ksc::verb::sim vi_dc -view pex } }]
    list $e [::gt::statuses vi_dc_pex]
} -result {{ksc: netlist stopped (gates.test)} {{vi_gm_us failed FAIL} {vi_fs_ua failed FAIL} {vi_lin_pct failed FAIL}}}
test gates-verb-4 {ksc mc vi_dc stopping before its runs rewrites its table as failed} -body {
    ::gt::oldpass vi_dc_mc {{vi_match_pct mc7_0 0.1}}
    set e [::gt::failing ksc::deck::dutfile { ::gt::err { ksc::verb::mc vi_dc -runs 2 -seed 7 } }]
    list $e [::gt::statuses vi_dc_mc]
} -result {{ksc: dutfile stopped (gates.test)} {{vi_match_pct failed FAIL}}}

# ======================================================================
# a wrong kit: PDK_ROOT at a folder named nokit (empty, or absent)
test gates-kit-1 {PDK_ROOT at .../nokit: ksc sim vi_dc and ksc drc vi stop with one line naming the folder, exit 1} -body {
    set t [::gt::tree nokit]
    set empty [file join $t nokit]
    file mkdir $empty
    set absent [file join $t none nokit]
    set out {}
    foreach k [list $empty $absent] {
        foreach cmd {{sim vi_dc} {drc vi}} {
            lassign [::gt::ksc $t [list PDK_ROOT $k] {*}$cmd] rc o
            lappend out [list $rc [llength [split $o \n]] [expr {$o eq "ksc: PDK not found: $k/sky130A"}]]
        }
    }
    set out
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1}}
test gates-kit-2 {a kit folder without the kit's files: each verb names the missing file} -body {
    set t [::gt::tree kitfiles]
    set k [file join $t nokit]
    file mkdir [file join $k sky130A libs.tech]
    list [::gt::ksc $t [list PDK_ROOT $k] sim vi_dc] [::gt::ksc $t [list PDK_ROOT $k] lvs vi]
} -result [list [list 1 "ksc: kit file missing: [file join [ksc::root] build runs]/*/nokit/sky130A/libs.tech/combined/sky130.lib.spice"] \
                [list 1 "ksc: kit file missing: [file join [ksc::root] build runs]/*/nokit/sky130A/libs.tech/magic/sky130A.magicrc"]] -match glob

# ======================================================================
# layout checks on damaged copies of check's layouts (this run's folders)
source [file join $root blocks sh_core guardring.tcl]
source [file join $root blocks xo shield.tcl]
# check's layout folder of BLOCK (its rows are in the run's results folder)
proc ::gt::physdir {block} {
    set mine [ksc::resultsdir]
    ksc::resultsdir $::keepres
    try { ::chk::physdir $block } finally { ksc::resultsdir $mine }
}
# a copy of check's BLOCK.mag with every line matching one of PATS
# dropped; a pattern "<< LAYER >>" drops that layer's whole section
proc ::gt::magcopy {block args} {
    set src [file join [::gt::physdir $block] $block.mag]
    set lines [split [ksc::deck::slurp $src] \n]
    foreach p $args {
        if {[regexp {^<< \S+ >>$} $p]} {
            set out {}; set drop 0
            foreach l $lines {
                if {[string match "<< * >>" $l]} { set drop [expr {$l eq $p}] }
                if {!$drop} { lappend out $l }
            }
            set lines $out
        } else {
            set lines [lsearch -all -inline -not -regexp $lines $p]
        }
    }
    ::gt::spit [file join [ksc::rundir gates_mag_$block] $block.mag] [join $lines \n]
}
# the layout-check row of BLOCK on MAG, through the block's laycheck.tcl
# and ksc::record -> {value status}
proc ::gt::laygate {block mag} {
    set rows [ksc::check::laychecks $block $mag]
    lassign [lindex $rows 0] id - v
    list $v [::gt::gate $id $block $v]
}
test gates-ring-1 {guard ring: check's sh_core layout passes} -body {
    ::gt::laygate sh_core [file join [::gt::physdir sh_core] sh_core.mag]
} -result {1 PASS}
test gates-ring-2 {guard ring: no .mag FAILs} -body {
    list [dict get [shguard::check /nonexistent/sh_core.mag] reason] [::gt::laygate sh_core /nonexistent/sh_core.mag]
} -result {{no file /nonexistent/sh_core.mag} {0 FAIL}}
test gates-ring-3 {guard ring: the hold caps' instances gone, the vss label gone, an empty .mag: each FAILs} -body {
    set out {}
    foreach pats [list {{^use \S+\s+CH[AB]}} {{label\s.*\svss$}} {{.}}] {
        set m [::gt::magcopy sh_core {*}$pats]
        lappend out [list [::gt::laygate sh_core $m] [dict get [shguard::check $m] reason]]
    }
    set out
} -match glob -result {{{0 FAIL} {no instance named CHA or CHB* in *}} {{0 FAIL} {*ring not tied to vss*}} {{0 FAIL} {no instance named CHA or CHB* in *}}}
test gates-shield-1 {shield: check's xo layout passes} -body {
    lindex [::gt::laygate xo [file join [::gt::physdir xo] xo.mag]] 1
} -result PASS
test gates-shield-2 {shield: no .mag FAILs} -body {
    ::gt::laygate xo /nonexistent/xo.mag
} -result {0.0 FAIL}
test gates-shield-3 {shield: the clk label gone, the vss label gone, no metal3 at all, an empty .mag: each FAILs} -body {
    set out {}
    foreach pats [list {{label\s.*\sclk$}} {{label\s.*\svss$}} {{<< metal3 >>}} {{.}}] {
        set m [::gt::magcopy xo {*}$pats]
        lappend out [list [::gt::laygate xo $m] [dict get [xoshield::check $m] reason]]
    }
    set out
} -result {{{0.0 FAIL} {no clk label on paint}} {{0.0 FAIL} {no vss label on paint}} {{0.0 FAIL} {clk has no metal3 route}} {{0.0 FAIL} {no clk label on paint}}}

ksc::resultsdir $keepres
cleanupTests
