# SIZES
# Unit fingers in um. A device of nf fingers is drawn as nf one-finger units, which netgen merges.
set psrc {w 17 l 4.25 nf 40}          ;# P source XMPS, pump and replica each
set pcas {w 16 l 1 nf 10}          ;# P cascode XMPC
set nfix {w 3.4 l 4.25 nf 35}         ;# N source fixed part XMNF
set nctl {w 2.4 l 3 nf 10}         ;# N source control part XMNV
set ncas {w 4 l 0.5 nf 10}         ;# N cascode XMNC
set rctl {w 1 l 17.75}             ;# control resistor XRV
set switch_p {w 16 l 0.35}         ;# P steering switches and the replica's on copy
set switch_n {w 8 l 0.35}          ;# N steering switches and the replica's on copy
set preset_n {w 6 l 0.15}          ;# XMTN
set preset_p {w 12 l 0.35}         ;# XMTP
set drive_l 0.15
set drive_long(DN,7,p) 0.18        ;# XMD7P, off with EN low, at 0.15 um it leaked 0.36 uA at ff_hot
set drive_w(UP) {8 4  4 2  4 2  0.42 0.42  0.42 0.42  4 4  4 4}   ;# P and N width of stages 1 to 7
set drive_w(DN) {8 4  4 2  4 2  0.42 0.42  0.42 0.42  4.5 2  9.8 1.5}
set cap {w 35 count 6 columns 1}   ;# replica capacitor Cr, MIM units
set psrc_rows 4
set pcas_rows 1
set nsrc_rows 5
set ncas_rows 1

# SETUP
file mkdir build/layout
cd build/layout
file delete -force modrin_core.mag modrin_core.gds
drc off
snap internal
load modrin_core -silent

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set ports {VDD VSS UP DN OUT REP PRE PREB VBP VBPC VBN VBNC VCN}
# P side columns at the left, then the supplies with UP and DN kept apart by VSS, and a VSS
# shield before the N side bias. The VBN column has only the shield and VCN next to it.
set spine {VBP VBPC PREB VDD UP VSS DN shield VBN VCN VBNC PRE OUT REP}
set twins {{gpo gpr} {gno gnr} {OUT REP} {psp rsp} {psn rsn}}
set step 0.6                       ;# track pitch
set x0 19.5                        ;# left edge of the devices
set y 0.0                          ;# stacking height, bottom up

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc lowest {values} { tcl::mathfunc::min {*}$values }
proc highest {values} { tcl::mathfunc::max {*}$values }
proc size {spec key} { dict get $spec $key }

# Moves an instance so that its lower left corner lies at X Y
proc corner {name x y} {
    select cell $name
    lassign [select bbox] a b
    move e [expr {round($x / 0.005) - $a}]
    move n [expr {round($y / 0.005) - $b}]
    select clear
}

# BUSES
# A bus is a stack of metal2 tracks, one per net. Pins reach their track on metal1.
proc bus {name nets} {
    set ::y [expr {$::y + 0.3}]
    foreach net $nets {
        set ::track($name,$net) [expr {$::y + 0.15}]
        set ::y [expr {$::y + $::step}]
    }
    set ::y [expr {$::y + 0.1}]
}

# A pin with an empty Y has no stub, it only stretches the track to X.
proc pin {bus net x y} {
    lappend ::pins($bus,$net) [list $x $y]
}

# DEVICES
# One finger with its gate centre at X. Y is the diffusion edge that faces the source/drain
# bus, SIDE is where the gate contact goes, NETS are left diffusion, gate and right diffusion.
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
        set gate_y [expr {$y + $w + $pad}]
        set gate_bus $::above
        set strip_bus $::below
    } else {
        set y0 [expr {$y - $w - $far}]
        set y1 [expr {$y + $near}]
        set gate_y [expr {$y - $w - $pad}]
        set gate_bus $::below
        set strip_bus $::above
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
    set strip [expr {$l / 2.0 + 0.145}]
    pin $strip_bus $left [expr {$x - $strip}] $y
    pin $strip_bus $right [expr {$x + $strip}] $y
    if {$gate ne ""} {
        pin $gate_bus $gate $x $gate_y
    } else {
        # dummy: gate, source and drain joined at the gate contact
        set edge [expr {$side eq "up" ? $y + $w - 0.3 : $y - $w + 0.3}]
        set beyond [expr {$side eq "up" ? $gate_y + 0.115 : $gate_y - 0.115}]
        set strip [expr {$l / 2.0 + 0.26}]
        rect metal1 [expr {$x - $strip}] $edge [expr {$x + $strip}] $beyond
    }
    return [list $y0 $y1]
}

