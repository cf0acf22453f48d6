# DEVICE SIZES
# Totals as in the schematic (um). Arrays are drawn in units of unit_nf fingers.
set size(XMEP)  {w 1 l 0.15 nf 1}
set size(XMEN)  {w 0.5 l 0.15 nf 1}
set size(XMRC)  {w 4 l 0.5 nf 1}
set size(XMRS)  {w 9.6 l 3 nf 4}
set size(XMRT)  {w 1 l 0.15 nf 1}
set size(XMSU)  {w 1 l 0.5 nf 1}
set size(XMBC)  {w 16 l 0.5 nf 4}
set size(XRBC)  {w 0.69 l 15.5}
set size(XMP1S) {w 192 l 3 nf 8}
set size(XMP1C) {w 64 l 1 nf 4}
set size(XMP6S) {w 192 l 3 nf 8}
set size(XMP6C) {w 64 l 1 nf 4}
set size(XRBF)  {w 0.35 l 210}
set size(XMBF)  {w 48 l 10 nf 2}
set size(XMBB)  {w 2 l 0.35 nf 1}
set size(XMBN)  {w 2 l 0.15 nf 1}
set size(XMBK)  {w 1 l 4 nf 1}
set size(XMBE)  {w 1 l 1 nf 1}
set size(XMVC)  {w 16 l 0.5 nf 4}
set size(XMVS)  {w 54.4 l 4.25 nf 16}
set size(XMDS)  {w 768 l 3 nf 32}
set size(XMDC)  {w 256 l 1 nf 16}
set size(XMN2C) {w 64 l 0.5 nf 16}
set size(XMN2S) {w 153.6 l 3 nf 64}
set size(XMBP)  {w 2.8 l 1 nf 2}
set size(XMN3C) {w 8 l 0.5 nf 2}
set size(XMN3S) {w 19.2 l 3 nf 8}
set size(XMP4S) {w 96 l 3 nf 4}
set size(XMP4C) {w 32 l 1 nf 2}
set size(XMCP)  {w 38.4 l 3 nf 16}
set size(XMP5S) {w 48 l 3 nf 2}
set size(XMP5C) {w 16 l 1 nf 1}
set size(XMKP)  {w 1 l 0.15 nf 1}
set size(XMKC)  {w 1 l 0.15 nf 1}
set size(XMKN)  {w 1 l 0.15 nf 1}
set size(XMKR)  {w 1 l 0.15 nf 1}
set size(XMKB)  {w 1 l 0.15 nf 1}
set size(XMKI)  {w 1 l 0.15 nf 1}
set size(XMPT)  {w 2 l 0.15 nf 1}
set size(XMI1P) {w 1 l 0.5 nf 1}
set size(XMI1N) {w 0.5 l 0.5 nf 1}
set size(XMI2P) {w 2 l 0.15 nf 1}
set size(XMI2N) {w 1 l 0.15 nf 1}
set size(XRCP)  {w 4 l 45.41}
set size(XRPT)  {w 0.35 l 105}
set size(XCPT1) {w 32 l 32}
set size(XCPT2) {w 32 l 32}
set unit_nf(N) 2   ;# NMOS mirror unit
set unit_nf(P) 2   ;# PMOS mirror unit

# SETUP
file mkdir build/layout
cd build/layout
# Start empty, because load reads the previous .mag back and the script would draw over it
file delete modrin_bias.mag
load modrin_bias
set pdk sky130::sky130_fd_pr__
set pitch 0.8      ;# bus and trunk pitch
# Trunks run in families, P side at the left and the high-impedance nets IREF, vbnr and nr
# next to the rows. The VDD and VSS trunks and VSS shields keep the families apart.
set spine {VBP VBPC pdd p1 p4 p5 p6 PREB VDD pk EN ENB PRE rc ncp VSS VCP IBA n3 n2 nbc vbncd nv VBN VBNC shield nr shield vbnr IREF}
set ports {VDD VSS IREF EN VBP VBPC VBN VBNC VCP IBA PRE PREB}

