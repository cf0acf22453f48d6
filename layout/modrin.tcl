# BLOCKS
set magicrc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set blocks {modrin_bias modrin_core modrin_amp}
foreach block $blocks {
    if {![file exists build/layout/$block.mag]} {
        exec magic -dnull -noconsole -rcfile $magicrc layout/$block.tcl >@ stdout 2>@ stderr
    }
}

# SETUP
cd build/layout
file delete -force modrin.mag modrin.gds
drc off
snap internal

set ports {VDD EN VSS IREF UP DN OUT}
set rename(modrin_amp) {INP REP INM OUT}   ;# the amplifier's inputs as nets of the top
set clear 1.0                      ;# channel to bias, drops to blocks

proc um {value} { format %.3fum [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 + $::ox}]
    set x2 [expr {$x2 + $::ox}]
    set y1 [expr {$y1 + $::oy}]
    set y2 [expr {$y2 + $::oy}]
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc lowest {values} { tcl::mathfunc::min {*}$values }
proc highest {values} { tcl::mathfunc::max {*}$values }

# PINS OF THE BLOCKS
# Each port label of a block, as net, layer and rectangle from the block's lower left corner.
proc pins {cell} {
    load $cell -silent
    select top cell
    lassign [lmap value [select bbox] { expr {$value * 0.005} }] x0 y0 x1 y1
    select clear
    set ::size($cell) [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> a b]} { set unit [expr {0.01 * $a / $b}] }
    set label ""
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            flabel - rlabel {
                lassign $words kind layer a b c d
                set net [lindex $words end]
                if {[info exists ::rename($cell)] && [dict exists $::rename($cell) $net]} {
                    set net [dict get $::rename($cell) $net]
                }
                set label [list $net $layer [expr {$a * $unit - $x0}] [expr {$b * $unit - $y0}] \
                    [expr {$c * $unit - $x0}] [expr {$d * $unit - $y0}]]
            }
            port {
                if {$label ne ""} { dict set found [lindex $label 0] [lrange $label 1 end] }
                set label ""
            }
            default { set label "" }
        }
    }
    return $found
}

foreach block $blocks { set pins($block) [pins $block] }
lassign $size(modrin_bias) bias_w
lassign $size(modrin_amp) amp_w amp_h

# A block's pin in the frame of the top, after the block is placed and mirrored
proc spot {block net} {
    lassign [dict get $::pins($block) $net] layer a b c d
    lassign $::size($block) w h
    lassign $::place($block) x y sideways upsidedown
    if {$sideways} { lassign [list [expr {$w - $c}] [expr {$w - $a}]] a c }
    if {$upsidedown} { lassign [list [expr {$h - $d}] [expr {$h - $b}]] b d }
    list $layer [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]
}

# FLOORPLAN
# The core's lower left corner is the origin. Its left edge pins run out as the metal2 tracks of
# a channel along its bottom. The bias is mirrored above the channel and the amplifier is turned
# over below it, so that the pins of both face the channel next to the core. The pins of the top
# leave the channel downwards, in a gap between the bias and the core.
set place(modrin_core) {0 0 0 0}
foreach net [dict keys $pins(modrin_core)] {
    lassign [dict get $pins(modrin_core) $net] layer x0 y0 x1 y1
    if {$layer eq "metal2" && $x0 < 0.01} { set track($net) [list $y0 $y1] }
}
set top [highest [lmap net [array names track] { lindex $track($net) 1 }]]
foreach net [dict keys $pins(modrin_bias)] {
    if {![info exists track($net)] && ([dict exists $pins(modrin_amp) $net] || $net in $ports)} {
        set track($net) [list [expr {$top + 0.3}] [expr {$top + 0.6}]]
        set top [expr {$top + 0.6}]
    }
}

# drops, from the core leftwards
set x [expr {-$clear}]
foreach net [lreverse $ports] {
    if {![info exists track($net)]} continue
    set width [expr {$net in {VDD VSS} ? 2.0 : 0.34}]
    set pin($net) [list [expr {$x - $width}] $x]
    set x [expr {$x - $width - 0.5}]
}
set gap [expr {$clear - 0.5 - $x}]
set bias_y [expr {$top + $clear}]
set place(modrin_bias) [list [expr {-$gap - $bias_w}] $bias_y 1 0]

# Two metal3 pieces of different nets closer than the metal3 spacing
proc near {one other} {
    lassign $one net a0 b0 a1 b1
    lassign $other name c0 d0 c1 d1
    set space 0.299   ;# 0.3 um, less rounding
    expr {$net ne $name && $a0 < $c1 + $space && $c0 < $a1 + $space && $b0 < $d1 + $space && $d0 < $b1 + $space}
}

