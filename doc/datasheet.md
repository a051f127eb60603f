# bilevel-ldo datasheet

bilevel-ldo is an output-capacitorless low-dropout regulator on IHP SG13G2 that makes 1.2 V for an
always-on core domain from a 1.5 to 1.8 V input. The range pin selects a sensing range of up to
2 mA or a burst range of up to 20 mA. A slow error loop holds the DC level, and a voltage damper
couples load steps through MIM capacitors onto the pass gate, so that the gate moves within
nanoseconds of an output edge, long before the loop can. Every device is sg13_hv.

## Pins

| Pin | Kind | Level | Notes |
|---|---|---|---|
| vin | supply | 1.5 to 1.8 V | feeds every block |
| vss | ground | 0 V | |
| vref | input | 1.0 V | from the chip's reference, through its source impedance |
| range | input | 0 or vout | from core-domain logic, level-shifted into the vin domain inside the core; low or floating selects the sensing range |
| vout | output | 1.2 V | 0 to 2 mA with range low, 0 to 20 mA with range high |

## Operating conditions

| Condition | Value |
|---|---|
| Input voltage (vin) | 1.5 to 1.8 V |
| Temperature | -20 to 85 C |
| Output voltage | 1.2 V, within +-36 mV untrimmed |
| Load, sensing range (range low) | 0 to 2 mA |
| Load, burst range (range high) | 0 to 20 mA |
| Range high to the start of a 20 mA burst | at least 5 us |
| End of a burst to range low | at least 5 us |
| Reference (vref) | 1.0 V, characterised through 10 kOhm |
| Load decoupling | 100 pF of cap_cmim, brought by the load; the regulator has no output capacitor of its own |
| Load edges as characterised | 100 ns |

The 5 us delays between range and a burst are held on the transistors at that delay alone (the
range_burst testbench). The model's range-switch record at tt (doc/records/model.md, from
`make model-records` at f518fbe) sweeps the delay from 0.5 to 20 us. On the model a 20 mA burst
undershoots 127.6 to 137.8 mV for every delay from 0.5 to 20 us. A delay below 5 us is
nevertheless not offered, because the model's undershoot is 15.3 mV short of the transistors' at
5 us (135.3 against 150.6 mV), its damper has no range input, and no shorter delay has been run
on the transistors. The bursts start from and end at 0.2 mA. From a lighter load, such as 20 uA,
the undershoot is larger and fails the 250 mV row at the hot corners.

A load rise that follows a load release within about 0.6 us is not answered by the damper,
because its undershoot path is still held off after the release. In the close_edges testbench
(drops of 200 and 500 ns between 100 ns edges) vout then falls by 617.8 to 707.6 mV in the high
range and 185.9 to 438.4 mV in the low range, against limits of 250 and 150 mV. These two rows
are open (signoff/pending). A release that follows a load rise is answered, with at most 167.6 mV
of overshoot in the same testbench.

Every figure below is the worst over the sign-off corners tt (1.65 V, 27 C), ss_cold (1.5 V,
-20 C, passives wcs) and ff_hot (1.8 V, 85 C, passives bcs) unless a row names fewer.

## Results

Every figure comes from `signoff run signoff/bilevel_ldo.toml` inside `.ci/run` on a fresh
clone of commit 11d4c38. ldo_core is drawn by layout/ldo_core.py and extracted by signoff beside
the schematic pass device, bias and divider, and each figure is the worst over the sign-off
corners with the rows' own mismatch samples. The margin is the distance to the limit as a share
of it.

Rows of the specification (signoff/bilevel_ldo.limits.toml):

