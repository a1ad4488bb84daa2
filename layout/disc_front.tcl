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

puts "disc_front: placing devices"
load disc_front

# Place rows from the bottom, mirror-symmetric about x = 0: sinks,
# cascodes with loads, input quad, tail
# The generator calls the odd stripes sources, which here are the drains, so
# viasrc 0 leaves the sink, cascode output and quad drain stripes without
# metal1.
place XS nfet_01v8 0 0 w 2 l 1 nf 24 m 2 viagl 80 viagr 80 viagt 100 viasrc 0
place XCT nfet_01v8 -11.515 10.965 w 12.5 l 5 nf 2 viagl 90 viagr 90 viagb 100
place XCP nfet_01v8_lvt -3.575 6.715 w 4 l 0.15 nf 2 viagb 100 viasrc 0
place XCN nfet_01v8_lvt 3.575 6.715 w 4 l 0.15 nf 2 viagb 100 viasrc 0
select cell XCN
sideways
place XRL res_high_po_0p69 0 12.075 l 11 nx 2 viagb 100
place XRC res_high_po_0p35 6.81 11.825 l 10.5 nx 2 viagb 100
place XBN nfet_01v8 10.21 5.715 w 2 l 1 nf 1 viagr 60 viagb 100
place XQ pfet_01v8_lvt 0 26.17 w 7.15 l 0.35 nf 36 viagl 100 viagr 100 viasrc 0 viadrn 70 diffcov 70
place XT pfet_01v8 0 36.8 w 7 l 1 nf 24 viagl 100
place XBP pfet_01v8 18.2 36.8 w 4 l 1 nf 1
select clear

puts "disc_front: wiring"

# Merge the tail and bias n-wells
rect nwell 16.2 33.705 16.8 39.895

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

# Close each cascode gate around its outer side
foreach s {-1 1} {
    set c [expr {$s * 3.575}]
    set outer [expr {$c + $s * 1.125}]
    rect m1 [expr {min($outer, $c - $s * 0.385)}] 8.875 [expr {max($outer, $c - $s * 0.385)}] 9.105
    rect m1 [expr {min($outer, $c + $s * 0.855)}] 4.325 [expr {max($outer, $c + $s * 0.855)}] 9.105
    rect m1 [expr {min($outer, $c + $s * 0.095)}] 4.325 [expr {max($outer, $c + $s * 0.095)}] 4.555
    via1 [expr {$c + $s * 0.99}] 8.99
}

# Join cascode sources, outputs to the loads
# The output stripe is bare local interconnect to keep OUTP and OUTN small.
foreach s {-1 1} {
    set c [expr {$s * 3.575}]
    hwire m2 7.8 [expr {$c - 0.48}] [expr {$c + 0.48}]
    via1 [expr {$c - 0.48}] 7.8
    via1 [expr {$c + 0.48}] 7.8
    via2 [expr {$c + $s * 0.48}] 7.8
    hwire m2 5.6 $c [expr {$s * 0.585}]
    tap $c 5.6
    via1 [expr {$s * 0.585}] 5.6
}

# Tie the load tops to VDDA
hwire m2 18.57 -0.585 0.585
via1 -0.585 18.57
via1 0.585 18.57
via2 0 18.57
vwire m3 0 18.57 38.3 0.5

# Join the two halves of the bias resistor
rect m1 6.27 17.6 7.35 18.5

# Run VC to the cascode gates and the bias resistor
hwire m2 8.99 -4.565 18.845
vwire m2 6.395 5.6 8.99 0.32
via1 6.395 5.6

# Run NB to the diode and the sink gates, past the end of the drain straps
hwire m2 5.6 7.225 9.565
via1 7.225 5.6
via1 9.565 5.6
via2 9.565 5.6
hwire m3 5.6 9.565 15.0 0.3
vwire m3 15.0 0 5.6 0.3
via1 15.0 0
via2 15.0 0
rect m1 9.45 4.325 10.0 4.8

# Tie the diode source to its guard ring
hwire m2 5.715 10.855 11.425
via1 10.855 5.715
via1 11.425 5.715

