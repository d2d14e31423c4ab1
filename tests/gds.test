package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice options pool characterise tables model} {
    source [file join $root lib luzag $step.tcl]
}
set cases [file join $root tests cases]
set scratch [file join $root build tests gds]
file delete -force $scratch
set tables [file join $scratch tables]
set limit 0.05

# One finger of 10 um at L = 1 um and tt, voltages as magnitudes. The PMOS point is the first-stage source
# S1P1 of the first attempt's top candidate in its device check. The NMOS point carries 50 uA, the current of
# one finger of the first stage's tails, at a VDS in the middle of the cell from 0.30 to 0.45 V, where gds falls
# threefold and a straight line in its log strays furthest. That VDS is 39 mV above the tool's saturation
# voltage of 0.336 V there, so it stands for a tail with little headroom.
set points {
    pmos {model sg13_hv_pmos sign -1 vgs 1.2814 vds 0.70 vsb 0.5156}
    nmos {model sg13_hv_nmos sign 1 vgs 0.9408 vds 0.375 vsb 0}
}

proc point {device name} {
    return [dict get $::points $device $name]
}

# the tool's grid at L 1 um and tt, every finger width, since the sizing context loads them all
proc characterised {} {
    if {![info exists ::characterised]} {
        set grid $luzag::characterise::grid
        dict set grid lengths 1.0
        set ::characterised [list [catch {
            luzag::characterise::characterise ihp-sg13g2 {sg13_hv_nmos sg13_hv_pmos} tt $grid \
                [luzag::pool::workers [luzag::pool::cores]] $::tables
        } message] $message]
    }
    lassign $::characterised failed message
    if {$failed} {
        error "the tables of this file were not written: $message"
    }
    return $::tables
}

# gds of one finger read from the tables under folder as the sizing model reads a device
proc table_gds {folder device current} {
    set context [luzag::size::context $folder tt]
    set read [luzag::size::table_device $context $device 10 1.0 10 $current [point $device vds] [point $device vsb]]
    return [dict get $read gds]
}

# One .op of the finger drawn as the characterisation draws it, with its source at ground and every PMOS
# voltage reversed. The answer is the drain current as a magnitude and gds.
proc second {device} {
    if {![dict exists $::seconds $device]} {
        set model [point $device model]
        set sign [point $device sign]
        set probe "@n.x1.n$model\[gds\]"
        set netlist [list \
            "vd drain 0 [expr {$sign * [point $device vds]}]" \
            "vg gate 0 [expr {$sign * [point $device vgs]}]" \
            "vb bulk 0 [expr {-$sign * [point $device vsb]}]" \
            "x1 drain gate 0 bulk $model w=10u l=1u ng=1"]
        set deck [luzag::ngspice::deck ihp-sg13g2 tt "gds of one $model finger of 10 um at L 1 um" $netlist \
            [list op "print i(vd) $probe"]]
        set values [luzag::ngspice::run ihp-sg13g2 [file join $::scratch second-$device] $deck [list i(vd) $probe]]
        dict set ::seconds $device [list [expr {abs([dict get $values i(vd)])}] \
            [dict get $values [string tolower $probe]]]
    }
    return [dict get $::seconds $device]
}
set seconds {}

# the table's gds within 5 % of the second run's, or an error that gives both
proc agree {table second} {
    foreach value [list $table $second] {
        if {![luzag::finite $value] || $value <= 0} {
            error "gds '$value' is not a positive number"
        }
    }
    set share [expr {$table / $second - 1}]
    if {abs($share) > $::limit} {
        error "table gds [format %.4g $table] S is [format %+.1f [expr {100 * $share}]] % from the second run's\
            [format %.4g $second] S, beyond [format %g [expr {100 * $::limit}]] %"
    }
    return 1
}

# a copy of this file's tables with the device's 10 um table at tt changed by script, which gets its path
proc spoilt {name device script} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach model {sg13_hv_nmos sg13_hv_pmos} {
        file copy [file join [characterised] $model] [file join $folder $model]
    }
    apply [list path $script] [luzag::characterise::table_path $folder [point $device model] tt 10]
    return $folder
}

foreach device [dict keys $points] {
    test gds-$device-1 "gds of the tables at the [point $device model] point, VDS [point $device vds] V between\
        grid points, is the second run's within 5 %" -body {
        lassign [second $device] current gds
        agree [table_gds [characterised] $device $current] $gds
    } -result 1

    test gds-$device-2 "5.1 % above the second run's [point $device model] gds is refused" -body {
        set gds [lindex [second $device] 1]
        agree [expr {1.051 * $gds}] $gds
    } -returnCodes error -match glob -result "table gds * S is +5.1 % from the second run's * S, beyond 5 %"

    test gds-$device-3 "4.9 % above the second run's [point $device model] gds passes" -body {
        set gds [lindex [second $device] 1]
        agree [expr {1.049 * $gds}] $gds
    } -result 1

    test gds-$device-4 "5.1 % below the second run's [point $device model] gds is refused" -body {
        set gds [lindex [second $device] 1]
        agree [expr {0.949 * $gds}] $gds
    } -returnCodes error -match glob -result "table gds * S is -5.1 % from the second run's * S, beyond 5 %"

    test gds-$device-5 "4.9 % below the second run's [point $device model] gds passes" -body {
        set gds [lindex [second $device] 1]
        agree [expr {0.951 * $gds}] $gds
    } -result 1

    test gds-$device-6 "a missing 10 um [point $device model] table fails the read" -body {
        table_gds [spoilt missing_$device $device {file delete $path}] $device [lindex [second $device] 0]
    } -returnCodes error -match glob \
        -result "table */missing_$device/[point $device model]/finger_10um/tt.tsv is missing"
}

test gds-pmos-7 {a PMOS table with a garbled gds fails the read} -body {
    set folder [spoilt garbled_pmos pmos {file copy -force [file join $::cases gds_pmos_garbled.tsv] $path}]
    table_gds $folder pmos [lindex [second pmos] 0]
} -returnCodes error -match glob \
    -result "table */garbled_pmos/sg13_hv_pmos/finger_10um/tt.tsv has '1,284735e-06', which is not a finite number"

test gds-nmos-7 {an NMOS table with a gds of zero fails the read} -body {
    set folder [spoilt zero_nmos nmos {file copy -force [file join $::cases gds_nmos_zero.tsv] $path}]
    table_gds $folder nmos [lindex [second nmos] 0]
} -returnCodes error -result "gds is not positive at VGS 0.950 V in the table of nmos in 10 um fingers at tt, L 1 um,\
    VDS 0.3 V, VSB 0 V"

test gds-agree-1 {a gds that is not a number is never a pass} -body {
    agree NaN 6.2e-7
} -returnCodes error -result "gds 'NaN' is not a positive number"

test gds-agree-2 {a second run's gds of zero is never a pass} -body {
    agree 6.2e-7 0
} -returnCodes error -result "gds '0' is not a positive number"

cleanupTests
