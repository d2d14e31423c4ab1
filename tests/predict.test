package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice options pool characterise netlist opcheck cancel kernels tables check limits mismatch hdlimit model draw compare size predict} {
    source [file join $root lib luzag $step.tcl]
}
set cases [file join $root tests cases]
set scratch [file join $root build tests predict]
source [file join $root tests harness.tcl]
file delete -force $scratch
set tables [file join $scratch tables]
set points $luzag::predict::points

# both devices at tt at the lengths that either family draws
set grid $luzag::characterise::grid
dict set grid lengths {0.45 1.0 2.0}
luzag::characterise::characterise ihp-sg13g2 {sg13_hv_nmos sg13_hv_pmos} tt $grid [luzag::pool::cores] $tables

proc luzag_command {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root bin luzag] {*}$args 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        # exec appends its own line to the output of a child that exits non-zero
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $status 2] $output]
    }
    return [list 0 $output]
}

# Seed 9 keeps a one-stage sizing and then a two-stage one in its first two draws, each run at tt alone.
set run_folder [file join $scratch run]
lassign [luzag_command predict -count 2 -seed 9 -corners tt -tables $tables \
    -choice [file join $cases predict_choice.tsv] -out $run_folder] run_status run_output
puts $run_output

proc table_rows {path} {
    set lines [split [string trimright [fileutil::cat $path] \n] \n]
    set columns [split [lindex $lines 0] \t]
    return [lmap line [lrange $lines 1 end] {
        set row {}
        foreach column $columns value [split $line \t] {
            dict set row $column $value
        }
        set row
    }]
}

proc stand_in_rows {{order ""}} {
    set tables {}
    foreach side {predicted simulated} {
        set rows [luzag::predict::read_table [file join $::cases predict_$side.tsv]]
        lappend tables [expr {$order eq "reversed" ? [lreverse $rows] : $rows}]
    }
    return [luzag::predict::compare {*}$tables {inside past_low past_high} tt {0 100} {gain_db hd3_dbc}]
}

# a stored gain output in a run folder, or none for the case missing, read as a run that ended with the reason
proc stand_in_outcome {case {reason ""}} {
    set folder [file join $::scratch outputs $case]
    file delete -force $folder
    file mkdir $folder
    if {$case ne "missing"} {
        file copy [file join $::cases predict_gain_$case.out] [file join $folder output.log]
    }
    set names [list max_gain_db min_gain_db db_linear_error_db {*}[lmap ictrl $::points {format gain_%s $ictrl}]]
    return [luzag::predict::outcome [dict create [file normalize $folder] $reason] $folder $names]
}

# the stand-in outcome against a prediction equal to the good output, as the statuses of its gain rows
proc stand_in_statuses {case {reason ""}} {
    set good {-3.35311 -0.524354 1.39666 2.9336 4.27881 5.53547 6.77605 8.06731 9.49045 11.1738 13.383}
    set predicted [lmap ictrl $::points value $good {list stand tt $ictrl gain_db $value -}]
    lappend predicted {stand tt 100 hd3_dbc -50.0 -}
    set simulated [luzag::predict::simulated_rows stand [dict create {gain tt} [stand_in_outcome $case $reason] \
        {hd tt} {hd3_dbc -50.0}]]
    set rows [luzag::predict::compare $predicted $simulated stand tt "" {gain_db hd3_dbc}]
    set summary [luzag::predict::summary $rows]
    return [list [lsort -unique [lmap row $rows {if {[dict get $row quantity] ne "gain_db"} continue; dict get $row status}]] \
        [dict get $summary gain_db passed]]
}

# a stored bandwidth and noise output each, good or short, against a prediction equal to the good figures,
# as the statuses of their rows and the passes of each quantity
proc bench_statuses {case} {
    set outcomes {}
    foreach bench {bw noise} {
        set folder [file join $::scratch outputs $bench-$case]
        file delete -force $folder
        file mkdir $folder
        file copy [file join $::cases predict_${bench}_$case.out] [file join $folder output.log]
        lassign [luzag::predict::deck ihp-sg13g2 $bench tt [file join $::scratch deck.spice]] - names
        dict set outcomes [list $bench tt] [luzag::predict::outcome [dict create [file normalize $folder] ""] $folder $names]
    }
    set predicted {{stand tt 100 bw_mhz 421.693 -} {stand tt 0-100 vn_max_nv 8.00888 -}}
    set simulated [luzag::predict::simulated_rows stand $outcomes]
    set rows [luzag::predict::compare $predicted $simulated stand tt "" {bw_mhz vn_max_nv}]
    set summary [luzag::predict::summary $rows]
    return [list [concat {*}[lmap row $rows {list [dict get $row quantity] [dict get $row status]}]] \
        [list [dict get $summary bw_mhz passed] [dict get $summary vn_max_nv passed]]]
}

