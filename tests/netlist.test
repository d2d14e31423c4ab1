package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib luzag ngspice.tcl]
source [file join $root lib luzag netlist.tcl]
source [file join $root lib luzag opcheck.tcl]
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

test netlist-sizes-missing {a sizing file that is not there fails and writes nothing} -body {
    set output [file join $scratch missing.spice]
    file delete $output
    list [catch {generate [file join $cases no_such_sizes.tcl] $output} message] $message [file exists $output]
} -match glob -result {1 {sizing file */tests/cases/no_such_sizes.tcl is missing} 0}

test netlist-sizes-garbled {a finger count with a letter in it fails and writes nothing} -body {
    set output [file join $scratch garbled.spice]
    file delete $output
    list [catch {generate [file join $cases sizes_garbled.tcl] $output} message] $message [file exists $output]
} -result {1 {device ML1 has a bad size '2O'} 0}

test netlist-sizes-cut-short {a sizing file cut off inside its device list fails and leaves no sizes behind} -body {
    set output [file join $scratch cut_short.spice]
    file delete $output
    list [catch {generate [file join $cases sizes_cut_short.tcl] $output} message] $message [file exists $output] \
        [namespace exists ::luzag::netlist::sizes]
} -match glob -result {1 {sizing file * does not read as Tcl: missing close-brace} 0 0}

test netlist-sizes-instance-name {a device name that reads as an instance of another device fails} -body {
    luzag::netlist::read_sizes [file join $cases sizes_instance_name.tcl]
} -returnCodes error -result "device name 'ML_1' is not a letter followed by letters and digits"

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

test netlist-split-odd {three fingers give an instance of two fingers and one of one} -body {
    luzag::netlist::subckt cell {d g s b} {MA nmos d g s b 10 0.45 3}
} -result ".subckt cell d g s b\nXMA_1 d g s b sg13_hv_nmos w=20u l=0.45u ng=2\nXMA_2 d g s b sg13_hv_nmos w=10u l=0.45u ng=1\n.ends cell"

test netlist-split-even {twenty fingers of 10 um give ten instances of two fingers, w=20u} -body {
    set lines [lrange [split [luzag::netlist::subckt vga {outn inp tin vss} {MI1 nmos outn inp tin vss 10 0.45 20}] \n] 1 end-1]
    list [llength $lines] [lindex $lines 0] [lindex $lines end] [llength [lsort -unique [lmap line $lines {lrange $line 1 end}]]]
} -result {10 {XMI1_1 outn inp tin vss sg13_hv_nmos w=20u l=0.45u ng=2} {XMI1_10 outn inp tin vss sg13_hv_nmos w=20u l=0.45u ng=2} 1}

test netlist-split-one {one finger gives one instance of one finger under the same naming} -body {
    luzag::netlist::subckt cell {d g s b} {MB pmos d g s b 10 1 1}
} -result ".subckt cell d g s b\nXMB_1 d g s b sg13_hv_pmos w=10u l=1u ng=1\n.ends cell"

proc value_or_zero {table key} {
    return [expr {[dict exists $table $key] ? [dict get $table $key] : 0}]
}

# every instance line of the written schematic, with its fingers and width added up per device
test netlist-split-vga {no instance of the written vga has ng above 2 or an m=, and each device keeps its fingers and width} -body {
    set output [file join $scratch vga_split.spice]
    generate cells/vga.sizes.tcl $output
    set fingers {}
    set widths {}
    set bad {}
    foreach line [luzag::opcheck::read_lines $output] {
        if {[regexp -nocase {(^|\s)m\s*=} $line]} {
            lappend bad $line
        }
        if {![regexp {^X([A-Za-z0-9]+)(_[0-9]+)?\s} $line -> name]} continue
        if {[regexp {\srppd\s} $line]} continue
        if {![regexp {\sw=([0-9.]+)u\s+l=[0-9.]+u\s+ng=([0-9]+)$} $line -> width ng] || $ng > 2} {
            lappend bad $line
            continue
        }
        dict set fingers $name [expr {[value_or_zero $fingers $name] + $ng}]
        dict set widths $name [expr {[value_or_zero $widths $name] + $width}]
    }
    set sizes [luzag::netlist::read_sizes [file join $root cells vga.sizes.tcl]]
    foreach {name kind d g s b fw l ng} [dict get $sizes devices] {
        set drawn [value_or_zero $fingers $name]
        set width [value_or_zero $widths $name]
        if {$drawn != $ng || abs($width - $fw * $ng) > 1e-9} {
            lappend bad "$name has $drawn fingers of $width um in all, the sizes $ng of [expr {$fw * $ng}]"
        }
    }
    list [dict size $fingers] $bad
} -result {30 {}}

