package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice options opcheck pool model draw compare size mismatch} {
    source [file join $root lib luzag $step.tcl]
}
set cases [file join $root tests cases]
set scratch [file join $root build tests offset]
file delete -force $scratch
source [file join $root tests harness.tcl]

set schematic [file join $root cells vga.spice]
set offset_names {offset_max_gain_mv offset_min_gain_mv}
set cmrr_names {cmrr_max_gain_pct cmrr_min_gain_pct cmrr_pct cmrr_max_gain_db cmrr_min_gain_db cmrr_db}

# the pairs on the outputs, each named by its device on one side
set output_pairs {XMI1 XMI2 XML1 XML2 XMP1 XMP2 XMPT1 XMPT2}
set control_points {max 100 min 0}

# each value within 1e-5 of its closed form, the places that echo prints
proc near {values expected} {
    lmap value $values want $expected {
        expr {abs($value - $want) <= max(1e-5 * abs($want), 1e-12)}
    }
}

# the figures of one run in the order of names, whatever order the bench printed them in
proc figures {values names} {
    lmap name $names {dict get $values $name}
}

# a stand-in from tests/cases with one text replaced, written under its own name
proc variant {case name old new} {
    set text [fileutil::cat [file join $::cases $case]]
    if {[string first $old $text] < 0} {
        error "stand-in $case holds no '$old'"
    }
    file mkdir $::scratch
    set path [file join $::scratch $name.spice]
    fileutil::writeFile $path [string map [list $old $new] $text]
    return $path
}

test offset-bench-current {a planted current into outp reads as plus 2 uA over gm at each end} -body {
    set values [bench offset [file join $cases standin_offset_current.spice] $offset_names]
    near [figures $values $offset_names] [list [expr {1000 * 2e-6 / 4e-3}] [expr {1000 * 2e-6 / 0.5e-3}]]
} -result {1 1}

test offset-bench-resistor {a larger load on outp reads as a negative offset of 10 mV over the gain at each end} -body {
    set values [bench offset [file join $cases standin_offset_resistor.spice] $offset_names]
    near [figures $values $offset_names] [list [expr {-10.0 / (4e-3 * 1005)}] [expr {-10.0 / (0.5e-3 * 1005)}]]
} -result {1 1}

test offset-bench-gain-low {a gain of 0.00099 at minimum gain voids the run and prints no offset} -body {
    bench offset [file join $cases standin_gain_low.spice] $offset_names
} -returnCodes error -match glob -result "*Error: differential gain 0.00099 is too small to refer the output offset to the input*"

test offset-bench-gain-above {a gain of 0.00101 is kept, and 1 mV of output reads as 1 mV over 0.00101} -body {
    set cell [variant standin_gain_low.spice standin_gain_above low=0.99e-3 low=1.01e-3]
    near [figures [bench offset $cell $offset_names] $offset_names] [list 0.25 [expr {1.0 / 1.01e-3}]]
} -result {1 1}

test offset-bench-open {a block that leaves its outputs open has no gain and voids the run} -body {
    bench offset [file join $cases standin_outputs_open.spice] $offset_names
} -returnCodes error -match glob -result "*Error: differential gain 0 is too small*"

test offset-bench-portless {a block without the vss port fails the run} -body {
    bench offset [file join $cases standin_noise_portless.spice] $offset_names
} -returnCodes error -match glob -result "ngspice exited with status 1*"

test offset-bench-absent {a block file that is not there fails the run} -body {
    bench offset [file join $cases standin_absent.spice] $offset_names
} -returnCodes error -match glob -result "*Could not find include file*standin_absent.spice*"

test offset-bench-schematic {the schematic without mismatch reads under 1 nV at tt at both ends} -body {
    lmap value [figures [bench offset $schematic $offset_names] $offset_names] {expr {abs($value) < 1e-6}}
} -result {1 1}

# a side gain of g (1 + e) against g (1 - e) gives 2 e of common-mode to differential gain
proc cmrr_closed {max min} {
    set pct [list [expr {200 * abs($max)}] [expr {200 * abs($min)}]]
    set db [lmap value $pct {expr {-20 * log10($value / 100)}}]
    return [list {*}$pct [tcl::mathfunc::max {*}$pct] {*}$db [tcl::mathfunc::min {*}$db]]
}