proc relative_rows {{order forward}} {
    set tables {}
    foreach side {predicted simulated} {
        set rows [luzag::predict::read_table [file join $::cases predict_relative_$side.tsv]]
        lappend tables [expr {$order eq "reversed" ? [lreverse $rows] : $rows}]
    }
    return [luzag::predict::compare {*}$tables {inside inside_other past_high past_low} tt "" {bw_mhz vn_max_nv}]
}

proc guard_rows {{order forward}} {
    set tables {}
    foreach side {predicted simulated} {
        set rows [luzag::predict::read_table [file join $::cases predict_guard_$side.tsv]]
        lappend tables [expr {$order eq "reversed" ? [lreverse $rows] : $rows}]
    }
    set rows [luzag::predict::compare {*}$tables {a b} {tt ss_hot} {0 100}]
    return [expr {$order eq "reversed" ? [lreverse $rows] : $rows}]
}

test predict-compare-1 {a gain 0.99 dB from its bench passes on either side, and 1.01 or 1.02 dB past it misses} -body {
    lmap row [stand_in_rows] {list [dict get $row sizing] [dict get $row ictrl_ua] [dict get $row quantity] [dict get $row status]}
} -result {{inside 0 gain_db pass} {inside 100 gain_db pass} {inside 100 hd3_dbc miss} {past_low 0 gain_db miss}\
    {past_low 100 gain_db pass} {past_low 100 hd3_dbc miss} {past_high 0 gain_db pass} {past_high 100 gain_db miss}\
    {past_high 100 hd3_dbc miss}}

# HD3 errors of 2.99 and 3.01 dB on either side with the simulated figure inside -70 to -30 dBc, and figures
# at both ends of that range, just outside it and far outside it (tests/cases/predict_hd3_*.tsv)
proc hd3_rows {{order {}}} {
    set tables [lmap side {predicted simulated} {luzag::predict::read_table [file join $::cases predict_hd3_$side.tsv]}]
    if {$order eq "reverse"} {
        set tables [lmap table $tables {lreverse $table}]
    }
    set names {high_in low_in high_out low_out top_end bottom_end above below far}
    return [luzag::predict::compare {*}$tables $names tt {} hd3_dbc]
}

test predict-hd3-1 {HD3 within 3 dB passes and past it misses on either side, and a figure outside -70 to -30 dBc has no goal} -body {
    lmap row [hd3_rows] {list [dict get $row sizing] [dict get $row difference] [dict get $row status]}
} -result {{high_in +2.990 pass} {low_in -2.990 pass} {high_out +3.010 miss} {low_out -3.010 miss} {top_end +3.500 miss}\
    {bottom_end -3.500 miss} {above +1.000 -} {below -5.000 -} {far +20.000 -}}

test predict-hd3-2 {the HD3 share counts the sizings inside the range alone, in both orders of the rows} -body {
    lmap order {{} reverse} {
        set entry [dict get [luzag::predict::summary [hd3_rows $order]] hd3_dbc]
        list [dict get $entry passed] [dict get $entry count] [lsort [dict keys [dict get $entry misses]]]
    }
} -result [lrepeat 2 {2 6 {bottom_end high_out low_out top_end}}]

test predict-compare-2 {the tables' rows in reverse order compare the same} -body {
    expr {[stand_in_rows] eq [stand_in_rows reversed]}
} -result 1

test predict-summary-1 {one sizing of three holds 1 dB everywhere, and the two that miss are listed with their rows} -body {
    set summary [luzag::predict::summary [stand_in_rows]]
    list [dict get $summary gain_db passed] [dict get $summary count] [format %.4f [dict get $summary gain_db share]] \
        [dict map {name rows} [dict get $summary gain_db misses] {lmap row $rows {dict get $row difference}}]
} -result {1 3 0.3333 {past_low -1.020 past_high +1.010}}

test predict-summary-2 {the gain and HD3 errors' median and worst by absolute value keep their signs, in both orders of the rows} -body {
    set answer {}
    foreach rows [list [stand_in_rows] [lreverse [stand_in_rows]]] {
        set summary [luzag::predict::summary $rows]
        lappend answer [list [dict get $summary gain_db spread median] [dict get $summary gain_db spread worst] \
            [dict get $summary hd3_dbc spread median] [dict get $summary hd3_dbc spread worst]]
    }
    set answer
} -result [lrepeat 2 {{+0.990 {inside tt 100 uA}} {-1.020 {past_low tt 0 uA}} {+5.000 {inside tt 100 uA}}\
    {-6.000 {past_low tt 100 uA}}}]

test predict-spread-1 {of three unequal errors the worst and the median are picked by size in both orders} -body {
    set errors {{+0.40 a} {-1.50 b} {+1.20 c}}
    list [luzag::predict::spread $errors] [luzag::predict::spread [lreverse $errors]]
} -result [lrepeat 2 {median {+1.20 c} worst {-1.50 b} count 3}]

