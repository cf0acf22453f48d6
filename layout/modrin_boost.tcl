# DEVICE SIZES
# Totals as in the schematic (um). A device with a group is drawn as pieces of at most that many
# fingers, each with a tap beside it.

# units
set size(XMPS)  {w 680 l 4.25 nf 8 group 4}
set size(XMPC)  {w 160 l 1 nf 2}
set size(XMLS)  {w 340 l 4.25 nf 4}
set size(XMLC)  {w 80 l 1 nf 1}
set size(XMFS)  {w 68 l 4.25 nf 20 group 5}
set size(XMFC)  {w 20 l 0.5 nf 5}
set size(XMFT)  {w 4 l 0.15 nf 1}
set size(XMPK)  {w 4 l 0.15 nf 1}
set size(XMNC)  {w 40 l 0.5 nf 2}
set size(XMNF)  {w 136 l 4.25 nf 10 group 5}
set size(XMMS)  {w 13.6 l 4.25 nf 1}
set size(XMMC)  {w 4 l 0.5 nf 1}
set size(XMGS)  {w 68 l 4.25 nf 4}
set size(XMGC)  {w 16 l 1 nf 1}
set size(XMGT)  {w 4 l 0.15 nf 1}
set size(XMNK)  {w 2 l 0.15 nf 1}
set size(XMPO)  {w 16 l 0.35 nf 1}
set size(XMPR)  {w 16 l 0.35 nf 1}
set size(XMNO)  {w 8 l 0.35 nf 1}
set size(XMNR)  {w 8 l 0.35 nf 1}
set size(XMPD)  {w 1 l 0.15 nf 1}
set size(XMND)  {w 2 l 0.15 nf 1}
set size(XMU1P) {w 8 l 0.15 nf 1}
set size(XMU1Q) {w 8 l 0.15 nf 1}
set size(XMU1N) {w 8 l 0.15 nf 1}
set size(XMU1M) {w 8 l 0.15 nf 1}
set size(XMU2P) {w 4 l 0.15 nf 1}
set size(XMU2N) {w 2 l 0.15 nf 1}
set size(XMU3N) {w 2 l 0.15 nf 1}
set size(XMU3P) {w 4 l 0.15 nf 1}
set size(XMU4P) {w 0.42 l 0.15 nf 1}
set size(XMU4N) {w 0.42 l 0.15 nf 1}
set size(XMU5P) {w 0.42 l 0.15 nf 1}
set size(XMU5N) {w 0.42 l 0.15 nf 1}
set size(XMU6P) {w 4 l 0.15 nf 1}
set size(XMU6N) {w 4 l 0.15 nf 1}
set size(XMU7P) {w 4 l 0.15 nf 1}
set size(XMU7Q) {w 4 l 0.15 nf 1}
set size(XMU7N) {w 8 l 0.15 nf 1}
set size(XMU7M) {w 8 l 0.15 nf 1}
set size(XMD1P) {w 8 l 0.15 nf 1}
set size(XMD1Q) {w 8 l 0.15 nf 1}
set size(XMD1N) {w 8 l 0.15 nf 1}
set size(XMD1M) {w 8 l 0.15 nf 1}
set size(XMD2P) {w 4 l 0.15 nf 1}
set size(XMD2N) {w 2 l 0.15 nf 1}
set size(XMD3N) {w 2 l 0.15 nf 1}
set size(XMD3P) {w 4 l 0.15 nf 1}
set size(XMD4P) {w 0.42 l 0.15 nf 1}
set size(XMD4N) {w 0.42 l 0.15 nf 1}
set size(XMD5P) {w 0.42 l 0.15 nf 1}
set size(XMD5N) {w 0.42 l 0.15 nf 1}
set size(XMD6P) {w 9 l 0.15 nf 1}
set size(XMD6Q) {w 9 l 0.15 nf 1}
set size(XMD6N) {w 2 l 0.15 nf 1}
set size(XMD6M) {w 2 l 0.15 nf 1}
set size(XMD7P) {w 8 l 0.15 nf 1}
set size(XMD7N) {w 1.5 l 0.15 nf 1}

