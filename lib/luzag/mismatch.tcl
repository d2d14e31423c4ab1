package require fileutil

namespace eval luzag::mismatch {}

# Seeds are whole numbers of at least 1. ngspice skips .option seed=0 with a warning and draws from the
# clock instead, afresh at each reset, so such a sample could never be repeated.
proc luzag::mismatch::check_seed {seed} {
    if {![regexp {^[1-9][0-9]*$} $seed]} {
        error "mismatch seed '$seed' is not a whole number of at least 1"
    }
}

# model file and nominal section of each kind of device at a corner
proc luzag::mismatch::sections {corner} {
    set settings [luzag::ngspice::corner $corner]
    set passive [dict get $settings passive]
    return [list cornerMOShv.lib [dict get $settings mos] cornerRES.lib res_$passive cornerCAP.lib cap_$passive]
}

proc luzag::mismatch::has_section {path section} {
    if {![file isfile $path]} {
        error "model file $path is missing"
    }
    set pattern [format {^\s*\.lib\s+%s\s*$} $section]
    return [regexp -nocase -line $pattern [fileutil::cat $path]]
}

# The bench at 3.3 V as the sizing step runs it, with every model section of the corner in its _mismatch
# form and the seed in place of seed 1. The resistor and capacitor sections are switched as well as the MOS
# one, as the sign-off header does, so that the rppd of a degenerated source draws its mismatch too.
proc luzag::mismatch::deck {kit bench corner netlist seed} {
    check_seed $seed

    # an instance with mm_ok other than 1 draws nothing
    foreach {- value} [regexp -all -inline -nocase {\mmm_ok\s*=\s*([^\s]+)} [fileutil::cat $netlist]] {
        if {![string is double -strict $value] || $value != 1} {
            error "netlist $netlist sets mm_ok=$value, which turns the mismatch of its devices off"
        }
    }

    lassign [luzag::size::bench_deck $kit $bench $corner 3.3 $netlist] text names
    set models [luzag::ngspice::models $kit]
    set lines [split $text \n]

    # mismatch sections and seed
    foreach {library nominal} [sections $corner] {
        set path [file join $models $library]
        if {![has_section $path ${nominal}_mismatch]} {
            error "kit $kit has no section ${nominal}_mismatch in $path"
        }
        set lines [replace_line $lines ".lib $path $nominal" ".lib $path ${nominal}_mismatch" $bench]
    }
    set lines [replace_line $lines ".option seed=1" ".option seed=$seed" $bench]
    return [list [join $lines \n] $names]
}

proc luzag::mismatch::replace_line {lines old new bench} {
    set found [lsearch -all -exact $lines $old]
    if {[llength $found] != 1} {
        error "deck of bench $bench holds [llength $found] lines '$old' where one was expected"
    }
    return [lreplace $lines $found $found $new]
}

proc luzag::mismatch::sample_folder {folder seed} {
    return [file normalize [file join $folder seed$seed]]
}

proc luzag::mismatch::run {kit bench netlist folder workers
        {seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30}} {corner tt}} {
    if {[llength $seeds] == 0} {
        error "no mismatch seeds to run"
    }
    if {[llength [lsort -unique $seeds]] != [llength $seeds]} {
        error "mismatch seeds [join $seeds {, }] name a seed twice"
    }

    set jobs {}
    foreach seed $seeds {
        lassign [deck $kit $bench $corner $netlist $seed] text names
        lappend jobs [sample_folder $folder $seed] $text
    }
    set status [luzag::pool::run $kit $jobs $workers]

    set failed {}
    foreach seed $seeds {
        if {[dict get $status [sample_folder $folder $seed]] ne ""} {
            lappend failed $seed
        }
    }
    if {[llength $failed] > 0} {
        set first [lindex $failed 0]
        error "[llength $failed] of [llength $seeds] mismatch samples of bench $bench failed, first seed $first:\
            [dict get $status [sample_folder $folder $first]]"
    }
    return [collect $folder $seeds $names]
}

# the printed figures of each seed's run folder, read as run left them
proc luzag::mismatch::collect {folder seeds names} {
    set answer {}
    foreach seed $seeds {
        check_seed $seed
        if {[catch {luzag::ngspice::read_output [sample_folder $folder $seed] $names} values]} {
            error "mismatch sample of seed $seed: $values"
        }
        dict set answer $seed $values
    }
    return $answer
}

# sigma is the sample standard deviation, with n - 1 in the denominator
proc luzag::mismatch::statistic {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a mismatch statistic needs at least two values, got $count"
    }
    foreach value $values {
        if {![regexp $luzag::ngspice::number $value]} {
            error "mismatch value '$value' is not a finite number"
        }
    }

    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]

    return [dict create count $count mean $mean sigma $sigma three_sigma [expr {$mean + 3 * $sigma}] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]]
}