test predict-spread-2 {of an even count the median is the upper middle one, in both orders} -body {
    set errors {{0.1 a} {-0.3 b} {0.2 c} {-0.5 d}}
    list [luzag::predict::spread $errors] [luzag::predict::spread [lreverse $errors]]
} -result [lrepeat 2 {median {-0.3 b} worst {-0.5 d} count 4}]

test predict-spread-3 {no errors give no spread, and an error that is not a number is refused} -body {
    list [luzag::predict::spread {}] [catch {luzag::predict::spread {{0.2 a} {NaN b}}} message] $message
} -result {{} 1 {error 'NaN' of b is not a number}}

test predict-output-1 {a good gain output is read at every control point and passes} -body {
    stand_in_statuses good
} -result {pass 1}

test predict-output-2 {a garbled gain output is a failure row and no pass} -body {
    stand_in_statuses garbled
} -result {failed 0}

test predict-output-3 {a run folder without output is a failure row and no pass} -body {
    stand_in_statuses missing
} -result {failed 0}

test predict-output-4 {an output that lacks one control point's gain is a failure row and no pass} -body {
    stand_in_statuses short
} -result {failed 0}

test predict-output-5 {a run that ngspice failed is a failure row, even with a good output beside it} -body {
    stand_in_statuses good "ngspice exited with status 1"
} -result {failed 0}

test predict-output-6 {a bandwidth and a noise output with their figures are read and pass} -body {
    bench_statuses good
} -result {{bw_mhz pass vn_max_nv pass} {1 1}}

test predict-output-7 {a bandwidth output lacking bw_mhz and a noise output lacking vn_max_nv are failure rows and no pass} -body {
    bench_statuses short
} -result {{bw_mhz failed vn_max_nv failed} {0 0}}

test predict-relative-1 {a bandwidth or noise error 4.99 % from its bench passes on either side, and 5.01 % past it misses} -body {
    lmap row [relative_rows] {list [dict get $row sizing] [dict get $row quantity] [dict get $row difference] [dict get $row status]}
} -result {{inside bw_mhz +4.990 pass} {inside vn_max_nv -4.990 pass} {inside_other bw_mhz -4.990 pass}\
    {inside_other vn_max_nv +4.990 pass} {past_high bw_mhz +5.010 miss} {past_high vn_max_nv +5.010 miss}\
    {past_low bw_mhz -5.010 miss} {past_low vn_max_nv -5.010 miss}}

test predict-relative-2 {two sizings of four hold the bandwidth and the noise within 5 %, in both orders of the rows, and the two that miss are listed} -body {
    set answer {}
    foreach order {forward reversed} {
        set summary [luzag::predict::summary [relative_rows $order]]
        foreach quantity {bw_mhz vn_max_nv} {
            lappend answer [list $quantity [dict get $summary $quantity passed] [dict get $summary $quantity count] \
                [lsort [dict keys [dict get $summary $quantity misses]]]]
        }
    }
    set answer
} -result [lrepeat 2 {bw_mhz 2 4 {past_high past_low}} {vn_max_nv 2 4 {past_high past_low}}]

test predict-relative-3 {a simulated figure of 0 gives no error in % and is a failure row} -body {
    set row [lindex [luzag::predict::compare {{z tt 100 bw_mhz 250.0 -}} {{z tt 100 bw_mhz 0.0 -}} z tt {} bw_mhz] 0]
    list [dict get $row status] [dict get $row note]
} -result {failed {the simulated figure is 0, of which no error in % is taken}}

# The guards of a hand-worked set of two sizings at two corners (tests/cases/predict_guard_*.tsv), in %
# of the simulated figure or in dB, by the sense of each row of signoff/vga.limits.toml:
#   max_gain, min, gain at 100 uA less 12 dB: +0.3, -0.2, +0.1, -0.5, the greatest +0.3 (a tt)
#   min_gain, max, -3 dB less gain at 0 uA: -0.2, -0.4, -0.1, -0.3, a credit of -0.1 (b tt)
#   bandwidth, min, of 300 MHz: -2, -6, -1, -3 %, a credit of -1 % (b tt)
#   HD3, max, -50 dBc less HD3: +1.5, -2.0, the greatest +1.5 (a tt)
#   noise, max, 8 nV less noise over 8 nV: -2, +4, +1, -3 %, the greatest +4 % (a ss_hot)
#   supply, max, 5 mA less supply over 5 mA: +1, +0.5, +2, +0.2 %, the greatest +2 % (b tt)
test predict-guard-1 {the guards of a hand-worked set, from errors on one side and on both, of rows with a min and with a max, in both orders of the rows} -body {
    set senses [dict map {quantity row} [luzag::limits::binding [luzag::limits::read [file join $root signoff vga.limits.toml]] \
        $luzag::size::predicted] {dict get $row sense}]
    set answer {}
    foreach order {forward reversed} {
        set guards [luzag::predict::guards [guard_rows $order] $senses]
        lappend answer [dict map {row guard} $guards {list [format %+.3f [dict get $guard guard]] [dict get $guard unit] \
            [dict get $guard sizing] [dict get $guard corner] [dict get $guard figures]}]
    }
    list $senses {*}$answer
} -result [list {max_gain_db min min_gain_db max bw_mhz min hd3_dbc max vn_max_nv max idd_max_ma max} \
    {*}[lrepeat 2 {max_gain_db {+0.300 dB a tt 4} min_gain_db {-0.100 dB b tt 4} bw_mhz {-1.000 % b tt 4}\
    hd3_dbc {+1.500 dB a tt 2} vn_max_nv {+4.000 % a ss_hot 4} idd_max_ma {+2.000 % b tt 4}}]]

