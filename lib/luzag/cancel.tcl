package require fileutil

namespace eval luzag::cancel {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # The pair of the comparison, one VCCS a table device. Bulk is tied to source and each drain is held
    # at VDS above the common source, so each device sits at one row of the tables whatever the signal.
    variable pair {
        model sg13_hv_nmos length 0.45 width 10 finger 2 vgs 1.0 vds 1.0 vsb 0 source 0.5
    }

    # peak differential input of the pair
    variable amplitude 0.1

    variable ratios {1 2}
    variable corners {tt ss_hot ff_cold}
    variable frequency 10e6
    variable points 256
    variable settling 3
    variable measured 8

    # the vga's gain cell of input pair and diode-connected load pair, from the sizing file
    variable cell {input {MI1 MI2} load {ML1 ML2}}
    variable cell_corner tt

    variable hd_tolerance_db 2.0
    variable cancellation_db 30.0
    variable noise_tolerance 0.10

    variable boltzmann 1.380649e-23
    variable threshold_current 100e-9

    variable report_columns {circuit corner m quantity predicted simulated difference tolerance status}

    # tables read once per path, and thresholds found once per group of rows
    variable cache {}
    variable thresholds {}
}

# Rows of one table of one finger width grouped by length, VDS and VSB, each group a VGS-ordered list
# of rows, with the finger width under the key finger. Every quantity the predictions read is checked to
# be a number when the table is read.
proc luzag::cancel::table {folder model corner finger} {
    variable cache
    set path [table_path $folder $model $corner $finger]
    if {[dict exists $cache $path]} {
        return [dict get $cache $path]
    }
    set groups {}
    foreach row [luzag::characterise::read_table $path] {
        set key [list [format %g [dict get $row l_um]] [format %g [dict get $row vds_v]] [format %g [dict get $row vsb_v]]]
        dict lappend groups $key $row
    }
    set index [dict create finger [expr {double($finger)}]]
    dict for {key rows} $groups {
        dict set index $key [lsort -real -index 0 [lmap row $rows {list [dict get $row vgs_v] $row}]]
    }
    dict set cache $path $index
    return $index
}

proc luzag::cancel::table_path {folder model corner finger} {
    return [luzag::characterise::table_path $folder $model $corner $finger]
}

# the two grid values around a value, or an error past either end
proc luzag::cancel::bracket {values value what} {
    set values [lsort -real -unique $values]
    set first [lindex $values 0]
    set last [lindex $values end]
    if {$value < $first - 1e-9 || $value > $last + 1e-9} {
        error "$what of [format %.4g $value] V lies outside the table's range $first to $last V"
    }
    for {set index 0} {$index < [llength $values] - 1} {incr index} {
        if {$value <= [lindex $values $index+1] + 1e-9} {
            return [lrange $values $index $index+1]
        }
    }
    return [list $last $last]
}

proc luzag::cancel::quantities {} {
    return {id_a g1_s g2_a_v2 g3_a_v3 gds_s cgg_f sid_a2_hz nef}
}

# one group's quantities at a VGS between two of its rows
proc luzag::cancel::along_vgs {rows vgs where} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$vgs < $first - 1e-9 || $vgs > $last + 1e-9} {
        error "VGS of [format %.4g $vgs] V lies outside the swept VGS range $first to $last V $where"
    }
    # halving search for the last row at or below vgs
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $vgs} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set below [lindex $rows $low]
    set above [lindex $rows $high]
    if {[lindex $above 0] <= $vgs} {
        set below $above
    }
    set low [lindex $below 0]
    set high [lindex $above 0]
    set share [expr {$high > $low ? ($vgs - $low) / ($high - $low) : 0.0}]
    set answer {}
    foreach name [quantities] {
        set a [dict get [lindex $below 1] $name]
        set b [dict get [lindex $above 1] $name]
        dict set answer $name [expr {$a + $share * ($b - $a)}]
    }
    return $answer
}

# The constant-current threshold of one group of rows is the VGS where ID reaches 100 nA times W/L, W
# being the finger of the table.
proc luzag::cancel::threshold {rows length finger where} {
    variable thresholds
    # the currents of the first and last rows tell one group of one table from every other
    set key [list $length $finger [dict get [lindex $rows 0 1] id_a] [dict get [lindex $rows end 1] id_a] $where]
    if {[dict exists $thresholds $key]} {
        return [dict get $thresholds $key]
    }
    set value [find_threshold $rows $length $finger $where]
    dict set thresholds $key $value
    return $value
}

