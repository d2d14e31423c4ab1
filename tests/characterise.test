package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice options pool characterise plot} {
    source [file join $root lib luzag $step.tcl]
}
set cases [file join $root tests cases]
set scratch [file join $root build tests characterise]
source [file join $root tests harness.tcl]
set failed {}
set ordered {}

proc read_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

proc one_deck {name length width vds vsb {kit ihp-sg13g2}} {
    return [luzag::characterise::deck $kit $name tt $length $width [list $vds] [list $vsb]]
}

proc device_line {deck} {
    regexp -line {^x1 .*$} $deck line
    return $line
}

# one NMOS length, one finger width, one bias and one corner, with later options taking the place of these
proc reduced {name args} {
    return [luzag::characterise::main [list -devices sg13_hv_nmos -corners tt -lengths 0.45 -fingers 2 \
        -vds 1.0 -vsb 0 -plots 0 -workers 1 -out [file join $::scratch $name] {*}$args]]
}

# collect on a run folder made of one committed sweep file, noise file and capacitance file, or none
# of the last
proc collect_case {name sweep noise {caps characterise_caps.txt}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases $sweep] [file join $folder sweep-0.txt]
    file copy [file join $::cases $noise] [file join $folder noise.txt]
    if {$caps ne ""} {
        file copy [file join $::cases $caps] [file join $folder caps-0.txt]
    }
    return [luzag::characterise::collect $folder sg13_hv_nmos tt 0.45 {0.1} {3.2}]
}

# a reduced run of one device that must fail, over an output folder that holds a table of an
# earlier run of that device; gives the error and the tables left behind
proc failed_run {name path device args} {
    if {![dict exists $::failed $name]} {
        set table [file join $::scratch $name $device finger_2um tt.tsv]
        file delete -force [file join $::scratch $name]
        file mkdir [file dirname $table]
        close [open $table w]
        if {![with_env PATH $path {catch {reduced $name -devices $device {*}$args} message}]} {
            error "the run in [file join $::scratch $name] did not fail"
        }
        set tables [glob -nocomplain -directory [file dirname $table] *.tsv]
        dict set ::failed $name [list $message $tables]
    }
    return [dict get $::failed $name]
}

proc order_run {name corners} {
    if {$name ni $::ordered} {
        reduced $name -corners $corners -workers 2
        lappend ::ordered $name
    }
    return [file join $::scratch $name sg13_hv_nmos finger_2um]
}

test characterise-limit-1 {an NMOS gate 1 nm below 0.45 um is refused} -body {
    one_deck sg13_hv_nmos 0.449 2 1.0 0
} -returnCodes error -result "L of 0.449 um is below the shortest gate of sg13_hv_nmos, 0.45 um"

test characterise-limit-2 {a PMOS gate 1 nm below 0.40 um is refused} -body {
    one_deck sg13_hv_pmos 0.399 2 1.0 0
} -returnCodes error -result "L of 0.399 um is below the shortest gate of sg13_hv_pmos, 0.40 um"

test characterise-limit-3 {a gate 1 nm beyond 10 um is refused} -body {
    one_deck sg13_hv_nmos 10.001 2 1.0 0
} -returnCodes error -result "L of 10.001 um is beyond the longest characterised gate, 10.0 um"

test characterise-limit-4 {a finger 1 nm narrower than 0.3 um is refused} -body {
    one_deck sg13_hv_nmos 0.45 0.299 1.0 0
} -returnCodes error -result "finger width of 0.299 um is below the narrowest characterised finger, 0.3 um"

test characterise-limit-5 {a VDS of 0 is refused} -body {
    one_deck sg13_hv_nmos 0.45 2 0 0
} -returnCodes error -match glob -result "VDS of 0* V is not positive"

test characterise-limit-6 {a VSB 1 mV below 0 is refused} -body {
    one_deck sg13_hv_nmos 0.45 2 1.0 -0.001
} -returnCodes error -result "VSB of -0.001 V forward-biases the source junction"

test characterise-limit-7 {a VDS and VSB 1 mV beyond 3.3 V together are refused} -body {
    one_deck sg13_hv_nmos 0.45 2 3.0 0.301
} -returnCodes error -match glob -result "VDS of 3.0 V at VSB of 0.301 V puts the drain 3.30* V from the bulk,\
    beyond the 3.3 V rating"

