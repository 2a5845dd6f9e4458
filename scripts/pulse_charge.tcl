source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval pulse_charge {
    variable columns {time load clock ready}
    # A pulse of 20-clock phases can repeat at the earliest 47 clocks after its
    # anodic start: 20 anodic, 5 of GAP, 20 cathodic, the IDLE clock that takes
    # the next rising STIM and the priming clock into CAL.
    variable repeat_clocks 47
}

proc pulse_charge::load {path} {
    variable columns
    return [waveform::load $path $columns pulse_charge]
}

# Times at which a column crosses a level inside a window, each as
# {time rise} or {time fall}.
proc pulse_charge::crossings {table name level from to} {
    set found {}
    set previous_time {}
    set previous_value {}
    foreach time [dict get $table time] value [dict get $table $name] {
        if {$time > $to} break
        if {$time >= $from && $previous_value ne ""} {
            set below_before [expr {$previous_value < $level}]
            set below_now [expr {$value < $level}]
            if {$below_before != $below_now} {
                set when [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time)
                                / ($value - $previous_value)}]
                lappend found [list $when [expr {$below_now ? "fall" : "rise"}]]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# Rising clock edges of the whole run, read at half the clock's swing.
proc pulse_charge::clock_edges {table} {
    set values [dict get $table clock]
    set level [expr {0.5 * [tcl::mathfunc::max {*}$values]}]
    set times [dict get $table time]
    set edges {}
    foreach crossing [pulse_charge::crossings $table clock $level [lindex $times 0] [lindex $times end]] {
        lassign $crossing when direction
        if {$direction eq "rise"} {lappend edges $when}
    }
    if {[llength $edges] < 2} {
        error "pulse_charge: the clock has fewer than two rising edges"
    }
    return $edges
}

proc pulse_charge::edge_before {edges when} {
    set last {}
    foreach edge $edges {
        if {$edge > $when} break
        set last $edge
    }
    if {$last eq ""} {
        error "pulse_charge: no clock edge before $when s"
    }
    return $last
}

# The two half-amplitude crossings of one phase. sign is 1 for the anodic
# phase and -1 for the cathodic one. The level is first half the peak, then
# half the plateau read midway between the first crossings, so that a
# starting overshoot does not move it.
proc pulse_charge::phase {table sign from to what} {
    set values {}
    foreach time [dict get $table time] value [dict get $table load] {
        if {$time >= $from && $time <= $to} {lappend values [expr {$sign * $value}]}
    }
    if {[llength $values] == 0} {
        error "pulse_charge: no samples between $from and $to s"
    }
    set peak [expr {$sign * [tcl::mathfunc::max {*}$values]}]
    if {$sign * $peak <= 0} {
        error "pulse_charge: no $what phase between $from and $to s"
    }
    set level [expr {0.5 * $peak}]
    foreach pass {peak plateau} {
        set found [pulse_charge::crossings $table load $level $from $to]
        if {[llength $found] != 2} {
            error "pulse_charge: the $what phase crosses half amplitude [llength $found] times\
                   between $from and $to s, not twice"
        }
        lassign [lindex $found 0] start start_direction
        lassign [lindex $found 1] stop
        if {($sign > 0) != ($start_direction eq "rise")} {
            error "pulse_charge: the $what phase starts with the wrong sign between $from and $to s"
        }
        set plateau [waveform::at $table load [expr {0.5 * ($start + $stop)}]]
        if {$sign * $plateau <= 0} {
            error "pulse_charge: the $what phase has no plateau between $from and $to s"
        }
        set level [expr {0.5 * $plateau}]
    }
    return [list $start $stop $plateau]
}

# Figures of one run, as name value pairs. Each window is CODE:FROM:TO and
# holds one whole biphasic pulse with its tail, started from READY.
proc pulse_charge::figures {table windows} {
    variable repeat_clocks
    set edges [pulse_charge::clock_edges $table]
    set clock_period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    set high [expr {0.5 * [tcl::mathfunc::max {*}[dict get $table clock]]}]
    set figures {}
    set worst -1.0
    foreach window $windows {
        set fields [split $window :]
        lassign $fields code from to
        if {[llength $fields] != 3 || ![string is integer -strict $code] || $code < 1 || $code > 31
                || ![string is double -strict $from] || ![string is double -strict $to] || $from >= $to} {
            error "pulse_charge: bad window '$window'"
        }
        if {[waveform::at $table ready $from] < $high} {
            error "pulse_charge: READY is low at $from s, the start of window '$window'"
        }
        lassign [pulse_charge::phase $table 1 $from $to anodic] anodic_start anodic_stop anodic_level
        lassign [pulse_charge::phase $table -1 $anodic_stop $to cathodic] cathodic_start cathodic_stop cathodic_level

        # A pulse at the wrong amplitude, or with one DAC off, must not pass as balanced.
        set nominal [expr {5e-6 * $code}]
        foreach what {anodic cathodic} level [list $anodic_level $cathodic_level] {
            if {abs(abs($level) - $nominal) > 0.1 * $nominal} {
                error [format "pulse_charge: the %s plateau of window '%s' is %.2f uA, not within 10 %% of %.2f uA" \
                           $what $window [expr {1e6 * abs($level)}] [expr {1e6 * $nominal}]]
            }
        }

        set charge [waveform::integral $table load $from $to]
        lappend figures anodic_${code}_ua [expr {1e6 * $anodic_level}] cathodic_${code}_ua [expr {-1e6 * $cathodic_level}]
        lappend figures charge_${code}_pc [expr {1e12 * $charge}]
        lappend figures anodic_width_${code}_us [expr {1e6 * ($anodic_stop - $anodic_start)}]
        lappend figures cathodic_width_${code}_us [expr {1e6 * ($cathodic_stop - $cathodic_start)}]
        foreach name {anodic_start anodic_stop cathodic_start cathodic_stop} {
            set when [set $name]
            lappend figures ${name}_${code}_ns [expr {1e9 * ($when - [pulse_charge::edge_before $edges $when])}]
        }
        if {abs($charge) > $worst} {set worst [expr {abs($charge)}]}
    }
    set period [expr {$repeat_clocks * $clock_period}]
    lappend figures period_us [expr {1e6 * $period}] charge_na [expr {1e9 * $worst / $period}]
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "pulse_charge.tcl"} {
    waveform::main pulse_charge $argv
}
