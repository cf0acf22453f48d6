* Modrin model in the synthesizer's loop filter: fractional-N record, capacitor voltages on a 1 ns grid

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

* LOOP FILTER
* C1 10 pF, R2 14 kOhm with C2 150 pF
Vfilter out filt 0
C1 filt 0 10p
R2 filt mid 14k
C2 mid 0 150p
.ic v(filt)=0.85 v(mid)=0.85

.tran 1n {record_stop} 0 {record_step}

.control
pre_osdi modrin.osdi
save v(filt) v(mid)
run
linearize v(filt) v(mid)
set wr_singlescale
set wr_vecnames
wrdata record.txt v(filt) v(mid)
.endc
