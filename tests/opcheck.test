package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib luzag ngspice.tcl]
source [file join $root lib luzag options.tcl]
source [file join $root lib luzag netlist.tcl]
source [file join $root lib luzag opcheck.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests opcheck]
set triode [file join $cases opcheck_triode.spice]

# read a stored ngspice output through a run folder, as a run would leave it
proc case_values {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases $name.out] [file join $folder output.log]
    set devices [luzag::opcheck::devices $::triode]
    return [luzag::ngspice::read_output $folder [luzag::opcheck::expected $devices]]
}

proc case_rows {name} {
    return [luzag::opcheck::rows [luzag::opcheck::devices $::triode] [case_values $name]]
}

proc row {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row for $name"
}

proc luzag_command {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root bin luzag] {*}$args 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        # exec appends its own line to the output of a child that exits non-zero
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $status 2] $output]
    }
    return [list 0 $output]
}

# one simulation of the vga at tt and full control current, shared by the cases that need it
proc vga_run {} {
    if {![info exists ::vga_result]} {
        set ::vga_result [luzag::opcheck::run ihp-sg13g2 tt 100 \
            [file join $::root cells vga.spice] [file join $::scratch vga_tt]]
    }
    return $::vga_result
}

test opcheck-devices-1 {devices follow the sizing file, one instance for every two fingers} -body {
    namespace eval sizes [list source [file join $root cells vga.sizes.tcl]]
    set expected {}
    foreach {name kind d g s b fw l ng} $sizes::vga_devices {
        set instances {}
        for {set index 1} {$index <= ($ng + 1) / 2} {incr index} {
            lappend instances X${name}_$index
        }
        lappend expected [list X$name [dict get {nmos sg13_hv_nmos pmos sg13_hv_pmos} $kind] $instances]
    }
    expr {[luzag::opcheck::devices [file join $root cells vga.spice]] eq $expected}
} -result 1

test opcheck-devices-2 {devices and models of a small netlist} -body {
    luzag::opcheck::devices $triode
} -result {{XMA sg13_hv_nmos XMA} {XMB sg13_hv_nmos XMB} {XMC sg13_hv_pmos XMC} {XMD sg13_hv_nmos XMD} {XME sg13_hv_nmos XME}}

test opcheck-devices-3 {a port order other than the harness's is an error} -body {
    luzag::opcheck::devices [file join $cases opcheck_ports.spice]
} -returnCodes error -match glob -result "subckt vga in * has ports 'inp inn outp outn iref ictrl vdd vss'*"

test opcheck-devices-4 {a device the check does not know is an error} -body {
    luzag::opcheck::devices [file join $cases opcheck_model.spice]
} -returnCodes error -match glob -result "instance XMB in * uses 'sg13_lv_nmos'*"

test opcheck-devices-9 {a resistor row is passed over, and the device beside it kept} -body {
    luzag::opcheck::devices [file join $cases opcheck_resistor.spice]
} -result {{XMA sg13_hv_pmos XMA_1}}

test opcheck-devices-10 {an rppd with four terminals is not a resistor row and is an error} -body {
    luzag::opcheck::devices [file join $cases opcheck_resistor_terminals.spice]
} -returnCodes error -match glob -result {instance XRMA in * uses 'rppd', but the op check knows only sg13_hv_nmos and sg13_hv_pmos}

test opcheck-devices-5 {a missing netlist is an error} -body {
    luzag::opcheck::devices [file join $cases no_such.spice]
} -returnCodes error -match glob -result "netlist * is missing"

test opcheck-devices-6 {a netlist without the subckt is an error} -body {
    luzag::opcheck::devices [file join $cases opcheck_triode.spice] pa_driver
} -returnCodes error -match glob -result "netlist * holds no subckt pa_driver"

test opcheck-devices-7 {instances named after one device are that device} -body {
    luzag::opcheck::devices [file join $cases opcheck_split.spice]
} -result {{XMA sg13_hv_nmos {XMA_1 XMA_2}} {XMB sg13_hv_nmos XMB}}

test opcheck-devices-8 {instances of one device on different terminals are an error} -body {
    luzag::opcheck::devices [file join $cases opcheck_split_apart.spice]
} -returnCodes error -match glob -result "instance XMA_2 in * differs in model or terminals from the first instance of XMA"

test opcheck-limit-1 {a margin just below the limit fails and one just above passes} -body {
    set rows [case_rows opcheck_limit]
    list [format %.4f [dict get [row $rows XMB] margin]] [luzag::opcheck::saturated [row $rows XMB] 0.05] \
        [format %.4f [dict get [row $rows XMA] margin]] [luzag::opcheck::saturated [row $rows XMA] 0.05] \
        [luzag::opcheck::failing $rows 0.05]
} -result {0.0490 0 0.0510 1 XMB}

