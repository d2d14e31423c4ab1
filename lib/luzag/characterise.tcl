package require fileutil

namespace eval luzag::characterise {
    # polarity and the shortest drawn gate of layout rules Gat.a3 and Gat.a4
    variable devices {
        sg13_hv_nmos {polarity 1 lmin 0.45}
        sg13_hv_pmos {polarity -1 lmin 0.40}
    }

    # VDS points lie closest just above saturation, where gds falls fastest
    variable grid {
        lengths {0.45 0.6 1.0 2.0}
        fingers {2 5 10}
        vds {0.3 0.45 0.6 0.8 1.0 1.5 2.0}
        vsb {0 0.4 0.8 1.2}
    }

    # the 3.3 V rating of process specification section 2.4 holds between every terminal and the bulk;
    # the longest gate and the narrowest finger are those of the specification's test structures
    variable rating 3.3
    variable lmax 10.0
    variable finger_min 0.3

    variable step 0.005
    variable rows_every 5
    variable frequency 10e6
    variable boltzmann 1.380649e-23
    variable slack 1e-9

    variable columns {l_um vgs_v vds_v vsb_v id_a g1_s g2_a_v2 g3_a_v3 gds_s cgg_f cgd_f cdg_f cjd_f sid_a2_hz nef}

    # The capacitances come from a twin of the finger drawn as one instance of two fingers, the form of the
    # schematic, since the shared drain of a pair of fingers has 53 % of the junction of a lone finger. The
    # model's cgg, cgd and cdg leave out the overlaps cgsol and cgdol, which are added here, and the drain's
    # capacitance to the bulk is the junction cjd with the channel's cbd, a tenth of it in a PMOS. The twin
    # is swept at the rows alone, every fifth step.
    variable capacitances {cgg cgsol cgdol cgd cdg cjd cbd}
}

proc luzag::characterise::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "unknown device '$name' (devices are [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $name]
}

proc luzag::characterise::number {what value} {
    if {![luzag::finite $value]} {
        error "$what '$value' is not a number"
    }
    return [expr {double($value)}]
}

# one finger width as a number, refused below the narrowest characterised finger
proc luzag::characterise::finger {width} {
    variable finger_min
    variable slack
    set width [number "finger width" $width]
    if {$width < $finger_min - $slack} {
        error "finger width of [format %g $width] um is below the narrowest characterised finger, $finger_min um"
    }
    return $width
}

# a list of finger widths, each as %g, none named twice
proc luzag::characterise::finger_list {widths} {
    variable slack
    if {[llength $widths] == 0} {
        error "the list of fingers is empty"
    }
    set checked {}
    foreach width $widths {
        set width [finger $width]
        foreach earlier $checked {
            if {abs($width - $earlier) < $slack} {
                error "a finger width is named twice in '$widths'"
            }
        }
        lappend checked $width
    }
    return [lmap width $checked {format %g $width}]
}

proc luzag::characterise::finger_widths {} {
    variable grid
    return [dict get $grid fingers]
}

proc luzag::characterise::finger_folder {width} {
    return finger_[format %g $width]um
}

proc luzag::characterise::spoken {values} {
    if {[llength $values] < 2} {
        return [join $values]
    }
    return "[join [lrange $values 0 end-1] {, }] and [lindex $values end]"
}

# The table of one finger of a characterised width. A width is matched by value, so 10, 10.0 and 1e1
# name the same folder.
proc luzag::characterise::table_path {folder model corner width} {
    variable slack
    device $model
    if {$corner ne "worst"} {
        luzag::ngspice::corner $corner
    }
    set width [number "finger width" $width]
    set widths [finger_widths]
    foreach known $widths {
        if {abs($width - $known) < $slack} {
            return [file join $folder $model [finger_folder $known] $corner.tsv]
        }
    }
    error "no table of $model in [format %g $width] um fingers: luzag characterise writes fingers of\
        [spoken [lmap known $widths {format %g $known}]] um"
}

# every limit is checked before a deck is written, so a point past one never reaches ngspice
proc luzag::characterise::check {name length width vds vsb} {
    variable rating
    variable lmax
    variable slack
    set lmin [dict get [device $name] lmin]
    set length [number L $length]
    finger $width
    set vds [number VDS $vds]
    set vsb [number VSB $vsb]
    if {$length < $lmin - $slack} {
        error "L of $length um is below the shortest gate of $name, $lmin um"
    }
    if {$length > $lmax + $slack} {
        error "L of $length um is beyond the longest characterised gate, $lmax um"
    }
    if {$vds <= 0} {
        error "VDS of $vds V is not positive"
    }
    if {$vsb < -$slack} {
        error "VSB of $vsb V forward-biases the source junction"
    }
    if {$vds + $vsb > $rating + $slack} {
        error "VDS of $vds V at VSB of $vsb V puts the drain [expr {$vds + $vsb}] V from the bulk, beyond the $rating V rating"
    }
}

