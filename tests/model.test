package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]

set cases [file join $here cases]
set runs [makeDirectory model_runs]

proc run_case {name} {
    return [model::run [file join $::cases model_$name.txt] [file join $::runs $name]]
}

# KNOWN ANSWERS
# 10 nA more into CAL than into ELEC leaves -10 nA. The 1 mV step less the
# 0.5 mV of droop over 200 us raises Mc by 0.5 mV times 20 uS, another -10 nA.
test model-1 {residual of a hand-made channel, sign and size} -body {
    set results [run_case known]
    set figures [model::figures $results]
    list [format %.2f [dict get $figures residual_na]] [format %.2f [dict get $figures residual_5_na]] \
        [format %.2f [dict get $figures residual_31_na]] [format %.2f [dict get $figures residual_0_na]] \
        [dict get $figures window_failures]
} -result {20.00 -20.00 -20.00 0.00 0}

# An anodic phase 100 ns late leaves 155 uA times 100 ns short at code 31.
test model-2 {net charge of a pulse with a late anodic start} -body {
    set results [run_case charge]
    set figures [model::figures $results]
    list [format %.2f [dict get $figures charge_1_pc]] [format %.2f [dict get $figures charge_20_pc]] \
        [format %.2f [dict get $figures charge_255_pc]] \
        [format %.2f [expr {1e12 * [dict get $results 31 charge_20]}]] \
        [format %.2f [expr {1e12 * [dict get $results 4 charge_255]}]]
} -result {15.50 15.50 15.50 -15.50 -2.00}

# The same start 100 ns early cannot run before its edge. Its charge moves
# to the phase's stop.
test model-2a {net charge of a pulse with an early anodic start} -body {
    set results [run_case early]
    list [format %.2f [expr {1e12 * [dict get $results 31 charge_1]}]] \
        [format %.2f [expr {1e12 * [dict get $results 31 charge_255]}]]
} -result {15.50 15.50}

test model-3 {the ideal channel leaves no residual and no charge} -body {
    set figures [model::figures [run_case ideal]]
    list [expr {[dict get $figures residual_na] < 0.01}] [expr {[dict get $figures charge_255_pc] < 0.01}] \
        [dict get $figures window_failures]
} -result {1 1 0}

test model-4 {trims of the ideal channel follow the SAR's offset rule} -body {
    set results [run_case ideal]
    list [dict get $results 4 trim] [dict get $results 17 trim] [dict get $results 31 trim]
} -result {3 13 25}

# CAL WINDOW
# CAL sits 1.5 V plus Mc's current over 20 uS above ground. A window of 1.62
# to 1.77 V excludes Mc at 2, 6 and 7 uA, the codes 4, 10, 16, 22, 28 and
# 5, 6, 11, 12, 17, 18, 23, 24, 29, 30.
test model-5 {a narrowed CAL window flags exactly the codes it excludes} -body {
    set results [run_case narrow]
    model::window_failures $results
} -result {4 5 6 10 11 12 16 17 18 22 23 24 28 29 30}

test model-6 {a code outside the window never reads as a pass} -body {
    set results [run_case narrow]
    set figures [model::figures $results]
    set smallest 1e9
    foreach code [model::window_failures $results] {
        set residual [expr {abs([dict get $figures residual_${code}_na])}]
        if {$residual < $smallest} {set smallest $residual}
    }
    list [expr {$smallest >= 1500.0}] [expr {[dict get $figures residual_na] > 150.0}] \
        [expr {abs([dict get $figures residual_7_na]) < 0.01}]
} -result {1 1 1}

# BAD PARAMETERS
test model-7 {a missing parameter stops the run} -body {
    run_case missing
} -returnCodes error -match glob -result {*no ndac_cal_offset 17*}

test model-8 {a garbled parameter stops the run} -body {
    run_case garbled
} -returnCodes error -match glob -result {*line 76 does not parse*}

test model-9 {a missing parameter file stops the run} -body {
    model::run [file join $cases model_none.txt] [file join $runs none]
} -returnCodes error -match glob -result {*cannot open parameter file*}