proc luzag::cancel::find_threshold {rows length finger where} {
    variable threshold_current
    set level [expr {$threshold_current * $finger / $length}]
    set previous {}
    foreach pair $rows {
        set current [dict get [lindex $pair 1] id_a]
        if {$current >= $level} {
            if {$previous eq {}} {
                error "the first row $where already carries more than the threshold current of [format %.3g $level] A"
            }
            lassign $previous low low_current
            set high [lindex $pair 0]
            return [expr {$low + ($high - $low) * log($level / $low_current) / log($current / $low_current)}]
        }
        set previous [list [lindex $pair 0] $current]
    }
    error "no row $where reaches the threshold current of [format %.3g $level] A"
}

# A table device at a bias. Between VDS and VSB grid points the four nearest are read at the same
# overdrive above their own threshold and weighted bilinearly, since at fixed VGS the body effect moves
# the current of a device near threshold by far more than a straight line between grid points gives.
# Along VGS the rows are joined by straight lines, and no point past the grid is extrapolated.
proc luzag::cancel::at {index length vgs vds vsb} {
    set answer {}
    set points {}
    foreach neighbour [neighbours $index $length $vds $vsb] {
        lassign $neighbour key weight shift where
        if {[catch {along_vgs [dict get $index $key] [expr {$vgs + $shift}] $where} point]} {
            error "VGS of [format %.4g $vgs] V at VDS [format %.4g $vds] V, VSB [format %.4g $vsb] V\
                lies outside the swept VGS range: $point"
        }
        lappend points $weight $point
    }
    foreach name [quantities] {
        set value 0.0
        foreach {weight point} $points {
            set value [expr {$value + $weight * [dict get $point $name]}]
        }
        dict set answer $name $value
    }
    return $answer
}

# The four grid points around a VDS and VSB, each with its bilinear weight and the VGS shift that reads
# it at the same overdrive above its own threshold as the point between them.
proc luzag::cancel::neighbours {index length vds vsb} {
    set length [format %g $length]
    lassign [bracket [grid $index $length vds] $vds VDS] d0 d1
    lassign [bracket [grid $index $length vsb] $vsb VSB] s0 s1
    set u [expr {$d1 > $d0 ? ($vds - $d0) / ($d1 - $d0) : 0.0}]
    set w [expr {$s1 > $s0 ? ($vsb - $s0) / ($s1 - $s0) : 0.0}]
    set found {}
    set threshold 0.0
    foreach d [list $d0 $d1] du [list [expr {1 - $u}] $u] {
        foreach s [list $s0 $s1] dw [list [expr {1 - $w}] $w] {
            set key [list $length [format %g $d] [format %g $s]]
            set where "at L $length um, VDS $d V, VSB $s V"
            if {![dict exists $index $key]} {
                error "the table holds no rows $where"
            }
            set vt [threshold [dict get $index $key] $length [dict get $index finger] $where]
            set weight [expr {$du * $dw}]
            lappend found [list $key $weight $vt $where]
            set threshold [expr {$threshold + $weight * $vt}]
        }
    }
    return [lmap item $found {
        lassign $item key weight vt where
        list $key $weight [expr {$vt - $threshold}] $where
    }]
}

# the threshold at a VDS and VSB, weighed from the four grid points around it
proc luzag::cancel::threshold_at {index length vds vsb} {
    set value 0.0
    foreach neighbour [neighbours $index $length $vds $vsb] {
        lassign $neighbour key weight shift where
        set value [expr {$value + $weight * [threshold [dict get $index $key] $length [dict get $index finger] $where]}]
    }
    return $value
}

# the VGS range over which every neighbour of a VDS and VSB has rows
proc luzag::cancel::vgs_range {index length vds vsb} {
    set low -inf
    set high inf
    foreach neighbour [neighbours $index $length $vds $vsb] {
        lassign $neighbour key weight shift
        set rows [dict get $index $key]
        set low [expr {max($low, [lindex $rows 0 0] - $shift)}]
        set high [expr {min($high, [lindex $rows end 0] - $shift)}]
    }
    return [list $low $high]
}

# A VCCS of the class formulas is one device of a total width in fingers of the table's width at its own
# bias. Currents, g1, g2, g3, gds, cgg and Sid scale with the finger count, but the NEF does not.
proc luzag::cancel::vccs {index length width vgs vds vsb} {
    set point [at $index $length $vgs $vds $vsb]
    set scale [expr {$width / [dict get $index finger]}]
    set answer [dict create vgs $vgs vds $vds vsb $vsb length $length nef [dict get $point nef]]
    foreach {name column} {id id_a g1 g1_s g2 g2_a_v2 g3 g3_a_v3 gds gds_s cgg cgg_f sid sid_a2_hz} {
        dict set answer $name [expr {$scale * [dict get $point $column]}]
    }
    return $answer
}