# VGS runs from 0 until the gate reaches the rating above the bulk
proc luzag::characterise::points {vsb} {
    variable rating
    variable step
    variable slack
    return [expr {int(floor(($rating - $vsb + $slack) / $step))}]
}

# a row needs two sweep points on each side for g3
proc luzag::characterise::row_points {vsb} {
    variable rows_every
    set last [points $vsb]
    set rows {}
    for {set index $rows_every} {$index + 2 <= $last} {incr index $rows_every} {
        lappend rows $index
    }
    if {[llength $rows] == 0} {
        error "VSB of $vsb V leaves no gate range for a table row"
    }
    return $rows
}

proc luzag::characterise::probe {name quantity {instance x1}} {
    return "@n.$instance.n$name\[$quantity\]"
}

proc luzag::characterise::capacitance_probes {name} {
    variable capacitances
    return [lmap quantity $capacitances {probe $name $quantity x2}]
}

# one finger of the given width, as the extracted netlist holds every finger
proc luzag::characterise::deck {kit name corner length width vds_list vsb_list} {
    variable step
    variable frequency
    variable rows_every
    foreach vds $vds_list {
        foreach vsb $vsb_list {
            check $name $length $width $vds $vsb
        }
    }
    set sign [dict get [device $name] polarity]
    set netlist [list \
        ".option reltol=1e-9" \
        "vd drain 0 0" \
        "vg gate 0 dc 0 ac 1" \
        "vb bulk 0 0" \
        "hsense sense 0 vd 1" \
        "x1 drain gate 0 bulk $name w=[format %g $width]u l=${length}u ng=1"]

    # the drain current noise flows through vd, and the 1 ohm CCVS gives it as a voltage
    set control [list "set numdgt=12" "set wr_singlescale" "set wr_vecnames"]
    set biases {}
    foreach vds $vds_list {
        foreach vsb $vsb_list {
            lappend biases [list "alter vd dc = [expr {$sign * $vds}]" "alter vb dc = [expr {-$sign * $vsb}]"] $vsb
        }
    }
    set index 0
    foreach {alters vsb} $biases {
        lappend control {*}$alters
        foreach row [row_points $vsb] {
            lappend control \
                "alter vg dc = [format %.6g [expr {$sign * $row * $step}]]" \
                "noise v(sense) vg lin 1 $frequency $frequency" \
                "echo sid_${index}_$row = \$&onoise_spectrum >> noise.txt" \
                "destroy all"
        }
        incr index
    }

    # device quantities are saved only now, since a save list would also drop the noise vectors
    set probes [list i(vd) [probe $name gds]]
    lappend control "save $probes" {*}[sweeps $biases $sign 1 sweep $probes]

    # The twin is a circuit of its own, written out by echo and sourced, so that it costs nothing in the
    # noise runs. circbyline would do it in place, but it lowers the case of the kit's file names.
    set twin_netlist [list "* twin of two fingers" {*}[luzag::ngspice::corner_lines $kit $corner] ".option seed=1" \
        ".option reltol=1e-9" "vd drain 0 0" "vg gate 0 0" "vb bulk 0 0" \
        "x2 drain gate 0 bulk $name w=[format %g [expr {2 * $width}]]u l=${length}u ng=2" .end]
    lappend control "echo \"[lindex $twin_netlist 0]\" > twin.cir"
    foreach line [lrange $twin_netlist 1 end] {
        lappend control "echo $line >> twin.cir"
    }
    set twin [capacitance_probes $name]
    lappend control "source twin.cir" "save $twin" {*}[sweeps $biases $sign $rows_every caps $twin]
    return [luzag::ngspice::deck $kit $corner \
        "characterisation of $name at $corner, L $length um, one finger of [format %g $width] um" \
        $netlist $control]
}

# the last sweep step on which the twin has a point
proc luzag::characterise::twin_points {vsb} {
    variable rows_every
    return [expr {[points $vsb] / $rows_every * $rows_every}]
}

