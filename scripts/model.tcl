source [file join [file dirname [file normalize [info script]]] readings.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable benches [file join $root model benches]
    # Codes at which the phase delays are simulated. The others are
    # interpolated in code, and code 0 takes code 1's.
    variable delay_codes {1 4 17 31}
    # CAL points kept for the tables, below VDD
    variable cal_headroom 0.2
    variable widths {1 20 255}
    variable clock 5e-6
}

# DECKS
# A deck's title line, then the corner's header and the cells' netlist, then
# its body with every relative include written in, at any depth, and $ROOT
# resolved, then parameter overrides, which ngspice takes over earlier values.
proc model::compose {deck header netlist target {overrides {}}} {
    set lines [split [model::read_text $deck] \n]
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    lappend out {*}[model::inline $deck [lrange $lines 1 end]]
    foreach {name value} $overrides {
        lappend out ".param $name=$value"
    }
    lappend out .end
    set stream [open $target w]
    puts $stream [join $out \n]
    close $stream
}

proc model::inline {file lines} {
    variable root
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set included [file join [file dirname $file] $path]
            if {![file exists $included]} {
                error "model: $file includes $path, which does not exist"
            }
            lappend out {*}[model::inline $included [split [model::read_text $included] \n]]
            continue
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        lappend out [string map [list {$ROOT} $root] $line]
    }
    return $out
}

