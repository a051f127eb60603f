# Long records on the Verilog-A model

Written by `make model-records` (records/model.py, plots drawn by records/plots.py); do not edit by hand. Every figure below comes from the Verilog-A model (model/bilevel_ldo.va) fitted at tt by the model bench, simulated alone in ngspice with the testbench fixture's 100 pF load, unless a row says it comes from the transistors.

Made at f518fbe, started 2026-12-24 04:24 UTC. The make target took 351 s up to the writing of this record.

The model's damper is fitted in the high range only, so the low-range parts of these records (steps in the low range and the moments after range falls) are not held to the transistors.

## Fit

    signoff sim -j 1 --corner tt --samples 0 --out build/records/model_fit signoff/bilevel_ldo.toml model

signoff sim exited with status 0 after 250 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-range undershoot of the Verilog-A model against the transistors with the extracted core | at most 25 | 13.459 | mV | tt | 13.459 | 13.459 | met on the schematic |

## Range switch and bursts

Range rises at 10 us with 1 ns edges from a source that follows vout, as in the range_switch testbench, and after the delay the load steps from 0.2 mA to the level in 100 ns. The level is held for 20 us, the load falls back to 0.2 mA in 100 ns, and range falls the same delay after the end of that edge. At level 0 the load stays at zero and only the range moves. A 20 mA level with a 5 us delay is the range_burst testbench.

Each phase is judged from the settled output before its first edge up to the next phase: the largest distance from 1.2 V, undershoot and overshoot from the settled level, the longest settling into 1.2 V +-36 mV after each edge, and the most reversals above 10 mV within 2 us of an edge. Margins in parentheses are to undershoot_high and range_burst_undershoot (250 mV), overshoot_high and range_burst_overshoot (200 mV), range_switch_settling (10 us), range_burst_swing (4) and, at level 0, range_switch_deviation (150 mV). Delays below 5 us are outside the operating conditions and are marked so. A settling time with '>' did not settle before the next edge.

### Range rises, then the burst starts

