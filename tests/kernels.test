package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice options pool characterise netlist opcheck cancel kernels} {
    source [file join $root lib luzag $step.tcl]
}
set cases [file join $root tests cases]
set scratch [file join $root build tests kernels]
file delete -force $scratch
set tables [file join $scratch tables]

# NMOS tables at L 0.45 um and VSB 0 over the five corners, with VDS reaching the diode of the stack
set grid $luzag::characterise::grid
dict set grid fingers 2
dict set grid lengths 0.45
dict set grid vds {0.6 1.0 1.5}
dict set grid vsb 0
luzag::characterise::characterise ihp-sg13g2 sg13_hv_nmos [luzag::ngspice::corner_names] $grid \
    [luzag::pool::workers [luzag::pool::cores]] $tables

set run [luzag::kernels::main [list -tables $tables -out [file join $scratch run]]]

# kernel records of a case file with name, the three rule flags and NDR/ISS at each corner
proc records {path} {
    set lines [split [string trim [fileutil::cat $path]] \n]
    set header [split [lindex $lines 0] \t]
    set records {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        set record [dict create name [lindex $fields 0] settable [lindex $fields 1] rejects [lindex $fields 2] \
            fits [lindex $fields 3] settable_reason "case" rejects_reason "case" fits_reason "case"]
        set ndr {}
        foreach corner [lrange $header 4 end] value [lrange $fields 4 end] {
            dict set ndr $corner $value
        }
        dict set record ndr $ndr
        lappend records $record
    }
    return $records
}

proc comparison {kernel quantity} {
    foreach row [dict get $::run comparisons] {
        if {[dict get $row circuit] eq $kernel && [dict get $row quantity] eq $quantity} {
            if {[dict get $row status] eq "pass"} {
                return pass
            }
            return "[dict get $row status]: table [dict get $row predicted], ngspice [dict get $row simulated],\
                difference [dict get $row difference] against [dict get $row tolerance]"
        }
    }
    error "no comparison of $kernel $quantity"
}

test kernels-pick-1 {the pick of the plan's rule on the kit's tables is constant ISigma} -body {
    dict get $run choice kernel
} -result constant_isigma

test kernels-pick-2 {the NDR/ISS given up against the best kernel overall is worked out and above 1} -body {
    set choice [dict get $run choice]
    list [expr {[dict get $choice given_up] > 1}] \
        [expr {abs([dict get $choice given_up] - [dict get $choice best_ndr] / [dict get $choice ndr]) < 1e-9}]
} -result {1 1}

test kernels-pick-3 {choice.tsv names the pick and a reason for every other kernel} -body {
    set lines [lrange [split [string trim [fileutil::cat [file join $scratch run choice.tsv]]] \n] 1 end]
    lmap line $lines {
        lassign [split $line \t] kernel class status worst corner given reason
        list $kernel $status [expr {$reason ne ""}]
    }
} -result {{constant_vsigma {passed over} 1} {constant_vdelta {passed over} 1} {constant_isigma picked 1} {constant_idelta {passed over} 1}}

test kernels-headroom-1 {a kernel that fails the headroom is never picked, even with the best NDR/ISS} -body {
    set choice [luzag::kernels::pick [records [file join $cases kernels_headroom.tsv]]]
    list [dict get $choice kernel] [dict get $choice best] [format %.1f [dict get $choice given_up]] \
        [string match "it does not fit the headroom*" [dict get $choice reasons constant_idelta]]
} -result {constant_vsigma constant_idelta 4.0 1}

test kernels-order-1 {the records in reverse order give the same pick} -body {
    set records [records [file join $cases kernels_headroom.tsv]]
    list [dict get [luzag::kernels::pick $records] kernel] [dict get [luzag::kernels::pick [lreverse $records]] kernel]
} -result {constant_vsigma constant_vsigma}

