package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts plot_datasheet.tcl]
source $script
set cases [file join $here cases]

# CASES
# dac_small holds four codes by hand. The pDAC steps 1, 1.5 and 0.5 uA on a
# 1 uA LSB, the nDAC 2, 2 and 4 uA on an 8/3 uA LSB.
proc write_file {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

proc rounded {values {digits 2}} {
    set result {}
    foreach value $values {
        lappend result [format %.${digits}f $value]
    }
    return $result
}

proc is_png {path} {
    set stream [open $path rb]
    set magic [read $stream 8]
    close $stream
    return [expr {$magic eq "\x89PNG\r\n\x1a\n"}]
}

# Model residuals at the three corners, one code at ss_cold outside CAL's window.
proc write_residuals {bench {skip {}}} {
    foreach corner {tt ss_cold ff_hot} slope {0.5 -1.0 2.0} {
        set lines {}
        for {set code 31} {$code >= 1} {incr code -1} {
            if {$code == $skip} continue
            set inside [expr {$corner eq "ss_cold" && $code == 29 ? 0 : 1}]
            lappend lines [format "%d %.3f %d" $code [expr {$slope * ($code - 16)}] $inside]
        }
        write_file [file join $bench $corner residual.txt] "[join $lines \n]\n"
    }
}

# A 32-code table with a wide code 16, as the dac_dc bench writes it.
proc write_dac_codes {path} {
    set lines [list " code pdac ndac"]
    for {set code 0} {$code < 32} {incr code} {
        set extra [expr {$code >= 16 ? 0.3e-6 : 0.0}]
        lappend lines [format " %d %.6e %.6e" $code [expr {5e-6 * $code + $extra}] [expr {6e-6 * $code}]]
    }
    write_file $path "[join $lines \n]\n"
}

test dnl-1 {DNL of a known table, each DAC in its own column} -body {
    set table [datasheet::dac_codes [file join $cases dac_small dac_codes.txt]]
    list [rounded [datasheet::dnl [dict get $table pdac]]] [rounded [datasheet::dnl [dict get $table ndac]]]
} -result {{0.00 0.50 -0.50} {-0.25 -0.25 0.50}}

test dnl-2 {the same steps in the other order give the mirrored DNL} -body {
    rounded [datasheet::dnl {0.0 0.5e-6 2.0e-6 3.0e-6}]
} -result {-0.50 0.50 0.00}

test dnl-3 {currents that fall with the code fail} -body {
    datasheet::dnl {3e-6 2e-6 1e-6 0.0}
} -returnCodes error -match glob -result {*not above the zero-code current*}

test dac-1 {a missing table fails} -body {
    datasheet::dac_codes [file join $cases absent dac_codes.txt]
} -returnCodes error -match glob -result {*couldn't open*}

test dac-2 {a garbled table fails} -body {
    datasheet::dac_codes [file join $cases dac_garbled dac_codes.txt]
} -returnCodes error -match glob -result {*line 4: '-nan' is not a number*}

test dac-3 {a table with a code left out fails} -body {
    set path [write_file [file join $cases dac_skip dac_codes.txt] " code pdac ndac\n 0 0 0\n 1 1e-6 1e-6\n 3 3e-6 3e-6\n"]
    datasheet::dac_codes $path
} -returnCodes error -match glob -result {*code 3 where 2 was expected*} -cleanup {
    file delete -force [file join $cases dac_skip]
}

test dac-4 {the plot refuses a table of fewer than 32 codes} -body {
    datasheet::plot_dac [file join $cases dac_small] [file join $cases small.png]
} -returnCodes error -match glob -result {*holds 4 codes, not 32*}

test dac-5 {the command exits non-zero on a missing run and leaves no plot} -body {
    set output [file join $cases missing.png]
    list [catch {exec tclsh $script dac [file join $cases absent] $output} message] \
        [string match {*couldn't open*dac_codes.txt*} $message] [file exists $output]
} -result {1 1 0}

test dac-6 {a 32-code table gives a small PNG} -body {
    write_dac_codes [file join $cases dac_full dac_codes.txt]
    set output [file join $cases dac_full dac.png]
    exec tclsh $script dac [file join $cases dac_full] $output
    list [is_png $output] [expr {[file size $output] < 60000}] \
        [rounded [lrange [datasheet::dnl [dict get [datasheet::dac_codes [file join $cases dac_full dac_codes.txt]] pdac]] 14 16]]
} -result {1 1 {-0.00 0.06 -0.00}} -cleanup {
    file delete -force [file join $cases dac_full]
}

test loop-1 {a frequency that does not rise fails} -body {
    set path [write_file [file join $cases loop_back.txt] " frequency gain_db phase\n 100 60 -10\n 1000 40 -80\n 900 20 -90\n"]
    datasheet::loop_gain $path
} -returnCodes error -match glob -result {*frequency does not rise at 900*} -cleanup {
    file delete [file join $cases loop_back.txt]
}

test loop-2 {a loop file without its phase fails} -body {
    set path [write_file [file join $cases loop_columns.txt] " frequency gain_db\n 100 60\n 1000 40\n"]
    datasheet::loop_gain $path
} -returnCodes error -match glob -result {*no column 'phase'*} -cleanup {
    file delete [file join $cases loop_columns.txt]
}

test pulse-1 {a pulse file written before CAL was saved fails} -body {
    set path [write_file [file join $cases pulse_old.txt] " time load clock ready\n 0 0 0 1.8\n 1e-6 0 1.8 1.8\n"]
    datasheet::pulse $path 0 1e-6
} -returnCodes error -match glob -result {*no column 'cal'*} -cleanup {
    file delete [file join $cases pulse_old.txt]
}

test pulse-2 {a window outside the run fails} -body {
    set path [write_file [file join $cases pulse_short.txt] \
        " time load clock ready cal mc\n 0 0 0 1.8 1.65 0\n 1e-6 0 1.8 1.8 1.65 0\n 2e-6 0 0 1.8 1.65 0\n"]
    datasheet::pulse $path 5e-6 9e-6
} -returnCodes error -match glob -result {*fewer than two samples between 5e-6 and 9e-6 s*} -cleanup {
    file delete [file join $cases pulse_short.txt]
}

test residual-1 {residuals are returned by code whatever the order of the lines} -body {
    write_residuals [file join $cases residual_model]
    set rows [datasheet::residuals [file join $cases residual_model ss_cold residual.txt]]
    list [llength $rows] [lindex $rows 0] [lindex $rows 28] [lindex $rows end]
} -result {31 {1 15.000 1} {29 -13.000 0} {31 -15.000 1}} -cleanup {
    file delete -force [file join $cases residual_model]
}

test residual-2 {three corners give a small PNG} -body {
    write_residuals [file join $cases residual_model]
    set output [file join $cases residual_model residual.png]
    exec tclsh $script residual [file join $cases residual_model] $output
    list [is_png $output] [expr {[file size $output] < 60000}]
} -result {1 1} -cleanup {
    file delete -force [file join $cases residual_model]
}

test residual-3 {a missing code fails} -body {
    write_residuals [file join $cases residual_model] 17
    datasheet::residuals [file join $cases residual_model tt residual.txt]
} -returnCodes error -match glob -result {*no line for code 17*} -cleanup {
    file delete -force [file join $cases residual_model]
}

test residual-4 {a garbled window flag fails} -body {
    set path [write_file [file join $cases residual_flag.txt] "1 2.5 1\n2 3.5 yes\n"]
    datasheet::residuals $path
} -returnCodes error -match glob -result {*line 2: window flag 'yes' is not 0 or 1*} -cleanup {
    file delete [file join $cases residual_flag.txt]
}

test residual-5 {a short line fails} -body {
    set path [write_file [file join $cases residual_short.txt] "1 2.5 1\n2 3.5\n"]
    datasheet::residuals $path
} -returnCodes error -match glob -result {*line 2 does not hold 3 fields*} -cleanup {
    file delete [file join $cases residual_short.txt]
}

test residual-6 {a missing corner exits non-zero and leaves no plot} -body {
    write_residuals [file join $cases residual_model]
    file delete [file join $cases residual_model ff_hot residual.txt]
    set output [file join $cases residual_model residual.png]
    list [catch {exec tclsh $script residual [file join $cases residual_model] $output} message] \
        [string match {*couldn't open*ff_hot*} $message] [file exists $output]
} -result {1 1 0} -cleanup {
    file delete -force [file join $cases residual_model]
}

cleanupTests
