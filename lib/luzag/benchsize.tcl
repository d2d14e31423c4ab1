package require fileutil

namespace eval luzag::benchsize {
    # the gain bench's ports, sources and load
    variable ports {inp inn outp outn ictrl iref vdd vss}
    variable bench {
        "Iref vdd iref 100u"
        "Ictl vdd ictrl dc 0"
        "Vcm cm 0 1.65"
        "Vin vd 0 0 ac 1"
        "Ep inp_s cm vd 0 0.5"
        "En inn_s cm vd 0 -0.5"
        "Rsp inp_s inp 25"
        "Rsn inn_s inn 25"
        "Xdut inp inn outp outn ictrl iref vdd 0 vga"
        "Cp outp 0 0.3p"
        "Cn outn 0 0.3p"
    }

    # A figure of fewer ticks than this is more than 1 % off, too coarse for a ratio of CPU times.
    variable least_ticks 100
    variable ticks_per_second ""
}

# the candidate's subcircuit in the reference form, instances merged to one per device
proc luzag::benchsize::netlist {cell} {
    return [luzag::netlist::subckt vga [dict get $cell ports] [dict get $cell devices] merged]
}

proc luzag::benchsize::circuit {kit candidate corner} {
    variable bench
    set vdd [dict get [luzag::ngspice::corner $corner] vdd]
    set lines [list "luzag reference form, candidate $candidate at $corner"]
    lappend lines {*}[luzag::ngspice::corner_lines $kit $corner]
    lappend lines ".option seed=1" ".include vga$candidate.spice" "Vdd vdd 0 $vdd" {*}$bench .end
    return [join $lines \n]\n
}

# Every candidate at every corner in one ngspice process. A corner needs its own .lib sections, so each
# candidate and corner is a circuit file of its own that the control script sources, steps through the
# points with alter and removes with remcirc before the next is read. Its plots go with it, or they pile
# up and each further candidate costs more system time than the first. Points are in uA. The answer holds
# the main deck, the side files by name and each gain line's name with its candidate, corner and point.
proc luzag::benchsize::deck {kit sizes corners points} {
    variable ports
    luzag::ngspice::kit_root $kit
    foreach {list what} [list $sizes "sizing files" $corners corners $points "control points"] {
        if {[llength $list] == 0} {
            error "the reference form needs at least one of its $what"
        }
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        error "corner list '$corners' names a corner twice"
    }
    set labels {}
    foreach point $points {
        if {![regexp $luzag::ngspice::number $point]} {
            error "control point '$point' is not a finite number of uA"
        }
        set label [format %.12g $point]
        if {$label in $labels} {
            error "control point $point is listed twice"
        }
        lappend labels $label
    }

    set files {}
    set gains {}
    set control [list "set num_threads=1"]
    set candidate 0
    foreach path $sizes {
        incr candidate
        set cell [luzag::netlist::read_sizes $path]
        if {[dict get $cell ports] ne $ports} {
            error "sizing file $path has ports '[dict get $cell ports]', the gain bench wires '$ports'"
        }
        dict set files vga$candidate.spice [netlist $cell]\n
        foreach corner $corners {
            set name ${candidate}_$corner.cir
            dict set files $name [circuit $kit $candidate $corner]
            lappend control "source $name"
            foreach point $points label $labels {
                set gain gain_${candidate}_${corner}_$label
                set current [format %.12g [expr {$point * 1e-6}]]
                lappend control "alter ictl dc = $current" "ac lin 1 1e6 1e6" "let gain = vdb(outp,outn)" \
                    "echo \"$gain = \$&gain\""
                dict set gains $gain [list $candidate $corner $point]
            }
            lappend control remcirc "destroy all"
        }
    }
    set deck [join [list "luzag reference form of the gain bench" ".option seed=1" .control {*}$control .endc .end] \n]\n
    return [dict create deck $deck files $files gains $gains]
}