test predict-guard-2 {one set's guard taken with the sense of a min row and of a max row} -body {
    set rows [guard_rows]
    lmap sense {min max} {
        format %+.3f [dict get [luzag::predict::guards $rows [list bw_mhz $sense]] bw_mhz guard]
    }
} -result {-1.000 +6.000}

test predict-guard-3 {of two equal unsafe errors the guard names the sizing first in sort order, in both orders} -body {
    set rows {}
    foreach name {b a c} error {-2.0 -2.0 1.0} {
        lappend rows [dict create sizing $name corner tt ictrl_ua 0-100 quantity vn_max_nv error $error]
    }
    lmap order [list $rows [lreverse $rows]] {
        dict get [luzag::predict::guards $order {vn_max_nv max}] vn_max_nv sizing
    }
} -result {a a}

test predict-guard-4 {a row whose every figure is missing has no guard and is an error, never a zero} -body {
    set rows [lmap row [guard_rows] {
        if {[dict get $row quantity] eq "bw_mhz"} {
            dict set row error -
        }
        set row
    }]
    luzag::predict::guards $rows {max_gain_db min bw_mhz min}
} -returnCodes error -result {row bw_mhz has no figure to take its guard from (4 compared rows without one)}

test predict-guard-5 {guards written by luzag predict read back in luzag size as written} -body {
    set guards [luzag::predict::guards [guard_rows] {max_gain_db min min_gain_db max bw_mhz min hd3_dbc max vn_max_nv max idd_max_ma max}]
    set path [file join $scratch guards.tsv]
    luzag::predict::write_guards $path $guards "generated by tests/predict.test from its hand-worked set"
    luzag::size::read_guards $path
} -result {max_gain_db {0.3 dB} min_gain_db {-0.1 dB} bw_mhz {-1.0 %} hd3_dbc {1.5 dB} vn_max_nv {4.0 %} idd_max_ma {2.0 %}}

test predict-table-3 {a table control point that is neither a number nor the whole range is refused, naming the line} -body {
    luzag::predict::read_table [file join $cases predict_garbled_point.tsv]
} -returnCodes error -match glob -result {table *predict_garbled_point.tsv line 2 has the control point 'all', which is neither a number nor '0-100'}

test predict-deck-2 {the gain and op benches step ictrl by alter at each point, and a bench without the step is refused} -body {
    set netlist [file join $scratch deck.spice]
    set answer {}
    foreach bench {gain op} {
        lassign [luzag::predict::deck ihp-sg13g2 $bench tt $netlist] deck
        lappend answer [regexp -all {alter Ictl dc = \$ic} $deck] [regexp -all {alterparam|reset} $deck]
    }
    lappend answer [catch {luzag::predict::altered [lindex [luzag::size::bench_deck ihp-sg13g2 bw tt 3.3 $netlist] 0] bw} message] $message
} -result {1 0 1 0 1 {benches/bw.sp does not step ictrl with alterparam and reset}}

test predict-table-1 {a table value that is neither a number nor '-' is refused, naming the line} -body {
    luzag::predict::read_table [file join $cases predict_garbled_value.tsv]
} -returnCodes error -match glob -result {table *predict_garbled_value.tsv line 3 has the value '12.99O0'*}

test predict-table-2 {a row for a sizing that was not asked for is refused} -body {
    luzag::predict::compare [luzag::predict::read_table [file join $cases predict_predicted.tsv]] \
        [luzag::predict::read_table [file join $cases predict_simulated.tsv]] {inside past_low} tt {0 100}
} -returnCodes error -result {the predicted table holds past_high tt 0 gain_db, which was not asked for}

