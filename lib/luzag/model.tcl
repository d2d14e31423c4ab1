namespace eval luzag::size {
    variable load_capacitance 0.3e-12
    variable output_peak 0.25

    # Tails and plain sources run at the first cut's 5 uA per um at L = 1 um. A degenerated source drops
    # 0.5 V across its rppd at its full current and runs at half the density, so that it keeps some VDS
    # above its overdrive at ss, 85 C and 3.0 V with the output common mode at 2.0 V.
    variable tail_density 5e-6
    variable tail_length 1.0
    variable source_density 5e-6
    variable degenerated_density 2.5e-6
    variable source_length 1.0
    variable degeneration_drop 0.5

    # the length of the map's PMOS mirror, MPA, MPF and MPL
    variable map_length 2.0

    variable boltzmann 1.380649e-23

    # answers kept between reads: the fixed stages and sources at each corner, and the last source
    # voltage of each placed device, where the next placement starts
    variable fixed_results
    variable source_results
    variable reference_results
    variable load_results
    variable sources
}

# one corner's tables and supply
proc luzag::size::context {tables corner {vdd ""}} {
    set settings [luzag::ngspice::corner $corner]
    if {$vdd eq ""} {
        set vdd [dict get $settings vdd]
    }
    return [dict create corner $corner vdd $vdd temp [dict get $settings temp] \
        tables [luzag::tables::load $tables $corner [luzag::characterise::finger_widths]]]
}

# A table device as the stage model reads it, with its bias and its quantities for the whole device
proc luzag::size::table_device {context kind finger length width current vds vsb} {
    return [as_device [luzag::tables::device [dict get $context tables] $kind $finger $length \
        [expr {$width / $finger}] $current $vds $vsb] $length $finger $width $current $vds $vsb]
}

proc luzag::size::as_device {values length finger width current vds vsb} {
    lassign $values vgs g1 gds sid cgg g2 g3 vt - - cgd cdg cjd
    return [dict create vgs $vgs vds $vds vsb $vsb length $length finger $finger width $width id $current \
        g1 $g1 gds $gds sid $sid cgg $cgg g2 $g2 g3 $g3 vt $vt cgd $cgd cdg $cdg cjd $cjd]
}

# What a device puts on the node of its drain in the differential half circuit, where its source and
# every other node but its gate are at signal ground. A diode's gate is that node, so its cgg counts
# less the drain's own share of the gate charge, cdg. A device whose gate is elsewhere adds its drain
# junction and cgd, the latter's other end carried by the gate node (miller).
proc luzag::size::drain_capacitance {device diode} {
    if {$diode} {
        return [expr {[dict get $device cgg] - [dict get $device cdg] + [dict get $device cjd]}]
    }
    return [expr {[dict get $device cgd] + [dict get $device cjd]}]
}

# The sense device of a stage's common-mode loop, whose gate sits on the output and whose source and drain
# are common to both sides. A drawn loop senses with one 10 um finger of L = 1 um at a quarter of its
# tail, and a stage may name another finger, length and current as sense. It is read as a diode, since
# its drain sits well above its gate less VDSAT and its cgg hardly moves with VDS in saturation.
proc luzag::size::sense_device {context stage output} {
    variable bias_unit
    if {[dict exists $stage sense]} {
        lassign [dict get $stage sense] finger length current
    } else {
        lassign [list 10 1.0 [expr {$bias_unit / 4}]] finger length current
    }

    # A sense finger's source sits 0.9 to 1.1 V below its gate, which leaves the table's VSB range where an
    # output lies above about 2.2 V. Its cgg moves by 0.3 % from VSB 0.8 to 1.2 V at 12.5 uA at ss_hot, so
    # it is then read at the top of the range with its drain a volt above its source.
    if {[catch {tailed $context $finger $length $finger $current $output $output 1} device]} {
        set top [lindex [luzag::tables::vsb_range [dict get $context tables] nmos $finger $length] 1]
        set device [table_device $context nmos $finger $length $finger $current 1.0 $top]
    }
    return $device
}

# The capacitance that a stage's input pair puts on the node that drives its gates, its cgd multiplied
# by one plus the stage's gain from gate to drain.
proc luzag::size::miller {device gain} {
    return [expr {[dict get $device cgg] + $gain * [dict get $device cgd]}]
}

# what the devices of one stage put on each of its outputs
proc luzag::size::stage_capacitance {input load source trim sense} {
    return [expr {[drain_capacitance $load 1] + [drain_capacitance $input 0] + [drain_capacitance $source 0] \
        + [drain_capacitance $trim 0] + [dict get $sense cgg]}]
}

