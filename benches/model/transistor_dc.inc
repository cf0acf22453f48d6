* Modrin static curves for the model fit: S11, S10 and S00 over the output range

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en 0 {vdd}

* STATIC PFD LEVELS
.param up_on=1
.param dn_on=1
Vup up_s 0 {up_on*vdd}
Vdn dn_s 0 {dn_on*vdd}
Rup up_s up 500
Rdn dn_s dn 500

* DEVICE UNDER TEST
Xdut vdd 0 iref en up dn out modrin
Vout out 0 0.85

* SOLVER
* Source stepping first at every point, as in the dc testbench
.options noopiter gminsteps=0

.control
save i(vout)
set wr_singlescale
set wr_vecnames

* S11, S10 and S00 in turn; i(vout) is the current out of OUT
* S10 and S00 run only on the points halfway along the 25 mV grid, and the fit takes S11 there too.
* The model is judged on the other S11 points, both ends of 0.7 to 1.05 V among them.
dc vout 0.7 1.05 0.0125
wrdata dc_s11.txt i(vout)
alterparam dn_on=0
reset
dc vout 0.7125 1.0375 0.025
wrdata dc_s10.txt i(vout)
alterparam up_on=0
reset
dc vout 0.7125 1.0375 0.025
wrdata dc_s00.txt i(vout)
.endc
