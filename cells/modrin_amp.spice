.subckt modrin_amp VDD VSS EN PRE PREB IBA VCP INP INM VCN

* BIAS FROM IBA
* IBA itself biases the N cascode gates, 0.3 V above the diode. A PMOS copy from VDD here would
* carry supply ripple onto the compensation node.
XRBC IBA ibalow VSS sky130_fd_pr__res_high_po w=0.69 l=62.2  ; 30k, 0.3 V above the diode
XMEN ibalow EN nbias VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; opens IBA when EN is low, LVT for a few mV at ss_cold
XMB0 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 10 uA diode, unit 4/2 per 2.5 uA
XMB1 vbp nbias VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 10 uA, slews VBP in 0.1 us
XRPD VDD sdiode VSS sky130_fd_pr__res_high_po w=0.69 l=20.09  ; 10k, 0.1 V like every PMOS on VBP
XMPD vbp vbp sdiode VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  ; unit 8/2 per 2.5 uA, short to keep VBP light

* INPUT PAIR
XMT tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 5 uA tail, weak inversion for 0.12 V of Vds
XRSP srcp tail VSS sky130_fd_pr__res_high_po w=0.69 l=66.7  ; 32k, 0.08 V at 2.5 uA
XRSM srcm tail VSS sky130_fd_pr__res_high_po w=0.69 l=66.7  ; matches XRSP
XMIP foldp INP srcp VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  ; gm/Id 26, Vgs 0.50 V at ss_cold leaves the tail 0.12 V
XMIM foldm INM srcm VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  ; matches XMIP

* FOLDED CASCODE
* The fold sources set the offset, so 0.1 V of degeneration cuts their mismatch by 2.2.
XRPP VDD sfoldp VSS sky130_fd_pr__res_high_po w=0.69 l=41.29  ; 20k, 0.1 V at 5 uA
XRPM VDD sfoldm VSS sky130_fd_pr__res_high_po w=0.69 l=41.29  ; matches XRPP
XMPP foldp vbp sfoldp VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  ; 5 uA, two units
XMPM foldm vbp sfoldm VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  ; matches XMPP
XMQP first vbp foldp VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; LVT on VBP leaves 0.45 V for the source
XMQM diode vbp foldm VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matches XMQP
XMCP first IBA comp VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; output-side cascode, Cc lands on its source
XMCM diode IBA base VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matches XMCP
XMNP comp diode VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  ; 2.5 uA, WL 18 um2 for offset, Vds 0.25 V
XMNM base diode VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  ; matches XMNP

* SECOND STAGE
XM2 VCN first stage VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 10 uA at V(diode), short for a light first-stage node
XRP2 supply sload VSS sky130_fd_pr__res_high_po w=0.69 l=20.09  ; 10k
* The output stage is cut while PRE is high, so VCP alone sets VCN and charges Cc.
XMS2 stage PREB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2 mV at 10 uA
XMS3 supply PRE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 3 mV at 10 uA
XMP2 VCN vbp sload VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  ; 10 uA load, four units

* COMPENSATION
XCC VCN zero sky130_fd_pr__cap_mim_m3_1 w=52.3 l=52.3  ; 5.5 pF, gain-bandwidth 0.53 MHz
XRZ zero comp VSS sky130_fd_pr__res_high_po w=0.69 l=216  ; 102k, flat gain 2.2 with the mirror balance and zero 0.28 MHz with the cascode's 1/gm
XCF VCN comp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  ; 50 fF keeps the output pole split above the zero

* MIRROR BALANCE
* The fold sources' common-mode current follows VDD, and XRZ with XCC takes about a tenth of it from
* the mirror output at comp. The same kind of branch at base raises the mirror's gain by that part,
* so the two halves still cancel at the first stage's output.
* XCB returns to nbias, which is as quiet as VSS at 1 MHz. When the bias arrives after the preset,
* nbias lifts the balance node above base, and its decay then offsets the tail of XCC instead of
* adding to it.
XRB base balance VSS sky130_fd_pr__res_high_po w=0.69 l=216  ; matches XRZ
XCB nbias balance sky130_fd_pr__cap_mim_m3_1 w=31.54 l=31.54  ; 2 pF, balances at 1 MHz with less start-up charge than a copy of XCC

* PRESET
XMSN VCN PRE VCP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 1.3k with the P half
XMSP VCN PREB VCP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; LVT, only 0.75 V of Vsg
* Holding the first stage's output on the mirror gate keeps XM2 near 10 uA, so the preset switch
* carries little current and the release starts from the operating point.
XMSY first PRE diode VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; small, little charge on the first stage
* Cc must reach VCP minus the compensation node's voltage before release, and through Rz and the
* 2.5 uA mirror alone that takes about 1 us. A follower copy of XMCP charges it while PRE is high.
XMCR VDD IBA hold VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; four XMCP units at 10 uA, same Vgs
XMNR hold nbias sink VSS sky130_fd_pr__nfet_01v8 w=48 l=2 nf=3 ad=9.28 as=9.28 pd=65.16 ps=65.16  ; 30 uA, only while PRE is high, pulls the lower plate of Cc down from its disabled level
XMSR sink PRE VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 10 mV at 30 uA
XMSC zero PRE hold VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; bypasses Rz while Cc charges
XMSB balance PRE hold VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; precharges XCB to the level of base, like XMSC

.ends modrin_amp