# The {VDelta, ISigma} class, equation 6.47 and table 6-13 with each VCCS at its own coefficients. The
# input is va - vb, the currents add to zero, and va follows from ia(va) + ib(va - vDelta) = 0 order by
# order. The answer holds va's series and ia's, and the differential current ia - ib is twice ia.
proc luzag::cancel::pair_series {a b} {
    foreach name {g1 g2 g3} {
        set ${name}a [dict get $a $name]
        set ${name}b [dict get $b $name]
    }
    set total [expr {$g1a + $g1b}]

    # first order
    set alpha1 [expr {$g1b / $total}]
    set beta1 [expr {$alpha1 - 1.0}]

    # second order
    set alpha2 [expr {-($g2a * $alpha1 ** 2 + $g2b * $beta1 ** 2) / $total}]

    # third order
    set alpha3 [expr {-(2.0 * $g2a * $alpha1 * $alpha2 + $g3a * $alpha1 ** 3
        + 2.0 * $g2b * $beta1 * $alpha2 + $g3b * $beta1 ** 3) / $total}]

    set c1 [expr {$g1a * $alpha1}]
    set c2 [expr {$g1a * $alpha2 + $g2a * $alpha1 ** 2}]
    set c3 [expr {$g1a * $alpha3 + 2.0 * $g2a * $alpha1 * $alpha2 + $g3a * $alpha1 ** 3}]
    return [dict create alpha [list $alpha1 $alpha2 $alpha3] beta [list $beta1 $alpha2 $alpha3] \
        current [list $c1 $c2 $c3] differential [list [expr {2 * $c1}] [expr {2 * $c2}] [expr {2 * $c3}]]]
}

# the inverse series of equation 6.37
proc luzag::cancel::inverse {series} {
    lassign $series g1 g2 g3
    if {$g1 == 0} {
        error "a series with no first-order term has no inverse"
    }
    return [list [expr {1.0 / $g1}] [expr {-$g2 / $g1 ** 3}] [expr {(2.0 * $g2 ** 2 - $g1 * $g3) / $g1 ** 5}]]
}

# In the gain cell the load pair takes the input pair's differential current with the opposite sign, so
# the output is the load pair's inverse series applied to minus the input pair's series.
proc luzag::cancel::cell_series {input load} {
    lassign [lmap value [dict get [pair_series {*}$input] differential] {expr {-$value}}] u1 u2 u3
    lassign [inverse [dict get [pair_series {*}$load] differential]] r1 r2 r3
    return [list [expr {$r1 * $u1}] [expr {$r1 * $u2 + $r2 * $u1 ** 2}] \
        [expr {$r1 * $u3 + 2.0 * $r2 * $u1 * $u2 + $r3 * $u1 ** 3}]]
}

# HD2 and HD3 of a series at a peak input, equations 6.38 and 6.39, as fractions of the fundamental
proc luzag::cancel::harmonics {series amplitude} {
    lassign $series a1 a2 a3
    if {$a1 == 0} {
        error "a series with no first-order term has no harmonic distortion"
    }
    set hd2 [expr {abs($a2 / $a1) * $amplitude / 2.0}]
    set hd3 [expr {abs($a3 / $a1) * $amplitude ** 2 / 4.0}]
    return [list $hd2 $hd3]
}

proc luzag::cancel::dbc {fraction} {
    if {$fraction <= 0} {
        return -inf
    }
    return [format %.2f [expr {20.0 * log10($fraction)}]]
}

# The differential current noise of a {VDelta, ISigma} pair with a shorted input, equation 7.4, and the
# input-referred noise density in V^2/Hz it gives over the pair's differential transconductance.
proc luzag::cancel::pair_noise {a b} {
    set ga [dict get $a g1]
    set gb [dict get $b g1]
    set current [expr {(2 * $gb / ($ga + $gb)) ** 2 * [dict get $a sid] + (2 * $ga / ($ga + $gb)) ** 2 * [dict get $b sid]}]
    set gain [lindex [dict get [pair_series $a $b] differential] 0]
    return [dict create current $current input [expr {$current / $gain ** 2}]]
}

# noise of the gain cell. Both pairs' differential noise currents meet at the output and are referred
# to the input by the input pair's transconductance.
proc luzag::cancel::cell_noise {input load} {
    set gain [lindex [dict get [pair_series {*}$input] differential] 0]
    set current [expr {[dict get [pair_noise {*}$input] current] + [dict get [pair_noise {*}$load] current]}]
    return [expr {$current / $gain ** 2}]
}

