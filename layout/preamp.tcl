# dobtoa preamplifier layout

load preamp -silent
units microns
snap internal

source [file join [file dirname [info script]] shapes.tcl]

# Stack vias, landings sized for the bus pitches here
proc via1 {x y} {stack $x $y via1 0.13 {m1 0.13 0.16} {m2 0.13 0.16}}
proc via2 {x y} {stack $x $y via2 0.14 {m2 0.14 0.185} {m3 0.25 0.25}}
proc via3 {x y} {stack $x $y via3 0.16 {m3 0.25 0.25} {m4 0.25 0.25}}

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

# Connect every other source/drain stripe to a horizontal metal2 bus
proc bus {x0 pitch first last y} {
    for {set k $first} {$k <= $last} {incr k 2} {
        via1 [expr {$x0 + $k * $pitch}] $y
    }
    rect m2 [expr {$x0 + $first * $pitch - 0.13}] [expr {$y - 0.16}] \
        [expr {$x0 + $last * $pitch + 0.13}] [expr {$y + 0.16}]
}

# Set the device centers
# The wiring offsets below are read from the generated cells: stripe pitch,
# gate contact rows and guard ring straps.
set left 4.8
set middle 13.41
set right 25.845
set input_y 7.9
set cascode_y 11.5
set pfet_y 20.4
set follower_y 19.9
set sink_y 6.9
set cap_y 5.56

puts "preamp: placing devices"
device XMin nfet_01v8_lvt $left $input_y w 9.375 l 0.15 nf 16 viagl 100
device XMcas nfet_01v8_lvt $middle $cascode_y w 2.5 l 0.15 nf 8 viagb 100
device XMbleed pfet_01v8 $left $pfet_y w 10 l 0.5 nf 8 topc 0 viagt 100
# Shorten the metal1 on the load and follower stripes to keep VDDA metal away from Y
device XMload pfet_01v8 $middle $pfet_y w 10 l 0.25 nf 14 viagt 100 viasrc +30 viadrn -30
device XMsf nfet_01v8_lvt $right $follower_y w 10 l 1 nf 8 botc 0 viagb 100 viasrc 40
device XMsink nfet_01v8 $right $sink_y w 7.5 l 1 nf 4 botc 0 viagb 100
device XRf res_high_po_0p35 13.3 1.0 l 20.5 viagr 100 rotate 90
device XCf cap_mim_m3_1 $middle $cap_y w 6.32 l 6.32 rotate 180

# Isolate the follower body in deep n-well
box values [expr {$right - 7.42}]um [expr {$follower_y - 7.42}]um [expr {$right + 7.42}]um [expr {$follower_y + 7.42}]um
# deep_nwell_draw reads the box in internal units
units internal
sky130::deep_nwell_draw
units microns

puts "preamp: wiring"

# Wire the input device gates to IN, drains to X and sources to VSSA
rect m1 [expr {$left - 3.265}] [expr {$input_y + 4.85}] 9.95 [expr {$input_y + 5.08}]
rect m1 [expr {$left - 3.745}] [expr {$input_y - 5.08}] 9.95 [expr {$input_y - 4.85}]
rect m1 9.65 0.79 9.95 [expr {$input_y + 5.08}]
bus [expr {$left - 3.84}] 0.48 1 15 10.9
bus [expr {$left - 3.84}] 0.48 0 16 9.465
via1 [expr {$left - 4.41}] 9.465
rect m2 [expr {$left - 4.41}] 9.305 $middle 9.625
via1 $middle 9.465

# Wire the cascode sources to X, drains to Y and gates to VCAS
bus [expr {$middle - 1.92}] 0.48 0 8 10.9
rect m2 8.0 10.74 [expr {$middle - 1.92}] 11.06
bus [expr {$middle - 1.92}] 0.48 1 7 12.1
rect m1 10.3 [expr {$cascode_y - 1.64}] [expr {$middle + 1.345}] [expr {$cascode_y - 1.41}]
rect m1 10.3 [expr {$cascode_y + 1.41}] [expr {$middle + 1.825}] [expr {$cascode_y + 1.64}]
rect m1 10.3 [expr {$cascode_y - 1.64}] 10.56 [expr {$cascode_y + 1.64}]

# Wire the bleed drains to X, sources to its ring and gates to VBPB_PA
bus [expr {$left - 3.16}] 0.79 1 7 17.4
rect m2 7.65 10.9 7.95 17.56
rect m2 7.0 17.24 7.95 17.56
for {set k 0} {$k <= 8} {incr k 2} {
    set x [expr {$left - 3.16 + $k * 0.79}]
    rect m1 [expr {$x - 0.115}] [expr {$pfet_y + 5.0}] [expr {$x + 0.115}] [expr {$pfet_y + 5.6}]
}
rect m1 0.3 [expr {$pfet_y - 5.255}] [expr {$left + 2.995}] [expr {$pfet_y - 5.025}]

