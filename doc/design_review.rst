Design review
=============

The plan was checked before design work against the specification, by working concrete cases
through it at the worst corner. Each finding below is a case that fails the plan as first written,
with the fix that was taken into the design and the testbench row that now covers it. No limit
was eased for any of them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - High range, no load. A 10 uA tail against the 70 uA minimum pass current gives
       Gm/gm_pass of 0.078, above the 0.07 that 45 degrees needs.
     - Blocks phase_margin
     - High-range tail cut to 6 uA (ratio 0.047). Nulling rppd kept within 3 to 8 kohm.
     - loop_gain at load_fraction 0, both ranges, every corner
   * - Start-up on a 20 us ramp. While fb is below the reference the 1 uA amplifier drives the
       gate too far and vout follows VIN to about 1.35 V.
     - Blocks startup_peak
     - Soft-start RC on the reference, held discharged until the bias is ready, and an amplifier
       gate pull-up that acts only when fb is above the reference.
     - startup, 1 us and 20 us ramps, both ranges, every corner
   * - Range switched from high to low at 2 mA. Changing the inverter bias in 1 ns swings the
       inverter output to a rail and fires a pulse transistor.
     - Main mode change fails, and no specification row sees it
     - The range pin switches in matched copies of each inverter and current limit.
     - range_switch at 0 and 2 mA, rows range_switch_deviation and range_switch_settling
   * - Low-range step with a 0.5 mA pulse current. The pass current overshoots the load, the
       overshoot path fires and a second dip reaches 300 mV.
     - Blocks undershoot_low
     - Pulse current limited to about 50 uA (low range) and 150 uA (high range).
     - step_low and step_high at every corner, second dip inside the window
   * - A fixed rest voltage on the pulse gates either never turns them on at ss_cold or
       conducts 31 uA at ff_hot.
     - Blocks the step rows or regulation_corners
     - Each pulse gate rests from a replica about 0.2 V below its threshold.
     - regulation and step benches at ss_cold and ff_hot, quiescent at tt
   * - Low-range damper onset at ff_hot needs about 150 mV of output movement, the whole limit.
     - Risks undershoot_low
     - 4 uA inverter bias in the low range and replica-biased pulse gates.
     - step_low at every corner, crossing ff at 85 C with 1.5 V
   * - The damper closes a second loop through the pass gate, which a probe at fb leaves closed.
     - Risks phase_margin and the step rows
     - loop_gain breaks the loop at fb and at the pass gate and prints both margins.
     - loop_gain, both break points, both ranges, every corner
   * - A failed operating point turns into a short transient and figures are taken at a wrong
       point.
     - Risks phase_margin, regulation and accuracy
     - Every testbench checks fb against the reference and the bias ready flag, and prints no
       figure when either is wrong.
     - the guard in every testbench; one recorded run with the bias start-up removed
   * - A divider unit of W = 0.5 um gives 19 mV of ratio error at 3 sigma.
     - Risks output_accuracy_low
     - Divider units of W = 3 um and L = 43 um, and amplifier devices of at least 14 um^2.
     - accuracy, 30 samples at every corner
   * - A linear high-pass model of the damper acts from the first millivolt and disagrees with
       the transistors by tens of mV.
     - Risks model_agreement
     - Each model damper path gets the switching device's exponential onset, threshold and limit.
     - model testbench at every corner (not built yet, listed as pending)

The guard of finding 8 was exercised once on a copy of the design with the bias start-up device
(xkick in ldo_bias) removed, running the regulation testbench at tt (signoff sim). In the low
range the bias stayed in its zero state, fb read 0.996 V below the reference with ready low, and
the testbench printed no vout_v. In the high range ngspice stopped on a time-step error in the
damper, so that run gave no figure either.

Second review
-------------

A second reading of the plan and the specification found four more cases. Each was taken to the
shortest run that shows it, and the result is kept as a row of the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - High-range step at ss_cold with the range pin driven from logic on vout. A 250 mV dip
       takes the range high level to about 0.91 V, so the NMOS range switches keep only 0.07 V
       of overdrive just when the damper and tail need them.
     - Risks undershoot_high, and the benches held range steady so they could not see it
     - Range is level-shifted into the VIN domain at the core's input (a wide NMOS against a
       0.25 uA load, then a VIN inverter), and every block switches on that copy. The step,
       start-up and range benches drive range from a source that follows vout.
     - step_high, range_switch, range_burst and startup at every corner
   * - Low-range load release. The gate pull-up can drive the gate to VIN, and the 1 uA tail
       then needs microseconds to bring it back while vout droops, so a rebound or an
       oscillation could pass every specification row.
     - No row saw a rebound or a slow recovery
     - The case held, with a different cause. The pull-up was shown not to matter, but the
       damper's overshoot pulse drove the gate to VIN and the slow droop then fired the
       undershoot path, a limit cycle of up to 30 us. The undershoot sense time constant was
       halved and the low-range overshoot unit feeds the gate through a copy of the pass
       device, so it can't switch the pass device off. Settling and rebound are measured
       after every edge in both ranges.
     - rows settling_high, settling_low, rebound_high, rebound_low and overshoot_low
   * - The rows that the specification sets on the extracted core are judged on the
       schematic, because the configuration has kind models and no drawn core.
     - Layout parasitics on the damper could break undershoot_high unseen
     - A configuration of kind analog for the drawn ldo_core will carry the extracted-core
       rows. Until the core is drawn, those rows stand in signoff/pending.
     - signoff/pending (ldo_core layout and its analog configuration are not built yet)
   * - No delay was defined between raising range and a 20 mA burst, or between the end of a
       burst and lowering range. A burst 100 ns after range rises meets a damper whose
       coupling nodes are still settling.
     - Risks undershoot_high and overshoot_high in the chip's main sequence
     - The datasheet sets a minimum of 5 us from range high to a burst, and from the end of a
       burst to range low. range_burst runs both sequences at those delays.
     - rows range_burst_undershoot and range_burst_overshoot

