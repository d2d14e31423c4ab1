package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice pool model draw compare size hdlimit} {
    source [file join $root lib luzag $step.tcl]
}
set cases [file join $root tests cases]
set scratch [file join $root build tests hdlimit]
file delete -force $scratch
set standin [file join $cases hdlimit_standin.spice]
set workers [luzag::pool::workers [luzag::pool::cores]]

# the stand-in's output a v - c v^3 with a = 0.5 + 30e3 ictrl
set cubic 0.8

proc standin_gain {ua} {
    return [expr {0.5 + 30e3 * $ua * 1e-6}]
}

# Driven by A cos, a v - c v^3 gives a fundamental of a A - 3/4 c A^3 and a third harmonic of c A^3 / 4.
# Their ratio r holds where c A^2 (1 + 3 r) = 4 r a.
proc exact_vpp {ua} {
    set a [standin_gain $ua]
    set ratio [expr {10 ** (-40 / 20.0)}]
    set peak [expr {sqrt(4 * $ratio * $a / ($::cubic * (1 + 3 * $ratio)))}]
    return [expr {2 * ($a * $peak - 0.75 * $::cubic * $peak ** 3)}]
}

proc closed_form {ua in_vpp_mv} {
    set a [standin_gain $ua]
    set peak [expr {$in_vpp_mv / 2000.0}]
    set first [expr {$a * $peak - 0.75 * $::cubic * $peak ** 3}]
    set third [expr {$::cubic * $peak ** 3 / 4}]
    return [dict create hd3_dbc [expr {20 * log10($third / $first)}] out_vpp [expr {2 * $first}]]
}

proc standin_run {name points} {
    if {![info exists ::standin_runs($name)]} {
        set ::standin_runs($name) [luzag::hdlimit::run ihp-sg13g2 $::standin [file join $::scratch $name] $::workers $points]
    }
    return $::standin_runs($name)
}

# a case output copied into a run folder of its own
proc case_point {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases $name.out] [file join $folder output.log]
    lassign [luzag::hdlimit::deck ihp-sg13g2 tt $::standin 20e-6] text names
    return [luzag::hdlimit::read_point $folder $names 20]
}

test hdlimit-standin-1 {at both ends of the range the output at -40 dBc is the closed form's within 1 %} -body {
    set result [standin_run forward {0 50 100}]
    lmap ua {0 100} {
        set ratio [expr {[dict get $result $ua out_vpp] / [exact_vpp $ua]}]
        expr {abs($ratio - 1) < 0.01 ? "pass" : "ictrl $ua uA: [dict get $result $ua out_vpp] Vpp against [exact_vpp $ua]"}
    }
} -result {pass pass}

test hdlimit-standin-2 {each point's HD3 and output are the closed form's at its own last input} -body {
    set result [standin_run forward {0 50 100}]
    set answer {}
    dict for {ua values} $result {
        set exact [closed_form $ua [dict get $values in_vpp_mv]]
        lappend answer [expr {abs([dict get $values hd3_dbc] - [dict get $exact hd3_dbc]) < 0.02}] \
            [expr {abs([dict get $values out_vpp] / [dict get $exact out_vpp] - 1) < 0.001}]
    }
    set answer
} -result {1 1 1 1 1 1}

# Driven by A cos, a v - e v^5 gives a fundamental of a A - 5/8 e A^5 and a third harmonic of 5/16 e A^5,
# so HD3 grows as A^4 and a fixed square-law step would swing between the same two inputs.
proc steep_vpp {ua} {
    set a [standin_gain $ua]
    set ratio [expr {10 ** (-40 / 20.0)}]
    set peak [expr {(16 * $ratio * $a / (16.0 * (5 + 10 * $ratio))) ** 0.25}]
    return [expr {2 * ($a * $peak - 0.625 * 16.0 * $peak ** 5)}]
}

test hdlimit-steep-1 {a stand-in whose HD3 grows as the fourth power of the input settles at both ends within 1 % of its closed form} -body {
    set result [luzag::hdlimit::run ihp-sg13g2 [file join $cases hdlimit_steep.spice] [file join $scratch steep] $workers {0 100}]
    lmap ua {0 100} {
        set ratio [expr {[dict get $result $ua out_vpp] / [steep_vpp $ua]}]
        expr {abs($ratio - 1) < 0.01 ? "pass" : "ictrl $ua uA: [dict get $result $ua out_vpp] Vpp against [steep_vpp $ua]"}
    }
} -result {pass pass}

