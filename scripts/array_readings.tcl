source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval array4 {
    variable columns {
        array {time load0 load1 load2 load3 s5_0 s5_1 s5_2 s5_3 elec0 elec1 elec2 elec3 sink0
               trim0 trim1 trim2 trim3}
        monitor {time supply flags}
    }
    variable clock 5e-6
    variable hold 200e-6
    variable settle 2e-6

    # SCHEDULES OF benches/array.sp AND benches/array_monitor.sp
    # Each channel's first CHECK with its code, and channel 0's activity as the
    # aggressor (its CHECK's end, new code, SAR and two pulses). The times at
    # which the flags are read with the flags expected there, and the idle window.
    variable checks {0 {4 140e-6 390e-6} 1 {17 195e-6 445e-6} 2 {31 250e-6 500e-6} 3 {9 305e-6 555e-6}}
    variable activity {390e-6 1020e-6}
    variable pulses {530e-6 1020e-6}
    variable pulse_span [expr {46 * 5e-6}]
    variable victims {1 2 3}
    variable flag_reads {799e-6 {ehi {2} elo {}} 856e-6 {ehi {2} elo {1}}}
    variable idle {860e-6 880e-6}
}

proc array4::load {path kind} {
    variable columns
    return [waveform::load $path [dict get $columns $kind] array]
}

