package require fileutil

namespace eval luzag::kernels {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Two matched table devices, the same total current from the supply and the same peak input for all
    # four kernels. Each device has its bulk tied to its source and its drain 1.0 V above it.
    variable model sg13_hv_nmos
    variable length 0.45
    variable width 10
    variable finger 2
    variable total 200e-6
    variable amplitude 0.1
    variable vds 1.0

    # share of the total current that VCCSa carries under constant VDelta
    variable share 0.75

    # headroom allowances for a current source or a load and for the peak output swing of one side
    variable source_allowance 0.3
    variable swing_allowance 0.25

    # The four kernels of table 8-3 with the facts of their topology that the pick reads, each with its
    # reason. Only the NDR/ISS and the headroom are worked out from the tables.
    variable kernels {
        constant_vsigma {
            class {VP, VSigma} number 1
            settable 0 settable_reason "the input common mode on both gates sets the current, no tail does"
            rejects 0 rejects_reason "a move of the input common mode moves both currents and so Gm"
        }
        constant_vdelta {
            class {VP, VDelta} number 2
            settable 0 settable_reason "the gate voltage and the offset VDelta set both currents"
            rejects 0 rejects_reason "its one input VP is taken against the supply, so it has no common mode to reject"
        }
        constant_isigma {
            class {VDelta, ISigma} number 3
            settable 1 settable_reason "the tail current sets both currents"
            rejects 1 rejects_reason "the tail holds the sum of the currents whatever the input common mode"
        }
        constant_idelta {
            class {VSigma, IDelta} number 4
            settable 0 settable_reason "the DC level of the input across the stack sets its one current"
            rejects 0 rejects_reason "its one input VSigma is taken against the supply, so it has no common mode to reject"
        }
    }

    variable frequency 10e6
    variable hd_tolerance_db 2.0
    variable noise_tolerance 0.10

    variable columns {kernel corner gm_s hd3_dbc noise_nv vip3_v ndr_iss_per_a headroom_vi_v headroom_iv_v}

    # The rules of the pick in their order. The first seven columns of choice.tsv are those of the file
    # before it carried a verdict for each rule, so a reader that takes them by place still finds them.
    variable rules {bias common_mode headroom ndr_iss}
    variable choice_columns {kernel class status worst_ndr_iss_per_a worst_corner given_up reasons
        bias_rule common_mode_rule headroom_rule ndr_iss_rule headroom_margin_v}
}

proc luzag::kernels::names {} {
    variable kernels
    return [dict keys $kernels]
}

proc luzag::kernels::device {index current vds} {
    variable length
    variable width
    return [luzag::cancel::vccs_at_current $index $length $width $current $vds 0]
}

# a diode-connected device sits at VDS = VGS, found by a counted number of passes
proc luzag::kernels::diode {index current} {
    variable vds
    set drain $vds
    for {set pass 0} {$pass < 20} {incr pass} {
        set device [device $index $current $drain]
        if {abs([dict get $device vgs] - $drain) < 1e-6} {
            break
        }
        set drain [dict get $device vgs]
    }
    return $device
}

# 2 ID / g1, the saturation voltage of a device in strong inversion
proc luzag::kernels::vdsat {device} {
    return [expr {2.0 * [dict get $device id] / [dict get $device g1]}]
}

