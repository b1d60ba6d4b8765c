# geom.tcl -- drain/source junction geometry (ad, as, pd, ps) of the kit's
# MOSFETs, for the schematics (blocks/<b>/<b>.spice) and benches.
#
# Without ad/as/pd/ps the kit's BSIM models see no drain/source junction,
# so a schematic with bare `w l` is optimistic against its layout.  These
# values are never typed by hand: `annotate` writes them, `check` (and
# tests/geom.test) holds every MOSFET line to them.
#
#   ksc::geom::ext MODEL          -> diffusion extension (um) beyond the gate
#   ksc::geom::mos MODEL W NF     -> dict {ad as pd ps} of one device of NF
#                                    fingers, each W um wide
#   ksc::geom::annotate TEXT      -> TEXT with ad= as= pd= ps= on every MOS line
#   ksc::geom::check TEXT         -> list of problems (missing or wrong values)
#
# From a shell:  tclsh lib/ksc/geom.tcl FILE...   rewrites the files in place.
#
# Plain Tcl (no ksc core): the command-line entry uses it without the package.

namespace eval ksc::geom {
    # Extension of a contacted source/drain strip beyond the gate, in um:
    # what Magic 8.3 writes when it extracts the kit's generated devices
    # (magic::gencell sky130::<model>, as every blocks/*/layout.tcl draws
    # them): a single-finger device of width w gets ad = as = w x 0.29 and
    # pd = ps = 2 (w + 0.29), e.g. nfet_01v8_lvt w 12 -> 3.48 / 24.58,
    # w 7.5 -> 2.175 / 15.58, w 0.42 -> 0.1218 / 1.42 (opamp and sh_core
    # layouts); nfet_05v0_nvt w 20 -> 5.8 / 40.58 (mocd layout).  The strip
    # is licon-to-gate 0.055 + licon 0.17 + diff enclosure of licon 0.065.
    # tests/geom.test cross-checks the number against every single-finger
    # device of the extracted opamp and sh_core layouts of the latest
    # `ksc check`, so a kit or generator change cannot leave it stale.
    # Only models verified that way are listed: an unknown one is an error.
    variable ext [dict create \
        sky130_fd_pr__nfet_01v8       0.29 \
        sky130_fd_pr__nfet_01v8_lvt   0.29 \
        sky130_fd_pr__pfet_01v8       0.29 \
        sky130_fd_pr__pfet_01v8_lvt   0.29 \
        sky130_fd_pr__nfet_05v0_nvt   0.29]
    # the junction parameters, in the order annotate appends them
    variable keys {ad as pd ps}
}

proc ksc::geom::ext {model} {
    variable ext
    if {![dict exists $ext $model]} {
        return -code error "ksc::geom::ext: no diffusion extension known for model '$model' (known: [join [dict keys $ext] {, }])"
    }
    return [dict get $ext $model]
}

# One device of NF fingers, each W um wide (total width NF x W).
# Convention: the nf gates sit between nf + 1 diffusion strips, each strip
# w x ext in area and 2 (w + ext) in perimeter (the perimeter counts the
# gate edges, which BSIM4's default perMod 1 subtracts itself); strips
# alternate drain, source, the drain has floor((nf+1)/2) strips and the
# source floor(nf/2)+1: an even nf puts both end strips on the source
# (nf 2: drain = the shared middle strip, source = both ends), an odd nf
# gives each side (nf+1)/2; nf 1: ad = as = w x ext, pd = ps = 2 (w + ext).
# This is the kit's own formula (libs.tech/xschem/sky130_fd_pr/nfet_01v8.sym:
# ad = int((nf+1)/2) * W/nf * 0.29, as = int((nf+2)/2) * W/nf * 0.29 with
# W the total) and what Magic writes for a gencell device of nf fingers:
# it extracts each finger as a device and splits a shared inner strip half
# and half between its two fingers (w 5: 0.725 / 5.29 each side), so the
# per-net totals are whole strips (measured for nf 1..5 when this was
# written; tests/geom.test re-extracts nf 2, 3, 4).
proc ksc::geom::mos {model w nf} {
    set e [ext $model]
    if {![string is double -strict $w] || !($w > 0)} {
        return -code error "ksc::geom::mos: w '$w' is not a positive number (um)"
    }
    if {![string is entier -strict $nf] || $nf < 1} {
        return -code error "ksc::geom::mos: nf '$nf' is not a positive integer"
    }
    set nd [expr {($nf + 1) / 2}]
    set ns [expr {$nf / 2 + 1}]
    set a [expr {double($w) * $e}]
    set p [expr {2.0 * ($w + $e)}]
    dict create ad [expr {$nd * $a}] as [expr {$ns * $a}] pd [expr {$nd * $p}] ps [expr {$ns * $p}]
}

# The logical lines of TEXT: list of {first last} physical line indexes,
# a line followed by its `+` continuation lines.
proc ksc::geom::Groups {lines} {
    set out {}
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set j $i
        while {$j + 1 < $n && [string index [lindex $lines [expr {$j + 1}]] 0] eq "+"} { incr j }
        lappend out [list $i $j]
        set i $j
    }
    return $out
}

# A physical line split into {body comment eol}: a trailing inline comment
# (`$` or `;` after white space, as ngspice reads it) and a trailing \r
# are kept apart so that parameters go before them.
proc ksc::geom::Split {line} {
    set eol ""
    if {[string index $line end] eq "\r"} { set eol "\r"; set line [string range $line 0 end-1] }
    set com ""
    if {[regexp -indices {\s+[$;]} $line ix]} {
        set com [string range $line [lindex $ix 0] end]
        set line [string range $line 0 [expr {[lindex $ix 0] - 1}]]
    }
    list $line $com $eol
}