test characterise-limit-16 {every bias of the tool's grid passes the checks, the drain reaching 3.2 V from the bulk} -body {
    set grid $luzag::characterise::grid
    foreach name {sg13_hv_nmos sg13_hv_pmos} {
        foreach length [dict get $grid lengths] {
            luzag::characterise::deck ihp-sg13g2 $name tt $length 2 [dict get $grid vds] [dict get $grid vsb]
        }
    }
    format %g [expr {[tcl::mathfunc::max {*}[dict get $grid vds]] + [tcl::mathfunc::max {*}[dict get $grid vsb]]}]
} -result 3.2

# a NaN compares false both ways, so it would slip past every limit
test characterise-limit-14 {an L of NaN is refused} -body {
    one_deck sg13_hv_nmos NaN 2 1.0 0
} -returnCodes error -result "L 'NaN' is not a number"

test characterise-limit-15 {a finger width of NaN is refused} -body {
    one_deck sg13_hv_nmos 0.45 NaN 1.0 0
} -returnCodes error -result "finger width 'NaN' is not a number"

test characterise-limit-8 {an NMOS gate of 0.45 um builds} -body {
    device_line [one_deck sg13_hv_nmos 0.45 2 1.0 0]
} -result "x1 drain gate 0 bulk sg13_hv_nmos w=2u l=0.45u ng=1"

test characterise-limit-9 {a PMOS gate of 0.40 um builds} -body {
    device_line [one_deck sg13_hv_pmos 0.40 2 1.0 0]
} -result "x1 drain gate 0 bulk sg13_hv_pmos w=2u l=0.40u ng=1"

test characterise-limit-10 {a gate of 10 um builds} -body {
    device_line [one_deck sg13_hv_nmos 10 2 1.0 0]
} -result "x1 drain gate 0 bulk sg13_hv_nmos w=2u l=10u ng=1"

test characterise-limit-11 {a finger of 0.3 um builds} -body {
    device_line [one_deck sg13_hv_nmos 0.45 0.3 1.0 0]
} -result "x1 drain gate 0 bulk sg13_hv_nmos w=0.3u l=0.45u ng=1"

test characterise-limit-12 {a VSB of 0 builds} -body {
    device_line [one_deck sg13_hv_nmos 0.45 2 1.0 0]
} -result "x1 drain gate 0 bulk sg13_hv_nmos w=2u l=0.45u ng=1"

# 2.7 + 0.6 is a hair above 3.3 in floating point
test characterise-limit-13 {a VDS and VSB of 3.3 V together build} -body {
    device_line [one_deck sg13_hv_nmos 0.45 2 2.7 0.6]
} -result "x1 drain gate 0 bulk sg13_hv_nmos w=2u l=0.45u ng=1"

test characterise-option-1 {the kit nokit is refused by main} -body {
    luzag::characterise::main {-kit nokit}
} -returnCodes error -match glob -result "kit 'nokit' is not supported*"

test characterise-option-2 {the kit nokit is refused by the deck} -body {
    one_deck sg13_hv_nmos 0.45 2 1.0 0 nokit
} -returnCodes error -match glob -result "kit 'nokit' is not supported*"

test characterise-option-3 {an unknown device is refused} -body {
    reduced unknown_device -devices sg13_hv_nofet
} -returnCodes error -match glob -result "unknown device 'sg13_hv_nofet'*"

test characterise-option-4 {an unknown corner is refused} -body {
    reduced unknown_corner -corners {tt slow}
} -returnCodes error -match glob -result "unknown corner 'slow'*"

test characterise-option-5 {a corner named twice is refused} -body {
    reduced twice -corners {tt ss_hot tt}
} -returnCodes error -result "a corner is named twice in 'tt ss_hot tt'"

test characterise-option-6 {an empty list of lengths is refused} -body {
    reduced no_lengths -lengths {}
} -returnCodes error -result "the list of lengths is empty"

test characterise-option-7 {an empty list of devices is refused} -body {
    reduced no_devices -devices {}
} -returnCodes error -match glob -result "the list of * is empty"

test characterise-option-8 {an option without its value is refused} -body {
    luzag::characterise::main {-corners tt -plots}
} -returnCodes error -match glob -result "options come in pairs*"

