# Damper pulse currents on the high-range load step

Written by `make pulses` (records/pulses.py), which runs `signoff sim` below; do not edit by hand. Every figure comes from the schematic of every block.

Made at 5ef2ae5, started 2026-12-24 03:30 UTC. The runs took 37 s. Every corner gave its figures.

The pulses testbench is step_high (0.2 to 20 mA and back in 100 ns) with the channel currents of both pulse devices saved. For each edge and pulse the table gives the peak, when it occurs, the span in which the pulse carries more than 1 uA (about where the overshoot pulse blocks the undershoot path; the undershoot pulse blocks the overshoot path from 1.5 to 3.3 uA), and the other pulse's largest current within that span. Times count from the start of the edge, and each edge is read for 2 us.

    signoff sim --out build/records/pulses --schematic --samples 0 --corner tt,ss_cold,ff_hot records/pulses.toml pulses

signoff sim exited with status 0.

| Corner | Edge | Pulse | Peak (uA) | Peak at (ns) | Above 1 uA (ns) | Other pulse meanwhile (uA) |
|---|---|---|---|---|---|---|
| tt | load rise | undershoot | 105.88 | 12 | 8 to 118 | 0.01 |
| tt | load rise | overshoot | 0.65 | 378 | never | none |
| tt | load fall | undershoot | 7.57 | 157 | 153 to 164 | 11.98 |
| tt | load fall | overshoot | 94.31 | 99 | 9 to 162 | 7.57 |
| ss_cold | load rise | undershoot | 128.79 | 12 | 7 to 132 | 0.00 |
| ss_cold | load rise | overshoot | 0.35 | 511 | never | none |
| ss_cold | load fall | undershoot | 7.47 | 174 | 170 to 184 | 2.70 |
| ss_cold | load fall | overshoot | 92.27 | 98 | 9 to 173 | 6.19 |
| ff_hot | load rise | undershoot | 63.53 | 16 | 8 to 121 | 0.01 |
| ff_hot | load rise | overshoot | 2.53 | 227 | 183 to 570 | 0.04 |
| ff_hot | load fall | undershoot | 7.90 | 153 | 150 to 159 | 25.60 |
| ff_hot | load fall | overshoot | 71.27 | 98 | 10 to 166 | 7.90 |

![Pulse currents](../plots/pulses.png)
