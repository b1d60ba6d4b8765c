# blocks/mocd/plot.tcl -- small PNG plots of a mocd_sweep run, pure Tcl 8.6
# (zlib is built in; no gnuplot or matplotlib on these machines).
#
#   tclsh blocks/mocd/plot.tcl RUN/beta.dat OUTDIR
#
# RUN/beta.dat is written by bench mocd_sweep (wrdata: per code row
# "i beta(sgn=0) i beta(sgn=1) i flag").  Writes OUTDIR/beta.png (beta
# against code, both signs) and OUTDIR/inl.png (INL and DNL in LSB against
# code, endpoint line per sign, swept codes only).  Prints the INL/DNL maxima
# it plotted so they can be held against the bench's own figures.

namespace eval plot {
    variable W 420
    variable H 260
    variable px
    # 5x7 font, rows top to bottom, 5 bits each (MSB left)
    variable font
    array set font {
        0 {14 17 19 21 25 17 14} 1 {4 12 4 4 4 4 14} 2 {14 17 1 2 4 8 31}
        3 {30 1 1 14 1 1 30} 4 {2 6 10 18 31 2 2} 5 {31 16 30 1 1 17 14}
        6 {6 8 16 30 17 17 14} 7 {31 1 2 4 8 8 8} 8 {14 17 17 14 17 17 14}
        9 {14 17 17 15 1 2 12} - {0 0 0 31 0 0 0} . {0 0 0 0 0 12 12}
        + {0 4 4 31 4 4 0} = {0 0 31 0 31 0 0} " " {0 0 0 0 0 0 0}
        a {0 0 14 1 15 17 15} b {16 16 22 25 17 17 30} c {0 0 14 16 16 17 14}
        d {1 1 13 19 17 17 15} e {0 0 14 17 31 16 14} g {0 15 17 17 15 1 14}
        i {4 0 12 4 4 4 14} l {12 4 4 4 4 4 14} n {0 0 22 25 17 17 17}
        o {0 0 14 17 17 17 14} r {0 0 22 25 16 16 16} s {0 0 15 16 14 1 30}
        t {8 8 28 8 8 9 6} x {0 0 17 10 4 10 17} h {16 16 22 25 17 17 17}
        I {14 4 4 4 4 4 14} N {17 25 21 19 17 17 17} L {16 16 16 16 16 16 31}
        D {28 18 17 17 17 18 28} S {15 16 16 14 1 1 30} B {30 17 17 30 17 17 30}
        ( {2 4 8 8 8 4 2} ) {8 4 2 2 2 4 8} / {1 1 2 4 8 16 16}
        F {31 16 16 30 16 16 16} C {14 17 16 16 16 17 14}
        u {0 0 17 17 17 19 13} p {0 0 30 17 30 16 16} m {0 0 26 21 21 17 17}
    }
}

