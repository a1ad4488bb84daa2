# Discriminator first stage layout

source [file join [file dirname [info script]] shapes.tcl]

proc hwire {layer y x1 x2 {width 0.36}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Stack vias
proc via1 {x y} {stack $x $y via1 0.13 {m1 0.16 0.16} {m2 0.16 0.16}}
proc via2 {x y} {stack $x $y via2 0.14 {m2 0.19 0.19} {m3 0.19 0.19}}
proc via3 {x y} {stack $x $y via3 0.16 {m3 0.25 0.25} {m4 0.2 0.2}}

# Contact a bare local-interconnect stripe up to metal2
proc tap {x y} {
    patch mcon $x $y 0.085
    via1 $x $y
}

# Give the x of a quad diffusion stripe or gate finger
proc stripe {i} {expr {($i - 18) * 0.64}}
proc finger {j} {expr {($j - 17.5) * 0.64}}

# Place a kit device centred at (x, y) in um. Every generated device is
# symmetric about its own origin.
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    set b [box values]
    set halfw [expr {[magic::i2u [expr {[lindex $b 2] - [lindex $b 0]}]] / 2.0}]
    set halfh [expr {[magic::i2u [expr {[lindex $b 3] - [lindex $b 1]}]] / 2.0}]
    move to [format %.3fum [expr {$x - $halfw}]] [format %.3fum [expr {$y - $halfh}]]
}

# Set the cell edges and the rows
# The quad rows and stripes below are read from the generated quad: stripe
# pitch 0.64 um, gate contact rows 3.93 um above and below its centre.
set west -18.6
set east 17.3
set south -3.9
set north 41.7
set quad_y 26.17
set inp_row [expr {$quad_y + 3.93}]
set inn_row [expr {$quad_y - 3.93}]
set xn_row [expr {$quad_y + 2.2}]
set xp_row [expr {$quad_y - 2.2}]
set inp_x -18.1
set inn_x 16.7
set vbp_x -2.0
set nb_x -3.055
set xn_x [stripe 25]
set xp_x [stripe 33]
set xcn_x [expr {$xn_x + 0.48}]
set xcp_x [expr {$xp_x + 0.48}]
set load_x 14.56
set load_y 15.075

puts "disc_front: placing devices"
load disc_front

# Place rows from the bottom: sinks, then the tail capacitor, the bias devices
# and the cascodes with their loads at the east edge, input quad, tail
# The loads are taller than the middle row, so they run on up beside the quad
# and take VDDA at their top ends.
# The generator calls the odd stripes sources, which here are the drains, so
# viasrc 0 leaves the sink, cascode output and quad drain stripes without
# metal1.
place XS nfet_01v8 0 0 w 2 l 1 nf 24 m 2 viagl 80 viagr 80 viagt 100 viasrc 0
place XCT nfet_01v8 -11.515 10.965 w 12.5 l 5 nf 2 viagl 90 viagr 90 viagb 100
place XRC res_high_po_0p35 -3.47 11.825 l 10.5 nx 2 viagb 100
place XBN nfet_01v8 -0.07 5.715 w 2 l 1 nf 1 viagr 60 viagb 100
place XBP pfet_01v8 0 15.74 w 4 l 1 nf 1 viagt 100
place XCN nfet_01v8_lvt $xcn_x 6.715 w 4 l 0.15 nf 2 viagb 100 viasrc 0
place XCP nfet_01v8_lvt $xcp_x 6.715 w 4 l 0.15 nf 2 viagb 100 viasrc 0
select cell XCP
sideways
place XRL res_high_po_0p69 $load_x $load_y l 17 nx 2 viagb 100
place XQ pfet_01v8_lvt 0 $quad_y w 7.15 l 0.35 nf 36 viagl 100 viagr 100 viasrc 0 viadrn 70 diffcov 70
place XT pfet_01v8 0 36.8 w 7 l 1 nf 24 viagl 100 viagr 100
select clear

