package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts pulse_charge.tcl]
set cases [file join $here cases]
file mkdir $cases

# CASES
# Synthetic waveforms in wrdata's layout. The clock has a 5 us period and 5 ns
# edges, so its rising edges read at 2.5025 us plus whole periods. The load is
# piecewise linear, each step given as {start end value}, and READY is low
# inside the given spans.
proc clock_at {time} {
    set phase [expr {fmod($time + 2.5e-6, 5e-6)}]
    if {$phase < 5e-9} {return [expr {1.8 * $phase / 5e-9}]}
    if {$phase < 2.5e-6} {return 1.8}
    if {$phase < 2.505e-6} {return [expr {1.8 * (1.0 - ($phase - 2.5e-6) / 5e-9)}]}
    return 0.0
}

proc load_at {steps time} {
    set value 0.0
    foreach step $steps {
        lassign $step start end target
        if {$time >= $end} {
            set value $target
        } elseif {$time > $start} {
            return [expr {$value + ($target - $value) * ($time - $start) / ($end - $start)}]
        }
    }
    return $value
}

proc write_case {name steps low_spans {stop 700e-6}} {
    set times [list 0.0 $stop]
    for {set edge 2.5e-6} {$edge < $stop} {set edge [expr {$edge + 2.5e-6}]} {
        lappend times $edge [expr {$edge + 5e-9}]
    }
    foreach step $steps {
        lappend times [lindex $step 0] [lindex $step 1]
    }
    set path [file join $::cases $name]
    set stream [open $path w]
    puts $stream " time load clock ready"
    foreach time [lsort -real -unique $times] {
        set ready 1.8
        foreach span $low_spans {
            if {$time > [lindex $span 0] && $time < [lindex $span 1]} {set ready 0.0}
        }
        puts $stream [format " %.12e %.12e %.12e %.12e" $time [load_at $steps $time] [clock_at $time] $ready]
    }
    close $stream
    return $path
}

# Code 31 at 155 uA: the anodic phase crosses half amplitude 650 ns after the
# edge at 102.5025 us and 100 ns after the one at 202.5025 us, the cathodic one
# 40 ns after 227.5025 us and 100 ns after 327.5025 us. The anodic phase is
# thus 0.61 us short, and the pulse leaves -94.55 pC.
proc pulse_31 {} {
    return {
        {103.1025e-6 103.2025e-6 155e-6} {202.5525e-6 202.6525e-6 0.0}
        {227.5225e-6 227.5625e-6 -155e-6} {327.5525e-6 327.6525e-6 0.0}
    }
}

# Code 4: both phases 100.05 us wide, 20 uA out and sink uA back.
proc pulse_4 {sink} {
    return [list \
        {402.5425e-6 402.5625e-6 20e-6} {502.5525e-6 502.6525e-6 0.0} \
        [list 527.5425e-6 527.5625e-6 [expr {-$sink}]] {627.5525e-6 627.6525e-6 0.0}]
}

proc two_pulses {name sink} {
    write_case $name [concat [pulse_31] [pulse_4 $sink]] {{100e-6 335e-6} {400e-6 635e-6}}
}

set window_31 31:95e-6:340e-6
set window_4 4:395e-6:640e-6

proc rounded {figures names {digits 2}} {
    set values {}
    foreach name $names {
        lappend values [format %.${digits}f [dict get $figures $name]]
    }
    return $values
}

test pulse-1 {widths, delays and charge of a known pulse} -body {
    set path [two_pulses known.txt 19.8e-6]
    set figures [pulse_charge::figures [pulse_charge::load $path] [list $window_31]]
    rounded $figures {charge_31_pc anodic_width_31_us cathodic_width_31_us anodic_start_31_ns
        anodic_stop_31_ns cathodic_start_31_ns cathodic_stop_31_ns period_us charge_na}
} -result {-94.55 99.45 100.06 650.00 100.00 40.00 100.00 235.00 402.34} -cleanup {
    file delete [file join $cases known.txt]
}

test pulse-2 {net charge keeps its sign in either direction} -body {
    set path [two_pulses signs.txt 19.8e-6]
    set figures [pulse_charge::figures [pulse_charge::load $path] [list $window_31 $window_4]]
    rounded $figures {charge_31_pc charge_4_pc anodic_width_4_us cathodic_width_4_us anodic_start_4_ns}
} -result {-94.55 20.01 100.05 100.05 50.00} -cleanup {
    file delete [file join $cases signs.txt]
}

