# phys.tcl -- shared physical-flow helpers: Magic layout, extraction,
# Magic and KLayout DRC, netgen LVS.  Procs only; nothing runs at source time.
#
# Every step runs in a folder the caller gives (normally a fresh
# ksc::rundir); nothing reads results of an earlier invocation.
#
#   ksc::phys::layout BLOCK DIR ?LAYOUTTCL?   -> dict {dir mag gds log}
#   ksc::phys::extract DIR CELL VIEW ?CHK?    -> abs path of DIR/CELL_VIEW.spice
#   ksc::phys::netlist BLOCK VIEW             -> same, built fresh (lay|pexc|pex)
#   ksc::phys::drc_magic MAGDIR CELL ?whyVar? -> error count
#   ksc::phys::drc_klayout GDS CELL ?rulesVar? -> error count
#   ksc::phys::lvs LAYSPICE SCHSPICE CELL ?LOG? -> dict {ok reason log json ...}
#   ksc::phys::ports SPICE CELL               -> port list of .subckt CELL
#   ksc::phys::schematic BLOCK / layoutscript BLOCK / blocks_with_layout
#   ksc::phys::lvsref BLOCK DIR               -> schematic + sub-block schematics

namespace eval ksc::phys {
    variable views {lay pexc pex}
}

# The rows a physical check of BLOCK writes when it stops before its
# figures (KIND drc: both DRC counts; lvs: the match), each failed with ERR.
proc ksc::phys::failrecord {kind block err} {
    set err [string map {"ksc: " ""} $err]
    set ids [dict get {drc {drc_magic_errors drc_klayout_errors} lvs {lvs_match}} $kind]
    ksc::record ${kind}_$block [lmap id $ids { list $id $block failed $err }]
}

# The kit's set-up files the physical flow reads: any missing stops it.
proc ksc::phys::kitcheck {} {
    foreach f {{magic sky130A.magicrc} {netgen sky130A_setup.tcl} {klayout drc sky130A_mr.drc}} {
        ksc::kitfile libs.tech {*}$f
    }
}

proc ksc::phys::schematic {block} {
    set f [file join [ksc::root] blocks $block $block.spice]
    if {![file exists $f]} { ksc::usage "unknown block '$block'; valid: [join [ksc::blocks] {, }]" }
    return $f
}

# The LVS reference of BLOCK: its schematic followed by the schematic of
# every other block it instantiates (recursively), written into DIR.  A
# block's .spice names its sub-blocks without including them (benches
# include them), and netgen would otherwise treat them as black boxes.
proc ksc::phys::lvsref {block dir} {
    set todo [list $block]
    set seen {}
    set out ""
    while {[llength $todo]} {
        set todo [lassign $todo b]
        if {$b in $seen} continue
        lappend seen $b
        set fh [open [schematic $b]]; set t [read $fh]; close $fh
        append out $t \n
        # X lines: the model is the last word that is not a name=value
        foreach {- m} [regexp -all -inline -line {^X\S+\s.*?\s([A-Za-z_]\w*)(?:\s+\w+=\S+)*\s*$} $t] {
            if {$m ni $seen && $m in [ksc::blocks]} { lappend todo $m }
        }
    }
    if {[llength $seen] == 1} { return [schematic $block] }
    set f [file join $dir ${block}_lvsref.spice]
    set fh [open $f w]; puts -nonewline $fh $out; close $fh
    return $f
}

proc ksc::phys::layoutscript {block} {
    schematic $block
    set f [file join [ksc::root] blocks $block layout.tcl]
    if {![file exists $f]} { ksc::die "block '$block' has no layout (blocks/$block/layout.tcl)" }
    return $f
}

proc ksc::phys::blocks_with_layout {} {
    set out {}
    foreach b [ksc::blocks] {
        if {[file exists [file join [ksc::root] blocks $b layout.tcl]]} { lappend out $b }
    }
    return $out
}

