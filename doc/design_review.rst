Design review
=============

Each row is a case that failed the plan or the design when it was read against the
specification, with the fix that was taken and what now covers it. Cases 1 to 10 came from the
first reading of the plan, 11 to 14 from the second, 15 to 24 from the first transistor-level
design and the plan for the drawn core, 25 to 40 from the drawn core and the model at
4ee7c2b, and 41 from close load edges. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - High range, no load. A 10 uA tail against the 70 uA minimum pass current gives
       Gm/gm_pass of 0.078, above the 0.07 that 45 degrees needs.
     - blocks
     - High-range tail cut to 6 uA (ratio 0.047). The nulling resistor is an rppd of about
       1 kohm, because at 3 to 8 kohm it formed a pole near 5 MHz with the pass gate (see the
       note on the nulling resistor).
     - phase_margin, from no load to full load, both ranges, every corner
   * - 2
     - Start-up on a 20 us ramp. The 1 uA amplifier drives the gate too far while fb is
       below the reference, and vout follows VIN to about 1.35 V.
     - blocks
     - Soft-start RC on the reference, held discharged until the bias is ready, and a gate
       pull-up that acts only when fb is above the reference.
     - startup_peak and startup_time, 1 us and 20 us ramps, every corner
   * - 3
     - Range switched high to low at 2 mA. Changing the inverter bias in 1 ns swings the
       inverter output to a rail and fires a pulse transistor.
     - blocks
     - The range pin switches in matched copies of each inverter and current limit.
     - range_switch_deviation and range_switch_settling at 0 and 2 mA
   * - 4
     - Low-range step with a 0.5 mA pulse current. The pass current overshoots the load and
       a second dip reaches 300 mV.
     - blocks
     - Pulse current limited per range.
     - undershoot_low and undershoot_high, second dip inside the window
   * - 5
     - A fixed rest voltage on the pulse gates never turns them on at ss_cold and conducts
       31 uA at ff_hot.
     - blocks
     - Each pulse gate rests from a replica about 0.2 V below its threshold.
     - regulation_corners, the step rows, quiescent_high
   * - 6
     - Low-range damper onset at ff_hot needs about 150 mV of output movement.
     - risk
     - 4 uA inverter bias in the low range and replica-biased pulse gates.
     - undershoot_low at every corner, the crossings record
   * - 7
     - The damper closes a second loop through the pass gate, which a probe at fb leaves
       closed.
     - risk
     - loop_gain breaks the loop at fb and at the pass gate and prints both margins.
     - phase_margin
   * - 8
     - A failed operating point becomes a short transient, and figures are taken at a wrong
       point.
     - risk
     - Every testbench checks fb against the reference and the bias ready flag and prints no
       figure when either is wrong.
     - the guard in every testbench
   * - 9
     - A divider unit of W = 0.5 um gives 19 mV of ratio error at 3 sigma.
     - risk
     - Divider units of W = 3 um and L = 43 um, amplifier devices of at least 14 um^2.
     - output_accuracy_high and output_accuracy_low, 30 samples
   * - 10
     - A linear high-pass model of the damper acts from the first millivolt and misses the
       transistors by tens of mV.
     - risk
     - Each model damper path has the switching device's exponential onset, the pulse
       device's threshold and its limit.
     - model_agreement at every corner, on the extracted core in CI
   * - 11
     - With range driven from logic on vout, a 250 mV dip leaves the NMOS range switches
       0.07 V of overdrive at ss_cold.
     - risk
     - Range is level-shifted into the VIN domain at the core's input, and the benches drive
       range from a source that follows vout.
     - step_high, range_switch, range_burst and startup at every corner
   * - 12
     - Low-range load release. The overshoot pulse drove the gate to VIN and the slow droop
       then fired the undershoot path, a limit cycle of up to 30 us.
     - risk
     - Undershoot sense time constant halved, and the low-range overshoot unit feeds the gate
       through a copy of the pass device.
     - settling_high, settling_low, rebound_high, rebound_low, overshoot_low
   * - 13
     - The rows that the specification sets on the extracted core were judged on the
       schematic.
     - risk
     - ldo_core is drawn and signed off with its extraction in its own configuration.
     - undershoot_high in signoff/ldo_core.toml, the extracted record
   * - 14
     - No delay was set between raising range and a 20 mA burst, or between a burst's end
       and lowering range.
     - risk
     - The datasheet sets 5 us at least for both, and range_burst runs both at that delay.
     - range_burst_undershoot, range_burst_overshoot
   * - 15
     - High-range step at tt and ss_cold. The two damper paths fired in turn at about
       80 MHz during the ramp, and the undershoot figure was the trough of that oscillation.
     - blocks
     - A busy node on each path holds the other path's pulse device off for 300 to 400 ns, a
       capacitor across the overshoot inverter keeps its fast loop in phase, and the high-range
       undershoot pulse is degenerated (see the note on damper ringing).
     - swing_high, swing_low, range_switch_swing, range_burst_swing (at most 4 reversals above
       10 mV within 2 us of each edge)
   * - 16
     - loop_gain checked one operating point and let each of its four ac runs solve its own.
     - risk
     - Each ac run carries its own operating point in its results and is checked before its
       raw file is written.
     - the guard in loop_gain and psrr
   * - 17
     - The bench load drew its current from t = 0 and pulled vout to -1.3 V during the
       supply ramp.
     - minor
     - The load's current fades below about 0.2 V, and the load benches start from the settled
       point.
     - bench_load in every testbench
   * - 18
     - undershoot_low 144.2 of 150 mV and overshoot_high 187 of 200 mV at ff_hot before
       extraction.
     - risk
     - 10 % margin on the schematic as a target, met on overshoot_high and missed on
       undershoot_low and range_burst_undershoot.
     - the extracted record
   * - 19
     - Once ldo_core is drawn, a damper fault that patches only the schematic changes nothing
       that is simulated.
     - blocks
     - The patch changes the schematic and the layout script alike, and its build remakes the
       GDS.
     - the damper fault in CI (undershoot_high)
   * - 20
     - The divider fault (four units below fb) moves no row.
     - blocks
     - A short DC fit of the model prints its settled output.
     - the divider fault in CI (model_output)
   * - 21
     - Magic extracts one device per finger, and the schematic core had 620 fingers.
     - risk
     - Limit, replica, reference and bleed arrays drawn as a few wide fingers, with ng to match.
     - CI wall time, with the extracted core in the models configuration (1166 s at 11d4c38)
   * - 22
     - A loop-gain run with a pulse device held on has no operating point.
     - risk
     - The fast loop is judged in transient instead.
     - the swing rows
   * - 23
     - A power-up inside optran at 50 or 100 ns steps stopped on a time-step error during
       the supply ramp.
     - blocks
     - Starting values near the regulated point, and a fallback at 20 ns steps.
     - every testbench at every corner
   * - 24
     - An ac run that solved its point by Newton after an optran run had no excitation, and
       its guard passed on sense outputs of zero.
     - risk
     - The guard also requires the sensed supply above 1 V.
     - the guard in loop_gain and psrr
   * - 25
     - Low range. The damper's idle high-range cells leave four nodes held by leakage, so
       the point comes from a 120 us power-up, which is slow enough on the extracted core to
       keep it out of the models configuration.
     - blocks
     - Enable switches on the drain side, every node defined in both range states, and the
       range shifter's state in the starting values.
     - no fallback note in either report; the models configuration with ldo_core's layout key
       within 30 minutes
   * - 26
     - A range rise dips nbias by 22.5 mV at ff_hot, because the bleed filter charges the
       sink gate from it, and every nbias mirror runs near 80 % at a burst 5 us later.
     - risk
     - The bleed filter is fed from its own range-switched bias leg.
     - range_burst_undershoot at every corner
   * - 27
     - Both pulse devices can conduct at once, because each busy node moves only once its
       pulse carries several uA.
     - risk
     - Each busy node is pulled by its copy of the pulse device against 50 nA, so it moves
       from about 1 uA of pulse current, and a 14 fF capacitor keeps the hold-off time.
     - the pulse-current record (make pulses) through every step edge at the sign-off
       corners, which still shows the undershoot pulse at up to 7.9 uA for about 10 ns while
       the overshoot pulse conducts on the load fall; the swing rows
   * - 28
     - High-range release at ss_cold. The overshoot pulse holds the pass device off after
       vout has come back, and vout falls to 1.035 V.
     - risk
     - The larger high-range overshoot unit feeds the pulse through the pass-device replica,
       so the pulse fades as the pass device turns off and ends near the gate's new level. A
       20 kohm resistor in series with the sense feedback capacitor damps the first swing of the ramp.
     - rebound_high, tightened from 250 to 100 mV
   * - 29
     - A fast supply step of 0.3 V at 20 mA in the high range. vout dips about 100 mV at
       ss_cold on the falling edge, and the overshoot path fires several times on the rising
       edge.
     - risk
     - A line-transient testbench and its rows.
     - line_deviation (within 100 mV of the settled output) and line_swing (at most 4) on the
       line testbench at every corner
   * - 30
     - Latch-up. 2,713 um^2 of N+ diffusion lies more than 20 um from a substrate tie,
       which the kit's LU.b deck does not flag.
     - blocks
     - Substrate-tie columns beside every tall NMOS group.
     - the project's latch-up check on the built GDS in CI, with a 'tool:' pending row
   * - 31
     - The pulse devices are not drawn matched to their rest replicas.
     - risk
     - Equal fingers in one row and one well, interleaved, with dummies.
     - the layout script and its LVS
   * - 32
     - The pass-device replicas sit 84 to 380 um from the pass device, with other finger
       widths.
     - risk
     - Not built yet. They become end fingers of the pass array once the pass device is drawn.
     - LVS of the drawn pass device
   * - 33
     - The model's damper has no range input, and its burst undershoot 1 to 20 us after
       range rises is 19 to 37 mV short of the transistors.
     - risk
     - Not built yet. Range-dependent damper parameters with a lagged switch-over, fitted in
       both ranges.
     - the model's range-switch record beside transistor runs at 1 and 5 us
   * - 34
     - The model's undershoot onset sits at its fit bound at ss_cold and ff_hot, and one
       fixed constant was not listed.
     - risk
     - Not built yet. A moderate-inversion form for the switching device. Every fixed
       parameter is now listed with its reason in the model notes.
     - the model bench's parameter report
   * - 35
     - Documents described a dropped fit, and four records carried no commit or run time.
     - minor
     - Records stamped with their commit, start time and run time; model notes rewritten from
       the code and the records; this table.
     - reading the documents
   * - 36
     - A body-bias replica at the pass device's own current density would draw about
       1 mA at tt.
     - blocks
     - Not built yet. The plan servoes the well on threshold through a replica near 1 uA, in
       the high range only, within 5 uA.
     - quiescent_low and quiescent_high with ldo_body in place
   * - 37
     - After the damper change, hyst and lowgain (high range) and pullgate are still held
       by leakage.
     - risk
     - hyst's switch on the drain side, a range switch on lowgain, a keeper of tens of nA on
       pullgate.
     - no fallback in any CI run
   * - 38
     - signoff's fallback note never changes a verdict, so a fallback passes the guard after
       a long power-up.
     - blocks
     - Every testbench limits the fallback to 10 ns (optran 1 1 1 1n 10n 0), which leaves the
       bias unsettled, so the guard withholds the figure. loop_gain takes its points by
       Newton.
     - the guard in every testbench
   * - 39
     - CI with every block drawn would need at least 16 minutes for the models
       configuration alone.
     - risk
     - Not built yet. Each drawn block gets its own configuration with one short row.
     - CI wall time
   * - 40
     - 34 fingers of 60 um make no whole-finger replica ratios, and replicas in the pass
       well have their bulk on the well.
     - minor
     - Not built yet. Whole-finger ratios with both fade points derived again, and the replica
       bulks on the well in ldo_pass.
     - LVS of ldo_pass; the pull-up and overshoot fade rows
   * - 41
     - A load edge 0.2 to 0.5 us after an opposite edge met a held-off path: 0.58 V and
       1.64 V at tt.
     - blocks
     - Overshoot hold-off now ends with the undershoot pulse. Undershoot side open
       (signoff/pending).
     - close_edges rows, every corner

The guard of case 8 was exercised on a copy with the bias start-up device (xkick in ldo_bias)
removed, on the regulation testbench at tt (signoff sim). In the low range fb stayed 0.996 V below
the reference with ready low and no vout_v was printed. In the high range ngspice stopped on a
time-step error, so that run gave no figure either. The loop-gain guard was exercised the same way
in the low range at no load, before the supply check of case 24, and none of its four ac runs
wrote a figure.