# A straight high-resistance poly resistor at X Y (lower left), NETS bottom and top.
proc resistor {name w l x y nets} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name w $w l $l wmin $w wmax $w guard 0
    corner $name $x $y
    select cell $name
    lassign [lmap value [select bbox] { expr {$value * 0.005} }] x1 y1 x2 y2
    select clear
    pin $::below [lindex $nets 0] [expr {$x + $w / 2.0}] [expr {$y1 + 1.08}]
    pin $::above [lindex $nets end] [expr {$x + $w / 2.0}] [expr {$y2 - 1.08}]
    return [list $y1 $y2]
}

# ROWS
# A unit is {name model w l nets}; a dummy has the single net it is tied to. P rows have their
# gates up and diffusions down, N rows the opposite. Resistor rows run bottom to top.
proc place_row {units kind} {
    set x [expr {$kind eq "r" ? $::x0 + 0.6 : $::x0}]
    set top $::y
    set previous ""
    if {$kind eq "n"} {
        set edge 0
        foreach unit $units { set edge [expr {max($edge, [lindex $unit 2] + 0.44)}] }
        set edge [expr {$::y + $edge}]
    } else {
        set edge [expr {$::y + 0.31}]
    }
    foreach unit $units {
        lassign $unit name model w l nets
        if {$previous ne "" && $previous ne $model} { set x [expr {$x + 0.5}] }
        set previous $model
        if {$kind eq "r"} {
            lassign [resistor $name $w $l $x $::y $nets] bottom upper
            set x [expr {$x + $w + 1.5}]
        } else {
            set p [string match *pfet* $model]
            set half [expr {$l / 2.0 + 0.29 + 0.18 * $p}]
            if {[llength $nets] == 1} { set nets [list $nets "" $nets] }
            lassign [mos $name $model $w $l [expr {$x + $half}] $edge [expr {$kind eq "p" ? "up" : "down"}] $nets] bottom upper
            set x [expr {$x + 2 * $half + 0.3}]
        }
        set top [expr {max($top, $upper)}]
        set ::right [expr {max($::right, $x)}]
    }
    set ::y $top
}

# Nets of a row that go below and above it
proc row_nets {units kind} {
    set lower {}
    set upper {}
    foreach unit $units {
        set nets [lindex $unit 4]
        if {[llength $nets] == 1} { set nets [list $nets "" $nets] }
        lassign $nets left gate right
        switch $kind {
            p { set down [list $left $right]; set up [list $gate] }
            n { set down [list $gate]; set up [list $left $right] }
            r { set down [list $left]; set up [list $right] }
        }
        foreach net $down { if {$net ne "" && $net ni $lower} { lappend lower $net } }
        foreach net $up { if {$net ne "" && $net ni $upper} { lappend upper $net } }
    }
    list $lower $upper
}