proc model::read_text {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# One thread, the kit's compatibility mode, full digits, as signoff runs decks.
proc model::spiceinit {dir} {
    set stream [open [file join $dir .spiceinit] w]
    puts $stream "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $stream
}

# Runs decks in the current folder side by side, one ngspice each. Once
# every run has ended, a non-zero exit or an error line in a log fails them.
proc model::spice_all {names} {
    set runs {}
    foreach name $names {
        lappend runs $name [open "|ngspice -b $name.sp >& $name.log" w]
    }
    set failures {}
    foreach {name run} $runs {
        if {[catch {close $run} message]} {
            lappend failures "model: ngspice failed on $name.sp (see [file normalize $name.log]): $message"
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    foreach name $names {
        model::check_log $name.log
    }
}

proc model::check_log {log} {
    set pattern {^\s*Error|[Ee]rror:|Timestep too small|singular matrix|aborted|no such vector|doAnalyses}
    foreach line [split [model::read_text $log] \n] {
        if {[regexp $pattern $line]} {
            error "model: [file normalize $log]: $line"
        }
    }
}

# Rows of a wrdata file, each a list of numbers, header skipped.
proc model::rows {path columns} {
    if {![file exists $path]} {
        error "model: $path was not written"
    }
    set rows {}
    set number 0
    foreach line [split [model::read_text $path] \n] {
        incr number
        if {$number == 1 || [string trim $line] eq ""} continue
        if {[llength $line] != $columns} {
            error "model: $path line $number does not hold $columns fields"
        }
        foreach value $line {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "model: $path line $number: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "model: $path holds no rows"
    }
    return $rows
}

# TABLES
# The stair benches' rows by code and step. Currents are kept as magnitudes:
# the pDAC's as sourced, the nDAC's as sunk.
proc model::dac_tables {vdd} {
    variable cal_headroom
    set top [expr {$vdd - $cal_headroom}]
    set table [dict create]
    foreach row [model::rows pdac.txt 6] {
        lassign $row time code step elec cal_volts cal
        set code [expr {round($code)}]
        set step [expr {round($step)}]
        if {$time < 1e-9} continue
        if {$step == 1} {
            dict set table pdac_elec $code $elec
        } elseif {$step >= 3 && $cal_volts <= $top} {
            dict lappend table pdac_cal_$code [list $cal_volts [expr {-$cal}]]
        }
    }
    foreach row [model::rows ndac.txt 8] {
        lassign $row time code step elec cal_volts cal vbn vxn
        set code [expr {round($code)}]
        set step [expr {round($step)}]
        if {$time < 1e-9} continue
        switch -- $step {
            1 {
                dict set table ndac_elec $code [expr {-$elec}]
                if {$code == 0} {
                    dict set table vbn $vbn
                    dict set table vxn $vxn
                }
            }
            3 {dict set table ndac_elec_offset $code [expr {-$elec}]}
            5 {dict set table ndac_cal_offset $code $cal}
            default {
                if {$step >= 7 && $cal_volts <= $top} {
                    dict lappend table ndac_cal_$code [list $cal_volts $cal]
                }
            }
        }
    }
    for {set code 0} {$code < 32} {incr code} {
        foreach name {pdac_elec ndac_elec ndac_elec_offset ndac_cal_offset} {
            if {![dict exists $table $name $code]} {
                error "model: the DAC benches give no $name at code $code"
            }
        }
        foreach name {pdac_cal ndac_cal} {
            if {![dict exists $table ${name}_$code] || [llength [dict get $table ${name}_$code]] < 2} {
                error "model: the DAC benches give fewer than 2 $name points at code $code"
            }
        }
    }
    if {![dict exists $table vbn]} {
        error "model: the nDAC bench gives no bias point"
    }
    return $table
}

proc model::interpolate {points volts} {
    set first [lindex $points 0]
    if {$volts <= [lindex $first 0]} {return [lindex $first 1]}
    set previous $first
    foreach point [lrange $points 1 end] {
        lassign $previous v0 i0
        lassign $point v1 i1
        if {$volts <= $v1} {
            return [expr {$i0 + ($i1 - $i0) * ($volts - $v0) / ($v1 - $v0)}]
        }
        set previous $point
    }
    return [lindex $points end 1]
}

# The SAR as the sequencer runs it, for the delay benches' sink code.
proc model::sar {table code vdd} {
    set source [model::interpolate [dict get $table pdac_cal_$code] [expr {$vdd / 2.0}]]
    set trial 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$trial | (1 << $bit)}]
        if {!($source - [dict get $table ndac_cal_offset $trial] > 0.0)} {
            set trial [expr {$trial & ~(1 << $bit)}]
        }
    }
    return $trial
}

# Mc's rows up to VDD on Mf's gate, with the gate rising and the current not
# falling, as the model's bisection needs.
proc model::mc_rows {vdd} {
    set kept {}
    set last_gate -1e9
    set last_current -1e9
    foreach row [model::rows mc.txt 3] {
        lassign $row mfg gate current
        if {$mfg > $vdd + 1e-9} break
        if {$gate <= $last_gate + 1e-7 || $current < $last_current} continue
        lappend kept [list $gate $mfg $current]
        set last_gate $gate
        set last_current $current
    }
    if {[llength $kept] < 10} {
        error "model: Mc's bench gives only [llength $kept] usable points"
    }
    return $kept
}

# S5's step, taken back to the opening at 20 us, and the droop rate after it.
proc model::hold_point {path} {
    set table [waveform::load $path {time i(vmcs) v(xncore.mcg)} model]
    set current [waveform::at $table i(vmcs) 19.9e-6 model]
    set before [waveform::at $table v(xncore.mcg) 19.9e-6 model]
    set after [waveform::at $table v(xncore.mcg) 26e-6 model]
    set end [waveform::at $table v(xncore.mcg) 220e-6 model]
    set droop [expr {($end - $after) / 194e-6}]
    set step [expr {$after - $before - $droop * 6e-6}]
    return [list $current $step $droop]
}

proc model::delay_line {log code} {
    foreach line [split [model::read_text $log] \n] {
        if {[lindex $line 0] eq "delay"} {
            set values [lrange $line 1 end]
            if {[llength $values] != 6} {
                error "model: $log: delay line has [llength $values] values"
            }
            foreach value $values {
                if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                    error "model: $log: '$value' is not a number"
                }
            }
            return $values
        }
    }
    error "model: $log has no delay line at code $code"
}

