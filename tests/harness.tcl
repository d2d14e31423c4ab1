# A bench as signoff would run it, with the kit at tt unless another corner is named and cell in place of
# the schematic. The bench is a name under benches/ or the path of a deck that has the same two lines to
# replace.
proc bench_deck {name cell {corner tt}} {
    if {[file extension $name] eq ".sp"} {
        set path $name
    } else {
        set path [file join $::root benches $name.sp]
    }
    set lines {}
    foreach line [split [fileutil::cat $path] \n] {
        if {[string match ".lib cornerMOShv.lib *" $line]} {
            lappend lines ".option seed=1" {*}[luzag::ngspice::corner_lines ihp-sg13g2 $corner]
        } elseif {$line eq ".include ../cells/vga.spice"} {
            lappend lines ".include $cell"
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc bench_folder {name cell {corner tt}} {
    set folder [file join $::scratch [file rootname [file tail $name]]-[file rootname [file tail $cell]]]
    if {$corner ne "tt"} {
        append folder -$corner
    }
    return $folder
}

proc bench {name cell expected {corner tt}} {
    return [luzag::ngspice::run ihp-sg13g2 [bench_folder $name $cell $corner] [bench_deck $name $cell $corner] \
        $expected]
}

# run script with one environment variable set, or unset for an empty value, then restore it
proc with_env {name value script} {
    set had [info exists ::env($name)]
    if {$had} {
        set old $::env($name)
    }
    if {$value eq ""} {
        unset -nocomplain ::env($name)
    } else {
        set ::env($name) $value
    }
    set code [catch {uplevel 1 $script} result options]
    if {$had} {
        set ::env($name) $old
    } else {
        unset -nocomplain ::env($name)
    }
    return -options $options $result
}

# a stand-in ngspice from tests/cases put first on PATH
proc stand_in {name} {
    return [file join $::cases $name]:$::env(PATH)
}
