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
