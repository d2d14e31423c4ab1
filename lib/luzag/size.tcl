package require fileutil

namespace eval luzag::size {
    # the figures of the benches that the model predicts, by the quantity it names them
    variable predicted {
        gain.max_gain_db max_gain_db
        gain.min_gain_db min_gain_db
        bw.bw_mhz bw_mhz
        hd.hd3_dbc hd3_dbc
        noise.vn_max_nv vn_max_nv
        op.idd_max_ma idd_max_ma
    }

    # guard bands and the least guard of a gain end
    variable guards_file [file join [file dirname [file normalize [info script]]] guards.tsv]
    variable guard_columns {row guard unit sizing corner figures missing}
    variable least_gain_guard 0.5

    # binding rows of the limits file in use, each with its sense, limit, unit and guard
    variable rows {}
    variable corners {}

    # the last x ends solved in each family, where the next solve starts
    variable guesses

    # the contexts of the run, the headroom corner's and the benches of each correction pass
    variable contexts {}
    variable headroom_context {}
    variable pass_runs {}

    variable input_common_mode 1.65
    variable control_points {0 10 20 30 40 50 60 70 80 90 100}

    # the corner and supply of the headroom check
    variable headroom_corner ss_hot
    variable headroom_vdd 3.0

    # The counted grid of each family, two values a variable, the first stage's outermost so that its kept
    # answers serve the second stage's points. The second stage's load width is a multiple of 20 um times
    # its L, and its output common mode is set from headroom (balanced_output).
    variable grid {
        tail1 {0.4e-3 0.55e-3}
        input1 {70 140}
        output1 {1.85 1.95}
        sum2 {2.5e-3 2.9e-3}
        input2 {25 45}
        load2 {1.5 2.5}
    }

    # counted refinement of the best few: each variable stepped both ways, twice
    variable refine_count 4
    variable refine_steps 2
    variable refine_moves {
        tail1 {add 50e-6}
        input1 {scale 1.25}
        sum2 {scale 1.08}
        input2 {scale 1.25}
        load2 {scale 1.15}
        output1 {add 0.05}
        output2 {add 0.05}
    }

    # the share of their balance current that a loop's trims may be asked for
    variable authority_range {0.25 1.75}

    # the ranked few whose control points between the ends are evaluated on their drawn bias
    variable ranked_few 20
    variable settle_passes 5

    # correction passes of the control map on the schematic, and the margin each pass aims at
    variable passes 3
    variable correction_margin 0.3

    # the project's benches the reference and the top candidate run on, and those of the kept candidate alone
    variable benches {gain bw op cmfb noise hd hdrange}
    variable samples 30
}

# The guard of each row of a guards file, as guard and unit. The file starts with a line that says where
# its guards come from, then the header of guard_columns, then one row a line. A missing file, a row named
# twice or not predicted, a line of other fields, a unit other than dB or % and a guard that is not a
# number are errors naming the file, and a guard of -100 % or less is one too.
proc luzag::size::read_guards {path} {
    variable guard_columns
    variable predicted
    if {[file isfile $path] && ![string match "#*" [lindex [split [fileutil::cat $path] \n] 0]]} {
        error "guards file $path does not start with a line '# ...' that says where its guards come from"
    }
    set rows [luzag::tsv_rows $path "guards file" $guard_columns 1]
    set known [dict values $predicted]
    set answer {}
    foreach {number fields} $rows {
        lassign $fields row guard unit
        if {$row ni $known} {
            error "guards file $path line $number names the row '$row', which is none of [join $known {, }]"
        }
        if {[dict exists $answer $row]} {
            error "guards file $path line $number names the row $row a second time"
        }
        if {![luzag::finite $guard]} {
            error "guards file $path line $number has the guard '$guard', which is not a number"
        }
        if {$unit ni {dB %}} {
            error "guards file $path line $number has the unit '$unit', neither dB nor %"
        }
        if {$unit eq "%" && $guard <= -100} {
            error "guards file $path line $number has a guard of $guard %, which leaves no limit"
        }
        dict set answer $row [list [expr {double($guard)}] $unit]
    }
    return $answer
}

# The binding rows of a limits file with their guards from a guards file, and its corners, kept for the
# run. A guard is in dB on a row in dB and in % on any other, and each gain end keeps at least 0.5 dB.
proc luzag::size::use_limits {path {guards_path ""}} {
    variable rows
    variable corners
    variable guards_file
    variable least_gain_guard
    variable predicted
    if {$guards_path eq ""} {
        set guards_path $guards_file
    }
    set limits [luzag::limits::read $path]
    set names [luzag::limits::check_corners $limits]
    set guards [read_guards $guards_path]
    set answer {}
    dict for {quantity row} [luzag::limits::binding $limits $predicted] {
        if {![dict exists $guards $quantity]} {
            error "row [dict get $row row] names $quantity, which has no row in the guards file $guards_path"
        }
        lassign [dict get $guards $quantity] guard unit
        set decibels [string match dB* [dict get $row unit]]
        if {$decibels != ($unit eq "dB")} {
            error "the guard of $quantity in $guards_path is in $unit, but row [dict get $row row] is in [dict get $row unit]"
        }
        if {$quantity in {max_gain_db min_gain_db}} {
            set guard [expr {max($guard, $least_gain_guard)}]
        }
        set figure [lindex [dict keys [dict filter $predicted value $quantity]] 0]
        dict set row figure $figure
        dict set row bench [lindex [split $figure .] 0]
        dict set row guard $guard
        dict set row guard_unit $unit
        dict set row guarded [guarded $row]
        dict set answer $quantity $row
    }
    foreach quantity {max_gain_db min_gain_db} {
        if {![dict exists $answer $quantity]} {
            error "the limits file $path holds no row on [lindex [dict keys [dict filter $predicted value $quantity]] 0],\
                which the control map is solved for"
        }
    }
    set rows $answer
    set corners $names
    return $limits
}

