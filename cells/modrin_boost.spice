.subckt modrin_boost VDD VSS EN RANGE0 RANGE1 UP DN OUT REP VBP VBPC VBN VBNC

* RANGE CONTROL
Xctl0 VDD VSS EN RANGE0 act0 actb0 ramp0 rampb0 steer0 open0 nopen0 modrin_boost_control
Xctl1 VDD VSS EN RANGE1 act1 actb1 ramp1 rampb1 steer1 open1 nopen1 modrin_boost_control

* UNITS
* One unit on RANGE0 and two on RANGE1, each a copy of the pump's main unit at 100 uA.
Xunit0 VDD VSS UP DN OUT REP VBP VBPC VBN VBNC act0 actb0 ramp0 rampb0 steer0 open0 nopen0 modrin_boost_unit
Xunit1 VDD VSS UP DN OUT REP VBP VBPC VBN VBNC act1 actb1 ramp1 rampb1 steer1 open1 nopen1 modrin_boost_unit
Xunit2 VDD VSS UP DN OUT REP VBP VBPC VBN VBNC act1 actb1 ramp1 rampb1 steer1 open1 nopen1 modrin_boost_unit

.ends modrin_boost


* A range bit's sequence. ACT (EN and the bit) releases the unit's source gates and turns on their
* feeds at once. LATE follows ACT by about 1 us on both edges. The steering follows UP and DN
* only while both are high (STEER). Otherwise every switch is open and the switch nodes sit on
* the rails (OPEN), so that an idle unit couples no supply ripple into REP and leaks nothing into
* OUT, and a unit whose gates move dumps its current there.
.subckt modrin_boost_control VDD VSS EN RANGE ACT ACTB RAMP RAMPB STEER OPEN NOPEN

* ENABLE AND BIT
XMA1P ACTB EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
XMA1Q ACTB RANGE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
XMA1N ACTB EN xa VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
XMA1M xa RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
XMA2P ACT ACTB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives three units' clamps and feed switches
XMA2N ACT ACTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives three units' clamps and feed switches

* FEED RAMPS
* The feeds' switches follow ACT over about 0.2 us. A feed that closes at once lifts VBN by 38 mV
* for 0.1 us at tt, as its device leaves triode and hands back channel charge.
XRR1 ACT RAMP VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=90  $ 100 kOhm
XCR1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF
XRR2 ACTB RAMPB VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=90  $ 100 kOhm
XCR2 RAMPB VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF

* DELAY
* The 4 pF node follows ACTB through 290 kOhm, 0.8 us to mid-rail, longer than the unit's source
* gates take to settle from the rails at ss_cold.
XRT ACTB rc VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=260  $ 290 kOhm
XCT1 rc VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF
XCT2 rc VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF
XML1P late rc VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, limits crossover current on the slow ramp
XML1N late rc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long, limits crossover current on the slow ramp
XML2P lateb late VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
XML2N lateb late VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter

* STEER, NOR OF ACTB AND LATEB DELAYED
* STEER follows the release of the switches by a few ns, so that the switch nodes come up from the
* rails into REP, never into OUT in the middle of a pulse.
XMY1P ly lateb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow
XMY1N ly lateb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow
XMY2P lateb2 ly VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow
XMY2N lateb2 ly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow
XMS1P sx ACTB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair, drives six input gates
XMS1Q STEER lateb2 sx VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair, drives six input gates
XMS1N STEER ACTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives six input gates
XMS1M STEER lateb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives six input gates

* OPEN, NAND OF ACT AND LATE
XMO1P OPEN ACT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
XMO1Q OPEN late VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
XMO1N OPEN ACT xo VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
XMO1M xo late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
XMO2P NOPEN OPEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives three units' NAND inputs and dumps
XMO2N NOPEN OPEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives three units' NAND inputs and dumps

.ends modrin_boost_control


* A main unit with gate lines of its own. Each source gate is a diode of the unit's own, fed by a
* copy on VBN or VBP, so that turning the unit on or off moves no charge into VBP or VBN beyond
* the feed's channel. Off, both gates sit at their rails and the feeds are open.
.subckt modrin_boost_unit VDD VSS UP DN OUT REP VBP VBPC VBN VBNC ACT ACTB RAMP RAMPB STEER OPEN NOPEN

* P SOURCE AND CASCODE
XMPS pd gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=680 l=4.25 nf=8 ad=98.6 as=123.25 pd=682.32 ps=852.9  $ the pump's P source, 85 um fingers for fewer devices
XMPC sp VBPC pd VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=2 ad=23.2 as=46.4 pd=160.58 ps=321.16  $ the pump's P cascode

