package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. flow flow.tcl]
set cases [file join $here cases]

# UNREGISTERED OUTPUTS
test flow-1 {outputs through buffers, through an AND gate, straight from a flip-flop, by assign and through an inverter} -body {
    set netlist [flow::read_netlist [file join $cases flow_netlist.v]]
    list [dict get $netlist outputs] \
        [flow::unregistered $netlist [flow::read_kinds [file join $cases flow_kinds.rpt]]]
} -result {{held gated direct {pair[1]} {pair[0]}} {gated {pair[1]}}}

test flow-2 {a cell with no kind fails} -body {
    set netlist [flow::read_netlist [file join $cases flow_netlist.v]]
    set kinds [flow::read_kinds [file join $cases flow_kinds.rpt]]
    flow::unregistered $netlist [dict remove $kinds sky130_fd_sc_hd__and2_1]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__and2_1*has no kind}

test flow-3 {a garbled cell kind fails} -body {
    flow::read_kinds [file join $cases flow_kinds_garbled.rpt]
} -returnCodes error -match glob -result {*line 2 is not a cell kind*}

test flow-4 {a garbled netlist fails} -body {
    flow::read_netlist [file join $cases flow_netlist_garbled.v]
} -returnCodes error -match glob -result {*cannot read*output1*}

test flow-5 {a missing netlist fails} -body {
    flow::read_netlist [file join $cases no_such_netlist.v]
} -returnCodes error -match glob -result {*no report*}

test flow-16 {a netlist with no outputs fails, never counts zero} -body {
    set netlist [flow::read_netlist [file join $cases flow_netlist.v]]
    dict set netlist outputs {}
    flow::unregistered $netlist [flow::read_kinds [file join $cases flow_kinds.rpt]]
} -returnCodes error -match glob -result {*declares no outputs*}

test flow-17 {an output from a falling-edge flip-flop through a buffer is registered, through an inverter is not} -body {
    set netlist [flow::read_netlist [file join $cases flow_netlist_falling.v]]
    flow::unregistered $netlist [flow::read_kinds [file join $cases flow_kinds.rpt]]
} -result inverted

test flow-22 {an antenna diode on an output net is passive and leaves the output registered} -body {
    set netlist [flow::read_netlist [file join $cases flow_netlist_diode.v]]
    set kinds [flow::read_kinds [file join $cases flow_kinds_diode.rpt]]
    list [lindex [dict get $kinds sky130_fd_sc_hd__diode_2] 0] [flow::unregistered $netlist $kinds]
} -result {passive {}}

test flow-23 {a passive cell with an output fails} -body {
    flow::read_kinds [file join $cases flow_kinds_diode_garbled.rpt]
} -returnCodes error -match glob -result {*line 2 is not a cell kind*}

test flow-24 {a cell of another kind without outputs fails} -body {
    flow::read_kinds [file join $cases flow_kinds_no_outputs.rpt]
} -returnCodes error -match glob -result {*line 2 is not a cell kind*}

# SLACK
test flow-6 {worst slack over both corners, negative hold kept} -body {
    set figures [flow::slack [file join $cases flow_slack.rpt]]
    lmap name {setup_slack_ns hold_slack_ns setup_slack_fast_ns hold_slack_slow_ns core_area_um2} {
        dict get $figures $name
    }
} -result {3995.2548 -0.0769 3998.3457 0.3090 7887.6}

test flow-7 {the worst corner is found in either order} -body {
    set figures [flow::slack [file join $cases flow_slack_swapped.rpt]]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} -result {3995.2548 -0.0769}

test flow-8 {a slack that is not a number fails} -body {
    flow::slack [file join $cases flow_slack_garbled.rpt]
} -returnCodes error -match glob -result {*no finite slack*}

test flow-9 {an unconstrained corner fails} -body {
    flow::slack [file join $cases flow_slack_unconstrained.rpt]
} -returnCodes error -match glob -result {*no finite slack*}

test flow-10 {a missing corner fails} -body {
    flow::slack [file join $cases flow_slack_one_corner.rpt]
} -returnCodes error -match glob -result {*no setup slack at corner fast}

test flow-11 {a missing slack report fails} -body {
    flow::slack [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {*no report*}

# ROUTING VIOLATIONS
test flow-12 {violations are counted} -body {
    flow::route_violations [file join $cases flow_drc.rpt]
} -result 3

test flow-13 {an empty report is a clean layout} -body {
    flow::route_violations [file join $cases flow_drc_clean.rpt]
} -result 0

test flow-14 {a garbled report fails} -body {
    flow::route_violations [file join $cases flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*is not a violation*}

test flow-15 {a missing report fails} -body {
    flow::route_violations [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {*no report*}

# ARGUMENTS AND CHANNELS
test flow-18 {no argument runs one channel, a count runs that many} -body {
    list [flow::channels {}] [flow::channels 4]
} -result {1 4}

test flow-19 {a channel count that is not a positive whole number fails} -body {
    lmap arguments {0 04 x -1 1.5 {4 5}} {catch {flow::channels $arguments}}
} -result {1 1 1 1 1 1}

test flow-20 {each channel count has its own work folder} -body {
    list [flow::work /project 1] [flow::work /project 4]
} -result {/project/build/flow /project/build/flow4}

test flow-21 {bits of an output port, a bus, a single bit and a name that is only a prefix} -body {
    set netlist [flow::read_netlist [file join $cases flow_netlist.v]]
    lmap port {pair held pai} {flow::port_width $netlist $port}
} -result {2 1 0}

cleanupTests
