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
* OUT takes the 29 points of 0.7 to 1.05 V in 12.5 mV steps, one a millisecond, each held from
* 10 us after its step to the end of its millisecond.
Xdut vdd 0 iref en up dn out modrin
Vout out 0 pwl(0 0.7000 1m 0.7000 1.01m 0.7125 2m 0.7125 2.01m 0.7250 3m 0.7250 3.01m 0.7375
+ 4m 0.7375 4.01m 0.7500 5m 0.7500 5.01m 0.7625 6m 0.7625 6.01m 0.7750 7m 0.7750 7.01m 0.7875
+ 8m 0.7875 8.01m 0.8000 9m 0.8000 9.01m 0.8125 10m 0.8125 10.01m 0.8250 11m 0.8250 11.01m 0.8375
+ 12m 0.8375 12.01m 0.8500 13m 0.8500 13.01m 0.8625 14m 0.8625 14.01m 0.8750
+ 15m 0.8750 15.01m 0.8875 16m 0.8875 16.01m 0.9000 17m 0.9000 17.01m 0.9125
+ 18m 0.9125 18.01m 0.9250 19m 0.9250 19.01m 0.9375 20m 0.9375 20.01m 0.9500
+ 21m 0.9500 21.01m 0.9625 22m 0.9625 22.01m 0.9750 23m 0.9750 23.01m 0.9875
+ 24m 0.9875 24.01m 1.0000 25m 1.0000 25.01m 1.0125 26m 1.0125 26.01m 1.0250
+ 27m 1.0250 27.01m 1.0375 28m 1.0375 28.01m 1.0500 29m 1.0500)

* SOLVER
* As in the dc testbench: the sweep is a transient with steps of 0.1 to 0.2 ms and the
* backward-difference method, so that each point starts from the solution of the one before
* (a dc sweep in HSPICE compatibility mode starts every point cold, and on this circuit only
* source stepping finds it). A step is a thousand times the slowest time constant of the circuit,
* so the value read at the end of each millisecond is the dc solution.
.options noopiter gminsteps=0 method=gear

.control
set wr_singlescale
set wr_vecnames

* S11, S10 and S00 in turn; i(vout) is the current out of OUT
* S10 and S00 are read only on the points halfway along the 25 mV grid, and the fit takes S11 there
* too. The model is judged on the other S11 points, both ends of 0.7 to 1.05 V among them.
* S11 at all 29 points
tran 0.1m 29m 0 0.2m
let i_s11 = vector(29)
let v_s11 = vector(29)
let k = 0
while k < 29
  let at_k = k*1m + 0.99m
  meas tran i_k find i(vout) at=$&at_k
  let i_s11[k] = i_k
  let v_s11[k] = 0.7 + k*0.0125
  let k = k + 1
end

* S10 at the 14 midpoints
alterparam dn_on=0
reset
tran 0.1m 29m 0 0.2m
let i_s10 = vector(14)
let v_mid = vector(14)
let k = 0
while k < 14
  let at_k = (2*k + 1)*1m + 0.99m
  meas tran i_k find i(vout) at=$&at_k
  let i_s10[k] = i_k
  let v_mid[k] = 0.7125 + k*0.025
  let k = k + 1
end

* S00 at the 14 midpoints
alterparam up_on=0
reset
tran 0.1m 29m 0 0.2m
let i_s00 = vector(14)
let k = 0
while k < 14
  let at_k = (2*k + 1)*1m + 0.99m
  meas tran i_k find i(vout) at=$&at_k
  let i_s00[k] = i_k
  let k = k + 1
end

* one file a state: the output voltage and i(vout)
setplot new
let v-sweep = tran1.v_s11
let i(vout) = tran1.i_s11
setscale v-sweep
wrdata dc_s11.txt i(vout)
setplot new
let v-sweep = tran2.v_mid
let i(vout) = tran2.i_s10
setscale v-sweep
wrdata dc_s10.txt i(vout)
setplot new
let v-sweep = tran2.v_mid
let i(vout) = tran3.i_s00
setscale v-sweep
wrdata dc_s00.txt i(vout)
.endc
