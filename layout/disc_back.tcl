# Discriminator stages 2 and 3 layout

source [file join [file dirname [info script]] shapes.tcl]

proc hwire {layer y x1 x2 {width 0.28}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Stack vias, landings stretched along a vertical (v) or horizontal (h) stripe
proc via1 {x y {dir h}} {
    set landing [expr {$dir eq "v" ? {0.13 0.16} : {0.16 0.13}}]
    stack $x $y via1 0.13 [list m1 {*}$landing] [list m2 {*}$landing]
}
proc via2 {x y {dir h}} {
    set landing [expr {$dir eq "v" ? {0.14 0.185} : {0.185 0.14}}]
    stack $x $y via2 0.14 [list m2 {*}$landing] {m3 0.2 0.2}
}
proc via3 {x y {m3 0.25}} {stack $x $y via3 0.16 [list m3 $m3 $m3] {m4 0.25 0.25}}

# Contact a bare local-interconnect stripe up to metal2
proc tap {x y {dir h}} {
    patch mcon $x $y 0.085
    via1 $x $y $dir
}

# Place a kit device centred at (x, y) in um
proc place {name device x y args} {
    lappend ::placed $name
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    set b [box values]
    set halfw [expr {[magic::i2u [expr {[lindex $b 2] - [lindex $b 0]}]] / 2.0}]
    set halfh [expr {[magic::i2u [expr {[lindex $b 3] - [lindex $b 1]}]] / 2.0}]
    move to [format %.3fum [expr {$x - $halfw}]] [format %.3fum [expr {$y - $halfh}]]
}

# Stripe and finger positions of a row of fingers at the given pitch
proc stripe {xc nf pitch k} {expr {$xc + ($k - $nf / 2.0) * $pitch}}
proc finger {xc nf pitch j} {expr {$xc + ($j + 0.5 - $nf / 2.0) * $pitch}}

# Pad out a lone gate contact, which is under the metal1 minimum area
proc pad_out {x y dy} {
    rect m1 [expr {$x - 0.145}] [expr {$y + min(0, $dy) - 0.115}] [expr {$x + 0.145}] [expr {$y + max(0, $dy) + 0.115}]
}

# Run a source stripe on metal1 to a ring side, or strap it there in local interconnect
proc rise {x y top} {rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $top}
proc strap {x1 x2 y} {rect li [expr {min($x1, $x2)}] [expr {$y - 0.1}] [expr {max($x1, $x2)}] [expr {$y + 0.1}]}

# Short the end dummies of a row at ypair to their outer stripes, gate included
proc short_dummies {x nf} {
    global ypair
    set left [expr {$x - $nf * 0.24}]
    set right [expr {$x + $nf * 0.24}]
    rect li [expr {$left - 0.085}] [expr {$ypair - 0.86}] [expr {$left + 0.14}] [expr {$ypair - 0.45}]
    rect li [expr {$right - 0.14}] [expr {$ypair + 0.45}] [expr {$right + 0.085}] [expr {$ypair + 0.86}]
}

puts "disc_back: placing devices"
load disc_back

# Set the rows and columns
set ytail 3.615
set ypair 8.8
set xs2 [list 7.0 11.49]
set xres 9.245
set yres 15.42
set xt3 19.24
set xs3 [list 18.12 21.65]
set xm [list 17.16 22.61]
set ymirror 12.7
set east 34.6
set west 2.9

# Place the stage-2 pair as two islands, A A B B and B B A A
# Each island is mirror-symmetric, so diffusion-edge stress falls alike on
# X2A and X2B, and the two islands together put them on a common centroid.
foreach name {X2I X2J} x $xs2 {
    place $name nfet_01v8 $x $ypair w 1 l 0.15 nf 6
}

# Place the loads, two series units each in P N N P order between dummies
place XR2 res_high_po_0p69 $xres $yres l 4.19 nx 6

# Place the stage-2 tail, 16 fingers as wide as the bias diode
place XT2 nfet_01v8 $xres $ytail w 2 l 1 nf 8 m 2 viagb 100

# Place the stage-3 tail and bias diode as one block, one finger spare
place XT3 nfet_01v8 $xt3 $ytail w 2 l 1 nf 5 m 2 viagb 100

# Place the output sink beside it
place XCN nfet_01v8 27.25 4.935 w 2 l 1 nf 2

# Place the stage-3 pair as two islands, B A and A B
# The right island is the left one turned sideways, so S2N has both its gate
# contacts on the upper side and S2P both on the lower side.
foreach name {X3I X3J} x $xs3 {
    place $name nfet_01v8 $x $ypair w 1 l 0.15 nf 4 viasrc 0 viadrn 0
}
select cell X3J
sideways

# Place the mirror right above the pair, C C D D and D D C C
foreach name {X3K X3L} x $xm {
    place $name pfet_01v8_lvt $x $ymirror w 1 l 0.35 nf 6 viasrc 0 viadrn 0
}

# Place the full-swing stage, HIT gate, buffer and enable inverter
# Two short rows beside the mirror keep C and N a few microns long.
place XCP pfet_01v8_lvt 26.46 12.52 w 2 l 0.35 nf 1 topc 0
place XGP pfet_01v8 28.87 $ymirror w 0.84 l 0.15 nf 2
place XONP pfet_01v8 31.18 12.52 w 2 l 0.15 nf 1 topc 0
select cell XONP
sideways
place XE0P pfet_01v8 33.49 12.52 w 0.84 l 0.15 nf 1 topc 0
place XKC nfet_01v8 25.8 8.6 w 0.42 l 0.15 nf 1
place XGN nfet_01v8 28.87 8.6 w 0.84 l 0.15 nf 2 viagb 100
place XONN nfet_01v8 31.18 8.6 w 1 l 0.15 nf 1
select cell XONN
sideways
place XE0N nfet_01v8 33.49 8.6 w 0.42 l 0.15 nf 1

# Place the clamps above the mirror, the bias device on the VDDA rail
place XKD pfet_01v8 16.32 15.7 w 0.42 l 0.15 nf 1
place XKO pfet_01v8 21.0 15.7 w 0.42 l 0.15 nf 1
place XBP pfet_01v8 23.5 18.56 w 2 l 1 nf 2 topc 0 viagt 100

# Place the hysteresis switch and sink beside the C cluster
# C is the fast node of the hysteresis loop, so the long way back to the pair
# is taken by INN, which the first stage drives from 5.8 kOhm.
place XH1 nfet_01v8 31.8 1.94 w 2 l 2 nf 1 botc 0 viagb 100
place XSH nfet_01v8_lvt 31.0 5.35 w 1 l 0.15 nf 1
select clear

puts "disc_back: wiring stage 2"

# Tap TAIL2 on the unit edges
set tail2_y [expr {$ypair + 0.25}]
set drain2_y [expr {$ypair - 0.25}]
foreach x $xs2 {
    foreach k {0 1 3 5 6} {via1 [stripe $x 6 0.48 $k] $tail2_y}
}
hwire m2 $tail2_y [stripe [lindex $xs2 0] 6 0.48 0] [stripe [lindex $xs2 1] 6 0.48 6]

# Take each drain straight up on metal3
# S2N is the drain of X2A (INP), S2P that of X2B (INN).
set s2n_x [list [stripe [lindex $xs2 0] 6 0.48 2] [stripe [lindex $xs2 1] 6 0.48 4]]
set s2p_x [list [stripe [lindex $xs2 0] 6 0.48 4] [stripe [lindex $xs2 1] 6 0.48 2]]
foreach x [concat $s2n_x $s2p_x] {
    via1 $x $drain2_y
    via2 $x $drain2_y
}

# Run INP along the pad rows and INN one step out over the rings
# In each island the L = 0.15 fingers are contacted at alternate ends, so
# each net has pads on both sides.
set top_pad [expr {$ypair + 0.775}]
set bottom_pad [expr {$ypair - 0.775}]
set top_out [expr {$ypair + 1.285}]
set bottom_out [expr {$ypair - 1.285}]
set x1 [lindex $xs2 0]
set x2 [lindex $xs2 1]
set inp_top [list [finger $x1 6 0.48 1] [finger $x2 6 0.48 3]]
set inp_bottom [list [finger $x1 6 0.48 2] [finger $x2 6 0.48 4]]
set inn_top [list [finger $x1 6 0.48 3] [finger $x2 6 0.48 1]]
set inn_bottom [list [finger $x1 6 0.48 4] [finger $x2 6 0.48 2]]
foreach x $inp_top {via1 $x $top_pad h}
foreach x $inp_bottom {via1 $x $bottom_pad h}
foreach x $inn_top {
    vwire m1 $x $top_pad $top_out 0.26
    via1 $x $top_out h
}
foreach x $inn_bottom {
    vwire m1 $x $bottom_pad $bottom_out 0.26
    via1 $x $bottom_out h
}

# Short the stage-2 dummies to TAIL2
foreach x $xs2 {
    short_dummies $x 6
    pad_out [finger $x 6 0.48 0] $bottom_pad -0.185
    pad_out [finger $x 6 0.48 5] $top_pad 0.185
}

# Join the loads to the drains
# Units 1 and 2 start at VDDA on the lower heads, the upper heads join each
# chain, and units 3 (S2N) and 4 (S2P) end on the lower heads. The VDDA bus
# runs between the two outputs to keep them from coupling.
set slots [lmap k {0 1 2 3 4 5} {expr {$xres + ($k - 2.5) * 1.17}}]
set head_low [expr {$yres - 3.09}]
set head_high [expr {$yres + 3.09}]
set s2n_bus [expr {$head_low - 0.7}]
set s2p_bus [expr {$head_low + 0.7}]
set vdda_bus $head_low
hwire m2 $s2n_bus [lindex $s2n_x 0] 13.7
hwire m2 $s2p_bus [lindex $s2p_x 0] 14.4
hwire m2 $vdda_bus 6.3 14.0
foreach x $s2n_x {
    vwire m3 $x $drain2_y $s2n_bus
    via2 $x $s2n_bus
}
foreach x $s2p_x {
    vwire m3 $x $drain2_y $s2p_bus
    via2 $x $s2p_bus
}
via1 [lindex $slots 3] $s2n_bus
via1 [lindex $slots 4] $s2p_bus
via1 [lindex $slots 1] $vdda_bus
via1 [lindex $slots 2] $vdda_bus
hwire m2 [expr {$head_high + 0.5}] [lindex $slots 1] [lindex $slots 4]
via1 [lindex $slots 1] [expr {$head_high + 0.5}]
via1 [lindex $slots 4] [expr {$head_high + 0.5}]
rect m1 [lindex $slots 2] [expr {$yres + 2.035}] [lindex $slots 3] [expr {$yres + 4.14}]

# Short the dummy resistor units to their ring
foreach k {0 5} {
    set x [lindex $slots $k]
    rect li [expr {$x - 0.345}] [expr {$yres - 4.7}] [expr {$x + 0.345}] [expr {$yres - 4.0}]
    rect li [expr {$x - 0.345}] [expr {$yres + 4.0}] [expr {$x + 0.345}] [expr {$yres + 4.7}]
}

puts "disc_back: wiring the tails"

# Tap the tails, VSSA on even stripes and TAIL2 on odd, two tracks a row
set rows [list [expr {$ytail - 1.545}] [expr {$ytail + 1.545}]]
foreach y $rows side {-1 1} {
    set vssa_y [expr {$y + $side * 0.5}]
    set tail_y [expr {$y - $side * 0.5}]
    for {set k 0} {$k <= 8} {incr k} {
        via1 [stripe $xres 8 1.29 $k] [expr {$k % 2 ? $tail_y : $vssa_y}]
    }
    hwire m2 $vssa_y 3.1 [expr {$side > 0 ? 28.54 : [stripe $xt3 5 1.29 4]}]
    hwire m2 $tail_y [stripe $xres 8 1.29 1] [stripe $xres 8 1.29 7]
    via2 $xres $tail_y
}
vwire m3 $xres [expr {[lindex $rows 0] + 0.5}] $tail2_y
via2 $xres $tail2_y

# Strap the tail gates between the rows, NBK across both blocks
rect m1 [expr {$xres - 4.995}] [expr {$ytail - 0.385}] [expr {$xt3 + 3.06}] [expr {$ytail + 0.385}]

# Tap the stage-3 block, TAIL3 and a spare on the upper row, TAIL3 and the
# bias diode on the lower row
foreach k {0 2 4 5} {via1 [stripe $xt3 5 1.29 $k] [expr {$ytail + 2.045}]}
foreach k {0 2 4} {via1 [stripe $xt3 5 1.29 $k] [expr {$ytail - 2.045}]}
foreach y [list [expr {$ytail + 1.045}] [expr {$ytail - 1.045}]] {
    foreach k {1 3} {via1 [stripe $xt3 5 1.29 $k] $y}
    hwire m2 $y [stripe $xt3 5 1.29 1] [stripe $xt3 5 1.29 3]
    via2 $xt3 $y
}
vwire m3 $xt3 [expr {$ytail - 1.045}] [expr {$ytail + 1.045}]
set nbk_x [stripe $xt3 5 1.29 5]
rect m1 [expr {$nbk_x - 0.45}] [expr {$ytail - 1.0}] 22.94 [expr {$ytail + 0.115}]

# Run NBK on to the output sink's gates, clear of its stripes
rect m1 [expr {$xt3 + 3.06}] [expr {$ytail - 0.115}] 28.375 [expr {$ytail + 0.115}]

# Tie the VSSA tracks down to the rail
vwire m2 3.1 0.225 [expr {$ytail + 2.045}] 0.26
via1 3.1 0.225

# Join the substrate rings
foreach x [list [expr {$xres - 3.0}] [expr {$xres + 3.0}]] {
    rect li [expr {$x - 0.2}] 6.9 [expr {$x + 0.2}] [expr {$ypair - 1.25}]
    rect li [expr {$x - 0.2}] [expr {$ypair + 1.25}] [expr {$x + 0.2}] [expr {$yres - 4.7}]
}

puts "disc_back: wiring stage 3"

# Tap the stage-3 islands, TAIL3 on the centre and outer stripes
set xl [lindex $xs3 0]
set xr [lindex $xs3 1]
foreach x $xs3 {
    foreach k {1 3} {tap [stripe $x 4 0.48 $k] $drain2_y}
    foreach k {0 2 4} {tap [stripe $x 4 0.48 $k] $tail2_y}
}
hwire m2 $drain2_y 16.1 [stripe $xl 4 0.48 1]
hwire m2 $drain2_y [stripe $xl 4 0.48 3] [stripe $xr 4 0.48 1]
hwire m2 $drain2_y [stripe $xr 4 0.48 3] 23.67
hwire m2 $tail2_y [stripe $xl 4 0.48 0] [stripe $xr 4 0.48 4]
vwire m3 $xt3 [expr {$ytail + 1.045}] $tail2_y
via2 $xt3 $tail2_y

# Bring S2N down to both upper gate contacts, S2P to both lower ones
set s2n_low 10.1
set s2p_low 10.95
vwire m3 13.7 $s2n_low $s2n_bus
vwire m3 14.4 $s2p_low $s2p_bus
foreach {x y} [list 13.7 $s2n_bus 13.7 $s2n_low 14.4 $s2p_bus 14.4 $s2p_low] {via2 $x $y}
hwire m2 $s2n_low 13.7 [finger $xr 4 0.48 2]
hwire m2 $s2p_low 14.4 [finger $xr 4 0.48 1]
foreach x [list [finger $xl 4 0.48 1] [finger $xr 4 0.48 2]] {
    via1 $x $top_pad
    vwire m2 $x $top_pad $s2n_low 0.28
}
foreach x [list [finger $xl 4 0.48 2] [finger $xr 4 0.48 1]] {
    via1 $x $bottom_pad
    vwire m3 $x $bottom_pad $s2p_low
    via2 $x $bottom_pad
    via2 $x $s2p_low
}

# Hold the stage-3 dummies off
# A dummy shorted onto its drain would hang its gate on O or D3, so each one
# sits between a drain and TAIL3 with its gate on the ring at VSSA.
foreach {x y side} [list [finger $xl 4 0.48 0] $bottom_pad -1 [finger $xl 4 0.48 3] $top_pad 1 \
        [finger $xr 4 0.48 0] $top_pad 1 [finger $xr 4 0.48 3] $bottom_pad -1] {
    pad_out $x $y [expr {$side * 0.2}]
    rect li [expr {$x - 0.085}] [expr {min($y, $ypair + $side * 1.3)}] [expr {$x + 0.085}] [expr {max($y, $ypair + $side * 1.3)}]
}

puts "disc_back: wiring the mirror"

# Tap the mirror, VDDA on the unit edges
set xm1 [lindex $xm 0]
set xm2 [lindex $xm 1]
set mirror_vdda [expr {$ymirror + 0.25}]
set mirror_drain [expr {$ymirror - 0.25}]
foreach x $xm {
    foreach k {0 1 3 5 6} {tap [stripe $x 6 0.64 $k] $mirror_vdda}
    foreach k {2 4} {tap [stripe $x 6 0.64 $k] $mirror_drain}
}
hwire m2 $mirror_drain 16.1 [stripe $xm1 6 0.64 2]
hwire m2 $mirror_drain [stripe $xm1 6 0.64 4] [stripe $xm2 6 0.64 2]
hwire m2 $mirror_drain [stripe $xm2 6 0.64 4] 23.67

# Strap the mirror gates at both ends to D3, dummies to the n-well ring
foreach x $xm {
    foreach y [list [expr {$ymirror + 0.82}] [expr {$ymirror - 0.82}]] side {1 -1} {
        rect m1 [expr {$x - 1.115}] [expr {$y - 0.115}] [expr {$x + 1.115}] [expr {$y + 0.115}]
        foreach j {0 5} {
            set f [finger $x 6 0.64 $j]
            pad_out $f $y [expr {$side * 0.1}]
            rect li [expr {$f - 0.085}] [expr {min($y, $ymirror + $side * 1.3)}] [expr {$f + 0.085}] [expr {max($y, $ymirror + $side * 1.3)}]
        }
    }
}
rect li [expr {[stripe $xm1 6 0.64 0] - 0.6}] [expr {$ymirror - 0.1}] [stripe $xm1 6 0.64 0] [expr {$ymirror + 0.1}]
rect li [stripe $xm2 6 0.64 6] [expr {$ymirror - 0.1}] [expr {[stripe $xm2 6 0.64 6] + 0.6}] [expr {$ymirror + 0.1}]

# Join D3 from both sides to both gate straps and the D3 clamp
set d3_top [expr {$ymirror + 0.82}]
hwire m2 $d3_top 16.1 23.67
foreach x {16.1 23.67} {
    vwire m3 $x $drain2_y $d3_top
    foreach y [list $drain2_y $mirror_drain] {via2 $x $y}
    foreach y [list $d3_top [expr {$ymirror - 0.82}]] {
        via1 $x $y
        via2 $x $y
    }
}
vwire m3 16.1 $d3_top 15.7
via2 16.1 15.7 v
via1 16.1 15.7 v
via1 16.54 15.7 v
vwire m2 16.54 15.7 16.6 0.26
hwire m2 16.6 16.54 18.05
via2 18.05 16.6

# Take O up through the mirror to its clamp, and on metal4 to the full-swing gate
# Metal4 keeps it off the mirror's ring and straps, which sit at VDDA and D3.
set o_x 20.2
set o_gate 11.38
vwire m3 $o_x $drain2_y 15.7
foreach y [list $drain2_y $mirror_drain 15.7] {via2 $o_x $y}
hwire m2 15.7 $o_x 20.78
via1 20.78 15.7 v
via3 $o_x $o_gate 0.2
hwire m4 $o_gate $o_x 26.46 0.3
via3 26.46 $o_gate
via2 26.46 $o_gate
via1 26.46 $o_gate

puts "disc_back: wiring the output stage"

# Merge the n-wells of the mirror, the clamps and the upper row
rect nwell 14.4 11.105 $east 20.48
rect nwell 25.3 10.6 $east 11.2

# Run the PMOS sources to the VDDA rail
set vdda_end [stripe 33.49 2 0.44 2]
hwire m2 $mirror_vdda [stripe $xm1 6 0.64 0] $vdda_end
foreach x [list 26.14 28.39 29.35 31.4 $vdda_end] {via1 $x $mirror_vdda}
foreach x {18.05 21.5} {
    via2 $x $mirror_vdda
    vwire m3 $x $mirror_vdda 20.4
    via2 $x 20.4
    via1 $x 20.4
}
via1 21.22 15.7 v
hwire m2 15.7 21.22 21.5
via2 21.5 15.7
foreach x {22.21 24.79} {rise $x 18.74 20.2}

# Tie the n-well rings to a VDDA stripe, the substrate rings to VSSA
foreach {x1 x2 y} {26.14 25.6 12.7 28.39 27.85 12.7 31.4 31.95 12.7 33.71 34.26 12.7 16.54 17.1 15.7} {strap $x1 $x2 $y}
foreach {x1 x2 y} {26.02 26.56 8.6 28.39 27.85 8.6 31.4 31.95 8.6 33.71 34.26 8.6 25.96 25.4 4.935 28.54 29.1 4.935} {strap $x1 $x2 $y}
rect li 26.3 6.7 26.7 7.6
rect li 27.8 6.7 28.2 7.4
rect m1 29.27 0.3 29.53 7.4
foreach x {25.96 28.54} {via1 $x [expr {$ytail + 2.045}]}

# Run the buffer and enable inverter sources to the VSSA strap
foreach x {31.4 33.71} {
    via1 $x 8.6 v
    vwire m2 $x 6.9 8.6 0.26
}
hwire m2 6.9 29.4 33.71
via1 29.4 6.9 v

# Join C: sink, clamp, hysteresis switch, full-swing drain and both gate halves
set c_x 27.25
set c_y 10.3
via1 $c_x 4.935 v
via2 $c_x 4.935 v
vwire m3 $c_x 4.935 12.2
vwire m2 $c_x 4.575 4.935 0.28
hwire m2 4.575 $c_x 31.0
via1 31.0 4.575
via2 $c_x $c_y
hwire m2 $c_y 25.58 29.11
via1 25.58 8.6
vwire m2 25.58 8.6 $c_y 0.28
via2 $c_x 12.2
hwire m2 12.2 26.78 $c_x
via1 26.78 12.2 v
vwire m2 28.63 $c_y 11.96 0.28
via1 28.63 11.96
vwire m2 29.11 9.295 $c_y 0.28
via1 29.11 9.295

# Join N from the gate to both buffer halves
via1 29.35 8.6
foreach y {8.6 10.9 12.45} {via2 29.35 $y}
vwire m3 29.35 8.6 12.45
hwire m2 12.45 28.87 29.35
via1 28.87 12.45
hwire m2 10.9 29.35 31.18
vwire m2 31.18 9.375 11.38 0.28
via1 31.18 9.375
via1 31.18 11.38

# Join HIT from both buffer halves
foreach y {8.6 12.2} {
    via1 30.96 $y v
    via2 30.96 $y v
}
vwire m3 30.96 8.6 13.9
via2 30.96 13.9

# Run ENB from the enable inverter to the C clamp
via1 33.27 8.6 v
via1 33.27 12.45 v
foreach y {8.6 12.45 7.4} {via2 33.27 $y v}
vwire m3 33.27 7.4 12.45
via3 33.27 7.4 0.2
hwire m4 7.4 25.8 33.27 0.3
via3 25.8 7.4
via2 25.8 7.4
vwire m2 25.8 7.4 8.115 0.28
via1 25.8 8.115

# Run EN_DISC from the south edge to the enable inverter and the clamps
set en_x 34.2
vwire m3 $en_x 0.2 15.17
foreach y {9.085 11.96 15.17} {via2 $en_x $y}
hwire m2 9.085 33.49 $en_x
via1 33.49 9.085
hwire m2 11.96 33.49 $en_x
via1 33.49 11.96
hwire m2 15.17 16.32 $en_x
via1 16.32 15.17
via1 21.0 15.17

# Run HIT_EN from the south edge to both gate halves
set hit_en_x 28.15
vwire m3 $hit_en_x 0.2 13.44
foreach y {7.905 13.44} {via2 $hit_en_x $y}
hwire m2 7.905 $hit_en_x 28.63
via1 28.63 7.905
hwire m2 13.44 $hit_en_x 29.11
via1 29.11 13.44

# Run NBK from the bias device down to the tail strap
via1 23.5 18.74
hwire m2 18.74 22.78 23.5
via2 22.78 18.74
vwire m3 22.78 $ytail 18.74
via2 22.78 $ytail
via1 22.78 $ytail

# Run VBP_DISC from the south edge to the bias device gates
rect m1 22.375 17.305 24.625 17.535
vwire m3 24.4 0.2 17.42
via2 24.4 17.42
via1 24.4 17.42

# Pad out the spare gate contacts away from their stripes
foreach {x y dy} {16.32 16.23 0.2 21.0 16.23 0.2 25.8 9.085 0.2 31.18 7.825 -0.2 33.49 8.115 -0.2} {
    pad_out $x $y $dy
}

puts "disc_back: wiring the inputs and the hysteresis"

# Join each input's gate tracks on a spine beside the pair
vwire m3 4.35 $bottom_pad $top_pad
vwire m3 3.6 6.5 $top_out
hwire m2 $top_pad 4.35 [lindex $inp_top 1]
hwire m2 $bottom_pad 4.35 [lindex $inp_bottom 1]
hwire m2 $top_out 3.6 [lindex $inn_top 1]
hwire m2 $bottom_out 3.6 [lindex $inn_bottom 1]
foreach y [list $top_pad $bottom_pad $ypair] {via2 4.35 $y}
foreach y [list $top_out $bottom_out] {via2 3.6 $y}

# Carry INN on a thin metal4 track over the tails to the switch drain
via3 3.6 6.5 0.2
hwire m4 6.5 3.6 30.78 0.3
vwire m4 30.78 5.35 6.5 0.3
via3 30.78 5.35
via2 30.78 5.35 v
via1 30.78 5.35 v

# Join the switch source to the sink drain, the sink gate to NBK
via1 31.22 5.35 v
hwire m2 5.35 31.22 32.945
vwire m2 32.945 1.76 5.35 0.26
via1 32.945 1.76 v
via1 28.2 $ytail
hwire m2 3.08 28.2 31.8
vwire m2 28.2 3.08 $ytail 0.28
via1 31.8 3.08

# Tie the sink source and both rings to VSSA
strap 30.655 30.1 1.76
rect li 30.5 3.5 30.9 4.2

# Pad out the switch's spare gate contact
pad_out 31.0 6.125 0.185

# Feed the loads from the VDDA rail
set vdda_x [lindex $slots 2]
vwire m3 $vdda_x $vdda_bus 20.4
via2 $vdda_x $vdda_bus
via2 $vdda_x 20.4
via1 $vdda_x 20.4

puts "disc_back: rails and ports"

# Run each port to its edge
rect m2 $west [expr {$ypair - 0.14}] 4.35 [expr {$ypair + 0.14}]
rect m2 $west [expr {$top_out - 0.14}] 3.6 [expr {$top_out + 0.14}]
rect m2 30.96 13.76 $east 14.04
foreach x [list 24.4 $en_x $hit_en_x] {rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.2}

# Draw the rails across the full width and label the ports and inner nets
rect m1 $west 0 $east 0.45
rect m1 $west 20.1 $east 20.7
tag VSSA metal1 [expr {$west + 1.0}] 0.2 1
tag VDDA metal1 [expr {$west + 1.0}] 20.4 1
tag INP metal2 [expr {$west + 0.1}] $ypair 1
tag INN metal2 [expr {$west + 0.1}] $top_out 1
tag HIT metal2 [expr {$east - 0.1}] 13.9 1
tag EN_DISC metal3 $en_x 0.1 1
tag HIT_EN metal3 $hit_en_x 0.1 1
tag VBP_DISC metal3 24.4 0.1 1
tag TAIL2 metal2 [finger [lindex $xs2 0] 6 0.48 0] $tail2_y
tag TAIL3 metal2 18.9 $tail2_y
tag S2N metal2 12.8 $s2n_bus
tag S2P metal2 12.8 $s2p_bus
tag O metal2 19.3 $mirror_drain
tag D3 metal2 19.0 $d3_top
tag C metal2 28.0 $c_y
tag N metal2 30.5 10.9
tag NBK metal1 14.0 $ytail
tag H metal2 32.1 5.35
tag ENB metal3 33.27 10.0

# Put the lower-left corner at the origin, the paint first and then each device
box values [format %.3fum [expr {$west - 2.0}]] -2um [format %.3fum [expr {$east + 2.0}]] 23um
select area
move w [format %.3fum $west]
foreach name $placed {
    select cell $name
    move w [format %.3fum $west]
}
select clear

puts "disc_back: writing GDS"
select top cell
set size [lmap v [box size] {magic::i2u $v}]
puts "disc_back: cell is [lindex $size 0] x [lindex $size 1] um"
file mkdir build/layout
gds write build/layout/disc_back.gds
puts "disc_back: wrote build/layout/disc_back.gds"
quit -noprompt