# DRAWING HELPERS
proc g {v} {expr {round($v * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# Metal1 covers the whole via and overhangs it along y, as Magic's rule asks of a via read back from GDS
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc bus {net y x1 x2 {height 0.4}} {
    set h [expr {$height / 2.0}]
    rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y - $h}] [expr {max($x1, $x2) + 0.2}] [expr {$y + $h}]
}

# Connects an m2 line at height y to the net's trunk, which is drawn at the end
proc to_spine {net y x} {
    global trunk_x taps
    bus $net $y $x $trunk_x($net)
    via2 $trunk_x($net) $y
    lappend taps($net) $y
}

# DEVICE PLACEMENT
# A generated cell is read back from its .mag file for its extent and contacts.
proc dev {inst gen params x y} {
    global pdk geo
    box 0 0 0 0
    magic::gencell $pdk$gen $inst {*}$params
    set child [instance list celldef $inst]
    if {![file exists $child.mag]} {writeall force $child}
    set fp [open $child.mag]
    set layer ""
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    set found {}
    foreach line [split [read $fp] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] ne "rect" || $layer eq "checkpaint"} continue
        lassign [lmap v [lrange $line 1 4] {expr {$v * 0.005}}] a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        lappend found [list $layer $a $b $c $d]
    }
    close $fp
    select cell $inst
    move e [g $x]um
    move n [g $y]um
    set dx [expr {$x - $x1}]; set dy [expr {$y - $y1}]
    set geo($inst,bbox) [list [list $x $y [expr {$x2 + $dx}] [expr {$y2 + $dy}]]]
    foreach item $found {
        lassign $item layer a b c d
        lappend geo($inst,$layer) [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    }
}

proc mos {inst type w l nf x y} {
    dev $inst $type [list w $w l $l nf $nf guard 0 topc 1 botc 0] $x $y
}

