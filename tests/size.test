package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice options pool characterise netlist opcheck cancel kernels tables check limits mismatch hdlimit model draw compare size} {
    source [file join $root lib luzag $step.tcl]
}
set cases [file join $root tests cases]
set scratch [file join $root build tests size]
file delete -force $scratch
set tables [file join $scratch tables]

# the cases hold their figures to the second attempt's guards, whatever lib/luzag/guards.tsv holds
set luzag::size::guards_file [file join $cases guards_second_attempt.tsv]

# both devices at the lengths of the candidate family and the map's PMOS mirror over the five corners,
# then the kernel pick
set grid $luzag::characterise::grid
dict set grid lengths {0.45 1.0 2.0}
set workers [luzag::pool::workers [luzag::pool::cores]]
luzag::characterise::characterise ihp-sg13g2 {sg13_hv_nmos sg13_hv_pmos} [luzag::ngspice::corner_names] $grid \
    $workers $tables
luzag::kernels::main [list -tables $tables -second 0 -out [file join $scratch kernels]]

# One family at the two ends of the range, and the reference on its schematic. Only the gain and op benches
# run, with one correction pass and no mismatch samples, since the cases compare gain ends, supply current,
# per-device noise and the device check, and the other benches' transients would double the file's time.
set run [luzag::size::main [list -tables $tables -choice [file join $scratch kernels choice.tsv] \
    -families {{3 1 1.0 2.0}} -points {0 100} -benches {gain op} -passes 1 -samples 0 -largest 0 \
    -guards $luzag::size::guards_file -out [file join $scratch run]]]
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
} -result {it draws 5.001 mA at ff_cold, over 5.000}

test size-judge-4 {a loop's trims just inside their range pass, and just past either end are refused} -body {
    list [luzag::size::judge {idd_max_ma {tt 4.0}} {x_min:stage2:source 0.2} {tt:top:stage1 0.26 tt:top:stage2 1.74}] \
        [luzag::size::judge {idd_max_ma {tt 4.0}} {x_min:stage2:source 0.2} {tt:top:stage1 1.0 ss_hot:bottom:stage2 0.24}] \
        [luzag::size::judge {idd_max_ma {tt 4.0}} {x_min:stage2:source 0.2} {ff_cold:top:stage2 1.76 tt:top:stage1 1.0}]
} -result {{} {the common-mode loop at ss_hot:bottom:stage2 needs its trims at 0.24 of their balance current}\
    {the common-mode loop at ff_cold:top:stage2 needs its trims at 1.76 of their balance current}}

