# Block testbenches at the crossings

Written by `make crossings` (records/write.py), which runs `signoff sim` below; do not edit by hand. Every figure comes from ldo_core extracted from its layout, beside the schematic pass device, bias and divider (records/extracted.toml). signoff's tables say 'schematic' for every row because those three blocks are schematics.

Each block's shortest testbenches (bias start-up, regulation, quiescent current, start-up, loop gain, both load steps) at the corners that the specification's ranges allow besides tt, ss_cold and ff_hot. Every row of the project's configuration that these testbenches print is judged at each corner, including rows that CI holds at tt alone.

## ss_hot_low: ss, 1.5 V, 85 C, wcs passives

    signoff sim --corner ss_hot_low --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1962 | V | ss_hot_low high_range=0 | 1.1962 | 1.1998 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.1962 | V | ss_hot_low high_range=0 | 1.1962 | 1.1998 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 206.28 | mV | ss_hot_low | 206.28 | 206.28 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 146.01 | mV | ss_hot_low | 146.01 | 146.01 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 147.99 | mV | ss_hot_low | 147.99 | 147.99 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 62.36 | deg | ss_hot_low high_range=0 load_fraction=0 | 62.36 | 99.06 | met on the schematic |
| input current with no load, low range | at most 40 | 22.358 | uA | ss_hot_low high_range=0 | 22.358 | 22.358 | met on the schematic |
| input current with no load, high range | at most 170 | 111.06 | uA | ss_hot_low high_range=1 | 111.06 | 111.06 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 66.711 | us | ss_hot_low high_range=0 | 47.347 | 66.711 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.1998 | V | ss_hot_low high_range=1 | 1.1973 | 1.1998 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 145.88 | us | ss_hot_low | 145.88 | 145.88 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 206.28 | mV | ss_hot_low | 206.28 | 206.28 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.0765 | us | ss_hot_low | 1.0765 | 1.0765 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 2.3318 | us | ss_hot_low | 2.3318 | 2.3318 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 173.63 | mV | ss_hot_low | 173.63 | 173.63 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 22.409 | mV | ss_hot_low | 22.409 | 22.409 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 184.91 | mV | ss_hot_low | 184.91 | 184.91 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | ss_hot_low | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ss_hot_low | 3 | 3 | met on the schematic |

signoff sim exited with status 0.

## ff_hot_low: ff, 1.5 V, 85 C, bcs passives

    signoff sim --corner ff_hot_low --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1964 | V | ff_hot_low high_range=0 | 1.1964 | 1.2003 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.1964 | V | ff_hot_low high_range=0 | 1.1964 | 1.2003 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 214.21 | mV | ff_hot_low | 214.21 | 214.21 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 171.29 | mV | ff_hot_low | 171.29 | 171.29 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 148.01 | mV | ff_hot_low | 148.01 | 148.01 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 63.8 | deg | ff_hot_low high_range=0 load_fraction=0 | 63.8 | 98.71 | met on the schematic |
| input current with no load, low range | at most 40 | 32.023 | uA | ff_hot_low high_range=0 | 32.023 | 32.023 | met on the schematic |
| input current with no load, high range | at most 170 | 145.9 | uA | ff_hot_low high_range=1 | 145.9 | 145.9 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 45.023 | us | ff_hot_low high_range=0 | 27.094 | 45.023 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2003 | V | ff_hot_low high_range=1 | 1.1977 | 1.2003 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 130.81 | us | ff_hot_low | 130.81 | 130.81 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 214.21 | mV | ff_hot_low | 214.21 | 214.21 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.54837 | us | ff_hot_low | 0.54837 | 0.54837 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.2739 | us | ff_hot_low | 1.2739 | 1.2739 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 110.64 | mV | ff_hot_low | 110.64 | 110.64 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 24.45 | mV | ff_hot_low | 24.45 | 24.45 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 170.03 | mV | ff_hot_low | 170.03 | 170.03 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 2 | swings | ff_hot_low | 2 | 2 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ff_hot_low | 3 | 3 | met on the schematic |

signoff sim exited with status 0.

## ff_cold_high: ff, 1.8 V, -20 C, bcs passives

    signoff sim --corner ff_cold_high --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1983 | V | ff_cold_high high_range=0 | 1.1983 | 1.2007 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.1983 | V | ff_cold_high high_range=0 | 1.1983 | 1.2007 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 122.18 | mV | ff_cold_high | 122.18 | 122.18 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 97.374 | mV | ff_cold_high | 97.374 | 97.374 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 93.705 | mV | ff_cold_high | 93.705 | 93.705 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 56.39 | deg | ff_cold_high high_range=1 load_fraction=1 | 56.39 | 88.95 | met on the schematic |