test cmrr-bench-rising {an imbalance larger at maximum gain makes that end the worse one} -body {
    set values [bench cmrr [file join $cases standin_cmrr_rising.spice] $cmrr_names]
    near [figures $values $cmrr_names] [cmrr_closed 0.005 0.001]
} -result {1 1 1 1 1 1}

test cmrr-bench-falling {a negative imbalance larger at minimum gain makes that end the worse one} -body {
    set values [bench cmrr [file join $cases standin_cmrr_falling.spice] $cmrr_names]
    near [figures $values $cmrr_names] [cmrr_closed -0.001 -0.005]
} -result {1 1 1 1 1 1}

test cmrr-bench-floor-above {a common-mode gain of 1.02e-10 of the differential gain reads as 199.83 dB} -body {
    set values [bench cmrr [file join $cases standin_cmrr_tiny.spice] $cmrr_names]
    near [figures $values $cmrr_names] [cmrr_closed 0.51e-10 0.51e-10]
} -result {1 1 1 1 1 1}

test cmrr-bench-floor-below {0.98e-10 lies under the floor of 1e-10 and reads as 200 dB, the percent as it is} -body {
    set cell [variant standin_cmrr_tiny.spice standin_cmrr_under_floor imbalance=0.51e-10 imbalance=0.49e-10]
    set values [bench cmrr $cell $cmrr_names]
    near [figures $values $cmrr_names] {0.98e-8 0.98e-8 0.98e-8 200 200 200}
} -result {1 1 1 1 1 1}

test cmrr-bench-matched {a block with no common-mode gain prints 0 % and 200 dB, no log of zero} -body {
    set cell [variant standin_cmrr_tiny.spice standin_cmrr_zero imbalance=0.51e-10 imbalance=0]
    figures [bench cmrr $cell $cmrr_names] $cmrr_names
} -result {0.0 0.0 0.0 200.0 200.0 200.0}

test cmrr-bench-gain-low {a differential gain of 0.00099 at 10 MHz voids the run} -body {
    bench cmrr [file join $cases standin_gain_low.spice] $cmrr_names
} -returnCodes error -match glob -result "*Error: differential gain 0.00099 at 10 MHz is too small*"

test cmrr-bench-gain-above {a gain of 0.00101 is kept, and sides 2 % apart read as 2 % at each end} -body {
    set cell [variant standin_gain_low.spice standin_gain_above low=0.99e-3 low=1.01e-3]
    near [figures [bench cmrr $cell $cmrr_names] $cmrr_names] [cmrr_closed 0.01 0.01]
} -result {1 1 1 1 1 1}

test cmrr-bench-open {a block that leaves its outputs open voids the run} -body {
    bench cmrr [file join $cases standin_outputs_open.spice] $cmrr_names
} -returnCodes error -match glob -result "*Error: differential gain 0 at 10 MHz is too small*"

test cmrr-bench-absent {a block file that is not there fails the run} -body {
    bench cmrr [file join $cases standin_absent.spice] $cmrr_names
} -returnCodes error -match glob -result "*Could not find include file*standin_absent.spice*"

test cmrr-bench-schematic {the schematic without mismatch reads at the floor at tt} -body {
    set values [bench cmrr $schematic $cmrr_names]
    list [expr {[dict get $values cmrr_pct] < 1e-8}] [dict get $values cmrr_db]
} -result {1 200.0}

# The kit's mismatch terms, each model's threshold and mobility coefficients in V um and um and the width
# and length errors of one instance in m, read from the kit so that a change there reaches the calculation.
proc mismatch_parameters {path} {
    if {![file isfile $path]} {
        error "mismatch parameter file $path is missing"
    }
    set text [fileutil::cat $path]
    set parameters {}
    foreach model {sg13_hv_nmos sg13_hv_pmos} {
        foreach term {delvto factuo dw dl} {
            set name [string map {sg13_ sg13g2_} $model]_${term}_mm
            set found [regexp -all -inline -line [format {^\s*\.param\s+%s\s*=\s*(\S+)\s*$} $name] $text]
            if {[llength $found] != 2} {
                error "mismatch parameter file $path sets $name [expr {[llength $found] / 2}] times, not once"
            }
            set value [lindex $found 1]
            if {![regexp $luzag::ngspice::number $value]} {
                error "mismatch parameter $name in $path is '$value', not a number"
            }
            dict set parameters $model $term $value
        }
    }
    return $parameters
}

