kind = "models"

[[spec]]
name = "gain"
figure = "cds.gain"
min = 0.5
max = 1.0
unit = "V/V"

[[spec]]
name = "noise"
figure = "noise.read_noise_uv"
max = 700
unit = "uV rms"

[[spec]]
name = "noise_stretch"
figure = "noise.read_noise_uv"
max = 100
stretch = true

[[spec]]
name = "model"
figure = "model.error_mv"
max = 2
unit = "mV"
