# the one-stage row of known values for tests/test_datasheet.py
kind = "analog"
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
name = "stage_steps"
figure = "stage_steps.step_err_db"
max = 0.3
unit = "dB"
about = "Largest deviation of an adjacent step from 1 dB, one gain stage, taps 0 to 15, 1 MHz"
cell = "gain_stage"
