# sheet_gbw.test -- the datasheet's op-amp GBW section (ksc::sheet::gbwsection):
# it names the definition the row opamp_gbw_mhz uses and shows A0 x f-3dB and
# the loop crossover beside it, read from the newest opamp_ac run logs of each
# view; a corner without a log reads "not run", never a number.
#
# The run folders and logs below are TEST FIXTURES MADE BY THIS TEST, under
# /tmp: fabricated text in the shape of an ngspice log, no simulator ran.
# They are deleted at the end; nothing is written under build/.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc

set fx [file join /tmp ksc-sheet_gbw-test-fixture-[pid]]
file delete -force $fx
set runs [file join $fx runs]
set res [file join $fx results]
file mkdir $runs $res
set fh [open [file join $fx README] w]
puts $fh "Test fixture made by tests/sheet_gbw.test (pid [pid]): fabricated logs, not simulator output."
close $fh

# one corner folder: a deck naming its DUT netlist (the view) and a log
proc fakerun {folder corner dut vals} {
    set d [file join $::runs $folder $corner]
    file mkdir $d
    set fh [open [file join $d opamp_ac.sp] w]
    puts $fh "* TEST FIXTURE made by tests/sheet_gbw.test: not a real deck"
    puts $fh ".include \"$dut\""
    close $fh
    set fh [open [file join $d ngspice.log] w]
    puts $fh "* TEST FIXTURE made by tests/sheet_gbw.test: fabricated, no ngspice ran"
    foreach {k v} $vals { puts $fh "$k = $v" }
    close $fh
    return $d
}
set sch /x/blocks/opamp/opamp.spice
set pex /x/build/runs/pex_opamp-1/opamp_pex.spice
# schematic: an older run (seq 2) and the newest (seq 10: numeric, not text, order)
fakerun opamp_ac-20990101-000000-77-2 tt_1.5_27 $sch {opamp_gbw_mhz 9.99e+02 x_a0f3db_mhz 9.99e+02 x_ugf_mhz 9.99e+02 opamp_pm_deg 9.9e+01}
fakerun opamp_ac-20990101-000000-77-10 tt_1.5_27 $sch {opamp_gbw_mhz 1.234500e+02 x_a0f3db_mhz 6.543210e+01 x_ugf_mhz 4.321000e+01 opamp_pm_deg 7.010000e+01}
fakerun opamp_ac-20990101-000000-77-10 ss_1.35_85 $sch {opamp_gbw_mhz 1.111100e+02 x_ugf_mhz 3.333300e+01 opamp_pm_deg 6.666600e+01}
# R+C extracted view, one corner only
fakerun opamp_ac-20990101-000001-77-11 ss_1.35_85 $pex {opamp_gbw_mhz 1.027400e+02 x_a0f3db_mhz 8.750000e+01 x_ugf_mhz 5.010000e+01 opamp_pm_deg 6.300000e+01}
# a results row that disagrees with the newest log (made by this test too)
set fh [open [file join $res opamp_ac_pex.tsv] w]
puts $fh "id\tcorner\tvalue\tunit\tlimit\tbrief\tmargin\tstatus"
puts $fh "opamp_gbw_mhz\tss_1.35_85\t140\tMHz\t>= 100\tGBW >= 100 MHz into 2 pF\t40\tPASS"
close $fh

set md [join [ksc::sheet::gbwsection $runs $res] \n]
# the table line of CORNER under the heading of VIEW's table NAME
proc line {md name corner} {
    set i [string first "(`$name`)" $md]
    set part [string range $md $i end]
    regexp -line "^\\| [string map {. \\.} $corner] \\|.*$" $part l
    return $l
}

test gbw-1 {the section names the definition the row uses} -body {
    list [string match "*## Op-amp GBW: the definition the row uses*" $md] \
         [string match "*row `opamp_gbw_mhz`*open-loop gain |A| = |T/beta| = 1*real 2 pF load and feedback network*A0 x f-3dB*loop crossover |T| = 1*" $md]
} -result {1 1}
test gbw-2 {schematic tt: the numbers of the newest log, in the order row, A0 x f-3dB, crossover, PM} -body {
    line $md opamp_ac tt_1.5_27
} -result {| tt_1.5_27 | 123.45 | 65.432 | 43.21 | 70.1 | opamp_ac-20990101-000000-77-10 |}
test gbw-3 {a figure absent from the log reads "missing"; a corner without a log "not run"} -body {
    list [line $md opamp_ac ss_1.35_85] [line $md opamp_ac ff_1.65_-40]
} -result {{| ss_1.35_85 | 111.11 | missing | 33.333 | 66.666 | opamp_ac-20990101-000000-77-10 |} {| ff_1.65_-40 | not run | not run | not run | not run | |}}
test gbw-4 {the view comes from the deck's DUT netlist: the pex run shows only under R+C, C extracted is not run} -body {
    list [line $md opamp_ac_pexc ss_1.35_85] [line $md opamp_ac_pex tt_1.5_27] [line $md opamp_ac_pex ss_1.35_85]
} -result {{| ss_1.35_85 | not run | not run | not run | not run | |} {| tt_1.5_27 | not run | not run | not run | not run | |} {| ss_1.35_85 | 102.74 (row: 140, another run) | 87.5 | 50.1 | 63 | opamp_ac-20990101-000001-77-11 |}}
test gbw-5 {no run folder at all: every corner "not run", no number anywhere in the tables} -body {
    set e [join [ksc::sheet::gbwsection [file join $fx empty] $res] \n]
    list [regexp -all -line {^\| [a-z]{2}_[-0-9.]+_[-0-9]+ \| not run \| not run \| not run \| not run \| \|$} $e] \
         [regexp -line {^\| [a-z]{2}_\S+ \|.*[0-9]} $e]
} -result {9 0}

file delete -force $fx
cleanupTests
