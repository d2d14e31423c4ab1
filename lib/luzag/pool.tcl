namespace eval luzag::pool {
    variable running 0
    variable status {}
    variable ended {}
}

# nproc honours the affinity mask, so a run pinned to two cores counts two. It also caps its answer at
# OMP_NUM_THREADS, which the Makefile sets to 1 for ngspice, so it runs without that variable.
proc luzag::pool::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} text]} {
        error "cannot count the cores of this machine: $text"
    }
    return [string trim $text]
}

proc luzag::pool::workers {cores} {
    if {![string is integer -strict $cores] || $cores < 1} {
        error "core count '$cores' is not a whole number of at least 1"
    }
    return [expr {max($cores - 1, 1)}]
}

# jobs is a flat list of run folders and decks; the answer maps each normalised folder to an empty
# string for a run that ended well or to the reason it failed, in the order of the jobs. A command given
# as finished is called with each folder and its reason as the run ends, after the next runs have started,
# so that its work overlaps theirs.
proc luzag::pool::run {kit jobs workers {finished ""}} {
    variable running
    variable status
    variable ended
    if {![string is integer -strict $workers] || $workers < 1} {
        error "worker count '$workers' is not a whole number of at least 1"
    }
    if {[llength $jobs] % 2 != 0} {
        error "job list of the pool is not made of folder and deck pairs"
    }

    set queue {}
    foreach {folder deck} $jobs {
        lappend queue [luzag::ngspice::prepare $kit $folder $deck]
    }
    if {[llength [lsort -unique $queue]] != [llength $queue]} {
        error "two runs of the pool share a folder"
    }

    set running 0
    set status {}
    set ended {}
    luzag::ngspice::with_environment $kit {
        set next 0
        while {$next < [llength $queue] || $running > 0 || [llength $ended] > 0} {
            while {$running < $workers && $next < [llength $queue]} {
                start [lindex $queue $next]
                incr next
            }
            if {[llength $ended] > 0} {
                set ended [lassign $ended folder]
                if {$finished ne ""} {
                    {*}$finished $folder [dict get $status $folder]
                }
                continue
            }
            if {$running > 0} {
                vwait luzag::pool::running
            }
        }
    }

    set answer {}
    foreach folder $queue {
        dict set answer $folder [dict get $status $folder]
    }
    return $answer
}

proc luzag::pool::start {folder} {
    variable running
    variable status
    variable ended
    set here [pwd]
    cd $folder
    set failed [catch {open "|ngspice -b deck.sp 2>@1" r} channel]
    cd $here
    if {$failed} {
        dict set status $folder "ngspice did not start in $folder: $channel"
        lappend ended $folder
        return
    }
    set log [open [file join $folder output.log] w]
    fconfigure $channel -blocking 0 -translation binary
    fconfigure $log -translation binary
    fileevent $channel readable [list luzag::pool::drain $folder $channel $log]
    incr running
}

proc luzag::pool::drain {folder channel log} {
    variable running
    variable status
    variable ended
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log

    # a blocking close waits for ngspice and raises its exit status
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        dict set status $folder [luzag::ngspice::failure $folder $message $options]
    } else {
        set first [luzag::ngspice::first_error [file join $folder output.log]]
        if {$first eq ""} {
            dict set status $folder ""
        } else {
            dict set status $folder "ngspice reported an error in $folder: $first"
        }
    }
    lappend ended $folder
    incr running -1
}
