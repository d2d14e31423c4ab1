package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice netlist benchsize} {
    source [file join $root lib luzag $step.tcl]
}
set cases [file join $root tests cases]
set scratch [file join $root build tests benchsize]
source [file join $root tests harness.tcl]
file delete -force $scratch
file mkdir $scratch

set first_cut [file join $root cells vga.sizes.tcl]
set points {0 10 20 30 40 50 60 70 80 90 100}

# the first cut at the five corners and eleven points, once for all cases
proc reference {} {
    if {![info exists ::reference]} {
        set built [luzag::benchsize::deck ihp-sg13g2 [list $::first_cut] [luzag::ngspice::corner_names] $::points]
        set ::reference [luzag::benchsize::run ihp-sg13g2 [file join $::scratch reference] $built]
    }
    return $::reference
}

proc gain_bench {corner} {
    if {![dict exists $::benches $corner]} {
        dict set ::benches $corner [bench gain [file join $::root cells vga.spice] {max_gain_db min_gain_db} $corner]
    }
    return [dict get $::benches $corner]
}
set benches {}

# one candidate at tt and two points under the stand-in, spoilt as the case says
proc stand_in_run {case} {
    set built [luzag::benchsize::deck ihp-sg13g2 [list $::first_cut] tt {0 100}]
    with_env LUZAG_STANDIN $case {
        with_env PATH [stand_in benchsize_ngspice] {
            luzag::benchsize::run ihp-sg13g2 [file join $::scratch standin_$case] $built
        }
    }
}

proc busy {count} {
    set total 0
    for {set step 0} {$step < $count} {incr step} {
        incr total $step
    }
    return $total
}

foreach corner {tt ff_cold} {
    foreach {quantity point} {max_gain_db 100 min_gain_db 0} {
        test benchsize-reference-$quantity-$corner "the reference form at $point uA and $corner is the gain bench's $quantity within 0.01 dB" -body {
            set form [dict get [reference] gains 1 $corner $point]
            set bench [dict get [gain_bench $corner] $quantity]
            if {abs($form - $bench) > 0.01} {
                return "reference form $form dB against $bench dB from benches/gain.sp ([format %+.4f [expr {$form - $bench}]] dB)"
            }
            return agree
        } -result agree
    }
}

test benchsize-corner-1 {each corner's models are read afresh, so ff_cold after tt and ss_hot gives its own gain} -body {
    set tt [dict get [reference] gains 1 tt 0]
    set ff_cold [dict get [reference] gains 1 ff_cold 0]
    if {abs($ff_cold - $tt) < 0.1} {
        return "ff_cold gives $ff_cold dB at 0 uA against $tt dB at tt"
    }
    return apart
} -result apart

test benchsize-candidate-1 {the first cut twice in one process gives the same gains for both} -body {
    set built [luzag::benchsize::deck ihp-sg13g2 [list $first_cut $first_cut] [luzag::ngspice::corner_names] $points]
    set run [luzag::benchsize::run ihp-sg13g2 [file join $scratch twice] $built]
    set differ {}
    foreach corner [luzag::ngspice::corner_names] {
        foreach point $points {
            set one [dict get $run gains 1 $corner $point]
            set two [dict get $run gains 2 $corner $point]
            if {$one != $two} {
                lappend differ "$corner $point uA: $one dB against $two dB"
            }
        }
    }
    join $differ \n
} -result {}

test benchsize-run-1 {the run answers its CPU time and every gain by candidate, corner and point} -body {
    set run [reference]
    set count 0
    foreach corner [luzag::ngspice::corner_names] {
        incr count [dict size [dict get $run gains 1 $corner]]
    }
    list [expr {[dict get $run cpu_seconds] > 0}] [dict keys [dict get $run gains]] $count
} -result {1 1 55}

test benchsize-deck-1 {the control steps ictrl with alter and runs ac alone, with no reset and no op} -body {
    set deck [dict get [luzag::benchsize::deck ihp-sg13g2 [list $first_cut] {tt ff_cold} {0 100}] deck]
    list [regexp -all -line {^alter ictl dc = } $deck] [regexp -all -line {^ac lin 1 1e6 1e6$} $deck] \
        [regexp -all -line {^(reset|op|\.op)\M} $deck] [regexp -all -line {^source } $deck] [regexp -all -line {^remcirc$} $deck]
} -result {4 4 0 2 2}

test benchsize-deck-2 {each circuit carries its own corner's sections and temperature} -body {
    set files [dict get [luzag::benchsize::deck ihp-sg13g2 [list $first_cut] {tt ff_cold} {0}] files]
    set wrong {}
    foreach corner {tt ff_cold} {
        set text [dict get $files 1_$corner.cir]
        foreach line [luzag::ngspice::corner_lines ihp-sg13g2 $corner] {
            if {[lsearch -exact [split $text \n] $line] < 0} {
                lappend wrong "$corner lacks '$line'"
            }
        }
    }
    join $wrong \n
} -result {}