test characterise-option-9 {an unknown option is refused} -body {
    reduced unknown_option -corner tt
} -returnCodes error -match glob -result "unknown option '-corner' (options are *)"

test characterise-option-10 {a device named twice is refused} -body {
    reduced twice_device -devices {sg13_hv_nmos sg13_hv_nmos}
} -returnCodes error -result "a device is named twice in 'sg13_hv_nmos sg13_hv_nmos'"

test characterise-option-11 {a -plots that is not 1 or 0 is refused before any run} -body {
    file delete -force [file join $scratch plots_word]
    list [catch {reduced plots_word -plots maybe} message] $message [file exists [file join $scratch plots_word]]
} -result {1 {-plots 'maybe' is neither 1 nor 0} 0}

test characterise-option-12 {plots without tt are refused before any run} -body {
    file delete -force [file join $scratch plots_no_tt]
    list [catch {reduced plots_no_tt -corners ss_hot -plots 1} message] $message \
        [file exists [file join $scratch plots_no_tt]]
} -result {1 {the plots are drawn at tt, so -corners needs tt or -plots needs 0} 0}

test characterise-option-13 {an empty list of finger widths is refused before any run} -body {
    file delete -force [file join $scratch no_fingers]
    list [catch {reduced no_fingers -fingers {}} message] $message [file exists [file join $scratch no_fingers]]
} -result {1 {the list of fingers is empty} 0}

test characterise-option-14 {a finger width named twice is refused} -body {
    reduced fingers_twice -fingers {2 5 2}
} -returnCodes error -result "a finger width is named twice in '2 5 2'"

test characterise-option-15 {a finger width named twice in two spellings is refused} -body {
    reduced fingers_spelled_twice -fingers {10 1e1}
} -returnCodes error -result "a finger width is named twice in '10 1e1'"

test characterise-option-16 {a finger width 1 nm below 0.3 um is refused before any run} -body {
    file delete -force [file join $scratch narrow_finger]
    list [catch {reduced narrow_finger -fingers {2 0.299}} message] $message \
        [file exists [file join $scratch narrow_finger]]
} -result {1 {finger width of 0.299 um is below the narrowest characterised finger, 0.3 um} 0}

test characterise-option-17 {a finger width that is not a number is refused} -body {
    reduced word_finger -fingers {2 wide}
} -returnCodes error -result "finger width 'wide' is not a number"

test characterise-option-18 {a finger width of 0.3 um passes the list check} -body {
    luzag::characterise::finger_list {0.3 2.0 1e1}
} -result {0.3 2 10}

test characterise-option-19 {the old -width option is gone} -body {
    reduced old_width -width 10
} -returnCodes error -match glob -result "unknown option '-width' (options are *)"

test characterise-path-1 {the characterised finger widths are 2, 5 and 10 um} -body {
    luzag::characterise::finger_widths
} -result {2 5 10}

test characterise-path-2 {a finger width written 10, 10.0 or 1e1 names the folder finger_10um} -body {
    lmap width {10 10.0 1e1} {luzag::characterise::table_path tables sg13_hv_nmos tt $width}
} -result [lrepeat 3 [file join tables sg13_hv_nmos finger_10um tt.tsv]]

test characterise-path-3 {each characterised finger width has its own folder} -body {
    lmap width {2 5} {luzag::characterise::table_path tables sg13_hv_pmos ss_hot $width}
} -result [list [file join tables sg13_hv_pmos finger_2um ss_hot.tsv] [file join tables sg13_hv_pmos finger_5um ss_hot.tsv]]

test characterise-path-4 {a finger width that is not characterised is refused} -body {
    luzag::characterise::table_path tables sg13_hv_nmos tt 3
} -returnCodes error \
    -result "no table of sg13_hv_nmos in 3 um fingers: luzag characterise writes fingers of 2, 5 and 10 um"

test characterise-path-5 {a finger width 1 nm past 10 um is refused} -body {
    luzag::characterise::table_path tables sg13_hv_pmos tt 10.001
} -returnCodes error \
    -result "no table of sg13_hv_pmos in 10.001 um fingers: luzag characterise writes fingers of 2, 5 and 10 um"

test characterise-path-6 {a finger width that is not a number is refused} -body {
    luzag::characterise::table_path tables sg13_hv_nmos tt wide
} -returnCodes error -result "finger width 'wide' is not a number"

