package require fileutil

namespace eval luzag::opcheck {
    variable ports {inp inn outp outn ictrl iref vdd vss}
    variable models {sg13_hv_nmos sg13_hv_pmos}
    variable fields {vds vgs vsb vth vdss vsat ids gm gmb gds}
    variable summed {ids gm gmb gds}
    variable nodes {v(outp) v(outn)}

    # A device whose gate lies this far below threshold is off, as the control devices are at
    # ictrl = 0, and its VDS minus VDSAT says nothing about saturation. The input pair at minimum
    # gain sits only a few tens of mV below threshold and stays judged.
    variable off_overdrive -0.2
}

proc luzag::opcheck::read_lines {netlist} {
    if {![file isfile $netlist]} {
        error "netlist $netlist is missing"
    }
    set text [fileutil::cat $netlist]

    # join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# The devices of the subckt in netlist order, each a list of name, model and instances. The netlist
# writer names the instances of a split device X<name>_1, X<name>_2 and so on, so an instance name
# ending in _ and a number belongs to the device without it.
proc luzag::opcheck::devices {netlist {cell vga}} {
    variable ports
    variable models
    set inside 0
    set found 0
    set order {}
    set devices {}
    foreach line [read_lines $netlist] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set found 1
            set inside 1
            if {[lrange $words 2 end] ne $ports} {
                error "subckt $cell in $netlist has ports '[lrange $words 2 end]', the harness needs '$ports'"
            }
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$first eq "" || [string index $first 0] eq "*"} continue
        if {[string index $first 0] ne "x"} {
            error "subckt $cell in $netlist holds '$line', which the op check cannot read"
        }
        set instance [lindex $words 0]
        set terminals {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend terminals $word
        }
        set model [lindex $terminals end]
        set terminals [lrange $terminals 0 end-1]

        # a resistor has no saturation to judge
        if {$model eq "rppd" && [llength $terminals] == 3} continue
        if {$model ni $models} {
            error "instance $instance in $netlist uses '$model', but the op check knows only [join $models { and }]"
        }
        if {[llength $terminals] != 4} {
            error "instance $instance in $netlist has [llength $terminals] terminals, not 4"
        }

        set name $instance
        regexp {^(.+)_[0-9]+$} $instance -> name
        if {![dict exists $devices $name]} {
            lappend order $name
            dict set devices $name [dict create model $model terminals $terminals instances {}]
        }
        set device [dict get $devices $name]
        if {[dict get $device model] ne $model || [dict get $device terminals] ne $terminals} {
            error "instance $instance in $netlist differs in model or terminals from the first instance of $name"
        }
        if {$instance in [dict get $device instances]} {
            error "instance $instance is listed twice in $netlist"
        }
        dict set devices $name instances [linsert [dict get $device instances] end $instance]
    }
    if {!$found} {
        error "netlist $netlist holds no subckt $cell"
    }
    if {$inside} {
        error "subckt $cell in $netlist has no .ends"
    }
    if {[llength $order] == 0} {
        error "subckt $cell in $netlist holds no devices"
    }
    return [lmap name $order {
        list $name [dict get $devices $name model] [dict get $devices $name instances]
    }]
}

# the kit wraps each device in a subckt whose PSP instance is N followed by the model name
proc luzag::opcheck::vector {instance model field} {
    return [string tolower "@n.xdut.$instance.n$model\[$field\]"]
}

proc luzag::opcheck::vectors {device field} {
    lassign $device name model instances
    return [lmap instance $instances {vector $instance $model $field}]
}

proc luzag::opcheck::expected {devices} {
    variable fields
    variable nodes
    set names $nodes
    foreach device $devices {
        foreach instance [lindex $device 2] {
            foreach field $fields {
                lappend names [vector $instance [lindex $device 1] $field]
            }
        }
    }
    return $names
}

proc luzag::opcheck::harness {netlist vdd ictrl} {
    return [list \
        ".include [file normalize $netlist]" \
        "Vdd vdd 0 $vdd" \
        "Iref vdd iref 100u" \
        "Ictrl vdd ictrl ${ictrl}u" \
        "Vcm cm 0 1.65" \
        "Rinp cm inp 25" \
        "Rinn cm inn 25" \
        "Xdut inp inn outp outn ictrl iref vdd 0 vga" \
        "Coutp outp 0 0.3p" \
        "Coutn outn 0 0.3p"]
}

proc luzag::opcheck::control {devices} {
    variable fields
    variable nodes
    set lines [list op "print [join $nodes]"]
    foreach device $devices {
        foreach instance [lindex $device 2] {
            set vectors [lmap field $fields {vector $instance [lindex $device 1] $field}]
            lappend lines "print [join $vectors]"
        }
    }
    return $lines
}