# MOS ROW
# Gates rise on metal1 to their buses above the row, and every source or drain
# drops on metal1 to its bus below. Every bus runs left to its trunk. GATES and STRIPS,
# if given, set the bus order from the row outwards for the nets they name.
proc row {ytop x0 units {gates {}} {strips {}}} {
    global geo pitch
    set gate_nets {}
    set strip_nets {}
    set units_in [lsearch -all -inline -not -exact -index 0 $units TAP]
    foreach unit $units_in {
        lassign $unit inst type w l nf gate nets
        if {$gate ni $gate_nets} {lappend gate_nets $gate}
        foreach net $nets {if {$net ni $strip_nets} {lappend strip_nets $net}}
    }
    set gate_nets [lreverse [ordered [lreverse $gate_nets] $gates]]
    set strip_nets [ordered $strip_nets $strips]
    set i 0
    foreach net $gate_nets {
        set gate_y($net) [expr {$ytop - 0.5 - $i * $pitch}]
        incr i
    }
    set dev_top [expr {$ytop - 0.5 - $i * $pitch}]

    set x $x0
    set bottom $dev_top
    set tap_x {}
    foreach unit $units {
        lassign $unit inst type w l nf gate nets
        if {$inst eq "TAP"} {
            lappend tap_x $x
            set x [expr {$x + 0.47}]
            continue
        }
        mos $inst $type $w $l $nf $x 0
        lassign [lindex $geo($inst,bbox) 0] a b c d
        set height [expr {$d - $b}]
        select cell $inst
        move n [g [expr {$dev_top - $height}]]um
        foreach layer [array names geo $inst,*] {
            set moved {}
            foreach r $geo($layer) {
                lassign $r a b c d
                set up [expr {$dev_top - $height}]
                lappend moved [list $a [expr {$b + $up}] $c [expr {$d + $up}]]
            }
            set geo($layer) $moved
        }
        lassign [lindex $geo($inst,bbox) 0] a b c d
        set x [expr {$c + 0.3}]
        set bottom [expr {min($bottom, $b)}]
    }
    set i 0
    foreach net $strip_nets {
        set strip_y($net) [expr {$bottom - 0.6 - $i * $pitch}]
        set ::last_bus($net) $strip_y($net)
        incr i
    }

    foreach xt $tap_x {
        rect nsc $xt [expr {$bottom + 0.3}] [expr {$xt + 0.17}] [expr {$dev_top - 0.3}]
        rect li $xt [expr {$bottom + 0.22}] [expr {$xt + 0.17}] [expr {$dev_top - 0.22}]
        rect nsd $xt [expr {$bottom + 0.18}] [expr {$xt + 0.17}] [expr {$dev_top - 0.18}]
    }

    foreach unit $units_in {
        lassign $unit inst type w l nf gate nets
        set pads {}
        set strips {}
        foreach r $geo($inst,viali) {
            lassign $r a b c d
            if {$d - $b < 0.2} {lappend pads $r} else {lappend strips $r}
        }
        set strips [lsort -real -index 0 $strips]
        lassign [lindex $pads 0] a b c d
        set pad_x1 1e9; set pad_x2 -1e9
        foreach r $pads {
            set pad_x1 [expr {min($pad_x1, [lindex $r 0])}]
            set pad_x2 [expr {max($pad_x2, [lindex $r 2])}]
        }
        rect m1 [expr {$pad_x1 - 0.06}] [expr {$b - 0.03}] [expr {$pad_x2 + 0.06}] [expr {$d + 0.03}]
        set xc [expr {($pad_x1 + $pad_x2) / 2.0}]
        rect m1 [expr {$xc - 0.13}] $b [expr {$xc + 0.13}] [expr {$gate_y($gate) + 0.18}]
        via1 $xc $gate_y($gate)
        lappend gate_bus($gate) $xc
        foreach r $strips net $nets {
            lassign $r a b c d
            set xs [expr {($a + $c) / 2.0}]
            rect m1 [expr {$xs - 0.115}] [expr {$strip_y($net) - 0.18}] [expr {$xs + 0.115}] $b
            via1 $xs $strip_y($net)
            lappend strip_bus($net) $xs
        }
    }
    foreach net $gate_nets {
        to_spine $net $gate_y($net) [tcl::mathfunc::max {*}$gate_bus($net)]
    }
    foreach net $strip_nets {
        to_spine $net $strip_y($net) [tcl::mathfunc::max {*}$strip_bus($net)]
    }
    return [list $x [expr {$bottom - 0.6 - $i * $pitch + 0.4}]]
}

# Nets named in ORDER first and in that order, then the others as they came
proc ordered {nets order} {
    set first [lmap net $order {expr {$net in $nets ? $net : [continue]}}]
    concat $first [lmap net $nets {expr {$net in $first ? [continue] : $net}}]
}

# Unit list of a common-centroid row: pattern letters name the devices, D is a dummy
# and T a tap. A device may give its own finger count after its drain.
proc array_units {pattern names type w l nf gate nets dummy_net {suffix ""}} {
    set units {}
    set count 0
    foreach letter [split $pattern ""] {
        incr count
        if {$letter eq "T"} {
            lappend units TAP
        } elseif {$letter eq "D"} {
            set strips [lrepeat [expr {$nf + 1}] $dummy_net]
            lappend units [list XDUM_$type$count$suffix $type $w $l $nf $dummy_net $strips]
        } else {
            lassign [dict get $names $letter] inst drain fingers
            if {$fingers eq ""} {set fingers $nf}
            set strips {}
            for {set i 0} {$i <= $fingers} {incr i} {
                lappend strips [expr {$i % 2 ? $drain : $nets}]
            }
            lappend units [list ${inst}_$count$suffix $type $w $l $fingers $gate $strips]
        }
    }
    return $units
}

# Size lookups: finger width and length of a schematic device
proc fw {name} {
    global size
    expr {[dict get $size($name) w] / [dict get $size($name) nf]}
}
proc len {name} {
    global size
    dict get $size($name) l
}
proc nf {name} {
    global size
    dict get $size($name) nf
}

# Single devices: strips alternate source and drain, starting with the source
proc single {name type gate source drain} {
    set strips {}
    for {set i 0} {$i <= [nf $name]} {incr i} {
        lappend strips [expr {$i % 2 ? $drain : $source}]
    }
    list $name $type [fw $name] [len $name] [nf $name] $gate $strips
}