| Level (mA) | Delay (us) | From 1.2 V (mV) | Undershoot (mV) | Overshoot (mV) | Settling (us) | Swings | Rows |
|---|---|---|---|---|---|---|---|
| 0 | 0.5 (outside) | 5.0 | 3.1 (246.9) | 3.5 (196.5, 146.5 to 150 mV) | 0.00 (10.00) | 0 | met |
| 0 | 1 (outside) | 5.0 | 3.1 (246.9) | 3.5 (196.5, 146.5 to 150 mV) | 0.00 (10.00) | 0 | met |
| 0 | 2 (outside) | 5.0 | 3.1 (246.9) | 3.5 (196.5, 146.5 to 150 mV) | 0.00 (10.00) | 0 | met |
| 0 | 3 (outside) | 5.0 | 3.1 (246.9) | 3.5 (196.5, 146.5 to 150 mV) | 0.00 (10.00) | 0 | met |
| 0 | 5 | 5.0 | 3.1 (246.9) | 3.5 (196.5, 146.5 to 150 mV) | 0.00 (10.00) | 0 | met |
| 0 | 10 | 5.0 | 3.1 (246.9) | 3.5 (196.5, 146.5 to 150 mV) | 0.00 (10.00) | 0 | met |
| 0 | 20 | 5.0 | 3.1 (246.9) | 3.5 (196.5, 146.5 to 150 mV) | 0.00 (10.00) | 0 | met |
| 2 | 0.5 (outside) | 45.2 | 42.4 (207.6) | 47.7 (152.3) | 0.05 (9.95) | 4 | met |
| 2 | 1 (outside) | 45.5 | 40.9 (209.1) | 47.9 (152.1) | 0.05 (9.95) | 4 | met |
| 2 | 2 (outside) | 44.1 | 41.0 (209.0) | 46.6 (153.4) | 0.05 (9.95) | 4 | met |
| 2 | 3 (outside) | 43.7 | 41.3 (208.7) | 45.9 (154.1) | 0.05 (9.95) | 4 | met |
| 2 | 5 | 43.6 | 41.2 (208.8) | 45.4 (154.6) | 0.05 (9.95) | 4 | met |
| 2 | 10 | 43.5 | 39.3 (210.7) | 46.0 (154.0) | 0.05 (9.95) | 4 | met |
| 2 | 20 | 43.8 | 39.0 (211.0) | 46.3 (153.7) | 0.05 (9.95) | 4 | met |
| 5 | 0.5 (outside) | 68.0 | 65.5 (184.5) | 28.6 (171.4) | 0.06 (9.94) | 7 | missed: swings |
| 5 | 1 (outside) | 66.1 | 63.6 (186.4) | 29.6 (170.4) | 0.06 (9.94) | 7 | missed: swings |
| 5 | 2 (outside) | 66.3 | 63.8 (186.2) | 28.2 (171.8) | 0.06 (9.94) | 7 | missed: swings |
| 5 | 3 (outside) | 66.5 | 64.0 (186.0) | 27.4 (172.6) | 0.06 (9.94) | 7 | missed: swings |
| 5 | 5 | 66.0 | 63.6 (186.4) | 27.6 (172.4) | 0.06 (9.94) | 7 | missed: swings |
| 5 | 10 | 63.7 | 61.2 (188.8) | 29.9 (170.1) | 0.05 (9.95) | 7 | missed: swings |
| 5 | 20 | 63.2 | 60.7 (189.3) | 30.2 (169.8) | 0.06 (9.94) | 7 | missed: swings |
| 10 | 0.5 (outside) | 95.0 | 92.5 (157.5) | 3.7 (196.3) | 0.09 (9.91) | 7 | missed: swings |
| 10 | 1 (outside) | 92.9 | 90.4 (159.6) | 4.5 (195.5) | 0.09 (9.91) | 7 | missed: swings |
| 10 | 2 (outside) | 93.1 | 90.7 (159.3) | 3.2 (196.8) | 0.09 (9.91) | 7 | missed: swings |
| 10 | 3 (outside) | 93.2 | 90.8 (159.2) | 2.8 (197.2) | 0.09 (9.91) | 7 | missed: swings |
| 10 | 5 | 92.2 | 89.7 (160.3) | 2.8 (197.2) | 0.09 (9.91) | 7 | missed: swings |
| 10 | 10 | 88.9 | 86.5 (163.5) | 5.5 (194.5) | 0.07 (9.93) | 7 | missed: swings |
| 10 | 20 | 88.4 | 85.9 (164.1) | 5.9 (194.1) | 0.07 (9.93) | 7 | missed: swings |
| 20 | 0.5 (outside) | 140.2 | 137.8 (112.2) | 2.6 (197.4) | 0.19 (9.81) | 5 | missed: swings |
| 20 | 1 (outside) | 138.2 | 135.7 (114.3) | 2.8 (197.2) | 0.18 (9.82) | 5 | missed: swings |
| 20 | 2 (outside) | 138.4 | 135.9 (114.1) | 2.8 (197.2) | 0.19 (9.81) | 5 | missed: swings |
| 20 | 3 (outside) | 138.3 | 135.8 (114.2) | 2.8 (197.2) | 0.19 (9.81) | 5 | missed: swings |
| 20 | 5 | 135.6 | 133.1 (116.9) | 2.8 (197.2) | 0.18 (9.82) | 5 | missed: swings |
| 20 | 10 | 130.7 | 128.2 (121.8) | 2.8 (197.2) | 0.16 (9.84) | 5 | missed: swings |
| 20 | 20 | 130.0 | 127.6 (122.4) | 2.8 (197.2) | 0.16 (9.84) | 5 | missed: swings |

### The burst ends, then range falls

