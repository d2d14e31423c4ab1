package require fileutil

namespace eval luzag::size {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # binding rows of signoff/vga.limits.toml that the sizing step predicts
    variable rows {
        max_gain_db {min 12}
        min_gain_db {max -3}
        bw_mhz {min 250}
        hd3_dbc {max -40}
        vn_max_nv {max 8}
        idd_max_ma {max 5}
    }

    # the gain targets that the control map is solved for at the worst corner, inside the rows
    variable max_gain_target 12.6
    variable min_gain_target -3.4

    variable input_common_mode 1.65
    variable load_capacitance 0.3e-12
    variable output_peak 0.25
    variable control_points {0 10 20 30 40 50 60 70 80 90 100}

    # Tails and plain sources run at the first cut's 5 uA per um at L = 1 um. A degenerated source drops
    # 0.5 V across its rppd at its full current and runs at half the density, so that it keeps some VDS
    # above its overdrive at ss, 85 C and 3.0 V with the output common mode at 2.0 V.
    variable tail_density 5e-6
    variable tail_length 1.0
    variable source_density 5e-6
    variable degenerated_density 2.5e-6
    variable source_length 1.0
    variable degeneration_drop 0.5

    # Supply current besides the tails. The first cut draws 0.85 mA over its 2.25 mA of tails (iref,
    # ictrl, the bias branches and the common-mode loop), and a fixed stage's own loop and bias are
    # allowed 0.3 mA, a figure not yet drawn or simulated.
    variable variable_overhead 0.85e-3
    variable fixed_overhead 0.3e-3

    # Output node capacitance is the load's cgg plus this share of the input pair's and source's cgg,
    # standing in for drain junctions. It gives the first cut's node 0.235 pF of devices at tt, against
    # the 0.21 pF that its simulated bandwidth gives (doc/vga.rst).
    variable drain_share 0.25

    # the corner and supply of the headroom check
    variable headroom_corner ss_hot
    variable headroom_vdd 3.0

    # counted search of grid points, then refinement steps of each variable
    variable refine_steps 2
    variable refine_factor 1.15

    variable boltzmann 1.380649e-23

    # answers kept between reads: the fixed stages and sources at each corner, and the last source
    # voltage of each placed device, where the next placement starts
    variable fixed_results
    variable source_results
    variable sources

