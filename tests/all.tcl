set here [file dirname [file normalize [info script]]]

proc read_misses {path} {
    if {![file isfile $path]} {
        error "miss list $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set misses {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "miss list $path has '$line', which lacks a reason"
        }
        dict set misses $name [string trim $reason]
    }
    return $misses
}

# each file runs in its own tclsh, so one file's state or crash cannot reach another
proc run_file {file} {
    set command [list [info nameofexecutable] $file -verbose ps]
    set channel [open |[concat $command [list 2>@1]]]
    set output [read $channel]
    set crashed [catch {close $channel} message]

    set passed {}
    set failed {}
    set total ""
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed $name
            continue
        }
        if {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            lappend failed $name
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name] && $name ni $failed} {
            lappend failed $name
        } elseif {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed} $line -> count]} {
            set total $count
        }
        puts $line
    }

    set name [file tail $file]
    if {$crashed || $total eq ""} {
        puts "$name did not finish: [string trim $message]"
        lappend failed $name
    } elseif {[llength $passed] + [llength $failed] != $total} {
        puts "$name reported $total cases, the runner counted [expr {[llength $passed] + [llength $failed]}]"
        lappend failed $name
    }
    return [list $passed $failed]
}

if {[catch {read_misses [file join $here misses.txt]} misses]} {
    puts $misses
    exit 1
}
set passed {}
set failed {}
set listed {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    exit 1
}
foreach file $files {
    lassign [run_file $file] file_passed file_failed
    lappend passed {*}$file_passed
    foreach name $file_failed {
        if {[dict exists $misses $name]} {
            lappend listed $name
        } else {
            lappend failed $name
        }
    }
}

foreach name $listed {
    puts "listed miss: $name ([dict get $misses $name])"
}
foreach name [dict keys $misses] {
    if {$name in $passed} {
        puts "listed miss now passes, cut it from tests/misses.txt: $name"
    } elseif {$name ni $listed} {
        puts "listed miss did not run: $name"
    }
}
foreach name $failed {
    puts "failed: $name"
}
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {[llength $failed] > 0}]
