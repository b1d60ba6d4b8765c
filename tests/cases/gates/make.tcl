# tests/cases/gates/make.tcl -- writes the damaged inputs that
# tests/gates.test feeds to each checker.  The whole inputs are copied from
# the run folders of one session's own runs on block vi (given as
# arguments); every damaged one is derived from a whole one here, by
# command, so that each damage is written down:
#   tclsh tests/cases/gates/make.tcl DRC_DIR SPACING_DIR LVS_DIR SHORT_DIR NGSPICE_LOG
#     DRC_DIR      a `ksc drc vi` run folder      (drc_magic.log, vi.lyrdb: clean)
#     SPACING_DIR  a ksc::fault::spacing vi folder (drc_magic.log, vi.lyrdb: 2 errors)
#     LVS_DIR      a `ksc lvs vi` run folder      (lvs_vi.log, lvs_vi.json: a match)
#     SHORT_DIR    a ksc::fault::short vi folder   (lvs_vi.log, lvs_vi.json: a mismatch)
#     NGSPICE_LOG  the ngspice.log of a `ksc sim vi_dc -corner tt` run
set here [file dirname [file normalize [info script]]]
lassign $argv drc spacing lvs short nglog
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {name t} { set fh [open [file join $::here $name] w]; puts -nonewline $fh $t; close $fh }
# replace exactly one occurrence of OLD in T, or stop
proc once {t old new} {
    set i [string first $old $t]
    if {$i < 0 || [string first $old $t [expr {$i + 1}]] >= 0} { error "'$old' is not in the text exactly once" }
    string replace $t $i [expr {$i + [string length $old] - 1}] $new
}

# ---- Magic DRC logs
set mclean [slurp [file join $drc drc_magic.log]]
set mspace [slurp [file join $spacing drc_magic.log]]
spit magic_clean.log $mclean
spit magic_spacing.log $mspace
spit magic_empty.log ""
# cut right after the count: the script never reached KSC_DONE
spit magic_cut.log [string range $mclean 0 [expr {[string first "KSC_DRC_COUNT 0\n" $mclean] + 15}]]
spit magic_garbled.log [once $mspace "KSC_DRC_COUNT 2\n" "KSC_DRC_COUNT 2x\n"]
spit magic_nocount.log [once $mclean "KSC_DRC_COUNT 0\n" ""]
spit magic_norule.log [regsub -all -line {^KSC_DRC_WHY .*\n} $mspace ""]

# ---- KLayout reports
set kclean [slurp [file join $drc vi.lyrdb]]
set kspace [slurp [file join $spacing vi.lyrdb]]
spit clean.lyrdb $kclean
spit spacing.lyrdb $kspace
spit empty.lyrdb ""
# cut inside the second item: no closed <items>, no closed report
spit truncated.lyrdb [string range $kspace 0 [expr {[string last "<item>" $kspace] + 40}]]
spit noitems.lyrdb [once $kclean " <items>\n </items>\n" ""]
spit othertop.lyrdb [once $kclean "<top-cell>vi</top-cell>" "<top-cell>vcm</top-cell>"]
spit nocategory.lyrdb [once $kspace "<category>'m1.x'</category>" ""]

# ---- netgen LVS
set lmatch [slurp [file join $lvs lvs_vi.log]]
set jmatch [slurp [file join $lvs lvs_vi.json]]
spit match.log $lmatch
spit match.json $jmatch
spit short.log [slurp [file join $short lvs_vi.log]]
spit short.json [slurp [file join $short lvs_vi.json]]
spit finalonly.log "Final result: Circuits match uniquely.\n"
spit emptyobject.json "{}\n"
spit nofinal.log [regsub -all -line {^Final result:.*\n} $lmatch ""]
spit nobadnets.json [regsub {\s*"badnets": \[\s*\],} $jmatch ""]
spit nopins.json [regsub {,\s*"pins": \[\s*\[\s*"vss"[^\]]*\], \[[^\]]*\]\s*\]} $jmatch ""]
spit devicesdiffer.json [once $jmatch {2 ]
       ]
   ],} {1 ]
       ]
   ],}]
spit properties.json [once $jmatch {"badnets": [} {"properties": [ ["R1", "l", "18.27", "17.4"] ],
   "badnets": [}]
spit cut.json [string range $jmatch 0 [expr {[string length $jmatch] / 2}]]

# ---- results tables
set hdr "id\tcorner\tvalue\tunit\tlimit\tbrief\tmargin\tstatus"
spit garbage_value.tsv "$hdr\nvi_gm_us\ttt_1.5_27\tgarbage\tuS\t66..94\t-\t-\tPASS\n"
spit missing_column.tsv "$hdr\nvi_gm_us\ttt_1.5_27\t80.019\tuS\t66..94\t-\t13.981\n"
spit noheader.tsv "vi_gm_us\ttt_1.5_27\t80.019\tuS\t66..94\t-\t13.981\tPASS\n"
spit outside_pass.tsv "$hdr\nvi_gm_us\ttt_1.5_27\t95\tuS\t66..94\t-\t-1\tPASS\n"
spit whole.tsv "$hdr\nvi_gm_us\ttt_1.5_27\t80.019\tuS\t66..94\t-\t13.981\tPASS\n"

# ---- an ngspice log: whole, and cut in the middle of its last figure's line
set ng [slurp $nglog]
spit ngspice_whole.log $ng
set at [string first "vi_lin_pct" $ng]
if {$at < 0} { error "no vi_lin_pct in $nglog" }
spit ngspice_cut.log [string range $ng 0 [expr {$at + 16}]]
spit ngspice_empty.log ""