# Expand a verb's block arguments: names or `all` (blocks with a layout).
proc ksc::phys::blockargs {verb argv} {
    if {![llength $argv]} { ksc::usage "$verb needs a block name or 'all'; valid: [join [blocks_with_layout] {, }]" }
    set out {}
    foreach a $argv {
        if {$a eq "all"} { lappend out {*}[blocks_with_layout]; continue }
        if {[string match -* $a]} { ksc::usage "$verb: unknown option '$a'" }
        if {$a ni [ksc::blocks]} { ksc::usage "unknown block '$a'; valid: [join [ksc::blocks] {, }]" }
        lappend out $a
    }
    return [lsort -unique $out]
}

# Run a Magic script body in DIR.  The body is wrapped so that a Tcl error
# prints one KSC_ERROR line and Magic still quits; stdin is /dev/null so a
# stray prompt cannot hang.  Returns the log path; dies on failure.
proc ksc::phys::magic {dir name body} {
    set exe [ksc::need magic]
    set rc [ksc::kitfile libs.tech magic sky130A.magicrc]
    set script [file join $dir $name.tcl]
    set log [file join $dir $name.log]
    set fh [open $script w]
    puts $fh "if {\[catch {\n$body\n} ksc_err\]} { puts \"KSC_ERROR: \$ksc_err\" } else { puts KSC_DONE }"
    puts $fh "quit -noprompt"
    close $fh
    set here [pwd]
    cd $dir
    try {
        set st [catch {exec $exe -dnull -noconsole -rcfile $rc $script < /dev/null > $log 2>@1} msg]
    } finally {
        cd $here
    }
    set fh [open $log]; set t [read $fh]; close $fh
    if {[regexp {KSC_ERROR: ([^\n]*)} $t -> e]} { ksc::die "magic $name: $e (log $log)" }
    if {![string match *KSC_DONE* $t]} { ksc::die "magic $name did not finish (log $log)" }
    return $log
}

# Lay out BLOCK in DIR from blocks/BLOCK/layout.tcl (or the given copy):
# writes the .mag tree (writeall force) and DIR/BLOCK.gds.
proc ksc::phys::layout {block dir {script ""}} {
    if {$script eq ""} { set script [layoutscript $block] }
    set dir [file normalize $dir]
    file mkdir $dir
    set help [file join [ksc::root] lib magic layhelp.tcl]
    set log [magic $dir layout [string map [list @S@ [list [file normalize $script]] @H@ [list $help] @B@ $block] {
        source @H@
        source @S@
        if {[cellname list self] ne "@B@"} { error "layout script left cell [cellname list self], expected @B@" }
        writeall force
        gds write @B@.gds
    }]]
    foreach f [list $block.mag $block.gds] {
        if {![file exists [file join $dir $f]]} { ksc::die "layout of $block wrote no $f (log $log)" }
    }
    return [dict create dir $dir mag [file join $dir $block.mag] gds [file join $dir $block.gds] log $log]
}

# Port list of `.subckt CELL` in a SPICE file (continuation lines joined).
proc ksc::phys::ports {spice cell} {
    if {![file exists $spice]} { ksc::die "no netlist $spice" }
    if {[catch {ports_text [ksc::deck::slurp $spice] $cell} p]} { ksc::die "no .subckt $cell in $spice" }
    return $p
}

