package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice pool model draw compare size mismatch} {
    source [file join $root lib luzag $step.tcl]
}
set cases [file join $root tests cases]
set scratch [file join $root build tests hd2offset]
file delete -force $scratch
source [file join $root tests harness.tcl]

set schematic [file join $root cells vga.spice]

# the hd bench with a DC differential offset under the tone
proc offset_deck {deck volts} {
    set count [regexp -all {sin\(0 \{amp\}} $deck]
    if {$count != 1} {
        error "the hd deck holds $count tones 'sin(0 {amp}' where one was expected"
    }
    regsub {sin\(0 \{amp\}} $deck "sin($volts {amp}" deck
    return $deck
}

proc offset_hd {volts} {
    set deck [offset_deck [bench_deck hd $::schematic] $volts]
    set folder [file join $::scratch offset_[string map {- minus} $volts]]
    return [luzag::ngspice::run ihp-sg13g2 $folder $deck {hd2_pct hd3_dbc in_vpp_mv}]
}

# An odd transfer g1 v + g3 v^3 shifted by an input offset vos gives HD2 = 6 HD3 vos / A at input peak A,
# since the shift turns the cubic term into a square term 3 g3 vos v^2.
proc hand_hd2_pct {values volts} {
    set hd3 [expr {10 ** ([dict get $values hd3_dbc] / 20.0)}]
    set peak [expr {[dict get $values in_vpp_mv] / 2000.0}]
    expr {100 * 6 * $hd3 * abs($volts) / $peak}
}

foreach volts {0.002 -0.002} {
    test hd2offset-slope-$volts "HD2 of a $volts V input offset against 6 HD3 vos / A" -body {
        set values [offset_hd $volts]
        set ratio [expr {[dict get $values hd2_pct] / [hand_hd2_pct $values $volts]}]
        expr {abs($ratio - 1) < 0.1 ? "within" : "ratio $ratio"}
    } -result within
}

test hd2offset-tone {a deck without the tone is refused} -body {
    offset_deck [string map {"sin(0 {amp}" "sin(0.1 {amp}"} [bench_deck hd $::schematic]] 0.001
} -returnCodes error -result "the hd deck holds 0 tones 'sin(0 {amp}' where one was expected"

# mean plus three sigma of a list
proc upper {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {$mean + 3 * sqrt($sum / ($count - 1))}
}

test hd2offset-upper {mean plus three sigma of a known list} -body {
    format %.4f [upper {1 2 3 4}]
} -result 6.3730

# HD2 under mismatch beside the HD2 that each sample's offset would give on its own
test hd2offset-samples {every seed yields an offset and an HD2, and both statistics are printed} -body {
    set seeds {}
    for {set seed 1} {$seed <= 30} {incr seed} {
        lappend seeds $seed
    }
    set offsets [luzag::mismatch::run ihp-sg13g2 offset $::schematic [file join $::scratch offset] 2 $seeds]
    set distortion [luzag::mismatch::run ihp-sg13g2 hd $::schematic [file join $::scratch hd] 2 $seeds]
    set slope [expr {[dict get [offset_hd 0.001] hd2_pct] / 1.0}]

    set predicted {}
    set simulated {}
    set volts {}
    foreach seed $seeds {
        set offset [dict get $offsets $seed offset_max_gain_mv]
        lappend volts $offset
        lappend predicted [expr {$slope * abs($offset)}]
        lappend simulated [dict get $distortion $seed hd2_pct]
    }
    set negated {}
    foreach offset $volts {
        lappend negated [expr {-$offset}]
    }
    set bound [expr {max([upper $volts], [upper $negated])}]
    puts "hd2 per mV of input offset: [format %.5f $slope] %"
    puts "offset at maximum gain, the larger of mean plus and minus three sigma: [format %.3f $bound] mV"
    puts "hd2 from that offset: [format %.4f [expr {$slope * $bound}]] %"
    puts "hd2 from each sample's offset, mean plus three sigma: [format %.4f [upper $predicted]] %"
    puts "hd2 of the hd bench under the same seeds, mean plus three sigma: [format %.4f [upper $simulated]] %"
    list [llength $predicted] [llength $simulated]
} -result {30 30}

cleanupTests