# A stage's output node, its own devices and then either the block's load or the next stage's input pair
# at that stage's gain. The next stage is a result of stage, or nothing for the last.
proc luzag::size::node_capacitance {result next} {
    variable load_capacitance
    if {$next eq ""} {
        return [expr {[dict get $result capacitance] + $load_capacitance}]
    }
    return [expr {[dict get $result capacitance] + [miller [dict get $next input] [dict get $next gain]]}]
}

# A device of the pair or the load, placed by its current, with its VSB on its tail node. The search
# starts from the last answer of the same device, which is most often in the same grid cell.
proc luzag::size::tailed {context finger length width current gate drain diode} {
    variable sources
    set tables [dict get $context tables]
    set key [list $tables $finger $length $width $gate $drain $diode]
    if {[info exists sources($key)]} {
        set source $sources($key)
    } else {
        lassign [luzag::tables::vds_range $tables nmos $finger $length] bottom top
        set vgs [lindex [luzag::tables::device $tables nmos $finger $length [expr {$width / $finger}] $current \
            [expr {min(1.0, $top)}] 0] 0]
        set source [expr {min(max($gate - $vgs, 0.0), 1.2)}]
    }
    set values [luzag::tables::tailed $tables nmos $finger $length [expr {$width / $finger}] $current \
        $gate $drain $diode $source]
    lassign [lrange $values end-1 end] source read
    # A diode above the top of the VDS grid is read at the top, since in saturation VDS moves its current
    # through gds alone, and the grid stops at 2.0 V so that VDS + VSB keeps within 3.3 V. Other devices
    # must end inside the grid.
    set vds [expr {$diode ? $gate - $source : $drain - $source}]
    if {!$diode && abs($read - $vds) > 1e-9} {
        error "a VDS of [format %.3f $vds] V lies outside the table's range"
    }
    set sources($key) $source
    set device [as_device $values $length $finger $width $current $read $source]
    dict set device tail $source
    return $device
}

# The saturation voltage as the overdrive above the constant-current threshold, and at least 0.1 V,
# about four thermal voltages, near and below threshold. 2 ID / g1 would grow without bound as a device
# nears triode and so hide how far in it is.
proc luzag::size::vdsat {device} {
    return [expr {max([dict get $device vgs] - [dict get $device vt], 0.1)}]
}

# A tail's headroom, its VDS less its saturation voltage at its current in its drawn width, and the
# current it carries beyond its mirror ratio, gds times its VDS less the VGS of the reference diode.
proc luzag::size::tail_reading {context width current vds} {
    variable tail_length
    set device [table_device $context nmos 10 $tail_length [drawn $width 10] $current [expr {max($vds, 0.3)}] 0]
    return [list [expr {$vds - [vdsat $device]}] [expr {[dict get $device gds] * ($vds - [reference_vgs $context])}]]
}

# The VGS of a diode of whole fingers at a current a finger, read at VDS = VGS. Each answer is kept.
proc luzag::size::diode_vgs {context kind finger length current} {
    variable reference_results
    set key [list [dict get $context tables] [dict get $context vdd] $kind $finger $length $current]
    if {![info exists reference_results($key)]} {
        lassign [luzag::tables::vds_range [dict get $context tables] $kind $finger $length] bottom top
        set vgs 1.0
        for {set pass 0} {$pass < 6} {incr pass} {
            set vgs [dict get [table_device $context $kind $finger $length $finger $current \
                [expr {min(max($vgs, $bottom), $top)}] 0] vgs]
        }
        set reference_results($key) $vgs
    }
    return $reference_results($key)
}

# the VGS of the iref diode MREF, one 10 um finger of L = 1 um at the bias unit
proc luzag::size::reference_vgs {context} {
    variable bias_unit
    variable tail_length
    return [diode_vgs $context nmos 10 $tail_length $bias_unit]
}

# The current of a mirror's output finger over its reference's. The output sits at its own VDS with the
# reference's gate voltage, the reference diode's VGS plus the drop across its degeneration where it has
# one, and two Newton steps on the table's VGS give its current. A VDS outside the grid is read at the
# edge and moved on by gds / g1 of the edge, so that a drain far above the grid still counts.
proc luzag::size::mirror {context kind finger length current vds reference {resistance 0.0}} {
    lassign [luzag::tables::vds_range [dict get $context tables] $kind $finger $length] bottom top
    set read [expr {min(max($vds, $bottom), $top)}]
    set goal [expr {$reference + $current * $resistance}]
    set flowing $current
    for {set step 0} {$step < 2} {incr step} {
        set device [table_device $context $kind $finger $length $finger $flowing $read 0]
        set g1 [dict get $device g1]
        set vgs [expr {[dict get $device vgs] - [dict get $device gds] / $g1 * ($vds - $read)}]
        set miss [expr {$vgs + $flowing * $resistance - $goal}]
        set flowing [expr {max($flowing - $miss / (1.0 / $g1 + $resistance), 0.05 * $current)}]
    }
    return [expr {$flowing / $current}]
}