# width and length in um, fingers and count of the instances of one device, refused unless all alike
proc geometry {netlist device} {
    set sizes {}
    foreach line [luzag::opcheck::read_lines $netlist] {
        if {![regexp -nocase [format {^%s(_[0-9]+)?\s} $device] $line]} continue
        if {![regexp -nocase {\sw=([0-9.]+)u\s+l=([0-9.]+)u\s+ng=([0-9]+)(\s|$)} $line -> width length fingers]} {
            error "instance of $device in $netlist has no w, l and ng in that order: '$line'"
        }
        lappend sizes [list $width $length $fingers]
    }
    if {[llength $sizes] == 0} {
        error "netlist $netlist holds no instance of $device"
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        error "instances of $device in $netlist differ in size"
    }
    return [list {*}[lindex $sizes 0] [llength $sizes]]
}

proc row {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "operating point holds no device $name"
}

proc nominal_rows {gain} {
    if {![info exists ::nominal($gain)]} {
        set ictrl [dict get $::control_points $gain]
        set result [luzag::opcheck::run ihp-sg13g2 tt $ictrl $::schematic [file join $::scratch op-$gain]]
        set ::nominal($gain) [dict get $result rows]
    }
    return $::nominal($gain)
}

# PSP prints a PMOS device's voltages in the NMOS sense, so they are negated to drive a copy
proc bias {row} {
    set sign [expr {[dict get $row model] eq "sg13_hv_pmos" ? -1 : 1}]
    return [list [expr {$sign * [dict get $row vds]}] [expr {$sign * [dict get $row vgs]}] \
        [expr {-$sign * [dict get $row vsb]}]]
}

# The current of one instance of each output device at its own bias, and its relative change with the
# instance's length or width longer by the kit's error, from copies outside the block in one run.
proc sensitivities {gain} {
    if {[info exists ::sensitivity($gain)]} {
        return $::sensitivity($gain)
    }
    set parameters [mismatch_parameters [file join [luzag::ngspice::models ihp-sg13g2] sg13g2_moshv_mismatch.lib]]
    set netlist {}
    set control op
    set expected {}
    foreach device {XMI1 XML1 XMP1 XMPT1} {
        set row [row [nominal_rows $gain] $device]
        set model [dict get $row model]
        lassign [geometry $::schematic $device] width length fingers
        lassign [bias $row] drain gate bulk
        lappend netlist "Vg$device g$device 0 $gate" "Vb$device b$device 0 $bulk"
        foreach copy {same long wide} w [list $width $width [expr {$width + 1e6 * [dict get $parameters $model dw]}]] \
                l [list $length [expr {$length + 1e6 * [dict get $parameters $model dl]}] $length] {
            lappend netlist "Vd$device$copy d$device$copy 0 $drain" \
                "X$device$copy d$device$copy g$device 0 b$device $model w=${w}u l=${l}u ng=$fingers"
            lappend control "print i(vd$device$copy)"
            lappend expected [string tolower "i(vd$device$copy)"]
        }
    }
    set deck [luzag::ngspice::deck ihp-sg13g2 tt "output devices of vga at their bias, $gain gain" $netlist $control]
    set values [luzag::ngspice::run ihp-sg13g2 [file join $::scratch sensitivity-$gain] $deck $expected]
    set answer {}
    foreach device {XMI1 XML1 XMP1 XMPT1} {
        set same [expr {abs([dict get $values [string tolower "i(vd${device}same)"]])}]
        set changes [lmap copy {long wide} {
            expr {abs([dict get $values [string tolower "i(vd$device$copy)"]]) / $same - 1}
        }]
        dict set answer $device [list $same {*}$changes]
    }
    set ::sensitivity($gain) $answer
    return $answer
}