test benchsize-deck-3 {the candidate's instances are merged, one a device with its finger count} -body {
    set files [dict get [luzag::benchsize::deck ihp-sg13g2 [list $first_cut] tt {0}] files]
    lsearch -inline [split [dict get $files vga1.spice] \n] XMI1*
} -result {XMI1 outn inp tin vss sg13_hv_nmos w=200u l=0.45u ng=20}

test benchsize-kit-1 {a kit other than ihp-sg13g2 is refused} -body {
    luzag::benchsize::deck nokit [list $first_cut] tt {0}
} -returnCodes error -match glob -result "kit 'nokit' is not supported*"

test benchsize-deck-4 {a sizing file with other ports is refused} -body {
    set path [file join $scratch other_ports.sizes.tcl]
    fileutil::writeFile $path "set vga_ports {inp inn outp outn vdd vss}\nset vga_devices {MA nmos outp inp vss vss 10 1 1}\n"
    luzag::benchsize::deck ihp-sg13g2 [list $path] tt {0}
} -returnCodes error -match glob -result "sizing file * has ports 'inp inn outp outn vdd vss', the gain bench wires *"

test benchsize-deck-5 {a control point that is not a number is refused} -body {
    luzag::benchsize::deck ihp-sg13g2 [list $first_cut] tt {0 NaN}
} -returnCodes error -result "control point 'NaN' is not a finite number of uA"

test benchsize-read-1 {the stand-in's clean gains come back by candidate, corner and point} -body {
    dict get [stand_in_run clean] gains
} -result {1 {tt {0 1.5 100 1.5}}}

test benchsize-read-2 {a garbled gain line fails} -body {
    stand_in_run garbled
} -returnCodes error -match glob -result "garbled gain line 'gain_1_tt_0 = 1.5gain_1_tt_100 = 1.5' in the output of */standin_garbled"

test benchsize-read-3 {a missing gain fails} -body {
    stand_in_run missing
} -returnCodes error -match glob -result "output of the run in */standin_missing lacks 1 of its 2 gains, first gain_1_tt_0"

test benchsize-read-4 {a NaN gain fails} -body {
    stand_in_run nan
} -returnCodes error -match glob -result "ngspice gave NaN for gain_1_tt_0 in */standin_nan"

test benchsize-read-5 {a gain printed twice fails} -body {
    stand_in_run twice
} -returnCodes error -match glob -result "ngspice printed gain_1_tt_0 twice in */standin_twice"

test benchsize-read-6 {a run that exits non-zero fails with its status} -body {
    stand_in_run failing
} -returnCodes error -match glob \
    -result "ngspice exited with status 4 (Error: deliberate failure of the stand-in ngspice), see */standin_failing/output.log"

test benchsize-time-1 {a time file without the time line fails} -body {
    set folder [file join $scratch no_time_line]
    file mkdir $folder
    fileutil::writeFile [file join $folder time.log] "bash: line 1: time: interrupted\n"
    luzag::benchsize::read_time $folder
} -returnCodes error -match glob -result "run in */no_time_line left no time line in */no_time_line/time.log"

test benchsize-time-2 {a missing time file fails} -body {
    set folder [file join $scratch no_time_file]
    file mkdir $folder
    file delete [file join $folder time.log]
    luzag::benchsize::read_time $folder
} -returnCodes error -match glob -result "run in */no_time_file left no time file*"

test benchsize-time-3 {a time line in another decimal mark fails} -body {
    set folder [file join $scratch comma_time_line]
    file mkdir $folder
    fileutil::writeFile [file join $folder time.log] "user 1,250 system 0,040\n"
    luzag::benchsize::read_time $folder
} -returnCodes error -match glob -result "time line of the run in * gives '1,250', which is not a count of seconds"

test benchsize-time-4 {user and system seconds are added} -body {
    set folder [file join $scratch time_line]
    file mkdir $folder
    fileutil::writeFile [file join $folder time.log] "user 1.250 system 0.040\n"
    luzag::benchsize::read_time $folder
} -result 1.29

test benchsize-cpu-1 {this process has spent some CPU time} -body {
    set seconds [luzag::benchsize::own_cpu_seconds]
    expr {$seconds > 0 ? "positive" : "$seconds s"}
} -result positive

test benchsize-cpu-2 {the CPU time grows under a counted busy loop} -body {
    set before [luzag::benchsize::own_cpu_seconds]
    busy 3000000
    set after [luzag::benchsize::own_cpu_seconds]
    expr {$after > $before ? "grows" : "$before s before the loop, $after s after"}
} -result grows

test benchsize-cpu-3 {the time a run is the counted runs' time over the count} -body {
    set before [luzag::benchsize::own_cpu_seconds]
    set each [luzag::benchsize::per_run 25 {busy 2000000}]
    set whole [expr {([luzag::benchsize::own_cpu_seconds] - $before) / 25}]
    expr {$each > 0 && abs($each / $whole - 1) < 0.1 ? "matches" : "$each s a run against $whole s from the whole"}
} -result matches

test benchsize-cpu-4 {runs too short to count a hundred ticks fail} -body {
    luzag::benchsize::per_run 1 {}
} -returnCodes error -result "the script took 0 ticks of CPU time over 1 runs, fewer than the 100 a figure needs, so raise the count"

cleanupTests