# The drawn bias at one point of the range at one corner: each stage's input and load tail and the factor
# of its fixed sources, and the current of every branch from vdd. Each mirror carries its finger ratio
# times its output's factor (mirror), with the tail nodes of the nominal cascade at the same point.
proc luzag::size::bias {candidate context ictrl nominal} {
    variable bias_unit
    variable pa_current
    variable pa_fingers
    variable map_length
    variable source_density
    variable degenerated_density
    variable degeneration_drop
    variable source_length
    set vdd [dict get $context vdd]
    set reference [reference_vgs $context]
    set stages [dict get $candidate stages]
    set results [dict get $nominal results]
    set degenerated [dict get [lindex $stages end] degenerated]

    # pb, and the fixed sources, each finger at the density of MPB's
    set density [expr {$degenerated ? $degenerated_density : $source_density}]
    set unit [expr {10.0 * $density}]
    set drop [expr {$degenerated ? $degeneration_drop : 0.0}]
    set vsg_pb [diode_vgs $context pmos 10 $source_length $unit]
    set pb [expr {$bias_unit * [mirror $context nmos 10 1.0 $bias_unit [expr {$vdd - $vsg_pb - $drop}] $reference]}]
    set branches [dict create iref 100e-6 ictrl $ictrl pb $pb]

    set actual {}
    set number 0
    foreach stage $stages result $results {
        incr number
        set input_tail [dict get $result input tail]
        set load_tail [dict get $result load tail]
        if {[dict get $stage kind] eq "fixed"} {
            set tail [dict get $stage tail]
            set input [expr {$tail * [mirror $context nmos 10 1.0 $bias_unit $input_tail $reference]}]
            set load [expr {$tail * [mirror $context nmos 10 1.0 $bias_unit $load_tail $reference]}]
        } else {
            lassign [map_currents $candidate $context $ictrl $input_tail $load_tail] input load map_branches
            set branches [dict merge $branches $map_branches]
        }

        # a fixed source finger against a finger of MPB, each under the same degeneration
        set vsd [expr {$vdd - [dict get $stage vocm] - $drop}]
        set factor [expr {$pb / $bias_unit * [mirror $context pmos 10 $source_length $unit $vsd $vsg_pb [expr {$drop / $unit}]]}]
        lappend actual [list $input $load $factor]
        dict set branches stage$number:tails [expr {$input + $load}]
        dict set branches stage$number:loop $bias_unit
        dict set branches stage$number:common_mode_reference $bias_unit
    }
    return [list $actual $branches]
}

# The first cut's bias at one end of the range, each branch from vdd through the mirrors as drawn there.
# MNA copies iref into the diode MPA, MPL doubles that into nl, MCS takes ictrl out of it, and the load
# tail MTL is k times what is left in MDL, so an error of the MNA copy comes back k times in the supply.
# k is the candidate's ratio where it has one and the first cut's 11 otherwise. The loop's tail MNT is
# taken at its ratio, since its drain is not modelled.
proc luzag::size::first_cut_branches {candidate context ictrl result} {
    variable bias_unit
    set ratio [expr {[dict exists $candidate ratio] ? [dict get $candidate ratio] : 11}]
    set vdd [dict get $context vdd]
    set reference [reference_vgs $context]
    set input_tail [dict get $result input tail]
    set load_tail [dict get $result load tail]
    set vsg [diode_vgs $context pmos 10 1.0 $bias_unit]
    set pa [expr {2 * $bias_unit * [mirror $context nmos 10 1.0 $bias_unit [expr {$vdd - $vsg}] $reference]}]
    set pb [expr {$bias_unit * [mirror $context nmos 10 1.0 $bias_unit [expr {$vdd - $vsg}] $reference]}]
    set nominal [expr {(4 * $bias_unit - $ictrl) / 4}]
    set nl [diode_vgs $context nmos 10 1.0 $nominal]
    set steered [expr {2 * $pa * [mirror $context pmos 10 1.0 $bias_unit [expr {$vdd - $nl}] $vsg]}]
    set copy 0.0
    set control 0.0
    if {$ictrl > 0} {
        set diode [diode_vgs $context nmos 10 1.0 [expr {$ictrl / 2}]]
        set copy [expr {$ictrl * [mirror $context nmos 10 1.0 [expr {$ictrl / 2}] $nl $diode]}]
        set control [expr {$ratio * $ictrl * [mirror $context nmos 10 1.0 [expr {$ictrl / 2}] $input_tail $diode]}]
    }
    set remainder [expr {max($steered - $copy, 1e-6)}]
    set diode [diode_vgs $context nmos 10 1.0 [expr {$remainder / 4}]]
    set load [expr {$ratio * $remainder * [mirror $context nmos 10 1.0 [expr {$remainder / 4}] $load_tail $diode]}]
    set offset [expr {[dict get $candidate offset] * [mirror $context nmos 10 1.0 $bias_unit $input_tail $reference]}]
    return [dict create iref 100e-6 ictrl $ictrl pa $pa steered_reference $steered pb $pb common_mode_reference $pb \
        loop [expr {2 * $bias_unit}] \
        stage1:tails [expr {$offset + $control + $load}]]
}

