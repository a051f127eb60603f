# Block testbenches at the crossings

Written by `make crossings` (records/write.py), which runs `signoff sim` below; do not edit by hand. Every figure comes from ldo_core extracted from its layout, beside the schematic pass device, bias and divider, as signoff/bilevel_ldo.toml gives it. signoff's tables say 'schematic' for every row because those three blocks are schematics.

Made at 2489356, started 2026-12-23 14:33 UTC. The runs took 1147 s. 1 of 5 runs failed.

Each block's shortest testbenches (bias start-up, regulation, quiescent current, start-up, loop gain, both load steps) at the corners that the specification's ranges allow besides tt, ss_cold and ff_hot. Every row of the project's configuration that these testbenches print is judged at each corner, including rows that CI holds at tt alone.

## ss_hot_low: ss, 1.5 V, 85 C, wcs passives

    signoff sim --corner ss_hot_low --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.196 | V | ss_hot_low high_range=0 | 1.196 | 1.1998 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.196 | V | ss_hot_low high_range=0 | 1.196 | 1.1998 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 201.59 | mV | ss_hot_low | 201.59 | 201.59 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 152.31 | mV | ss_hot_low | 152.31 | 152.31 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 129.53 | mV | ss_hot_low | 129.53 | 129.53 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 62.38 | deg | ss_hot_low high_range=0 load_fraction=0 | 62.38 | 99.32 | met on the schematic |
| input current with no load, low range | at most 40 | 22.388 | uA | ss_hot_low high_range=0 | 22.388 | 22.388 | met on the schematic |
| input current with no load, high range | at most 170 | 114.36 | uA | ss_hot_low high_range=1 | 114.36 | 114.36 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 67.456 | us | ss_hot_low high_range=0 | 47.998 | 67.456 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.1997 | V | ss_hot_low high_range=1 | 1.1971 | 1.1997 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 151.28 | us | ss_hot_low | 151.28 | 151.28 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 201.59 | mV | ss_hot_low | 201.59 | 201.59 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.63598 | us | ss_hot_low | 0.63598 | 0.63598 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.7364 | us | ss_hot_low | 1.7364 | 1.7364 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 95.678 | mV | ss_hot_low | 95.678 | 95.678 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 23.402 | mV | ss_hot_low | 23.402 | 23.402 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 176.22 | mV | ss_hot_low | 176.22 | 176.22 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 2 | swings | ss_hot_low | 2 | 2 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ss_hot_low | 3 | 3 | met on the schematic |

signoff sim exited with status 0 after 246 s.

## ff_hot_low: ff, 1.5 V, 85 C, bcs passives

    signoff sim --corner ff_hot_low --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1964 | V | ff_hot_low high_range=0 | 1.1964 | 1.2003 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.1964 | V | ff_hot_low high_range=0 | 1.1964 | 1.2003 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 216.72 | mV | ff_hot_low | 216.72 | 216.72 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 175.59 | mV | ff_hot_low | 175.59 | 175.59 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 129.53 | mV | ff_hot_low | 129.53 | 129.53 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 63.83 | deg | ff_hot_low high_range=0 load_fraction=0 | 63.83 | 98.79 | met on the schematic |
| input current with no load, low range | at most 40 | 32.061 | uA | ff_hot_low high_range=0 | 32.061 | 32.061 | met on the schematic |
| input current with no load, high range | at most 170 | 149.87 | uA | ff_hot_low high_range=1 | 149.87 | 149.87 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 45.771 | us | ff_hot_low high_range=0 | 27.781 | 45.771 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2003 | V | ff_hot_low high_range=1 | 1.1977 | 1.2003 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 136.54 | us | ff_hot_low | 136.54 | 136.54 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 216.72 | mV | ff_hot_low | 216.72 | 216.72 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.49373 | us | ff_hot_low | 0.49373 | 0.49373 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.1491 | us | ff_hot_low | 1.1491 | 1.1491 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 77.081 | mV | ff_hot_low | 77.081 | 77.081 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 26.919 | mV | ff_hot_low | 26.919 | 26.919 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 162.1 | mV | ff_hot_low | 162.1 | 162.1 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 2 | swings | ff_hot_low | 2 | 2 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ff_hot_low | 3 | 3 | met on the schematic |

signoff sim exited with status 0 after 228 s.

## ff_cold_high: ff, 1.8 V, -20 C, bcs passives

    signoff sim --corner ff_cold_high --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.198 | V | ff_cold_high high_range=0 | 1.198 | 1.2006 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.198 | V | ff_cold_high high_range=0 | 1.198 | 1.2006 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 116.06 | mV | ff_cold_high | 116.06 | 116.06 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 98.339 | mV | ff_cold_high | 98.339 | 98.339 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 86.539 | mV | ff_cold_high | 86.539 | 86.539 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 56.21 | deg | ff_cold_high high_range=1 load_fraction=1 | 56.21 | 88.85 | met on the schematic |
