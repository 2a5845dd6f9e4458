source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval readings {
    variable columns {time s5 load mc source sink trim}
    variable hold 200e-6
}

proc readings::load {path} {
    variable columns
    return [waveform::load $path $columns readings]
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
proc readings::figures {table windows} {
    variable hold
    set figures {}
    set worst_residual -1.0
    set worst_drive -1.0
    foreach window $windows {
        lassign [split $window :] code from to
        if {![string is integer -strict $code] || $code < 1 || $code > 31} {
            error "readings: bad code in '$window'"
        }
        set when [expr {[readings::opening $table $from $to] + $hold}]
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
    }
    lappend figures residual_na $worst_residual drive_err_pct $worst_drive
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "readings.tcl"} {
    waveform::main readings $argv
}