# GUARD RING
# Tap diffusion and local interconnect around the rows, tied at its lower left corner to the
# supply track of the bus below. Tap strips at STRIPS cross it between rows, because the
# middle of a deep array is otherwise too far from a tap (LU.2, LU.3). An n ring sits in an n-well.
proc ring {kind net bus x1 y1 x2 y2 strips} {
    set t 0.34
    set a [expr {$x1 - $t}]
    set b [expr {$y1 - $t}]
    set c [expr {$x2 + $t}]
    set d [expr {$y2 + $t}]
    set tap [expr {$kind eq "p" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "p" ? "nsubdiffcont" : "psubdiffcont"}]
    foreach layer [list $tap locali] {
        rect $layer $a $b $c $y1
        rect $layer $a $y2 $c $d
        rect $layer $a $y1 $x1 $y2
        rect $layer $x2 $y1 $c $y2
    }
    rect $contact [expr {$x1 + 0.3}] $b [expr {$x2 - 0.3}] $y1
    rect $contact [expr {$x1 + 0.3}] $y2 [expr {$x2 - 0.3}] $d
    rect $contact $a [expr {$y1 + 0.3}] $x1 [expr {$y2 - 0.3}]
    rect $contact $x2 [expr {$y1 + 0.3}] $c [expr {$y2 - 0.3}]
    foreach strip $strips {
        rect $tap $x1 $strip $x2 [expr {$strip + $t}]
        rect locali $x1 $strip $x2 [expr {$strip + $t}]
        rect $contact [expr {$x1 + 0.3}] $strip [expr {$x2 - 0.3}] [expr {$strip + $t}]
    }
    if {$kind eq "p"} {
        set ::well [list [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]]
        rect nwell {*}$::well
    }
    set x [expr {$a + $t / 2}]
    set y [expr {$b + $t / 2}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
    pin $bus $net $x $y
}

# Nets named in ORDER first and in that order, then the others as they came
proc ordered {nets order} {
    set first [lmap net $order {expr {$net in $nets ? $net : [continue]}}]
    concat $first [lmap net $nets {expr {$net in $first ? [continue] : $net}}]
}

# A block of rows in one ring: the bus below the first row and the bus above the last one lie
# outside the ring, the buses between rows inside it. FIRST, if given, orders the tracks of the
# bus below the first row from the bottom up.
proc block {tag kind rows {first {}}} {
    set supply [expr {$kind eq "p" ? "VDD" : "VSS"}]
    set count [llength $rows]
    for {set r 0} {$r < $count} {incr r} {
        lassign [row_nets [lindex $rows $r] $kind] lower($r) upper($r)
    }
    if {$supply ni $lower(0)} { set lower(0) [linsert $lower(0) 0 $supply] }
    set lower(0) [ordered $lower(0) $first]
    # resistors keep 0.48 um from tap diffusion (poly.9)
    set gap [expr {$kind eq "r" ? 1.0 : 0.4}]
    set strips {}
    bus $tag.0.lo $lower(0)
    set ring_y1 [expr {$::y + 0.3 + 0.34}]
    set ::y [expr {$ring_y1 + $gap}]
    set ::right $::x0
    for {set r 0} {$r < $count} {incr r} {
        if {$r > 0} { bus $tag.$r.lo $lower($r) }
        set ::below $tag.$r.lo
        set ::above $tag.$r.hi
        place_row [lindex $rows $r] $kind
        if {$r < $count - 1} {
            bus $tag.$r.hi $upper($r)
            lappend strips [expr {$::y + 0.3}]
            set ::y [expr {$::y + 0.3 + 0.34 + 0.3}]
        }
    }
    set ::y [expr {$::y + $gap}]
    ring $kind $supply $tag.0.lo [expr {$::x0 - $gap}] $ring_y1 [expr {$::right - 0.3 + $gap}] $::y $strips
    if {$kind eq "p"} { set ::wells($tag) $::well }
    set ::width [expr {max($::width, $::right + 1.0)}]
    set ::y [expr {$::y + 0.34 + 0.3}]
    bus $tag.[expr {$count - 1}].hi $upper([expr {$count - 1}])
}

# COMMON CENTROID
# Cells are taken in point-symmetric pairs from the centre outwards. Letters of odd count share
# the innermost pairs, the other pairs go to the letter with the largest share left, and a
# dummy fills what remains. A tie goes to the letter placed last in one or two rows, which
# gives ABBA runs, and to another letter in taller arrays. Every row gets a dummy at each end.
proc centroid {rows cols counts} {
    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set mirror [list [expr {$rows - 1 - $r}] [expr {$cols - 1 - $c}]]
            if {[list $r $c] ne $mirror && $r * $cols + $c > [lindex $mirror 0] * $cols + [lindex $mirror 1]} continue
            set dr [expr {$r - ($rows - 1) / 2.0}]
            set dc [expr {$c - ($cols - 1) / 2.0}]
            lappend pairs [list [expr {$dr * $dr * 4 + $dc * $dc}] [list $r $c] $mirror]
        }
    }
    set pairs [lsort -real -index 0 [lsort -index 1 $pairs]]
    set odd {}
    set last ""
    set repeat [expr {$rows <= 2}]
    foreach {letter count} $counts {
        set left($letter) [expr {$count / 2}]
        set total($letter) [expr {max(1, $count / 2)}]
        if {$count % 2} { lappend odd $letter }
    }
    foreach pair $pairs {
        lassign $pair distance here there
        if {$here eq $there && [llength $odd]} {
            set grid($here) [lindex $odd 0]
            set odd [lrange $odd 1 end]
        } elseif {[llength $odd] >= 2} {
            set grid($here) [lindex $odd 0]
            set grid($there) [lindex $odd 1]
            set odd [lrange $odd 2 end]
        } else {
            set best ""
            foreach {letter count} $counts {
                if {$left($letter) == 0} continue
                if {$best eq ""} { set best $letter; continue }
                set share [expr {$left($letter) * $total($best) - $left($best) * $total($letter)}]
                if {$share > 0 || ($share == 0 && ($letter eq $last) == $repeat)} { set best $letter }
            }
            if {$best eq ""} { set best D } else { incr left($best) -1 }
            set last $best
            set grid($here) $best
            set grid($there) $best
        }
    }
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        set line D
        for {set c 0} {$c < $cols} {incr c} { append line $grid([list $r $c]) }
        lappend out ${line}D
    }
    return $out
}

