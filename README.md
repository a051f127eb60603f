# bilevel-ldo

bilevel-ldo is an output-capacitorless low-dropout regulator on IHP SG13G2 for the always-on core
domain of a wearable biosignal chip. It makes 1.2 V from a 1.5 to 1.8 V input over -20 to 85 C.
The range pin selects the sensing range (up to 2 mA) or the burst range (up to 20 mA). The load
brings 100 pF of decoupling, and the regulator has no output capacitor of its own.

A slow error loop holds the DC level. A voltage damper answers load steps before that loop can:
capacitively coupled undershoot and overshoot paths, each an inverter driving a pulse transistor,
move the pass gate within nanoseconds of an output edge (after Kim and Kim, "Capless Low-Dropout
Regulator with Voltage Damper and Body Bias Feedback with Fast Transient Response", Section II.B).
Every device is sg13_hv because every block sits on the input rail.

```
 VIN ──┬──────────────────┬──────────────────────────────┬──────────────
       │                  │                              │
  ┌────┴─────┐  nbias ┌───┴─────────────────────────┐  ┌─┴────────┐
  │ ldo_bias ├───────►│ ldo_core                     │  │ ldo_pass │
  │ beta     │  pbias │  ldo_ota     ldo_damper  Cc  │  │ PMOS     │
  │ multiplier───────►│  soft-start  range shifter   ├─►│ gate     │
  └────┬─────┘  ready │  bleed                       │  │          ├──┬── VOUT
       └─────────────►│ ready                  vout  │◄─┼──────────┤  │
       VREF ─────────►│ vref                         │  └──────────┘  │
       RANGE ────────►│ range                        │                │
                 ┌───►│ fb                           │                │
                 │    └──────────────────────────────┘                │
                 │             ┌─────────────┐                        │
                 └──── FB ◄────┤ ldo_divider │◄───────────────────────┘
                               └─────────────┘
```

The datasheet, with the pins, operating conditions, results, figure of merit and plots, is doc/datasheet.md.

## Results

Every figure comes from `signoff run signoff/bilevel_ldo.toml` inside `.ci/run` on a fresh
clone of commit 11d4c38, with ldo_core drawn (layout/ldo_core.py) and extracted by signoff beside
the schematic pass device, bias and divider. Each is the worst over the sign-off corners tt
(1.65 V, 27 C), ss_cold (1.5 V, -20 C, passives wcs) and ff_hot (1.8 V, 85 C, passives bcs),
with the rows' own mismatch samples. signoff/ldo_core.toml signs off the drawn core on its own
in the same run: drc, lvs, pex and undershoot_high at every corner. The margin is the distance
to the limit as a share of it.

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

The project's own rows:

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

The two open rows are a load rise 200 or 500 ns after a release, which the damper does not
answer (doc/datasheet.md, operating conditions; doc/failures/damper-close-edges.md;
signoff/pending). With these rows open, the models configuration ends SIGNOFF OPEN.

The model's settled-output row is simulated on the model alone, fitted from block runs on the
extracted core. The model's error is 13.5 mV at tt, 13.7 mV at ss_cold and 13.2 mV at ff_hot.
The Verilog-A model, its fit and its records are described in doc/model.md, and the datasheet
(doc/datasheet.md) gives the pins, the operating conditions, the figure of merit and the plots.

Every testbench finds its operating point by Newton from the shared starting values
(bench/start.spice), and ngspice's transient fallback is limited to 10 ns, so a point that
needed it would leave the bias unsettled and give no figure. None of the CI run's reports
carries signoff's fallback note. The Verilog-A model's own decks are the exception: some of them
find their point only by source stepping (signoff/pending). The run took 1166 s on 8 cores.

Outside the sign-off corners (doc/records/crossings.md, extracted core) every row is met except
the high-range swing count at ff_cold_high (7 swings, signoff/pending). The damper's pulse
currents through the high-range step are recorded in doc/records/pulses.md, and the mismatch
rows at ss_cold and ff_hot in doc/records/mismatch.md (made at 5ef2ae5, extracted core), whose
worst of 10 samples is 212.8 mV of high-range and 128.1 mV of low-range undershoot at ff_hot. One
low-range sample at ss_cold gave no figure there, because its fb stands 5.1 mV off the reference,
outside the load-step testbench's 5 mV guard (signoff/pending).

## Drawn core

![ldo_core layout](doc/ldo_core_layout.png)

The core is 530 um by 161 um (85,330 um2). The amplifier sits on the west side with its input
pair as a common-centroid quad (ABBA over BAAB, a dummy at each row end) and interdigitated
mirrors. The Miller capacitor, soft-start capacitor and bleed are in the middle, and the damper
on the east side faces the pass device, with gate and vout leaving on that side. Each pulse
device is drawn as equal fingers interleaved with its rest replica in one row and one well, with
a dummy at each end. Substrate-tie and well-tie columns run between the device groups, so that
every portion of N+ diffusion lies within 20 um of a substrate tie and every portion of P+
diffusion in a well within 20 um of a well tie (kit rules LU.b and LU.a). `make latchup` checks
that on the built GDS, because the kit's deck passes a diffusion shape that has any part within
reach of a tie (signoff/pending).

The extracted core holds 202 MOS devices (104 NMOS and 98 PMOS), one per finger. The wiring
capacitance of the nets that the damper depends on, from `signoff extract signoff/ldo_core.toml
ldo_core` on the layout of this commit (the sum of the extracted capacitors on each net):

| Net | Wiring capacitance |
|---|---|
| under_in (1 pF sense) | 18.8 fF |
| under_out | 27.1 fF |
| under_gate (1 pF coupling) | 14.8 fF |
| over_in (2 pF sense) | 24.8 fF |
| over_out | 36.3 fF |
| over_gate (2 pF coupling) | 25.6 fF |
| under_busy | 4.6 fF |
| over_busy (14 fF hold-off) | 5.0 fF |
| gate | 149.0 fF |
| vout | 148.2 fF |

## Pins

| Pin | Kind | Level | Notes |
|---|---|---|---|
| vin | supply | 1.5 to 1.8 V | feeds every block |
| vss | ground | 0 V | |
| vref | input | 1.0 V | from the chip's reference, through its source impedance |
| range | input | 0 or vout | from core-domain logic; low or floating selects the sensing range |
| vout | output | 1.2 V | 0 to 2 mA with range low, 0 to 20 mA with range high |

The range pin is level-shifted into the VIN domain inside the core, so a dip of vout within the
specification does not weaken the high-range switches. A 20 mA burst may start no sooner than
5 us after range rises, and range may fall no sooner than 5 us after a burst ends.

## Blocks

| Block | File | Contents |
|---|---|---|
| ldo_ota | ip/ldo_ota.spice | symmetrical current-mirror OTA, NMOS input pair, 1 uA tail plus 5 uA switched by range, gate pull-up |
| ldo_damper | ip/ldo_damper.spice | undershoot and overshoot paths, range-switched inverter copies and current limits, replica-biased pulse gates |
| ldo_core | ip/ldo_core.spice | OTA, damper, Miller cap_cmim with rppd nulling resistor, soft-start, range level shifter, high-range bleed |
| ldo_pass | ip/ldo_pass.spice | sg13_hv PMOS pass device |
| ldo_bias | ip/ldo_bias.spice | beta multiplier on rppd, start-up, ready |
| ldo_divider | ip/ldo_divider.spice | six rhigh units of 3 um by 43 um |
| bilevel_ldo | ip/bilevel_ldo.spice | top level with the estimated wire loads between blocks |

Every block is a hand-written SPICE subcircuit. Estimated wire loads are the kit's cparasitic.

## Use

The regulator at the typical corner, printing its figures:

    make typical

The tests, as CI runs them (the layout build, the latch-up check on the built GDS, pytest, then
`signoff run` on every configuration):

    make test

`make all` builds build/gds/ldo_core.gds from layout/ldo_core.py and compiles the Verilog-A
model into build/model/bilevel_ldo.osdi with OpenVAF. The records that are too long for CI
write doc/records/ (and the plots doc/plots/), failures included:

| Target | Record |
|---|---|
| `make crossings` | the block testbenches at the crossings of the specification's ranges |
| `make mismatch` | the mismatch rows at ss_cold and ff_hot |
| `make pulses` | both damper pulse currents through the high-range load step |
| `make model-records` | range switching, PSRR and regulation on the model |
| `make datasheet` | the datasheet's plots on the extracted core |
| `make layout-png` | the layout picture |

They need ngspice, OpenVAF, KLayout with its Python module (`$PYTHON_EXE`), Magic, Netgen, the IHP
SG13G2 PDK under `$PDK_ROOT` and `signoff`, the project's sign-off command. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is listed in signoff/pending with its reason. Python 3 with numpy runs
the extractors in measure/ and the model's fit in model/, and pytest runs their tests. The plots
need matplotlib, which the plot targets install into build/venv.

## Layout

| Path | Contents |
|---|---|
| ip/ | the blocks |
| layout/ | the core's layout script and its picture renderer |
| records/ | the generator of the long records in doc/records/ |
| bench/ | ngspice testbenches, one per bench of the configuration |
| measure/ | step, settling and loop-gain extractors that read ngspice raw files |
| model/ | the Verilog-A model and the benches that fit it from block runs at each corner |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest cases for the extractors, inputs in tests/cases/ |
| doc/ | the design review, notes on each design failure, the records and the layout picture |