# Extract CELL from the .mag tree in DIR.  VIEW lay: devices only
# (ext2spice lvs); pexc: + parasitic C (flattened); pex: + R and C
# (flattened, extresist).  The netlist defines `.subckt CELL`; unless
# checkports is 0 it dies when the ports differ from the schematic's.
# Returns its absolute path.
proc ksc::phys::extract {dir cell view {checkports 1}} {
    set dir [file normalize $dir]
    set out [file join $dir ${cell}_$view.spice]
    switch -- $view {
        lay {
            set body {
                load @C@
                select top cell
                extract all
                ext2spice lvs
                ext2spice -o @O@
            }
        }
        pexc {
            set body {
                load @C@
                flatten @C@_flat
                load @C@_flat
                select top cell
                extract do capacitance
                extract do coupling
                extract do unique
                extract all
                ext2spice lvs
                ext2spice cthresh 0
                ext2spice -o @O@
            }
        }
        pex {
            set body {
                load @C@
                flatten @C@_flat
                load @C@_flat
                select top cell
                extract do capacitance
                extract do coupling
                extract do resistance
                extract do unique
                extract all
                ext2sim labels on
                ext2sim
                extresist tolerance 10
                extresist all
                ext2spice lvs
                ext2spice cthresh 0
                ext2spice extresist on
                ext2spice -o @O@
            }
        }
        default { ksc::usage "bad view '$view'; valid: lay, pexc, pex" }
    }
    set log [magic $dir extract_$view [string map [list @C@ $cell @O@ [list $out]] $body]]
    if {![file exists $out]} { ksc::die "extraction ($view) of $cell wrote nothing (log $log)" }
    if {$view ne "lay"} {
        # the flattened copy is called CELL_flat: give the netlist the block's name
        set fh [open $out]; set t [read $fh]; close $fh
        regsub -all -line "^(\\.subckt|\\.ends)\\s+${cell}_flat\\y" $t "\\1 $cell" t
        if {$view eq "pex"} { set t [rcfix $t] }
        set fh [open $out w]; puts -nonewline $fh $t; close $fh
    }
    # port order must be the schematic's (checkports 0: left to LVS)
    set sch [file join [ksc::root] blocks $cell $cell.spice]
    if {$checkports && [file exists $sch]} {
        set want [ports $sch $cell]
        set got [ports $out $cell]
        if {$got ne $want} {
            ksc::die "extracted $cell ($view) ports '$got' differ from schematic '$want' (log $log)"
        }
    }
    return $out
}

# Magic 8.3.629's extresist counts a resistive net's capacitance twice: the
# net's R-network subnodes (NET.n0, NET.t3, ...) carry the net's capacitance
# to substrate, and the original node keeps its lumped capacitor to
# substrate as well, because a subnode keeps the net's name and ext2spice
# then skips the killnode (magic issue #550).  Measured on the op-amp: total
# C 5.27 pF against 3.79 pF in the C-only view; vcmfb 26.7 fF lumped plus
# 26.3 fF on its subnodes.  rcfix drops the lumped capacitor to substrate of
# every net that has subnode capacitors (op-amp: 3.51 pF left).
proc ksc::phys::rcfix {text} {
    set lines [split $text \n]
    set re {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$}
    set subre {^(\S+)\.[nt]\d+$}
    # the substrate node: the plain node most subnode capacitors go to
    set cnt [dict create]
    foreach l $lines {
        if {![regexp -nocase $re $l -> - a b -]} continue
        foreach {x y} [list $a $b $b $a] {
            if {[regexp $subre $x] && ![regexp $subre $y]} { dict incr cnt $y }
        }
    }
    if {![dict size $cnt]} { return $text }
    set g [lindex [lsort -stride 2 -index 1 -integer -decreasing $cnt] 0]
    # nets whose subnodes carry capacitance to g
    set sub [dict create]
    foreach l $lines {
        if {[regexp -nocase $re $l -> - a b -] && ($a eq $g || $b eq $g)} {
            set n [expr {$a eq $g ? $b : $a}]
            if {[regexp $subre $n -> net]} { dict set sub $net 1 }
        }
    }
    set out {}
    foreach l $lines {
        if {[regexp -nocase $re $l -> - a b -] && ($a eq $g || $b eq $g)} {
            if {[dict exists $sub [expr {$a eq $g ? $b : $a}]]} continue
        }
        lappend out $l
    }
    return [join $out \n]
}

# A netlist of BLOCK from its layout, built fresh now.  Inside `ksc check`
# (which sets `reuse`) one extraction per block and view serves every bench
# of that run: the layout sources are the same for all of them.
proc ksc::phys::netlist {block view} {
    variable views
    variable reuse
    variable made
    if {$view ni $views} { ksc::usage "bad view '$view'; valid: [join $views {, }]" }
    if {[info exists reuse] && $reuse && [info exists made($block,$view)]} { return $made($block,$view) }
    set dir [ksc::rundir ${view}_$block]
    layout $block $dir
    set f [extract $dir $block $view]
    set made($block,$view) $f
    return $f
}

