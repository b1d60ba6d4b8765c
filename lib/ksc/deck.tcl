# deck.tcl -- fill a bench template, run one ngspice per corner in
# parallel, parse the .meas / print lines of each log.

namespace eval ksc::deck {}

# Placeholders are @NAME@ (upper case). Every one must be filled: a deck
# with an unfilled placeholder is an error, never a silent default.
#
# Conditional lines: `*@if NAME=VALUE` (or NAME!=VALUE), `*@else`,
# `*@endif` keep or drop the lines between them by the value a parameter
# is filled with (nesting allowed); so one template holds, for instance,
# both the V/I converter and a Norton source (sh_step's -rsrc).  The
# directive lines stay in the deck as comments.
proc ksc::deck::fill {text map} {
    set text [conds $text $map]
    set m {}
    dict for {k v} $map { lappend m "@$k@" $v }
    set out [string map $m $text]
    if {[regexp {@[A-Z][A-Z0-9_]*@} $out left]} {
        ksc::die "template placeholder $left is not filled"
    }
    return $out
}

proc ksc::deck::conds {text map} {
    set out {}
    set stack {}
    set n 0
    foreach l [split $text \n] {
        incr n
        set keep [expr {[lsearch -exact $stack 0] < 0}]
        if {[regexp {^\*@if\s+([A-Z][A-Z0-9_]*)\s*(!?=)\s*(\S+)\s*$} $l -> k op v]} {
            if {![dict exists $map $k]} { ksc::die "template line $n: *@if on unknown parameter $k" }
            set eq [expr {[dict get $map $k] eq $v}]
            lappend stack [expr {$op eq "=" ? $eq : !$eq}]
            lappend out $l
            continue
        }
        if {[regexp {^\*@else\s*$} $l]} {
            if {![llength $stack]} { ksc::die "template line $n: *@else without *@if" }
            lset stack end [expr {![lindex $stack end]}]
            lappend out $l
            continue
        }
        if {[regexp {^\*@endif\s*$} $l]} {
            if {![llength $stack]} { ksc::die "template line $n: *@endif without *@if" }
            set stack [lrange $stack 0 end-1]
            lappend out $l
            continue
        }
        if {[regexp {^\*@(if|else|endif)\y} $l]} { ksc::die "template line $n: malformed directive '$l'" }
        if {$keep} { lappend out $l }
    }
    if {[llength $stack]} { ksc::die "template: *@if without *@endif" }
    return [join $out \n]
}

# Section of the combined library: tt, ss ... or tt_mm ... for mismatch.
proc ksc::deck::libline {proc {mm 0}} {
    set sec [expr {$mm ? "${proc}_mm" : $proc}]
    return ".lib \"[ksc::modellib]\" $sec"
}

# The DUT include for a view: the schematic, or a netlist built fresh from
# the layout (lay: devices only, pexc: +C, pex: +R+C) by the physical flow.
proc ksc::deck::dutfile {block view} {
    switch -- $view {
        sch { return [file join [ksc::root] blocks $block $block.spice] }
        lay - pexc - pex {
            if {[info commands ::ksc::phys::netlist] eq ""} { ksc::die "physical flow not loaded (lib/ksc/phys.tcl)" }
            return [ksc::phys::netlist $block $view]
        }
        default { ksc::usage "unknown view '$view'; valid: sch, lay, pexc, pex" }
    }
}

# Parse an ngspice log: "name = value" lines (from .meas, meas and print).
# Returns a dict name -> list of values in order of appearance, plus the
# list of measurements that ngspice reported as failed.  The value is the
# whole word after "=": one that is not a finite number (a garbled "8.0e",
# "1.2.3", nan, inf) is kept as NaN, which the gate fails; it is never
# dropped or read as its leading digits.
proc ksc::deck::parse {text} {
    set vals {}
    set failed {}
    foreach l [split $text \n] {
        if {[regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*([^\s,]+)} $l -> k v]} {
            if {[ksc::spec::isnum $v]} {
                dict lappend vals [string tolower $k] $v
            } else {
                dict lappend vals [string tolower $k] NaN
            }
        } elseif {[regexp {^\s*meas\S*\s+\S+\s+(\S+)\s.*failed} $l -> k]} {
            lappend failed [string tolower $k]
        } elseif {[regexp {^\s*Error:\s*measure\s+(\S+)\s+:} $l -> k]} {
            lappend failed [string tolower $k]
        }
    }
    return [dict create vals $vals failed [lsort -unique $failed]]
}

