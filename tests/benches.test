package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib luzag ngspice.tcl]
source [file join $root lib luzag options.tcl]
source [file join $root lib luzag opcheck.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests benches]

source [file join $root tests harness.tcl]

# worst distance from a least-squares line, computed apart from the bench
proc line_error {xs ys} {
    set n [llength $xs]
    set xmean [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ymean [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $xmean) * ($y - $ymean)}]
        set sxx [expr {$sxx + ($x - $xmean) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $ymean - $slope * ($x - $xmean)))}]
    }
    return $worst
}

proc stand_in_gains {shape} {
    set us {}
    set gains {}
    for {set k 0} {$k <= 10} {incr k} {
        set u [expr {$k / 10.0}]
        lappend us $u
        lappend gains [expr {-6 + 20 * $u + ($shape eq "rising" ? 4 * $u ** 3 : -4 * (1 - $u) ** 3)}]
    }
    return [list $us $gains]
}

foreach shape {rising falling} {
    test benches-gain-$shape "gain bench on a stand-in whose fit error peaks [expr {$shape eq {rising} ? {high} : {low}}] in the range" -body {
        set values [bench gain [file join $cases standin_gain_$shape.spice] {max_gain_db min_gain_db db_linear_error_db}]
        lassign [stand_in_gains $shape] us gains
        list [format %.3f [dict get $values max_gain_db]] [format %.3f [dict get $values min_gain_db]] \
            [expr {abs([dict get $values db_linear_error_db] - [line_error $us $gains]) < 1e-3}]
    } -result [expr {$shape eq "rising" ? {18.000 -6.000 1} : {14.000 -10.000 1}}]
}

test benches-bw-1 {one pole at 300 MHz reads as 300 MHz within 1 percent} -body {
    set values [bench bw [file join $cases standin_bw.spice] bw_mhz]
    expr {abs([dict get $values bw_mhz] / 300.0 - 1) < 0.01}
} -result 1

test benches-bw-2 {a response that never falls 3 dB is an error, not a figure} -body {
    bench bw [file join $cases standin_flat.spice] bw_mhz
} -returnCodes error -match glob -result "ngspice reported an error in *measure*bw*"

foreach {shape expected} {falling 1.100 rising 1.200} {
    test benches-op-$shape "supply current is the greater of the two ends, $shape draw" -body {
        format %.3f [dict get [bench op [file join $cases standin_op_$shape.spice] idd_max_ma] idd_max_ma]
    } -result $expected
}

# a second-order low-pass with damping 0.5 overshoots by exp(-pi 0.5 / sqrt(0.75)) = 16.30 %
# and peaks by 1 / (2 0.5 sqrt(0.75)), 1.249 dB
foreach shape {rising falling} {
    test benches-cmfb-$shape "common-mode figures take the less damped end, $shape damping" -body {
        set values [bench cmfb [file join $cases standin_cmfb_$shape.spice] \
            {cm_overshoot_pct cm_settle_ns cm_peaking_db cm_supply_shift_mv cm_supply_peak_mv}]
        list [expr {abs([dict get $values cm_overshoot_pct] - 16.30) < 0.3}] \
            [expr {abs([dict get $values cm_peaking_db] - 1.249) < 0.05}] \
            [expr {abs([dict get $values cm_supply_shift_mv] - 30.0) < 0.1}] \
            [expr {[dict get $values cm_supply_peak_mv] > 30.0 && [dict get $values cm_supply_peak_mv] < 35.0}] \
            [expr {[dict get $values cm_settle_ns] > 15 && [dict get $values cm_settle_ns] < 35}]
    } -result {1 1 1 1 1}
}

# harmonics of a1 v + a2 v^2 + a3 v^3 at peak input A are a1 A + 3/4 a3 A^3, a2 A^2 / 2 and a3 A^3 / 4,
# and the output swings 2 (a1 A + a3 A^3) peak to peak while the slope stays positive
proc polynomial_distortion {a1 a2 a3 amplitude} {
    set first [expr {$a1 * $amplitude + 0.75 * $a3 * $amplitude ** 3}]
    set second [expr {$a2 * $amplitude ** 2 / 2}]
    set third [expr {$a3 * $amplitude ** 3 / 4}]
    return [dict create hd2_dbc [expr {20 * log10($second / $first)}] hd3_dbc [expr {20 * log10($third / $first)}] \
        hd2_pct [expr {100 * $second / $first}] out_vpp [expr {2 * ($a1 * $amplitude + $a3 * $amplitude ** 3)}]]
}