# range control
set size(XMA1P) {w 1 l 0.15 nf 1}
set size(XMA1Q) {w 1 l 0.15 nf 1}
set size(XMA1N) {w 1 l 0.15 nf 1}
set size(XMA1M) {w 1 l 0.15 nf 1}
set size(XMA2P) {w 4 l 0.15 nf 1}
set size(XMA2N) {w 2 l 0.15 nf 1}
set size(XML1P) {w 1 l 0.5 nf 1}
set size(XML1N) {w 0.5 l 0.5 nf 1}
set size(XML2P) {w 1 l 0.15 nf 1}
set size(XML2N) {w 0.5 l 0.15 nf 1}
set size(XMS1P) {w 4 l 0.15 nf 1}
set size(XMS1Q) {w 4 l 0.15 nf 1}
set size(XMS1N) {w 1 l 0.15 nf 1}
set size(XMS1M) {w 1 l 0.15 nf 1}
set size(XRR1)  {w 0.35 l 90}
set size(XRR2)  {w 0.35 l 90}
set size(XRT)   {w 0.35 l 260}
set size(XCR1)  {w 32 l 32}
set size(XCR2)  {w 32 l 32}
set size(XCT1)  {w 32 l 32}
set size(XCT2)  {w 32 l 32}

set size(XMY1P) {w 0.42 l 2 nf 1}
set size(XMY1N) {w 0.42 l 2 nf 1}
set size(XMY2P) {w 0.42 l 2 nf 1}
set size(XMY2N) {w 0.42 l 2 nf 1}
set size(XMO1P) {w 1 l 0.15 nf 1}
set size(XMO1Q) {w 1 l 0.15 nf 1}
set size(XMO1N) {w 1 l 0.15 nf 1}
set size(XMO1M) {w 1 l 0.15 nf 1}
set size(XMO2P) {w 2 l 0.15 nf 1}
set size(XMO2N) {w 1 l 0.15 nf 1}

# ROW PLAN
# Devices of the units named here get rows of their own. Every other transistor goes to the P or
# N logic row, resistors and capacitors to their own rows.
set plan(big) {XMPS XMLS XMPC XMLC}
set plan(source) {XMNF XMMS XMMC XMNC XMFC}
set plan(feed) {XMFS}
set resistor_reach 300.0   ;# longest resistor row

# CIRCUIT
# Models and connections are read from the schematic. Sizes come from the table above only.
set file [open cells/modrin_boost.spice]
set text [string map [list "\n+" " "] [read $file]]
close $file
set subcircuit ""
foreach line [split $text "\n"] {
    regsub {[ \t]\$[ \t].*} $line "" line
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq "" || [string index $first 0] eq "*"} continue
    if {$first eq ".subckt"} {
        set subcircuit [lindex $words 1]
        set port_list($subcircuit) [lrange $words 2 end]
        continue
    }
    if {$first eq ".ends"} {
        set subcircuit ""
        continue
    }
    if {[string index $first 0] ne "x" || $subcircuit eq ""} continue
    set plain [lsearch -all -inline -not $words *=*]
    set master [lindex $plain end]
    set name [lindex $plain 0]
    if {[string match sky130_fd_pr__* $master]} {
        lappend members($subcircuit) $name
        set model_of($name) [string range $master 14 end]
        set ends_of($name) [lrange $plain 1 end-1]
    } else {
        lappend instances($subcircuit) $name
        set master_of($name) $master
        set ends_of($name) [lrange $plain 1 end-1]
    }
}
foreach instance $instances(modrin_boost) {
    set map($instance) {}
    foreach port $port_list($master_of($instance)) net $ends_of($instance) { dict set map($instance) $port $net }
}
set ports $port_list(modrin_boost)
foreach instance $instances(modrin_boost) {
    foreach name $members($master_of($instance)) {
        if {![info exists size($name)]} { error "no size for $name" }
    }
}

# SETUP
file mkdir build/layout
cd build/layout
file delete -force modrin_boost.mag modrin_boost.gds
drc off
snap internal
load modrin_boost -silent

set pdk sky130::sky130_fd_pr__
# P side nets at the left, then the logic inputs and outputs between the supplies. Each shield
# is a VSS column, so that UP and DN have VSS on both sides over their whole length.
set spine {VBP VBPC VDD EN RANGE0 RANGE1 shield UP shield DN VSS OUT REP VBN VBNC}
set pitch 0.6          ;# track pitch
set tap_span 22.0      ;# most diffusion between taps
set antenna_target 300.0   ;# highest sidewall ratio drawn, below the kit's 400 to leave room for the top