test characterise-path-7 {a finger width of NaN is refused} -body {
    luzag::characterise::table_path tables sg13_hv_nmos tt NaN
} -returnCodes error -result "finger width 'NaN' is not a number"

test characterise-path-8 {an unknown device is refused} -body {
    luzag::characterise::table_path tables sg13_hv_nofet tt 2
} -returnCodes error -match glob -result "unknown device 'sg13_hv_nofet'*"

test characterise-path-9 {an unknown corner is refused} -body {
    luzag::characterise::table_path tables sg13_hv_nmos slow 2
} -returnCodes error -match glob -result "unknown corner 'slow'*"

test characterise-path-10 {worst.tsv sits beside the corner tables} -body {
    luzag::characterise::table_path tables sg13_hv_nmos worst 5.0
} -result [file join tables sg13_hv_nmos finger_5um worst.tsv]

test characterise-read-1 {the committed sweep and noise files give a row every 25 mV} -body {
    lmap row [collect_case good characterise_sweep.txt characterise_noise.txt] {lindex $row 1}
} -result {0.025 0.050 0.075}

# the leak cases lower |ID| two steps above a row, so g1 at that row is negative
# The committed capacitance file gives at 0.025 V cgg 4.03e-15, cgsol 6.9e-16, cgdol 6.6e-16, cgd 1.95e-16,
# cdg 1.2e-15, cjd 5.65e-16 and cbd 4.025e-17 for the two fingers of the twin.
test characterise-caps-1 {each row holds per finger the gate, gate-drain and drain-gate capacitances with both overlaps, and the drain junction} -body {
    set row [lindex [collect_case caps characterise_sweep.txt characterise_noise.txt] 0]
    lmap value [lrange $row 9 12] {format %.5g $value}
} -result [list [format %.5g [expr {(4.03e-15 + 6.9e-16 + 6.6e-16) / 2}]] [format %.5g [expr {(1.95e-16 + 6.6e-16) / 2}]] \
    [format %.5g [expr {(1.2e-15 + 6.6e-16) / 2}]] [format %.5g [expr {(5.65e-16 + 4.025e-17) / 2}]]]

test characterise-caps-2 {a run folder without its capacitance file fails} -body {
    collect_case caps_missing characterise_sweep.txt characterise_noise.txt ""
} -returnCodes error -match glob -result "*/caps_missing/caps-0.txt is missing"

test characterise-caps-3 {a capacitance file with cgd and cdg swapped fails} -body {
    collect_case caps_header characterise_sweep.txt characterise_noise.txt characterise_caps_header.txt
} -returnCodes error -match glob \
    -result {*/caps_header/caps-0.txt has columns 'v-sweep *?cgg? *?cgsol? *?cgdol? *?cdg? *?cgd? *?cjd? *?cbd?', not '*'}

test characterise-caps-4 {the deck sweeps a circuit of its own of two fingers every 25 mV for the capacitances} -body {
    set deck [one_deck sg13_hv_nmos 0.45 5 1.0 0]
    list [regexp -line -inline {^echo x2 .*$} $deck] [regexp -line -inline {^x2 .*$} $deck] \
        [regexp -line -inline {^source twin.cir$} $deck] [regexp -line -inline {^dc vg 0 \S+ 0.025$} $deck] \
        [regexp -all -line {^wrdata caps-0.txt .*nsg13_hv_nmos\[cjd\]} $deck]
} -result {{{echo x2 drain gate 0 bulk sg13_hv_nmos w=10u l=0.45u ng=2 >> twin.cir}} {} {{source twin.cir}} {{dc vg 0 3.3 0.025}} 1}

test characterise-caps-5 {a capacitance file swept at another step than the rows fails} -body {
    collect_case caps_step characterise_sweep.txt characterise_noise.txt characterise_caps_step.txt
} -returnCodes error -match glob -result "*/caps_step/caps-0.txt has VGS 0.005 V where the sweep has 0.025 V"

test characterise-read-10 {rows before a negative g1 near VGS = 0 are left out} -body {
    lmap row [collect_case leak_first characterise_sweep_leak_first.txt characterise_noise.txt] {lindex $row 1}
} -result {0.050 0.075}

