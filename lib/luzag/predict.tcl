package require fileutil

namespace eval luzag::predict {
    variable points {0 10 20 30 40 50 60 70 80 90 100}
    variable goal 0.9

    # the ictrl_ua field of a figure taken over the whole control range
    variable whole_range 0-100

    # Each compared quantity with the unit of its error, its tolerance, inclusive, and where it is held. An
    # error in dB is predicted less simulated, one in % is predicted over simulated less 1. A quantity
    # without a tolerance is compared and printed with no goal, and one with a range within is held only
    # where the simulated figure lies inside it, the range of the thesis's comparison for HD3.
    variable quantities {
        gain_db {label gain unit dB tolerance 1.0 held "at every control point and corner"}
        bw_mhz {label bandwidth unit % tolerance 5.0 held "at every corner"}
        vn_max_nv {label noise unit % tolerance 5.0 held "at every corner"}
        idd_max_ma {label supply unit % tolerance -}
        hd3_dbc {label HD3 unit dB tolerance 3.0 held "at maximum gain at tt" within {-70 -30}}
    }

    # the figure that each bench run at every corner gives the tables, and its control point
    variable corner_figures [list bw {bw_mhz 100} noise [list vn_max_nv $whole_range] op [list idd_max_ma $whole_range]]

    # the compared figure of each binding row of luzag size, as quantity and control point
    variable guard_figures [list max_gain_db {gain_db 100} min_gain_db {gain_db 0} bw_mhz {bw_mhz 100} \
        hd3_dbc {hd3_dbc 100} vn_max_nv [list vn_max_nv $whole_range] idd_max_ma [list idd_max_ma $whole_range]]

    # The noise is compared at both ends of the control range, where the model puts the worst point of the
    # noise row, and benches/noise.sp runs at those two of its eleven points, since at all eleven the noise
    # runs alone took more than the whole budget of luzag predict.
    variable noise_points {0 100}

    # the order of the pool, the hd transients first and then the longer runs, so that short ones fill the end
    variable run_order {hd noise gain op bw}

    # the draw gives up after this many draws for each sizing asked for
    variable draws_per_sizing 25

    variable one_stage_share 0.25
    variable lengths {0.45 1.0 2.0}

    # Each range is drawn uniformly. The one-stage input is counted in 10 um fingers and its ratio is the
    # map's k, the input tail being offset + k ictrl and the load tail k (200 uA - ictrl). The second
    # stage's load is a multiple of 20 um times its L, as in the grid of luzag size.
    variable ranges {
        max_gain {6 18}
        min_gain {-6 0}
        input {10 30}
        ratio {8 14}
        output {2.0 2.5}
        g1 {2 4}
        tail1 {0.3e-3 0.6e-3}
        input1 {50 150}
        output1 {1.8 2.0}
        sum2 {2.0e-3 3.0e-3}
        input2 {20 50}
        load2 {1.0 3.0}
        output2 {1.8 2.2}
    }

    # the first cut's loop puts 50 uA into each trim finger at balance
    variable first_cut_balance 50e-6

    variable columns {sizing corner ictrl_ua quantity value note}
    variable report_columns {sizing corner ictrl_ua quantity unit predicted simulated difference status note}
}

# Knuth's MMIX multiplier and increment on 64 bits. The seed is first scrambled by the finaliser of
# SplitMix64, since the states of nearby seeds would otherwise step in line and their first values climb
# by a fixed amount from one seed to the next.
proc luzag::predict::generator {seed} {
    if {![string is entier -strict $seed] || $seed < 0} {
        error "seed '$seed' is not a whole number of at least 0"
    }
    set mask 0xFFFFFFFFFFFFFFFF
    set state [expr {($seed + 0x9E3779B97F4A7C15) & $mask}]
    set state [expr {(($state ^ ($state >> 30)) * 0xBF58476D1CE4E5B9) & $mask}]
    set state [expr {(($state ^ ($state >> 27)) * 0x94D049BB133111EB) & $mask}]
    return [expr {$state ^ ($state >> 31)}]
}

proc luzag::predict::step {state} {
    return [expr {(6364136223846793005 * $state + 1442695040888963407) & 0xFFFFFFFFFFFFFFFF}]
}

# The low bits of a generator of this kind repeat with short periods, so a value takes the upper 53.
proc luzag::predict::uniform {name low high} {
    upvar 1 $name state
    set state [step $state]
    return [expr {$low + ($high - $low) * double($state >> 11) / 9007199254740992.0}]
}

proc luzag::predict::pick {name values} {
    upvar 1 $name state
    set index [expr {min(int([uniform state 0.0 1.0] * [llength $values]), [llength $values] - 1)}]
    return [lindex $values $index]
}

proc luzag::predict::within {name range} {
    upvar 1 $name state
    return [uniform state {*}$range]
}

# one sizing's parameters from the generator whose state is named
proc luzag::predict::draw {name} {
    upvar 1 $name state
    variable ranges
    variable lengths
    variable one_stage_share
    set family [expr {[uniform state 0.0 1.0] < $one_stage_share ? "one" : "two"}]
    set drawn [dict create family $family \
        max_gain [format %.2f [within state [dict get $ranges max_gain]]] \
        min_gain [format %.2f [within state [dict get $ranges min_gain]]]]
    if {$family eq "one"} {
        dict set drawn input [expr {10 * int(round([within state [dict get $ranges input]]))}]
        dict set drawn load_length [pick state $lengths]
        dict set drawn ratio [expr {int(round([within state [dict get $ranges ratio]]))}]
        dict set drawn output [format %.2f [within state [dict get $ranges output]]]
        return $drawn
    }
    set load2_length [pick state $lengths]
    dict set drawn key [list [format %.2f [within state [dict get $ranges g1]]] [pick state {0 1}] \
        [pick state $lengths] $load2_length]
    dict set drawn parameters [dict create \
        tail1 [format %.3g [within state [dict get $ranges tail1]]] \
        input1 [format %.0f [within state [dict get $ranges input1]]] \
        output1 [format %.2f [within state [dict get $ranges output1]]] \
        sum2 [format %.3g [within state [dict get $ranges sum2]]] \
        input2 [format %.0f [within state [dict get $ranges input2]]] \
        load2 [format %.3g [expr {[within state [dict get $ranges load2]] * 20.0 * $load2_length}]] \
        output2 [format %.2f [within state [dict get $ranges output2]]]]
    return $drawn
}

# the parameters of the first count draws from a seed, before any is built or judged
proc luzag::predict::draws {seed count} {
    set state [generator $seed]
    set answer {}
    for {set number 0} {$number < $count} {incr number} {
        lappend answer [draw state]
    }
    return $answer
}

proc luzag::predict::family_text {drawn} {
    if {[dict get $drawn family] eq "one"} {
        return [format "one stage, input %g um, load L %s um, k %d, output %s V" [dict get $drawn input] \
            [dict get $drawn load_length] [dict get $drawn ratio] [dict get $drawn output]]
    }
    lassign [dict get $drawn key] g1 degenerated load1 load2
    return [format "two stage, G1 %s, %s sources, loads L %s and %s um" $g1 \
        [expr {$degenerated ? "rppd" : "plain"}] $load1 $load2]
}

