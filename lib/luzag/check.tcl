package require fileutil

namespace eval luzag::check {
    # goals of the device check, as the largest table error against the simulated device
    variable goals {g1 0.03 gds 0.15 sid 0.10}
    variable frequency 10e6
    variable columns {candidate ictrl device quantity table simulated difference goal status note}
}

# the device a netlist instance belongs to, XML1_2 being the second instance of ML1
proc luzag::check::device_of {instance} {
    regsub {_\d+$} [string range $instance 1 end] {} name
    return [string toupper $name]
}

# The sizing rows of the devices to check, each with its kind, finger width, length, finger count and
# the nets of its drain and source.
proc luzag::check::devices {sizes names} {
    set rows {}
    foreach {name kind drain gate source bulk finger length fingers} [dict get [luzag::netlist::read_sizes $sizes] devices] {
        if {$name ni $names} continue
        if {$kind ni {nmos pmos}} {
            error "device $name of $sizes is a $kind, and the device check reads only MOS tables"
        }
        dict set rows $name [dict create kind $kind drain $drain source $source finger $finger length $length fingers $fingers]
    }
    foreach name $names {
        if {![dict exists $rows $name]} {
            error "device $name is not in $sizes"
        }
    }
    return $rows
}

# The netlist with a current source of no AC drive from the drain to the source of each checked device,
# through which the check measures the transfer of that device's drain current to the output.
proc luzag::check::injected {netlist devices path} {
    set lines {}
    set placed 0
    foreach line [split [fileutil::cat $netlist] \n] {
        if {[string tolower [string trim $line]] eq ".ends vga"} {
            dict for {name device} $devices {
                lappend lines "Icheck_[string tolower $name] [dict get $device drain] [dict get $device source] dc 0 ac 0"
            }
            set placed 1
        }
        lappend lines $line
    }
    if {!$placed} {
        error "netlist $netlist has no line .ends vga"
    }
    fileutil::writeFile $path [join $lines \n]
    return $path
}

# The noise bench at one control current with the output noise of every instance of the checked devices,
# then one AC run a device with its drain driven by 1 A, giving the transfer from its drain current to
# the differential output.
proc luzag::check::deck {kit corner ictrl netlist devices instances} {
    variable frequency
    lassign [luzag::size::bench_deck $kit noise $corner 3.3 $netlist] text
    set head [string range $text 0 [string first .control $text]-1]
    if {![regsub {(\.param vdd=\S+) ictl=0} $head "\\1 ictl=[format %g [expr {$ictrl * 1e-6}]]" head]} {
        error "the noise bench has no line .param vdd=... ictl=0 to set the control current on"
    }
    # Every analysis runs before the first print, since the messages of an operating point's gmin
    # stepping go to another stream and would otherwise split a printed line. The noise plot is read
    # first, while its name is still noise1, into vectors of the constant plot.
    set expected {}
    set control [list .control "set num_threads=1" "noise v(outp,outn) Vin lin 1 $frequency $frequency 1" "setplot noise1"]
    foreach instance $instances {
        lassign $instance name model
        set vector [string tolower "noise_$name"]
        lappend control "let const.$vector = [string tolower onoise_n.xdut.$name.n$model]"
        lappend expected $vector
    }
    lappend control "alter vin acmag = 0"
    foreach name [dict keys $devices] {
        set source [string tolower "i.xdut.icheck_$name"]
        set vector [string tolower "transfer_$name"]
        lappend control "alter $source acmag = 1" "ac lin 1 $frequency $frequency" \
            "let const.$vector = mag(v(outp) - v(outn))" "alter $source acmag = 0"
        lappend expected $vector
    }
    lappend control "setplot const" {*}[lmap vector $expected {string cat "print " $vector}]

    # a vector of the constant plot must exist there before another plot can set it
    set control [linsert $control 2 "setplot const" {*}[lmap vector $expected {string cat "let " $vector " = 0"}]]
    lappend control .endc .end
    return [list $head[join $control \n]\n $expected]
}

# Operating point and per-device noise of the checked devices at one control current: ids, gm and gds
# summed over a device's instances, VDS and VSB as magnitudes, and the drain noise as the instances'
# output noise power over the square of the device's transfer.
proc luzag::check::simulate {kit corner ictrl netlist devices folder} {
    set instances {}
    foreach device [luzag::opcheck::devices $netlist] {
        lassign $device name model members
        if {[device_of $name] ni [dict keys $devices]} continue
        foreach member $members {
            lappend instances [list $member $model]
        }
    }
    set op [luzag::opcheck::run $kit $corner $ictrl $netlist [file join $folder op]]
    set path [injected $netlist $devices [file join $folder vga_check.spice]]
    lassign [deck $kit $corner $ictrl $path $devices $instances] text expected
    set values [luzag::ngspice::run $kit [file join $folder noise] $text $expected]
    return [measured $devices $instances [dict get $op rows] $values]
}

