# dobtoa threshold trim DAC layout

# Set the threshold resistor length, which follows the measured trim step
set rth_length 4.73

load trim_dac -silent
units microns
snap internal

source [file join [file dirname [info script]] shapes.tcl]

# Stack vias
proc via1 {x y} {stack $x $y via1 0.13 {m1 0.13 0.16} {m2 0.13 0.16}}
proc via2 {x y} {stack $x $y via2 0.14 {m2 0.14 0.185} {m3 0.165 0.165}}
proc via3 {x y} {stack $x $y via3 0.16 {m3 0.25 0.25} {m4 0.25 0.25}}

# Land a via1 flat, where a gate contact sits close to its stripes
proc flat {x y} {stack $x $y via1 0.13 {m1 0.16 0.13} {m2 0.16 0.13}}

# Drop from metal1 to metal3, with a flat landing for gate straps
proc drop {x y} {
    flat $x $y
    via2 $x $y
}

# Climb from metal1 to metal4
proc climb {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Place a generated device with the centre of its box at x y
# The box is set there first, so two equal devices never land on each other,
# which Magic refuses.
proc device {name type x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    lassign [box values] left bottom right top
    move to [expr {$x - ($right - $left) / 2.0}]um [expr {$y - ($top - $bottom) / 2.0}]um
    select clear
}

# Connect every other source/drain stripe to a horizontal metal2 bus
proc bus {x0 pitch first last y} {
    for {set k $first} {$k <= $last} {incr k 2} {
        via1 [expr {$x0 + $k * $pitch}] $y
    }
    rect m2 [expr {$x0 + $first * $pitch - 0.13}] [expr {$y - 0.16}] \
        [expr {$x0 + $last * $pitch + 0.13}] [expr {$y + 0.16}]
}

# Paint a substrate or well tap strip with its contacts up to metal1
proc tapstrip {kind x1 x2 y} {
    rect ${kind}subdiff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect ${kind}subdiffcont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.04}] [expr {$y - 0.15}] [expr {$x2 - 0.04}] [expr {$y + 0.15}]
}

# Set the cell edges
set east 89.7
set north 31.0

# Set the replica devices
set follower_x 4.1
set follower_y 23.4
set spine_x 0.73
set sink_x 9.9
set sink_y 24.3
set rep_x 14.2
set rep_y 23.3
set cas_x 18.6
set cas_y 21.0
set bleed_x 14.2
set bleed_y 7.2
set load_x 19.4
set load_y 6.8

# Set the bias lines entering at the west edge, and the replica's own routes
set vbpb_y 13.6
set vbp_y 14.2
set vcas_y 14.8
set vbn_y 15.4
set rd_y 15.5
set vbn_x 9.5
set xr_x 16.6
set rd_x 20.5

# Set the long lines of the top band on metal4
set vref_y 28.1
set vbase_y 28.9
set vbn_top_y 29.7

# Set the unit array: 7 columns by 11 rows, dummies all round
set array_x 24.6
set array_y 2.5
set pitch_x 4.9
set pitch_y 1.9

# Set the bank of unit lines over the top of the array, also the band under the capacitor
set line_y [dict create D4 21.0 D3 21.65 D2 22.3 D1 22.95 D0 23.6 PU 24.25]
set slot [dict create PU -1.5 D4 -0.9 D3 -0.3 D2 0.3 D1 0.9 D0 1.5]
set drop_x 57.0
set vbase_x 57.9
set vref_x 58.8
set band_vbase 20.35
set band_vref 24.25

# Set the offset sinks and their unit gate above the array
set trio_y 25.6
set trio_pitch 2.5

# Set the capacitor, the trim buffers, the switches and the threshold resistor
set cap_x 74.73
set cap_y 15.3
set buffer_x 61.5
set pmos_y 3.0
set nmos_y 4.6
set switch_y 19.0
set rth_x 84.8
set rth_y 22.3
set vssa_x 82.3
set vdda_x 88.4

