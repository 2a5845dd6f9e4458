namespace eval flow {
    variable corners {slow fast}
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "flow: no report $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# ROUTING VIOLATIONS
# The detailed router writes one block a violation, a header line and its
# indented details, and leaves the report empty when the layout is clean.
proc flow::route_violations {path} {
    set count 0
    set number 0
    foreach line [split [flow::read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[string match "violation type:*" $line]} {
            incr count
        } elseif {$count == 0 || ![string is space [string index $line 0]]} {
            error "flow: $path line $number is not a violation: $line"
        }
    }
    return $count
}

# SLACK
# Worst setup and hold slack over the corners, and each corner's own.
proc flow::slack {path} {
    variable corners
    set figures {}
    set number 0
    foreach line [split [flow::read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {^(setup|hold) (\w+) = (\S+)$} $line -> check corner value]} {
            if {![string is double -strict $value] || abs($value) > 1e6} {
                error "flow: $path line $number: no finite slack: $line"
            }
            dict set figures ${check}_slack_${corner}_ns $value
        } elseif {[regexp {^core_area_um2 = (\S+)$} $line -> value] && [string is double -strict $value]} {
            dict set figures core_area_um2 $value
        } else {
            error "flow: $path line $number is not a figure: $line"
        }
    }
    foreach check {setup hold} {
        set worst {}
        foreach corner $corners {
            set name ${check}_slack_${corner}_ns
            if {![dict exists $figures $name]} {
                error "flow: $path has no $check slack at corner $corner"
            }
            set value [dict get $figures $name]
            if {$worst eq "" || $value < $worst} {set worst $value}
        }
        dict set figures ${check}_slack_ns $worst
    }
    if {![dict exists $figures core_area_um2]} {
        error "flow: $path has no core area"
    }
    return $figures
}

# NETLIST
# A flat gate netlist as the flow writes it: port declarations, wires, assigns
# and cell instances with named pins.
proc flow::net_name {text} {
    return [string trimleft [string trim $text] \\]
}

proc flow::bits {range names} {
    set bits {}
    foreach name [split $names ,] {
        set name [flow::net_name $name]
        if {$range eq ""} {
            lappend bits $name
            continue
        }
        lassign $range high low
        set step [expr {$high >= $low ? -1 : 1}]
        for {set index $high} {1} {incr index $step} {
            lappend bits "$name\[$index\]"
            if {$index == $low} break
        }
    }
    return $bits
}

proc flow::read_netlist {path} {
    set text [flow::read_text $path]
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    set netlist [dict create modules 0 outputs {} instances {} assigns {}]
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {[regexp {^endmodule\M ?(.*)$} $statement -> statement]} {
            set statement [string trim $statement]
        }
        if {$statement eq ""} continue
        if {[regexp {^module } $statement]} {
            dict incr netlist modules
        } elseif {[regexp {^(input|output|inout) (?:\[(\d+):(\d+)\] )?(.+)$} $statement -> direction high low names]} {
            if {$direction eq "output"} {
                set range [expr {$high eq "" ? "" : [list $high $low]}]
                dict lappend netlist outputs {*}[flow::bits $range $names]
            }
        } elseif {[regexp {^wire } $statement]} {
            continue
        } elseif {[regexp {^assign (.+?) = (.+)$} $statement -> left right]} {
            dict set netlist assigns [flow::net_name $left] [flow::net_name $right]
        } elseif {[regexp {^([A-Za-z_]\w*) (\\\S+|[A-Za-z_][\w$]*) ?\((.*)\)$} $statement -> master name body]} {
            set pins {}
            foreach {-> pin net} [regexp -all -inline {\.(\w+) ?\(([^()]*)\)} $body] {
                if {[string trim $net] ne ""} {
                    dict set pins $pin [flow::net_name $net]
                }
            }
            dict set netlist instances [flow::net_name $name] [list $master $pins]
        } else {
            error "flow: $path: cannot read '$statement'"
        }
    }
    if {[dict get $netlist modules] != 1} {
        error "flow: $path holds [dict get $netlist modules] modules, not one flat module"
    }
    return $netlist
}