# GUARD RING
# Tap diffusion and local interconnect come from the kit's ring helper, metal1 is laid on top.
proc ring {type x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    if {$type eq "p"} {
        sky130::guard_ring_draw psc psd
    } else {
        sky130::guard_ring_draw nsc nsd
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        set h [expr {$a == $c}]
        if {$h} {
            rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$a + 0.085}] [expr {$d - 0.3}]
            rect m1 [expr {$a - 0.17}] [expr {$b - 0.17}] [expr {$a + 0.17}] [expr {$d + 0.17}]
        } else {
            rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$b + 0.085}]
            rect m1 [expr {$a - 0.17}] [expr {$b - 0.17}] [expr {$c + 0.17}] [expr {$b + 0.17}]
        }
    }
}

# Ties a ring side at x to the supply bus at height y
proc ring_tie {x y} {
    via1 $x $y
}

# SPINE POSITIONS
# The first trunk stands 2 um in from the edge, over the VDD sheet drawn below the P side trunks.
set x 2.0
set shields {}
foreach net $spine {
    if {$net eq "shield"} {
        lappend shields [expr {$x + 0.25}]
        set x [expr {$x + 0.8}]
        continue
    }
    set width [expr {$net in {VDD VSS} ? 2.0 : 0.5}]
    set trunk_x($net) [expr {$x + $width / 2.0}]
    set trunk_w($net) $width
    set x [expr {$x + $width + 0.3}]
}
set rows_x [expr {$x + 3.0}]

# PMOS MIRROR ARRAY
# Sources and cascodes share one column order.
# Three tap strips and the ring keep every source finger within 15 um of an N tap (LU.3).
set names {A {XMDS pdd} B {XMP4S p4} C {XMP1S p1} E {XMP5S p5} F {XMP6S p6}}
set pattern DAATFABTACATFCATAATAEATACFTACATBAFTAAD
set order [string map {D "" T ""} $pattern]
set units [array_units $pattern $names pfet_01v8_lvt [fw XMDS] [len XMDS] $unit_nf(P) VBP VDD VDD]
set ytop 0.0
lassign [row $ytop $rows_x $units] pmos_right y
set pmos_top [expr {$ytop + 0.8}]
ring n [expr {$rows_x - 1.2}] [expr {$y - 0.4}] [expr {$pmos_right + 0.8}] $pmos_top
ring_tie [expr {$rows_x - 1.2}] $last_bus(VDD)
set y [expr {$y - 1.6}]
set cascode_top $y
set names {A {XMDC VBP} B {XMP4C VCP} C {XMP1C vbncd} E {XMP5C IBA} F {XMP6C VBN}}
set cascodes {}
set count 0
foreach letter [split $order ""] {
    incr count
    lassign [dict get $names $letter] name drain
    set source [dict get {A pdd B p4 C p1 E p5 F p6} $letter]
    set w [dict get [list A [fw XMDC] B [fw XMDC] C [fw XMP1C] E [fw XMDC] F [fw XMP6C]] $letter]
    lappend cascodes [list ${name}_$count pfet_01v8_lvt $w [len XMDC] 1 VBPC [list $source $drain]]
}
# P side drains first, the N side ones after them
lassign [row [expr {$y - 0.8}] $rows_x $cascodes {} {pdd VBP p4 p1 p5 p6 IBA VCP vbncd VBN}] right y
ring n [expr {$rows_x - 1.2}] [expr {$y - 0.4}] [expr {$right + 0.8}] $cascode_top
set y [expr {$y - 2.0}]