# the binding rows in use, those of signoff/vga.limits.toml unless a limits file was read
proc luzag::size::binding_rows {} {
    variable rows
    if {[dict size $rows] == 0} {
        use_limits [file join $luzag::ngspice::root signoff vga.limits.toml]
    }
    return $rows
}

# a row's limit moved inside by its guard band, in dB for a row in dB and as a fraction otherwise
proc luzag::size::guarded {row} {
    set limit [dict get $row limit]
    set guard [dict get $row guard]
    set sense [dict get $row sense]
    if {[dict get $row guard_unit] eq "dB"} {
        return [expr {$sense eq "min" ? $limit + $guard : $limit - $guard}]
    }
    set factor [expr {1 + $guard / 100.0}]
    return [expr {$sense eq "min" ? $limit * $factor : $limit / $factor}]
}

# A value's margin on a row as a fraction of the guarded limit in linear terms, so that rows of different
# units compare. It is positive inside the guarded limit and negative past it.
proc luzag::size::margin {quantity value {limit ""}} {
    set rows [binding_rows]
    if {![dict exists $rows $quantity]} {
        error "unknown row '$quantity'"
    }
    set row [dict get $rows $quantity]
    if {$limit eq ""} {
        set limit [dict get $row guarded]
    }
    set sense [dict get $row sense]
    if {[string match dB* [dict get $row unit]]} {
        set difference [expr {$sense eq "min" ? $value - $limit : $limit - $value}]
        return [expr {10 ** ($difference / 20.0) - 1}]
    }
    return [expr {$sense eq "min" ? $value / $limit - 1 : $limit / $value - 1}]
}

# The worst corner of each row, the headroom at ss, 85 C and 3.0 V at both ends of the range, and the
# score, the least guarded margin over rows and corners. A candidate that breaks headroom or draws over
# its guarded supply at any corner is infeasible whatever its score.
proc luzag::size::evaluate {candidate contexts headroom_context points} {
    set figures {}
    foreach context $contexts {
        set corner [dict get $context corner]
        if {[catch {predict $candidate $context $points} prediction]} {
            return [dict create feasible 0 score -inf reason "no prediction at $corner: $prediction" worst {} headroom {}]
        }
        dict set figures $corner $prediction
    }
    set worst {}
    set score inf
    dict for {quantity row} [binding_rows] {
        set values [dict map {corner prediction} $figures {dict get $prediction $quantity}]
        set sense [expr {[dict get $row sense] eq "min" ? "least" : "greatest"}]
        set pick [luzag::characterise::worst $values $sense]
        dict set worst $quantity $pick
        set score [expr {min($score, [margin $quantity [lindex $pick 1]])}]
    }
    set headroom {}
    foreach end {x_min x_max} ictrl {0.0 100e-6} {
        if {[drawn_bias $candidate]} {
            set failed [catch {lindex [drawn_cascade $candidate $headroom_context $ictrl] 0} result]
        } else {
            set failed [catch {cascade $candidate $headroom_context [dict get $candidate $end]} result]
        }
        if {$failed} {
            return [dict create feasible 0 score -inf reason "no operating point at ss, 85 C and 3.0 V: $result" \
                worst $worst headroom {} figures $figures]
        }
        dict for {device value} [dict get $result headroom] {
            dict set headroom $end:$device $value
        }
    }

    # the trims of each common-mode loop against their balance current, at both ends of every corner
    set authority {}
    dict for {corner prediction} $figures {
        foreach end {bottom top} {
            set number 0
            foreach result [dict get $prediction $end results] {
                incr number
                dict set authority $corner:$end:stage$number [dict get $result authority]
            }
        }
    }
    set least [tcl::mathfunc::min {*}[dict values $headroom]]
    set reason [judge $worst $headroom $authority]
    return [dict create feasible [expr {$reason eq ""}] score $score reason $reason worst $worst \
        headroom $headroom least_headroom $least authority $authority figures $figures]
}

# Why a candidate may not be picked, or nothing. A device out of saturation at ss, 85 C and 3.0 V, a
# common-mode loop whose trims would carry less than a quarter or more than 1.75 times their balance
# current (the loop reaches from none to twice it), or a supply current over its guarded row at its worst
# corner rules it out whatever its other figures.
proc luzag::size::judge {worst headroom {authority {}}} {
    variable authority_range
    set devices [lsort -real -index 1 [lmap {device value} $headroom {list $device $value}]]
    lassign [lindex $devices 0] device least
    if {$least < 0} {
        return "$device is [format %.3f $least] V out of saturation at ss, 85 C and 3.0 V"
    }
    lassign $authority_range low high
    dict for {place value} $authority {
        if {$value < $low || $value > $high} {
            return "the common-mode loop at $place needs its trims at [format %.2f $value] of their balance current"
        }
    }
    lassign [dict get $worst idd_max_ma] corner current
    set limit [dict get [binding_rows] idd_max_ma guarded]
    if {$current > $limit} {
        return "it draws [format %.3f $current] mA at $corner, over [format %.3f $limit]"
    }
    return ""
}

# the better of two evaluated candidates, a feasible one over an infeasible one, then the larger score
proc luzag::size::better {first second} {
    set a [dict get $first evaluation]
    set b [dict get $second evaluation]
    if {[dict get $a feasible] != [dict get $b feasible]} {
        return [expr {[dict get $a feasible] ? $first : $second}]
    }
    return [expr {[dict get $b score] > [dict get $a score] ? $second : $first}]
}

# the gain ends that the control map is solved for at the worst corner, the rows' guarded limits
proc luzag::size::targets {} {
    set rows [binding_rows]
    return [list [dict get $rows max_gain_db guarded] [dict get $rows min_gain_db guarded]]
}

