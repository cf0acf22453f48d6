* Modrin replica loop phase margin, loop broken at VCN with a Tian probe
.include ../cells/modrin.spice

* s11 selects the state: 0 is S00 with the loop filter on OUT, 1 is S11 with OUT held
.param s11=0
.param lhold={1e6*(1-s11) + 1e-12}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en 0 {vdd}

* STATIC PFD LEVELS
Vup up_s 0 {s11*vdd}
Vdn dn_s 0 {s11*vdd}
Rup up_s up 500
Rdn dn_s dn 500

* LEAF CELLS AS IN THE TOP, VCN OPEN BETWEEN AMP AND CORE
Xbias vdd 0 iref en vbp vbpc vbn vbnc vcp iba pre preb modrin_bias
Xcore vdd 0 up dn out rep pre preb vbp vbpc vbn vbnc vcn_core modrin_core
Xamp vdd 0 en pre preb iba vcp rep out vcn_amp modrin_amp

* WIRING BETWEEN THE BLOCKS
* The leaves come in extracted, so only the top's own wires are added here. The extracted top puts
* about 3 fF on VBP, 7 fF on VCN and REP and 25 fF on OUT. These estimates stay above that.
Cw_vbp vbp 0 30f
Cw_vbpc vbpc 0 20f
Cw_vbn vbn 0 20f
Cw_vbnc vbnc 0 20f
Cw_vcp vcp 0 10f
Cw_iba iba 0 15f
Cw_vcn vcn_core 0 25f
Cw_rep rep 0 25f
Cw_out out 0 30f
Cw_pre pre 0 10f
Cw_preb preb 0 10f

* TIAN PROBE
.param vprobe_ac=1
.param iprobe_ac=0
Vprobe vcn_core vcn_amp dc 0 ac {vprobe_ac}
Iprobe 0 vcn_amp dc 0 ac {iprobe_ac}

* LOOP FILTER AND OUTPUT HOLD
* The inductor holds OUT at 0.85 V in DC only in S00, and shorts it to the source in S11.
XC1 out 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XR2 out mid 0 sky130_fd_pr__res_high_po w=2 l=85
XC2 mid 0 sky130_fd_pr__cap_mim_m3_1 w=273.7 l=273.7
Lhold out hold {lhold}
Vhold hold 0 0.85

.control
save v(vcn_core) v(vcn_amp) i(vprobe)
set wr_singlescale
set wr_vecnames

* S00: voltage then current injection
ac dec 20 1 1g
let tv = -v(vcn_amp)/v(vcn_core)
alterparam vprobe_ac=0
alterparam iprobe_ac=1
reset
ac dec 20 1 1g
let ti = -(i(vprobe)+1)/i(vprobe)
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = db(tloop)
let tphase = 180/pi*cph(tloop)
meas ac f_s00 when tmag=0 fall=1
meas ac phase_s00 find tphase at=f_s00
let pm_s00 = 180 + phase_s00
wrdata loop_s00.txt tmag tphase

* S11: voltage then current injection
alterparam s11=1
alterparam vprobe_ac=1
alterparam iprobe_ac=0
reset
ac dec 20 1 1g
let tv = -v(vcn_amp)/v(vcn_core)
alterparam vprobe_ac=0
alterparam iprobe_ac=1
reset
ac dec 20 1 1g
let ti = -(i(vprobe)+1)/i(vprobe)
let tloop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tmag = db(tloop)
let tphase = 180/pi*cph(tloop)
meas ac f_s11 when tmag=0 fall=1
meas ac phase_s11 find tphase at=f_s11
let pm_s11 = 180 + phase_s11
wrdata loop_s11.txt tmag tphase

* FIGURES
let pm_s00 = ac2.pm_s00
let pm_deg = (pm_s00 + pm_s11 - abs(pm_s00 - pm_s11))/2
let fc_s00_mhz = ac2.f_s00/1e6
let fc_s11_mhz = f_s11/1e6
print pm_deg pm_s00 pm_s11 fc_s00_mhz fc_s11_mhz
.endc

.end