# Rows of units from a centroid pattern; units right of the centre are mirrored
proc array_rows {tag rows letters dummy} {
    set counts {}
    foreach {letter spec} $letters { lappend counts $letter [lindex $spec 4] }
    set total [expr [join [dict values $counts] +]]
    set cols [expr {($total + $rows - 1) / $rows}]
    set result {}
    set index 0
    foreach line [centroid $rows $cols $counts] {
        set units {}
        set length [string length $line]
        set column 0
        foreach letter [split $line ""] {
            set name X$tag[incr index]
            if {$letter eq "D"} {
                lassign [lindex $letters 1] model w l
                lappend units [list $name $model $w $l $dummy]
            } else {
                lassign [dict get $letters $letter] model w l nets
                if {2 * $column >= $length} { set nets [lreverse $nets] }
                lappend units [list $name $model $w $l $nets]
            }
            incr column
        }
        lappend result $units
    }
    return $result
}

proc unit {spec} { list [size $spec w] [size $spec l] }

# PORT BUS
set width 0.0
set y 5.0
# N side tracks at the bottom, so that the P side columns start above them
set port_order {VCN VBN VBNC PRE PREB VBPC VBP OUT REP}
bus ports $port_order
foreach net $port_order { pin ports $net 0 "" }
# Cr gets a REP track of its own. A REP track on the port bus would pull the matched OUT track
# out to the capacitor with it.
bus cap {REP}
set floor $y
set y [expr {$y + 1.0}]

# CONTROL RESISTORS
set w [size $rctl w]
set l [size $rctl l]
block res r [list [list [list XRVP res $w $l {VSS "" pnv}] [list XRVR res $w $l {VSS "" rnv}]]]

# N SOURCE ARRAY
# Pump fixed part F, replica fixed part G, pump control part V, replica control part W.
lassign [unit $nfix] w l
lassign [unit $nctl] wc lc
set letters [list \
    F [list $nfet $w $l {VSS VBN pnd} [size $nfix nf]] \
    G [list $nfet $w $l {VSS VBN rnd} [size $nfix nf]] \
    V [list $nfet $wc $lc {pnv VCN pnd} [size $nctl nf]] \
    W [list $nfet $wc $lc {rnv VCN rnd} [size $nctl nf]]]
block nsrc n [array_rows NS $nsrc_rows $letters VSS]

# N CASCODE ARRAY
lassign [unit $ncas] w l
set letters [list \
    A [list $nfet $w $l {pnd VBNC psn} [size $ncas nf]] \
    B [list $nfet $w $l {rnd VBNC rsn} [size $ncas nf]]]
block ncas n [array_rows NC $ncas_rows $letters VSS]

# DRIVE CHAINS
# Each chain is one strip of columns: an N row, a 1.3 um channel, a P row with the chain's tracks
# over it, and tap strips above and below. A column's P and N gates share one poly line,
# contacted in the channel and tied on li to a stub in the slot beside the column. Sources run
# straight to the tap strips and the supply tracks outside them, so that no inner net leaves the
# strip. The always-on gate keeps its P and N gates apart, each with a contact and a slot of its
# own. The column and track orders were picked from extractions of a few arrangements, and keep
# u2 and u3 (d2 and d3) within 0.4 fF of each other.
set stages {
    1 {VDD in n1} {VSS in n1}
    2 {VDD n1 n2} {VSS n1 n2}
    3 {n1 VSS n3} {n1 VDD n3}
    4 {VDD n2 n3} {VSS n2 n3}
    5 {VDD n3 n2} {VSS n3 n2}
    6 {VDD n2 o6} {VSS n2 o6}
    7 {VDD n3 o7} {VSS n3 o7}
}
# stage, gates shared (pn) or apart (tg), mirrored, slot side
set plan {{1 pn 0 -1} {6 pn 0 -1} {2 pn 0 -1} {4 pn 0 -1} {5 pn 1 -1} {3 tg 1 0} {7 pn 1 1}}
set tracks {n3 n2 n1 o6 o7 in}     ;# tracks over the P row, bottom up
set rename(UP) {in UP n1 u1 n2 u2 n3 u3 o6 gpo o7 gpr}
set rename(DN) {in DN n1 d1 n2 d2 n3 d3 o6 gnr o7 gno}
set pitch 1.5                      ;# column pitch, a gate stub fits between two columns

# One finger without gate contacts. EDGE is the diffusion edge that faces the channel, SIDE is
# where the channel lies.
proc finger {name model w l x edge side} {
    set p [string match *pfet* $model]
    set half [expr {$l / 2.0 + 0.29 + 0.18 * $p}]
    set end [expr {$p ? 0.31 : 0.13}]
    set y0 [expr {$side eq "up" ? $edge - $w - $end : $edge - $end}]
    set wanted [list [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {$y0 + $w + 2 * $end}]]
    box [um [lindex $wanted 0]] [um $y0] [um [lindex $wanted 0]] [um $y0]
    magic::gencell sky130::$model $name w $w l $l nf 1 guard 0 topc 0 botc 0
    select cell $name
    set drawn [lmap value [select bbox] { expr {$value * 0.005} }]
    foreach a $drawn b $wanted {
        if {abs($a - $b) > 0.003} { error "$name is drawn at $drawn, not $wanted" }
    }
    select clear
}

