* Modrin bias and core, DC currents and bias point
.include ../../cells/modrin_bias.spice
.include ../../cells/modrin_pump.spice
.include ../../cells/modrin_replica.spice
.include ../../cells/modrin_core.spice

.param supply=1.8
.temp 27

* SUPPLY AND REFERENCE
VDD vdd 0 {supply}
IREF vdd iref 10u
VEN en 0 {supply}

* PUMP STATE
* VSTATEUP and VSTATEDN hold 1 or 0, the drivers scale them to the supply.
VSTATEUP stateup 0 1
VSTATEDN statedn 0 1
BUP up 0 V=V(vdd)*V(stateup)
BDN dn 0 V=V(vdd)*V(statedn)

* DEVICE UNDER TEST
XBIAS vdd 0 iref en vbp vbpc vbn vbnc vcp iba pre preb modrin_bias
XCORE vdd 0 up dn out rep pre preb vbp vbpc vbn vbnc vcn modrin_core
VOUT out 0 0.85

* AMPLIFIER STAND-IN
* Gain 1000 around mid-supply, limited to the rails so that S10 converges.
BAMP vcn 0 V=0.9+0.9*tanh(1111*V(rep,out))
XMIBA iba iba 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* S11 OPERATING POINT AT 0.85 V
alter VSTATEUP dc=1
alter VSTATEDN dc=1
op
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vbn_v = v(vbn)
let vbnc_v = v(vbnc)
let vcp_v = v(vcp)
let vcn_v = v(vcn)
let iba_v = v(iba)
let rep_off = (v(rep) - v(out))*1000
let idd = -i(VDD)*1e6
echo "vbp = $&vbp_v"
echo "vbpc = $&vbpc_v"
echo "vbn = $&vbn_v"
echo "vbnc = $&vbnc_v"
echo "vcp = $&vcp_v"
echo "vcn = $&vcn_v"
echo "iba_node = $&iba_v"
echo "rep_offset_mv = $&rep_off"
echo "idd_ua = $&idd"

* S11 SWEEP
dc VOUT 0.6 1.15 0.01
let inet = i(VOUT)
let vcn_s11 = v(vcn)
let sel = inet[10,45]
let mismatch = vecmax(abs(sel))/100e-6*100
let inet07 = inet[10]*1e6
let inet085 = inet[25]*1e6
let inet105 = inet[45]*1e6
let vcn07 = vcn_s11[10]
let vcn105 = vcn_s11[45]
echo "inet_07_ua = $&inet07"
echo "inet_085_ua = $&inet085"
echo "inet_105_ua = $&inet105"
echo "vcn_s11_07 = $&vcn07"
echo "vcn_s11_105 = $&vcn105"
echo "mismatch_pct = $&mismatch"

* S10 SWEEP
alter VSTATEDN dc=0
dc VOUT 0.6 1.15 0.01
let iup = i(VOUT)
let selup = iup[10,45]
let compliance = vecmax(abs(selup - iup[25]))/iup[25]*100
let iup07 = iup[10]*1e6
let iup085 = iup[25]*1e6
let iup105 = iup[45]*1e6

echo "iup_07_ua = $&iup07"
echo "iup_085_ua = $&iup085"
echo "iup_105_ua = $&iup105"
echo "compliance_pct = $&compliance"
* S00 LEAKAGE AT 0.85 V
alter VSTATEUP dc=0
alter VSTATEDN dc=0
op
let ileak = i(VOUT)*1e9
let sp_drop = v(xcore.xpump.sp) - v(out)
let sn_drop = v(out) - v(xcore.xpump.sn)
echo "ileak_s00_na = $&ileak"
echo "sp_drop_s00 = $&sp_drop"
echo "sn_drop_s00 = $&sn_drop"
.endc
.end
