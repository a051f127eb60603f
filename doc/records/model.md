# Long records on the Verilog-A model

Written by `make model-records` (records/model.py, plots drawn by records/plots.py); do not edit by hand. Every figure below comes from the Verilog-A model (model/bilevel_ldo.va) fitted at tt by the model bench, simulated alone in ngspice with the testbench fixture's 100 pF load, unless a row says it comes from the transistors.

Made at 5cbdf41. The make target took 187 s up to the writing of this record.

The model's damper is fitted in the high range only, so the low-range parts of these records (steps in the low range and the moments after range falls) are not held to the transistors.

## Fit

    signoff sim -j 1 --corner tt --samples 0 --out build/records/model_fit signoff/bilevel_ldo.toml model

signoff sim exited with status 0 after 124 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-range undershoot of the Verilog-A model against the transistors with the extracted core | at most 25 | 16.004 | mV | tt | 16.004 | 16.004 | met on the schematic |

## Range switch and bursts

Range rises at 10 us with 1 ns edges from a source that follows vout, as in the range_switch testbench, and after the delay the load steps from 0.2 mA to the level in 100 ns. The level is held for 20 us, the load falls back to 0.2 mA in 100 ns, and range falls the same delay after the end of that edge. At level 0 the load stays at zero and only the range moves. A 20 mA level with a 5 us delay is the range_burst testbench.

Each phase is judged from the settled output before its first edge up to the next phase: the largest distance from 1.2 V, undershoot and overshoot from the settled level, the longest settling into 1.2 V +-36 mV after each edge, and the most reversals above 10 mV within 2 us of an edge. Margins in parentheses are to undershoot_high and range_burst_undershoot (250 mV), overshoot_high and range_burst_overshoot (200 mV), range_switch_settling (10 us), range_burst_swing (4) and, at level 0, range_switch_deviation (150 mV). Delays below 5 us are outside the operating conditions and are marked so. A settling time with '>' did not settle before the next edge.

### Range rises, then the burst starts

