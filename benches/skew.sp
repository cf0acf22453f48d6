* Modrin net charge per cycle against the delay between matched UP and DN pulses
.include ../cells/modrin.spice

.param tref=25n
.param tfirst=15n
.param skew=0
.param edge=50p

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en 0 {vdd}

* PFD STAND-IN
* Matched 500 ps pulses at their 50% points. A positive skew starts and ends UP that much before DN.
Vup_s up_s 0 pulse(0 {vdd} {tfirst-skew/2-edge/2} {edge} {edge} {500p-edge} {tref} 24)
Vdn_s dn_s 0 pulse(0 {vdd} {tfirst+skew/2-edge/2} {edge} {edge} {500p-edge} {tref} 24)
Rup up_s up 500
Rdn dn_s dn 500

* DEVICE UNDER TEST
Xdut vdd 0 iref en up dn out modrin

* LOOP FILTER
Vfilter out filt 0
XC1 filt 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XR2 filt mid 0 sky130_fd_pr__res_high_po w=2 l=85
XC2 mid 0 sky130_fd_pr__cap_mim_m3_1 w=273.7 l=273.7
.ic v(filt)=0.85 v(mid)=0.85 v(out)=0.85

* SOLVER
* The default truncation-error factor (trtol 7) let the charge per cycle move by up to 0.15 fC
* with the step limit. With trtol 1 it holds within 0.01 fC from 25 to 50 ps, and within 0.001 fC
* from 50 to 100 ps on the extracted top (locked at tt and ss_cold, skew at ff_hot). From 100 to
* 200 ps it moved by 0.001 fC at tt and 0.012 fC at ss_cold (locked, extracted top) and by at
* most 0.0011 fC over the six skew runs at ff_hot, with 20 to 30% fewer time points; 400 ps moved
* the locked charge at tt by 0.008 fC, so the limit stays at 200 ps.
.options trtol=1

.tran 10p {tfirst+24*tref} 0 200p

.control
save v(up) v(dn) i(vfilter)
run
set wr_singlescale
set wr_vecnames
wrdata skew.txt v(up) v(dn) i(vfilter)
.endc

.end