# BLOCK BENCHES
# Runs every parameter deck in the current folder and writes params.txt.
proc model::measure {header netlist vdd vddl} {
    variable benches
    variable delay_codes
    model::spiceinit .
    set corner [list vdd $vdd vddl $vddl]

    # DAC TABLES
    foreach deck {pdac ndac} {
        model::compose [file join $benches $deck.sp] $header $netlist $deck.sp $corner
    }
    model::spice_all {pdac ndac}
    set table [model::dac_tables $vdd]
    set bias [list vbn [dict get $table vbn] vxn [dict get $table vxn]]

    # MC, HOLD AND PHASE DELAYS
    # Each needs only the bias or the trims from the DAC tables, so they run together.
    set decks {mc hold}
    foreach deck $decks {
        model::compose [file join $benches $deck.sp] $header $netlist $deck.sp [concat $corner $bias]
    }
    foreach code $delay_codes {
        set trim [model::sar $table $code $vdd]
        model::compose [file join $benches delay.sp] $header $netlist delay_$code.sp \
            [concat $corner [list code $code trim $trim]]
        lappend decks delay_$code
    }
    model::spice_all $decks
    set mc [model::mc_rows $vdd]
    set holds [list [model::hold_point hold_low.txt] [model::hold_point hold_high.txt]]
    set delays [dict create]
    foreach code $delay_codes {
        dict set delays $code [lrange [model::delay_line delay_$code.log $code] 2 end]
    }

    set stream [open params.txt w]
    puts $stream "# Block figures at this corner, written by scripts/model.tcl"
    puts $stream "vdd $vdd"
    puts $stream "window 0.5 [expr {$vdd - 0.5}]"
    for {set code 0} {$code < 32} {incr code} {
        foreach name {pdac_elec ndac_elec ndac_elec_offset ndac_cal_offset} {
            puts $stream [format "%s %d %.9e" $name $code [dict get $table $name $code]]
        }
        foreach name {pdac_cal ndac_cal} {
            foreach point [dict get $table ${name}_$code] {
                puts $stream [format "%s %d %.9e %.9e" $name $code {*}$point]
            }
        }
    }
    foreach row $mc {
        puts $stream [format "mc %.9e %.9e %.9e" {*}$row]
    }
    foreach row $holds {
        puts $stream [format "hold %.9e %.9e %.9e" {*}$row]
    }
    for {set code 0} {$code < 32} {incr code} {
        puts $stream [format "delay %d %.6e %.6e %.6e %.6e" $code {*}[model::delay_at $delays $code]]
    }
    close $stream
    return $table
}

# Delays at a code, linear in code between the simulated codes.
proc model::delay_at {delays code} {
    set codes [lsort -integer [dict keys $delays]]
    if {$code <= [lindex $codes 0]} {return [dict get $delays [lindex $codes 0]]}
    if {$code >= [lindex $codes end]} {return [dict get $delays [lindex $codes end]]}
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
        if {$code >= $low && $code <= $high} {
            set share [expr {double($code - $low) / ($high - $low)}]
            set values {}
            foreach a [dict get $delays $low] b [dict get $delays $high] {
                lappend values [expr {$a + ($b - $a) * $share}]
            }
            return $values
        }
    }
}

# MODEL
# Compiles the model with the real sequencer and runs it on a parameter file.
# Returns its results: per code the trim, CAL at the ACAL point, the window
# flag and the residual, and per code and width the net charge.
proc model::run {params dir} {
    variable root
    file mkdir $dir
    set vvp [file join $dir model_run.vvp]
    set sources [list [file join $root model channel_model.sv] [file join $root model lilstimtrim_model.sv] \
                     [file join $root model model_run.sv] [file join $root rtl seq.sv]]
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    set out [file join $dir model_run.txt]
    file delete $out
    set failed [catch {exec vvp -n $vvp +params=[file normalize $params] +out=$out 2>@1} message]
    if {$failed || [regexp {FATAL|[Ee]rror} $message]} {
        error "model: the model run failed: $message"
    }
    return [model::results $out]
}

