* modrin_amp supply gain from VDD to VCN at 1 MHz, open loop at its operating point
.include ../../cells/modrin_amp.spice

* SUPPLIES AND CONTROLS
VDD vdd 0 {vdd} ac 1
VEN en 0 {vdd}
VPRE pre 0 0
VPREB preb 0 {vdd}
IBA vdd iba 10u
VCP vcp 0 0.75

* INPUTS
* INM follows VCN through a 1e9 H / 1 kF low-pass, offset by 0.1 V, so the operating point
* has VCN near VCP with both inputs at 0.85 V while the AC sees an open loop.
VINP inp 0 0.85
LDC vcn hold 1e9
CDC hold 0 1e3
EFB inm shift hold 0 1
VSHIFT shift 0 0.1

XAMP vdd 0 en pre preb iba vcp inp inm vcn modrin_amp
CLOAD vcn 0 0.5p

.control
op
let v_vcn = v(vcn)
print v_vcn
ac lin 1 1meg 1meg
let vdd_to_vcn_db = db(v(vcn))
print vdd_to_vcn_db
.endc

.end