| Level (mA) | Delay (us) | From 1.2 V (mV) | Undershoot (mV) | Overshoot (mV) | Settling (us) | Swings | Rows |
|---|---|---|---|---|---|---|---|
| 0 | 0.5 (outside) | 4.9 | 3.2 (246.8) | 3.4 (196.6, 146.6 to 150 mV) | 0.00 (10.00) | 0 | met |
| 0 | 1 (outside) | 4.9 | 3.2 (246.8) | 3.4 (196.6, 146.6 to 150 mV) | 0.00 (10.00) | 0 | met |
| 0 | 2 (outside) | 4.9 | 3.2 (246.8) | 3.4 (196.6, 146.6 to 150 mV) | 0.00 (10.00) | 0 | met |
| 0 | 3 (outside) | 4.9 | 3.2 (246.8) | 3.4 (196.6, 146.6 to 150 mV) | 0.00 (10.00) | 0 | met |
| 0 | 5 | 4.9 | 3.2 (246.8) | 3.4 (196.6, 146.6 to 150 mV) | 0.00 (10.00) | 0 | met |
| 0 | 10 | 4.9 | 3.2 (246.8) | 3.4 (196.6, 146.6 to 150 mV) | 0.00 (10.00) | 0 | met |
| 0 | 20 | 4.9 | 3.2 (246.8) | 3.4 (196.6, 146.6 to 150 mV) | 0.00 (10.00) | 0 | met |
| 2 | 0.5 (outside) | 50.9 | 48.7 (201.3) | 46.1 (153.9) | 0.05 (9.95) | 4 | met |
| 2 | 1 (outside) | 49.6 | 47.4 (202.6) | 46.6 (153.4) | 0.05 (9.95) | 4 | met |
| 2 | 2 (outside) | 49.7 | 47.5 (202.5) | 45.5 (154.5) | 0.05 (9.95) | 4 | met |
| 2 | 3 (outside) | 49.9 | 47.7 (202.3) | 44.8 (155.2) | 0.05 (9.95) | 4 | met |
| 2 | 5 | 49.6 | 47.4 (202.6) | 44.7 (155.3) | 0.05 (9.95) | 4 | met |
| 2 | 10 | 47.5 | 45.3 (204.7) | 43.9 (156.1) | 0.05 (9.95) | 4 | met |
| 2 | 20 | 47.2 | 45.1 (204.9) | 43.6 (156.4) | 0.05 (9.95) | 4 | met |
| 5 | 0.5 (outside) | 76.4 | 74.2 (175.8) | 27.9 (172.1) | 0.06 (9.94) | 5 | missed: swings |
| 5 | 1 (outside) | 74.7 | 72.5 (177.5) | 28.7 (171.3) | 0.06 (9.94) | 5 | missed: swings |
| 5 | 2 (outside) | 74.9 | 72.7 (177.3) | 27.7 (172.3) | 0.06 (9.94) | 5 | missed: swings |
| 5 | 3 (outside) | 75.1 | 72.9 (177.1) | 26.8 (173.2) | 0.06 (9.94) | 5 | missed: swings |
| 5 | 5 | 74.4 | 72.2 (177.8) | 27.1 (172.9) | 0.06 (9.94) | 5 | missed: swings |
| 5 | 10 | 72.0 | 69.8 (180.2) | 29.5 (170.5) | 0.06 (9.94) | 5 | missed: swings |
| 5 | 20 | 71.5 | 69.3 (180.7) | 29.6 (170.4) | 0.06 (9.94) | 5 | missed: swings |
| 10 | 0.5 (outside) | 104.9 | 102.7 (147.3) | 2.4 (197.6) | 0.08 (9.92) | 7 | missed: swings |
| 10 | 1 (outside) | 103.2 | 101.0 (149.0) | 2.6 (197.4) | 0.08 (9.92) | 7 | missed: swings |
| 10 | 2 (outside) | 103.3 | 101.1 (148.9) | 2.6 (197.4) | 0.08 (9.92) | 7 | missed: swings |
| 10 | 3 (outside) | 103.4 | 101.2 (148.8) | 2.6 (197.4) | 0.08 (9.92) | 7 | missed: swings |
| 10 | 5 | 102.1 | 99.9 (150.1) | 2.6 (197.4) | 0.08 (9.92) | 7 | missed: swings |
| 10 | 10 | 98.8 | 96.7 (153.3) | 3.5 (196.5) | 0.08 (9.92) | 7 | missed: swings |
| 10 | 20 | 98.3 | 96.1 (153.9) | 3.9 (196.1) | 0.07 (9.93) | 7 | missed: swings |
| 20 | 0.5 (outside) | 149.6 | 147.4 (102.6) | 2.4 (197.6) | 0.20 (9.80) | 3 | met |
| 20 | 1 (outside) | 148.0 | 145.8 (104.2) | 2.6 (197.4) | 0.19 (9.81) | 3 | met |
| 20 | 2 (outside) | 148.2 | 146.0 (104.0) | 2.6 (197.4) | 0.20 (9.80) | 3 | met |
| 20 | 3 (outside) | 148.3 | 146.1 (103.9) | 2.6 (197.4) | 0.20 (9.80) | 3 | met |
| 20 | 5 | 146.0 | 143.8 (106.2) | 2.6 (197.4) | 0.19 (9.81) | 3 | met |
| 20 | 10 | 140.8 | 138.6 (111.4) | 2.6 (197.4) | 0.17 (9.83) | 3 | met |
| 20 | 20 | 140.1 | 137.9 (112.1) | 2.6 (197.4) | 0.17 (9.83) | 3 | met |

### The burst ends, then range falls