puts "trim_dac: placing the replica"
device XMrsf nfet_01v8_lvt $follower_x $follower_y w 5 l 1 nf 2 viagl 100 viagr 100
device XMrsink nfet_01v8 $sink_x $sink_y w 7.5 l 1 nf 1 viagl 100
device XMrep nfet_01v8_lvt $rep_x $rep_y w 9.375 l 0.15 nf 6 viagl 100 viagr 100
device XMrcas nfet_01v8_lvt $cas_x $cas_y w 2.5 l 0.15 nf 3 viagl 100
device XMrbleed pfet_01v8 $bleed_x $bleed_y w 10 l 0.5 nf 3 viagl 100
device XMrload pfet_01v8 $load_x $load_y w 8.75 l 0.25 nf 6 viagl 100

# Isolate the follower body in deep n-well
box values [expr {$follower_x - 3.34}]um [expr {$follower_y - 4.765}]um [expr {$follower_x + 3.34}]um [expr {$follower_y + 4.765}]um
# deep_nwell_draw reads the box in internal units
units internal
sky130::deep_nwell_draw
units microns

puts "trim_dac: placing the unit array"

# Assign the array, bottom row first, point-symmetric about bit 0 in the middle
# P is a unit of the gate diode and d an inner dummy. Every other bit has its
# units in pairs mirrored through the centre, so all share one centroid.
set pattern {
    {4 P 3 P 4}
    {3 4 2 4 P}
    {4 P 2 1 4}
    {P 3 4 d 3}
    {4 P 0 P 4}
    {3 d 4 3 P}
    {4 1 2 P 4}
    {P 4 2 4 3}
    {4 P 3 P 4}
}
proc unit_net {pattern column row} {
    if {$column == 0 || $column == 6 || $row == 0 || $row == 10} {return d}
    set code [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
    if {$code eq "d" || $code eq "P"} {return [string map {P PU} $code]}
    return D$code
}

for {set row 0} {$row <= 10} {incr row} {
    for {set column 0} {$column <= 6} {incr column} {
        set x [expr {$array_x + $column * $pitch_x}]
        set y [expr {$array_y + $row * $pitch_y}]
        device U${column}_$row pfet_01v8 $x $y w 1 l 4 nf 1 guard 0 topc 1 botc 0
    }
}

puts "trim_dac: placing the offset sinks, buffers, switches and threshold parts"
set k 0
# The sinks are 0.2 um wider than the unit gate, with contacts as long as its own
foreach {name width cover} {XDL 2 100 XMsink1 2.2 90 XMun 2 100 XMsink2 2.2 90 XDR 2 100} {
    set x [expr {$array_x + 3 * $pitch_x + ($k - 2) * $trio_pitch}]
    device $name nfet_01v8 $x $trio_y w $width l 1 nf 1 guard 0 botc 0 viasrc $cover viadrn $cover
    incr k
}

for {set i 0} {$i < 5} {incr i} {
    foreach {side dx} {A 0 B 2.0} {
        set x [expr {$buffer_x + 4.0 * $i + $dx}]
        device XP$side$i pfet_01v8 $x $pmos_y w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0
        device XN$side$i nfet_01v8 $x $nmos_y w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1
        device XS$side$i nfet_01v8_lvt [expr {$x + 0.7}] $switch_y w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
    }
}

device XRth res_high_po_1p41 $rth_x $rth_y l $rth_length viagl 100
device XCref cap_mim_m3_1 $cap_x $cap_y w 27 l 27

puts "trim_dac: wiring the rails"

# Run the rails along the bottom and top edges
rect m1 0 0 $east 0.8
rect m1 0 [expr {$north - 0.8}] $east $north

puts "trim_dac: wiring the replica"

# Tie the deep n-well ring to VDDA through a metal2 spine down the west edge
set ring_w [expr {$follower_x - 3.37}]
rect mcon [expr {$ring_w - 0.085}] [expr {$follower_y - 4.4}] [expr {$ring_w + 0.085}] [expr {$follower_y + 4.4}]
rect m1 [expr {$ring_w - 0.15}] [expr {$follower_y - 4.4}] [expr {$ring_w + 0.15}] [expr {$follower_y + 4.4}]
vwire m2 $spine_x 0.4 [expr {$follower_y + 4.0}]
foreach y [list 0.4 [expr {$follower_y - 4.0}] [expr {$follower_y + 4.0}]] {via1 $spine_x $y}

# Tie the follower sources to its p-well ring, drain to the spine, gates to RD
foreach side {-1 1} {
    set inner [expr {$follower_x + $side * 1.175}]
    set outer [expr {$follower_x + $side * 1.975}]
    rect m1 [expr {min($inner, $outer)}] [expr {$follower_y - 2.4}] [expr {max($inner, $outer)}] [expr {$follower_y + 2.4}]
}
via1 $follower_x $follower_y
hwire m2 $follower_y $spine_x $follower_x
foreach y [list [expr {$follower_y - 2.775}] [expr {$follower_y + 2.775}]] {
    rect m1 [expr {$follower_x - 1.125}] [expr {$y - 0.115}] [expr {$follower_x + 1.125}] [expr {$y + 0.115}]
}

# Run RD from the load and the cascode to the follower gates
# RD crosses the gap between the rows on metal1, under the bias lines and
# across the metal2 riser of XR.
set rd_gate [expr {$follower_y - 2.775}]
flat $follower_x $rd_gate
vwire m2 $follower_x $rd_y $rd_gate
via1 $follower_x $rd_y
hwire m1 $rd_y $follower_x $rd_x
via1 $rd_x $rd_y
vwire m2 $rd_x 10.2 21.8

# Take VBASE from the follower's ring up to the metal4 line
set tap_x [expr {$follower_x + 1.86}]
climb $tap_x [expr {$follower_y + 1.6}]
vwire m4 $tap_x [expr {$follower_y + 1.6}] $vbase_y 0.5
hwire m4 $vbase_y $tap_x $vbase_x 0.4

# Wire the follower sink: source to its ring, drain to VBASE, gate to VBN_PA
rect m1 [expr {$sink_x - 1.33}] [expr {$sink_y - 3.6}] [expr {$sink_x - 0.53}] [expr {$sink_y + 3.6}]
set sink_drain [expr {$sink_x + 0.645}]
climb $sink_drain [expr {$sink_y + 3.1}]
vwire m4 $sink_drain [expr {$sink_y + 3.1}] $vbase_y 0.5
rect m1 [expr {$sink_x - 1.33}] [expr {$sink_y + 4.0}] [expr {$sink_x - 1.1}] [expr {$north - 0.8}]
drop $vbn_x [expr {$sink_y - 4.025}]
vwire m3 $vbn_x $vbn_y $vbn_top_y
via3 $vbn_x $vbn_top_y

# Contact every replica gate finger at both ends
# The generator contacts each L = 0.15 finger at one end only, alternating
# ends. A poly bar over each contact row takes the missing contacts, as on the
# preamp's input device.
foreach side {-1 1} {
    set y [expr {$rep_y + $side * 4.965}]
    rect poly [expr {$rep_x - 1.365}] [expr {$y - 0.165}] [expr {$rep_x + 1.365}] [expr {$y + 0.165}]
    rect li [expr {$rep_x - 1.365}] [expr {$y - 0.085}] [expr {$rep_x + 1.365}] [expr {$y + 0.085}]
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$rep_x + ($k - 2.5) * 0.48}]
        patch pc $x $y 0.085
        patch mcon $x $y 0.085
    }
    rect m1 [expr {$rep_x - 1.345}] [expr {$y - 0.115}] [expr {$rep_x + 1.345}] [expr {$y + 0.115}]
    drop $rep_x $y
}

