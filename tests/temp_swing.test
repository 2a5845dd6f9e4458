package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts temp_swing.tcl]

# CASES
# SAR runs and use runs in wrdata's layout, written into temporary files.
proc write_table {name header rows} {
    set path [makeFile {} $name]
    set stream [open $path w]
    puts $stream " $header"
    foreach row $rows {
        puts $stream " [join $row { }]"
    }
    close $stream
    return $path
}

# READY high at 150 us with trim first, low from 160 to 260 us, high again with trim second.
proc sar_rows {first second {low_from 160e-6} {low_to 260e-6}} {
    set rows {}
    foreach time {0 100e-6 150e-6 155e-6 160e-6 200e-6 260e-6 265e-6 278e-6 280e-6} {
        set ready [expr {$time >= $low_from && $time < $low_to ? 0.0 : 1.0}]
        set trim [expr {$time < 200e-6 ? $first : $second}]
        lappend rows [list $time $ready $trim]
    }
    return $rows
}

# Two CHECKs: S5 falls at 65 and 305 us, the load carries first and second.
proc use_rows {first second trim_a trim_b} {
    set rows {}
    foreach time {0 60e-6 66e-6 265e-6 270e-6 282e-6 300e-6 306e-6 505e-6 510e-6} {
        set gate [expr {($time > 40e-6 && $time < 65e-6) || ($time > 285e-6 && $time < 305e-6) ? 3.3 : 0.0}]
        set load [expr {$time < 276e-6 ? $first : $second}]
        set code [expr {$time < 276e-6 ? 22 : 28}]
        set trim [expr {$time < 276e-6 ? $trim_a : $trim_b}]
        lappend rows [list $time $gate $load 3e-6 [expr {-5e-6 * $code}] [expr {5e-6 * $code}] $trim]
    }
    return $rows
}

test swing-1 {trims read at each code while READY is high} -body {
    swing::trims [write_table sar.txt {time ready trim} [sar_rows 18 23]]
} -result {18 23} -cleanup {removeFile sar.txt}

test swing-2 {READY low at a reading fails} -body {
    swing::trims [write_table sar.txt {time ready trim} [sar_rows 18 23 140e-6 260e-6]]
} -returnCodes error -match glob -result {*READY is low at 150e-6 s*} -cleanup {removeFile sar.txt}

test swing-3 {no SAR after the code change fails} -body {
    swing::trims [write_table sar.txt {time ready trim} [sar_rows 18 23 1 1]]
} -returnCodes error -match glob -result {*READY never fell*} -cleanup {removeFile sar.txt}

test swing-4 {a trim between codes fails} -body {
    swing::trims [write_table sar.txt {time ready trim} [sar_rows 18.5 23]]
} -returnCodes error -match glob -result {*not a code*} -cleanup {removeFile sar.txt}

test swing-5 {a missing column fails} -body {
    swing::trims [write_table sar.txt {time trim} {{0 18} {300e-6 23}}]
} -returnCodes error -match glob -result {*no column 'ready'*} -cleanup {removeFile sar.txt}

test swing-6 {residuals of each run and the worst, larger in the first run} -body {
    set cold [write_table cold.txt {time s5 load mc source sink trim} [use_rows -127e-9 -714e-9 18 23]]
    set hot [write_table hot.txt {time s5 load mc source sink trim} [use_rows 2.8e-9 3.0e-9 17 22]]
    set figures [swing::figures [list hot_to_cold {18 23} $cold cold_to_hot {17 22} $hot]]
    list [format %.1f [dict get $figures hot_to_cold_residual_28_na]] \
        [format %.1f [dict get $figures cold_to_hot_residual_22_na]] [format %.1f [dict get $figures residual_na]]
} -result {-714.0 2.8 714.0} -cleanup {removeFile cold.txt; removeFile hot.txt}

test swing-7 {the worst comes from the second run when it is larger there} -body {
    set cold [write_table cold.txt {time s5 load mc source sink trim} [use_rows 2.8e-9 3.0e-9 18 23]]
    set hot [write_table hot.txt {time s5 load mc source sink trim} [use_rows 60e-9 -240e-9 17 22]]
    set figures [swing::figures [list hot_to_cold {18 23} $cold cold_to_hot {17 22} $hot]]
    format %.1f [dict get $figures residual_na]
} -result {240.0} -cleanup {removeFile cold.txt; removeFile hot.txt}

test swing-8 {a use run that holds another trim than the SAR found fails} -body {
    set cold [write_table cold.txt {time s5 load mc source sink trim} [use_rows 1e-9 1e-9 18 24]]
    swing::figures [list hot_to_cold {18 23} $cold]
} -returnCodes error -match glob -result {*holds trim 24 at code 28, not 23*} -cleanup {removeFile cold.txt}

test swing-9 {a garbled use run fails} -body {
    set path [write_table cold.txt {time s5 load mc source sink trim} {{0 3.3 x 0 0 0 18} {1e-3 0 0 0 0 0 23}}]
    swing::figures [list hot_to_cold {18 23} $path]
} -returnCodes error -match glob -result {*is not a number*} -cleanup {removeFile cold.txt}

cleanupTests
