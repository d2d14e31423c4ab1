package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice options characterise tables} {
    source [file join $root lib luzag $step.tcl]
}
set cases [file join $root tests cases]
source [file join $cases tables_hint.tcl]
set generated [file join $root build tests tables]
file delete -force $generated
file mkdir $generated
case_hint_tables $generated

# a case file from either folder
proc case_path {name} {
    set path [file join $::generated $name]
    return [expr {[file exists $path] ? $path : [file join $::cases $name]}]
}

# a case file indexed as the table of nmos in 2 um fingers at tt, named by its path
proc indexed {name} {
    set path [case_path $name]
    luzag::tables::index [list $path tt nmos 2] [luzag::characterise::read_table $path]
    return [list $path tt]
}

# the row each hint step starts from in the group at the lowest VDS and VSB of one length
proc hint {tables length} {
    lrange $luzag::tables::hints([join $tables ,],nmos,2,$length,0,0) 1 end
}

# the log of the current of each row of one group of a case file, in the order of VGS
proc levels {name length vds vsb} {
    set rows [luzag::characterise::read_table [case_path $name]]
    set answer {}
    foreach row [lsort -real -index 1 [lmap row $rows {list [dict get $row l_um] [dict get $row vgs_v] $row}]] {
        lassign $row l vgs row
        if {$l == $length && [dict get $row vds_v] == $vds && [dict get $row vsb_v] == $vsb} {
            lappend answer [expr {log([dict get $row id_a])}]
        }
    }
    return $answer
}

test tables-rows-1 {a group of exactly two rows across the threshold current is read, also after a falling leakage row} -body {
    set tables [indexed tables_two_rows.tsv]
    lassign [luzag::tables::device $tables nmos 2 0.45 1 4e-7 0.5 0.2] vgs g1 gds sid cgg g2 g3 vt
    list [format %.4f $vgs] [format %.4g $g1] [format %.4f $vt]
} -result {0.5250 8e-06 0.5288}

test tables-rows-2 {a group of one row is refused, also when a fall of the current leaves one} -body {
    lmap name {tables_one_row.tsv tables_one_row_after_fall.tsv} {
        list [catch {indexed $name} message] $message
    }
} -result [lrepeat 2 {1 {fewer than two rows in the table of nmos in 2 um fingers at tt, L 0.45 um, VDS 1 V, VSB 0.4 V}}]

# Row 1 lies exactly on the first hint step at L 0.45 um, one double above it at 0.5 um and one double
# below it at 0.6 um. The case holds these levels only as long as the first check of the result holds.
test tables-hint-1 {a row exactly on a hint step near the bottom starts that step, a hair above it does not} -body {
    set tables [indexed tables_hint_bottom.tsv]
    set placed [lmap length {0.45 0.5 0.6} {
        lassign [levels tables_hint_bottom.tsv $length 1 0] first second
        expr {$second == $first + 0.1 ? "on" : $second > $first + 0.1 ? "above" : "below"}
    }]
    list $placed [hint $tables 0.45] [hint $tables 0.5] [hint $tables 0.6]
} -result {{on above below} {0 1 1 2 2} {0 0 1 2 2} {0 1 1 2 2}}

# The top row lies exactly on the third hint step at L 2 um and one double below it at 1.8 um.
test tables-hint-2 {the top row exactly on a hint step starts the last step, a hair below it ends a step sooner} -body {
    set tables [indexed tables_hint_top.tsv]
    set placed [lmap {length vds} {2 0.5 1.8 1} {
        set levels [levels tables_hint_top.tsv $length $vds 0]
        set first [lindex $levels 0]
        set top [lindex $levels end]
        expr {$top == $first + 3 * 0.1 && $top == $first + 0.1 + 0.1 + 0.1 ? "on" : $top < $first + 3 * 0.1 ? "below" : "above"}
    }]
    list $placed [hint $tables 2] [hint $tables 1.8]
} -result {{on below} {0 1 2 3} {0 1 2}}

test tables-hint-3 {a read at the current of a top row on a hint step reads that row} -body {
    set tables [indexed tables_hint_top.tsv]
    lassign [luzag::tables::device $tables nmos 2 2 1 1.244029877062043e-7 0.5 0] vgs g1
    list [format %.6f $vgs] [format %.6g [expr {$g1 / 1.244029877062043e-7}]]
} -result {0.450000 20}

