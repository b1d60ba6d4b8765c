# geom.test -- drain/source junction geometry (lib/ksc/geom.tcl): the
# ad/as/pd/ps that ksc::geom::annotate writes on every MOSFET line of the
# schematics, held against the numbers Magic's extraction writes.
#   - ksc::geom::mos against the extracted single-finger values (w 12, 7.5,
#     0.42) and bad input (unknown model, non-numeric w, nf 0);
#   - annotate is idempotent, rebuilds the committed schematics byte for
#     byte from their bare w/l lines and leaves every other line alone;
#   - every MOSFET line of blocks/opamp/opamp.spice and
#     blocks/sh_core/sh_core.spice (and the hold network copied into
#     opamp_cmhold) passes ksc::geom::check, and a planted wrong ad fails it;
#   - the layout: every single-finger MOSFET with distinct source and drain
#     in the newest build/runs/check_opamp-*/opamp_lay.spice and
#     check_sh_core-*/sh_core_lay.spice (`ksc check`, tests/check.test, runs
#     first and writes them) has ad = as = w x ext(model) and
#     pd = ps = 2 (w + ext(model)); a missing netlist FAILs, naming check.test;
#   - nf > 1: Magic generates and extracts an nfet_01v8_lvt of 2, 3 and 4
#     fingers (a few seconds, in a run folder), whose per-net totals must be
#     what ksc::geom::mos gives.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc
proc slurp {f} { set fh [open $f rb]; set t [read $fh]; close $fh; return $t }
# a dict of numbers equal to WANT within 1e-9 relative -> "" or what differs
proc near {got want} {
    set bad {}
    dict for {k v} $want {
        set g [dict get $got $k]
        if {abs($g - $v) > 1e-9 * abs($v)} { lappend bad "$k=$g (want $v)" }
    }
    return $bad
}
set sch [list [file join $root blocks opamp opamp.spice] [file join $root blocks sh_core sh_core.spice]]
set cmhold [file join $root blocks opamp bench opamp_cmhold.sp]

# ---- mos
test geom-mos-1 {single finger: ad = as = w x 0.29, pd = ps = 2 (w + 0.29), the values Magic writes} -body {
    list [near [ksc::geom::mos sky130_fd_pr__pfet_01v8_lvt 12 1] {ad 3.48 as 3.48 pd 24.58 ps 24.58}] \
         [near [ksc::geom::mos sky130_fd_pr__nfet_01v8_lvt 7.5 1] {ad 2.175 as 2.175 pd 15.58 ps 15.58}] \
         [near [ksc::geom::mos sky130_fd_pr__nfet_01v8_lvt 0.42 1] {ad 0.1218 as 0.1218 pd 1.42 ps 1.42}] \
         [near [ksc::geom::mos sky130_fd_pr__nfet_01v8 1 1] {ad 0.29 as 0.29 pd 2.58 ps 2.58}] \
         [near [ksc::geom::mos sky130_fd_pr__pfet_01v8 2 1] {ad 0.58 as 0.58 pd 4.58 ps 4.58}] \
         [near [ksc::geom::mos sky130_fd_pr__nfet_05v0_nvt 20 1] {ad 5.8 as 5.8 pd 40.58 ps 40.58}]
} -result {{} {} {} {} {} {}}
test geom-mos-2 {nf fingers: whole strips, both end strips on the source for even nf (Magic, w 5 nf 2..4)} -body {
    list [near [ksc::geom::mos sky130_fd_pr__nfet_01v8_lvt 5 2] {ad 1.45 as 2.9 pd 10.58 ps 21.16}] \
         [near [ksc::geom::mos sky130_fd_pr__nfet_01v8_lvt 5 3] {ad 2.9 as 2.9 pd 21.16 ps 21.16}] \
         [near [ksc::geom::mos sky130_fd_pr__nfet_01v8_lvt 5 4] {ad 2.9 as 4.35 pd 21.16 ps 31.74}]
} -result {{} {} {}}
test geom-mos-3 {an unknown model is an error, not a default} -body {
    ksc::geom::mos sky130_fd_pr__nfet_g5v0d10v5 1 1
} -returnCodes error -match glob -result {*no diffusion extension known*nfet_g5v0d10v5*}
test geom-mos-4 {ext of an unknown model is an error too} -body {
    ksc::geom::ext sky130_fd_pr__pfet_01v8_hvt
} -returnCodes error -match glob -result {*pfet_01v8_hvt*}
test geom-mos-5 {a non-numeric w is an error} -body {
    ksc::geom::mos sky130_fd_pr__nfet_01v8_lvt 6u 1
} -returnCodes error -match glob -result {*w '6u'*}
test geom-mos-6 {nf 0 and a fractional nf are errors} -body {
    list [catch {ksc::geom::mos sky130_fd_pr__nfet_01v8_lvt 1 0}] [catch {ksc::geom::mos sky130_fd_pr__nfet_01v8_lvt 1 1.5}]
} -result {1 1}