puts "disc_front: wiring"

# Run the rails along the bottom and top edges, tied to the outer rings
rect m1 $west $south $east [expr {$south + 0.6}]
rect m1 $west [expr {$north - 0.6}] $east $north
foreach x {-16.05 16.05} {
    rect m1 [expr {$x - 0.115}] $south [expr {$x + 0.115}] -2.5
    rect m1 [expr {$x - 0.115}] 40.9 [expr {$x + 0.115}] $north
}

# Tie sink sources and guard rings into the ground spine
rect m1 -17.46 3.245 16.135 4.015
foreach y {0.845 -0.845} {
    hwire m2 $y -16.05 16.05
    foreach x {-16.05 16.05} {via1 $x $y}
    for {set i 0} {$i <= 24} {incr i 2} {via1 [expr {($i - 12) * 1.29}] $y}
}

# Cross-couple the sink drains
# XP takes the left half of the top row and the right half of the bottom row,
# XN the other two, so each strap runs half the array and well away from the
# other net. Straps on metal2 or metal3 that run beside each other couple
# strongly even a micron apart. The drain stripes are bare local interconnect,
# tapped at the strap on the outer edge of the row.
foreach y {2.245 -2.245} {
    for {set i 1} {$i <= 23} {incr i 2} {
        set x [expr {($i - 12) * 1.29}]
        tap $x $y
        via2 $x $y
    }
}
hwire m3 2.245 -14.19 0 0.3
hwire m3 2.245 1.29 14.19 0.3
hwire m3 -2.245 0 14.19 0.3
hwire m3 -2.245 -14.19 -1.29 0.3

# Cross the two links at the centre, XN bridging over XP on metal4
vwire m3 0 -2.245 2.245 0.3
vwire m3 1.29 0 2.245 0.3
vwire m3 -1.29 -2.245 0 0.3
hwire m4 0 -1.29 1.29
via3 1.29 0
via3 -1.29 0

# Strap the sink gates between the two rows
rect m1 -15.315 -0.385 15.315 0.385

# Tie the tail capacitor to ground, gate to the tail
hwire m2 10.965 -17.375 -5.655
foreach x {-17.375 -16.805 -11.515 -6.225 -5.655} {via1 $x 10.965}
rect m1 -16.64 17.375 -6.39 17.675
via1 -11.52 17.52
via2 -11.52 17.52

# Close each cascode gate around its outer side, XCN facing west and XCP east
foreach {c s} [list $xcn_x -1 $xcp_x 1] {
    set outer [expr {$c + $s * 1.125}]
    rect m1 [expr {min($outer, $c - $s * 0.385)}] 8.875 [expr {max($outer, $c - $s * 0.385)}] 9.105
    rect m1 [expr {min($outer, $c + $s * 0.855)}] 4.325 [expr {max($outer, $c + $s * 0.855)}] 9.105
    rect m1 [expr {min($outer, $c + $s * 0.095)}] 4.325 [expr {max($outer, $c + $s * 0.095)}] 4.555
    via1 [expr {$c + $s * 0.99}] 8.99
}

# Join the cascode sources and take each up to its folding node
foreach {c x} [list $xcn_x $xn_x $xcp_x $xp_x] {
    hwire m2 7.8 [expr {$c - 0.48}] [expr {$c + 0.48}]
    via1 [expr {$c - 0.48}] 7.8
    via1 [expr {$c + 0.48}] 7.8
    via2 $x 7.8
}

# Run each output from its cascode to its load and on to the east edge
# The cascode output stripes are bare local interconnect to keep OUTP and OUTN
# small. The two lines carry opposite signals, so they run 2.3 um apart.
set east_end [expr {$east - 0.18}]
foreach {c load y} [list $xcn_x [expr {$load_x + 0.585}] 4.9 $xcp_x [expr {$load_x - 0.585}] 7.2] {
    tap $c $y
    hwire m2 $y $c $east_end
    vwire m2 $load 5.6 $y 0.32
    via1 $load 5.6
}

