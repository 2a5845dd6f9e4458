snap internal
load ncore

# HELPERS
# Coordinates are in microns. A generated device's origin is the centre of its cell.
proc i {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

proc device {name type cx cy args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[i $cx] - ($x1 + $x2) / 2}]
    set dy [expr {[i $cy] - ($y1 + $y2) / 2}]
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
}

# A generated MOS with nf fingers of length l: strip k is a source or drain, gate k a finger
proc width_of {l nf} { return [expr {$nf * $l + ($nf + 1) * 0.29}] }
proc strip {cx l nf k} { return [expr {$cx - [width_of $l $nf] / 2.0 + 0.145 + $k * ($l + 0.29)}] }
proc gate {cx l nf k} { return [expr {$cx - [width_of $l $nf] / 2.0 + 0.29 + $l / 2.0 + $k * ($l + 0.29)}] }

# Place a MOS by the bottom edge of its diffusion; side is the gate contact side
proc mos {name type cx dbot w l nf side args} {
    set offset [expr {$side eq "top" ? 0.155 : -0.155}]
    set cy [expr {$dbot + $w / 2.0 + $offset}]
    if {$side eq "top"} { set contacts {topc 1 botc 0} } else { set contacts {topc 0 botc 1} }
    device $name $type $cx $cy w $w l $l nf $nf {*}$contacts {*}$args
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Substrate tap strip with its metal1 rail, centred on y
proc tap {x1 x2 y} {
    rect mvpsubdiff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect mvpsubdiffcont [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.07}] [expr {$y - 0.17}] [expr {$x2 - 0.07}] [expr {$y + 0.17}]
    rect viali [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

set ports {VDD VSS VBN XN MCS MFG N0 N1 N2 N3 N4 OF S5 S5B MCRB MFE}
proc pin {name layer x1 y1 x2 y2} {
    global ports
    rect $layer $x1 $y1 $x2 $y2
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
    set index [lsearch $ports $name]
    if {$index >= 0} { port make [expr {$index + 1}] }
}

# NDAC ARRAY
# Ten columns by six rows of unit cells: the 4 by 8 array inside a ring of dummies.
# Column c holds five drain tracks D0..D4 on metal2 to the right of its units.
set pitch_x 5.0
set pitch_y 7.0
set x0 3.0
set y0 20.0
proc cx {c} { global x0 pitch_x; return [expr {$x0 + $c * $pitch_x}] }
proc cy {r} { global y0 pitch_y; return [expr {$y0 + $r * $pitch_y}] }
proc track {c k} { return [expr {[cx $c] + 1.2 + 0.5 * $k}] }
proc bus_y {k} { return [expr {[cy 0] - 4.2 - 0.8 * $k}] }

# Common-centroid map, array rows bottom to top: bit 4 on the checkerboard,
# the other bits mirrored through the centre, x is the free slot.
set map [list \
    {4 3 4 2 4 2 4 3} \
    {3 4 1 4 0 4 3 4} \
    {4 3 4 x 4 1 4 3} \
    {3 4 2 4 2 4 3 4}]

# The generated unit has its source and drain metal at 1.03 to 1.26 either side of
# the centre, diffusion from 1.845 below to 2.155 above, and its gate contact below.
proc unit_dummy {name c r} {
    set x [cx $c]
    set y [cy $r]
    device $name nfet_g5v0d10v5 $x $y w 4 l 2 nf 1 guard 0 topc 0 botc 1 viagate 0
    rect metal1 [expr {$x - 1.26}] [expr {$y - 3.4}] [expr {$x - 1.03}] [expr {$y - 1.845}]
    rect metal1 [expr {$x + 1.03}] [expr {$y - 3.4}] [expr {$x + 1.26}] [expr {$y - 1.845}]
    rect locali [expr {$x - 0.3}] [expr {$y - 3.32}] [expr {$x + 0.3}] [expr {$y - 2.035}]
}

proc unit_active {name c r bit} {
    set x [cx $c]
    set y [cy $r]
    device $name nfet_g5v0d10v5 $x $y w 4 l 2 nf 1 guard 0 topc 0 botc 1 viagate 0
    rect metal1 [expr {$x - 1.26}] [expr {$y - 3.4}] [expr {$x - 1.03}] [expr {$y - 1.845}]
    rect poly [expr {$x - 1.0}] [expr {$y + 2.155}] [expr {$x + 1.0}] [expr {$y + 2.7}]
    set t [track $c $bit]
    rect metal1 [expr {$x + 1.03}] [expr {$y - 0.16}] [expr {$t + 0.13}] [expr {$y + 0.16}]
    via1 $t $y
}

set count {0 0 0 0 0}
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 10} {incr c} {
        if {$r == 0 || $r == 5 || $c == 0 || $c == 9} {
            unit_dummy XDUM_${r}_$c $c $r
            continue
        }
        set bit [lindex $map [expr {$r - 1}] [expr {$c - 1}]]
        if {$bit eq "x"} {
            unit_dummy XDUM_${r}_$c $c $r
        } else {
            unit_active XMU${bit}_[lindex $count $bit] $c $r $bit
            lset count $bit [expr {[lindex $count $bit] + 1}]
        }
    }
}