proc plot::clear {} {
    variable W; variable H; variable px
    set px [lrepeat [expr {$W * $H}] {255 255 255}]
}
proc plot::set1 {x y c} {
    variable W; variable H; variable px
    set x [expr {int(round($x))}]; set y [expr {int(round($y))}]
    if {$x < 0 || $y < 0 || $x >= $W || $y >= $H} return
    lset px [expr {$y * $W + $x}] $c
}
proc plot::line {x0 y0 x1 y1 c} {
    set n [expr {int(max(abs($x1 - $x0), abs($y1 - $y0))) + 1}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {double($i) / $n}]
        set1 [expr {$x0 + $t * ($x1 - $x0)}] [expr {$y0 + $t * ($y1 - $y0)}] $c
    }
}
proc plot::text {x y s c} {
    set x [expr {int(round($x))}]; set y [expr {int(round($y))}]
    variable font
    foreach ch [split $s ""] {
        if {![info exists font($ch)]} { set ch " " }
        set r 0
        foreach bits $font($ch) {
            for {set b 0} {$b < 5} {incr b} {
                if {$bits & (16 >> $b)} { set1 [expr {$x + $b}] [expr {$y + $r}] $c }
            }
            incr r
        }
        incr x 6
    }
}
proc plot::png {file} {
    variable W; variable H; variable px
    set raw ""
    for {set y 0} {$y < $H} {incr y} {
        append raw \x00
        foreach p [lrange $px [expr {$y * $W}] [expr {$y * $W + $W - 1}]] {
            append raw [binary format ccc {*}$p]
        }
    }
    set chunk {{type data} {
        set td $type$data
        return [binary format I [string length $data]]$td[binary format I [zlib crc32 $td]]
    }}
    set out "\x89PNG\r\n\x1a\n"
    append out [apply $chunk IHDR [binary format IIccccc $W $H 8 2 0 0 0]]
    append out [apply $chunk IDAT [zlib compress $raw 9]]
    append out [apply $chunk IEND ""]
    set fh [open $file wb]; puts -nonewline $fh $out; close $fh
}
# One panel: series is a list of {colour {x y x y ...}}; marks draws dots.
proc plot::panel {file title xlab ymin ymax yticks series {marks 0}} {
    variable W; variable H
    clear
    set L 46; set R [expr {$W - 10}]; set T 18; set B [expr {$H - 28}]
    set fx [list apply {{L R x} { expr {$L + ($R - $L) * $x / 255.0} }} $L $R]
    set fy [list apply {{T B lo hi y} { expr {$B - ($B - $T) * ($y - $lo) / ($hi - $lo)} }} $T $B $ymin $ymax]
    set grey {200 200 200}; set black {0 0 0}
    foreach t $yticks {
        set y [{*}$fy $t]
        line $L $y $R $y $grey
        text [expr {$L - 6 * [string length $t] - 3}] [expr {$y - 3}] $t $black
    }
    foreach t {0 64 128 192 255} {
        set x [{*}$fx $t]
        line $x $T $x $B $grey
        set s [format %02X $t]
        text [expr {$x - 6}] [expr {$B + 4}] $s $black
    }
    line $L $T $L $B $black; line $L $B $R $B $black
    text $L 4 $title $black
    text [expr {($L + $R) / 2 - 3 * [string length $xlab]}] [expr {$B + 15}] $xlab $black
    foreach s $series {
        lassign $s col pts
        set prev {}
        foreach {x y} $pts {
            set X [{*}$fx $x]; set Y [{*}$fy [expr {max($ymin, min($ymax, $y))}]]
            if {$marks} {
                set1 $X $Y $col; set1 [expr {$X+1}] $Y $col; set1 $X [expr {$Y+1}] $col
            } elseif {$prev ne ""} {
                line {*}$prev $X $Y $col
            }
            set prev [list $X $Y]
        }
    }
    png $file
}

proc plot::main {dat outdir} {
    set fh [open $dat]; set t [read $fh]; close $fh
    set c 0
    set b0 {}; set b1 {}; set fl {}
    foreach l [split [string trim $t] \n] {
        set f [regexp -all -inline {\S+} $l]
        if {[llength $f] < 6} continue
        lappend b0 [lindex $f 1]; lappend b1 [lindex $f 3]; lappend fl [lindex $f 5]
    }
    if {[llength $b0] != 256} { error "plot: $dat has [llength $b0] rows, expected 256" }
    set red {200 30 30}; set blue {30 60 200}
    set pb {}; set inl {}; set dnl {}
    set summary {}
    foreach s {0 1} bb [list $b0 $b1] col [list $blue $red] {
        set pts {}
        for {set c 0} {$c < 256} {incr c} {
            if {[lindex $fl $c] > 0.5} { lappend pts $c [lindex $bb $c] }
        }
        if {[llength $pts] < 4 || [expr {abs([lindex $bb 255])}] == 0} continue
        lappend pb [list $col $pts]
        set lsb [expr {([lindex $bb 255] - [lindex $bb 0]) / 255.0}]
        set pi {}; set pd {}; set prev -1; set mi 0; set md 0
        foreach {c v} $pts {
            set e [expr {($v - [lindex $bb 0]) / $lsb - $c}]
            lappend pi $c $e
            set mi [expr {max($mi, abs($e))}]
            if {$prev >= 0} {
                set d [expr {(($v - [lindex $bb $prev]) / $lsb - ($c - $prev)) / ($c - $prev)}]
                lappend pd $c $d
                set md [expr {max($md, abs($d))}]
            }
            set prev $c
        }
        lappend inl [list $col $pi]; lappend dnl [list $col $pd]
        lappend summary "sgn=$s: INL max [format %.3f $mi] LSB, DNL max [format %.3f $md] LSB"
    }
    file mkdir $outdir
    panel [file join $outdir beta.png] "beta (blue sgn=0, red sgn=1)" "code" -1 1 {-1 -0.5 0 0.5 1} $pb
    panel [file join $outdir inl.png] "INL LSB (endpoint)" "code" -1 1 {-1 -0.5 0 0.5 1} $inl 1
    panel [file join $outdir dnl.png] "DNL LSB" "code" -1 1 {-1 -0.5 0 0.5 1} $dnl 1
    puts [join $summary \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} { puts stderr "usage: tclsh plot.tcl RUN/beta.dat OUTDIR"; exit 2 }
    plot::main {*}$argv
}
