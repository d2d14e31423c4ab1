package require fileutil

namespace eval luzag::limits {
    variable keys {
        corner {name process vdd temp res cap}
        spec {name figure min max unit about cell stretch samples statistic}
    }

    variable integer {^[-+]?(0|[1-9][0-9]*)$}
    variable real {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$}
}

# Reads the subset of TOML that limits files use. Each table comes back as its kind, the line of its header
# and its keys, each key as its type, its text and its line.
proc luzag::limits::parse {path text} {
    variable keys
    set top {}
    set tables {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"
        set line [string trimright $line \r]

        # comments and blank lines
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }

        # table headers
        if {[regexp {^\s*\[} $line]} {
            if {![regexp {^\s*\[\[\s*(corner|spec)\s*\]\]\s*(#.*)?$} $line -> kind]} {
                error "$where: '[string trim $line]' is not a \[\[corner\]\] or \[\[spec\]\] header"
            }
            lappend tables [dict create kind $kind line $number pairs {}]
            continue
        }

        # key = value
        if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=(.*)$} $line -> key rest]} {
            error "$where: '[string trim $line]' is neither a comment, a table header nor key = value"
        }
        set value [list {*}[value $where $rest] $number]
        if {[llength $tables] == 0} {
            if {$key ni {kind kit}} {
                error "$where: key $key is outside a table, where only kind and kit may be"
            }
            if {[dict exists $top $key]} {
                error "$where: key $key is given twice"
            }
            dict set top $key $value
            continue
        }
        set table [lindex $tables end]
        set kind [dict get $table kind]
        if {$key ni [dict get $keys $kind]} {
            error "$where: key $key is not one of a \[\[$kind\]\] table ([join [dict get $keys $kind] {, }])"
        }
        if {[dict exists $table pairs $key]} {
            error "$where: key $key is given twice in the \[\[$kind\]\] table of line [dict get $table line]"
        }
        dict set table pairs $key $value
        lset tables end $table
    }
    return [list $top $tables]
}