# Input-referred offset sigma in mV. Each side's device carries a current error of gm times its threshold
# term, and its current times its mobility term and its length and width changes, the last two drawn once
# an instance and so divided by the instance count. A pair doubles the variance, and gm of the input device
# refers the sum to the input.
proc hand_offset {gain} {
    set parameters [mismatch_parameters [file join [luzag::ngspice::models ihp-sg13g2] sg13g2_moshv_mismatch.lib]]
    set rows [nominal_rows $gain]
    set variance 0.0
    foreach device {XMI1 XML1 XMP1 XMPT1} {
        set row [row $rows $device]
        set model [dict get $row model]
        lassign [geometry $::schematic $device] width length - count
        lassign [dict get [sensitivities $gain] $device] - long wide
        set area [expr {$count * $width * $length}]
        set threshold [expr {[dict get $parameters $model delvto] / sqrt($area)}]
        set mobility [expr {[dict get $parameters $model factuo] / sqrt($area)}]
        set current [dict get $row ids]
        set error [expr {([dict get $row gm] * $threshold) ** 2 \
            + $current ** 2 * ($mobility ** 2 + ($long ** 2 + $wide ** 2) / $count)}]
        set variance [expr {$variance + 2 * $error}]
    }
    return [expr {1000 * sqrt($variance) / [dict get [row $rows XMI1] gm]}]
}

# 30 fixed-seed samples of the offset bench on the schematic at tt, about 0.5 s of one core each
proc offset_samples {} {
    if {![info exists ::offset_samples]} {
        set workers [luzag::pool::workers [luzag::pool::cores]]
        set ::offset_samples [luzag::mismatch::run ihp-sg13g2 offset $::schematic [file join $::scratch samples] $workers]
    }
    return $::offset_samples
}

proc offset_sigma {gain} {
    set samples [offset_samples]
    set values [lmap seed [dict keys $samples] {dict get $samples $seed offset_${gain}_gain_mv}]
    return [dict get [luzag::mismatch::statistic $values] sigma]
}

# 30 samples leave a spread of 13 % on a sigma, so 35 % holds the hand figure and still catches a factor of 2
proc within {simulated hand {band 0.35}} {
    expr {abs($simulated / $hand - 1) < $band}
}