test kernels-order-2 {corners in reverse order give the same worst corner and the same pick} -body {
    set records [lmap record [records [file join $cases kernels_headroom.tsv]] {
        set reversed {}
        foreach corner [lreverse [dict keys [dict get $record ndr]]] {
            dict set reversed $corner [dict get $record ndr $corner]
        }
        dict set record ndr $reversed
    }]
    set choice [luzag::kernels::pick $records]
    list [dict get $choice kernel] [dict get $choice worst constant_vsigma]
} -result {constant_vsigma {ss_hot 2e20}}

test kernels-order-3 {of two kernels passing every rule the one with the better worst corner wins in both orders} -body {
    set records [records [file join $cases kernels_headroom.tsv]]
    set swapped [lmap record $records {
        if {[dict get $record name] eq "constant_vdelta"} {
            dict set record ndr [dict map {corner value} [dict get $record ndr] {expr {$value * 100}}]
        }
        set record
    }]
    list [dict get [luzag::kernels::pick $swapped] kernel] [dict get [luzag::kernels::pick [lreverse $swapped]] kernel]
} -result {constant_vdelta constant_vdelta}

test kernels-figures-1 {NDR/ISS of equation 8.6 against its hand value} -body {
    set kernel [dict create series {2e-3 0 -1e-4} noise 1e-23]
    set figures [luzag::kernels::figures $kernel]
    set vip3 [expr {2 * sqrt(2e-3 / 1e-4)}]
    list [expr {abs([dict get $figures vip3] / $vip3 - 1) < 1e-12}] \
        [expr {abs([dict get $figures ndr] / (0.5 * (2e-3 * $vip3) ** 2 / (1e-23 * $luzag::kernels::total)) - 1) < 1e-12}]
} -result {1 1}

test kernels-figures-2 {constant VSigma has twice the g1 of one device at half the current} -body {
    set index [luzag::cancel::table $tables sg13_hv_nmos tt 2]
    set device [luzag::kernels::device $index [expr {$luzag::kernels::total / 2}] 1.0]
    set kernel [luzag::kernels::kernel constant_vsigma $index]
    expr {abs([lindex [dict get $kernel series] 0] / (2 * [dict get $device g1]) - 1) < 1e-12}
} -result 1

foreach kernel [luzag::kernels::names] {
    test kernels-second-hd3-$kernel "HD3 of $kernel from the tables within 2 dB of a transient FFT at tt" -body {
        comparison $kernel hd3_dbc
    } -result pass

    test kernels-second-noise-$kernel "input noise of $kernel from the tables within 10 % of .noise at tt" -body {
        comparison $kernel noise_nv
    } -result pass
}

test kernels-input-1 {a missing table is an error} -body {
    luzag::kernels::main [list -tables [file join $scratch absent] -second 0 -out [file join $scratch absent-run]]
} -returnCodes error -match glob -result {table *absent*tt.tsv is missing}

test kernels-input-2 {a garbled table row is an error} -setup {
    set folder [file join $scratch garbled]
    file delete -force $folder
    file mkdir [file dirname [luzag::cancel::table_path $folder sg13_hv_nmos tt 2]]
    set lines [split [fileutil::cat [luzag::cancel::table_path $tables sg13_hv_nmos tt 2]] \n]
    set fields [split [lindex $lines 20] \t]
    lset fields 7 nan
    lset lines 20 [join $fields \t]
    fileutil::writeFile [luzag::cancel::table_path $folder sg13_hv_nmos tt 2] [join $lines \n]
} -body {
    luzag::kernels::main [list -tables $folder -corners tt -second 0 -out [file join $scratch garbled-run]]
} -returnCodes error -match glob -result {table *garbled*tt.tsv has 'nan', which is not a finite number}

test kernels-input-3 {a kit that luzag does not support is refused} -body {
    luzag::kernels::main [list -tables $tables -kit nokit -out [file join $scratch nokit]]
} -returnCodes error -result {kit 'nokit' is not supported (luzag runs on ihp-sg13g2 only)}

test kernels-input-4 {an unknown kernel among the records is refused} -body {
    luzag::kernels::pick [list [dict create name constant_vx settable 1 rejects 1 fits 1 ndr {tt 1}]]
} -returnCodes error -result {unknown kernel 'constant_vx' among the records}

cleanupTests
