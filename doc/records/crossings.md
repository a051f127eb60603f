# Block testbenches at the crossings

Written by `make crossings` (records/write.py), which runs `signoff sim` below; do not edit by hand. Every figure comes from the netlists that the configuration names (the schematic, or the extracted core where ldo_core has a layout).

Each block's shortest testbenches (bias start-up, regulation, quiescent current, start-up, loop gain, both load steps) at the corners that the specification's ranges allow besides tt, ss_cold and ff_hot. Every row of the project's configuration that these testbenches print is judged at each corner, including rows that CI holds at tt alone.

## ss_hot_low: ss, 1.5 V, 85 C, wcs passives

    signoff sim --corner ss_hot_low --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1962 | V | ss_hot_low high_range=0 | 1.1962 | 1.1998 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.1962 | V | ss_hot_low high_range=0 | 1.1962 | 1.1998 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 206.97 | mV | ss_hot_low | 206.97 | 206.97 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 146.23 | mV | ss_hot_low | 146.23 | 146.23 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 147.77 | mV | ss_hot_low | 147.77 | 147.77 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 62.36 | deg | ss_hot_low high_range=0 load_fraction=0 | 62.36 | 99.06 | met on the schematic |
| input current with no load, low range | at most 40 | 22.359 | uA | ss_hot_low high_range=0 | 22.359 | 22.359 | met on the schematic |
| input current with no load, high range | at most 170 | 110.58 | uA | ss_hot_low high_range=1 | 110.58 | 110.58 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 66.712 | us | ss_hot_low high_range=0 | 47.348 | 66.712 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.1998 | V | ss_hot_low high_range=1 | 1.1973 | 1.1998 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 145.88 | us | ss_hot_low | 145.88 | 145.88 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 206.97 | mV | ss_hot_low | 206.97 | 206.97 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.0776 | us | ss_hot_low | 1.0776 | 1.0776 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 2.3261 | us | ss_hot_low | 2.3261 | 2.3261 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 174.17 | mV | ss_hot_low | 174.17 | 174.17 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 22.404 | mV | ss_hot_low | 22.404 | 22.404 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 184.95 | mV | ss_hot_low | 184.95 | 184.95 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | ss_hot_low | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ss_hot_low | 3 | 3 | met on the schematic |

signoff sim exited with status 0.

## ff_hot_low: ff, 1.5 V, 85 C, bcs passives

    signoff sim --corner ff_hot_low --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1964 | V | ff_hot_low high_range=0 | 1.1964 | 1.2003 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.1964 | V | ff_hot_low high_range=0 | 1.1964 | 1.2003 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 215.13 | mV | ff_hot_low | 215.13 | 215.13 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 171.29 | mV | ff_hot_low | 171.29 | 171.29 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 147.81 | mV | ff_hot_low | 147.81 | 147.81 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 63.8 | deg | ff_hot_low high_range=0 load_fraction=0 | 63.8 | 98.71 | met on the schematic |
| input current with no load, low range | at most 40 | 32.023 | uA | ff_hot_low high_range=0 | 32.023 | 32.023 | met on the schematic |
| input current with no load, high range | at most 170 | 145.3 | uA | ff_hot_low high_range=1 | 145.3 | 145.3 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 45.023 | us | ff_hot_low high_range=0 | 27.095 | 45.023 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2003 | V | ff_hot_low high_range=1 | 1.1977 | 1.2003 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 130.81 | us | ff_hot_low | 130.81 | 130.81 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 215.13 | mV | ff_hot_low | 215.13 | 215.13 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.5482 | us | ff_hot_low | 0.5482 | 0.5482 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.2733 | us | ff_hot_low | 1.2733 | 1.2733 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 110.63 | mV | ff_hot_low | 110.63 | 110.63 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 24.447 | mV | ff_hot_low | 24.447 | 24.447 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 170.02 | mV | ff_hot_low | 170.02 | 170.02 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 2 | swings | ff_hot_low | 2 | 2 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ff_hot_low | 3 | 3 | met on the schematic |

signoff sim exited with status 0.

## ff_cold_high: ff, 1.8 V, -20 C, bcs passives

    signoff sim --corner ff_cold_high --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1983 | V | ff_cold_high high_range=0 | 1.1983 | 1.2007 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.1983 | V | ff_cold_high high_range=0 | 1.1983 | 1.2007 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 122.24 | mV | ff_cold_high | 122.24 | 122.24 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 97.373 | mV | ff_cold_high | 97.373 | 97.373 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 93.538 | mV | ff_cold_high | 93.538 | 93.538 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 56.39 | deg | ff_cold_high high_range=1 load_fraction=1 | 56.39 | 88.95 | met on the schematic |
