* Modrin core pump current into OUT, bias from modrin_bias
.include ../../cells/modrin_bias.spice
.include ../../cells/modrin_pump.spice
.include ../../cells/modrin_replica.spice
.include ../../cells/modrin_core.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 10u
VEN en 0 {vdd}

* PUMP STATE
* UP high and DN low, each through the 500 Ohm of a driver.
VUP upin 0 {vdd}
RUP upin up 500
VDN dnin 0 0
RDN dnin dn 500

* DEVICE UNDER TEST
* VCN is tied to the bias block's VCP, and REP follows OUT.
XBIAS vdd 0 iref en vbp vbpc vbn vbnc vcp iba pre preb modrin_bias
XCORE vdd 0 up dn out rep pre preb vbp vbpc vbn vbnc vcp modrin_core
XMIBA iba iba 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VOUT out 0 0.85
EREP rep 0 out 0 1

.control
dc VOUT 0.7 1.05 0.01
let iup = i(VOUT)
let iup_ua = iup[15]*1e6
let compliance_pct = vecmax(abs(iup - iup[15]))/iup[15]*100
echo "iup_ua = $&iup_ua"
echo "compliance_pct = $&compliance_pct"
.endc
.end
