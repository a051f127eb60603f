# Mismatch on the load steps and the quiescent current

Written by `make mismatch` (records/write.py), which runs `signoff sim` below; do not edit by hand. Every figure comes from ldo_core extracted from its layout, beside the schematic pass device, bias and divider, as signoff/bilevel_ldo.toml gives it. signoff's tables say 'schematic' for every row because those three blocks are schematics.

Made at 5ef2ae5-dirty, started 2026-12-24 03:31 UTC. The runs took 123 s. 1 of 2 runs failed.

The mismatch rows of the project's configuration (high- and low-range undershoot and high-range quiescent current) with 10 fixed-seed samples at ss_cold and ff_hot, where CI runs them at tt. The tables also judge the rows without samples that the same testbenches print, each on the nominal run.

## ss_cold, 10 samples

    signoff sim --corner ss_cold --samples 10 signoff/bilevel_ldo.toml step_high step_low quiescent

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 122.96 | mV | ss_cold | 122.96 | 122.96 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 102.78 | mV | ss_cold | 102.78 | 102.78 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 96.413 | mV | ss_cold | 96.413 | 96.413 | met on the schematic |
| input current with no load, low range | at most 40 | 16.945 | uA | ss_cold high_range=0 | 16.945 | 16.945 | met on the schematic |
| input current with no load, high range | at most 170 | 82.891 | uA | ss_cold high_range=1 | 82.891 | 82.891 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 122.96 | mV | ss_cold | 122.96 | 122.96 | met on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.37995 | us | ss_cold | 0.37995 | 0.37995 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.3925 | us | ss_cold | 1.3925 | 1.3925 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 50.588 | mV | ss_cold | 50.588 | 50.588 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 16.256 | mV | ss_cold | 16.256 | 16.256 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 124.33 | mV | ss_cold | 124.33 | 124.33 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 2 | swings | ss_cold | 2 | 2 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ss_cold | 3 | 3 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, every one of ten mismatch samples | at most 250 | 130.21 | mV | ss_cold sample 9 | 117.14 | 130.21 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, every one of ten mismatch samples | at most 150 |  | mV |  |  |  | not measured |
| input current with no load, high range, every one of ten mismatch samples | at most 170 | 88.939 | uA | ss_cold high_range=1 sample 1 | 74.21 | 88.939 | met on the schematic |

signoff sim exited with status 1 after 56 s.

## ff_hot, 10 samples

    signoff sim --corner ff_hot --samples 10 signoff/bilevel_ldo.toml step_high step_low quiescent

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, 0.2 to 20 mA in 100 ns, from the settled pre-step output | at most 250 | 206.91 | mV | ff_hot | 206.91 | 206.91 | met on the schematic |
| high range, 20 to 0.2 mA in 100 ns, from the settled pre-step output | at most 200 | 166.49 | mV | ff_hot | 166.49 | 166.49 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, from the settled pre-step output | at most 150 | 125.27 | mV | ff_hot | 125.27 | 125.27 | met on the schematic |
| input current with no load, low range | at most 40 | 32.458 | uA | ff_hot high_range=0 | 32.458 | 32.458 | met on the schematic |
| input current with no load, high range | at most 170 | 153.01 | uA | ff_hot high_range=1 | 153.01 | 153.01 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, extracted core | at most 150 | 206.91 | mV | ff_hot | 206.91 | 206.91 | missed on the schematic (stretch) |
| after each high-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 0.51067 | us | ff_hot | 0.51067 | 0.51067 | met on the schematic |
| after each low-range load edge, until the output stays within 1.2 V +-36 mV | at most 10 | 1.1625 | us | ff_hot | 1.1625 | 1.1625 | met on the schematic |
| high range, excursion against the edge's own direction after each load edge | at most 100 | 76.837 | mV | ff_hot | 76.837 | 76.837 | met on the schematic |
| low range, excursion against the edge's own direction after each load edge | at most 150 | 25.07 | mV | ff_hot | 25.07 | 25.07 | met on the schematic |
| low range, 2 mA to 20 uA in 100 ns, held to the high-range overshoot limit | at most 200 | 162.8 | mV | ff_hot | 162.8 | 162.8 | met on the schematic |
| high range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 2 | swings | ff_hot | 2 | 2 | met on the schematic |
| low range, reversals of the output above 10 mV within 2 us of each load edge | at most 4 | 3 | swings | ff_hot | 3 | 3 | met on the schematic |
| high range, 0.2 to 20 mA in 100 ns, every one of ten mismatch samples | at most 250 | 212.77 | mV | ff_hot sample 9 | 199.09 | 212.77 | met on the schematic |
| low range, 20 uA to 2 mA in 100 ns, every one of ten mismatch samples | at most 150 | 128.07 | mV | ff_hot sample 9 | 121.01 | 128.07 | met on the schematic |
| input current with no load, high range, every one of ten mismatch samples | at most 170 | 160.41 | uA | ff_hot high_range=1 sample 1 | 142.26 | 160.41 | met on the schematic |

signoff sim exited with status 0 after 67 s.
