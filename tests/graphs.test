package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice options pool graphs prove} {
    source [file join $root lib luzag $step.tcl]
}
set cases [file join $root tests cases]
set fixtures [file join $root tests fixtures]
set scratch [file join $root build tests graphs]
source [file join $root tests harness.tcl]
file delete -force $scratch
file mkdir $scratch

set ga 1.3e-3
set gb 0.7e-3

# a fixture and its list of unparsed cases made by the extraction script from an appendix-style case
proc extracted {name} {
    set folder [file join $::scratch extracted $name]
    exec [info nameofexecutable] [file join $::fixtures appendix_a.tcl] [file join $::cases $name.md] $folder
    return $folder
}

proc row {graph input va vb sref} {
    return [dict create graph $graph input $input va $va vb $vb sref $sref]
}

# tool values of one row under the numbering that the whole appendix keeps for its graph
proc tool {graph va vb sref {input nonfloating}} {
    set numbering [dict get $::kept [luzag::graphs::canonical $graph] numbering]
    set circuit [luzag::graphs::circuit $graph $numbering [row $graph $input $va $vb $sref]]
    return [lmap {name value} [luzag::graphs::transmission $circuit $::ga $::gb] {luzag::graphs::number $value}]
}

proc kept_text {inferred graph} {
    return [luzag::graphs::numbering_text $graph [dict get $inferred $graph numbering]]
}

proc read_proof {path} {
    set lines [split [string trimright [fileutil::cat $path] \n] \n]
    set columns [split [lindex $lines 1] \t]
    set rows {}
    foreach line [lrange $lines 2 end] {
        set row {}
        foreach column $columns field [split $line \t] {
            dict set row $column $field
        }
        dict set rows [dict get $row case] $row
    }
    return $rows
}

# the tool and the proof of a project copy with a test bug patched in, on the mission's three rows only
proc patched_proof {name} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir [file join $copy tests]
    foreach part {bin lib} {
        file copy [file join $::root $part] [file join $copy $part]
    }
    file copy $::fixtures [file join $copy tests fixtures]
    exec patch -s -d $copy -p1 < [file join $::root tests faults $name.patch]
    set luzag [file join $copy bin luzag]
    exec [info nameofexecutable] $luzag graphs
    set failed [catch {exec [info nameofexecutable] $luzag prove -cases {4 64 99} -workers 1} output]
    return [list $failed [read_proof [file join $copy build graphs proof.tsv]]]
}

set kept [luzag::graphs::infer [luzag::graphs::read_fixture [file join $fixtures appendix_a.tsv]] $ga $gb]