| input current with no load, low range | at most 40 | 24.882 | uA | ff_cold_high high_range=0 | 24.882 | 24.882 | met on the schematic |
| input current with no load, high range | at most 170 | 113.4 | uA | ff_cold_high high_range=1 | 113.4 | 113.4 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 44.008 | us | ff_cold_high high_range=0 | 26.87 | 44.008 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2006 | V | ff_cold_high high_range=1 | 1.199 | 1.2006 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 120.54 | us | ff_cold_high | 120.54 | 120.54 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 116.06 | mV | ff_cold_high | 116.06 | 116.06 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.26618 | us | ff_cold_high | 0.26618 | 0.26618 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.91952 | us | ff_cold_high | 0.91952 | 0.91952 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 42.219 | mV | ff_cold_high | 42.219 | 42.219 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 18.01 | mV | ff_cold_high | 18.01 | 18.01 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 110.26 | mV | ff_cold_high | 110.26 | 110.26 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 7 | swings | ff_cold_high | 7 | 7 | missed on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ff_cold_high | 3 | 3 | met on the schematic |

signoff sim exited with status 1 after 254 s.

## tt_wcs: tt, 1.65 V, 27 C, wcs passives

    signoff sim --corner tt_wcs --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1972 | V | tt_wcs high_range=0 | 1.1972 | 1.2002 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.1972 | V | tt_wcs high_range=0 | 1.1972 | 1.2002 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 151.49 | mV | tt_wcs | 151.49 | 151.49 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 114.98 | mV | tt_wcs | 114.98 | 114.98 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 104.81 | mV | tt_wcs | 104.81 | 104.81 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 60.68 | deg | tt_wcs high_range=1 load_fraction=1 | 60.68 | 91.6 | met on the schematic |
| input current with no load, low range | at most 40 | 19.527 | uA | tt_wcs high_range=0 | 19.527 | 19.527 | met on the schematic |
| input current with no load, high range | at most 170 | 98.566 | uA | tt_wcs high_range=1 | 98.566 | 98.566 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 67.295 | us | tt_wcs high_range=0 | 48.728 | 67.295 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2001 | V | tt_wcs high_range=1 | 1.1979 | 1.2001 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 134.98 | us | tt_wcs | 134.98 | 134.98 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 151.49 | mV | tt_wcs | 151.49 | 151.49 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.4151 | us | tt_wcs | 0.4151 | 0.4151 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.5081 | us | tt_wcs | 1.5081 | 1.5081 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 59.273 | mV | tt_wcs | 59.273 | 59.273 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 18.553 | mV | tt_wcs | 18.553 | 18.553 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 145.07 | mV | tt_wcs | 145.07 | 145.07 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | tt_wcs | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | tt_wcs | 3 | 3 | met on the schematic |

signoff sim exited with status 0 after 215 s.

## tt_bcs: tt, 1.65 V, 27 C, bcs passives

    signoff sim --corner tt_bcs --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1969 | V | tt_bcs high_range=0 | 1.1969 | 1.2001 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.1969 | V | tt_bcs high_range=0 | 1.1969 | 1.2001 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 136.96 | mV | tt_bcs | 136.96 | 136.96 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 118.18 | mV | tt_bcs | 118.18 | 118.18 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 103.8 | mV | tt_bcs | 103.8 | 103.8 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 64.09 | deg | tt_bcs high_range=1 load_fraction=1 | 64.09 | 87.74 | met on the schematic |
| input current with no load, low range | at most 40 | 27.871 | uA | tt_bcs high_range=0 | 27.871 | 27.871 | met on the schematic |
| input current with no load, high range | at most 170 | 128.51 | uA | tt_bcs high_range=1 | 128.51 | 128.51 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 44.71 | us | tt_bcs high_range=0 | 27.116 | 44.71 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2001 | V | tt_bcs high_range=1 | 1.198 | 1.2001 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 136.26 | us | tt_bcs | 136.26 | 136.26 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 136.96 | mV | tt_bcs | 136.96 | 136.96 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.30202 | us | tt_bcs | 0.30202 | 0.30202 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.0488 | us | tt_bcs | 1.0488 | 1.0488 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 47.365 | mV | tt_bcs | 47.365 | 47.365 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 22.585 | mV | tt_bcs | 22.585 | 22.585 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 131.86 | mV | tt_bcs | 131.86 | 131.86 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | tt_bcs | 3 | 3 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | tt_bcs | 3 | 3 | met on the schematic |

signoff sim exited with status 0 after 203 s.
