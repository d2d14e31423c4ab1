package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice options pool characterise netlist opcheck cancel kernels size} {
    source [file join $root lib luzag $step.tcl]
}
set cases [file join $root tests cases]
set scratch [file join $root build tests size]
file delete -force $scratch
set tables [file join $scratch tables]

# both devices at the two lengths of the candidates over the five corners, then the kernel pick
set grid $luzag::characterise::grid
dict set grid lengths {0.45 1.0}
set workers [luzag::pool::workers [luzag::pool::cores]]
luzag::characterise::characterise ihp-sg13g2 {sg13_hv_nmos sg13_hv_pmos} [luzag::ngspice::corner_names] $grid \
    $workers $tables
luzag::kernels::main [list -tables $tables -second 0 -out [file join $scratch kernels]]

# one family at the two ends of the range, and the reference on its schematic
set run [luzag::size::main [list -tables $tables -choice [file join $scratch kernels choice.tsv] \
    -families {{3 1 1.0}} -points {0 100} -out [file join $scratch run]]]
set top [dict get [lindex [dict get $run ranked] 0] name]

# made-up candidates of a case file, each judged by the rules of the pick
proc candidates {path} {
    set answer {}
    foreach line [lrange [split [string trim [fileutil::cat $path]] \n] 1 end] {
        lassign [split $line \t] name score current headroom
        set reason [luzag::size::judge [dict create idd_max_ma [list tt $current]] [dict create x_min:source $headroom]]
        lappend answer [dict create name $name evaluation [dict create feasible [expr {$reason eq ""}] score $score reason $reason]]
    }
    return $answer
}

proc comparison {name corner quantity} {
    foreach row [dict get $::run comparisons $name] {
        if {[dict get $row corner] eq $corner && [dict get $row quantity] eq $quantity} {
            if {[dict get $row status] eq "pass"} {
                return pass
            }
            return "[dict get $row status]: predicted [dict get $row predicted], simulated [dict get $row simulated],\
                difference [dict get $row difference] against [dict get $row tolerance]"
        }
    }
    error "no comparison of $quantity at $corner"
}

test size-pick-1 {a candidate out of saturation at ss, 85 C and 3.0 V or over 5 mA is never picked, whatever its score} -body {
    lmap candidate [luzag::size::rank [candidates [file join $cases size_candidates.tsv]]] {dict get $candidate name}
} -result {plain worse quiet_but_starved quiet_but_hungry}

test size-pick-2 {the candidates in reverse order rank the same} -body {
    lmap candidate [luzag::size::rank [lreverse [candidates [file join $cases size_candidates.tsv]]]] {dict get $candidate name}
} -result {plain worse quiet_but_starved quiet_but_hungry}

test size-judge-1 {just inside saturation and the supply row is no reason to refuse} -body {
    luzag::size::judge {idd_max_ma {tt 4.999}} {x_min:stage2:source 0.001}
} -result {}

test size-judge-2 {just out of saturation is refused, naming the device} -body {
    luzag::size::judge {idd_max_ma {tt 4.0}} {x_max:stage1:input_tail 0.3 x_min:stage2:load_tail -0.001}
} -result {x_min:stage2:load_tail is -0.001 V out of saturation at ss, 85 C and 3.0 V}

test size-judge-3 {just over 5 mA is refused, naming the corner} -body {
    luzag::size::judge {idd_max_ma {ff_cold 5.001}} {x_min:stage2:source 0.2}
} -result {it draws 5.001 mA at ff_cold}