proc luzag::check::measured {devices instances rows values} {
    set answer {}
    foreach name [dict keys $devices] {
        dict set answer $name [dict create ids 0.0 gm 0.0 gds 0.0 power 0.0 instances 0]
    }
    foreach row $rows {
        set name [device_of [dict get $row name]]
        if {![dict exists $answer $name]} continue
        set device [dict get $answer $name]
        foreach field {ids gm gds} {
            if {![dict exists $row $field] || ![luzag::finite [dict get $row $field]]} {
                error "the operating point of [dict get $row name] has no number for $field"
            }
            dict set device $field [expr {[dict get $device $field] + abs([dict get $row $field])}]
        }
        foreach field {vds vsb} {
            dict set device $field [expr {abs([dict get $row $field])}]
        }
        dict incr device instances
        dict set answer $name $device
    }
    foreach instance $instances {
        lassign $instance instance model
        set name [device_of $instance]
        set vector [string tolower "noise_$instance"]
        dict set answer $name power [expr {[dict get $answer $name power] + [dict get $values $vector] ** 2}]
    }
    foreach name [dict keys $devices] {
        if {[dict get $answer $name instances] == 0} {
            error "the operating point holds no instance of $name"
        }
        set transfer [dict get $values [string tolower "transfer_$name"]]
        if {$transfer <= 0} {
            error "the transfer of $name's drain current to the output is $transfer ohm"
        }
        dict set answer $name transfer $transfer
        dict set answer $name sid [expr {[dict get $answer $name power] / $transfer ** 2}]
    }
    return $answer
}

# Each device read from the tables at its simulated current, VDS and VSB, beside the simulated figures.
# A diode whose VDS lies above the top of the grid is read at the top, as the sizing model reads it.
proc luzag::check::compare {candidate ictrl devices simulated context} {
    variable goals
    set tables [dict get $context tables]
    set rows {}
    dict for {name device} $devices {
        set figures [dict get $simulated $name]
        set kind [dict get $device kind]
        set finger [dict get $device finger]
        set length [dict get $device length]
        lassign [luzag::tables::vds_range $tables $kind $finger $length] bottom top
        set vds [dict get $figures vds]
        set note -
        if {$vds > $top} {
            set note "read at VDS $top V for [format %.3f $vds] V"
            set vds $top
        }
        if {[catch {luzag::tables::device $tables $kind $finger $length [dict get $device fingers] \
                [dict get $figures ids] $vds [dict get $figures vsb]} read]} {
            foreach quantity [dict keys $goals] {
                lappend rows [row $candidate $ictrl $name $quantity - [dict get $figures [simulated_field $quantity]] \
                    "no table reading: $read"]
            }
            continue
        }
        lassign $read vgs g1 gds sid
        foreach quantity [dict keys $goals] value [list $g1 $gds $sid] {
            lappend rows [row $candidate $ictrl $name $quantity $value [dict get $figures [simulated_field $quantity]] $note]
        }
    }
    return $rows
}

proc luzag::check::simulated_field {quantity} {
    return [dict get {g1 gm gds gds sid sid} $quantity]
}

# one comparison, a miss where the table reading is missing or the difference is past the goal
proc luzag::check::row {candidate ictrl device quantity table simulated note} {
    variable goals
    set goal [dict get $goals $quantity]
    if {![luzag::finite $simulated] || $simulated <= 0} {
        error "the simulated $quantity of $device is '$simulated', not a positive number"
    }
    if {$table eq "-"} {
        set difference -
        set status miss
    } else {
        set difference [expr {$table / $simulated - 1}]
        set status [expr {abs($difference) <= $goal ? "pass" : "miss"}]
        set difference [format %+.1f%% [expr {100 * $difference}]]
        set table [format %.4g $table]
    }
    return [dict create candidate $candidate ictrl $ictrl device $device quantity $quantity table $table \
        simulated [format %.4g $simulated] difference $difference goal [format %g%% [expr {100 * $goal}]] \
        status $status note $note]
}

# The row of a quantity with the largest error, a missing reading counting as the largest. Ties go to
# the device first in sort order, so the pick does not depend on the order of the rows.
proc luzag::check::worst {rows quantity} {
    set pick {}
    set largest -1
    foreach row $rows {
        if {[dict get $row quantity] ne $quantity} continue
        set difference [dict get $row difference]
        if {$difference eq "-"} {
            set size inf
        } elseif {[regexp {^([-+]?[0-9.]+)%$} $difference -> percent]} {
            set size [expr {abs($percent)}]
        } else {
            error "the difference '$difference' of [dict get $row device] is not a percentage"
        }
        if {$pick eq {} || $size > $largest
            || ($size == $largest && [string compare [dict get $row device] [dict get $pick device]] < 0)} {
            set pick $row
            set largest $size
        }
    }
    if {$pick eq {}} {
        error "no row of $quantity to pick the worst from"
    }
    return $pick
}

# the check of one candidate's schematic at both ends of the control range at one corner
proc luzag::check::run {kit name sizes netlist names context out} {
    set devices [devices $sizes $names]
    set rows {}
    foreach ictrl {0 100} {
        set folder [file join $out check-$name-[dict get $context corner]-$ictrl]
        set simulated [simulate $kit [dict get $context corner] $ictrl $netlist $devices $folder]
        lappend rows {*}[compare $name $ictrl $devices $simulated $context]
    }
    return $rows
}

proc luzag::check::write {path rows} {
    variable columns
    set lines [list [join $columns \t]]
    foreach row $rows {
        lappend lines [join [lmap column $columns {dict get $row $column}] \t]
    }
    fileutil::writeFile $path [join $lines \n]\n
}
