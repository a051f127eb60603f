# Synthetic load-step records for the extractors. The tests build each record from these numbers,
# so the answers below are exact up to sampling.

[known_dip]
level = 1.2
load = [[0.0, 0.0], [10e-6, 0.0], [10.1e-6, 20.0], [30e-6, 20.0], [30.1e-6, 0.2], [50e-6, 0.2]]
dips = [[10.2e-6, -0.123, 0.3e-6]]     # time, depth in V (negative is down), width in s
undershoot_mv = 123.0
overshoot_mv = 0.0

[swapped_polarity]
level = 1.2
load = [[0.0, 20.0], [10e-6, 20.0], [10.1e-6, 0.2], [30e-6, 0.2], [30.1e-6, 20.0], [50e-6, 20.0]]
dips = [[10.2e-6, 0.080, 0.3e-6]]
undershoot_mv = 0.0
overshoot_mv = 80.0

[small_then_large]
level = 1.2
load = [[0.0, 0.0], [10e-6, 0.0], [10.1e-6, 20.0], [30e-6, 20.0], [30.1e-6, 0.2], [50e-6, 0.2]]
dips = [[10.3e-6, -0.060, 0.2e-6], [12e-6, -0.140, 0.2e-6]]
undershoot_mv = 140.0

[large_then_small]
level = 1.2
load = [[0.0, 0.0], [10e-6, 0.0], [10.1e-6, 20.0], [30e-6, 20.0], [30.1e-6, 0.2], [50e-6, 0.2]]
dips = [[10.3e-6, -0.140, 0.2e-6], [12e-6, -0.060, 0.2e-6]]
undershoot_mv = 140.0

[exponential_recovery]
level = 1.2
edge = 10e-6
drop = 0.2
tau = 1e-6
band = 0.036
settle_us = 1.7148          # tau * ln(0.2 / 0.036)

# Ringing after the edges, as corner points [time after the edge in s, offset from the level in mV].
# Counted by hand: each leg longer than 10 mV against the last extreme is one swing.

[ringing_four]
level = 1.2
load = [[0.0, 0.0], [10e-6, 0.0], [10.1e-6, 20.0], [30e-6, 20.0], [30.1e-6, 0.2], [50e-6, 0.2]]
# -50, +30, -20, then +12 with a 9 mV wiggle inside it, -5, and a 5 mV rise that is too small
rising = [[0.0, 0.0], [20e-9, -50.0], [60e-9, 30.0], [100e-9, -20.0], [130e-9, -3.0], [140e-9, -12.0], [180e-9, 12.0], [220e-9, -5.0], [260e-9, 0.0]]
falling = []
swing_count = 4

[ringing_four_swapped]
level = 1.2
load = [[0.0, 20.0], [10e-6, 20.0], [10.1e-6, 0.2], [30e-6, 0.2], [30.1e-6, 20.0], [50e-6, 20.0]]
rising = [[0.0, 0.0], [20e-9, 50.0], [60e-9, -30.0], [100e-9, 20.0], [130e-9, 3.0], [140e-9, 12.0], [180e-9, -12.0], [220e-9, 5.0], [260e-9, 0.0]]
falling = []
swing_count = 4

# A swing 2.5 us after the edge lies outside the 2 us span and is not counted.
[late_swing]
level = 1.2
load = [[0.0, 0.0], [10e-6, 0.0], [10.1e-6, 20.0], [30e-6, 20.0], [30.1e-6, 0.2], [50e-6, 0.2]]
rising = [[0.0, 0.0], [50e-9, -60.0], [400e-9, 0.0], [2.5e-6, 0.0], [2.6e-6, -40.0], [2.7e-6, 0.0]]
falling = []
swing_count = 1

[two_then_five]
level = 1.2
load = [[0.0, 0.0], [10e-6, 0.0], [10.1e-6, 20.0], [30e-6, 20.0], [30.1e-6, 0.2], [50e-6, 0.2]]
rising = [[0.0, 0.0], [30e-9, -80.0], [90e-9, 20.0], [200e-9, 0.0]]
falling = [[0.0, 0.0], [30e-9, 80.0], [70e-9, -40.0], [110e-9, 30.0], [150e-9, -25.0], [190e-9, 20.0], [230e-9, -5.0], [300e-9, 0.0]]
swing_count = 5

[five_then_two]
level = 1.2
load = [[0.0, 0.0], [10e-6, 0.0], [10.1e-6, 20.0], [30e-6, 20.0], [30.1e-6, 0.2], [50e-6, 0.2]]
rising = [[0.0, 0.0], [30e-9, -80.0], [70e-9, 40.0], [110e-9, -30.0], [150e-9, 25.0], [190e-9, -20.0], [230e-9, 5.0], [300e-9, 0.0]]
falling = [[0.0, 0.0], [30e-9, 80.0], [90e-9, -20.0], [200e-9, 0.0]]
swing_count = 5

