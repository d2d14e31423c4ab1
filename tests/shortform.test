package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach step {ngspice options pool compare mismatch} {
    source [file join $root lib luzag $step.tcl]
}
set cases [file join $root tests cases]
set scratch [file join $root build tests shortform]
source [file join $root tests harness.tcl]
file delete -force $scratch

set schematic [file join $root cells vga.spice]
set seed 1
set names {
    hd {hd2_dbc hd3_dbc hd2_pct out_vpp in_vpp_mv}
    hdrange {hd3_worst_dbc out_vpp_least}
    cmfb {cm_overshoot_pct cm_settle_ns cm_peaking_db cm_supply_shift_mv cm_supply_peak_mv cm_supply_settle_ns}
}

# The first cut's common-mode step does not overshoot and its transimpedance does not peak, so the long
# form prints 0 for both and 10 % of it is no band at all. Where the long form is below a tenth of its
# row's limit (2 % and 0.3 dB), the short form must agree within a hundredth of the limit (0.2 points and
# 0.03 dB). Above that the 10 % holds as for every other figure.
set tolerances {
    hd3_dbc {dB 0.5}
    hd2_dbc {dB 0.5}
    hd3_worst_dbc {dB 0.5}
    cm_overshoot_pct {share 0.10 0.2}
    cm_settle_ns {share 0.10 0}
    cm_peaking_db {share 0.10 0.03}
    cm_supply_shift_mv {share 0.10 0}
    cm_supply_peak_mv {share 0.10 0}
    cm_supply_settle_ns {share 0.10 0}
}

# The matched schematic's HD2 is numerical noise, -171 dBc in the long form and -148 dBc in the short, so
# HD2 is compared on a mismatch sample, whose HD2 must stand above this level for that to mean anything.
set hd2_floor_dbc -120

# Each form of a bench by the name that the harness and luzag::mismatch::deck take. mismatch::deck reads
# benches/NAME.sp, so the long form is named by its path from there.
proc form {bench form {sample 0}} {
    if {$form eq "short"} {
        return $bench
    }
    if {$sample} {
        return ../tests/cases/${bench}_long
    }
    return [file join $::cases ${bench}_long.sp]
}

proc run_folder {bench form corner sample} {
    if {$sample} {
        return [file join $::scratch [file tail [form $bench $form 1]]-seed$::seed-$corner]
    }
    return [bench_folder [form $bench $form] $::schematic $corner]
}

# the runs, longest first, as bench, form, corner and 1 for the mismatch sample
set plan {
    {hdrange long tt 0} {cmfb long tt 0} {cmfb long ss_hot 0} {hdrange short tt 0}
    {cmfb short tt 0} {cmfb short ss_hot 0}
    {hd long tt 0} {hd long ss_hot 0} {hd long tt 1} {hd long ss_hot 1}
    {hd short tt 0} {hd short ss_hot 0} {hd short tt 1} {hd short ss_hot 1}
}

# All runs go in one pool with a run on every core, as the test process only waits on it. Each run keeps
# its figures or the reason it has none, which fails the tests that read it.
proc figures {bench form corner {sample 0}} {
    if {![info exists ::figures]} {
        set jobs {}
        foreach run $::plan {
            lassign $run run_bench run_form run_corner run_sample
            if {$run_sample} {
                lassign [luzag::mismatch::deck ihp-sg13g2 [form $run_bench $run_form 1] $run_corner $::schematic \
                    $::seed] deck
            } else {
                set deck [bench_deck [form $run_bench $run_form] $::schematic $run_corner]
            }
            lappend jobs [run_folder {*}$run] $deck
        }
        set status [luzag::pool::run ihp-sg13g2 $jobs [luzag::pool::cores]]
        set ::figures {}
        foreach run $::plan {
            set folder [file normalize [run_folder {*}$run]]
            set problem [dict get $status $folder]
            if {$problem ne ""} {
                dict set ::figures $run [list failed $problem]
            } elseif {[catch {luzag::ngspice::read_output $folder [dict get $::names [lindex $run 0]]} values]} {
                dict set ::figures $run [list failed $values]
            } else {
                dict set ::figures $run [list ok $values]
            }
        }
    }
    set run [list $bench $form $corner $sample]
    if {![dict exists $::figures $run]} {
        error "no run of $bench $form at $corner, sample $sample, in the plan"
    }
    lassign [dict get $::figures $run] outcome values
    if {$outcome ne "ok"} {
        error "$bench $form at $corner, sample $sample, has no figures: $values"
    }
    return $values
}

