package require tcltest
namespace import ::tcltest::*
configure {*}$argv

package require math::linearalgebra

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib luzag ngspice.tcl]
source [file join $root tests harness.tcl]
set schematic [file join $root cells vga.spice]
set scratch [file join $root build tests hd]

proc hd_bench {} {
    if {![info exists ::hd_values]} {
        set ::hd_values [bench hd $::schematic {hd2_dbc hd3_dbc in_vpp_mv}]
    }
    return $::hd_values
}

# differential output against the input over plus and minus limit, on the hd bench's own harness
proc transfer {limit points} {
    set text [fileutil::cat [file join $::root benches hd.sp]]
    if {![regexp {\n\.include \.\./cells/vga\.spice\n(.*?)\n\.control\n} $text -> harness]} {
        error "benches/hd.sp has no harness between its include and its control block"
    }
    set control [list "dc Vin [expr {-$limit}] $limit [expr {2.0 * $limit / $points}]" \
        "let out = v(outp) - v(outn)"]
    set expected {}
    for {set k 0} {$k <= $points} {incr k} {
        lappend control "print v(vd)\[$k\] out\[$k\]"
        lappend expected "v(vd)\[$k\]" "out\[$k\]"
    }
    set deck [luzag::ngspice::deck ihp-sg13g2 tt "vga DC transfer at ictrl 100 uA" \
        [list ".include $::schematic" {*}[split $harness \n]] $control]
    set values [luzag::ngspice::run ihp-sg13g2 [file join $::scratch transfer] $deck $expected]

    set inputs {}
    set outputs {}
    for {set k 0} {$k <= $points} {incr k} {
        lappend inputs [dict get $values "v(vd)\[$k\]"]
        lappend outputs [dict get $values "out\[$k\]"]
    }
    return [list $inputs $outputs]
}

# least squares in powers of u, lowest first
proc fit {us ys degree} {
    set rows {}
    foreach u $us {
        set row {}
        for {set power 0} {$power <= $degree} {incr power} {
            lappend row [expr {$u ** $power}]
        }
        lappend rows $row
    }
    return [math::linearalgebra::leastSquaresSVD $rows $ys]
}

# hd3 of the polynomial driven by scale cos(phase), from one period of 256 points
proc hd3_dbc {coefficients scale} {
    set count 256
    set sums {1 {0.0 0.0} 3 {0.0 0.0}}
    for {set i 0} {$i < $count} {incr i} {
        set phase [expr {2 * acos(-1) * $i / $count}]
        set u [expr {$scale * cos($phase)}]
        set y 0.0
        foreach coefficient [lreverse $coefficients] {
            set y [expr {$y * $u + $coefficient}]
        }
        dict for {harmonic sum} $sums {
            lassign $sum re im
            dict set sums $harmonic [list [expr {$re + $y * cos($harmonic * $phase)}] \
                [expr {$im + $y * sin($harmonic * $phase)}]]
        }
    }
    lassign [dict get $sums 1] re1 im1
    lassign [dict get $sums 3] re3 im3
    return [expr {20 * log10(hypot($re3, $im3) / hypot($re1, $im1))}]
}

# The sweep spans twice the bench's peak input, so that peak sits at u = 0.5 and twice it at the end
# of the fitted range.
proc transfer_hd3 {ratio} {
    set limit [expr {2 * [dict get [hd_bench] in_vpp_mv] / 2000.0}]
    if {![info exists ::transfer_coefficients]} {
        lassign [transfer $limit 100] inputs outputs
        set ::transfer_coefficients [fit [lmap input $inputs {expr {$input / $limit}}] $outputs 7]
    }
    return [hd3_dbc $::transfer_coefficients [expr {$ratio / 2.0}]]
}

test hd-transfer-1 {hd3 of the bench is within 2 dB of the hd3 of the DC transfer at the bench's input} -body {
    expr {abs([dict get [hd_bench] hd3_dbc] - [transfer_hd3 1.0]) < 2}
} -result 1

test hd-transfer-2 {half or twice the bench's input moves the transfer's hd3 more than 2 dB off the bench} -body {
    lmap ratio {0.5 2.0} {
        expr {abs([dict get [hd_bench] hd3_dbc] - [transfer_hd3 $ratio]) > 2}
    }
} -result {1 1}

test hd-transfer-3 {hd2 of the bench is more than 2 dB from the transfer's hd3, so a swapped harmonic shows} -body {
    expr {abs([dict get [hd_bench] hd2_dbc] - [transfer_hd3 1.0]) > 2}
} -result 1

cleanupTests