# Magic full DRC on CELL loaded from MAGDIR.  Returns the error count;
# the list of rule texts (`drc listall why`) goes to whyVar if given.
proc ksc::phys::drc_magic {magdir cell {whyvar ""}} {
    if {$whyvar ne ""} { upvar 1 $whyvar why }
    set magdir [file normalize $magdir]
    set log [magic $magdir drc_magic [string map [list @C@ $cell] {
        load @C@
        select top cell
        drc style drc(full)
        drc check
        drc catchup
        puts "KSC_DRC_COUNT [drc list count total]"
        foreach {w boxes} [drc listall why] { puts "KSC_DRC_WHY $w" }
    }]]
    set fh [open $log]; set t [read $fh]; close $fh
    lassign [drc_magic_parse $t $log] n why
    return $n
}

# The count and rule texts of a Magic DRC log written by drc_magic ->
# {count whylist}.  Fails closed: the log must end its script (KSC_DONE
# after the count), hold exactly one count line that is a whole
# non-negative integer, and name at least one rule when the count is
# not 0 (none when it is 0).  Anything else dies naming LOG.
proc ksc::phys::drc_magic_parse {text log} {
    set counts [regexp -all -inline -line {^KSC_DRC_COUNT.*$} $text]
    if {[llength $counts] != 1} {
        ksc::die "magic DRC log has [llength $counts] count lines, expected 1 (log $log)"
    }
    if {![regexp {^KSC_DRC_COUNT (\d+)$} [lindex $counts 0] -> n]} {
        ksc::die "magic DRC count unreadable: '[lindex $counts 0]' (log $log)"
    }
    set at [string first [lindex $counts 0] $text]
    if {[string first KSC_DONE $text $at] < 0} {
        ksc::die "magic DRC log ends before its script finished (no KSC_DONE after the count; log $log)"
    }
    set why {}
    foreach {- w} [regexp -all -inline -line {^KSC_DRC_WHY (.*)$} $text] { lappend why $w }
    if {$n > 0 && ![llength $why]} { ksc::die "magic DRC counts $n errors but names no rule (log $log)" }
    if {$n == 0 && [llength $why]} { ksc::die "magic DRC counts 0 errors but names [llength $why] rules (log $log)" }
    return [list [scan $n %d] $why]
}

# KLayout sky130A_mr.drc with feol beol offgrid floating_met.  Returns the
# number of items in the report; rulesVar gets {rule count ...} if given.
proc ksc::phys::drc_klayout {gds cell {rulesvar ""}} {
    if {$rulesvar ne ""} { upvar 1 $rulesvar rules }
    set exe [ksc::need klayout]
    set deck [ksc::kitfile libs.tech klayout drc sky130A_mr.drc]
    set gds [file normalize $gds]
    if {![file exists $gds]} { ksc::die "klayout DRC: no GDS $gds" }
    set dir [file dirname $gds]
    set rep [file join $dir [file rootname [file tail $gds]].lyrdb]
    set log [file join $dir klayout_drc.log]
    file delete $rep
    if {[catch {exec $exe -b -r $deck -rd input=$gds -rd report=$rep -rd feol=1 -rd beol=1 \
                    -rd offgrid=1 -rd floating_met=1 -rd top_cell=$cell < /dev/null > $log 2>@1} msg]} {
        ksc::die "klayout DRC failed: [lindex [split $msg \n] 0] (log $log)"
    }
    if {![file exists $rep]} { ksc::die "klayout DRC wrote no report (log $log)" }
    set fh [open $rep]; set t [read $fh]; close $fh
    lassign [lyrdb_parse $t $cell $rep] n rules
    return $n
}