# The first cut with its offset raised so that the minimum gain sits at its target at the worst corner.
# The first cut's bias gives an input tail of the offset plus 11 ictrl and a load tail of
# 11 (200 uA - ictrl), so the offset alone moves the minimum gain. It is solved with the sum and the top
# of the map following it, three times.
proc luzag::size::reference {contexts} {
    variable input_common_mode
    lassign [targets] - min_gain_target
    set offset 50e-6
    for {set pass 0} {$pass < 3} {incr pass} {
        set sum [expr {2.2e-3 + $offset}]
        set stage [dict create kind variable input_length 0.45 input_width 200 load_length 0.45 load_width 6 \
            sum $sum vicm $input_common_mode vocm 2.35 degenerated 0 sense {2 2.0 25e-6}]
        set candidate [dict create name reference family "one stage, first cut" stages [list $stage] \
            x_min [expr {$offset / $sum}] x_max [expr {($offset + 1.1e-3) / $sum}] \
            map [dict create feed 0.0 reference 200e-6 sum $sum]]
        set x [solve_worst $candidate $contexts $min_gain_target greatest [dict get $candidate x_min]]
        set offset [expr {2.2e-3 * $x / (1 - $x)}]
    }
    dict set candidate offset $offset
    dict set candidate first_cut 1
    return [with_tails $candidate]
}

proc luzag::size::candidate_name {key parameters} {
    lassign $key g1 degenerated load1 load2_length
    dict with parameters {}
    return [format "g%.2f_%s_l%s-%s_t%.0f_i%g_s%.2f_i%g_w%g_v%s-%s" $g1 [expr {$degenerated ? "rppd" : "plain"}] \
        $load1 $load2_length [expr {1e6 * $tail1}] $input1 [expr {1e3 * $sum2}] $input2 $load2 $output1 \
        [expr {$output2 eq "" ? "b" : [format %.2f $output2]}]]
}

# The second stage's output common mode at which the thinner of its sources' and its load tail's headroom
# at ss, 85 C and 3.0 V is greatest, at the bottom of the range where the load carries most current. The
# two move in opposite senses, so it is where they are equal, found in two steps of half their difference.
proc luzag::size::balanced_output {second context x} {
    variable tail_density
    dict set second vocm 2.0
    for {set step 0} {$step < 2} {incr step} {
        set result [stage $second $context $x 1]
        set current [dict get $result load_current]
        lassign [tail_reading $context [expr {$current / $tail_density}] $current [dict get $result load tail]] load
        set move [expr {([dict get $result source_margin] - $load) / 2}]
        dict set second vocm [expr {min(max([dict get $second vocm] + $move, 1.6), 2.6)}]
    }
    return [format %.3f [dict get $second vocm]]
}

# A fixed first stage of gain G1 at tt ahead of one variable stage, the control map solved for both
# guarded gain ends at their worst corners and then drawn in whole fingers, which sets the x ends and the
# sum that the candidate is evaluated at. Ends given in place of the targets skip the solve.
proc luzag::size::two_stage {contexts key parameters {ends {}}} {
    variable input_common_mode
    variable bias_unit
    lassign $key g1 degenerated load1 load2_length
    dict with parameters {}
    set tt [lindex $contexts 0]
    set input1 [drawn $input1 10]
    set input2 [drawn $input2 10]
    set tail1 [expr {$bias_unit * [fingers [expr {$tail1 / $bias_unit}] 1.0]}]
    set first [dict create kind fixed input_length 0.45 input_width $input1 load_length $load1 load_width $input1 \
        tail $tail1 vicm $input_common_mode vocm $output1 degenerated $degenerated]
    set width [first_load $first $tt $g1]
    dict set first load_width [drawn $width [load_finger $width]]
    set load2 [drawn $load2 [load_finger $load2]]
    set second [dict create kind variable input_length 0.45 input_width $input2 load_length $load2_length \
        load_width $load2 sum $sum2 vicm $output1 vocm $output2 degenerated $degenerated]

    # an output common mode left open is set from headroom at the family's last bottom of the range
    if {$output2 eq ""} {
        variable guesses
        variable headroom_context
        set x [expr {[info exists guesses($key)] ? [lindex $guesses($key) 0] : 0.05}]
        set output2 [balanced_output $second $headroom_context $x]
        dict set second vocm $output2
        dict set parameters output2 $output2
    }
    set candidate [dict create name [candidate_name $key $parameters] \
        family "fixed first stage of gain $g1, [expr {$degenerated ? "rppd sources" : "plain sources"}],\
        loads L $load1 and $load2_length um" \
        stages [list $first $second] x_min 0.05 x_max 0.5 parameters $parameters key $key]
    if {[llength $ends] == 2} {
        lassign $ends x_min x_max
    } else {
        # each solve starts from the family's last answer, most often a few steps away
        variable guesses
        lassign [targets] max_gain_target min_gain_target
        set guess [expr {[info exists guesses($key)] ? $guesses($key) : {0.05 0.5}}]
        set x_max [solve_worst $candidate $contexts $max_gain_target least [lindex $guess 1]]
        set x_min [solve_worst $candidate $contexts $min_gain_target greatest [lindex $guess 0]]
        set guesses($key) [list $x_min $x_max]
    }
    return [drawn_map $candidate $x_min $x_max]
}

# the candidate at the x ends and sum of its map drawn in whole fingers for the solved ends
proc luzag::size::drawn_map {candidate x_min x_max} {
    set second [lindex [dict get $candidate stages] end]
    set map [map_draw [dict get $candidate parameters sum2] $x_min $x_max]
    dict set second sum [dict get $map sum]
    dict set candidate stages [lreplace [dict get $candidate stages] end end $second]
    dict set candidate solved [list $x_min $x_max]
    dict set candidate map $map
    dict set candidate x_min [dict get $map x_min]
    dict set candidate x_max [dict get $map x_max]
    return [with_tails $candidate]
}

# a candidate that cannot be built at tt stays in the search as infeasible, with the reason
proc luzag::size::build {contexts key parameters} {
    if {[catch {two_stage $contexts $key $parameters} candidate]} {
        set candidate [dict create name [candidate_name $key $parameters] family "fixed first stage of gain [lindex $key 0]" \
            stages {} x_min 0 x_max 0 parameters $parameters key $key failed "not built at tt: $candidate"]
    }
    return $candidate
}