| Level (mA) | Delay (us) | From 1.2 V (mV) | Undershoot (mV) | Overshoot (mV) | Settling (us) | Swings | Rows |
|---|---|---|---|---|---|---|---|
| 0 | 0.5 (outside) | 37.2 | 3.9 (246.1) | 36.7 (163.3, 113.3 to 150 mV) | 1.14 (8.86) | 1 | met |
| 0 | 1 (outside) | 37.2 | 3.9 (246.1) | 36.7 (163.3, 113.3 to 150 mV) | 1.15 (8.85) | 1 | met |
| 0 | 2 (outside) | 37.3 | 3.9 (246.1) | 36.7 (163.3, 113.3 to 150 mV) | 1.15 (8.85) | 1 | met |
| 0 | 3 (outside) | 37.3 | 3.9 (246.1) | 36.7 (163.3, 113.3 to 150 mV) | 1.15 (8.85) | 1 | met |
| 0 | 5 | 37.3 | 3.9 (246.1) | 36.7 (163.3, 113.3 to 150 mV) | 1.15 (8.85) | 1 | met |
| 0 | 10 | 37.3 | 3.9 (246.1) | 36.7 (163.3, 113.3 to 150 mV) | 1.15 (8.85) | 1 | met |
| 0 | 20 | 37.3 | 3.9 (246.1) | 36.7 (163.3, 113.3 to 150 mV) | 1.15 (8.85) | 1 | met |
| 2 | 0.5 (outside) | 44.4 | 2.3 (247.7) | 44.4 (155.6) | 0.12 (9.88) | 3 | met |
| 2 | 1 (outside) | 44.4 | 2.3 (247.7) | 44.4 (155.6) | 0.12 (9.88) | 3 | met |
| 2 | 2 (outside) | 44.3 | 2.3 (247.7) | 44.3 (155.7) | 0.12 (9.88) | 3 | met |
| 2 | 3 (outside) | 44.3 | 2.3 (247.7) | 44.2 (155.8) | 0.12 (9.88) | 3 | met |
| 2 | 5 | 44.4 | 2.3 (247.7) | 44.4 (155.6) | 0.12 (9.88) | 3 | met |
| 2 | 10 | 44.4 | 2.3 (247.7) | 44.3 (155.7) | 0.12 (9.88) | 3 | met |
| 2 | 20 | 44.5 | 2.3 (247.7) | 44.4 (155.6) | 0.12 (9.88) | 3 | met |
| 5 | 0.5 (outside) | 59.4 | 26.1 (223.9) | 59.6 (140.4) | 0.12 (9.88) | 3 | met |
| 5 | 1 (outside) | 59.4 | 26.0 (224.0) | 59.5 (140.5) | 0.12 (9.88) | 3 | met |
| 5 | 2 (outside) | 59.5 | 26.1 (223.9) | 59.7 (140.3) | 0.12 (9.88) | 3 | met |
| 5 | 3 (outside) | 59.4 | 26.0 (224.0) | 59.6 (140.4) | 0.12 (9.88) | 3 | met |
| 5 | 5 | 59.5 | 26.0 (224.0) | 59.7 (140.3) | 0.12 (9.88) | 3 | met |
| 5 | 10 | 59.5 | 26.0 (224.0) | 59.7 (140.3) | 0.12 (9.88) | 3 | met |
| 5 | 20 | 59.4 | 26.0 (224.0) | 59.6 (140.4) | 0.12 (9.88) | 3 | met |
| 10 | 0.5 (outside) | 84.0 | 83.6 (166.4) | 73.7 (126.3) | 0.23 (9.77) | 2 | met |
| 10 | 1 (outside) | 84.4 | 84.0 (166.0) | 73.8 (126.2) | 0.23 (9.77) | 2 | met |
| 10 | 2 (outside) | 83.6 | 83.2 (166.8) | 73.7 (126.3) | 0.23 (9.77) | 2 | met |
| 10 | 3 (outside) | 84.4 | 84.0 (166.0) | 73.8 (126.2) | 0.23 (9.77) | 2 | met |
| 10 | 5 | 83.9 | 83.5 (166.5) | 73.6 (126.4) | 0.23 (9.77) | 2 | met |
| 10 | 10 | 83.7 | 83.3 (166.7) | 73.7 (126.3) | 0.23 (9.77) | 2 | met |
| 10 | 20 | 83.8 | 83.4 (166.6) | 73.6 (126.4) | 0.23 (9.77) | 2 | met |
| 20 | 0.5 (outside) | 184.8 | 184.1 (65.9) | 92.2 (107.8) | > 0.60 (9.40) | 4 | missed: settling |
| 20 | 1 (outside) | 183.0 | 182.2 (67.8) | 91.8 (108.2) | 0.56 (9.44) | 4 | met |
| 20 | 2 (outside) | 183.0 | 182.2 (67.8) | 91.8 (108.2) | 0.56 (9.44) | 4 | met |
| 20 | 3 (outside) | 183.0 | 182.2 (67.8) | 91.8 (108.2) | 0.56 (9.44) | 4 | met |
| 20 | 5 | 183.0 | 182.2 (67.8) | 91.8 (108.2) | 0.55 (9.45) | 4 | met |
| 20 | 10 | 186.5 | 185.8 (64.2) | 92.4 (107.6) | 0.63 (9.37) | 4 | met |
| 20 | 20 | 183.0 | 182.2 (67.8) | 91.8 (108.2) | 0.54 (9.46) | 4 | met |