test netlist-merged {the merged form writes each device as one instance of all its fingers} -body {
    luzag::netlist::subckt vga {outn inp tin vss} {
        MI1 nmos outn inp tin vss 10 0.45 20
        MTI0 nmos tin iref vss vss 10 1 1
        R1 rppd outn tin vss vss 1 38.5 1
    } merged
} -result ".subckt vga outn inp tin vss\nXMI1 outn inp tin vss sg13_hv_nmos w=200u l=0.45u ng=20\nXMTI0 tin iref vss vss sg13_hv_nmos w=10u l=1u ng=1\nXR1 outn tin vss rppd w=1u l=38.5u b=0\n.ends vga"

test netlist-finger {the finger form writes one instance a finger} -body {
    luzag::netlist::subckt cell {d g s b} {MA nmos d g s b 10 0.45 3} finger
} -result ".subckt cell d g s b\nXMA_1 d g s b sg13_hv_nmos w=10u l=0.45u ng=1\nXMA_2 d g s b sg13_hv_nmos w=10u l=0.45u ng=1\nXMA_3 d g s b sg13_hv_nmos w=10u l=0.45u ng=1\n.ends cell"

test netlist-form-unknown {an unknown form fails, also for a cell of resistors only} -body {
    luzag::netlist::subckt cell {a b} {R1 rppd a b vss vss 1 38.5 1} single
} -returnCodes error -result "unknown netlist form 'single' (forms are split, finger, merged)"

# The noise bench at ictrl = 0 and tt, its .control replaced by one noise run at 10 MHz that prints the
# output noise of every instance of the named devices. The answer maps each device to its noise power.
proc contributions {form devices} {
    set sizes [luzag::netlist::read_sizes [file join $::root cells vga.sizes.tcl]]
    set cell [file join $::scratch vga_$form.spice]
    fileutil::writeFile $cell [luzag::netlist::subckt vga [dict get $sizes ports] [dict get $sizes devices] $form]\n

    set vectors {}
    set owners {}
    foreach device [luzag::opcheck::devices $cell] {
        lassign $device name model instances
        if {$name ni $devices} continue
        foreach instance $instances {
            set vector [string tolower "onoise_n.xdut.$instance.n$model"]
            lappend vectors $vector
            dict set owners $vector $name
        }
    }

    # the title and the tt .lib line come from the deck helper
    set text [fileutil::cat [file join $::root benches noise.sp]]
    set lines {}
    foreach line [lrange [split [string range $text 0 [string first .control $text]-1] \n] 1 end] {
        if {[string match ".lib cornerMOShv.lib *" $line]} continue
        if {$line eq ".include ../cells/vga.spice"} {
            set line ".include $cell"
        }
        lappend lines $line
    }
    set deck [luzag::ngspice::deck ihp-sg13g2 tt "vga output noise per instance at 10 MHz, $form form" $lines \
        [list "noise v(outp,outn) Vin lin 1 10e6 10e6 1" "setplot noise1" "print [join $vectors]"]]
    set values [luzag::ngspice::run ihp-sg13g2 [file join $::scratch noise-$form] $deck $vectors]

    set powers {}
    dict for {vector value} $values {
        set name [dict get $owners $vector]
        dict set powers $name [expr {[value_or_zero $powers $name] + $value ** 2}]
    }
    foreach name $devices {
        if {![dict exists $powers $name]} {
            error "the $form form of the vga has no instance of $name"
        }
    }
    return $powers
}

set noise_devices {XML1 XML2 XMP1 XMP2 XMPT1 XMPT2}

# both runs once, shared by the devices' cases
proc noise_powers {} {
    if {![info exists ::noise_powers]} {
        set ::noise_powers [dict create split [contributions split $::noise_devices] \
            finger [contributions finger $::noise_devices]]
    }
    return $::noise_powers
}

# Finding 21 puts two fingers at most 3.9% of noise power above one finger at the loads' and sources' bias.
foreach device $noise_devices {
    test netlist-noise-$device "$device's .noise output power in the split form within 5% of one instance a finger" -body {
        set split [dict get [noise_powers] split $device]
        set finger [dict get [noise_powers] finger $device]
        set ratio [expr {$split / $finger}]
        list [expr {abs($ratio - 1) <= 0.05}] \
            [format "split %.4g V^2/Hz, one instance a finger %.4g V^2/Hz, ratio %.4f" $split $finger $ratio]
    } -match glob -result {1 *}
}

cleanupTests
