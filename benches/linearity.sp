* Modrin charge per cycle against a phase error that changes every cycle
.include ../cells/modrin.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en 0 {vdd}

* PFD STAND-IN
* Eight matched cycles, then a fixed-seed phase error within 1 ns each way, new every cycle
.include linearity_drive.inc
Rup up_s up 500
Rdn dn_s dn 500

* DEVICE UNDER TEST
Xdut vdd 0 iref en up dn out modrin

* LOOP FILTER
Vfilter out filt 0
XC1 filt 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XR2 filt mid 0 sky130_fd_pr__res_high_po w=2 l=85
XC2 mid 0 sky130_fd_pr__cap_mim_m3_1 w=273.7 l=273.7
.ic v(filt)=0.85 v(mid)=0.85 v(out)=0.85

* SOLVER
* The default truncation-error factor (trtol 7) let the charge per cycle move by up to 0.15 fC
* with the step limit. With trtol 1 it holds within 0.01 fC from 25 to 50 ps.
.options trtol=1

.tran 10p 1615n 0 50p

.control
save v(up) v(dn) i(vfilter)
run
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(up) v(dn) i(vfilter)
.endc

.end