# The series of the output current in the input voltage, the output noise current density and the
# headroom of one kernel at one corner, from table 8-2 and equation 7.4.
proc luzag::kernels::kernel {name index} {
    variable total
    variable share
    variable vds
    variable source_allowance
    variable swing_allowance
    set margin [expr {$source_allowance + $swing_allowance}]
    switch -- $name {
        constant_vsigma {
            # VP on gate a and VSigma - VP on gate b, output IDelta
            set a [device $index [expr {$total / 2}] $vds]
            set b $a
            set series [list [expr {[dict get $a g1] + [dict get $b g1]}] [expr {[dict get $a g2] - [dict get $b g2]}] \
                [expr {[dict get $a g3] + [dict get $b g3]}]]
            set noise [expr {[dict get $a sid] + [dict get $b sid]}]
            set vi [expr {[vdsat $a] + $margin}]
            set iv [expr {[dict get $a vgs] + $margin}]
            set devices [list $a $b]
        }
        constant_vdelta {
            # VP on both gates, VCCSb offset by VDelta to carry the smaller share, output IDelta
            set a [device $index [expr {$share * $total}] $vds]
            set b [device $index [expr {(1 - $share) * $total}] $vds]
            set series {}
            foreach order {g1 g2 g3} {
                lappend series [expr {[dict get $a $order] - [dict get $b $order]}]
            }
            set noise [expr {[dict get $a sid] + [dict get $b sid]}]
            set vi [expr {[vdsat $a] + $margin}]
            set iv [expr {[dict get $a vgs] + $margin}]
            set devices [list $a $b]
        }
        constant_isigma {
            # the pair with a tail, output IDelta / 2
            set a [device $index [expr {$total / 2}] $vds]
            set b $a
            set series [dict get [luzag::cancel::pair_series $a $b] current]
            set noise [expr {[dict get [luzag::cancel::pair_noise $a $b] current] / 4}]
            set vi [expr {$source_allowance + [dict get $a vgs] + [vdsat $a] + $margin}]
            set iv [expr {$source_allowance + [dict get $a vgs] + $margin}]
            set devices [list $a $b]
        }
        constant_idelta {
            # VCCSa stacked on a diode-connected VCCSb, input VSigma across both, output the one current
            set a [device $index $total $vds]
            set b [diode $index $total]
            set gb [expr {[dict get $b g1] + [dict get $b gds]}]
            dict set b g1 $gb
            set inverse {}
            foreach ra [luzag::cancel::inverse [list [dict get $a g1] [dict get $a g2] [dict get $a g3]]] \
                    rb [luzag::cancel::inverse [list $gb [dict get $b g2] [dict get $b g3]]] {
                lappend inverse [expr {$ra + $rb}]
            }
            set series [luzag::cancel::inverse $inverse]
            set ga [dict get $a g1]
            set noise [expr {($gb ** 2 * [dict get $a sid] + $ga ** 2 * [dict get $b sid]) / ($ga + $gb) ** 2}]
            set vi [expr {[dict get $b vgs] + [dict get $a vgs] + [vdsat $a] + $margin}]
            set iv [expr {[dict get $b vgs] + [dict get $a vgs] + $margin}]
            set devices [list $a $b]
        }
        default {
            error "unknown kernel '$name' (kernels are [join [names] {, }])"
        }
    }
    return [dict create series $series noise $noise headroom_vi $vi headroom_iv $iv devices $devices]
}

# Gm, HD3 at the common peak input, input noise, VIP3 and NDR/ISS of equation 8.6 with the noise as
# the output current density the kernel gives, so no NEF of a single VCCS is assumed
proc luzag::kernels::figures {kernel} {
    variable total
    variable amplitude
    lassign [dict get $kernel series] c1 c2 c3
    if {$c1 == 0 || $c3 == 0} {
        error "a kernel with no first- or third-order term has no VIP3"
    }
    set vip3 [expr {2.0 * sqrt(abs($c1 / $c3))}]
    set hd3 [lindex [luzag::cancel::harmonics [dict get $kernel series] $amplitude] 1]
    set noise [dict get $kernel noise]
    return [dict create gm $c1 hd3 $hd3 vip3 $vip3 noise [expr {sqrt($noise) / abs($c1)}] \
        ndr [expr {0.5 * ($c1 * $vip3) ** 2 / ($noise * $total)}]]
}

