package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice options opcheck pool model draw compare size mismatch} {
    source [file join $root lib luzag $step.tcl]
}
set cases [file join $root tests cases]
set scratch [file join $root build tests psrr]
file delete -force $scratch
source [file join $root tests harness.tcl]
set schematic [file join $root cells vga.spice]

set points {min_gain_1mhz min_gain_10mhz max_gain_1mhz max_gain_10mhz}
set names {psrr_dm_pct psrr_cm_pct psrr_dm_db psrr_cm_db}
foreach part {dm cm} {
    foreach point $points {
        lappend names psrr_${part}_${point}_pct
    }
}

# the stand-ins filter the ripple through 1 kohm and 50 pF
proc pole_ratio {megahertz} {
    expr {$megahertz * 1e6 * 2 * acos(-1) * 1e3 * 50e-12}
}

proc low_pass {megahertz} {
    set x [pole_ratio $megahertz]
    expr {1 / sqrt(1 + $x ** 2)}
}

proc high_pass {megahertz} {
    set x [pole_ratio $megahertz]
    expr {$x / sqrt(1 + $x ** 2)}
}

proc flat {megahertz} {
    return 1.0
}

# Figures of a stand-in whose differential gain and planted supply parts are straight lines in u = ictrl / 100 uA,
# each given by its values at u = 0 and 1. A supply part below 1e-8 % reads as 0 % and 200 dB.
proc planted {gain dm dm_filter cm cm_filter} {
    set figures {}
    foreach point $::points {
        lassign [split $point _] end - frequency
        set u [expr {$end eq "max"}]
        set megahertz [string range $frequency 0 end-3]
        set divisor [expr {[lindex $gain 0] + $u * ([lindex $gain 1] - [lindex $gain 0])}]
        foreach part {dm cm} {
            set ends [set $part]
            set filter [set ${part}_filter]
            set pct [expr {100 * ([lindex $ends 0] + $u * ([lindex $ends 1] - [lindex $ends 0])) \
                * [$filter $megahertz] / $divisor}]
            dict set figures psrr_${part}_${point}_pct [expr {$pct > 1e-8 ? $pct : 0.0}]
        }
    }
    foreach part {dm cm} {
        set worst [tcl::mathfunc::max {*}[dict values [dict filter $figures key psrr_${part}_*]]]
        dict set figures psrr_${part}_pct $worst
        dict set figures psrr_${part}_db [expr {$worst > 0 ? -20 * log10($worst / 100) : 200.0}]
    }
    return $figures
}

# figures that differ from the closed form, dB to 0.001 dB and percent to 1e-4 of the value
proc misfits {cell expected} {
    set values [bench psrr [file join $::cases $cell] $::names]
    set wrong {}
    foreach name $::names {
        set value [dict get $values $name]
        set closed [dict get $expected $name]
        if {[string match *_db $name]} {
            set off [expr {abs($value - $closed) > 1e-3}]
        } else {
            set off [expr {abs($value - $closed) > 1e-4 * abs($closed)}]
        }
        if {$off} {
            lappend wrong "$name $value, closed form $closed"
        }
    }
    return $wrong
}

# a refused run: whether ngspice stopped on the division, and the reasons that the bench printed
proc refusal {cell} {
    if {![catch {bench psrr [file join $::cases $cell] $::names} message]} {
        return "printed figures"
    }
    set log [file join $::scratch psrr-[file rootname $cell] output.log]
    set reasons [regexp -all -inline -line {^error: .*$} [fileutil::cat $log]]
    return [list [string match "ngspice reported an error in *argument out of range for divide" $message] $reasons]
}

test psrr-maxgain {worst differential part at maximum gain and 10 MHz, worst common mode at minimum gain and 1 MHz} -body {
    misfits standin_psrr_maxgain.spice [planted {0.5 4} {0.001 0.04} high_pass {0.02 0.01} low_pass]
} -result {}

