package require tcltest
package require fileutil
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice options characterise tables cancel model draw size netlist} {
    source [file join $root lib luzag $step.tcl]
}
set cases [file join $root tests cases]
set scratch [file join $root build tests bandwidth]

# devices with round capacitances in fF, each distinct, so that a term taken from the wrong device or
# the wrong column shows
proc femto {args} {
    return [dict map {key value} $args {expr {$value * 1e-15}}]
}
set load [femto cgg 100 cgd 9 cdg 30 cjd 5]
set input [femto cgg 60 cgd 4 cdg 20 cjd 3]
set source [femto cgg 80 cgd 2 cdg 25 cjd 6]
set trim [femto cgg 10 cgd 1 cdg 3 cjd 0.5]
set sense [femto cgg 20 cgd 0.7 cdg 6 cjd 0.4]
set next [femto cgg 50 cgd 5 cdg 15 cjd 2]

# load 100 - 30 + 5, input 4 + 3, source 2 + 6, trim 1 + 0.5 and the sense gate 20
set own 111.5e-15

proc near {value expected} {
    return [expr {abs($value / $expected - 1) < 1e-12 ? 1 : "$value against $expected"}]
}

test bandwidth-node-1 {a stage's own devices on its output against a hand sum, the diode load less its cdg} -body {
    near [luzag::size::stage_capacitance $input $load $source $trim $sense] $own
} -result 1

test bandwidth-node-2 {the next input pair adds its cgg and cgd times the next stage's gain at maximum and at minimum gain} -body {
    set result [dict create capacitance $own]
    lmap gain {3.16 0.68} {
        near [luzag::size::node_capacitance $result [dict create input $next gain $gain]] \
            [expr {$own + 50e-15 + $gain * 5e-15}]
    }
} -result {1 1}

test bandwidth-node-3 {the last stage's output holds the 0.3 pF load and no Miller term} -body {
    near [luzag::size::node_capacitance [dict create capacitance $own] ""] [expr {$own + 0.3e-12}]
} -result 1

test bandwidth-node-4 {a diode counts its cgg less cdg, any other device its cgd and junction} -body {
    list [near [luzag::size::drain_capacitance $load 1] 75e-15] [near [luzag::size::drain_capacitance $load 0] 14e-15]
} -result {1 1}

test bandwidth-node-5 {a device without its capacitance columns is an error, not a zero} -body {
    luzag::size::drain_capacitance [dict create cgg 1e-15 cdg 1e-16] 1
} -returnCodes error -match glob -result {key "cjd" not known in dictionary}

# The first stage's output m1p of the kept candidate of luzag size (tests/cases/size_kept.sizes.tcl) at
# maximum gain and tt, the devices on it with their instances and how each counts there.
set node_devices {
    S1L1 diode
    S1I2 drain
    S1P1 drain
    S1PT1 drain
    S1C3 gate
    MI1 miller
}

# The bw bench's circuit with its input at rest and a differential 1 A ac current into m1p and out of m1n.
# The device capacitances are printed after the ac run, at its operating point, since the messages of an
# operating point's gmin stepping go to another stream and would split a line printed before it.
proc node_deck {netlist probes} {
    set lines [list "node m1p of the kept candidate" {*}[luzag::ngspice::corner_lines ihp-sg13g2 tt] \
        ".option seed=1" ".include $netlist" "Vdd vdd 0 3.3" "Iref vdd iref 100u" "Ictl vdd ictrl 100u" \
        "Vcm cm 0 1.65" "Rsp cm inp 25" "Rsn cm inn 25" "Xdut inp inn outp outn ictrl iref vdd 0 vga" \
        "Cp outp 0 0.3p" "Cn outn 0 0.3p" \
        .control "set num_threads=1" "ac lin 1 1e6 1e6" \
        "let node = 2 / (v(xdut.m1p) - v(xdut.m1n))" "let node_c = imag(node) / (2 * pi * 1e6)" \
        "let second_gain = mag((v(outn) - v(outp)) / (v(xdut.m1p) - v(xdut.m1n)))" "print node_c second_gain" \
        "print [join $probes]" .endc .end]
    return [join $lines \n]\n
}