proc luzag::size::evaluated {candidate contexts headroom points} {
    if {[dict exists $candidate failed]} {
        dict set candidate evaluation [dict create feasible 0 score -inf reason [dict get $candidate failed] worst {} headroom {}]
    } else {
        dict set candidate evaluation [evaluate $candidate $contexts $headroom $points]
    }
    return $candidate
}

# the parameters of one grid point of a family
proc luzag::size::grid_parameters {key values} {
    lassign $key g1 degenerated load1 load2_length
    lassign $values tail1 input1 output1 sum2 input2 load2
    return [dict create tail1 $tail1 input1 $input1 sum2 $sum2 input2 $input2 \
        load2 [format %.3g [expr {$load2 * 20.0 * $load2_length}]] output1 $output1 output2 ""]
}

# every grid point of every family, as {key parameters}
proc luzag::size::grid_points {families} {
    variable grid
    set combinations {{}}
    foreach {name values} $grid {
        set next {}
        foreach combination $combinations {
            foreach value $values {
                lappend next [concat $combination [list $value]]
            }
        }
        set combinations $next
    }
    set answer {}
    foreach key $families {
        foreach values $combinations {
            lappend answer [list $key [grid_parameters $key $values]]
        }
    }
    return $answer
}

# The counted grid, each point judged at the two ends of the range, with the best of each family kept and
# the progress printed at every tenth of the count.
proc luzag::size::search {families contexts headroom} {
    set points [grid_points $families]
    set count [llength $points]
    set tenth [expr {max(1, $count / 10)}]
    set best {}
    set overall {}
    set done 0
    set feasible 0
    foreach point $points {
        lassign $point key parameters
        set candidate [evaluated [build $contexts $key $parameters] $contexts $headroom {0 100}]
        if {[dict get $candidate evaluation feasible]} {
            incr feasible
        }
        if {![dict exists $best $key]} {
            dict set best $key $candidate
        } else {
            dict set best $key [better [dict get $best $key] $candidate]
        }
        set overall [expr {$overall eq {} ? $candidate : [better $overall $candidate]}]
        incr done
        if {$done % $tenth == 0 || $done == $count} {
            set evaluation [dict get $overall evaluation]
            puts [format "grid %d of %d, %d feasible, best so far %s score %.4f%s %s" $done $count $feasible \
                [dict get $overall name] [dict get $evaluation score] \
                [expr {[dict get $evaluation feasible] ? "" : " (infeasible: [dict get $evaluation reason])"}] [elapsed]]
            flush stdout
        }
    }
    return [dict create count $count feasible $feasible best $best]
}

# A candidate on its drawn bias: the common-mode references drawn for their output common modes, the
# mirrors read from the tables (bias), each loop's trims redrawn for the mean current they are asked for
# over corners and ends, and the map solved again for the gain ends that the drawn bias gives, at most
# five times.
proc luzag::size::settled {candidate contexts headroom points} {
    variable settle_passes
    if {[dict exists $candidate failed]} {
        return $candidate
    }
    # The second stage's reference gives its output common mode at ss, 85 C and 3.0 V, where that was set
    # from headroom, and moves with the load's VGS over the corners. The first stage's is drawn at tt.
    set tt [lindex $contexts 0]
    set last [expr {[llength [dict get $candidate stages]] - 1}]
    set number 0
    dict set candidate stages [lmap stage [dict get $candidate stages] {
        set context [expr {$number == $last ? $headroom : $tt}]
        incr number
        dict set stage reference_fingers [reference_width $context [dict get $stage vocm]]
    }]
    dict set candidate mirrors 1
    if {![dict exists $candidate targets]} {
        dict set candidate targets [targets]
    }
    set candidate [evaluated $candidate $contexts $headroom {0 100}]
    for {set pass 0} {$pass < $settle_passes} {incr pass} {
        set evaluation [dict get $candidate evaluation]
        if {![dict exists $evaluation authority]} {
            break
        }

        # trims at the mean of what they are asked for
        set number 0
        dict set candidate stages [lmap stage [dict get $candidate stages] {
            incr number
            set values [dict values [dict filter [dict get $evaluation authority] key *:stage$number]]
            set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
            dict set stage trim_fingers [expr {max(1, int(round([trim_fingers $stage] * $mean)))}]
        }]

        # Each gain end outside its guarded row moves by its distance and a twentieth of a dB more, since
        # the drawn map steps in about a quarter of a dB and a smaller move may draw the same fingers.
        lassign [targets] max_goal min_goal
        lassign [dict get $candidate targets] max_target min_target
        set top [lindex [dict get $evaluation worst max_gain_db] 1]
        set bottom [lindex [dict get $evaluation worst min_gain_db] 1]
        if {$top >= $max_goal && $bottom <= $min_goal} {
            continue
        }
        if {$top < $max_goal} {
            set max_target [expr {$max_target + $max_goal - $top + 0.05}]
        }
        if {$bottom > $min_goal} {
            set min_target [expr {$min_target + $min_goal - $bottom - 0.05}]
        }
        lassign [dict get $candidate solved] x_min x_max
        if {[catch {
            set x_max [solve_worst $candidate $contexts $max_target least $x_max]
            set x_min [solve_worst $candidate $contexts $min_target greatest $x_min]
        }]} {
            break
        }
        set next [drawn_map $candidate $x_min $x_max]
        dict set next targets [list $max_target $min_target]
        set candidate [evaluated $next $contexts $headroom {0 100}]
    }
    return [evaluated $candidate $contexts $headroom $points]
}

# one variable of a candidate's parameters moved one step up or down
proc luzag::size::moved {parameters name direction} {
    variable refine_moves
    lassign [dict get $refine_moves $name] how step
    set value [dict get $parameters $name]
    if {$how eq "add"} {
        set value [expr {$value + $direction * $step}]
    } else {
        set value [expr {$value * $step ** $direction}]
    }
    dict set parameters $name [format %.4g $value]
    return $parameters
}

