cd build/layout
load modrin -silent
box 0um 0um 0um 0um

# PORTS
foreach {net class use} {
    VDD  inout  power
    VSS  inout  ground
    IREF input  analog
    EN   input  signal
    UP   input  signal
    DN   input  signal
    OUT  output analog
} {
    findlabel $net
    port class $class
    port use $use
}

# ABSTRACT
# Everything but the pins is covered by obstructions, layer by layer, so the level above can
# route over the block on metal5 alone.
lef write ../lef/modrin.lef -hide
quit -noprompt
