package require fileutil

namespace eval luzag::size {
    # the rows whose prediction is held to its bench, in dB for a row in dB and in % otherwise
    variable tolerances {
        max_gain_db {1 dB}
        min_gain_db {1 dB}
        idd_max_ma {3 %}
    }
}

# A project bench on a candidate's schematic at one corner and supply, as sign-off runs it, with the
# corner's sections in place of the tt line and the candidate in place of the committed schematic.
proc luzag::size::bench_deck {kit bench corner vdd netlist} {
    set lines {}
    set names {}
    foreach line [split [fileutil::cat [file join $luzag::ngspice::root benches $bench.sp]] \n] {
        if {[string match ".lib cornerMOShv.lib *" $line]} {
            lappend lines ".option seed=1" {*}[luzag::ngspice::corner_lines $kit $corner]
        } elseif {$line eq ".include ../cells/vga.spice"} {
            lappend lines ".include [file normalize $netlist]"
        } elseif {[regexp {^\.param vdd=3\.3(.*)$} $line -> rest]} {
            lappend lines ".param vdd=$vdd$rest"
        } else {
            lappend lines $line
        }
        if {[regexp {^\s*echo "(\w+) = } $line -> name]} {
            lappend names $name
        }
    }
    return [list [join $lines \n]\n $names]
}

# The .noise vectors of one device of the block, one for each of its instances in the netlist. The
# netlist writer names them X<device>_1, X<device>_2 and so on, or X<device> alone in the merged form.
proc luzag::size::contribution_vector {device netlist} {
    set vectors {}
    set pattern [format {^(x%s(_[0-9]+)?)(\s+\S+){4}\s+(sg13_hv_[np]mos)\s} $device]
    foreach line [split [fileutil::cat $netlist] \n] {
        if {[regexp -nocase $pattern $line -> instance - - model]} {
            lappend vectors [string tolower "onoise_n.xdut.$instance.n$model"]
        }
    }
    if {[llength $vectors] == 0} {
        error "netlist $netlist holds no MOS instance of $device"
    }
    return $vectors
}

# the noise bench at ictrl = 0 with the output noise of each device of the core
proc luzag::size::contribution_deck {kit corner netlist devices} {
    lassign [bench_deck $kit noise $corner 3.3 $netlist] text
    set head [string range $text 0 [string first .control $text]-1]
    set vectors [concat {*}[lmap device $devices {contribution_vector $device $netlist}]]
    set control [list .control "set num_threads=1" "noise v(outp,outn) Vin lin 1 10e6 10e6 1" "setplot noise1" \
        "print [join $vectors]" .endc .end]
    return [list $head[join $control \n]\n $vectors]
}

# Each core device's noise current over its output node's conductance at the control bottom, as the
# output noise that a .noise run gives the device. A first-stage device is carried on through the second
# stage's gain, and the sources include their trim part.
proc luzag::size::predicted_contributions {candidate context} {
    set point [cascade $candidate $context [dict get $candidate x_min]]
    set results [dict get $point results]
    set last [lindex $results end]
    set answer {}
    set stages [list [list $last 1.0 {MI1 MI2} {ML1 ML2} {MP1 MP2}]]
    if {[llength $results] == 2} {
        lappend stages [list [lindex $results 0] [dict get $last gain] {S1I1 S1I2} {S1L1 S1L2} {S1P1 S1P2}]
    }
    foreach stage $stages {
        lassign $stage result gain input load source
        set conductance [dict get $result conductance]
        foreach devices [list $input $load $source] part {input load source} {
            set noise [dict get $result $part sid]
            if {$part eq "source"} {
                set noise [expr {$noise / (1 + [dict get $result source g1] * [dict get $result resistance]) ** 2 \
                    + [dict get $result trim sid]}]
            }
            foreach device $devices {
                dict set answer $device [expr {$gain * sqrt($noise) / $conductance}]
            }
        }
    }
    return $answer
}

# The runs of some benches: each at every corner of the limits file at 3.3 V and at ss, 85 C and 3.0 V,
# but hdrange at tt alone, as {bench corner vdd}. hdrange comes first, since its eleven transients are the
# longest single run and, started last, would run alone.
proc luzag::size::run_plan {benches} {
    variable corners
    variable headroom_corner
    variable headroom_vdd
    set runs {}
    if {"hdrange" in $benches} {
        lappend runs [list hdrange tt 3.3]
    }
    foreach bench $benches {
        if {$bench eq "hdrange"} {
            continue
        }
        foreach corner $corners {
            lappend runs [list $bench $corner 3.3]
        }
        lappend runs [list $bench $headroom_corner $headroom_vdd]
    }
    return $runs
}

proc luzag::size::run_name {bench corner vdd} {
    return $bench-$corner-[format %g $vdd]
}

# Runs of the benches on one candidate's schematic, and with devices named, the noise of each at ictrl = 0
# and tt. The answer maps each run to its printed figures, or to the reason it failed.
proc luzag::size::simulate {kit name sizes folder workers runs {devices {}}} {
    file mkdir $folder
    set netlist [file join $folder vga.spice]
    luzag::netlist::write_vga $sizes $netlist
    set jobs {}
    set expected {}
    foreach run $runs {
        lassign $run bench corner vdd
        set run_folder [file join $folder [run_name $bench $corner $vdd]]
        lassign [bench_deck $kit $bench $corner $vdd $netlist] deck names
        lappend jobs $run_folder $deck
        dict set expected $run_folder $names
    }
    if {[llength $devices]} {
        set run_folder [file join $folder contributions-tt]
        lassign [contribution_deck $kit tt $netlist $devices] deck names
        lappend jobs $run_folder $deck
        dict set expected $run_folder $names
    }
    set status [luzag::pool::run $kit $jobs $workers]
    set answer {}
    dict for {run_folder names} $expected {
        set run [file normalize $run_folder]
        if {[dict get $status $run] ne ""} {
            dict set answer [file tail $run_folder] [dict create failed [dict get $status $run]]
            continue
        }
        if {[catch {luzag::ngspice::read_output $run $names} values]} {
            dict set answer [file tail $run_folder] [dict create failed $values]
        } else {
            dict set answer [file tail $run_folder] $values
        }
    }
    return $answer
}

# The worst of an ordered dict of run names and figures, the least or the greatest, the first run keeping
# a tie. A figure that is not a number is an error.
proc luzag::size::worst_run {values sense} {
    if {$sense ni {least greatest}} {
        error "sense '$sense' is neither least nor greatest"
    }
    set pick {}
    dict for {run value} $values {
        if {![luzag::finite $value]} {
            error "figure '$value' of $run is not a number"
        }
        if {$pick eq "" || ($sense eq "least" && $value < [lindex $pick 1])
            || ($sense eq "greatest" && $value > [lindex $pick 1])} {
            set pick [list $run $value]
        }
    }
    if {$pick eq ""} {
        error "no figures to pick the $sense of"
    }
    return $pick
}

# Each binding row on the schematic over the runs of its bench at 3.3 V and at ss, 85 C and 3.0 V: the
# figure of each run, the worst, its margin on the row's own limit, and whether the row holds. A failed
# run or a missing figure holds nothing.
proc luzag::size::schematic_rows {simulated} {
    variable corners
    variable headroom_corner
    variable headroom_vdd
    set answer {}
    dict for {quantity row} [binding_rows] {
        set bench [dict get $row bench]
        set values {}
        set failed {}
        foreach run [list {*}[lmap corner $corners {run_name $bench $corner 3.3}] \
            [run_name $bench $headroom_corner $headroom_vdd]] {
            if {![dict exists $simulated $run]} {
                lappend failed "$run was not run"
            } elseif {[dict exists $simulated $run failed]} {
                lappend failed "$run failed"
            } elseif {![dict exists $simulated $run $quantity]} {
                lappend failed "$run printed no $quantity"
            } else {
                dict set values $run [dict get $simulated $run $quantity]
            }
        }
        set sense [expr {[dict get $row sense] eq "min" ? "least" : "greatest"}]
        if {[llength $failed] || [dict size $values] == 0} {
            dict set answer $quantity [dict create values $values worst {} margin -inf holds 0 \
                reason [join $failed {, }]]
            continue
        }
        set worst [worst_run $values $sense]
        set margin [margin $quantity [lindex $worst 1] [dict get $row limit]]
        dict set answer $quantity [dict create values $values worst $worst margin $margin holds [expr {$margin >= 0}] \
            reason ""]
    }
    return $answer
}

# Each predicted row against its bench at each corner, the gain ends within 1 dB and the supply within 3 %,
# the other rows printed beside their benches, and where the contribution run was made, each core device's
# output noise at ictrl = 0 and tt against its .noise contribution (15 %). A source is compared with its
# fixed and trim devices together.
proc luzag::size::compare {candidate simulated contexts} {
    variable corners
    variable tolerances
    set figures [dict get $candidate evaluation figures]
    set rows {}
    foreach corner $corners {
        dict for {quantity row} [binding_rows] {
            set run [run_name [dict get $row bench] $corner 3.3]
            set predicted [dict get $figures $corner $quantity]
            set decibels [string match dB* [dict get $row unit]]
            set tolerance [expr {[dict exists $tolerances $quantity] ? [dict get $tolerances $quantity] : "-"}]
            if {![dict exists $simulated $run]} continue
            if {[dict exists $simulated $run failed] || ![dict exists $simulated $run $quantity]} {
                lappend rows [dict create corner $corner quantity $quantity predicted [format %.2f $predicted] \
                    simulated - difference - tolerance $tolerance status miss]
                continue
            }
            set value [dict get $simulated $run $quantity]
            if {$decibels} {
                set difference [expr {$predicted - $value}]
                set text [format %+.2f $difference]
                set size [expr {abs($difference)}]
            } else {
                set difference [expr {$predicted / $value - 1}]
                set text [format %+.1f%% [expr {100 * $difference}]]
                set size [expr {100 * abs($difference)}]
            }
            set status -
            if {$tolerance ne "-"} {
                set status [expr {$size <= [lindex $tolerance 0] ? "pass" : "miss"}]
            }
            lappend rows [dict create corner $corner quantity $quantity predicted [format %.2f $predicted] \
                simulated [format %.2f $value] difference $text tolerance $tolerance status $status]
        }
    }
    if {![dict exists $simulated contributions-tt]} {
        return $rows
    }
    set run [dict get $simulated contributions-tt]
    set predicted [predicted_contributions $candidate [lindex $contexts 0]]
    set partners {MP1 MPT1 MP2 MPT2 S1P1 S1PT1 S1P2 S1PT2}

    # noise power of each device summed over its instances, X<device>_1, X<device>_2 and so on
    set powers {}
    if {![dict exists $run failed]} {
        dict for {vector value} $run {
            if {![regexp {^onoise_n\.xdut\.x([a-z0-9]+)(_[0-9]+)?\.nsg13_hv_[np]mos$} $vector -> device]} {
                error "the contribution run gave $vector, which names no instance of the block"
            }
            if {![dict exists $powers $device]} {
                dict set powers $device 0.0
            }
            dict set powers $device [expr {[dict get $powers $device] + $value ** 2}]
        }
    }

    foreach device [dict keys $predicted] {
        set partner [expr {[dict exists $partners $device] ? [dict get $partners $device] : ""}]
        if {[dict exists $run failed]} {
            lappend rows [dict create corner tt quantity noise_$device predicted [format %.4g [dict get $predicted $device]] \
                simulated - difference - tolerance "15 %" status miss]
            continue
        }
        set value [dict get $powers [string tolower $device]]
        if {$partner ne ""} {
            set value [expr {$value + [dict get $powers [string tolower $partner]]}]
        }
        set value [expr {sqrt($value)}]
        set guess [dict get $predicted $device]
        set difference [expr {$guess / $value - 1}]
        lappend rows [dict create corner tt quantity noise_$device predicted [format %.4g $guess] \
            simulated [format %.4g $value] difference [format %+.1f%% [expr {100 * $difference}]] tolerance "15 %" \
            status [expr {abs($difference) <= 0.15 ? "pass" : "miss"}]]
    }
    return $rows
}

proc luzag::size::report {name simulated comparisons out} {
    set lines [list [join {run figure value} \t]]
    foreach run [lsort [dict keys $simulated]] {
        dict for {figure value} [dict get $simulated $run] {
            lappend lines [join [list $run $figure $value] \t]
        }
    }
    fileutil::writeFile [file join $out ${name}_benches.tsv] [join $lines \n]\n
    set columns {corner quantity predicted simulated difference tolerance status}
    set lines [list [join $columns \t]]
    foreach row $comparisons {
        lappend lines [join [lmap column $columns {dict get $row $column}] \t]
        puts [format "%s %-8s %-14s predicted %-10s simulated %-10s difference %-8s %s" $name [dict get $row corner] \
            [dict get $row quantity] [dict get $row predicted] [dict get $row simulated] [dict get $row difference] \
            [dict get $row status]]
    }
    fileutil::writeFile [file join $out ${name}_comparison.tsv] [join $lines \n]\n
    foreach run [lsort [dict keys $simulated]] {
        if {[dict exists $simulated $run failed]} {
            puts "$name run $run failed: [dict get $simulated $run failed]"
        }
    }
}

# the device check's rows and the worst device of each quantity
proc luzag::size::check_report {name rows} {
    foreach row $rows {
        puts [format "%s device %-5s ictrl %3s %-3s table %-10s simulated %-10s difference %-7s %s %s" $name \
            [dict get $row device] [dict get $row ictrl] [dict get $row quantity] [dict get $row table] \
            [dict get $row simulated] [dict get $row difference] [dict get $row status] \
            [expr {[dict get $row note] eq "-" ? "" : [dict get $row note]}]]
    }
    foreach quantity [dict keys $luzag::check::goals] {
        set worst [luzag::check::worst $rows $quantity]
        puts "$name worst $quantity: [dict get $worst device] at ictrl [dict get $worst ictrl] uA,\
            [dict get $worst difference] against [dict get $worst goal]"
    }
}

# One candidate's runs (simulate) in a tclsh of its own, so that they go on while this process searches.
# The script and the answer are kept in the folder. The answer is a handle for simulated.
proc luzag::size::simulate_behind {kit name sizes folder workers runs {devices {}}} {
    file mkdir $folder
    set script [file join $folder simulate.tcl]
    set answer [file join $folder simulated.tcl]
    file delete $answer
    set lines [list "package require fileutil" \
        [list foreach step [lsort [glob -directory [file join $luzag::ngspice::root lib luzag] *.tcl]] {source $step}] \
        "fileutil::writeFile [list $answer] \[[list luzag::size::simulate $kit $name $sizes $folder $workers $runs $devices]\]"]
    fileutil::writeFile $script [join $lines \n]\n
    set channel [open |[list [info nameofexecutable] $script 2>@1] r]
    return [list $channel $answer $name]
}

# The answer of simulate_behind once its process has ended. A process that fails or leaves no answer is an
# error naming the candidate.
proc luzag::size::simulated {handle} {
    lassign $handle channel answer name
    set output [read $channel]
    if {[catch {close $channel} message]} {
        error "the runs of $name failed: [string trim "$output $message"]"
    }
    if {![file isfile $answer]} {
        error "the runs of $name left no answer in $answer: [string trim $output]"
    }
    return [fileutil::cat $answer]
}