# Join both gate rows to VBASE on metal3 and up to the metal4 line
vwire m3 $rep_x [expr {$rep_y - 4.965}] [expr {$rep_y + 4.965}]
via3 $rep_x [expr {$rep_y + 4.965}]
vwire m4 $rep_x [expr {$rep_y + 4.965}] $vbase_y 0.5

# Wire the replica drains to XR and the sources to its ring, the ring to VSSA
bus [expr {$rep_x - 1.44}] 0.48 1 5 20.2
bus [expr {$rep_x - 1.44}] 0.48 0 6 26.5
rect m2 [expr {$rep_x - 2.01 - 0.13}] 26.34 [expr {$rep_x + 2.01 + 0.13}] 26.66
via1 [expr {$rep_x - 2.01}] 26.5
via1 [expr {$rep_x + 2.01}] 26.5
foreach side {-1 1} {
    vwire m1 [expr {$rep_x + $side * 2.01}] [expr {$rep_y + 5.0}] [expr {$north - 0.8}] 0.23
}

# Wire the cascode sources to XR, drains to RD, gates to VCAS, ring to the replica's ring
hwire m2 20.2 [expr {$rep_x - 0.96}] [expr {$cas_x + 0.24}] 0.32
via1 [expr {$cas_x - 0.72}] 20.2
via1 [expr {$cas_x + 0.24}] 20.2
via1 [expr {$cas_x - 0.24}] 21.8
via1 [expr {$cas_x + 0.72}] 21.8
hwire m2 21.8 [expr {$cas_x - 0.24}] $rd_x 0.32
rect poly [expr {$cas_x - 0.645}] [expr {$cas_y + 1.35}] [expr {$cas_x + 0.645}] [expr {$cas_y + 1.69}]
rect m1 [expr {$cas_x - 0.625}] [expr {$cas_y - 1.64}] [expr {$cas_x + 0.625}] [expr {$cas_y - 1.41}]
drop $cas_x [expr {$cas_y + 1.525}]
vwire m3 $cas_x $vcas_y [expr {$cas_y + 1.525}]
rect m1 [expr {$rep_x + 1.9}] 22.6 [expr {$cas_x - 1.2}] 23.0

