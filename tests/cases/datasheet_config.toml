[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "charge"
figure = "locked.qnet_fc"
max = 4
unit = "fC"
about = "Net charge per cycle, |mean over whole cycles|, output at 0.85 V"

[[spec]]
name = "charge_mismatch"
figure = "locked.qnet_fc"
max = 4
unit = "fC"
samples = 3
at = {vdd = 1.62}
about = "Net charge per cycle at 1.62 V in each mismatch sample"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "Replica amplifier phase margin with its real load"

[[spec]]
name = "psr"
figure = "psr.psr_db"
min = 30
unit = "dB"
about = "Supply rejection of the pump current at 1 MHz"

[[spec]]
name = "model_match"
figure = "model.curve_err_pp"
max = 0.5
unit = "pp"
about = "Verilog-A model against the transistors: mismatch-versus-output curve, largest difference"

[[spec]]
name = "spur"
figure = "model.spur_dbc"
max = -70
unit = "dBc"
stretch = true
about = "Stretch: reference spur, an estimate by the model"

[[spec]]
name = "linearity"
figure = "linearity.lin_worst_fc"
max = 1
unit = "fC"
stretch = true
about = "Stretch: worst departure of charge per cycle from its best straight line"
