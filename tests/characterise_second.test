package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice options pool characterise} {
    source [file join $root lib luzag $step.tcl]
}
set scratch [file join $root build tests characterise_second]
set boltzmann 1.380649e-23

# one bias point per device, voltages as magnitudes, where g3 is near its extreme and far from zero
set points {
    nmos {model sg13_hv_nmos sign 1 length 0.45 vgs 1.0 vds 1.0 vsb 0}
    pmos {model sg13_hv_pmos sign -1 length 0.45 vgs 1.5 vds 1.0 vsb 0}
}

# A 50 mV tone keeps the g5 term and the g3 term of the fundamental below 0.1 dB of HD3. At 100 kHz the
# gate-drain charge current is under 1e-5 of the g1 current, so the drain current follows the DC curve.
set tone 0.05
set tone_frequency 100e3
set settling_cycles 2
set measured_cycles 4
set noise_frequency 10e6

proc point {device name} {
    return [dict get $::points $device $name]
}

proc four_kt {corner} {
    return [expr {4 * $::boltzmann * (273.15 + [dict get [luzag::ngspice::corner $corner] temp])}]
}

# the tool's own grid with only the bias points of this file, run once for both corners and every finger width
proc row {device corner width} {
    set out [file join $::scratch table]
    if {![info exists ::characterised]} {
        set grid $luzag::characterise::grid
        foreach {list name} {lengths length vds vds vsb vsb} {
            dict set grid $list [lsort -unique -real [lmap each [dict keys $::points] {point $each $name}]]
        }
        set models [lmap each [dict keys $::points] {point $each model}]
        luzag::characterise::characterise ihp-sg13g2 $models {tt ss_hot} $grid 1 $out
        set ::characterised 1
    }
    set rows [luzag::characterise::read_table \
        [luzag::characterise::table_path $out [point $device model] $corner $width]]
    return [luzag::characterise::lookup $rows [point $device length] [point $device vgs] \
        [point $device vds] [point $device vsb]]
}

# PMOS source and bulk sit at vdd, so the test does not share the tool's bias sense
proc sources {device corner width drain_node {fingers 1}} {
    set sign [point $device sign]
    if {$sign > 0} {
        set source 0.0
    } else {
        set source [dict get [luzag::ngspice::corner $corner] vdd]
    }
    set gate [expr {$source + $sign * [point $device vgs]}]
    set drain [expr {$source + $sign * [point $device vds]}]
    set bulk [expr {$source - $sign * [point $device vsb]}]
    return [list $gate \
        "Vd $drain_node 0 $drain" \
        "Vs source 0 $source" \
        "Vb bulk 0 $bulk" \
        "X1 drain gate source bulk [point $device model] w=[expr {$fingers * $width}]u l=[point $device length]u\
            ng=$fingers"]
}

proc gm_probe {device} {
    return "@n.x1.n[point $device model]\[gm\]"
}

proc simulate {device corner width what netlist control expected} {
    set deck [luzag::ngspice::deck ihp-sg13g2 $corner \
        "$what of one [point $device model] finger of $width um alone at $corner" $netlist $control]
    return [luzag::ngspice::run ihp-sg13g2 [file join $::scratch $what-$device-$corner-finger$width] $deck \
        $expected]
}

