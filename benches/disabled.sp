* Modrin supply current with EN low, from a transient
.include ../cells/modrin.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en_s 0 0
Ren en_s en 500

* IDLE PFD LEVELS
Vup up_s 0 0
Vdn dn_s 0 0
Rup up_s up 500
Rdn dn_s dn 500

* DEVICE UNDER TEST
Xdut vdd 0 iref en up dn out modrin
Vout out 0 0.85

* An operating point can settle floating nodes where no transient would, so the current is
* averaged late in a 2 us run that starts from it.
.tran 2n 2u 0 10n

.control
save i(vdd)
run
meas tran idd avg i(vdd) from=1u to=2u
let idd_off_ua = -idd*1e6 - 10
print idd_off_ua
.endc

.end
