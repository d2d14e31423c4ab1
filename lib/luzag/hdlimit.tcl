namespace eval luzag::hdlimit {
    # the HD3 of design-review finding 20, the bench's stopping distance from it and its most transients
    variable target -40.0
    variable tolerance 0.2
    variable most_steps 6

    # the bench's figures and the keys of the answer
    variable figures {
        hdlimit_out_vpp out_vpp
        hdlimit_hd3_dbc hd3_dbc
        hdlimit_in_vpp_mv in_vpp_mv
        hdlimit_steps steps
    }
}

# benches/hdlimit.sp at one corner on netlist, with ictrl in amperes
# The bound of 1 mA refuses a point given in uA by mistake.
proc luzag::hdlimit::deck {kit corner netlist ictrl} {
    if {![string is double -strict $ictrl] || $ictrl < 0 || $ictrl > 1e-3} {
        error "control current '$ictrl' is not a number of amperes from 0 to 1 mA"
    }
    lassign [luzag::size::bench_deck $kit hdlimit $corner 3.3 $netlist] text names

    set lines [split $text \n]
    set index [lsearch -regexp $lines {^\.param vdd=\S+ ictl=\S+( |$)}]
    if {$index < 0} {
        error "benches/hdlimit.sp has no line .param vdd=... ictl=..."
    }
    regsub {ictl=\S+} [lindex $lines $index] "ictl=[format %.6g $ictrl]" line
    lset lines $index $line
    return [list [join $lines \n] $names]
}

# One control point's figures from its run folder. ictrl names the point in messages and is in uA.
proc luzag::hdlimit::read_point {folder names ictrl} {
    variable figures
    variable target
    variable tolerance
    variable most_steps
    if {[catch {luzag::ngspice::read_output $folder $names} values]} {
        error "ictrl $ictrl uA: $values"
    }
    set answer {}
    dict for {name key} $figures {
        if {![dict exists $values $name]} {
            error "ictrl $ictrl uA: the run in $folder did not read $name"
        }
        dict set answer $key [dict get $values $name]
    }

    set steps [dict get $answer steps]
    if {$steps != round($steps) || $steps < 1 || $steps > $most_steps} {
        error "ictrl $ictrl uA: the run in $folder gave $steps transients, not a whole number from 1 to $most_steps"
    }
    set steps [expr {int($steps)}]
    dict set answer steps $steps
    if {[dict get $answer out_vpp] <= 0 || [dict get $answer in_vpp_mv] <= 0} {
        error "ictrl $ictrl uA: the run in $folder gave an output of [dict get $answer out_vpp] Vpp at an input of\
            [dict get $answer in_vpp_mv] mVpp"
    }
    set hd3 [dict get $answer hd3_dbc]
    if {abs($hd3 - $target) > $tolerance} {
        error "ictrl $ictrl uA did not settle: HD3 is $hd3 dBc after $steps transients, not within $tolerance dB\
            of $target dBc (see $folder)"
    }
    return $answer
}

# One run of the bench a control point, points in uA. The answer maps each point, in the given order, to
# its figures, and any point without a settled figure raises an error naming each such point.
proc luzag::hdlimit::run {kit netlist folder workers {points {0 10 20 30 40 50 60 70 80 90 100}} {corner tt}} {
    if {[llength $points] == 0} {
        error "no control points to run"
    }
    set jobs {}
    set runs {}
    foreach point $points {
        if {![string is double -strict $point] || $point < 0} {
            error "control point '$point' is not a current of at least 0 uA"
        }
        if {[dict exists $runs $point]} {
            error "control point $point uA comes twice"
        }
        set run_folder [file normalize [file join $folder ictrl$point]]
        lassign [deck $kit $corner $netlist [expr {$point * 1e-6}]] text names
        lappend jobs $run_folder $text
        dict set runs $point [list $run_folder $names]
    }

    set status [luzag::pool::run $kit $jobs $workers]

    set answer {}
    set failures {}
    dict for {point run} $runs {
        lassign $run run_folder names
        set reason [dict get $status $run_folder]
        if {$reason ne ""} {
            lappend failures "ictrl $point uA: $reason"
        } elseif {[catch {read_point $run_folder $names $point} values]} {
            lappend failures $values
        } else {
            dict set answer $point $values
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $answer
}

proc luzag::hdlimit::table {result} {
    set lines {}
    dict for {point values} $result {
        lappend lines [format "ictrl %5s uA  output %.4f Vpp  HD3 %.2f dBc  input %.2f mVpp  %d transients" $point \
            [dict get $values out_vpp] [dict get $values hd3_dbc] [dict get $values in_vpp_mv] \
            [dict get $values steps]]
    }
    return $lines
}
