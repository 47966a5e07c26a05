# rows of known values for tests/test_datasheet.py, in the form of signoff/pga.limits.toml
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "cold"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "step_min"
figure = "steps.step_min_db"
min = 0.7
unit = "dB"
about = "Smallest adjacent gain step, codes 0 to 30, 1 MHz"

[[spec]]
name = "hp"
figure = "hp.hp_khz"
min = 50
max = 400
unit = "kHz"
about = "High-pass corner at code 30"

[[spec]]
name = "noise"
figure = "noise.vn_in_nv"
max = 18
unit = "nV/rtHz"
corners = ["slow"]
about = "Input-referred noise at 1 MHz, code 30"

[[spec]]
name = "noise_stretch"
figure = "noise.vn_in_nv"
max = 12
unit = "nV/rtHz"
corners = ["slow"]
stretch = true
about = "Input-referred noise at 1 MHz, code 30 (stretch)"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 25
unit = "mV"
samples = 2
about = "Output offset magnitude after cancellation, code 30, no trim"

[[spec]]
name = "idd"
figure = "idd.idd_ma"
max = 6
unit = "mA"
corners = ["tt"]
about = "Supply current at 3.3 V"

[[spec]]
name = "thd_stretch"
figure = "model.thd_dbc"
max = -50
unit = "dBc"
stretch = true
about = "THD at 0.5 V peak differential output, 2 MHz, code 15, from the model (stretch)"