    # the project's benches the reference and the top candidate run on
    variable benches {gain bw op cmfb noise hd}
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
    lassign $values vgs g1 gds sid cgg g2 g3 vt
    return [dict create vgs $vgs vds $vds vsb $vsb length $length finger $finger width $width id $current \
        g1 $g1 gds $gds sid $sid cgg $cgg g2 $g2 g3 $g3 vt $vt]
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

# a tail's headroom, which is its VDS less its saturation voltage at its current in its drawn width
proc luzag::size::tail_margin {context width current vds} {
    variable tail_length
    set device [table_device $context nmos 10 $tail_length [drawn $width 10] $current [expr {max($vds, 0.3)}] 0]
    return [expr {$vds - [vdsat $device]}]
}

# a width as whole fingers of one finger width, at least one finger
proc luzag::size::drawn {width finger} {
    return [expr {$finger * [fingers $width $finger]}]
}

# The finger width a load of a given width is drawn in, 2 um below 10 um and 5 um above, so that a load
# keeps at least two fingers where it can and the tables hold its finger.
proc luzag::size::load_finger {width} {
    return [expr {$width < 10 ? 2 : 5}]
}

# One stage at one corner and one x = I_in / (I_in + I_load), giving its gain, output conductance, node
# capacitance, input-referred noise, third-order series and the headroom of each device.
proc luzag::size::stage {stage context x {light 0}} {
    variable tail_density
    variable source_density
    variable degenerated_density
    variable source_length
    variable degeneration_drop
    variable drain_share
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
    set output [dict get $stage vocm]

    # pairs
    set input [tailed $context 10 [dict get $stage input_length] [dict get $stage input_width] \
        [expr {$input_current / 2}] [dict get $stage vicm] $output 0]
    set load_width [dict get $stage load_width]
    set load [tailed $context [load_finger $load_width] [dict get $stage load_length] $load_width \
        [expr {$load_current / 2}] $output $output 1]

    # sources, each carrying half the sum, degenerated or not
    set side [expr {$sum / 2}]
    if {[dict get $stage degenerated]} {
        set resistance [expr {$degeneration_drop / $side}]
        set source_width [drawn [expr {$side / $degenerated_density}] 10]
    } else {
        set resistance 0.0
        set source_width [drawn [expr {$side / $source_density}] 10]
    }
    set vsd [expr {$vdd - $output - $side * $resistance}]
    set source [source_device $context $source_width $side $vsd]
    set gm [dict get $source g1]
    set gds [dict get $source gds]
    set source_gds [expr {$gds / (1 + ($gm + $gds) * $resistance)}]
    set four_kt [expr {4 * $boltzmann * (273.15 + [dict get $context temp])}]
    set source_noise [expr {[dict get $source sid] / (1 + $gm * $resistance) ** 2}]
    if {$resistance > 0} {
        set source_noise [expr {$source_noise + $four_kt / $resistance * ($gm * $resistance / (1 + $gm * $resistance)) ** 2}]
    }

    set conductance [expr {[dict get $load g1] + [dict get $load gds] + [dict get $input gds] + $source_gds}]
    set gain [expr {[dict get $input g1] / $conductance}]
    set capacitance [expr {[dict get $load cgg] + $drain_share * ([dict get $input cgg] + [dict get $source cgg])}]
    set noise [expr {2 * ([dict get $input sid] + [dict get $load sid] + $source_noise) / [dict get $input g1] ** 2}]
    if {$light} {
        return [dict create gain $gain conductance $conductance capacitance $capacitance noise $noise \
            input $input load $load source $source]
    }
    set series [luzag::cancel::cell_series [list $input $input] [list $load $load]]

    # headroom of the tails, the input pair and the sources, the load being a diode and always saturated
    set input_tail_max [expr {[dict exists $stage input_tail_max] ? [dict get $stage input_tail_max] : $sum}]
    set load_tail_max [expr {[dict exists $stage load_tail_max] ? [dict get $stage load_tail_max] : $sum}]
    set headroom [dict create \
        input_tail [tail_margin $context [expr {$input_tail_max / $tail_density}] $input_current [dict get $input tail]] \
        load_tail [tail_margin $context [expr {$load_tail_max / $tail_density}] $load_current [dict get $load tail]] \
        input_pair [expr {$output - [dict get $input tail] - [vdsat $input]}] \
        source [expr {$vsd - [vdsat $source]}]]
    return [dict create gain $gain conductance $conductance capacitance $capacitance noise $noise \
        series $series headroom $headroom input $input load $load source $source resistance $resistance \
        input_current $input_current load_current $load_current]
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
    variable load_capacitance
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
        set node [dict get $result capacitance]
        if {$next eq ""} {
            set node [expr {$node + $load_capacitance}]
        } else {
            set node [expr {$node + [dict get $next input cgg]}]
        }
        lappend poles [expr {[dict get $result conductance] / (2 * acos(-1) * $node)}]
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

proc luzag::size::supply {candidate} {
    variable variable_overhead
    variable fixed_overhead
    set total 0.0
    foreach stage [dict get $candidate stages] {
        if {[dict get $stage kind] eq "variable"} {
            set total [expr {$total + [dict get $stage sum] + $variable_overhead}]
        } else {
            set total [expr {$total + 2 * [dict get $stage tail] + $fixed_overhead}]
        }
    }
    return $total
}

# The binding rows of one candidate at one corner, with noise over the given control points.
proc luzag::size::predict {candidate context points} {
    variable output_peak
    set top [cascade $candidate $context [dict get $candidate x_max]]
    set bottom [cascade $candidate $context [dict get $candidate x_min] 1]
    lassign [dict get $top series] c1 c2 c3
    set amplitude [expr {$output_peak / abs($c1)}]
    set hd3 [lindex [luzag::cancel::harmonics [dict get $top series] $amplitude] 1]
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
        vn_max_nv [tcl::mathfunc::max {*}$noise] vn_points $noise idd_max_ma [expr {1e3 * [supply $candidate]}] \
        bottom $bottom top $top]
}

# a row's margin as a fraction of its limit in linear terms, so that rows of different units compare
proc luzag::size::margin {row value} {
    switch -- $row {
        max_gain_db { return [expr {10 ** (($value - 12) / 20.0) - 1}] }
        min_gain_db { return [expr {10 ** ((-3 - $value) / 20.0) - 1}] }
        bw_mhz { return [expr {$value / 250.0 - 1}] }
        hd3_dbc { return [expr {10 ** ((-40 - $value) / 20.0) - 1}] }
        vn_max_nv { return [expr {8.0 / $value - 1}] }
        idd_max_ma { return [expr {5.0 / $value - 1}] }
        default { error "unknown row '$row'" }
    }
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

# The worst corner of each row, the headroom at ss, 85 C and 3.0 V at both ends of the range, and the
# score, the least margin over rows and corners. A candidate that breaks headroom or draws over 5 mA at
# any corner is infeasible whatever its score.
proc luzag::size::evaluate {candidate contexts headroom_context points} {
    variable rows
    set figures {}
    foreach context $contexts {
        set corner [dict get $context corner]
        if {[catch {predict $candidate $context $points} prediction]} {
            return [dict create feasible 0 score -inf reason "no prediction at $corner: $prediction" worst {} headroom {}]
        }
        dict set figures $corner $prediction
    }
    set worst {}
    set score inf
    dict for {row limit} $rows {
        set values [dict map {corner prediction} $figures {dict get $prediction $row}]
        set sense [expr {[dict exists $limit min] ? "least" : "greatest"}]
        set pick [luzag::characterise::worst $values $sense]
        dict set worst $row $pick
        set score [expr {min($score, [margin $row [lindex $pick 1]])}]
    }
    set headroom {}
    foreach end {x_min x_max} {
        if {[catch {cascade $candidate $headroom_context [dict get $candidate $end]} result]} {
            return [dict create feasible 0 score -inf reason "no operating point at ss, 85 C and 3.0 V: $result" \
                worst $worst headroom {} figures $figures]
        }
        dict for {device value} [dict get $result headroom] {
            dict set headroom $end:$device $value
        }
    }
    set least [tcl::mathfunc::min {*}[dict values $headroom]]
    set reason [judge $worst $headroom]
    return [dict create feasible [expr {$reason eq ""}] score $score reason $reason worst $worst \
        headroom $headroom least_headroom $least figures $figures]
}

# Why a candidate may not be picked, or nothing. A device out of saturation at ss, 85 C and 3.0 V, or a
# supply current over the row at its worst corner, rules it out whatever its other figures.
proc luzag::size::judge {worst headroom} {
    variable rows
    set devices [lsort -real -index 1 [lmap {device value} $headroom {list $device $value}]]
    lassign [lindex $devices 0] device least
    if {$least < 0} {
        return "$device is [format %.3f $least] V out of saturation at ss, 85 C and 3.0 V"
    }
    lassign [dict get $worst idd_max_ma] corner current
    if {$current > [dict get $rows idd_max_ma max]} {
        return "it draws [format %.3f $current] mA at $corner"
    }
    return ""
}

# the better of two evaluated candidates, a feasible one over an infeasible one, then the larger score
proc luzag::size::better {first second} {
    set a [dict get $first evaluation]
    set b [dict get $second evaluation]
    if {[dict get $a feasible] != [dict get $b feasible]} {
        return [expr {[dict get $a feasible] ? $first : $second}]
    }
    return [expr {[dict get $b score] > [dict get $a score] ? $second : $first}]
}

# the first cut with its offset raised so that the minimum gain sits near the target at tt
# The first cut's bias gives an input tail of the offset plus 11 ictrl and a load tail of
# 11 (200 uA - ictrl), so the offset alone moves the minimum gain. It is solved with the sum and the top
# of the map following it, three times.
proc luzag::size::reference {contexts} {
    variable min_gain_target
    variable input_common_mode
    set offset 50e-6
    for {set pass 0} {$pass < 3} {incr pass} {
        set sum [expr {2.2e-3 + $offset}]
        set stage [dict create kind variable input_length 0.45 input_width 200 load_length 0.45 load_width 6 \
            sum $sum vicm $input_common_mode vocm 2.35 degenerated 0]
        set candidate [dict create name reference family "one stage, first cut" stages [list $stage] \
            x_min [expr {$offset / $sum}] x_max [expr {($offset + 1.1e-3) / $sum}]]
        set x [solve_worst $candidate $contexts $min_gain_target greatest [dict get $candidate x_min]]
        set offset [expr {2.2e-3 * $x / (1 - $x)}]
    }
    dict set candidate offset $offset
    return [with_tails $candidate]
}

proc luzag::size::device_rows {devices} {
    set lines {}
    foreach {name kind drain gate source bulk finger length fingers} $devices {
        lappend lines [format "    %-5s %-4s %-5s %-5s %-5s %-4s %-6s %-5s %s" $name $kind $drain $gate $source $bulk \
            $finger $length $fingers]
    }
    return $lines
}

# The first cut's sizing file with the offset device MTI0 widened to carry the reference's offset, and the
# load pair's 6 um redrawn from two 3 um fingers into three of 2 um, a width the tables hold
proc luzag::size::write_reference {candidate sizes path} {
    set cell [luzag::netlist::read_sizes $sizes]
    set devices {}
    foreach {name kind drain gate source bulk finger length fingers} [dict get $cell devices] {
        if {$name eq "MTI0"} {
            set finger [format %.3g [expr {10.0 * [dict get $candidate offset] / 50e-6}]]
            set fingers 1
        }
        if {$name in {ML1 ML2}} {
            set fingers [fingers [expr {$finger * $fingers}] 2.0]
            set finger 2
        }
        lappend devices $name $kind $drain $gate $source $bulk $finger $length $fingers
    }
    set lines [list "# generated by luzag size from [file tail $sizes]: the first cut with the input-tail offset MTI0 at\
        [format %.1f [expr {1e6 * [dict get $candidate offset]}]] uA and the load pair in 2 um fingers; edit the generator, not this file" \
        "# name kind drain gate source bulk finger_width length fingers" "" \
        "set vga_ports {[join [dict get $cell ports]]}" "" "set vga_devices \{" {*}[device_rows $devices] "\}"]
    fileutil::writeFile $path [join $lines \n]\n
}

# The width of two stacked diodes of L = 1 um at 50 uA in 2 um fingers whose top reaches a target voltage
# at tt, found by halving over the log of the width, 20 times, and drawn in whole fingers
proc luzag::size::reference_width {context target} {
    set low [expr {log(2.0)}]
    set high [expr {log(200.0)}]
    for {set step 0} {$step < 20} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set width [expr {exp($middle)}]
        set bottom [tailed_diode $context $width 0.0]
        set top [tailed_diode $context $width $bottom]
        if {$bottom + $top > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [fingers [expr {exp(($low + $high) / 2)}] 2.0]
}

# the VGS of a diode of L = 1 um at 50 uA in 2 um fingers with its source at a given voltage
proc luzag::size::tailed_diode {context width source} {
    lassign [luzag::tables::vds_range [dict get $context tables] nmos 2 1.0] bottom top
    set vgs 1.0
    for {set pass 0} {$pass < 8} {incr pass} {
        set vds [expr {min(max($vgs, $bottom), $top)}]
        set vgs [dict get [table_device $context nmos 2 1.0 $width 50e-6 $vds $source] vgs]
    }
    return $vgs
}

proc luzag::size::fingers {width finger} {
    return [expr {max(1, int(round($width / $finger)))}]
}

# an rppd of 1 um width for a resistance, from 258 ohm a square and 55 ohm of heads at typ
proc luzag::size::resistor {name plus minus resistance} {
    return [list $name rppd $plus $minus vss vss 1 [format %.3g [expr {max(($resistance - 55.0) / 258.4, 0.5)}]] 1]
}

# A PMOS source fed from pb, degenerated by an rppd where the candidate's sources are, and its resistor.
# Every device on pb drops the same voltage across its resistor, so each carries its share by width.
proc luzag::size::source_rows {name drain current degenerated} {
    variable source_density
    variable degenerated_density
    variable source_length
    variable degeneration_drop
    set density [expr {$degenerated ? $degenerated_density : $source_density}]
    # Whole fingers are rounded down. Rounded to the nearest, the first stage of the first attempt's top
    # candidate carried 437 uA in its fixed sources against 450 uA of tails, and the common-mode loop,
    # whose trim sources then carry their least current, lost hold of the output (2.39 V at tt against
    # its 1.87 V reference).
    set count [expr {max(1, int(floor($current / $density / 10.0 + 1e-9)))}]
    if {!$degenerated} {
        return [list $name pmos $drain pb vdd vdd 10 $source_length $count]
    }
    set node [string tolower $name]s
    return [concat [list $name pmos $drain pb $node vdd 10 $source_length $count] \
        [resistor R$name vdd $node [expr {$degeneration_drop / ($count * 10.0 * $density)}]]]
}

# The common-mode loop of a stage as the first cut draws it: the reference pair against the sense pair
# on a tail of 100 uA, two PMOS diodes, and the trim sources on the outputs.
proc luzag::size::loop_rows {prefix node plus minus reference trim} {
    set tail ${node}ncs
    set control ${node}pcm
    set sense ${node}ncx
    return [list \
        ${prefix}NT nmos $tail iref vss vss 10 1 2 \
        ${prefix}C1 nmos $control $reference $tail vss 2 2 1 \
        ${prefix}C2 nmos $control $reference $tail vss 2 2 1 \
        ${prefix}C3 nmos $sense $plus $tail vss 2 2 1 \
        ${prefix}C4 nmos $sense $minus $tail vss 2 2 1 \
        ${prefix}PD pmos $control $control vdd vdd 10 1 1 \
        ${prefix}PX pmos $sense $sense vdd vdd 10 1 1 \
        ${prefix}PT1 pmos $plus $control vdd vdd 10 1 $trim \
        ${prefix}PT2 pmos $minus $control vdd vdd 10 1 $trim]
}

# The whole block of a two-stage candidate: bias from iref, the fixed first stage with its own loop and
# reference, and the variable stage drawn as the first cut with its map, sources and loop. Stage two
# keeps the first cut's names, so that the op bench's tail copies find their nodes.
proc luzag::size::block_rows {candidate context} {
    variable tail_density
    variable degenerated_density
    variable source_density
    lassign [dict get $candidate stages] first second
    set degenerated [dict get $second degenerated]
    set rows [list MREF nmos iref iref vss vss 10 1 2]

    # bias of the sources, 50 uA into pb
    lappend rows MNB nmos pb iref vss vss 10 1 1
    set density [expr {$degenerated ? $degenerated_density : $source_density}]
    lappend rows {*}[lreplace [source_rows MPB pb 50e-6 $degenerated] 2 3 pb pb]

    # first stage
    set load [dict get $first load_width]
    set finger [load_finger $load]
    set count [fingers $load $finger]
    set tail [fingers [expr {[dict get $first tail] / 50e-6}] 1.0]
    lappend rows \
        S1I1 nmos m1n inp s1tin vss 10 0.45 [fingers [dict get $first input_width] 10.0] \
        S1I2 nmos m1p inn s1tin vss 10 0.45 [fingers [dict get $first input_width] 10.0] \
        S1L1 nmos m1p m1p s1tld vss $finger 0.45 $count \
        S1L2 nmos m1n m1n s1tld vss $finger 0.45 $count \
        S1TI nmos s1tin iref vss vss 10 1 $tail \
        S1TL nmos s1tld iref vss vss 10 1 $tail
    lappend rows {*}[source_rows S1P1 m1p [expr {0.9 * [dict get $first tail]}] $degenerated]
    lappend rows {*}[source_rows S1P2 m1n [expr {0.9 * [dict get $first tail]}] $degenerated]
    lappend rows {*}[loop_rows S1 s1 m1p m1n vcmr1 1]
    lappend rows {*}[source_rows S1PV vcmr1 50e-6 $degenerated]
    set count [reference_width $context [dict get $first vocm]]
    lappend rows S1V1 nmos vcmr1 vcmr1 s1nv vss 2 1 $count S1V2 nmos s1nv s1nv vss vss 2 1 $count

    # second stage and its map: input tail offset + k ictrl, load tail k (I_r - ictrl)
    set sum [dict get $second sum]
    set x_min [dict get $candidate x_min]
    set x_max [dict get $candidate x_max]
    set span [expr {$sum * ($x_max - $x_min) / 100e-6}]
    set control [fingers [expr {2 * $span}] 1.0]
    set steered [fingers [expr {4 * $span}] 1.0]
    set reference [expr {$sum * (1 - $x_min) / $span}]
    set load [dict get $second load_width]
    set finger [load_finger $load]
    set count [fingers $load $finger]
    set input [fingers [dict get $second input_width] 10.0]
    lappend rows \
        MI1 nmos outn m1p tin vss 10 0.45 $input \
        MI2 nmos outp m1n tin vss 10 0.45 $input \
        ML1 nmos outp outp tld vss $finger [dict get $second load_length] $count \
        ML2 nmos outn outn tld vss $finger [dict get $second load_length] $count \
        MTI0 nmos tin iref vss vss [format %.3g [expr {10.0 * $sum * $x_min / 50e-6}]] 1 1 \
        MCD nmos ictrl ictrl vss vss 10 1 2 \
        MTC nmos tin ictrl vss vss 10 1 $control \
        MCS nmos nl ictrl vss vss 10 1 2 \
        MNA nmos pa iref vss vss 10 1 2 \
        MPA pmos pa pa vdd vdd 10 1 2 \
        MPL pmos nl pa vdd vdd [format %.3g [expr {10.0 * $reference / 100e-6}]] 1 2 \
        MDL nmos nl nl vss vss 10 1 4 \
        MTL nmos tld nl vss vss 10 1 $steered
    lappend rows {*}[source_rows MP1 outp [expr {0.9 * $sum / 2}] $degenerated]
    lappend rows {*}[source_rows MP2 outn [expr {0.9 * $sum / 2}] $degenerated]
    lappend rows {*}[loop_rows M "" outp outn vcmr [fingers [expr {0.1 * $sum / 2 / 50e-6}] 1.0]]
    lappend rows {*}[source_rows MPV vcmr 50e-6 $degenerated]
    set count [reference_width $context [dict get $second vocm]]
    lappend rows MV1 nmos vcmr vcmr nv vss 2 1 $count MV2 nmos nv nv vss vss 2 1 $count
    return $rows
}

proc luzag::size::write_cascade {candidate context path} {
    set rows [block_rows $candidate $context]
    set lines [list "# generated by luzag size from its model: candidate [dict get $candidate name]; edit the generator,\
        not this file" "# name kind drain gate source bulk finger_width length fingers" "" \
        "set vga_ports {inp inn outp outn ictrl iref vdd vss}" "" "set vga_devices \{" {*}[device_rows $rows] "\}"]
    fileutil::writeFile $path [join $lines \n]\n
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
    set z0 [expr {log([dict get $first input_width] / $gain ** 2)}]
    lassign [secant [list first_miss $first $context [db $gain]] $z0 [expr {$z0 + 0.3}] \
        [expr {log(2.0)}] [expr {log([dict get $first input_width])}] 1e-3] z
    return [expr {exp($z)}]
}

# A fixed first stage of gain G1 at tt ahead of one variable stage, and the control map solved for both
# gain targets at the worst corners.
proc luzag::size::two_stage {contexts g1 degenerated load_length parameters} {
    variable max_gain_target
    variable min_gain_target
    variable input_common_mode
    dict with parameters {}
    set tt [lindex $contexts 0]
    set input1 [drawn $input1 10]
    set input2 [drawn $input2 10]
    set first [dict create kind fixed input_length 0.45 input_width $input1 load_length 0.45 load_width $input1 \
        tail $tail1 vicm $input_common_mode vocm 1.85 degenerated $degenerated]
    set width [first_load $first $tt $g1]
    dict set first load_width [drawn $width [load_finger $width]]
    set load2 [drawn $load2 [load_finger $load2]]
    set second [dict create kind variable input_length 0.45 input_width $input2 load_length $load_length \
        load_width $load2 sum $sum2 vicm 1.85 vocm $output2 degenerated $degenerated]
    set name [format "g%d_%s_l%s_s%.2f_w%g" $g1 [expr {$degenerated ? "rppd" : "plain"}] $load_length \
        [expr {1e3 * $sum2}] $load2]
    set candidate [dict create name $name \
        family "fixed first stage of gain $g1, [expr {$degenerated ? "rppd sources" : "plain sources"}], load L $load_length um" \
        stages [list $first $second] x_min 0.05 x_max 0.5 parameters $parameters]
    dict set candidate x_max [solve_worst $candidate $contexts $max_gain_target least 0.5]
    dict set candidate x_min [solve_worst $candidate $contexts $min_gain_target greatest 0.05]
    return [with_tails $candidate]
}

# The candidates of one family over the counted grid of its parameters, each built at tt and evaluated.
proc luzag::size::grid_family {contexts headroom g1 degenerated load_length points} {
    set output [expr {$degenerated ? 2.0 : 2.3}]
    set best {}
    foreach sum2 {1.6e-3 2.4e-3} {
        foreach load2 [list [expr {9 * $load_length / 0.45}] [expr {18 * $load_length / 0.45}]] {
            set parameters [dict create input1 40 tail1 0.4e-3 input2 40 sum2 $sum2 load2 [format %.3g $load2] output2 $output]
            set candidate [evaluated [build $contexts $g1 $degenerated $load_length $parameters] $contexts $headroom $points]
            set best [expr {$best eq {} ? $candidate : [better $best $candidate]}]
        }
    }
    return $best
}

# a candidate that cannot be built at tt stays in the search as infeasible, with the reason
proc luzag::size::build {contexts g1 degenerated load_length parameters} {
    if {[catch {two_stage $contexts $g1 $degenerated $load_length $parameters} candidate]} {
        set candidate [dict create name [format "g%d_%s_l%s_unbuilt" $g1 [expr {$degenerated ? "rppd" : "plain"}] $load_length] \
            family "fixed first stage of gain $g1" stages {} x_min 0 x_max 0 parameters $parameters \
            failed "not built at tt: $candidate"]
    }
    dict set candidate key [list $g1 $degenerated $load_length]
    return $candidate
}

proc luzag::size::evaluated {candidate contexts headroom points} {
    if {[dict exists $candidate failed]} {
        dict set candidate evaluation [dict create feasible 0 score -inf reason [dict get $candidate failed] worst {} headroom {}]
    } else {
        dict set candidate evaluation [evaluate $candidate $contexts $headroom $points]
    }
    return $candidate
}

# Counted refinement of one candidate. Each parameter in turn is raised and lowered by a factor, and a
# change is kept where it gives the better candidate.
proc luzag::size::refine {candidate contexts headroom points} {
    variable refine_steps
    variable refine_factor
    lassign [dict get $candidate key] g1 degenerated load_length
    for {set step 0} {$step < $refine_steps} {incr step} {
        foreach name {sum2 load2 tail1 input2} {
            foreach factor [list $refine_factor [expr {1.0 / $refine_factor}]] {
                set parameters [dict get $candidate parameters]
                dict set parameters $name [format %.4g [expr {[dict get $parameters $name] * $factor}]]
                set trial [evaluated [build $contexts $g1 $degenerated $load_length $parameters] $contexts $headroom $points]
                set candidate [better $candidate $trial]
            }
        }
    }
    return $candidate
}

# the kernel that luzag kernels picked. Only cores of constant ISigma are built by luzag size.
proc luzag::size::kernel {path} {
    if {![file isfile $path]} {
        error "the kernel choice $path is missing; run luzag kernels first"
    }
    set picked {}
    foreach line [lrange [split [string trim [fileutil::cat $path]] \n] 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != 7} {
            error "the kernel choice $path has a line of [llength $fields] fields: '$line'"
        }
        if {[lindex $fields 2] eq "picked"} {
            lappend picked [lindex $fields 0]
        }
    }
    if {[llength $picked] != 1} {
        error "the kernel choice $path names [llength $picked] picked kernels, not one"
    }
    set picked [lindex $picked 0]
    if {$picked ne "constant_isigma"} {
        error "luzag size has no core for kernel $picked (it builds constant_isigma cores only)"
    }
    return $picked
}

proc luzag::size::families {} {
    set answer {}
    foreach g1 {2 3 4} {
        foreach degenerated {0 1} {
            foreach load_length {0.45 1.0} {
                lappend answer [list $g1 $degenerated $load_length]
            }
        }
    }
    return $answer
}

# candidates in rank order, feasible before infeasible, then by score, the family order breaking ties
proc luzag::size::rank {candidates} {
    set indexed {}
    set position 0
    foreach candidate $candidates {
        set evaluation [dict get $candidate evaluation]
        lappend indexed [list [expr {[dict get $evaluation feasible] ? 0 : 1}] [dict get $evaluation score] $position $candidate]
        incr position
    }
    set sorted [lsort -integer -index 2 $indexed]
    set sorted [lsort -real -decreasing -index 1 $sorted]
    set sorted [lsort -integer -index 0 $sorted]
    return [lmap item $sorted {lindex $item 3}]
}

proc luzag::size::ranking_rows {ranked} {
    variable rows
    set answer {}
    set place 0
    foreach candidate $ranked {
        incr place
        set evaluation [dict get $candidate evaluation]
        set row [dict create rank $place name [dict get $candidate name] family [dict get $candidate family] \
            feasible [dict get $evaluation feasible] score [format %.4f [dict get $evaluation score]] \
            x_min [format %.4f [dict get $candidate x_min]] x_max [format %.4f [dict get $candidate x_max]] \
            reason [expr {[dict get $evaluation reason] eq "" ? "-" : [dict get $evaluation reason]}]]
        foreach name [dict keys $rows] {
            if {[dict exists $evaluation worst $name]} {
                lassign [dict get $evaluation worst $name] corner value
                dict set row $name "[format %.2f $value] $corner"
            } else {
                dict set row $name -
            }
        }
        dict set row least_headroom_v [expr {[dict exists $evaluation least_headroom] ? [format %.3f [dict get $evaluation least_headroom]] : "-"}]
        lappend answer $row
    }
    return $answer
}

proc luzag::size::main {arguments} {
    variable rows
    variable control_points
    variable headroom_corner
    variable headroom_vdd
    variable benches
    set options [luzag::options [dict create -tables [luzag::ngspice::folder characterise] -simulate 1 -workers "" \
        -benches $benches \
        -choice [luzag::ngspice::folder [file join kernels choice.tsv]] -families all -points $control_points \
        -sizes [file join $luzag::ngspice::root cells vga.sizes.tcl] \
        -kit ihp-sg13g2 -out [luzag::ngspice::folder size]] $arguments]
    luzag::ngspice::kit_root [dict get $options -kit]
    foreach bench [dict get $options -benches] {
        if {$bench ni $benches} {
            error "unknown bench '$bench' (benches are [join $benches {, }])"
        }
    }
    if {"gain" ni [dict get $options -benches]} {
        error "the benches must hold gain, whose gain ends the prediction is compared with"
    }
    kernel [dict get $options -choice]
    set tables [dict get $options -tables]
    set contexts [lmap corner [luzag::ngspice::corner_names] {context $tables $corner}]
    set headroom [context $tables $headroom_corner $headroom_vdd]
    set families [dict get $options -families]
    if {$families eq "all"} {
        set families [families]
    }
    set ends {0 100}

    # grid, then refinement of the best
    set candidates [list [evaluated [reference $contexts] $contexts $headroom $ends]]
    foreach family $families {
        lassign $family g1 degenerated load_length
        lappend candidates [grid_family $contexts $headroom $g1 $degenerated $load_length $ends]
    }
    set best [lindex [rank [lrange $candidates 1 end]] 0]
    if {$best ne {}} {
        set refined [refine $best $contexts $headroom $ends]
        set candidates [lmap candidate $candidates {
            expr {[dict exists $candidate key] && [dict get $candidate key] eq [dict get $refined key] ? $refined : $candidate}
        }]
    }

    # every control point for the ranking
    set candidates [lmap candidate $candidates {evaluated $candidate $contexts $headroom [dict get $options -points]}]
    set ranked [rank $candidates]
    set table [ranking_rows $ranked]
    set out [file normalize [dict get $options -out]]
    file mkdir $out
    set columns [list rank name family feasible score {*}[dict keys $rows] least_headroom_v x_min x_max reason]
    set lines [list [join $columns \t]]
    foreach row $table {
        lappend lines [join [lmap column $columns {dict get $row $column}] \t]
        puts [format "%2d %-26s feasible %s score %8s | %s | least headroom %s V | %s" [dict get $row rank] \
            [dict get $row name] [dict get $row feasible] [dict get $row score] \
            [join [lmap name [dict keys $rows] {format "%s %s" $name [dict get $row $name]}] ", "] \
            [dict get $row least_headroom_v] [dict get $row reason]]
    }
    fileutil::writeFile [file join $out ranking.tsv] [join $lines \n]\n

    # VDS less VDSAT of every modelled device at both ends of the range at ss, 85 C and 3.0 V
    set lines [list [join {name end device margin_v} \t]]
    foreach candidate $ranked {
        dict for {place margin} [dict get $candidate evaluation headroom] {
            lassign [split $place :] end stage device
            lappend lines [join [list [dict get $candidate name] $end $stage:$device [format %.3f $margin]] \t]
        }
    }
    fileutil::writeFile [file join $out headroom.tsv] [join $lines \n]\n
    set top [lindex $ranked 0]
    puts "headroom of [dict get $top name] at ss, 85 C and 3.0 V: [join [lmap {place margin} \
        [dict get $top evaluation headroom] {format "%s %.3f V" $place $margin}] {, }]"
    foreach candidate $ranked {
        if {[dict exists $candidate failed]} continue
        set path [file join $out [dict get $candidate name].sizes.tcl]
        if {[dict get $candidate name] eq "reference"} {
            write_reference $candidate [dict get $options -sizes] $path
        } else {
            write_cascade $candidate [lindex $contexts 0] $path
        }
    }

    # the reference and the top candidate on their schematics
    set simulated {}
    set comparisons {}
    set checks {}
    if {[dict get $options -simulate]} {
        set workers [dict get $options -workers]
        if {$workers eq ""} {
            set workers [luzag::pool::workers [luzag::pool::cores]]
        }
        set chosen [list [lindex $ranked 0]]
        foreach candidate $ranked {
            if {[dict get $candidate name] eq "reference" && [dict get $candidate name] ne [dict get [lindex $chosen 0] name]} {
                lappend chosen $candidate
            }
        }
        foreach candidate $chosen {
            set name [dict get $candidate name]
            set devices {MI1 MI2 ML1 ML2 MP1 MP2 MPT1 MPT2}
            if {[llength [dict get $candidate stages]] == 2} {
                lappend devices S1I1 S1I2 S1L1 S1L2 S1P1 S1P2 S1PT1 S1PT2
            }
            set runs [simulate [dict get $options -kit] $name [file join $out $name.sizes.tcl] $out $workers $devices \
                [dict get $options -benches]]
            dict set simulated $name $runs
            dict set comparisons $name [compare $candidate $runs $contexts]
            report $name $runs [dict get $comparisons $name] $out

            # each modelled device read from the tables at its simulated bias, the trim sources being outside the model
            set modelled [lsearch -all -inline -not -glob $devices *PT*]
            set checked [luzag::check::run [dict get $options -kit] $name [file join $out $name.sizes.tcl] \
                [file join $out sim $name vga.spice] $modelled [lindex $contexts 0] $out]
            dict set checks $name $checked
            luzag::check::write [file join $out ${name}_devices.tsv] $checked
            check_report $name $checked
        }
    }
    return [dict create ranked $ranked table $table simulated $simulated comparisons $comparisons checks $checks]
}

# A project bench on a candidate's schematic at one corner and supply, as sign-off runs it, with the
# corner's sections in place of the tt line and the candidate in place of the committed schematic.
proc luzag::size::bench_deck {kit bench corner vdd netlist} {
    set lines {}
    set names {}
    foreach line [split [fileutil::cat [file join $luzag::ngspice::root benches $bench.sp]] \n] {
        if {[string match ".lib cornerMOShv.lib *" $line]} {
            lappend lines ".option seed=1" {*}[luzag::ngspice::corner_lines $kit $corner]
        } elseif {$line eq ".include ../cells/vga.spice"} {
            lappend lines ".include [file normalize $netlist]"
        } elseif {[regexp {^\.param vdd=3\.3(.*)$} $line -> rest]} {
            lappend lines ".param vdd=$vdd$rest"
        } else {
            lappend lines $line
        }
        if {[regexp {^\s*echo "(\w+) = } $line -> name]} {
            lappend names $name
        }
    }
    return [list [join $lines \n]\n $names]
}

# The .noise vectors of one device of the block, one for each of its instances in the netlist. The
# netlist writer names them X<device>_1, X<device>_2 and so on, or X<device> alone in the merged form.
proc luzag::size::contribution_vector {device netlist} {
    set vectors {}
    set pattern [format {^(x%s(_[0-9]+)?)(\s+\S+){4}\s+(sg13_hv_[np]mos)\s} $device]
    foreach line [split [fileutil::cat $netlist] \n] {
        if {[regexp -nocase $pattern $line -> instance - - model]} {
            lappend vectors [string tolower "onoise_n.xdut.$instance.n$model"]
        }
    }
    if {[llength $vectors] == 0} {
        error "netlist $netlist holds no MOS instance of $device"
    }
    return $vectors
}

# the noise bench at ictrl = 0 with the output noise of each device of the core
proc luzag::size::contribution_deck {kit corner netlist devices} {
    lassign [bench_deck $kit noise $corner 3.3 $netlist] text
    set head [string range $text 0 [string first .control $text]-1]
    set vectors [concat {*}[lmap device $devices {contribution_vector $device $netlist}]]
    set control [list .control "set num_threads=1" "noise v(outp,outn) Vin lin 1 10e6 10e6 1" "setplot noise1" \
        "print [join $vectors]" .endc .end]
    return [list $head[join $control \n]\n $vectors]
}

# Each core device's noise current over its output node's conductance at the control bottom, as the
# output noise that a .noise run gives the device. A first-stage device is carried on through the second
# stage's gain, and the sources include their trim part.
proc luzag::size::predicted_contributions {candidate context} {
    set point [cascade $candidate $context [dict get $candidate x_min]]
    set results [dict get $point results]
    set last [lindex $results end]
    set answer {}
    set stages [list [list $last 1.0 {MI1 MI2} {ML1 ML2} {MP1 MP2}]]
    if {[llength $results] == 2} {
        lappend stages [list [lindex $results 0] [dict get $last gain] {S1I1 S1I2} {S1L1 S1L2} {S1P1 S1P2}]
    }
    foreach stage $stages {
        lassign $stage result gain input load source
        set conductance [dict get $result conductance]
        foreach devices [list $input $load $source] part {input load source} {
            set noise [dict get $result $part sid]
            if {$part eq "source"} {
                set noise [expr {$noise / (1 + [dict get $result source g1] * [dict get $result resistance]) ** 2}]
            }
            foreach device $devices {
                dict set answer $device [expr {$gain * sqrt($noise) / $conductance}]
            }
        }
    }
    return $answer
}

# The benches on one candidate's schematic at the five corners and at ss, 85 C and 3.0 V, with the
# noise of each core device at ictrl = 0 and tt. The answer maps each run to its printed figures.
proc luzag::size::simulate {kit name sizes out workers devices benches} {
    variable headroom_corner
    variable headroom_vdd
    set folder [file join $out sim $name]
    file mkdir $folder
    set netlist [file join $folder vga.spice]
    luzag::netlist::write_vga $sizes $netlist
    set jobs {}
    set expected {}
    set runs [lmap corner [luzag::ngspice::corner_names] {list $corner 3.3}]
    lappend runs [list $headroom_corner $headroom_vdd]
    foreach run $runs {
        lassign $run corner vdd
        foreach bench $benches {
            set run_folder [file join $folder $bench-$corner-[format %g $vdd]]
            lassign [bench_deck $kit $bench $corner $vdd $netlist] deck names
            lappend jobs $run_folder $deck
            dict set expected $run_folder $names
        }
    }
    set run_folder [file join $folder contributions-tt]
    lassign [contribution_deck $kit tt $netlist $devices] deck names
    lappend jobs $run_folder $deck
    dict set expected $run_folder $names
    set status [luzag::pool::run $kit $jobs $workers]
    set answer {}
    dict for {run_folder names} $expected {
        set run [file normalize $run_folder]
        if {[dict get $status $run] ne ""} {
            dict set answer [file tail $run_folder] [dict create failed [dict get $status $run]]
            continue
        }
        if {[catch {luzag::ngspice::read_output $run $names} values]} {
            dict set answer [file tail $run_folder] [dict create failed $values]
        } else {
            dict set answer [file tail $run_folder] $values
        }
    }
    return $answer
}

# Predicted gain ends against the gain bench at each corner (1 dB), and each core device's output noise
# at ictrl = 0 and tt against its .noise contribution (15 %). A source is compared with its fixed and
# trim devices together.
proc luzag::size::compare {candidate simulated contexts} {
    set figures [dict get $candidate evaluation figures]
    set rows {}
    foreach corner [luzag::ngspice::corner_names] {
        set run [dict get $simulated gain-$corner-3.3]
        foreach quantity {max_gain_db min_gain_db} {
            set predicted [dict get $figures $corner $quantity]
            if {[dict exists $run failed]} {
                lappend rows [dict create corner $corner quantity $quantity predicted [format %.2f $predicted] \
                    simulated - difference - tolerance "1 dB" status miss]
                continue
            }
            set value [dict get $run $quantity]
            set difference [expr {$predicted - $value}]
            lappend rows [dict create corner $corner quantity $quantity predicted [format %.2f $predicted] \
                simulated [format %.2f $value] difference [format %+.2f $difference] tolerance "1 dB" \
                status [expr {abs($difference) <= 1.0 ? "pass" : "miss"}]]
        }
    }
    set run [dict get $simulated contributions-tt]
    set predicted [predicted_contributions $candidate [lindex $contexts 0]]
    set partners {MP1 MPT1 MP2 MPT2 S1P1 S1PT1 S1P2 S1PT2}

    # noise power of each device summed over its instances, X<device>_1, X<device>_2 and so on
    set powers {}
    if {![dict exists $run failed]} {
        dict for {vector value} $run {
            if {![regexp {^onoise_n\.xdut\.x([a-z0-9]+)(_[0-9]+)?\.nsg13_hv_[np]mos$} $vector -> device]} {
                error "the contribution run gave $vector, which names no instance of the block"
            }
            if {![dict exists $powers $device]} {
                dict set powers $device 0.0
            }
            dict set powers $device [expr {[dict get $powers $device] + $value ** 2}]
        }
    }

    foreach device [dict keys $predicted] {
        set partner [expr {[dict exists $partners $device] ? [dict get $partners $device] : ""}]
        if {[dict exists $run failed]} {
            lappend rows [dict create corner tt quantity noise_$device predicted [format %.4g [dict get $predicted $device]] \
                simulated - difference - tolerance "15 %" status miss]
            continue
        }
        set value [dict get $powers [string tolower $device]]
        if {$partner ne ""} {
            set value [expr {$value + [dict get $powers [string tolower $partner]]}]
        }
        set value [expr {sqrt($value)}]
        set guess [dict get $predicted $device]
        set difference [expr {$guess / $value - 1}]
        lappend rows [dict create corner tt quantity noise_$device predicted [format %.4g $guess] \
            simulated [format %.4g $value] difference [format %+.1f%% [expr {100 * $difference}]] tolerance "15 %" \
            status [expr {abs($difference) <= 0.15 ? "pass" : "miss"}]]
    }
    return $rows
}

proc luzag::size::report {name simulated comparisons out} {
    set lines [list [join {run figure value} \t]]
    foreach run [lsort [dict keys $simulated]] {
        dict for {figure value} [dict get $simulated $run] {
            lappend lines [join [list $run $figure $value] \t]
        }
    }
    fileutil::writeFile [file join $out ${name}_benches.tsv] [join $lines \n]\n
    set columns {corner quantity predicted simulated difference tolerance status}
    set lines [list [join $columns \t]]
    foreach row $comparisons {
        lappend lines [join [lmap column $columns {dict get $row $column}] \t]
        puts [format "%s %-8s %-14s predicted %-10s simulated %-10s difference %-8s %s" $name [dict get $row corner] \
            [dict get $row quantity] [dict get $row predicted] [dict get $row simulated] [dict get $row difference] \
            [dict get $row status]]
    }
    fileutil::writeFile [file join $out ${name}_comparison.tsv] [join $lines \n]\n
    foreach run [lsort [dict keys $simulated]] {
        if {[dict exists $simulated $run failed]} {
            puts "$name run $run failed: [dict get $simulated $run failed]"
        }
    }
}

# the device check's rows and the worst device of each quantity
proc luzag::size::check_report {name rows} {
    foreach row $rows {
        puts [format "%s device %-5s ictrl %3s %-3s table %-10s simulated %-10s difference %-7s %s %s" $name \
            [dict get $row device] [dict get $row ictrl] [dict get $row quantity] [dict get $row table] \
            [dict get $row simulated] [dict get $row difference] [dict get $row status] \
            [expr {[dict get $row note] eq "-" ? "" : [dict get $row note]}]]
    }
    foreach quantity [dict keys $luzag::check::goals] {
        set worst [luzag::check::worst $rows $quantity]
        puts "$name worst $quantity: [dict get $worst device] at ictrl [dict get $worst ictrl] uA,\
            [dict get $worst difference] against [dict get $worst goal]"
    }
}

# the model's kept answers, cleared so that a timed prediction starts cold
proc luzag::size::forget {} {
    variable sources
    variable fixed_results
    variable source_results
    array unset sources
    array unset fixed_results
    array unset source_results
}

# The two candidates of the speed benchmark, each built, its control map solved and every row predicted
# at the five corners, the given control points and the headroom corner: the reference and the first
# attempt's top family (G1 of 3, rppd sources, load L 1 um) at its grid point of 2.4 mA.
proc luzag::size::benchmark_candidates {contexts headroom points} {
    set reference [evaluated [reference $contexts] $contexts $headroom $points]
    set parameters [dict create input1 40 tail1 0.4e-3 input2 40 sum2 2.4e-3 load2 40 output2 2.0]
    set candidate [evaluated [build $contexts 3 1 1.0 $parameters] $contexts $headroom $points]
    return [list $reference $candidate]
}