# PMOS DEVICES
set units [list \
    [single XMBP pfet_01v8_lvt VBPC VDD VBPC] \
    [single XMKP pfet_01v8 EN VDD VBP] \
    [single XMKC pfet_01v8 EN VDD VBPC] \
    [single XMBB pfet_01v8_lvt PREB VBNC vbncd] \
    [single XMBE pfet_01v8 ENB VDD pk] \
    [single XMBK pfet_01v8_lvt PREB pk vbncd] \
    [single XMEP pfet_01v8 EN VDD ENB] \
    [single XMPT pfet_01v8 EN VDD rc] \
    [single XMI1P pfet_01v8 rc VDD PREB] \
    [single XMI2P pfet_01v8 PREB VDD PRE]]
set misc_top [expr {$y - 0.8}]
lassign [row $misc_top $rows_x $units {} {VDD VBP VBPC VBNC vbncd ENB rc PREB PRE}] right y
ring n [expr {$rows_x - 1.2}] [expr {$y - 0.4}] [expr {$right + 0.8}] [expr {$misc_top + 0.8}]
ring_tie [expr {$rows_x - 1.2}] $last_bus(VDD)
set pmos_right [expr {max($pmos_right, $right)}]
rect nwell [expr {$rows_x - 2.0}] [expr {$y - 1.2}] [expr {$pmos_right + 1.6}] [expr {$pmos_top + 0.8}]
set nwell_bottom [expr {$y - 1.2}]

# NMOS MIRROR ARRAY
# Two equal rows, each symmetric about its centre
set names {A {XMN2S n2} B {XMN3S n3} C {XMRS nr}}
set units [array_units DAAAABAAAACAAAABAAAAD $names nfet_01v8 [fw XMN2S] [len XMN2S] $unit_nf(N) vbnr VSS VSS]
set nmos_top [expr {$nwell_bottom - 3.0}]
lassign [row [expr {$nmos_top - 0.8}] $rows_x $units {} {VSS n3 n2 nr}] nmos_right y
set units [array_units DAAAABAAAACAAAABAAAAD $names nfet_01v8 [fw XMN2S] [len XMN2S] $unit_nf(N) vbnr VSS VSS _b]
lassign [row [expr {$y - 0.4}] $rows_x $units {} {VSS n3 n2 nr}] right y
set nmos_right [expr {max($nmos_right, $right)}]
set units [list \
    [single XMRC nfet_01v8 VBNC nr IREF] \
    [single XMN2C nfet_01v8 vbncd n2 VBP] \
    [single XMN3C nfet_01v8 vbncd n3 VBPC] \
    [single XMVC nfet_01v8 VBNC nv VBN]]
lassign [row [expr {$y - 0.4}] $rows_x $units {} {IREF nr n2 VBP VBPC n3 nv VBN}] right y
set cascode_vbp $last_bus(VBP)
set nmos_right [expr {max($nmos_right, $right)}]
ring p [expr {$rows_x - 1.2}] [expr {$y - 0.4}] [expr {$nmos_right + 0.8}] $nmos_top
ring_tie [expr {$rows_x - 1.2}] $last_bus(VSS)
# VBNC FILTER CAPACITOR
set cap_top [expr {$y - 2.0}]
lassign [row [expr {$cap_top - 0.8}] $rows_x [list [single XMBF nfet_01v8 VBNC VSS VSS]] {} {VSS}] right y
ring p [expr {$rows_x - 1.2}] [expr {$y - 0.4}] [expr {$right + 0.8}] $cap_top
ring_tie [expr {$rows_x - 1.2}] $last_bus(VSS)
# VBN DIODE SOURCE
# At the fixed part's finger, in a ring of its own
set vbn_top [expr {$y - 2.0}]
lassign [row [expr {$vbn_top - 0.8}] $rows_x [list [single XMVS nfet_01v8 VBN VSS nv]] {} {VSS nv}] right y
ring p [expr {$rows_x - 1.2}] [expr {$y - 0.4}] [expr {$right + 0.8}] $vbn_top
ring_tie [expr {$rows_x - 1.2}] $last_bus(VSS)