# Wire the bleed drains to XR, sources to its ring, gates to VBPB_PA
bus [expr {$bleed_x - 1.185}] 0.79 1 3 11.5
hwire m2 11.5 [expr {$bleed_x + 0.395}] $xr_x 0.32
vwire m2 $xr_x 11.5 20.2
bus [expr {$bleed_x - 1.185}] 0.79 0 2 3.0
hwire m2 3.0 [expr {$bleed_x - 1.755}] [expr {$bleed_x - 1.185}] 0.32
via1 [expr {$bleed_x - 1.755}] 3.0
rect m1 [expr {$bleed_x - 1.02}] [expr {$bleed_y + 5.205}] [expr {$bleed_x + 1.02}] [expr {$bleed_y + 5.435}]
drop $bleed_x [expr {$bleed_y + 5.32}]
vwire m3 $bleed_x [expr {$bleed_y + 5.32}] $vbpb_y
vwire m1 [expr {$bleed_x - 1.755}] 0.8 [expr {$bleed_y - 4.0}] 0.23

# Wire the load drains to RD, sources to its ring, gates to VBP_PA
bus [expr {$load_x - 1.62}] 0.54 1 5 10.2
hwire m2 10.2 [expr {$load_x + 1.08}] $rd_x 0.32
bus [expr {$load_x - 1.62}] 0.54 0 6 3.2
hwire m2 3.2 [expr {$load_x - 2.19}] [expr {$load_x - 1.62}] 0.32
via1 [expr {$load_x - 2.19}] 3.2
rect poly [expr {$load_x - 1.515}] [expr {$load_y + 4.475}] [expr {$load_x + 1.515}] [expr {$load_y + 4.86}]
rect m1 [expr {$load_x - 0.955}] [expr {$load_y + 4.58}] [expr {$load_x + 1.495}] [expr {$load_y + 4.81}]
set vbp_x [expr {$load_x + 0.27}]
drop $vbp_x [expr {$load_y + 4.695}]
vwire m3 $vbp_x [expr {$load_y + 4.695}] $vbp_y
vwire m1 [expr {$load_x - 2.19}] 0.8 [expr {$load_y - 4.0}] 0.23
rect m1 [expr {$load_x - 1.495}] [expr {$load_y - 4.81}] [expr {$load_x + 0.955}] [expr {$load_y - 4.58}]

# Bring the bias lines in from the west edge on metal3
hwire m3 $vbpb_y 0.15 $bleed_x
hwire m3 $vbp_y 0.15 $vbp_x
hwire m3 $vcas_y 0.15 $cas_x
hwire m3 $vbn_y 0.15 $vbn_x

puts "trim_dac: wiring the unit array"

# Join the wells of the replica loads and the array, with taps along both ends
rect nwell [expr {$bleed_x - 2.02}] [expr {$bleed_y - 6.095}] [expr {$load_x + 2.455}] [expr {$bleed_y + 6.095}]
set array_east [expr {$array_x + 6 * $pitch_x}]
rect nwell [expr {$array_x - 2.8}] 0.85 [expr {$array_east + 2.67}] 23.5
tapstrip n [expr {$array_x - 2.4}] [expr {$array_east + 2.3}] 1.3
rect m1 [expr {$array_x - 2.36}] 0.8 [expr {$array_east + 2.26}] 1.3
tapstrip n [expr {$array_x - 2.4}] [expr {$array_east + 2.3}] 22.95

