# Block testbenches at the crossings

Written by `make crossings` (records/write.py), which runs `signoff sim` below; do not edit by hand. Every figure comes from ldo_core extracted from its layout, beside the schematic pass device, bias and divider, as signoff/bilevel_ldo.toml gives it. signoff's tables say 'schematic' for every row because those three blocks are schematics.

Made at 5ef2ae5-dirty, started 2026-12-24 03:33 UTC. The runs took 1197 s. 1 of 5 runs failed.

Each block's shortest testbenches (bias start-up, regulation, quiescent current, start-up, loop gain, both load steps) at the corners that the specification's ranges allow besides tt, ss_cold and ff_hot. Every row of the project's configuration that these testbenches print is judged at each corner, including rows that CI holds at tt alone.

## ss_hot_low: ss, 1.5 V, 85 C, wcs passives

    signoff sim --corner ss_hot_low --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.196 | V | ss_hot_low high_range=0 | 1.196 | 1.1998 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.196 | V | ss_hot_low high_range=0 | 1.196 | 1.1998 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 200.14 | mV | ss_hot_low | 200.14 | 200.14 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 152.71 | mV | ss_hot_low | 152.71 | 152.71 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 129.77 | mV | ss_hot_low | 129.77 | 129.77 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 62.38 | deg | ss_hot_low high_range=0 load_fraction=0 | 62.38 | 99.32 | met on the schematic |
| input current with no load, low range | at most 40 | 22.388 | uA | ss_hot_low high_range=0 | 22.388 | 22.388 | met on the schematic |
| input current with no load, high range | at most 170 | 114.36 | uA | ss_hot_low high_range=1 | 114.36 | 114.36 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 67.442 | us | ss_hot_low high_range=0 | 47.984 | 67.442 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.1997 | V | ss_hot_low high_range=1 | 1.1971 | 1.1997 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 151.21 | us | ss_hot_low | 151.21 | 151.21 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 200.14 | mV | ss_hot_low | 200.14 | 200.14 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.63663 | us | ss_hot_low | 0.63663 | 0.63663 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.7368 | us | ss_hot_low | 1.7368 | 1.7368 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 95.848 | mV | ss_hot_low | 95.848 | 95.848 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 23.403 | mV | ss_hot_low | 23.403 | 23.403 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 176.25 | mV | ss_hot_low | 176.25 | 176.25 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 2 | swings | ss_hot_low | 2 | 2 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ss_hot_low | 3 | 3 | met on the schematic |

signoff sim exited with status 0 after 251 s.

## ff_hot_low: ff, 1.5 V, 85 C, bcs passives

    signoff sim --corner ff_hot_low --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1964 | V | ff_hot_low high_range=0 | 1.1964 | 1.2003 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.1964 | V | ff_hot_low high_range=0 | 1.1964 | 1.2003 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 215.22 | mV | ff_hot_low | 215.22 | 215.22 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 175.73 | mV | ff_hot_low | 175.73 | 175.73 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 129.91 | mV | ff_hot_low | 129.91 | 129.91 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 63.83 | deg | ff_hot_low high_range=0 load_fraction=0 | 63.83 | 98.79 | met on the schematic |
| input current with no load, low range | at most 40 | 32.061 | uA | ff_hot_low high_range=0 | 32.061 | 32.061 | met on the schematic |
| input current with no load, high range | at most 170 | 149.87 | uA | ff_hot_low high_range=1 | 149.87 | 149.87 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 45.76 | us | ff_hot_low high_range=0 | 27.771 | 45.76 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2003 | V | ff_hot_low high_range=1 | 1.1977 | 1.2003 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 136.46 | us | ff_hot_low | 136.46 | 136.46 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 215.22 | mV | ff_hot_low | 215.22 | 215.22 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.59059 | us | ff_hot_low | 0.59059 | 0.59059 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.1504 | us | ff_hot_low | 1.1504 | 1.1504 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 77.073 | mV | ff_hot_low | 77.073 | 77.073 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 26.916 | mV | ff_hot_low | 26.916 | 26.916 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 162.16 | mV | ff_hot_low | 162.16 | 162.16 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 2 | swings | ff_hot_low | 2 | 2 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ff_hot_low | 3 | 3 | met on the schematic |

signoff sim exited with status 0 after 251 s.

## ff_cold_high: ff, 1.8 V, -20 C, bcs passives

    signoff sim --corner ff_cold_high --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.198 | V | ff_cold_high high_range=0 | 1.198 | 1.2006 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.198 | V | ff_cold_high high_range=0 | 1.198 | 1.2006 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 115.85 | mV | ff_cold_high | 115.85 | 115.85 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 98.268 | mV | ff_cold_high | 98.268 | 98.268 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 87.14 | mV | ff_cold_high | 87.14 | 87.14 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 56.21 | deg | ff_cold_high high_range=1 load_fraction=1 | 56.21 | 88.85 | met on the schematic |