# The variable stage's tails at one control current from its map: the offset through the feed MPF and the
# diode MRO, the control copies of ictrl, and the steered reference MPL less the copy of ictrl into nl.
proc luzag::size::map_currents {candidate context ictrl input_tail load_tail} {
    variable bias_unit
    variable pa_current
    variable pa_fingers
    variable map_length
    set vdd [dict get $context vdd]
    set map [dict get $candidate map]
    set reference [reference_vgs $context]
    set unit [expr {$pa_current / $pa_fingers}]

    # pa, from iref
    set vsg [diode_vgs $context pmos 10 $map_length $unit]
    set pa [expr {$pa_current * [mirror $context nmos 10 1.0 $bias_unit [expr {$vdd - $vsg}] $reference]}]
    set scale [expr {$pa / $pa_current}]

    # half the steered reference into nl, less the copy of half of ictrl, over the two fingers of MDL
    set nominal [expr {([dict get $map reference] - $ictrl) / 2}]
    set nl [diode_vgs $context nmos 10 1.0 [expr {$nominal / 2}]]
    set steered [expr {[dict get $map reference] / 2 * $scale * [mirror $context pmos 10 $map_length $unit [expr {$vdd - $nl}] $vsg]}]
    set copy 0.0
    set control 0.0
    if {$ictrl > 0} {
        set diode [diode_vgs $context nmos 10 1.0 [expr {$ictrl / 2}]]
        set copy [expr {$ictrl / 2 * [mirror $context nmos 10 1.0 [expr {$ictrl / 2}] $nl $diode]}]
        set control [expr {[dict get $map span] * $ictrl * [mirror $context nmos 10 1.0 [expr {$ictrl / 2}] $input_tail $diode]}]
    }
    set remainder [expr {max($steered - $copy, 1e-6)}]
    set diode [diode_vgs $context nmos 10 1.0 [expr {$remainder / 2}]]
    set load [expr {2 * [dict get $map span] * $remainder * [mirror $context nmos 10 1.0 [expr {$remainder / 2}] $load_tail $diode]}]

    # offset through the feed and its 2 um diode
    set finger [expr {[dict get $map feed] / [dict get $map offset_reference]}]
    set node [diode_vgs $context nmos 2 1.0 $finger]
    set feed [expr {[dict get $map feed] * $scale * [mirror $context pmos 10 $map_length $unit [expr {$vdd - $node}] $vsg]}]
    set offset [expr {$feed * [dict get $map offset_fingers] / [dict get $map offset_reference] \
        * [mirror $context nmos 2 1.0 $finger $input_tail $node]}]
    return [list [expr {$offset + $control}] $load \
        [dict create pa $pa offset_feed $feed steered_reference $steered]]
}

