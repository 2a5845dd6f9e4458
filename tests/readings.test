package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts readings.tcl]

# CASES
# Waveforms are written in wrdata's layout into temporary files.
proc write_case {name rows} {
    set path [makeFile {} $name]
    set stream [open $path w]
    puts $stream " time s5 load mc source sink trim"
    foreach row $rows {
        puts $stream " [join $row { }]"
    }
    close $stream
    return $path
}

# One CHECK window: S5 falls at 100 us, the load carries load_a, Mc carries mc.
proc check_rows {load mc source sink trim {s5_high 3.3}} {
    set rows {}
    foreach time {0 50e-6 99e-6 101e-6 200e-6 300e-6 400e-6 500e-6} {
        set gate [expr {$time < 100e-6 ? $s5_high : 0.0}]
        lappend rows [list $time $gate $load $mc $source $sink $trim]
    }
    return $rows
}

test reading-1 {residual and precalibration of a known signal} -body {
    set path [write_case known.txt [check_rows 40e-9 3e-6 -155e-6 155e-6 24]]
    set figures [readings::figures [readings::load $path] {31:0:450e-6}]
    list [format %.1f [dict get $figures residual_na]] [format %.2f [dict get $figures precal_31_ua]] [dict get $figures trim_31]
} -result {40.0 3.04 24} -cleanup {removeFile known.txt}

test reading-2 {a negative residual keeps its sign and its magnitude is judged} -body {
    set path [write_case negative.txt [check_rows -75e-9 2e-6 -20e-6 20e-6 3]]
    set figures [readings::figures [readings::load $path] {4:0:450e-6}]
    list [format %.3f [dict get $figures residual_4_na]] [format %.3f [dict get $figures residual_na]] \
        [format %.4f [dict get $figures precal_4_ua]]
} -result {-75.000 75.000 1.9250} -cleanup {removeFile negative.txt}

test reading-3 {the reading is taken 200 us after the falling edge, not before it} -body {
    set rows {}
    foreach time {0 99e-6 101e-6 299e-6 300e-6 301e-6 500e-6} {
        set gate [expr {$time < 100e-6 ? 3.3 : 0.0}]
        set load [expr {$time < 300e-6 ? 1e-6 : 10e-9}]
        lappend rows [list $time $gate $load 0 -5e-6 5e-6 0]
    }
    set path [write_case edge.txt $rows]
    set figures [readings::figures [readings::load $path] {1:0:450e-6}]
    expr {[dict get $figures residual_na] < 20.0}
} -result 1 -cleanup {removeFile edge.txt}

test reading-4 {a rising S5 edge is not an opening} -body {
    set rows {}
    foreach time {0 99e-6 101e-6 500e-6} {
        set gate [expr {$time < 100e-6 ? 0.0 : 3.3}]
        lappend rows [list $time $gate 1e-9 0 -5e-6 5e-6 0]
    }
    set path [write_case rising.txt $rows]
    readings::figures [readings::load $path] {1:0:450e-6}
} -returnCodes error -match glob -result {*does not open*} -cleanup {removeFile rising.txt}

test reading-5 {the worst residual is found in either order} -body {
    set rows {}
    foreach time {0 99e-6 101e-6 350e-6 399e-6 401e-6 700e-6} {
        set gate [expr {($time < 100e-6 || ($time > 350e-6 && $time < 400e-6)) ? 3.3 : 0.0}]
        set load [expr {$time < 350e-6 ? 30e-9 : -90e-9}]
        lappend rows [list $time $gate $load 0 -20e-6 20e-6 0]
    }
    set path [write_case order.txt $rows]
    set table [readings::load $path]
    set first [dict get [readings::figures $table {4:0:340e-6 4:360e-6:690e-6}] residual_na]
    set second [dict get [readings::figures $table {4:360e-6:690e-6 4:0:340e-6}] residual_na]
    list [format %.1f $first] [format %.1f $second]
} -result {90.0 90.0} -cleanup {removeFile order.txt}

test reading-6 {a DAC that is off fails the drive figure} -body {
    set path [write_case off.txt [check_rows 1e-12 0 -1e-12 155e-6 0]]
    set figures [readings::figures [readings::load $path] {31:0:450e-6}]
    expr {[dict get $figures drive_err_pct] > 99.0}
} -result 1 -cleanup {removeFile off.txt}

test reading-7 {a sink at the wrong code fails the drive figure} -body {
    set path [write_case wrong.txt [check_rows 1e-9 0 -20e-6 85e-6 0]]
    set figures [readings::figures [readings::load $path] {4:0:450e-6}]
    format %.0f [dict get $figures drive_err_pct]
} -result 325 -cleanup {removeFile wrong.txt}