# Strap the input quad: dummies, A1, B1, B2, A2, dummies
# The drain stripes are bare local interconnect, tapped once, and the
# diffusion contacts cover 70 % of each finger. Full-length metal1 and local
# interconnect beside the tail's stripes would add about 10 fF to each folding
# node. The shorter source contacts add only a few ohms to each source.
hwire m2 23.97 -12.09 12.09 0.5
hwire m2 26.17 -4.48 4.48
hwire m2 28.37 -9.6 9.6
foreach x {-12.09 12.09} {via1 $x 23.97}
for {set i 0} {$i <= 36} {incr i} {
    set x [expr {($i - 18) * 0.64}]
    if {$i % 2 == 0} {
        via1 $x 23.97
    } elseif {$i == 1 || $i == 35} {
        tap $x 23.97
    } elseif {$i >= 11 && $i <= 25} {
        tap $x 26.17
    } else {
        tap $x 28.37
    }
}

# Connect the input gates, INP on top, INN and the dummies below
foreach s {-1 1} {
    rect m1 [expr {min($s * 10.075, $s * 5.285)}] 29.95 [expr {max($s * 10.075, $s * 5.285)}] 30.25
    via1 [expr {$s * 7.68}] 30.1
    rect m1 [expr {min($s * 11.355, $s * 10.405)}] 22.09 [expr {max($s * 11.355, $s * 10.405)}] 22.39
    via1 [expr {$s * 10.88}] 22.24
    vwire m2 [expr {$s * 10.88}] 22.24 23.97 0.32
}
hwire m2 30.1 -7.68 7.68

# Pad out the unused gate contacts of the quad to the metal1 minimum area
for {set j 0} {$j < 36} {incr j} {
    set x [expr {($j - 17.5) * 0.64}]
    rect m1 [expr {$x - 0.155}] 29.95 [expr {$x + 0.155}] 30.25
    rect m1 [expr {$x - 0.155}] 22.09 [expr {$x + 0.155}] 22.39
}
rect m1 -4.955 22.09 4.955 22.39

# Carry XP and XN down to the cascodes and sinks on metal4
vwire m4 -4.055 2.245 26.17
vwire m4 4.055 2.245 28.37
foreach {x y} {-4.055 26.17 4.055 28.37} {
    via2 $x $y
    via3 $x $y
}
foreach x {-4.055 4.055} {via3 $x 7.8}
via3 -4.055 2.245
via3 4.055 2.245

# Strap the tail, TAIL down to the quad and the tail capacitor
hwire m2 38.3 -16.05 17.555 0.5
hwire m2 35.3 -14.19 14.19 0.5
via1 -16.05 38.3
via1 17.555 38.3
for {set i 0} {$i <= 24} {incr i} {
    via1 [expr {($i - 12) * 1.29}] [expr {$i % 2 ? 35.3 : 38.3}]
}
via2 0 38.3
foreach x {-11.52 11.52} {
    via2 $x 35.3
    via2 $x 23.97
}
vwire m3 -11.52 17.52 35.3 0.5
vwire m3 11.52 23.97 35.3 0.5

# Drive the tail and bias gates from VBP_DISC, VC down from the bias device
rect m1 -15.315 40.505 18.45 40.805
rect m1 17.95 39.005 18.45 40.805
via1 18.845 36.3
via2 18.845 36.3
vwire m3 18.845 8.99 36.3
via2 18.845 8.99

puts "disc_front: labelling"
tag VDDA metal2 -8 38.3 1
tag VSSA metal1 -8 3.63 1
tag VBP_DISC metal1 -8 40.655 1
tag INP metal2 0 30.1 1
tag INN metal1 0 22.24 1
tag OUTP metal2 -2 5.6 1
tag OUTN metal2 2 5.6 1
tag TAIL metal2 0.32 23.97
tag XP metal2 0 26.17
tag XN metal2 0 28.37

# Write the GDS
select top cell
set size [lmap v [box size] {magic::i2u $v}]
puts "disc_front: cell is [lindex $size 0] x [lindex $size 1] um"
file mkdir build/layout
gds write build/layout/disc_front.gds
puts "disc_front: wrote build/layout/disc_front.gds"
quit -noprompt