# Gate lines, one poly line a row, tied to VBN in the empty channel of column 0
set vbn_x [expr {[cx 0] + 2.5}]
for {set r 1} {$r < 5} {incr r} {
    set y [cy $r]
    rect poly [expr {[cx 0] + 1.6}] [expr {$y + 2.6}] [expr {[cx 8] + 1.0}] [expr {$y + 3.0}]
    rect polycont [expr {$vbn_x - 0.585}] [expr {$y + 2.715}] [expr {$vbn_x - 0.415}] [expr {$y + 2.885}]
    rect locali [expr {$vbn_x - 0.67}] [expr {$y + 2.7}] [expr {$vbn_x + 0.17}] [expr {$y + 2.9}]
    rect viali [expr {$vbn_x - 0.085}] [expr {$y + 2.715}] [expr {$vbn_x + 0.085}] [expr {$y + 2.885}]
    via1 $vbn_x [expr {$y + 2.8}]
}

# Source rails over substrate taps, one under each row and one on top
set rail_x1 -9.1
for {set r 0} {$r < 7} {incr r} {
    set y [expr {[cy $r] - 3.15}]
    tap 0.5 50.5 $y
    rect metal1 $rail_x1 [expr {$y - 0.25}] 50.5 [expr {$y + 0.25}]
}

# Drain tracks down to the group buses
set track_top [expr {[cy 5] + 2.3}]
for {set c 1} {$c < 9} {incr c} {
    for {set k 0} {$k < 5} {incr k} {
        set t [track $c $k]
        rect metal2 [expr {$t - 0.13}] [expr {[bus_y $k] - 0.185}] [expr {$t + 0.13}] $track_top
        via2 $t [bus_y $k]
    }
}
for {set k 0} {$k < 5} {incr k} {
    rect metal3 8.9 [expr {[bus_y $k] - 0.2}] 48.0 [expr {[bus_y $k] + 0.2}]
}

# SWITCH ROW
# Diffusion tops on one line. The offset unit and its dummies take the gate
# contact on top, where VBN arrives; the bit switches take it at the bottom.
set switch_top 11.2
set source_y [expr {$switch_top - 0.5}]
set xn_y [expr {$switch_top - 1.7}]
set switch_rail 2.15
tap -8.5 85.0 $switch_rail
rect metal1 $rail_x1 [expr {$switch_rail - 0.25}] 85.0 [expr {$switch_rail + 0.25}]
rect metal1 $rail_x1 [expr {$switch_rail - 0.25}] [expr {$rail_x1 + 0.6}] [expr {[cy 6] - 2.9}]