# One stage at one corner and one x = I_in / (I_in + I_load), giving its gain, output conductance, node
# capacitance, input-referred noise, third-order series and the headroom of each device.
proc luzag::size::stage {stage context x {light 0}} {
    variable tail_density
    variable boltzmann
    set vdd [dict get $context vdd]
    if {[dict get $stage kind] eq "variable"} {
        set sum [dict get $stage sum]
        set input_current [expr {$x * $sum}]
        set load_current [expr {(1 - $x) * $sum}]
    } else {
        set input_current [dict get $stage tail]
        set load_current [dict get $stage tail]
        set sum [expr {2 * $input_current}]
    }

    # the tails and fixed sources that the drawn mirrors give, where the bias model has set them
    set source_factor 1.0
    if {[dict exists $stage actual]} {
        lassign [dict get $stage actual] input_current load_current source_factor
    }
    set output [dict get $stage vocm]

    # pairs
    set input [tailed $context 10 [dict get $stage input_length] [dict get $stage input_width] \
        [expr {$input_current / 2}] [dict get $stage vicm] $output 0]
    set load_width [dict get $stage load_width]
    set load [tailed $context [load_finger $load_width] [dict get $stage load_length] $load_width \
        [expr {$load_current / 2}] $output $output 1]

    # sources, each side's drawn part degenerated or not, and the trim beside it
    set side [expr {$sum / 2}]
    set split [source_split $side [dict get $stage degenerated] [trim_fingers $stage]]
    set resistance [dict get $split resistance]
    set fixed_current [expr {[dict get $split current] * $source_factor}]
    set vsd [expr {$vdd - $output - $fixed_current * $resistance}]
    set source [source_device $context [dict get $split width] $fixed_current $vsd]

    # The trim carries what the tails draw beyond the fixed source. A loop that would need less than a
    # microampere from it has lost hold of its output, which the authority check reports, and the trim is
    # read at that microampere.
    set trim_current [expr {($input_current + $load_current) / 2 - $fixed_current}]
    set trim [source_device $context [expr {10.0 * [dict get $split trim_fingers]}] [expr {max($trim_current, 1e-6)}] \
        [expr {$vdd - $output}]]
    set gm [dict get $source g1]
    set gds [dict get $source gds]
    set source_gds [expr {$gds / (1 + ($gm + $gds) * $resistance) + [dict get $trim gds]}]
    set four_kt [expr {4 * $boltzmann * (273.15 + [dict get $context temp])}]
    set source_noise [expr {[dict get $source sid] / (1 + $gm * $resistance) ** 2 + [dict get $trim sid]}]
    if {$resistance > 0} {
        set source_noise [expr {$source_noise + $four_kt / $resistance * ($gm * $resistance / (1 + $gm * $resistance)) ** 2}]
    }

    set conductance [expr {[dict get $load g1] + [dict get $load gds] + [dict get $input gds] + $source_gds}]
    set gain [expr {[dict get $input g1] / $conductance}]
    set capacitance [stage_capacitance $input $load $source $trim [sense_device $context $stage $output]]
    set noise [expr {2 * ([dict get $input sid] + [dict get $load sid] + $source_noise) / [dict get $input g1] ** 2}]
    if {$light} {
        return [dict create gain $gain conductance $conductance capacitance $capacitance noise $noise \
            input $input load $load source $source trim $trim source_margin [expr {$vsd - [vdsat $source]}] \
            load_current $load_current]
    }
    set series [luzag::cancel::cell_series [list $input $input] [list $load $load]]

    # headroom of the tails, the input pair and the sources, the load being a diode and always saturated
    set input_tail_max [expr {[dict exists $stage input_tail_max] ? [dict get $stage input_tail_max] : $sum}]
    set load_tail_max [expr {[dict exists $stage load_tail_max] ? [dict get $stage load_tail_max] : $sum}]
    lassign [tail_reading $context [expr {$input_tail_max / $tail_density}] $input_current [dict get $input tail]] \
        input_margin input_excess
    lassign [tail_reading $context [expr {$load_tail_max / $tail_density}] $load_current [dict get $load tail]] \
        load_margin load_excess
    set headroom [dict create input_tail $input_margin load_tail $load_margin \
        input_pair [expr {$output - [dict get $input tail] - [vdsat $input]}] \
        source [expr {$vsd - [vdsat $source]}] trim [expr {$vdd - $output - [vdsat $trim]}]]
    return [dict create gain $gain conductance $conductance capacitance $capacitance noise $noise \
        series $series headroom $headroom input $input load $load source $source trim $trim resistance $resistance \
        input_current $input_current load_current $load_current excess [expr {$input_excess + $load_excess}] \
        authority [expr {$trim_current / ([dict get $split trim_fingers] * $luzag::size::loop_balance)}]]
}

# A fixed stage does not move with x, so its last result at each corner and supply is kept. The stage is
# compared whole with the kept one, which is cheaper than hashing it as a key on every read.
proc luzag::size::fixed {stage context} {
    variable fixed_results
    set key [list [dict get $context tables] [dict get $context vdd]]
    if {![info exists fixed_results($key)] || [lindex $fixed_results($key) 0] ne $stage} {
        set fixed_results($key) [list $stage [stage $stage $context 0.5]]
    }
    return [lindex $fixed_results($key) 1]
}

