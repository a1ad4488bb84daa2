# dobtoa preamplifier layout

load preamp -silent
units microns
snap internal

source [file join [file dirname [info script]] shapes.tcl]

# Stack vias, landings sized for the bus pitches here
proc via1 {x y} {stack $x $y via1 0.13 {m1 0.13 0.16} {m2 0.13 0.16}}
proc via2 {x y} {stack $x $y via2 0.14 {m2 0.14 0.185} {m3 0.25 0.25}}
proc via3 {x y} {stack $x $y via3 0.16 {m3 0.25 0.25} {m4 0.25 0.25}}

# Drop from metal1 to metal3, with a flat landing for gate straps
proc drop {x y} {
    stack $x $y via1 0.13 {m1 0.16 0.13} {m2 0.16 0.13}
    via2 $x $y
}

# Place a generated device with its center at x y
proc device {name type x y args} {
    set rotation 0
    if {[dict exists $args rotate]} {
        set rotation [dict get $args rotate]
        set args [dict remove $args rotate]
    }
    box values 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    if {$rotation != 0} {rotate $rotation}
    lassign [box values] left bottom right top
    move to [expr {$x - ($right - $left) / 2.0}]um [expr {$y - ($top - $bottom) / 2.0}]um
    select clear
}

# Contact every gate finger of an L = 0.15 device at both ends
# The generator contacts such a finger at one end only, alternating ends. A
# poly bar over each contact row takes the missing contacts, which cuts the
# gate resistance about fourfold.
proc gate_rows {x y fingers half_height} {
    set half_bar [expr {($fingers - 1) * 0.24 + 0.165}]
    foreach side {-1 1} {
        set row [expr {$y + $side * $half_height}]
        rect poly [expr {$x - $half_bar}] [expr {$row - 0.165}] [expr {$x + $half_bar}] [expr {$row + 0.165}]
        rect li [expr {$x - $half_bar}] [expr {$row - 0.085}] [expr {$x + $half_bar}] [expr {$row + 0.085}]
        for {set k 0} {$k < $fingers} {incr k} {
            set finger [expr {$x + ($k - ($fingers - 1) / 2.0) * 0.48}]
            patch pc $finger $row 0.085
            patch mcon $finger $row 0.085
        }
    }
}

# Connect every other source/drain stripe to a horizontal metal2 bus
proc bus {x0 pitch first last y} {
    for {set k $first} {$k <= $last} {incr k 2} {
        via1 [expr {$x0 + $k * $pitch}] $y
    }
    rect m2 [expr {$x0 + $first * $pitch - 0.13}] [expr {$y - 0.16}] \
        [expr {$x0 + $last * $pitch + 0.13}] [expr {$y + 0.16}]
}

# Set the device centers and the cell edges
# The wiring offsets below are read from the generated cells: stripe pitch,
# gate contact rows and guard ring straps. The cell's lower left corner is 0 0.
set left 4.8
set middle 13.41
set load_x 13.95
set follower_x 26.925
set sink_x 25.845
set input_y 7.9
set cascode_y 11.5
set pfet_y 20.4
set load_y 21.025
set follower_y 19.9
set sink_y 6.9
set cap_y 5.56
set discharge_x 19.075
set discharge_y 4.32
set east 34.8
set north 27.8

puts "preamp: placing devices"
device XMin nfet_01v8_lvt $left $input_y w 9.375 l 0.15 nf 16 viagl 100 viagr 100
device XMcas nfet_01v8_lvt $middle $cascode_y w 2.5 l 0.15 nf 8 viagb 100
device XMbleed pfet_01v8 $left $pfet_y w 10 l 0.5 nf 8 topc 0 viagt 100
# Shorten the metal1 on the load and follower stripes to keep VDDA metal away from Y
device XMload pfet_01v8 $load_x $load_y w 8.75 l 0.25 nf 16 viagt 100 viasrc +30 viadrn -30
device XMsf nfet_01v8_lvt $follower_x $follower_y w 10 l 1 nf 8 botc 0 viagb 100 viasrc 40
device XMsink nfet_01v8 $sink_x $sink_y w 7.5 l 1 nf 4 botc 0 viagb 100
device XRf res_high_po_0p35 13.3 1.0 l 20.5 viagr 100 rotate 90
device XCf cap_mim_m3_1 $middle $cap_y w 6.32 l 6.32 rotate 180
device XMdis pfet_01v8_lvt $discharge_x $discharge_y w 2 l 0.35 nf 2 topc 0