| input current with no load, low range | at most 40 | 24.859 | uA | ff_cold_high high_range=0 | 24.859 | 24.859 | met on the schematic |
| input current with no load, high range | at most 170 | 110.83 | uA | ff_cold_high high_range=1 | 110.83 | 110.83 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 44.129 | us | ff_cold_high high_range=0 | 27.358 | 44.129 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2007 | V | ff_cold_high high_range=1 | 1.1994 | 1.2007 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 118.2 | us | ff_cold_high | 118.2 | 118.2 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 122.24 | mV | ff_cold_high | 122.24 | 122.24 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.55151 | us | ff_cold_high | 0.55151 | 0.55151 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.1086 | us | ff_cold_high | 1.1086 | 1.1086 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 119.63 | mV | ff_cold_high | 119.63 | 119.63 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 17.335 | mV | ff_cold_high | 17.335 | 17.335 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 116.18 | mV | ff_cold_high | 116.18 | 116.18 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 5 | swings | ff_cold_high | 5 | 5 | missed on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ff_cold_high | 3 | 3 | met on the schematic |

signoff sim exited with status 1.

## tt_wcs: tt, 1.65 V, 27 C, wcs passives

    signoff sim --corner tt_wcs --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1973 | V | tt_wcs high_range=0 | 1.1973 | 1.2003 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.1973 | V | tt_wcs high_range=0 | 1.1973 | 1.2003 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 157.81 | mV | tt_wcs | 157.81 | 157.81 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 111.27 | mV | tt_wcs | 111.27 | 111.27 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 117.98 | mV | tt_wcs | 117.98 | 117.98 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 60.83 | deg | tt_wcs high_range=1 load_fraction=1 | 60.83 | 91.77 | met on the schematic |
| input current with no load, low range | at most 40 | 19.503 | uA | tt_wcs high_range=0 | 19.503 | 19.503 | met on the schematic |
| input current with no load, high range | at most 170 | 95.995 | uA | tt_wcs high_range=1 | 95.995 | 95.995 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 67.614 | us | tt_wcs high_range=0 | 49.199 | 67.614 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2002 | V | tt_wcs high_range=1 | 1.1982 | 1.2002 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 131.61 | us | tt_wcs | 131.61 | 131.61 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 157.81 | mV | tt_wcs | 157.81 | 157.81 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.0142 | us | tt_wcs | 1.0142 | 1.0142 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 2.463 | us | tt_wcs | 2.463 | 2.463 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 154.18 | mV | tt_wcs | 154.18 | 154.18 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 18.403 | mV | tt_wcs | 18.403 | 18.403 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 156.72 | mV | tt_wcs | 156.72 | 156.72 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 6 | swings | tt_wcs | 6 | 6 | missed on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | tt_wcs | 3 | 3 | met on the schematic |

signoff sim exited with status 1.

## tt_bcs: tt, 1.65 V, 27 C, bcs passives

    signoff sim --corner tt_bcs --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1973 | V | tt_bcs high_range=0 | 1.1973 | 1.2002 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.1973 | V | tt_bcs high_range=0 | 1.1973 | 1.2002 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 145.14 | mV | tt_bcs | 145.14 | 145.14 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 115.06 | mV | tt_bcs | 115.06 | 115.06 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 115.54 | mV | tt_bcs | 115.54 | 115.54 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 64.01 | deg | tt_bcs high_range=1 load_fraction=0 | 64.01 | 87.89 | met on the schematic |
| input current with no load, low range | at most 40 | 27.843 | uA | tt_bcs high_range=0 | 27.843 | 27.843 | met on the schematic |
| input current with no load, high range | at most 170 | 124.86 | uA | tt_bcs high_range=1 | 124.86 | 124.86 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 44.422 | us | tt_bcs high_range=0 | 26.967 | 44.422 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2002 | V | tt_bcs high_range=1 | 1.1984 | 1.2002 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 132.01 | us | tt_bcs | 132.01 | 132.01 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 145.14 | mV | tt_bcs | 145.14 | 145.14 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.59371 | us | tt_bcs | 0.59371 | 0.59371 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.3167 | us | tt_bcs | 1.3167 | 1.3167 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 120.77 | mV | tt_bcs | 120.77 | 120.77 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 21.681 | mV | tt_bcs | 21.681 | 21.681 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 138.92 | mV | tt_bcs | 138.92 | 138.92 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | tt_bcs | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | tt_bcs | 3 | 3 | met on the schematic |

signoff sim exited with status 0.