# Tie the load tops and the bias device to VDDA
set load_top [expr {$load_y + 9.495}]
hwire m2 18.57 -1.0 $load_x
foreach x {-1.0 1.0} {via1 $x 18.57}
hwire m2 $load_top [expr {$load_x - 0.585}] [expr {$load_x + 0.585}]
foreach x [list [expr {$load_x - 0.585}] [expr {$load_x + 0.585}]] {via1 $x $load_top}
foreach y [list 18.57 $load_top 38.3] {via2 $load_x $y}
vwire m3 $load_x 18.57 38.3 0.5
via1 -0.645 17.4
vwire m2 -0.645 17.4 18.57 0.32

# Join the two halves of the bias resistor
rect m1 -4.01 17.6 -2.93 18.5

# Run VC from the bias device to the bias resistor and the cascode gates
via1 0.645 14.0
vwire m2 0.645 8.99 14.0 0.32
hwire m2 8.99 -3.885 [expr {$xcp_x + 0.99}]
vwire m2 -3.885 5.6 8.99 0.32
via1 -3.885 5.6

# Run NB from the bias resistor to the diode and down to the sink gates
hwire m2 5.6 $nb_x -0.715
via1 $nb_x 5.6
via1 -0.715 5.6
rect m1 -0.83 4.325 -0.28 4.8
foreach y {5.6 0} {
    via2 $nb_x $y
    via3 $nb_x $y
}
via1 $nb_x 0
vwire m4 $nb_x 0 5.6 0.3

# Tie the diode source to its guard ring
hwire m2 5.715 0.575 1.145
via1 0.575 5.715
via1 1.145 5.715

# Strap the input quad
# Unit k holds fingers 2k + 2 and 2k + 3 around drain stripe 2k + 3, with two
# dummy fingers at each end. A (INP, drains to XN) and B (INN, drains to XP)
# trade places under a half turn about the centre of the row, and so do their
# gate rows, drain straps and exits, so both sides see the same diffusion ends
# and the same wiring. The VBP_DISC and TAIL lines cross the whole quad for the
# same reason. The drain stripes are bare local interconnect, tapped once, and
# the diffusion contacts cover 70 % of each finger, which keeps the folding
# nodes small.
set units {A B B A B A A B A B B A B A A B}

hwire m2 $quad_y -12.09 12.09 0.5
hwire m2 $xn_row [stripe 3] [stripe 31]
hwire m2 $xp_row [stripe 5] [stripe 33]
hwire m2 $inp_row $inp_x [stripe 31]
hwire m2 $inn_row [stripe 5] $inn_x
for {set i 0} {$i <= 36} {incr i 2} {via1 [stripe $i] $quad_y}
foreach x {-12.09 12.09} {via1 $x $quad_y}

# Pad every gate contact to the metal1 minimum area
for {set j 0} {$j < 36} {incr j} {
    set x [finger $j]
    foreach y [list $inp_row $inn_row] {
        rect m1 [expr {$x - 0.155}] [expr {$y - 0.15}] [expr {$x + 0.155}] [expr {$y + 0.15}]
    }
}

# Tap each unit's drain and join its gates, A on top and B below
for {set k 0} {$k < 16} {incr k} {
    set x [stripe [expr {2 * $k + 3}]]
    if {[lindex $units $k] eq "A"} {
        set drain $xn_row
        set gate $inp_row
    } else {
        set drain $xp_row
        set gate $inn_row
    }
    tap $x $drain
    rect m1 [expr {$x - 0.475}] [expr {$gate - 0.15}] [expr {$x + 0.475}] [expr {$gate + 0.15}]
    via1 $x $gate
}