test predict-deck-1 {the gain bench prints the gain of each of its eleven control points under its own name} -body {
    set netlist [file join $scratch deck.spice]
    lassign [luzag::predict::gain_deck ihp-sg13g2 tt $netlist] deck names
    list [regexp -all -inline {let gain_(\d+) = gains\[(\d+)\]} $deck] [lrange $names end-10 end]
} -result [list [concat {*}[lmap ictrl $points index {0 1 2 3 4 5 6 7 8 9 10} {list "let gain_$ictrl = gains\[$index\]" $ictrl $index}]] \
    [lmap ictrl $points {format gain_%s $ictrl}]]

test predict-draw-1 {the same seed draws the same sizings and another seed others} -body {
    list [expr {[luzag::predict::draws 9 6] eq [luzag::predict::draws 9 6]}] \
        [expr {[luzag::predict::draws 9 6] ne [luzag::predict::draws 10 6]}]
} -result {1 1}

test predict-draw-2 {the draw neither reads nor moves Tcl's own generator} -body {
    expr {srand(5)}
    set first [expr {rand()}]
    expr {srand(5)}
    set before [luzag::predict::draws 9 3]
    set second [expr {rand()}]
    expr {srand(77)}
    list [expr {$first == $second}] [expr {$before eq [luzag::predict::draws 9 3]}]
} -result {1 1}

test predict-draw-3 {a seed that is not a whole number is refused} -body {
    list [catch {luzag::predict::generator -1} message] $message [catch {luzag::predict::generator 1.5}]
} -result {1 {seed '-1' is not a whole number of at least 0} 1}

set tt [luzag::size::context $tables tt]

test predict-draw-4 {a sizing once kept stays as the count grows, and draws out of saturation are counted and passed over} -body {
    set two [luzag::predict::sizings 7 2 [list $tt]]
    set three [luzag::predict::sizings 7 3 [list $tt]]
    set kept [lmap candidate [dict get $two kept] {list [dict get $candidate draw] [dict get $candidate drawn]}]
    set grown [lmap candidate [lrange [dict get $three kept] 0 1] {list [dict get $candidate draw] [dict get $candidate drawn]}]
    set rejected [concat [dict get $two unsaturated] [dict get $two unheld] [dict get $two unbuilt]]
    list [expr {$kept eq $grown}] [dict get $two drawn] [expr {[llength $rejected] + 2 == [dict get $two drawn]}] \
        [lsort -unique [lmap entry [dict get $two unsaturated] {regexp {V out of saturation at tt$} [lindex $entry 1]}]]
} -result {1 5 1 1}

test predict-draw-5 {every kept sizing is in saturation at tt at both ends of its range} -body {
    set kept [dict get [luzag::predict::sizings 7 3 [list $tt]] kept]
    lmap candidate $kept {
        expr {[tcl::mathfunc::min {*}[dict values [luzag::predict::headroom $candidate $tt]]] >= 0}
    }
} -result {1 1 1}

test predict-saturation-1 {a device exactly at its saturation edge is kept} -body {
    luzag::predict::unsaturated {bottom:stage1:source 0.0 top:stage2:load_tail 0.2} tt
} -result {}

test predict-saturation-2 {a device just past its saturation edge is refused, naming it, whichever order the devices come in} -body {
    set headroom {bottom:stage1:source 0.3 top:stage2:load_tail -0.001 bottom:stage2:input_pair 0.05}
    set reversed [concat {*}[lreverse [lmap {place margin} $headroom {list $place $margin}]]]
    list [luzag::predict::unsaturated $headroom tt] [luzag::predict::unsaturated $reversed tt]
} -result [lrepeat 2 {top:stage2:load_tail is -0.001 V out of saturation at tt}]

test predict-saturation-3 {a headroom that is not a number is refused} -body {
    luzag::predict::unsaturated {bottom:stage1:source NaN} tt
} -returnCodes error -result {headroom of bottom:stage1:source is 'NaN', not a number}

test predict-hold-1 {trims at either end of their allowed share are kept} -body {
    luzag::predict::unheld {bottom:stage1 0.25 top:stage2 1.75 top:stage1 1.0} tt
} -result {}

test predict-hold-2 {trims just outside their share are refused, the loop furthest out named, in both orders} -body {
    set authority {bottom:stage1 0.249 top:stage2 1.76 bottom:stage2 1.0}
    set reversed [concat {*}[lreverse [lmap {place value} $authority {list $place $value}]]]
    list [luzag::predict::unheld $authority tt] [luzag::predict::unheld $reversed tt]
} -result [lrepeat 2 {the loop at top:stage2 asks its trims for 1.76 of their balance current at tt, outside 0.25 to 1.75}]

test predict-hold-3 {a trim share below nothing is refused, and one that is not a number is an error} -body {
    list [luzag::predict::unheld {bottom:stage2 -0.4} tt] [catch {luzag::predict::unheld {top:stage1 NaN} tt} message] $message
} -result {{the loop at bottom:stage2 asks its trims for -0.40 of their balance current at tt, outside 0.25 to 1.75} 1 {trim share of top:stage1 is 'NaN', not a number}}