# The amplifier moves left from under the bias's right edge until its columns clear the bias's.
set above {}
foreach net [dict keys $pins(modrin_bias)] {
    lassign [spot modrin_bias $net] layer x0 y0 x1 y1
    lappend above [list $net $x0 [expr {[lindex $track($net) 0] - 0.1}] $x1 [expr {$y0 + 0.5}]]
}
set edge [expr {-$gap}]
while 1 {
    set place(modrin_amp) [list [expr {$edge - $amp_w}] [expr {-$amp_h}] 1 1]
    set clash 0
    foreach net [dict keys $pins(modrin_amp)] {
        lassign [spot modrin_amp $net] layer x0 y0 x1 y1
        if {$layer ne "metal3"} continue
        set piece [list $net $x0 $y0 $x1 [expr {[lindex $track($net) 1] + 0.1}]]
        foreach other $above { if {[near $piece $other]} { set clash 1 } }
    }
    if {!$clash} break
    set edge [expr {$edge - 0.05}]
}
set bottom [expr {-$amp_h}]

set left [lowest [list [lindex $place(modrin_bias) 0] [lindex $place(modrin_amp) 0]]]
set ox [expr {-$left}]
set oy $amp_h

# PLACEMENT
load modrin -silent
foreach {block instance} {modrin_core Xcore modrin_bias Xbias modrin_amp Xamp} {
    lassign $place($block) x y sideways upsidedown
    box 0um 0um 0um 0um
    getcell $block
    identify $instance
    if {$sideways} { sideways }
    if {$upsidedown} { upsidedown }
    select cell $instance
    lassign [select bbox] a b
    move e [expr {round(($x + $ox) / 0.005) - $a}]
    move n [expr {round(($y + $oy) / 0.005) - $b}]
    select clear
}

# WIRES
# Metal3 columns run from the pins to their tracks. Each piece is kept for the spacing check.
set metal3 {}

proc column {net x0 y0 x1 y1} {
    rect metal3 $x0 $y0 $x1 $y1
    lappend ::metal3 [list $net $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]]
}

# Via2 squares on a 0.5 um pitch over the overlap of a column and a track
proc via2 {x0 y0 x1 y1} {
    foreach axis {x y} low [list $x0 $y0] high [list $x1 $y1] {
        set count [expr {max(1, int(($high - $low - 0.48) / 0.5) + 1)}]
        set first [expr {($low + $high) / 2.0 - 0.25 * ($count - 1)}]
        set centres($axis) {}
        for {set i 0} {$i < $count} {incr i} { lappend centres($axis) [expr {$first + 0.5 * $i}] }
    }
    foreach x $centres(x) {
        foreach y $centres(y) {
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
    }
}

proc tap {net x0 x1} {
    lassign $::track($net) y0 y1
    via2 $x0 $y0 $x1 $y1
    lappend ::reach($net) [expr {$x0 - 0.1}] [expr {$x1 + 0.1}]
}

# bias, down from its pins
foreach piece $above {
    lassign $piece net x0 y0 x1 y1
    column $net $x0 $y0 $x1 $y1
    tap $net $x0 $x1
}

# amplifier, up from its pins, and its metal2 supply corners
foreach net [dict keys $pins(modrin_amp)] {
    lassign [spot modrin_amp $net] layer x0 y0 x1 y1
    if {$layer eq "metal3"} {
        column $net $x0 $y0 $x1 [expr {[lindex $track($net) 1] + 0.1}]
        tap $net $x0 $x1
    } elseif {$y1 > -0.01} {
        rect metal2 $x0 $y0 $x1 [lindex $track($net) 1]
        lappend reach($net) $x0
    } else {
        lassign $pin($net) a b
        rect metal2 $x0 $y0 $b $y1
        via2 $a $y0 $b $y1
    }
}

# core, UP and DN straight down from its bottom edge
foreach net [dict keys $pins(modrin_core)] {
    lassign [spot modrin_core $net] layer x0 y0 x1 y1
    if {$net in $ports && ![info exists track($net)]} {
        column $net $x0 $bottom $x1 $y1
        set pin($net) [list $x0 $x1]
    }
}

# drops in the gap, from their tracks
foreach net $ports {
    if {![info exists track($net)]} continue
    lassign $pin($net) x0 x1
    column $net $x0 $bottom $x1 [expr {[lindex $track($net) 1] + 0.1}]
    tap $net $x0 $x1
}

# TRACKS
# A track ends on the core's pin, or at its last column.
foreach net [array names track] {
    lassign $track($net) y0 y1
    set xs $reach($net)
    if {[dict exists $pins(modrin_core) $net]} { lappend xs 0.6 }
    rect metal2 [lowest $xs] $y0 [highest $xs] $y1
}

# SPACING CHECK
foreach one $metal3 {
    foreach other $metal3 {
        if {[near $one $other]} { error "metal3 of [lindex $one 0] and [lindex $other 0] is too close" }
    }
}

# PINS
set order 0
foreach net $ports {
    lassign $pin($net) x0 x1
    rect metal3 $x0 $bottom $x1 [expr {$bottom + 0.5}]
    box [um [expr {$x0 + $ox}]] [um [expr {$bottom + $oy}]] [um [expr {$x1 + $ox}]] [um [expr {$bottom + $oy + 0.5}]]
    label $net FreeSans 0.3 0 0 0 c metal3
    port make [incr order]
}

# OUTPUT
select top cell
lassign [lmap value [select bbox] { expr {$value * 0.005} }] x0 y0 x1 y1
puts "modrin: [format %.2f [expr {$x1 - $x0}]] x [format %.2f [expr {$y1 - $y0}]] um"
select clear
save modrin
gds write modrin.gds
quit -noprompt