test psrr-mingain {worst differential part at minimum gain and 1 MHz, worst common mode at maximum gain and 10 MHz} -body {
    misfits standin_psrr_mingain.spice [planted {0.5 4} {0.02 0.04} low_pass {0.001 0.201} high_pass]
} -result {}

test psrr-edge {a gain of 1.1e-3 and an output at 0.26 of it still print, and a supply part above the gain is negative in dB} -body {
    set expected [planted {1.1e-3 2} {2.2e-3 3.2e-3} flat {1.5e-3 1.5e-3} flat]
    list [misfits standin_psrr_edge.spice $expected] [format %.4f [dict get $expected psrr_dm_db]] \
        [format %.4f [dict get $expected psrr_cm_db]]
} -result {{} -6.0206 -2.6940}

test psrr-matched {a matched block prints 0 % and 200 dB for the differential part} -body {
    set expected [planted {2 2} {0 0} flat {0.05 0.05} flat]
    list [misfits standin_psrr_matched.spice $expected] [dict get $expected psrr_dm_pct] [dict get $expected psrr_dm_db]
} -result {{} 0.0 200.0}

test psrr-floor-above {1.25e-8 % prints as it is, 198.06 dB} -body {
    misfits standin_psrr_above_floor.spice [planted {2 2} {2.5e-10 2.5e-10} flat {0.05 0.05} flat]
} -result {}

test psrr-floor-below {0.8e-8 % prints as 0 % and 200 dB} -body {
    set expected [planted {2 2} {1.6e-10 1.6e-10} flat {0.05 0.05} flat]
    list [misfits standin_psrr_below_floor.spice $expected] [dict get $expected psrr_dm_pct] [dict get $expected psrr_dm_db]
} -result {{} 0.0 200.0}

test psrr-weak {a gain of 0.9e-3 at one end is refused} -body {
    refusal standin_psrr_weak.spice
} -result {1 {{error: differential gain under 1e-3, no supply rejection to print}}}

test psrr-dead {a block with no gain at all is refused} -body {
    refusal standin_psrr_dead.spice
} -result {1 {{error: differential gain under 1e-3, no supply rejection to print}}}

test psrr-lopsided {an output at 0.24 of the differential gain is refused} -body {
    refusal standin_psrr_lopsided.spice
} -result {1 {{error: an output carries under a quarter of the differential gain}}}

test psrr-open {a block with outn left open is refused} -body {
    refusal standin_psrr_open.spice
} -result {1 {{error: an output carries under a quarter of the differential gain}}}

# ngspice either stops on the broken expression or crashes in its parser, run by run
test psrr-garbled {a cell that ngspice cannot parse fails the run} -body {
    bench psrr [file join $cases standin_psrr_garbled.spice] $names
} -returnCodes error -match regexp -result {^ngspice (exited with status 1 |did not run: child killed)}

test psrr-absent {a cell file that is not there fails the run} -body {
    bench psrr [file join $cases standin_psrr_absent.spice] $names
} -returnCodes error -match glob -result "ngspice exited with status 1 (Error: Could not find include file *standin_psrr_absent.spice)*"

# the schematic at tt, run once for the tests below
proc schematic_figures {} {
    if {![info exists ::schematic_figures]} {
        set ::schematic_figures [bench psrr $::schematic $::names]
    }
    return $::schematic_figures
}

proc sum {rows fields args} {
    set total 0.0
    foreach device $args {
        foreach field $fields {
            set total [expr {$total + [dict get $rows $device $field]}]
        }
    }
    return $total
}

