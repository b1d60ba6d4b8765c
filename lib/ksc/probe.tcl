# probe.tcl -- loop-breaking probes inside a block, on any view.
#
# A loop inside a block (the sample-hold's track loop through M1 and the
# hold capacitors, its common-mode loops) can only be measured by breaking
# a wire inside it.  This file makes, from the view's netlist, a copy of
# the block's subcircuit in which chosen device terminals are moved off
# their net onto a new port, so that a bench can put a Middlebrook / Tian
# probe (a 0 V source in series, a current source into one side) between
# the device and the rest of the net.  At DC the probe is a short: the
# operating point does not move (the bench proves it against a copy
# without breaks).
#
# The same selectors work on the schematic (hierarchical: flattened here,
# own subcircuits expanded one level after another, internal nets named
# INST.net as Magic names them) and on the C and R+C extracted netlists
# (flat; R+C nets split into subnodes NET.tK, whose base is NET).
#
# Template directives (lines of the bench):
#   *@probe break TAG TERM NET MODEL W L ?COND ...?
#       every device of MODEL (kit name without sky130_fd_pr__), W and L
#       (um) whose terminal TERM (a MOSFET's d g s b, or sd = its drain or
#       source; any = whichever terminal of a capacitor or resistor) is
#       on NET, and whose other terminals meet the conditions COND (like
#       d!=NET2: drain not on NET2; s=NET3), if any: that terminal moves to port TAG_d (device side); port TAG_n
#       is the net side (the first such device's old node).  At least one
#       device must match.
#   *@probe tap NET ...      ports on these nets (probed copy)
# -> subcircuit BLOCK_prb (ports: the block's, then TAG_d TAG_n per break,
#    then the taps), and an .include of the view's own netlist (and of the
#    project blocks it instantiates), so that a bench can put the untouched
#    BLOCK beside it as the reference: its internal nodes are reached by
#    name (xref.va, xref.xoa.vcmfb) the same way on every view, since the
#    flattening names nets INST.net as Magic does.

namespace eval ksc::probe {
    variable loaded {}
}

# Netlist text -> dict SUBCKT -> {ports LIST lines LIST} (continuations
# joined, comments and blank lines dropped).
proc ksc::probe::parse {text} {
    set joined {}
    foreach l [split $text \n] {
        if {[string index $l 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $l 1 end]"
        } else {
            lappend joined $l
        }
    }
    set out {}
    set cur ""
    foreach l $joined {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set lw [string tolower $t]
        if {[string match .subckt* $lw]} {
            set ws [regexp -all -inline {\S+} $t]
            set cur [lindex $ws 1]
            set ports {}
            foreach w [lrange $ws 2 end] { if {[string first = $w] < 0} { lappend ports $w } }
            dict set out $cur [dict create ports $ports lines {}]
            continue
        }
        if {[string match .ends* $lw]} { set cur ""; continue }
        if {$cur eq ""} continue
        dict with out $cur { lappend lines $t }
    }
    return $out
}

# One element line -> {name nodes model params}; an X line's model is its
# last token without '='.
proc ksc::probe::split_el {line} {
    set ws [regexp -all -inline {\S+} $line]
    set name [lindex $ws 0]
    set pos {}; set params {}
    foreach w [lrange $ws 1 end] {
        if {[string first = $w] >= 0} { lappend params $w } else { lappend pos $w }
    }
    if {[string match -nocase x* $name]} {
        return [list $name [lrange $pos 0 end-1] [lindex $pos end] $params]
    }
    # other elements: their node count by letter; the rest is value/model
    set n [dict get {r 2 c 2 l 2 v 2 i 2 d 2 b 2 e 4 g 4 f 2 h 2 m 4 q 3 s 4 w 2} \
               [string tolower [string index $name 0]]]
    return [list $name [lrange $pos 0 [expr {$n - 1}]] "" [concat [lrange $pos $n end] $params]]
}