# Poly contact at X Y, joined on li to a metal1 pad at SLOT
proc gate_tap {x y slot} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {min($x - 0.165, $slot - 0.085)}] [expr {$y - 0.085}] [expr {max($x + 0.165, $slot + 0.085)}] [expr {$y + 0.085}]
    rect viali [expr {$slot - 0.085}] [expr {$y - 0.085}] [expr {$slot + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$slot - 0.13}] [expr {$y - 0.16}] [expr {$slot + 0.13}] [expr {$y + 0.16}]
}

# Tap strip from X1 to X2 with its lower edge at Y, tied to the metal1 stubs that cross it at XS
proc tap_strip {kind x1 x2 y xs} {
    set tap [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    rect $tap $x1 $y $x2 [expr {$y + 0.34}]
    rect locali $x1 $y $x2 [expr {$y + 0.34}]
    rect $contact [expr {$x1 + 0.3}] $y [expr {$x2 - 0.3}] [expr {$y + 0.34}]
    set yc [expr {$y + 0.17}]
    foreach x $xs {
        rect viali [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    }
}

# Drawn length of one drive finger
proc drive_length {input stage row} {
    if {[info exists ::drive_long($input,$stage,$row)]} { return $::drive_long($input,$stage,$row) }
    return $::drive_l
}

proc drive {input} {
    global stages plan tracks rename drive_w drive_l pitch pfet nfet x0
    set tag drive.$input
    set letter [string index $input 0]
    set first [expr {$x0 + 1.2}]
    set last [expr {$first + ([llength $plan] - 1) * $pitch}]

    # widths
    set columns {}
    set nmax 0.0
    set pmax 0.0
    foreach column $plan {
        lassign $column stage kind flip side
        set index [expr {2 * ($stage - 1)}]
        set wp [lindex $drive_w($input) $index]
        set wn [lindex $drive_w($input) [expr {$index + 1}]]
        set pmax [expr {max($pmax, $wp)}]
        set nmax [expr {max($nmax, $wn)}]
        lappend columns [list $stage $kind $flip $side $wp $wn]
    }

    # heights
    bus $tag.lo {VSS}
    set strip_low [expr {$::y + 0.3}]
    set ntop [expr {$strip_low + 0.34 + 0.4 + 0.13 + $nmax}]
    set pbottom [expr {$ntop + 1.3}]
    set ::y $pbottom
    bus $tag [string map $rename($input) $tracks]
    set strip_high [expr {max($::y, $pbottom + $pmax + 0.31) + 0.4}]
    set ::y [expr {$strip_high + 0.34}]
    bus $tag.hi {VDD}

    # columns
    set k 0
    foreach column $columns {
        lassign $column stage kind flip side wp wn
        set x [expr {$first + $k * $pitch}]
        foreach {number pnets nnets} $stages { if {$number == $stage} break }
        set gates {}
        foreach row {p n} w [list $wp $wn] nets [list $pnets $nnets] {
            set nets [string map $rename($input) $nets]
            if {$flip} { set nets [lreverse $nets] }
            lassign $nets left gate right
            dict set gates $row $gate
            set l [drive_length $input $stage $row]
            set strip [expr {$l / 2.0 + 0.145}]
            if {$row eq "p"} {
                finger XM$letter${stage}P$k $pfet $w $l $x $pbottom down
                set edge $pbottom
            } else {
                finger XM$letter${stage}N$k $nfet $w $l $x $ntop up
                set edge $ntop
            }
            foreach net [list $left $right] sign {-1 1} {
                set at [expr {$x + $sign * $strip}]
                switch $net {
                    VDD { pin $tag.hi VDD $at $edge; lappend ties(n) $at }
                    VSS { pin $tag.lo VSS $at $edge; lappend ties(p) $at }
                    default { pin $tag $net $at $edge }
                }
            }
        }
        # gate contacts
        # Gates apart get the N contact low and the P contact high. The P contact stands 0.4 um
        # off the P diffusion, which licon.9 wants at least 0.32 um from its centre.
        if {$kind eq "tg"} {
            set taps [list n [expr {$ntop + 0.3}] -1 p [expr {$pbottom - 0.4}] 1]
            rect poly [expr {$x - 0.075}] $ntop [expr {$x + 0.075}] [expr {$ntop + 0.3}]
            rect poly [expr {$x - 0.075}] [expr {$pbottom - 0.4}] [expr {$x + 0.075}] $pbottom
        } else {
            set taps [list n [expr {($ntop + $pbottom) / 2.0}] $side]
            rect poly [expr {$x - 0.075}] $ntop [expr {$x + 0.075}] $pbottom
        }
        foreach {row y sign} $taps {
            set slot [expr {$x + $sign * $pitch / 2.0}]
            gate_tap $x $y $slot
            set gate [dict get $gates $row]
            switch $gate {
                VDD { pin $tag.hi VDD $slot $y; lappend ties(n) $slot }
                VSS { pin $tag.lo VSS $slot $y; lappend ties(p) $slot }
                default { pin $tag $gate $slot $y }
            }
        }
        incr k
    }

    # taps and n-well
    set left [expr {$first - $pitch / 2.0 - 0.5}]
    set right [expr {$last + $pitch / 2.0 + 0.5}]
    tap_strip p $left $right $strip_low $ties(p)
    tap_strip n $left $right $strip_high $ties(n)
    rect nwell [expr {$left - 0.25}] [expr {$pbottom - 0.31}] [expr {$right + 0.25}] [expr {$strip_high + 0.34 + 0.25}]
    set ::width [expr {max($::width, $right + 1.0)}]
}

# SWITCHES AND DRIVE
# The DN chain sits right below the N switch pairs and the UP chain right above the P pairs. The
# replica's on copy stands between the two switches of its pair, the preset gate at the left.
drive DN

lassign [unit $switch_n] w l
set nrow [list \
    [list XMTN $nlvt [size $preset_n w] [size $preset_n l] {OUT PRE REP}] \
    [list XMNO $nfet $w $l {OUT gno psn}] \
    [list XRNR $nfet $w $l {rsn VDD REP}] \
    [list XMNR $nfet $w $l {psn gnr REP}]]
block nsw n [list $nrow]

lassign [unit $switch_p] w l
set prow [list \
    [list XMTP $plvt [size $preset_p w] [size $preset_p l] {OUT PREB REP}] \
    [list XMPO $plvt $w $l {OUT gpo psp}] \
    [list XRPR $plvt $w $l {rsp VSS REP}] \
    [list XMPR $plvt $w $l {psp gpr REP}]]
block psw p [list $prow]

drive UP

# P CASCODE ARRAY
lassign [unit $pcas] w l
set letters [list \
    A [list $plvt $w $l {ppd VBPC psp} [size $pcas nf]] \
    B [list $plvt $w $l {rpd VBPC rsp} [size $pcas nf]]]
# Switch sources at the bottom, VDD next to the ring
block pcas p [array_rows PC $pcas_rows $letters VDD] {rsp psp ppd rpd VDD}

# P SOURCE ARRAY
lassign [unit $psrc] w l
set letters [list \
    A [list $plvt $w $l {VDD VBP ppd} [size $psrc nf]] \
    B [list $plvt $w $l {VDD VBP rpd} [size $psrc nf]]]
block psrc p [array_rows PS $psrc_rows $letters VDD]

# VDD track over the top VBP track, which otherwise faces the substrate along its upper edge
bus cover {VDD}
pin cover VDD [highest [lmap place $pins(psrc.1.hi,VBP) { lindex $place 0 }]] ""

# One n-well from the P cascode ring up past the top VBP track and out to the left edge. The
# VBPC, VDD, ppd, rpd and VBP tracks between and above the rings then lie over VDD, not over
# the substrate.
rect nwell 0 [lindex $wells(pcas) 3] [expr {max([lindex $wells(pcas) 2], [lindex $wells(psrc) 2])}] [expr {$y + 3.0}]

# REPLICA CAPACITOR
# One column of units right of the arrays, from the cap bus up. Top plates meet on a metal4 strap
# below the column that drops to REP, and one metal3 sheet joins the bottom plates to the VSS strap.
set strap [expr {$floor + 0.5}]
set cap_x [expr {$width + 1.0}]
set cap_y [expr {$floor + 3.0}]
set w [size $cap w]
set columns [size $cap columns]
set rows [expr {([size $cap count] + $columns - 1) / $columns}]
box [um $cap_x] [um $cap_y] [um $cap_x] [um $cap_y]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCR w $w l $w wmax $w lmax $w nx $columns ny $rows
set celldef [instance list celldef XCR]
if {![file exists $celldef.mag]} { writeall force $celldef }
corner XCR $cap_x $cap_y
select cell XCR
lassign [lmap value [select bbox] { expr {$value * 0.005} }] cap_left cap_bottom cap_right cap_top
select clear
set fp [open $celldef.mag]
set layer ""
set found {}
foreach line [split [read $fp] "\n"] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[lindex $line 0] eq "rect" && $layer ne "checkpaint"} {
        lappend found [list $layer {*}[lmap value [lrange $line 1 4] { expr {$value * 0.005} }]]
    }
}
close $fp
set dx [expr {$cap_left - [lowest [lmap item $found { lindex $item 1 }]]}]
set dy [expr {$cap_bottom - [lowest [lmap item $found { lindex $item 2 }]]}]
set plates {}
set sheet {1e9 1e9 -1e9 -1e9}
foreach item $found {
    lassign $item layer a b c d
    if {$layer eq "mimcapcontact"} {
        set xc [format %.3f [expr {($a + $c) / 2.0 + $dx}]]
        if {$xc ni $plates} { lappend plates $xc }
    }
    if {$layer eq "metal3"} {
        lassign $sheet p q r s
        set sheet [list [expr {min($p, $a + $dx)}] [expr {min($q, $b + $dy)}] [expr {max($r, $c + $dx)}] [expr {max($s, $d + $dy)}]]
    }
}
set plates [lsort -real $plates]
rect metal3 {*}$sheet
set sheet_bottom [lindex $sheet 1]
foreach xc $plates {
    rect metal4 [expr {$xc - 0.26}] $strap [expr {$xc + 0.26}] [expr {$sheet_bottom + 0.2}]
}
rect metal4 [expr {[lindex $plates 0] - 0.26}] $strap [expr {[lindex $plates end] + 0.26}] [expr {$strap + 1.0}]
set xc [lindex $plates 0]
rect via3 [expr {$xc - 0.16}] [expr {$strap + 0.34}] [expr {$xc + 0.16}] [expr {$strap + 0.66}]
rect metal3 [expr {$xc - 0.22}] [expr {$track(cap,REP) - 0.2}] [expr {$xc + 0.22}] [expr {$strap + 0.72}]
rect via2 [expr {$xc - 0.14}] [expr {$track(cap,REP) - 0.14}] [expr {$xc + 0.14}] [expr {$track(cap,REP) + 0.14}]
pin cap REP $xc ""
set xv [expr {[lindex $sheet 0] + 1.0}]
rect metal3 [expr {$xv - 0.5}] 0.2 [expr {$xv + 0.5}] [expr {$sheet_bottom + 0.1}]
foreach y {0.5 1.0 1.5} {
    rect via2 [expr {$xv - 0.14}] [expr {$y - 0.14}] [expr {$xv + 0.14}] [expr {$y + 0.14}]
}
set width [expr {$cap_right + 1.0}]