# Tie each column's sources to a VDDA line over its source stripes
for {set column 0} {$column <= 6} {incr column} {
    set x [expr {$array_x + $column * $pitch_x - 2.145}]
    vwire m2 $x 0.4 22.95 0.26
    via1 $x 0.4
    via1 $x 22.95
}

# Tap each unit's drain on the line of its bit, short the dummies
# The drain stub runs over the gate to the bit's own slot in the column,
# and each slot line climbs to its bus in the bank.
set reach [dict create]
for {set row 0} {$row <= 10} {incr row} {
    set y [expr {$array_y + $row * $pitch_y - 0.095}]
    for {set column 0} {$column <= 6} {incr column} {
        set x [expr {$array_x + $column * $pitch_x}]
        set net [unit_net $pattern $column $row]
        via1 [expr {$x - 2.145}] $y
        if {$net eq "d"} {
            rect m1 [expr {$x - 2.26}] [expr {$y - 0.13}] [expr {$x + 2.26}] [expr {$y + 0.13}]
            continue
        }
        set slot_x [expr {$x + [dict get $slot $net]}]
        rect m1 [expr {$slot_x - 0.16}] [expr {$y - 0.13}] [expr {$x + 2.26}] [expr {$y + 0.13}]
        via1 $slot_x $y
        set key "$column $net"
        if {![dict exists $reach $key]} {dict set reach $key $y}
    }
}
dict for {key low} $reach {
    lassign $key column net
    set x [expr {$array_x + $column * $pitch_x + [dict get $slot $net]}]
    set top [dict get $line_y $net]
    vwire m2 $x $low $top 0.26
    via2 $x $top
}

# Strap the unit gates to PU risers beside the first and last active columns
# A strap stops at an inner dummy, so each piece reaches one of the two
# risers. Every dummy's gate is tied to its own source, which leaves it fully
# shorted.
set riser_w [expr {$array_x + 2.35}]
set riser_e [expr {$array_x + 5 * $pitch_x + 2.35}]
set pu_y [dict get $line_y PU]
for {set row 0} {$row <= 10} {incr row} {
    set y [expr {$array_y + $row * $pitch_y}]
    set start ""
    for {set column 0} {$column <= 6} {incr column} {
        set x [expr {$array_x + $column * $pitch_x}]
        if {[unit_net $pattern $column $row] eq "d"} {
            rect m1 [expr {$x - 2.26}] [expr {$y + 0.3}] [expr {$x - 1.9}] [expr {$y + 0.84}]
            continue
        }
        if {$start eq ""} {set start [expr {$column == 1 ? $riser_w - 0.13 : $x - 1.98}]}
        set next [unit_net $pattern [expr {$column + 1}] $row]
        if {$next eq "d"} {
            set end [expr {$column == 5 ? $riser_e + 0.13 : $x + 1.98}]
            rect m1 $start [expr {$y + 0.61}] $end [expr {$y + 0.84}]
            if {$column == 5} {via1 $riser_e [expr {$y + 0.725}]}
            if {$start == $riser_w - 0.13} {via1 $riser_w [expr {$y + 0.725}]}
            set start ""
        }
    }
}
foreach x [list $riser_w $riser_e] {
    vwire m2 $x [expr {$array_y + $pitch_y + 0.725}] $pu_y 0.26
    via2 $x $pu_y
}

# Run the bank east, PU over the array only, the bit lines on to the switches
hwire m3 $pu_y $riser_w $riser_e
foreach net {D4 D3 D2 D1 D0} {
    set y [dict get $line_y $net]
    hwire m3 $y [expr {$array_x + $pitch_x + [dict get $slot $net]}] $drop_x
    via2 $drop_x $y
    hwire m2 $y $drop_x [expr {$buffer_x + 18.7 - 0.22}]
}

puts "trim_dac: wiring the offset sinks and their unit gate"

# Set the row: dummy, first sink, unit gate, second sink, dummy
set trio_x [expr {$array_x + 3 * $pitch_x}]
set trio_w [expr {$trio_x - 2 * $trio_pitch - 1.3}]
proc trio_stripe {trio_x pitch k side} {expr {$trio_x + ($k - 2) * $pitch + $side * 0.645}}
set vssa_bus [expr {$trio_y - 0.75}]
set pu_bus [expr {$trio_y - 0.15}]
set ns_bus [expr {$trio_y + 0.45}]

