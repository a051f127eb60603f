# Operating point of the whole regulator

Newton's method often failed to find the operating point of the whole regulator, and ngspice then
fell back to gmin and source stepping, which also failed, and finally to a short transient with
stepped supplies. That transient ends before the bias is ready, so the soft-start capacitor is
still shorted and vout sits near 0 V. At tt in the high range the regulation bench read
fb 0.98 V away from the reference, and the guard printed no figure (signoff sim, regulation, tt).
A DC load sweep was worse: after a good first point every later point failed Newton again and
the fallback returned vout near zero, so the accuracy bench at ff_hot reported a minimum of 0 V.

The failure depends on tiny numerical changes. A shunt of 1e14 or 1e16 ohm on every node
converged and 1e15 ohm did not, so we did not keep a shunt. The likely cause is the set of nodes
held only by leakage, between a range switch that is off and a current source (the damper's
switched cells, the OTA's range leg and the bleed).

We changed the benches instead of the circuit:

- The transient benches (steps, range switching, regulation and accuracy) give ngspice starting
  values near the regulated point (.nodeset) and let Newton, gmin and source stepping find the
  operating point from there. Where all three fail, `optran` supplies it from a 120 us power-up
  with a 20 us ramp of every source, at 20 ns steps. The record then holds only the events, with
  edges from 10 us on. Regulation and accuracy use a load staircase of 2 us ramps in place of a
  DC sweep.
- The AC benches take the point from `optran` in the same way. loop_gain skips Newton, gmin and
  source stepping in every one of its four ac runs (see below).

Every bench still checks fb against the reference and the ready flag before it prints a figure.

## Testbench time with the drawn core

The transient benches used to start with a real power-up from zero and apply their stimulus
after 150 us, at steps of 10 or 20 ns. Most of their time went into that power-up, and the
extracted core carries about twice the MOS devices of the schematic, which put CI beyond
30 minutes. With the operating point solved first, a high-range step on the extracted core at tt
takes about 32 s in place of 61 s, and an accuracy sample about 10 s in place of 21 s.

Two failures were met on the way:

- A power-up inside `optran` with 50 or 100 ns steps stopped on "timestep too small" during the
  supply ramp once the damper had its hold-off devices (step_high, tt, schematic). 20 and 200 ns
  passed. The fallback keeps 20 ns.
- In loop_gain, an ac run that solved its point by Newton after an earlier run had used `optran`
  gave a loop gain near -150 dB at 1 Hz at five of the eight points at tt. Its guard passed,
  because every sense output is a DC level times the AC tick and all of them read zero. Each ac
  run now takes its point from `optran` on its own, and the guard also requires the sensed
  supply above 1 V, so a run in which nothing was excited prints no figure.

## The extracted core in the models configuration

With ldo_core's layout key set, the models configuration took 2102 s for its rows in CI on a
fresh clone of 3360fd9, against 30 minutes for the whole of CI. Its accuracy bench alone runs 360
times, and about half of those runs at tt and ss_cold found no point by Newton, gmin or source
stepping and fell back to the 20 ns power-up (42 to 85 s each, against 7 to 13 s). The schematic
core fails Newton at tt as well (accuracy, tt, nominal sample), so this is the regulator's, not
the extraction's, but each fallback step costs about twice as much on the extracted core.

We made three attempts to keep the extracted core within the time, each with `signoff sim` on
the accuracy bench with the layout key set:

1. Starting values. A full set of node voltages from a settled run lets Newton converge in under
   a second, and the smallest set that still does is eleven nets: vout, fb, gate, nbias, pbias,
   ready, ref_soft and the gate and replica node of each pulse device. Dropping any one of them,
   or rounding the four pulse-device nodes to 10 mV, sent Newton back to gmin stepping at tt.
   With the rounded pulse-device values added to the testbench's starting values, the nominal
   runs at ss_cold and ff_hot converged by Newton, but tt did not. The pulse gates rest on
   replicas that carry 0.125 uA through 1 Mohm, deep in weak inversion, and their basin of
   convergence is a few mV wide.
2. A coarser power-up. With 200 ns steps and a 100 us ramp the nominal tt run took 26 s in place
   of 43 s, but 4 of the 120 tt runs (high range at 1.5 V) stopped on "timestep too small" at the
   first time point with every node voltage NaN. A 200 ns power-up on a 200 us ramp failed all
   four of those, and 100 ns failed one of them. 50 ns passed all four and saves little.
3. A repeat at 20 ns where the coarse power-up fails. After `reset` the repeat gives a figure
   (the mismatch draw is kept across `reset`), and the whole tt set took 281 s on 8 jobs. signoff counts the first attempt's ngspice error against the run, as
   it must, so 9 of the 120 runs gave no value.

The models configuration therefore keeps ldo_core on its schematic, and signoff/ldo_core.toml
holds the extracted core to its own row. Making the regulator's operating point well posed
(the pulse-device replicas and the leakage-held nodes of the range switches) is the way on.