# A running sum of 39 hint steps from 10 nA passes the top row by 1.8e-15 in the log of the current, while
# the division a read makes puts that row in the 40th step.
test tables-hint-4 {a read at the top row, where a running sum of the hint steps passes that row, reads it} -body {
    set tables [indexed tables_hint_overshoot.tsv]
    set levels [levels tables_hint_overshoot.tsv 0.45 0.5 0]
    set sum [lindex $levels 0]
    for {set step 0} {$step < 39} {incr step} {
        set sum [expr {$sum + 0.1}]
    }
    set top [lindex $levels end]
    lassign [luzag::tables::device $tables nmos 2 0.45 1 4.940244910553142e-7 0.5 0] vgs
    list [expr {$top < $sum}] [expr {int(($top - [lindex $levels 0]) / 0.1)}] [format %.6f $vgs]
} -result {1 39 0.560000}

# gds per ampere rises fourfold between the upper two rows at VDS 0.5 V and VSB 0, and falls fourfold at
# 1.0 V and 0.4 V. A quarter of the way up in the log of the current is twice as far from one end as the
# other in the log of gds, so ends read the wrong way round are told apart.
test tables-gds-1 {gds a quarter of the way between two rows and at the top row, rising and falling} -body {
    set tables [indexed tables_gds.tsv]
    lmap {current vds vsb} {2e-7 0.5 0 2e-7 1.0 0.4 1.6e-6 0.5 0 1.6e-6 1.0 0.4} {
        format %.4g [lindex [luzag::tables::device $tables nmos 2 0.45 1 $current $vds $vsb] 2]
    }
} -result [list [format %.4g [expr {2e-7 * 0.02 * 4 ** 0.25}]] [format %.4g [expr {2e-7 * 0.08 / 4 ** 0.25}]] \
    [format %.4g [expr {1.6e-6 * 0.08}]] [format %.4g [expr {1.6e-6 * 0.02}]]]

# The capacitance columns are per finger and constant along a group in tables_gds.tsv (cgd 2e-15, cdg 7e-15,
# cjd 1e-15 F), so a device of three fingers reads three times each at the top row.
test tables-capacitance-1 {cgd, cdg and cjd read at the top row's current, just inside the table, times the finger count} -body {
    set tables [indexed tables_gds.tsv]
    lassign [lrange [luzag::tables::device $tables nmos 2 0.45 3 [expr {3 * 1.6e-6}] 0.5 0] 10 12] cgd cdg cjd
    lmap value [list $cgd $cdg $cjd] expected {6e-15 21e-15 3e-15} {expr {abs($value / $expected - 1) < 1e-9}}
} -result {1 1 1}

test tables-capacitance-2 {a current a part in ten thousand past the top row is refused, not read off the capacitance columns} -body {
    set tables [indexed tables_gds.tsv]
    luzag::tables::device $tables nmos 2 0.45 3 [expr {3 * 1.6e-6 * 1.0001}] 0.5 0
} -returnCodes error -match glob -result {a drain current of 4.8e-06 A in 3 fingers lies outside the table's range of nmos in 2 um fingers at L 0.45 um*}

test tables-input-1 {a missing table is an error} -body {
    indexed tables_absent.tsv
} -returnCodes error -match glob -result {table *tables_absent.tsv is missing}

test tables-input-2 {a garbled current is an error} -body {
    indexed tables_garbled.tsv
} -returnCodes error -match glob -result {table *tables_garbled.tsv has '8e-7x', which is not a finite number}

test tables-input-3 {a gds of zero is refused} -body {
    indexed tables_gds_zero.tsv
} -returnCodes error -result {gds is not positive at VGS 0.550 V in the table of nmos in 2 um fingers at tt, L 0.45 um, VDS 1 V, VSB 0 V}

test tables-input-4 {a grid point without rows is refused} -body {
    indexed tables_hole.tsv
} -returnCodes error -result {no rows in the table of nmos in 2 um fingers at tt, L 0.45 um, VDS 1 V, VSB 0.4 V}

cleanupTests
