# Mismatch on the load steps and the quiescent current

Written by `make mismatch` (records/write.py), which runs `signoff sim` below; do not edit by hand. Every figure comes from ldo_core extracted from its layout, beside the schematic pass device, bias and divider (records/extracted.toml). signoff's tables say 'schematic' for every row because those three blocks are schematics.

The mismatch rows of the project's configuration (high- and low-range undershoot and high-range quiescent current) with 10 fixed-seed samples at ss_cold and ff_hot, where CI runs them at tt on the schematic core. The tables also judge the rows without samples that the same testbenches print, each on the nominal run.

## ss_cold, 10 samples

    signoff sim --corner ss_cold --samples 10 records/extracted.toml step_high step_low quiescent

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 139.09 | mV | ss_cold | 139.09 | 139.09 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 101.12 | mV | ss_cold | 101.12 | 101.12 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 105.75 | mV | ss_cold | 105.75 | 105.75 | met on the schematic |
| input current with no load, low range | at most 40 | 16.926 | uA | ss_cold high_range=0 | 16.926 | 16.926 | met on the schematic |
| input current with no load, high range | at most 170 | 80.677 | uA | ss_cold high_range=1 | 80.677 | 80.677 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 139.09 | mV | ss_cold | 139.09 | 139.09 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.1554 | us | ss_cold | 1.1554 | 1.1554 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 2.5589 | us | ss_cold | 2.5589 | 2.5589 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 160.28 | mV | ss_cold | 160.28 | 160.28 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 18.128 | mV | ss_cold | 18.128 | 18.128 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 138.45 | mV | ss_cold | 138.45 | 138.45 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | ss_cold | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ss_cold | 3 | 3 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, every one of ten mismatch samples | at most 250 | 145.5 | mV | ss_cold sample 9 | 135.22 | 145.5 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, every one of ten mismatch samples | at most 150 | 109.25 | mV | ss_cold sample 9 | 102.5 | 109.25 | met on the schematic |
| input current with no load, high range, every one of ten mismatch samples | at most 170 | 90.148 | uA | ss_cold high_range=1 sample 1 | 71.342 | 90.148 | met on the schematic |

signoff sim exited with status 0.

## ff_hot, 10 samples

    signoff sim --corner ff_hot --samples 10 records/extracted.toml step_high step_low quiescent

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 206.07 | mV | ff_hot | 206.07 | 206.07 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 161.48 | mV | ff_hot | 161.48 | 161.48 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 142.63 | mV | ff_hot | 142.63 | 142.63 | met on the schematic |
| input current with no load, low range | at most 40 | 32.421 | uA | ff_hot high_range=0 | 32.421 | 32.421 | met on the schematic |
| input current with no load, high range | at most 170 | 149.48 | uA | ff_hot high_range=1 | 149.48 | 149.48 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 206.07 | mV | ff_hot | 206.07 | 206.07 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.51956 | us | ff_hot | 0.51956 | 0.51956 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.2941 | us | ff_hot | 1.2941 | 1.2941 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 250 | 107.27 | mV | ff_hot | 107.27 | 107.27 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 23.562 | mV | ff_hot | 23.562 | 23.562 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 170.36 | mV | ff_hot | 170.36 | 170.36 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 4 | swings | ff_hot | 4 | 4 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ff_hot | 3 | 3 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, every one of ten mismatch samples | at most 250 | 214.55 | mV | ff_hot sample 9 | 200.69 | 214.55 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, every one of ten mismatch samples | at most 150 | 146.28 | mV | ff_hot sample 9 | 139.56 | 146.28 | met on the schematic |
| input current with no load, high range, every one of ten mismatch samples | at most 170 | 161.38 | uA | ff_hot high_range=1 sample 1 | 137.9 | 161.38 | met on the schematic |

signoff sim exited with status 0.