# Tie the dummies to the tail, the left pair from below and the right from above
foreach {x y} [list [stripe 1] $inn_row [stripe 35] $inp_row] {
    tap $x $quad_y
    rect m1 [expr {$x - 0.475}] [expr {$y - 0.15}] [expr {$x + 0.475}] [expr {$y + 0.15}]
    via1 $x $y
    vwire m2 $x $y $quad_y 0.32
}

# Carry XP and XN down to the cascodes and the sinks on metal4
# XN sits on the centre of an A unit and XP on a B unit, so each line passes
# the gate rows as the other does. Each runs from its own strap down to the
# bottom row of sinks, XN past its landing on the top row, which balances the
# two nets in the extraction.
foreach {x y sink} [list $xn_x $xn_row 2.245 $xp_x $xp_row -2.245] {
    vwire m4 $x -2.245 $y 0.4
    via2 $x $y
    via3 $x $y
    via3 $x 7.8
    via3 $x $sink
}

# Fill the notches between the landings and the next sink drain taps
rect m3 3.68 1.995 [expr {$xn_x + 0.25}] 2.495
rect m3 8.84 -2.495 [expr {$xp_x + 0.25}] -1.995

# Take INP out to the west edge and INN down to the south edge on metal3
# The two routes are matched in length, so INP reaches the edge at the
# preamplifier output's height. Long parallel lines on metal4 couple over
# several microns, so the input columns stay off the layer of XP and XN.
set inp_tab [expr {$south + 9.0}]
foreach {x y} [list $inp_x $inp_row $inn_x $inn_row $inp_x $inp_tab] {via2 $x $y}
vwire m3 $inp_x $inp_tab $inp_row 0.3
hwire m2 $inp_tab [expr {$west + 0.18}] $inp_x
vwire m3 $inn_x [expr {$south + 0.15}] $inn_row 0.3

# Strap the tail, TAIL down to the quad and the tail capacitor
hwire m2 38.3 -16.05 16.05 0.5
hwire m2 35.3 -14.19 14.19 0.5
foreach x {-16.05 16.05} {via1 $x 38.3}
for {set i 0} {$i <= 24} {incr i} {
    via1 [expr {($i - 12) * 1.29}] [expr {$i % 2 ? 35.3 : 38.3}]
}
foreach x {-11.52 11.52} {
    via2 $x 35.3
    via2 $x $quad_y
}
vwire m3 -11.52 17.52 35.3 0.5
vwire m3 11.52 [expr {$quad_y - 4.9}] 35.3 0.5

# Drive the tail and bias gates from VBP_DISC, down through the middle of the
# quad, and take it to the south edge
rect m1 -15.315 40.505 15.315 40.805
foreach y {40.655 18.02 13.42} {
    via1 0 $y
    via2 0 $y
}
vwire m3 0 3.0 40.655
via3 0 3.0
hwire m4 3.0 0 $vbp_x 0.3
vwire m4 $vbp_x [expr {$south + 0.15}] 3.0 0.3

puts "disc_front: labelling"
tag VDDA metal1 -8 [expr {$north - 0.3}] 1
tag VSSA metal1 -8 [expr {$south + 0.3}] 1
tag VBP_DISC metal4 $vbp_x [expr {$south + 0.15}] 1
tag INP metal2 [expr {$west + 0.15}] $inp_tab 1
tag INN metal3 $inn_x [expr {$south + 0.15}] 1
tag OUTP metal2 [expr {$east - 0.15}] 7.2 1
tag OUTN metal2 [expr {$east - 0.15}] 4.9 1
tag TAIL metal2 0.32 $quad_y
tag XP metal2 0 $xp_row
tag XN metal2 0 $xn_row

# Write the GDS
select top cell
set size [lmap v [box size] {magic::i2u $v}]
puts "disc_front: cell is [lindex $size 0] x [lindex $size 1] um"
file mkdir build/layout
gds write build/layout/disc_front.gds
puts "disc_front: wrote build/layout/disc_front.gds"
quit -noprompt
