# Mismatch on the load steps and the quiescent current

Written by `make mismatch` (records/write.py), which runs `signoff sim` below; do not edit by hand. Every figure comes from the netlists that the configuration names (the schematic, or the extracted core where ldo_core has a layout).

The mismatch rows of the project's configuration (high- and low-range undershoot and high-range quiescent current) with 10 fixed-seed samples at ss_cold and ff_hot, where CI runs them at tt. Rows without samples are left out of these runs.

## ss_cold, 10 samples

    signoff sim --corner ss_cold --samples 10 signoff/bilevel_ldo.toml step_high step_low quiescent

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 139.08 | mV | ss_cold | 139.08 | 139.08 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 101.13 | mV | ss_cold | 101.13 | 101.13 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 105 | mV | ss_cold | 105 | 105 | met on the schematic |
| input current with no load, low range | at most 40 | 16.926 | uA | ss_cold high_range=0 | 16.926 | 16.926 | met on the schematic |
| input current with no load, high range | at most 170 | 80.433 | uA | ss_cold high_range=1 | 80.433 | 80.433 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 139.08 | mV | ss_cold | 139.08 | 139.08 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.1562 | us | ss_cold | 1.1562 | 1.1562 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 2.554 | us | ss_cold | 2.554 | 2.554 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 160.33 | mV | ss_cold | 160.33 | 160.33 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 18.013 | mV | ss_cold | 18.013 | 18.013 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 138.26 | mV | ss_cold | 138.26 | 138.26 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | ss_cold | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ss_cold | 3 | 3 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, every one of ten mismatch samples | at most 250 | 143.92 | mV | ss_cold sample 9 | 135.12 | 143.92 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, every one of ten mismatch samples | at most 150 | 110 | mV | ss_cold sample 9 | 102.31 | 110 | met on the schematic |
| input current with no load, high range, every one of ten mismatch samples | at most 170 | 88.831 | uA | ss_cold high_range=1 sample 1 | 71.192 | 88.831 | met on the schematic |

signoff sim exited with status 0.

## ff_hot, 10 samples

    signoff sim --corner ff_hot --samples 10 signoff/bilevel_ldo.toml step_high step_low quiescent

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 207.14 | mV | ff_hot | 207.14 | 207.14 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 161.46 | mV | ff_hot | 161.46 | 161.46 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 142.44 | mV | ff_hot | 142.44 | 142.44 | met on the schematic |
| input current with no load, low range | at most 40 | 32.421 | uA | ff_hot high_range=0 | 32.421 | 32.421 | met on the schematic |
| input current with no load, high range | at most 170 | 148.97 | uA | ff_hot high_range=1 | 148.97 | 148.97 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 207.14 | mV | ff_hot | 207.14 | 207.14 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.51946 | us | ff_hot | 0.51946 | 0.51946 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.2935 | us | ff_hot | 1.2935 | 1.2935 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 107.24 | mV | ff_hot | 107.24 | 107.24 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 23.562 | mV | ff_hot | 23.562 | 23.562 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 170.36 | mV | ff_hot | 170.36 | 170.36 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | ff_hot | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ff_hot | 3 | 3 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, every one of ten mismatch samples | at most 250 | 212.88 | mV | ff_hot sample 7 | 199.87 | 212.88 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, every one of ten mismatch samples | at most 150 | 146.16 | mV | ff_hot sample 9 | 139.46 | 146.16 | met on the schematic |
| input current with no load, high range, every one of ten mismatch samples | at most 170 | 159.54 | uA | ff_hot high_range=1 sample 1 | 137.5 | 159.54 | met on the schematic |

signoff sim exited with status 0.