# the one-stage gain in dB less a target at one x with its load width exp(z)
proc luzag::predict::load_miss {stage context x target z} {
    dict set stage load_width [expr {exp($z)}]
    return [expr {[luzag::size::db [dict get [luzag::size::stage $stage $context $x 1] gain]] - $target}]
}

# A one-stage sizing in the first cut's form. The load width is solved at tt for the top of the range and
# drawn in whole fingers, and the offset solved for the bottom at the worst of the corners given, three
# times, since x_max and the sum follow the offset, and the offset once more for the last drawn load.
proc luzag::predict::one_stage {drawn contexts} {
    variable first_cut_balance
    set tt [lindex $contexts 0]
    set ratio [dict get $drawn ratio]
    set steered [expr {$ratio * 200e-6}]
    set fingers [luzag::size::reference_width $tt [dict get $drawn output]]
    set stage [dict create kind variable input_length 0.45 input_width [dict get $drawn input] \
        load_length [dict get $drawn load_length] load_width [dict get $drawn input] sum $steered \
        vicm $luzag::size::input_common_mode vocm [luzag::size::reference_voltage $tt $fingers] degenerated 0 \
        reference_fingers $fingers sense {2 2.0 25e-6}]
    set offset 50e-6
    for {set pass 0} {$pass < 4} {incr pass} {
        set sum [expr {$steered + $offset}]
        dict set stage sum $sum
        set x_max [expr {($offset + $ratio * 100e-6) / $sum}]

        # the load for the top of the range in whole fingers, kept as drawn on the last pass
        if {$pass < 3} {
            set z0 [expr {log([dict get $stage load_width])}]
            if {$pass == 0} {
                # square law, where the table reads of a load many times too wide would leave its grid
                set z0 [expr {log([dict get $stage input_width] * [dict get $stage load_length] / 0.45 \
                    * $x_max / (1 - $x_max) / 10 ** ([dict get $drawn max_gain] / 10.0))}]
            }
            lassign [luzag::size::secant [list luzag::predict::load_miss $stage $tt $x_max [dict get $drawn max_gain]] \
                $z0 [expr {$z0 - 0.3}] [expr {log(2.0)}] [expr {log(2000.0)}] 1e-3] z miss
            if {abs($miss) > 0.05} {
                error "no load width from 2 to 2000 um gives [dict get $drawn max_gain] dB at tt"
            }
            set width [expr {exp($z)}]
            dict set stage load_width [luzag::size::drawn $width [luzag::size::load_finger $width]]
        }

        # the offset for the bottom
        set candidate [dict create name "" family one stages [list $stage] x_min [expr {$offset / $sum}] \
            x_max $x_max map [dict create feed 0.0 reference 200e-6 sum $sum]]
        set x [luzag::size::solve_worst $candidate $contexts [dict get $drawn min_gain] greatest [dict get $candidate x_min]]
        set offset [expr {$steered * $x / (1 - $x)}]
    }
    set sum [expr {$steered + $offset}]
    dict set stage sum $sum
    set split [luzag::size::source_split [expr {$sum / 2}] 0 1]
    dict set stage trim_fingers [luzag::size::fingers [dict get $split trim_current] $first_cut_balance]
    set candidate [dict create name "" family one stages [list $stage] x_min [expr {$offset / $sum}] \
        x_max [expr {($offset + $ratio * 100e-6) / $sum}] map [dict create feed 0.0 reference 200e-6 sum $sum] \
        offset $offset ratio $ratio sources [dict get $split count] first_cut 1]
    return [luzag::size::with_tails $candidate]
}

# A two-stage sizing by luzag size's own build, its map solved for the drawn gain ends at the worst of the
# corners given and drawn, its references drawn at tt and read on its drawn bias, and each loop's trims set to
# what the loop asks of them at both ends at tt.
proc luzag::predict::two_stage {drawn contexts} {
    set tt [lindex $contexts 0]
    set candidate [luzag::size::two_stage $contexts [dict get $drawn key] [dict get $drawn parameters] {0.05 0.5}]
    set x_max [luzag::size::solve_worst $candidate $contexts [dict get $drawn max_gain] least 0.5]
    set x_min [luzag::size::solve_worst $candidate $contexts [dict get $drawn min_gain] greatest 0.05]
    set candidate [luzag::size::drawn_map $candidate $x_min $x_max]
    dict set candidate stages [lmap stage [dict get $candidate stages] {
        dict set stage reference_fingers [luzag::size::reference_width $tt [dict get $stage vocm]]
    }]
    dict set candidate mirrors 1

    # trims at the mean of their authority at both ends
    set authority {}
    foreach ictrl {0 100} {
        set number 0
        foreach result [dict get [point $candidate $tt $ictrl 0] results] {
            dict lappend authority [incr number] [dict get $result authority]
        }
    }
    set number 0
    dict set candidate stages [lmap stage [dict get $candidate stages] {
        set values [dict get $authority [incr number]]
        set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        dict set stage trim_fingers [expr {max(1, int(round([luzag::size::trim_fingers $stage] * $mean)))}]
    }]
    return $candidate
}

proc luzag::predict::build {drawn contexts} {
    if {[dict get $drawn family] eq "one"} {
        return [one_stage $drawn $contexts]
    }
    return [two_stage $drawn $contexts]
}

# The cascade at one control point of a corner. A two-stage sizing is read on its drawn bias. A one-stage
# sizing takes its output common mode from its drawn reference at the corner and its tails at their ratios.
proc luzag::predict::point {candidate context ictrl {light 1}} {
    set x [luzag::size::x_at $candidate $ictrl]
    if {[luzag::size::drawn_bias $candidate]} {
        return [lindex [luzag::size::drawn_cascade $candidate $context [expr {$ictrl * 1e-6}] $x] 0]
    }
    return [luzag::size::cascade [at_corner $candidate $context] $context $x $light]
}

proc luzag::predict::at_corner {candidate context} {
    if {[luzag::size::drawn_bias $candidate]} {
        return $candidate
    }
    dict set candidate stages [lmap stage [dict get $candidate stages] {
        dict set stage vocm [luzag::size::reference_voltage $context [dict get $stage reference_fingers]]
    }]
    return $candidate
}

# VDS less VDSAT of every modelled device at both ends of the range, by end and device
proc luzag::predict::headroom {candidate context} {
    set answer {}
    foreach end {bottom top} ictrl {0 100} {
        dict for {device margin} [dict get [point $candidate $context $ictrl 0] headroom] {
            dict set answer $end:$device $margin
        }
    }
    return $answer
}