# Items of a KLayout report database (.lyrdb) -> {count {rule count ...}}.
# Fails closed: the report must be whole (an XML declaration, one
# <report-database> element closed at the end), name CELL as its top cell,
# hold its <categories> and exactly one <items> element (closed, or the
# empty <items/>), with every <item> closed and naming its category.
# Anything else dies naming REP.
proc ksc::phys::lyrdb_parse {text cell rep} {
    set t [string trim $text]
    if {$t eq ""} { ksc::die "klayout DRC report is empty ($rep)" }
    if {![string match "<?xml*" $t]} { ksc::die "klayout DRC report is not XML ($rep)" }
    if {[regexp -all {<report-database>} $t] != 1 || ![string match "*</report-database>" $t]} {
        ksc::die "klayout DRC report is cut short: no closing </report-database> ($rep)"
    }
    if {![regexp {<top-cell>([^<]*)</top-cell>} $t -> top] || $top ne $cell} {
        ksc::die "klayout DRC report's top cell is '[expr {[info exists top] ? $top : {}}]', expected $cell ($rep)"
    }
    if {![regexp {<categories>} $t]} { ksc::die "klayout DRC report has no <categories> ($rep)" }
    set nopen [regexp -all {<items>} $t]
    set nempty [regexp -all {<items\s*/>} $t]
    set nclose [regexp -all {</items>} $t]
    if {$nopen + $nempty != 1 || $nclose != $nopen} {
        ksc::die "klayout DRC report has no single closed <items> element ($nopen open, $nclose closed, $nempty empty; $rep)"
    }
    set items ""
    regexp {<items>(.*)</items>} $t -> items
    set nb [regexp -all {<item>} $items]
    set ne [regexp -all {</item>} $items]
    if {$nb != $ne} { ksc::die "klayout DRC report: $nb <item> opened, $ne closed ($rep)" }
    set n 0
    set rules {}
    foreach {- it} [regexp -all -inline {<item>(.*?)</item>} $items] {
        incr n
        if {![regexp {<category>'?([^<']*)'?</category>} $it -> c] || $c eq ""} {
            ksc::die "klayout DRC report: item $n names no category ($rep)"
        }
        dict incr rules $c
    }
    return [list $n $rules]
}

# netgen LVS.  Pass only on a unique match with no property errors, no pin
# or port failures, equal device and pin lists in the -json report, and the
# layout's port order equal to the schematic's.  Returns a dict:
#   ok 0|1, reason TEXT, log PATH, json PATH, property_errors 0|1,
#   unique 0|1, badnets N, badelements N
proc ksc::phys::lvs {lay sch cell {log ""}} {
    set exe [ksc::need netgen]
    set setup [ksc::kitfile libs.tech netgen sky130A_setup.tcl]
    set lay [file normalize $lay]; set sch [file normalize $sch]
    if {$log eq ""} { set log [file join [file dirname $lay] lvs_$cell.log] }
    set log [file normalize $log]
    set json [file rootname $log].json
    set out [file rootname $log].out
    file delete $log $json
    set here [pwd]
    cd [file dirname $log]
    try {
        catch {exec $exe -batch lvs [list $lay $cell] [list $sch $cell] $setup $log -json \
                   < /dev/null > $out 2>@1}
    } finally { cd $here }
    set t [expr {[file exists $log] ? [ksc::deck::slurp $log] : ""}]
    set j [expr {[file exists $json] ? [ksc::deck::slurp $json] : ""}]
    set r [lvs_judge $t $j $cell [ports $lay $cell] [ports $sch $cell]]
    if {![file exists $log]} { dict set r reason "netgen wrote no log (see $out); [dict get $r reason]" }
    dict set r log $log
    dict set r json $json
    return $r
}

