package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice options pool characterise netlist opcheck cancel} {
    source [file join $root lib luzag $step.tcl]
}
set scratch [file join $root build tests cancel]
source [file join $root tests harness.tcl]
file delete -force $scratch
set tables [file join $scratch tables]
set boltzmann 1.380649e-23

# NMOS tables at L 0.45 um on a grid that holds the comparison pair and the gain cell of the vga
set grid $luzag::characterise::grid
dict set grid fingers {2 10}
dict set grid lengths 0.45
dict set grid vds {1.0 1.5 2.0}
dict set grid vsb {0 0.4 0.8}
luzag::characterise::characterise ihp-sg13g2 sg13_hv_nmos {tt ss_hot ff_cold} $grid \
    [luzag::pool::workers [luzag::pool::cores]] $tables

set run [luzag::cancel::main [list -tables $tables -out [file join $scratch run]]]

proc row {circuit corner m quantity} {
    foreach row [dict get $::run rows] {
        if {[dict get $row circuit] eq $circuit && [dict get $row corner] eq $corner && [dict get $row m] eq $m
                && [dict get $row quantity] eq $quantity} {
            return $row
        }
    }
    error "no report row for $circuit $corner m $m $quantity"
}

# a failed case shows the figures in place of the bare verdict
proc verdict {row} {
    if {[dict get $row status] eq "pass"} {
        return pass
    }
    return "[dict get $row status]: predicted [dict get $row predicted], simulated [dict get $row simulated],\
        difference [dict get $row difference] against [dict get $row tolerance]"
}

