source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval datasheet {
    variable terminal {png font "DejaVu Sans,9"}
    variable corners {tt ss_cold ff_hot}
    variable limit_na 150
}

# READERS

proc datasheet::is_number {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *n* $value]}]
}

# Scale column that must rise at every row.
proc datasheet::rising {table name path} {
    set previous {}
    foreach value [dict get $table $name] {
        if {$previous ne "" && $value <= $previous} {
            error "datasheet: $path: $name does not rise at $value"
        }
        set previous $value
    }
}

# DAC currents at consecutive codes from 0, as written by the dac_dc bench.
proc datasheet::dac_codes {path} {
    set table [waveform::load $path {code pdac ndac} datasheet]
    set expected 0
    foreach code [dict get $table code] {
        if {$code != $expected} {
            error "datasheet: $path: code $code where $expected was expected"
        }
        incr expected
    }
    return $table
}

# Differential nonlinearity in LSB at codes 1 to N-1, the LSB being the
# endpoint slope of the N currents.
proc datasheet::dnl {currents} {
    set count [llength $currents]
    if {$count < 3} {
        error "datasheet: DNL needs at least three codes, not $count"
    }
    set lsb [expr {([lindex $currents end] - [lindex $currents 0]) / ($count - 1)}]
    if {$lsb <= 0} {
        error "datasheet: the full-scale current [lindex $currents end] A is not above the zero-code current"
    }
    set result {}
    for {set code 1} {$code < $count} {incr code} {
        set step [expr {[lindex $currents $code] - [lindex $currents $code-1]}]
        lappend result [expr {$step / $lsb - 1.0}]
    }
    return $result
}

# Loop gain in dB and phase in degrees against a rising frequency.
proc datasheet::loop_gain {path} {
    set table [waveform::load $path {frequency gain_db phase} datasheet]
    datasheet::rising $table frequency $path
    if {[lindex [dict get $table frequency] 0] <= 0} {
        error "datasheet: $path: frequency must be positive"
    }
    return $table
}

# Rows of the pulse_charge waveform between two times.
proc datasheet::pulse {path from to} {
    if {![datasheet::is_number $from] || ![datasheet::is_number $to] || $from >= $to} {
        error "datasheet: bad window $from to $to s"
    }
    set table [waveform::load $path {time load ready cal mc} datasheet]
    set window [dict create]
    foreach name {time load ready cal mc} {
        dict set window $name {}
    }
    set previous {}
    foreach time [dict get $table time] load [dict get $table load] ready [dict get $table ready] \
            cal [dict get $table cal] mc [dict get $table mc] {
        if {$previous ne "" && $time < $previous} {
            error "datasheet: $path: time runs backwards at $time s"
        }
        set previous $time
        if {$time < $from || $time > $to} continue
        foreach name {time load ready cal mc} {
            dict lappend window $name [set $name]
        }
    }
    if {[llength [dict get $window time]] < 2} {
        error "datasheet: $path holds fewer than two samples between $from and $to s"
    }
    return $window
}

# Model residuals, one line a code: code, residual in nA, 1 when the code's
# ACAL point stays inside CAL's window and 0 when it leaves it. Every code from
# 1 to 31 must be there once.
proc datasheet::residuals {path} {
    set stream [open $path r]
    set rows [dict create]
    set line_number 0
    while {[gets $stream line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != 3} {
            close $stream
            error "datasheet: $path line $line_number does not hold 3 fields"
        }
        lassign $line code residual inside
        if {![string is integer -strict $code] || $code < 1 || $code > 31} {
            close $stream
            error "datasheet: $path line $line_number: '$code' is not a code from 1 to 31"
        }
        if {![datasheet::is_number $residual]} {
            close $stream
            error "datasheet: $path line $line_number: '$residual' is not a number"
        }
        if {$inside ne "0" && $inside ne "1"} {
            close $stream
            error "datasheet: $path line $line_number: window flag '$inside' is not 0 or 1"
        }
        if {[dict exists $rows $code]} {
            close $stream
            error "datasheet: $path line $line_number: code $code appears twice"
        }
        dict set rows $code [list $residual $inside]
    }
    close $stream
    set result {}
    for {set code 1} {$code <= 31} {incr code} {
        if {![dict exists $rows $code]} {
            error "datasheet: $path has no line for code $code"
        }
        lappend result [list $code {*}[dict get $rows $code]]
    }
    return $result
}