proc model::results {path} {
    variable widths
    set results [dict create]
    set ended 0
    foreach line [split [model::read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        set fields [split [string trim $line]]
        switch -- [lindex $fields 0] {
            acal {
                lassign $fields - code trim cal gate mc window
                dict set results $code trim $trim
                dict set results $code cal_v $cal
                dict set results $code gate_v $gate
                dict set results $code mc_a $mc
            }
            residual {
                lassign $fields - code amps window
                dict set results $code residual_a $amps
                dict set results $code in_window $window
            }
            late {
                lassign $fields - code amps window
                dict set results late_a $amps
            }
            charge {
                lassign $fields - code width coulombs anodic cathodic
                if {$anodic != $width || $cathodic != $width} {
                    error "model: the pulse of width $width at code $code ran $anodic anodic and $cathodic cathodic clocks"
                }
                dict set results $code charge_$width $coulombs
            }
            end {set ended 1}
            default {error "model: $path: unread line '$line'"}
        }
    }
    if {!$ended} {
        error "model: $path ends early"
    }
    if {![dict exists $results late_a]} {
        error "model: $path has no late CHECK"
    }
    for {set code 0} {$code < 32} {incr code} {
        foreach key [concat {trim cal_v residual_a in_window} [lmap width $widths {string cat charge_ $width}]] {
            if {![dict exists $results $code $key]} {
                error "model: $path has no $key at code $code"
            }
        }
    }
    return $results
}

# FIGURES
proc model::figures {results} {
    variable widths
    set figures {}
    set worst -1.0
    set worst_code 0
    set failures 0
    for {set code 0} {$code < 32} {incr code} {
        set residual [expr {1e9 * [dict get $results $code residual_a]}]
        lappend figures residual_${code}_na $residual
        if {abs($residual) > $worst} {
            set worst [expr {abs($residual)}]
            set worst_code $code
        }
        if {![dict get $results $code in_window]} {incr failures}
    }
    lappend figures residual_na $worst worst_code $worst_code window_failures $failures
    lappend figures check_late_na [expr {1e9 * [dict get $results late_a]}]
    foreach width $widths {
        set worst_charge -1.0
        for {set code 0} {$code < 32} {incr code} {
            set charge [expr {1e12 * abs([dict get $results $code charge_$width])}]
            if {$charge > $worst_charge} {set worst_charge $charge}
        }
        lappend figures charge_${width}_pc $worst_charge
    }
    return $figures
}

proc model::window_failures {results} {
    set codes {}
    for {set code 0} {$code < 32} {incr code} {
        if {![dict get $results $code in_window]} {lappend codes $code}
    }
    return $codes
}

# Files that the datasheet's plots read.
proc model::write_files {table results} {
    variable widths
    set stream [open dac.txt w]
    for {set code 0} {$code < 32} {incr code} {
        puts $stream [format "%d %.9e %.9e" $code [dict get $table pdac_elec $code] [dict get $table ndac_elec $code]]
    }
    close $stream
    set stream [open residual.txt w]
    for {set code 1} {$code < 32} {incr code} {
        puts $stream [format "%d %.4f %d" $code [expr {1e9 * [dict get $results $code residual_a]}] \
                          [dict get $results $code in_window]]
    }
    close $stream
    set stream [open charge.txt w]
    puts $stream "# code, then net charge of a pulse in pC at widths of [join $widths {, }] clocks"
    for {set code 0} {$code < 32} {incr code} {
        set line $code
        foreach width $widths {
            append line [format " %.5f" [expr {1e12 * [dict get $results $code charge_$width]}]]
        }
        puts $stream $line
    }
    close $stream
    set stream [open acal.txt w]
    puts $stream "# code, trim, CAL at the ACAL point in V, Mc's gate in V, Mc's current in uA"
    for {set code 0} {$code < 32} {incr code} {
        puts $stream [format "%d %d %.5f %.5f %.5f" $code [dict get $results $code trim] \
                          [dict get $results $code cal_v] [dict get $results $code gate_v] \
                          [expr {1e6 * [dict get $results $code mc_a]}]]
    }
    close $stream
}

# IDEAL PARAMETERS
# 5 uA a source code, 6 uA a sink code with a 1.5 uA offset unit, flat with
# CAL, Mc of 20 uS above 0.8 V with CAL 0.7 V above its gate, no step, no
# droop, no delay.
proc model::ideal {path} {
    set stream [open $path w]
    puts $stream "# Ideal channel, written by scripts/model.tcl ideal"
    puts $stream "vdd 3.3"
    puts $stream "window 0.5 2.8"
    for {set code 0} {$code < 32} {incr code} {
        set source [expr {5e-6 * $code}]
        set sink [expr {6e-6 * $code}]
        puts $stream [format "pdac_elec %d %.9e" $code $source]
        puts $stream [format "ndac_elec %d %.9e" $code $sink]
        puts $stream [format "ndac_elec_offset %d %.9e" $code [expr {$sink + 1.5e-6}]]
        puts $stream [format "ndac_cal_offset %d %.9e" $code [expr {$sink + 1.5e-6}]]
        foreach volts {0.3 3.0} {
            puts $stream [format "pdac_cal %d %.3f %.9e" $code $volts $source]
        }
        foreach volts {0.3 3.0} {
            puts $stream [format "ndac_cal %d %.3f %.9e" $code $volts $sink]
        }
    }
    for {set step 0} {$step <= 66} {incr step} {
        set gate [expr {0.05 * $step}]
        set current [expr {$gate > 0.8 ? 20e-6 * ($gate - 0.8) : 0.0}]
        puts $stream [format "mc %.3f %.3f %.9e" $gate [expr {$gate + 0.7}] $current]
    }
    puts $stream "hold 0.5e-6 0 0"
    puts $stream "hold 9e-6 0 0"
    for {set code 0} {$code < 32} {incr code} {
        puts $stream "delay $code 0 0 0 0"
    }
    close $stream
}

# COMMAND BENCHES
proc model::environment {names} {
    set values {}
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "model: $name is not set; run this through signoff"
        }
        lappend values $::env($name)
    }
    return $values
}