proc long_dummy {name cx} {
    global switch_top switch_rail
    mos $name nfet_g5v0d10v5 $cx [expr {$switch_top - 4}] 4 8 1 top guard 0
    set left [strip $cx 8 1 0]
    set right [strip $cx 8 1 1]
    rect metal1 [expr {$left - 0.115}] [expr {$switch_rail}] [expr {$left + 0.115}] [expr {$switch_top + 0.39}]
    rect metal1 [expr {$right - 0.115}] [expr {$switch_rail}] [expr {$right + 0.115}] [expr {$switch_top + 0.39}]
    rect metal1 [expr {$left - 0.115}] [expr {$switch_top + 0.16}] [expr {$right + 0.115}] [expr {$switch_top + 0.39}]
}

set unit_x $vbn_x
long_dummy XDUMO_0 [expr {$unit_x - 9.2}]
long_dummy XDUMO_1 [expr {$unit_x + 9.2}]
mos XMUO nfet_g5v0d10v5 $unit_x [expr {$switch_top - 4}] 4 8 1 top guard 0
set left [strip $unit_x 8 1 0]
rect metal1 [expr {$left - 0.115}] $switch_rail [expr {$left + 0.115}] [expr {$switch_top - 4}]
via1 [strip $unit_x 8 1 1] $source_y
via1 $unit_x [expr {$switch_top + 0.275}]

# Bit switches: name, gate port, bus, width per finger, fingers, centre
set switches {
    XMBO OF  - 2 1 22.7
    XMB0 N0  0 2 1 27.7
    XMB1 N1  1 4 1 32.7
    XMB2 N2  2 8 1 37.7
    XMB3 N3  3 8 2 42.7
    XMB4 N4  4 8 4 47.7
}
foreach {name port bus w nf x} $switches {
    set dbot [expr {$switch_top - $w}]
    mos $name nfet_g5v0d10v5 $x $dbot $w 0.5 $nf bottom guard 0
    set first [strip $x 0.5 $nf 0]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} { via1 [strip $x 0.5 $nf $k] $source_y } else { via1 [strip $x 0.5 $nf $k] $xn_y }
    }
    set pad_y1 [expr {$dbot - 0.39}]
    set pad_y2 [expr {$dbot - 0.16}]
    pin $port metal1 [expr {[gate $x 0.5 $nf 0] - 0.23}] $pad_y1 [expr {[gate $x 0.5 $nf [expr {$nf - 1}]] + 0.23}] $pad_y2
    if {$bus eq "-"} {
        set offset_source $first
        set offset_drain [strip $x 0.5 $nf 1]
        continue
    }
    set last [strip $x 0.5 $nf [expr {$nf / 2 * 2}]]
    rect metal2 [expr {min($first - 0.13, $x - 0.15)}] [expr {$source_y - 0.16}] [expr {max($last + 0.13, $x + 0.15)}] [expr {$source_y + 0.16}]
    rect metal2 [expr {$x - 0.15}] [expr {$source_y - 0.16}] [expr {$x + 0.15}] [bus_y $bus]
    via2 $x [bus_y $bus]
}

# Offset unit drain to its switch
rect metal2 [strip $unit_x 8 1 1] [expr {$source_y - 0.16}] $offset_source [expr {$source_y + 0.16}]

# VBN: the column 0 channel down to the offset unit, then metal3 to Mf's bias
set vbn_top [expr {[cy 4] + 2.96}]
pin VBN metal2 [expr {$vbn_x - 0.2}] [expr {$switch_top + 0.115}] [expr {$vbn_x + 0.2}] $vbn_top
set vbn_y 11.875
via2 $vbn_x $vbn_y

# HELD NODE CLUSTER
# Substrate nfets below with gate contacts on top and rings to VSS, pfets above with
# gate contacts at the bottom and rings to VDD, so each S5 gate pair meets on one wire.
set n_bot 25.5
set n_rail 23.85
set p_bot 29.7
set vdd_rail 32.25