# The peak VGS excursion of each device of a pair at a peak input, from va's and vb's series. A swing
# past the table rows is refused rather than read off an extrapolated curve.
proc luzag::cancel::check_swing {index name device series amplitude} {
    lassign $series s1 s2 s3
    set swing [expr {abs($s1) * $amplitude + abs($s2) * $amplitude ** 2 + abs($s3) * $amplitude ** 3}]
    foreach vgs [list [expr {[dict get $device vgs] - $swing}] [expr {[dict get $device vgs] + $swing}]] {
        if {[catch {at $index [dict get $device length] $vgs [dict get $device vds] [dict get $device vsb]} message]} {
            error "a peak input of $amplitude V swings $name to VGS [format %.4g $vgs] V: $message"
        }
    }
}

# predictions of the comparison pair at one corner and one m
proc luzag::cancel::pair_prediction {index m amplitude} {
    variable pair
    dict with pair {}
    set a [vccs $index $length $width $vgs $vds $vsb]
    set b [vccs $index $length [expr {$m * $width}] $vgs $vds $vsb]
    set series [pair_series $a $b]
    check_swing $index "VCCSa" $a [dict get $series alpha] $amplitude
    check_swing $index "VCCSb" $b [dict get $series beta] $amplitude
    lassign [harmonics [dict get $series differential] $amplitude] hd2 hd3
    set noise [dict get [pair_noise $a $b] input]
    return [dict create hd2 $hd2 hd3 $hd3 noise [expr {sqrt($noise)}] tail [expr {[dict get $a id] + [dict get $b id]}] \
        series [dict get $series differential]]
}

# The comparison pair's deck at one corner and one m, either a coherent transient for HD2 and HD3 of the
# differential drain current or a .noise run referred to the differential input.
proc luzag::cancel::pair_deck {kit corner m amplitude tail analysis} {
    variable pair
    variable frequency
    variable points
    variable settling
    variable measured
    dict with pair {}
    set gate [expr {$source + $vgs}]
    set netlist [list \
        ".option reltol=1e-9" \
        "vcm cm 0 dc $gate" \
        "vdiff vd 0 dc 0 ac 1 sin(0 $amplitude $frequency)" \
        "ea ga cm vd 0 0.5" \
        "eb gb cm vd 0 -0.5" \
        {*}[luzag::netlist::instance_lines xa da ga s s $model $finger $length [expr {round($width / $finger)}]] \
        {*}[luzag::netlist::instance_lines xb db gb s s $model $finger $length [expr {round($m * $width / $finger)}]] \
        "itail s 0 dc [format %.9g $tail]" \
        "efa fa 0 s 0 1" \
        "efb fb 0 s 0 1" \
        "vda da fa dc $vds" \
        "vdb db fb dc $vds" \
        "hsa sa 0 vda 1" \
        "hout out sa vdb -1"]
    if {$analysis eq "noise"} {
        set control [list \
            "noise v(out) vdiff lin 1 $frequency $frequency" \
            "let noise_nv = 1e9 * inoise_spectrum" \
            "print noise_nv"]
        return [list [luzag::ngspice::deck $kit $corner "noise of the NMOS pair at m = $m, $corner" $netlist $control] noise_nv]
    }
    return [list [luzag::ngspice::deck $kit $corner "harmonics of the NMOS pair at m = $m, $corner" $netlist \
        [fft_control v(out)]] {hd2 hd3}]
}

# Harmonics of a node over the measured cycles of a coherent transient, one bin of the discrete Fourier
# transform for each, on this step's own grid of cycles and points. ngspice steps at a quarter of the
# grid, so linearize only interpolates between close points.
proc luzag::cancel::fft_control {vector} {
    variable frequency
    variable points
    variable settling
    variable measured
    set period [expr {1.0 / $frequency}]
    set step [format %.9g [expr {$period / $points}]]
    set start [format %.9g [expr {$settling * $period}]]
    set stop [format %.9g [expr {($settling + $measured) * $period}]]
    set count [expr {$measured * $points}]
    return [list \
        "tran $step $stop $start [format %.9g [expr {$period / $points / 4}]]" \
        "linearize $vector" \
        "let samples = $vector\[0,[expr {$count - 1}]\]" \
        "let phase = 2 * pi * vector($count) / $points" \
        "let a1 = sqrt(mean(samples * cos(phase))^2 + mean(samples * sin(phase))^2)" \
        "let a2 = sqrt(mean(samples * cos(2 * phase))^2 + mean(samples * sin(2 * phase))^2)" \
        "let a3 = sqrt(mean(samples * cos(3 * phase))^2 + mean(samples * sin(3 * phase))^2)" \
        "let hd2 = a2 / a1" \
        "let hd3 = a3 / a1" \
        "print hd2 hd3"]
}

