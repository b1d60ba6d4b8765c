# probe.test -- the loop-breaking probes of lib/ksc/probe.tcl (bench
# sh_loop): the schematic is flattened with the op-amp's nets named as
# Magic names them, each break moves exactly the devices it names (on the
# schematic and on check's extracted netlists), and every malformed or
# unmatched break is an error, never a silently unbroken loop.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ksc
source [file join [file dirname [file normalize [info script]]] chk.tcl]

set tpl [::chk::slurp [ksc::benchfile sh_loop]]
set dirs [ksc::probe::directives $tpl]
proc hits {file} {
    set subs [ksc::probe::parse [::chk::slurp $file]]
    lindex [ksc::probe::breaks [ksc::probe::flatten $subs sh_core] [dict get $::dirs breaks]] 2
}

test probe-1 {sh_loop's breaks on the schematic: the switches, the two XM5 lines (not the diode XMD1), XMC2, the two hold caps, the VCM buffer's XVBA} -body {
    hits [file join $root blocks sh_core sh_core.spice]
} -result {swa 1 swb 1 cmf 2 cmr 1 cha 1 chb 1 vbf 1}

test probe-2 {flattening names the op-amp's nets XOA.net, as Magic's flat extraction does} -body {
    set f [ksc::probe::flatten [ksc::probe::parse [::chk::slurp [file join $root blocks sh_core sh_core.spice]]] sh_core]
    list [llength [lsearch -all $f "XXOA_M5A XOA.x1a XOA.vcmfb vss vss *"]] [llength [lsearch -all -regexp $f {^XXOA_\S+ .*\yvcmo\y}]]
} -result {1 1}

test probe-3 {on check's R+C and C extracted netlists the same breaks move each finger: 3 + 3 XM5, 4 XMC2, 4 XVBA} -body {
    set d [::chk::physdir sh_core]
    list [hits [file join $d sh_core_pex.spice]] [hits [file join $d sh_core_pexc.spice]]
} -result {{swa 1 swb 1 cmf 6 cmr 4 cha 1 chb 1 vbf 4} {swa 1 swb 1 cmf 6 cmr 4 cha 1 chb 1 vbf 4}}

test probe-4 {a break that matches no device is an error} -body {
    ksc::probe::breaks {{XSA inp p1 va vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15}} {{swa sd va nfet_01v8_lvt 7.0 0.15}}
} -returnCodes error -match glob -result {*no nfet_01v8_lvt w=7.0*}

test probe-5 {a condition excludes a device (the diode XMD1 of the error amplifier; Magic may write its drain and source either way round)} -body {
    set l {{XM5A x1a vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1} {XMD1 vss vcmfb vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1}}
    lassign [ksc::probe::breaks $l {{cmf g vcmfb nfet_01v8_lvt 2 1 d!=vcmfb s!=vcmfb}}] lines ports hits
    list $hits $ports [lindex $lines 1]
} -result {{cmf 1} {cmf_d vcmfb} {XMD1 vss vcmfb vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1}}

test probe-6 {R+C subnodes: the moved terminal's old node is the net side; a node named twice as a port is an error} -body {
    set l {{X1 va.t2 p1 inp.t4 vss.t1 sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15}}
    lassign [ksc::probe::breaks $l {{swa sd va nfet_01v8_lvt 7.5 0.15}}] lines ports
    list $lines $ports
} -result {{{X1 swa_d p1 inp.t4 vss.t1 sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15}} {swa_d va.t2}}

test probe-8 {sh_probe checks the very probes sh_loop uses: their *@probe lines are the same} -body {
    set a [lsearch -all -inline [split $tpl \n] {\*@probe *}]
    set b [lsearch -all -inline [split [::chk::slurp [ksc::benchfile sh_probe]] \n] {\*@probe *}]
    list [expr {[llength $a] > 0}] [expr {$a eq $b}]
} -result {1 1}

test probe-7 {malformed directives are errors} -body {
    list [catch {ksc::probe::directives "*@probe break x q va nfet_01v8_lvt 1 1"}] \
         [catch {ksc::probe::directives "*@probe break x g va nfet_01v8_lvt 1 1 d~va"}] \
         [catch {ksc::probe::directives "*@probe cut x"}]
} -result {1 1 1}

cleanupTests
