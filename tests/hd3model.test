package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice options characterise tables cancel model} {
    source [file join $root lib luzag $step.tcl]
}

# HD3 = |c3 / c1| A^2 / 4 with A the output peak of 0.25 V over the cascade's gain
test hd3model-output-1 {the input peak of the hd row follows the cascade's gain, not the first term of its series} -body {
    lmap gain {1.6 2.0} {
        set hd3 [luzag::size::output_hd3 [dict create series {2.0 0.0 -0.8} gain $gain]]
        set hand [expr {0.4 * (0.25 / $gain) ** 2 / 4}]
        expr {abs($hd3 / $hand - 1) < 1e-12 ? [format %.2f [expr {20 * log10($hd3)}]] : "$hd3 against $hand"}
    }
} -result {-52.25 -56.12}

test hd3model-output-2 {a series of two terms, a garbled coefficient and a gain of none are refused} -body {
    lmap point [list {series {2.0 -0.8} gain 1.6} {series {2.0 0.0 x} gain 1.6} {series {2.0 0.0 -0.8} gain 0}] {
        list [catch {luzag::size::output_hd3 $point} message] $message
    }
} -result {{1 {the cascade's series '2.0 -0.8' is not three coefficients}} {1 {the cascade's series '2.0 0.0 x' or gain '1.6' holds 'x', which is not a number}} {1 {a cascade of no gain has no input for the hd row}}}

cleanupTests