# DRAWING HELPERS
proc g {value} { expr {round($value * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

proc lowest {values} { tcl::mathfunc::min {*}$values }
proc highest {values} { tcl::mathfunc::max {*}$values }

# Metal1 covers the whole via and overhangs it along y, as Magic's rule asks of a via read back from GDS
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# The block's name for a net of an instance
proc net_of {instance net} {
    if {[dict exists $::map($instance) $net]} { return [dict get $::map($instance) $net] }
    return ${net}_$instance
}

# DEVICE PLACEMENT
# A generated cell is read back from its .mag file for its contacts, then moved so that its
# lower left corner lies at X Y.
proc dev {cell gen params x y} {
    box 0 0 0 0
    magic::gencell $::pdk$gen $cell {*}$params
    set child [instance list celldef $cell]
    if {![file exists $child.mag]} { writeall force $child }
    set file [open $child.mag]
    set layer ""
    set found {}
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] ne "rect" || $layer eq "checkpaint"} continue
        lappend found [list $layer {*}[lmap value [lrange $line 1 4] { expr {$value * 0.005} }]]
    }
    close $file
    set x0 [lowest [lmap item $found { lindex $item 1 }]]
    set y0 [lowest [lmap item $found { lindex $item 2 }]]
    foreach item $found {
        lassign $item layer a b c d
        lappend ::geo($cell,$layer) [list [expr {$a - $x0}] [expr {$b - $y0}] [expr {$c - $x0}] [expr {$d - $y0}]]
    }
    set ::origin($cell) {0 0}
    shift $cell $x $y
}

# Moves a placed cell so that its lower left corner lies at X Y
proc shift {cell x y} {
    select cell $cell
    lassign [select bbox] a b c d
    move e [expr {round($x / 0.005) - $a}]
    move n [expr {round($y / 0.005) - $b}]
    select clear
    set ::origin($cell) [list [g $x] [g $y]]
    set ::box($cell) [list [g $x] [g $y] [g [expr {$x + ($c - $a) * 0.005}]] [g [expr {$y + ($d - $b) * 0.005}]]]
}

proc slide {cell x} {
    lassign $::origin($cell) a b
    shift $cell $x $b
}

proc lift {cell dy} {
    lassign $::origin($cell) x y
    shift $cell $x [expr {$y + $dy}]
}