test characterise-read-11 {a negative g1 after a good row starts the rows above it} -body {
    lmap row [collect_case leak_middle characterise_sweep_leak_middle.txt characterise_noise.txt] {lindex $row 1}
} -result {0.075}

test characterise-read-12 {a sweep whose current falls all the way fails} -body {
    collect_case leak_all characterise_sweep_leak_all.txt characterise_noise.txt
} -returnCodes error -match glob -result "g1 is nowhere positive at VDS 0.1 V, VSB 3.2 V in */leak_all"

test characterise-read-2 {a sweep file with its columns swapped fails} -body {
    collect_case header characterise_sweep_header.txt characterise_noise.txt
} -returnCodes error -match glob \
    -result {*/header/sweep-0.txt has columns 'v-sweep *nsg13_hv_nmos?gds? i(vd)', not 'v-sweep i(vd) *'}

test characterise-read-3 {a sweep file with a short row fails} -body {
    collect_case short_row characterise_sweep_short_row.txt characterise_noise.txt
} -returnCodes error -match glob -result "*/short_row/sweep-0.txt has a row of 2 numbers: *"

test characterise-read-4 {a sweep file with a NaN fails} -body {
    collect_case nan characterise_sweep_nan.txt characterise_noise.txt
} -returnCodes error -match glob -result "*/nan/sweep-0.txt has 'nan', which is not a finite number"

test characterise-read-5 {a sweep file that stops one row short fails} -body {
    collect_case few_rows characterise_sweep_few_rows.txt characterise_noise.txt
} -returnCodes error -match glob -result "*/few_rows/sweep-0.txt has 20 rows, not 21"

test characterise-read-6 {a garbled noise line fails} -body {
    collect_case noise_garbled characterise_sweep.txt characterise_noise_garbled.txt
} -returnCodes error -match glob \
    -result "*/noise_garbled/noise.txt has a line that is not a noise value: 'sid_0_10 4.22984E-16'"

test characterise-read-7 {an empty noise value fails} -body {
    collect_case noise_empty characterise_sweep.txt characterise_noise_empty.txt
} -returnCodes error -match glob \
    -result "*/noise_empty/noise.txt gives '' for sid_0_10, which is not a finite number"

test characterise-read-8 {a noise value given twice fails} -body {
    collect_case noise_twice characterise_sweep.txt characterise_noise_twice.txt
} -returnCodes error -match glob -result "*/noise_twice/noise.txt gives sid_0_10 twice"

test characterise-read-9 {a missing noise row fails} -body {
    collect_case noise_missing characterise_sweep.txt characterise_noise_missing.txt
} -returnCodes error -match glob -result "*/noise_missing/noise.txt lacks sid_0_15"

test characterise-run-1 {a run that ends well but leaves a garbled sweep fails naming its folder} -body {
    lindex [failed_run garbled [stand_in characterise_garbled] sg13_hv_nmos -vds 0.1 -vsb 3.2] 0
} -match glob -result "run in */build/tests/characterise/garbled/run/sg13_hv_nmos-tt-l0.45-finger2 gave no table\
    rows and no table was written: */sweep-0.txt has a row of 2 numbers: *"

test characterise-run-2 {a run that leaves a garbled sweep leaves no table, not even an earlier one} -body {
    lindex [failed_run garbled [stand_in characterise_garbled] sg13_hv_nmos -vds 0.1 -vsb 3.2] 1
} -result {}

test characterise-run-3 {a run that exits non-zero fails naming its folder} -body {
    lindex [failed_run failing [stand_in characterise_failing] sg13_hv_nmos] 0
} -match glob -result "1 of 1 characterisation runs failed and no table was written, first: ngspice exited\
    with status 4 (*), see */build/tests/characterise/failing/run/sg13_hv_nmos-tt-l0.45-finger2/output.log"

test characterise-run-4 {a run that exits non-zero leaves no table} -body {
    lindex [failed_run failing [stand_in characterise_failing] sg13_hv_nmos] 1
} -result {}

# a device the kit lacks is the surest way to a real ngspice error
test characterise-run-5 {a real ngspice error fails naming the run folder} -setup {
    dict set luzag::characterise::devices nodevice {polarity 1 lmin 0.45}
} -body {
    lindex [failed_run real_error $env(PATH) nodevice] 0
} -cleanup {
    dict unset luzag::characterise::devices nodevice
} -match glob -result "1 of 1 characterisation runs failed and no table was written, first: ngspice exited\
    with status 1 (Error: unknown subckt*), see */build/tests/characterise/real_error/run/nodevice-tt-l0.45-finger2/output.log"

