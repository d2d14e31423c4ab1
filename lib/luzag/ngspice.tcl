package require fileutil

namespace eval luzag::ngspice {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    variable kits {ihp-sg13g2}

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # corner name to MOS section, passive corner, temperature and vdd
    variable corners {
        tt      {mos mos_tt passive typ temp 27  vdd 3.3}
        ss_hot  {mos mos_ss passive wcs temp 85  vdd 3.3}
        ff_cold {mos mos_ff passive bcs temp -40 vdd 3.3}
        sf      {mos mos_sf passive typ temp 27  vdd 3.3}
        fs      {mos mos_fs passive typ temp 27  vdd 3.3}
    }
}

proc luzag::ngspice::kit_root {kit} {
    variable kits
    if {$kit ni $kits} {
        error "kit '$kit' is not supported (luzag runs on [join $kits {, }] only)"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set (it must name the folder that holds $kit)"
    }
    set path [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $path]} {
        error "kit $kit is not installed under PDK_ROOT ($path is missing)"
    }
    return $path
}

proc luzag::ngspice::models {kit} {
    return [file join [kit_root $kit] libs.tech ngspice models]
}

proc luzag::ngspice::spiceinit {kit} {
    set path [file join [kit_root $kit] libs.tech ngspice .spiceinit]
    if {![file isfile $path]} {
        error "kit $kit has no ngspice start-up file at $path"
    }
    return $path
}

proc luzag::ngspice::corner_names {} {
    variable corners
    return [dict keys $corners]
}

proc luzag::ngspice::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (corners are [join [corner_names] {, }])"
    }
    return [dict get $corners $name]
}

proc luzag::ngspice::corner_lines {kit name} {
    set corner [corner $name]
    set models [models $kit]
    set passive [dict get $corner passive]
    return [list \
        ".lib [file join $models cornerMOShv.lib] [dict get $corner mos]" \
        ".lib [file join $models cornerRES.lib] res_$passive" \
        ".lib [file join $models cornerCAP.lib] cap_$passive" \
        ".temp [dict get $corner temp]"]
}

proc luzag::ngspice::deck {kit corner title netlist control} {
    set lines [list $title]
    lappend lines {*}[corner_lines $kit $corner]
    lappend lines ".option seed=1"
    lappend lines {*}$netlist
    lappend lines .control "set num_threads=1" {*}$control .endc .end
    return [join $lines \n]\n
}

proc luzag::ngspice::folder {name} {
    variable root
    return [file join $root build {*}[file split $name]]
}

# a run folder is made fresh, so no output of an earlier run can be read as this one's
proc luzag::ngspice::prepare {kit folder deck} {
    variable root
    set folder [file normalize $folder]
    if {[string first [file join $root build]/ $folder] != 0} {
        error "run folder $folder is not under [file join $root build]"
    }
    # auto_execok caches its answer, which would outlive a change of PATH
    unset -nocomplain ::auto_execs(ngspice)
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {[string first "set num_threads=1" $deck] < 0} {
        error "deck for $folder lacks 'set num_threads=1'"
    }
    # mismatch samples run under their own seeds, so any whole seed of at least 1 is fixed
    if {![regexp -line {^\.option seed=[1-9][0-9]*$} $deck]} {
        error "deck for $folder lacks a fixed seed line '.option seed=N'"
    }
    set start [spiceinit $kit]

    file delete -force $folder
    file mkdir $folder
    file copy $start [file join $folder .spiceinit]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    return $folder
}

# runs script in the caller with the kit and one thread in the environment, then restores it
proc luzag::ngspice::with_environment {kit script} {
    set saved {}
    foreach {name value} [list PDK $kit OMP_NUM_THREADS 1] {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set code [catch {uplevel 1 $script} result options]
    foreach name {PDK OMP_NUM_THREADS} {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    return -options $options $result
}

proc luzag::ngspice::failure {folder message options} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        set reason "ngspice exited with status [lindex $code 2]"
    } else {
        set reason "ngspice did not run: $message"
    }
    set first [first_error [file join $folder output.log]]
    if {$first ne ""} {
        append reason " ($first)"
    }
    return "$reason, see [file join $folder output.log]"
}

proc luzag::ngspice::run {kit folder deck expected} {
    set folder [prepare $kit $folder $deck]
    set here [pwd]
    cd $folder
    set failed [with_environment $kit {catch {exec ngspice -b deck.sp >& output.log} message options}]
    cd $here
    if {$failed} {
        error [failure $folder $message $options]
    }
    return [read_output $folder $expected]
}

proc luzag::ngspice::first_error {log} {
    if {![file isfile $log]} {
        return ""
    }
    set text [fileutil::cat $log]
    foreach line [split $text \n] {
        if {[error_line $line]} {
            return [string trim $line]
        }
    }
    return ""
}

proc luzag::ngspice::error_line {line} {
    return [regexp -nocase {^\s*(stderr\s+)?error\M(?!\s*=)|simulation\(s\) aborted|simulation interrupted} $line]
}

proc luzag::ngspice::read_output {folder expected} {
    set log [file join $folder output.log]
    if {![file isfile $log]} {
        error "run in $folder left no output ($log is missing)"
    }
    set text [fileutil::cat $log]
    if {[string trim $text] eq ""} {
        error "run in $folder left an empty output ($log)"
    }
    return [parse $text $expected $folder]
}

# one printed value added to the values read, refused where it is not a finite number or comes twice
proc luzag::ngspice::add_value {values name value folder} {
    variable number
    if {[regexp -nocase {^[-+]?nan} $value]} {
        error "ngspice gave NaN for $name in $folder"
    }
    if {![regexp $number $value]} {
        error "ngspice gave '$value' for $name in $folder, which is not a finite number"
    }
    if {[dict exists $values $name]} {
        error "ngspice printed $name twice in $folder"
    }
    dict set values $name [expr {double($value)}]
    return $values
}

# only "name = value" lines from print or echo are read, the rest is ngspice chatter
proc luzag::ngspice::parse {text expected folder} {
    set expected [lmap name $expected {string tolower $name}]
    set values {}
    foreach line [split $text \n] {
        if {[error_line $line]} {
            error "ngspice reported an error in $folder: [string trim $line]"
        }
        if {![regexp {^\s*(\S+)\s+=\s+(\S*)\s*$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $expected} {
            continue
        }
        set values [add_value $values $name $value $folder]
    }
    set missing {}
    foreach name $expected {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "output of the run in $folder lacks [llength $missing] expected values, first [lindex $missing 0]"
    }
    return $values
}