# HD3 carries the sign of g3 from the phase of the third harmonic, since for a sine on the gate the sine
# bins give -s3 / s1 = g3 v^2 / (4 g1) whatever the polarity of the device or of the sensed current.
proc transient_hd3 {device width} {
    set lines [lassign [sources $device tt $width drain] gate]
    set period [expr {1.0 / $::tone_frequency}]
    set step [format %.6g [expr {$period / 256}]]
    set start [format %.6g [expr {$::settling_cycles * $period}]]
    set stop [format %.6g [expr {($::settling_cycles + $::measured_cycles) * $period}]]
    set count [expr {$::measured_cycles * 256}]
    set netlist [list "Vg gate 0 dc $gate sin($gate $::tone $::tone_frequency)" {*}$lines]

    # ngspice steps at a quarter of the grid, so linearize only interpolates between close points
    set control [list \
        "tran $step $stop $start [expr {$step / 4}]" \
        "linearize i(vd)" \
        "let samples = i(vd)\[0,[expr {$count - 1}]\]" \
        "let phase = 2 * pi * vector($count) / 256" \
        "let s1 = mean(samples * sin(phase))" \
        "let c1 = mean(samples * cos(phase))" \
        "let s3 = mean(samples * sin(3 * phase))" \
        "let c3 = mean(samples * cos(3 * phase))" \
        "let hd3 = sqrt(s3^2 + c3^2) / sqrt(s1^2 + c1^2)" \
        "let sense = -s3 / s1" \
        "print hd3 sense"]
    set values [simulate $device tt $width hd3 $netlist $control {hd3 sense}]
    set sense [dict get $values sense]
    if {$sense == 0} {
        error "third harmonic of [point $device model] has no sine part to give the sign of g3"
    }
    return [expr {$sense > 0 ? [dict get $values hd3] : -[dict get $values hd3]}]
}

proc operating_gm {device width} {
    set lines [lassign [sources $device tt $width drain] gate]
    set probe [gm_probe $device]
    set values [simulate $device tt $width op [list "Vg gate 0 $gate" {*}$lines] [list op "print $probe"] \
        [list $probe]]
    return [dict get $values [string tolower $probe]]
}

# The drain noise is the voltage across a noiseless 1 ohm resistor between the drain and its source. Its
# drop and its share of the 1 / gds drain load move Sid by less than 0.1 %.
proc hand_nef {device corner width} {
    set lines [lassign [sources $device $corner $width supply] gate]
    set netlist [list "Vg gate 0 dc $gate ac 1" {*}$lines "Rsense supply drain 1 noisy=0"]
    set probe [gm_probe $device]
    set control [list \
        "noise v(drain,supply) Vg lin 1 $::noise_frequency $::noise_frequency" \
        "let sid = onoise_spectrum^2" \
        "print sid" \
        op \
        "print $probe"]
    set values [simulate $device $corner $width nef $netlist $control [list sid $probe]]
    return [expr {[dict get $values sid] / ([four_kt $corner] * [dict get $values [string tolower $probe]])}]
}

# The capacitances of a two-finger instance from the imaginary part of its terminal currents at 1 MHz,
# first with the gate driven and then with the drain driven, each per finger. At 1 MHz the gate resistance
# of some 50 ohm moves the gate current by less than 1e-6.
proc ac_capacitances {device width} {
    set lines [lassign [sources $device tt $width drain 2] gate]
    set lines [lmap line $lines {
        if {[string match "Vd *" $line]} {set line "$line ac 0"} else {set line}
    }]
    set netlist [list "Vg gate 0 dc $gate ac 1" {*}$lines]
    set omega [expr {2 * acos(-1) * 1e6}]
    set names {gate miller transfer junction}

    # the constant plot holds the answers, each made there before an ac plot can set it
    set control [list "setplot const" {*}[lmap name $names {string cat "let " $name " = 0"}] \
        "ac lin 1 1e6 1e6" \
        "let const.gate = -imag(i(vg)) / $omega / 2" \
        "let const.transfer = imag(i(vd)) / $omega / 2" \
        "alter vg acmag = 0" \
        "alter vd acmag = 1" \
        "ac lin 1 1e6 1e6" \
        "let const.miller = imag(i(vg)) / $omega / 2" \
        "let const.junction = imag(i(vb)) / $omega / 2" \
        "setplot const" \
        "print [join $names]"]
    if {![info exists ::capacitances($device,$width)]} {
        set ::capacitances($device,$width) [simulate $device tt $width capacitance $netlist $control $names]
    }
    return $::capacitances($device,$width)
}

