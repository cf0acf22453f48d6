* Modrin range change in locked operation: charge per cycle and REP - OUT after RANGE moves
.include ../cells/modrin.spice

.param tref=25n
.param tfirst=15n
.param width=0.45n
.param tchange=0.2u
.param tstop=2.5u

* RANGE
* range_from and range_to are settings 0 to 3, for 100 to 400 uA. Both pins move together at
* tchange, each with a 50 ps edge through 500 Ohm.
.param range_from=0 range_to=3
.param from1={floor(range_from/2)} from0={range_from - 2*floor(range_from/2)}
.param to1={floor(range_to/2)} to0={range_to - 2*floor(range_to/2)}
Vrange0 range0_s 0 pwl(0 {from0*vdd} {tchange} {from0*vdd} {tchange+50p} {to0*vdd})
Vrange1 range1_s 0 pwl(0 {from1*vdd} {tchange} {from1*vdd} {tchange+50p} {to1*vdd})
Rrange0 range0_s range0 500
Rrange1 range1_s range1 500

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en 0 {vdd}

* PFD STAND-IN
* Matched 500 ps pulses (50% points) every cycle
Vup up_s 0 pulse(0 {vdd} {tfirst} 50p 50p {width} {tref})
Vdn dn_s 0 pulse(0 {vdd} {tfirst} 50p 50p {width} {tref})
Rup up_s up 500
Rdn dn_s dn 500

* DEVICE UNDER TEST
Xdut vdd 0 iref en up dn out range0 range1 modrin

* LOOP FILTER
* The specification's filter at every setting: C1 10 pF, R2 14 kOhm with C2 150 pF
Vfilter out filt 0
XC1 filt 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XR2 filt mid 0 sky130_fd_pr__res_high_po w=2 l=85
XC2 mid 0 sky130_fd_pr__cap_mim_m3_1 w=273.7 l=273.7
.ic v(filt)=0.85 v(mid)=0.85 v(out)=0.85

* SOLVER
* As in the locked testbench
.options trtol=1

.tran 10p {tstop} 0 200p

.control
save v(up) v(dn) i(vfilter) v(range0) v(range1) v(xdut.rep) v(out)
run
set wr_singlescale
set wr_vecnames
wrdata range_change.txt v(up) v(dn) i(vfilter) v(range0) v(range1) v(xdut.rep) v(out)
.endc

.end