# A device's currents and conductances are summed over its instances, which share their terminals and so
# their voltages, taken from the first. PSP prints PMOS vds and vdss as positive numbers, in the NMOS
# sense. Margins use magnitudes so that a model printing the PMOS sign gives the same answer.
proc luzag::opcheck::rows {devices values} {
    variable fields
    variable summed
    variable off_overdrive
    set rows {}
    foreach device $devices {
        lassign $device name model instances
        set row [dict create name $name model $model instances [llength $instances]]
        foreach field $fields {
            set parts [lmap vector [vectors $device $field] {dict get $values $vector}]
            if {$field in $summed} {
                dict set row $field [tcl::mathop::+ {*}$parts]
            } else {
                dict set row $field [lindex $parts 0]
            }
        }
        dict set row vdsat [expr {abs([dict get $row vdss])}]
        dict set row margin [expr {abs([dict get $row vds]) - abs([dict get $row vdss])}]
        dict set row off [expr {abs([dict get $row vgs]) - abs([dict get $row vth]) < $off_overdrive}]
        lappend rows $row
    }
    return $rows
}

proc luzag::opcheck::off {row} {
    return [expr {[dict exists $row off] && [dict get $row off]}]
}

proc luzag::opcheck::saturated {row limit} {
    return [expr {[off $row] || [dict get $row margin] >= $limit}]
}

proc luzag::opcheck::conducting {rows} {
    set on {}
    foreach row $rows {
        if {![off $row]} {
            lappend on $row
        }
    }
    return $on
}

# ties go to the name first in sort order, so the pick never depends on row order
proc luzag::opcheck::worst {rows} {
    set rows [conducting $rows]
    if {[llength $rows] == 0} {
        error "no conducting devices to pick the worst from"
    }
    set pick [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set margin [dict get $row margin]
        set least [dict get $pick margin]
        if {$margin < $least || ($margin == $least && [string compare [dict get $row name] [dict get $pick name]] < 0)} {
            set pick $row
        }
    }
    return $pick
}

proc luzag::opcheck::failing {rows limit} {
    set names {}
    foreach row $rows {
        if {![saturated $row $limit]} {
            lappend names [dict get $row name]
        }
    }
    return $names
}

proc luzag::opcheck::report {rows limit corner ictrl} {
    set lines [list [format "%-8s %9s %9s %9s  %s" device "vds/V" "vdsat/V" "margin/V" saturated]]
    foreach row $rows {
        lappend lines [format "%-8s %9.4f %9.4f %9.4f  %s" \
            [dict get $row name] [dict get $row vds] [dict get $row vdsat] [dict get $row margin] \
            [expr {[off $row] ? "off" : [saturated $row $limit] ? "yes" : "no"}]]
    }
    set worst [worst $rows]
    set below [llength [failing $rows $limit]]
    lappend lines [format "worst device %s, margin %.4f V at %s, ictrl %g uA, %d of %d below the limit of %g V" \
        [dict get $worst name] [dict get $worst margin] $corner $ictrl $below [llength $rows] $limit]
    return [join $lines \n]
}

proc luzag::opcheck::run {kit corner ictrl netlist {folder ""}} {
    if {![string is double -strict $ictrl] || $ictrl < 0 || $ictrl > 100} {
        error "ictrl '$ictrl' is outside 0 to 100 uA"
    }
    luzag::ngspice::kit_root $kit
    set vdd [dict get [luzag::ngspice::corner $corner] vdd]
    set devices [devices $netlist]
    if {$folder eq ""} {
        set folder [luzag::ngspice::folder [file join opcheck [format %s_ictrl%guA $corner $ictrl]]]
    }
    set deck [luzag::ngspice::deck $kit $corner "vga operating point at $corner, ictrl $ictrl uA" \
        [harness $netlist $vdd $ictrl] [control $devices]]
    set values [luzag::ngspice::run $kit $folder $deck [expected $devices]]
    return [dict create folder $folder values $values rows [rows $devices $values]]
}

proc luzag::opcheck::main {arguments} {
    set options [dict create -kit ihp-sg13g2 -corner tt -ictrl 0 -limit 0 \
        -netlist [file join $luzag::ngspice::root cells vga.spice]]
    set options [luzag::options $options $arguments]
    set limit [dict get $options -limit]
    if {![luzag::finite $limit]} {
        error "limit '$limit' is not a number of volts"
    }

    set corner [dict get $options -corner]
    set ictrl [dict get $options -ictrl]
    set result [run [dict get $options -kit] $corner $ictrl [dict get $options -netlist]]
    set rows [dict get $result rows]
    puts [report $rows $limit $corner $ictrl]
    return [expr {[llength [failing $rows $limit]] > 0}]
}