# a DC sweep of the gate at each drain and bulk bias in steps of every sweep steps, each written to
# NAME-INDEX.txt
proc luzag::characterise::sweeps {biases sign every name probes} {
    variable step
    set lines {}
    set index 0
    foreach {alters vsb} $biases {
        set stop [format %.6g [expr {$sign * ([points $vsb] / $every * $every) * $step}]]
        lappend lines {*}$alters "dc vg 0 $stop [expr {$sign * $every * $step}]" "wrdata $name-$index.txt $probes" \
            "destroy all"
        incr index
    }
    return $lines
}

proc luzag::characterise::read_numbers {path columns count} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set lines [split [string trim [fileutil::cat $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        error "$path has columns '[join $header { }]', not '[join $columns { }]'"
    }
    set data [lrange $lines 1 end]
    if {[llength $data] != $count} {
        error "$path has [llength $data] rows, not $count"
    }
    set rows {}
    foreach line $data {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $columns]} {
            error "$path has a row of [llength $row] numbers: '$line'"
        }
        # each value is checked by the line's one scan for nan or inf and its own test as a double, since
        # a proc call on each of some 20000 values a run took a third of the time of characterisation
        set bad [regexp -nocase {nan|inf} $line]
        foreach value $row {
            if {$bad || ![string is double -strict $value]} {
                if {![luzag::finite $value]} {
                    error "$path has '$value', which is not a finite number"
                }
            }
        }
        lappend rows $row
    }
    return $rows
}

proc luzag::characterise::read_noise {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set values {}
    foreach line [split [string trim [fileutil::cat $path]] \n] {
        if {![regexp {^sid_(\d+)_(\d+) = (\S*)$} $line -> bias row value]} {
            error "$path has a line that is not a noise value: '$line'"
        }
        if {![luzag::finite $value]} {
            error "$path gives '$value' for sid_${bias}_$row, which is not a finite number"
        }
        if {[dict exists $values $bias $row]} {
            error "$path gives sid_${bias}_$row twice"
        }
        dict set values $bias $row [expr {double($value) ** 2}]
    }
    return $values
}

# rows of one run, with PMOS voltages and currents as magnitudes so both devices read alike. Near
# VGS = 0 junction and gate-induced leakage can make ID fall as VGS rises, where g1 and the NEF mean
# nothing, so each sweep's rows start above the last point with g1 <= 0.
proc luzag::characterise::collect {folder name corner length vds_list vsb_list} {
    variable step
    variable boltzmann
    variable rows_every
    set sign [dict get [device $name] polarity]
    set four_kt [expr {4 * $boltzmann * (273.15 + [dict get [luzag::ngspice::corner $corner] temp])}]
    set columns [list v-sweep i(vd) [probe $name gds]]
    set twin [list v-sweep {*}[capacitance_probes $name]]
    set noise [read_noise [file join $folder noise.txt]]

    set rows {}
    set index 0
    foreach vds $vds_list {
        foreach vsb $vsb_list {
            set sweep [read_numbers [file join $folder sweep-$index.txt] $columns [expr {[points $vsb] + 1}]]
            set caps [read_numbers [file join $folder caps-$index.txt] $twin [expr {[twin_points $vsb] / $rows_every + 1}]]
            set current [lmap point $sweep {expr {-$sign * [lindex $point 1]}}]
            set kept {}
            foreach row [row_points $vsb] {
                if {![dict exists $noise $index $row]} {
                    error "[file join $folder noise.txt] lacks sid_${index}_$row"
                }
                lassign [lrange $current [expr {$row - 2}] [expr {$row + 2}]] i_2 i_1 i0 i1 i2
                set g1 [expr {($i1 - $i_1) / (2 * $step)}]
                if {$g1 <= 0} {
                    set kept {}
                    continue
                }
                set g2 [expr {($i1 - 2 * $i0 + $i_1) / (2 * $step ** 2)}]
                set g3 [expr {($i2 - 2 * $i1 + 2 * $i_1 - $i_2) / (12 * $step ** 3)}]
                lassign [lindex $sweep $row] vg - gds
                lassign [lindex $caps [expr {$row / $rows_every}]] twin_vg cgg cgsol cgdol cgd cdg cjd cbd
                if {abs($twin_vg - $vg) > 1e-6} {
                    error "[file join $folder caps-$index.txt] has VGS [format %g [expr {abs($twin_vg)}]] V where\
                        the sweep has [format %g [expr {abs($vg)}]] V"
                }
                set sid [dict get $noise $index $row]
                lappend kept [list $length [format %.3f [expr {$sign * $vg}]] $vds $vsb \
                    $i0 $g1 $g2 $g3 $gds [expr {($cgg + $cgsol + $cgdol) / 2}] [expr {($cgd + $cgdol) / 2}] \
                    [expr {($cdg + $cgdol) / 2}] [expr {($cjd + $cbd) / 2}] $sid [expr {$sid / ($four_kt * $g1)}]]
            }
            if {[llength $kept] == 0} {
                error "g1 is nowhere positive at VDS $vds V, VSB $vsb V in $folder"
            }
            lappend rows {*}$kept
            incr index
        }
    }
    return $rows
}

