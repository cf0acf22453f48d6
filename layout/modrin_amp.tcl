# SETUP
file mkdir build/layout
cd build/layout
file delete -force modrin_amp.mag modrin_amp.gds
drc off
snap internal
load modrin_amp -silent

proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# DEVICES
# Every terminal is a pin that leaves its row upwards or downwards on metal1, to a metal2
# track of its net in the bus on that side. Nets that reach more than one bus get a metal3 column.

proc row {above below} {
    set ::above $above
    set ::below $below
}

proc pin {net x y side} {
    lappend ::pins([expr {$side eq "up" ? $::above : $::below}],$net) [list $x $y]
}

proc group {} { set ::group {} }

proc grow {x0 y0 x1 y1} {
    if {$::group eq ""} { set ::group [list $x0 $y0 $x1 $y1]; return }
    lassign $::group a b c d
    set ::group [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
}

# One finger, gate centre at X. Y is the diffusion edge that faces the source/drain bus, and
# SIDE is where the gate contact goes. NETS are the left diffusion, the gate and the right diffusion.
proc mos {name model w l x y side nets} {
    lassign $nets left gate right
    set p [string match *pfet* $model]
    set half [expr {$l / 2.0 + 0.29 + 0.18 * $p}]
    set near [expr {$p ? 0.31 : 0.13}]
    set far [expr {$p ? 0.50 : 0.44}]
    set pad [expr {$p ? 0.32 : 0.275}]
    if {$side eq "up"} {
        set y0 [expr {$y - $near}]
        set y1 [expr {$y + $w + $far}]
        set ::gate_y [expr {$y + $w + $pad}]
        set flow down
    } else {
        set y0 [expr {$y - $w - $far}]
        set y1 [expr {$y + $near}]
        set ::gate_y [expr {$y - $w - $pad}]
        set flow up
    }
    box [um [expr {$x - $half}]] [um $y0] [um [expr {$x - $half}]] [um $y0]
    magic::gencell sky130::$model $name w $w l $l nf 1 guard 0 \
        topc [expr {$side eq "up"}] botc [expr {$side ne "up"}]
    select cell $name
    set drawn [lmap value [select bbox] { expr {$value * 0.005} }]
    set wanted [list [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
    foreach a $drawn b $wanted {
        if {abs($a - $b) > 0.003} { error "$name is drawn at $drawn, not $wanted" }
    }
    select clear
    grow {*}$wanted
    set strip [expr {$l / 2.0 + 0.145}]
    pin $left [expr {$x - $strip}] $y $flow
    pin $right [expr {$x + $strip}] $y $flow
    if {$gate ne ""} { pin $gate $x $::gate_y $side }
}

# A dummy finger has its gate, source and drain joined in metal1 at the gate contact.
proc dummy {name model w l x y side net} {
    mos $name $model $w $l $x $y $side [list $net "" $net]
    set strip [expr {$l / 2.0 + 0.26}]
    set edge [expr {$side eq "up" ? $y + $w - 0.3 : $y - $w + 0.3}]
    set beyond [expr {$side eq "up" ? $::gate_y + 0.115 : $::gate_y - 0.115}]
    rect metal1 [expr {$x - $strip}] $edge [expr {$x + $strip}] $beyond
}

# A high-resistance poly resistor, 0.69 um wide, as a snake of FINGERS. X and Y are the lower
# left corner, or the upper left one when SIDE is up. Contacts face SIDE, except on a straight one.
# The generator leaves a snake's ends on li, so they get their own mcon and metal1.
proc res {name l fingers x y side nets} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name w 0.69 l $l \
        nx $fingers snake [expr {$fingers > 1}] guard 0
    select cell $name
    if {$side eq "up"} {
        upsidedown
        lassign [select bbox] x0 y0 x1 y1
        move s [expr {$y1 - $y0}]
    }
    lassign [lmap value [select bbox] { expr {$value * 0.005} }] x0 y0 x1 y1
    select clear
    grow $x0 $y0 $x1 $y1
    lassign $nets first last
    set left [expr {$x0 + 0.345}]
    set right [expr {$x1 - 0.345}]
    if {$fingers == 1} {
        pin $first $left [expr {$y0 + 1.08}] down
        pin $last $left [expr {$y1 - 1.08}] up
        return
    }
    set y [expr {$side eq "up" ? $y1 - 1.08 : $y0 + 1.08}]
    foreach net [list $first $last] x [list $left $right] {
        rect viali [expr {$x - 0.265}] [expr {$y - 0.99}] [expr {$x + 0.265}] [expr {$y + 0.99}]
        rect metal1 [expr {$x - 0.295}] [expr {$y - 1.05}] [expr {$x + 0.295}] [expr {$y + 1.05}]
        pin $net $x $y $side
    }
}

# A tap ring GAP outside the devices of the group, tied to NET at its lower left corner towards
# the bus on SIDE. An n ring sits in an n-well that covers the whole group.
proc ring {kind net side {gap 0.4}} {
    lassign $::group x0 y0 x1 y1
    set x0 [expr {$x0 - $gap}]
    set y0 [expr {$y0 - $gap}]
    set x1 [expr {$x1 + $gap}]
    set y1 [expr {$y1 + $gap}]
    set t 0.34
    set a [expr {$x0 - $t}]
    set b [expr {$y0 - $t}]
    set c [expr {$x1 + $t}]
    set d [expr {$y1 + $t}]
    set tap [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    foreach layer [list $tap locali] {
        rect $layer $a $b $c $y0
        rect $layer $a $y1 $c $d
        rect $layer $a $y0 $x0 $y1
        rect $layer $x1 $y0 $c $y1
    }
    rect $contact [expr {$x0 + 0.3}] $b [expr {$x1 - 0.3}] $y0
    rect $contact [expr {$x0 + 0.3}] $y1 [expr {$x1 - 0.3}] $d
    rect $contact $a [expr {$y0 + 0.3}] $x0 [expr {$y1 - 0.3}]
    rect $contact $x1 [expr {$y0 + 0.3}] $c [expr {$y1 - 0.3}]
    if {$kind eq "n"} { rect nwell [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}] }
    set x [expr {$a + $t / 2}]
    set y [expr {$side eq "up" ? $d - $t / 2 : $b + $t / 2}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
    pin $net $x $y $side
    return [list $a $b $c $d]
}

proc corner {name x y} {
    select cell $name
    lassign [select bbox] x0 y0
    move e [expr {round($x / 0.005) - $x0}]
    move n [expr {round($y / 0.005) - $y0}]
    select clear
}

# WIRES
proc lowest {values} { tcl::mathfunc::min {*}$values }
proc highest {values} { tcl::mathfunc::max {*}$values }

proc bus {name y step nets} {
    foreach net $nets {
        set ::track($name,$net) $y
        set y [expr {$y + $step}]
    }
}

proc column {net x {to ""}} {
    set ::column($net) $x
    if {$to ne ""} { set ::reach($net) $to }
}

proc wire {} {
    foreach key [lsort [array names ::pins]] {
        lassign [split $key ,] bus net
        if {![info exists ::track($bus,$net)]} { error "no track for $net in $bus" }
        set y $::track($bus,$net)
        set xs {}
        foreach place $::pins($key) {
            lassign $place x from
            set beyond [expr {$y < $from ? $y - 0.2 : $y + 0.2}]
            rect metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $beyond
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            lappend xs $x
        }
        if {[info exists ::column($net)]} {
            lappend xs $::column($net)
            lappend ::stops($net) $y
        }
        rect metal2 [expr {[lowest $xs] - 0.2}] [expr {$y - 0.15}] [expr {[highest $xs] + 0.2}] [expr {$y + 0.15}]
    }
    foreach net [lsort [array names ::column]] {
        set x $::column($net)
        set ys $::stops($net)
        if {[info exists ::reach($net)]} { lappend ys $::reach($net) }
        rect metal3 [expr {$x - 0.17}] [expr {max(0.0, [lowest $ys] - 0.2)}] [expr {$x + 0.17}] [expr {[highest $ys] + 0.2}]
        foreach y $::stops($net) {
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        lappend spans [list $net $x [expr {[lowest $ys]}] [expr {[highest $ys]}]]
    }
    foreach one $spans {
        foreach other $spans {
            lassign $one n1 x1 b1 t1
            lassign $other n2 x2 b2 t2
            if {$n1 ne $n2 && abs($x1 - $x2) < 0.7 && $b1 < $t2 + 0.7 && $b2 < $t1 + 0.7} {
                error "columns $n1 and $n2 are too close"
            }
        }
    }
}

# BUSES
# Tracks are 0.6 um apart. Each bus holds the nets of one row side, so stubs never cross.
# The pair's nets are ordered so that each side has the same neighbours, and - leaves a track empty.
set step 0.6
bus bot 2.6 $step {comp base first diode VCN stage ibalow nbias VCP zero sink hold balance}
set track(bot,VSS) 1.0
bus nb_gate 22.7 $step {diode IBA first EN PREB PRE}
bus na_gate 26.3 $step {PRE PREB IBA nbias vbp INM INP}
bus na_sd 49.6 $step {srcp foldp foldm srcm - VSS nbias vbp tail sink hold VDD first diode supply VCP VCN}
bus r_down 59.2 $step {srcp srcm tail IBA ibalow zero comp VSS}
bus r_up 103.9 $step {VSS midp midm VDD sdiode sfoldp sfoldm supply sload}
bus p_sd 109.3 $step {VDD sdiode sfoldp foldp vbp foldm sfoldm sload VCN}
bus p_gate 125.8 $step {vbp}
set track(p_gate,VDD) 127.5

# PMOS MIRROR ARRAY
# Units of 8/2 on VBP: the output load, the diode and the folding pair, all centred, in
# the order dummy, P2 P2 PD PD PP PM PM PP PD PD P2 P2, dummy.
row p_gate p_sd
group
set pfet sky130_fd_pr__pfet_01v8
set x 3.3
set y 115.75
set number 0
foreach unit {D P2 P2 PD PD PP PM PM PP PD PD P2 P2 D} {
    set name X${unit}[incr number]
    switch $unit {
        D { dummy $name $pfet 8 2 $x $y up VDD }
        P2 { mos $name $pfet 8 2 $x $y up {sload vbp VCN} }
        PD { mos $name $pfet 8 2 $x $y up {sdiode vbp vbp} }
        PP { mos $name $pfet 8 2 $x $y up {sfoldp vbp foldp} }
        PM { mos $name $pfet 8 2 $x $y up {sfoldm vbp foldm} }
    }
    set x [expr {$x + 3.2}]
}
ring n VDD up

# INPUT DEGENERATION ARRAY
# XRSP and XRSM in two halves each, ABBA, with the series joints at the top.
row r_up r_down
group
set x 1.94
foreach {name nets} {XRD1 {VSS VSS} XRSP1 {srcp midp} XRSM1 {srcm midm} XRSM2 {tail midm} XRSP2 {tail midp} XRD2 {VSS VSS}} {
    res $name 33.35 1 $x 64.9 down $nets
    set x [expr {$x + 1.4}]
}
ring p VSS down 0.6

# RESISTORS
# Finger lengths are set so that Magic extracts the schematic's length, bends included.
# Resistors stay 1.7 um apart. Magic fills rpm gaps under 0.84 um, and such a fill between
# resistors of unequal length leaves a notch that fails rpm.2.
res XRBC 30.6 2 11.4 64.9 down {IBA ibalow}
set top 102.41
res XRPD 9.55 2 15.0 $top up {VDD sdiode}
res XRPP 20.15 2 18.6 $top up {VDD sfoldp}
res XRPM 20.15 2 22.2 $top up {VDD sfoldm}
res XRP2 9.55 2 25.8 $top up {supply sload}

# INPUT PAIR
# Six fingers each of XMIP (A) and XMIM (B) as ABBA ABBA ABBA between dummies.
row na_sd na_gate
group
set lvt sky130_fd_pr__nfet_01v8_lvt
set x 2.6
set y 47.7
set number 0
foreach unit {D A B B A A B B A A B B A D} {
    switch $unit {
        D { dummy XMID[incr number] $lvt 10 1 $x $y down VSS }
        A { mos XMIP[incr number] $lvt 10 1 $x $y down {srcp INP foldp} }
        B { mos XMIM[incr number] $lvt 10 1 $x $y down {srcm INM foldm} }
    }
    set x [expr {$x + 2.1}]
}
ring p VSS up

# NMOS BIAS
group
set nfet sky130_fd_pr__nfet_01v8
mos XMB0 $nfet 16 2 34.0 $y down {VSS nbias nbias}
mos XMB1 $nfet 16 2 37.0 $y down {VSS nbias vbp}
mos XMT $nfet 8 2 40.0 $y down {VSS nbias tail}
mos XMNR1 $nfet 16 2 43.0 $y down {sink nbias hold}
mos XMNR2 $nfet 16 2 46.0 $y down {sink nbias hold}
mos XMNR3 $nfet 16 2 49.0 $y down {sink nbias hold}
mos XMCR $nfet 16 1 51.5 $y down {hold IBA VDD}
ring p VSS up

# PMOS CASCODES AND SWITCHES
group
set plvt sky130_fd_pr__pfet_01v8_lvt
dummy XQD1 $plvt 4 1 56.0 $y down VDD
mos XMQP $plvt 4 1 58.3 $y down {foldp vbp first}
mos XMQM $plvt 4 1 60.6 $y down {foldm vbp diode}
dummy XQD2 $plvt 4 1 62.9 $y down VDD
mos XMS3 $pfet 4 0.15 64.75 $y down {VDD PRE supply}
mos XMSP $plvt 2 0.35 66.25 $y down {VCP PREB VCN}
ring n VDD up

# NMOS MIRROR ARRAY
# XMNP and XMNM in two fingers each, ABBA between dummies.
row nb_gate bot
group
set y 10.9
set x 3.6
set number 0
foreach unit {D NP NM NM NP D} {
    switch $unit {
        D { dummy XND[incr number] $nfet 3 3 $x $y up VSS }
        NP { mos XMNP[incr number] $nfet 3 3 $x $y up {VSS diode comp} }
        NM { mos XMNM[incr number] $nfet 3 3 $x $y up {VSS diode base} }
    }
    set x [expr {$x + 4.0}]
}
ring p VSS down

# NMOS CASCODES AND SECOND STAGE
group
dummy XCD1 $nfet 4 1 28.15 $y up VSS
mos XMCP $nfet 4 1 30.25 $y up {comp IBA first}
mos XMCM $nfet 4 1 32.35 $y up {base IBA diode}
dummy XCD2 $nfet 4 1 34.45 $y up VSS
mos XM2 $nfet 10 1 36.75 $y up {stage first VCN}
ring p VSS down

# NMOS SWITCHES
group
mos XMEN $lvt 4 0.15 39.95 $y up {ibalow EN nbias}
mos XMS2 $nfet 4 0.15 41.25 $y up {VSS PREB stage}
mos XMSN $nfet 2 0.15 42.55 $y up {VCP PRE VCN}
mos XMSY $nfet 1 0.15 43.85 $y up {diode PRE first}
mos XMSR $nfet 6 0.15 45.15 $y up {VSS PRE sink}
mos XMSC $nfet 2 0.15 46.45 $y up {hold PRE zero}
mos XMSB $nfet 2 0.15 47.75 $y up {hold PRE balance}
ring p VSS down

# COMPENSATION
# Cc is four 26.15 um units. Their top plates meet on a metal4 strap below the array, which
# also carries Cf and drops to the VCN column. Metal3 joins the two columns of bottom plates.
# The offsets of the tabs are those of the generator's 2 x 2 array.
set left 50.0
set bottom 70.5
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCC w 26.15 l 26.15 nx 2 ny 2
corner XCC $left $bottom
set middle [expr {$left + 28.61}]
rect metal3 [expr {$middle - 0.6}] [expr {$bottom + 0.6}] [expr {$middle + 0.6}] [expr {$bottom + 54.9}]
foreach tab {-15.595 13.615} {
    rect metal4 [expr {$middle + $tab}] [expr {$bottom - 1.0}] [expr {$middle + $tab + 0.52}] [expr {$bottom + 0.1}]
}
rect metal4 47.6 [expr {$bottom - 1.35}] [expr {$middle + 14.135}] [expr {$bottom - 0.35}]
set strap [expr {$bottom - 0.85}]
rect via3 47.84 [expr {$strap - 0.16}] 48.16 [expr {$strap + 0.16}]
rect metal3 47.81 [expr {$strap - 0.22}] 48.19 [expr {$strap + 0.22}]

set cf_x 54.355
set cf_y [expr {$bottom - 1.35 - 0.35 - 2.565}]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCF w 4.85 l 4.85
corner XCF [expr {$cf_x - 3.355}] [expr {$cf_y - 2.625}]
rect metal4 [expr {$cf_x - 2.3}] [expr {$cf_y + 1.8}] [expr {$cf_x + 0.7}] [expr {$bottom - 0.85}]

# Rz stands below Cf and Cc, its contacts up in the bus under the resistor row.
row r_down r_down
res XRZ 27.03 8 70.5 58.4 up {comp zero}

# MIRROR BALANCE
# XRB has the fingers of XRZ and lies under XCB, whose bottom plates are the balance net. The top
# plates reach the nbias track on metal4 from the lower tab, and the track runs on to them.
set cb_left 82.5
set cb_bottom 11.0
row bot bot
res XRB 27.03 8 84.0 11.5 down {base balance}
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCB w 22.3 l 22.3 nx 1 ny 2
corner XCB $cb_left $cb_bottom
set tab [expr {$cb_left + 22.3 / 2 + 0.2}]
set level $track(bot,nbias)
rect metal2 40.0 [expr {$level - 0.15}] [expr {$tab + 0.3}] [expr {$level + 0.15}]
rect via2 [expr {$tab - 0.14}] [expr {$level - 0.14}] [expr {$tab + 0.14}] [expr {$level + 0.14}]
rect metal3 [expr {$tab - 0.3}] [expr {$level - 0.3}] [expr {$tab + 0.3}] [expr {$level + 1.2}]
rect via3 [expr {$tab - 0.16}] [expr {$level + 0.64}] [expr {$tab + 0.16}] [expr {$level + 0.96}]
rect metal4 [expr {$tab - 0.26}] [expr {$level + 0.5}] [expr {$tab + 0.26}] [expr {$cb_bottom + 0.5}]

# COLUMNS
column VSS 0.5 0.3
column VDD 1.3 128.2
column srcp 3.2
column srcm 4.5
column tail 7.2
column IBA 12.0 0
column ibalow 13.0
column INP 15.0 0
column INM 16.0 0
column sdiode 16.0
column sfoldp 19.6
column sfoldm 23.2
column nbias 33.0
column sload 26.8
column foldp 31.0
column foldm 31.8
column vbp 36.0
column supply 37.0
column EN 39.2 0
column sink 46.2
column hold 47.0
column VCN 48.0 0
column comp 51.6 [expr {$cf_y - 2.0}]
column first 53.5
column diode 54.3
column VCP 55.1 0
column PRE 55.9 0
column PREB 56.7 0
column zero 80.5 [expr {$bottom + 1.0}]
column balance 100.0 [expr {$cb_bottom + 1.0}]
wire

# SUPPLIES AND PINS
set width 107.72
set height 128.5
rect metal2 0 0 $width 2.0
rect metal2 0 126.5 $width $height
foreach y {0.5 1.5} { rect via2 0.36 [expr {$y - 0.14}] 0.64 [expr {$y + 0.14}] }
foreach y {127.0 128.0} { rect via2 1.16 [expr {$y - 0.14}] 1.44 [expr {$y + 0.14}] }

set order 0
foreach net {VDD VSS EN PRE PREB IBA VCP INP INM VCN} {
    incr order
    if {$net eq "VDD"} {
        box 0um 126.5um 2um [um $height]
        label $net FreeSans 0.5 0 0 0 c metal2
    } elseif {$net eq "VSS"} {
        box 0um 0um 2um 2um
        label $net FreeSans 0.5 0 0 0 c metal2
    } else {
        set x $column($net)
        box [um [expr {$x - 0.17}]] 0um [um [expr {$x + 0.17}]] 0.5um
        label $net FreeSans 0.3 0 0 0 c metal3
    }
    port make $order
}

# OUTPUT
save modrin_amp
writeall force
gds write modrin_amp.gds
quit -noprompt