# Flat element lines of subcircuit TOP.  SUBS: parsed subcircuits; an X
# instance whose model is not among them is looked up as a project block
# (blocks/M/M.spice); kit devices (sky130_fd_pr__*) stay as they are.
proc ksc::probe::flatten {subs top {prefix ""} {map {}}} {
    if {![dict exists $subs $top]} { ksc::die "probe: subcircuit '$top' not found" }
    set out {}
    set ports [dict get $subs $top ports]
    foreach line [dict get $subs $top lines] {
        lassign [split_el $line] name nodes model params
        set nn {}
        foreach n $nodes {
            if {$n eq "0"} { lappend nn 0 } elseif {[dict exists $map $n]} { lappend nn [dict get $map $n] } elseif {$prefix eq ""} { lappend nn $n } else { lappend nn $prefix.$n }
        }
        set iname [expr {$prefix eq "" ? $name : "[string index $name 0]${prefix}_[string range $name 1 end]"}]
        if {[string match -nocase x* $name] && ![string match sky130_* $model]} {
            if {![dict exists $subs $model]} {
                set f [file join [ksc::root] blocks $model $model.spice]
                if {![file exists $f]} { ksc::die "probe: subcircuit '$model' of $name not found" }
                set subs [dict merge $subs [parse [ksc::deck::slurp $f]]]
                lappend ::ksc::probe::loaded $f
                if {![dict exists $subs $model]} { ksc::die "probe: $f has no subcircuit $model" }
            }
            set sp [dict get $subs $model ports]
            if {[llength $sp] != [llength $nn]} { ksc::die "probe: $name has [llength $nn] nodes, $model [llength $sp] ports" }
            set m {}
            foreach p $sp n $nn { dict set m $p $n }
            set inst [expr {$prefix eq "" ? $name : "$prefix.$name"}]
            lappend out {*}[flatten $subs $model $inst $m]
            continue
        }
        lappend out [join [concat $iname $nn [expr {$model eq "" ? {} : [list $model]}] $params]]
    }
    return $out
}

# Base net of a node: an R+C subnode NET.tK -> NET
proc ksc::probe::base {node} { regsub {\.t[0-9]+$} $node {} b; return $b }

proc ksc::probe::pval {params k} {
    foreach p $params { if {[regexp -nocase "^${k}=(.*)$" $p -> v]} { return $v } }
    return ""
}

# The node of NET in LINES: NET itself if an element touches it, else its
# first subnode.
proc ksc::probe::nodeof {lines net} {
    set first ""
    foreach l $lines {
        lassign [split_el $l] - nodes
        foreach n $nodes {
            if {$n eq $net} { return $n }
            if {$first eq "" && [base $n] eq $net} { set first $n }
        }
    }
    if {$first eq ""} { ksc::die "probe: no node of net '$net' in the netlist" }
    return $first
}