# Isolate the follower body in deep n-well
box values [expr {$follower_x - 7.42}]um [expr {$follower_y - 7.42}]um [expr {$follower_x + 7.42}]um [expr {$follower_y + 7.42}]um
# deep_nwell_draw reads the box in internal units
units internal
sky130::deep_nwell_draw
units microns

puts "preamp: wiring"

# Contact the input gates at both ends and strap both rows to IN
gate_rows $left $input_y 16 4.965
foreach side {-1 1} {
    set y [expr {$input_y + $side * 4.965}]
    rect m1 [expr {$left - 3.745}] [expr {$y - 0.115}] [expr {$left + 4.11}] [expr {$y + 0.115}]
    drop [expr {$left + 3.8}] $y
}

# Join both gate rows to IN on metal3, down to the IN bus and over to the capacitor
# The pad's 4 pF sits behind this route, so it is kept wide to hold its resistance
# to a few ohms.
rect m3 [expr {$left + 3.55}] 0.9 [expr {$left + 4.05}] [expr {$input_y + 4.965}]
rect m3 [expr {$left + 3.55}] [expr {$cap_y - 0.3}] 9.6 [expr {$cap_y + 0.3}]
rect via2 [expr {$left + 3.66}] 1.0 [expr {$left + 3.94}] 2.1

# Wire the input drains to X and the sources to VSSA on both sides
bus [expr {$left - 3.84}] 0.48 1 15 10.9
bus [expr {$left - 3.84}] 0.48 0 16 9.465
bus [expr {$left - 3.84}] 0.48 0 16 [expr {$input_y - 2.35}]
bus [expr {$left - 3.84}] 0.48 0 16 [expr {$input_y + 4.37}]
via1 [expr {$left - 4.41}] 9.465
via1 [expr {$left + 4.41}] 9.465
rect m2 [expr {$left - 4.41}] 9.305 $middle 9.625
via1 $middle 9.465

# Strap the input sources down to the VSSA rail through a metal3 plate
# Every ohm here degenerates the input device and costs about 3 ps of rise
# time at slow_cold, so the sources reach the rail through many vias. The
# extraction joins each source at the top of its stripe, hence the top bus.
rect m3 2.1 0.15 7.9 [expr {$input_y + 4.7}]
rect via2 2.3 0.22 7.7 0.5
for {set k 4} {$k <= 14} {incr k 2} {
    set x [expr {$left - 3.84 + $k * 0.48}]
    foreach y [list [expr {$input_y - 2.35}] 9.465 [expr {$input_y + 4.37}]] {
        via2 $x $y
    }
}

# Wire the cascode sources to X, drains to Y and gates to VCAS
bus [expr {$middle - 1.92}] 0.48 0 8 10.9
rect m2 [expr {$left - 3.49}] 10.6 [expr {$middle - 1.92}] 11.2
bus [expr {$middle - 1.92}] 0.48 1 7 12.1
rect m1 10.3 [expr {$cascode_y - 1.64}] 20.46 [expr {$cascode_y - 1.41}]
rect m1 10.3 [expr {$cascode_y + 1.41}] [expr {$middle + 1.825}] [expr {$cascode_y + 1.64}]
rect m1 10.3 [expr {$cascode_y - 1.64}] 10.56 [expr {$cascode_y + 1.64}]

# Wire the bleed drains to X, sources to its ring and gates to VBPB_PA
bus [expr {$left - 3.16}] 0.79 1 7 17.4
rect m2 9.1 10.9 9.4 17.56
rect m2 7.0 17.24 9.4 17.56
for {set k 0} {$k <= 8} {incr k 2} {
    set x [expr {$left - 3.16 + $k * 0.79}]
    rect m1 [expr {$x - 0.115}] [expr {$pfet_y + 5.0}] [expr {$x + 0.115}] [expr {$pfet_y + 5.6}]
}
rect m1 0.3 [expr {$pfet_y - 5.255}] [expr {$left + 2.995}] [expr {$pfet_y - 5.025}]

