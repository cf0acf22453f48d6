drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# One nfet gate, 0.15 by 1 um, with its poly contact and a metal1 wire of the given length
# straight up. The gate net touches no diffusion, so the kit's rules give it no diode.
proc gate {x length} {
    rect ndiff $x 0 [expr {$x + 1.0}] 1.0
    rect poly [expr {$x + 0.425}] -0.2 [expr {$x + 0.575}] 1.5
    rect poly [expr {$x + 0.33}] 1.3 [expr {$x + 0.67}] 1.84
    rect pc [expr {$x + 0.415}] 1.485 [expr {$x + 0.585}] 1.655
    rect li [expr {$x + 0.33}] 1.4 [expr {$x + 0.67}] 2.2
    rect mcon [expr {$x + 0.415}] 1.9 [expr {$x + 0.585}] 2.07
    rect m1 [expr {$x + 0.43}] 1.84 [expr {$x + 0.57}] [expr {1.84 + $length}]
}

# LONG WIRE
# The 200 um wire gives a metal1 sidewall of 2 x 200.14 um x 0.36 um over the 0.15 um2 gate,
# a ratio near 960 against the kit's 400. The 5 um wire beside it stays near 25.
load antenna_long_wire -silent
gate 0 200
gate 5 5
save antenna_long_wire

# SHORT WIRE
load antenna_short_wire -silent
gate 0 5
save antenna_short_wire

quit -noprompt
