source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval readings {
    variable columns {time s5 load mc source sink trim}
    variable required {}
    variable hold 200e-6
}

# Optional columns asked for on the command line (cal) are required as well.
proc readings::load {path} {
    variable columns
    variable required
    return [waveform::load $path [concat $columns $required] readings]
}

# First falling crossing of S5's gate through half its swing inside a window.
proc readings::opening {table from to} {
    set times [dict get $table time]
    set gate [dict get $table s5]
    set top [tcl::mathfunc::max {*}$gate]
    set threshold [expr {$top / 2.0}]
    set previous_time {}
    set previous_gate {}
    foreach time $times value $gate {
        if {$time >= $from && $time <= $to && $previous_gate ne ""
                && $previous_gate >= $threshold && $value < $threshold} {
            return [expr {$previous_time + ($previous_gate - $threshold) * ($time - $previous_time)
                          / ($previous_gate - $value)}]
        }
        set previous_time $time
        set previous_gate $value
    }
    error "readings: S5 does not open between $from and $to s"
}

# Figures of one run, as name value pairs. Each window is CODE:FROM:TO around
# one CHECK, and its reading is taken 200 us after S5 first opens inside it.
# Where the run holds CAL, CAL is also read at the opening itself, and the
# highest of these is the one nearest the top of CAL's window.
proc readings::figures {table windows} {
    variable hold
    set figures {}
    set worst_residual -1.0
    set worst_drive -1.0
    set highest_cal {}
    foreach window $windows {
        lassign [split $window :] code from to
        if {![string is integer -strict $code] || $code < 1 || $code > 31} {
            error "readings: bad code in '$window'"
        }
        set opening [readings::opening $table $from $to]
        set when [expr {$opening + $hold}]
        set load [waveform::at $table load $when]
        set mc [waveform::at $table mc $when]
        set nominal [expr {5e-6 * $code}]
        set residual [expr {1e9 * abs($load)}]
        lappend figures residual_${code}_na [expr {1e9 * $load}]
        lappend figures precal_${code}_ua [expr {1e6 * ($load + $mc)}]
        lappend figures trim_$code [expr {round([waveform::at $table trim $when])}]
        foreach side {source sink} {
            set current [expr {abs([waveform::at $table $side $when])}]
            lappend figures ${side}_${code}_ua [expr {1e6 * $current}]
            set error [expr {100.0 * abs($current - $nominal) / $nominal}]
            if {$error > $worst_drive} {set worst_drive $error}
        }
        if {$residual > $worst_residual} {set worst_residual $residual}

        if {[dict exists $table cal]} {
            set cal [waveform::at $table cal $opening]
            lappend figures cal_${code}_v $cal
            if {$highest_cal eq "" || $cal > $highest_cal} {set highest_cal $cal}
        }
    }
    lappend figures residual_na $worst_residual drive_err_pct $worst_drive
    if {$highest_cal ne ""} {
        lappend figures cal_v $highest_cal
    }
    return $figures
}

# readings.tcl [-cal] FILE CODE:FROM:TO ...
if {[info exists argv0] && [file tail $argv0] eq "readings.tcl"} {
    set arguments $argv
    if {[lindex $arguments 0] eq "-cal"} {
        lappend readings::required cal
        set arguments [lrange $arguments 1 end]
    }
    waveform::main readings $arguments
}
