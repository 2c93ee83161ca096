kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"

[[corner]]
name = "slow_cold"

[[spec]]
name = "gain"
figure = "gain.gain"
min = 9.8
max = 10.2
unit = "V/V"
about = "Gain after calibration"

[[spec]]
name = "sigma"
figure = "gain.deviation"
max = 1.0
unit = "%"
about = "Pixel-to-pixel gain sigma"

[[spec]]
name = "noise_low"
figure = "gain.noise"
max = 250
unit = "uVrms"
about = "Input-referred noise"
stretch = true