# CELL KINDS
# One line a cell: name, kind (flop, buffer, inverter, logic or passive), output
# pins. A passive cell, such as the antenna diode, has none and drives no net.
proc flow::read_kinds {path} {
    set kinds {}
    set number 0
    foreach line [split [flow::read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set outputs [lassign $line cell kind]
        if {$kind ni {flop buffer inverter logic passive} || ([llength $outputs] == 0) != ($kind eq "passive")} {
            error "flow: $path line $number is not a cell kind: $line"
        }
        dict set kinds $cell [list $kind $outputs]
    }
    if {[dict size $kinds] == 0} {
        error "flow: $path lists no cells"
    }
    return $kinds
}

# UNREGISTERED OUTPUTS
# Output bits whose driver, followed back through buffers and assigns, is not a
# flip-flop. An inverter ends the trace, as any other gate does.
proc flow::unregistered {netlist kinds} {
    set drivers {}
    dict for {name instance} [dict get $netlist instances] {
        lassign $instance master pins
        if {![dict exists $kinds $master]} {
            error "flow: cell $master of $name has no kind"
        }
        lassign [dict get $kinds $master] kind outputs
        set inputs {}
        dict for {pin net} $pins {
            if {$pin ni $outputs} {lappend inputs $net}
        }
        dict for {pin net} $pins {
            if {$pin in $outputs} {
                if {[dict exists $drivers $net]} {
                    error "flow: net $net has two drivers"
                }
                dict set drivers $net [list $kind $inputs]
            }
        }
    }
    dict for {left right} [dict get $netlist assigns] {
        if {[dict exists $drivers $left]} {
            error "flow: net $left has two drivers"
        }
        dict set drivers $left [list buffer [list $right]]
    }

    if {[llength [dict get $netlist outputs]] == 0} {
        error "flow: the netlist declares no outputs"
    }
    set unregistered {}
    foreach bit [dict get $netlist outputs] {
        set net $bit
        set seen {}
        while {1} {
            if {$net in $seen} {
                error "flow: output $bit loops through buffers"
            }
            lappend seen $net
            if {![dict exists $drivers $net]} {
                set kind none
                break
            }
            lassign [dict get $drivers $net] kind inputs
            if {$kind ne "buffer"} break
            if {[llength $inputs] != 1} {
                error "flow: buffer on $net has [llength $inputs] inputs"
            }
            set net [lindex $inputs 0]
        }
        if {$kind ne "flop"} {
            lappend unregistered $bit
        }
    }
    return $unregistered
}

# PORT WIDTH
# Bits of one output port, to confirm that the netlist holds the channels asked for.
proc flow::port_width {netlist port} {
    set width 0
    foreach bit [dict get $netlist outputs] {
        if {$bit eq $port || [string match "$port\\\[*\\\]" $bit]} {
            incr width
        }
    }
    return $width
}

# ARGUMENTS
# No argument runs the single channel, and a channel count runs seq with that many.
proc flow::channels {arguments} {
    if {[llength $arguments] == 0} {
        return 1
    }
    set count [lindex $arguments 0]
    if {[llength $arguments] > 1 || ![regexp {^[1-9][0-9]*$} $count]} {
        error "flow: usage: tclsh flow/flow.tcl ?channels?, not '$arguments'"
    }
    return $count
}

# Each channel count has its own work folder, so that flows of both run side by side.
proc flow::work {root channels} {
    set name [expr {$channels == 1 ? "flow" : "flow$channels"}]
    return [file join $root build $name]
}

# RUN
proc flow::run {root {channels 1}} {
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} {
            error "flow: missing tool $tool"
        }
    }
    if {![info exists ::env(FLOW_HOME)] || ![file isfile $::env(FLOW_HOME)/Makefile]} {
        error "flow: FLOW_HOME does not hold the stock flow"
    }
    set work [flow::work $root $channels]
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work CHANNELS=$channels NUM_CORES=2 finish >& $log}]} {
        error "flow: the flow failed, see $log"
    }
    set reports [file join $work reports sky130hd seq base]
    set results [file join $work results sky130hd seq base]
    set netlist [flow::read_netlist [file join $results 6_final.v]]
    if {[flow::port_width $netlist ready] != $channels} {
        error "flow: the netlist has [flow::port_width $netlist ready] READY bits, not $channels"
    }
    set unregistered [flow::unregistered $netlist [flow::read_kinds [file join $reports 6_cell_kinds.rpt]]]
    set figures [dict create route_violations [flow::route_violations [file join $reports 5_route_drc.rpt]]]
    set figures [dict merge $figures [flow::slack [file join $reports 6_figures.rpt]]]
    dict set figures unregistered_outputs [llength $unregistered]
    dict set figures output_bits [llength [dict get $netlist outputs]]
    dict set figures cells [dict size [dict get $netlist instances]]
    return [list $figures $unregistered]
}

if {[info exists argv0] && [file tail $argv0] eq "flow.tcl"} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {flow::run $root [flow::channels $argv]} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result figures unregistered
    if {[llength $unregistered] > 0} {
        puts "unregistered: [join $unregistered { }]"
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