test characterise-run-6 {a real ngspice error leaves no table} -setup {
    dict set luzag::characterise::devices nodevice {polarity 1 lmin 0.45}
} -body {
    lindex [failed_run real_error $env(PATH) nodevice] 1
} -cleanup {
    dict unset luzag::characterise::devices nodevice
} -result {}

test characterise-worst-1 {the least of unequal values is found whichever order they come in} -body {
    list [luzag::characterise::worst {tt 1.2e-3 ss_hot 0.8e-3} least] \
        [luzag::characterise::worst {ss_hot 0.8e-3 tt 1.2e-3} least]
} -result {{ss_hot 0.8e-3} {ss_hot 0.8e-3}}

test characterise-worst-2 {the greatest of unequal values is found whichever order they come in} -body {
    list [luzag::characterise::worst {tt 1.1 ff_cold 1.7} greatest] \
        [luzag::characterise::worst {ff_cold 1.7 tt 1.1} greatest]
} -result {{ff_cold 1.7} {ff_cold 1.7}}

test characterise-worst-3 {a tie for least goes to the first corner of the specification} -body {
    list [luzag::characterise::worst {fs 2.5 ss_hot 2.5 sf 2.5} least] \
        [luzag::characterise::worst {ss_hot 2.5 sf 2.5 fs 2.5} least]
} -result {{ss_hot 2.5} {ss_hot 2.5}}

test characterise-worst-4 {a tie for greatest goes to the first corner of the specification} -body {
    list [luzag::characterise::worst {fs 2.5 ff_cold 2.5 sf 2.5} greatest] \
        [luzag::characterise::worst {ff_cold 2.5 sf 2.5 fs 2.5} greatest]
} -result {{ff_cold 2.5} {ff_cold 2.5}}

test characterise-worst-5 {an unknown corner fails} -body {
    luzag::characterise::worst {tt 1.0 slow 0.5} least
} -returnCodes error -result "unknown corner 'slow' among the values"

test characterise-worst-6 {a value that is not a number fails} -body {
    luzag::characterise::worst {tt 1.0 ss_hot n/a} greatest
} -returnCodes error -result "value 'n/a' at ss_hot is not a number"

test characterise-worst-7 {no values fail} -body {
    luzag::characterise::worst {} least
} -returnCodes error -result "no values to pick the worst corner from"

# Tcl reads NaN as a double, and a NaN compares false both ways
test characterise-worst-8 {a NaN is not a number} -body {
    luzag::characterise::worst {tt NaN ss_hot 1.0} least
} -returnCodes error -result "value 'NaN' at tt is not a number"

test characterise-worst-9 {worst.tsv does not depend on the order the corners are named in} -body {
    expr {[read_bytes [file join [order_run tt_first {tt ss_hot}] worst.tsv]]
        eq [read_bytes [file join [order_run ss_hot_first {ss_hot tt}] worst.tsv]]}
} -result 1

test characterise-worst-10 {the corner tables do not depend on the order the corners are named in} -body {
    lmap corner {tt ss_hot} {
        expr {[read_bytes [file join [order_run tt_first {tt ss_hot}] $corner.tsv]]
            eq [read_bytes [file join [order_run ss_hot_first {ss_hot tt}] $corner.tsv]]}
    }
} -result {1 1}

proc worst_rows {corner vgs g1 nef} {
    return [list [dict create l_um 0.45 vgs_v $vgs vds_v 1 vsb_v 0 g1_s $g1 nef $nef]]
}

test characterise-worst-11 {a bias point missing from one corner is left out of worst.tsv} -body {
    set path [file join $scratch worst_partial.tsv]
    luzag::characterise::write_worst $path [dict create \
        tt [concat [worst_rows tt 0.025 1e-9 3.0] [worst_rows tt 0.050 2e-9 2.0]] \
        ss_hot [worst_rows ss_hot 0.050 1e-9 2.5]]
    lrange [split [string trim [read_bytes $path]] \n] 1 end
} -result [list [join {0.45 0.050 1 0 1e-9 ss_hot 2.5 ss_hot} \t]]