# Devices of the gain cell at the vga's operating point, each with its bias from luzag opcheck and its
# width from the sizing file.
proc luzag::cancel::cell_devices {kit corner netlist sizes folder} {
    variable cell
    set run [luzag::opcheck::run $kit $corner 100 $netlist $folder]
    set widths {}
    foreach {name kind drain gate source bulk finger length fingers} [dict get [luzag::netlist::read_sizes $sizes] devices] {
        dict set widths $name [list [expr {$finger * $fingers}] $length $finger $fingers]
    }
    set devices {}
    foreach row [dict get $run rows] {
        set name [string range [dict get $row name] 1 end]
        if {$name ni [concat {*}[dict values $cell]]} continue
        if {![dict exists $widths $name]} {
            error "device $name of the gain cell is not in $sizes"
        }
        lassign [dict get $widths $name] width length finger fingers
        dict set devices $name [dict create width $width length $length finger $finger fingers $fingers \
            table_finger [nearest_finger $finger] \
            vgs [dict get $row vgs] vds [dict get $row vds] vsb [dict get $row vsb] id [dict get $row ids]]
    }
    foreach name [concat {*}[dict values $cell]] {
        if {![dict exists $devices $name]} {
            error "the operating point of $netlist has no device $name"
        }
    }
    return $devices
}

# A device placed in the table by its drain current rather than its VGS. Near threshold the kit's devices
# carry less current per um in wide fingers than in the table's (case cancel-finger-1), so a device is read
# at the VGS where the table device, scaled to its width, carries its current.
proc luzag::cancel::vccs_at_current {index length width current vds vsb} {
    set scale [expr {$width / [dict get $index finger]}]
    lassign [vgs_range $index $length $vds $vsb] low high
    foreach end {low high} {
        set value [expr {$scale * [dict get [at $index $length [set $end] $vds $vsb] id_a]}]
        set ${end}_current $value
    }
    if {$current < $low_current || $current > $high_current} {
        error "a drain current of [format %.4g $current] A lies outside the table's range\
            [format %.4g $low_current] to [format %.4g $high_current] A at L $length um, VDS $vds V, VSB $vsb V"
    }

    # Newton steps on the monotonic current with g1 as its slope, kept inside a shrinking bracket and
    # halving it where a step would leave it, for at most 40 steps
    set vgs [expr {($low + $high) / 2}]
    for {set step 0} {$step < 40} {incr step} {
        set point [at $index $length $vgs $vds $vsb]
        set error [expr {$scale * [dict get $point id_a] - $current}]
        if {abs($error) <= 1e-7 * $current || $high - $low < 1e-9} {
            break
        }
        if {$error < 0} {
            set low $vgs
        } else {
            set high $vgs
        }
        set slope [expr {$scale * [dict get $point g1_s]}]
        set next [expr {$slope > 0 ? $vgs - $error / $slope : $low - 1}]
        if {$next <= $low || $next >= $high} {
            set next [expr {($low + $high) / 2}]
        }
        set vgs $next
    }
    return [vccs $index $length $width $vgs $vds $vsb]
}

proc luzag::cancel::grid {index length column} {
    set position [dict get {vds 1 vsb 2} $column]
    set values {}
    foreach key [dict keys $index] {
        if {[lindex $key 0] eq [format %g $length]} {
            lappend values [lindex $key $position]
        }
    }
    if {$values eq {}} {
        error "the table holds no rows at L [format %g $length] um"
    }
    return [lsort -real -unique $values]
}

# The characterised finger width nearest a drawn one. The gain cell of the first cut has 3 um load
# fingers, which no table holds, so it is predicted in the nearest width and its noise simulated both as
# drawn and in that width.
proc luzag::cancel::nearest_finger {finger} {
    set pick {}
    foreach width [luzag::characterise::finger_widths] {
        if {$pick eq {} || abs($width - $finger) < abs($pick - $finger)} {
            set pick $width
        }
    }
    return $pick
}

proc luzag::cancel::cell_index {folder corner devices name} {
    return [table $folder sg13_hv_nmos $corner [dict get $devices $name table_finger]]
}

proc luzag::cancel::cell_vccs {folder corner devices name} {
    set device [dict get $devices $name]
    dict with device {}
    return [vccs_at_current [cell_index $folder $corner $devices $name] $length $width $id $vds $vsb]
}