# Wire the load drains to Y, sources to VDDA and gates to VBP_PA
bus [expr {$load_x - 4.32}] 0.54 1 15 17.4
bus [expr {$load_x - 4.32}] 0.54 0 16 [expr {$load_y + 3.925}]
for {set k 0} {$k <= 16} {incr k 4} {
    set x [expr {$load_x - 4.32 + $k * 0.54}]
    rect m2 [expr {$x - 0.15}] [expr {$load_y + 3.925}] [expr {$x + 0.15}] 26.5
}
rect m1 [expr {$load_x - 4.195}] [expr {$load_y - 4.81}] [expr {$load_x + 5.49}] [expr {$load_y - 4.58}]
rect m1 [expr {$load_x - 3.655}] [expr {$load_y + 4.58}] [expr {$load_x + 5.49}] [expr {$load_y + 4.81}]
rect m1 [expr {$load_x + 5.23}] [expr {$load_y - 4.81}] [expr {$load_x + 5.49}] [expr {$load_y + 4.81}]

# Route Y from the cascode up to the load and over to the follower gate
rect m2 15.45 12.1 15.75 17.4
rect m2 [expr {$middle + 1.44}] 11.94 15.75 12.26
rect m2 [expr {$middle + 3.0}] 17.24 [expr {$follower_x - 5.985}] 17.56
via1 [expr {$follower_x - 6.115}] 17.4
rect m1 [expr {$follower_x - 6.245}] 17.24 [expr {$follower_x - 5.985}] [expr {$follower_y + 5.235}]
rect m1 [expr {$follower_x - 6.245}] [expr {$follower_y + 5.005}] [expr {$follower_x + 4.995}] [expr {$follower_y + 5.235}]

# Wire the follower sources and body to PA_OUT and drains to VDDA
for {set k 0} {$k <= 8} {incr k 2} {
    set x [expr {$follower_x - 5.16 + $k * 1.29}]
    rect m1 [expr {$x - 0.115}] [expr {$follower_y - 5.6}] [expr {$x + 0.115}] [expr {$follower_y - 5.0}]
}
bus [expr {$follower_x - 5.16}] 1.29 1 7 $follower_y
rect m2 [expr {$follower_x - 5.16 + 7 * 1.29}] [expr {$follower_y - 0.16}] [expr {$follower_x + 6.855}] [expr {$follower_y + 0.16}]
rect m2 [expr {$follower_x + 6.555}] [expr {$follower_y - 0.16}] [expr {$follower_x + 6.855}] 26.5

# Wire the sink drains to PA_OUT, sources to its ring and gates to VBN_PA
bus [expr {$sink_x - 2.58}] 1.29 1 3 5.9
rect m2 22.2 5.74 27.95 6.06
for {set k 0} {$k <= 4} {incr k 2} {
    set x [expr {$sink_x - 2.58 + $k * 1.29}]
    rect m1 [expr {$x - 0.115}] [expr {$sink_y - 4.4}] [expr {$x + 0.115}] [expr {$sink_y - 3.8}]
}
rect m1 [expr {$sink_x - 2.415}] [expr {$sink_y + 3.755}] 29.6 [expr {$sink_y + 3.985}]

# Tie the discharge gates and middle drain to the capacitor's IN plate
# IN enters the device from below and PA_OUT leaves it from above, because
# any coupling between the two adds to Cf.
rect m1 [expr {$discharge_x - 0.475}] [expr {$discharge_y - 1.255}] [expr {$discharge_x + 0.475}] [expr {$discharge_y - 1.025}]
rect m1 [expr {$discharge_x - 0.115}] [expr {$discharge_y - 1.1}] [expr {$discharge_x + 0.115}] [expr {$discharge_y - 0.8}]
via1 $discharge_x [expr {$discharge_y - 1.14}]
rect m2 17.61 [expr {$discharge_y - 1.3}] [expr {$discharge_x + 0.13}] [expr {$discharge_y - 0.98}]
via2 17.75 [expr {$discharge_y - 1.14}]