# Tie the sources and both dummies to VSSA, with a substrate strip above the row
hwire m2 $vssa_bus $trio_w [trio_stripe $trio_x $trio_pitch 4 1] 0.3
foreach {k side} {0 -1 0 1 2 -1 3 1 4 -1 4 1} {via1 [trio_stripe $trio_x $trio_pitch $k $side] $vssa_bus}
via1 $trio_w $vssa_bus
vwire m1 $trio_w $vssa_bus [expr {$north - 0.8}]
tapstrip p [expr {$trio_w + 0.6}] [expr {$trio_x + 2 * $trio_pitch + 0.9}] [expr {$trio_y + 1.85}]
hwire m1 [expr {$trio_y + 1.85}] $trio_w [expr {$trio_w + 0.7}]

# Join the two sinks in series through NS
hwire m2 $ns_bus [trio_stripe $trio_x $trio_pitch 1 1] [trio_stripe $trio_x $trio_pitch 3 -1] 0.3
via1 [trio_stripe $trio_x $trio_pitch 1 1] $ns_bus
via1 [trio_stripe $trio_x $trio_pitch 3 -1] $ns_bus

# Take the unit gate's drain down to PU and the first sink's drain up to VREF
set pu_x [trio_stripe $trio_x $trio_pitch 2 1]
via1 $pu_x $pu_bus
via2 $pu_x $pu_bus
vwire m3 $pu_x [dict get $line_y PU] $pu_bus
set ref_x [trio_stripe $trio_x $trio_pitch 1 -1]
via1 $ref_x $pu_bus
via2 $ref_x $pu_bus
vwire m3 $ref_x $pu_bus $vref_y
via3 $ref_x $vref_y

# Strap the three gates to VBN_PA, and each dummy's gate to its source
set gate_y [expr {$trio_y + 1.12}]
# The sinks' gate contacts sit 0.1 um higher than the unit gate's, so the strap covers both
rect m1 [expr {$trio_x - $trio_pitch - 0.48}] [expr {$gate_y - 0.115}] [expr {$trio_x + $trio_pitch + 0.48}] [expr {$gate_y + 0.215}]
foreach side {-1 1} {
    set x [expr {$trio_x + $side * 2 * $trio_pitch}]
    rect m1 [expr {min($x - $side * 0.4, $x - $side * 0.76)}] [expr {$trio_y + 0.8}] [expr {max($x - $side * 0.4, $x - $side * 0.76)}] [expr {$gate_y + 0.115}]
}
drop $trio_x $gate_y
vwire m3 $trio_x $gate_y $vbn_top_y
via3 $trio_x $vbn_top_y
hwire m4 $vbn_top_y $vbn_x $trio_x 0.4

puts "trim_dac: wiring the threshold"

# Take VBASE and VREF down into the band under the capacitor
via3 $vbase_x $vbase_y
vwire m3 $vbase_x $band_vbase $vbase_y
via2 $vbase_x $band_vbase
hwire m2 $band_vbase $vbase_x $rth_x
hwire m4 $vref_y $ref_x [expr {$cap_x - 13.8}] 0.4
via3 $vref_x $vref_y
vwire m3 $vref_x $vref_y [expr {$north - 0.15}]
via2 $vref_x $vref_y
vwire m2 $vref_x $band_vref $vref_y
hwire m2 $band_vref $vref_x $rth_x

# Join the threshold resistor heads to the band, its ring to the VSSA strap
set head [expr {$rth_length / 2.0 + 0.3}]
vwire m1 $rth_x [expr {$rth_y + $head}] $band_vref
via1 $rth_x $band_vref
vwire m1 $rth_x [expr {$rth_y - $head}] $band_vbase
via1 $rth_x $band_vbase
rect m1 $vssa_x [expr {$rth_y - 3.0}] [expr {$rth_x - 1.3}] [expr {$rth_y + 3.0}]
vwire m1 $vssa_x 6.35 [expr {$north - 0.8}]

# Tie the capacitor's bottom plate to VDDA at its east margin
vwire m2 $vdda_x 0.4 [expr {$cap_y + 12.0}]
via1 $vdda_x 0.4
foreach dy {-12.0 0 12.0} {via2 $vdda_x [expr {$cap_y + $dy}]}

puts "trim_dac: wiring the trim buffers and switches"