# Runs a deck from luzag::benchsize::deck in one ngspice process and answers its CPU seconds (user and
# system) and its gains in dB by candidate, corner and point.
proc luzag::benchsize::run {kit folder built} {
    unset -nocomplain ::auto_execs(bash)
    if {[auto_execok bash] eq ""} {
        error "bash is not on PATH (its time builtin measures the ngspice process)"
    }
    set folder [luzag::ngspice::prepare $kit $folder [dict get $built deck]]
    dict for {name text} [dict get $built files] {
        fileutil::writeFile [file join $folder $name] $text
    }

    # bash prints the time with the locale's decimal mark, hence the C locale
    set timed {LC_ALL=C; TIMEFORMAT='user %3U system %3S'; time ngspice -b deck.sp >output.log 2>&1}
    set here [pwd]
    cd $folder
    set failed [luzag::ngspice::with_environment $kit {catch {exec bash -c $timed 2>time.log} message options}]
    cd $here
    if {$failed} {
        error [luzag::ngspice::failure $folder $message $options]
    }

    set log [file join $folder output.log]
    if {![file isfile $log]} {
        error "run in $folder left no output ($log is missing)"
    }
    set first [luzag::ngspice::first_error $log]
    if {$first ne ""} {
        error "ngspice reported an error in $folder: $first"
    }
    set seconds [read_time $folder]
    set values [read_gains [fileutil::cat $log] [dict get $built gains] $folder]
    set gains {}
    dict for {name place} [dict get $built gains] {
        dict set gains {*}$place [dict get $values $name]
    }
    return [dict create cpu_seconds $seconds gains $gains]
}

proc luzag::benchsize::read_time {folder} {
    set path [file join $folder time.log]
    if {![file isfile $path]} {
        error "run in $folder left no time file ($path is missing)"
    }
    set found {}
    foreach line [split [fileutil::cat $path] \n] {
        if {[regexp {^user (\S+) system (\S+)$} $line -> user system]} {
            lappend found $user $system
        }
    }
    if {[llength $found] == 0} {
        error "run in $folder left no time line in $path"
    }
    if {[llength $found] > 2} {
        error "run in $folder left [expr {[llength $found] / 2}] time lines in $path"
    }
    foreach value $found {
        if {![regexp {^[0-9]+\.[0-9]+$} $value]} {
            error "time line of the run in $folder gives '$value', which is not a count of seconds"
        }
    }
    lassign $found user system
    return [expr {double($user) + double($system)}]
}

# every line that starts gain_ must be one expected gain with a finite value, printed once
proc luzag::benchsize::read_gains {text expected folder} {
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match gain_* $line]} {
            continue
        }
        if {![regexp {^(gain_\S+) = (\S+)$} $line -> name value]} {
            error "garbled gain line '$line' in the output of $folder"
        }
        if {![dict exists $expected $name]} {
            error "ngspice printed $name in $folder, which the deck does not ask for"
        }
        set values [luzag::ngspice::add_value $values $name $value $folder]
    }
    set missing {}
    foreach name [dict keys $expected] {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "output of the run in $folder lacks [llength $missing] of its [dict size $expected] gains, first\
            [lindex $missing 0]"
    }
    return $values
}

proc luzag::benchsize::tick {} {
    variable ticks_per_second
    if {$ticks_per_second eq ""} {
        if {[catch {exec getconf CLK_TCK} text]} {
            error "cannot read the clock tick with getconf: $text"
        }
        set text [string trim $text]
        if {![string is integer -strict $text] || $text < 1} {
            error "getconf CLK_TCK gave '$text', which is not a tick rate"
        }
        set ticks_per_second $text
    }
    return $ticks_per_second
}

# user and system ticks of this process, fields 14 and 15 of /proc/self/stat
proc luzag::benchsize::own_ticks {} {
    set path /proc/self/stat
    if {[catch {fileutil::cat $path} text]} {
        error "cannot read $path: $text"
    }
    # the command name in parentheses may hold spaces, so fields are counted after its closing one
    set close [string last ")" $text]
    if {$close < 0} {
        error "$path has no command name in parentheses"
    }
    lassign [lrange [string range $text $close+1 end] 11 12] user system
    foreach value [list $user $system] {
        if {![string is entier -strict $value] || $value < 0} {
            error "$path gives '$value' for a CPU time in ticks"
        }
    }
    return [expr {$user + $system}]
}