# NMOS DEVICES
set units [list \
    [single XMEN nfet_01v8 EN VSS ENB] \
    [single XMRT nfet_01v8 EN IREF vbnr] \
    [single XMSU nfet_01v8_lvt IREF vbncd IREF] \
    [single XMBN nfet_01v8_lvt PRE VBNC vbncd] \
    [single XMBC nfet_01v8 vbncd nbc vbncd] \
    [single XMCP nfet_01v8 VCP ncp VCP] \
    [single XMKN nfet_01v8 ENB VSS VBN] \
    [single XMKR nfet_01v8 ENB VSS vbnr] \
    [single XMKB nfet_01v8 ENB VSS VBNC] \
    [single XMKI nfet_01v8 ENB VSS IBA] \
    [single XMI1N nfet_01v8 rc VSS PREB] \
    [single XMI2N nfet_01v8 PREB VSS PRE]]
set misc_top [expr {$y - 2.0}]
set gates {EN IREF vbncd VCP ENB rc PREB}
set strips {VSS IREF vbnr VBN ENB VBNC vbncd nbc ncp VCP IBA PRE PREB}
lassign [row [expr {$misc_top - 0.8}] $rows_x $units $gates $strips] right y
ring p [expr {$rows_x - 1.2}] [expr {$y - 0.4}] [expr {$right + 0.8}] $misc_top
ring_tie [expr {$rows_x - 1.2}] $last_bus(VSS)

# PRESET RESISTOR AND CONTROL RESISTOR
# Both are turned to lie along the block, with a terminal at each end.
proc resistor {inst gen w l x y left right} {
    dev $inst $gen [list w $w l $l wmin $w wmax $w guard 0] 0 0
    global geo
    lassign [lindex $geo($inst,bbox) 0] a b c d
    lassign [lindex [lsort -real -index 1 $geo($inst,xpolycontact)] 1] ta tb tc td
    select cell $inst
    clockwise 90
    lassign [lmap v [select bbox] {expr {$v * 0.005}}] p q r s
    move e [g [expr {$x - $p}]]um
    move n [g [expr {$y - $q}]]um
    set width [expr {$d - $b}]
    set mid [expr {$y + ($c - $a) / 2.0}]
    foreach x1 [list [expr {$x + $d - $td}] [expr {$x + $tb - $b}]] net [list $left $right] side {0 1} {
        set x2 [expr {$x1 + $td - $tb}]
        set xc [expr {($x1 + $x2) / 2.0}]
        set yc [expr {$mid - 1.5 * $side}]
        rect m1 [expr {$xc - 0.13}] [expr {$yc - 0.18}] [expr {$xc + 0.13}] $mid
        via1 $xc $yc
        to_spine $net $yc $xc
    }
    return [expr {$y + $c - $a}]
}
set y [expr {$y - 3.0}]
resistor XRPT res_high_po_0p35 [dict get $size(XRPT) w] [dict get $size(XRPT) l] $rows_x [expr {$y - 1.0}] ENB rc
set y [expr {$y - 4.0}]
resistor XRCP res_high_po_5p73 [dict get $size(XRCP) w] [dict get $size(XRCP) l] $rows_x [expr {$y - 4.5}] ncp VSS
set y [expr {$y - 9.0}]
resistor XRBC res_high_po_0p69 [dict get $size(XRBC) w] [dict get $size(XRBC) l] $rows_x [expr {$y - 1.0}] nbc VSS
set y [expr {$y - 4.0}]
resistor XRBF res_high_po_0p35 [dict get $size(XRBF) w] [dict get $size(XRBF) l] $rows_x [expr {$y - 1.0}] vbncd VBNC
set y [expr {$y - 4.0}]