# Rectangles of one layer of a placed cell
proc layer {cell name} {
    lassign $::origin($cell) x y
    set out {}
    if {![info exists ::geo($cell,$name)]} { return {} }
    foreach r $::geo($cell,$name) {
        lassign $r a b c d
        lappend out [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
    }
    return $out
}

# Drawn pieces of a schematic device: fingers alternate source and drain, starting with the source
proc pieces {instance name} {
    lassign [lmap net $::ends_of($name) { net_of $instance $net }] drain gate source body
    set well [expr {[string match pfet* $::model_of($name)] ? "VDD" : "VSS"}]
    if {$body ne $well} { error "$name in $instance has its body on $body, not $well" }
    set spec $::size($name)
    set nf [dict get $spec nf]
    set group [expr {[dict exists $spec group] ? [dict get $spec group] : $nf}]
    set width [format %g [expr {[dict get $spec w] / double($nf)}]]
    set out {}
    set count 0
    for {set left $nf} {$left > 0} {incr left -$group} {
        set n [expr {min($group, $left)}]
        set strips {}
        for {set i 0} {$i <= $n} {incr i} { lappend strips [expr {$i % 2 ? $drain : $source}] }
        lappend out [list ${name}_${instance}_[incr count] $::model_of($name) $width [dict get $spec l] $n $gate $strips]
    }
    return $out
}

# PLACEMENT ALONG X
# Rows are placed left to right first, and stacked once their tracks are known. A row has a
# group of metal2 tracks above it for the gates and one below it for sources and drains.
set rows {}
set group_count 0
set obstacles {}   ;# metal3 that columns keep clear of, as {x half first_group last_group}
set floor 0.0      ;# each row is drawn apart at first, so that no two identical cells meet

proc next_floor {} {
    set ::floor [expr {$::floor - 1000.0}]
}

proc new_group {} {
    set index $::group_count
    incr ::group_count
    set ::pins($index) {}
    return $index
}

# A gate pin carries its gate area (um2), for the antenna rule
proc pin {group net x {area 0.0}} {
    lappend ::pins($group) [list $net [g $x] $area]
}

# A MOS row of schematic devices, each as {instance name}
proc mos_row {row kind items} {
    lappend ::rows $row
    set ::row_kind($row) $kind
    set ::above($row) [new_group]
    set ::below($row) [new_group]
    set ::taps($row) {}
    set ::cells($row) {}
    next_floor
    set left [expr {$::rows_x - 1.2}]
    set x $::rows_x
    set last_tap $left
    set previous ""
    foreach item $items {
        foreach piece [pieces {*}$item] {
            lassign $piece cell type w l nf gate strips
            if {$previous ne "" && $previous ne $type} { set x [expr {$x + 0.5}] }
            set previous $type
            dev $cell $type [list w $w l $l nf $nf guard 0 topc 1 botc 0] $x $::floor
            set ::gate_area($cell) [expr {$w * $l * $nf}]
            lassign $::box($cell) a b c d
            # a tap strip before any piece that would end too far from the last one (LU.2, LU.3)
            if {$c - $last_tap > $::tap_span} {
                set last_tap [expr {$x + 0.1}]
                lappend ::taps($row) [expr {$x + 0.1}]
                set x [expr {$x + 0.67}]
                slide $cell $x
                lassign $::box($cell) a b c d
            }
            lappend ::cells($row) [list $cell $gate $strips]
            set x [expr {$c + 0.3}]
        }
    }
    set ::right($row) [expr {$x - 0.3}]
    set supply [expr {$kind eq "p" ? "VDD" : "VSS"}]
    pin $::below($row) $supply $left
    foreach unit $::cells($row) {
        lassign $unit cell gate strips
        lassign [pads $cell] pad_list strip_list
        set x1 [lowest [lmap r $pad_list { lindex $r 0 }]]
        set x2 [highest [lmap r $pad_list { lindex $r 2 }]]
        pin $::above($row) $gate [expr {($x1 + $x2) / 2.0}] $::gate_area($cell)
        if {[llength $strip_list] != [llength $strips]} { error "$cell has [llength $strip_list] strips, not [llength $strips]" }
        foreach r $strip_list net $strips {
            pin $::below($row) $net [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
        }
    }
}

# Gate contacts and diffusion strips of a placed transistor, strips left to right
proc pads {cell} {
    set contacts [layer $cell polycont]
    set pad_list {}
    set strip_list {}
    foreach r [layer $cell viali] {
        set gate 0
        foreach p $contacts {
            if {abs([lindex $p 0] - [lindex $r 0]) < 0.003 && abs([lindex $p 1] - [lindex $r 1]) < 0.003} { set gate 1 }
        }
        if {$gate} { lappend pad_list $r } else { lappend strip_list $r }
    }
    list $pad_list [lsort -real -index 0 $strip_list]
}

# A row of poly resistors turned to lie along the block, each as {instance name}
proc resistor_row {row items} {
    lappend ::rows $row
    set ::row_kind($row) r
    set ::above($row) -1
    set ::below($row) [new_group]
    set ::cells($row) {}
    next_floor
    set x [expr {$::rows_x + 0.6}]
    foreach item $items {
        lassign $item instance name
        set cell ${name}_$instance
        set w [dict get $::size($name) w]
        set l [dict get $::size($name) l]
        dev $cell $::model_of($name) [list w $w l $l wmin $w wmax $w guard 0] $x [expr {$::floor + 500.0}]
        select cell $cell
        clockwise 90
        select clear
        shift $cell $x $::floor
        lassign $::box($cell) a b c d
        set nets [lmap net [lrange $::ends_of($name) 0 1] { net_of $instance $net }]
        lappend ::cells($row) [list $cell {*}$nets]
        pin $::below($row) [lindex $nets 0] [expr {$a + 1.08}]
        pin $::below($row) [lindex $nets 1] [expr {$c - 1.08}]
        set x [expr {$c + 3.0}]
    }
    set ::right($row) [expr {$x - 3.0}]
}

# A row of MIM capacitors, each as {instance name}. Top plates rise on metal4 to their tracks
# above the row. The bottom plates share one metal3 sheet that reaches the VSS track below.
proc cap_row {row items} {
    lappend ::rows $row
    set ::row_kind($row) c
    set ::above($row) [new_group]
    set ::below($row) [new_group]
    set ::cells($row) {}
    next_floor
    set x [expr {$::rows_x + 0.6}]
    foreach item $items {
        lassign $item instance name
        set cell ${name}_$instance
        set w [dict get $::size($name) w]
        set l [dict get $::size($name) l]
        dev $cell $::model_of($name) [list w $w l $l wmax $w lmax $l] $x $::floor
        lassign $::box($cell) a b c d
        set net [net_of $instance [lindex $::ends_of($name) 0]]
        if {[net_of $instance [lindex $::ends_of($name) 1]] ne "VSS"} { error "$name in $instance has its bottom plate off VSS" }
        set plate [lindex [layer $cell mimcapcontact] 0]
        set xc [g [expr {([lindex $plate 0] + [lindex $plate 2]) / 2.0}]]
        lappend ::cells($row) [list $cell $net $xc]
        pin $::above($row) $net [expr {$xc + 0.6}]
        lappend ::obstacles [list [expr {$xc + 0.3}] 0.65 $::above($row) $::above($row)]
        pin $::below($row) VSS $xc
        set x [expr {$c + 4.0}]
    }
    set ::right($row) [expr {$x - 4.0}]
}

# SPINE POSITIONS
# Port columns at the left edge, each reaching the bottom edge
set x 1.0
set shields {}
foreach net $spine {
    set half [expr {$net in {VDD VSS} ? 1.0 : 0.17}]
    if {$net eq "shield"} {
        lappend shields [expr {$x + $half}]
    } else {
        set column($net) [expr {$x + $half}]
        set column_half($net) $half
    }
    set x [expr {$x + 2 * $half + 0.5}]
}
set spine [lsearch -all -inline -not -exact $spine shield]
set rows_x [expr {$x + 3.0}]

# ROWS
foreach instance $instances(modrin_boost) {
    foreach name $members($master_of($instance)) {
        set item [list $instance $name]
        set model $model_of($name)
        set row ""
        foreach key {big source feed} {
            if {$name in $plan($key)} { set row $key }
        }
        if {$row eq ""} {
            switch -glob $model {
                pfet* { set row pside }
                nfet* { set row nside }
                res_* { set row resistors }
                cap_* { set row caps }
                default { error "no row for $name ($model)" }
            }
        }
        lappend items($row) $item
    }
}

mos_row big p $items(big)
mos_row pside p $items(pside)
mos_row nside n $items(nside)
mos_row source n $items(source)
mos_row feed n $items(feed)

# Resistors fill rows in the schematic's order, up to the longest row
set count 0
set line {}
set reach 0.0
foreach item $items(resistors) {
    set length [expr {[dict get $size([lindex $item 1]) l] + 7.2}]
    if {[llength $line] && $reach + $length > $resistor_reach} {
        resistor_row resistors[incr count] $line
        set line {}
        set reach 0.0
    }
    lappend line $item
    set reach [expr {$reach + $length}]
}
resistor_row resistors[incr count] $line
cap_row caps $items(caps)

# COLUMNS
# A net with pins in more than one track group gets a metal3 column, placed over the mean of its
# pins and moved right until clear of the others. Ports have theirs on the spine.
foreach group [lsort -integer [array names pins]] {
    foreach pin $pins($group) {
        lassign $pin net x area
        lappend xs_of($net) $x
        if {![info exists groups_of($net)] || $group ni $groups_of($net)} { lappend groups_of($net) $group }
        if {$area > 0} {
            foreach key [list $net $net,$group] {
                lappend gate_xs($key) $x
                if {![info exists gate_sum($key)]} { set gate_sum($key) 0.0 }
                set gate_sum($key) [expr {$gate_sum($key) + $area}]
            }
        }
    }
}

# Sidewall area of a metal2 or metal3 run, per um of length, as the antenna rule counts it
set sidewall(metal2) [expr {2 * 0.36}]
set sidewall(metal3) [expr {2 * 0.845}]

proc mean {values} { expr {round([tcl::mathop::+ {*}$values] / [llength $values] / 0.05) * 0.05} }

set spans {}
foreach net $spine {
    lappend spans [list $net $column($net) $column_half($net) [lowest $groups_of($net)] $group_count]
}
foreach obstacle $obstacles {
    lappend spans [list "" {*}$obstacle]
}
foreach net [lsort [array names groups_of]] {
    if {$net in $spine} continue
    if {[llength $xs_of($net)] < 2} { error "net $net has a single pin" }
    if {[llength $groups_of($net)] < 2} continue
    set low [lowest $groups_of($net)]
    set high [highest $groups_of($net)]
    set x [mean $xs_of($net)]

    # A column far from a small gate leaves it a metal2 bus over the antenna limit. Such a net's
    # column stands over its gates instead.
    foreach group $groups_of($net) {
        if {![info exists gate_xs($net,$group)]} continue
        set xs [concat $gate_xs($net,$group) $x]
        set reach [expr {[highest $xs] - [lowest $xs] + 0.4}]
        if {$sidewall(metal2) * $reach / $gate_sum($net,$group) > $antenna_target} {
            set x [mean $gate_xs($net)]
            break
        }
    }
    set clear 0
    while {!$clear} {
        set clear 1
        foreach span $spans {
            lassign $span other at half first last
            if {abs($x - $at) < $half + 0.17 + 0.35 && $low <= $last && $first <= $high} {
                set clear 0
                set x [expr {$x + 0.2}]
                break
            }
        }
    }
    set column($net) $x
    set column_half($net) 0.17
    lappend spans [list $net $x 0.17 $low $high]
}

# TRACKS
# Each group's buses are packed onto tracks, first fit from the left, track 0 next to the row.
# Where UP and DN share a group, tracks 0 to 4 hold VSS, one of the two, VSS, the other and VSS,
# and both buses end together. The two swap places from one such group to the next, so that their
# gate drops come out equal.
set shielded {UP DN}
foreach group [lsort -integer [array names pins]] {
    set reach {}
    foreach pin $pins($group) {
        lassign $pin net x
        dict lappend reach $net $x
    }
    set intervals {}
    set ends {}
    if {[dict exists $reach UP] && [dict exists $reach DN]} {
        set high [highest [concat [dict get $reach UP] [dict get $reach DN]]]
        foreach net $shielded index {1 3} {
            set track_of($group,$net) $index
            set bus($group,$net) [list $column($net) $high]
        }
        set shield_reach($group) [list [lowest $shields] [expr {$high + 0.8}]]
        if {[dict exists $reach VSS]} {
            set track_of($group,VSS) 0
            set bus($group,VSS) [list $column(VSS) [highest [dict get $reach VSS]]]
        }
        set reach [dict remove $reach {*}$shielded VSS]
        set shielded [lreverse $shielded]
        set ends {1e9 1e9 1e9 1e9 1e9}
    }
    foreach net [dict keys $reach] {
        set xs [dict get $reach $net]
        if {[info exists column($net)]} { lappend xs $column($net) }
        lappend intervals [list $net [lowest $xs] [highest $xs]]
    }
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net low high
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] > $low - 1.0} { incr index }
        if {$index == [llength $ends]} { lappend ends $high } else { lset ends $index $high }
        set track_of($group,$net) $index
        set bus($group,$net) [list $low $high]
    }
    set track_count($group) [llength $ends]
}