foreach {lead coefficients} {second {2 0.32 1.6} third {2 0.1 5}} {
    test benches-hd-$lead "distortion figures of a known polynomial, the $lead harmonic larger" -body {
        set values [bench hd [file join $cases standin_hd_$lead.spice] {hd2_dbc hd3_dbc hd2_pct out_vpp in_vpp_mv}]
        set expected [polynomial_distortion {*}$coefficients [expr {[dict get $values in_vpp_mv] / 2000}]]
        list [expr {abs([dict get $values hd2_dbc] - [dict get $expected hd2_dbc]) < 0.02}] \
            [expr {abs([dict get $values hd3_dbc] - [dict get $expected hd3_dbc]) < 0.02}] \
            [expr {abs([dict get $values hd2_pct] / [dict get $expected hd2_pct] - 1) < 0.003}] \
            [expr {abs([dict get $values out_vpp] - [dict get $expected out_vpp]) < 0.001}] \
            [expr {abs([dict get $values out_vpp] - 0.5) < 0.03}]
    } -result {1 1 1 1 1}
}

test benches-hd-open {a cell with no gain to set the tone by is an error, not a figure} -body {
    bench hd [file join $cases standin_hd_open.spice] {hd2_dbc hd3_dbc hd2_pct out_vpp in_vpp_mv}
} -returnCodes error -match glob -result "ngspice reported an error in *divide*"

# x - k x^3 at 0.25 V peak out gives HD3 (k / 64) / (1 - 3 k / 64) and 0.5 - k / 32 Vpp,
# -37.730 dBc and 0.475 V at the end where k = 0.8
foreach shape {rising falling} {
    test benches-hdrange-$shape "worst third harmonic and least swing over the range, $shape distortion" -body {
        set names {hd3_worst_dbc out_vpp_least}
        foreach ua {0 10 20 30 40 50 60 70 80 90 100} {
            lappend names hd3_dbc_ictrl$ua out_vpp_ictrl$ua
        }
        set values [bench hdrange [file join $cases standin_hdrange_$shape.spice] $names]
        set points [dict filter $values key hd3_dbc_ictrl*]
        set swings [dict filter $values key out_vpp_ictrl*]
        list [expr {[dict get $values hd3_worst_dbc] == [tcl::mathfunc::max {*}[dict values $points]]}] \
            [expr {abs([dict get $values hd3_worst_dbc] - 20 * log10(0.8 / 64 / (1 - 2.4 / 64))) < 0.02}] \
            [expr {[dict get $values out_vpp_least] == [tcl::mathfunc::min {*}[dict values $swings]]}] \
            [expr {abs([dict get $values out_vpp_least] - 0.475) < 0.001}]
    } -result {1 1 1 1}
}

# two 1 kohm loads at 300.15 K behind a differential gain of 2 g R give sqrt(2 4kT R) / (2 g R),
# 2.879 nV at g = 1 mS and 1.439 nV at 2 mS
proc load_noise_nv {siemens} {
    expr {sqrt(2 * 4 * 1.380649e-23 * 300.15 * 1e3) / (2 * $siemens * 1e3) * 1e9}
}

foreach {shape top bottom} {rising 1e-3 2e-3 falling 2e-3 1e-3} {
    test benches-noise-$shape "input-referred noise at both ends and the worse of them, $shape with ictrl" -body {
        set values [bench noise [file join $cases standin_noise_$shape.spice] {vn_max_nv vn_maxgain_nv vn_mingain_nv}]
        list [expr {abs([dict get $values vn_maxgain_nv] / [load_noise_nv $top] - 1) < 0.01}] \
            [expr {abs([dict get $values vn_mingain_nv] / [load_noise_nv $bottom] - 1) < 0.01}] \
            [expr {abs([dict get $values vn_max_nv] / [load_noise_nv 1e-3] - 1) < 0.01}]
    } -result {1 1 1}
}

test benches-noise-portless {a cell that lacks the vss port is an error, not a figure} -body {
    bench noise [file join $cases standin_noise_portless.spice] {vn_max_nv vn_maxgain_nv vn_mingain_nv}
} -returnCodes error -match glob -result "ngspice exited with status*"

test benches-noise-open {a cell with no device from input to output is an error, not a figure} -body {
    bench noise [file join $cases standin_noise_open.spice] {vn_max_nv vn_maxgain_nv vn_mingain_nv}
} -returnCodes error -match glob -result "ngspice reported an error in *divide*"

# the tail copies outside the block against the tail inside it
test benches-op-replica {the load-tail copy reads the margin that the op check reads on MTL} -body {
    set values [bench op [file join $root cells vga.spice] tail_load_margin_low_v]
    set check [luzag::opcheck::run ihp-sg13g2 tt 0 [file join $root cells vga.spice] [file join $scratch opcheck_tt]]
    foreach row [dict get $check rows] {
        if {[dict get $row name] eq "XMTL"} {
            set margin [dict get $row margin]
        }
    }
    expr {abs([dict get $values tail_load_margin_low_v] - $margin) < 0.005}
} -result 1

cleanupTests