proc luzag::benchsize::own_cpu_seconds {} {
    return [expr {double([own_ticks]) / [tick]}]
}

# CPU seconds a run of script in the caller, over count runs
proc luzag::benchsize::per_run {count script} {
    variable least_ticks
    if {![string is integer -strict $count] || $count < 1} {
        error "run count '$count' is not a whole number of at least 1"
    }
    set start [own_ticks]
    for {set done 0} {$done < $count} {incr done} {
        uplevel 1 $script
    }
    set spent [expr {[own_ticks] - $start}]
    if {$spent < $least_ticks} {
        error "the script took $spent ticks of CPU time over $count runs, fewer than the $least_ticks a figure needs, so raise the count"
    }
    return [expr {double($spent) / [tick] / $count}]
}

# The sizing model's serial CPU time for the two benchmark candidates at five corners and eleven
# control points, cold each time, against one ngspice process running their gain bench in the reference
# form at the same corners and points. Indexing the tables happens once before the timing, as it does
# once for a whole search.
proc luzag::benchsize::main {arguments} {
    set options [luzag::options [dict create -tables [luzag::ngspice::folder characterise] -kit ihp-sg13g2 \
        -count 40 -sizes [file join $luzag::ngspice::root cells vga.sizes.tcl] \
        -out [luzag::ngspice::folder benchsize]] $arguments]
    set kit [dict get $options -kit]
    luzag::ngspice::kit_root $kit
    set corners [luzag::ngspice::corner_names]
    set points $luzag::size::control_points
    set out [file normalize [dict get $options -out]]
    file mkdir $out

    # tables
    set start [own_ticks]
    set contexts [lmap corner $corners {luzag::size::context [dict get $options -tables] $corner}]
    set headroom [luzag::size::context [dict get $options -tables] $luzag::size::headroom_corner $luzag::size::headroom_vdd]
    set indexing [expr {double([own_ticks] - $start) / [tick]}]

    # model
    set count [dict get $options -count]
    set model [per_run $count {
        luzag::size::forget
        set candidates [luzag::size::benchmark_candidates $contexts $headroom $points]
    }]

    # reference form
    lassign $candidates reference candidate
    set sizes [list [file join $out reference.sizes.tcl] [file join $out candidate.sizes.tcl]]
    luzag::size::write_reference $reference [dict get $options -sizes] [lindex $sizes 0]
    luzag::size::write_cascade $candidate [lindex $contexts 0] [lindex $sizes 1]
    set simulated [run $kit [file join $out ngspice] [deck $kit $sizes $corners $points]]
    set spice [dict get $simulated cpu_seconds]
    set ratio [expr {$spice / $model}]

    # predicted against simulated gain ends, as a sign that both sides ran the same candidates
    set lines [list [join {candidate corner quantity predicted_db simulated_db} \t]]
    foreach item [list $reference $candidate] number {1 2} {
        foreach corner $corners {
            foreach {quantity point} {max_gain_db 100 min_gain_db 0} {
                set predicted [dict get $item evaluation figures $corner $quantity]
                set value [dict get $simulated gains $number $corner $point]
                lappend lines [join [list [dict get $item name] $corner $quantity [format %.2f $predicted] [format %.2f $value]] \t]
            }
        }
    }
    lappend lines "" [join {figure value} \t] "indexing_s\t[format %.3f $indexing]" "model_s\t[format %.5f $model]" \
        "model_runs\t$count" "ngspice_s\t[format %.3f $spice]" "ratio\t[format %.1f $ratio]"
    fileutil::writeFile [file join $out report.tsv] [join $lines \n]\n
    puts "tables indexed once in [format %.2f $indexing] s of CPU time"
    puts "model: [format %.2f [expr {1e3 * $model}]] ms of CPU time for the reference and [dict get $candidate name],\
        mean of $count cold runs"
    puts "ngspice: [format %.3f $spice] s of CPU time for the same candidates' gain bench in the reference form"
    puts "ratio: [format %.1f $ratio] (goal at least 100)"
    return [dict create model $model ngspice $spice ratio $ratio indexing $indexing]
}