# Why a sizing is out of saturation, the device of least headroom, or nothing where every margin is at
# least 0. Ties go to the name first in sort order.
proc luzag::predict::unsaturated {headroom corner} {
    if {[dict size $headroom] == 0} {
        error "no headroom to judge"
    }
    dict for {place margin} $headroom {
        if {![luzag::finite $margin]} {
            error "headroom of $place is '$margin', not a number"
        }
    }
    set places [lsort -real -index 1 [lsort -index 0 [lmap {place margin} $headroom {list $place $margin}]]]
    lassign [lindex $places 0] place least
    if {$least < 0} {
        return "$place is [format %.3f $least] V out of saturation at $corner"
    }
    return ""
}

# The trims of each common-mode loop at both ends of the range, by end and stage, on a sizing with drawn bias
proc luzag::predict::authority {candidate context} {
    set answer {}
    foreach end {bottom top} ictrl {0 100} {
        set number 0
        foreach result [dict get [point $candidate $context $ictrl 0] results] {
            dict set answer $end:stage[incr number] [dict get $result authority]
        }
    }
    return $answer
}

# Why a sizing's loops cannot hold their outputs, the loop furthest outside the share of its balance current
# that luzag size allows its trims, or nothing where every loop is inside. The model reads a trim that
# would carry less than nothing at a microampere, so such a sizing is outside what it describes. Ties go to
# the name first in sort order.
proc luzag::predict::unheld {authority corner} {
    lassign $luzag::size::authority_range low high
    set worst {}
    foreach place [lsort [dict keys $authority]] {
        set value [dict get $authority $place]
        if {![luzag::finite $value]} {
            error "trim share of $place is '$value', not a number"
        }
        set outside [expr {max($low - $value, $value - $high)}]
        if {$outside > 0 && ($worst eq "" || $outside > [lindex $worst 1])} {
            set worst [list $place $outside $value]
        }
    }
    if {$worst eq ""} {
        return ""
    }
    lassign $worst place - value
    return [format "the loop at %s asks its trims for %.2f of their balance current at %s, outside %g to %g" \
        $place $value $corner $low $high]
}

# Sizings from a seed until count are kept, each drawn sizing built and judged at tt alone, so that the
# corners compared do not move it. A draw that cannot be built or is out of saturation is counted and
# passed over, and the next draw takes its place.
proc luzag::predict::sizings {seed count contexts} {
    variable draws_per_sizing
    set state [generator $seed]
    set tt [lindex $contexts 0]
    set kept {}
    set drawn 0
    set unbuilt {}
    set unsaturated {}
    set unheld {}
    while {[llength $kept] < $count && $drawn < $draws_per_sizing * $count} {
        set parameters [draw state]
        incr drawn
        if {[catch {build $parameters [list $tt]} candidate]} {
            lappend unbuilt [list $drawn $candidate]
            continue
        }
        if {[catch {unsaturated [headroom $candidate $tt] tt} reason]} {
            lappend unbuilt [list $drawn "no headroom at tt: $reason"]
            continue
        }
        if {$reason ne ""} {
            lappend unsaturated [list $drawn $reason]
            continue
        }
        if {[luzag::size::drawn_bias $candidate]} {
            set reason [unheld [authority $candidate $tt] tt]
            if {$reason ne ""} {
                lappend unheld [list $drawn $reason]
                continue
            }
        }
        set name [format s%02d [expr {[llength $kept] + 1}]]
        dict set candidate name $name
        dict set candidate drawn $parameters
        dict set candidate draw $drawn
        lappend kept $candidate
    }
    return [dict create kept $kept drawn $drawn unbuilt $unbuilt unsaturated $unsaturated unheld $unheld]
}

# The first cut's sizing file redrawn for a one-stage sizing: the input and load pairs, the map's control
# and load tails at k, the offset device MTI0 as one finger of the width its offset needs, the sources and
# trims for half the sum, and the common-mode reference in 2 um fingers for the output common mode.
proc luzag::predict::write_one_stage {candidate sizes path} {
    set cell [luzag::netlist::read_sizes $sizes]
    set stage [lindex [dict get $candidate stages] 0]
    set ratio [dict get $candidate ratio]
    set load [dict get $stage load_width]
    set finger [luzag::size::load_finger $load]
    set changes [dict create \
        MI1 [list 10 0.45 [luzag::size::fingers [dict get $stage input_width] 10.0]] \
        ML1 [list $finger [dict get $stage load_length] [luzag::size::fingers $load $finger]] \
        MTI0 [list [format %.3g [expr {10.0 * [dict get $candidate offset] / $luzag::size::bias_unit}]] 1 1] \
        MTC [list 10 1 [expr {2 * $ratio}]] \
        MTL [list 10 1 [expr {4 * $ratio}]] \
        MP1 [list 10 1 [dict get $candidate sources]] \
        MPT1 [list 10 1 [dict get $stage trim_fingers]] \
        MV1 [list 2 1 [dict get $stage reference_fingers]]]
    foreach {first second} {MI1 MI2 ML1 ML2 MP1 MP2 MPT1 MPT2 MV1 MV2} {
        dict set changes $second [dict get $changes $first]
    }
    set devices {}
    set found {}
    foreach {name kind drain gate source bulk finger length fingers} [dict get $cell devices] {
        if {[dict exists $changes $name]} {
            lassign [dict get $changes $name] finger length fingers
            lappend found $name
        }
        lappend devices $name $kind $drain $gate $source $bulk $finger $length $fingers
    }
    foreach name [dict keys $changes] {
        if {$name ni $found} {
            error "sizing file $sizes holds no $name, so it is not in the first cut's form"
        }
    }
    set lines [list "# generated by luzag predict from [file tail $sizes]: sizing [dict get $candidate name],\
        [family_text [dict get $candidate drawn]]; edit the generator, not this file" \
        "# name kind drain gate source bulk finger_width length fingers" "" \
        "set vga_ports {[join [dict get $cell ports]]}" "" "set vga_devices \{" {*}[luzag::size::device_rows $devices] "\}"]
    fileutil::writeFile $path [join $lines \n]\n
}

# one table row of a figure, or a row without a value where there is a reason or the figure is no number
proc luzag::predict::figure_row {name corner ictrl quantity value {reason ""}} {
    if {$reason ne ""} {
        return [list $name $corner $ictrl $quantity - $reason]
    }
    if {![luzag::finite $value]} {
        return [list $name $corner $ictrl $quantity - "the figure '$value' is not a number"]
    }
    return [list $name $corner $ictrl $quantity [format %.4f $value] -]
}

# the figures a bench gives the tables, each as quantity, the name the bench prints and control point
proc luzag::predict::bench_figures {bench} {
    variable points
    variable corner_figures
    switch -- $bench {
        gain {
            return [lmap ictrl $points {list gain_db gain_$ictrl $ictrl}]
        }
        hd {
            return {{hd3_dbc hd3_dbc 100}}
        }
    }
    if {![dict exists $corner_figures $bench]} {
        error "bench $bench gives the tables no figure"
    }
    lassign [dict get $corner_figures $bench] quantity ictrl
    return [list [list $quantity $quantity $ictrl]]
}