# Whether a kernel fits the supply at every corner, from the voltage it needs as V-I and as I-V
# converter at each corner (a dict of corner and a dict of headroom_vi and headroom_iv). Each need is
# held against its own corner's supply, and the least margin is found with corners in the order of the
# specification table and V-I before I-V, so a tie goes to the first of them whatever the order given.
proc luzag::kernels::headroom {needs} {
    if {[dict size $needs] == 0} {
        error "no headroom to judge"
    }
    set order [luzag::ngspice::corner_names]
    foreach corner [dict keys $needs] {
        luzag::ngspice::corner $corner
    }
    set worst {}
    foreach corner $order {
        if {![dict exists $needs $corner]} continue
        set supply [dict get [luzag::ngspice::corner $corner] vdd]
        foreach {key side} {headroom_vi V-I headroom_iv I-V} {
            if {![dict exists $needs $corner $key]} {
                error "no $key at $corner"
            }
            set needed [dict get $needs $corner $key]
            if {![luzag::finite $needed]} {
                error "$key '$needed' at $corner is not a number"
            }
            set margin [expr {$supply - $needed}]
            if {$worst eq {} || $margin < [dict get $worst margin]} {
                set worst [dict create margin $margin needed $needed supply $supply corner $corner side $side]
            }
        }
    }
    set needed [dict get $worst needed]
    set supply [dict get $worst supply]
    set corner [dict get $worst corner]
    set side [dict get $worst side]
    return [dict create fits [expr {$needed <= $supply}] margin [dict get $worst margin] corner $corner side $side \
        reason "it needs [format %.3f $needed] V as $side converter at $corner against [format %g $supply] V"]
}

# The pick of the plan's rule asks for a Gm set by a bias current, rejection of the input common mode, the
# headroom at every corner, then the best worst-corner NDR/ISS. Kernels are visited in one fixed order
# and corners in the order of the specification table, so neither the order of the records nor of
# their corners moves the pick. Each record holds name, settable, rejects, fits and ndr (a dict of
# corner and value), and the reason of each rule it fails. Every kernel is held against every rule, so
# that one passed over for its bias still shows a headroom it misses, and the last rule is held against
# the pick, a tie going to the kernel first in table 8-3 as in the pick itself.
proc luzag::kernels::pick {records} {
    set order [names]
    set by_name {}
    set worst {}
    foreach record $records {
        if {![dict exists $record name]} {
            error "a record has no kernel name"
        }
        set name [dict get $record name]
        if {$name ni $order} {
            error "unknown kernel '$name' among the records"
        }
        if {[dict exists $by_name $name]} {
            error "kernel '$name' is named twice among the records"
        }
        foreach key {settable rejects fits ndr} {
            if {![dict exists $record $key]} {
                error "the record of $name has no $key"
            }
        }
        foreach flag {settable rejects fits} {
            if {![string is boolean -strict [dict get $record $flag]]} {
                error "$flag '[dict get $record $flag]' of $name is neither 1 nor 0"
            }
        }
        dict set worst $name [luzag::characterise::worst [dict get $record ndr] least]
        dict set by_name $name $record
    }

    # the first three rules
    set failed {}
    set verdicts {}
    set chosen {}
    set best_overall {}
    foreach name $order {
        if {![dict exists $by_name $name]} continue
        set record [dict get $by_name $name]
        set value [lindex [dict get $worst $name] 1]
        if {$best_overall eq {} || $value > [lindex $best_overall 1]} {
            set best_overall [list $name $value]
        }
        set reasons {}
        foreach {rule flag text} {
            bias settable "its Gm is not set by a bias current"
            common_mode rejects "it does not reject the input common mode"
            headroom fits "it does not fit the headroom"
        } {
            if {[dict get $record $flag]} {
                dict set verdicts $name $rule pass
            } else {
                dict set verdicts $name $rule fail
                if {![dict exists $record ${flag}_reason]} {
                    error "the record of $name has no ${flag}_reason"
                }
                lappend reasons "$text: [dict get $record ${flag}_reason]"
            }
        }
        dict set failed $name $reasons
        if {[llength $reasons] == 0 && ($chosen eq {} || $value > [lindex $chosen 1])} {
            set chosen [list $name $value]
        }
    }
    if {$chosen eq {}} {
        error "no kernel passes the first three rules of the pick"
    }
    lassign $chosen picked picked_value

    # the last rule, against the pick
    foreach name [dict keys $failed] {
        set value [lindex [dict get $worst $name] 1]
        if {$value < $picked_value} {
            dict set verdicts $name ndr_iss fail
            dict lappend failed $name "its worst-corner NDR/ISS is below that of $picked"
        } elseif {$value == $picked_value && [lsearch $order $name] > [lsearch $order $picked]} {
            dict set verdicts $name ndr_iss fail
            dict lappend failed $name "its worst-corner NDR/ISS equals that of $picked, which comes first in table 8-3"
        } else {
            dict set verdicts $name ndr_iss pass
        }
    }

    set reasons {}
    dict for {name list} $failed {
        if {[llength $list] > 0} {
            dict set reasons $name [join $list "; "]
        }
    }
    return [dict create kernel $picked ndr $picked_value best [lindex $best_overall 0] \
        best_ndr [lindex $best_overall 1] given_up [expr {[lindex $best_overall 1] / $picked_value}] \
        reasons $reasons failed $failed verdicts $verdicts worst $worst]
}