Third review
------------

The design that met every row on the schematic was run again and its waveforms were read (cases
11 to 14). The plan for the drawn core was then worked through by hand against the netlists
(cases 15 to 18). Two more cases came up while the testbenches were made fast enough for the
extracted core (cases 19 and 20). No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11. High-range step at tt and ss_cold. While the 100 ns ramp rises the two damper paths
       fire in turn at about 80 MHz and vout swings 1.00 to 1.31 V. The 204 to 207 mV undershoot
       was the trough of that oscillation. Other corners showed 3 to 14 reversals per edge.
     - Blocks a design review, undershoot_high met by chance
     - Each path has a busy node that blocks the other path's pulse device through a series
       switch for 300 to 400 ns. A capacitor across the overshoot sense inverter keeps its fast
       loop in phase, the undershoot pulse is degenerated in the high range and its limit is
       105 uA. See the damper ringing note.
     - rows swing_high, swing_low, range_switch_swing and range_burst_swing (at most 4 reversals
       above 10 mV within 2 us of each edge), every corner; met on the schematic in CI and on the
       extracted core in one recorded run, missed at two crossings (signoff/pending)
   * - 12. loop_gain checked one operating point and then let each of its four ac runs solve
       its own, unchecked.
     - Risks phase_margin
     - Each ac run carries its own operating point in its results (sense sources multiplied by
       an AC tick), and each is checked before its raw file is written.
     - the guard in loop_gain and psrr, every run
   * - 13. The bench load drew its current from t = 0 and pulled vout to -1.3 V during the
       supply ramp.
     - Testbench realism
     - The load's current fades below about 0.2 V, so it can't pull its rail below ground. The
       load testbenches start from the settled operating point, so no load acts during a power-up.
     - every testbench through bench_load
   * - 14. undershoot_low 144.2 of 150 mV and overshoot_high 187 of 200 mV at ff_hot, before
       extraction adds capacitance to the coupling nodes.
     - Risks two locked rows on the extracted core
     - 10 % margin on the schematic as a target. It is met on overshoot_high and missed on
       undershoot_low and the burst undershoot at ff_hot, see the README.
     - step_low, step_high and range_burst on the extracted core
   * - 15. Once ldo_core has a layout the damper fault, which patched only the schematic, changes
       nothing that is simulated.
     - The fault is no longer caught
     - The patch shrinks the sense capacitor in the schematic and in the layout script, and its
       build remakes the GDS.
     - the damper fault in CI
   * - 16. The divider fault (four units below fb) does not move the model agreement row.
     - The model fault is not caught
     - A short DC fit of the model prints its settled output, held by its own row.
     - not built yet, listed in signoff/pending with the model
   * - 17. Magic extracts one device per finger and the schematic core had 620 fingers.
     - CI beyond 30 minutes
     - The limit, replica, reference and bleed arrays are drawn as a few wide fingers, with ng to
       match. The extracted core carries 176 MOS devices. Even so, the models configuration on
       the extracted core took 2102 s of simulation, because half of the accuracy runs at tt and
       ss_cold fell back to optran, so its layout key is off for now.
     - CI wall time, signoff/pending
   * - 18. A loop-gain run with a pulse device held on has no operating point.
     - The planned proof of the damper fix can't run
     - The fast loop is judged in transient by the swing rows.
     - the swing rows
   * - 19. With the hold-off devices in the damper, a power-up inside optran at 50 or 100 ns
       steps stopped on a time-step error during the supply ramp.
     - Any such run voids its figures
     - The testbenches solve the operating point from starting values near the regulated point,
       and fall back to optran at 20 ns steps.
     - every testbench at every corner, mismatch samples included
   * - 20. An ac run that solved its point by Newton after an earlier optran run had no AC
       excitation, and its guard passed because all of its sense outputs read zero.
     - Risks phase_margin
     - Every loop_gain run takes its point from optran, and the guard also requires the sensed
       supply above 1 V.
     - the guard in loop_gain and psrr

The loop-gain guard was exercised on a copy of the design with the bias start-up device (xkick in
ldo_bias) commented out, at tt in the low range at no load (signoff sim). All four ac runs
printed "operating point failed" with fb 0.996 V below the reference and no figure was written.
That run used the guard before the supply check of case 20 was added.
