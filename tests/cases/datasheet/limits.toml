# rows of a small case: both limits, a lower limit, an upper limit, and a row whose bench is not built
kind = "models"
kit = "sky130"

[[corner]]
name = "tt_1v80_27c"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_1v62_0c"
process = "ss"
vdd = 1.62
temp = 0

[[spec]]
name = "vout"
about = "Regulated output VOUT"
figure = "vout.vout"
min = 0.90
max = 1.10
unit = "V"
at = {iload = [0, 5e-4]}

[[spec]]
name = "vout_sigma"
about = "Mismatch sigma of VOUT"
figure = "vout.vout"
max = 0.012
unit = "V"
samples = 30
statistic = "sigma"
at = {iload = 5e-4}

[[spec]]
name = "phase_margin"
about = "Loop phase margin"
figure = "loop.pm_deg"
min = 50
unit = "deg"
at = {iload = [0, 5e-4]}

[[spec]]
name = "wake"
about = "PD release to READY"
figure = "wake.wake_us"
max = 250
unit = "us"
at = {iload = 5e-4}

[[spec]]
name = "model_vout"
about = "Model against the transistors on VOUT"
figure = "model.vout_err_mv"
max = 4
unit = "mV"