# every instance of a device in the netlist, by the names the netlist writer gives them
proc instances {device netlist} {
    set names {}
    foreach line [split [fileutil::cat $netlist] \n] {
        if {[regexp -nocase [format {^(x%s_[0-9]+)\s+(\S+\s+){4}(sg13_hv_[np]mos)\s} $device] $line -> name - model]} {
            lappend names [list [string tolower $name] $model]
        }
    }
    return $names
}

proc node_run {} {
    if {[info exists ::node_result]} {
        return $::node_result
    }
    set folder [file join $::scratch node]
    file mkdir $folder
    set netlist [file join $folder vga.spice]
    luzag::netlist::write_vga [file join $::cases size_kept.sizes.tcl] $netlist

    # the drive sits inside the cell, where m1p and m1n are
    set text [fileutil::cat $netlist]
    if {![regsub {\n\.ends vga} $text "\nIinject m1n m1p dc 0 ac 1\n.ends vga" text]} {
        error "netlist $netlist has no line .ends vga"
    }
    fileutil::writeFile $netlist $text
    set probes {}
    foreach {device role} $::node_devices {
        foreach instance [instances $device $netlist] {
            lassign $instance name model
            foreach quantity {cgg cgsol cgdol cgd cdg cjd cbd} {
                lappend probes "@n.xdut.$name.n$model\[$quantity\]"
            }
        }
    }
    set values [luzag::ngspice::run ihp-sg13g2 [file join $folder run] [node_deck $netlist $probes] \
        [list {*}$probes node_c second_gain]]

    # each device's totals, overlaps added as the tables add them
    set gain [dict get $values second_gain]
    set hand 0.0
    set parts {}
    foreach {device role} $::node_devices {
        set sum [dict create cgg 0.0 cgd 0.0 cdg 0.0 cjd 0.0]
        foreach instance [instances $device $netlist] {
            lassign $instance name model
            set op {}
            foreach quantity {cgg cgsol cgdol cgd cdg cjd cbd} {
                dict set op $quantity [dict get $values [string tolower "@n.xdut.$name.n$model\[$quantity\]"]]
            }
            dict with op {
                dict set sum cgg [expr {[dict get $sum cgg] + $cgg + $cgsol + $cgdol}]
                dict set sum cgd [expr {[dict get $sum cgd] + $cgd + $cgdol}]
                dict set sum cdg [expr {[dict get $sum cdg] + $cdg + $cgdol}]
                dict set sum cjd [expr {[dict get $sum cjd] + $cjd + $cbd}]
            }
        }
        switch -- $role {
            diode { set part [luzag::size::drain_capacitance $sum 1] }
            drain { set part [luzag::size::drain_capacitance $sum 0] }
            gate { set part [dict get $sum cgg] }
            miller { set part [luzag::size::miller $sum $gain] }
        }
        dict set parts $device $part
        set hand [expr {$hand + $part}]
    }
    set ::node_result [dict create hand $hand schematic [dict get $values node_c] gain $gain parts $parts]
    return $::node_result
}

test bandwidth-kept-1 {the hand sum of the op's capacitances on m1p of the kept candidate lies within 5 % of the node an ac run measures} -body {
    set result [node_run]
    dict for {device part} [dict get $result parts] {
        puts [format "m1p %-6s %7.2f fF" $device [expr {1e15 * $part}]]
    }
    puts [format "m1p hand sum %.2f fF, schematic %.2f fF, second stage gain %.3f" [expr {1e15 * [dict get $result hand]}] \
        [expr {1e15 * [dict get $result schematic]}] [dict get $result gain]]
    set ratio [expr {[dict get $result hand] / [dict get $result schematic]}]
    expr {abs($ratio - 1) < 0.05 ? 1 : "hand over schematic $ratio"}
} -result 1

cleanupTests