# The gain at each control point, the bandwidth, the worse noise of both ends of the range and the supply at
# each corner compared, and HD3 at the top of the range at tt, as table rows. A figure the model cannot give is
# a row without a value, with the reason.
proc luzag::predict::predicted_rows {candidate contexts corners} {
    variable points
    variable corner_figures
    variable noise_points
    set name [dict get $candidate name]
    set rows {}
    foreach context $contexts {
        set corner [dict get $context corner]
        set compared [expr {$corner in $corners}]
        if {!$compared && $corner ne "tt"} continue
        set reason ""
        if {[catch {luzag::size::predict [at_corner $candidate $context] $context $noise_points} prediction]} {
            set reason "no prediction: $prediction"
        }
        if {$compared} {
            foreach ictrl $points {
                if {[catch {luzag::size::db [dict get [point $candidate $context $ictrl] gain]} gain]} {
                    lappend rows [figure_row $name $corner $ictrl gain_db - "no prediction: $gain"]
                } else {
                    lappend rows [figure_row $name $corner $ictrl gain_db $gain]
                }
            }
            foreach bench [dict keys $corner_figures] {
                lappend rows [model_row $name $corner $bench $prediction $reason]
            }
        }
        if {$corner eq "tt"} {
            lappend rows [model_row $name tt hd $prediction $reason]
        }
    }
    return $rows
}

# the model's row of the figure a bench gives, from a prediction or with the reason there is none
proc luzag::predict::model_row {name corner bench prediction reason} {
    lassign [lindex [bench_figures $bench] 0] quantity - ictrl
    if {$reason ne ""} {
        return [figure_row $name $corner $ictrl $quantity - $reason]
    }
    return [figure_row $name $corner $ictrl $quantity [dict get $prediction $quantity]]
}

# The gain bench with the gain at each control point printed as gain_N, N in uA. The bench's own loop of
# control points must be the eleven that are predicted.
proc luzag::predict::gain_deck {kit corner netlist} {
    variable points
    lassign [luzag::size::bench_deck $kit gain $corner 3.3 $netlist] deck names
    stepped_line $deck gain
    set printed {}
    set index 0
    foreach ictrl $points {
        lappend printed "let gain_$ictrl = gains\[$index\]" "echo \"gain_$ictrl = \$&gain_$ictrl\""
        lappend names gain_$ictrl
        incr index
    }
    set at [string last "\n.endc" $deck]
    if {$at < 0} {
        error "benches/gain.sp has no .endc to print the gain of each control point before"
    }
    set deck [string range $deck 0 $at][join $printed \n][string range $deck $at end]
    return [list $deck $names]
}

# A bench's control points stepped by alter on the control source with no reset, in place of alterparam
# and a reset at each point. Each analysis solves its own operating point, so the figures stay the same
# (case predict-alter-1) and a run takes about half the time. A bench without that step is an error.
proc luzag::predict::altered {deck bench} {
    set count [regsub -all {\n(\s*)alterparam ictl = \$ic\n\s*reset\n} $deck "\n\\1alter Ictl dc = \$ic\n" deck]
    if {$count == 0} {
        error "benches/$bench.sp does not step ictrl with alterparam and reset"
    }
    return $deck
}

# A bench's loop over the control points, which must step ictrl over the eleven that are predicted
proc luzag::predict::stepped_line {deck bench} {
    variable points
    set line ""
    set stepped {}
    if {[regexp -line {^\s*foreach\s+ic\s+(.*)$} $deck line values]} {
        set stepped [lmap value $values {format %g [expr {$value * 1e6}]}]
    }
    if {$stepped ne $points} {
        error "benches/$bench.sp steps ictrl over '[join $stepped]' uA, not the control points [join $points] uA"
    }
    return $line
}

# The noise bench at the control points of noise_points alone, its worst taken over them. A bench whose
# loop, vector or top point reads otherwise is an error.
proc luzag::predict::noise_ends {deck} {
    variable points
    variable noise_points
    set line [stepped_line $deck noise]
    set count [llength $points]
    set last [expr {[llength $noise_points] - 1}]
    set kept "foreach ic [join [lmap ictrl $noise_points {format %g [expr {$ictrl * 1e-6}]}]]"
    foreach {from to} [list $line $kept "vector($count)" "vector([llength $noise_points])" \
        "density\[[expr {$count - 1}]\]" "density\[$last\]"] {
        if {[string first $from $deck] < 0} {
            error "benches/noise.sp has no '$from' to run at the control points [join $noise_points] uA"
        }
        set deck [string map [list $from $to] $deck]
    }
    return $deck
}

# one bench's deck on a schematic at a corner and the names it prints, the gain and op benches altered
proc luzag::predict::deck {kit bench corner netlist} {
    if {$bench eq "gain"} {
        lassign [gain_deck $kit $corner $netlist] deck names
    } else {
        lassign [luzag::size::bench_deck $kit $bench $corner 3.3 $netlist] deck names
    }
    if {$bench in {gain op}} {
        set deck [altered $deck $bench]
    }
    if {$bench eq "noise"} {
        set deck [noise_ends $deck]
    }
    return [list $deck $names]
}

proc luzag::predict::run_folder {out name bench corner} {
    return [file normalize [file join $out sim $name $bench-$corner]]
}

# the figures of one run, or the reason it gave none
proc luzag::predict::outcome {status folder names} {
    set folder [file normalize $folder]
    if {![dict exists $status $folder]} {
        return [dict create failed "$folder was not run"]
    }
    if {[dict get $status $folder] ne ""} {
        return [dict create failed [dict get $status $folder]]
    }
    if {[catch {luzag::ngspice::read_output $folder $names} values]} {
        return [dict create failed $values]
    }
    return $values
}

# the simulated rows of one sizing from the outcomes of its runs, keyed by bench and corner
proc luzag::predict::simulated_rows {name outcomes} {
    set rows {}
    dict for {run outcome} $outcomes {
        lassign $run bench corner
        foreach figure [bench_figures $bench] {
            lassign $figure quantity printed ictrl
            if {[dict exists $outcome failed]} {
                lappend rows [figure_row $name $corner $ictrl $quantity - [dict get $outcome failed]]
            } elseif {![dict exists $outcome $printed]} {
                lappend rows [figure_row $name $corner $ictrl $quantity - "benches/$bench.sp printed no $printed"]
            } else {
                lappend rows [figure_row $name $corner $ictrl $quantity [dict get $outcome $printed]]
            }
        }
    }
    return $rows
}

proc luzag::predict::write_table {path columns rows} {
    set lines [list [join $columns \t]]
    foreach row $rows {
        lappend lines [join [lmap field $row {string map {\t " " \n " "} $field}] \t]
    }
    fileutil::writeFile $path [join $lines \n]\n
}

# A predicted or simulated table as rows of sizing, corner, ictrl_ua, quantity, value and note. A control
# point is a number or the whole range, a value a number or '-' where there is none, and anything else is
# an error naming the line.
proc luzag::predict::read_table {path} {
    variable columns
    variable whole_range
    set rows {}
    foreach {number fields} [luzag::tsv_rows $path table $columns] {
        lassign $fields - - ictrl - value
        if {$ictrl ne $whole_range && ![luzag::finite $ictrl]} {
            error "table $path line $number has the control point '$ictrl', which is neither a number nor '$whole_range'"
        }
        if {$value ne "-" && ![luzag::finite $value]} {
            error "table $path line $number has the value '$value', which is neither a number nor '-'"
        }
        lappend rows $fields
    }
    return $rows
}