proc ring_tie {cx y1 y2 rail} {
    rect viali [expr {$cx - 0.3}] $y1 [expr {$cx + 0.3}] $y2
    rect metal1 [expr {$cx - 0.36}] [expr {min($y1 - 0.03, $rail)}] [expr {$cx + 0.36}] [expr {max($y2 + 0.03, $rail)}]
}

proc n_device {name cx w l} {
    global n_bot n_rail
    mos $name nfet_g5v0d10v5 $cx $n_bot $w $l 1 top guard 1
    ring_tie $cx [expr {$n_bot - 0.74}] [expr {$n_bot - 0.57}] $n_rail
}

proc p_device {name cx w l} {
    global p_bot vdd_rail
    mos $name pfet_g5v0d10v5 $cx $p_bot $w $l 1 bottom guard 1
    set dtop [expr {$p_bot + $w}]
    ring_tie $cx [expr {$dtop + 0.57}] [expr {$dtop + 0.74}] $vdd_rail
}

set mc_x 55.0
set mk_x 60.0
set dn_x 64.8
set sn_x 67.8
n_device XMC $mc_x 0.5 1
n_device XMK $mk_x 0.42 4
n_device XMDN $dn_x 0.42 0.5
n_device XMSN $sn_x 0.84 0.5
p_device XMSP $dn_x 0.84 0.5
p_device XMDP $sn_x 0.42 0.5
rect metal1 50.5 [expr {$n_rail - 0.25}] [expr {$sn_x + 1.5}] [expr {$n_rail + 0.25}]

# MCG on metal2: one bar through the bottom row, one through the top row
set n_mid [expr {$n_bot + 0.21}]
set p_mid [expr {$p_bot + 0.21}]
via1 [strip $mk_x 4 1 1] $n_mid
via1 [strip $dn_x 0.5 1 0] $n_mid
via1 [strip $dn_x 0.5 1 1] $n_mid
via1 [strip $sn_x 0.5 1 0] $n_mid
via1 $mc_x [expr {$n_bot + 0.5 + 0.275}]
rect metal2 [expr {$mc_x - 0.15}] [expr {$n_mid - 0.16}] [expr {$mc_x + 0.15}] [expr {$n_bot + 0.5 + 0.435}]
pin MCG metal2 [expr {$mc_x - 0.15}] [expr {$n_mid - 0.16}] [expr {[strip $sn_x 0.5 1 0] + 0.13}] [expr {$n_mid + 0.16}]
via1 [strip $dn_x 0.5 1 1] $p_mid
via1 [strip $sn_x 0.5 1 0] $p_mid
via1 [strip $sn_x 0.5 1 1] $p_mid
rect metal2 [expr {[strip $dn_x 0.5 1 1] - 0.13}] [expr {$p_mid - 0.16}] [expr {[strip $sn_x 0.5 1 1] + 0.13}] [expr {$p_mid + 0.16}]

# The two bars join midway between the S5 and S5B gate wires, so that both couple equally to MCG
set mcg_x [expr {($dn_x + $sn_x) / 2.0}]
rect metal2 [expr {$mcg_x - 0.15}] [expr {$n_mid - 0.16}] [expr {$mcg_x + 0.15}] [expr {$p_mid + 0.16}]

# Gate pairs of S5 and its dummies on metal1
pin S5B metal1 [expr {$dn_x - 0.23}] [expr {$n_bot + 0.42 + 0.16}] [expr {$dn_x + 0.23}] [expr {$p_bot - 0.16}]
pin S5 metal1 [expr {$sn_x - 0.23}] [expr {$n_bot + 0.84 + 0.16}] [expr {$sn_x + 0.23}] [expr {$p_bot - 0.16}]
pin MCRB metal1 [expr {$mk_x - 1.98}] [expr {$n_bot + 0.42 + 0.16}] [expr {$mk_x + 1.98}] [expr {$n_bot + 0.42 + 0.39}]
pin MCS metal1 [expr {[strip $mc_x 1 1 1] - 0.115}] $n_bot [expr {[strip $mc_x 1 1 1] + 0.115}] [expr {$n_bot + 0.5}]