# Strap the discharge sources and ring to PA_OUT
foreach side {-1 1} {
    set x [expr {$discharge_x + $side * 0.64}]
    rect m1 [expr {$x - 0.115}] [expr {$discharge_y + 1.1}] [expr {$x + 0.115}] [expr {$discharge_y + 1.5}]
}
rect m1 [expr {$discharge_x - 1.295}] [expr {$discharge_y + 1.38}] [expr {$discharge_x + 1.295}] [expr {$discharge_y + 1.78}]
for {set k -3} {$k <= 3} {incr k} {
    patch mcon [expr {$discharge_x + $k * 0.36}] [expr {$discharge_y + 1.655}] 0.085
}
via1 [expr {$discharge_x + 1.125}] [expr {$discharge_y + 1.58}]
rect m2 [expr {$discharge_x + 0.995}] 5.74 22.2 6.06

# Run PA_OUT from the follower to the sink, the resistor, the capacitor and the east edge
via1 27.5 [expr {$follower_y - 5.63}]
via1 28.1 [expr {$follower_y - 5.63}]
rect m2 27.65 5.9 27.95 [expr {$follower_y - 5.47}]
rect m2 27.3 [expr {$follower_y - 5.85}] 28.3 [expr {$follower_y - 5.41}]
via1 24.0 1.0
rect m2 23.85 1.0 24.15 5.9
foreach x {22.5 23.0} {
    via2 $x 5.9
    via3 $x 5.9
}
rect m4 16.8 5.6 23.25 6.2
rect m2 27.65 8.84 $east 9.16

# Run IN from the west edge to the resistor and the gate rows
via1 2.0 1.0
rect m2 0 0.84 [expr {$left + 4.1}] 2.2

# Drop the bias lines to the south edge on metal3
drop 1.5 [expr {$pfet_y - 5.14}]
rect m3 1.35 0 1.65 [expr {$pfet_y - 5.14}]
drop 20.3 [expr {$cascode_y - 1.525}]
rect m3 20.15 0 20.45 [expr {$cascode_y - 1.525}]
drop [expr {$load_x + 5.36}] [expr {$load_y - 4.695}]
rect m3 [expr {$load_x + 5.21}] 0 [expr {$load_x + 5.51}] [expr {$load_y - 4.695}]
drop 29.4 [expr {$sink_y + 3.87}]
rect m3 29.25 0 29.55 [expr {$sink_y + 3.87}]

# Tie the pfet rings and the deep n-well ring to the VDDA rail
rect m1 0 26.115 $east $north
rect m2 0 26.115 $east $north
rect mcon [expr {$follower_x - 7.145}] [expr {$follower_y + 7.365}] [expr {$follower_x + 7.155}] [expr {$follower_y + 7.535}]

# Tie the substrate rings to the VSSA rail
rect m1 0 0 $east 0.6
rect m2 0 0 $east 0.6
rect m1 [expr {$left - 4.525}] 0.145 [expr {$left - 4.295}] [expr {$input_y + 5.45}]
rect m1 [expr {$left + 4.295}] 0.145 [expr {$left + 4.525}] [expr {$input_y - 5.0}]
rect m1 26.7 0 29.0 2.6

# Join the metal1 and metal2 of both rails
rect via1 0.2 0.17 [expr {$east - 0.2}] 0.43
rect via1 0.2 27.2 [expr {$east - 0.2}] 27.46

puts "preamp: labelling ports and inner nets"
tag IN m2 0.15 1.0 1
tag PA_OUT m2 [expr {$east - 0.15}] 9.0 1
tag VBP_PA m3 [expr {$load_x + 5.36}] 0.15 1
tag VBPB_PA m3 1.5 0.15 1
tag VBN_PA m3 29.4 0.15 1
tag VCAS m3 20.3 0.15 1
tag VDDA m1 1.0 27.0 1
tag VSSA m1 1.0 0.08 1
tag X m2 8.6 10.9
tag Y m2 17.0 17.4

puts "preamp: writing GDS"
file mkdir build/layout
select top cell
gds write build/layout/preamp.gds
quit -noprompt
