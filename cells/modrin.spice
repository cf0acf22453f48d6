.include modrin_bias.spice
.include modrin_pump.spice
.include modrin_replica.spice
.include modrin_core.spice
.include modrin_amp.spice

.subckt modrin VDD VSS IREF EN UP DN OUT

* BLOCKS
Xbias VDD VSS IREF EN VBP VBPC VBN VBNC VCP IBA PRE PREB modrin_bias
Xcore VDD VSS UP DN OUT REP PRE PREB VBP VBPC VBN VBNC VCN modrin_core
Xamp VDD VSS EN PRE PREB IBA VCP REP OUT VCN modrin_amp

* ESTIMATED WIRE LOADS
* The kit has no wire device, so the routing estimate is a plain capacitor to VSS. These go once
* the top is drawn and extracted. VBP carries the whole 30 fF that the supply rejection budget allows.
Cw_vbp VBP VSS 30f
Cw_vbpc VBPC VSS 20f
Cw_vbn VBN VSS 20f
Cw_vbnc VBNC VSS 20f
Cw_vcp VCP VSS 10f
Cw_iba IBA VSS 15f
Cw_vcn VCN VSS 25f
Cw_rep REP VSS 25f
Cw_out OUT VSS 30f
Cw_pre PRE VSS 10f
Cw_preb PREB VSS 10f
Cw_up UP VSS 5f
Cw_dn DN VSS 5f

.ends modrin