# the gain cell's predictions at a peak differential input, each device read in its nearest table
proc luzag::cancel::cell_prediction {folder corner devices amplitude} {
    variable cell
    set input [lmap name [dict get $cell input] {cell_vccs $folder $corner $devices $name}]
    set load [lmap name [dict get $cell load] {cell_vccs $folder $corner $devices $name}]
    set series [cell_series $input $load]
    set inner [pair_series {*}$input]
    foreach name [dict get $cell input] device $input part {alpha beta} {
        check_swing [cell_index $folder $corner $devices $name] $name $device [dict get $inner $part] $amplitude
    }
    lassign $series a1 a2 a3
    set swing [expr {abs($a1) * $amplitude + abs($a2) * $amplitude ** 2 + abs($a3) * $amplitude ** 3}]
    set outer [pair_series {*}$load]
    foreach name [dict get $cell load] device $load part {alpha beta} {
        check_swing [cell_index $folder $corner $devices $name] $name $device [dict get $outer $part] $swing
    }
    lassign [harmonics $series $amplitude] hd2 hd3
    return [dict create hd2 $hd2 hd3 $hd3 gain [lindex $series 0] noise [expr {sqrt([cell_noise $input $load])}] \
        input_vgs [dict get [lindex $input 0] vgs]]
}

# The gain cell alone at the vga's operating point for its .noise run, with ideal tails at the devices'
# currents and noiseless resistors from 3.3 V that hold each output at its operating voltage. The
# devices are drawn with their own fingers, or in their nearest table's finger width at the same total
# width with the input pair's VGS from the table, in instances of at most two fingers as the schematic.
proc luzag::cancel::cell_deck {kit corner devices fingers input_vgs} {
    variable cell
    variable frequency
    lassign [dict get $cell input] in_a in_b
    lassign [dict get $cell load] load_a load_b
    if {$fingers eq "table"} {
        foreach name [dict keys $devices] {
            set finger [dict get $devices $name table_finger]
            dict set devices $name finger $finger
            dict set devices $name fingers [expr {max(1, int(round([dict get $devices $name width] / $finger)))}]
        }
        set tin [expr {1.65 - $input_vgs}]
    } else {
        set tin [expr {1.65 - [dict get $devices $in_a vgs]}]
    }
    set tld_current [expr {[dict get $devices $load_a id] + [dict get $devices $load_b id]}]
    set tin_current [expr {[dict get $devices $in_a id] + [dict get $devices $in_b id]}]
    set netlist [list \
        "vcm cm 0 dc 1.65" \
        "vsupply supply 0 dc 3.3" \
        "vdiff vd 0 dc 0 ac 1" \
        "ep inp cm vd 0 0.5" \
        "en inn cm vd 0 -0.5" \
        "itin tin 0 dc [format %.9g $tin_current]" \
        "itld tld 0 dc [format %.9g $tld_current]"]
    foreach input [list $in_a $in_b] load [list $load_b $load_a] gate {inp inn} output {outn outp} {
        set device [dict get $devices $input]
        set other [dict get $devices $load]
        set vout [expr {$tin + [dict get $device vds]}]
        set current [expr {[dict get $device id] + [dict get $other id]}]
        lappend netlist \
            {*}[luzag::netlist::instance_lines x[string tolower $input] $output $gate tin 0 sg13_hv_nmos \
                [dict get $device finger] [dict get $device length] [dict get $device fingers]] \
            {*}[luzag::netlist::instance_lines x[string tolower $load] $output $output tld 0 sg13_hv_nmos \
                [dict get $other finger] [dict get $other length] [dict get $other fingers]] \
            "r$output supply $output [format %.9g [expr {(3.3 - $vout) / $current}]] noisy=0"
    }
    set control [list \
        "noise v(outp,outn) vdiff lin 1 $frequency $frequency" \
        "let noise_nv = 1e9 * inoise_spectrum" \
        "print noise_nv"]
    return [list [luzag::ngspice::deck $kit $corner "noise of the vga gain cell alone, $fingers fingers, $corner" \
        $netlist $control] noise_nv]
}

# benches/hd.sp as sign-off runs it on the schematic, at one corner
proc luzag::cancel::hd_deck {kit corner netlist} {
    variable root
    set lines {}
    foreach line [split [fileutil::cat [file join $root benches hd.sp]] \n] {
        if {[string match ".lib cornerMOShv.lib *" $line]} {
            lappend lines ".option seed=1" {*}[luzag::ngspice::corner_lines $kit $corner]
        } elseif {$line eq ".include ../cells/vga.spice"} {
            lappend lines ".include [file normalize $netlist]"
        } else {
            lappend lines $line
        }
    }
    return [list [join $lines \n]\n {hd2_dbc hd3_dbc in_vpp_mv out_vpp}]
}