# Height of a track in a group, once the group's base is known
proc track_y {group net} {
    expr {$::base($group) + $::direction($group) * $::pitch * $::track_of($group,$net)}
}

# PLACEMENT ALONG Y
# Rows stack downwards from y = 0, each in its own guard ring.
proc ring {type x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    if {$type eq "n"} {
        sky130::guard_ring_draw psc psd
    } else {
        sky130::guard_ring_draw nsc nsd
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        if {$a == $c} {
            rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$a + 0.085}] [expr {$d - 0.3}]
            rect metal1 [expr {$a - 0.17}] [expr {$b - 0.17}] [expr {$a + 0.17}] [expr {$d + 0.17}]
        } else {
            rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$b + 0.085}]
            rect metal1 [expr {$a - 0.17}] [expr {$b - 0.17}] [expr {$c + 0.17}] [expr {$b + 0.17}]
        }
    }
}

set y 0.0
set previous ""
foreach row $rows {
    set kind $row_kind($row)
    if {$previous ne ""} {
        set y [expr {$y - ($kind eq $previous && $kind in {p n} ? 1.6 : 3.0)}]
    }
    set previous $kind
    set above_group $above($row)
    set below_group $below($row)
    switch $kind {
        p - n {
            set top $y
            set count $track_count($above_group)
            set base($above_group) [expr {$top - 0.75 - $pitch * max(0, $count - 1)}]
            set direction($above_group) 1
            set device_top [expr {$base($above_group) - 0.7}]
            if {$count == 0} { set device_top [expr {$top - 0.75}] }
            set bottom $device_top
            foreach unit $cells($row) {
                set cell [lindex $unit 0]
                lift $cell [expr {$device_top - [lindex $box($cell) 3]}]
                set bottom [expr {min($bottom, [lindex $box($cell) 1])}]
            }
            set base($below_group) [expr {$bottom - 0.7}]
            set direction($below_group) -1
            set y [expr {$base($below_group) - $pitch * max(0, $track_count($below_group) - 1) - 0.75}]
            set left [expr {$rows_x - 1.2}]
            set right_edge [expr {$right($row) + 0.8}]
            ring $kind $left $y $right_edge $top
            if {$kind eq "p"} {
                rect nwell [expr {$left - 0.8}] [expr {$y - 0.8}] [expr {$right_edge + 0.8}] [expr {$top + 0.8}]
            }
            via1 $left [track_y $below_group [expr {$kind eq "p" ? "VDD" : "VSS"}]]

            # taps between pieces
            set contact [expr {$kind eq "p" ? "nsc" : "psc"}]
            set diffusion [expr {$kind eq "p" ? "nsd" : "psd"}]
            foreach xt $taps($row) {
                rect $contact $xt [expr {$bottom + 0.3}] [expr {$xt + 0.17}] [expr {$device_top - 0.3}]
                rect locali $xt [expr {$bottom + 0.22}] [expr {$xt + 0.17}] [expr {$device_top - 0.22}]
                rect $diffusion $xt [expr {$bottom + 0.18}] [expr {$xt + 0.17}] [expr {$device_top - 0.18}]
            }

            # gates up, sources and drains down
            foreach unit $cells($row) {
                lassign $unit cell gate strips
                lassign [pads $cell] pad_list strip_list
                set x1 [lowest [lmap r $pad_list { lindex $r 0 }]]
                set x2 [highest [lmap r $pad_list { lindex $r 2 }]]
                lassign [lindex $pad_list 0] a b c d
                rect metal1 [expr {$x1 - 0.06}] [expr {$b - 0.03}] [expr {$x2 + 0.06}] [expr {$d + 0.03}]
                set xc [g [expr {($x1 + $x2) / 2.0}]]
                set yt [track_y $above_group $gate]
                rect metal1 [expr {$xc - 0.13}] $b [expr {$xc + 0.13}] [expr {$yt + 0.16}]
                via1 $xc $yt
                foreach r $strip_list net $strips {
                    lassign $r a b c d
                    set xs [g [expr {($a + $c) / 2.0}]]
                    set yt [track_y $below_group $net]
                    rect metal1 [expr {$xs - 0.115}] [expr {$yt - 0.16}] [expr {$xs + 0.115}] $b
                    via1 $xs $yt
                }
            }
        }
        r {
            set top [expr {$y - 1.0}]
            foreach unit $cells($row) {
                set cell [lindex $unit 0]
                lift $cell [expr {$top - [lindex $box($cell) 3]}]
            }
            set bottom [lindex $box([lindex $cells($row) 0 0]) 1]
            set middle [expr {($top + $bottom) / 2.0}]
            set base($below_group) [expr {$bottom - 1.0}]
            set direction($below_group) -1
            set y [expr {$base($below_group) - $pitch * max(0, $track_count($below_group) - 1) - 0.6}]
            foreach unit $cells($row) {
                lassign $unit cell one other
                lassign $box($cell) a b c d
                foreach net [list $one $other] xs [list [expr {$a + 1.08}] [expr {$c - 1.08}]] {
                    set xs [g $xs]
                    set yt [track_y $below_group $net]
                    rect metal1 [expr {$xs - 0.13}] [expr {$yt - 0.16}] [expr {$xs + 0.13}] $middle
                    via1 $xs $yt
                }
            }
        }
        c {
            set top $y
            set count $track_count($above_group)
            set base($above_group) [expr {$top - 0.5 - $pitch * max(0, $count - 1)}]
            set direction($above_group) 1
            set cap_top [expr {$base($above_group) - 2.2}]
            set bottom $cap_top
            foreach unit $cells($row) {
                set cell [lindex $unit 0]
                lift $cell [expr {$cap_top - [lindex $box($cell) 3]}]
                set bottom [expr {min($bottom, [lindex $box($cell) 1])}]
            }
            set base($below_group) [expr {$bottom - 1.0}]
            set direction($below_group) -1
            set y [expr {$base($below_group) - 0.6}]

            # top plates
            foreach unit $cells($row) {
                lassign $unit cell net xc
                set plate [lindex [layer $cell mimcapcontact] 0]
                set yt [track_y $above_group $net]
                rect metal4 [expr {$xc - 0.5}] [expr {[lindex $plate 3] - 1.0}] [expr {$xc + 0.5}] [expr {$yt + 0.3}]
                rect via3 [expr {$xc - 0.16}] [expr {$yt - 0.16}] [expr {$xc + 0.16}] [expr {$yt + 0.16}]
                rect metal3 [expr {$xc - 0.35}] [expr {$yt - 0.3}] [expr {$xc + 0.95}] [expr {$yt + 0.3}]
                via2 [expr {$xc + 0.6}] $yt
            }

            # bottom plates
            set sheet {1e9 1e9 -1e9 -1e9}
            foreach unit $cells($row) {
                foreach r [layer [lindex $unit 0] metal3] {
                    lassign $sheet p q s t
                    lassign $r a b c d
                    set sheet [list [expr {min($p, $a)}] [expr {min($q, $b)}] [expr {max($s, $c)}] [expr {max($t, $d)}]]
                }
            }
            lassign $sheet p q s t
            set yt [track_y $below_group VSS]
            rect metal3 $p [expr {$yt - 0.3}] $s $t
            foreach unit $cells($row) {
                lassign $unit cell net xc
                via2 $xc $yt
            }
        }
    }
}
set bottom_edge [expr {$y - 1.0}]

