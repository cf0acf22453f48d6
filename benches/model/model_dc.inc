* Modrin model on the static sweep of the transistors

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

* MODEL
* model card modrin_fitted written for each run
Nmodel vdd 0 iref en up dn out modrin_fitted
Vout out 0 0.85

.control
pre_osdi modrin.osdi
save i(vout)
set wr_singlescale
set wr_vecnames
dc vout 0.7 1.05 0.0125
wrdata model_dc_s11.txt i(vout)
alterparam dn_on=0
reset
dc vout 0.7125 1.0375 0.025
wrdata model_dc_s10.txt i(vout)
alterparam up_on=0
reset
dc vout 0.7125 1.0375 0.025
wrdata model_dc_s00.txt i(vout)
.endc
