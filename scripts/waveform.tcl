namespace eval waveform {}

# Table of named columns from a wrdata file written with wr_vecnames and
# wr_singlescale. Fails on a missing column, a line that is not numbers or
# time that runs backwards.
proc waveform::load {path columns who} {
    set stream [open $path r]
    set header [gets $stream]
    set names {}
    foreach word $header {
        lappend names [string tolower $word]
    }
    foreach name $columns {
        if {$name ni $names} {
            close $stream
            error "$who: $path has no column '$name' (header: $header)"
        }
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set line_number 1
    set last_time {}
    while {[gets $stream line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != [llength $names]} {
            close $stream
            error "$who: $path line $line_number does not hold [llength $names] fields"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                close $stream
                error "$who: $path line $line_number: '$value' is not a number"
            }
        }
        if {"time" in $names} {
            set time [lindex $line [lsearch -exact $names time]]
            if {$last_time ne "" && $time < $last_time} {
                close $stream
                error "$who: $path line $line_number: time runs backwards"
            }
            set last_time $time
        }
        foreach name $names value $line {
            dict lappend table $name $value
        }
    }
    close $stream
    if {[llength [dict get $table [lindex $names 0]]] < 2} {
        error "$who: $path holds fewer than two rows"
    }
    return $table
}

# Linear interpolation of a column at a time inside the run.
proc waveform::at {table name when {who waveform}} {
    set times [dict get $table time]
    set values [dict get $table $name]
    if {$when < [lindex $times 0] || $when > [lindex $times end]} {
        error "$who: $when s is outside the run"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $when} {set low $middle} else {set high $middle}
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {return $v0}
    return [expr {$v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0)}]
}

# Trapezoidal integral of a column between two times inside the run.
proc waveform::integral {table name from to {who waveform}} {
    set sum 0.0
    set previous_time $from
    set previous_value [waveform::at $table $name $from $who]
    foreach time [dict get $table time] value [dict get $table $name] {
        if {$time <= $from} continue
        if {$time >= $to} break
        set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set value [waveform::at $table $name $to $who]
    return [expr {$sum + 0.5 * ($value + $previous_value) * ($to - $previous_time)}]
}

# Command line of a reading script: FILE CODE:FROM:TO ..., one figure a line.
# Any failure leaves a message and a non-zero exit.
proc waveform::main {who arguments} {
    if {[catch {
        if {[llength $arguments] < 2} {
            error "usage: $who.tcl FILE CODE:FROM:TO ..."
        }
        set table [${who}::load [lindex $arguments 0]]
        foreach {name value} [${who}::figures $table [lrange $arguments 1 end]] {
            puts [format "%s = %.6g" $name $value]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