# BUSES AND COLUMNS
foreach key [array names bus] {
    lassign [split $key ,] group net
    lassign $bus($key) low high
    set yt [track_y $group $net]
    rect metal2 [expr {$low - 0.2}] [expr {$yt - 0.15}] [expr {$high + 0.2}] [expr {$yt + 0.15}]
    if {[info exists column($net)]} {
        via2 $column($net) $yt
        lappend stops($net) $yt
        if {[info exists gate_xs($net,$group)]} { lappend gate_stops($net) $yt }
    }
}

# shields, tied to the VSS column on every shield track
set shield_stops {}
foreach group [array names shield_reach] {
    lassign $shield_reach($group) low high
    foreach index {0 2 4} {
        set yt [expr {$base($group) + $direction($group) * $pitch * $index}]
        rect metal2 [expr {$low - 0.2}] [expr {$yt - 0.15}] [expr {$high + 0.2}] [expr {$yt + 0.15}]
        foreach x [concat $shields $column(VSS)] { via2 $x $yt }
        lappend stops(VSS) $yt
        lappend shield_stops $yt
    }
}
foreach x $shields {
    rect metal3 [expr {$x - 0.17}] $bottom_edge [expr {$x + 0.17}] [expr {[highest $shield_stops] + 0.2}]
}

