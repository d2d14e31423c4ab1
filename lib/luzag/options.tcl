package require fileutil

namespace eval luzag {}

# options given as name and value pairs over a dict of defaults, each name one of the defaults
proc luzag::options {defaults arguments} {
    if {[llength $arguments] % 2 != 0} {
        error "options come in pairs (options are [join [dict keys $defaults] {, }])"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option '$name' (options are [join [dict keys $defaults] {, }])"
        }
        dict set defaults $name $value
    }
    return $defaults
}

# Tcl reads NaN and Inf as doubles, and a NaN passes every comparison test by failing it
proc luzag::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# The lines of a tab-separated file below its header, as line number and fields. The header follows the
# count of leading lines given. A missing file, another header and a line of another count of fields are
# errors that name the file as what it is.
proc luzag::tsv_rows {path what columns {leading 0}} {
    if {![file isfile $path]} {
        error "$what $path is missing"
    }
    set lines [split [string trimright [fileutil::cat $path] \n] \n]
    set number [expr {$leading + 1}]
    if {[lindex $lines $leading] ne [join $columns \t]} {
        error "$what $path line $number is not the header '[join $columns { }]'"
    }
    set rows {}
    foreach line [lrange $lines $number end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            error "$what $path line $number has [llength $fields] fields, not [llength $columns]"
        }
        lappend rows $number $fields
    }
    return $rows
}
