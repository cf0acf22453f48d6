.subckt modrin VDD VSS IREF EN UP DN OUT
* modrin, extracted by Magic
.ends modrin