# The line every deck echoes as the last line of its .control block
# (ksc::deck::endmark): a log without it was cut short or stopped early,
# and none of its figures is taken.
proc ksc::deck::endline {} { return KSC_DECK_END }
proc ksc::deck::endmark {text} {
    set n [regexp -all -line -nocase {^\.endc\s*$} $text]
    if {$n != 1} { ksc::die "deck has $n .endc lines, expected 1: its end cannot be marked" }
    regsub -line -nocase {^\.endc\s*$} $text "echo [endline]\n.endc" text
    return $text
}
proc ksc::deck::complete {text} { regexp -line "^[endline]\\s*\$" $text }

# Signs that a run did not converge or stopped early. Only terminal ones:
# gmin or source stepping may fail on the way to a good operating point.
proc ksc::deck::trouble {text} {
    foreach pat {
        {[Tt]imestep too small} {[Ii]teration limit reached} {simulation\(s\) aborted}
        {[Tt]ransient solution failed} {no such vector} {[Ee]rror on line}
        {could not find a valid modelname} {[Uu]nknown subckt} {[Ff]atal error} {DC solution failed}
        {operating point could not be simulated}
    } {
        if {[regexp -line $pat $text m]} { return $m }
    }
    return ""
}

# Launch each {dir deck} job as its own ngspice, at most ncores at once.
# Returns dict dir -> {rc log seconds}.
proc ksc::deck::runall {jobs} {
    set ng [ksc::need ngspice]
    set max [ksc::ncores]
    set pending $jobs
    set running {}
    set done {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < $max} {
            set pending [lassign $pending job]
            lassign $job dir deck
            file delete -force [file join $dir rc]
            # one thread per ngspice: corners already run in parallel, and
            # ngspice's default two OpenMP threads per process fight each
            # other on a loaded machine (xo_kick: 83 s -> 6.6 s per us).
            # ngspice reads .spiceinit from its working folder.
            set fh [open [file join $dir .spiceinit] w]
            puts $fh "set num_threads=1"
            close $fh
            # cd so that wrdata/write land in the run folder.  stderr goes
            # to its own file and is appended after stdout once the run
            # ends: written into one file as they come, a warning lands in
            # the middle of a buffered figure line ("ksc_Warning: ...rim =")
            set pid($dir) [exec sh -c "cd '$dir' && '$ng' -b '$deck' > ngspice.log 2> ngspice.err; r=\$?; \
                if \[ -s ngspice.err \]; then echo '---- ngspice stderr' >> ngspice.log; cat ngspice.err >> ngspice.log; fi; \
                echo \$r > rc" &]
            lappend running $dir
            set start($dir) [::tcl::clock::milliseconds]
        }
        after 100
        set still {}
        foreach dir $running {
            set rcf [file join $dir rc]
            # a job whose shell has ended without its rc file (its folder
            # removed under it, cd failed) is done and failed, never awaited
            set gone [expr {![alive $pid($dir)]}]
            if {[file exists $rcf] && [file size $rcf] > 0} {
                set fh [open $rcf]; set rc [string trim [read $fh]]; close $fh
            } elseif {$gone && !([file exists $rcf] && [file size $rcf] > 0)} {
                set rc "none (the job ended without writing its exit status)"
            } else {
                lappend still $dir
                continue
            }
            dict set done $dir [list $rc [file join $dir ngspice.log] \
                [expr {([::tcl::clock::milliseconds] - $start($dir)) / 1000.0}]]
        }
        set running $still
    }
    return $done
}

# Is process PID still running (not ended, not a zombie waiting to be reaped)?
proc ksc::deck::alive {pid} {
    if {[catch {open /proc/$pid/stat} fh]} { return 0 }
    set st [read $fh]; close $fh
    # the state follows the command name in parentheses
    expr {![regexp {\)\s+([ZX])} $st]}
}

proc ksc::deck::slurp {f} {
    if {![file exists $f]} { return "" }
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}

# Run a prepared run (ksc::deck::prepare) on its own pool -> result rows
# {id corner value note} for ksc::record.
proc ksc::deck::run {prep} {
    return [collect $prep [runall [dict get $prep jobs]]]
}

# The verbs' form (ksc sim, ksc mc): results table NAME of BENCH at
# CORNERS.  The old table goes first, so that a run that stops anywhere
# never leaves an earlier run's rows to pass; a run that cannot be
# prepared (a kit file, an extraction, a template) writes its rows as
# failed, naming the cause, and dies with it.  -> number of FAIL rows.
proc ksc::deck::runtable {name bench corners popts} {
    file delete [file join [ksc::resultsdir] $name.tsv]
    if {[catch {prepare $bench $corners $popts} prep opt]} {
        if {[lindex [dict get $opt -errorcode] 1] ne "USAGE"} {
            set mc [expr {[dict exists $popts mc] && [dict get $popts mc]}]
            ksc::record $name [failed $bench [expr {$mc ? "mc" : "ci"}] [expr {$mc ? {mc} : $corners}] \
                                   [string map {"ksc: " ""} $prep]] 0
        }
        return -options $opt $prep
    }
    return [ksc::record $name [run $prep]]
}