### Worst cases

The case with the least margin at each level, inside the operating conditions (delays of 5 us and more) and outside them.

| Level (mA) | Direction | Inside: case, least margin | Outside: case, least margin |
|---|---|---|---|
| 0 | range rises, then burst | 5 us, 146.6 mV (range_switch), met | 2 us, 146.6 mV (range_switch), met |
| 0 | burst ends, then range falls | 20 us, 113.3 mV (range_switch), met | 3 us, 113.3 mV (range_switch), met |
| 2 | range rises, then burst | 5 us, 155.3 mV (overshoot), met | 1 us, 153.4 mV (overshoot), met |
| 2 | burst ends, then range falls | 20 us, 155.6 mV (overshoot), met | 0.5 us, 155.6 mV (overshoot), met |
| 5 | range rises, then burst | 20 us, 170.4 mV (overshoot), missed: swings | 1 us, 171.3 mV (overshoot), missed: swings |
| 5 | burst ends, then range falls | 5 us, 140.3 mV (overshoot), met | 2 us, 140.3 mV (overshoot), met |
| 10 | range rises, then burst | 5 us, 150.1 mV (undershoot), missed: swings | 0.5 us, 147.3 mV (undershoot), missed: swings |
| 10 | burst ends, then range falls | 10 us, 126.3 mV (overshoot), met | 3 us, 126.2 mV (overshoot), met |
| 20 | range rises, then burst | 5 us, 106.2 mV (undershoot), met | 0.5 us, 102.6 mV (undershoot), met |
| 20 | burst ends, then range falls | 10 us, 64.2 mV (undershoot), met | 0.5 us, 65.9 mV (undershoot), missed: settling |

### Beside the transistors

Two cases were run once on the transistors, with the schematic core as the models configuration simulates it, through the project's own testbenches at tt. The 20 mA level at the 5 us minimum is the range_burst testbench, and level 0 is the range_switch testbench at 0 mA (range up at 10 us and down at 30 us, where the model's level-0 case holds range high for 30.2 us at a 5 us delay).

    signoff sim -j 1 --corner tt --samples 0 --out build/records/model_transistors signoff/bilevel_ldo.toml range_burst