# A metal4 bridge over a cut in a column centred at Y
proc bridge {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.91}] [expr {$x + 0.16}] [expr {$y - 0.59}]
    rect via3 [expr {$x - 0.16}] [expr {$y + 0.59}] [expr {$x + 0.16}] [expr {$y + 0.91}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 1.0}] [expr {$x + 0.2}] [expr {$y + 1.0}]
}

# A column that would take its gates over the antenna target is cut beside its gate stops and
# bridged over metal4, so that the gates see only the metal3 between those stops.
foreach net [array names stops] {
    set x $column($net)
    set half $column_half($net)
    set ys $stops($net)
    if {$net in $ports} { lappend ys [expr {$bottom_edge + 0.2}] }
    set low [expr {[lowest $ys] - 0.2}]
    set high [expr {[highest $ys] + 0.2}]
    set pieces [list [list $low $high]]
    if {[info exists gate_sum($net)] && $sidewall(metal3) * ($high - $low) / $gate_sum($net) > $antenna_target} {
        set cut_low [expr {[lowest $gate_stops($net)] - 1.3}]
        set cut_high [expr {[highest $gate_stops($net)] + 1.3}]
        set middle_low $low
        set middle_high $high
        set pieces {}
        foreach y $ys {
            if {abs($y - $cut_low) < 1.25 || abs($y - $cut_high) < 1.25} { error "$net has a stop too close to its antenna cut" }
        }
        if {[lowest $ys] < $cut_low} {
            lappend pieces [list $low [expr {$cut_low - 0.5}]]
            set middle_low [expr {$cut_low + 0.5}]
            bridge $x $cut_low
        }
        if {[highest $ys] > $cut_high} {
            lappend pieces [list [expr {$cut_high + 0.5}] $high]
            set middle_high [expr {$cut_high - 0.5}]
            bridge $x $cut_high
        }
        lappend pieces [list $middle_low $middle_high]
        set ratio [expr {$sidewall(metal3) * ($middle_high - $middle_low) / $gate_sum($net)}]
        if {$ratio > $antenna_target} { error "$net keeps a metal3 antenna ratio of [format %.0f $ratio] after its cut" }
    }
    foreach piece $pieces {
        lassign $piece bottom top
        rect metal3 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    }
}

# PORT PINS
# On the bottom edge, each on its own column
set index 0
foreach net $ports {
    set half $column_half($net)
    box [g [expr {$column($net) - $half}]]um [g $bottom_edge]um [g [expr {$column($net) + $half}]]um [g [expr {$bottom_edge + 1.0}]]um
    label $net s metal3
    port make [incr index]
}

# WRITE
select top cell
lassign [lmap value [select bbox] { expr {$value * 0.005} }] x0 y0 x1 y1
puts "modrin_boost: [format %.2f [expr {$x1 - $x0}]] x [format %.2f [expr {$y1 - $y0}]] um"
select clear
save modrin_boost
gds write modrin_boost.gds
quit -noprompt