# XN from the switch row up to Mc's drain
set xn_x [strip $mc_x 1 1 0]
via1 $xn_x $n_mid
pin XN metal2 [expr {$offset_drain - 0.13}] [expr {$xn_y - 0.16}] [expr {$xn_x + 0.15}] [expr {$xn_y + 0.16}]
rect metal2 [expr {$xn_x - 0.15}] [expr {$xn_y - 0.16}] [expr {$xn_x + 0.15}] $n_mid

# Clamp source to VSS
set mk_s [strip $mk_x 4 1 0]
rect metal1 [expr {$mk_s - 0.115}] $n_rail [expr {$mk_s + 0.115}] $n_bot

# HOLD CAPACITOR
# Nothing runs under Cs. Its top plate comes down on metal4 to the MCG bar of the
# top row, between the two S5 gate wires and crossing neither.
set cs_x 67.0
set cs_y 47.0
device XCS cap_mim_m3_1 $cs_x $cs_y w 22.25 l 22.25
via2 $mcg_x $p_mid
rect metal3 [expr {$mcg_x - 0.2}] [expr {$p_mid - 0.2}] [expr {$mcg_x + 0.2}] 33.4
via3 $mcg_x 33.1
rect metal4 [expr {$mcg_x - 0.3}] 32.85 [expr {$mcg_x + 0.3}] [expr {$cs_y - 10.8}]
set cs_vss_y [expr {[cy 4] - 3.15}]
rect metal3 53.0 [expr {$cs_vss_y - 0.35}] [expr {$cs_x - 11.9}] [expr {$cs_vss_y + 0.35}]
rect metal1 50.5 [expr {$cs_vss_y - 0.25}] 53.8 [expr {$cs_vss_y + 0.25}]
via1 53.5 $cs_vss_y
via2 53.5 $cs_vss_y