proc near {value expected {relative 1e-9}} {
    return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

proc vccs {g1 g2 g3 {sid 0}} {
    return [dict create g1 $g1 g2 $g2 g3 $g3 sid $sid]
}

foreach corner {tt ss_hot ff_cold} {
    test cancel-hd3-m1-$corner "predicted HD3 of the pair at m = 1 within 2 dB of the FFT at $corner" -body {
        verdict [row pair $corner 1 hd3_dbc]
    } -result pass

    test cancel-hd2-m2-$corner "predicted HD2 of the pair at m = 2 within 2 dB of the FFT at $corner" -body {
        verdict [row pair $corner 2 hd2_dbc]
    } -result pass

    test cancel-hd3-m2-$corner "predicted HD3 of the pair at m = 2 within 2 dB of the FFT at $corner" -body {
        verdict [row pair $corner 2 hd3_dbc]
    } -result pass

    test cancel-drop-$corner "HD2 of the FFT at m = 1 at least 30 dB below m = 2 at $corner" -body {
        verdict [row pair $corner 1/2 hd2_drop_db]
    } -result pass
}

test cancel-noise-pair {predicted input noise of the pair at m = 2 within 10 % of .noise at tt} -body {
    verdict [row pair tt 2 noise_nv]
} -result pass

test cancel-noise-cell-drawn {predicted input noise of the vga gain cell within 10 % of .noise, drawn fingers} -body {
    verdict [row cell-drawn tt 1 noise_nv]
} -result pass

test cancel-noise-cell-table {predicted input noise of the vga gain cell within 10 % of .noise, table fingers} -body {
    verdict [row cell-table tt 1 noise_nv]
} -result pass

test cancel-cell-hd-1 {the gain cell's HD3 against the hd bench is written with both figures} -body {
    set row [row cell tt 1 hd3_dbc]
    list [dict get $row status] [luzag::finite [dict get $row predicted]] [luzag::finite [dict get $row simulated]]
} -result {listed 1 1}

# table 6-13 at m = 2 and equation 6.47 at m = 1, with VCCSb m copies of VCCSa
test cancel-class-1 {the class formula at m = 2 against table 6-13} -body {
    set a [vccs 2e-3 3e-3 -1e-3]
    set b [vccs 4e-3 6e-3 -2e-3]
    lassign [dict get [luzag::cancel::pair_series $a $b] current] c1 c2 c3
    list [near $c1 [expr {2.0 / 3 * 2e-3}]] [near $c2 [expr {2.0 / 9 * 3e-3}]] \
        [near $c3 [expr {6.0 / 27 * -1e-3 - 8.0 / 27 * 3e-3 ** 2 / 2e-3}]]
} -result {1 1 1}

test cancel-class-2 {the class formula at m = 1 against equation 6.47} -body {
    set a [vccs 2e-3 3e-3 -1e-3]
    lassign [dict get [luzag::cancel::pair_series $a $a] current] c1 c2 c3
    list [near $c1 1e-3] [expr {abs($c2) < 1e-18}] [near $c3 [expr {-1e-3 / 8 - 3e-3 ** 2 / (4 * 2e-3)}]]
} -result {1 1 1}

test cancel-inverse-1 {a series and its inverse of equation 6.37 give back the input to third order} -body {
    set series {2e-3 3e-3 -1e-3}
    lassign $series g1 g2 g3
    lassign [luzag::cancel::inverse $series] r1 r2 r3
    list [near [expr {$g1 * $r1}] 1.0] [expr {abs($g1 * $r2 + $g2 * $r1 ** 2) < 1e-12}] \
        [expr {abs($g1 * $r3 + 2 * $g2 * $r1 * $r2 + $g3 * $r1 ** 3) < 1e-6}]
} -result {1 1 1}

test cancel-harmonics-1 {HD2 and HD3 of equations 6.38 and 6.39 against their hand values} -body {
    lassign [luzag::cancel::harmonics {2.0 0.4 -0.8} 0.1] hd2 hd3
    list [near $hd2 [expr {0.4 / 2.0 * 0.1 / 2}]] [near $hd3 [expr {0.8 / 2.0 * 0.01 / 4}]]
} -result {1 1}

test cancel-pair-noise-1 {the pair's input noise at m = 1 is Sid over g1 squared of each device, equation 7.4} -body {
    set a [vccs 2e-3 0 0 [expr {4 * $boltzmann * 300 * 1.5 * 2e-3}]]
    near [dict get [luzag::cancel::pair_noise $a $a] input] [expr {2 * 4 * $boltzmann * 300 * 1.5 / 2e-3}]
} -result 1

test cancel-pair-noise-2 {unequal devices weigh each noise current by the other's g1, equation 7.4} -body {
    set a [vccs 1e-3 0 0 1e-22]
    set b [vccs 3e-3 0 0 5e-22]
    near [dict get [luzag::cancel::pair_noise $a $b] input] [expr {1e-22 / 1e-3 ** 2 + 5e-22 / 3e-3 ** 2}]
} -result 1

test cancel-table-1 {a grid point reads its own table row} -body {
    set index [luzag::cancel::table $tables sg13_hv_nmos tt 2]
    set row [luzag::characterise::lookup [luzag::characterise::read_table \
        [luzag::cancel::table_path $tables sg13_hv_nmos tt 2]] 0.45 1.000 1.0 0]
    set point [luzag::cancel::at $index 0.45 1.0 1.0 0]
    list [near [dict get $point g1_s] [dict get $row g1_s] 1e-6] [near [dict get $point g3_a_v3] [dict get $row g3_a_v3] 1e-6]
} -result {1 1}

test cancel-table-2 {halfway between two VGS rows reads the mean of both} -body {
    set rows [luzag::characterise::read_table [luzag::cancel::table_path $tables sg13_hv_nmos tt 2]]
    set low [luzag::characterise::lookup $rows 0.45 1.000 1.0 0]
    set high [luzag::characterise::lookup $rows 0.45 1.025 1.0 0]
    set point [luzag::cancel::at $index 0.45 1.0125 1.0 0]
    near [dict get $point id_a] [expr {([dict get $low id_a] + [dict get $high id_a]) / 2}] 1e-6
} -result 1

test cancel-table-3 {a VDS past the grid is refused, never extrapolated} -body {
    luzag::cancel::at $index 0.45 1.0 2.2 0
} -returnCodes error -result {VDS of 2.2 V lies outside the table's range 1 to 2 V}

test cancel-table-4 {a device placed by its current carries that current} -body {
    set device [luzag::cancel::vccs_at_current $index 0.45 200 5e-4 1.43 0.77]
    near [dict get $device id] 5e-4 1e-6
} -result 1

test cancel-swing-1 {an amplitude that swings a device past the swept VGS range is refused} -body {
    luzag::cancel::main [list -tables $tables -corners tt -cell 0 -amplitude 3 -out [file join $scratch swing]]
} -returnCodes error -match glob -result {a peak input of 3 V swings VCCSa to VGS * V: VGS of * V at VDS 1 V, VSB 0 V lies outside the swept VGS range*}

test cancel-input-1 {a missing table is an error} -body {
    luzag::cancel::main [list -tables [file join $scratch absent] -corners tt -cell 0 -out [file join $scratch absent-run]]
} -returnCodes error -match glob -result {table *absent*sg13_hv_nmos*tt.tsv is missing}

test cancel-input-2 {a garbled table row is an error} -setup {
    set folder [file join $scratch garbled]
    file delete -force $folder
    file mkdir [file dirname [luzag::cancel::table_path $folder sg13_hv_nmos tt 2]]
    set lines [split [fileutil::cat [luzag::cancel::table_path $tables sg13_hv_nmos tt 2]] \n]
    set fields [split [lindex $lines 10] \t]
    lset fields 5 1.2e-3x
    lset lines 10 [join $fields \t]
    fileutil::writeFile [luzag::cancel::table_path $folder sg13_hv_nmos tt 2] [join $lines \n]
} -body {
    luzag::cancel::main [list -tables $folder -corners tt -cell 0 -out [file join $scratch garbled-run]]
} -returnCodes error -match glob -result {table *garbled*tt.tsv has '1.2e-3x', which is not a finite number}

test cancel-input-3 {a kit that luzag does not support is refused} -body {
    luzag::cancel::main [list -tables $tables -kit nokit -out [file join $scratch nokit]]
} -returnCodes error -result {kit 'nokit' is not supported (luzag runs on ihp-sg13g2 only)}

test cancel-worst-1 {the worst predicted HD3 is picked the same with the corners in both orders} -body {
    set values [dict create tt 1.6e-3 ss_hot 2.2e-3 ff_cold 0.9e-3]
    set reversed [dict create ff_cold 0.9e-3 ss_hot 2.2e-3 tt 1.6e-3]
    list [luzag::characterise::worst $values greatest] [luzag::characterise::worst $reversed greatest]
} -result {{ss_hot 2.2e-3} {ss_hot 2.2e-3}}

# a copy of the tool with a test bug patched in, run on the tables of this file at tt
proc patched {name} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir $copy
    foreach part {bin lib cells benches} {
        file copy [file join $::root $part] [file join $copy $part]
    }
    exec patch -s -d $copy -p1 < [file join $::root tests faults $name.patch]
    set failed [catch {exec [info nameofexecutable] [file join $copy bin luzag] cancel -tables $::tables \
        -corners tt -cell 0 -strict 1 -workers 1 -out [file join $copy build cancel]} output]
    set statuses {}
    foreach line [lrange [split [string trim [fileutil::cat [file join $copy build cancel report.tsv]]] \n] 1 end] {
        lassign [split $line \t] circuit corner m quantity
        dict set statuses "$m $quantity" [lindex [split $line \t] end]
    }
    return [list $failed [dict get $statuses "2 hd2_dbc"] [dict get $statuses "2 hd3_dbc"]]
}

test cancel-fault-1 {g2 of the class formula with the opposite sign misses HD2 at m = 2} -body {
    lrange [patched cancel_g2_sign] 0 1
} -result {1 miss}

test cancel-fault-2 {HD2 and HD3 swapped miss both at m = 2} -body {
    patched cancel_hd_swap
} -result {1 miss miss}

# One instance of 200 um in 100 fingers against twenty of 10 um in 5 fingers, at the bias of a table row.
# The tables scale Sid with the width, which holds only where the instances are the table's.
test cancel-instance-1 {one wide instance carries more drain noise at 10 MHz than twenty table instances} -body {
    set netlist [list "vd d 0 dc 2.3" "vg g 0 dc 1.65 ac 1" "vs s 0 dc 0.8" "hsense sense 0 vd 1" \
        "x0 d g s 0 sg13_hv_nmos w=200u l=0.45u ng=100" \
        "vd2 d2 0 dc 2.3" "hsense2 sense2 0 vd2 1"]
    for {set index 1} {$index <= 20} {incr index} {
        lappend netlist "x$index d2 g s 0 sg13_hv_nmos w=10u l=0.45u ng=5"
    }
    set control [list \
        "noise v(sense) vg lin 1 10e6 10e6" "let one = onoise_spectrum^2" "print one" "destroy all" \
        "noise v(sense2) vg lin 1 10e6 10e6" "let twenty = onoise_spectrum^2" "print twenty"]
    set deck [luzag::ngspice::deck ihp-sg13g2 tt "drain noise of one wide instance and twenty table ones" $netlist $control]
    set values [luzag::ngspice::run ihp-sg13g2 [file join $scratch instance] $deck {one twenty}]
    set ratio [expr {[dict get $values one] / [dict get $values twenty]}]
    puts "drain noise at 10 MHz, one instance [format %.4g [dict get $values one]] A^2/Hz, twenty\
        [format %.4g [dict get $values twenty]] A^2/Hz, ratio [format %.3f $ratio]"
    expr {$ratio > 1.3}
} -result 1

# the input pair of the vga at its operating point at maximum gain and tt, once in its own 10 um fingers
# and once in the table's 2 um fingers
test cancel-finger-1 {200 um in 10 um fingers carries less current than in 2 um fingers near threshold} -body {
    set netlist [list "vg g 0 dc 1.65" "vs s 0 dc 0.7688" \
        "vd d 0 dc 2.1942" "x1 d g s 0 sg13_hv_nmos w=200u l=0.45u ng=20" \
        "vd2 d2 0 dc 2.1942" "x2 d2 g s 0 sg13_hv_nmos w=200u l=0.45u ng=100"]
    set control [list op "let wide = -i(vd)" "let narrow = -i(vd2)" "print wide narrow"]
    set deck [luzag::ngspice::deck ihp-sg13g2 tt "drain current of one width in two finger widths" $netlist $control]
    set values [luzag::ngspice::run ihp-sg13g2 [file join $scratch finger] $deck {wide narrow}]
    puts "drain current of 200 um at VGS 0.8812 V, VDS 1.4254 V, VSB 0.7688 V: 10 um fingers\
        [format %.4g [dict get $values wide]] A, 2 um fingers [format %.4g [dict get $values narrow]] A"
    expr {[dict get $values narrow] / [dict get $values wide] > 1.3}
} -result 1

cleanupTests
