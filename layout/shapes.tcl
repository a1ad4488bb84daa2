# dobtoa layout shapes

# Paint a rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Paint a rectangle of half width hx and half height hy around (x, y)
proc patch {layer x y hx {hy ""}} {
    if {$hy eq ""} {set hy $hx}
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Paint a square cut with its landing on the metal below and above, each {layer hx hy}
proc stack {x y cut half below above} {
    foreach landing [list $below $above] {
        patch {*}[linsert $landing 1 $x $y]
    }
    patch $cut $x $y $half
}

# Label a net on metal, as a port when asked
proc tag {net layer x y {port 0}} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c $layer
    if {$port} {port make}
}