proc luzag::cancel::comparison {circuit corner m quantity predicted simulated difference tolerance status} {
    return [dict create circuit $circuit corner $corner m $m quantity $quantity predicted $predicted \
        simulated $simulated difference $difference tolerance $tolerance status $status]
}

# a comparison of two levels in dBc within a tolerance in dB
proc luzag::cancel::compare_db {circuit corner m quantity predicted simulated tolerance} {
    set p [dbc $predicted]
    set s [dbc $simulated]
    if {$p eq "-inf" || $s eq "-inf"} {
        return [comparison $circuit $corner $m $quantity $p $s - $tolerance miss]
    }
    set difference [format %.2f [expr {$p - $s}]]
    set status [expr {abs($difference) <= $tolerance ? "pass" : "miss"}]
    return [comparison $circuit $corner $m $quantity $p $s $difference $tolerance $status]
}

proc luzag::cancel::compare_noise {circuit corner m predicted simulated tolerance} {
    set difference [expr {$predicted / $simulated - 1}]
    set status [expr {abs($difference) <= $tolerance ? "pass" : "miss"}]
    return [comparison $circuit $corner $m noise_nv [format %.4g $predicted] [format %.4g $simulated] \
        [format %+.1f%% [expr {100 * $difference}]] [format %g%% [expr {100 * $tolerance}]] $status]
}