test reading-8 {a missing column fails} -body {
    set path [makeFile " time s5 load\n 0 0 0\n 1 0 0" missing.txt]
    readings::load $path
} -returnCodes error -match glob -result {*no column 'mc'*} -cleanup {removeFile missing.txt}

test reading-9 {a garbled line fails} -body {
    set path [write_case garbled.txt {{0 3.3 0 0 0 0 0} {1e-6 3.3 nan 0 0 0 0}}]
    readings::load $path
} -returnCodes error -match glob -result {*not a number*} -cleanup {removeFile garbled.txt}

test reading-10 {a missing file fails} -body {
    readings::load [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {*couldn't open*}

test reading-11 {a reading past the end of the run fails} -body {
    set rows {}
    foreach time {0 99e-6 101e-6 250e-6} {
        set gate [expr {$time < 100e-6 ? 3.3 : 0.0}]
        lappend rows [list $time $gate 1e-9 0 -5e-6 5e-6 0]
    }
    set path [write_case short.txt $rows]
    readings::figures [readings::load $path] {1:0:240e-6}
} -returnCodes error -match glob -result {*outside the run*} -cleanup {removeFile short.txt}

# CAL AT THE OPENING
# CAL ramps by 1 mV a microsecond, so a reading taken at the wrong instant shows.
proc write_cal_case {name rows} {
    set path [makeFile {} $name]
    set stream [open $path w]
    puts $stream " time s5 load mc source sink trim cal"
    foreach row $rows {
        puts $stream " [join $row { }]"
    }
    close $stream
    return $path
}

proc cal_rows {openings} {
    set rows {}
    foreach time {0 50e-6 99e-6 101e-6 200e-6 300e-6 349e-6 351e-6 399e-6 401e-6 550e-6 700e-6} {
        set gate 0.0
        foreach {start stop} $openings {
            if {$time >= $start && $time < $stop} {set gate 3.3}
        }
        set cal [expr {$time < 350e-6 ? 2.0 + 1000.0 * $time : 2.6 - 1000.0 * $time}]
        lappend rows [list $time $gate 1e-9 0 -155e-6 155e-6 25 $cal]
    }
    return $rows
}

test reading-12 {CAL is read when S5 opens, not at the residual reading} -body {
    set path [write_cal_case cal.txt [cal_rows {0 100e-6}]]
    set figures [readings::figures [readings::load $path] {31:0:340e-6}]
    list [format %.4f [dict get $figures cal_31_v]] [format %.4f [dict get $figures cal_v]]
} -result {2.1000 2.1000} -cleanup {removeFile cal.txt}

test reading-13 {the highest CAL over the openings is found in either order} -body {
    set path [write_cal_case order_cal.txt [cal_rows {0 100e-6 349e-6 400e-6}]]
    set table [readings::load $path]
    set first [dict get [readings::figures $table {31:0:340e-6 31:360e-6:690e-6}] cal_v]
    set second [dict get [readings::figures $table {31:360e-6:690e-6 31:0:340e-6}] cal_v]
    list [format %.4f $first] [format %.4f $second]
} -result {2.2000 2.2000} -cleanup {removeFile order_cal.txt}

test reading-14 {a run without CAL gives no CAL figure} -body {
    set path [write_case nocal.txt [check_rows 1e-9 0 -155e-6 155e-6 25]]
    dict exists [readings::figures [readings::load $path] {31:0:450e-6}] cal_v
} -result 0 -cleanup {removeFile nocal.txt}

test reading-15 {CAL asked for and missing fails} -setup {
    set readings::required cal
} -body {
    set path [write_case missing_cal.txt [check_rows 1e-9 0 -155e-6 155e-6 25]]
    readings::load $path
} -returnCodes error -match glob -result {*no column 'cal'*} -cleanup {
    set readings::required {}
    removeFile missing_cal.txt
}

test reading-16 {a garbled CAL value fails} -setup {
    set readings::required cal
} -body {
    set path [write_cal_case garbled_cal.txt {{0 3.3 0 0 0 0 0 2.1} {1e-6 3.3 0 0 0 0 0 -nan}}]
    readings::load $path
} -returnCodes error -match glob -result {*not a number*} -cleanup {
    set readings::required {}
    removeFile garbled_cal.txt
}

test reading-17 {the command line asks for CAL with -cal} -body {
    set path [write_case cli_nocal.txt [check_rows 1e-9 0 -155e-6 155e-6 25]]
    set script [file join [file dirname [file normalize [info script]]] .. scripts readings.tcl]
    list [catch {exec tclsh $script -cal $path 31:0:450e-6} message] [string match {*no column 'cal'*} $message]
} -result {1 1} -cleanup {removeFile cli_nocal.txt}

cleanupTests
