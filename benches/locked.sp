* Modrin locked operation at 40 MHz: net charge per cycle, phase-error gain and supply power
.include ../cells/modrin.spice

.param tref=25n
.param tfirst=15n
.param width=0.45n
.param lead=1n

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en 0 {vdd}

* PFD STAND-IN
* Matched 500 ps pulses (50% points) every cycle. From cycle 32 a second source in series widens UP
* by 1 ns at its front for 8 cycles, and from cycle 40 DN likewise, so the sum stays flat where the
* two edges meet. The drivers have supplies of their own, as a PFD would.
Vup_a up_a 0 pulse(0 {vdd} {tfirst} 50p 50p {width} {tref} 48)
Vup_b up_s up_a pulse(0 {vdd} {tfirst+32*tref-lead} 50p 50p {lead-50p} {tref} 8)
Vdn_a dn_a 0 pulse(0 {vdd} {tfirst} 50p 50p {width} {tref} 48)
Vdn_b dn_s dn_a pulse(0 {vdd} {tfirst+40*tref-lead} 50p 50p {lead-50p} {tref} 8)
Rup up_s up 500
Rdn dn_s dn 500

* DEVICE UNDER TEST
Xdut vdd 0 iref en up dn out modrin

* LOOP FILTER
* C1 10 pF, R2 14 kOhm with C2 150 pF, kit MIM and high-resistance poly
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

.tran 10p {tfirst+48*tref} 0 200p

.control
save v(up) v(dn) i(vfilter) i(vdd) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata locked.txt v(up) v(dn) i(vfilter)

* supply power over the 16 matched cycles, reference current included
let supply_power = -i(vdd)*v(vdd)
meas tran p_w avg supply_power from=402.5n to=802.5n
let p_mw = p_w*1000
print p_mw
.endc

.end