| Row | Limit | Extracted core | Margin |
|---|---|---|---|
| Output, both ranges, typical corner | 1.164 to 1.236 V | 1.1970 to 1.2002 V, tt | 33.0 mV |
| Output, both ranges, every corner | 1.164 to 1.236 V | 1.1969 V, ss_cold, to 1.2008 V, ff_hot | 32.9 mV |
| Output accuracy, mean + 3 sigma, 30 samples | at most 1.236 V | 1.2074 V, ff_hot | 28.6 mV |
| Output accuracy, mean - 3 sigma, 30 samples | at least 1.164 V | 1.1894 V, ff_hot | 25.4 mV |
| High-range undershoot, 0.2 to 20 mA in 100 ns | at most 250 mV | 206.9 mV, ff_hot | 17.2 % |
| High-range overshoot, 20 to 0.2 mA in 100 ns | at most 200 mV | 166.5 mV, ff_hot | 16.8 % |
| Low-range undershoot, 20 uA to 2 mA in 100 ns | at most 150 mV | 125.3 mV, ff_hot | 16.5 % |
| Phase margin, loop broken at fb and at the pass gate | at least 45 deg | 59.1 deg, ff_hot | 31.3 % |
| Quiescent current, low range | at most 40 uA | 22.9 uA, tt | 42.8 % |
| Quiescent current, high range | at most 170 uA | 111.4 uA, tt | 34.4 % |
| Start-up time, 1 us and 20 us ramps | at most 100 us | 70.9 us, ss_cold | 29.1 % |
| Start-up peak | at most 1.32 V | 1.2008 V, ff_hot | 9.0 % |
| Bias start-up on a 200 us ramp | at most 250 us | 151.7 us, ss_cold | 39.3 % |
| Model against transistors, high-range undershoot | at most 25 mV | 13.7 mV, ss_cold | 45.1 % |
| High-range undershoot (stretch) | at most 150 mV | 206.9 mV, ff_hot, missed | |
| PSRR at 10 kHz, 10 mA (stretch) | at least 30 dB | 36.5 dB, ss_cold | 21.7 % |

The project's own rows (signoff/bilevel_ldo.toml):

| Row | Limit | Extracted core | Margin |
|---|---|---|---|
| Settling after a high-range load edge | at most 10 us | 0.51 us, ff_hot | 95 % |
| Settling after a low-range load edge | at most 10 us | 1.39 us, ss_cold | 86 % |
| Rebound after a high-range load edge | at most 100 mV | 76.8 mV, ff_hot | 23.2 % |
| Rebound after a low-range load edge | at most 150 mV | 25.1 mV, ff_hot | 83.3 % |
| Low-range overshoot | at most 200 mV | 162.8 mV, ff_hot | 18.6 % |
| Range switched at 0 and 2 mA, deviation | at most 150 mV | 50.9 mV, ff_hot | 66.1 % |
| Range switched, settling | at most 10 us | 1.67 us, tt | 83.3 % |
| Burst from 0.2 mA, 5 us after range rises, undershoot | at most 250 mV | 214.8 mV, ff_hot | 14.1 % |
| Burst back to 0.2 mA, ending 5 us before range falls, overshoot | at most 200 mV | 166.5 mV, ff_hot | 16.7 % |
| Settled output of the model, both ranges, no load and full load | 1.164 to 1.236 V | 1.1968 V, ss_cold | 32.8 mV |
| Swings after a high-range load edge | at most 4 swings | 4 swings, tt | none |
| Swings after a low-range load edge | at most 4 swings | 3 swings, tt | 1 swing |
| Swings after a range change | at most 4 swings | 1 swing, tt | 3 swings |
| Swings after a burst edge | at most 4 swings | 4 swings, tt | none |
| Line transient, 1.5 to 1.8 V and back in 10 us at 20 mA | within 100 mV | 12.5 mV, ss_cold | 87.5 % |
| Swings after a line edge | at most 4 swings | 0 swings | 4 swings |
| Bursts and drops of 200 and 500 ns, high range, undershoot | at most 250 mV | 707.6 mV, ff_hot, missed (open) | |
| Bursts and drops of 200 and 500 ns, high range, overshoot | at most 200 mV | 167.6 mV, ff_hot | 16.2 % |
| Bursts and drops of 200 and 500 ns, low range, undershoot | at most 150 mV | 438.4 mV, tt, missed (open) | |
| High-range undershoot, 10 mismatch samples at tt | at most 250 mV | 149.0 mV, tt | 40.4 % |
| Low-range undershoot, 10 mismatch samples at tt | at most 150 mV | 108.0 mV, tt | 28.0 % |
| High-range quiescent current, 10 mismatch samples at tt | at most 170 uA | 118.1 uA, tt | 30.5 % |