test predict-hold-4 {every kept sizing of drawn bias holds its loops at tt} -body {
    set kept [dict get [luzag::predict::sizings 7 3 [list $tt]] kept]
    lmap candidate $kept {
        expr {[luzag::size::drawn_bias $candidate] ? [luzag::predict::unheld [luzag::predict::authority $candidate $tt] tt] eq "" : "one stage"}
    }
} -result {1 1 1}

test predict-input-1 {missing tables stop the command with a non-zero exit} -body {
    lassign [luzag_command predict -count 1 -corners tt -tables [file join $scratch absent] \
        -choice [file join $cases predict_choice.tsv] -out [file join $scratch absent-run]] status output
    list $status [string match "luzag predict: *absent*" $output]
} -result {2 1}

test predict-input-2 {a count of none, an unknown corner and a kit that luzag does not support are refused} -body {
    set answer {}
    foreach options {{-count 0} {-corners {tt hot}} {-kit nokit}} {
        lappend answer [catch {luzag::predict::main [list -tables $tables -choice [file join $cases predict_choice.tsv] \
            -out [file join $scratch refused] {*}$options]} message] $message
    }
    set answer
} -result {1 {the count of sizings must be a whole number of at least 1, not '0'} 1 {unknown corner 'hot' (corners are tt, ss_hot, ff_cold, sf, fs)} 1 {kit 'nokit' is not supported (luzag runs on ihp-sg13g2 only)}}

test predict-run-1 {the command exits 0 and prints the share, both spreads and the misses} -body {
    list $run_status [regexp {share of sizings with the gain within 1 dB at every control point and corner: \d+ of 2} $run_output] \
        [regexp {gain error, predicted less simulated, over 22 figures: median} $run_output] \
        [regexp {HD3 error, predicted less simulated, over 2 figures: median} $run_output] \
        [regexp {sizings that miss: \d+} $run_output]
} -result {0 1 1 1 1}

test predict-run-4 {a run whose every sizing misses still exits 0, with the share at none and both sizings listed} -body {
    with_env PATH [stand_in predict_ngspice] {
        lassign [luzag_command predict -count 2 -seed 9 -corners tt -tables $tables \
            -choice [file join $cases predict_choice.tsv] -out [file join $scratch standin]] status output
    }
    list $status [regexp {corner: 0 of 2, 0.0 %} $output] [regexp {sizings that miss: 2\n} $output] \
        [regexp {stage check of s02 gave no figures and stages.tsv is not written: the signed third harmonic '0(\.0)?'} $output] \
        [file exists [file join $scratch standin stages.tsv]]
} -result {0 1 1 1 0}

test predict-run-5 {a run whose every ngspice run fails exits non-zero, its report holding only failure rows} -body {
    with_env LUZAG_STANDIN failing {
        with_env PATH [stand_in predict_ngspice] {
            lassign [luzag_command predict -count 2 -seed 9 -corners tt -tables $tables \
                -choice [file join $cases predict_choice.tsv] -out [file join $scratch failing]] status output
        }
    }
    list $status [regexp {luzag predict: no run gave a figure} $output] \
        [lsort -unique [lmap row [table_rows [file join $scratch failing report.tsv]] {dict get $row status}]]
} -result {2 1 failed}

test predict-run-2 {the report holds both sizings at every control point, the bandwidth, noise, supply and HD3 of each, every one with both figures} -body {
    set rows [table_rows [file join $run_folder report.tsv]]
    list [llength $rows] [lsort -unique [lmap row $rows {dict get $row sizing}]] \
        [lsort -unique [lmap row $rows {expr {[dict get $row simulated] ne "-" && [dict get $row predicted] ne "-"}}]] \
        [lmap row $rows {if {[dict get $row quantity] eq "gain_db"} continue; list [dict get $row quantity] [dict get $row ictrl_ua]}]
} -result {30 {s01 s02} 1 {{bw_mhz 100} {vn_max_nv 0-100} {idd_max_ma 0-100} {hd3_dbc 100} {bw_mhz 100} {vn_max_nv 0-100} {idd_max_ma 0-100} {hd3_dbc 100}}}