# Line transients: the input ramps 1.5 to 1.8 V in 10 us and back, and vout carries corner points
# [time after the start of each ramp in s, offset from the level in mV] as above.
# Inside the ramp: -20, +20, -20 and back to 0 give 3 swings, then -30 and back give 2 more 1.45 us
# after the ramp's end. The -40 mV dip 3 us after the end lies outside the window.
[line_ringing_in_ramp]
level = 1.2
supply = [[0.0, 1.5], [10e-6, 1.5], [20e-6, 1.8], [40e-6, 1.8], [50e-6, 1.5], [70e-6, 1.5]]
rising = [[0.0, 0.0], [6e-6, 0.0], [6.05e-6, -20.0], [6.1e-6, 20.0], [6.15e-6, -20.0], [6.2e-6, 0.0], [11.3e-6, 0.0], [11.35e-6, -30.0], [11.4e-6, 0.0], [13e-6, 0.0], [13.05e-6, -40.0], [13.1e-6, 0.0]]
falling = []
deviation_mv = 40.0
swing_count = 5
swing_count_from_start = 0

# The worse edge is picked for both figures, whichever edge it is.
[line_rising_worse]
level = 1.2
supply = [[0.0, 1.5], [10e-6, 1.5], [20e-6, 1.8], [40e-6, 1.8], [50e-6, 1.5], [70e-6, 1.5]]
rising = [[0.0, 0.0], [3e-6, 65.0], [3.2e-6, 30.0], [3.4e-6, 50.0], [3.6e-6, 20.0], [9e-6, 0.0]]
falling = [[0.0, 0.0], [4e-6, -20.0], [9e-6, 0.0]]
deviation_mv = 65.0
swing_count = 3

[line_falling_worse]
level = 1.2
supply = [[0.0, 1.5], [10e-6, 1.5], [20e-6, 1.8], [40e-6, 1.8], [50e-6, 1.5], [70e-6, 1.5]]
rising = [[0.0, 0.0], [4e-6, 20.0], [9e-6, 0.0]]
falling = [[0.0, 0.0], [3e-6, -65.0], [3.2e-6, -30.0], [3.4e-6, -50.0], [3.6e-6, -20.0], [9e-6, 0.0]]
deviation_mv = 65.0
swing_count = 3

# Load patterns: edges 200 ns apart are one pattern, judged from the level before its first edge.
# In the drop, vout rises 60 mV after the release and has fallen some 13 mV below its level when
# the load returns, on a 40 mV trough that carries the 110 mV dip: 150 mV from the level.
[pattern_drop]
level = 1.2
load = [[0.0, 20.0], [10e-6, 20.0], [10.1e-6, 0.2], [10.3e-6, 0.2], [10.4e-6, 20.0], [20e-6, 20.0]]
dips = [[10.15e-6, 0.060, 0.1e-6], [10.45e-6, -0.040, 0.4e-6], [10.45e-6, -0.110, 0.04e-6]]
undershoot_mv = 150.0
overshoot_mv = 60.0

[pattern_burst]
level = 1.2
load = [[0.0, 0.2], [10e-6, 0.2], [10.1e-6, 20.0], [10.3e-6, 20.0], [10.4e-6, 0.2], [20e-6, 0.2]]
dips = [[10.1e-6, -0.080, 0.1e-6], [10.5e-6, 0.120, 0.1e-6]]
undershoot_mv = 80.0
overshoot_mv = 120.0

# Two bursts, the worse dip in the first or the second, and a lone rise with a deep dip that is
# a plain step and must not count.
[patterns_worse_first]
level = 1.2
load = [[0.0, 0.2], [10e-6, 0.2], [10.1e-6, 20.0], [10.3e-6, 20.0], [10.4e-6, 0.2], [20e-6, 0.2], [20.1e-6, 20.0], [20.3e-6, 20.0], [20.4e-6, 0.2], [30e-6, 0.2], [30.1e-6, 20.0], [40e-6, 20.0]]
dips = [[10.15e-6, -0.200, 0.1e-6], [20.15e-6, -0.100, 0.1e-6], [30.15e-6, -0.300, 0.1e-6]]
undershoot_mv = 200.0

[patterns_worse_second]
level = 1.2
load = [[0.0, 0.2], [10e-6, 0.2], [10.1e-6, 20.0], [10.3e-6, 20.0], [10.4e-6, 0.2], [20e-6, 0.2], [20.1e-6, 20.0], [20.3e-6, 20.0], [20.4e-6, 0.2], [30e-6, 0.2], [30.1e-6, 20.0], [40e-6, 20.0]]
dips = [[10.15e-6, -0.100, 0.1e-6], [20.15e-6, -0.200, 0.1e-6], [30.15e-6, -0.300, 0.1e-6]]
undershoot_mv = 200.0