# the lines of choice.tsv, one a kernel in the order of table 8-3, with the headroom margin of each record
proc luzag::kernels::choice_rows {choice records} {
    variable kernels
    variable rules
    set margins {}
    foreach record $records {
        dict set margins [dict get $record name] [format %.3f [dict get $record headroom_margin]]
    }
    set lines {}
    foreach name [names] {
        if {![dict exists $choice worst $name]} continue
        lassign [dict get $choice worst $name] corner value
        set picked [expr {$name eq [dict get $choice kernel]}]
        set line [dict create kernel $name class [dict get $kernels $name class] \
            status [expr {$picked ? "picked" : "passed over"}] worst_ndr_iss_per_a [format %.4g $value] \
            worst_corner $corner given_up [expr {$picked ? [format %.3f [dict get $choice given_up]] : "-"}] \
            reasons [expr {$picked ? "-" : [dict get $choice reasons $name]}] \
            headroom_margin_v [dict get $margins $name]]
        foreach rule $rules {
            dict set line ${rule}_rule [dict get $choice verdicts $name $rule]
        }
        lappend lines $line
    }
    return $lines
}

# one printed line for each rule that a kernel fails, kernels in the order of table 8-3
proc luzag::kernels::passed_over {choice} {
    set lines {}
    foreach name [names] {
        if {![dict exists $choice failed $name]} continue
        foreach reason [dict get $choice failed $name] {
            lappend lines "passed over: $name, $reason"
        }
    }
    return $lines
}