# Apply breaks {tag term net model w l ?cond ...?} to LINES -> {lines
# ports hits}; hits: tag -> how many device lines were moved.
proc ksc::probe::breaks {lines brks} {
    set ports {}
    set hits {}
    foreach b $brks {
        lassign $b tag term net model w l
        set conds [lrange $b 6 end]
        set idx [dict get {d 0 g 1 s 2 b 3 sd sd any any} $term]
        set netside ""
        set hit 0
        set new {}
        foreach line $lines {
            lassign [split_el $line] name nodes mod params
            set ok [expr {$mod eq "sky130_fd_pr__$model" && ([llength $nodes] == 4 || $idx eq "any")}]
            if {$ok} {
                set pw [pval $params w]; set pl [pval $params l]
                set ok [expr {[string is double -strict $pw] && [string is double -strict $pl]
                              && abs($pw - $w) <= 1e-6 * $w && abs($pl - $l) <= 1e-6 * $l}]
            }
            foreach c $conds {
                if {!$ok} break
                regexp {^([dgsb])(!?=)(.*)$} $c -> ct cop cn
                set on [expr {[base [lindex $nodes [dict get {d 0 g 1 s 2 b 3} $ct]]] eq $cn}]
                set ok [expr {$cop eq "=" ? $on : !$on}]
            }
            set k -1
            if {$ok} {
                if {$idx eq "any"} {
                    set on [lsearch -all [lmap n $nodes {base $n}] $net]
                    if {[llength $on] > 1} { ksc::die "probe: $name has two terminals on $net; break $tag is ambiguous" }
                    if {[llength $on] == 1} { set k [lindex $on 0] }
                } elseif {$idx eq "sd"} {
                    set on {}
                    foreach i {0 2} { if {[base [lindex $nodes $i]] eq $net} { lappend on $i } }
                    if {[llength $on] == 2} { ksc::die "probe: $name has drain and source on $net; break $tag is ambiguous" }
                    if {[llength $on] == 1} { set k [lindex $on 0] }
                } elseif {[base [lindex $nodes $idx]] eq $net} {
                    set k $idx
                }
            }
            if {$k >= 0} {
                incr hit
                if {$netside eq ""} { set netside [lindex $nodes $k] }
                lset nodes $k ${tag}_d
                set line [join [concat $name $nodes $mod $params]]
            }
            lappend new $line
        }
        if {!$hit} { ksc::die "probe: break $tag: no $model w=$w l=$l with terminal $term on net $net" }
        set lines $new
        lappend ports ${tag}_d $netside
        dict set hits $tag $hit
    }
    return [list $lines $ports $hits]
}

# Parse the *@probe lines of a template -> dict breaks taps
proc ksc::probe::directives {text} {
    set d [dict create breaks {} taps {}]
    foreach l [split $text \n] {
        if {![regexp {^\*@probe\s+(\S+)\s*(.*?)\s*$} $l -> kind rest]} continue
        switch -- $kind {
            break {
                if {[llength $rest] < 6 || [lindex $rest 1] ni {d g s b sd any}} { ksc::die "template: bad '*@probe break $rest' (TAG TERM NET MODEL W L ?COND ...?)" }
                foreach c [lrange $rest 6 end] {
                    if {![regexp {^[dgsb]!?=\S+$} $c]} { ksc::die "template: bad condition '$c' in '*@probe break $rest' (like d!=NET or s=NET)" }
                }
                dict lappend d breaks $rest
            }
            tap { dict lappend d taps {*}$rest }
            default { ksc::die "template: unknown '*@probe $kind'" }
        }
    }
    return $d
}

# Write BLOCK_prb from the netlist file DUT (subcircuit BLOCK) into FILE,
# with .includes of DUT and of the project blocks it instantiates; -> FILE.
proc ksc::probe::make {dut block dirs file} {
    variable loaded
    set loaded {}
    set subs [parse [ksc::deck::slurp $dut]]
    if {![dict exists $subs $block]} { ksc::die "probe: $dut has no subcircuit $block" }
    set ports [dict get $subs $block ports]
    set flat [flatten $subs $block]
    lassign [breaks $flat [dict get $dirs breaks]] plines bports hits
    set pports [concat $ports $bports]
    foreach n [dict get $dirs taps] { lappend pports [nodeof $plines $n] }
    if {[llength [lsort -unique $pports]] != [llength $pports]} { ksc::die "probe: ${block}_prb: a node is a port twice ($pports)" }
    set L [list "* $file: made by ksc::probe::make from $dut (lib/ksc/probe.tcl)" \
               "* ${block}_prb: breaks (devices moved) [join [lmap {k v} $hits {list $k $v}] {, }]"]
    lappend L ".subckt ${block}_prb [join $pports]" {*}$plines ".ends ${block}_prb" ""
    lappend L "* the untouched view, for a reference copy" ".include \"$dut\""
    foreach f [lsort -unique $loaded] { lappend L ".include \"$f\"" }
    set fh [open $file w]; puts $fh [join $L \n]; close $fh
    return $file
}