# ---- annotate
set sample [join {
    {* a comment: X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1}
    {.subckt t a b vdd vss}
    {XP a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 m=4 mult=4}
    {XD a b a vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15}
    {XW a b c vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=9 PS=1 $ trailing comment}
    {XC a b vss vss sky130_fd_pr__nfet_01v8}
    {+ w=0.42 l=5}
    {XR a b vss sky130_fd_pr__res_high_po_0p35 l=5}
    {XK a b sky130_fd_pr__cap_mim_m3_1 w=12 l=12}
    {Xsub a b vdd vss sky130_fd_pr__nfet_01v8_lvt_AB12CD}
    {XN a b c vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2}
    {.ends}
    {}} \n]
test geom-ann-1 {annotate writes ad/as/pd/ps on every MOSFET line (appended, or replaced in place), the dummy (drain = source) too} -body {
    set a [split [ksc::geom::annotate $sample] \n]
    list [lindex $a 2] [lindex $a 3] [lindex $a 4] [lindex $a 5] [lindex $a 6] [lindex $a 10]
} -result [list \
    {XP a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 m=4 mult=4 ad=3.48 as=3.48 pd=24.58 ps=24.58} \
    {XD a b a vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08} \
    {XW a b c vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=2.175 PS=15.58 as=2.175 pd=15.58 $ trailing comment} \
    {XC a b vss vss sky130_fd_pr__nfet_01v8} \
    {+ w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42} \
    {XN a b c vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16}]
