.subckt modrin_core VDD VSS UP DN OUT REP PRE PREB VBP VBPC VBN VBNC VCN

XPUMP VDD VSS UP DN OUT REP VBP VBPC VBN VBNC VCN modrin_pump
XREPLICA VDD VSS OUT PRE PREB REP VBP VBPC VBN VBNC VCN modrin_replica

.ends modrin_core