test characterise-worst-12 {corners with no bias point in common fail} -body {
    luzag::characterise::write_worst [file join $scratch worst_none.tsv] [dict create \
        tt [worst_rows tt 0.025 1e-9 3.0] ss_hot [worst_rows ss_hot 0.050 1e-9 2.5]]
} -returnCodes error -result "no bias point is in every corner's table"

test characterise-table-1 {a table starts with its header row} -body {
    reduced grid -lengths {0.45 1.0} -vsb {0 0.8}
    lindex [split [read_bytes [file join $scratch grid sg13_hv_nmos finger_2um tt.tsv]] \n] 0
} -result [join {l_um vgs_v vds_v vsb_v id_a g1_s g2_a_v2 g3_a_v3 gds_s cgg_f cgd_f cdg_f cjd_f sid_a2_hz nef} \t]

# VGS steps by 5 mV to 3.3 V less VSB, 660 steps at VSB 0 and 500 at 0.8 V. A row falls on every fifth
# step that has two steps above it, so 131 rows at VSB 0 and 99 at 0.8 V, for each of the two lengths.
test characterise-table-2 {a table holds a row for every fifth VGS step of the reduced grid} -body {
    set lines [split [string trim [read_bytes [file join $scratch grid sg13_hv_nmos finger_2um tt.tsv]]] \n]
    expr {[llength $lines] - 1}
} -result [expr {2 * (131 + 99)}]

proc widths_run {} {
    if {"widths" ni $::ordered} {
        reduced widths -fingers {2 1e1} -corners {tt ss_hot}
        lappend ::ordered widths
    }
    return [file join $::scratch widths]
}

# a copy of the two-width run with one table changed by script, which gets the path of that table
proc changed_tables {name width script} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join [widths_run] sg13_hv_nmos] [file join $folder sg13_hv_nmos]
    apply [list path $script] [luzag::characterise::table_path $folder sg13_hv_nmos tt $width]
    return $folder
}

test characterise-finger-1 {every run simulates one finger of its width} -body {
    widths_run
    lmap width {2 10} {
        device_line [read_bytes [file join $scratch widths run sg13_hv_nmos-tt-l0.45-finger$width deck.sp]]
    }
} -result {{x1 drain gate 0 bulk sg13_hv_nmos w=2u l=0.45u ng=1} {x1 drain gate 0 bulk sg13_hv_nmos w=10u l=0.45u ng=1}}

