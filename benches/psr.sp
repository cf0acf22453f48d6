* Modrin supply rejection of the pump current at 1 MHz
.include ../cells/modrin.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 dc {vdd} ac 1
Iref vdd iref 10u
Ven en 0 {vdd}

* STATIC PFD LEVELS
* dn_on selects S11 (1) or S10 (0)
.param dn_on=0
Vup up_s 0 {vdd}
Vdn dn_s 0 {dn_on*vdd}
Rup up_s up 500
Rdn dn_s dn 500

* DEVICE UNDER TEST
Xdut vdd 0 iref en up dn out modrin
Vout out 0 0.85

.control
save i(vout) v(vdd)
op
let vsupply = v(vdd)

* S10: IUP alone
ac lin 1 1meg 1meg
let iup = i(vout)

* S11: IUP - IDN, so IDN follows as a phasor difference
alterparam dn_on=1
reset
ac lin 1 1meg 1meg
let idn = ac1.iup - i(vout)

* FIGURES
let up_mag = mag(ac1.iup)
let dn_mag = mag(idn)
let worst = (up_mag + dn_mag + abs(up_mag - dn_mag))/2
let psr_db = 20*log10((1/op1.vsupply)/(worst/100u))
let iup_ua_per_v = up_mag*1e6
let idn_ua_per_v = dn_mag*1e6
print psr_db iup_ua_per_v idn_ua_per_v
.endc

.end
