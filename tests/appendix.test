package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tests fixtures appendix_a.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests appendix]
file delete -force $scratch
file mkdir $scratch

# exit status, stdout and stderr of one run of the extraction script
proc extract {args} {
    global script scratch
    set output [file join $scratch stdout.txt]
    set errors [file join $scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args > $output 2> $errors} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
    }
    set result [list $status]
    foreach path [list $output $errors] {
        set channel [open $path]
        lappend result [string trim [read $channel]]
        close $channel
    }
    return $result
}

proc table {folder name} {
    set channel [open [file join $folder $name]]
    fconfigure $channel -encoding utf-8
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return [lrange $lines 2 end]
}

proc rows_at {rows number} {
    set found {}
    foreach row $rows {
        set fields [split $row \t]
        if {[lindex $fields 1] eq $number} {
            lappend found $fields
        }
    }
    return $found
}

set rows_run [extract [file join $cases appendix_rows.md] [file join $scratch rows]]
set rows [table [file join $scratch rows] appendix_a.tsv]
set garbled_run [extract [file join $cases appendix_garbled.md] [file join $scratch garbled]]
set garbled [table [file join $scratch garbled] appendix_a.tsv]
set garbled_misses [table [file join $scratch garbled] appendix_a.misses.tsv]

test appendix-1 {a clean non-floating row gives its fields} -body {
    lrange [lindex [rows_at $rows 7] 0] 1 10
} -result {7 nonfloating (s)(i+i+l) v2 v2-v1 0 0 (-1/ga) 0 0}

test appendix-2 {a clean floating row has no sref} -body {
    lindex [rows_at $rows 16] 0
} -result {5 16 floating (s)(i//i//l) v4-v2 v3-v1 - 0 (1/gb) 0 0 {(s)(i//i//l) [va = v4-v2, vb = v3-v1] [A=0, B=(1/gb), C=0, D=0]}}

test appendix-3 {a LaTeX array block of two rows gives two rows} -body {
    lmap fields [rows_at $rows 8] {
        list [lrange $fields 4 6] [lindex $fields end]
    }
} -result {{{v3 v1 v3} {(s)(i//l)(i) & [va = v3, vb = v1, sref = v3] & [A=0, B=(1/ga), C=0, D=0]}} {{v1 v3 0} {(s)(i//l)(i) & [va = v1, vb = v3, sref = 0] & [A=0, B=(-1/ga), C=0, D=0]}}}

test appendix-4 {a case continued on the next line is one row holding both lines} -body {
    list [llength $rows] [lindex [rows_at $rows 9] 0]
} -result {5 {4 9 nonfloating s+i+(i//l) v2-v1 -v1 - 0 1/(ga+gb) 0 0 {s+i+(i//l) [va = v2-v1, vb = -v1] [A=0, B=1/ (ga+gb), C=0, D=0]}}}

test appendix-5 {a garbled expression is a miss with its line} -body {
    list [lrange [split [lindex $garbled_misses 0] \t] 1 2] [rows_at $garbled 7]
} -result {{7 {C expression 'gaa' has the unknown name 'gaa'}} {}}

test appendix-6 {a garbled graph name is a miss with its line} -body {
    list [lrange [split [lindex $garbled_misses 1] \t] 1 2] [rows_at $garbled 8]
} -result {{8 {graph 's//i//i//I' has a character other than s, i, l, +, /, (, )}} {}}

test appendix-7 {the counts name the group and the heading} -body {
    lindex $garbled_run 1
} -result "nonfloating ACD: heading 3, parsed 1, missed 2\n3 cases: 1 parsed, 2 missed"

test appendix-8 {a missing input file is an error} -body {
    extract [file join $scratch absent.md] [file join $scratch absent]
} -match glob -result {1 {} {appendix_a: no thesis copy at *absent.md}}

test appendix-9 {a missing argument is an error} -body {
    extract [file join $cases appendix_rows.md]
} -match glob -result {1 {} {appendix_a: usage: *}}

test appendix-10 {an input without the appendix heading is an error} -body {
    extract [file join $cases appendix_no_heading.md] [file join $scratch headless]
} -match glob -result {1 {} {appendix_a: *appendix_no_heading.md has no '# Appendix A' heading}}

cleanupTests