| Level (mA) | Delay (us) | From 1.2 V (mV) | Undershoot (mV) | Overshoot (mV) | Settling (us) | Swings | Rows |
|---|---|---|---|---|---|---|---|
| 0 | 0.5 (outside) | 37.6 | 4.0 (246.0) | 37.2 (162.8, 112.8 to 150 mV) | 1.22 (8.78) | 1 | met |
| 0 | 1 (outside) | 37.6 | 4.0 (246.0) | 37.2 (162.8, 112.8 to 150 mV) | 1.22 (8.78) | 1 | met |
| 0 | 2 (outside) | 37.6 | 4.0 (246.0) | 37.2 (162.8, 112.8 to 150 mV) | 1.22 (8.78) | 1 | met |
| 0 | 3 (outside) | 37.6 | 4.0 (246.0) | 37.2 (162.8, 112.8 to 150 mV) | 1.22 (8.78) | 1 | met |
| 0 | 5 | 37.6 | 4.0 (246.0) | 37.2 (162.8, 112.8 to 150 mV) | 1.22 (8.78) | 1 | met |
| 0 | 10 | 37.6 | 4.0 (246.0) | 37.2 (162.8, 112.8 to 150 mV) | 1.22 (8.78) | 1 | met |
| 0 | 20 | 37.6 | 4.0 (246.0) | 37.2 (162.8, 112.8 to 150 mV) | 1.22 (8.78) | 1 | met |
| 2 | 0.5 (outside) | 41.7 | 2.5 (247.5) | 41.7 (158.3) | 0.22 (9.78) | 5 | missed: swings |
| 2 | 1 (outside) | 41.6 | 2.5 (247.5) | 41.7 (158.3) | 0.22 (9.78) | 5 | missed: swings |
| 2 | 2 (outside) | 41.6 | 2.5 (247.5) | 41.7 (158.3) | 0.22 (9.78) | 5 | missed: swings |
| 2 | 3 (outside) | 41.6 | 2.5 (247.5) | 41.6 (158.4) | 0.22 (9.78) | 5 | missed: swings |
| 2 | 5 | 41.6 | 2.5 (247.5) | 41.6 (158.4) | 0.22 (9.78) | 5 | missed: swings |
| 2 | 10 | 41.6 | 2.5 (247.5) | 41.6 (158.4) | 0.22 (9.78) | 5 | missed: swings |
| 2 | 20 | 41.6 | 2.5 (247.5) | 41.6 (158.4) | 0.22 (9.78) | 5 | missed: swings |
| 5 | 0.5 (outside) | 52.3 | 17.1 (232.9) | 52.6 (147.4) | 0.12 (9.88) | 3 | met |
| 5 | 1 (outside) | 52.4 | 17.4 (232.6) | 52.7 (147.3) | 0.12 (9.88) | 3 | met |
| 5 | 2 (outside) | 52.4 | 17.1 (232.9) | 52.6 (147.4) | 0.12 (9.88) | 3 | met |
| 5 | 3 (outside) | 52.6 | 17.8 (232.2) | 52.8 (147.2) | 0.12 (9.88) | 3 | met |
| 5 | 5 | 52.5 | 17.7 (232.3) | 52.8 (147.2) | 0.12 (9.88) | 3 | met |
| 5 | 10 | 52.5 | 17.7 (232.3) | 52.8 (147.2) | 0.12 (9.88) | 3 | met |
| 5 | 20 | 52.6 | 17.7 (232.3) | 52.8 (147.2) | 0.12 (9.88) | 3 | met |
| 10 | 0.5 (outside) | 63.4 | 62.4 (187.6) | 63.9 (136.1) | 0.21 (9.79) | 2 | met |
| 10 | 1 (outside) | 63.4 | 62.4 (187.6) | 63.9 (136.1) | 0.21 (9.79) | 2 | met |
| 10 | 2 (outside) | 63.4 | 62.4 (187.6) | 63.9 (136.1) | 0.21 (9.79) | 2 | met |
| 10 | 3 (outside) | 65.0 | 64.5 (185.5) | 64.2 (135.8) | 0.21 (9.79) | 2 | met |
| 10 | 5 | 64.5 | 64.0 (186.0) | 64.2 (135.8) | 0.21 (9.79) | 2 | met |
| 10 | 10 | 67.9 | 67.4 (182.6) | 64.6 (135.4) | 0.22 (9.78) | 2 | met |
| 10 | 20 | 63.4 | 62.2 (187.8) | 63.9 (136.1) | 0.21 (9.79) | 2 | met |
| 20 | 0.5 (outside) | 180.1 | 179.3 (70.7) | 80.9 (119.1) | > 0.60 (9.40) | 4 | missed: settling |
| 20 | 1 (outside) | 181.3 | 180.5 (69.5) | 80.8 (119.2) | 0.68 (9.32) | 4 | met |
| 20 | 2 (outside) | 181.5 | 180.6 (69.4) | 80.8 (119.2) | 0.68 (9.32) | 4 | met |
| 20 | 3 (outside) | 177.7 | 176.9 (73.1) | 80.5 (119.5) | 0.62 (9.38) | 4 | met |
| 20 | 5 | 181.3 | 180.5 (69.5) | 80.8 (119.2) | 0.68 (9.32) | 4 | met |
| 20 | 10 | 180.7 | 179.9 (70.1) | 80.8 (119.2) | 0.67 (9.33) | 4 | met |
| 20 | 20 | 181.4 | 180.6 (69.4) | 80.9 (119.1) | 0.68 (9.32) | 4 | met |

