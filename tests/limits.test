package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib luzag ngspice.tcl]
source [file join $root lib luzag limits.tcl]
set cases [file join $root tests cases]
set vga [file join $root signoff vga.limits.toml]

# figures of the benches to the quantity names of luzag size
set figures {
    gain.max_gain_db max_gain_db
    gain.min_gain_db min_gain_db
    bw.bw_mhz bw_mhz
    hd.hd3_dbc hd3_dbc
    noise.vn_max_nv vn_max_nv
    op.idd_max_ma idd_max_ma
}

proc case {name} {
    return [luzag::limits::read [file join $::cases limits_$name.toml]]
}

test limits-read-1 {the vga file has five corners in file order, res and cap typ where it names none} -body {
    set corners [dict get [luzag::limits::read $vga] corners]
    list [dict keys $corners] [dict get $corners ss_hot] [dict get $corners sf]
} -result {{tt ss_hot ff_cold sf fs} {process ss vdd 3.3 temp 85 res wcs cap wcs} {process sf vdd 3.3 temp 27 res typ cap typ}}

test limits-read-2 {the vga file has nine rows, three of them stretch rows} -body {
    set limits [luzag::limits::read $vga]
    list [dict keys [dict get $limits rows]] [luzag::limits::stretch $limits] [dict get $limits kind] [dict get $limits kit]
} -result {{max_gain min_gain bandwidth hd3 noise supply_current db_linear hd2_mismatch area} {db_linear hd2_mismatch area} analog ihp-sg13g2}

test limits-read-3 {a row splits its figure at the dot and keeps its samples and statistic} -body {
    dict get [luzag::limits::read $vga] rows hd2_mismatch
} -result {figure hd.hd2_pct bench hd quantity hd2_pct sense max limit 0.3162 unit % stretch 1 samples 30 statistic 3sigma}

test limits-binding-1 {the six binding rows of the vga file map onto the quantities of luzag size} -body {
    luzag::limits::binding [luzag::limits::read $vga] $figures
} -result {max_gain_db {row max_gain sense min limit 12 unit dB} min_gain_db {row min_gain sense max limit -3 unit dB} bw_mhz {row bandwidth sense min limit 250 unit MHz} hd3_dbc {row hd3 sense max limit -40 unit dBc} vn_max_nv {row noise sense max limit 8 unit nV/rtHz} idd_max_ma {row supply_current sense max limit 5 unit mA}}

test limits-binding-2 {a binding row on a figure not predicted is an error naming the figure} -body {
    luzag::limits::binding [case unknown_figure] $figures
} -returnCodes error -match glob -result {row peak_gain names figure gain.peak_gain_db, which is not one of the figures predicted (gain.max_gain_db, *)}

test limits-binding-3 {a stretch row on a figure not predicted binds nothing} -body {
    list [luzag::limits::binding [case stretch_unknown] $figures] [luzag::limits::stretch [case stretch_unknown]]
} -result {{max_gain_db {row max_gain sense min limit 12 unit dB}} peak_gain}

test limits-binding-4 {two binding rows on one figure are an error} -body {
    set rows [dict get [luzag::limits::read $vga] rows]
    dict set rows gain_again [dict get $rows max_gain]
    luzag::limits::binding [dict create rows $rows] $figures
} -returnCodes error -result {rows max_gain and gain_again both name figure gain.max_gain_db}

test limits-corners-1 {the corners of the vga file are luzag's own} -body {
    luzag::limits::check_corners [luzag::limits::read $vga]
} -result {tt ss_hot ff_cold sf fs}

test limits-corners-2 {a corner that luzag does not characterise is an error} -body {
    luzag::limits::check_corners [case unknown_corner]
} -returnCodes error -match glob -result {corner tt_hot is not one that luzag characterises: *}

test limits-corners-3 {a corner at another temperature than luzag's of its name is an error} -body {
    luzag::limits::check_corners [case hot_tt]
} -returnCodes error -result {corner tt has temp 85, where luzag characterises tt at temp 27}

test limits-corners-4 {limits for another kit are an error} -body {
    luzag::limits::check_corners [dict replace [luzag::limits::read $vga] kit nokit]
} -returnCodes error -result {the limits are for kit nokit, and luzag characterises ihp-sg13g2 only}

test limits-missing-1 {a missing file is an error} -body {
    case absent
} -returnCodes error -match glob -result {limits file */limits_absent.toml is missing}

test limits-garbled-1 {an unterminated string is an error naming its line} -body {
    case unterminated
} -returnCodes error -match glob -result {*limits_unterminated.toml line 15: the string * is not closed}

test limits-garbled-2 {a line that is no key = value is an error naming it} -body {
    case garbled
} -returnCodes error -match glob -result {*limits_garbled.toml line 15: 'cell vga' is neither *}

test limits-garbled-3 {a key given twice in one table is an error} -body {
    case duplicate_key
} -returnCodes error -match glob -result {*limits_duplicate_key.toml line 15: key min is given twice *}

test limits-garbled-4 {a table of another kind is an error} -body {
    case other_table
} -returnCodes error -match glob -result {*limits_other_table.toml line 10: '\[\[bench\]\]' is not *}

test limits-garbled-5 {a key outside a table other than kind and kit is an error} -body {
    case outside_key
} -returnCodes error -match glob -result {*limits_outside_key.toml line 3: key unit is outside a table*}

test limits-sense-1 {a row with neither min nor max is an error} -body {
    case no_sense
} -returnCodes error -match glob -result {*limits_no_sense.toml line 10: spec max_gain has neither min nor max}

test limits-sense-2 {a row with both min and max is an error} -body {
    case both_senses
} -returnCodes error -match glob -result {*limits_both_senses.toml line 10: spec max_gain has both min and max*}

test limits-number-1 {a limit in quotes is not a number} -body {
    case text_limit
} -returnCodes error -match glob -result {*limits_text_limit.toml line 13: min is "12", which is not a number}

test limits-number-2 {a limit with an exponent that holds a 0 reads as that number} -body {
    set limit [dict get [case exponent] rows leakage limit]
    list $limit [expr {$limit == 2.5e-10}]
} -result {2.5e-10 1}

test limits-garbled-6 {a closed string followed by one stray character is an error naming it} -body {
    case stray_character
} -returnCodes error -match glob -result {*limits_stray_character.toml line 16: 'x' follows the string}

test limits-other-1 {the other gain block binds its own two gain rows} -body {
    set bound [luzag::limits::binding [case other_gain] $figures]
    list [dict get $bound max_gain_db] [dict get $bound min_gain_db] [dict size $bound]
} -result {{row max_gain sense min limit 9 unit dB} {row min_gain sense max limit -6 unit dB} 6}

test limits-other-2 {the other gain block has two of luzag's corners and no stretch row} -body {
    set limits [case other_gain]
    list [luzag::limits::check_corners $limits] [luzag::limits::stretch $limits]
} -result {{tt ss_hot} {}}

cleanupTests