# Rows of BENCH's spec rows of MODE (ci or mc) at CORNERS, each failed
# with the note ERR: what a run that never simulated records.
proc ksc::deck::failed {bench mode corners err} {
    set rows {}
    foreach id [ksc::spec::forbench $bench $mode] {
        foreach c $corners { lappend rows [list $id $c failed $err] }
    }
    return $rows
}

# Write the decks of BENCH at CORNERS into a fresh run folder.  opts: view
# short mc runs seed params(dict NAME val) tag(run folder name).  -> dict
# {bench ids mc runs seed corners top jobs}; jobs = {dir deck} per corner.
# `ksc check` prepares every bench first and runs all their jobs in one pool.
proc ksc::deck::prepare {bench corners opts} {
    set tpl [ksc::benchfile $bench]
    set block [ksc::benchblock $bench]
    set view [expr {[dict exists $opts view] ? [dict get $opts view] : "sch"}]
    set mc [expr {[dict exists $opts mc] ? [dict get $opts mc] : 0}]
    set runs [expr {[dict exists $opts runs] ? [dict get $opts runs] : 1}]
    set seed [expr {[dict exists $opts seed] ? [dict get $opts seed] : 1}]
    set short [expr {[dict exists $opts short] ? [dict get $opts short] : 0}]
    set params [expr {[dict exists $opts params] ? [dict get $opts params] : {}}]
    set ids [ksc::spec::forbench $bench [expr {$mc ? "mc" : "ci"}]]
    if {![llength $ids]} { ksc::die "bench $bench has no spec rows for [expr {$mc ? {mc} : {sim}}] mode" }
    ksc::need ngspice
    set dut [dutfile $block $view]
    set text [ksc::deck::slurp $tpl]
    # a variant's runs get their own folder name (BENCH_VARIANT-...)
    set top [ksc::rundir [expr {[dict exists $opts tag] ? [dict get $opts tag] : $bench}]]
    # a bench that probes loops inside its block (`*@probe` lines) gets the
    # view's netlist with those breaks (lib/ksc/probe.tcl)
    set dirs [ksc::probe::directives $text]
    if {[llength [dict get $dirs breaks]]} {
        set dut [ksc::probe::make $dut $block $dirs [file join $top ${block}_probed.spice]]
    }
    set jobs {}
    foreach c $corners {
        lassign [ksc::corner::parse $c] p v t
        set dir [file join $top $c]
        file mkdir $dir
        set map [dict create LIB [libline $p $mc] DUT ".include \"$dut\"" CORNER $p \
                     TEMP $t VDD $v SHORT $short MC $mc RUNS $runs SEED $seed \
                     RUNDIR $dir BENCH $bench VIEW $view ROOT [ksc::root]]
        dict for {k val} $params { dict set map $k $val }
        set deck [file join $dir $bench.sp]
        set fh [open $deck w]; puts -nonewline $fh [endmark [fill $text $map]]; close $fh
        lappend jobs [list $dir $deck]
    }
    return [dict create bench $bench ids $ids mc $mc runs $runs seed $seed corners $corners top $top jobs $jobs]
}

# Rows of a prepared run from runall's DONE dict.
proc ksc::deck::collect {prep done} {
    dict with prep {}
    set rows {}
    foreach c $corners {
        set dir [file join $top $c]
        lassign [dict get $done $dir] rc log
        set txt [slurp $log]
        set p [parse $txt]
        set vals [dict get $p vals]
        set bad [trouble $txt]
        if {$bad eq "" && ![complete $txt]} {
            set bad [expr {[string trim $txt] eq "" ? "empty log" : "log ends before the deck's last line"}]
        }
        set note [expr {$rc ne "0" ? "ngspice exit $rc; see $log" : ($bad ne "" ? "$bad; see $log" : "")}]
        foreach id $ids {
            set vs [expr {[dict exists $vals $id] ? [dict get $vals $id] : {}}]
            if {$mc} {
                for {set k 0} {$k < $runs} {incr k} {
                    set v [lindex $vs $k]
                    set n $note
                    if {$v eq "" && $n eq ""} { set n "missing in $log" }
                    if {$n ne ""} { set v [expr {$v eq "" ? "missing" : $v}] }
                    lappend rows [list $id mc${seed}_$k [expr {$note ne "" ? "failed" : $v}] $n]
                }
            } else {
                set v [lindex $vs end]
                set n $note
                if {$v eq ""} { set v missing; if {$n eq ""} { set n "missing in $log" } }
                if {$note ne ""} { set v failed }
                lappend rows [list $id $c $v $n]
            }
        }
    }
    return $rows
}
