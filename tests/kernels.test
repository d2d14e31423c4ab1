package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice options pool characterise netlist opcheck cancel kernels size} {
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

# kernel records of a case file with name, the three rule flags, at times the headroom margin, and
# NDR/ISS at each corner
proc records {path} {
    set lines [split [string trim [fileutil::cat $path]] \n]
    set header [split [lindex $lines 0] \t]
    set records {}
    foreach line [lrange $lines 1 end] {
        set record [dict create settable_reason "case" rejects_reason "case" fits_reason "case"]
        set ndr {}
        foreach column $header value [split $line \t] {
            if {$column in {name settable rejects fits headroom_margin}} {
                dict set record $column $value
            } else {
                dict set ndr $column $value
            }
        }
        dict set record ndr $ndr
        lappend records $record
    }
    return $records
}

# the columns of a choice file by its header, one list a kernel
proc choice_columns {path columns} {
    set lines [split [string trim [fileutil::cat $path]] \n]
    set header [split [lindex $lines 0] \t]
    lmap line [lrange $lines 1 end] {
        set fields [split $line \t]
        lmap column $columns {lindex $fields [lsearch -exact $header $column]}
    }
}

# a dict with its keys in reverse order
proc reversed {values} {
    set answer {}
    foreach key [lreverse [dict keys $values]] {
        dict set answer $key [dict get $values $key]
    }
    return $answer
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

test kernels-rules-1 {a kernel that fails two rules lists both in the order of the pick} -body {
    set choice [luzag::kernels::pick [records [file join $cases kernels_two_rules.tsv]]]
    list [dict get $choice kernel] [dict get $choice failed constant_vsigma] [dict get $choice failed constant_vdelta] \
        [dict get $choice failed constant_idelta]
} -result {constant_isigma {{its Gm is not set by a bias current: case} {it does not fit the headroom: case}}\
    {{it does not reject the input common mode: case} {its worst-corner NDR/ISS is below that of constant_isigma}}\
    {{its Gm is not set by a bias current: case} {it does not reject the input common mode: case}\
    {it does not fit the headroom: case} {its worst-corner NDR/ISS is below that of constant_isigma}}}

test kernels-rules-2 {choice.tsv gives each rule's verdict, the margin and all reasons, with records and corners reversed} -body {
    set records [records [file join $cases kernels_two_rules.tsv]]
    set reversed [lmap record [lreverse $records] {
        dict set record ndr [reversed [dict get $record ndr]]
    }]
    set answer {}
    foreach given [list $records $reversed] {
        set path [file join $scratch two_rules choice.tsv]
        luzag::kernels::write $path $luzag::kernels::choice_columns \
            [luzag::kernels::choice_rows [luzag::kernels::pick $given] $given]
        lappend answer [choice_columns $path {kernel status worst_corner bias_rule common_mode_rule headroom_rule \
            ndr_iss_rule headroom_margin_v}]
    }
    list [expr {[lindex $answer 0] eq [lindex $answer 1]}] {*}[lindex $answer 0]
} -result {1 {constant_vsigma {passed over} ss_hot fail pass fail pass -0.012}\
    {constant_vdelta {passed over} ff_cold pass fail pass fail 0.400}\
    {constant_isigma picked ss_hot pass pass pass pass 1.216}\
    {constant_idelta {passed over} ss_hot fail fail fail fail -0.300}}

test kernels-rules-3 {the reasons column and the printed lines name the same failed rules in the same order} -body {
    set records [records [file join $cases kernels_two_rules.tsv]]
    set choice [luzag::kernels::pick $records]
    set path [file join $scratch two_rules choice.tsv]
    luzag::kernels::write $path $luzag::kernels::choice_columns [luzag::kernels::choice_rows $choice $records]
    set column [lmap row [choice_columns $path {kernel reasons}] {
        lassign $row kernel reasons
        if {$reasons eq "-"} continue
        lmap reason [split [string map {"; " \x00} $reasons] \x00] {string cat "passed over: $kernel, " $reason}
    }]
    list [expr {[concat {*}$column] eq [luzag::kernels::passed_over $choice]}] [llength [luzag::kernels::passed_over $choice]]
} -result {1 8}

test kernels-rules-4 {a kernel that passes the first three rules and loses on NDR/ISS says so} -body {
    set choice [luzag::kernels::pick [records [file join $cases kernels_headroom.tsv]]]
    list [dict get $choice verdicts constant_vdelta] [dict get $choice failed constant_vdelta] \
        [lsearch -inline -all [luzag::kernels::passed_over $choice] "*constant_vdelta*"]
} -result {{bias pass common_mode pass headroom pass ndr_iss fail} {{its worst-corner NDR/ISS is below that of constant_vsigma}}\
    {{passed over: constant_vdelta, its worst-corner NDR/ISS is below that of constant_vsigma}}}

test kernels-rules-5 {a tie on NDR/ISS goes to the kernel first in table 8-3 and a hair below or above is told apart} -body {
    set records [records [file join $cases kernels_tie.tsv]]
    lmap given [list $records [lreverse $records]] {
        set choice [luzag::kernels::pick $given]
        list [dict get $choice kernel] [dict get $choice failed constant_isigma] [dict get $choice failed constant_vdelta] \
            [dict get $choice verdicts constant_idelta ndr_iss]
    }
} -result [lrepeat 2 {constant_vsigma {{its worst-corner NDR/ISS equals that of constant_vsigma, which comes first in table 8-3}}\
    {{its worst-corner NDR/ISS is below that of constant_vsigma}} pass}]

test kernels-rules-6 {on the kit's tables the pick and each rule's verdict are those of the plan} -body {
    choice_columns [file join $scratch run choice.tsv] {kernel status bias_rule common_mode_rule headroom_rule ndr_iss_rule}
} -result {{constant_vsigma {passed over} fail fail pass pass} {constant_vdelta {passed over} fail fail pass fail}\
    {constant_isigma picked pass pass pass pass} {constant_idelta {passed over} fail fail pass pass}}

test kernels-rules-7 {luzag size reads the pick from the new choice.tsv} -body {
    luzag::size::kernel [file join $scratch run choice.tsv]
} -result constant_isigma

test kernels-headroom-2 {a need at the supply fits and one just past it fails, as V-I and as I-V converter} -body {
    lmap needs {{tt {headroom_vi 3.3 headroom_iv 2.0}} {tt {headroom_vi 3.301 headroom_iv 2.0}}
            {tt {headroom_vi 2.0 headroom_iv 3.3}} {tt {headroom_vi 2.0 headroom_iv 3.301}}} {
        set headroom [luzag::kernels::headroom $needs]
        list [dict get $headroom fits] [dict get $headroom reason]
    }
} -result {{1 {it needs 3.300 V as V-I converter at tt against 3.3 V}} {0 {it needs 3.301 V as V-I converter at tt against 3.3 V}}\
    {1 {it needs 3.300 V as I-V converter at tt against 3.3 V}} {0 {it needs 3.301 V as I-V converter at tt against 3.3 V}}}

test kernels-headroom-3 {the least margin is found whatever the order of the corners, and a tie goes to the first corner} -body {
    lmap needs {{ss_hot {headroom_vi 3.2 headroom_iv 2.9} tt {headroom_vi 2.8 headroom_iv 3.25}}
            {ss_hot {headroom_vi 3.26 headroom_iv 2.9} tt {headroom_vi 2.8 headroom_iv 3.25}}
            {ss_hot {headroom_vi 3.25 headroom_iv 2.9} tt {headroom_vi 2.8 headroom_iv 3.25}}} {
        lmap given [list $needs [reversed $needs]] {
            set headroom [luzag::kernels::headroom $given]
            list [dict get $headroom corner] [dict get $headroom side] [format %.3f [dict get $headroom margin]]
        }
    }
} -result {{{tt I-V 0.050} {tt I-V 0.050}} {{ss_hot V-I 0.040} {ss_hot V-I 0.040}} {{tt I-V 0.050} {tt I-V 0.050}}}

test kernels-headroom-4 {a garbled, missing or unknown headroom is an error} -body {
    lmap needs {{tt {headroom_vi nan headroom_iv 2.0}} {tt {headroom_vi 2.0}} {} {hot_wet {headroom_vi 2.0 headroom_iv 2.0}}} {
        list [catch {luzag::kernels::headroom $needs} message] $message
    }
} -result {{1 {headroom_vi 'nan' at tt is not a number}} {1 {no headroom_iv at tt}} {1 {no headroom to judge}}\
    {1 {unknown corner 'hot_wet' (corners are tt, ss_hot, ff_cold, sf, fs)}}}

test kernels-input-5 {a garbled flag, a missing NDR/ISS or a kernel named twice is refused} -body {
    set records [records [file join $cases kernels_headroom.tsv]]
    set garbled [lreplace $records 0 0 [dict replace [lindex $records 0] settable x]]
    set missing [lreplace $records 1 1 [dict remove [lindex $records 1] ndr]]
    set twice [list {*}$records [lindex $records 2]]
    lmap given [list $garbled $missing $twice] {
        list [catch {luzag::kernels::pick $given} message] $message
    }
} -result {{1 {settable 'x' of constant_vsigma is neither 1 nor 0}} {1 {the record of constant_vdelta has no ndr}}\
    {1 {kernel 'constant_isigma' is named twice among the records}}}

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