| input current with no load, low range | at most 40 | 24.882 | uA | ff_cold_high high_range=0 | 24.882 | 24.882 | met on the schematic |
| input current with no load, high range | at most 170 | 113.4 | uA | ff_cold_high high_range=1 | 113.4 | 113.4 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 44.006 | us | ff_cold_high high_range=0 | 26.875 | 44.006 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2006 | V | ff_cold_high high_range=1 | 1.199 | 1.2006 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 120.49 | us | ff_cold_high | 120.49 | 120.49 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 115.85 | mV | ff_cold_high | 115.85 | 115.85 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.26458 | us | ff_cold_high | 0.26458 | 0.26458 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.9206 | us | ff_cold_high | 0.9206 | 0.9206 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 41.847 | mV | ff_cold_high | 41.847 | 41.847 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 18.874 | mV | ff_cold_high | 18.874 | 18.874 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 110.3 | mV | ff_cold_high | 110.3 | 110.3 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 7 | swings | ff_cold_high | 7 | 7 | missed on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ff_cold_high | 3 | 3 | met on the schematic |

signoff sim exited with status 1 after 260 s.

## tt_wcs: tt, 1.65 V, 27 C, wcs passives

    signoff sim --corner tt_wcs --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1972 | V | tt_wcs high_range=0 | 1.1972 | 1.2002 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.1972 | V | tt_wcs high_range=0 | 1.1972 | 1.2002 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 150.78 | mV | tt_wcs | 150.78 | 150.78 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 114.72 | mV | tt_wcs | 114.72 | 114.72 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 105.31 | mV | tt_wcs | 105.31 | 105.31 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 60.68 | deg | tt_wcs high_range=1 load_fraction=1 | 60.68 | 91.6 | met on the schematic |
| input current with no load, low range | at most 40 | 19.527 | uA | tt_wcs high_range=0 | 19.527 | 19.527 | met on the schematic |
| input current with no load, high range | at most 170 | 98.566 | uA | tt_wcs high_range=1 | 98.566 | 98.566 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 67.293 | us | tt_wcs high_range=0 | 48.727 | 67.293 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2001 | V | tt_wcs high_range=1 | 1.1979 | 1.2001 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 134.92 | us | tt_wcs | 134.92 | 134.92 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 150.78 | mV | tt_wcs | 150.78 | 150.78 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.4131 | us | tt_wcs | 0.4131 | 0.4131 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.5082 | us | tt_wcs | 1.5082 | 1.5082 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 58.9 | mV | tt_wcs | 58.9 | 58.9 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 18.557 | mV | tt_wcs | 18.557 | 18.557 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 145.09 | mV | tt_wcs | 145.09 | 145.09 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | tt_wcs | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | tt_wcs | 3 | 3 | met on the schematic |

signoff sim exited with status 0 after 216 s.

## tt_bcs: tt, 1.65 V, 27 C, bcs passives

    signoff sim --corner tt_bcs --samples 0 records/crossings.toml bias_startup regulation quiescent startup loop_gain step_high step_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole regulator regulates, both ranges, typical corner | at least 1.164, at most 1.236 | 1.1969 | V | tt_bcs high_range=0 | 1.1969 | 1.2001 | met on the schematic |
| the whole regulator regulates, both ranges, every corner | at least 1.164, at most 1.236 | 1.1969 | V | tt_bcs high_range=0 | 1.1969 | 1.2001 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 136.63 | mV | tt_bcs | 136.63 | 136.63 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 118.14 | mV | tt_bcs | 118.14 | 118.14 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 104.24 | mV | tt_bcs | 104.24 | 104.24 | met on the schematic |
| loop-gain phase margin from no load to each range's full load, loop broken at fb and at the pass gate | at least 45 | 64.09 | deg | tt_bcs high_range=1 load_fraction=1 | 64.09 | 87.74 | met on the schematic |
| input current with no load, low range | at most 40 | 27.871 | uA | tt_bcs high_range=0 | 27.871 | 27.871 | met on the schematic |
| input current with no load, high range | at most 170 | 128.51 | uA | tt_bcs high_range=1 | 128.51 | 128.51 | met on the schematic |
| from the start of the input ramp (1 us and 20 us) until the output stays within 1.2 V +-36 mV | at most 100 | 44.701 | us | tt_bcs high_range=0 | 27.111 | 44.701 | met on the schematic |
| highest output during start-up, 1 us and 20 us input ramps | at most 1.32 | 1.2001 | V | tt_bcs high_range=1 | 1.198 | 1.2001 | met on the schematic |
| from the start of a 200 us input ramp until the bias current is within 10% of its final value | at most 250 | 136.2 | us | tt_bcs | 136.2 | 136.2 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 136.63 | mV | tt_bcs | 136.63 | 136.63 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.30144 | us | tt_bcs | 0.30144 | 0.30144 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.0494 | us | tt_bcs | 1.0494 | 1.0494 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 47.171 | mV | tt_bcs | 47.171 | 47.171 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 22.587 | mV | tt_bcs | 22.587 | 22.587 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 131.91 | mV | tt_bcs | 131.91 | 131.91 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | tt_bcs | 3 | 3 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | tt_bcs | 3 | 3 | met on the schematic |

signoff sim exited with status 0 after 218 s.