# Times at which a column crosses a level, rising or falling, between two times.
proc array4::crossings {table name level direction from to} {
    set found {}
    set previous_time {}
    set previous_value {}
    foreach time [dict get $table time] value [dict get $table $name] {
        if {$previous_time ne "" && $time >= $from && $previous_time <= $to} {
            set up [expr {$previous_value < $level && $value >= $level}]
            set down [expr {$previous_value >= $level && $value < $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend found [expr {$previous_time + ($level - $previous_value)
                                     * ($time - $previous_time) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

proc array4::mean {table name from to} {
    return [expr {[waveform::integral $table $name $from $to array] / ($to - $from)}]
}

# S5 openings of one channel: falling crossings of its gate through half its swing.
proc array4::openings {table channel from to} {
    set gate [dict get $table s5_$channel]
    set level [expr {[tcl::mathfunc::max {*}$gate] / 2.0}]
    return [array4::crossings $table s5_$channel $level fall $from $to]
}

# The stretch after an S5 opening in which both DACs drive ELEC, less the
# settling after the switch-over, or an error if there is none.
proc array4::hold_window {table channel opening} {
    variable settle
    variable clock
    set on [lindex [array4::crossings $table elec$channel 0.5 rise $opening [expr {$opening + $clock}]] 0]
    if {$on eq ""} {
        error "array: channel $channel does not drive ELEC after its S5 opening at $opening s"
    }
    set off [lindex [array4::crossings $table elec$channel 0.5 fall $on [lindex [dict get $table time] end]] 0]
    if {$off eq ""} {
        error "array: channel $channel still drives ELEC at the end of the run"
    }
    return [list [expr {$on + $settle}] [expr {$off - 0.2e-6}]]
}

# Channel 0's PRIME, GAP and CATHODIC edges in its pulses. PRIME is the clock
# before the pDAC reaches ELEC, GAP is the pDAC leaving ELEC, CATHODIC the nDAC
# reaching it.
proc array4::aggressor_edges {table} {
    variable pulses
    variable clock
    lassign $pulses from to
    set edges {}
    foreach time [array4::crossings $table elec0 0.5 rise $from $to] {
        lappend edges prime [expr {$time - $clock}]
    }
    foreach time [array4::crossings $table elec0 0.5 fall $from $to] {
        lappend edges gap $time
    }
    foreach time [array4::crossings $table sink0 0.5 rise $from $to] {
        lappend edges cathodic $time
    }
    if {[llength $edges] != 12} {
        error "array: channel 0 shows [expr {[llength $edges] / 2}] pulse edges, not 6"
    }
    return $edges
}

# The aggressor's edge and clock offset for a victim's hold, whose decision is
# the rising edge half a clock before S5 opens.
proc array4::case {edges opening} {
    variable clock
    set decision [expr {$opening - $clock / 2.0}]
    set best {}
    foreach {kind time} $edges {
        set offset [expr {($decision - $time) / $clock}]
        if {$offset > -0.2 && $offset < 3.2} {
            set best [list $kind [expr {round($offset)}] $time]
        }
    }
    return $best
}

proc array4::figures {table} {
    variable checks
    variable hold
    variable activity
    variable victims
    variable pulse_span
    set figures {}

    # RESIDUAL 200 US AFTER EACH CHANNEL'S FIRST S5 OPENING
    set base [dict create]
    foreach {channel window} $checks {
        lassign $window code from to
        set opening [lindex [array4::openings $table $channel $from $to] 0]
        if {$opening eq ""} {
            error "array: channel $channel's S5 does not open between $from and $to s"
        }
        set load [waveform::at $table load$channel [expr {$opening + $hold}] array]
        dict set base $channel $load
        lappend figures residual_na [expr {1e9 * abs($load)}]
        lappend figures residual_${channel}_na [expr {1e9 * $load}]
        lappend figures trim_$channel [expr {round([waveform::at $table trim$channel [expr {$opening + $hold}] array])}]
    }

    # CROSSTALK
    # Each victim hold inside the aggressor's activity, classed by the aggressor's
    # nearest edge before it, and each victim's mean load current over all its
    # holds in that activity.
    set edges [array4::aggressor_edges $table]
    lassign $activity from to
    set worst_shift 0.0
    set cases {}
    foreach victim $victims {
        set charge 0.0
        set span 0.0
        set windows {}
        foreach opening [array4::openings $table $victim 0 $to] {
            # An opening that ends a SAR's ACAL is followed by IDLE, not by a hold.
            set case [array4::case $edges $opening]
            if {[catch {array4::hold_window $table $victim $opening} window]} {
                if {$case ne ""} {error $window}
                continue
            }
            lassign $window start stop
            if {$stop < $from} continue
            set start [expr {max($start, $from)}]
            set stop [expr {min($stop, $to)}]
            if {$stop <= $start} continue
            lappend windows $start $stop
            set charge [expr {$charge + [waveform::integral $table load$victim $start $stop array]}]
            set span [expr {$span + $stop - $start}]
            if {$case ne ""} {
                lassign $case kind offset
                set reading [array4::mean $table load$victim $start $stop]
                lappend cases $kind
                lappend figures crosstalk_na [expr {1e9 * abs($reading)}]
                lappend figures hold_${kind}_${offset}_ch${victim}_na [expr {1e9 * $reading}]
            }
        }
        if {$span == 0.0} {
            error "array: channel $victim holds nowhere in the aggressor's activity"
        }
        set mean [expr {$charge / $span}]
        lappend figures crosstalk_na [expr {1e9 * abs($mean)}]
        lappend figures activity_ch${victim}_na [expr {1e9 * $mean}]

        # Charge shift a pulse: the mean load current over the victim's holds
        # inside each of the aggressor's pulses, less its residual before the
        # aggressor started, over the pulse's 46 clocks.
        foreach {kind prime} $edges {
            if {$kind ne "prime"} continue
            set end [expr {$prime + $pulse_span}]
            set pulse_charge 0.0
            set pulse_time 0.0
            foreach {start stop} $windows {
                set a [expr {max($start, $prime)}]
                set b [expr {min($stop, $end)}]
                if {$b <= $a} continue
                set pulse_charge [expr {$pulse_charge + [waveform::integral $table load$victim $a $b array]}]
                set pulse_time [expr {$pulse_time + $b - $a}]
            }
            if {$pulse_time == 0.0} continue
            set shift [expr {1e12 * ($pulse_charge / $pulse_time - [dict get $base $victim]) * $pulse_span}]
            lappend figures shift_ch${victim}_pc $shift
            lappend figures covered_ch${victim}_pct [expr {100.0 * $pulse_time / $pulse_span}]
            if {abs($shift) > $worst_shift} {set worst_shift [expr {abs($shift)}]}
        }
    }
    foreach kind {prime gap cathodic} {
        if {[llength [lsearch -all -exact $cases $kind]] != 4} {
            error "array: [llength [lsearch -all -exact $cases $kind]] victim holds after $kind edges, not 4"
        }
    }
    lappend figures charge_shift_pc $worst_shift
    return $figures
}

proc array4::monitor_figures {table} {
    variable flag_reads
    variable idle
    set figures {}

    # MONITOR FLAGS
    # Bits 0 to 3 are EHI[3:0], bits 4 to 7 ELO[3:0].
    set wrong 0
    foreach {when expected} $flag_reads {
        set word [expr {round([waveform::at $table flags $when array])}]
        lappend figures flags_[expr {round($when * 1e6)}]us $word
        foreach {side shift} {ehi 0 elo 4} {
            for {set channel 0} {$channel < 4} {incr channel} {
                set bit [expr {($word >> ($shift + $channel)) & 1}]
                set want [expr {$channel in [dict get $expected $side]}]
                if {$bit != $want} {incr wrong}
            }
        }
    }
    lappend figures wrong_flags $wrong

    # IDLE CURRENT
    lassign $idle from to
    lappend figures iq_ua [expr {-1e6 * [array4::mean $table supply $from $to]}]
    return $figures
}

# array_readings.tcl array|monitor FILE
if {[info exists argv0] && [file tail $argv0] eq "array_readings.tcl"} {
    if {[catch {
        lassign $argv kind path
        if {[llength $argv] != 2 || $kind ni {array monitor}} {
            error "usage: array_readings.tcl array|monitor FILE"
        }
        set table [array4::load $path $kind]
        set figures [expr {$kind eq "array" ? [array4::figures $table] : [array4::monitor_figures $table]}]
        foreach {name value} $figures {
            puts [format "%s = %.6g" $name $value]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
