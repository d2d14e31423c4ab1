namespace eval luzag::prove {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # A floating sref is shunted to the datum. No current can return through the shunt, so it only
    # gives the node a voltage.
    variable shunt 1e12

    # The drive of each representation is the quantity forced at the input and at the output. Each needs
    # one parameter to be non-zero, and the two runs of a drive set the forced pair to (1, 0) and (0, 1).
    variable drives {
        y {input voltage output voltage needs B}
        z {input current output current needs C}
        g {input voltage output current needs A}
        h {input current output voltage needs D}
    }

    variable columns {case line graph va vb sref numbering drive A B C D status reason}
}

# the first representation whose parameter the tool has non-zero
proc luzag::prove::drive {values} {
    variable drives
    dict for {name drive} $drives {
        if {abs([dict get $values [dict get $drive needs]]) > $luzag::graphs::floor} {
            return $name
        }
    }
    error "the tool has A, B, C and D all zero, so no drive keeps the circuit solvable"
}

proc luzag::prove::node {copy number} {
    if {$number == 0} {
        return 0
    }
    return c${copy}n$number
}

proc luzag::prove::node_voltage {copy number} {
    if {$number == 0} {
        return 0
    }
    return "v([node $copy $number])"
}

# G elements of one VCCS, a single one with a differential control where the control is a node or a
# difference of two, and one a term otherwise
proc luzag::prove::vccs {copy name ends control conductance} {
    lassign $ends from to
    set plus [lsort -integer [dict keys [dict filter $control value 1]]]
    set minus [lsort -integer [dict keys [dict filter $control value -1]]]
    set lines {}
    if {[llength $plus] + [llength $minus] == [dict size $control] && [llength $plus] <= 1 && [llength $minus] <= 1} {
        set positive [expr {$plus eq {} ? 0 : $plus}]
        set negative [expr {$minus eq {} ? 0 : $minus}]
        lappend lines "g${name}$copy [node $copy $from] [node $copy $to] [node $copy $positive] [node $copy $negative] [format %.12g $conductance]"
    } else {
        set term 0
        dict for {voltage coefficient} $control {
            incr term
            lappend lines "g${name}${copy}_$term [node $copy $from] [node $copy $to] [node $copy $voltage] 0 [format %.12g [expr {$conductance * $coefficient}]]"
        }
    }
    return $lines
}

# Two copies of the circuit in one deck, each with its own drive. Copy 1 forces the input quantity to 1
# and the output quantity to 0, copy 2 the other way round. The answer is the deck and the names it prints.
proc luzag::prove::deck {title circuit drive ga gb} {
    variable drives
    variable shunt
    lassign [dict get $circuit source] top bottom
    lassign [dict get $circuit load] plus minus
    set kinds [dict get $drives $drive]
    set lines [list "* $title" ".option seed=1"]
    set control [list "set num_threads=1" "set numdgt=15" op]
    set printed {}
    foreach copy {1 2} input_value {1 0} output_value {0 1} {
        lappend lines {*}[vccs $copy a [dict get $circuit a] [dict get $circuit va] $ga]
        lappend lines {*}[vccs $copy b [dict get $circuit b] [dict get $circuit vb] $gb]
        if {[dict get $circuit floating]} {
            lappend lines "rshunt$copy [node $copy $bottom] 0 [format %g $shunt]"
        }

        # the source drives current into node 1 and takes it back at its lower end
        if {[dict get $kinds input] eq "voltage"} {
            lappend lines "vin$copy [node $copy $top] [node $copy $bottom] dc $input_value"
            lappend control "let iin_$copy = -i(vin$copy)"
            lappend printed iin_$copy
        } else {
            lappend lines "iin$copy [node $copy $bottom] [node $copy $top] dc $input_value"
            lappend control "let vin_$copy = [node_voltage $copy $top] - [node_voltage $copy $bottom]"
            lappend printed vin_$copy
        }

        # Iout leaves the output terminal into the load
        if {[dict get $kinds output] eq "voltage"} {
            lappend lines "vout$copy [node $copy $plus] [node $copy $minus] dc $output_value"
            lappend control "let iout_$copy = i(vout$copy)"
            lappend printed iout_$copy
        } else {
            lappend lines "iout$copy [node $copy $plus] [node $copy $minus] dc $output_value"
            lappend control "let vout_$copy = [node_voltage $copy $plus] - [node_voltage $copy $minus]"
            lappend printed vout_$copy
        }
    }
    lappend control "print [join $printed { }]"
    lappend lines .control {*}$control .endc .end
    return [list [join $lines \n]\n $printed]
}