# A source carries half the sum at a fixed VSD whatever x is, so each corner's last one is kept.
proc luzag::size::source_device {context width current vsd} {
    variable source_length
    variable source_results
    set key [list [dict get $context tables] [dict get $context vdd] $width $current $vsd]
    if {![info exists source_results($key)]} {
        set source_results($key) [table_device $context pmos 10 $source_length $width $current [expr {max($vsd, 0.3)}] 0]
    }
    return $source_results($key)
}

proc luzag::size::db {value} {
    return [expr {20.0 * log10(abs($value))}]
}

# The cascade at one corner and one x of its variable stage, giving gain, input noise in V^2/Hz, each stage's
# output pole, the series of the output in the input, and the headroom of every device.
proc luzag::size::cascade {candidate context x {light 0}} {
    set gain 1.0
    set noise 0.0
    set poles {}
    set series {1.0 0.0 0.0}
    set headroom {}
    set stages [dict get $candidate stages]
    set results [lmap stage $stages {
        if {[dict get $stage kind] eq "fixed"} {
            fixed $stage $context
        } else {
            stage $stage $context $x $light
        }
    }]
    foreach stage $stages result $results number [lrange {1 2 3 4} 0 [llength $stages]-1] next [lrange $results 1 end] {
        set noise [expr {$noise + [dict get $result noise] / $gain ** 2}]
        set gain [expr {$gain * [dict get $result gain]}]
        lappend poles [expr {[dict get $result conductance] / (2 * acos(-1) * [node_capacitance $result $next])}]
        if {$light} continue
        lassign $series a1 a2 a3
        lassign [dict get $result series] b1 b2 b3
        set series [list [expr {$b1 * $a1}] [expr {$b1 * $a2 + $b2 * $a1 ** 2}] \
            [expr {$b1 * $a3 + 2 * $b2 * $a1 * $a2 + $b3 * $a1 ** 3}]]
        dict for {name margin} [dict get $result headroom] {
            dict set headroom stage$number:$name $margin
        }
    }
    return [dict create gain $gain noise $noise poles $poles series $series headroom $headroom results $results]
}