signoff sim exited with status 0 after 21 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 0.2 to 20 mA burst 5 us after range rises, the minimum delay the datasheet allows | at most 250 | 175.84 | mV | tt | 175.84 | 175.84 | met on the schematic |
| burst ends 5 us before range falls, the minimum delay the datasheet allows | at most 200 | 115.41 | mV | tt | 115.41 | 115.41 | met on the schematic |
| reversals of the output above 10 mV within 2 us of each burst edge | at most 4 | 4 | swings | tt | 4 | 4 | met on the schematic |

    signoff sim -j 1 --corner tt --samples 0 --at load_ma=0,2 --out build/records/model_switch signoff/bilevel_ldo.toml range_switch

signoff sim exited with status 0 after 33 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| range switched up and down with 1 ns edges at a fixed load, from the settled output | at most 150 | 39.995 | mV | tt load_ma=0.0 | 4.6504 | 39.995 | met on the schematic |
| after each range change, until the output stays within 1.2 V +-36 mV | at most 10 | 1.6615 | us | tt load_ma=0.0 | 0 | 1.6615 | met on the schematic |
| reversals of the output above 10 mV within 2 us of each range change | at most 4 | 1 | swings | tt load_ma=0.0 | 0 | 1 | met on the schematic |

| Case and figure | Model | Transistors (schematic core) |
|---|---|---|
| 20 mA at 5 us, range_burst undershoot_mv | 145.8 mV | 175.8 mV |
| 20 mA at 5 us, range_burst overshoot_mv | 91.77 mV | 115.4 mV |
| 20 mA at 5 us, range_burst rebound_mv | 182.2 mV | 141.3 mV |
| 20 mA at 5 us, range_burst settle_us | 0.5478 us | 0.7995 us |
| 20 mA at 5 us, range_burst swing_count | 4  | 4  |
| 20 mA at 5 us, rising phase | 146 mV from 1.2 V | 177 mV from 1.2 V |
| 20 mA at 5 us, rising phase | 143.8 mV undershoot | 174.6 mV undershoot |
| 20 mA at 5 us, rising phase | 2.608 mV overshoot | 1.955 mV overshoot |
| 20 mA at 5 us, rising phase | 3 swings | 3 swings |
| 20 mA at 5 us, falling phase | 183 mV from 1.2 V | 142.6 mV from 1.2 V |
| 20 mA at 5 us, falling phase | 182.2 mV undershoot | 141.3 mV undershoot |
| 20 mA at 5 us, falling phase | 91.78 mV overshoot | 115.4 mV overshoot |
| 20 mA at 5 us, falling phase | 4 swings | 4 swings |
| 0 mA, rising phase | 4.933 mV from 1.2 V | 5.002 mV from 1.2 V |
| 0 mA, rising phase | 3.218 mV undershoot | 3.388 mV undershoot |
| 0 mA, rising phase | 3.385 mV overshoot | 2.093 mV overshoot |
| 0 mA, rising phase | 0 swings | 0 swings |
| 0 mA, falling phase | 37.28 mV from 1.2 V | 39.69 mV from 1.2 V |
| 0 mA, falling phase | 3.908 mV undershoot | 13.05 mV undershoot |
| 0 mA, falling phase | 36.72 mV overshoot | 40 mV overshoot |
| 0 mA, falling phase | 1 swings | 1 swings |

At 20 mA and 5 us the model's falling phase reaches 182.2 mV of undershoot with 4 swings, against 141.3 mV and 4 on the transistors. At 0 mA the model's rising phase reaches 4.9 mV from 1.2 V with 0 swings, against 5.0 mV and 0 on the transistors. The two views agree within 41 mV there.

The range_burst rows use that testbench's own measure (measure.step, each load edge from the output settled before it), the phase rows the figures of the tables above, read from each testbench's raw file.

## PSRR

AC of 1 V on vin, vout/vin, at vin 1.65 V and 27 C with a constant load current and 100 pF. PSRR in dB at decade points:

| Range, load | 1e1 Hz | 1e2 Hz | 1e3 Hz | 1e4 Hz | 1e5 Hz | 1e6 Hz | 1e7 Hz | 1e8 Hz |
|---|---|---|---|---|---|---|---|---|
| low, 0 mA | 48.5 | 48.4 | 42.8 | 24.1 | 4.3 | 9.9 | 28.1 | 37.5 |
| low, 0.2 mA | 48.5 | 48.4 | 42.8 | 24.1 | 5.5 | 0.1 | 6.2 | 29.7 |
| low, 2 mA | 48.5 | 48.4 | 42.8 | 24.1 | 5.6 | 0.1 | 0.2 | 14.9 |
| high, 0 mA | 51.7 | 51.7 | 50.6 | 37.1 | 17.3 | 0.3 | 14.4 | 35.5 |
| high, 2 mA | 51.7 | 51.7 | 50.6 | 37.1 | 17.4 | 2.0 | 0.3 | 14.7 |
| high, 10 mA | 51.7 | 51.7 | 50.6 | 37.1 | 17.4 | 2.0 | 0.2 | 5.9 |
| high, 20 mA | 51.7 | 51.7 | 50.6 | 37.1 | 17.4 | 2.1 | 0.3 | 2.7 |

| Range | Load | PSRR at 10 kHz |
|---|---|---|
| low | 0 mA | 24.1 dB |
| low | 0.2 mA | 24.1 dB |
| low | 2 mA | 24.1 dB |
| high | 0 mA | 37.1 dB |
| high | 2 mA | 37.1 dB |
| high | 10 mA | 37.1 dB |
| high | 20 mA | 37.1 dB |

The specification's stretch row psrr_stretch (at least 30 dB at 10 kHz and 10 mA in the high range) is judged on the transistors by the psrr testbench. That testbench was run once at tt on the schematic core beside the model's 10 mA point:

    signoff sim -j 1 --corner tt --samples 0 --out build/records/model_psrr signoff/bilevel_ldo.toml psrr

signoff sim exited with status 0 after 3 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| at 10 kHz, 10 mA load, high range | at least 30 | 37.886 | dB | tt | 37.886 | 37.886 | met on the schematic (stretch) |

## Regulation

DC sweeps of the model. The slopes are least-squares lines through each curve.

| Load regulation | vout at 0 mA | vout at full load | Slope |
|---|---|---|---|
| low range, vin 1.5 V | 1.1977 V | 1.1967 V at 2 mA | -0.331 mV/mA |
| low range, vin 1.65 V | 1.1983 V | 1.1973 V at 2 mA | -0.331 mV/mA |
| low range, vin 1.8 V | 1.1988 V | 1.1979 V at 2 mA | -0.331 mV/mA |
| high range, vin 1.5 V | 1.2002 V | 1.1989 V at 20 mA | -0.050 mV/mA |
| high range, vin 1.65 V | 1.2006 V | 1.1993 V at 20 mA | -0.049 mV/mA |
| high range, vin 1.8 V | 1.2009 V | 1.1996 V at 20 mA | -0.049 mV/mA |

| Line regulation | vout at 1.5 V | vout at 1.8 V | Slope |
|---|---|---|---|
| low range, 0 mA | 1.1977 V | 1.1988 V | 3.77 mV/V |
| low range, 2 mA | 1.1967 V | 1.1979 V | 3.77 mV/V |
| high range, 0 mA | 1.2002 V | 1.2009 V | 2.60 mV/V |
| high range, 20 mA | 1.1989 V | 1.1996 V | 2.63 mV/V |

## Plots

| Plot | Status |
|---|---|
| doc/plots/psrr_model.png | drawn |
| doc/plots/range_switch_model.png | drawn |

## Rows missed on the model

Inside the operating conditions, 6 of 30 phases miss a row on the model:

- 5 mA, range rises, then burst, at 5, 10, 20 us: missed: swings
- 10 mA, range rises, then burst, at 5, 10, 20 us: missed: swings

## Runs that failed

None: every run gave its figures and every plot was drawn.
