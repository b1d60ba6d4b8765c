# ksc: the kosampleclock driver. core.tcl first (paths, errors, corners),
# then every verb file in this folder.
package ifneeded ksc 0.1 [list apply {{dir} {
    uplevel #0 [list source [file join $dir core.tcl]]
    foreach f [lsort [glob -directory $dir *.tcl]] {
        set t [file tail $f]
        if {$t in {pkgIndex.tcl core.tcl}} continue
        uplevel #0 [list source $f]
    }
    package provide ksc 0.1
}} $dir]
