* Modrin model on the pulse train of the transistor fit run

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en 0 {vdd}

* PFD STAND-IN
* UP and DN sources up_s, dn_s from the drive written for each run
Rup up_s up 500
Rdn dn_s dn 500

* MODEL
* model card modrin_fitted written for each run
Nmodel vdd 0 iref en up dn out modrin_fitted
Vout out 0 0.85

.tran 10p {cycles_stop} 0 20p

.control
pre_osdi modrin.osdi
save v(up) v(dn) i(vout)
run
set wr_singlescale
set wr_vecnames
wrdata model_cycles.txt v(up) v(dn) i(vout)
.endc
