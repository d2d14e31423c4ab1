# This file generates the hint-step case tables of tests/tables.test, which writes them afresh each run.
# Their currents sit exactly on a hint step of 0.1 in the log of the current or one double of that log
# beside it, and only a computed value lands there.

# the double next to a negative log, toward zero or away from it
proc case_nudge {level sense} {
    binary scan [binary format q $level] w bits
    binary scan [binary format w [expr {$sense eq "up" ? $bits - 1 : $bits + 1}]] q nudged
    return $nudged
}

proc case_row {length vgs vds vsb current} {
    set fields [list $length [format %.3f $vgs] $vds $vsb $current]
    foreach ratio {20 150 900 0.05} {
        lappend fields [format %.6e [expr {$current * $ratio}]]
    }
    lappend fields [format %.6e 2e-14] [format %.6e 2e-15] [format %.6e 7e-15] [format %.6e 1e-15] \
        [format %.6e [expr {$current * 2.2e-15}]] [format %.6e 1.1]
    return [join $fields \t]
}

# one group per VDS and VSB, rows given as VGS and current
proc case_groups {length vds_values vsb_values rows} {
    set lines {}
    foreach vds $vds_values {
        foreach vsb $vsb_values {
            foreach {vgs current} $rows {
                lappend lines [case_row $length $vgs $vds $vsb $current]
            }
        }
    }
    return $lines
}

proc case_write {path lines} {
    set header {l_um vgs_v vds_v vsb_v id_a g1_s g2_a_v2 g3_a_v3 gds_s cgg_f cgd_f cdg_f cjd_f sid_a2_hz nef}
    set channel [open $path w]
    puts $channel [join [concat [list [join $header \t]] $lines] \n]
    close $channel
}

proc case_hint_tables {folder} {

    # second row on the first step
    set base 3e-7
    set step [expr {log($base) + 0.1}]
    set lines {}
    foreach length {0.45 0.5 0.6} level [list $step [case_nudge $step up] [case_nudge $step down]] {
        set rows [list 0.5 $base 0.52 [expr {exp($level)}] \
            0.55 [expr {exp(log($base) + 0.25)}] 0.58 [expr {exp(log($base) + 0.43)}]]
        lappend lines {*}[case_groups $length 1 0 $rows]
    }
    case_write [file join $folder tables_hint_bottom.tsv] $lines

    # last row on the third step
    set base 9.216e-8
    set step [expr {log($base) + 3 * 0.1}]
    set rows {}
    foreach {vgs offset} {0.4 0 0.41 0.05 0.43 0.17} {
        lappend rows $vgs [expr {$offset == 0 ? $base : exp(log($base) + $offset)}]
    }
    set lines [case_groups 2 {0.5 1} {0 0.4} [concat $rows 0.45 [expr {exp($step)}]]]
    lappend lines {*}[case_groups 1.8 1 0 [concat $rows 0.45 [expr {exp([case_nudge $step down])}]]]
    case_write [file join $folder tables_hint_top.tsv] $lines

    # top row below a running sum
    set sum [expr {log(1e-8)}]
    for {set count 0} {$count < 39} {incr count} {
        set sum [expr {$sum + 0.1}]
    }
    set rows [list 0.3 1e-8 0.4 1e-7 0.5 3e-7 0.55 4.5e-7 0.56 [expr {exp([case_nudge $sum down])}]]
    case_write [file join $folder tables_hint_overshoot.tsv] [case_groups 0.45 {0.5 1} {0 0.4} $rows]
}