test geom-ann-2 {annotate leaves every other line byte for byte and is idempotent} -body {
    set a [ksc::geom::annotate $sample]
    set s [split $sample \n]; set b [split $a \n]
    set diff [lmap i {0 1 7 8 9 11 12} { expr {[lindex $s $i] eq [lindex $b $i] ? [continue] : $i} }]
    list [llength $s] [llength $b] $diff [expr {[ksc::geom::annotate $a] eq $a}] [ksc::geom::check $a]
} -result {13 13 {} 1 {}}
test geom-ann-3 {a line that is not a plain number (w with a unit) is an error naming the device} -body {
    ksc::geom::annotate "XA a b c d sky130_fd_pr__nfet_01v8 w=1u l=0.15\n"
} -returnCodes error -match glob -result {*XA*w '1u'*}
test geom-ann-4 {the committed schematics (and opamp_cmhold's hold network) come back byte for byte from their bare w/l lines; annotate changes nothing on them} -body {
    lmap f [list {*}$::sch $::cmhold] {
        set t [slurp $f]
        set n [regsub -all -line {[ \t]+(?:ad|as|pd|ps)=\S+} $t {} bare]
        list [file tail $f] [expr {$n > 0}] [expr {[ksc::geom::annotate $bare] eq $t}] [expr {[ksc::geom::annotate $t] eq $t}]
    }
} -result {{opamp.spice 1 1 1} {sh_core.spice 1 1 1} {opamp_cmhold.sp 1 1 1}}

# ---- check
test geom-check-1 {every MOSFET line of opamp.spice, sh_core.spice and opamp_cmhold.sp carries the geometry of mos} -body {
    set out {}
    foreach f [list {*}$::sch $::cmhold] {
        set t [slurp $f]
        set n [llength [regexp -all -inline -line {^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet_\S+\s.*w=.*$} $t]]
        lappend out [file tail $f] [expr {$n >= 9}] [ksc::geom::check $t]
    }
    set out
} -result {opamp.spice 1 {} sh_core.spice 1 {} opamp_cmhold.sp 1 {}}
test geom-check-2 {a hand-edited ad (XM1A of opamp.spice: 1.74 -> 1.8) is reported} -body {
    set t [slurp [lindex $::sch 0]]
    set n [regsub -line {^(XM1A .*\sad=)1\.74(\s)} $t {\11.8\2} t]
    list $n [ksc::geom::check $t]
} -match glob -result {1 {{line * XM1A: ad=1.8, want 1.74}}}
test geom-check-3 {a MOSFET line without ps, one off by more than 1e-6 and a bare one are reported; 1e-7 off is not} -body {
    set t [slurp [lindex $::sch 1]]
    regsub -line {^(XSA .*) ps=15\.58} $t {\1} t
    regsub -line {^(XSB .*\spd=)15\.58} $t {\115.5802} t
    regsub -line {^(XSH .*\spd=)15\.58} $t {\115.580001} t
    regsub -line {^(XCI1 .*l=0\.15) ad=.*$} $t {\1} t
    lmap p [ksc::geom::check $t] { lindex [regexp -inline {X\S+: .*} $p] 0 }
} -result {{XSA: no ps} {XSB: pd=15.5802, want 15.58} {XCI1: no ad, as, pd, ps}}
test geom-check-4 {a copy of opamp_cmhold with its mirror widened but the geometry kept is reported} -body {
    set t [slurp $::cmhold]
    regsub -line {^(XMR .*\sw=)5(\s)} $t {\16\2} t
    llength [ksc::geom::check $t]
} -result 4

# ---- the layout: what Magic's extraction writes
# Every MOSFET of a hierarchical extracted netlist, flattened from .subckt
# TOP -> list of {path model d s params}; nets are resolved to the top's
# (an inner net not on a port gets its instance path).
proc laydevs {file top} {
    set t [slurp $file]
    regsub -all {\r} $t {} t
    regsub -all {\n\+} $t { } t
    set cells [dict create]
    set cur ""
    foreach l [split $t \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> n p]} {
            set cur $n; dict set cells $n ports [lmap x $p { expr {[string first = $x] < 0 ? $x : [continue]} }]
            dict set cells $n lines {}
            continue
        }
        if {[regexp -nocase {^\.ends} $l]} { set cur ""; continue }
        if {$cur ne "" && [regexp -nocase {^X} $l]} { dict with cells $cur { lappend lines $l } }
    }
    if {![dict exists $cells $top]} { error "$file: no .subckt $top" }
    set out {}
    set todo [list [list $top {} ""]]
    while {[llength $todo]} {
        set todo [lassign $todo job]
        lassign $job cell map path
        foreach l [dict get $cells $cell lines] {
            set toks {}; set kv [dict create]
            foreach x [lrange $l 1 end] {
                if {[regexp {^(\w+)=(\S+)$} $x -> k v]} { dict set kv [string tolower $k] $v } else { lappend toks $x }
            }
            set nets [lmap n [lrange $toks 0 end-1] { expr {[dict exists $map $n] ? [dict get $map $n] : "$path$n"} }]
            set what [lindex $toks end]
            set name $path[lindex $l 0]
            if {[dict exists $cells $what]} {
                set sub [dict create]
                foreach p [dict get $cells $what ports] n $nets { dict set sub $p $n }
                lappend todo [list $what $sub $name/]
            } elseif {[regexp {^sky130_fd_pr__[np]fet_} $what] && [dict exists $kv w]} {
                lappend out [list $name $what [lindex $nets 0] [lindex $nets 2] $kv]
            }
        }
    }
    return $out
}
# the newest extracted netlist ksc check wrote for BLOCK; none is a failure
proc laynet {block} {
    set fs [glob -nocomplain [file join $::root build runs check_$block-* ${block}_lay.spice]]
    if {![llength $fs]} {
        error "no build/runs/check_$block-*/${block}_lay.spice: tests/check.test (ksc check) writes it and runs first; run `tclsh tests/all.tcl` or `bin/ksc check`"
    }
    lindex [lsort -command {apply {{a b} { expr {[file mtime $a] - [file mtime $b]} }}} $fs] end
}
# devices of BLOCK's extracted netlist (default: check's) against ext:
# {checked models-checked bad}
proc laycheck {block {file ""}} {
    if {$file eq ""} { set file [laynet $block] }
    set n 0; set models {}; set bad {}
    foreach d [laydevs $file $block] {
        lassign $d name model dn sn kv
        set nf [expr {[dict exists $kv nf] ? [dict get $kv nf] : 1}]
        if {$nf != 1 || $dn eq $sn} continue
        if {[catch {ksc::geom::ext $model} e]} { lappend bad "$name: $e"; continue }
        set w [dict get $kv w]
        set want [dict create ad [expr {$w * $e}] as [expr {$w * $e}] pd [expr {2 * ($w + $e)}] ps [expr {2 * ($w + $e)}]]
        foreach k {ad as pd ps} {
            if {![dict exists $kv $k]} { lappend bad "$name: no $k"; continue }
            set v [dict get $kv $k]
            if {abs($v - [dict get $want $k]) > 1e-6 * [dict get $want $k]} { lappend bad "$name $model w=$w: $k=$v, want [format %.6g [dict get $want $k]]" }
        }
        incr n
        if {$model ni $models} { lappend models $model }
    }
    list $n [lsort $models] $bad
}
# the MOSFET models of a schematic
proc schmodels {f} {
    set m {}
    foreach l [split [slurp $f] \n] {
        if {[regexp {^X\S+\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet_\w+)\s(?:.*\s)?w=} $l -> x]} { lappend m $x }
    }
    lsort -unique $m
}
test geom-lay-1 {opamp layout (check's opamp_lay.spice): every single-finger MOSFET with source != drain has ad = w x ext, pd = 2 (w + ext) of its model; every model of the schematic is among them} -body {
    lassign [laycheck opamp] n models bad
    list [expr {$n >= 100}] [expr {$models eq [schmodels [lindex $::sch 0]]}] $models $bad
} -result {1 1 {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt} {}}
test geom-lay-2 {sh_core layout (check's sh_core_lay.spice, op-amp subcell included): the same, every model of the schematic among them} -body {
    lassign [laycheck sh_core] n models bad
    list [expr {$n >= 150}] [expr {$models eq [lsort -unique [concat {*}[lmap f $::sch {schmodels $f}]]]}] $models $bad
} -result {1 1 {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt} {}}
test geom-lay-3 {the layout check bites: a copy of check's opamp_lay.spice with one ad off by 1 % is reported} -body {
    set t [slurp [laynet opamp]]
    set n [regsub {(sky130_fd_pr__pfet_01v8_lvt ad=)3\.48} $t {\13.5148} t]
    set g [file join [ksc::rundir geom_bite] opamp_lay.spice]
    set fh [open $g wb]; puts -nonewline $fh $t; close $fh
    set r [lindex [laycheck opamp $g] 2]
    list $n [expr {[llength $r] > 0}] [lsort -unique [lmap x $r { lindex [regexp -inline {ad=\S+, want \S+} $x] 0 }]]
} -result {1 1 {{ad=3.5148, want 3.48}}}

# ---- nf > 1: Magic's extraction of a generated multi-finger device
# per-net totals of one generated device's fingers: the strips form a path
# (finger k joins strips k and k+1); colour it from one end; for even nf
# the class holding both ends is the source -> {ad as pd ps}
proc nftotals {file} {
    set t [slurp $file]
    set area [dict create]; set per [dict create]; set adj [dict create]
    foreach l [split $t \n] {
        if {![regexp {^X\S+\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet_01v8_lvt\s(.*)$} $l -> d s rest]} continue
        foreach x $rest { regexp {^(\w+)=(\S+)$} $x -> k v; set kv($k) $v }
        foreach {n a p} [list $d $kv(ad) $kv(pd) $s $kv(as) $kv(ps)] {
            dict set area $n [expr {([dict exists $area $n] ? [dict get $area $n] : 0) + $a}]
            dict set per $n [expr {([dict exists $per $n] ? [dict get $per $n] : 0) + $p}]
        }
        dict lappend adj $d $s; dict lappend adj $s $d
    }
    set ends [lmap {k v} $adj { expr {[llength $v] == 1 ? $k : [continue]} }]
    set col [dict create [lindex $ends 0] 0]
    set todo [list [lindex $ends 0]]
    while {[llength $todo]} {
        set todo [lassign $todo x]
        foreach y [dict get $adj $x] {
            if {![dict exists $col $y]} { dict set col $y [expr {1 - [dict get $col $x]}]; lappend todo $y }
        }
    }
    set src [dict get $col [lindex $ends end]]
    set r [dict create ad 0 as 0 pd 0 ps 0 strips [dict size $col]]
    dict for {x c} $col {
        set ka [expr {$c == $src ? "as" : "ad"}]
        set kp [expr {$c == $src ? "ps" : "pd"}]
        dict set r $ka [expr {[dict get $r $ka] + [dict get $area $x]}]
        dict set r $kp [expr {[dict get $r $kp] + [dict get $per $x]}]
    }
    return $r
}
test geom-nf-1 {Magic: a generated nfet_01v8_lvt w 5 l 1 of 2, 3, 4 fingers extracts to the per-net totals of ksc::geom::mos} -body {
    set d [ksc::rundir geom_nf]
    set out {}
    foreach nf {2 3 4} {
        ksc::phys::magic $d nf$nf [string map [list @NF@ $nf] {
            load nft@NF@
            box 0 0 0 0
            magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt dev w 5 l 1 nf @NF@ m 1 guard 1 topc 1 botc 1 viagb 0
            select top cell
            extract all
            ext2spice lvs
            ext2spice -o nft@NF@.spice
        }]
        set got [nftotals [file join $d nft$nf.spice]]
        lappend out $nf [dict get $got strips] [near $got [ksc::geom::mos sky130_fd_pr__nfet_01v8_lvt 5 $nf]]
    }
    set out
} -result {2 3 {} 3 4 {} 4 5 {}}

cleanupTests