# One deck a kernel at one corner, with a .noise run of the output current referred to the input, then a
# coherent transient for its harmonics, each device as placed by the tables.
proc luzag::kernels::deck {kit corner name kernel} {
    variable model
    variable length
    variable width
    variable finger
    variable vds
    variable amplitude
    variable frequency
    lassign [dict get $kernel devices] a b
    set count [expr {round($width / $finger)}]
    set va [format %.6f [dict get $a vgs]]
    set vb [format %.6f [dict get $b vgs]]
    switch -- $name {
        constant_vsigma {
            set netlist [list "vbias g0 0 dc $va" "vin vin 0 dc 0 ac 1 sin(0 $amplitude $frequency)" \
                "ea ga g0 vin 0 1" "eb gb g0 vin 0 -1" \
                {*}[luzag::netlist::instance_lines xa da ga 0 0 $model $finger $length $count] "vda da 0 dc $vds" \
                {*}[luzag::netlist::instance_lines xb db gb 0 0 $model $finger $length $count] "vdb db 0 dc $vds" \
                "hsa sa 0 vda 1" "hout out sa vdb -1"]
        }
        constant_vdelta {
            set offset [format %.6f [expr {$va - $vb}]]
            set netlist [list "vin g 0 dc $va ac 1 sin($va $amplitude $frequency)" \
                {*}[luzag::netlist::instance_lines xa da g 0 0 $model $finger $length $count] "vda da 0 dc $vds" \
                "vsb sb 0 dc $offset" {*}[luzag::netlist::instance_lines xb db g sb sb $model $finger $length $count] "vdb db 0 dc [expr {$offset + $vds}]" \
                "hsa sa 0 vda 1" "hout out sa vdb -1"]
        }
        constant_isigma {
            set tail [format %.9g [expr {[dict get $a id] + [dict get $b id]}]]
            set netlist [list "vcm cm 0 dc [expr {0.5 + $va}]" "vin vin 0 dc 0 ac 1 sin(0 $amplitude $frequency)" \
                "ea ga cm vin 0 0.5" "eb gb cm vin 0 -0.5" \
                {*}[luzag::netlist::instance_lines xa da ga s s $model $finger $length $count] {*}[luzag::netlist::instance_lines xb db gb s s $model $finger $length $count] "itail s 0 dc $tail" \
                "efa fa 0 s 0 1" "vda da fa dc $vds" "efb fb 0 s 0 1" "vdb db fb dc $vds" \
                "hout out 0 vda 1"]
        }
        constant_idelta {
            set input [format %.6f [expr {$va + $vb}]]
            set netlist [list "vin g 0 dc $input ac 1 sin($input $amplitude $frequency)" \
                {*}[luzag::netlist::instance_lines xb x x 0 0 $model $finger $length $count] {*}[luzag::netlist::instance_lines xa da g x x $model $finger $length $count] \
                "efa fa 0 x 0 1" "vda da fa dc $vds" "hout out 0 vda 1"]
        }
        default {
            error "unknown kernel '$name'"
        }
    }
    set control [list \
        "noise v(out) vin lin 1 $frequency $frequency" \
        "let noise_nv = 1e9 * inoise_spectrum" \
        "print noise_nv" \
        {*}[luzag::cancel::fft_control v(out)]]
    return [luzag::ngspice::deck $kit $corner "kernel $name of two $model at $corner" [list ".option reltol=1e-9" {*}$netlist] $control]
}

proc luzag::kernels::write {path columns rows} {
    file mkdir [file dirname $path]
    set lines [list [join $columns \t]]
    foreach row $rows {
        lappend lines [join [lmap column $columns {dict get $row $column}] \t]
    }
    fileutil::writeFile $path [join $lines \n]\n
}

