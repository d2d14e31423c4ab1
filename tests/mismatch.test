package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice pool model draw compare size mismatch} {
    source [file join $root lib luzag $step.tcl]
}
set cases [file join $root tests cases]
set scratch [file join $root build tests mismatch]
file delete -force $scratch
source [file join $root tests harness.tcl]

set schematic [file join $root cells vga.spice]
set hd_names {hd2_dbc hd3_dbc hd2_pct out_vpp in_vpp_mv}

# each figure but the count rounded to six places
proc rounded {statistic} {
    dict map {name value} $statistic {
        if {$name eq "count"} {
            set value
        } else {
            format %.6f $value
        }
    }
}

# a case log copied in as the output of one seed's run
proc sample_log {folder seed case} {
    set run [file join $folder seed$seed]
    file mkdir $run
    file copy -force [file join $::cases $case] [file join $run output.log]
}

# Two seeds in one pool, and the first seed again in its own folder. Each hd run takes under a second of one core.
proc real_runs {} {
    if {![info exists ::real]} {
        set workers [luzag::pool::workers [luzag::pool::cores]]
        set first [luzag::mismatch::run ihp-sg13g2 hd $::schematic [file join $::scratch real] $workers {1 2}]
        set again [luzag::mismatch::run ihp-sg13g2 hd $::schematic [file join $::scratch again] $workers {1}]
        set ::real [list $first $again]
    }
    return $::real
}

test mismatch-statistic-1 {the statistic of eight unequal values against a hand calculation} -body {
    rounded [luzag::mismatch::statistic {4 9 2 5 4 7 4 5}]
} -result {count 8 mean 5.000000 sigma 2.138090 three_sigma 11.414270 least 2.000000 greatest 9.000000}

test mismatch-statistic-2 {the same values in reverse order give the same statistic} -body {
    rounded [luzag::mismatch::statistic [lreverse {4 9 2 5 4 7 4 5}]]
} -result {count 8 mean 5.000000 sigma 2.138090 three_sigma 11.414270 least 2.000000 greatest 9.000000}

test mismatch-statistic-3 {one value has no sigma and is an error} -body {
    luzag::mismatch::statistic {0.2}
} -returnCodes error -result "a mismatch statistic needs at least two values, got 1"

test mismatch-statistic-4 {a value that is not a number is an error} -body {
    luzag::mismatch::statistic {0.2 0.3 nan}
} -returnCodes error -result "mismatch value 'nan' is not a finite number"

test mismatch-statistic-5 {an empty value is an error, never a zero} -body {
    luzag::mismatch::statistic {0.2 {} 0.3}
} -returnCodes error -result "mismatch value '' is not a finite number"

test mismatch-deck-1 {the deck of seed 3 draws the mismatch sections under seed 3 alone} -body {
    lassign [luzag::mismatch::deck ihp-sg13g2 hd tt $schematic 3] deck names
    list [regexp -line {^\.lib \S+/cornerMOShv\.lib mos_tt_mismatch$} $deck] \
        [regexp -line {^\.lib \S+/cornerRES\.lib res_typ_mismatch$} $deck] \
        [regexp -line {^\.lib \S+/cornerCAP\.lib cap_typ_mismatch$} $deck] \
        [regexp -all -line {^\.option seed=\d+$} $deck] [regexp -line {^\.option seed=3$} $deck] \
        [regexp -line {^\.lib \S+ (mos_tt|res_typ|cap_typ)$} $deck] $names
} -result [list 1 1 1 1 1 0 $hd_names]

test mismatch-deck-2 {the deck of one seed is the same text twice} -body {
    expr {[luzag::mismatch::deck ihp-sg13g2 hd tt $schematic 3] eq [luzag::mismatch::deck ihp-sg13g2 hd tt $schematic 3]}
} -result 1

test mismatch-deck-3 {ss_hot draws the slow MOS and worst passive mismatch sections} -body {
    lassign [luzag::mismatch::deck ihp-sg13g2 hd ss_hot $schematic 7] deck
    lmap {- section} [regexp -all -inline -line {^\.lib \S+ (\S+)$} $deck] {set section}
} -result {mos_ss_mismatch res_wcs_mismatch cap_wcs_mismatch}

test mismatch-deck-4 {seed 0, which ngspice replaces by a clock seed, is refused} -body {
    luzag::mismatch::deck ihp-sg13g2 hd tt $schematic 0
} -returnCodes error -result "mismatch seed '0' is not a whole number of at least 1"

test mismatch-deck-5 {a netlist that turns mismatch off with mm_ok is refused} -body {
    luzag::mismatch::deck ihp-sg13g2 hd tt [file join $cases mismatch_mm_off.spice] 3
} -returnCodes error -match glob -result "netlist */mismatch_mm_off.spice sets mm_ok=0, which turns the mismatch of its devices off"

test mismatch-deck-6 {a kit other than ihp-sg13g2 is refused} -body {
    luzag::mismatch::deck nokit hd tt $schematic 3
} -returnCodes error -match glob -result "kit 'nokit' is not supported*"

test mismatch-read-1 {a sample's output without hd2_pct is an error naming its seed} -body {
    set folder [file join $scratch read_missing]
    sample_log $folder 1 mismatch_complete.out
    sample_log $folder 2 mismatch_without_hd2.out
    luzag::mismatch::collect $folder {1 2} $hd_names
} -returnCodes error -match glob \
    -result "mismatch sample of seed 2: output of the run in */read_missing/seed2 lacks 1 expected values, first hd2_pct"

test mismatch-read-2 {a complete sample's figures are read under its seed} -body {
    set folder [file join $scratch read_complete]
    sample_log $folder 5 mismatch_complete.out
    luzag::mismatch::collect $folder {5} $hd_names
} -result {5 {hd2_dbc -70.232 hd3_dbc -53.4176 hd2_pct 0.0307894 out_vpp 0.495754 in_vpp_mv 104.643}}

test mismatch-read-3 {a seed without a run folder is an error naming the seed} -body {
    set folder [file join $scratch read_absent]
    sample_log $folder 1 mismatch_complete.out
    luzag::mismatch::collect $folder {1 4} $hd_names
} -returnCodes error -match glob -result "mismatch sample of seed 4: run in */read_absent/seed4 left no output*"

test mismatch-run-1 {a failed sample is an error naming its seed} -body {
    with_env PATH [stand_in mismatch_ngspice] {
        luzag::mismatch::run ihp-sg13g2 hd $schematic [file join $scratch failing] 2 {1 2 3}
    }
} -returnCodes error -match glob \
    -result "1 of 3 mismatch samples of bench hd failed, first seed 2: ngspice exited with status 4 (Error: the stand-in ngspice fails the sample of seed 2), see */failing/seed2/output.log"

test mismatch-run-2 {a seed named twice is refused} -body {
    luzag::mismatch::run ihp-sg13g2 hd $schematic [file join $scratch twice] 2 {1 2 1}
} -returnCodes error -result "mismatch seeds 1, 2, 1 name a seed twice"

test mismatch-run-3 {two seeds on the schematic draw different devices, so hd2_pct differs} -body {
    set first [lindex [real_runs] 0]
    list [lsort -integer [dict keys $first]] \
        [expr {[dict get $first 1 hd2_pct] != [dict get $first 2 hd2_pct]}]
} -result {{1 2} 1}

test mismatch-run-4 {the same seed run again gives the same hd2_pct} -body {
    lassign [real_runs] first again
    expr {[dict get $first 1 hd2_pct] == [dict get $again 1 hd2_pct]}
} -result 1

cleanupTests
