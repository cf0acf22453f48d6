* modrin, extracted by Magic
.subckt modrin VDD VSS IREF EN UP DN OUT
.ends modrin
