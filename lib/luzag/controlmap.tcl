namespace eval luzag::controlmap {}

proc luzag::controlmap::read_sizes {sizes} {
    set devices [dict get [luzag::netlist::read_sizes $sizes] devices]
    set widths {}
    foreach {name kind d g s b fw l ng} $devices {
        dict set widths $name [expr {double($fw) * $ng}]
    }
    return $widths
}

# input-tail share x = I_in / (I_in + I_load) from the mirror ratios of the sizing file
# Ratios are taken on total width, so they hold only while the mirrored devices share one length.
proc luzag::controlmap::share {widths iref ictrl} {
    foreach name {MREF MTI0 MCD MTC MCS MNA MPA MPL MDL MTL} {
        if {![dict exists $widths $name]} {
            error "sizing file has no device $name of the bias and control map"
        }
        set $name [dict get $widths $name]
    }
    if {$ictrl < 0 || $iref <= 0} {
        error "control map wants iref > 0 and ictrl >= 0"
    }

    set input [expr {$iref * $MTI0 / $MREF + $ictrl * $MTC / $MCD}]
    set source [expr {$iref * $MNA / $MREF * $MPL / $MPA}]
    set diode [expr {$source - $ictrl * $MCS / $MCD}]
    if {$diode <= 0} {
        error "control current [format %g $ictrl] A starves the load-tail diode MDL"
    }
    set load [expr {$diode * $MTL / $MDL}]
    return [dict create input $input load $load x [expr {$input / ($input + $load)}]]
}
