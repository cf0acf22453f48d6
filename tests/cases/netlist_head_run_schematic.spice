* The cells of bench model
* modrin
.subckt modrin_bias VDD VSS IREF EN VBP VBPC VBN VBNC VCP IBA PRE PREB
.ends