# READINGS
proc write_lines {name lines} {
    set path [makeFile {} $name]
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
    return $path
}

proc synthetic {residuals} {
    set results [dict create late_a 0.0]
    for {set code 0} {$code < 32} {incr code} {
        dict set results $code residual_a 0.0
        dict set results $code in_window 1
        foreach width {1 20 255} {dict set results $code charge_$width 0.0}
    }
    foreach {code amps} $residuals {
        dict set results $code residual_a $amps
    }
    return $results
}

test model-10 {the worst residual is found in either order, with its code} -body {
    set first [model::figures [synthetic {3 30e-9 20 -90e-9}]]
    set second [model::figures [synthetic {3 -90e-9 20 30e-9}]]
    list [format %.1f [dict get $first residual_na]] [dict get $first worst_code] \
        [format %.1f [dict get $second residual_na]] [dict get $second worst_code]
} -result {90.0 20 90.0 3}

test model-11 {a model output that ends early fails} -body {
    set path [write_lines short.txt {"residual 0 0 1"}]
    model::results $path
} -returnCodes error -match glob -result {*ends early*} -cleanup {removeFile short.txt}

test model-12 {a pulse that is not the width asked for fails} -body {
    set path [write_lines width.txt {"charge 4 20 1e-12 21 20" end}]
    model::results $path
} -returnCodes error -match glob -result {*ran 21 anodic and 20 cathodic*} -cleanup {removeFile width.txt}

test model-13 {a bench table with a word in it fails} -body {
    set path [write_lines table.txt {" v-sweep v(a) i(b)" " 0 1.0 2e-6" " 0.01 1.1 nan"}]
    model::rows $path 3
} -returnCodes error -match glob -result {*not a number*} -cleanup {removeFile table.txt}

# S5 opens at 20 us. The gate steps +1 mV and then falls at 2.5 V/s.
test model-14 {step and droop of a known hold} -body {
    set lines {" time i(vmcs) v(xncore.mcg)"}
    foreach time {0 10e-6 19.9e-6 20e-6 26e-6 100e-6 220e-6 222e-6} {
        set gate [expr {$time < 20e-6 ? 1.0 : 1.001 - 2.5 * ($time - 20e-6)}]
        lappend lines " $time 9e-6 $gate"
    }
    set point [model::hold_point [write_lines hold.txt $lines]]
    list [format %.2e [lindex $point 0]] [format %.4f [expr {1e3 * [lindex $point 1]}]] \
        [format %.3f [lindex $point 2]]
} -result {9.00e-06 1.0000 -2.500} -cleanup {removeFile hold.txt}

# BLOCK DECKS SIDE BY SIDE
proc spice_case {names} {
    set dir [file join $::runs spice]
    file delete -force $dir
    file mkdir $dir
    foreach name $names {
        file copy [file join $::cases spice_$name.sp] [file join $dir $name.sp]
    }
    set here [pwd]
    cd $dir
    set failed [catch {model::spice_all $names} message]
    set middles {}
    foreach name $names {
        set middle none
        if {[file exists $name.log]} {
            regexp {v\(mid\) = (\S+)} [model::read_text $name.log] -> middle
        }
        lappend middles $middle
    }
    cd $here
    return [list $failed $middles $message]
}

test model-15 {two decks run together, each into its own log} -body {
    lrange [spice_case {divider_3v divider_1v}] 0 1
} -result {0 {3.000000e+00 1.000000e+00}}

test model-16 {a failed deck fails the set, after the others have run} -body {
    lassign [spice_case {divider_1v unknown_cell}] status middles message
    list $status $middles [regexp {ngspice failed on unknown_cell\.sp} $message] \
        [regexp {divider_1v} $message]
} -result {1 {1.000000e+00 none} 1 0}

test model-17 {a failed deck fails the set in either order} -body {
    lassign [spice_case {unknown_cell divider_3v}] status middles message
    list $status $middles [regexp {ngspice failed on unknown_cell\.sp} $message]
} -result {1 {none 3.000000e+00} 1}

cleanupTests
removeDirectory model_runs