# a figure's key in a comparison, its control point in %g unless it is the whole range
proc luzag::predict::key {name corner ictrl quantity} {
    variable whole_range
    if {$ictrl ne $whole_range} {
        set ictrl [format %g $ictrl]
    }
    return [list $name $corner $ictrl $quantity]
}

# the keys of the figures of the quantities given that a comparison asks for, in the order of its report
proc luzag::predict::asked_keys {names corners points quantities} {
    variable corner_figures
    set keys {}
    foreach name $names {
        foreach corner $corners {
            if {"gain_db" in $quantities} {
                foreach ictrl $points {
                    lappend keys [key $name $corner $ictrl gain_db]
                }
            }
            foreach figure [dict values $corner_figures] {
                lassign $figure quantity ictrl
                if {$quantity in $quantities} {
                    lappend keys [key $name $corner $ictrl $quantity]
                }
            }
        }
        if {"hd3_dbc" in $quantities} {
            lappend keys [key $name tt 100 hd3_dbc]
        }
    }
    return $keys
}

# A predicted figure's error on its simulated one, in dB the difference and otherwise in % of the
# simulated figure, which must then not be 0.
proc luzag::predict::error_of {quantity guess value} {
    variable quantities
    if {[dict get $quantities $quantity unit] eq "dB"} {
        return [expr {$guess - $value}]
    }
    if {$value == 0} {
        error "the simulated figure is 0, of which no error in % is taken"
    }
    return [expr {100.0 * ($guess / $value - 1)}]
}

# Each predicted figure against its simulated one, for every sizing, corner and control point of the
# quantities given, by default all. A figure that either side lacks is a failed row. A quantity with a
# tolerance passes within it, inclusive.
proc luzag::predict::compare {predicted simulated names corners {points ""} {asked ""}} {
    variable quantities
    if {$points eq ""} {
        set points $luzag::predict::points
    }
    if {$asked eq ""} {
        set asked [dict keys $quantities]
    }
    foreach quantity $asked {
        if {![dict exists $quantities $quantity]} {
            error "unknown quantity '$quantity' (quantities are [join [dict keys $quantities] {, }])"
        }
    }
    foreach side {predicted simulated} {
        set $side-index {}
        foreach row [set $side] {
            lassign $row name corner ictrl quantity value note
            set key [key $name $corner $ictrl $quantity]
            if {[dict exists [set $side-index] $key]} {
                error "the $side table holds $key twice"
            }
            dict set $side-index $key [list $value $note]
        }
    }
    set expected {}
    foreach key [asked_keys $names $corners $points $asked] {
        dict set expected $key {}
    }
    foreach side {predicted simulated} {
        foreach key [dict keys [set $side-index]] {
            if {![dict exists $expected $key]} {
                error "the $side table holds $key, which was not asked for"
            }
        }
    }
    set rows {}
    foreach key [dict keys $expected] {
        lassign $key name corner ictrl quantity
        set unit [dict get $quantities $quantity unit]
        set figures {}
        set note ""
        foreach side {predicted simulated} {
            if {![dict exists [set $side-index] $key]} {
                lappend figures -
                set note [expr {$note eq "" ? "no $side row" : $note}]
                continue
            }
            lassign [dict get [set $side-index] $key] value reason
            lappend figures $value
            if {$value eq "-" && $note eq ""} {
                set note "no $side figure: $reason"
            }
        }
        lassign $figures guess value
        if {$note eq "" && [catch {error_of $quantity $guess $value} error]} {
            set note $error
        }
        set row [dict create sizing $name corner $corner ictrl_ua $ictrl quantity $quantity unit $unit]
        if {$note ne ""} {
            lappend rows [dict merge $row [dict create predicted $guess simulated $value difference - error - \
                status failed note $note]]
            continue
        }
        set tolerance [dict get $quantities $quantity tolerance]
        set status [expr {$tolerance eq "-" ? "-" : abs($error) <= $tolerance ? "pass" : "miss"}]
        if {[dict exists $quantities $quantity within]} {
            lassign [dict get $quantities $quantity within] low high
            if {$value < $low || $value > $high} {
                set status -
            }
        }
        lappend rows [dict merge $row [dict create predicted [format %.3f $guess] simulated [format %.3f $value] \
            difference [format %+.3f $error] error $error status $status note -]]
    }
    return $rows
}

# The median and the worst of errors by absolute value, each kept with its sign and label, the median of an
# even count the upper of the two middle ones. The sorts are stable, by label, then signed value, then
# absolute value, so the order of the errors given does not change either pick.
proc luzag::predict::spread {errors} {
    if {[llength $errors] == 0} {
        return {}
    }
    foreach error $errors {
        if {![luzag::finite [lindex $error 0]]} {
            error "error '[lindex $error 0]' of [lindex $error 1] is not a number"
        }
    }
    set sorted [lsort -index 1 $errors]
    set sorted [lsort -real -index 0 $sorted]
    set sorted [lsort -command luzag::predict::by_size $sorted]
    return [dict create median [lindex $sorted [expr {[llength $sorted] / 2}]] worst [lindex $sorted end] \
        count [llength $sorted]]
}

proc luzag::predict::by_size {a b} {
    set x [expr {abs([lindex $a 0])}]
    set y [expr {abs([lindex $b 0])}]
    return [expr {$x < $y ? -1 : $x > $y ? 1 : 0}]
}

proc luzag::predict::place {row} {
    return "[dict get $row sizing] [dict get $row corner] [dict get $row ictrl_ua] uA"
}

# For each quantity the sizings compared, those whose every row passes and their share, the spread of its
# errors, and by sizing its rows that miss and apart from them its rows without a figure. A sizing with a
# failed row does not pass.
proc luzag::predict::summary {rows} {
    variable quantities
    set names {}
    foreach quantity [dict keys $quantities] {
        set sizings($quantity) {}
        set errors($quantity) {}
        set misses($quantity) {}
        set failures($quantity) {}
    }
    foreach row $rows {
        set name [dict get $row sizing]
        set quantity [dict get $row quantity]
        if {![dict exists $quantities $quantity]} {
            error "row of $name compares '$quantity', which is no quantity of the comparison"
        }
        if {$name ni $names} {
            lappend names $name
        }
        # a figure outside the range of its goal counts in no share
        set held [expr {[dict get $row status] ne "-" || [dict get $quantities $quantity tolerance] eq "-"}]
        if {$held && $name ni $sizings($quantity)} {
            lappend sizings($quantity) $name
        }
        switch -- [dict get $row status] {
            miss { dict lappend misses($quantity) $name $row }
            failed { dict lappend failures($quantity) $name $row }
        }
        if {[dict get $row difference] ne "-"} {
            lappend errors($quantity) [list [dict get $row difference] [place $row]]
        }
    }
    set answer [dict create count [llength $names]]
    foreach quantity [dict keys $quantities] {
        set count [llength $sizings($quantity)]
        set failing [lsort -unique [concat [dict keys $misses($quantity)] [dict keys $failures($quantity)]]]
        set passed [expr {$count - [llength $failing]}]
        dict set answer $quantity [dict create count $count passed $passed \
            share [expr {$count ? double($passed) / $count : 0.0}] spread [spread $errors($quantity)] \
            misses $misses($quantity) failures $failures($quantity)]
    }
    return $answer
}