# The output common mode settles where the extra current of the PMOS sources meets that of the load tail, over
# the loop's transconductance plus the conductance of the load pair riding on the gds of MTL. The sources gain
# gm_P gds_MNB / gm_MPB through the droop of pb and their own gds. The load tail gains gm_MTL v_nl with
# v_nl = (gm_MPL gds_MNA / gm_MPA + gds_MPL) / gm_MDL, and the loop pulls the outputs toward the ripple of vcmr,
# which is MPV's extra current through the two diodes MV1 and MV2.
proc hand_common_mode {rows} {
    # droop of the PMOS gate lines
    set pb_droop [expr {[sum $rows gds XMNB] / [sum $rows {gm gds} XMPB]}]
    set pa_droop [expr {[sum $rows gds XMNA] / [sum $rows {gm gds} XMPA]}]

    # load tail and load pair
    set nl [expr {([sum $rows gm XMPL] * $pa_droop + [sum $rows gds XMPL]) \
        / ([sum $rows {gm gds} XMDL] + [sum $rows gds XMCS])}]
    set tail_gds [sum $rows gds XMTL]
    set follower [expr {[sum $rows {gm gds gmb} XML1 XML2] + $tail_gds}]
    set load_current [expr {[sum $rows gm XMTL] * $nl * (1 - $tail_gds / $follower)}]
    set load_conductance [expr {$tail_gds * [sum $rows {gm gds} XML1 XML2] / $follower}]

    # common-mode reference
    set reference_current [expr {[sum $rows gm XMPV] * $pb_droop + [sum $rows gds XMPV]}]
    set nv [expr {$reference_current / [sum $rows {gm gds} XMV2]}]
    set vcmr [expr {$nv + ($reference_current + [sum $rows gmb XMV1] * $nv) / [sum $rows {gm gds} XMV1]}]

    # loop through MPD into the trim devices
    set reference_side [sum $rows gm XMC1 XMC2]
    set output_side [sum $rows gm XMC3 XMC4]
    set loop [expr {[sum $rows gm XMPT1 XMPT2] / [sum $rows {gm gds} XMPD] \
        * $reference_side * $output_side / ($reference_side + $output_side)}]

    # PMOS sources
    set source_conductance [sum $rows gds XMP1 XMP2 XMPT1 XMPT2]
    set source_current [expr {[sum $rows gm XMP1 XMP2] * $pb_droop + $source_conductance}]

    return [expr {($source_current + $loop * $vcmr - $load_current) / ($source_conductance + $loop + $load_conductance)}]
}

# differential gain as doc/vga.rst writes it in its hand calculation
proc hand_gain {rows} {
    expr {[sum $rows gm XMI1] / ([sum $rows gm XML1] + [sum $rows gds XMI1 XML1 XMP1 XMPT1])}
}

# At 1 MHz the bench reads 8 % above this quasi-static form. The gate line pb has a little capacitance to ground,
# which lets its droop grow with frequency, and the 40-fold pb mirror carries that into the outputs.
test psrr-hand {common-mode supply gain over the gain at minimum gain, 1 MHz, within 15 % of the hand calculation} -body {
    set check [luzag::opcheck::run ihp-sg13g2 tt 0 $schematic [file join $scratch opcheck_tt_0]]
    set rows {}
    foreach row [dict get $check rows] {
        dict set rows [dict get $row name] $row
    }
    set hand [expr {100 * [hand_common_mode $rows] / [hand_gain $rows]}]
    set bench [dict get [schematic_figures] psrr_cm_min_gain_1mhz_pct]
    expr {abs($hand / $bench - 1) < 0.15}
} -result 1

test psrr-schematic-matched {the schematic without mismatch has no differential supply part above the floor} -body {
    set values [schematic_figures]
    list [dict get $values psrr_dm_pct] [dict get $values psrr_dm_db]
} -result {0.0 200.0}

test psrr-mismatch {under the mismatch of seed 1 the differential part stands well above the floor} -body {
    set samples [luzag::mismatch::run ihp-sg13g2 psrr $schematic [file join $scratch mismatch] 1 {1}]
    set dm [dict get $samples 1 psrr_dm_pct]
    list [expr {$dm > 1e-3 && $dm < [dict get $samples 1 psrr_cm_pct]}] \
        [expr {abs([dict get $samples 1 psrr_dm_db] + 20 * log10($dm / 100)) < 1e-3}]
} -result {1 1}

cleanupTests