# The -3 dB frequency of a chain of real poles. One or two poles have it in closed form, where
# (1 + f^2 / p1^2)(1 + f^2 / p2^2) = 2 is a quadratic in f^2. More are found by halving between the
# lowest pole and zero, 60 times.
proc luzag::size::bandwidth {poles} {
    if {[llength $poles] == 1} {
        return [expr {double([lindex $poles 0])}]
    }
    if {[llength $poles] == 2} {
        lassign $poles p1 p2
        set a [expr {double($p1) ** 2}]
        set b [expr {double($p2) ** 2}]
        return [expr {sqrt((-($a + $b) + sqrt(($a + $b) ** 2 + 4 * $a * $b)) / 2)}]
    }
    set low 0.0
    set high [tcl::mathfunc::min {*}$poles]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set magnitude 1.0
        foreach pole $poles {
            set magnitude [expr {$magnitude * (1 + ($middle / $pole) ** 2)}]
        }
        if {$magnitude < 2.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc luzag::size::x_at {candidate ictrl} {
    set low [dict get $candidate x_min]
    set high [dict get $candidate x_max]
    return [expr {$low + ($high - $low) * $ictrl / 100.0}]
}

# the supply current at one point of the range, the drawn branches and what each tail carries beyond them
proc luzag::size::supply {candidate point ictrl} {
    set total [tcl::mathop::+ {*}[dict values [branches $candidate $ictrl]]]
    foreach result [dict get $point results] {
        set total [expr {$total + [dict get $result excess]}]
    }
    return $total
}

proc luzag::size::first_cut_supply {candidate context point ictrl} {
    return [tcl::mathop::+ {*}[dict values [first_cut_branches $candidate $context $ictrl [lindex [dict get $point results] 0]]]]
}

proc luzag::size::drawn_bias {candidate} {
    return [expr {[dict exists $candidate mirrors] && [dict get $candidate mirrors]}]
}

# The cascade at one end of the range with its drawn bias: each stage's output common mode at its drawn
# reference's voltage at the corner, and then its tails and fixed sources as the mirrors give them at the
# tail nodes of that cascade. The answer is the cascade and the supply current. An x given with a control
# current between the ends places that point of the range.
proc luzag::size::drawn_cascade {candidate context ictrl {x ""}} {
    if {$x eq ""} {
        set x [expr {$ictrl > 0 ? [dict get $candidate x_max] : [dict get $candidate x_min]}]
    }
    set stages {}
    set input [dict get [lindex [dict get $candidate stages] 0] vicm]
    foreach stage [dict get $candidate stages] {
        dict set stage vicm $input
        dict set stage vocm [reference_voltage $context [dict get $stage reference_fingers]]
        set input [dict get $stage vocm]
        lappend stages $stage
    }
    dict set candidate stages $stages
    lassign [bias $candidate $context $ictrl [cascade $candidate $context $x]] actual branches
    dict set candidate stages [lmap stage $stages currents $actual {dict set stage actual $currents}]
    return [list [cascade $candidate $context $x] [tcl::mathop::+ {*}[dict values $branches]]]
}

# the voltage of a stage's common-mode reference, two stacked diodes of 2 um fingers at 50 uA
proc luzag::size::reference_voltage {context fingers} {
    variable reference_results
    set key [list [dict get $context tables] [dict get $context vdd] reference $fingers]
    if {![info exists reference_results($key)]} {
        set width [expr {2.0 * $fingers}]
        set bottom [tailed_diode $context $width 0.0]
        set reference_results($key) [expr {$bottom + [tailed_diode $context $width $bottom]}]
    }
    return $reference_results($key)
}

# The binding rows of one candidate at one corner, with noise over the given control points.
# HD3 of a cascade at the output peak of the hd row. The input is the peak over the cascade's gain, which
# holds every output conductance, and not over the first term of its series, which holds the loads alone
# and so reads the gain high and drives the cascade too gently.
proc luzag::size::output_hd3 {point} {
    variable output_peak
    set series [dict get $point series]
    set gain [dict get $point gain]
    if {[llength $series] != 3} {
        error "the cascade's series '$series' is not three coefficients"
    }
    foreach value [list {*}$series $gain] {
        if {![luzag::finite $value]} {
            error "the cascade's series '$series' or gain '$gain' holds '$value', which is not a number"
        }
    }
    if {$gain == 0} {
        error "a cascade of no gain has no input for the hd row"
    }
    return [lindex [luzag::cancel::harmonics $series [expr {$output_peak / abs($gain)}]] 1]
}

proc luzag::size::predict {candidate context points} {
    set top [cascade $candidate $context [dict get $candidate x_max]]
    set bottom [cascade $candidate $context [dict get $candidate x_min]]
    set supply [expr {max([supply $candidate $top 100e-6], [supply $candidate $bottom 0.0])}]
    if {[dict exists $candidate first_cut]} {
        set supply [expr {max([first_cut_supply $candidate $context $top 100e-6], [first_cut_supply $candidate $context $bottom 0.0])}]
    }

    # the drawn bias at both ends, where the candidate asks for it
    if {[drawn_bias $candidate]} {
        lassign [drawn_cascade $candidate $context 100e-6] top supply
        lassign [drawn_cascade $candidate $context 0.0] bottom bottom_supply
        set supply [expr {max($supply, $bottom_supply)}]
    }
    set hd3 [output_hd3 $top]
    set noise {}
    foreach ictrl $points {
        if {$ictrl == 0} {
            set point $bottom
        } elseif {$ictrl == 100} {
            set point $top
        } else {
            set point [cascade $candidate $context [x_at $candidate $ictrl] 1]
        }
        lappend noise [expr {1e9 * sqrt([dict get $point noise])}]
    }
    return [dict create max_gain_db [db [dict get $top gain]] min_gain_db [db [dict get $bottom gain]] \
        bw_mhz [expr {1e-6 * [bandwidth [dict get $top poles]]}] hd3_dbc [luzag::cancel::dbc $hd3] \
        vn_max_nv [tcl::mathfunc::max {*}$noise] vn_points $noise \
        idd_max_ma [expr {1e3 * $supply}] \
        bottom $bottom top $top]
}

# Secant steps on a function of one variable from two starting points, kept between two bounds, until
# the function is within a tolerance of zero, at most 20 steps. The function is a command prefix called
# with the variable, and its value at the first point may be given where the caller has it. The answer is
# the last variable and the function there.
proc luzag::size::secant {function z0 z1 low high tolerance {f0 ""}} {
    set z1 [expr {min(max($z1, $low), $high)}]
    if {$f0 eq ""} {
        set z0 [expr {min(max($z0, $low), $high)}]
        set f0 [{*}$function $z0]
    }
    for {set step 0} {$step < 20} {incr step} {
        set f1 [{*}$function $z1]
        if {abs($f1) < $tolerance || $f1 == $f0} {
            break
        }
        set z2 [expr {min(max($z1 - $f1 * ($z1 - $z0) / ($f1 - $f0), $low), $high)}]
        set z0 $z1
        set f0 $f1
        set z1 $z2
    }
    return [list $z1 $f1]
}

# the gain of the cascade in dB less a target at x = 1 / (1 + exp(-z))
proc luzag::size::gain_miss {candidate context target z} {
    return [expr {[db [dict get [cascade $candidate $context [expr {1 / (1 + exp(-$z))}] 1] gain]] - $target}]
}

# The x at which the cascade's gain at one corner meets a target in dB, by secant steps on the log of
# x / (1 - x), in which the gain in dB is nearly a straight line, kept between x of 0.002 and 0.95. Gain
# rises with x.
proc luzag::size::solve_x {candidate context target {guess 0.2}} {
    set z0 [expr {log($guess / (1 - $guess))}]
    set f0 [gain_miss $candidate $context $target $z0]
    lassign [secant [list gain_miss $candidate $context $target] $z0 [expr {$z0 + ($f0 > 0 ? -0.3 : 0.3)}] \
        [expr {log(0.002 / 0.998)}] [expr {log(0.95 / 0.05)}] 1e-4 $f0] z miss
    if {abs($miss) >= 1e-3} {
        error "no x between 0.002 and 0.95 gives a gain of [format %.2f $target] dB at [dict get $context corner]"
    }
    return [expr {1 / (1 + exp(-$z))}]
}

# The x at which the worst corner's gain meets a target. It is solved at tt, then the tt target moved by the
# worst corner's distance from tt, twice. The worst is the least gain for the top of the range and the
# greatest for the bottom.
proc luzag::size::solve_worst {candidate contexts target sense {guess 0.2}} {
    set tt [lindex $contexts 0]
    set goal $target
    set x [solve_x $candidate $tt $goal $guess]
    for {set pass 0} {$pass < 2} {incr pass} {
        set gains [list $goal {*}[lmap context [lrange $contexts 1 end] {db [dict get [cascade $candidate $context $x 1] gain]}]]
        set worst [expr {$sense eq "least" ? [tcl::mathfunc::min {*}$gains] : [tcl::mathfunc::max {*}$gains]}]
        set goal [expr {$goal + $target - $worst}]
        set x [solve_x $candidate $tt $goal $x]
    }
    return $x
}

# the tail widths follow the largest current each tail carries over the range
proc luzag::size::with_tails {candidate} {
    set stages {}
    foreach stage [dict get $candidate stages] {
        if {[dict get $stage kind] eq "variable"} {
            dict set stage input_tail_max [expr {[dict get $stage sum] * [dict get $candidate x_max]}]
            dict set stage load_tail_max [expr {[dict get $stage sum] * (1 - [dict get $candidate x_min])}]
        } else {
            dict set stage input_tail_max [dict get $stage tail]
            dict set stage load_tail_max [dict get $stage tail]
        }
        lappend stages $stage
    }
    dict set candidate stages $stages
    return $candidate
}

# the first stage's gain in dB less a target with its load width exp(z)
proc luzag::size::first_miss {first context target z} {
    dict set first load_width [expr {exp($z)}]
    return [expr {[db [dict get [stage $first $context 0.5 1] gain]] - $target}]
}

# The first stage's load width for a gain at tt, by secant steps on the log of the width, in which the gain
# in dB is nearly a straight line, kept between one 2 um finger and the input width
proc luzag::size::first_load {first context gain} {
    variable load_results
    set key [list [dict get $context tables] $first $gain]
    if {![info exists load_results($key)]} {
        set z0 [expr {log([dict get $first input_width] / $gain ** 2)}]
        lassign [secant [list first_miss $first $context [db $gain]] $z0 [expr {$z0 + 0.3}] \
            [expr {log(2.0)}] [expr {log([dict get $first input_width])}] 1e-3] z
        set load_results($key) [expr {exp($z)}]
    }
    return $load_results($key)
}

# the model's kept answers, cleared so that a timed prediction starts cold
proc luzag::size::forget {} {
    variable sources
    variable fixed_results
    variable source_results
    variable reference_results
    variable load_results
    variable guesses
    array unset sources
    array unset fixed_results
    array unset source_results
    array unset reference_results
    array unset load_results
    array unset guesses
}
