.subckt modrin_pump VDD VSS UP DN OUT REP VBP VBPC VBN VBNC VCN

* P SOURCE AND CASCODE
XMPS pd VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=680 l=4.25 nf=40 ad=98.6 as=103.53 pd=691.6 ps=726.18  $ 100 uA near gm/Id 11, 2890 um2 for the mismatch at typical
XMPC sp VBPC pd VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=10 ad=23.2 as=27.84 pd=162.9 ps=195.48  $ L=1 so its gain holds the source drain to VDD, fits 1.05 V at 1.62 V

* N SOURCE AND CASCODE
XMNC sn VBNC nd VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48  $ low Vdsat cascode
XMNF nd VBN VSS VSS sky130_fd_pr__nfet_01v8 w=119 l=4.25 nf=35 ad=17.748 as=17.748 pd=132.84 ps=132.84  $ fixed 87.5 uA near gm/Id 11.5, 506 um2 for the mismatch at typical
XMNV nd VCN nv VSS sky130_fd_pr__nfet_01v8 w=24 l=3 nf=10 ad=3.48 as=4.176 pd=26.9 ps=32.28  $ control 12.5 uA at half the fixed density, low Vdsat for headroom
XRV nv VSS VSS sky130_fd_pr__res_high_po w=1 l=17.75  $ 6 kOhm, 75 mV keeps the control part out of triode at ss_cold

* STEERING SWITCHES
XMPO OUT gpo sp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ LVT, 0.09 V drop at 100 uA leaves the P source and cascode their headroom
XMPR REP gpr sp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as XMPO
XMNO OUT gno sn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gate area of the P switch for matched charge
XMNR REP gnr sn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as XMNO

* UP DRIVE
* Both P gates come from one inverter through paths of equal depth, an inverter on one side and an
* always-on gate on the other, and a weak cross-coupled pair pulls the two inner nodes into step.
XMU1P u1 UP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ input inverter, drives both paths
XMU1N u1 UP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ input inverter, drives both paths
XMU2P u2 u1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ inverting side
XMU2N u2 u1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ inverting side
XMU3N u3 VDD u1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always-on gate, delay of XMU2
XMU3P u3 VSS u1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ always-on gate, delay of XMU2
XMU4P u3 u2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XMU4N u3 u2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XMU5P u2 u3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XMU5N u2 u3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
* The P gates fall faster than they rise, so the pair crosses low and makes before it breaks.
XMU6P gpo u2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ rises slower than it falls
XMU6N gpo u2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ rises slower than it falls
XMU7P gpr u3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMU6P
XMU7N gpr u3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMU6N

* DN DRIVE
* The same chain as UP, with the last stage skewed the other way so that the N pair crosses high.
* Its two pull-ups differ. With both at 8 um the drawn top was 1.7 to 2.8 fC positive per cycle
* at tt and ss, so gno rises faster and gnr slower to widen the N pair's conduction by 12 to 22 ps.
XMD1P d1 DN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ input inverter, drives both paths
XMD1N d1 DN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ input inverter, drives both paths
XMD2P d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ inverting side
XMD2N d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ inverting side
XMD3N d3 VDD d1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always-on gate, delay of XMD2
XMD3P d3 VSS d1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ always-on gate, delay of XMD2
XMD4P d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XMD4N d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XMD5P d2 d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XMD5N d2 d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper
XMD6P gnr d2 VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ slower rise, so the N pair turns off later
XMD6N gnr d2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ falls slower than it rises
XMD7P gno d3 VDD VDD sky130_fd_pr__pfet_01v8 w=9.8 l=0.18 nf=1 ad=2.842 as=2.842 pd=20.18 ps=20.18  $ the drive of 8 um at 0.15 um, long because it is off with EN low and leaked 0.36 uA at ff_hot
XMD7N gno d3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ slower fall, so the N pair to OUT turns off later

.ends modrin_pump