proc luzag::cancel::main {arguments} {
    variable root
    variable corners
    variable ratios
    variable amplitude
    variable pair
    variable cell_corner
    variable hd_tolerance_db
    variable cancellation_db
    variable noise_tolerance
    variable report_columns
    set options [luzag::options [dict create \
        -tables [luzag::ngspice::folder characterise] -corners $corners -amplitude $amplitude \
        -cell 1 -netlist [file join $root cells vga.spice] -sizes [file join $root cells vga.sizes.tcl] \
        -kit ihp-sg13g2 -workers "" -strict 0 -out [luzag::ngspice::folder cancel]] $arguments]
    set kit [dict get $options -kit]
    luzag::ngspice::kit_root $kit
    set amplitude [dict get $options -amplitude]
    if {![luzag::finite $amplitude] || $amplitude <= 0} {
        error "amplitude '$amplitude' is not a positive voltage"
    }
    set corners [dict get $options -corners]
    if {[llength $corners] == 0} {
        error "the list of corners is empty"
    }
    foreach corner $corners {
        luzag::ngspice::corner $corner
    }
    foreach name {-cell -strict} {
        if {![string is boolean -strict [dict get $options $name]]} {
            error "$name '[dict get $options $name]' is neither 1 nor 0"
        }
    }
    set cell [dict get $options -cell]
    set workers [dict get $options -workers]
    if {$workers eq ""} {
        set workers [luzag::pool::workers [luzag::pool::cores]]
    }
    set out [file normalize [dict get $options -out]]
    set tables [dict get $options -tables]
    set model [dict get $pair model]
    set first [lindex $corners 0]

    # predictions
    set predicted {}
    foreach corner $corners {
        set index [table $tables $model $corner [dict get $pair finger]]
        foreach m $ratios {
            dict set predicted $corner $m [pair_prediction $index $m $amplitude]
        }
    }
    if {$cell} {
        set devices [cell_devices $kit $cell_corner [dict get $options -netlist] [dict get $options -sizes] \
            [file join $out op]]
    }

    # decks
    set jobs {}
    set expected {}
    foreach corner $corners {
        foreach m $ratios {
            lassign [pair_deck $kit $corner $m $amplitude [dict get $predicted $corner $m tail] harmonics] deck names
            lappend jobs [file join $out pair-m$m-$corner] $deck
            dict set expected [file join $out pair-m$m-$corner] $names
        }
    }
    set m [lindex $ratios end]
    lassign [pair_deck $kit $first $m $amplitude [dict get $predicted $first $m tail] noise] deck names
    lappend jobs [file join $out pair-noise-m$m-$first] $deck
    dict set expected [file join $out pair-noise-m$m-$first] $names
    if {$cell} {
        set input_vgs [dict get [cell_prediction $tables $cell_corner $devices $amplitude] input_vgs]
        foreach fingers {drawn table} {
            lassign [cell_deck $kit $cell_corner $devices $fingers $input_vgs] deck names
            lappend jobs [file join $out cell-noise-$fingers-$cell_corner] $deck
            dict set expected [file join $out cell-noise-$fingers-$cell_corner] $names
        }
        lassign [hd_deck $kit $cell_corner [dict get $options -netlist]] deck names
        lappend jobs [file join $out hd-$cell_corner] $deck
        dict set expected [file join $out hd-$cell_corner] $names
    }

    # runs
    set status [luzag::pool::run $kit $jobs $workers]
    set simulated {}
    dict for {folder names} $expected {
        set run [file normalize $folder]
        set problem [dict get $status $run]
        if {$problem ne ""} {
            error "run of luzag cancel failed: $problem"
        }
        dict set simulated [file tail $folder] [luzag::ngspice::read_output $run $names]
    }

    # comparisons
    set rows {}
    foreach corner $corners {
        set low [dict get $simulated pair-m1-$corner]
        set high [dict get $simulated pair-m[lindex $ratios end]-$corner]
        foreach m $ratios {
            set run [dict get $simulated pair-m$m-$corner]
            set guess [dict get $predicted $corner $m]
            if {$m == 1} {
                lappend rows [comparison pair $corner 1 hd2_dbc [dbc [dict get $guess hd2]] [dbc [dict get $run hd2]] - - listed]
            } else {
                lappend rows [compare_db pair $corner $m hd2_dbc [dict get $guess hd2] [dict get $run hd2] $hd_tolerance_db]
            }
            lappend rows [compare_db pair $corner $m hd3_dbc [dict get $guess hd3] [dict get $run hd3] $hd_tolerance_db]
        }
        set drop [expr {20 * log10([dict get $high hd2] / [dict get $low hd2])}]
        lappend rows [comparison pair $corner 1/[lindex $ratios end] hd2_drop_db inf [format %.2f $drop] - \
            ">= $cancellation_db" [expr {$drop >= $cancellation_db ? "pass" : "miss"}]]
    }
    lappend rows [compare_noise pair $first $m [dict get $predicted $first $m noise] \
        [expr {1e-9 * [dict get $simulated pair-noise-m$m-$first noise_nv]}] $noise_tolerance]
    if {$cell} {
        set bench [dict get $simulated hd-$cell_corner]
        set peak [expr {[dict get $bench in_vpp_mv] / 2000.0}]
        set guess [cell_prediction $tables $cell_corner $devices $peak]
        foreach quantity {hd2 hd3} {
            set p [dbc [dict get $guess $quantity]]
            set s [dict get $bench ${quantity}_dbc]
            set difference [expr {$p eq "-inf" ? "-" : [format %.2f [expr {$p - $s}]]}]
            lappend rows [comparison cell $cell_corner 1 ${quantity}_dbc $p [format %.2f $s] $difference - listed]
        }
        lappend rows [comparison cell $cell_corner 1 output_vpp [format %.4f [expr {2 * abs([dict get $guess gain]) * $peak}]] \
            [format %.4f [dict get $bench out_vpp]] - - listed]
        foreach fingers {drawn table} {
            lappend rows [compare_noise cell-$fingers $cell_corner 1 [dict get $guess noise] \
                [expr {1e-9 * [dict get $simulated cell-noise-$fingers-$cell_corner noise_nv]}] $noise_tolerance]
        }
    }

    # report
    file mkdir $out
    set lines [list [join $report_columns \t]]
    foreach row $rows {
        lappend lines [join [lmap column $report_columns {dict get $row $column}] \t]
    }
    fileutil::writeFile [file join $out report.tsv] [join $lines \n]\n
    foreach row $rows {
        puts [format "%-5s %-8s m %-4s %-12s predicted %-9s simulated %-9s difference %-7s %s" \
            [dict get $row circuit] [dict get $row corner] [dict get $row m] [dict get $row quantity] \
            [dict get $row predicted] [dict get $row simulated] [dict get $row difference] [dict get $row status]]
    }
    set worst [luzag::characterise::worst [dict map {corner values} $predicted {
        dict get $values 1 hd3
    }] greatest]
    puts "worst predicted HD3 of the pair at m = 1: [dbc [lindex $worst 1]] dBc at [lindex $worst 0]"
    set misses 0
    foreach row $rows {
        if {[dict get $row status] eq "miss"} {
            incr misses
            puts "miss: [dict get $row circuit] [dict get $row corner] m [dict get $row m] [dict get $row quantity]\
                predicted [dict get $row predicted] simulated [dict get $row simulated]"
        }
    }
    set passed [llength [lsearch -all -exact [lmap row $rows {dict get $row status}] pass]]
    puts "cancel: [llength $rows] rows, $passed within tolerance, $misses missed"
    return [dict create rows $rows failed [expr {[dict get $options -strict] && $misses > 0}]]
}
