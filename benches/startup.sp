* Modrin start-up from enable: time until the pump current holds within 2 percent
.include ../cells/modrin.spice

* tlow = 0 starts from the EN-low operating point. A positive tlow starts enabled and takes EN
* low for that long first, which checks that a short disable still gives a full preset.
.param tlow=0
.param vout=0.85
.param en_start={tlow > 0 ? vdd : 0}
.param en_rise={100.05n + max(tlow, 50p)}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en_s 0 pwl(0 {en_start} 100n {en_start} 100.05n 0 {en_rise} 0 {en_rise+50p} {vdd})
Ren en_s en 500

* STATIC PFD LEVELS
* dn_on selects S11 (1) or S10 (0)
.param dn_on=0
Vup up_s 0 {vdd}
Vdn dn_s 0 {dn_on*vdd}
Rup up_s up 500
Rdn dn_s dn 500

* DEVICE UNDER TEST
* The run starts from the EN-low operating point, with no initial condition inside.
Xdut vdd 0 iref en up dn out modrin
Vout out 0 {vout}

* SOLVER
* With the default truncation-error factor (trtol 7) the current into the held OUT of the schematic
* rang from step to step at ff_hot, 2.4 uA each way about its mean, and the 2 percent band never
* held. trtol 1, as in the locked bench, damps it.
.options trtol=1

.control
save i(vout) v(en)

* S10: IUP within 2 percent of its final value
tran 1n 10u 0 5n
meas tran t_enable when v(en)=0.9 rise=1
meas tran iup_final avg i(vout) from=9u to=10u
let up_out = abs(i(vout) - iup_final) gt 0.02*abs(iup_final)
let up_last = vecmax(time*up_out)

* S11: IUP - IDN within 2 uA of its final value
alterparam dn_on=1
reset
tran 1n 10u 0 5n
meas tran inet_final avg i(vout) from=9u to=10u
let net_out = abs(i(vout) - inet_final) gt 2u
let net_last = vecmax(time*net_out)

* WAVEFORMS
* The S10 current is interpolated onto the S11 time points to share one time column.
set wr_singlescale
set wr_vecnames
let iup = interpolate(tran1.i(vout))
let inet = i(vout)
wrdata startup.txt iup inet

* FIGURES
let up_us = (tran1.up_last - tran1.t_enable)*1e6
let net_us = (net_last - tran1.t_enable)*1e6
let t_settle_us = (up_us + net_us + abs(up_us - net_us))/2
let iup_final_ua = tran1.iup_final*1e6
let inet_final_ua = inet_final*1e6
print t_settle_us up_us net_us iup_final_ua inet_final_ua
.endc

.end
