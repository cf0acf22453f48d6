.subckt modrin_bias VDD VSS IREF EN VBP VBPC VBN VBNC VCP IBA PRE PREB

* ENABLE INVERTER
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter

* REFERENCE DIODE
* The 10 uA diode gates only the VBP and VBPC feeds beside it. The long VBN line to the core
* hangs on the 40 uA diode below, so coupling into it is divided by four.
XMRC IREF VBNC nr VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ N cascode at 1/10
XMRS nr vbnr VSS VSS sky130_fd_pr__nfet_01v8 w=9.6 l=3 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14  $ fixed part density at 10 uA
* The switch carries no dc current, and an N device alone keeps IREF out of the n-well.
XMRT vbnr EN IREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives gates only

* Diode from IREF to the VBNC generator. It carries IREF while the generator is low, which
* starts the bias and keeps IREF bounded with EN low. In operation the generator sits above IREF.
XMSU IREF IREF vbncd VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ LVT to lead VBN, off in operation

* VBNC GENERATOR
* A cascode copy over a resistor puts the N source drains 0.3 V up at every corner, and leaves
* the P feed in saturation at ss_hot. It runs at 40 uA because VBNC is a long line, and each fF
* from VDD into a 5 uA generator moved it by 0.5 mV/V.
XMBC vbncd vbncd nbc VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ N cascode density at 40 uA
XRBC nbc VSS VSS sky130_fd_pr__res_high_po w=0.69 l=15.5  $ 7.5 kOhm, 0.3 V at 40 uA
XMP1S p1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=3 nf=8 ad=27.84 as=34.8 pd=194.32 ps=242.9  $ 40 uA, four units
XMP1C vbncd VBPC p1 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74  $ P cascode copy
* The P feed has only 0.2 V above its cascode at ss_hot and moves the generator by 14 mV/V, so
* VBNC is filtered at 170 kHz. PRE bypasses the filter during the preset. The VBP and VBPC
* feeds take the generator itself, because their drains follow VDD into their gates' line and
* the start-up current must not wait on the filter.
XRBF vbncd VBNC VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=210  $ 234 kOhm
XMBF VSS VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=10 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16  $ 4 pF gate capacitor
XMBB VBNC PREB vbncd VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ filter bypass, LVT for 1.1 V of Vsg
* A few uA from VDD while EN and PRE are both high lift the generator and the filter, so that the
* reference's cascode conducts before the feeds do and IREF does not rise far.
XMBE pk ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off with EN low, long to leak little
XMBK vbncd PREB pk VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 7 to 17 uA over the corners
XMBN VBNC PRE vbncd VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ passes the low start of the bypass, where the P half is off

* VBN DIODE
XMP6S p6 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=3 nf=8 ad=27.84 as=34.8 pd=194.32 ps=242.9  $ 40 uA, four units
XMP6C VBN VBPC p6 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74  $ P cascode copy
XMVC VBN VBNC nv VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ N cascode at 4/10
XMVS nv VBN VSS VSS sky130_fd_pr__nfet_01v8 w=54.4 l=4.25 nf=16 ad=7.888 as=8.874 pd=59.04 ps=66.42  $ fixed part density at 40 uA

* VBP DIODE
XMDS pdd VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=768 l=3 nf=32 ad=111.36 as=118.32 pd=777.28 ps=825.86  $ P source at 8/5
XMDC VBP VBPC pdd VDD sky130_fd_pr__pfet_01v8_lvt w=256 l=1 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22  $ P cascode at 8/5
XMN2C VBP vbncd n2 VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22  $ N cascode copy
XMN2S n2 vbnr VSS VSS sky130_fd_pr__nfet_01v8 w=153.6 l=3 nf=64 ad=22.272 as=22.968 pd=172.16 ps=177.54  $ 160 uA, diode gm keeps VBP on VDD against its wiring

* VBPC DIODE
XMBP VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76  $ sets the P source drain near 0.25 V, 20 uA
XMN3C VBPC vbncd n3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ N cascode copy
XMN3S n3 vbnr VSS VSS sky130_fd_pr__nfet_01v8 w=19.2 l=3 nf=8 ad=2.784 as=3.48 pd=21.52 ps=26.9  $ VBPC feed, 20 uA against the cascode gates' Cgd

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
XMKR vbnr ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clamp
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
