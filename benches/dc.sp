* Modrin static currents: UP/DN mismatch and current compliance over the output range
.include ../cells/modrin.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en 0 {vdd}

* STATIC PFD LEVELS
* dn_on selects S11 (1) or S10 (0)
.param dn_on=1
Vup up_s 0 {vdd}
Vdn dn_s 0 {dn_on*vdd}
Rup up_s up 500
Rdn dn_s dn 500

* DEVICE UNDER TEST
Xdut vdd 0 iref en up dn out modrin
Vout out 0 0.85

* SOLVER
* In HSPICE compatibility mode ngspice solves every dc point from a cold start. There Newton
* fails on this circuit and gmin stepping is slow or fails too, so source stepping goes first.
.options noopiter gminsteps=0

.control
save i(vout) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbn) v(xdut.vbnc) v(xdut.vcn) v(xdut.vcp) v(xdut.rep)
* S11: the output takes IUP - IDN
dc vout 0.7 1.05 0.025
let inet = i(vout)
meas dc inet_max max inet from=0.7 to=1.05
meas dc inet_min min inet from=0.7 to=1.05

* bias operating point at 0.85 V
meas dc vbp find v(xdut.vbp) at=0.85
meas dc vbpc find v(xdut.vbpc) at=0.85
meas dc vbn find v(xdut.vbn) at=0.85
meas dc vbnc find v(xdut.vbnc) at=0.85
meas dc vcn_s11 find v(xdut.vcn) at=0.85
meas dc vcp find v(xdut.vcp) at=0.85

* S10: the output takes IUP alone, the replica loop sits at its lower rail
alterparam dn_on=0
reset
dc vout 0.7 1.05 0.025
let iup = i(vout)
let idn = iup - dc1.inet
meas dc iup_mid find iup at=0.85
meas dc iup_max max iup from=0.7 to=1.05
meas dc iup_min min iup from=0.7 to=1.05
meas dc idn_mid find idn at=0.85
meas dc idn_max max idn from=0.7 to=1.05
meas dc idn_min min idn from=0.7 to=1.05

* FIGURES
* The bench's source sinks the pump current, so i(vout) is the current out of OUT.
* larger of two scalars as (a + b + |a - b|)/2
let inet_hi = abs(dc1.inet_max)
let inet_lo = abs(dc1.inet_min)
let mismatch_pct = 100*(inet_hi + inet_lo + abs(inet_hi - inet_lo))/2/100u
let up_hi = abs(iup_max - iup_mid)
let up_lo = abs(iup_min - iup_mid)
let up_dev = (up_hi + up_lo + abs(up_hi - up_lo))/2/abs(iup_mid)
let dn_hi = abs(idn_max - idn_mid)
let dn_lo = abs(idn_min - idn_mid)
let dn_dev = (dn_hi + dn_lo + abs(dn_hi - dn_lo))/2/abs(idn_mid)
let compliance_pct = 100*(up_dev + dn_dev + abs(up_dev - dn_dev))/2
let iup_ua = abs(iup_mid)*1e6
let idn_ua = abs(idn_mid)*1e6
print mismatch_pct compliance_pct iup_ua idn_ua
.endc

.end
