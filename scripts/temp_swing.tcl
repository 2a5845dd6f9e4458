source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval swing {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable hot 85
    variable cold -20
    variable codes {22 28}
    # READY is read in the SAR deck at these times, one a code. The second
    # code is written at 155 us, so READY must have fallen in between.
    variable ready_times {150e-6 278e-6}
    variable code_change 155e-6
    # Each CHECK of the use deck lies inside its window.
    variable windows {22:40e-6:275e-6 28:280e-6:510e-6}
}

# RUNS
# Each deck runs in a folder of its own, so that the files it writes and the
# cosimulation's do not meet. All run side by side, one ngspice each.
proc swing::spice_in {folders} {
    set runs {}
    foreach folder $folders {
        set here [pwd]
        cd $folder
        lappend runs $folder [open "|ngspice -b run.sp >& run.log" w]
        cd $here
    }
    set failures {}
    foreach {folder run} $runs {
        if {[catch {close $run} message]} {
            lappend failures "temp_swing: ngspice failed in [file normalize $folder]: $message"
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    foreach folder $folders {
        model::check_log [file join $folder run.log]
    }
}

proc swing::compose {deck folder header netlist overrides} {
    variable root
    file mkdir $folder
    model::spiceinit $folder
    model::compose [file join $root benches $deck] $header $netlist [file join $folder run.sp] $overrides
}

# TRIMS OF A SAR RUN
# The trim at each code is read while READY is high, and READY must fall
# between the two readings, so that the second trim is the second code's.
proc swing::trims {path} {
    variable codes
    variable ready_times
    variable code_change
    set table [waveform::load $path {time ready trim} temp_swing]
    set trims {}
    foreach code $codes when $ready_times {
        if {[waveform::at $table ready $when temp_swing] < 0.5} {
            error "temp_swing: READY is low at $when s in $path (code $code)"
        }
        set value [waveform::at $table trim $when temp_swing]
        if {abs($value - round($value)) > 0.1 || $value < 0 || $value > 31} {
            error "temp_swing: the trim at $when s in $path reads $value, not a code"
        }
        lappend trims [expr {int(round($value))}]
    }
    set rerun 0
    foreach time [dict get $table time] ready [dict get $table ready] {
        if {$time > $code_change && $time < [lindex $ready_times 1] && $ready < 0.5} {
            set rerun 1
            break
        }
    }
    if {!$rerun} {
        error "temp_swing: READY never fell after the code change in $path"
    }
    return $trims
}

# FIGURES
# Residuals of one use run, named after the temperatures of the SAR and of
# the use, and the worst over both runs.
proc swing::figures {runs} {
    variable codes
    variable windows
    set figures {}
    set worst -1.0
    set worst_drive -1.0
    foreach {name trims path} $runs {
        set readings [readings::figures [readings::load $path] $windows]
        foreach code $codes trim $trims {
            if {[dict get $readings trim_$code] != $trim} {
                error "temp_swing: $path holds trim [dict get $readings trim_$code] at code $code, not $trim"
            }
            lappend figures ${name}_trim_$code $trim ${name}_residual_${code}_na [dict get $readings residual_${code}_na]
        }
        set worst [expr {max($worst, [dict get $readings residual_na])}]
        set worst_drive [expr {max($worst_drive, [dict get $readings drive_err_pct])}]
    }
    lappend figures residual_na $worst drive_err_pct $worst_drive
    return $figures
}

# The SAR runs at each end of the temperature range, and each trim is then
# held into a CHECK at the other end, at the corner's process and supply.
proc swing::bench {} {
    variable root
    variable hot
    variable cold
    lassign [model::environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDL}] \
        dir header netlist vdd vddl
    if {![file exists [file join $root build seq_cosim.vvp]]} {
        error "temp_swing: build/seq_cosim.vvp is missing; run make all"
    }
    cd $dir
    swing::compose swing_sar.sp sar_hot $header $netlist [list vdd $vdd vddl $vddl temp_run $hot]
    swing::compose swing_sar.sp sar_cold $header $netlist [list vdd $vdd vddl $vddl temp_run $cold]
    swing::spice_in {sar_hot sar_cold}
    set hot_trims [swing::trims sar_hot/trims.txt]
    set cold_trims [swing::trims sar_cold/trims.txt]

    swing::compose swing_use.sp hot_to_cold $header $netlist \
        [list vdd $vdd vddl $vddl temp_run $cold trim_a [lindex $hot_trims 0] trim_b [lindex $hot_trims 1]]
    swing::compose swing_use.sp cold_to_hot $header $netlist \
        [list vdd $vdd vddl $vddl temp_run $hot trim_a [lindex $cold_trims 0] trim_b [lindex $cold_trims 1]]
    swing::spice_in {hot_to_cold cold_to_hot}

    model::print [swing::figures [list hot_to_cold $hot_trims hot_to_cold/readings.txt \
                                      cold_to_hot $cold_trims cold_to_hot/readings.txt]]
}

if {[info exists argv0] && [file tail $argv0] eq "temp_swing.tcl"} {
    if {[catch {
        switch -- [lindex $argv 0] {
            bench {swing::bench}
            default {error "usage: temp_swing.tcl bench"}
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