* P GATE LINE
XMLS pl gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=340 l=4.25 nf=4 ad=49.3 as=73.95 pd=341.16 ps=511.74  $ diode at half the source, same fingers
XMLC gp VBPC pl VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ cascode at half, source drains alike
XMFS nf1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=68 l=4.25 nf=20 ad=9.86 as=10.846 pd=73.8 ps=81.18  $ 50 uA feed at the fixed part's density, slews the gate 1.4 V/us
XMFC nf2 VBNC nf1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74  $ cascode at the pump's density
XMFT gp RAMP nf2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ feed switch, LVT for its 0.85 V source at ss_cold
XMPK gp ACT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ clamp to VDD while off

* N SOURCE AND CASCODE
XMNC sn VBNC nd VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16  $ the pump's N cascode
XMNF nd gn VSS VSS sky130_fd_pr__nfet_01v8 w=136 l=4.25 nf=10 ad=19.72 as=23.664 pd=138.9 ps=166.68  $ 100 uA, no control part, the fixed part's density

* N GATE LINE
XMMS nl gn VSS VSS sky130_fd_pr__nfet_01v8 w=13.6 l=4.25 nf=1 ad=3.944 as=3.944 pd=27.78 ps=27.78  $ diode at a tenth, same fingers
XMMC gn VBNC nl VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode at a tenth
XMGS pg1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=68 l=4.25 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74  $ 10 uA feed at the source's density, slews the gate about as fast as the P line
XMGC pg2 VBPC pg1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ cascode at the pump's density
XMGT gn RAMPB pg2 VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ feed switch
XMNK gn ACTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clamp to VSS while off

* STEERING SWITCHES
XMPO OUT gpo sp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ the pump's switches
XMPR REP gpr sp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ the pump's switches
XMNO OUT gno sn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ the pump's switches
XMNR REP gnr sn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ the pump's switches

* DUMP SWITCHES
* While the gates move, the sources run into the rails, so that both stay in saturation and
* release no channel charge into OUT or REP when the steering starts. An idle unit keeps its
* switch nodes there too. Parked on REP, the three idle units' drain junctions carried supply
* ripple into REP, and the extracted top's supply rejection fell to 21 to 23 dB.
XMPD sp OPEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 40 mV at 100 uA, small on the switch node
XMND sn NOPEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.1 V at 100 uA, small on the switch node

* UP DRIVE
* The pump's chain with a NAND at its input, which parks the pair on REP while STEER is low, and
* a NAND at the REP side's output, which opens that switch as well while OPEN is high.
XMU1P u1 UP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ the pump's input stage
XMU1Q u1 STEER VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ the pump's input stage
XMU1N u1 UP ux VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ series pair, the pump's pull-down
XMU1M ux STEER VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ series pair, the pump's pull-down
XMU2P u2 u1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ inverting side
XMU2N u2 u1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ inverting side
XMU3N u3 VDD u1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always-on gate, delay of XMU2
XMU3P u3 VSS u1 VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ always-on gate, delay of XMU2
XMU4P u3 u2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XMU4N u3 u2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XMU5P u2 u3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XMU5N u2 u3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XMU6P gpo u2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ rises slower than it falls
XMU6N gpo u2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ rises slower than it falls
XMU7P gpr u3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMU6P
XMU7Q gpr NOPEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds the REP switch off
XMU7N gpr u3 gx VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ series pair, the pull-down of XMU6N
XMU7M gx NOPEN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ series pair, the pull-down of XMU6N

* DN DRIVE
* The pump's chain with a NAND at its input and a NOR at the REP side's output, as for UP.
XMD1P d1 DN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ the pump's input stage
XMD1Q d1 STEER VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ the pump's input stage
XMD1N d1 DN dx VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ series pair, the pump's pull-down
XMD1M dx STEER VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ series pair, the pump's pull-down
XMD2P d2 d1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ inverting side
XMD2N d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ inverting side
XMD3N d3 VDD d1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always-on gate, delay of XMD2
XMD3P d3 VSS d1 VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ always-on gate, delay of XMD2
XMD4P d3 d2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XMD4N d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XMD5P d2 d3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XMD5N d2 d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XMD6P gnr d2 dy VDD sky130_fd_pr__pfet_01v8_hvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ series pair, the pump's slower rise
XMD6Q dy OPEN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ series pair, the pump's slower rise
XMD6N gnr d2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ falls slower than it rises
XMD6M gnr OPEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds the REP switch off
XMD7P gno d3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ falls slower than it rises
XMD7N gno d3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ slower fall, so the N pair to OUT turns off later

.ends modrin_boost_unit