test graphs-spelling-1 {a connected graph in brackets is the in-line graph} -body {
    list [luzag::graphs::canonical "(s+(i//i)+l)"] [luzag::graphs::canonical "s + (i//i) + l"]
} -result {s+(i//i)+l s+(i//i)+l}

test graphs-spelling-2 {a bracketed graph with subgraphs keeps its name} -body {
    luzag::graphs::canonical "(s)(i//i//l)"
} -result {(s)(i//i//l)}

test graphs-spelling-3 {a name with an OCR letter is none of the 13 graphs} -body {
    luzag::graphs::canonical "s//i//i//I"
} -returnCodes error -result {graph 's//i//i//I' is none of the 13 KCL graphs of figure 3-15}

test graphs-spelling-4 {figure 3-15 holds 13 graphs} -body {
    dict size $luzag::graphs::templates
} -result 13

test graphs-voltage-1 {a difference of node voltages in either order} -body {
    list [luzag::graphs::voltage -v2+v3] [luzag::graphs::voltage v3-v1] [luzag::graphs::voltage -v1]
} -result {{2 -1 3 1} {3 1 1 -1} {1 -1}}

test graphs-voltage-2 {a leading plus sign is refused} -body {
    luzag::graphs::voltage +v1
} -returnCodes error -result {control voltage '+v1' is not a sum of node voltages such as v3-v1}

test graphs-voltage-3 {a product of node voltages is refused} -body {
    luzag::graphs::voltage v1*v2
} -returnCodes error -result {control voltage 'v1*v2' is not a sum of node voltages such as v3-v1}

test graphs-expression-1 {an appendix expression against its hand value} -body {
    format %.6f [luzag::graphs::expression (-1/gb/ga*(ga+gb)) $ga $gb]
} -result [format %.6f [expr {-($ga + $gb) / ($ga * $gb)}]]

test graphs-expression-2 {whole numbers divide as reals} -body {
    luzag::graphs::expression 1/2 $ga $gb
} -result 0.5

test graphs-expression-3 {an OCR name is refused} -body {
    luzag::graphs::expression gaa $ga $gb
} -returnCodes error -result {expression 'gaa' is not made of numbers, ga, gb, brackets and + - * /}

test graphs-expression-4 {an unbalanced bracket is refused} -body {
    luzag::graphs::expression (-1/ga $ga $gb
} -returnCodes error -result {expression '(-1/ga' is not made of numbers, ga, gb, brackets and + - * /}

test graphs-expression-5 {a pole at the given pair is refused} -body {
    luzag::graphs::expression 1/(ga-gb) $ga $ga
} -returnCodes error -match glob -result {expression '1/(ga-gb)' is not finite at ga = *}

test graphs-agree-1 {just inside the relative tolerance and the floor} -body {
    list [luzag::graphs::agrees [expr {1000.0 + 1000.0 * 0.999e-6}] 1000.0] [luzag::graphs::agrees 0.99e-9 0.0]
} -result {1 1}

test graphs-agree-2 {just past the relative tolerance and the floor} -body {
    list [luzag::graphs::agrees [expr {1000.0 + 1000.0 * 1.002e-6}] 1000.0] [luzag::graphs::agrees 1.01e-9 0.0]
} -result {0 0}

test graphs-mission-1 {(s)(i//i//l) with va = vb = v1 has only B, -1/(ga+gb)} -body {
    tool (s)(i//i//l) v1 v1 0
} -result [list 0 [luzag::graphs::number [expr {-1 / ($ga + $gb)}]] 0 0]

test graphs-mission-2 {s+(i//i)+l with va = vb = v2-v1 has B = -1/(ga+gb)} -body {
    lindex [tool s+(i//i)+l v2-v1 v2-v1 -] 1
} -result [luzag::graphs::number [expr {-1 / ($ga + $gb)}]]

test graphs-mission-3 {(s//i)(i//l) with va = v2, vb = v1 has B = -1/gb and C = ga} -body {
    tool (s//i)(i//l) v2 v1 0
} -result [list 0 [luzag::graphs::number [expr {-1 / $gb}]] [luzag::graphs::number $ga] 0]

test graphs-scale-1 {conductances of microsiemens give the same row as millisiemens} -body {
    set numbering [dict get $kept (s//i)(i//l) numbering]
    set circuit [luzag::graphs::circuit (s//i)(i//l) $numbering [row (s//i)(i//l) nonfloating v2 v1 0]]
    set values [luzag::graphs::transmission $circuit 1.3e-6 0.7e-6]
    list [format %.6g [dict get $values B]] [format %.6g [dict get $values C]]
} -result [list [format %.6g [expr {-1 / 0.7e-6}]] 1.3e-06]

# at the open output KCL at node 2 gives ga v1 + gb v2 = 0, and at the short Iout = -ga v1
test graphs-hand-1 {(s)(i//i//l) with va = v1, vb = v2 against its node equations} -body {
    lrange [tool (s)(i//i//l) v1 v2 0] 0 1
} -result [list [luzag::graphs::number [expr {-$gb / $ga}]] [luzag::graphs::number [expr {-1 / $ga}]]]

test graphs-floating-1 {a floating row sensed against sref does not move with sref} -body {
    set circuit [luzag::graphs::circuit (s)(i//i//l) [dict get $kept (s)(i//i//l) numbering] \
        [row (s)(i//i//l) floating v3-v1 v3-v1 -]]
    luzag::graphs::floats $circuit $ga $gb
} -result 1

test graphs-appendix-1 {every parsed row of the appendix reproduces under its graph's numbering} -body {
    set rows [luzag::graphs::read_fixture [file join $fixtures appendix_a.tsv]]
    set table [luzag::graphs::table $rows $kept $ga $gb]
    lmap row $table {
        if {[dict get $row status] eq "reproduced"} continue
        dict get $row case
    }
} -result {}

test graphs-ties-1 {numberings tied with the kept one give the same A, B, C and D on every row of their graph} -body {
    set rows [luzag::graphs::read_fixture [file join $fixtures appendix_a.tsv]]
    set differ {}
    dict for {name entry} $kept {
        foreach numbering [dict get $entry tied] {
            foreach row $rows {
                if {[luzag::graphs::canonical [dict get $row graph]] ne $name} continue
                set first [luzag::graphs::transmission [luzag::graphs::circuit $name [dict get $entry numbering] $row] $ga $gb]
                set other [luzag::graphs::transmission [luzag::graphs::circuit $name $numbering $row] $ga $gb]
                foreach parameter {A B C D} {
                    if {![luzag::graphs::agrees [dict get $other $parameter] [dict get $first $parameter]]} {
                        lappend differ [list $name [dict get $row case] $parameter]
                    }
                }
            }
        }
    }
    set differ
} -result {}

test graphs-order-1 {the numbering with most rows is kept where it comes first} -body {
    set folder [extracted graphs_order_early]
    set inferred [luzag::graphs::infer [luzag::graphs::read_fixture [file join $folder appendix_a.tsv]] $ga $gb]
    list [kept_text $inferred (s)(i//i//l)] [dict get $inferred (s)(i//i//l) count] \
        [llength [dict get $inferred (s)(i//i//l) tied]]
} -result {{p=0 q=2 a=i1 flip_a=0 flip_b=0} 2 3}

test graphs-order-2 {the numbering with most rows is kept where it comes later} -body {
    set folder [extracted graphs_order_late]
    set inferred [luzag::graphs::infer [luzag::graphs::read_fixture [file join $folder appendix_a.tsv]] $ga $gb]
    list [kept_text $inferred (s)(i//i//l)] [dict get $inferred (s)(i//i//l) count]
} -result {{p=0 q=2 a=i1 flip_a=1 flip_b=1} 2}

test graphs-listed-1 {rows under no numbering, of no graph and moving with sref are listed with their reasons} -body {
    set folder [extracted graphs_listed]
    set rows [luzag::graphs::read_fixture [file join $folder appendix_a.tsv]]
    set table [luzag::graphs::table $rows [luzag::graphs::infer $rows $ga $gb] $ga $gb]
    lmap row $table {
        list [dict get $row case] [dict get $row status] [string range [dict get $row reason] 0 40]
    }
} -result {{1 reproduced -} {2 miss {reproduced under no numbering; under the }} {3 miss {graph '(s)(i+i//l)' is none of the 13 KCL}} {4 miss {reproduced under no numbering; under the }}}

test graphs-listed-2 {a floating row sensed against the datum moves with sref} -body {
    set folder [extracted graphs_listed]
    set rows [luzag::graphs::read_fixture [file join $folder appendix_a.tsv]]
    set table [luzag::graphs::table $rows [luzag::graphs::infer $rows $ga $gb] $ga $gb]
    string match "*the port quantities move with sref*" [dict get [lindex $table 3] reason]
} -result 1

test graphs-fixture-1 {a missing fixture is an error} -body {
    luzag::graphs::main [list -fixture [file join $scratch absent.tsv] -out [file join $scratch missing]]
} -returnCodes error -match glob -result {appendix fixture *absent.tsv is missing}

test graphs-fixture-2 {a garbled expression in a fixture row is an error naming its line} -body {
    set text [fileutil::cat [file join $fixtures appendix_a.tsv]]
    set lines [split $text \n]
    set fields [split [lindex $lines 5] \t]
    lset fields 9 gaa
    lset lines 5 [join $fields \t]
    fileutil::writeFile [file join $scratch garbled.tsv] [join $lines \n]
    luzag::graphs::read_fixture [file join $scratch garbled.tsv]
} -returnCodes error -match glob -result {appendix fixture *garbled.tsv line 6: expression 'gaa' is not made of *}

test graphs-fixture-3 {a fixture row short of a field is an error} -body {
    set lines [split [fileutil::cat [file join $fixtures appendix_a.tsv]] \n]
    lset lines 2 [join [lrange [split [lindex $lines 2] \t] 0 end-1] \t]
    fileutil::writeFile [file join $scratch short.tsv] [join $lines \n]
    luzag::graphs::read_fixture [file join $scratch short.tsv]
} -returnCodes error -match glob -result {appendix fixture *short.tsv line 3: 11 fields where 12 are due}

test graphs-fixture-4 {a fixture without its generator line is an error} -body {
    set lines [split [fileutil::cat [file join $fixtures appendix_a.tsv]] \n]
    fileutil::writeFile [file join $scratch headless.tsv] [join [lrange $lines 1 end] \n]
    luzag::graphs::read_fixture [file join $scratch headless.tsv]
} -returnCodes error -match glob -result {appendix fixture *headless.tsv does not start with the line that names its generator}

test graphs-fixture-5 {a missing list of unparsed cases is an error} -body {
    luzag::graphs::main [list -unparsed [file join $scratch absent.misses.tsv] -out [file join $scratch missing]]
} -returnCodes error -match glob -result {list of unparsed appendix cases *absent.misses.tsv is missing}

test graphs-options-1 {equal ga and gb are refused} -body {
    luzag::graphs::main [list -ga 1e-3 -gb 1e-3 -out [file join $scratch equal]]
} -returnCodes error -result {ga and gb are equal (0.001 S), so a swapped pair would not show}

test graphs-options-2 {a NaN conductance is refused} -body {
    luzag::graphs::main [list -ga NaN -out [file join $scratch nan]]
} -returnCodes error -result {ga 'NaN' is not a positive conductance in S}

test graphs-options-3 {a negative conductance is refused} -body {
    luzag::graphs::main [list -gb -7e-4 -out [file join $scratch negative]]
} -returnCodes error -result {gb '-7e-4' is not a positive conductance in S}

# each drive's runs made from a known A, B, C, D by the two-port equations, and read back
set chain {A 0.3 B 700.0 C 2e-3 D 0.6}
dict with chain {
    set measured {
        y {iout_1 [expr {1 / $B}] iin_1 [expr {$D / $B}] iout_2 [expr {-$A / $B}] iin_2 [expr {$C - $D * $A / $B}]}
        z {vout_1 [expr {1 / $C}] vin_1 [expr {$A / $C}] vout_2 [expr {-$D / $C}] vin_2 [expr {$B - $A * $D / $C}]}
        g {vout_1 [expr {1 / $A}] iin_1 [expr {$C / $A}] vout_2 [expr {-$B / $A}] iin_2 [expr {$D - $C * $B / $A}]}
        h {iout_1 [expr {1 / $D}] vin_1 [expr {$B / $D}] iout_2 [expr {-$C / $D}] vin_2 [expr {$A - $B * $C / $D}]}
    }
}
foreach drive {y z g h} {
    test prove-parameters-$drive "the $drive drive gives back a known A, B, C and D" -body {
        set values [luzag::prove::parameters $drive [subst [dict get $measured $drive]]]
        lmap {name value} $values {format %.9g $value}
    } -result {0.3 700 0.002 0.6}
}

test prove-drive-1 {each drive is picked by the parameter it needs} -body {
    lmap values {{A 1 B 2 C 3 D 4} {A 1 B 0 C 3 D 4} {A 1 B 0 C 0 D 4} {A 0 B 0 C 0 D 4}} {
        luzag::prove::drive $values
    }
} -result {y z g h}

test prove-drive-2 {a row with all four parameters zero has no drive} -body {
    luzag::prove::drive {A 0 B 0 C 0 D 1e-12}
} -returnCodes error -result {the tool has A, B, C and D all zero, so no drive keeps the circuit solvable}

test prove-kit-1 {a kit that luzag does not support is refused} -setup {
    luzag::graphs::main [list -out [file join $scratch kit]]
} -body {
    luzag::prove::main [list -in [file join $scratch kit] -kit nokit -cases 4]
} -returnCodes error -result {kit 'nokit' is not supported (luzag runs on ihp-sg13g2 only)}

test prove-input-1 {a missing table of luzag graphs is an error} -body {
    luzag::prove::main [list -in [file join $scratch absent]]
} -returnCodes error -match glob -result {table of luzag graphs *absent*abcd.tsv is missing}

test prove-input-2 {a table of luzag graphs short of a field is an error} -setup {
    luzag::graphs::main [list -out [file join $scratch short]]
    set path [file join $scratch short abcd.tsv]
    set lines [split [fileutil::cat $path] \n]
    lset lines 3 [join [lrange [split [lindex $lines 3] \t] 0 end-1] \t]
    fileutil::writeFile $path [join $lines \n]
} -body {
    luzag::prove::main [list -in [file join $scratch short]]
} -returnCodes error -match glob -result {table of luzag graphs *abcd.tsv line 4: 19 fields where 20 are due}

test prove-input-3 {a case that the table does not hold is an error} -body {
    luzag::prove::main [list -in [file join $scratch kit] -cases 999]
} -returnCodes error -match glob -result {appendix case '999' is not a row of *abcd.tsv}

test prove-ngspice-1 {a failing ngspice fails the row, never a zero} -body {
    set failed [with_env PATH [stand_in ngspice_failing] {
        luzag::prove::main [list -in [file join $scratch kit] -cases 4 -workers 1]
    }]
    set row [dict get [read_proof [file join $scratch kit proof.tsv]] 4]
    list $failed [dict get $row status] [string match "*deliberate failure*" [dict get $row reason]]
} -result {1 failed 1}

test prove-mission-1 {the mission's three rows are proven in ngspice} -body {
    luzag::graphs::main [list -out [file join $scratch mission]]
    set failed [luzag::prove::main [list -in [file join $scratch mission] -cases {4 64 99} -workers 1]]
    set rows [read_proof [file join $scratch mission proof.tsv]]
    list $failed {*}[lmap case {4 64 99} {dict get $rows $case status}]
} -result {0 proven proven proven}

test prove-mission-2 {the proof of (s)(i//i//l) with va = vb = v1 measures A, C and D at zero} -body {
    set row [dict get [read_proof [file join $scratch mission proof.tsv]] 4]
    list [dict get $row drive] [expr {abs([dict get $row A]) <= 1e-9 && abs([dict get $row C]) <= 1e-9
        && abs([dict get $row D]) <= 1e-9}]
} -result {y 1}

test prove-fault-1 {a B of the opposite sign in the tool fails the mission's rows} -body {
    lassign [patched_proof graphs_b_sign] failed rows
    list $failed {*}[lmap case {4 64 99} {dict get $rows $case status}]
} -result {1 failed failed failed}

# -1/(ga+gb), and A = D = 1, do not change when ga and gb trade places, so only row 64 can show a swap
test prove-fault-2 {ga and gb swapped in the tool fail the row that is not symmetric in them} -body {
    lassign [patched_proof graphs_swap] failed rows
    list $failed {*}[lmap case {4 64 99} {dict get $rows $case status}]
} -result {1 proven failed proven}

test prove-appendix-1 {the whole appendix: no row fails, and the counts are printed} -body {
    set folder [file join $scratch appendix]
    luzag::graphs::main [list -out $folder]
    luzag::prove::main [list -in $folder -workers 1]
} -result 0

cleanupTests
