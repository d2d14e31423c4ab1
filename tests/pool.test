package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib luzag ngspice.tcl]
source [file join $root lib luzag pool.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests pool]
source [file join $root tests harness.tcl]

# the stand-in reads a line "* wait" or "* fail" in the netlist as its order
proc job_deck {order} {
    return [luzag::ngspice::deck ihp-sg13g2 tt "luzag pool job" [list "* $order"] {op}]
}

# five jobs on two workers, the first one slowest, so the runs end out of job order
proc pool_run {} {
    if {![info exists ::pool_result]} {
        set jobs {}
        foreach {name order} {slow wait first run failing fail second run third run} {
            lappend jobs [file join $::scratch jobs $name] [job_deck $order]
        }
        set ::pool_result [with_env PATH [stand_in pool_ngspice] {luzag::pool::run ihp-sg13g2 $jobs 2}]
    }
    return $::pool_result
}

test pool-workers-1 {one core still gets one worker} -body {
    luzag::pool::workers 1
} -result 1

test pool-workers-2 {two cores get one worker} -body {
    luzag::pool::workers 2
} -result 1

test pool-workers-3 {eight cores get seven workers} -body {
    luzag::pool::workers 8
} -result 7

test pool-workers-4 {zero cores are refused} -body {
    luzag::pool::workers 0
} -returnCodes error -result "core count '0' is not a whole number of at least 1"

test pool-workers-5 {a negative core count is refused} -body {
    luzag::pool::workers -1
} -returnCodes error -result "core count '-1' is not a whole number of at least 1"

test pool-workers-6 {a core count that is not a number is refused} -body {
    luzag::pool::workers many
} -returnCodes error -result "core count 'many' is not a whole number of at least 1"

test pool-cores-1 {the core count is a whole number of at least 1} -body {
    set cores [luzag::pool::cores]
    expr {[string is integer -strict $cores] && $cores >= 1}
} -result 1

# the cores this process may run on, from its affinity list in /proc
proc allowed_cores {} {
    set count 0
    foreach line [split [fileutil::cat /proc/[pid]/status] \n] {
        if {[regexp {^Cpus_allowed_list:\s*(\S+)} $line -> list]} {
            foreach range [split $list ,] {
                lassign [split $range -] first last
                if {$last eq ""} {
                    set last $first
                }
                incr count [expr {$last - $first + 1}]
            }
        }
    }
    return $count
}

test pool-cores-2 {with OMP_NUM_THREADS at 1, as the Makefile sets it, the count is still the cores this process may run on} -setup {
    set saved [expr {[info exists ::env(OMP_NUM_THREADS)] ? $::env(OMP_NUM_THREADS) : ""}]
    set ::env(OMP_NUM_THREADS) 1
} -body {
    expr {[luzag::pool::cores] == [allowed_cores] ? "same" : "[luzag::pool::cores] against [allowed_cores]"}
} -cleanup {
    if {$saved eq ""} {
        unset ::env(OMP_NUM_THREADS)
    } else {
        set ::env(OMP_NUM_THREADS) $saved
    }
} -result same

test pool-run-1 {every folder comes back in job order} -body {
    dict keys [pool_run]
} -result [lmap name {slow first failing second third} {file join $scratch jobs $name}]

test pool-run-2 {the runs that ended well map to an empty reason} -body {
    set reasons {}
    foreach name {slow first second third} {
        lappend reasons [dict get [pool_run] [file join $scratch jobs $name]]
    }
    set reasons
} -result {{} {} {} {}}

test pool-run-3 {the failing run maps to a reason naming its folder} -body {
    dict get [pool_run] [file join $scratch jobs failing]
} -match glob -result "ngspice exited with status 5 (Error: the deck asked the stand-in ngspice to fail),\
    see */build/tests/pool/jobs/failing/output.log"

test pool-run-4 {a job list that is not made of pairs is refused} -body {
    luzag::pool::run ihp-sg13g2 [list [file join $scratch odd]] 1
} -returnCodes error -result "job list of the pool is not made of folder and deck pairs"

test pool-run-5 {two jobs in one folder are refused} -body {
    set folder [file join $scratch shared]
    luzag::pool::run ihp-sg13g2 [list $folder [job_deck run] $folder [job_deck run]] 1
} -returnCodes error -result "two runs of the pool share a folder"

test pool-run-6 {one folder spelt two ways is still one folder} -body {
    luzag::pool::run ihp-sg13g2 [list [file join $scratch shared] [job_deck run] \
        [file join $scratch . shared] [job_deck run]] 1
} -returnCodes error -result "two runs of the pool share a folder"

test pool-run-7 {a worker count of 0 is refused} -body {
    luzag::pool::run ihp-sg13g2 [list [file join $scratch zero] [job_deck run]] 0
} -returnCodes error -result "worker count '0' is not a whole number of at least 1"

# each call of the finished command, with the runs still going at that moment
proc note_finished {folder reason} {
    lappend ::finished [list [file tail $folder] $reason $luzag::pool::running]
}

proc finished_run {} {
    if {![info exists ::finished_result]} {
        set ::finished {}
        set jobs {}
        foreach {name order} {slow wait failing fail last run} {
            lappend jobs [file join $::scratch finished $name] [job_deck $order]
        }
        with_env PATH [stand_in pool_ngspice] {luzag::pool::run ihp-sg13g2 $jobs 1 note_finished}
        set ::finished_result $::finished
    }
    return $::finished_result
}

test pool-finished-1 {the finished command hears of every run once with its reason, a failing one too} -body {
    lmap call [finished_run] {
        lassign $call name reason
        list $name [expr {$reason eq "" ? "ended well" : [string match "ngspice exited with status 5 *" $reason]}]
    }
} -result {{slow {ended well}} {failing 1} {last {ended well}}}

test pool-finished-2 {on one worker the next run has started before the finished command hears of the last} -body {
    lmap call [finished_run] {lindex $call 2}
} -result {1 1 0}

cleanupTests
