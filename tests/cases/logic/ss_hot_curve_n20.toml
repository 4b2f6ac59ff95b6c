description = "Cold start at N = 20 (5.0 GHz) on the band curve of the ss_hot corner, which must lock with no fail"
divide = 20
duration_us = 15
seed = 16
stop_when_settled = true

# Bands 0, 4, 8, 12 and 15 at fine 0, 64 and 128 are the osc bench's ss_hot figures (moltick
# datasheet, Oscillator); the bands between them are interpolated linearly in period.
[band_curve]
codes = [0, 64, 128]
hz = [
    [5.95e9, 4.85e9, 4.05e9],
    [4.886e9, 4.094e9, 3.497e9],
    [4.145e9, 3.542e9, 3.076e9],
    [3.599e9, 3.121e9, 2.746e9],
    [3.18e9, 2.79e9, 2.48e9],
    [2.813e9, 2.502e9, 2.25e9],
    [2.522e9, 2.268e9, 2.059e9],
    [2.286e9, 2.074e9, 1.898e9],
    [2.09e9, 1.91e9, 1.76e9],
    [1.923e9, 1.77e9, 1.639e9],
    [1.78e9, 1.649e9, 1.534e9],
    [1.657e9, 1.543e9, 1.442e9],
    [1.55e9, 1.45e9, 1.36e9],
    [1.457e9, 1.368e9, 1.286e9],
    [1.374e9, 1.296e9, 1.22e9],
    [1.3e9, 1.23e9, 1.16e9],
]

[[events]]
at_us = 0.1
write = { register = "CTRL", value = 1 }
name = "start"

[expect]
cold_start_us = 10
locked = true
fail = false
state = "TRACK"