### Worst cases

The case with the least margin at each level, inside the operating conditions (delays of 5 us and more) and outside them.

| Level (mA) | Direction | Inside: case, least margin | Outside: case, least margin |
|---|---|---|---|
| 0 | range rises, then burst | 5 us, 146.5 mV (range_switch), met | 2 us, 146.5 mV (range_switch), met |
| 0 | burst ends, then range falls | 20 us, 112.8 mV (range_switch), met | 3 us, 112.8 mV (range_switch), met |
| 2 | range rises, then burst | 20 us, 153.7 mV (overshoot), met | 1 us, 152.1 mV (overshoot), met |
| 2 | burst ends, then range falls | 20 us, 158.4 mV (overshoot), missed: swings | 0.5 us, 158.3 mV (overshoot), missed: swings |
| 5 | range rises, then burst | 20 us, 169.8 mV (overshoot), missed: swings | 1 us, 170.4 mV (overshoot), missed: swings |
| 5 | burst ends, then range falls | 20 us, 147.2 mV (overshoot), met | 3 us, 147.2 mV (overshoot), met |
| 10 | range rises, then burst | 5 us, 160.3 mV (undershoot), missed: swings | 0.5 us, 157.5 mV (undershoot), missed: swings |
| 10 | burst ends, then range falls | 10 us, 135.4 mV (overshoot), met | 3 us, 135.8 mV (overshoot), met |
| 20 | range rises, then burst | 5 us, 116.9 mV (undershoot), missed: swings | 0.5 us, 112.2 mV (undershoot), missed: swings |
| 20 | burst ends, then range falls | 20 us, 69.4 mV (undershoot), met | 2 us, 69.4 mV (undershoot), met |

### Beside the transistors

Two cases were run once on the transistors, with the extracted core as the models configuration simulates it, through the project's own testbenches at tt. The 20 mA level at the 5 us minimum is the range_burst testbench, and level 0 is the range_switch testbench at 0 mA (range up at 10 us and down at 30 us, where the model's level-0 case holds range high for 30.2 us at a 5 us delay).

    signoff sim -j 1 --corner tt --samples 0 --out build/records/model_transistors signoff/bilevel_ldo.toml range_burst