# WIRES
# Each net on more than one bus gets a metal3 column: ports on the spine at the left edge,
# inner nets over their pins, moved right until clear of other columns.
# The first column stands 2 um in from the edge, over the VDD sheet drawn below the P side columns.
set x 2.0
foreach net $spine {
    set half [expr {$net in {VDD VSS} ? 0.8 : 0.17}]
    set column($net) [expr {$x + $half}]
    set column_half($net) $half
    set x [expr {$x + 2 * $half + 0.6}]
}
if {$x > $x0 - 1.5} { error "spine reaches the devices" }

foreach key [lsort [array names pins]] {
    lassign [split $key ,] name net
    lappend buses($net) $name
    foreach place $pins($key) { lappend spots($net) [lindex $place 0] }
}
set spans {}
foreach net $spine {
    if {$net eq "shield"} continue
    set ys [lmap name $buses($net) { set track($name,$net) }]
    lappend spans [list $net $column($net) [lowest $ys] [highest $ys]]
}
foreach net [lsort [array names buses]] {
    if {$net in $spine || [llength $buses($net)] < 2} continue
    set ys [lmap name $buses($net) { set track($name,$net) }]
    set x [expr {round([tcl::mathop::+ {*}$spots($net)] / [llength $spots($net)] / 0.05) * 0.05}]
    set clear 0
    while {!$clear} {
        set clear 1
        foreach span $spans {
            lassign $span other at low high
            if {abs($x - $at) < 0.8 && [lowest $ys] < $high + 0.7 && $low < [highest $ys] + 0.7} {
                set clear 0
                set x [expr {$x + 0.8}]
                break
            }
        }
    }
    set column($net) $x
    set column_half($net) 0.17
    lappend spans [list $net $x [lowest $ys] [highest $ys]]
}