# Counted refinement of one candidate on its drawn bias (settled). Each variable in turn is moved one step
# both ways, and a move is kept where it gives the better candidate. The answer holds the count of
# candidates built.
proc luzag::size::refine {candidate contexts headroom points} {
    variable refine_steps
    variable refine_moves
    set key [dict get $candidate key]
    set candidate [settled $candidate $contexts $headroom $points]
    set count 0
    for {set step 0} {$step < $refine_steps} {incr step} {
        foreach name [dict keys $refine_moves] {
            foreach direction {1 -1} {
                set parameters [moved [dict get $candidate parameters] $name $direction]
                set trial [settled [build $contexts $key $parameters] $contexts $headroom $points]
                incr count
                set candidate [better $candidate $trial]
            }
        }
    }
    return [list $candidate $count]
}

# the kernel that luzag kernels picked. Only cores of constant ISigma are built by luzag size.
proc luzag::size::kernel {path} {
    if {![file isfile $path]} {
        error "the kernel choice $path is missing; run luzag kernels first"
    }
    set lines [split [string trim [fileutil::cat $path]] \n]
    set header [split [lindex $lines 0] \t]
    set kernel [lsearch -exact $header kernel]
    set status [lsearch -exact $header status]
    if {$kernel < 0 || $status < 0} {
        error "the kernel choice $path has no kernel and status columns in its header"
    }
    set picked {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            error "the kernel choice $path has a line of [llength $fields] fields: '$line'"
        }
        if {[lindex $fields $status] eq "picked"} {
            lappend picked [lindex $fields $kernel]
        }
    }
    if {[llength $picked] != 1} {
        error "the kernel choice $path names [llength $picked] picked kernels, not one"
    }
    set picked [lindex $picked 0]
    if {$picked ne "constant_isigma"} {
        error "luzag size has no core for kernel $picked (it builds constant_isigma cores only)"
    }
    return $picked
}

proc luzag::size::families {} {
    set answer {}
    foreach g1 {2 2.25 2.5 2.75 3 3.25 3.5 3.75 4} {
        foreach degenerated {0 1} {
            foreach load1 {0.45 1.0 2.0} {
                foreach load2 {0.45 1.0 2.0} {
                    lappend answer [list $g1 $degenerated $load1 $load2]
                }
            }
        }
    }
    return $answer
}

# candidates in rank order, feasible before infeasible, then by score, the family order breaking ties
proc luzag::size::rank {candidates} {
    set indexed {}
    set position 0
    foreach candidate $candidates {
        set evaluation [dict get $candidate evaluation]
        lappend indexed [list [expr {[dict get $evaluation feasible] ? 0 : 1}] [dict get $evaluation score] $position $candidate]
        incr position
    }
    set sorted [lsort -integer -index 2 $indexed]
    set sorted [lsort -real -decreasing -index 1 $sorted]
    set sorted [lsort -integer -index 0 $sorted]
    return [lmap item $sorted {lindex $item 3}]
}

proc luzag::size::ranking_rows {ranked} {
    set answer {}
    set place 0
    foreach candidate $ranked {
        incr place
        set evaluation [dict get $candidate evaluation]
        set row [dict create rank $place name [dict get $candidate name] family [dict get $candidate family] \
            feasible [dict get $evaluation feasible] score [format %.4f [dict get $evaluation score]] \
            x_min [format %.4f [dict get $candidate x_min]] x_max [format %.4f [dict get $candidate x_max]] \
            reason [expr {[dict get $evaluation reason] eq "" ? "-" : [dict get $evaluation reason]}]]
        foreach name [dict keys [binding_rows]] {
            if {[dict exists $evaluation worst $name]} {
                lassign [dict get $evaluation worst $name] corner value
                dict set row $name "[format %.2f $value] $corner"
            } else {
                dict set row $name -
            }
        }
        dict set row least_headroom_v [expr {[dict exists $evaluation least_headroom] ? [format %.3f [dict get $evaluation least_headroom]] : "-"}]
        lappend answer $row
    }
    return $answer
}

# the rows in use with their limits and guard bands, as printed at the start of a run
proc luzag::size::row_lines {} {
    set lines {}
    dict for {quantity row} [binding_rows] {
        lappend lines [format "row %-12s %-18s %s %g %s, guard %g %s, held at %.4g" [dict get $row row] $quantity \
            [dict get $row sense] [dict get $row limit] [dict get $row unit] [dict get $row guard] \
            [dict get $row guard_unit] [dict get $row guarded]]
    }
    return $lines
}

