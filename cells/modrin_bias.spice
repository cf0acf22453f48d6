.subckt modrin_bias VDD VSS IREF EN VBP VBPC VBN VBNC VCP IBA PRE PREB

* ENABLE INVERTER
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter

* REFERENCE DIODE
XMRC IREF VBNC nr VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ N cascode at 1/10
XMRS nr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=9.6 l=3 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14  $ fixed part density at 10 uA
XMRT VBN EN IREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives gates only
XMRU VBN ENB IREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives gates only

* Diode from IREF to VBNC. It carries IREF while VBNC is low, which starts the
* bias and keeps IREF bounded with EN low. In operation VBNC sits above IREF.
XMSU IREF IREF VBNC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ LVT to lead VBN, off in operation

* VBNC DIODE
XMBC VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ puts the N source drain near 0.35 V
XMP1S p1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 5 uA, one finger
XMP1C VBNC VBPC p1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ P cascode copy

* VBP DIODE
XMDS pdd VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=384 l=3 nf=16 ad=55.68 as=62.64 pd=388.64 ps=437.22  $ P source at 4/5
XMDC VBP VBPC pdd VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9  $ P cascode at 4/5
XMN2C VBP VBNC n2 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ N cascode copy
XMN2S n2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=76.8 l=3 nf=32 ad=11.136 as=11.832 pd=86.08 ps=91.46  $ 80 uA, diode gm keeps VBP on VDD against 30 fF of wire

* VBPC DIODE
XMBP VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76  $ sets the P source drain near 0.25 V, 20 uA
XMN3C VBPC VBNC n3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ N cascode copy
XMN3S n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=19.2 l=3 nf=8 ad=2.784 as=3.48 pd=21.52 ps=26.9  $ VBPC feed, 20 uA against the cascode gates' Cgd

* VCN PRESET
XMP4S p4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=3 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74  $ 20 uA, four fingers
XMP4C VCP VBPC p4 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16  $ P cascode copy
XMCP VCP VCP ncp VSS sky130_fd_pr__nfet_01v8 w=38.4 l=3 nf=16 ad=5.568 as=6.264 pd=43.04 ps=48.42  $ sixteen control fingers at 20 uA, stiff against the amp in preset
XRCP ncp VSS VSS sky130_fd_pr__res_high_po w=4 l=45.41  $ 3.75 kOhm, control resistor scaled to 20 uA

* AMPLIFIER BIAS
XMP5S p5 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=3 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16  $ 10 uA to the amplifier, two fingers
XMP5C IBA VBPC p5 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ P cascode copy

* DISABLE CLAMPS
XMKP VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clamp
XMKC VBPC EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clamp
XMKN VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clamp
XMKB VBNC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clamp
XMKI IBA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clamp, the amplifier's EN switch leaves IBA floating

* PRESET TIMER
* The PMOS recharges the RC node as soon as EN falls, so a short low pulse on EN
* still gives a full preset.
XMPT rc EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ recharges 4 pF in a few ns
XRPT rc ENB VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=105  $ 117 kOhm, PRE falls 0.45 us after EN
XCPT1 rc VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF
XCPT2 rc VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF
XMI1P PREB rc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, limits crossover current on the slow ramp
XMI1N PREB rc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long, limits crossover current on the slow ramp
XMI2P PRE PREB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the preset gates
XMI2N PRE PREB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the preset gates

.ends modrin_bias
