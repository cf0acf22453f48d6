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
* OUT takes the 15 points of 0.7 to 1.05 V in 25 mV steps, one a millisecond, each held from
* 10 us after its step to the end of its millisecond.
Xdut vdd 0 iref en up dn out modrin
Vout out 0 pwl(0 0.700 1m 0.700 1.01m 0.725 2m 0.725 2.01m 0.750 3m 0.750 3.01m 0.775
+ 4m 0.775 4.01m 0.800 5m 0.800 5.01m 0.825 6m 0.825 6.01m 0.850 7m 0.850 7.01m 0.875
+ 8m 0.875 8.01m 0.900 9m 0.900 9.01m 0.925 10m 0.925 10.01m 0.950 11m 0.950 11.01m 0.975
+ 12m 0.975 12.01m 1.000 13m 1.000 13.01m 1.025 14m 1.025 14.01m 1.050 15m 1.050)

* SOLVER
* In HSPICE compatibility mode ngspice solves every point of a dc sweep from a cold start, and on
* this circuit only source stepping finds it (about 3 s a point on the extracted top). The sweep is
* therefore a transient with steps of 0.1 to 0.2 ms and the backward-difference method: each
* point starts from the solution of the one before, as a dc sweep does outside that mode, and a
* step is a thousand times longer than the slowest time constant of the circuit (the VBNC filter,
* about 1 us), so what is read at the end of each millisecond is the dc solution. The first point
* is the transient's operating point, found by source stepping. Side by side with the dc sweep on
* the extracted top, compliance agreed within 1e-4 pp at four corners and the 30 samples at tt and
* 1.62 V gave the same worst mismatch (0.79446%, sample 2).
.options noopiter gminsteps=0 method=gear

.control
save i(vout) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbn) v(xdut.vbnc) v(xdut.vcn) v(xdut.vcp) v(xdut.rep)
* S11: the output takes IUP - IDN
tran 0.1m 15m 0 0.2m
let inet = vector(15)
let k = 0
while k < 15
  let at_k = k*1m + 0.99m
  meas tran inet_k find i(vout) at=$&at_k
  let inet[k] = inet_k
  let k = k + 1
end
let inet_max = vecmax(inet)
let inet_min = vecmin(inet)

* bias operating point at 0.85 V, the seventh point
meas tran vbp find v(xdut.vbp) at=6.99m
meas tran vbpc find v(xdut.vbpc) at=6.99m
meas tran vbn find v(xdut.vbn) at=6.99m
meas tran vbnc find v(xdut.vbnc) at=6.99m
meas tran vcn_s11 find v(xdut.vcn) at=6.99m
meas tran vcp find v(xdut.vcp) at=6.99m

* S10: the output takes IUP alone, the replica loop sits at its lower rail
alterparam dn_on=0
reset
tran 0.1m 15m 0 0.2m
let iup = vector(15)
let k = 0
while k < 15
  let at_k = k*1m + 0.99m
  meas tran iup_k find i(vout) at=$&at_k
  let iup[k] = iup_k
  let k = k + 1
end
let idn = iup - tran1.inet
let iup_mid = iup[6]
let iup_max = vecmax(iup)
let iup_min = vecmin(iup)
let idn_mid = idn[6]
let idn_max = vecmax(idn)
let idn_min = vecmin(idn)

* FIGURES
* The bench's source sinks the pump current, so i(vout) is the current out of OUT.
* larger of two scalars as (a + b + |a - b|)/2
let inet_hi = abs(tran1.inet_max)
let inet_lo = abs(tran1.inet_min)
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
let inet_max = tran1.inet_max
let inet_min = tran1.inet_min
print inet_max inet_min iup_mid iup_max iup_min idn_mid idn_max idn_min
print mismatch_pct compliance_pct iup_ua idn_ua
.endc

.end
