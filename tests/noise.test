package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib luzag ngspice.tcl]
source [file join $root lib luzag options.tcl]
source [file join $root lib luzag opcheck.tcl]
source [file join $root tests harness.tcl]
set schematic [file join $root cells vga.spice]
set scratch [file join $root build tests noise]
set boltzmann 1.380649e-23

proc four_kt {corner} {
    return [expr {4 * $::boltzmann * (273.15 + [dict get [luzag::ngspice::corner $corner] temp])}]
}

# Model and size of the instances of one device of the schematic, which must be alike for one of them to
# give the device's NEF
proc instance {name} {
    set sizes {}
    foreach line [luzag::opcheck::read_lines $::schematic] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp [format {^%s(_[0-9]+)?$} $name] [lindex $words 0]]} {
            lappend sizes [lrange $words 5 end]
        }
    }
    if {[llength $sizes] == 0} {
        error "no instance of $name in $::schematic"
    }
    if {[llength [lsort -unique $sizes]] > 1} {
        error "instances of $name in $::schematic differ in size ([join [lsort -unique $sizes] {, }])"
    }
    return [lindex $sizes 0]
}

proc operating {corner ictrl} {
    set result [luzag::opcheck::run ihp-sg13g2 $corner $ictrl $::schematic \
        [file join $::scratch op-$corner-$ictrl]]
    set rows {}
    foreach row [dict get $result rows] {
        dict set rows [dict get $row name] $row
    }
    return $rows
}

# The drain current noise of a lone device flows through a 0 V source and comes out as the voltage of a
# 1 ohm CCVS. PSP prints PMOS vgs and vds as magnitudes, so each is applied away from the source.
proc nef {corner row} {
    set name [dict get $row name]
    set device [instance $name]
    set model [lindex $device 0]
    if {$model eq "sg13_hv_nmos"} {
        set bulk 0.0
        set source [dict get $row vsb]
        set sign 1
    } else {
        set bulk [dict get [luzag::ngspice::corner $corner] vdd]
        set source $bulk
        set sign -1
    }
    set gate [expr {$source + $sign * abs([dict get $row vgs])}]
    set drain [expr {$source + $sign * abs([dict get $row vds])}]
    set netlist [list "Vg gate 0 dc $gate ac 1" "Vd drain 0 $drain" "Vs source 0 $source" "Vb bulk 0 $bulk" \
        "Vsense drain sensed 0" "Hsense sense 0 Vsense 1" "X1 sensed gate source bulk $device"]
    set gm [string tolower "@n.x1.n$model\[gm\]"]
    set control [list "noise v(sense) Vg lin 1 10e6 10e6" "let sid = onoise_spectrum^2" "print sid" op "print $gm"]
    set deck [luzag::ngspice::deck ihp-sg13g2 $corner "drain current noise of $name alone at $corner" \
        $netlist $control]
    set values [luzag::ngspice::run ihp-sg13g2 [file join $::scratch nef-$corner-$name] $deck [list sid $gm]]
    return [expr {[dict get $values sid] / ([four_kt $corner] * [dict get $values $gm])}]
}

proc gm {rows name} {
    return [dict get $rows $name gm]
}

test noise-formula-maxgain {the plan's formula with the NEF of MI1 gives the bench's noise at maximum gain within 20 %} -body {
    set rows [operating tt 100]
    set gm_in [gm $rows XMI1]
    set gm_load [gm $rows XML1]
    set gm_p [expr {[gm $rows XMP1] + [gm $rows XMPT1]}]
    set nef_in [nef tt [dict get $rows XMI1]]
    set formula [expr {1e9 * sqrt(2 * [four_kt tt] * $nef_in * (1 + $gm_load / $gm_in + $gm_p / $gm_in) / $gm_in)}]
    set bench [dict get [bench noise $schematic vn_maxgain_nv] vn_maxgain_nv]
    expr {abs($formula / $bench - 1) < 0.2}
} -result 1

# design-review finding 5, where one NEF does not fit every device
test noise-formula-mingain {each device's own NEF gives the bench's noise at ss_hot and ictrl = 0 within 20 %} -body {
    set rows [operating ss_hot 0]
    set sum 0.0
    foreach name {XMI1 XML1 XMP1 XMPT1} {
        set sum [expr {$sum + [nef ss_hot [dict get $rows $name]] * [gm $rows $name]}]
    }
    set formula [expr {1e9 * sqrt(2 * [four_kt ss_hot] * $sum) / [gm $rows XMI1]}]
    set bench [dict get [bench noise $schematic vn_mingain_nv ss_hot] vn_mingain_nv]
    expr {abs($formula / $bench - 1) < 0.2}
} -result 1

cleanupTests