# the model's least headroom at each corner and, on drawn bias, the range of each loop's trims against
# their balance current, as a sizing's notes
proc luzag::predict::notes {candidate contexts} {
    set headroom {}
    set authority {}
    foreach context $contexts {
        set corner [dict get $context corner]
        if {[catch {headroom $candidate $context} margins]} {
            lappend headroom "$corner none"
            continue
        }
        lappend headroom [format "%s %.3f" $corner [tcl::mathfunc::min {*}[dict values $margins]]]
        if {![luzag::size::drawn_bias $candidate]} continue
        set values [dict values [authority $candidate $context]]
        lappend authority [format "%s %.2f to %.2f" $corner [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    return [list [join $headroom {, }] [expr {[llength $authority] ? [join $authority {, }] : "-"}]]
}

proc luzag::predict::parameters_text {drawn} {
    if {[dict get $drawn family] eq "one"} {
        return "-"
    }
    return [join [lmap {name value} [dict get $drawn parameters] {format "%s %s" $name $value}] {, }]
}


proc luzag::predict::row_line {row} {
    lassign [list [dict get $row sizing] [dict get $row corner] [dict get $row ictrl_ua] [dict get $row quantity]] \
        name corner ictrl quantity
    if {[dict get $row status] eq "failed"} {
        return [format "  %s %s %s uA %s failed: %s" $name $corner $ictrl $quantity [dict get $row note]]
    }
    return [format "  %s %-7s %3s uA %s predicted %8s simulated %8s difference %s %s" $name $corner $ictrl $quantity \
        [dict get $row predicted] [dict get $row simulated] [dict get $row difference] [dict get $row unit]]
}

# the share of each quantity with a goal, the spread of each, every sizing that misses a quantity with its
# rows, and apart from them every sizing with a figure that one side could not give
proc luzag::predict::lines {summary} {
    variable quantities
    variable goal
    set lines {}
    dict for {quantity properties} $quantities {
        if {[dict get $properties tolerance] eq "-"} continue
        set entry [dict get $summary $quantity]
        set held [dict get $properties held]
        if {[dict exists $properties within]} {
            append held [format " where the simulated figure lies between %g and %g %s" \
                {*}[dict get $properties within] [dict get $properties unit]]
        }
        lappend lines [format "share of sizings with the %s within %g %s %s: %d of %d, %.1f %% (goal %.0f %%)" \
            [dict get $properties label] [dict get $properties tolerance] [dict get $properties unit] \
            $held [dict get $entry passed] [dict get $entry count] \
            [expr {100 * [dict get $entry share]}] [expr {100 * $goal}]]
    }
    dict for {quantity properties} $quantities {
        set unit [dict get $properties unit]
        set label "[dict get $properties label] error, predicted [expr {$unit eq "dB" ? "less simulated" : "over simulated less 1"}]"
        set spread [dict get $summary $quantity spread]
        if {$spread eq {}} {
            lappend lines "$label: no figures to compare"
            continue
        }
        lassign [dict get $spread median] median median_at
        lassign [dict get $spread worst] worst worst_at
        lappend lines [format "%s, over %d figures: median %+.2f %s (%s), worst %+.2f %s (%s)" $label \
            [dict get $spread count] $median $unit $median_at $worst $unit $worst_at]
    }

    set missing {}
    set failing {}
    dict for {quantity properties} $quantities {
        lappend missing {*}[dict keys [dict get $summary $quantity misses]]
        lappend failing {*}[dict keys [dict get $summary $quantity failures]]
    }
    lappend lines "sizings that miss: [llength [lsort -unique $missing]]"
    dict for {quantity properties} $quantities {
        if {[dict get $properties tolerance] eq "-"} continue
        set label [dict get $properties label]
        set misses [dict get $summary $quantity misses]
        lappend lines "sizings that miss the $label: [dict size $misses]"
        dict for {name rows} $misses {
            lappend lines "$name misses the $label at [llength $rows] figures"
            lappend lines {*}[lmap row $rows {row_line $row}]
        }
    }
    lappend lines "sizings with a figure that could not be compared: [llength [lsort -unique $failing]]"
    dict for {quantity properties} $quantities {
        dict for {name rows} [dict get $summary $quantity failures] {
            lappend lines "$name has no [dict get $properties label] to compare at [llength $rows] figures"
            lappend lines {*}[lmap row $rows {row_line $row}]
        }
    }
    return $lines
}

# The hd bench on a two-stage schematic with the first stage's output m1p, m1n and the input read from the
# same transient. Each signal's third harmonic is taken with its sign against its fundamental, -s3 / s1 of
# the sine bins, which for y = c1 x + c3 x^3 and a sine x of peak A is c3 A^2 / (4 c1): positive where a
# stage expands and negative where it compresses. The input stays a pure sine, so the signed figure at m1 is
# the first stage's own, and the output's less it is the second stage's driven by the first stage's swing.
proc luzag::predict::stage_deck {kit netlist} {
    lassign [luzag::size::bench_deck $kit hd tt 3.3 $netlist] deck names
    foreach {from to} [list "save v(outp) v(outn)" "save v(outp) v(outn) v(xdut.m1p) v(xdut.m1n) v(vd)" \
        "let transient_out = v(outp) - v(outn)" \
        "let transient_out = v(outp) - v(outn)\nlet transient_first = v(xdut.m1p) - v(xdut.m1n)\nlet transient_in = v(vd)"] {
        if {[string first $from $deck] < 0} {
            error "benches/hd.sp has no '$from' to read the first stage beside"
        }
        set deck [string map [list $from $to] $deck]
    }
    set lines [list \
        {let first_grid = interpolate({$transient}.transient_first)} \
        {let input_grid = interpolate({$transient}.transient_in)} \
        {let first = first_grid[0,127]} \
        {let input = input_grid[0,127]} \
        {let first_peak = 2 * sqrt(mean(first * cos(phase))^2 + mean(first * sin(phase))^2)} \
        {let input_peak = 2 * sqrt(mean(input * cos(phase))^2 + mean(input * sin(phase))^2)} \
        {let first_signed = -mean(first * sin(3 * phase)) / mean(first * sin(phase))} \
        {let output_signed = -mean(samples * sin(3 * phase)) / mean(samples * sin(phase))}]
    set printed {first_peak input_peak first_signed output_signed}
    foreach name $printed {
        lappend lines "echo \"$name = \$&$name\""
    }
    set at [string last "\n.endc" $deck]
    if {$at < 0} {
        error "benches/hd.sp has no .endc to read the first stage before"
    }
    set deck [string range $deck 0 $at][join $lines \n][string range $deck $at end]
    return [list $deck [list {*}$names {*}$printed]]
}

# A signed HD3 as dBc with its sense, or the reason there is none
proc luzag::predict::signed_dbc {value} {
    if {![luzag::finite $value] || $value == 0} {
        error "the signed third harmonic '$value' is no figure in dBc"
    }
    return [format "%.2f dBc %s" [expr {20 * log10(abs($value))}] [expr {$value > 0 ? "expanding" : "compressing"}]]
}

# Each stage's signed HD3 from the model's series at the peaks the schematic gives it, beside the schematic's,
# and the cascade composed from both, at the top of the range at tt.
proc luzag::predict::stage_check {candidate context values} {
    set point [point $candidate $context 100 0]
    set results [dict get $point results]
    if {[llength $results] != 2} {
        error "the stage check takes a sizing of two stages, not [llength $results]"
    }
    set input [dict get $values input_peak]
    set first [dict get $values first_peak]
    set model {}
    foreach result $results peak [list $input $first] {
        lassign [dict get $result series] a1 a2 a3
        if {![luzag::finite $a1] || ![luzag::finite $a3] || $a1 == 0} {
            error "a stage's series '[dict get $result series]' has no first and third term to compare"
        }
        lappend model [expr {$a3 / $a1 * $peak ** 2 / 4}]
    }
    set first_signed [dict get $values first_signed]
    set output_signed [dict get $values output_signed]
    set simulated [list $first_signed [expr {$output_signed - $first_signed}]]
    lappend model [expr {[lindex $model 0] + [lindex $model 1]}]
    lappend simulated $output_signed
    set rows {}
    foreach part {first second cascade} predicted $model value $simulated {
        lappend rows [dict create part $part predicted $predicted simulated $value \
            difference [expr {20 * log10(abs($predicted) / abs($value))}]]
    }
    return $rows
}

proc luzag::predict::stage_lines {name rows} {
    return [lmap row $rows {
        format "stages of %s, %-7s predicted %s, simulated %s, difference %+.2f dB" $name [dict get $row part] \
            [signed_dbc [dict get $row predicted]] [signed_dbc [dict get $row simulated]] [dict get $row difference]
    }]
}

# The two-stage sizing of the worst HD3 error, or nothing where the set holds none with an HD3 figure
proc luzag::predict::worst_hd3 {rows kept} {
    set two [lmap candidate $kept {
        if {[dict get $candidate drawn family] ne "two"} continue
        dict get $candidate name
    }]
    set errors {}
    foreach row $rows {
        if {[dict get $row quantity] ne "hd3_dbc" || [dict get $row difference] eq "-"} continue
        if {[dict get $row sizing] ni $two} continue
        lappend errors [list [dict get $row error] [dict get $row sizing]]
    }
    set spread [spread $errors]
    if {$spread eq {}} {
        return ""
    }
    return [lindex [dict get $spread worst] 1]
}

# For each binding row of luzag size, given with its sense, the model's greatest error in the unsafe
# sense over the compared rows: predicted above simulated for a row with a min, below it for a row with a
# max, in dB or in % of the simulated figure as its quantity is compared. Where every figure errs on the
# safe side the guard is negative, a credit of the least safe error. A tie goes to the sizing and corner
# first in sort order. A row without a single figure has no guard, which is an error.
proc luzag::predict::guards {rows senses} {
    variable guard_figures
    variable quantities
    set answer {}
    dict for {row sense} $senses {
        if {![dict exists $guard_figures $row]} {
            error "row $row has no figure in the comparison to take its guard from"
        }
        switch -- $sense {
            min { set sign 1.0 }
            max { set sign -1.0 }
            default { error "row $row has the sense '$sense', neither min nor max" }
        }
        lassign [dict get $guard_figures $row] quantity ictrl
        set errors {}
        set missing 0
        foreach compared $rows {
            if {[dict get $compared quantity] ne $quantity || [dict get $compared ictrl_ua] ne $ictrl} continue
            if {[dict get $compared error] eq "-"} {
                incr missing
                continue
            }
            lappend errors [list [expr {$sign * [dict get $compared error]}] [dict get $compared sizing] \
                [dict get $compared corner]]
        }
        if {[llength $errors] == 0} {
            error "row $row has no figure to take its guard from ($missing compared rows without one)"
        }
        set sorted [lsort -index 2 $errors]
        set sorted [lsort -index 1 $sorted]
        set sorted [lsort -real -decreasing -index 0 $sorted]
        lassign [lindex $sorted 0] guard sizing corner
        dict set answer $row [dict create guard $guard unit [dict get $quantities $quantity unit] sizing $sizing \
            corner $corner figures [llength $errors] missing $missing]
    }
    return $answer
}

# the guards as luzag::size::read_guards reads them, under a first line that says where they come from
proc luzag::predict::write_guards {path guards source} {
    set columns $luzag::size::guard_columns
    set lines [list "# $source" [join $columns \t]]
    dict for {row guard} $guards {
        dict set guard row $row
        dict set guard guard [format %.4f [dict get $guard guard]]
        lappend lines [join [lmap column $columns {dict get $guard $column}] \t]
    }
    fileutil::writeFile $path [join $lines \n]\n
}

proc luzag::predict::guard_lines {guards} {
    set lines {}
    dict for {row guard} $guards {
        set line [format "guard %-11s %+.3f %s" $row [dict get $guard guard] [dict get $guard unit]]
        if {[dict get $guard guard] < 0} {
            append line ", a credit,"
        }
        append line [format " from %s at %s over %d figures" [dict get $guard sizing] [dict get $guard corner] \
            [dict get $guard figures]]
        if {[dict get $guard missing] > 0} {
            append line ", [dict get $guard missing] compared rows without a figure"
        }
        lappend lines $line
    }
    return $lines
}

proc luzag::predict::main {arguments} {
    # the steps print their times as luzag size prints its own
    set ::luzag::size::started [clock milliseconds]
    variable points
    variable report_columns
    variable columns
    variable run_order
    variable corner_figures
    set options [luzag::options [dict create -count 40 -seed 1 -corners {tt ss_hot ff_cold} \
        -out [luzag::ngspice::folder predict] -tables [luzag::ngspice::folder characterise] \
        -choice [luzag::ngspice::folder [file join kernels choice.tsv]] \
        -limits [file join $luzag::ngspice::root signoff vga.limits.toml] \
        -sizes [file join $luzag::ngspice::root cells vga.sizes.tcl] -workers "" -kit ihp-sg13g2] $arguments]
    set count [dict get $options -count]
    if {![string is integer -strict $count] || $count < 1} {
        error "the count of sizings must be a whole number of at least 1, not '$count'"
    }
    set seed [dict get $options -seed]
    generator $seed
    set corners [dict get $options -corners]
    if {[llength $corners] == 0} {
        error "no corners given"
    }
    foreach corner $corners {
        luzag::ngspice::corner $corner
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        error "a corner is named twice in '$corners'"
    }
    set kit [dict get $options -kit]
    luzag::ngspice::kit_root $kit
    luzag::size::kernel [dict get $options -choice]
    set workers [dict get $options -workers]
    if {$workers eq ""} {
        set workers [luzag::pool::cores]
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "the worker count must be a whole number of at least 1, not '$workers'"
    }

    # the sense of each binding row, which its guard is taken in
    set binding [luzag::limits::binding [luzag::limits::read [dict get $options -limits]] $luzag::size::predicted]
    set senses [dict map {quantity row} $binding {dict get $row sense}]

    # tables, tt first since the draw is judged there and HD3 is compared there
    set names [concat tt [lsearch -all -inline -not -exact $corners tt]]
    set contexts [lmap corner $names {luzag::size::context [dict get $options -tables] $corner}]
    puts "tables of [join $names {, }] indexed [luzag::size::elapsed]"

    # draw
    # nothing of an earlier run is left to be read as this one's
    set out [file normalize [dict get $options -out]]
    file delete -force [file join $out sim] {*}[glob -nocomplain -directory $out s*.sizes.tcl] \
        [file join $out stages] {*}[lmap name {sizings predicted simulated report guards stages} {file join $out $name.tsv}]
    file mkdir $out
    set drawn [sizings $seed $count $contexts]
    set kept [dict get $drawn kept]
    puts [format "drew %d sizings from seed %s for %d kept: %d out of saturation at tt, %d with a loop out of\
        hold at tt, %d not built %s" [dict get $drawn drawn] $seed [llength $kept] [llength [dict get $drawn unsaturated]] \
        [llength [dict get $drawn unheld]] [llength [dict get $drawn unbuilt]] [luzag::size::elapsed]]
    foreach {kind label} {unsaturated "out of saturation" unheld "loop out of hold" unbuilt "not built"} {
        foreach entry [dict get $drawn $kind] {
            puts "draw [lindex $entry 0] $label: [lindex $entry 1]"
        }
    }
    if {[llength $kept] == 0} {
        error "none of [dict get $drawn drawn] draws gave a sizing in saturation at tt"
    }
    if {[llength $kept] < $count} {
        puts "only [llength $kept] of $count sizings were kept within [dict get $drawn drawn] draws"
    }

    # sizing files, predictions and runs
    set tt [lindex $contexts 0]
    set predicted {}
    set jobs [dict create]
    foreach bench $run_order {
        dict set jobs $bench {}
    }
    set plans {}
    set expected {}
    set sizing_rows {}
    foreach candidate $kept {
        set name [dict get $candidate name]
        set sizes [file join $out $name.sizes.tcl]
        if {[dict get $candidate drawn family] eq "one"} {
            write_one_stage $candidate [dict get $options -sizes] $sizes
        } else {
            luzag::size::write_cascade $candidate $tt $sizes
        }
        set folder [file join $out sim $name]
        file mkdir $folder
        set netlist [file join $folder vga.spice]
        luzag::netlist::write_vga $sizes $netlist
        lappend predicted {*}[predicted_rows $candidate $contexts $corners]

        set runs [list {hd tt}]
        foreach corner $corners {
            foreach bench [list gain {*}[dict keys $corner_figures]] {
                lappend runs [list $bench $corner]
            }
        }
        dict set plans $name $runs
        foreach run $runs {
            lassign $run bench corner
            set folder [run_folder $out $name $bench $corner]
            lassign [deck $kit $bench $corner $netlist] text figures
            dict lappend jobs $bench $folder $text
            dict set expected $folder $figures
        }

        set drawn_parameters [dict get $candidate drawn]
        lassign [notes $candidate $contexts] headroom authority
        lappend sizing_rows [list $name [dict get $candidate draw] [family_text $drawn_parameters] \
            [dict get $drawn_parameters max_gain] [dict get $drawn_parameters min_gain] [parameters_text $drawn_parameters] \
            [format %.4f [dict get $candidate x_min]] [format %.4f [dict get $candidate x_max]] $headroom $authority]
    }
    write_table [file join $out sizings.tsv] {sizing draw family max_gain_target_db min_gain_target_db parameters \
        x_min x_max least_headroom_v trim_authority} $sizing_rows
    write_table [file join $out predicted.tsv] $columns $predicted
    set queue [concat {*}[dict values $jobs]]
    puts "[llength $kept] sizings predicted and written, [expr {[llength $queue] / 2}] runs on $workers workers\
        [luzag::size::elapsed]"
    flush stdout

    set status [luzag::pool::run $kit $queue $workers]
    set simulated {}
    set figures 0
    dict for {name runs} $plans {
        set outcomes {}
        foreach run $runs {
            set folder [run_folder $out $name {*}$run]
            dict set outcomes $run [outcome $status $folder [dict get $expected $folder]]
        }
        foreach row [simulated_rows $name $outcomes] {
            lappend simulated $row
            if {[lindex $row 4] ne "-"} {
                incr figures
            }
        }
    }
    write_table [file join $out simulated.tsv] $columns $simulated
    puts "runs ended [luzag::size::elapsed]"

    # comparison
    set rows [compare [read_table [file join $out predicted.tsv]] [read_table [file join $out simulated.tsv]] \
        [dict keys $plans] $corners]
    write_table [file join $out report.tsv] $report_columns \
        [lmap row $rows {lmap column $report_columns {dict get $row $column}}]
    set summary [summary $rows]
    foreach line [lines $summary] {
        puts $line
    }
    if {$figures == 0} {
        error "no run gave a figure, see the runs under [file join $out sim]"
    }

    # the stage check on the two-stage sizing of the worst HD3 error
    set worst [worst_hd3 $rows $kept]
    if {$worst ne ""} {
        set candidate [lindex $kept [lsearch -exact [lmap each $kept {dict get $each name}] $worst]]
        set folder [file join $out stages $worst]
        lassign [stage_deck $kit [file join $out sim $worst vga.spice]] deck names
        if {[catch {
            set stages [stage_check $candidate $tt [luzag::ngspice::run $kit $folder $deck $names]]
            set lines [stage_lines $worst $stages]
        } reason]} {
            puts "stage check of $worst gave no figures and stages.tsv is not written: $reason"
        } else {
            write_table [file join $out stages.tsv] {sizing part predicted simulated difference} [lmap row $stages {
                list $worst [dict get $row part] [format %.6g [dict get $row predicted]] \
                    [format %.6g [dict get $row simulated]] [format %+.2f [dict get $row difference]]
            }]
            foreach line $lines {
                puts $line
            }
        }
    }

    # guards
    set guards [guards $rows $senses]
    set path [file join $out guards.tsv]
    write_guards $path $guards "generated by luzag predict (lib/luzag/predict.tcl) from seed $seed, [llength $kept]\
        sizings at [join $corners {, }]; luzag size reads its copy lib/luzag/guards.tsv"
    puts "guards of the binding rows over the [llength $kept] sizings, written to $path"
    foreach line [guard_lines $guards] {
        puts $line
    }
    return [dict merge $summary [dict create guards $guards]]
}
