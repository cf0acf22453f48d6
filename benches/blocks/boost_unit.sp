* Modrin boost, one range unit's current into OUT, bias from modrin_bias
.include ../../cells/modrin_bias.spice
.include ../../cells/modrin_boost.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 10u

* ENABLE
* EN rises at 0.1 us. The unit's steering is released about 1 to 1.5 us later.
VEN enraw 0 PWL(0 0 0.1u 0 0.101u {vdd})
REN enraw en 500

* RANGE AND PUMP STATE
* RANGE0 high and RANGE1 low, UP high and DN low, each through the 500 Ohm of a driver.
VR0 r0in 0 {vdd}
RR0 r0in range0 500
VR1 r1in 0 0
RR1 r1in range1 500
VUP upin 0 {vdd}
RUP upin up 500
VDN dnin 0 0
RDN dnin dn 500

* DEVICE UNDER TEST
XBIAS vdd 0 iref en vbp vbpc vbn vbnc vcp iba pre preb modrin_bias
XBOOST vdd 0 en range0 range1 up dn out rep vbp vbpc vbn vbnc modrin_boost
XMIBA iba iba 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VOUT out 0 0.85
VREP rep 0 0.85

.options trtol=1
.control
tran 5n 4u 0 5n
meas tran iout avg i(VOUT) from=3.5u to=4u
let iup_ua = iout*1e6
echo "iup_ua = $&iup_ua"
.endc
.end
