# A small limits file for tools/datasheet.py's tests (tests/test_datasheet.py), in the form of
# signoff/sprquad.limits.toml.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -20
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 39.7
max = 40.3
unit = "dB"

[[spec]]
name = "noise"
figure = "noise.noise_nv"
max = 30
unit = "nV/rtHz"

[[spec]]
name = "noise_stretch"
figure = "noise.noise_nv"
max = 20
unit = "nV/rtHz"
stretch = true

[[spec]]
name = "model_gain"
figure = "model.gain_err_db"
max = 0.2
unit = "dB"
corners = ["typ"]
