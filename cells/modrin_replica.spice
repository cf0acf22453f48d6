.subckt modrin_replica VDD VSS OUT PRE PREB REP VBP VBPC VBN VBNC VCN

* P SOURCE AND CASCODE
XMPS pd VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=680 l=4.25 nf=40 ad=98.6 as=103.53 pd=691.6 ps=726.18  $ 100 uA near gm/Id 11, 2890 um2 for the mismatch at typical
XMPC sp VBPC pd VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=10 ad=23.2 as=27.84 pd=162.9 ps=195.48  $ L=1 so its gain holds the source drain to VDD, fits 1.05 V at 1.62 V

* N SOURCE AND CASCODE
XMNC sn VBNC nd VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48  $ low Vdsat cascode
XMNF nd VBN VSS VSS sky130_fd_pr__nfet_01v8 w=119 l=4.25 nf=35 ad=17.748 as=17.748 pd=132.84 ps=132.84  $ fixed 87.5 uA near gm/Id 11.5, 506 um2 for the mismatch at typical
XMNV nd VCN nv VSS sky130_fd_pr__nfet_01v8 w=24 l=3 nf=10 ad=3.48 as=4.176 pd=26.9 ps=32.28  $ control 12.5 uA at half the fixed density, low Vdsat for headroom
XRV nv VSS VSS sky130_fd_pr__res_high_po w=1 l=17.75  $ 6 kOhm, 75 mV keeps the control part out of triode at ss_cold

* ON SWITCH COPIES
XMPR REP VSS sp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ copy of the on P switch
XMNR REP VDD sn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy of the on N switch

* REPLICA CAPACITOR
XCR1 REP VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35  $ 2.5 pF each, 15 pF in all
XCR2 REP VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35  $ 2.5 pF each, 15 pF in all
XCR3 REP VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35  $ 2.5 pF each, 15 pF in all
XCR4 REP VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35  $ 2.5 pF each, 15 pF in all
XCR5 REP VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35  $ 2.5 pF each, 15 pF in all
XCR6 REP VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35  $ 2.5 pF each, 15 pF in all

* PRESET GATE
* Both devices are LVT because a standard gate at mid-rail is almost off at ss_cold and 1.62 V.
XMTN REP PRE OUT VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ LVT, 1.5 kOhm at mid-rail on ss_cold
XMTP REP PREB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ LVT, carries the upper end of OUT

.ends modrin_replica