# the rows of one run that ended well, or the reason it gave none, kept by its folder
proc luzag::characterise::collect_run {readers grid folder reason} {
    variable collected
    if {$reason ne ""} {
        set collected($folder) [list 1 $reason]
        return
    }
    lassign [dict get $readers $folder] name - corner length
    set failed [catch {collect $folder $name $corner $length [dict get $grid vds] [dict get $grid vsb]} rows]
    set collected($folder) [list $failed $rows]
}

proc luzag::characterise::format_row {row} {
    lassign $row length vgs vds vsb
    set text [list [format %g $length] $vgs [format %g $vds] [format %g $vsb]]
    foreach value [lrange $row 4 end] {
        lappend text [format %.6e $value]
    }
    return [join $text \t]
}

proc luzag::characterise::write_table {path rows} {
    variable columns
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $columns \t]
    foreach row $rows {
        puts $channel [format_row $row]
    }
    close $channel
}

proc luzag::characterise::read_table {path} {
    variable columns
    if {![file isfile $path]} {
        error "table $path is missing"
    }
    set lines [split [string trim [fileutil::cat $path]] \n]
    set header [split [lindex $lines 0] \t]
    if {$header ne $columns} {
        set missing [lmap column $columns {if {$column in $header} continue; set column}]
        if {[llength $missing] > 0} {
            error "table $path has no column [join $missing {, }], so it was written by an older luzag\
                characterise and must be written again"
        }
        error "table $path does not start with the header [join $columns { }]"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [split $line \t]
        if {[llength $values] != [llength $columns]} {
            error "table $path has a row of [llength $values] fields: '$line'"
        }
        foreach value $values {
            if {![luzag::finite $value]} {
                error "table $path has '$value', which is not a finite number"
            }
        }
        set row {}
        foreach column $columns value $values {
            dict set row $column $value
        }
        lappend rows $row
    }
    return $rows
}

proc luzag::characterise::key {row} {
    return [list [format %g [dict get $row l_um]] [format %.3f [dict get $row vgs_v]] \
        [format %g [dict get $row vds_v]] [format %g [dict get $row vsb_v]]]
}

proc luzag::characterise::lookup {rows length vgs vds vsb} {
    set wanted [key [dict create l_um $length vgs_v $vgs vds_v $vds vsb_v $vsb]]
    foreach row $rows {
        if {[key $row] eq $wanted} {
            return $row
        }
    }
    error "no table row at L $length um, VGS $vgs V, VDS $vds V, VSB $vsb V"
}

# corners are visited in the order of the specification table, so ties and results do not depend on
# the order in which the runs finished or were asked for
proc luzag::characterise::worst {values sense} {
    if {$sense ni {least greatest}} {
        error "sense '$sense' is neither least nor greatest"
    }
    set order [luzag::ngspice::corner_names]
    foreach corner [dict keys $values] {
        if {$corner ni $order} {
            error "unknown corner '$corner' among the values"
        }
    }
    set pick {}
    foreach corner $order {
        if {![dict exists $values $corner]} {
            continue
        }
        set value [dict get $values $corner]
        if {![luzag::finite $value]} {
            error "value '$value' at $corner is not a number"
        }
        if {$pick eq ""
            || ($sense eq "least" && $value < [lindex $pick 1])
            || ($sense eq "greatest" && $value > [lindex $pick 1])} {
            set pick [list $corner $value]
        }
    }
    if {$pick eq ""} {
        error "no values to pick the worst corner from"
    }
    return $pick
}

# the least g1 and the greatest NEF over the corners at each bias point that every corner's table holds
proc luzag::characterise::write_worst {path tables} {
    set keys {}
    set g1 {}
    set nef {}
    foreach corner [dict keys $tables] {
        foreach row [dict get $tables $corner] {
            set key [key $row]
            if {![dict exists $g1 $key]} {
                lappend keys $key
            }
            dict set g1 $key $corner [dict get $row g1_s]
            dict set nef $key $corner [dict get $row nef]
        }
    }
    set lines [list [join {l_um vgs_v vds_v vsb_v g1_least_s g1_corner nef_greatest nef_corner} \t]]
    foreach key [lsort -dictionary $keys] {
        if {[dict size [dict get $g1 $key]] != [dict size $tables]} {
            continue
        }
        lassign [worst [dict get $g1 $key] least] g1_corner g1_value
        lassign [worst [dict get $nef $key] greatest] nef_corner nef_value
        lappend lines [join [list {*}$key $g1_value $g1_corner $nef_value $nef_corner] \t]
    }
    if {[llength $lines] == 1} {
        error "no bias point is in every corner's table"
    }
    fileutil::writeFile $path [join $lines \n]\n
}