| input current with no load, low range | at most 40 | 24.859 | uA | ff_cold_high high_range=0 | 24.859 | 24.859 | met on the schematic |
| input current with no load, high range | at most 170 | 111.09 | uA | ff_cold_high high_range=1 | 111.09 | 111.09 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 44.129 | us | ff_cold_high high_range=0 | 27.358 | 44.129 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2007 | V | ff_cold_high high_range=1 | 1.1994 | 1.2007 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 118.19 | us | ff_cold_high | 118.19 | 118.19 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 122.18 | mV | ff_cold_high | 122.18 | 122.18 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.55192 | us | ff_cold_high | 0.55192 | 0.55192 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.1102 | us | ff_cold_high | 1.1102 | 1.1102 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 119.68 | mV | ff_cold_high | 119.68 | 119.68 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 17.338 | mV | ff_cold_high | 17.338 | 17.338 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 116.25 | mV | ff_cold_high | 116.25 | 116.25 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 5 | swings | ff_cold_high | 5 | 5 | missed on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ff_cold_high | 3 | 3 | met on the schematic |

signoff sim exited with status 1.

## tt_wcs: tt, 1.65 V, 27 C, wcs passives

    signoff sim --corner tt_wcs --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1973 | V | tt_wcs high_range=0 | 1.1973 | 1.2003 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.1973 | V | tt_wcs high_range=0 | 1.1973 | 1.2003 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 157.58 | mV | tt_wcs | 157.58 | 157.58 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 111.17 | mV | tt_wcs | 111.17 | 111.17 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 117.43 | mV | tt_wcs | 117.43 | 117.43 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 60.83 | deg | tt_wcs high_range=1 load_fraction=1 | 60.83 | 91.77 | met on the schematic |
| input current with no load, low range | at most 40 | 19.503 | uA | tt_wcs high_range=0 | 19.503 | 19.503 | met on the schematic |
| input current with no load, high range | at most 170 | 96.278 | uA | tt_wcs high_range=1 | 96.278 | 96.278 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 67.615 | us | tt_wcs high_range=0 | 49.199 | 67.615 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2002 | V | tt_wcs high_range=1 | 1.1982 | 1.2002 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 131.6 | us | tt_wcs | 131.6 | 131.6 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 157.58 | mV | tt_wcs | 157.58 | 157.58 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.0107 | us | tt_wcs | 1.0107 | 1.0107 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 2.4757 | us | tt_wcs | 2.4757 | 2.4757 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 153.88 | mV | tt_wcs | 153.88 | 153.88 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 18.338 | mV | tt_wcs | 18.338 | 18.338 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 157.71 | mV | tt_wcs | 157.71 | 157.71 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 6 | swings | tt_wcs | 6 | 6 | missed on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | tt_wcs | 3 | 3 | met on the schematic |

signoff sim exited with status 1.

## tt_bcs: tt, 1.65 V, 27 C, bcs passives

    signoff sim --corner tt_bcs --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1973 | V | tt_bcs high_range=0 | 1.1973 | 1.2002 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.1973 | V | tt_bcs high_range=0 | 1.1973 | 1.2002 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 144.91 | mV | tt_bcs | 144.91 | 144.91 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 115.33 | mV | tt_bcs | 115.33 | 115.33 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 115.77 | mV | tt_bcs | 115.77 | 115.77 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 64.01 | deg | tt_bcs high_range=1 load_fraction=0 | 64.01 | 87.89 | met on the schematic |
| input current with no load, low range | at most 40 | 27.843 | uA | tt_bcs high_range=0 | 27.843 | 27.843 | met on the schematic |
| input current with no load, high range | at most 170 | 125.28 | uA | tt_bcs high_range=1 | 125.28 | 125.28 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 44.421 | us | tt_bcs high_range=0 | 26.968 | 44.421 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2002 | V | tt_bcs high_range=1 | 1.1984 | 1.2002 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 132.01 | us | tt_bcs | 132.01 | 132.01 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 144.91 | mV | tt_bcs | 144.91 | 144.91 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.59773 | us | tt_bcs | 0.59773 | 0.59773 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.3197 | us | tt_bcs | 1.3197 | 1.3197 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 121.58 | mV | tt_bcs | 121.58 | 121.58 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 21.684 | mV | tt_bcs | 21.684 | 21.684 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 138.94 | mV | tt_bcs | 138.94 | 138.94 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | tt_bcs | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | tt_bcs | 3 | 3 | met on the schematic |

signoff sim exited with status 0.