# the text after the equals sign as a type and a text
proc luzag::limits::value {where text} {
    variable integer
    variable real
    set text [string trimleft $text]

    # double-quoted strings, with \" and \\ the only escapes
    if {[string index $text 0] eq "\""} {
        set string ""
        set index 1
        while {1} {
            if {$index >= [string length $text]} {
                error "$where: the string [string trimright $text] is not closed"
            }
            set char [string index $text $index]
            if {$char eq "\""} {
                break
            }
            if {$char eq "\\"} {
                set char [string index $text [incr index]]
                if {$char ni [list \" \\]} {
                    error "$where: the escape \\$char is not read, only \\\" and \\\\ are"
                }
            }
            append string $char
            incr index
        }
        set after [string range $text [expr {$index + 1}] end]
        if {![regexp {^\s*(#.*)?$} $after]} {
            error "$where: '[string trim $after]' follows the string"
        }
        return [list string $string]
    }

    # numbers and booleans
    regexp {^([^#]*)} $text -> word
    set word [string trim $word]
    if {$word in {true false}} {
        return [list boolean $word]
    }
    if {[regexp $integer $word]} {
        return [list integer $word]
    }
    if {[regexp $real $word]} {
        return [list real $word]
    }
    error "$where: value '$word' is not a quoted string, a number, true or false"
}

# one key of a table as the type it must be, or the default where the table lacks the key
proc luzag::limits::field {path table key type args} {
    set pairs [dict get $table pairs]
    if {![dict exists $pairs $key]} {
        if {[llength $args] == 1} {
            return [lindex $args 0]
        }
        error "$path line [dict get $table line]: the \[\[[dict get $table kind]\]\] table has no $key"
    }
    lassign [dict get $pairs $key] found text line
    switch -- $type {
        string {
            set good [expr {$found eq "string" && $text ne ""}]
            set wanted "a string that is not empty"
        }
        number {
            set good [expr {$found in {integer real}}]
            set wanted "a number"
        }
        boolean {
            set good [expr {$found eq "boolean"}]
            set wanted "true or false"
        }
        count {
            set good [expr {$found eq "integer" && $text >= 0}]
            set wanted "a whole number of zero or more"
        }
    }
    if {!$good} {
        if {$found eq "string"} {
            set text \"$text\"
        }
        error "$path line $line: $key is $text, which is not $wanted"
    }
    if {$type eq "boolean"} {
        return [expr {$text eq "true"}]
    }
    return $text
}

proc luzag::limits::corner {path table} {
    set corner {}
    foreach key {process vdd temp} type {string number number} {
        dict set corner $key [field $path $table $key $type]
    }
    foreach key {res cap} {
        dict set corner $key [field $path $table $key string typ]
    }
    return $corner
}

proc luzag::limits::row {path table name} {
    set where "$path line [dict get $table line]"
    set figure [field $path $table figure string]
    if {![regexp {^([^.]+)\.([^.]+)$} $figure -> bench quantity]} {
        error "$where: spec $name has figure $figure, which is not a bench and a quantity joined by one dot"
    }

    # one sense
    set senses [lmap sense {min max} {
        if {![dict exists $table pairs $sense]} continue
        set sense
    }]
    if {[llength $senses] == 0} {
        error "$where: spec $name has neither min nor max"
    }
    if {[llength $senses] == 2} {
        error "$where: spec $name has both min and max, where a row has one"
    }
    set sense [lindex $senses 0]

    # texts read but not kept
    foreach key {about cell} {
        field $path $table $key string ""
    }

    return [dict create figure $figure bench $bench quantity $quantity sense $sense \
        limit [field $path $table $sense number] unit [field $path $table unit string ""] \
        stretch [field $path $table stretch boolean 0] samples [field $path $table samples count 0] \
        statistic [field $path $table statistic string ""]]
}

proc luzag::limits::read {path} {
    if {![file isfile $path]} {
        error "limits file $path is missing"
    }

    # fileutil::cat, since this namespace's own read hides Tcl's
    lassign [parse $path [fileutil::cat -encoding utf-8 $path]] top tables

    # kind and kit
    set limits {}
    foreach key {kind kit} {
        if {![dict exists $top $key]} {
            error "limits file $path names no $key"
        }
        lassign [dict get $top $key] type text line
        if {$type ne "string" || $text eq ""} {
            error "$path line $line: $key is $text, which is not a string that is not empty"
        }
        dict set limits $key $text
    }

    # corners and rows in file order
    set corners {}
    set rows {}
    foreach table $tables {
        set name [field $path $table name string]
        set kind [dict get $table kind]
        set where "$path line [dict get $table line]"
        if {$kind eq "corner"} {
            if {[dict exists $corners $name]} {
                error "$where: corner $name is given twice"
            }
            dict set corners $name [corner $path $table]
        } else {
            if {[dict exists $rows $name]} {
                error "$where: spec $name is given twice"
            }
            dict set rows $name [row $path $table $name]
        }
    }
    if {[dict size $corners] == 0} {
        error "limits file $path has no \[\[corner\]\] table"
    }
    if {[dict size $rows] == 0} {
        error "limits file $path has no \[\[spec\]\] table"
    }
    dict set limits corners $corners
    dict set limits rows $rows
    return $limits
}

# rows a tool sizes for, keyed by the quantity name that known gives each row's figure
proc luzag::limits::binding {limits known} {
    set bound {}
    set figures {}
    dict for {name row} [dict get $limits rows] {
        if {[dict get $row stretch]} {
            continue
        }
        set figure [dict get $row figure]
        if {![dict exists $known $figure]} {
            error "row $name names figure $figure, which is not one of the figures predicted\
                ([join [dict keys $known] {, }])"
        }
        if {[dict exists $figures $figure]} {
            error "rows [dict get $figures $figure] and $name both name figure $figure"
        }
        dict set figures $figure $name
        set quantity [dict get $known $figure]
        if {[dict exists $bound $quantity]} {
            error "rows [dict get $bound $quantity row] and $name both bind quantity $quantity"
        }
        dict set bound $quantity [dict create row $name sense [dict get $row sense] limit [dict get $row limit] \
            unit [dict get $row unit]]
    }
    if {[dict size $bound] == 0} {
        error "every row of the limits is a stretch row, so none binds a figure predicted"
    }
    return $bound
}

proc luzag::limits::stretch {limits} {
    set names {}
    dict for {name row} [dict get $limits rows] {
        if {[dict get $row stretch]} {
            lappend names $name
        }
    }
    return $names
}

# each corner against luzag's own table of the same name, answering the corner names in file order
proc luzag::limits::check_corners {limits} {
    set kit [dict get $limits kit]
    if {$kit ni $luzag::ngspice::kits} {
        error "the limits are for kit $kit, and luzag characterises [join $luzag::ngspice::kits {, }] only"
    }
    set known [luzag::ngspice::corner_names]
    dict for {name corner} [dict get $limits corners] {
        if {$name ni $known} {
            error "corner $name is not one that luzag characterises: its corners are [join $known {, }]"
        }

        # luzag's corner in the terms of a limits file
        set own [luzag::ngspice::corner $name]
        if {![regexp {^mos_(.+)$} [dict get $own mos] -> process]} {
            error "luzag's corner $name has MOS section [dict get $own mos], which names no process"
        }
        set passive [dict get $own passive]
        set expected [dict create process $process vdd [dict get $own vdd] temp [dict get $own temp] \
            res $passive cap $passive]

        set found {}
        set wanted {}
        dict for {key value} $expected {
            set given [dict get $corner $key]
            if {$key in {vdd temp}} {
                set same [expr {$given == $value}]
            } else {
                set same [expr {$given eq $value}]
            }
            if {!$same} {
                lappend found "$key $given"
                lappend wanted "$key $value"
            }
        }
        if {[llength $found] > 0} {
            error "corner $name has [join $found { and }], where luzag characterises $name at [join $wanted { and }]"
        }
    }
    return [dict keys [dict get $limits corners]]
}
