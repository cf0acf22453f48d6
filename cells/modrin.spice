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

.ends modrin