# GNUPLOT

# A gnuplot data block from parallel lists, each scaled by its factor.
proc datasheet::block {name columns factors} {
    set lines [list "\$$name << EOD"]
    set index 0
    foreach first [lindex $columns 0] {
        set row {}
        foreach column $columns factor $factors {
            lappend row [format %.6g [expr {$factor * [lindex $column $index]}]]
        }
        lappend lines [join $row " "]
        incr index
    }
    lappend lines EOD
    return [join $lines \n]
}

# The PNG is written under a temporary name and renamed only when gnuplot has
# succeeded, so that a failed run leaves no partial plot behind.
proc datasheet::draw {output program {height 400}} {
    variable terminal
    set partial $output.partial
    file delete $partial
    set script [join [list "set terminal $terminal size 640,$height" "set output '$partial'" $program "unset output"] \n]
    if {[catch {exec gnuplot << $script} message]} {
        file delete $partial
        error "datasheet: gnuplot failed on $output: $message"
    }
    if {![file exists $partial] || [file size $partial] == 0} {
        file delete $partial
        error "datasheet: gnuplot wrote no $output"
    }
    file rename -force $partial $output
}

# PLOTS

proc datasheet::plot_dac {run output} {
    set path [file join $run dac_codes.txt]
    set table [datasheet::dac_codes $path]
    set codes [dict get $table code]
    if {[llength $codes] != 32} {
        error "datasheet: $path holds [llength $codes] codes, not 32"
    }
    set pdnl [datasheet::dnl [dict get $table pdac]]
    set ndnl [datasheet::dnl [dict get $table ndac]]
    set program [join [list \
        [datasheet::block currents [list $codes [dict get $table pdac] [dict get $table ndac]] {1 1e6 1e6}] \
        [datasheet::block dnl [list [lrange $codes 1 end] $pdnl $ndnl] {1 1 1}] {
set multiplot layout 2,1
set grid
set key top left
set xrange [-0.5:31.5]
set xtics 0,4,31
set ylabel "output current (uA)"
set format x ""
set lmargin 11
set bmargin 0.5
plot $currents using 1:2 with linespoints pt 7 ps 0.5 title "pDAC, sourced into ELEC", \
     $currents using 1:3 with linespoints pt 5 ps 0.5 title "nDAC without offset unit, sunk from ELEC"
set format x "%g"
set xlabel "code"
set ylabel "DNL (LSB)"
set tmargin 0.5
set bmargin 3.5
set key top right
plot $dnl using 1:2 with linespoints pt 7 ps 0.5 title "pDAC", \
     $dnl using 1:3 with linespoints pt 5 ps 0.5 title "nDAC"
unset multiplot
}] \n]
    datasheet::draw $output $program
}

proc datasheet::plot_loop {side run output} {
    if {$side ni {p n}} {
        error "datasheet: loop side '$side' is not p or n"
    }
    set blocks {}
    foreach code {1 31} {
        set table [datasheet::loop_gain [file join $run loop_${side}_$code.txt]]
        lappend blocks [datasheet::block code$code \
            [list [dict get $table frequency] [dict get $table gain_db] [dict get $table phase]] {1 1 1}]
    }
    set title [expr {$side eq "p" ? "pDAC" : "nDAC"}]
    set program [join [list {*}$blocks [string map [list @TITLE@ $title] {
set multiplot layout 2,1 title "@TITLE@ regulated-cascode loop gain"
set grid
set logscale x
set format x ""
set lmargin 11
set bmargin 0.5
set ylabel "gain (dB)"
plot $code1 using 1:2 with lines lw 1.5 title "code 1", \
     $code31 using 1:2 with lines lw 1.5 title "code 31"
set format x "10^{%T}"
set xlabel "frequency (Hz)"
set ylabel "phase (deg)"
set ytics 90
set tmargin 0.5
set bmargin 3.5
plot $code1 using 1:3 with lines lw 1.5 title "code 1", \
     $code31 using 1:3 with lines lw 1.5 title "code 31"
unset multiplot
}]] \n]
    datasheet::draw $output $program
}