# A, B, C and D from the two runs of a drive, by Vin = A Vout + B Iout and Iin = C Vout + D Iout
proc luzag::prove::parameters {drive measured} {
    dict with measured {
        switch -- $drive {
            y {
                set b [expr {1.0 / $iout_1}]
                set d [expr {$iin_1 / $iout_1}]
                set a [expr {-$b * $iout_2}]
                set c [expr {$iin_2 - $d * $iout_2}]
            }
            z {
                set c [expr {1.0 / $vout_1}]
                set a [expr {$vin_1 / $vout_1}]
                set b [expr {$vin_2 - $a * $vout_2}]
                set d [expr {-$c * $vout_2}]
            }
            g {
                set a [expr {1.0 / $vout_1}]
                set c [expr {$iin_1 / $vout_1}]
                set b [expr {-$a * $vout_2}]
                set d [expr {$iin_2 - $c * $vout_2}]
            }
            h {
                set d [expr {1.0 / $iout_1}]
                set b [expr {$vin_1 / $iout_1}]
                set c [expr {-$d * $iout_2}]
                set a [expr {$vin_2 - $b * $iout_2}]
            }
            default {
                error "unknown drive '$drive'"
            }
        }
    }
    return [dict create A $a B $b C $c D $d]
}

proc luzag::prove::read_abcd {path} {
    return [luzag::graphs::read_records $path "table of luzag graphs" $luzag::graphs::abcd_columns 0]
}

# the comparison of one row's simulated parameters with the tool's and with the appendix's
proc luzag::prove::judge {row simulated expected} {
    set tool_differs {}
    set appendix_differs {}
    foreach parameter $luzag::graphs::parameters {
        set value [dict get $simulated $parameter]
        set tool [dict get $row $parameter]
        if {![luzag::finite $tool] || ![luzag::graphs::agrees $value $tool]} {
            lappend tool_differs "$parameter [luzag::graphs::number $value] against the tool's $tool"
        }
        set due [dict get $expected $parameter]
        if {![luzag::graphs::agrees $value $due]} {
            lappend appendix_differs "$parameter [luzag::graphs::number $value] against the appendix's [luzag::graphs::number $due]"
        }
    }
    if {$tool_differs ne {}} {
        return [list failed "simulation disagrees with the tool: [join $tool_differs {, }]"]
    }
    if {[dict get $row status] eq "reproduced"} {
        if {$appendix_differs ne {}} {
            return [list failed "simulation disagrees with the appendix: [join $appendix_differs {, }]"]
        }
        return [list proven -]
    }
    return [list listed "simulation agrees with the tool; [dict get $row reason]"]
}