proc luzag::size::main {arguments} {
    variable started [clock milliseconds]
    variable control_points
    variable corners
    variable headroom_corner
    variable headroom_vdd
    variable benches
    variable ranked_few
    variable refine_count
    variable passes
    variable samples
    variable guards_file
    set options [luzag::options [dict create -limits [file join $luzag::ngspice::root signoff vga.limits.toml] \
        -tables [luzag::ngspice::folder characterise] -simulate 1 -workers "" -benches $benches \
        -choice [luzag::ngspice::folder [file join kernels choice.tsv]] -families all -points $control_points \
        -sizes [file join $luzag::ngspice::root cells vga.sizes.tcl] -passes $passes -samples $samples -largest 1 \
        -guards $guards_file -kit ihp-sg13g2 -out [luzag::ngspice::folder size]] $arguments]
    luzag::ngspice::kit_root [dict get $options -kit]
    foreach bench [dict get $options -benches] {
        if {$bench ni $benches} {
            error "unknown bench '$bench' (benches are [join $benches {, }])"
        }
    }
    if {"gain" ni [dict get $options -benches]} {
        error "the benches must hold gain, whose gain ends the prediction is compared with"
    }
    if {![string is integer -strict [dict get $options -passes]] || [dict get $options -passes] < 0} {
        error "the correction passes must be a count, not '[dict get $options -passes]'"
    }
    use_limits [dict get $options -limits] [dict get $options -guards]
    puts "guards of [dict get $options -guards]"
    foreach line [row_lines] {
        puts $line
    }
    kernel [dict get $options -choice]
    set tables [dict get $options -tables]
    variable contexts [lmap corner $corners {context $tables $corner}]
    set headroom [context $tables $headroom_corner $headroom_vdd]
    variable headroom_context $headroom
    set families [dict get $options -families]
    if {$families eq "all"} {
        set families [families]
    }
    foreach family $families {
        if {[llength $family] != 4} {
            error "a family is G1, degenerated, the first load's L and the second's, not '$family'"
        }
    }
    set ends {0 100}
    set out [file normalize [dict get $options -out]]
    file mkdir $out

    # The reference does not hang on the search, so its benches run in a process of their own while this
    # one searches on the core the pool leaves it.
    set reference [reference $contexts]
    write_sizes $reference [dict get $options -sizes] [file join $out reference.sizes.tcl] [lindex $contexts 0]
    set behind {}
    if {[dict get $options -simulate]} {
        set workers [dict get $options -workers]
        if {$workers eq ""} {
            set workers [luzag::pool::workers [luzag::pool::cores]]
        }
        set behind [simulate_behind [dict get $options -kit] reference [file join $out reference.sizes.tcl] \
            [file join $out sim reference] $workers [run_plan [dict get $options -benches]] [core_devices $reference]]
    }

    # grid, then refinement of the best few families
    set search [search $families $contexts $headroom]
    set bests [rank [dict values [dict get $search best]]]
    set refined {}
    set refined_count 0
    foreach candidate [lrange $bests 0 $refine_count-1] {
        lassign [refine $candidate $contexts $headroom $ends] candidate count
        lappend refined $candidate
        incr refined_count $count
    }
    puts "refinement of the best [llength $refined] families: $refined_count candidates [elapsed]"
    set searched [expr {[dict get $search count] + $refined_count}]

    # every control point for the reference and the ranked few
    set few [concat $refined [lrange $bests [llength $refined] $ranked_few-1]]
    set candidates [list [evaluated $reference $contexts $headroom [dict get $options -points]]]
    foreach candidate $few {
        if {[drawn_bias $candidate]} {
            lappend candidates [evaluated $candidate $contexts $headroom [dict get $options -points]]
        } else {
            lappend candidates [settled $candidate $contexts $headroom [dict get $options -points]]
        }
    }
    set ranked [rank $candidates]
    set table [ranking_rows $ranked]
    set columns [list rank name family feasible score {*}[dict keys [binding_rows]] least_headroom_v x_min x_max reason]
    set lines [list [join $columns \t]]
    foreach row $table {
        lappend lines [join [lmap column $columns {dict get $row $column}] \t]
        puts [format "%2d %-44s feasible %s score %8s | %s | least headroom %s V | %s" [dict get $row rank] \
            [dict get $row name] [dict get $row feasible] [dict get $row score] \
            [join [lmap name [dict keys [binding_rows]] {format "%s %s" $name [dict get $row $name]}] ", "] \
            [dict get $row least_headroom_v] [dict get $row reason]]
    }
    fileutil::writeFile [file join $out ranking.tsv] [join $lines \n]\n
    puts "searched $searched candidates: [dict get $search count] on the grid, [dict get $search feasible] of them feasible,\
        and $refined_count in refinement [elapsed]"

    # VDS less VDSAT of every modelled device at both ends of the range at ss, 85 C and 3.0 V
    set lines [list [join {name end device margin_v} \t]]
    foreach candidate $ranked {
        dict for {place margin} [dict get $candidate evaluation headroom] {
            lassign [split $place :] end stage device
            lappend lines [join [list [dict get $candidate name] $end $stage:$device [format %.3f $margin]] \t]
        }
    }
    fileutil::writeFile [file join $out headroom.tsv] [join $lines \n]\n
    set top [lindex $ranked 0]
    puts "headroom of [dict get $top name] at ss, 85 C and 3.0 V: [join [lmap {place margin} \
        [dict get $top evaluation headroom] {format "%s %.3f V" $place $margin}] {, }]"
    foreach line [noise_lines $top] {
        puts $line
    }
    foreach candidate $ranked {
        if {[dict exists $candidate failed] || [dict get $candidate name] eq "reference"} continue
        write_sizes $candidate [dict get $options -sizes] [file join $out [dict get $candidate name].sizes.tcl] \
            [lindex $contexts 0]
    }

    set answer [dict create ranked $ranked table $table searched $searched search_count [dict get $search count] \
        simulated {} comparisons {} checks {} passes {}]
    if {[dict get $options -simulate]} {
        set answer [dict merge $answer [on_schematics $ranked $contexts $headroom $options $out $behind]]
    }
    return $answer
}

# a candidate's sizing file, the reference's from the first cut's
proc luzag::size::write_sizes {candidate sizes path context} {
    if {[dict get $candidate name] eq "reference"} {
        write_reference $candidate $sizes $path
    } else {
        write_cascade $candidate $context $path
    }
}

# The noise row of a candidate at each corner: the output noise at the bottom of the range, the minimum
# gain it is referred through, and the input noise that gives, with the guarded limit
proc luzag::size::noise_lines {candidate} {
    set lines {}
    if {![dict exists $candidate evaluation figures]} {
        return $lines
    }
    set row [dict get [binding_rows] vn_max_nv]
    dict for {corner figures} [dict get $candidate evaluation figures] {
        set bottom [dict get $figures bottom]
        set input [expr {1e9 * sqrt([dict get $bottom noise])}]
        lappend lines [format "noise of %s at %s: %.3f nV/rtHz out at ictrl = 0 through %.2f dB, %.3f nV/rtHz at the\
            input, worst over the range %.3f (held at %.3f)" [dict get $candidate name] $corner \
            [expr {$input * [dict get $bottom gain]}] [db [dict get $bottom gain]] $input \
            [dict get $figures vn_max_nv] [dict get $row guarded]]
    }
    return $lines
}

