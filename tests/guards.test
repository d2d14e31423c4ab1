package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice options limits model draw size} {
    source [file join $root lib luzag $step.tcl]
}
set cases [file join $root tests cases]
set vga [file join $root signoff vga.limits.toml]

proc held {guards} {
    luzag::size::use_limits $::vga $guards
    return [dict map {quantity row} [luzag::size::binding_rows] {
        list [dict get $row guard] [dict get $row guard_unit] [format %.4f [dict get $row guarded]]
    }]
}

test guards-committed-1 {the committed guards file holds six guards from luzag predict, each row held inside its limit by it and the minimum gain by no less than 0.5 dB} -body {
    held [file join $root lib luzag guards.tsv]
} -result {max_gain_db {1.0134 dB 13.0134} min_gain_db {0.5 dB -3.5000} bw_mhz {9.6258 % 274.0645} hd3_dbc {14.7012 dB -54.7012}\
    vn_max_nv {7.6423 % 7.4320} idd_max_ma {0.4972 % 4.9753}}

test guards-committed-2 {the second attempt's guards, which tests/size.test holds its cases to, read as before} -body {
    held [file join $cases guards_second_attempt.tsv]
} -result {max_gain_db {1.02 dB 13.0200} min_gain_db {0.5 dB -3.5000} bw_mhz {0.0 % 250.0000} hd3_dbc {2.37 dB -42.3700}\
    vn_max_nv {3.7 % 7.7146} idd_max_ma {0.0 % 5.0000}}

test guards-read-1 {a set's guards hold each row, a gain end at no less than 0.5 dB and a negative bandwidth guard as a credit} -body {
    held [file join $cases guards_set.tsv]
} -result {max_gain_db {0.5 dB 12.5000} min_gain_db {0.8 dB -3.8000} bw_mhz {-4.0 % 240.0000} hd3_dbc {3.0 dB -43.0000}\
    vn_max_nv {5.0 % 7.6190} idd_max_ma {1.0 % 4.9505}}

test guards-read-2 {a missing guards file is an error naming it} -body {
    luzag::size::read_guards [file join $cases guards_absent.tsv]
} -returnCodes error -match glob -result {guards file *guards_absent.tsv is missing}

test guards-read-3 {a line of too few fields is an error naming the line} -body {
    luzag::size::read_guards [file join $cases guards_garbled_line.tsv]
} -returnCodes error -match glob -result {guards file *guards_garbled_line.tsv line 6 has 6 fields, not 7}

test guards-read-4 {a guard that is not a number is an error naming the line} -body {
    luzag::size::read_guards [file join $cases guards_garbled_value.tsv]
} -returnCodes error -match glob -result {guards file *guards_garbled_value.tsv line 6 has the guard '3.O', which is not a number}

test guards-read-5 {a file without the line that says where its guards come from is refused} -body {
    luzag::size::read_guards [file join $cases guards_no_first_line.tsv]
} -returnCodes error -match glob -result {guards file *guards_no_first_line.tsv does not start with a line '# ...'*}

test guards-read-6 {a row named twice is refused} -body {
    luzag::size::read_guards [file join $cases guards_twice.tsv]
} -returnCodes error -match glob -result {guards file *guards_twice.tsv line 9 names the row bw_mhz a second time}

test guards-limits-1 {a guards file missing a binding row fails, naming the row} -body {
    luzag::size::use_limits $vga [file join $cases guards_missing_row.tsv]
} -returnCodes error -match glob -result {row noise names vn_max_nv, which has no row in the guards file *guards_missing_row.tsv}

test guards-limits-2 {a guard in dB on a row in MHz fails} -body {
    luzag::size::use_limits $vga [file join $cases guards_wrong_unit.tsv]
} -returnCodes error -match glob -result {the guard of bw_mhz in *guards_wrong_unit.tsv is in dB, but row bandwidth is in MHz}

test guards-size-1 {luzag size refuses a missing guards file given with -guards before any run} -body {
    luzag::size::main [list -guards [file join $cases guards_absent.tsv] -out [file join $root build tests guards absent]]
} -returnCodes error -match glob -result {guards file *guards_absent.tsv is missing}

cleanupTests