test opcheck-limit-2 {the default limit of 0 V passes the same devices} -body {
    luzag::opcheck::failing [case_rows opcheck_limit] 0
} -result {}

test opcheck-limit-3 {a margin equal to the limit counts as saturated} -body {
    luzag::opcheck::saturated {name XMA margin 0.05} 0.05
} -result 1

test opcheck-limit-4 {a PMOS printed with negative vds and vdsat gets a positive margin} -body {
    set row [row [case_rows opcheck_limit] XMC]
    list [format %.4f [dict get $row vdsat]] [format %.4f [dict get $row margin]]
} -result {0.6333 1.0159}

test opcheck-worst-1 {two unequal margins give the same worst in either order} -body {
    set low {name XMB margin 0.1}
    set high {name XMA margin 0.2}
    list [dict get [luzag::opcheck::worst [list $low $high]] name] \
        [dict get [luzag::opcheck::worst [list $high $low]] name]
} -result {XMB XMB}

test opcheck-worst-2 {the worst of a parsed case does not depend on device order} -body {
    set devices [luzag::opcheck::devices $triode]
    set values [case_values opcheck_limit]
    list [dict get [luzag::opcheck::worst [luzag::opcheck::rows $devices $values]] name] \
        [dict get [luzag::opcheck::worst [luzag::opcheck::rows [lreverse $devices] $values]] name]
} -result {XMB XMB}

test opcheck-worst-3 {equal margins go to the first name in either order} -body {
    set one {name XMD margin 0.1}
    set two {name XMB margin 0.1}
    list [dict get [luzag::opcheck::worst [list $one $two]] name] \
        [dict get [luzag::opcheck::worst [list $two $one]] name]
} -result {XMB XMB}

test opcheck-worst-4 {no devices is an error} -body {
    luzag::opcheck::worst {}
} -returnCodes error -result "no conducting devices to pick the worst from"

test opcheck-off-1 {a device with no current is off, neither failing nor the worst} -body {
    set off {name XMA margin -0.1 ids 0 off 1}
    set on {name XMB margin 0.2 ids 1e-4 off 0}
    list [luzag::opcheck::failing [list $off $on] 0] \
        [dict get [luzag::opcheck::worst [list $off $on]] name] \
        [dict get [luzag::opcheck::worst [list $on $off]] name]
} -result {{} XMB XMB}

test opcheck-off-2 {a gate just past 0.2 V below threshold is off, one just inside is judged} -body {
    set devices {{XMA sg13_hv_nmos XMA} {XMB sg13_hv_nmos XMB}}
    set values {}
    foreach {device vgs} {XMA 0.399 XMB 0.401} {
        foreach field $luzag::opcheck::fields {
            dict set values [luzag::opcheck::vector $device sg13_hv_nmos $field] 0.1
        }
        dict set values [luzag::opcheck::vector $device sg13_hv_nmos vgs] $vgs
        dict set values [luzag::opcheck::vector $device sg13_hv_nmos vth] 0.6
        dict set values [luzag::opcheck::vector $device sg13_hv_nmos vdss] 0.2
    }
    set rows [luzag::opcheck::rows $devices $values]
    list [luzag::opcheck::failing $rows 0] [dict get [row $rows XMA] off] [dict get [row $rows XMB] off]
} -result {XMB 1 0}

test opcheck-sum-1 {currents and conductances add over the instances, voltages come from the first} -body {
    set device {XMA sg13_hv_nmos {XMA_1 XMA_2}}
    set values {}
    foreach instance {XMA_1 XMA_2} scale {2 1} {
        foreach field $luzag::opcheck::fields value {1.0 0.8 0.3 0.6 0.2 0.05 1e-4 1e-3 2e-4 1e-5} {
            dict set values [luzag::opcheck::vector $instance sg13_hv_nmos $field] [expr {$scale * $value}]
        }
    }
    set row [lindex [luzag::opcheck::rows [list $device] $values] 0]
    lmap field {instances vds vgs vsb vth ids gm gmb gds} {format %.3g [dict get $row $field]}
} -result {2 2 1.6 0.6 1.2 0.0003 0.003 0.0006 3e-05}

test opcheck-output-1 {a garbled value is an error naming the run folder} -body {
    case_values opcheck_garbled
} -returnCodes error -match glob \
    -result "ngspice gave '3.5!0e-0l' for @n.xdut.xmb.nsg13_hv_nmos\\\[vdss\\\] in */build/tests/opcheck/opcheck_garbled, which is not a finite number"

test opcheck-output-2 {an output cut short is an error naming the first missing value} -body {
    case_values opcheck_truncated
} -returnCodes error -match glob \
    -result "output of the run in */opcheck_truncated lacks 30 expected values, first @n.xdut.xmc.nsg13_hv_pmos\\\[vds\\\]"