foreach key [lsort [array names pins]] {
    lassign [split $key ,] name net
    set y $track($name,$net)
    set xs {}
    foreach place $pins($key) {
        lassign $place x from
        if {$from ne ""} {
            set beyond [expr {$y < $from ? $y - 0.2 : $y + 0.2}]
            rect metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $beyond
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        lappend xs $x
    }
    if {[info exists column($net)]} {
        lappend xs $column($net)
        lappend stops($net) $y
    }
    set reach($key) [list [lowest $xs] [highest $xs]]
}
# VDD sheet on metal1 under the P side columns, so that they face VDD and not the substrate.
# It starts between the PRE and PREB port tracks and reaches under the VDD column, where the
# VDD tracks above it are carried on to it.
set sheet_bottom [expr {$track(ports,PREB) - 0.3}]
set sheet_top [expr {[highest $stops(VBP)] + 0.2}]
set sheet_right [expr {$column(VDD) - 0.15}]
rect metal1 0 $sheet_bottom $sheet_right $sheet_top
set shield_x [expr {$column(VBP) - 0.94}]   ;# VDD shield column left of VBP
rect metal3 [expr {$shield_x - 0.17}] $sheet_bottom [expr {$shield_x + 0.17}] $sheet_top
foreach key [array names reach *,VDD] {
    set y $track([lindex [split $key ,] 0],VDD)
    if {$y < $sheet_bottom + 0.3 || $y > $sheet_top - 0.3} continue
    set x [expr {$sheet_right - 0.3}]
    lset reach($key) 0 [expr {min([lindex $reach($key) 0], $shield_x)}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$shield_x - 0.14}] [expr {$y - 0.14}] [expr {$shield_x + 0.14}] [expr {$y + 0.14}]
}