# The verdict on one netgen run from its log TEXT and its -json report
# JTEXT, for CELL whose layout and schematic ports are PL and PS (in
# .subckt order).  Fails closed: the match needs the log's final
# "Circuits match uniquely" line AND a -json report that parses and holds,
# for CELL, the sections the verdict reads (name devices nets badnets
# badelements pins), equal device lists, net counts and pin sets on both
# sides, empty badnets and badelements and no properties section; a
# missing or garbled section is a mismatch that names it.  -> dict
#   ok 0|1, reason TEXT, property_errors 0|1, unique 0|1, badnets N,
#   badelements N
proc ksc::phys::lvs_judge {text jtext cell pl ps} {
    set r [dict create ok 0 reason "" property_errors 0 unique 0 badnets 0 badelements 0]
    set why {}
    if {[string trim $text] eq ""} {
        lappend why "netgen log is empty"
    } elseif {[string match "*Final result: Circuits match uniquely.*" $text]} {
        dict set r unique 1
    } else {
        set fr "no final result"
        regexp {Final result: ([^\n]*)} $text -> fr
        lappend why "not a unique match ($fr)"
    }
    if {[string match "*Property errors were found*" $text]} {
        dict set r property_errors 1
        set pe {}
        foreach {- a b} [regexp -all -inline -line {^\s*(\S+) circuit1: (.*)$} $text] { lappend pe "$a $b" }
        lappend why "property errors: [join [lrange $pe 0 3] {; }]"
    }
    if {[regexp -nocase {failed pin matching|pin mismatch|port errors|ports do not match} $text m]} {
        lappend why "pin/port failure ($m)"
    }
    foreach {- c} [regexp -all -inline -line {cell (\S+) is a placeholder, treated as a black box} $text] {
        if {![string match sky130_fd_pr__* $c] && ![string match sky130_fd_sc_* $c]} {
            lappend why "own cell $c became a black box"
        }
    }
    lappend why {*}[lvs_json $jtext $cell r]
    if {$pl ne $ps} { lappend why "port order: layout '$pl' vs schematic '$ps'" }
    if {![llength $why]} {
        dict set r ok 1
        dict set r reason "circuits match uniquely"
    } else {
        dict set r reason [join $why "; "]
    }
    return $r
}

# The -json report's part of the LVS verdict -> list of problems (empty
# when the report shows a clean match of CELL); sets property_errors,
# badnets and badelements in the caller's dict variable RV.
proc ksc::phys::lvs_json {jtext cell rv} {
    upvar 1 $rv r
    package require json
    if {[string trim $jtext] eq ""} { return [list "no json report"] }
    if {[catch {json::json2dict $jtext} js]} { return [list "json report does not parse"] }
    # netgen writes a list of circuit pairs: one object per compared cell
    set top {}
    set bad {}
    foreach c $js {
        if {[catch {dict size $c}]} { return [list "json report is not a list of circuit objects"] }
        if {[dict exists $c properties]} {
            dict set r property_errors 1
            lappend bad "property errors (json)"
        }
        if {[dict exists $c name] && [llength [dict get $c name]] == 2
            && [string equal -nocase [lindex [dict get $c name] 0] $cell]
            && [string equal -nocase [lindex [dict get $c name] 1] $cell]} { set top $c }
    }
    if {$top eq ""} { return [concat $bad [list "json report has no circuit $cell"]] }
    foreach k {devices nets badnets badelements pins} {
        if {![dict exists $top $k]} { lappend bad "json report lacks $k for $cell" }
    }
    if {[llength $bad]} { return $bad }
    foreach k {badnets badelements} {
        set n [llength [dict get $top $k]]
        dict set r $k $n
        if {$n} { lappend bad "$k not empty ($n)" }
    }
    foreach k {devices nets pins} {
        set v [dict get $top $k]
        if {[llength $v] != 2} { lappend bad "json $k of $cell is not a pair"; continue }
        lassign $v a b
        if {$k eq "nets"} {
            if {![string is integer -strict $a] || ![string is integer -strict $b]} {
                lappend bad "json net counts of $cell unreadable ('$a', '$b')"
            } elseif {$a != $b} { lappend bad "net counts differ: layout $a, schematic $b" }
            continue
        }
        if {![llength $a] || ![llength $b]} { lappend bad "json $k list of $cell is empty"; continue }
        if {[lsort $a] ne [lsort $b]} {
            lappend bad "$k differ: layout {[lsort $a]}, schematic {[lsort $b]}"
        }
    }
    return $bad
}

# Port list of `.subckt CELL` in SPICE text T; an error when there is none.
proc ksc::phys::ports_text {t cell} {
    regsub -all {\n\+} $t { } t
    foreach l [split $t \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $l -> n rest] && [string equal -nocase $n $cell]} {
            set p {}
            foreach w $rest { if {[string first = $w] < 0} { lappend p $w } }
            return $p
        }
    }
    return -code error "no .subckt $cell"
}
