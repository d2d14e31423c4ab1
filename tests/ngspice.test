package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib luzag ngspice.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests ngspice]
source [file join $root tests harness.tcl]

proc small_deck {netlist control} {
    return [luzag::ngspice::deck ihp-sg13g2 tt "luzag test deck" $netlist $control]
}

test ngspice-kit-1 {a kit other than ihp-sg13g2 is refused} -body {
    luzag::ngspice::kit_root nokit
} -returnCodes error -match glob -result "kit 'nokit' is not supported*"

test ngspice-kit-2 {a corner of a kit other than ihp-sg13g2 is refused} -body {
    luzag::ngspice::corner_lines nokit tt
} -returnCodes error -match glob -result "kit 'nokit' is not supported*"

test ngspice-kit-3 {an unset PDK_ROOT is an error} -body {
    with_env PDK_ROOT "" {luzag::ngspice::kit_root ihp-sg13g2}
} -returnCodes error -match glob -result "PDK_ROOT is not set*"

test ngspice-kit-4 {a PDK_ROOT without the kit is an error} -body {
    with_env PDK_ROOT $cases {luzag::ngspice::kit_root ihp-sg13g2}
} -returnCodes error -match glob -result "kit ihp-sg13g2 is not installed under PDK_ROOT*"

test ngspice-corner-1 {the five corners of the specification} -body {
    set rows {}
    foreach name [luzag::ngspice::corner_names] {
        lappend rows [list $name {*}[dict values [luzag::ngspice::corner $name]]]
    }
    join $rows \n
} -result [join {
    {tt mos_tt typ 27 3.3}
    {ss_hot mos_ss wcs 85 3.3}
    {ff_cold mos_ff bcs -40 3.3}
    {sf mos_sf typ 27 3.3}
    {fs mos_fs typ 27 3.3}
} \n]

test ngspice-corner-2 {ss_hot selects the slow MOS, worst passives and 85 C} -body {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    expr {[luzag::ngspice::corner_lines ihp-sg13g2 ss_hot] eq [list \
        ".lib $models/cornerMOShv.lib mos_ss" \
        ".lib $models/cornerRES.lib res_wcs" \
        ".lib $models/cornerCAP.lib cap_wcs" \
        ".temp 85"]}
} -result 1

test ngspice-corner-3 {an unknown corner is an error} -body {
    luzag::ngspice::corner slow
} -returnCodes error -match glob -result "unknown corner 'slow'*"

test ngspice-deck-1 {a deck carries the fixed seed and one thread} -body {
    set deck [small_deck {} {op}]
    list [regexp -line {^\.option seed=1$} $deck] [regexp -line {^set num_threads=1$} $deck]
} -result {1 1}

test ngspice-run-1 {ngspice missing from PATH is an error} -setup {
    file mkdir [file join $scratch empty]
} -body {
    with_env PATH [file join $scratch empty] {
        luzag::ngspice::run ihp-sg13g2 [file join $scratch no_ngspice] [small_deck {} {op}] {x}
    }
} -returnCodes error -result "ngspice is not on PATH"

test ngspice-run-2 {a run that exits non-zero is an error naming its folder} -body {
    set folder [file join $scratch failing]
    with_env PATH [stand_in ngspice_failing] {
        luzag::ngspice::run ihp-sg13g2 $folder [small_deck {} {op}] {x}
    }
} -returnCodes error -match glob \
    -result "ngspice exited with status 3 (Error: deliberate failure of the stand-in ngspice), see */build/tests/ngspice/failing/output.log"

test ngspice-run-3 {a run that prints nothing is an error naming its folder} -body {
    with_env PATH [stand_in ngspice_silent] {
        luzag::ngspice::run ihp-sg13g2 [file join $scratch silent] [small_deck {} {op}] {x}
    }
} -returnCodes error -match glob -result "run in */build/tests/ngspice/silent left an empty output*"

test ngspice-run-4 {a run gets a fresh folder, the kit start-up file, PDK and one thread} -body {
    set folder [file join $scratch environment]
    file mkdir $folder
    close [open [file join $folder stale] w]
    set values [with_env PDK sky130A {
        with_env PATH [stand_in ngspice_environment] {
            luzag::ngspice::run ihp-sg13g2 $folder [small_deck {} {op}] {kit_set threads beside_deck}
        }
    }]
    list $values [file exists [file join $folder stale]]
} -result {{kit_set 1.0 threads 1.0 beside_deck 1.0} 0}

test ngspice-run-5 {a real run returns the printed values} -body {
    set values [luzag::ngspice::run ihp-sg13g2 [file join $scratch divider] \
        [small_deck {{V1 top 0 1} {R1 top mid 1k} {R2 mid 0 3k}} {op {print v(mid)} {echo "half = 0.5"}}] \
        {v(mid) half}]
    list [format %.6f [dict get $values v(mid)]] [dict get $values half]
} -result {0.750000 0.5}

test ngspice-run-6 {a real ngspice error is an error naming the folder} -body {
    luzag::ngspice::run ihp-sg13g2 [file join $scratch unknown_model] \
        [small_deck {{X1 a a 0 0 nosuchmodel w=1u l=1u} {V1 a 0 1}} {op {print v(a)}}] {v(a)}
} -returnCodes error -match glob -result "ngspice exited with status 1 (Error: unknown subckt*), see */build/tests/ngspice/unknown_model/output.log"

test ngspice-run-7 {a real run lacking a printed vector is an error} -body {
    luzag::ngspice::run ihp-sg13g2 [file join $scratch no_vector] \
        [small_deck {{V1 a 0 1} {R1 a 0 1k}} {op {print v(a) v(nosuch)}}] {v(a) v(nosuch)}
} -returnCodes error -match glob -result "output of the run in */build/tests/ngspice/no_vector lacks 2 expected values, first v(a)"

test ngspice-run-8 {a run folder outside build is refused} -body {
    luzag::ngspice::run ihp-sg13g2 [file join $cases run] [small_deck {} {op}] {x}
} -returnCodes error -match glob -result "run folder */tests/cases/run is not under */build"

test ngspice-read-1 {a run folder without output is an error} -body {
    set folder [file join $scratch no_output]
    file delete -force $folder
    file mkdir $folder
    luzag::ngspice::read_output $folder {x}
} -returnCodes error -match glob -result "run in */no_output left no output*"

test ngspice-parse-1 {a NaN is an error, never a number} -body {
    luzag::ngspice::parse "x = 1.0\ny = -nan\n" {x y} here
} -returnCodes error -result "ngspice gave NaN for y in here"

test ngspice-parse-2 {an ngspice error line fails the parse} -body {
    luzag::ngspice::parse "x = 1.0\nError: no such vector y\n" {x} here
} -returnCodes error -result "ngspice reported an error in here: Error: no such vector y"

test ngspice-parse-3 {a value printed twice is an error} -body {
    luzag::ngspice::parse "x = 1.0\nx = 2.0\n" {x} here
} -returnCodes error -result "ngspice printed x twice in here"

test ngspice-parse-4 {echo and print lines both parse, chatter is skipped} -body {
    luzag::ngspice::parse "Circuit: test\nv(a) = 1.500000e+00\nNo. of Data Rows : 1\ngain_db = -3.2\n" {V(a) gain_db} here
} -result {v(a) 1.5 gain_db -3.2}

test ngspice-parse-5 {a printed value named error is a value, not an ngspice error} -body {
    luzag::ngspice::parse "error = 0.25\nERROR, library section not found\n" {error} here
} -returnCodes error -result "ngspice reported an error in here: ERROR, library section not found"

cleanupTests
