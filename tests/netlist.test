package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib luzag netlist.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests netlist]
file mkdir $scratch


# the generator names its sizes file in the header, so it runs from the top with the committed relative path
proc generate {sizes output} {
    set here [pwd]
    cd $::root
    set code [catch {luzag::netlist::write_vga $sizes $output} result options]
    cd $here
    return -options $options $result
}

test netlist-generate-1 {the committed cells/vga.spice is what the generator writes now} -body {
    set output [file join $scratch vga.spice]
    file delete $output
    generate cells/vga.sizes.tcl $output
    expr {[fileutil::cat $output] eq [fileutil::cat [file join $root cells vga.spice]]}
} -result 1

test netlist-sizes-1 {a row missing one of its nine fields fails and writes nothing} -body {
    set output [file join $scratch missing_field.spice]
    file delete $output
    list [catch {generate [file join $cases sizes_missing_field.tcl] $output} message] $message [file exists $output]
} -result {1 {device list does not split into rows of nine fields} 0}

test netlist-sizes-2 {an unknown device kind fails and writes nothing} -body {
    set output [file join $scratch unknown_kind.spice]
    file delete $output
    list [catch {generate [file join $cases sizes_unknown_kind.tcl] $output} message] $message [file exists $output]
} -result {1 {unknown device kind 'nfet'} 0}

test netlist-sizes-3 {a fractional finger count fails and writes nothing} -body {
    set output [file join $scratch fractional_fingers.spice]
    file delete $output
    list [catch {generate [file join $cases sizes_fractional_fingers.tcl] $output} message] $message [file exists $output]
} -result {1 {device MTC has a fractional finger count '22.5'} 0}

test netlist-sizes-4 {a device listed twice fails} -body {
    luzag::netlist::check_devices {
        MA nmos d g s b 10 1 1
        MA nmos d g s b 10 1 1
    }
} -returnCodes error -result "device MA is listed twice"

test netlist-sizes-5 {a zero width fails} -body {
    luzag::netlist::check_devices {MA nmos d g s b 0 1 1}
} -returnCodes error -result "device MA has a bad size '0'"

test netlist-sizes-6 {a sizing file that sets no device list fails} -body {
    luzag::netlist::read_sizes [file join $cases sizes_no_devices.tcl]
} -returnCodes error -match glob -result "sizing file * sets no vga_devices"

test netlist-sizes-7 {a global of the same name does not take the sizes} -body {
    set ::vga_devices stale
    set devices [dict get [luzag::netlist::read_sizes [file join $root cells vga.sizes.tcl]] devices]
    list $::vga_devices [lindex $devices 0]
} -cleanup {
    unset ::vga_devices
} -result {stale MI1}

test netlist-rppd-1 {a resistor row gives the kit's rppd between its two ends with its body terminal} -body {
    luzag::netlist::subckt cell {a b} {R1 rppd a b vss vss 1 38.5 1}
} -result ".subckt cell a b\nXR1 a b vss rppd w=1u l=38.5u b=0\n.ends cell"

test netlist-rppd-2 {a resistor row of two segments fails} -body {
    luzag::netlist::check_devices {R1 rppd a b vss vss 1 38.5 2}
} -returnCodes error -result "resistor R1 has 2 segments, and a resistor row holds one"

cleanupTests