proc model::print {figures} {
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

proc model::bench {} {
    lassign [model::environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDL}] \
        dir header netlist vdd vddl
    cd $dir
    set table [model::measure $header $netlist $vdd $vddl]
    set results [model::run params.txt model]
    model::write_files $table $results
    model::print [model::figures $results]
}

# The model and the transistor residual31 deck at the same corner, the
# transistors on a second thread while the block benches run.
proc model::agreement {} {
    variable root
    lassign [model::environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDL}] \
        dir header netlist vdd vddl
    if {![file exists [file join $root build seq_cosim.vvp]]} {
        error "model: build/seq_cosim.vvp is missing; run make all"
    }
    cd $dir
    model::spiceinit .
    model::compose [file join $root benches residual31.sp] $header $netlist residual31.sp \
        [list vdd $vdd vddl $vddl]
    set transistors [open "|ngspice -b residual31.sp >& residual31.log" w]

    set failed [catch {
        set table [model::measure $header $netlist $vdd $vddl]
        set results [model::run params.txt model]
        model::write_files $table $results
    } message options]
    if {[catch {close $transistors} spice_message]} {
        error "model: ngspice failed on residual31.sp: $spice_message"
    }
    if {$failed} {
        return -options $options $message
    }
    model::check_log residual31.log

    set readings [readings::figures [readings::load readings.txt] {31:150e-6:400e-6}]
    set transistor [dict get $readings residual_31_na]
    set model [expr {1e9 * [dict get $results 31 residual_a]}]
    model::print [list model_residual_31_na $model transistor_residual_31_na $transistor \
                      model_trim_31 [dict get $results 31 trim] transistor_trim_31 [dict get $readings trim_31] \
                      gap_na [expr {abs($model - $transistor)}]]
}

proc model::main {arguments} {
    if {[catch {
        switch -- [lindex $arguments 0] {
            bench {model::bench}
            agreement {model::agreement}
            run {
                if {[llength $arguments] != 3} {error "usage: model.tcl run PARAMS DIR"}
                lassign $arguments - params dir
                set results [model::run $params $dir]
                model::print [model::figures $results]
                puts "window_failure_codes = [join [model::window_failures $results] ,]"
            }
            ideal {
                if {[llength $arguments] != 2} {error "usage: model.tcl ideal PATH"}
                model::ideal [lindex $arguments 1]
            }
            default {error "usage: model.tcl bench|agreement|run PARAMS DIR|ideal PATH"}
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    model::main $argv
}