proc datasheet::plot_pulse {run from to output} {
    set table [datasheet::pulse [file join $run pulses.txt] $from $to]
    set window [list @FROM@ [expr {1e6 * $from}] @TO@ [expr {1e6 * $to}]]
    set program [join [list \
        [datasheet::block wave [list [dict get $table time] [dict get $table load] [dict get $table cal] \
            [dict get $table mc] [dict get $table ready]] {1e6 1e6 1 1e6 1}] [string map $window {
set multiplot layout 4,1 margins 0.1,0.97,0.09,0.97 spacing 0,0.015
set grid
set xrange [@FROM@:@TO@]
set format x ""
set ylabel "load (uA)"
set ytics 100
plot $wave using 1:2 with lines lw 1.2 lc 1 notitle
set ylabel "CAL (V)"
set ytics 1
plot $wave using 1:3 with lines lw 1.2 lc 2 notitle
set ylabel "Mc (uA)"
set ytics 5
plot $wave using 1:4 with lines lw 1.2 lc 3 notitle
set format x "%g"
set xlabel "time (us)"
set ylabel "READY (V)"
set yrange [-0.4:2.2]
set ytics 0, 1.8
plot $wave using 1:5 with lines lw 1.2 lc 4 notitle
unset multiplot
}]] \n]
    datasheet::draw $output $program 480
}

proc datasheet::plot_residual {bench output} {
    variable corners
    variable limit_na
    set blocks {}
    set plots {}
    set largest 0.0
    set style 0
    foreach corner $corners {
        set rows [datasheet::residuals [file join $bench $corner residual.txt]]
        set codes {}
        set values {}
        set outside_codes {}
        set outside_values {}
        foreach row $rows {
            lassign $row code residual inside
            lappend codes $code
            lappend values $residual
            set largest [expr {max($largest, abs($residual))}]
            if {!$inside} {
                lappend outside_codes $code
                lappend outside_values $residual
            }
        }
        incr style
        lappend blocks [datasheet::block $corner [list $codes $values] {1 1}]
        lappend plots "\$$corner using 1:2 with linespoints lt $style pt 7 ps 0.6 title '$corner' noenhanced"

        # Only codes that left the window are ringed, because gnuplot warns on an empty block.
        if {[llength $outside_codes] > 0} {
            lappend blocks [datasheet::block ${corner}_outside [list $outside_codes $outside_values] {1 1}]
            lappend plots "\$${corner}_outside using 1:2 with points lt $style pt 6 ps 1.8 notitle"
        }
    }

    # Residuals far inside the limit are drawn at their own scale, with the limit named.
    if {$largest > 0.1 * $limit_na} {
        lappend plots "$limit_na with lines lc rgb 'red' dt 2 title 'limit'" \
            "-$limit_na with lines lc rgb 'red' dt 2 notitle"
        set scale "set yrange \[-1.2 * $limit_na:1.2 * $limit_na\]"
    } else {
        set scale "set label 2 \"limit +/-$limit_na nA, off this scale\" at graph 0.98, graph 0.95 right"
    }
    set program [join [list {*}$blocks {
set grid
set key top left
set xrange [0.5:31.5]
set xtics 1,2,31
set xlabel "code"
set ylabel "residual after calibration (nA)"
set title "open circles: ACAL point outside CAL's window" font ",10"
} $scale "plot [join $plots {, }]"] \n]
    datasheet::draw $output $program
}

# COMMAND LINE
# Any failure leaves a message and a non-zero exit.
proc datasheet::main {arguments} {
    set usage "usage: plot_datasheet.tcl dac RUN OUT.png | loop p|n RUN OUT.png\
               | pulse RUN FROM TO OUT.png | residual BENCH OUT.png"
    if {[catch {
        set rest [lassign $arguments what]
        switch -- $what {
            dac      {set count 2}
            loop     {set count 3}
            pulse    {set count 4}
            residual {set count 2}
            default  {error $usage}
        }
        if {[llength $rest] != $count} {
            error $usage
        }
        datasheet::plot_$what {*}$rest
    } message]} {
        puts stderr $message
        exit 1
    }
}

if {[info exists argv0] && [file tail $argv0] eq "plot_datasheet.tcl"} {
    datasheet::main $argv
}
