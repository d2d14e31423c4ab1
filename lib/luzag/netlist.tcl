package require fileutil

namespace eval luzag::netlist {
    # most fingers of one instance in each form, where 0 puts a whole device in one instance
    variable forms {split 2 finger 1 merged 0}
}

proc luzag::netlist::model {kind} {
    switch -- $kind {
        nmos { return sg13_hv_nmos }
        pmos { return sg13_hv_pmos }
        rppd { return rppd }
        default { error "unknown device kind '$kind'" }
    }
}

proc luzag::netlist::um {value} {
    return [format %gu $value]
}

# rows of name kind drain gate source bulk finger_width length fingers
proc luzag::netlist::check_devices {devices} {
    if {[llength $devices] % 9 != 0} {
        error "device list does not split into rows of nine fields"
    }
    set names {}
    foreach {name kind d g s b fw l ng} $devices {
        model $kind
        foreach value [list $fw $l $ng] {
            if {![string is double -strict $value] || $value <= 0} {
                error "device $name has a bad size '$value'"
            }
        }
        if {![string is integer -strict $ng]} {
            error "device $name has a fractional finger count '$ng'"
        }
        if {$kind eq "rppd" && $ng != 1} {
            error "resistor $name has $ng segments, and a resistor row holds one"
        }
        # an instance adds _1, _2 and so on to its device's name, which the op check and the noise
        # comparison strip again
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $name]} {
            error "device name '$name' is not a letter followed by letters and digits"
        }
        if {$name in $names} {
            error "device $name is listed twice"
        }
        lappend names $name
    }
}

proc luzag::netlist::most_fingers {form} {
    variable forms
    if {![dict exists $forms $form]} {
        error "unknown netlist form '$form' (forms are [join [dict keys $forms] {, }])"
    }
    return [dict get $forms $form]
}

# The kit's drain noise per finger grows with the ng of its instance (design-review finding 21), so the
# schematic repeats instances of at most two fingers and never uses m=.
proc luzag::netlist::instances {fingers form} {
    set most [most_fingers $form]
    if {$most == 0} {
        return [list $fingers]
    }
    set counts {}
    while {$fingers > 0} {
        set count [expr {min($most, $fingers)}]
        lappend counts $count
        incr fingers -$count
    }
    return $counts
}

# one MOS device as numbered instances of a form, for the schematic and the tool's own test circuits
proc luzag::netlist::instance_lines {name drain gate source bulk model finger length fingers {form split}} {
    set lines {}
    set index 0
    foreach count [instances $fingers $form] {
        incr index
        lappend lines "${name}_$index $drain $gate $source $bulk $model w=[um [expr {$finger * $count}]] l=[um $length] ng=$count"
    }
    return $lines
}

proc luzag::netlist::subckt {cell ports devices {form split}} {
    # an unknown form fails even for a cell of resistors only
    most_fingers $form
    check_devices $devices
    set lines [list ".subckt $cell [join $ports]"]
    foreach {name kind d g s b fw l ng} $devices {
        # a resistor row holds its two ends, then its body terminal twice
        if {$kind eq "rppd"} {
            lappend lines "X$name $d $g $s rppd w=[um $fw] l=[um $l] b=0"
            continue
        }

        if {$form eq "merged"} {
            lappend lines "X$name $d $g $s $b [model $kind] w=[um [expr {$fw * $ng}]] l=[um $l] ng=$ng"
            continue
        }
        lappend lines {*}[instance_lines X$name $d $g $s $b [model $kind] $fw $l $ng $form]
    }
    lappend lines ".ends $cell"
    return [join $lines \n]
}

# the sizing file is Tcl that sets vga_ports and vga_devices, read in a namespace of its own
proc luzag::netlist::read_sizes {sizes} {
    if {![file isfile $sizes]} {
        error "sizing file $sizes is missing"
    }
    set text [fileutil::cat $sizes]
    # declared first, or a global of the same name in the caller's interpreter takes the values
    namespace eval ::luzag::netlist::sizes {
        variable vga_ports
        variable vga_devices
    }
    # a file that fails part way leaves no values behind for the next one to find
    if {[catch {namespace eval ::luzag::netlist::sizes $text} message]} {
        namespace delete ::luzag::netlist::sizes
        error "sizing file $sizes does not read as Tcl: $message"
    }
    foreach name {vga_ports vga_devices} {
        if {![info exists ::luzag::netlist::sizes::$name]} {
            namespace delete ::luzag::netlist::sizes
            error "sizing file $sizes sets no $name"
        }
    }
    set ports $::luzag::netlist::sizes::vga_ports
    set devices $::luzag::netlist::sizes::vga_devices
    namespace delete ::luzag::netlist::sizes
    check_devices $devices
    return [dict create ports $ports devices $devices]
}

proc luzag::netlist::write_vga {sizes output {form split}} {
    set cell [read_sizes $sizes]
    set body [subckt vga [dict get $cell ports] [dict get $cell devices] $form]
    set channel [open $output w]
    puts $channel "* generated by lib/luzag/netlist.tcl from $sizes; edit the sizes, not this file"
    puts $channel $body
    close $channel
}