proc luzag::kernels::main {arguments} {
    variable model
    variable kernels
    variable columns
    variable choice_columns
    variable hd_tolerance_db
    variable noise_tolerance
    variable finger
    set options [luzag::options [dict create -tables [luzag::ngspice::folder characterise] \
        -corners [luzag::ngspice::corner_names] -second 1 -kit ihp-sg13g2 -workers "" \
        -out [luzag::ngspice::folder kernels]] $arguments]
    set kit [dict get $options -kit]
    luzag::ngspice::kit_root $kit
    set corners [dict get $options -corners]
    if {[llength $corners] == 0} {
        error "the list of corners is empty"
    }
    foreach corner $corners {
        luzag::ngspice::corner $corner
    }
    if {![string is boolean -strict [dict get $options -second]]} {
        error "-second '[dict get $options -second]' is neither 1 nor 0"
    }
    set workers [dict get $options -workers]
    if {$workers eq ""} {
        set workers [luzag::pool::workers [luzag::pool::cores]]
    }
    set out [file normalize [dict get $options -out]]

    # kernels at each corner
    set rows {}
    set evaluated {}
    foreach corner $corners {
        set index [luzag::cancel::table [dict get $options -tables] $model $corner $finger]
        foreach name [names] {
            set kernel [kernel $name $index]
            set figures [figures $kernel]
            dict set evaluated $name $corner [dict merge $kernel $figures]
            lappend rows [dict create kernel $name corner $corner gm_s [format %.5g [dict get $figures gm]] \
                hd3_dbc [luzag::cancel::dbc [dict get $figures hd3]] \
                noise_nv [format %.4g [expr {1e9 * [dict get $figures noise]}]] \
                vip3_v [format %.4g [dict get $figures vip3]] ndr_iss_per_a [format %.4g [dict get $figures ndr]] \
                headroom_vi_v [format %.3f [dict get $kernel headroom_vi]] \
                headroom_iv_v [format %.3f [dict get $kernel headroom_iv]]]
        }
    }
    write [file join $out ndr.tsv] $columns $rows

    # the pick
    set records {}
    foreach name [names] {
        set ndr {}
        set needs {}
        foreach corner $corners {
            set entry [dict get $evaluated $name $corner]
            dict set ndr $corner [dict get $entry ndr]
            dict set needs $corner [dict filter $entry key headroom_vi headroom_iv]
        }
        set headroom [headroom $needs]
        lappend records [dict merge [dict get $kernels $name] [dict create name $name ndr $ndr \
            fits [dict get $headroom fits] fits_reason [dict get $headroom reason] \
            headroom_margin [dict get $headroom margin]]]
    }
    set choice [pick $records]
    write [file join $out choice.tsv] $choice_columns [choice_rows $choice $records]

    foreach corner $corners {
        puts "kernels at $corner:"
        foreach row $rows {
            if {[dict get $row corner] ne $corner} continue
            puts [format "  %-16s Gm %-10s HD3 %-8s dBc noise %-7s nV/rtHz VIP3 %-7s V NDR/ISS %-10s /A headroom %s V-I, %s I-V" \
                [dict get $row kernel] [dict get $row gm_s] [dict get $row hd3_dbc] [dict get $row noise_nv] \
                [dict get $row vip3_v] [dict get $row ndr_iss_per_a] [dict get $row headroom_vi_v] [dict get $row headroom_iv_v]]
        }
    }
    puts "pick: [dict get $choice kernel], worst-corner NDR/ISS [format %.4g [dict get $choice ndr]] /A, giving up\
        [format %.3f [dict get $choice given_up]] times against [dict get $choice best] ([format %.4g [dict get $choice best_ndr]] /A)"
    foreach line [passed_over $choice] {
        puts $line
    }

    # second simulation
    set comparisons {}
    if {[dict get $options -second]} {
        set corner [expr {"tt" in $corners ? "tt" : [lindex $corners 0]}]
        set jobs {}
        foreach name [names] {
            lappend jobs [file join $out $name-$corner] [deck $kit $corner $name [dict get $evaluated $name $corner]]
        }
        set status [luzag::pool::run $kit $jobs $workers]
        foreach name [names] {
            set run [file normalize [file join $out $name-$corner]]
            if {[dict get $status $run] ne ""} {
                error "run of luzag kernels failed: [dict get $status $run]"
            }
            set simulated [luzag::ngspice::read_output $run {noise_nv hd2 hd3}]
            set entry [dict get $evaluated $name $corner]
            lappend comparisons [luzag::cancel::compare_db $name $corner 1 hd3_dbc [dict get $entry hd3] \
                [dict get $simulated hd3] $hd_tolerance_db]
            lappend comparisons [luzag::cancel::compare_noise $name $corner 1 [dict get $entry noise] \
                [expr {1e-9 * [dict get $simulated noise_nv]}] $noise_tolerance]
        }
        write [file join $out second.tsv] $luzag::cancel::report_columns $comparisons
        foreach row $comparisons {
            puts [format "second: %-16s %-8s %-9s table %-10s ngspice %-10s difference %-7s %s" \
                [dict get $row circuit] [dict get $row corner] [dict get $row quantity] [dict get $row predicted] \
                [dict get $row simulated] [dict get $row difference] [dict get $row status]]
        }
    }
    return [dict create rows $rows choice $choice comparisons $comparisons]
}