proc luzag::characterise::run_folder {out name corner length width} {
    return [file join $out run $name-$corner-l[format %g $length]-finger[format %g $width]]
}

# options are checked and every deck is made before an earlier table is removed or a run started, and a
# table is written only once every run has been read
proc luzag::characterise::characterise {kit names corners grid workers out} {
    foreach corner $corners {
        luzag::ngspice::corner $corner
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        error "a corner is named twice in '$corners'"
    }
    foreach list {devices corners lengths vds vsb} values [list $names $corners \
        [dict get $grid lengths] [dict get $grid vds] [dict get $grid vsb]] {
        if {[llength $values] == 0} {
            error "the list of $list is empty"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "a device is named twice in '$names'"
    }
    foreach name $names {
        device $name
    }
    set widths [finger_list [dict get $grid fingers]]

    set jobs {}
    set runs {}
    foreach name $names {
        foreach width $widths {
            foreach corner $corners {
                foreach length [dict get $grid lengths] {
                    set folder [run_folder $out $name $corner $length $width]
                    lappend jobs $folder [deck $kit $name $corner $length $width \
                        [dict get $grid vds] [dict get $grid vsb]]
                    lappend runs [list $name $width $corner $length [file normalize $folder]]
                }
            }
        }
    }

    file delete -force [file join $out plots]
    foreach name $names {
        file delete -force [file join $out $name]
    }

    # each run is read as it ends, while the next ones go on
    variable collected
    array unset collected
    set readers {}
    foreach run $runs {
        dict set readers [lindex $run end] $run
    }
    set status [luzag::pool::run $kit $jobs $workers [list luzag::characterise::collect_run $readers $grid]]
    set failures {}
    dict for {folder reason} $status {
        if {$reason ne ""} {
            lappend failures $reason
        }
    }
    if {[llength $failures] > 0} {
        error "[llength $failures] of [dict size $status] characterisation runs failed and no table\
            was written, first: [lindex $failures 0]"
    }

    set tables {}
    foreach run $runs {
        lassign $run name width corner length folder
        lassign $collected($folder) failed rows
        if {$failed} {
            error "run in $folder gave no table rows and no table was written: $rows"
        }
        dict lappend tables [list $name $width $corner] {*}$rows
    }
    array unset collected

    set written {}
    foreach name $names {
        foreach width $widths {
            set folder [file join $out $name [finger_folder $width]]
            set sets {}
            foreach corner $corners {
                set path [file join $folder $corner.tsv]
                write_table $path [dict get $tables [list $name $width $corner]]
                dict set sets $corner [read_table $path]
                lappend written $path
            }
            set path [file join $folder worst.tsv]
            write_worst $path $sets
            lappend written $path
        }
    }
    return $written
}

proc luzag::characterise::main {arguments} {
    variable grid
    variable devices
    set options [dict create -kit ihp-sg13g2 -devices [dict keys $devices] \
        -corners [luzag::ngspice::corner_names] -workers "" -plots 1 \
        -out [luzag::ngspice::folder characterise]]
    foreach name [dict keys $grid] {
        dict set options -$name [dict get $grid $name]
    }
    set options [luzag::options $options $arguments]

    set kit [dict get $options -kit]
    luzag::ngspice::kit_root $kit
    set workers [dict get $options -workers]
    if {$workers eq ""} {
        set workers [luzag::pool::workers [luzag::pool::cores]]
    }
    set use {}
    foreach name [dict keys $grid] {
        dict set use $name [dict get $options -$name]
    }
    set plots [dict get $options -plots]
    if {![string is boolean -strict $plots]} {
        error "-plots '$plots' is neither 1 nor 0"
    }
    if {$plots && "tt" ni [dict get $options -corners]} {
        error "the plots are drawn at tt, so -corners needs tt or -plots needs 0"
    }
    set out [file normalize [dict get $options -out]]
    set written [characterise $kit [dict get $options -devices] [dict get $options -corners] $use $workers $out]
    if {$plots} {
        lappend written {*}[luzag::plot::characterise $out [dict get $options -devices] \
            [finger_list [dict get $use fingers]]]
    }
    return $written
}