# MF POCKET
# Mf alone in a p-well over deep n-well. Its tap carries Mf's source (MFS), and the
# n-well ring goes to VDD.
set px 74.5
set py 18.0
set pw 11.2
set ph 11.5
rect dnwell $px $py [expr {$px + $pw}] [expr {$py + $ph}]
rect nwell [expr {$px - 0.5}] [expr {$py - 0.5}] [expr {$px + $pw + 0.5}] [expr {$py + 1.5}]
rect nwell [expr {$px - 0.5}] [expr {$py + $ph - 1.5}] [expr {$px + $pw + 0.5}] [expr {$py + $ph + 0.5}]
rect nwell [expr {$px - 0.5}] [expr {$py - 0.5}] [expr {$px + 1.5}] [expr {$py + $ph + 0.5}]
rect nwell [expr {$px + $pw - 1.5}] [expr {$py - 0.5}] [expr {$px + $pw + 0.5}] [expr {$py + $ph + 0.5}]
rect pwell [expr {$px + 1.5}] [expr {$py + 1.5}] [expr {$px + $pw - 1.5}] [expr {$py + $ph - 1.5}]
foreach {x1 y1 x2 y2} [list \
        [expr {$px + 0.2}] [expr {$py + 0.2}] [expr {$px + $pw - 0.2}] [expr {$py + 0.7}] \
        [expr {$px + 0.2}] [expr {$py + $ph - 0.7}] [expr {$px + $pw - 0.2}] [expr {$py + $ph - 0.2}] \
        [expr {$px + 0.2}] [expr {$py + 0.2}] [expr {$px + 0.7}] [expr {$py + $ph - 0.2}] \
        [expr {$px + $pw - 0.7}] [expr {$py + 0.2}] [expr {$px + $pw - 0.2}] [expr {$py + $ph - 0.2}]] {
    rect mvnsubdiff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
        [expr {$px + 0.5}] [expr {$py + 0.365}] [expr {$px + $pw - 0.5}] [expr {$py + 0.535}] \
        [expr {$px + 0.5}] [expr {$py + $ph - 0.535}] [expr {$px + $pw - 0.5}] [expr {$py + $ph - 0.365}] \
        [expr {$px + 0.365}] [expr {$py + 0.5}] [expr {$px + 0.535}] [expr {$py + $ph - 0.5}] \
        [expr {$px + $pw - 0.535}] [expr {$py + 0.5}] [expr {$px + $pw - 0.365}] [expr {$py + $ph - 0.5}]] {
    rect mvnsubdiffcont $x1 $y1 $x2 $y2
    rect locali [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect viali $x1 $y1 $x2 $y2
}
set ring_x [expr {$px + $pw - 0.45}]
rect metal1 [expr {$ring_x - 0.25}] [expr {$py + $ph - 0.7}] [expr {$ring_x + 0.25}] $vdd_rail
pin VDD metal1 [expr {$dn_x - 1.5}] [expr {$vdd_rail - 0.25}] [expr {$px + $pw + 0.3}] [expr {$vdd_rail + 0.25}]

set mf_x [expr {$px + $pw / 2.0}]
set mf_bot [expr {$py + 3.6}]
set mf_tap [expr {$py + 2.55}]
mos XMF nfet_g5v0d10v5 $mf_x $mf_bot 5 0.5 8 top guard 0
rect mvpsubdiff [expr {$px + 2.5}] [expr {$mf_tap - 0.25}] [expr {$px + $pw - 2.5}] [expr {$mf_tap + 0.25}]
rect mvpsubdiffcont [expr {$px + 2.65}] [expr {$mf_tap - 0.085}] [expr {$px + $pw - 2.65}] [expr {$mf_tap + 0.085}]
rect locali [expr {$px + 2.57}] [expr {$mf_tap - 0.17}] [expr {$px + $pw - 2.57}] [expr {$mf_tap + 0.17}]
rect viali [expr {$px + 2.8}] [expr {$mf_tap - 0.085}] [expr {$px + $pw - 2.8}] [expr {$mf_tap + 0.085}]
rect metal1 [expr {$px + 2.5}] [expr {$mf_tap - 0.25}] [expr {$px + $pw - 2.5}] [expr {$mf_tap + 0.25}]
set mf_drain_y [expr {$mf_bot + 4.5}]
for {set k 0} {$k <= 8} {incr k} {
    set s [strip $mf_x 0.5 8 $k]
    if {$k % 2 == 0} {
        rect metal1 [expr {$s - 0.115}] $mf_tap [expr {$s + 0.115}] $mf_bot
    } else {
        via1 $s $mf_drain_y
    }
}
rect metal2 [expr {[strip $mf_x 0.5 8 1] - 0.13}] [expr {$mf_drain_y - 0.16}] $ring_x [expr {$mf_drain_y + 0.16}]
via1 $ring_x $mf_drain_y
pin MFG metal1 [expr {[gate $mf_x 0.5 8 0] - 0.23}] [expr {$mf_bot + 5.16}] [expr {[gate $mf_x 0.5 8 7] + 0.23}] [expr {$mf_bot + 5.39}]

# MF BIAS AND ENABLE
# In the grounded substrate, on the switch row's tap
set mfb_x 80.0
set mfn_x 84.0
set mf_top 10.9
mos XMFB nfet_g5v0d10v5 $mfb_x [expr {$mf_top - 4}] 4 5 1 top guard 0
mos XMFN nfet_g5v0d10v5 $mfn_x [expr {$mf_top - 1}] 1 0.5 1 top guard 0
set s [strip $mfb_x 5 1 0]
rect metal1 [expr {$s - 0.115}] $switch_rail [expr {$s + 0.115}] [expr {$mf_top - 4}]
rect metal1 [expr {[strip $mfb_x 5 1 1] - 0.115}] 10.2 [expr {[strip $mfn_x 0.5 1 0] + 0.115}] 10.6
pin MFE metal1 [expr {$mfn_x - 0.23}] [expr {$mf_top + 0.16}] [expr {$mfn_x + 0.23}] [expr {$mf_top + 0.39}]
via1 $mfb_x [expr {$mf_top + 0.275}]
rect metal2 [expr {$mfb_x - 0.2}] [expr {$mf_top + 0.115}] [expr {$mfb_x + 0.2}] [expr {$vbn_y + 0.185}]
via2 $mfb_x $vbn_y
rect metal3 [expr {$vbn_x - 0.165}] [expr {$vbn_y - 0.175}] [expr {$mfb_x + 0.165}] [expr {$vbn_y + 0.175}]

# MFS on metal3: the pocket tap, the enable, and the drains of S5
# MFS rises by about 0.25 V while Cs holds, once Mf's bias is off, so every femtofarad
# from MFS to MCG moves the hold. Both S5 drains leave the cluster sideways, away from
# the MCG bars, and MFS runs well below the cluster.
set mfs_y 17.0
set mfn_d [strip $mfn_x 0.5 1 1]
via1 $mfn_d 10.4
via2 $mfn_d 10.4
set tap_x [expr {$px + 3.0}]
via1 $tap_x $mf_tap
via2 $tap_x $mf_tap
rect metal3 [expr {$tap_x - 0.2}] [expr {$mfs_y - 0.2}] [expr {$tap_x + 0.2}] [expr {$mf_tap + 0.2}]
set sn_d [strip $sn_x 0.5 1 1]
set sp_d [strip $dn_x 0.5 1 0]
set mfs_right [expr {$sn_x + 1.6}]
set mfs_left [expr {$mc_x - 3.2}]
via1 $sn_d $n_mid
rect metal2 [expr {$sn_d - 0.13}] [expr {$n_mid - 0.16}] [expr {$mfs_right + 0.14}] [expr {$n_mid + 0.16}]
via2 $mfs_right $n_mid
set jog_x [expr {$sp_d - 0.5}]
set jog_y 31.2
via1 $sp_d $p_mid
rect metal2 [expr {$jog_x - 0.14}] [expr {$p_mid - 0.16}] [expr {$sp_d + 0.13}] [expr {$p_mid + 0.16}]
via2 $jog_x $p_mid
rect metal3 [expr {$jog_x - 0.2}] [expr {$p_mid - 0.2}] [expr {$jog_x + 0.2}] [expr {$jog_y + 0.2}]
rect metal3 [expr {$mfs_left - 0.2}] [expr {$jog_y - 0.2}] [expr {$jog_x + 0.2}] [expr {$jog_y + 0.2}]
rect metal3 [expr {$mfn_d - 0.2}] 10.2 [expr {$mfn_d + 0.2}] [expr {$mfs_y + 0.2}]
rect metal3 [expr {$mfs_left - 0.2}] [expr {$mfs_y - 0.2}] [expr {$mfn_d + 0.2}] [expr {$mfs_y + 0.2}]
rect metal3 [expr {$mfs_right - 0.2}] [expr {$mfs_y - 0.2}] [expr {$mfs_right + 0.2}] [expr {$n_mid + 0.2}]
rect metal3 [expr {$mfs_left - 0.2}] [expr {$mfs_y - 0.2}] [expr {$mfs_left + 0.2}] [expr {$jog_y + 0.2}]
box values [i 72.0] [i $mfs_y] [i 72.0] [i $mfs_y]
label MFS c metal3

# VSS PORT AND OUTPUT
pin VSS metal1 $rail_x1 [expr {[cy 3] - 3.4}] [expr {$rail_x1 + 0.6}] [expr {[cy 3] - 2.9}]

select top cell
file mkdir build/layout
gds write build/layout/ncore.gds
quit -noprompt
