package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib luzag ngspice.tcl]
source [file join $root lib luzag opcheck.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests benches]

# a bench as signoff would run it, with the kit at tt and a stand-in cell in place of the schematic
proc bench {name cell expected} {
    set text [fileutil::cat [file join $::root benches $name.sp]]
    set lines {}
    foreach line [split $text \n] {
        if {[string match ".lib cornerMOShv.lib *" $line]} {
            lappend lines ".option seed=1" {*}[luzag::ngspice::corner_lines ihp-sg13g2 tt]
        } elseif {$line eq ".include ../cells/vga.spice"} {
            lappend lines ".include $cell"
        } else {
            lappend lines $line
        }
    }
    set folder [file join $::scratch $name-[file rootname [file tail $cell]]]
    return [luzag::ngspice::run ihp-sg13g2 $folder [join $lines \n] $expected]
}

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