# Power the buffers from a well tap strip on VDDA and a substrate strip on VSSA
set buffer_east [expr {$buffer_x + 18.0}]
rect nwell [expr {$buffer_x - 0.8}] 0.85 [expr {$buffer_east + 0.8}] 3.9
tapstrip n [expr {$buffer_x - 0.6}] [expr {$buffer_east + 0.6}] 1.3
rect m1 [expr {$buffer_x - 0.56}] 0.8 [expr {$buffer_east + 0.56}] 1.3
tapstrip p [expr {$buffer_x - 0.6}] [expr {$buffer_east + 0.6}] 6.35
hwire m1 6.35 $buffer_east $vssa_x

# Wire each bit's pair of inverters, A from TRIM to the complement and B back to the bit
for {set i 0} {$i < 5} {incr i} {
    set bit [expr {4 - $i}]
    foreach side {A B} {
        set x [expr {$buffer_x + 4.0 * $i + ($side eq "B" ? 2.0 : 0.0)}]

        # Join the gates between the devices, sources down and up to the tap strips
        rect m1 [expr {$x - 0.145}] [expr {$pmos_y + 0.53}] [expr {$x + 0.145}] [expr {$nmos_y - 0.215}]
        rect m1 [expr {$x - 0.335}] 1.3 [expr {$x - 0.105}] [expr {$pmos_y - 0.515}]
        rect m1 [expr {$x - 0.335}] [expr {$nmos_y + 0.365}] [expr {$x - 0.105}] 6.35

        # Loop the drains round the east side, clear of the gate join
        rect m1 [expr {$x + 0.105}] 1.95 [expr {$x + 0.335}] [expr {$pmos_y - 0.515}]
        rect m1 [expr {$x + 0.105}] [expr {$nmos_y + 0.365}] [expr {$x + 0.335}] 5.68
        rect m1 [expr {$x + 0.105}] 1.95 [expr {$x + 0.83}] 2.18
        rect m1 [expr {$x + 0.105}] 5.4 [expr {$x + 0.83}] 5.73
        rect m1 [expr {$x + 0.57}] 1.95 [expr {$x + 0.83}] 5.73

        # Take the output up to its switch gate
        via1 [expr {$x + 0.7}] 5.565
        vwire m2 [expr {$x + 0.7}] 5.565 [expr {$switch_y - 0.62}]
        flat [expr {$x + 0.7}] [expr {$switch_y - 0.62}]
    }

    # Feed B from A's output, and A from its TRIM pin at the south edge
    set xa [expr {$buffer_x + 4.0 * $i}]
    rect m1 [expr {$xa + 0.57}] 3.835 [expr {$xa + 2.145}] 4.065
    via1 $xa 3.95
    vwire m2 $xa 0.15 3.95
    tag TRIM$bit m2 $xa 0.15 1

    # Steer bit units to VBASE through A's switch and to VREF through B's
    foreach {side target} [list A $band_vbase B $band_vref] {
        set x [expr {$buffer_x + 4.0 * $i + ($side eq "B" ? 2.7 : 0.7)}]
        set d [dict get $line_y D$bit]
        vwire m1 [expr {$x - 0.22}] [expr {$switch_y + 0.5}] $d 0.23
        via1 [expr {$x - 0.22}] $d
        vwire m1 [expr {$x + 0.22}] [expr {$switch_y + 0.5}] $target 0.23
        via1 [expr {$x + 0.22}] $target
    }
}

puts "trim_dac: labelling ports and inner nets"
tag VREF m3 $vref_x [expr {$north - 0.15}] 1
tag VBP_PA m3 0.15 $vbp_y 1
tag VBPB_PA m3 0.15 $vbpb_y 1
tag VBN_PA m3 0.15 $vbn_y 1
tag VCAS m3 0.15 $vcas_y 1
tag VDDA m1 1.0 0.4 1
tag VSSA m1 1.0 [expr {$north - 0.4}] 1
tag VBASE m4 30.0 $vbase_y
tag XR m2 $xr_x 15.0
tag RD m2 $rd_x 12.0

puts "trim_dac: writing GDS"
select top cell
set size [box size]
puts "trim_dac: cell is [lindex $size 0] x [lindex $size 1] um"
file mkdir build/layout
gds write build/layout/trim_dac.gds
quit -noprompt