test predict-run-6 {the run writes a guard for each binding row under a first line naming its generator, seed, count and corners, and luzag size reads it} -body {
    set path [file join $run_folder guards.tsv]
    set first [lindex [split [fileutil::cat $path] \n] 0]
    list $first [dict keys [luzag::size::read_guards $path]]
} -result {{# generated by luzag predict (lib/luzag/predict.tcl) from seed 9, 2 sizings at tt; luzag size reads its copy lib/luzag/guards.tsv} {max_gain_db min_gain_db bw_mhz hd3_dbc vn_max_nv idd_max_ma}}

# The gain and op benches step their control points by alter and no reset in the run, and their own form
# with alterparam and a reset at each point is run beside them on the two-stage sizing at tt.
test predict-alter-1 {the stepped gain and op runs of the report give the figures of the benches' own form} -body {
    set netlist [file join $run_folder sim s02 vga.spice]
    set answer {}
    foreach bench {gain op} {
        lassign [luzag::size::bench_deck ihp-sg13g2 $bench tt 3.3 $netlist] deck names
        if {$bench eq "gain"} {
            lassign [luzag::predict::gain_deck ihp-sg13g2 tt $netlist] deck names
        }
        set own [luzag::ngspice::run ihp-sg13g2 [file join $scratch own-$bench] $deck $names]
        set stepped [luzag::ngspice::read_output [file join $run_folder sim s02 $bench-tt] $names]
        foreach name $names {
            set difference [expr {abs([dict get $stepped $name] - [dict get $own $name])}]
            if {$difference > 1e-5 * max(1.0, abs([dict get $own $name]))} {
                lappend answer "$name: stepped [dict get $stepped $name], own form [dict get $own $name]"
            }
        }
    }
    set answer
} -result {}

test predict-noise-1 {the noise run of the report at both ends of the range gives the full bench's figures there} -body {
    set netlist [file join $run_folder sim s02 vga.spice]
    lassign [luzag::size::bench_deck ihp-sg13g2 noise tt 3.3 $netlist] deck names
    set own [luzag::ngspice::run ihp-sg13g2 [file join $scratch own-noise] $deck $names]
    set ends [luzag::ngspice::read_output [file join $run_folder sim s02 noise-tt] $names]
    set answer {}
    foreach name {vn_mingain_nv vn_maxgain_nv} {
        if {abs([dict get $ends $name] / [dict get $own $name] - 1) > 1e-6} {
            lappend answer "$name: ends [dict get $ends $name], all eleven points [dict get $own $name]"
        }
    }
    list $answer [expr {[dict get $ends vn_max_nv] == max([dict get $own vn_mingain_nv], [dict get $own vn_maxgain_nv])}]
} -result {{} 1}

test predict-noise-4 {the model puts the worst noise of every kept sizing of a draw at 0 uA, an end that the shortened run keeps} -body {
    lmap candidate [dict get [luzag::predict::sizings 7 3 [list $tt]] kept] {
        set noise [dict get [luzag::size::predict [luzag::predict::at_corner $candidate $tt] $tt $points] vn_points]
        lsearch -exact $noise [tcl::mathfunc::max {*}$noise]
    }
} -result {0 0 0}

test predict-noise-2 {the noise run steps ictrl at 0 and 100 uA alone and keeps the worst of the two} -body {
    lassign [luzag::predict::deck ihp-sg13g2 noise tt [file join $run_folder sim s02 vga.spice]] deck
    list [regexp -all -inline -line {^foreach ic .*$} $deck] [regexp -all -line {^let top = density\[1\]$} $deck] \
        [regexp -all -line {^let density = vector\(2\)$} $deck]
} -result {{{foreach ic 0 0.0001}} 1 1}

test predict-noise-3 {a noise bench that steps other control points is refused} -body {
    luzag::predict::noise_ends "foreach ic 0 50e-6 100e-6\nlet density = vector(3)\n"
} -returnCodes error -result {benches/noise.sp steps ictrl over '0 50 100' uA, not the control points 0 10 20 30 40 50 60 70 80 90 100 uA}

test predict-stages-1 {the run checks its two-stage sizing of the worst HD3 error stage by stage, the cascade's signed figure within 0.2 dB of the bench's own HD3} -body {
    set rows [table_rows [file join $run_folder stages.tsv]]
    set hd3 [lindex [lmap row [table_rows [file join $run_folder report.tsv]] {
        if {[dict get $row sizing] ne "s02" || [dict get $row quantity] ne "hd3_dbc"} continue
        dict get $row simulated
    }] 0]
    set cascade [lindex [lmap row $rows {if {[dict get $row part] ne "cascade"} continue; dict get $row simulated}] 0]
    list [lmap row $rows {list [dict get $row sizing] [dict get $row part]}] \
        [expr {abs(20 * log10(abs($cascade)) - $hd3) < 0.2}] [regexp -all -line {^stages of s02, } $run_output]
} -result {{{s02 first} {s02 second} {s02 cascade}} 1 3}

test predict-stages-2 {the composed figure is the sum of the stages' signed figures on both sides} -body {
    set rows [table_rows [file join $run_folder stages.tsv]]
    set sums {}
    foreach side {predicted simulated} {
        lassign [lmap row $rows {dict get $row $side}] first second cascade
        lappend sums [expr {abs($first + $second - $cascade) <= 1e-5 * abs($cascade)}]
    }
    set sums
} -result {1 1}

test predict-stages-3 {a signed HD3 reads as dBc with its sense, and none is refused} -body {
    list [luzag::predict::signed_dbc 0.01] [luzag::predict::signed_dbc -0.001] \
        [catch {luzag::predict::signed_dbc 0} message] $message [catch {luzag::predict::signed_dbc nan}]
} -result {{-40.00 dBc expanding} {-60.00 dBc compressing} 1 {the signed third harmonic '0' is no figure in dBc} 1}

test predict-stages-4 {the worst HD3 error among two-stage sizings is picked by size whatever the row order, one-stage sizings passed over} -body {
    set kept [list [dict create name one drawn {family one}] [dict create name a drawn {family two}] \
        [dict create name b drawn {family two}]]
    set rows [list [dict create sizing one quantity hd3_dbc difference +9.000 error 9.0] \
        [dict create sizing a quantity hd3_dbc difference -4.000 error -4.0] \
        [dict create sizing b quantity hd3_dbc difference +3.000 error 3.0] \
        [dict create sizing b quantity gain_db difference +8.000 error 8.0]]
    list [luzag::predict::worst_hd3 $rows $kept] [luzag::predict::worst_hd3 [lreverse $rows] $kept] \
        [luzag::predict::worst_hd3 [lrange $rows 0 0] $kept]
} -result {a a {}}

test predict-stages-5 {a stage series without a first term, or a sizing of one stage, is refused} -setup {
    rename luzag::predict::point saved_point
    proc luzag::predict::point {candidate context ictrl light} {
        return [dict create results [dict get $candidate results]]
    }
} -body {
    set values {input_peak 0.04 first_peak 0.12 first_signed -0.001 output_signed 0.003}
    list [catch {luzag::predict::stage_check [dict create results [list {series {0 0 1}} {series {2 0 1}}]] {} $values} a] $a \
        [catch {luzag::predict::stage_check [dict create results [list {series {2 0 1}}]] {} $values} b] $b
} -cleanup {
    rename luzag::predict::point {}
    rename saved_point luzag::predict::point
} -result {1 {a stage's series '0 0 1' has no first and third term to compare} 1 {the stage check takes a sizing of two stages, not 1}}

test predict-run-3 {the one-stage sizing is drawn in the first cut's form with its map at k and no m=} -body {
    set sizing [lindex [table_rows [file join $run_folder sizings.tsv]] 0]
    regexp {input (\d+) um, load L \S+ um, k (\d+)} [dict get $sizing family] -> input ratio
    set devices [dict get [luzag::netlist::read_sizes [file join $run_folder s01.sizes.tcl]] devices]
    set fingers {}
    foreach {name kind drain gate source bulk finger length count} $devices {
        dict set fingers $name $count
    }
    set netlist [fileutil::cat [file join $run_folder sim s01 vga.spice]]
    list [expr {[dict get $fingers MI1] * 10 == $input}] [expr {[dict get $fingers MTC] == 2 * $ratio}] \
        [expr {[dict get $fingers MTL] == 4 * $ratio}] [regexp -nocase {\sm=} $netlist]
} -result {1 1 1 0}

# The one-stage gain from the operating point, gm of the input device over gm and gds of the load and gds
# of the input device, the source and the trim on the output (doc/vga.rst, Hand calculation).
test predict-hand-1 {the report's simulated gain of the one-stage sizing at 50 uA lies within 10 % of the hand figure} -body {
    set op [luzag::opcheck::run ihp-sg13g2 tt 50 [file join $run_folder sim s01 vga.spice] [file join $scratch hand]]
    set conductance 0.0
    foreach row [dict get $op rows] {
        switch -- [dict get $row name] {
            XMI2 {
                set gm [dict get $row gm]
                set conductance [expr {$conductance + abs([dict get $row gds])}]
            }
            XML1 { set conductance [expr {$conductance + [dict get $row gm] + [dict get $row gds]}] }
            XMP1 - XMPT1 { set conductance [expr {$conductance + abs([dict get $row gds])}] }
        }
    }
    set hand [expr {$gm / $conductance}]
    foreach row [table_rows [file join $run_folder report.tsv]] {
        if {[dict get $row sizing] eq "s01" && [dict get $row ictrl_ua] eq "50" && [dict get $row quantity] eq "gain_db"} {
            set simulated [expr {10 ** ([dict get $row simulated] / 20.0)}]
            set predicted [expr {10 ** ([dict get $row predicted] / 20.0)}]
        }
    }
    puts [format "s01 at 50 uA: hand %.4f, report simulated %.4f, predicted %.4f" $hand $simulated $predicted]
    expr {abs($simulated / $hand - 1) < 0.1 ? "pass" : "simulated [format %.4f $simulated] against hand [format %.4f $hand]"}
} -result pass

cleanupTests
