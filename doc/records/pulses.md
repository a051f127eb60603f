# Damper pulse currents on the high-range load step

Written by `make pulses` (records/pulses.py), which runs `signoff sim` below; do not edit by hand. Every figure comes from the schematic of every block.

Made at 59879f0, started 2026-12-23 13:48 UTC. The runs took 1 s. Some parts failed, listed at the end.

The pulses testbench is step_high (0.2 to 20 mA and back in 100 ns) with the channel currents of both pulse devices saved. For each edge and pulse the table gives the peak, when it occurs, the span in which the pulse carries more than 1 uA (where the hold-off blocks the other path), and the other pulse's largest current within that span. Times count from the start of the edge, and each edge is read for 2 us.

    signoff sim --out build/records/pulses --schematic --samples 0 --corner tt,ss_cold,ff_hot records/pulses.toml pulses

signoff sim exited with status 1.

| Corner | Edge | Pulse | Peak (uA) | Peak at (ns) | Above 1 uA (ns) | Other pulse meanwhile (uA) |
|---|---|---|---|---|---|---|

## Failures

- tt: no pulses.raw: the testbench's guard withheld the run.
- ss_cold: no pulses.raw: the testbench's guard withheld the run.
- ff_hot: no pulses.raw: the testbench's guard withheld the run.

The end of signoff's output:

    pulses tt: ngspice: ERROR: fatal error in ngspice, exit(1); see build/records/pulses/spec/pulses/tt/run.log
    pulses ss_cold: ngspice: ERROR: fatal error in ngspice, exit(1); see build/records/pulses/spec/pulses/ss_cold/run.log
    pulses ff_hot: ngspice: ERROR: fatal error in ngspice, exit(1); see build/records/pulses/spec/pulses/ff_hot/run.log
    Not a sign-off. Schematic of ldo_bias, ldo_core, ldo_pass, ldo_divider; runs in build/records/pulses/spec
