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
    set rc [file join [ksc::pdk] libs.tech magic sky130A.magicrc]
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
    set fh [open $spice]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t { } t
    foreach l [split $t \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $l -> n rest] && [string equal -nocase $n $cell]} {
            set p {}
            foreach w $rest { if {[string first = $w] < 0} { lappend p $w } }
            return $p
        }
    }
    ksc::die "no .subckt $cell in $spice"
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
    if {![regexp {KSC_DRC_COUNT (\d+)} $t -> n]} { ksc::die "magic DRC gave no count (log $log)" }
    set why {}
    foreach {- w} [regexp -all -inline -line {^KSC_DRC_WHY (.*)$} $t] { lappend why $w }
    return $n
}

# KLayout sky130A_mr.drc with feol beol offgrid floating_met.  Returns the
# number of items in the report; rulesVar gets {rule count ...} if given.
proc ksc::phys::drc_klayout {gds cell {rulesvar ""}} {
    if {$rulesvar ne ""} { upvar 1 $rulesvar rules }
    set exe [ksc::need klayout]
    set deck [file join [ksc::pdk] libs.tech klayout drc sky130A_mr.drc]
    if {![file exists $deck]} { ksc::die "kit file missing: $deck" }
    set gds [file normalize $gds]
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
    set n 0
    set rules {}
    if {[regexp {<items>(.*)</items>} $t -> items]} {
        foreach {- it} [regexp -all -inline {<item>(.*?)</item>} $items] {
            incr n
            if {[regexp {<category>'?([^<']*)'?</category>} $it -> c]} { dict incr rules $c }
        }
    }
    return $n
}

# netgen LVS.  Pass only on a unique match with no property errors, no pin
# or port failures, equal device and pin lists in the -json report, and the
# layout's port order equal to the schematic's.  Returns a dict:
#   ok 0|1, reason TEXT, log PATH, json PATH, property_errors 0|1,
#   unique 0|1, badnets N, badelements N
proc ksc::phys::lvs {lay sch cell {log ""}} {
    set exe [ksc::need netgen]
    set setup [file join [ksc::pdk] libs.tech netgen sky130A_setup.tcl]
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
    set r [dict create ok 0 reason "" log $log json $json property_errors 0 unique 0 badnets 0 badelements 0]
    if {![file exists $log]} { dict set r reason "netgen wrote no log (see $out)"; return $r }
    set fh [open $log]; set t [read $fh]; close $fh
    set why {}
    if {[string match "*Final result: Circuits match uniquely.*" $t]} {
        dict set r unique 1
    } else {
        set fr "no final result"
        regexp {Final result: ([^\n]*)} $t -> fr
        lappend why "not a unique match ($fr)"
    }
    if {[string match "*Property errors were found*" $t]} {
        dict set r property_errors 1
        set pe {}
        foreach {- a b} [regexp -all -inline -line {^\s*(\S+) circuit1: (.*)$} $t] { lappend pe "$a $b" }
        lappend why "property errors: [join [lrange $pe 0 3] {; }]"
    }
    if {[regexp -nocase {failed pin matching|pin mismatch|port errors|ports do not match} $t m]} {
        lappend why "pin/port failure ($m)"
    }
    foreach {- c} [regexp -all -inline -line {cell (\S+) is a placeholder, treated as a black box} $t] {
        if {![string match sky130_fd_pr__* $c] && ![string match sky130_fd_sc_* $c]} {
            lappend why "own cell $c became a black box"
        }
    }
    if {[file exists $json]} {
        set fh [open $json]; set j [read $fh]; close $fh
        if {[regexp {"properties"\s*:} $j]} {
            dict set r property_errors 1
            if {![string match "*property errors*" $why]} { lappend why "property errors (json)" }
        }
        foreach k {badnets badelements} {
            set cnt 0
            foreach {- body} [regexp -all -inline "\"$k\"\\s*:\\s*\\\[(\[^\\\]\]*)" $j] {
                if {[string trim $body] ne ""} { incr cnt }
            }
            dict set r $k $cnt
            if {$cnt} { lappend why "$k not empty" }
        }
    } else {
        lappend why "no json report"
    }
    set pl [ports $lay $cell]; set ps [ports $sch $cell]
    if {$pl ne $ps} { lappend why "port order: layout '$pl' vs schematic '$ps'" }
    if {![llength $why]} {
        dict set r ok 1
        dict set r reason "circuits match uniquely"
    } else {
        dict set r reason [join $why "; "]
    }
    return $r
}