# A MOSFET instance as a logical line (its physical lines joined by a
# space, continuation `+` dropped, comments cut): {name model params}
# where params is a dict of lower-case keys; "" when it is not one.
# A MOSFET: `X<name> d g s b sky130_fd_pr__[np]fet_<...>` with w= and l=
# (an extracted netlist's wrapper cells, `sky130_fd_pr__nfet_..._ABC123`
# without w/l, are instances of subcircuits, not MOSFETs).
proc ksc::geom::Parse {physlines} {
    set bodies {}
    foreach l $physlines {
        set b [lindex [Split $l] 0]
        if {[llength $bodies]} { regsub {^\+} $b {} b }
        lappend bodies $b
    }
    set t [join $bodies " "]
    if {![regexp -nocase {^\s*(X\S*)\s+(.*)$} $t -> name rest]} { return "" }
    if {[catch {llength $rest}]} { return "" }
    set toks {}; set kv [dict create]
    foreach tk $rest {
        if {[regexp {^([A-Za-z_]\w*)=(.*)$} $tk -> k v]} { dict set kv [string tolower $k] $v } else { lappend toks $tk }
    }
    if {[llength $toks] != 5} { return "" }
    set model [lindex $toks 4]
    if {![regexp -nocase {^sky130_fd_pr__[np]fet_} $model]} { return "" }
    if {![dict exists $kv w] || ![dict exists $kv l]} { return "" }
    list $name $model $kv
}

# The geometry a parsed instance must carry: NF from nf= (default 1); its
# w= is the total width, as the kit's subcircuit hands w and nf to BSIM4,
# so one finger is w / nf.  The project writes nf 1 (w = one finger,
# m = mult = fingers): per instance, the geometry of ONE finger.
proc ksc::geom::Want {name model kv} {
    set nf [expr {[dict exists $kv nf] ? [dict get $kv nf] : 1}]
    if {![string is double -strict $nf] || $nf != round($nf) || $nf < 1} {
        return -code error "ksc::geom: $name: nf '$nf' is not a positive integer"
    }
    set nf [expr {int(round($nf))}]
    set w [dict get $kv w]
    if {![string is double -strict $w]} {
        return -code error "ksc::geom: $name: w '$w' is not a plain number (um)"
    }
    if {[catch {mos $model [expr {$w / double($nf)}] $nf} g]} {
        return -code error "ksc::geom: $name: $g"
    }
    return $g
}

proc ksc::geom::Fmt {x} { format %.6g $x }

proc ksc::geom::annotate {text} {
    variable keys
    set lines [split $text \n]
    foreach grp [Groups $lines] {
        lassign $grp i j
        set phys [lrange $lines $i $j]
        set p [Parse $phys]
        if {$p eq ""} continue
        lassign $p name model kv
        set g [Want $name $model $kv]
        foreach k $keys {
            set v [Fmt [dict get $g $k]]
            set done 0
            # replace in place where the key is written (any physical line)
            for {set x 0} {$x < [llength $phys] && !$done} {incr x} {
                lassign [Split [lindex $phys $x]] b c e
                if {[regexp -nocase -indices "(?:^|\\s)${k}=(\\S*)" $b -> ix]} {
                    set b [string replace $b [lindex $ix 0] [lindex $ix 1] $v]
                    lset phys $x "$b$c$e"
                    set done 1
                }
            }
            if {!$done} {
                # appended to the last physical line, before any comment
                lassign [Split [lindex $phys end]] b c e
                lset phys end "$b $k=$v$c$e"
            }
        }
        set lines [lreplace $lines $i $j {*}$phys]
    }
    join $lines \n
}

# Problems of TEXT's MOSFET lines: a line without one of ad/as/pd/ps, or
# with a value off `mos` by more than 1e-6 relative (or not a number).
proc ksc::geom::check {text} {
    variable keys
    set lines [split $text \n]
    set out {}
    foreach grp [Groups $lines] {
        lassign $grp i j
        set p [Parse [lrange $lines $i $j]]
        if {$p eq ""} continue
        lassign $p name model kv
        set at "line [expr {$i + 1}] $name"
        if {[catch {Want $name $model $kv} g]} { lappend out "$at: $g"; continue }
        set miss {}
        foreach k $keys { if {![dict exists $kv $k]} { lappend miss $k } }
        if {[llength $miss]} { lappend out "$at: no [join $miss {, }]"; continue }
        foreach k $keys {
            set v [dict get $kv $k]
            set want [dict get $g $k]
            if {![string is double -strict $v]} {
                lappend out "$at: $k=$v is not a number (want [Fmt $want])"
            } elseif {abs($v - $want) > 1e-6 * abs($want)} {
                lappend out "$at: $k=$v, want [Fmt $want]"
            }
        }
    }
    return $out
}

# ---- command line: tclsh lib/ksc/geom.tcl FILE...  (not when sourced)
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![llength $::argv]} {
        puts stderr "usage: tclsh [info script] FILE...  (writes ad/as/pd/ps on every MOSFET line, in place)"
        exit 2
    }
    set rc 0
    foreach f $::argv {
        if {[catch {
            set fh [open $f rb]; set t [read $fh]; close $fh
            set n [ksc::geom::annotate $t]
            if {$n eq $t} {
                puts "$f: unchanged"
            } else {
                set fh [open $f wb]; puts -nonewline $fh $n; close $fh
                puts "$f: written"
            }
            set bad [ksc::geom::check $n]
            if {[llength $bad]} { error [join $bad "\n  "] }
        } err]} {
            puts stderr "$f: $err"
            set rc 1
        }
    }
    exit $rc
}