proc luzag::prove::main {arguments} {
    variable root
    variable columns
    set options [luzag::options [dict create \
        -fixture [file join $root tests fixtures appendix_a.tsv] \
        -in [file join $root build graphs] -cases {} -workers {} -kit ihp-sg13g2] $arguments]
    set workers [dict get $options -workers]
    if {$workers eq ""} {
        set workers [luzag::pool::workers [luzag::pool::cores]]
    }
    set folder [dict get $options -in]
    set table [read_abcd [file join $folder abcd.tsv]]
    set fixture {}
    foreach row [luzag::graphs::read_fixture [dict get $options -fixture]] {
        dict set fixture [dict get $row case] $row
    }
    set cases [dict get $options -cases]
    foreach case $cases {
        if {[lsearch -exact [lmap row $table {dict get $row case}] $case] < 0} {
            error "appendix case '$case' is not a row of [file join $folder abcd.tsv]"
        }
    }

    # decks
    set jobs {}
    set results {}
    foreach row $table {
        set case [dict get $row case]
        set line [dict get $row line]
        if {$cases ne {} && $case ni $cases} continue
        set result [dict create case $case line $line graph [dict get $row graph] va [dict get $row va] \
            vb [dict get $row vb] sref [dict get $row sref] numbering [dict get $row numbering] drive - \
            A - B - C - D -]
        if {![dict exists $fixture $case]} {
            error "appendix case $case of the table of luzag graphs is not in the fixture; run luzag graphs again"
        }
        if {[dict get $row numbering] eq "-"} {
            dict set results $case [dict merge $result [dict create status listed reason [dict get $row reason]]]
            continue
        }
        set failed [catch {
            set name [dict get $row graph]
            set numbering [luzag::graphs::numbering_parse $name [dict get $row numbering]]
            set circuit [luzag::graphs::circuit $name $numbering [dict get $fixture $case]]
            if {[dict get $row A] eq "-"} {
                error "the tool has no A, B, C and D for this row"
            }
            set drive [drive $row]
            lassign [deck "luzag prove, appendix A case $case (line $line), $name \[va = [dict get $row va], vb = [dict get $row vb], sref = [dict get $row sref]\], drive $drive" \
                $circuit $drive [dict get $row ga_s] [dict get $row gb_s]] text printed
        } message]
        if {$failed} {
            dict set results $case [dict merge $result [dict create status failed reason $message]]
            continue
        }
        dict set result drive $drive
        dict set result printed $printed
        dict set results $case $result
        lappend jobs [file join $folder proof case$case] $text
    }

    # runs
    set status [luzag::pool::run [dict get $options -kit] $jobs $workers]

    set proof {}
    foreach row $table {
        set case [dict get $row case]
        if {![dict exists $results $case]} continue
        set result [dict get $results $case]
        if {[dict exists $result printed]} {
            set run [file normalize [file join $folder proof case$case]]
            set problem [dict get $status $run]
            if {$problem eq "" && [catch {luzag::ngspice::read_output $run [dict get $result printed]} measured]} {
                set problem $measured
            }
            if {$problem ne ""} {
                dict set result status failed
                dict set result reason $problem
            } elseif {[catch {parameters [dict get $result drive] $measured} simulated]} {
                dict set result status failed
                dict set result reason "parameters cannot be formed from the run: $simulated"
            } else {
                foreach parameter $luzag::graphs::parameters {
                    dict set result $parameter [luzag::graphs::number [dict get $simulated $parameter]]
                }
                set expected [luzag::graphs::expected [dict get $fixture $case] [dict get $row ga_s] [dict get $row gb_s]]
                lassign [judge $row $simulated $expected] verdict reason
                dict set result status $verdict
                dict set result reason $reason
            }
        }
        lappend proof $result
    }
    luzag::graphs::write_tsv [file join $folder proof.tsv] $columns $proof "# written by luzag prove"

    set counts [dict create proven 0 listed 0 failed 0]
    foreach result $proof {
        dict incr counts [dict get $result status]
        if {[dict get $result status] eq "failed"} {
            puts "failed: case [dict get $result case] (line [dict get $result line]) [dict get $result graph] \[[dict get $result va], [dict get $result vb], [dict get $result sref]\]: [dict get $result reason]"
        }
    }
    puts "prove: [llength $proof] rows, [dict get $counts proven] proven, [dict get $counts listed] listed, [dict get $counts failed] failed"
    return [dict get $counts failed]
}