# Wire the load drains to Y, sources to VDDA and gates to VBP_PA
bus [expr {$middle - 3.78}] 0.54 1 13 17.4
bus [expr {$middle - 3.78}] 0.54 0 14 23.4
rect m2 [expr {$middle - 0.15}] 23.4 [expr {$middle + 0.15}] 26.9
via1 $middle 26.9
rect m1 [expr {$middle - 3.655}] [expr {$pfet_y - 5.435}] 18.36 [expr {$pfet_y - 5.205}]
rect m1 [expr {$middle - 3.115}] [expr {$pfet_y + 5.205}] 18.36 [expr {$pfet_y + 5.435}]
rect m1 18.1 [expr {$pfet_y - 5.435}] 18.36 [expr {$pfet_y + 5.435}]

# Route Y from the cascode up to the load and over to the follower gate
rect m2 15.45 12.1 15.75 17.4
rect m2 [expr {$middle + 1.44}] 11.94 15.75 12.26
rect m2 [expr {$middle + 3.0}] 17.24 19.86 17.56
via1 19.73 17.4
rect m1 19.6 17.24 19.86 [expr {$follower_y + 5.235}]
rect m1 19.6 [expr {$follower_y + 5.005}] [expr {$right + 4.995}] [expr {$follower_y + 5.235}]

# Wire the follower sources and body to PA_OUT and drains to VDDA
for {set k 0} {$k <= 8} {incr k 2} {
    set x [expr {$right - 5.16 + $k * 1.29}]
    rect m1 [expr {$x - 0.115}] [expr {$follower_y - 5.6}] [expr {$x + 0.115}] [expr {$follower_y - 5.0}]
}
bus [expr {$right - 5.16}] 1.29 1 7 $follower_y
rect m2 [expr {$right - 5.16 + 7 * 1.29}] [expr {$follower_y - 0.16}] 32.7 [expr {$follower_y + 0.16}]
rect m2 32.4 [expr {$follower_y - 0.16}] 32.7 26.9
via1 32.55 26.9

# Wire the sink drains to PA_OUT, sources to its ring and gates to VBN_PA
bus [expr {$right - 2.58}] 1.29 1 3 5.9
rect m2 22.45 5.74 27.95 6.06
for {set k 0} {$k <= 4} {incr k 2} {
    set x [expr {$right - 2.58 + $k * 1.29}]
    rect m1 [expr {$x - 0.115}] [expr {$sink_y - 4.4}] [expr {$x + 0.115}] [expr {$sink_y - 3.8}]
}
rect m1 [expr {$right - 2.415}] [expr {$sink_y + 3.755}] 29.6 [expr {$sink_y + 3.985}]

# Run PA_OUT from the follower to the sink, the resistor and the capacitor
via1 27.8 [expr {$follower_y - 5.63}]
rect m2 27.65 5.9 27.95 [expr {$follower_y - 5.63}]
via1 24.0 1.0
rect m2 23.85 1.0 24.15 5.9
via2 22.7 5.9
via3 22.7 5.9
rect m4 16.8 5.6 22.95 6.2

# Run IN from the gate strap to the resistor and the capacitor bottom plate
via1 2.0 1.0
via1 9.8 1.0
rect m2 2.0 0.84 9.8 1.16
via1 9.8 $cap_y
via2 9.8 $cap_y

# Tie the pfet rings and the deep n-well ring to the VDDA rail
rect m1 0.3 26.115 33.2 27.7
rect mcon 18.7 [expr {$follower_y + 7.365}] 33.0 [expr {$follower_y + 7.535}]

# Tie the substrate rings to VSSA along the resistor ring
rect m1 0.275 0.145 28.9 0.375
rect m1 [expr {$left - 4.525}] 0.145 [expr {$left - 4.295}] [expr {$input_y + 5.45}]
rect m1 28.6 0.145 28.9 2.6

puts "preamp: labelling ports and inner nets"
tag IN m1 9.8 8.0 1
tag PA_OUT m2 27.8 9.0 1
tag VBP_PA m1 18.23 20.0 1
tag VBPB_PA m1 0.5 [expr {$pfet_y - 5.14}] 1
tag VBN_PA m1 29.4 [expr {$sink_y + 3.87}] 1
tag VCAS m1 10.43 11.5 1
tag VDDA m1 1.0 27.0 1
tag VSSA m1 1.0 0.26 1
tag X m2 8.6 10.9
tag Y m2 17.0 17.4

puts "preamp: writing GDS"
file mkdir build/layout
select top cell
gds write build/layout/preamp.gds
quit -noprompt
