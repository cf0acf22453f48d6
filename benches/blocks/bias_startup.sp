* Modrin bias start-up and preset timer
.include ../../cells/modrin_bias.spice
.include ../../cells/modrin_pump.spice
.include ../../cells/modrin_replica.spice
.include ../../cells/modrin_core.spice

.param supply=1.8
.temp 27

* SUPPLY AND REFERENCE
VDD vdd 0 {supply}
IREF vdd iref 10u

* ENABLE
* Rises at 0.1 us, then drops for 0.1 us at 1.5 us.
VEN enraw 0 PWL(0 0 0.1u 0 0.101u {supply} 1.5u {supply} 1.501u 0 1.6u 0 1.601u {supply})
REN enraw en 500

* CORE AS LOAD, S00
VUP up 0 0
VDN dn 0 0
VOUT out 0 0.85
XBIAS vdd 0 iref en vbp vbpc vbn vbnc vcp iba pre preb modrin_bias
XCORE vdd 0 up dn out rep pre preb vbp vbpc vbn vbnc vcn modrin_core

* The amplifier is left out, so VCN follows VCP and REP drifts once PRE falls.
EVCN vcn 0 vcp 0 1
XMIBA iba iba 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
tran 2n 2.5u
meas tran vbp_final find v(vbp) at=1.45u
meas tran vbn_final find v(vbn) at=1.45u
meas tran vbpc_final find v(vbpc) at=1.45u
meas tran vbnc_final find v(vbnc) at=1.45u
meas tran pre_fall when v(pre)=0.9 fall=1
meas tran pre_min_pulse min v(pre) from=1.45u to=1.55u
meas tran pre_max_pulse max v(pre) from=1.5u to=1.65u
meas tran pre_fall2 when v(pre)=0.9 fall=2
let vbp_err = abs(v(vbp)-vbp_final)/vbp_final
let vbn_err = abs(v(vbn)-vbn_final)/vbn_final
meas tran vbp_settle when vbp_err=0.01 cross=last from=0.1u to=1.45u
meas tran vbn_settle when vbn_err=0.01 cross=last from=0.1u to=1.45u
let t_pre_us = (pre_fall - 0.1e-6)*1e6
let t_pre2_us = (pre_fall2 - 1.6e-6)*1e6
let t_vbp_us = (vbp_settle - 0.1e-6)*1e6
let t_vbn_us = (vbn_settle - 0.1e-6)*1e6
let pre_pulse_frac = pre_max_pulse/v(vdd)[0]
echo "t_pre_us = $&t_pre_us"
echo "t_pre_after_pulse_us = $&t_pre2_us"
echo "t_vbp_us = $&t_vbp_us"
echo "t_vbn_us = $&t_vbn_us"
echo "pre_pulse_frac = $&pre_pulse_frac"
.endc
.end