test characterise-finger-2 {a run writes the corner tables and worst.tsv of each finger width} -body {
    lsort [lmap path [glob -directory [file join [widths_run] sg13_hv_nmos] */*.tsv] {
        file join {*}[lrange [file split $path] end-1 end]
    }]
} -result {finger_10um/ss_hot.tsv finger_10um/tt.tsv finger_10um/worst.tsv finger_2um/ss_hot.tsv finger_2um/tt.tsv finger_2um/worst.tsv}

# one finger of 10 um carries between one and five times the current of one 2 um finger
test characterise-finger-3 {the tables read through table_path hold each finger's own current} -body {
    set currents [lmap width {2 10} {
        set rows [luzag::characterise::read_table \
            [luzag::characterise::table_path [widths_run] sg13_hv_nmos tt $width]]
        dict get [luzag::characterise::lookup $rows 0.45 1.0 1.0 0] id_a
    }]
    set ratio [expr {[lindex $currents 1] / [lindex $currents 0]}]
    expr {$ratio > 1 && $ratio < 5 ? 1 : "ratio $ratio of $currents"}
} -result 1

test characterise-finger-4 {the table of a characterised finger width that was not run is missing} -body {
    luzag::characterise::read_table [luzag::characterise::table_path [widths_run] sg13_hv_nmos tt 5]
} -returnCodes error -match glob -result "table */widths/sg13_hv_nmos/finger_5um/tt.tsv is missing"

test characterise-finger-5 {the removed table of one finger width is missing} -body {
    set folder [changed_tables removed_width 10 {file delete $path}]
    luzag::characterise::read_table [luzag::characterise::table_path $folder sg13_hv_nmos tt 10]
} -returnCodes error -match glob -result "table */removed_width/sg13_hv_nmos/finger_10um/tt.tsv is missing"

test characterise-finger-6 {the table of the other finger width still reads} -body {
    set folder [changed_tables removed_width 10 {file delete $path}]
    llength [luzag::characterise::read_table [luzag::characterise::table_path $folder sg13_hv_nmos tt 2]]
} -result 131

test characterise-finger-7 {a table of one finger width cut short in its last row fails} -body {
    set folder [changed_tables cut_width 10 {
        set lines [split [string trimright [read_bytes $path] \n] \n]
        set last [join [lrange [split [lindex $lines end] \t] 0 5] \t]
        fileutil::writeFile $path [join [lreplace $lines end end $last] \n]
    }]
    luzag::characterise::read_table [luzag::characterise::table_path $folder sg13_hv_nmos tt 1e1]
} -returnCodes error -match glob -result "table */cut_width/sg13_hv_nmos/finger_10um/tt.tsv has a row of 6 fields: '*'"

test characterise-finger-8 {a table of one finger width with a garbled value fails} -body {
    set folder [changed_tables garbled_width 2 {
        set lines [split [read_bytes $path] \n]
        set row [split [lindex $lines 5] \t]
        lset row 5 1.2.3e-4
        fileutil::writeFile $path [join [lreplace $lines 5 5 [join $row \t]] \n]
    }]
    luzag::characterise::read_table [luzag::characterise::table_path $folder sg13_hv_nmos tt 2]
} -returnCodes error -match glob \
    -result "table */garbled_width/sg13_hv_nmos/finger_2um/tt.tsv has '1.2.3e-4', which is not a finite number"

test characterise-finger-9 {a table of one finger width with a garbled header fails} -body {
    set folder [changed_tables header_width 2 {
        set text [read_bytes $path]
        fileutil::writeFile $path [string map {g1_s gm_s} $text]
    }]
    luzag::characterise::read_table [luzag::characterise::table_path $folder sg13_hv_nmos tt 2]
} -returnCodes error -match glob \
    -result "table */header_width/sg13_hv_nmos/finger_2um/tt.tsv has no column g1_s, so it was written by an older luzag characterise and must be written again"

test characterise-finger-10 {a table without the drain junction column fails naming it} -body {
    set folder [changed_tables without_junction 2 {
        set lines [lmap line [split [string trimright [read_bytes $path] \n] \n] {
            join [lreplace [split $line \t] 12 12] \t
        }]
        fileutil::writeFile $path [join $lines \n]\n
    }]
    luzag::characterise::read_table [luzag::characterise::table_path $folder sg13_hv_nmos tt 2]
} -returnCodes error -match glob \
    -result "table */without_junction/sg13_hv_nmos/finger_2um/tt.tsv has no column cjd_f, *"

test characterise-finger-11 {a table with its columns in another order fails} -body {
    set folder [changed_tables swapped_columns 2 {
        set text [read_bytes $path]
        fileutil::writeFile $path [string map {cgd_f cdg_f cdg_f cgd_f} $text]
    }]
    luzag::characterise::read_table [luzag::characterise::table_path $folder sg13_hv_nmos tt 2]
} -returnCodes error -match glob \
    -result "table */swapped_columns/sg13_hv_nmos/finger_2um/tt.tsv does not start with the header l_um vgs_v *"

test characterise-plot-1 {gnuplot missing from PATH is an error} -setup {
    file mkdir [file join $scratch empty]
} -body {
    with_env PATH [file join $scratch empty] {
        luzag::plot::characterise [file join $scratch no_gnuplot] sg13_hv_nmos 2
    }
} -returnCodes error -result "gnuplot is not on PATH, so the characterisation plots cannot be drawn"

test characterise-plot-3 {a failed run leaves no plots of an earlier run} -setup {
    reduced stale_plots -plots 1
} -body {
    with_env PATH [stand_in characterise_failing] {catch {reduced stale_plots -plots 1}}
    file exists [file join $scratch stale_plots plots]
} -result 0

test characterise-plot-2 {a reduced tt run draws both plots of each finger width} -body {
    reduced plots -plots 1 -fingers {2 10}
    lmap plot {finger_2um-g finger_2um-nef finger_10um-g finger_10um-nef} {
        file size [file join $scratch plots plots sg13_hv_nmos-$plot.svg]
    }
} -match glob -result {[1-9]* [1-9]* [1-9]* [1-9]*}

cleanupTests