# The figures of the short form that miss the long form, each as name, long and short. A figure in dB
# agrees within a band, any other within a share of the long form or within its floor, whichever is wider.
proc misses {long short quantities} {
    set answer {}
    foreach name $quantities {
        foreach form {long short} {
            if {![dict exists [set $form] $name]} {
                error "the $form form printed no $name"
            }
            if {![luzag::finite [dict get [set $form] $name]]} {
                error "figure $name '[dict get [set $form] $name]' of the $form form is not a finite number"
            }
        }
        set a [dict get $long $name]
        set b [dict get $short $name]
        lassign [dict get $::tolerances $name] kind size floor
        switch -- $kind {
            dB {
                set band $size
            }
            share {
                set band [expr {max($size * abs($a), $floor)}]
            }
            default {
                error "tolerance of $name is of unknown kind '$kind'"
            }
        }
        if {abs($b - $a) > $band} {
            lappend answer [list $name $a $b]
        }
    }
    return $answer
}

# HD2 of the long form's sample, refused where it is no more than numerical noise
proc sample_hd2 {values} {
    set level [dict get $values hd2_dbc]
    if {$level < $::hd2_floor_dbc} {
        error "hd2 of the sample is $level dBc, below $::hd2_floor_dbc dBc and so numerical noise rather than mismatch"
    }
    return $level
}

proc compare {bench corner quantities {sample 0}} {
    misses [figures $bench long $corner $sample] [figures $bench short $corner $sample] $quantities
}

test shortform-misses-1 {a level 0.51 dB off misses and one 0.49 dB off agrees} -body {
    list [misses {hd3_dbc -54.27} {hd3_dbc -54.78} hd3_dbc] [misses {hd3_dbc -54.27} {hd3_dbc -53.78} hd3_dbc]
} -result {{{hd3_dbc -54.27 -54.78}} {}}

test shortform-misses-2 {a settling time 10.1 % long misses and one 9.9 % short agrees} -body {
    list [misses {cm_settle_ns 80.0} {cm_settle_ns 88.08} cm_settle_ns] \
        [misses {cm_settle_ns 80.0} {cm_settle_ns 72.08} cm_settle_ns]
} -result {{{cm_settle_ns 80.0 88.08}} {}}

test shortform-misses-3 {the floor holds a zero overshoot to 0.2 points and does not widen 10 % of 5 %} -body {
    set quantity cm_overshoot_pct
    lmap pair {{0 0.19} {0 0.21} {0 -0.21} {1.0 1.19} {1.0 1.21} {5.0 5.49} {5.0 5.51}} {
        lassign $pair long short
        llength [misses [list $quantity $long] [list $quantity $short] $quantity]
    }
} -result {0 1 1 0 1 0 1}

test shortform-misses-4 {a figure that is not a number is an error, not an agreement} -body {
    misses {cm_peaking_db 0} {cm_peaking_db nan} cm_peaking_db
} -returnCodes error -result "figure cm_peaking_db 'nan' of the short form is not a finite number"

test shortform-misses-5 {a figure that a form did not print is an error} -body {
    misses {hd2_dbc -70.2} {hd3_dbc -54.3} hd2_dbc
} -returnCodes error -result "the short form printed no hd2_dbc"

test shortform-sample-1 {a sample's hd2 just above the floor is taken and one just below it is refused} -body {
    list [sample_hd2 {hd2_dbc -119.9}] [catch {sample_hd2 {hd2_dbc -120.1}} message] $message
} -result {-119.9 1 {hd2 of the sample is -120.1 dBc, below -120 dBc and so numerical noise rather than mismatch}}

foreach corner {tt ss_hot} {
    test shortform-hd3-$corner "hd3 of the short form within 0.5 dB of the long form at $corner" -body {
        compare hd $corner hd3_dbc
    } -result {}

    test shortform-hd2-$corner "hd2 of mismatch seed $seed within 0.5 dB of the long form at $corner" -body {
        sample_hd2 [figures hd long $corner 1]
        compare hd $corner hd2_dbc 1
    } -result {}

    test shortform-cmfb-$corner "common-mode figures of the short form within 10 % of the long form at $corner" -body {
        compare cmfb $corner [dict get $names cmfb]
    } -result {}
}

test shortform-hdrange-tt {worst hd3 over the range of the short form within 0.5 dB of the long form} -body {
    compare hdrange tt hd3_worst_dbc
} -result {}

cleanupTests