test size-margin-1 {a row's margin on its own limit changes sign at the limit} -body {
    lmap {row inside outside} {max_gain_db 12.01 11.99 min_gain_db -3.01 -2.99 bw_mhz 250.1 249.9 hd3_dbc -40.01 -39.99 vn_max_nv 7.99 8.01 idd_max_ma 4.99 5.01} {
        set limit [dict get [luzag::size::binding_rows] $row limit]
        list [expr {[luzag::size::margin $row $inside $limit] > 0}] [expr {[luzag::size::margin $row $outside $limit] < 0}]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test size-guard-1 {each row is held inside its guard band, the gain ends by 1.02 and 0.5 dB, HD3 by 2.37 dB and noise by 3.7 %} -body {
    lmap {row value} [dict map {row fields} [luzag::size::binding_rows] {format %.4f [dict get $fields guarded]}] {list $row $value}
} -result {{max_gain_db 13.0200} {min_gain_db -3.5000} {bw_mhz 250.0000} {hd3_dbc -42.3700} {vn_max_nv 7.7146} {idd_max_ma 5.0000}}

test size-guard-2 {a value just past its guarded limit has a negative margin, and just inside a positive one} -body {
    lmap {row inside outside} {max_gain_db 13.03 13.01 min_gain_db -3.51 -3.49 hd3_dbc -42.38 -42.36 vn_max_nv 7.714 7.716} {
        list [expr {[luzag::size::margin $row $inside] > 0}] [expr {[luzag::size::margin $row $outside] < 0}]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test size-pick-3 {of two feasible candidates the larger least margin wins, in both orders} -body {
    set wide [dict create name wide evaluation [dict create feasible 1 score 0.12 reason ""]]
    set narrow [dict create name narrow evaluation [dict create feasible 1 score 0.08 reason ""]]
    list [dict get [luzag::size::better $wide $narrow] name] [dict get [luzag::size::better $narrow $wide] name] \
        [lmap candidate [luzag::size::rank [list $narrow $wide]] {dict get $candidate name}]
} -result {wide wide {wide narrow}}

test size-noise-1 {the noise row at each corner is referred through that corner's own predicted minimum gain, never through -3 dB} -body {
    set candidate [lindex [dict get $run ranked] 0]
    set answer {}
    foreach line [luzag::size::noise_lines $candidate] {
        if {![regexp {at (\S+): ([0-9.]+) nV/rtHz out at ictrl = 0 through (-?[0-9.]+) dB, ([0-9.]+) nV/rtHz at the input} \
                $line -> corner output gain input]} {
            error "unparsed noise line '$line'"
        }
        set predicted [dict get $candidate evaluation figures $corner min_gain_db]
        lappend answer [expr {abs($gain - $predicted) < 0.006 && abs($input / ($output / 10 ** ($gain / 20.0)) - 1) < 0.002 \
            && abs($gain + 3) > 0.1}]
    }
    set answer
} -result {1 1 1 1 1}

# a stand-in pass that always misses the maximum gain, and a correction that always answers
proc missing_pass {candidate pass} {
    incr ::passes_run
    return [dict create max_gain_db [dict create holds 0 margin [expr {-0.1 + 0.01 * $pass}] reason "" worst {x 11.9}] \
        min_gain_db [dict create holds 1 margin 0.05 reason "" worst {x -3.2}]]
}
proc always_correct {candidate rows} {
    return [dict incr candidate corrected]
}

test size-closure-1 {a gain end that keeps missing stops after the third correction pass} -body {
    set ::passes_run 0
    set closed [luzag::size::closure {corrected 0} 3 missing_pass always_correct]
    list $::passes_run [llength [dict get $closed history]] [dict get [lindex [dict get $closed history] end 0] corrected] \
        [dict get $closed kept]
} -result {4 4 3 3}

test size-closure-2 {no pass follows a first run that needs no correction} -body {
    set ::passes_run 0
    set closed [luzag::size::closure {corrected 0} 3 missing_pass {apply {{candidate rows} {return ""}}}]
    list $::passes_run [dict get $closed kept]
} -result {1 0}

test size-closure-3 {a pass that loses a row the kept pass holds is not kept, whatever its least margin} -body {
    set kept [dict create max_gain_db {holds 1 margin 0.01} min_gain_db {holds 0 margin -0.2}]
    set worse [dict create max_gain_db {holds 0 margin -0.01} min_gain_db {holds 1 margin 0.3}]
    set better [dict create max_gain_db {holds 1 margin 0.02} min_gain_db {holds 0 margin -0.1}]
    list [luzag::size::keeps $kept $worse] [luzag::size::keeps $kept $better] [luzag::size::keeps $better $kept]
} -result {0 1 0}

test size-map-1 {the drawn map steps the offset in at most 0.25 dB and keeps the sum within a step of the target} -body {
    set map [luzag::size::map_draw 3e-3 0.03 0.5]
    set fingers [dict get $map offset_fingers]
    list [expr {20 * log10(($fingers + 1.0) / $fingers) <= 0.25}] \
        [expr {abs([dict get $map sum] / 3e-3 - 1) < 0.05}] [expr {[dict get $map x_min] <= 0.03}] \
        [expr {[dict get $map steered] == 2 * [dict get $map control]}]
} -result {1 1 1 1}

test size-map-2 {ends in the wrong order are refused} -body {
    luzag::size::map_draw 3e-3 0.5 0.03
} -returnCodes error -result {no map gives x from 0.5000 to 0.0300}

test size-limits-1 {a missing limits file is refused before any run} -body {
    luzag::size::main [list -tables $tables -limits [file join $scratch absent.toml] -out [file join $scratch absent]]
} -returnCodes error -match glob -result {*absent.toml*}

test size-limits-2 {a garbled limits file is refused} -body {
    luzag::size::main [list -tables $tables -limits [file join $cases limits_unterminated.toml] -out [file join $scratch garbled]]
} -returnCodes error -match glob -result {*limits_unterminated.toml*line*}

test size-limits-3 {a binding row on a figure the model does not predict is refused, naming it} -body {
    luzag::size::main [list -tables $tables -limits [file join $cases limits_unknown_figure.toml] -out [file join $scratch unknown]]
} -returnCodes error -match glob -result {row * names figure *, which is not one of the figures predicted*}

test size-limits-4 {another block's gain rows move both gain ends of the pick and its corners} -setup {
    set other [luzag::size::main [list -tables $tables -choice [file join $scratch kernels choice.tsv] \
        -limits [file join $cases limits_other_gain.toml] -families {{3 1 1.0 2.0}} -points {0 100} -simulate 0 \
        -out [file join $scratch other]]]
} -body {
    set candidate [lindex [dict get $other ranked] 0]
    set worst [dict get $candidate evaluation worst]
    list [dict keys [dict get $candidate evaluation figures]] [expr {[lindex [dict get $worst max_gain_db] 1] >= 9 + 1.02}] \
        [expr {[lindex [dict get $worst min_gain_db] 1] <= -6.5}] [expr {[lindex [dict get $worst max_gain_db] 1] < 12}]
} -cleanup {
    luzag::size::use_limits [file join $root signoff vga.limits.toml]
} -result {{tt ss_hot} 1 1 1}

test size-worst-1 {the worst corner of a row is picked the same with the corners in both orders} -body {
    set values [dict create tt 12.8 ss_hot 12.4 ff_cold 12.6]
    set reversed [dict create ff_cold 12.6 ss_hot 12.4 tt 12.8]
    list [luzag::characterise::worst $values least] [luzag::characterise::worst $reversed least]
} -result {{ss_hot 12.4} {ss_hot 12.4}}

test size-bandwidth-1 {one pole and two equal poles against their hand values} -body {
    list [format %.6f [expr {[luzag::size::bandwidth {1e8}] / 1e8}]] \
        [format %.6f [expr {[luzag::size::bandwidth {1e8 1e8}] / 1e8}]]
} -result [list 1.000000 [format %.6f [expr {sqrt(sqrt(2) - 1)}]]]

test size-bandwidth-2 {two unequal poles and three equal poles against their hand values} -body {
    list [format %.5f [expr {[luzag::size::bandwidth {1e8 3e8}] / 1e8}]] \
        [format %.5f [expr {[luzag::size::bandwidth {1e8 1e8 1e8}] / 1e8}]]
} -result [list [format %.5f [expr {sqrt((-10 + sqrt(136)) / 2)}]] [format %.5f [expr {sqrt(2 ** (1 / 3.0) - 1)}]]]

test size-bandwidth-3 {two unequal poles give the same figure in both orders} -body {
    expr {[luzag::size::bandwidth {1e8 3e8}] == [luzag::size::bandwidth {3e8 1e8}]}
} -result 1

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
    file mkdir [file dirname [luzag::cancel::table_path $folder sg13_hv_nmos tt 2]]
    set lines [split [fileutil::cat [luzag::cancel::table_path $tables sg13_hv_nmos tt 2]] \n]
    set fields [split [lindex $lines 30] \t]
    lset fields 9 -
    lset lines 30 [join $fields \t]
    fileutil::writeFile [luzag::cancel::table_path $folder sg13_hv_nmos tt 2] [join $lines \n]
} -body {
    luzag::size::context $folder tt
} -returnCodes error -match glob -result {table *garbled*tt.tsv has '-', which is not a finite number}

test size-input-4 {an unknown bench is refused before any run} -body {
    luzag::size::main [list -tables $tables -benches {gain hdx} -out [file join $scratch hdx]]
} -returnCodes error -result {unknown bench 'hdx' (benches are gain, bw, op, cmfb, noise, hd, hdrange)}

test size-input-5 {benches without the gain bench are refused} -body {
    luzag::size::main [list -tables $tables -benches {noise} -out [file join $scratch nogain]]
} -returnCodes error -result {the benches must hold gain, whose gain ends the prediction is compared with}

test size-input-3 {a kit that luzag does not support is refused} -body {
    luzag::size::main [list -tables $tables -kit nokit -out [file join $scratch nokit]]
} -returnCodes error -result {kit 'nokit' is not supported (luzag runs on ihp-sg13g2 only)}

test size-ranking-0 {the top candidate of the family ranks first} -body {
    string match "g3.00_rppd_l1.0-2.0_*" $top
} -result 1

test size-ranking-1 {the ranking holds the reference and the family, and a sizing file for each and for each pass} -body {
    set names [lmap candidate [dict get $run ranked] {dict get $candidate name}]
    set files [glob -directory [file join $scratch run] -tails *.sizes.tcl]
    list [expr {"reference" in $names}] [llength $names] [llength [lsearch -all -inline -not $files *.pass*]] \
        [llength [lsearch -all -inline $files *.pass*]] [expr {[llength [dict get $run passes]] >= 1}]
} -result [list 1 2 2 [dict size [dict get $run passes]] 1]

test size-behind-1 {runs in a process of their own that fail are an error naming the candidate and the cause} -body {
    luzag::size::simulated [luzag::size::simulate_behind nokit broken [file join $scratch run reference.sizes.tcl] \
        [file join $scratch behind] 1 {{gain tt 3.3}}]
} -returnCodes error -match glob -result "the runs of broken failed: *kit 'nokit' is not supported*"

test size-plan-1 {the long hdrange run comes first, once at tt, and every other bench runs at each corner and at ss, 85 C and 3.0 V} -body {
    set plan [luzag::size::run_plan {gain hdrange op}]
    list [lindex $plan 0] [llength $plan] [llength [lsearch -all -index 0 $plan gain]] [lindex $plan end]
} -result {{hdrange tt 3.3} 13 6 {op ss_hot 3.0}}

test size-search-1 {the search counts the grid and the refinement} -body {
    list [dict get $run search_count] [expr {[dict get $run searched] > [dict get $run search_count]}]
} -result {64 1}

test size-ranking-2 {the reference's sizing file netlists and names its generator} -body {
    set path [file join $scratch run reference.sizes.tcl]
    luzag::netlist::write_vga $path [file join $scratch reference.spice]
    string match "# generated by luzag size*" [lindex [split [fileutil::cat $path] \n] 0]
} -result 1

foreach {label name devices} [list reference reference {MI1 MI2 ML1 ML2 MP1 MP2} \
        top $top {MI1 MI2 ML1 ML2 MP1 MP2 S1I1 S1I2 S1L1 S1L2 S1P1 S1P2}] {
    foreach corner [luzag::ngspice::corner_names] {
        foreach quantity {max_gain_db min_gain_db idd_max_ma} {
            test size-$label-$quantity-$corner "the $label's predicted $quantity within its tolerance of its bench at $corner" -body {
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
    set index [luzag::cancel::table $tables sg13_hv_nmos tt 2]
    set table [luzag::cancel::vccs_at_current $index 0.45 200 [dict get $row ids] [dict get $row vds] [dict get $row vsb]]
    set ratio [expr {[dict get $table g1] / [dict get $row gm]}]
    puts "MI1 at [format %.4g [dict get $row ids]] A: op gm [format %.4g [dict get $row gm]] S, table g1\
        [format %.4g [dict get $table g1]] S, ratio [format %.3f $ratio] ([format %.2f [expr {20 * log10($ratio)}]] dB)"
    expr {$ratio > 1.05}
} -result 1

proc near {value expected {relative 1e-9}} {
    return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

# the fast table model of the sizing step
set fast [luzag::tables::load $tables tt {2 5 10}]

proc table_row {finger vgs vds vsb} {
    set rows [luzag::characterise::read_table [luzag::cancel::table_path $::tables sg13_hv_nmos tt $finger]]
    return [luzag::characterise::lookup $rows 0.45 $vgs $vds $vsb]
}

test tables-finger-1 {a finger width the tables were not written for is refused} -body {
    luzag::tables::load $tables tt {3}
} -returnCodes error -result {no table of sg13_hv_nmos in 3 um fingers: luzag characterise writes fingers of 2, 5 and 10 um}

test tables-finger-2 {a finger width that is not loaded is refused by a read} -body {
    luzag::tables::device $fast nmos 20 0.45 1 1e-4 1.0 0
} -returnCodes error -result {no table of nmos in 20 um fingers at L 0.45 um is loaded for tt}

test tables-device-1 {four fingers at four times a row's current read that row's VGS, g1 and gds} -body {
    set row [table_row 10 1.000 1.0 0]
    lassign [luzag::tables::device $fast nmos 10 0.45 4 [expr {4 * [dict get $row id_a]}] 1.0 0] vgs g1 gds
    list [format %.6f $vgs] [near $g1 [expr {4 * [dict get $row g1_s]}] 1e-9] [near $gds [expr {4 * [dict get $row gds_s]}] 1e-9]
} -result {1.000000 1 1}

test tables-device-2 {a current between two rows reads a VGS between them} -body {
    set low [table_row 2 0.700 1.0 0.4]
    set high [table_row 2 0.725 1.0 0.4]
    set current [expr {sqrt([dict get $low id_a] * [dict get $high id_a])}]
    set vgs [lindex [luzag::tables::device $fast nmos 2 0.45 1 $current 1.0 0.4] 0]
    expr {$vgs > 0.700 && $vgs < 0.725}
} -result 1

test tables-device-3 {a current past the top of the table is refused} -body {
    luzag::tables::device $fast nmos 2 0.45 1 1.0 1.0 0
} -returnCodes error -match glob -result {a drain current of 1 A in 1 fingers lies outside the table's range of nmos in 2 um fingers at L 0.45 um*}

test tables-device-4 {a VDS past the grid is refused, never extrapolated} -body {
    luzag::tables::device $fast nmos 2 0.45 1 1e-5 2.2 0
} -returnCodes error -result {VDS of 2.2 V lies outside the table's range 0.3 to 2 V}

# the fast model reads a point between grid values at one current, the VGS reader of luzag cancel at the
# VGS where that current flows, so the two interpolations check each other
test tables-second-1 {between grid points the fast model and the VGS reader agree on g1 within 1 %} -body {
    set index [luzag::cancel::table $tables sg13_hv_nmos tt 10]
    set answers {}
    foreach {current vds vsb} {1e-4 1.2 0.6 5e-4 1.7 0.95 2e-5 0.8 0.2} {
        set slow [luzag::cancel::vccs_at_current $index 0.45 40 $current $vds $vsb]
        lassign [luzag::tables::device $fast nmos 10 0.45 4 $current $vds $vsb] vgs g1
        set difference [expr {$g1 / [dict get $slow g1] - 1}]
        lappend answers [expr {abs($difference) < 0.01 ? "pass" : "g1 [format %.4g $g1] against [format %.4g [dict get $slow g1]]"}]
    }
    set answers
} -result {pass pass pass}

test tables-threshold-1 {the fast model's threshold between grid points is the VGS reader's within 1 mV} -body {
    set index [luzag::cancel::table $tables sg13_hv_nmos tt 10]
    set slow [luzag::cancel::threshold_at $index 0.45 1.2 0.6]
    set fast [lindex [luzag::tables::device $fast nmos 10 0.45 4 1e-4 1.2 0.6] 7]
    expr {abs($fast - $slow) < 1e-3 ? "pass" : "fast [format %.4f $fast] V against [format %.4f $slow] V"}
} -result pass

test tables-tailed-1 {a tailed device's source sits one VGS below its gate} -body {
    set context [luzag::size::context $tables tt]
    set device [luzag::size::tailed $context 10 0.45 40 2e-4 1.65 2.2 0]
    format %.4f [expr {[dict get $device tail] + [dict get $device vgs] - 1.65}]
} -result 0.0000

# the device check on made-up rows
proc check_row {device quantity table simulated} {
    luzag::check::row made-up 0 $device $quantity $table $simulated -
}

test check-goal-1 {g1 just inside its goal passes and just past it misses} -body {
    list [dict get [check_row MI1 g1 1.0299 1.0] status] [dict get [check_row MI1 g1 1.0301 1.0] status] \
        [dict get [check_row MI1 g1 0.9701 1.0] status] [dict get [check_row MI1 g1 0.9699 1.0] status]
} -result {pass miss pass miss}

test check-goal-2 {gds and drain noise just past their goals miss} -body {
    list [dict get [check_row MP1 gds 1.1499 1.0] status] [dict get [check_row MP1 gds 1.1501 1.0] status] \
        [dict get [check_row MP1 sid 0.9001 1.0] status] [dict get [check_row MP1 sid 0.8999 1.0] status]
} -result {pass miss pass miss}

test check-worst-1 {the worst device is found whichever order the rows come in} -body {
    set rows [list [check_row ML1 sid 1.05 1.0] [check_row MP1 sid 0.8 1.0] [check_row MI1 sid 1.1 1.0]]
    list [dict get [luzag::check::worst $rows sid] device] [dict get [luzag::check::worst [lreverse $rows] sid] device]
} -result {MP1 MP1}

test check-worst-2 {a device without a table reading is the worst in both orders} -body {
    set rows [list [check_row ML1 g1 1.5 1.0] [check_row MP1 g1 - 1.0]]
    list [dict get [luzag::check::worst $rows g1] device] [dict get [luzag::check::worst [lreverse $rows] g1] device]
} -result {MP1 MP1}

test check-worst-3 {a tie goes to the device first in sort order} -body {
    set rows [list [check_row MP1 g1 1.1 1.0] [check_row ML1 g1 0.9 1.0]]
    list [dict get [luzag::check::worst $rows g1] device] [dict get [luzag::check::worst [lreverse $rows] g1] device]
} -result {ML1 ML1}

test check-input-1 {a simulated figure that is not a number fails} -body {
    check_row MI1 g1 1.0 NaN
} -returnCodes error -result {the simulated g1 of MI1 is 'NaN', not a positive number}

test check-input-2 {a device missing from the sizing file fails} -body {
    luzag::check::devices [file join $root cells vga.sizes.tcl] {MI1 MX9}
} -returnCodes error -match glob -result {device MX9 is not in *vga.sizes.tcl}

test check-input-3 {a netlist without the end of the vga fails} -body {
    set path [file join $scratch open.spice]
    fileutil::writeFile $path ".subckt vga inp inn outp outn ictrl iref vdd vss\n"
    luzag::check::injected $path [luzag::check::devices [file join $root cells vga.sizes.tcl] {ML1}] [file join $scratch injected.spice]
} -returnCodes error -match glob -result {netlist *open.spice has no line .ends vga}

test check-input-4 {a garbled row picks no worst} -body {
    luzag::check::worst [list [dict create device MI1 quantity g1 difference 3x%]] g1
} -returnCodes error -result {the difference '3x%' of MI1 is not a percentage}

# The transfer from ML1's drain current to the output against the output conductance of its node from
# the operating point, the hand figure 1 / (gm + gds of ML1 + gds of MI2, MP1 and MPT1). The loop holds
# only the common mode, so the differential half of the current sees that conductance alone.
test check-hand-1 {the device check's transfer of ML1 matches the hand figure within 3 %} -body {
    set netlist [file join $scratch run sim reference vga.spice]
    set devices [luzag::check::devices [file join $scratch run reference.sizes.tcl] {ML1}]
    set simulated [luzag::check::simulate ihp-sg13g2 tt 0 $netlist $devices [file join $scratch hand]]
    set op [luzag::opcheck::run ihp-sg13g2 tt 0 $netlist [file join $scratch hand-op]]
    set conductance 0.0
    foreach row [dict get $op rows] {
        switch -- [dict get $row name] {
            XML1 { set conductance [expr {$conductance + [dict get $row gm] + [dict get $row gds]}] }
            XMI2 - XMP1 - XMPT1 { set conductance [expr {$conductance + abs([dict get $row gds])}] }
        }
    }
    set hand [expr {1 / $conductance}]
    set transfer [dict get $simulated ML1 transfer]
    puts "transfer of ML1: check [format %.4g $transfer] ohm, hand [format %.4g $hand] ohm"
    expr {abs($transfer / $hand - 1) < 0.03 ? "pass" : "check [format %.4g $transfer] against hand [format %.4g $hand]"}
} -result pass

# every modelled device of both candidates against the goals, at both ends of the range at tt
foreach {label name} [list reference reference top $top] {
    foreach device [lsort -unique [lmap row [dict get $run checks $name] {dict get $row device}]] {
        foreach quantity {g1 gds sid} {
            test size-check-$label-$device-$quantity "$device of the $label read from the tables within the goal\
                of its simulated $quantity" -body {
                set misses {}
                foreach row [dict get $run checks $name] {
                    if {[dict get $row device] ne $device || [dict get $row quantity] ne $quantity} continue
                    if {[dict get $row status] ne "pass"} {
                        lappend misses "ictrl [dict get $row ictrl]: table [dict get $row table], simulated\
                            [dict get $row simulated], [dict get $row difference] against [dict get $row goal]"
                    }
                }
                expr {$misses eq {} ? "pass" : [join $misses "; "]}
            } -result pass
        }
    }
}

cleanupTests