signoff sim exited with status 0 after 38 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 0.2 to 20 mA burst 5 us after range rises, the minimum delay the datasheet allows | at most 250 | 150.64 | mV | tt | 150.64 | 150.64 | met on the schematic |
| burst ends 5 us before range falls, the minimum delay the datasheet allows | at most 200 | 114.67 | mV | tt | 114.67 | 114.67 | met on the schematic |
| reversals of the output above 10 mV within 2 us of each burst edge | at most 4 | 4 | swings | tt | 4 | 4 | met on the schematic |

    signoff sim -j 1 --corner tt --samples 0 --at load_ma=0,2 --out build/records/model_switch signoff/bilevel_ldo.toml range_switch

signoff sim exited with status 0 after 47 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| range switched up and down with 1 ns edges at a fixed load, from the settled output | at most 150 | 40.68 | mV | tt load_ma=0.0 | 7.4364 | 40.68 | met on the schematic |
| after each range change, until the output stays within 1.2 V +-36 mV | at most 10 | 1.6742 | us | tt load_ma=0.0 | 0 | 1.6742 | met on the schematic |
| reversals of the output above 10 mV within 2 us of each range change | at most 4 | 1 | swings | tt load_ma=0.0 | 0 | 1 | met on the schematic |

| Case and figure | Model | Transistors (extracted core) |
|---|---|---|
| 20 mA at 5 us, range_burst undershoot_mv | 135.3 mV | 150.6 mV |
| 20 mA at 5 us, range_burst overshoot_mv | 80.85 mV | 114.7 mV |
| 20 mA at 5 us, range_burst rebound_mv | 180.5 mV | 55.42 mV |
| 20 mA at 5 us, range_burst settle_us | 0.6773 us | 0.3618 us |
| 20 mA at 5 us, range_burst swing_count | 5  | 4  |
| 20 mA at 5 us, rising phase | 135.6 mV from 1.2 V | 151.8 mV from 1.2 V |
| 20 mA at 5 us, rising phase | 133.1 mV undershoot | 149.1 mV undershoot |
| 20 mA at 5 us, rising phase | 2.806 mV overshoot | 11.84 mV overshoot |
| 20 mA at 5 us, rising phase | 5 swings | 3 swings |
| 20 mA at 5 us, falling phase | 181.3 mV from 1.2 V | 113.4 mV from 1.2 V |
| 20 mA at 5 us, falling phase | 180.5 mV undershoot | 55.41 mV undershoot |
| 20 mA at 5 us, falling phase | 80.85 mV overshoot | 114.7 mV overshoot |
| 20 mA at 5 us, falling phase | 4 swings | 4 swings |
| 0 mA, rising phase | 5.023 mV from 1.2 V | 9.083 mV from 1.2 V |
| 0 mA, rising phase | 3.143 mV undershoot | 2.792 mV undershoot |
| 0 mA, rising phase | 3.483 mV overshoot | 10.99 mV overshoot |
| 0 mA, rising phase | 0 swings | 1 swings |
| 0 mA, falling phase | 37.64 mV from 1.2 V | 40.5 mV from 1.2 V |
| 0 mA, falling phase | 4.024 mV undershoot | 12.76 mV undershoot |
| 0 mA, falling phase | 37.17 mV overshoot | 40.68 mV overshoot |
| 0 mA, falling phase | 1 swings | 1 swings |

At 20 mA and 5 us the model's falling phase reaches 180.5 mV of undershoot with 4 swings, against 55.4 mV and 4 on the transistors. At 0 mA the model's rising phase reaches 5.0 mV from 1.2 V with 0 swings, against 9.1 mV and 1 on the transistors. The two views part by up to 125 mV there, so the model's record describes the model and not the regulator.

The range_burst rows use that testbench's own measure (measure.step, each load edge from the output settled before it), the phase rows the figures of the tables above, read from each testbench's raw file.

## PSRR

AC of 1 V on vin, vout/vin, at vin 1.65 V and 27 C with a constant load current and 100 pF. PSRR in dB at decade points:

| Range, load | 1e1 Hz | 1e2 Hz | 1e3 Hz | 1e4 Hz | 1e5 Hz | 1e6 Hz | 1e7 Hz | 1e8 Hz |
|---|---|---|---|---|---|---|---|---|
| low, 0 mA | 46.5 | 46.5 | 42.5 | 24.6 | 4.7 | 9.9 | 28.1 | 37.5 |
| low, 0.2 mA | 46.5 | 46.4 | 42.4 | 24.6 | 5.8 | 0.1 | 6.1 | 29.7 |
| low, 2 mA | 46.5 | 46.4 | 42.4 | 24.5 | 5.9 | 0.2 | 0.2 | 14.9 |
| high, 0 mA | 51.9 | 51.9 | 50.8 | 37.1 | 17.3 | 0.3 | 14.4 | 35.5 |
| high, 2 mA | 51.9 | 51.9 | 50.8 | 37.1 | 17.4 | 2.0 | 0.3 | 14.7 |
| high, 10 mA | 51.9 | 51.8 | 50.8 | 37.1 | 17.4 | 2.0 | 0.2 | 5.9 |
| high, 20 mA | 51.8 | 51.8 | 50.8 | 37.1 | 17.3 | 2.1 | 0.3 | 2.7 |

| Range | Load | PSRR at 10 kHz |
|---|---|---|
| low | 0 mA | 24.6 dB |
| low | 0.2 mA | 24.6 dB |
| low | 2 mA | 24.5 dB |
| high | 0 mA | 37.1 dB |
| high | 2 mA | 37.1 dB |
| high | 10 mA | 37.1 dB |
| high | 20 mA | 37.1 dB |

The specification's stretch row psrr_stretch (at least 30 dB at 10 kHz and 10 mA in the high range) is judged on the transistors by the psrr testbench. That testbench was run once at tt on the extracted core beside the model's 10 mA point:

    signoff sim -j 1 --corner tt --samples 0 --out build/records/model_psrr signoff/bilevel_ldo.toml psrr

signoff sim exited with status 0 after 9 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| at 10 kHz, 10 mA load, high range | at least 30 | 38.03 | dB | tt | 38.03 | 38.03 | met on the schematic (stretch) |

## Regulation

DC sweeps of the model. The slopes are least-squares lines through each curve.

| Load regulation | vout at 0 mA | vout at full load | Slope |
|---|---|---|---|
| low range, vin 1.5 V | 1.1974 V | 1.1962 V at 2 mA | -0.417 mV/mA |
| low range, vin 1.65 V | 1.1981 V | 1.1969 V at 2 mA | -0.415 mV/mA |
| low range, vin 1.8 V | 1.1988 V | 1.1976 V at 2 mA | -0.414 mV/mA |
| high range, vin 1.5 V | 1.2001 V | 1.1988 V at 20 mA | -0.049 mV/mA |
| high range, vin 1.65 V | 1.2005 V | 1.1992 V at 20 mA | -0.048 mV/mA |
| high range, vin 1.8 V | 1.2009 V | 1.1996 V at 20 mA | -0.048 mV/mA |

| Line regulation | vout at 1.5 V | vout at 1.8 V | Slope |
|---|---|---|---|
| low range, 0 mA | 1.1974 V | 1.1988 V | 4.71 mV/V |
| low range, 2 mA | 1.1962 V | 1.1976 V | 4.74 mV/V |
| high range, 0 mA | 1.2001 V | 1.2009 V | 2.55 mV/V |
| high range, 20 mA | 1.1988 V | 1.1996 V | 2.58 mV/V |

## Plots

| Plot | Status |
|---|---|
| doc/plots/psrr_model.png | drawn |
| doc/plots/range_switch_model.png | drawn |

## Rows missed on the model

Inside the operating conditions, 12 of 30 phases miss a row on the model:

- 2 mA, burst ends, then range falls, at 5, 10, 20 us: missed: swings
- 5 mA, range rises, then burst, at 5, 10, 20 us: missed: swings
- 10 mA, range rises, then burst, at 5, 10, 20 us: missed: swings
- 20 mA, range rises, then burst, at 5, 10, 20 us: missed: swings

## Runs that failed

None: every run gave its figures and every plot was drawn.