test opcheck-output-3 {a NaN is an error} -body {
    case_values opcheck_nan
} -returnCodes error -match glob -result "ngspice gave NaN for @n.xdut.xmc.nsg13_hv_pmos\\\[vdss\\\] in */opcheck_nan"

test opcheck-output-4 {an ngspice error among the values is an error} -body {
    case_values opcheck_error
} -returnCodes error -match glob -result "ngspice reported an error in */opcheck_error: Error: no such vector*"

test opcheck-output-5 {a run folder without output is an error} -body {
    set folder [file join $scratch missing_output]
    file delete -force $folder
    file mkdir $folder
    luzag::ngspice::read_output $folder [luzag::opcheck::expected [luzag::opcheck::devices $triode]]
} -returnCodes error -match glob -result "run in */missing_output left no output*"

test opcheck-run-1 {the kit nokit is refused before any run} -body {
    luzag::opcheck::run nokit tt 0 $triode [file join $scratch nokit]
} -returnCodes error -match glob -result "kit 'nokit' is not supported*"

test opcheck-run-2 {a control current outside 0 to 100 uA is refused} -body {
    luzag::opcheck::run ihp-sg13g2 tt 150 $triode [file join $scratch high_ictrl]
} -returnCodes error -result "ictrl '150' is outside 0 to 100 uA"

test opcheck-cli-1 {luzag opcheck with the kit nokit exits non-zero} -body {
    luzag_command opcheck -kit nokit
} -match glob -result "2 {luzag opcheck: kit 'nokit' is not supported*}"

test opcheck-cli-2 {an unknown option is an error} -body {
    luzag_command opcheck -temperature 27
} -match glob -result "2 {luzag opcheck: unknown option '-temperature'*}"

test opcheck-cli-3 {devices in triode fail the check and the worst is named} -body {
    lassign [luzag_command opcheck -netlist $triode -ictrl 100 -limit 0.05] code output
    set lines [split $output \n]
    list $code [lsearch -all -inline -regexp $lines { no$}] [regexp -inline {^worst device \w+} [lindex $lines end]]
} -match glob -result {1 {{XMB * no} {XMD * no}} {{worst device XMB}}}

test opcheck-vga-1 {every device of the vga gets a row with a finite margin} -body {
    set rows [dict get [vga_run] rows]
    set bad {}
    foreach row $rows {
        if {![string is double -strict [dict get $row margin]]} {
            lappend bad [dict get $row name]
        }
    }
    list [llength $rows] $bad
} -result {30 {}}

test opcheck-vga-2 {a PMOS vds matches its node voltages whatever sign PSP prints} -body {
    set result [vga_run]
    set row [row [dict get $result rows] XMP1]
    set expected [expr {3.3 - [dict get $result values v(outp)]}]
    expr {abs(abs([dict get $row vds]) - $expected) < 1e-4}
} -result 1

# The kit's finger count changes noise, not the operating point, so the split schematic and the same
# cell with one instance a device give each device the same currents and conductances.
test opcheck-vga-4 {every device's ids, gm, gmb and gds in the split form match the merged form within 0.1%} -body {
    set sizes [luzag::netlist::read_sizes [file join $root cells vga.sizes.tcl]]
    set merged [file join $scratch vga_merged.spice]
    fileutil::writeFile $merged [luzag::netlist::subckt vga [dict get $sizes ports] [dict get $sizes devices] merged]\n
    set reference [dict get [luzag::opcheck::run ihp-sg13g2 tt 100 $merged [file join $scratch vga_merged_tt]] rows]
    set apart {}
    foreach row [dict get [vga_run] rows] other $reference {
        foreach field {ids gm gmb gds} {
            set value [dict get $row $field]
            set expected [dict get $other $field]
            if {[dict get $row name] ne [dict get $other name] || abs($value - $expected) > 1e-3 * abs($expected)} {
                lappend apart [list [dict get $row name] $field $value [dict get $other name] $expected]
            }
        }
    }
    list [llength $reference] $apart
} -result {30 {}}

# In strong inversion and saturation the charge-sheet model gives VDSAT = (VGS - VTH)/n, and
# gmb/gm = n - 1 gives n from the device's own printed values. XMV2 is an NMOS diode with
# L = 1 um, VSB = 0 and VGS - VTH near 0.45 V at tt, far enough from weak inversion and from
# velocity saturation that PSP lands within 10% of the relation, which a factor of 2 cannot.
test opcheck-vga-3 {VDSAT of XMV2 agrees with the strong-inversion relation within 10%} -body {
    set row [row [dict get [vga_run] rows] XMV2]
    dict with row {
        set slope [expr {1 + $gmb / $gm}]
        set hand [expr {($vgs - $vth) / $slope}]
        set ratio [expr {$vdsat / $hand}]
    }
    list [expr {$vgs - $vth > 0.3}] [expr {abs($ratio - 1) <= 0.10}] [format %.3f $ratio]
} -match glob -result {1 1 *}

cleanupTests
