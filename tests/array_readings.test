package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts array_readings.tcl]

# CASES
# Small tables in the layout that waveform::load returns.
proc table {columns rows} {
    set table [dict create]
    foreach name $columns {
        dict set table $name {}
    }
    foreach row $rows {
        foreach name $columns value $row {
            dict lappend table $name $value
        }
    }
    return $table
}

test array-1 {crossings are interpolated and keep their direction} -body {
    set t [table {time level} {{0 0} {1e-6 1} {2e-6 1} {3e-6 0} {4e-6 1}}]
    list [lmap x [array4::crossings $t level 0.5 rise 0 4e-6] {format %.4g $x}] \
        [lmap x [array4::crossings $t level 0.5 fall 0 4e-6] {format %.4g $x}]
} -result {{5e-07 3.5e-06} 2.5e-06}

test array-2 {crossings outside the window are left out} -body {
    set t [table {time level} {{0 0} {1e-6 1} {2e-6 0} {3e-6 1}}]
    lmap x [array4::crossings $t level 0.5 rise 2e-6 4e-6] {format %.4g $x}
} -result 2.5e-06

test array-3 {a hold is classed by the aggressor's edge 0 to 3 clocks before its decision} -body {
    set edges {prime 100e-6 gap 205e-6 cathodic 230e-6}
    list [array4::case $edges 102.5e-6] [lrange [array4::case $edges 222.5e-6] 0 1] \
        [lrange [array4::case $edges 237.5e-6] 0 1] [array4::case $edges 150e-6]
} -result {{prime 0 100e-6} {gap 3} {cathodic 1} {}}

test array-4 {a hold four clocks after GAP is not a GAP case} -body {
    array4::case {prime 100e-6 gap 205e-6 cathodic 230e-6} 227.5e-6
} -result {}

test array-5 {the hold window starts after the settling and ends before the DACs leave ELEC} -body {
    set t [table {time elec1} {{0 0} {10e-6 0} {12.5e-6 0} {12.501e-6 1} {40e-6 1} {40.001e-6 0} {50e-6 0}}]
    lmap value [array4::hold_window $t 1 10e-6] {format %.3g $value}
} -result {1.45e-05 3.98e-05}

test array-6 {an opening with no drive on ELEC after it fails} -body {
    set t [table {time elec1} {{0 0} {50e-6 0}}]
    array4::hold_window $t 1 10e-6
} -returnCodes error -result {array: channel 1 does not drive ELEC after its S5 opening at 10e-6 s}

test array-7 {channel 0 must show two whole pulses} -body {
    set t [table {time elec0 sink0} {{500e-6 0 0} {560e-6 0 0} {560.001e-6 1 0} {660e-6 1 0} {660.001e-6 0 0}
                                    {685e-6 0 0} {685.001e-6 0 1} {1000e-6 0 1}}]
    array4::aggressor_edges $t
} -returnCodes error -result {array: channel 0 shows 3 pulse edges, not 6}

test array-8 {a run without a column stops} -body {
    set path [makeFile " time supply load0\n 0 0 0\n 1e-6 0 0\n" short.txt]
    array4::load $path array
} -returnCodes error -match glob -result {array: * has no column 'load1'*} -cleanup {removeFile short.txt}

cleanupTests