foreach pair $twins {
    lassign $pair one other
    foreach key [array names reach *,$one] {
        set name [lindex [split $key ,] 0]
        if {![info exists reach($name,$other)]} continue
        set low [lowest [concat $reach($key) $reach($name,$other)]]
        set high [highest [concat $reach($key) $reach($name,$other)]]
        set reach($key) [list $low $high]
        set reach($name,$other) [list $low $high]
    }
}
foreach key [lsort [array names reach]] {
    lassign [split $key ,] name net
    set y $track($name,$net)
    lassign $reach($key) low high
    rect metal2 [expr {max(0, $low - 0.2)}] [expr {$y - 0.15}] [expr {$high + 0.2}] [expr {$y + 0.15}]
}
foreach net [lsort [array names stops]] {
    set x $column($net)
    set half $column_half($net)
    set ys $stops($net)
    if {$net in {UP DN VSS VDD}} { lappend ys 0.2 }
    rect metal3 [expr {$x - $half}] [expr {[lowest $ys] - 0.2}] [expr {$x + $half}] [expr {[highest $ys] + 0.2}]
    foreach y $stops($net) {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# VSS shield from the VSS strap to the top of the columns it guards, tied to every VSS track
# that crosses it
set guarded [lrange $spine [expr {[lsearch $spine shield] + 1}] end]
set top [highest [concat {*}[lmap net $guarded { set stops($net) }]]]
set x $column(shield)
rect metal3 [expr {$x - 0.17}] 0.2 [expr {$x + 0.17}] [expr {$top + 0.2}]
set ties {0.5 1.0 1.5}
foreach key [array names reach *,VSS] {
    lassign $reach($key) low high
    set y $track([lindex [split $key ,] 0],VSS)
    if {$low < $x && $x < $high && $y < $top} { lappend ties $y }
}
foreach y $ties {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# SUPPLY STRAPS AND PINS
rect metal2 0 0 $width 2.0
rect metal2 0 2.6 $width 4.6
foreach {net y} {VSS 1.0 VDD 3.6} {
    foreach dy {-0.5 0 0.5} {
        set x $column($net)
        rect via2 [expr {$x - 0.14}] [expr {$y + $dy - 0.14}] [expr {$x + 0.14}] [expr {$y + $dy + 0.14}]
    }
}
set order 0
foreach net $ports {
    incr order
    switch $net {
        VSS { box 0um 0um 0.6um 2um; label $net FreeSans 0.4 0 0 0 c metal2 }
        VDD { box 0um 2.6um 0.6um 4.6um; label $net FreeSans 0.4 0 0 0 c metal2 }
        UP - DN {
            set x $column($net)
            box [um [expr {$x - 0.17}]] 0um [um [expr {$x + 0.17}]] 0.5um
            label $net FreeSans 0.3 0 0 0 c metal3
        }
        default {
            set y $track(ports,$net)
            box 0um [um [expr {$y - 0.15}]] 0.6um [um [expr {$y + 0.15}]]
            label $net FreeSans 0.3 0 0 0 c metal2
        }
    }
    port make $order
}

# OUTPUT
foreach name [cellname list children modrin_core] {
    if {![file exists $name.mag]} { writeall force $name }
}
select top cell
lassign [lmap value [box values] { expr {$value * 0.005} }] left bottom right top
puts "modrin_core: [format %.2f [expr {$right - $left}]] x [format %.2f [expr {$top - $bottom}]] um"
save modrin_core
gds write modrin_core.gds
quit -noprompt
