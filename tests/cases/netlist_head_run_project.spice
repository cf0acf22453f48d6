* The cells of bench model
* modrin, extracted by the project
* modrin
.subckt modrin VDD VSS IREF EN UP DN OUT
.ends modrin