# The binding rows' figures of one pass on the schematic, one line a row with its worst run and margin
proc luzag::size::pass_lines {name pass candidate rows} {
    set map [dict get $candidate map]
    set lines [list [format "%s pass %d: x from %.4f to %.4f, sum %.3f mA, MPL %d, MTC %d, MTI0 %d of MRO %d %s" $name $pass \
        [dict get $candidate x_min] [dict get $candidate x_max] [expr {1e3 * [dict get $map sum]}] \
        [dict get $map reference_fingers] [dict get $map control] [dict get $map offset_fingers] \
        [dict get $map offset_reference] [elapsed]]]
    dict for {quantity row} $rows {
        if {[dict get $row reason] ne ""} {
            lappend lines "$name pass $pass $quantity: no figure ([dict get $row reason])"
            continue
        }
        lassign [dict get $row worst] run value
        lappend lines [format "%s pass %d %-12s worst %9.3f at %-14s margin %+.4f %s" $name $pass $quantity $value $run \
            [dict get $row margin] [expr {[dict get $row holds] ? "holds" : "misses"}]]
    }
    return $lines
}

# the rows that one pass holds
proc luzag::size::held {rows} {
    return [dict keys [dict filter $rows script {quantity row} {dict get $row holds}]]
}

# A pass replaces the kept one only if it holds every binding row the kept one holds, and then holds more
# rows or has the larger least margin.
proc luzag::size::keeps {kept next} {
    set before [held $kept]
    set after [held $next]
    foreach quantity $before {
        if {$quantity ni $after} {
            return 0
        }
    }
    if {[llength $after] > [llength $before]} {
        return 1
    }
    set least_before [tcl::mathfunc::min {*}[lmap {quantity row} $kept {dict get $row margin}]]
    set least_after [tcl::mathfunc::min {*}[lmap {quantity row} $next {dict get $row margin}]]
    return [expr {$least_after > $least_before}]
}

# The control map closed on the schematic. The run prefix is called with a candidate and a pass number and
# answers the binding rows of the schematic (schematic_rows). The correct prefix is called with the last
# candidate and its rows and answers the corrected candidate, or nothing where no gain end needs one. At
# most the given count of passes follows the first run. The answer holds each pass and the one kept.
proc luzag::size::closure {candidate passes run correct} {
    set history [list [list $candidate [{*}$run $candidate 0]]]
    set kept 0
    for {set pass 1} {$pass <= $passes} {incr pass} {
        lassign [lindex $history end] last rows
        set next [{*}$correct $last $rows]
        if {$next eq ""} {
            break
        }
        set rows [{*}$run $next $pass]
        lappend history [list $next $rows]
        if {[keeps [lindex $history $kept 1] $rows]} {
            set kept $pass
        }
    }
    return [dict create kept $kept history $history]
}

# The correction of a candidate's control map from its simulated gain ends. A gain end that misses its
# row, or a minimum gain further below its row than the correction margin while the noise row misses
# (each dB below it costs a dB of input noise), moves the model's target for that end by the distance of
# the simulated worst from the row less the margin, and the map is solved and drawn again. Nothing is
# answered where neither end needs it.
proc luzag::size::correction {contexts headroom points candidate rows} {
    variable correction_margin
    set limits [binding_rows]
    lassign [dict get $candidate targets] max_target min_target
    set moved 0
    set top [dict get $rows max_gain_db]
    if {[dict get $top reason] eq "" && ![dict get $top holds]} {
        set max_target [expr {$max_target + [dict get $limits max_gain_db limit] + $correction_margin - [lindex [dict get $top worst] 1]}]
        set moved 1
    }
    set bottom [dict get $rows min_gain_db]
    if {[dict get $bottom reason] eq ""} {
        set distance [expr {[dict get $limits min_gain_db limit] - $correction_margin - [lindex [dict get $bottom worst] 1]}]
        set noisy [expr {[dict exists $rows vn_max_nv] && ![dict get $rows vn_max_nv holds]}]
        if {$distance < 0 || ($noisy && $distance > 0.05)} {
            set min_target [expr {$min_target + $distance}]
            set moved 1
        }
    }
    if {!$moved} {
        return ""
    }
    lassign [dict get $candidate solved] x_min x_max
    set x_max [solve_worst $candidate $contexts $max_target least $x_max]
    set x_min [solve_worst $candidate $contexts $min_target greatest $x_min]
    set corrected [drawn_map $candidate $x_min $x_max]
    dict set corrected targets [list $max_target $min_target]
    return [evaluated $corrected $contexts $headroom $points]
}