The model's settled-output row (model_output) is a DC fit of the Verilog-A model alone, fitted
from block runs on the extracted core. doc/model.md describes the model and its fit.

## Figure of merit

We give FOM = Cout * dVout * Iq / dIload^2 with Cout = 100 pF, dVout the worst undershoot (ff_hot)
and Iq the quiescent current at tt, both from the CI run of 11d4c38 on the extracted core.

| Range | dIload | dVout | Iq | FOM |
|---|---|---|---|---|
| High | 19.8 mA | 206.9 mV (ff_hot) | 111.4 uA | 5.88 ps |
| Low | 1.98 mA | 125.3 mV (ff_hot) | 22.9 uA | 73.1 ps |

## Plots

The plots come from `make datasheet` at commit 5ef2ae5, which simulates the extracted core
beside the schematic pass device, bias and divider. Their runs and every figure that those runs
printed are in doc/records/datasheet.md. The grey band is 1.2 V +-36 mV.

Load step in the high range at tt, ss_cold and ff_hot. The undershoot is 143.5, 123.0 and
206.9 mV and the overshoot 114.6, 102.8 and 166.5 mV, with the output back in the band within
0.51 us of either edge:

![High-range load step](plots/step_high.png)

Load step in the low range at tt, ss_cold and ff_hot. The undershoot is 104.5, 96.4 and
125.3 mV and the overshoot 138.4, 124.3 and 162.8 mV, with the output back in the band within
1.39 us:

![Low-range load step](plots/step_low.png)

Loop gain at tt, broken at fb, at no load and at each range's full load. The legend gives the
phase margin at both breaks, the least being 62.2 deg at the pass gate with 20 mA:

![Loop gain](plots/loop_gain.png)

Start-up at tt on the 1 us and 20 us input ramps with no load, in both ranges. The output is in
the band 55.2 us after the start of the ramp at the latest and peaks at 1.2002 V:

![Start-up](plots/startup.png)

### Model records

These two plots come from the Verilog-A model fitted at tt on the extracted core, simulated alone
by `make model-records` at commit f518fbe. Their runs, tables and the transistor runs set beside
them are in doc/records/model.md.

PSRR of the model from 10 Hz to 100 MHz in both ranges at no load, 10 % and full load. At 10 kHz
it is 24.6 dB in the low range and 37.1 dB in the high range at every load. The psrr testbench on
the transistors (extracted core, tt, 10 mA) gives 38.0 dB there:

![PSRR, model](plots/psrr_model.png)

Largest distance of the output from 1.2 V against the delay between range and a burst, for each
burst level (model, tt). The crosses are the range_burst testbench on the transistors (extracted
core) at 20 mA and 5 us. As range rises the model's undershoot is 135.3 mV against the
transistors' 150.6 mV, and after the burst ends the model rebounds 180.5 mV against 55.4 mV, with
5 swings against 4. At no load the model stays within 5.0 mV of 1.2 V and the range_switch
testbench within 9.1 mV. The model rings 5 to 7 times on every burst of 5 to 20 mA after range
rises, where the transistors give 3 swings on that phase at 20 mA and 5 us (signoff/pending,
model_range_records):

![Range switch, model](plots/range_switch_model.png)

## Layout

The drawn core is 530 um by 161 um (85,330 um2), from layout/ldo_core.py:

![ldo_core layout](ldo_core_layout.png)
