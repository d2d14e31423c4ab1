namespace eval luzag::plot {
    variable script [file join [file dirname [file normalize [info script]]] characterise.gp]
}

# the bias of the plots is the grid's VDS nearest 1 V and its least VSB
proc luzag::plot::bias {rows} {
    set vds_list [lsort -real -unique [lmap row $rows {dict get $row vds_v}]]
    set vsb_list [lsort -real -unique [lmap row $rows {dict get $row vsb_v}]]
    set nearest [lindex $vds_list 0]
    foreach vds $vds_list {
        if {abs($vds - 1.0) < abs($nearest - 1.0)} {
            set nearest $vds
        }
    }
    return [list $nearest [lindex $vsb_list 0]]
}

# one set of plots for each finger width
proc luzag::plot::characterise {out names widths} {
    variable script
    unset -nocomplain ::auto_execs(gnuplot)
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH, so the characterisation plots cannot be drawn"
    }
    set folder [file join $out plots]
    file delete -force $folder
    file mkdir $folder

    set written {}
    foreach name $names {
        foreach width $widths {
            set finger [luzag::characterise::finger_folder $width]
            set stem $name-$finger
            set rows [luzag::characterise::read_table [file join $out $name $finger tt.tsv]]
            lassign [bias $rows] vds vsb
            set lengths {}
            set data {}
            foreach row $rows {
                if {[dict get $row vds_v] != $vds || [dict get $row vsb_v] != $vsb} {
                    continue
                }
                set length [format %g [dict get $row l_um]]
                if {$length ni $lengths} {
                    lappend lengths $length
                }
                dict lappend data $length [join [lmap column {vgs_v id_a g1_s g2_a_v2 g3_a_v3 nef} \
                    {dict get $row $column}] \t]
            }
            foreach length $lengths {
                fileutil::writeFile [file join $folder $stem-l$length.dat] [join [dict get $data $length] \n]\n
            }
            set settings [format {folder='%s'; stem='%s'; title='%s, one finger of %g um'; lengths='%s';\
                bias='VDS %g V, VSB %g V'} $folder $stem $name $width $lengths $vds $vsb]
            if {[catch {exec gnuplot -e $settings $script 2>@1} message]} {
                error "gnuplot failed on the $stem plots: $message"
            }
            foreach plot {g nef} {
                set path [file join $folder $stem-$plot.svg]
                if {![file isfile $path] || [file size $path] == 0} {
                    error "gnuplot left no plot $path"
                }
                lappend written $path
            }
        }
    }
    return $written
}
