* Modrin charge per cycle for the model fit: matched, lone and phase-shifted pulses, output held at 0.85 V

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en 0 {vdd}

* PFD STAND-IN
* UP and DN sources up_s, dn_s from the drive written for each run
Rup up_s up 500
Rdn dn_s dn 500

* DEVICE UNDER TEST
Xdut vdd 0 iref en up dn out modrin
Vout out 0 0.85

* tighter truncation error than the default, as in the locked testbench
.options trtol=1
.tran 10p {cycles_stop} 0 50p

.control
save v(up) v(dn) i(vout)
run
set wr_singlescale
set wr_vecnames
wrdata cycles.txt v(up) v(dn) i(vout)
.endc