# The capacitance of two fingers tied as a diode, gate and drain one node driven at 1 MHz, per finger.
proc diode_capacitance {device width} {
    set sign [point $device sign]
    set gate [expr {$sign * [point $device vgs]}]
    set netlist [list "Vd gate 0 dc $gate ac 1" "Vs source 0 0" "Vb bulk 0 [expr {-$sign * [point $device vsb]}]" \
        "X1 gate gate source bulk [point $device model] w=[expr {2 * $width}]u l=[point $device length]u ng=2"]
    set omega [expr {2 * acos(-1) * 1e6}]
    set control [list "ac lin 1 1e6 1e6" "let node = -imag(i(vd)) / $omega / 2" "print node"]
    return [dict get [simulate $device tt $width diode $netlist $control node] node]
}

# a failed case shows both numbers in place of the bare 0
proc agree {passed table second} {
    return [expr {$passed ? 1 : "table $table, second run $second"}]
}

foreach device [dict keys $points] {
    foreach width [luzag::characterise::finger_widths] {
        test characterise-second-g3-hd3-$device-finger$width "g3 of the tt table predicts the signed HD3 of a\
            transient gate tone on one [point $device model] finger of $width um within 1 dB" -body {
            set row [row $device tt $width]
            set expected [expr {[dict get $row g3_a_v3] * $tone ** 2 / (4 * [dict get $row g1_s])}]
            set measured [transient_hd3 $device $width]
            agree [expr {$measured / $expected > 0 && abs(20 * log10($measured / $expected)) < 1}] $expected \
                $measured
        } -result 1

        test characterise-second-g1-gm-$device-finger$width "g1 of the tt table is the op gm of one\
            [point $device model] finger of $width um within 1 %" -body {
            set table [dict get [row $device tt $width] g1_s]
            set gm [operating_gm $device $width]
            agree [expr {abs($table / $gm - 1) < 0.01}] $table $gm
        } -result 1

        # The op's capacitances leave out a gate-to-bulk fringe of some 0.13 fF a finger, 3.5 % of cgg at 2 um.
        foreach column {cgg_f cgd_f cdg_f cjd_f} measured {gate miller transfer junction} tolerance {0.04 0.04 0.04 0.02} {
            test characterise-second-$column-$device-finger$width "$column of the tt table is the $measured\
                current of an ac run on two [point $device model] fingers of $width um within\
                [expr {round(100 * $tolerance)}] %" -body {
                set table [dict get [row $device tt $width] $column]
                set value [dict get [ac_capacitances $device $width] $measured]
                agree [expr {abs($table / $value - 1) < $tolerance}] $table $value
            } -result 1
        }

        # a diode's node, the sizing model's load, needs VDS = VGS, which the NMOS point has
        if {[point $device vgs] == [point $device vds]} {
            test characterise-second-diode-$device-finger$width "cgg - cdg + cjd of the tt table is the node of two\
                [point $device model] fingers of $width um tied as a diode within 3 %" -body {
                set row [row $device tt $width]
                set table [expr {[dict get $row cgg_f] - [dict get $row cdg_f] + [dict get $row cjd_f]}]
                set value [diode_capacitance $device $width]
                puts "diode $device $width um: table [format %.4g $table] F, ac run [format %.4g $value] F"
                agree [expr {abs($table / $value - 1) < 0.03}] $table $value
            } -result 1
        }

        test characterise-second-nef-noise-$device-finger$width "NEF of the ss_hot table is Sid over 4 k T gm of\
            a separate noise run of one [point $device model] finger of $width um within 3 %" -body {
            set table [dict get [row $device ss_hot $width] nef]
            set hand [hand_nef $device ss_hot $width]
            agree [expr {abs($table / $hand - 1) < 0.03}] $table $hand
        } -result 1
    }
}

cleanupTests