# PRESET CAPACITORS
# Top plates (rc) leave upward on metal4, bottom plates (VSS) downward on metal3.
set x $rows_x
foreach inst {XCPT1 XCPT2} {
    set w [dict get $size($inst) w]
    set l [dict get $size($inst) l]
    dev $inst cap_mim_m3_1 [list w $w l $l wmax $w lmax $l] $x [expr {$y - 40.0}]
    lassign [lindex $geo($inst,bbox) 0] a b c d
    set xc [expr {$a + $w / 2.0}]
    set cap_bottom $b
    set plate [lindex [lsort -real -index 2 $geo($inst,mimcapcontact)] end]
    rect m4 [expr {$xc - 1.0}] [expr {[lindex $plate 3] - 1.0}] [expr {$xc + 1.0}] [expr {$d + 2.6}]
    rect m3 [expr {$xc - 0.6}] [expr {$d + 1.3}] [expr {$xc + 2.6}] [expr {$d + 2.4}]
    rect via3 [expr {$xc - 0.16}] [expr {$d + 1.69}] [expr {$xc + 0.16}] [expr {$d + 2.01}]
    via2 [expr {$xc + 2.0}] [expr {$d + 1.85}]
    to_spine rc [expr {$d + 1.85}] [expr {$xc + 2.0}]
    rect m3 [expr {$xc - 1.0}] [expr {$b - 2.4}] [expr {$xc + 1.0}] [expr {$b + 0.2}]
    via2 $xc [expr {$b - 1.6}]
    to_spine VSS [expr {$b - 1.6}] $xc
    set x [expr {$c + 4.0}]
}
set bottom [expr {$cap_bottom - 3.0}]

# SPINE AND PINS
foreach net $spine {
    if {$net eq "shield"} continue
    set low [expr {[tcl::mathfunc::min {*}$taps($net)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$taps($net)] + 0.3}]
    if {$net in $ports} {set low $bottom}
    set half [expr {$trunk_w($net) / 2.0}]
    rect m3 [expr {$trunk_x($net) - $half}] $low [expr {$trunk_x($net) + $half}] $high
}

# VSS shields, from the bottom edge to the top of the trunks right of them. Every VSS bus
# crosses them on the way to the VSS trunk and is tied to them there.
set start 0
foreach x $shields {
    set start [expr {[lsearch -start $start $spine shield] + 1}]
    set guarded [lsearch -all -inline -not -exact [lrange $spine $start end] shield]
    set high [tcl::mathfunc::max {*}[concat {*}[lmap net $guarded {set taps($net)}]]]
    set high [expr {$high + 0.3}]
    rect m3 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] $high
    foreach y $taps(VSS) {
        if {$y < $high - 0.3} {via2 $x $y}
    }
}

# VDD sheet on metal1 under the P side trunks, so that they face VDD and not the substrate.
# It reaches under the VDD trunk, where the VDD buses are carried on to it.
set sheet_top [expr {[tcl::mathfunc::max {*}$taps(VBP)] + 0.3}]
set sheet_right [expr {$trunk_x(VDD) - 0.3}]
rect m1 0 $bottom $sheet_right $sheet_top

# Above the tops of the reference's trunks only P side, still and strong nets cross to the
# n-well, and the sheet reaches the well there.
rect m1 $sheet_right [expr {[tcl::mathfunc::max {*}$taps(IREF) {*}$taps(vbnr) {*}$taps(nr)] + 1.2}] [expr {$rows_x - 2.0}] $sheet_top

# A metal1 strip from the sheet runs under the VBP bus of the N cascode row, which
# otherwise faces the substrate on its way over the N side.
rect m1 $sheet_right [expr {$cascode_vbp - 0.2}] [expr {$rows_x - 1.7}] [expr {$cascode_vbp + 0.2}]

# VDD shield on metal3 left of the VBP trunk, on the same VDD buses
set shield_x 1.25
rect m3 [expr {$shield_x - 0.25}] $bottom [expr {$shield_x + 0.25}] $sheet_top
foreach y $taps(VDD) {
    if {$y > $sheet_top - 0.3} continue
    bus VDD $y $shield_x $trunk_x(VDD)
    via1 [expr {$sheet_right - 0.3}] $y
    via2 $shield_x $y
}

# Port pins on the bottom edge
set index 0
foreach net $ports {
    set half [expr {$trunk_w($net) / 2.0}]
    box [g [expr {$trunk_x($net) - $half}]]um [g $bottom]um [g [expr {$trunk_x($net) + $half}]]um [g [expr {$bottom + 1.0}]]um
    label $net s metal3
    port make [incr index]
}

# WRITE
select top cell
save modrin_bias
gds write modrin_bias.gds
quit -noprompt
