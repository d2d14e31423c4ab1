package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib luzag ngspice.tcl]
source [file join $root lib luzag options.tcl]
source [file join $root lib luzag opcheck.tcl]
source [file join $root lib luzag netlist.tcl]
source [file join $root lib luzag controlmap.tcl]
set sizes [file join $root cells vga.sizes.tcl]
set scratch [file join $root build tests controlmap]

proc share {file ictrl} {
    dict get [luzag::controlmap::share [luzag::controlmap::read_sizes $file] 100e-6 $ictrl] x
}

test controlmap-1 {the map is not symmetric, x(0) + x(100 uA) is far from 1} -body {
    expr {abs([share $sizes 0] + [share $sizes 100e-6] - 1) > 0.2}
} -result 1

test controlmap-2 {the tails are equal at maximum gain within 10 percent} -body {
    set map [luzag::controlmap::share [luzag::controlmap::read_sizes $sizes] 100e-6 100e-6]
    expr {abs([dict get $map input] / [dict get $map load] - 1) < 0.1}
} -result 1

test controlmap-3 {the sum of the tails does not move with ictrl} -body {
    set widths [luzag::controlmap::read_sizes $sizes]
    set low [luzag::controlmap::share $widths 100e-6 0]
    set high [luzag::controlmap::share $widths 100e-6 100e-6]
    format %.6f [expr {([dict get $low input] + [dict get $low load]) - ([dict get $high input] + [dict get $high load])}]
} -result 0.000000

test controlmap-4 {the control-width fault lowers x at maximum gain} -setup {
    file delete -force $scratch
    file mkdir [file join $scratch cells]
    file copy $sizes [file join $scratch cells vga.sizes.tcl]
} -body {
    exec patch -s -d $scratch -p1 < [file join $root tests faults control_width_halved.patch]
    expr {[share [file join $scratch cells vga.sizes.tcl] 100e-6] < 0.7 * [share $sizes 100e-6]}
} -result 1

test controlmap-5 {a sizing file without the control devices is an error} -body {
    luzag::controlmap::share {MREF 20} 100e-6 0
} -returnCodes error -match glob -result "sizing file has no device MTI0*"

test controlmap-6 {a control current past the load-tail reference is an error} -body {
    luzag::controlmap::share [luzag::controlmap::read_sizes $sizes] 100e-6 250e-6
} -returnCodes error -match glob -result "*starves the load-tail diode MDL"

# the mirror ratios against the simulated tail currents of the schematic
test controlmap-7 {x at maximum gain agrees with the operating point within 0.05} -body {
    set result [luzag::opcheck::run ihp-sg13g2 tt 100 [file join $root cells vga.spice] [file join $scratch op_tt]]
    foreach row [dict get $result rows] {
        set name [dict get $row name]
        if {$name in {XMTC XMTI0 XML1 XML2}} {
            set $name [dict get $row ids]
        }
    }
    set simulated [expr {($XMTC + $XMTI0) / ($XMTC + $XMTI0 + $XML1 + $XML2)}]
    set predicted [share $sizes 100e-6]
    list [expr {abs($simulated - $predicted) < 0.05}] [format "%.3f %.3f" $predicted $simulated]
} -match glob -result {1 *}

cleanupTests