test size-margin-1 {a row's margin changes sign at its limit} -body {
    lmap {row inside outside} {max_gain_db 12.01 11.99 min_gain_db -3.01 -2.99 bw_mhz 250.1 249.9 hd3_dbc -40.01 -39.99 vn_max_nv 7.99 8.01 idd_max_ma 4.99 5.01} {
        list [expr {[luzag::size::margin $row $inside] > 0}] [expr {[luzag::size::margin $row $outside] < 0}]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test size-worst-1 {the worst corner of a row is picked the same with the corners in both orders} -body {
    set values [dict create tt 12.8 ss_hot 12.4 ff_cold 12.6]
    set reversed [dict create ff_cold 12.6 ss_hot 12.4 tt 12.8]
    list [luzag::characterise::worst $values least] [luzag::characterise::worst $reversed least]
} -result {{ss_hot 12.4} {ss_hot 12.4}}

test size-bandwidth-1 {one pole and two equal poles against their hand values} -body {
    list [format %.6f [expr {[luzag::size::bandwidth {1e8}] / 1e8}]] \
        [format %.6f [expr {[luzag::size::bandwidth {1e8 1e8}] / 1e8}]]
} -result [list 1.000000 [format %.6f [expr {sqrt(sqrt(2) - 1)}]]]

test size-kernel-1 {a kernel without a core is refused} -body {
    luzag::size::kernel [file join $cases size_choice_vsigma.tsv]
} -returnCodes error -result {luzag size has no core for kernel constant_vsigma (it builds constant_isigma cores only)}

test size-kernel-2 {a missing kernel choice is an error} -body {
    luzag::size::kernel [file join $scratch absent.tsv]
} -returnCodes error -match glob -result {the kernel choice *absent.tsv is missing; run luzag kernels first}

test size-input-1 {a missing table is an error} -body {
    luzag::size::context [file join $scratch absent] tt
} -returnCodes error -match glob -result {table *absent*tt.tsv is missing}

test size-input-2 {a garbled table row is an error} -setup {
    set folder [file join $scratch garbled]
    file delete -force $folder
    file mkdir [file join $folder sg13_hv_nmos] [file join $folder sg13_hv_pmos]
    file copy [luzag::cancel::table_path $tables sg13_hv_pmos tt] [luzag::cancel::table_path $folder sg13_hv_pmos tt]
    set lines [split [fileutil::cat [luzag::cancel::table_path $tables sg13_hv_nmos tt]] \n]
    set fields [split [lindex $lines 30] \t]
    lset fields 9 -
    lset lines 30 [join $fields \t]
    fileutil::writeFile [luzag::cancel::table_path $folder sg13_hv_nmos tt] [join $lines \n]
} -body {
    luzag::size::context $folder tt
} -returnCodes error -match glob -result {table *garbled*tt.tsv has '-', which is not a finite number}

test size-input-3 {a kit that luzag does not support is refused} -body {
    luzag::size::main [list -tables $tables -kit nokit -out [file join $scratch nokit]]
} -returnCodes error -result {kit 'nokit' is not supported (luzag runs on ihp-sg13g2 only)}

test size-ranking-0 {the top candidate of the family ranks first} -body {
    string match "g3_rppd_l1.0_*" $top
} -result 1

test size-ranking-1 {the ranking holds the reference and the family, and a sizing file for each} -body {
    set names [lmap candidate [dict get $run ranked] {dict get $candidate name}]
    list [expr {"reference" in $names}] [llength $names] \
        [llength [glob -directory [file join $scratch run] *.sizes.tcl]]
} -result {1 2 2}

test size-ranking-2 {the reference's sizing file netlists and names its generator} -body {
    set path [file join $scratch run reference.sizes.tcl]
    luzag::netlist::write_vga $path [file join $scratch reference.spice]
    string match "# generated by luzag size*" [lindex [split [fileutil::cat $path] \n] 0]
} -result 1

foreach {label name devices} [list reference reference {MI1 MI2 ML1 ML2 MP1 MP2} \
        top $top {MI1 MI2 ML1 ML2 MP1 MP2 S1I1 S1I2 S1L1 S1L2 S1P1 S1P2}] {
    foreach corner [luzag::ngspice::corner_names] {
        foreach quantity {max_gain_db min_gain_db} {
            test size-$label-$quantity-$corner "the $label's predicted $quantity within 1 dB of the gain bench at $corner" -body {
                comparison $name $corner $quantity
            } -result pass
        }
    }
    foreach device $devices {
        test size-$label-noise-$device "$device's predicted output noise in the $label at ictrl = 0 and tt within\
            15 % of its .noise contribution" -body {
            comparison $name tt noise_$device
        } -result pass
    }
}

# op gm of the input pair at maximum gain and tt against the table device at the same current, VDS and VSB
test size-finger-1 {the table's 2 um fingers give more g1 than the input pair's 10 um fingers at the same current} -body {
    set op [luzag::opcheck::run ihp-sg13g2 tt 100 [file join $root cells vga.spice] [file join $scratch op]]
    set row [lsearch -inline -index 1 -exact [lmap row [dict get $op rows] {list $row [dict get $row name]}] XMI1]
    set row [lindex $row 0]
    set index [luzag::cancel::table [luzag::cancel::table_path $tables sg13_hv_nmos tt]]
    set table [luzag::cancel::vccs_at_current $index 0.45 200 [dict get $row ids] [dict get $row vds] [dict get $row vsb]]
    set ratio [expr {[dict get $table g1] / [dict get $row gm]}]
    puts "MI1 at [format %.4g [dict get $row ids]] A: op gm [format %.4g [dict get $row gm]] S, table g1\
        [format %.4g [dict get $table g1]] S, ratio [format %.3f $ratio] ([format %.2f [expr {20 * log10($ratio)}]] dB)"
    expr {$ratio > 1.05}
} -result 1

cleanupTests