test hdlimit-order-1 {the order of the points changes neither the order of the answer nor any point's figures} -body {
    set forward [standin_run forward {0 50 100}]
    set mixed [standin_run mixed {100 0 50}]
    list [dict keys $mixed] {*}[lmap ua {0 50 100} {expr {[dict get $forward $ua] eq [dict get $mixed $ua]}}]
} -result {{100 0 50} 1 1 1}

test hdlimit-read-1 {a settled output gives its four figures} -body {
    case_point hdlimit_settled
} -result {out_vpp 0.493796 hd3_dbc -39.9913 in_vpp_mv 462.386 steps 2}

test hdlimit-read-2 {a figure that is not a number fails, naming the point} -body {
    case_point hdlimit_garbled
} -returnCodes error -match glob \
    -result "ictrl 20 uA: ngspice gave '0.49o796' for hdlimit_out_vpp in */hdlimit_garbled, which is not a finite number"

test hdlimit-read-3 {a missing figure fails, naming the point} -body {
    case_point hdlimit_missing
} -returnCodes error -match glob \
    -result "ictrl 20 uA: output of the run in */hdlimit_missing lacks 1 expected values, first hdlimit_out_vpp"

test hdlimit-read-4 {a last HD3 of -38 dBc fails as unsettled, never a figure} -body {
    case_point hdlimit_unsettled
} -returnCodes error -match glob \
    -result "ictrl 20 uA did not settle: HD3 is -38.0 dBc after 6 transients, not within 0.2 dB of -40.0 dBc (see */hdlimit_unsettled)"

test hdlimit-run-1 {runs that fail raise an error naming each point} -body {
    luzag::hdlimit::run ihp-sg13g2 [file join $scratch absent.spice] [file join $scratch absent] $workers {0 100}
} -returnCodes error -match glob -result "ictrl 0 uA: *\nictrl 100 uA: *"

test hdlimit-run-2 {a point given twice is refused before any run} -body {
    luzag::hdlimit::run ihp-sg13g2 $standin [file join $scratch twice] $workers {0 50 0}
} -returnCodes error -result {control point 0 uA comes twice}

test hdlimit-deck-1 {the deck carries the control current in amperes and the corner's sections} -body {
    lassign [luzag::hdlimit::deck ihp-sg13g2 ss_hot $standin 20e-6] text names
    set lines [split $text \n]
    list [lsearch -inline -glob $lines ".param *"] [lsearch -inline -glob $lines ".temp *"] $names
} -result {{.param vdd=3.3 ictl=2e-05 amp=0} {.temp 85} {hdlimit_hd3_dbc hdlimit_out_vpp hdlimit_in_vpp_mv hdlimit_steps}}

test hdlimit-deck-2 {a control current given in uA is refused} -body {
    luzag::hdlimit::deck ihp-sg13g2 tt $standin 20
} -returnCodes error -result {control current '20' is not a number of amperes from 0 to 1 mA}

test hdlimit-deck-3 {a kit that luzag does not support is refused} -body {
    luzag::hdlimit::deck nokit tt $standin 0
} -returnCodes error -result {kit 'nokit' is not supported (luzag runs on ihp-sg13g2 only)}

test hdlimit-table-1 {the table has one line a point in the answer's order} -body {
    luzag::hdlimit::table [dict create 100 {out_vpp 1.07403 hd3_dbc -40.0322 in_vpp_mv 227.35 steps 3} \
        0 {out_vpp 0.0257689 hd3_dbc -39.9228 in_vpp_mv 56.4292 steps 4}]
} -result [list "ictrl   100 uA  output 1.0740 Vpp  HD3 -40.03 dBc  input 227.35 mVpp  3 transients" \
    "ictrl     0 uA  output 0.0258 Vpp  HD3 -39.92 dBc  input 56.43 mVpp  4 transients"]

test hdlimit-cell-1 {on the first cut both ends settle and the output at -40 dBc rises with ictrl} -body {
    set result [luzag::hdlimit::run ihp-sg13g2 [file join $root cells vga.spice] [file join $scratch cell] $workers {0 100}]
    puts [join [luzag::hdlimit::table $result] \n]
    expr {[dict get $result 100 out_vpp] > [dict get $result 0 out_vpp]}
} -result 1

cleanupTests