test pulse-3 {the worst charge in the first pulse is found in either window order} -body {
    set table [pulse_charge::load [two_pulses first.txt 19.8e-6]]
    list [rounded [pulse_charge::figures $table [list $window_31 $window_4]] charge_na] \
        [rounded [pulse_charge::figures $table [list $window_4 $window_31]] charge_na]
} -result {402.34 402.34} -cleanup {
    file delete [file join $cases first.txt]
}

test pulse-4 {the worst charge in the second pulse is found in either window order} -body {
    set table [pulse_charge::load [two_pulses second.txt 18.8e-6]]
    set figures [pulse_charge::figures $table [list $window_31 $window_4]]
    list [rounded $figures charge_4_pc] [rounded $figures charge_na] \
        [rounded [pulse_charge::figures $table [list $window_4 $window_31]] charge_na]
} -result {120.06 510.89 510.89} -cleanup {
    file delete [file join $cases second.txt]
}

test pulse-5 {a window that cuts the cathodic phase fails} -body {
    set table [pulse_charge::load [two_pulses cut.txt 19.8e-6]]
    pulse_charge::figures $table {31:95e-6:300e-6}
} -returnCodes error -match glob -result {*cathodic phase crosses half amplitude 1 times*} -cleanup {
    file delete [file join $cases cut.txt]
}

test pulse-6 {a window that starts while READY is low fails} -body {
    set table [pulse_charge::load [two_pulses busy.txt 19.8e-6]]
    pulse_charge::figures $table {31:101e-6:340e-6}
} -returnCodes error -match glob -result {*READY is low*} -cleanup {
    file delete [file join $cases busy.txt]
}

test pulse-7 {a window with no pulse fails} -body {
    set table [pulse_charge::load [two_pulses empty.txt 19.8e-6]]
    pulse_charge::figures $table {4:645e-6:690e-6}
} -returnCodes error -match glob -result {*no anodic phase*} -cleanup {
    file delete [file join $cases empty.txt]
}

test pulse-13 {a pulse at another code's amplitude fails} -body {
    set table [pulse_charge::load [two_pulses amplitude.txt 19.8e-6]]
    pulse_charge::figures $table {31:395e-6:640e-6}
} -returnCodes error -match glob -result {*anodic plateau*20.00 uA, not within 10 % of 155.00 uA*} -cleanup {
    file delete [file join $cases amplitude.txt]
}

test pulse-14 {a sink far from the source fails} -body {
    set table [pulse_charge::load [two_pulses weak.txt 15e-6]]
    pulse_charge::figures $table [list $window_4]
} -returnCodes error -match glob -result {*cathodic plateau*15.00 uA, not within 10 % of 20.00 uA*} -cleanup {
    file delete [file join $cases weak.txt]
}

test pulse-8 {a missing file fails} -body {
    pulse_charge::load [file join $cases absent.txt]
} -returnCodes error -match glob -result {*couldn't open*}

test pulse-9 {a garbled line fails} -body {
    set path [file join $cases garbled.txt]
    set stream [open $path w]
    puts $stream " time load clock ready\n 0 0 0 1.8\n 1e-6 nan 1.8 1.8\n 2e-6 0 0 1.8"
    close $stream
    pulse_charge::load $path
} -returnCodes error -match glob -result {*not a number*} -cleanup {
    file delete [file join $cases garbled.txt]
}

test pulse-10 {a short line fails} -body {
    set path [file join $cases short.txt]
    set stream [open $path w]
    puts $stream " time load clock ready\n 0 0 0 1.8\n 1e-6 0 1.8"
    close $stream
    pulse_charge::load $path
} -returnCodes error -match glob -result {*does not hold 4 fields*} -cleanup {
    file delete [file join $cases short.txt]
}

test pulse-11 {a missing column fails} -body {
    set path [file join $cases columns.txt]
    set stream [open $path w]
    puts $stream " time load clock\n 0 0 0\n 1e-6 0 1.8"
    close $stream
    pulse_charge::load $path
} -returnCodes error -match glob -result {*no column 'ready'*} -cleanup {
    file delete [file join $cases columns.txt]
}

test pulse-12 {the command exits non-zero on a missing file} -body {
    set script [file join $here .. scripts pulse_charge.tcl]
    list [catch {exec tclsh $script [file join $cases absent.txt] 4:0:1e-3} message] \
        [string match {*couldn't open*} $message]
} -result {1 1}

cleanupTests