test offset-kit-scaling {the kit scales threshold and mobility terms with the gate area of an instance and draws w and l once an instance} -body {
    set text [fileutil::cat [file join [luzag::ngspice::models ihp-sg13g2] sg13g2_moshv_mod_mismatch.lib]]
    lmap pattern {
        {delvto='agauss\(0, sg13g2_hv_(n|p)mos_delvto_mm/sqrt\(m\*l\*w\*1e12\)}
        {factuo='agauss\(1, sg13g2_hv_(n|p)mos_factuo_mm/sqrt\(m\*l\*w\*1e12\)}
        {w='agauss\(w, sg13g2_hv_(n|p)mos_dw_mm,}
        {l='agauss\(l, sg13g2_hv_(n|p)mos_dl_mm,}
        {delvto=}
    } {regexp -all $pattern $text}
} -result {12 12 12 12 12}

test offset-kit-parameters {the kit's mismatch terms for both hv devices} -body {
    mismatch_parameters [file join [luzag::ngspice::models ihp-sg13g2] sg13g2_moshv_mismatch.lib]
} -result {sg13_hv_nmos {delvto 0.007 factuo 0.005 dw 3e-9 dl 3e-9} sg13_hv_pmos {delvto 0.0045 factuo 0.004 dw 3e-9 dl 3e-9}}

test offset-kit-parameters-missing {a parameter file without the NMOS length error is refused} -body {
    mismatch_parameters [file join $cases offset_mismatch_no_dl.lib]
} -returnCodes error -match glob -result "mismatch parameter file */offset_mismatch_no_dl.lib sets sg13g2_hv_nmos_dl_mm 0 times, not once"

test offset-kit-parameters-garbled {a coefficient that is not a number is refused} -body {
    mismatch_parameters [file join $cases offset_mismatch_garbled.lib]
} -returnCodes error -match glob -result "mismatch parameter sg13g2_hv_pmos_delvto_mm in */offset_mismatch_garbled.lib is '4.5m.', not a number"

test offset-geometry {width and length in um, fingers and count of the instances of each output device} -body {
    lmap device {XMI1 XML1 XMP1 XMPT1} {geometry $schematic $device}
} -result {{20 0.45 2 10} {6 0.45 2 1} {20 1 2 10} {20 1 2 1}}

test offset-geometry-absent {a device the netlist does not hold is refused} -body {
    geometry $schematic XMQ1
} -returnCodes error -match glob -result "netlist */vga.spice holds no instance of XMQ1"

test offset-copies {each copy carries the current of one instance of its device within 0.5 %} -body {
    set answer {}
    foreach gain {max min} {
        foreach device {XMI1 XML1 XMP1 XMPT1} {
            set row [row [nominal_rows $gain] $device]
            set each [expr {[dict get $row ids] / [dict get $row instances]}]
            lappend answer [expr {abs([lindex [dict get [sensitivities $gain] $device] 0] / $each - 1) < 0.005}]
        }
    }
    set answer
} -result {1 1 1 1 1 1 1 1}

test offset-sigma-max {offset sigma of 30 samples at maximum gain is within 35 % of the hand figure} -body {
    within [offset_sigma max] [hand_offset max]
} -result 1

test offset-sigma-min {offset sigma of 30 samples at minimum gain is within 35 % of the hand figure} -body {
    within [offset_sigma min] [hand_offset min]
} -result 1

test offset-sigma-band {half or twice the hand figure falls outside the band at both ends} -body {
    lmap gain {max max min min} factor {0.5 2 0.5 2} {
        within [offset_sigma $gain] [expr {$factor * [hand_offset $gain]}]
    }
} -result {0 0 0 0}

test offset-sigma-mean {the 30 samples centre on zero within three standard errors at both ends} -body {
    set samples [offset_samples]
    lmap gain {max min} {
        set values [lmap seed [dict keys $samples] {dict get $samples $seed offset_${gain}_gain_mv}]
        set statistic [luzag::mismatch::statistic $values]
        expr {abs([dict get $statistic mean]) < 3 * [dict get $statistic sigma] / sqrt([dict get $statistic count])}
    }
} -result {1 1}

set cmrr_seeds {1 2 3}
set tail_capacitances {XMI1 {cjs csb} XMI2 {cjs csb} XMTC {cjd cdb cgdol} XMTI0 {cjd cdb cgdol}}

# The op check's harness under the mismatch sections and one seed, with the capacitances of the input tail
# node printed too. The draws follow the netlist order, so a seed draws the same devices as in a bench.
proc sample_op {seed gain} {
    if {[info exists ::sample_ops($seed,$gain)]} {
        return $::sample_ops($seed,$gain)
    }
    set devices [luzag::opcheck::devices $::schematic]
    set control [luzag::opcheck::control $devices]
    set expected [luzag::opcheck::expected $devices]
    foreach device $devices {
        lassign $device name model instances
        if {![dict exists $::tail_capacitances $name]} continue
        foreach instance $instances {
            foreach field [dict get $::tail_capacitances $name] {
                set vector [luzag::opcheck::vector $instance $model $field]
                lappend control "print $vector"
                lappend expected $vector
            }
        }
    }
    set ictrl [dict get $::control_points $gain]
    set deck [luzag::ngspice::deck ihp-sg13g2 tt "vga operating point, mismatch seed $seed, ictrl $ictrl uA" \
        [luzag::opcheck::harness $::schematic 3.3 $ictrl] $control]
    set lines [split $deck \n]
    set models [luzag::ngspice::models ihp-sg13g2]
    foreach {library nominal} [luzag::mismatch::sections tt] {
        set path [file join $models $library]
        set lines [luzag::mismatch::replace_line $lines ".lib $path $nominal" ".lib $path ${nominal}_mismatch" op]
    }
    set lines [luzag::mismatch::replace_line $lines ".option seed=1" ".option seed=$seed" op]
    set values [luzag::ngspice::run ihp-sg13g2 [file join $::scratch sample-op seed$seed-$gain] [join $lines \n] $expected]

    set capacitance 0.0
    foreach device $devices {
        lassign $device name model instances
        if {![dict exists $::tail_capacitances $name]} continue
        foreach instance $instances {
            foreach field [dict get $::tail_capacitances $name] {
                set capacitance [expr {$capacitance + [dict get $values [luzag::opcheck::vector $instance $model $field]]}]
            }
        }
    }
    set ::sample_ops($seed,$gain) [dict create rows [luzag::opcheck::rows $devices $values] capacitance $capacitance]
    return $::sample_ops($seed,$gain)
}

# The nominal schematic's swing of each node under 1 V of common-mode input at 10 MHz, on the cmrr bench's
# harness, as real and imaginary parts.
proc swings {} {
    if {[info exists ::swings]} {
        return $::swings
    }
    set text [fileutil::cat [file join $::root benches cmrr.sp]]
    if {![regexp {\n\.include \.\./cells/vga\.spice\n(.*?)\n\.control\n} $text -> harness]} {
        error "benches/cmrr.sp has no harness between its include and its control block"
    }
    set control {}
    set expected {}
    foreach {gain ictrl} $::control_points {
        lappend control "alter Ictl dc = ${ictrl}e-6" "alter Vin acmag = 0" "alter Vcm acmag = 1" \
            "ac lin 1 10e6 10e6"
        foreach node {xdut.tin xdut.tld xdut.pcm xdut.pb outp outn} {
            set name [string map {xdut. {}} $node]_$gain
            lappend control "let ${name}_re = real(v($node))" "let ${name}_im = imag(v($node))" \
                "print ${name}_re ${name}_im"
            lappend expected ${name}_re ${name}_im
        }
    }
    set deck [luzag::ngspice::deck ihp-sg13g2 tt "vga common-mode swings at 10 MHz" \
        [list ".include $::schematic" {*}[split $harness \n]] $control]
    set values [luzag::ngspice::run ihp-sg13g2 [file join $::scratch swings] $deck $expected]
    set ::swings {}
    foreach key [dict keys $values *_re] {
        set name [string range $key 0 end-3]
        dict set ::swings $name [list [dict get $values $key] [dict get $values ${name}_im]]
    }
    return $::swings
}

proc swing {node gain} {
    dict get [swings] ${node}_$gain
}

proc complex_add {args} {
    set re 0.0
    set im 0.0
    foreach value $args {
        set re [expr {$re + [lindex $value 0]}]
        set im [expr {$im + [lindex $value 1]}]
    }
    list $re $im
}

proc complex_scale {factor value} {
    list [expr {$factor * [lindex $value 0]}] [expr {$factor * [lindex $value 1]}]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br ** 2 + $bi ** 2}]
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

proc complex_magnitude {value} {
    expr {hypot([lindex $value 0], [lindex $value 1])}
}

# The input tail's admittance, its devices' gds and the tail node's capacitance at 10 MHz, as gds and omega C.
proc tail_admittance {sample} {
    set rows [dict get $sample rows]
    set conductance [expr {[dict get [row $rows XMTI0] gds] + [dict get [row $rows XMTC] gds]}]
    list $conductance [expr {2 * acos(-1) * 10e6 * [dict get $sample capacitance]}]
}

# The input tail follows 1 V of common-mode input through the pair's gm against its gmb, its gds to the
# output common mode and the tail admittance.
proc tail_swing {sample gain} {
    set rows [dict get $sample rows]
    foreach field {gm gmb gds} {
        set $field [expr {[dict get [row $rows XMI1] $field] + [dict get [row $rows XMI2] $field]}]
    }
    set output [complex_scale 0.5 [complex_add [swing outp $gain] [swing outn $gain]]]
    complex_divide [complex_add [list $gm 0] [complex_scale $gds $output]] \
        [complex_add [tail_admittance $sample] [list [expr {$gm + $gmb + $gds}] 0]]
}

# Common-mode to differential gain over differential gain in %, from the current that each pair's
# mismatch sends into outp less outn under 1 V of common-mode input. The input pair sees the tail swing from
# tail_swing; the other pairs see the nominal swings of the output, the load tail, pcm and pb.
proc hand_cmrr {seed gain} {
    set sample [sample_op $seed $gain]
    set rows [dict get $sample rows]
    foreach {device other} $::output_pairs {
        foreach field {gm gmb gds} {
            dict set mismatch $device $field [expr {[dict get [row $rows $device] $field] - [dict get [row $rows $other] $field]}]
        }
    }
    set input [tail_swing $sample $gain]
    set output [complex_scale 0.5 [complex_add [swing outp $gain] [swing outn $gain]]]
    set load [swing tld $gain]

    # MI2 drives outp and MI1 outn, so the input pair's share enters with MI2 less MI1
    set input_pair [complex_add \
        [complex_scale [expr {-[dict get $mismatch XMI1 gm]}] [complex_add {1 0} [complex_scale -1 $input]]] \
        [complex_scale [dict get $mismatch XMI1 gmb] $input] \
        [complex_scale [expr {-[dict get $mismatch XMI1 gds]}] [complex_add $output [complex_scale -1 $input]]]]
    set input_pair [complex_scale -1 $input_pair]
    set load_pair [complex_scale -1 [complex_add \
        [complex_scale [expr {[dict get $mismatch XML1 gm] + [dict get $mismatch XML1 gds]}] [complex_add $output [complex_scale -1 $load]]] \
        [complex_scale [expr {-[dict get $mismatch XML1 gmb]}] $load]]]
    set sources [complex_scale -1 [complex_add \
        [complex_scale [dict get $mismatch XMP1 gds] $output] [complex_scale [dict get $mismatch XMP1 gm] [swing pb $gain]]]]
    set trims [complex_scale -1 [complex_add \
        [complex_scale [dict get $mismatch XMPT1 gds] $output] [complex_scale [dict get $mismatch XMPT1 gm] [swing pcm $gain]]]]

    set transconductance [expr {([dict get [row $rows XMI1] gm] + [dict get [row $rows XMI2] gm]) / 2}]
    expr {100 * [complex_magnitude [complex_add $input_pair $load_pair $sources $trims]] / $transconductance}
}

proc cmrr_samples {} {
    if {![info exists ::cmrr_samples]} {
        set workers [luzag::pool::workers [luzag::pool::cores]]
        set ::cmrr_samples [luzag::mismatch::run ihp-sg13g2 cmrr $::schematic [file join $::scratch cmrr-samples] \
            $workers $::cmrr_seeds]
    }
    return $::cmrr_samples
}

test cmrr-tail-admittance {the tail's gds leads at maximum gain and its capacitance at minimum gain} -body {
    lmap gain {max min} {
        lassign [tail_admittance [sample_op 1 $gain]] conductance susceptance
        expr {$conductance > $susceptance ? "gds" : "capacitance"}
    }
} -result {gds capacitance}

test cmrr-tail-swing {the tail swing from its admittance is within 1 % of the nominal ac run at both ends} -body {
    lmap gain {max min} {
        expr {abs([complex_magnitude [tail_swing [sample_op 1 $gain] $gain]] / [complex_magnitude [swing tin $gain]] - 1) < 0.01}
    }
} -result {1 1}

test cmrr-samples {each sample's cmrr is within 35 % of the hand figure from its own mismatch, at both ends} -body {
    set samples [cmrr_samples]
    set answer {}
    foreach seed $cmrr_seeds {
        foreach gain {max min} {
            lappend answer [within [dict get $samples $seed cmrr_${gain}_gain_pct] [hand_cmrr $seed $gain]]
        }
    }
    set answer
} -result {1 1 1 1 1 1}

test cmrr-samples-band {half or twice the hand figure falls outside the band for each sample} -body {
    set samples [cmrr_samples]
    set answer {}
    foreach seed $cmrr_seeds {
        foreach gain {max min} {
            foreach factor {0.5 2} {
                lappend answer [within [dict get $samples $seed cmrr_${gain}_gain_pct] [expr {$factor * [hand_cmrr $seed $gain]}]]
            }
        }
    }
    lsort -unique $answer
} -result 0

cleanupTests
