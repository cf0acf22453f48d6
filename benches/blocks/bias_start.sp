* Modrin bias alone, preset release after enable
.include ../../cells/modrin_bias.spice

VDD vdd 0 {vdd}
IREF vdd iref 10u

* EN rises at 0.1 us
VEN enraw 0 PWL(0 0 0.1u 0 0.101u {vdd})
REN enraw en 500

XBIAS vdd 0 iref en vbp vbpc vbn vbnc vcp iba pre preb modrin_bias
XMIBA iba iba 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
tran 2n 1.5u
meas tran pre_fall when v(pre)=0.5*v(vdd) fall=1
let t_pre_us = (pre_fall - 0.1e-6)*1e6
echo "t_pre_us = $&t_pre_us"
.endc
.end
