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