# the time since the run began, as printed beside its steps
proc luzag::size::elapsed {} {
    variable started
    if {![info exists started]} {
        return ""
    }
    return [format "(%.0f s)" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# one pass of the top candidate on the benches of the binding rows, printed
proc luzag::size::pass_run {kit out workers benches name candidate pass} {
    set label $name.pass$pass
    set sizes [file join $out $label.sizes.tcl]
    write_cascade $candidate [lindex [contexts_in_use] 0] $sizes
    set simulated [simulate $kit $label $sizes [file join $out sim $label] $workers [run_plan $benches]]
    set rows [schematic_rows $simulated]
    foreach line [pass_lines $name $pass $candidate $rows] {
        puts $line
    }
    flush stdout
    variable pass_runs
    dict set pass_runs $pass $simulated
    return $rows
}

proc luzag::size::contexts_in_use {} {
    variable contexts
    return $contexts
}

# The reference and the top candidate on their schematics. The reference runs every bench once. The top
# candidate runs the benches of the binding rows, its control map corrected where a gain end misses, and
# the kept pass then runs the other benches, the device contributions, the device check, the hd bench
# under mismatch and the largest output at HD3 = -40 dBc.
proc luzag::size::on_schematics {ranked contexts headroom options out behind} {
    variable pass_runs
    variable benches
    set kit [dict get $options -kit]

    # this process only waits on the pool from here, so the pool takes every core
    set workers [dict get $options -workers]
    if {$workers eq ""} {
        set workers [luzag::pool::cores]
    }
    set top [lindex $ranked 0]
    set reference {}
    foreach candidate $ranked {
        if {[dict get $candidate name] eq "reference"} {
            set reference $candidate
        }
    }
    set chosen_benches [dict get $options -benches]
    set binding [lsort -unique [lmap {quantity row} [binding_rows] {dict get $row bench}]]
    foreach bench $binding {
        if {$bench ni $chosen_benches} {
            set binding [lsearch -all -inline -not -exact $binding $bench]
        }
    }
    set answer [dict create simulated {} comparisons {} checks {} passes {} kept {}]

    # the top candidate's passes
    set name [dict get $top name]
    set passes {}
    set kept_candidate $top
    set pass_runs {}
    if {$name ne "reference"} {
        dict set top targets [targets]
        set closed [closure $top [dict get $options -passes] \
            [list luzag::size::pass_run $kit $out $workers $binding $name] \
            [list luzag::size::correction $contexts $headroom [dict get $options -points]]]
        set kept [dict get $closed kept]
        set history [dict get $closed history]
        set kept_candidate [lindex $history $kept 0]
        puts "$name: [expr {[llength $history] - 1}] correction passes, pass $kept kept [elapsed]"
        set pass 0
        foreach entry $history {
            lassign $entry candidate rows
            dict set passes $pass [dict create candidate $candidate rows $rows simulated [dict get $pass_runs $pass] \
                comparison [compare $candidate [dict get $pass_runs $pass] $contexts]]
            incr pass
        }
        dict set answer passes $passes
        dict set answer kept $kept
        set kept_name $name
        file copy -force [file join $out $name.pass$kept.sizes.tcl] [file join $out $name.sizes.tcl]
        set others [lsearch -all -inline -not -regexp $chosen_benches "^([join $binding |])\$"]
        set simulated [dict merge [dict get $passes $kept simulated] \
            [simulate $kit $name [file join $out $name.sizes.tcl] [file join $out sim $name] $workers [run_plan $others] \
                [core_devices $kept_candidate]]]
        extras $kit $name $kept_candidate $simulated $contexts $options $out $workers answer
    }

    # the reference on every bench, run while the search went on
    if {$reference ne {}} {
        extras $kit reference $reference [simulated $behind] $contexts $options $out $workers answer
    }
    return $answer
}

proc luzag::size::core_devices {candidate} {
    set devices {MI1 MI2 ML1 ML2 MP1 MP2 MPT1 MPT2}
    if {[llength [dict get $candidate stages]] == 2} {
        lappend devices S1I1 S1I2 S1L1 S1L2 S1P1 S1P2 S1PT1 S1PT2
    }
    return $devices
}

# The comparison, the rows on the schematic and the device check of one candidate's runs, and for a
# candidate other than the reference, the hd bench under mismatch and the largest output at HD3 = -40 dBc
proc luzag::size::extras {kit name candidate simulated contexts options out workers answer_name} {
    upvar 1 $answer_name answer
    dict set answer simulated $name $simulated
    set comparison [compare $candidate $simulated $contexts]
    dict set answer comparisons $name $comparison
    report $name $simulated $comparison $out
    dict set answer rows $name [schematic_rows $simulated]

    # each modelled device read from the tables at its simulated bias, the trim sources being outside the model
    set modelled [lsearch -all -inline -not -glob [core_devices $candidate] *PT*]
    set checked [luzag::check::run $kit $name [file join $out $name.sizes.tcl] \
        [file join $out sim $name vga.spice] $modelled [lindex $contexts 0] $out]
    dict set answer checks $name $checked
    luzag::check::write [file join $out ${name}_devices.tsv] $checked
    check_report $name $checked
    if {$name eq "reference"} {
        return
    }

    # hd under mismatch at tt
    set netlist [file join $out sim $name vga.spice]
    set count [dict get $options -samples]
    if {$count > 0} {
        set seeds {}
        for {set seed 1} {$seed <= $count} {incr seed} {
            lappend seeds $seed
        }
        if {[catch {luzag::mismatch::run $kit hd $netlist [file join $out sim $name mismatch] $workers $seeds tt} samples]} {
            puts "$name hd under mismatch failed: $samples"
            dict set answer mismatch $name [dict create failed $samples]
        } else {
            set statistics {}
            foreach figure {hd2_pct hd3_dbc} {
                set statistic [luzag::mismatch::statistic [lmap {seed figures} $samples {dict get $figures $figure}]]
                dict set statistics $figure $statistic
                puts [format "%s hd under mismatch, %d seeds at tt: %s mean %.4g, sigma %.4g, mean + 3 sigma %.4g, from %.4g to %.4g %s" \
                    $name $count $figure [dict get $statistic mean] [dict get $statistic sigma] \
                    [dict get $statistic three_sigma] [dict get $statistic least] [dict get $statistic greatest] [elapsed]]
            }
            dict set answer mismatch $name $statistics
        }
    }

    # the largest output at HD3 = -40 dBc at every control point at tt (review finding 20)
    if {[dict get $options -largest]} {
        if {[catch {luzag::hdlimit::run $kit $netlist [file join $out sim $name hdlimit] $workers} largest]} {
            puts "$name largest output at HD3 = -40 dBc failed: $largest"
            dict set answer largest $name [dict create failed $largest]
        } else {
            foreach line [luzag::hdlimit::table $largest] {
                puts "$name largest output at HD3 = -40 dBc, tt: $line"
            }
            dict set answer largest $name $largest
        }
    }
}

# The two candidates of the speed benchmark, each built, its control map solved and every row predicted
# at the five corners, the given control points and the headroom corner: the reference and the first
# attempt's top family (G1 of 3, rppd sources, load L 1 um) at its grid point of 2.4 mA.
proc luzag::size::benchmark_candidates {contexts headroom points} {
    variable headroom_context $headroom
    set reference [evaluated [reference $contexts] $contexts $headroom $points]
    set parameters [dict create input1 40 tail1 0.4e-3 input2 40 sum2 2.4e-3 load2 40 output1 1.85 output2 2.0]
    set candidate [settled [build $contexts {3 1 0.45 1.0} $parameters] $contexts $headroom $points]
    return [list $reference $candidate]
}
