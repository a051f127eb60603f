// Behavioural model of the bilevel LDO, written as the equations of its loop and damper.
`include "constants.vams"
`include "disciplines.vams"

module bilevel_ldo(vin, vss, vref, range, vout);
    inout vin, vss, vref, range, vout;
    electrical vin, vss, vref, range, vout;
    electrical gate, miller, ref_soft, ready, bleed_on;
    electrical under_sense, under_out, under_gate, under_hold;
    electrical over_sense, over_out, over_gate, over_hold;

    // RANGE AND BIAS
    parameter real range_threshold = 0.6;           // level-shifter trip on the range pin, V
    parameter real range_width = 0.02 from (0:inf);
    parameter real tau_bias = 20e-6 from (0:inf);   // bias start-up lag
    parameter real tau_soft = 10e-6 from (0:inf);   // soft-start RC on the reference
    parameter real iq_low = 15e-6 from [0:inf);     // supply current less divider and pass, low range
    parameter real iq_high = 47e-6 from [0:inf);
    parameter real bleed = 60e-6 from [0:inf);      // high-range minimum load on vout
    parameter real tau_bleed_on = 1.75e-6 from (0:inf);  // sink gate charged through 1 Mohm
    parameter real tau_bleed_off = 6e-6 from (0:inf);    // sink gate discharged by 0.25 uA
    parameter real bleed_depth = 17 from (0:inf);        // sink gate swing in weak-inversion slopes

    // DIVIDER
    parameter real divider_ratio = 0.8333 from (0:1);
    parameter real divider_resistance = 120e3 from (0:inf);

    // ERROR AMPLIFIER
    parameter real gm_low = 10e-6 from (0:inf);
    parameter real gm_high = 50e-6 from (0:inf);
    parameter real rout_low = 100e6 from (0:inf);
    parameter real rout_high = 20e6 from (0:inf);
    parameter real offset_low = 0;                 // input-referred, fb above vref at balance
    parameter real offset_high = 0;
    parameter real gate_balance = 1.1;              // gate voltage at which the offsets were taken
    parameter real limit_low = 1e-6 from (0:inf);   // tail current, the largest pull either way
    parameter real limit_high = 6e-6 from (0:inf);
    parameter real pull_low = 5e-6 from [0:inf);    // gate pull-up once fb is above the balance
    parameter real pull_high = 5e-6 from [0:inf);
    parameter real pull_onset_low = 0.015;
    parameter real pull_onset_high = 0.015;
    parameter real pull_width_low = 0.005 from (0:inf);
    parameter real pull_width_high = 0.005 from (0:inf);

    // MILLER COMPENSATION
    parameter real cc = 10e-12 from (0:inf);
    parameter real rz = 1e3 from (0:inf);

    // PASS DEVICE
    parameter real pass_is = 1e-3 from (0:inf);     // specific current
    parameter real pass_vth = 0.65;
    parameter real pass_n = 1.5 from (1:inf);
    parameter real pass_lambda = 0 from [0:inf);
    parameter real cgs = 5e-12 from [0:inf);        // gate to vin
    parameter real cgd = 1e-12 from [0:inf);        // gate to vout

    // DAMPER, UNDERSHOOT PATH
    parameter real under_tau_sense = 150e-9 from (0:inf);
    parameter real under_feedback = 0 from [0:1);     // share of the inverter output fed back onto the sense node
    parameter real under_onset = 0.04 from (0:inf);  // switching-device slope, V per e-fold
    parameter real under_slew = 1e6 from (0:inf);    // inverter output slew at one e-fold, V/s
    parameter real under_swing = 0.6 from (0:inf);   // inverter output headroom above rest
    parameter real under_floor = 0.8 from (0:inf);   // headroom the other way, where the load pulls
    parameter real under_tau_out = 200e-9 from (0:inf);
    parameter real under_tau_couple = 1e-6 from (0:inf);
    parameter real under_threshold = 0.2;            // pulse gate rise to threshold
    parameter real under_beta = 1e-3 from (0:inf);
    parameter real under_limit = 100e-6 from (0:inf);

    // DAMPER, OVERSHOOT PATH
    parameter real over_tau_sense = 150e-9 from (0:inf);
    parameter real over_feedback = 0 from [0:1);
    parameter real over_onset = 0.04 from (0:inf);
    parameter real over_slew = 1e6 from (0:inf);
    parameter real over_swing = 0.6 from (0:inf);
    parameter real over_floor = 0.8 from (0:inf);
    parameter real over_tau_out = 200e-9 from (0:inf);
    parameter real over_tau_couple = 1e-6 from (0:inf);
    parameter real over_threshold = 0.2;
    parameter real over_beta = 1e-3 from (0:inf);
    parameter real over_limit = 100e-6 from (0:inf);

    // HOLD-OFF BETWEEN THE PATHS
    parameter real hold_attack = 5e-9 from (0:inf);
    parameter real hold_release = 350e-9 from (0:inf);

    parameter real rail_conductance = 1e-3 from (0:inf);
    parameter real rail_softness = 0.02 from (0:inf);
    parameter real clamp_softness = 0.03 from (0:inf);
    parameter real onset_softness = 0.03 from (0:inf);

    real high, ut, enable;
    real gm, rout, offset, limit, pull, onset, width, error, drive, ota;
    real vsg, vsd, forward, reverse, pass;
    real under_drive, under_pulse, over_drive, over_pulse, under_blocked, over_blocked;
    real scale, bleed_target, tau_bleed;

    analog function real softsquare;
        input x, width;
        real x, width;
        real soft;
        begin
            soft = width * ln(1 + exp(min(x / width, 80)));
            softsquare = soft * soft;
        end
    endfunction

    analog begin
        scale = 1e-12;                               // node capacitance of the state variables
        ut = $vt;

        // RANGE, BIAS AND SOFT START
        high = 0.5 * (1 + tanh((V(range, vss) - range_threshold) / range_width));
        I(ready, vss) <+ scale * (V(ready, vss) - 1) / tau_bias + ddt(scale * V(ready, vss));
        enable = min(max(V(ready, vss), 0), 1);
        I(ref_soft, vss) <+ scale * (V(ref_soft, vss) - V(vref, vss) * enable) / tau_soft + ddt(scale * V(ref_soft, vss));
        I(vin, vss) <+ (iq_low + high * (iq_high - iq_low)) * enable;
        // The bleed sink's gate is filtered and the sink runs in weak inversion, so the bleed
        // starts about 3 us after range rises and fades within about 1 us after it falls.
        // Switched in 1 ns it would be a 60 uA step that the transistors never see.
        bleed_target = high * enable;
        tau_bleed = tau_bleed_off + (tau_bleed_on - tau_bleed_off) * 0.5 * (1 + tanh((bleed_target - V(bleed_on, vss)) / 0.02));
        I(bleed_on, vss) <+ ddt(scale * V(bleed_on, vss)) + scale * (V(bleed_on, vss) - bleed_target) / tau_bleed;
        I(vout, vss) <+ bleed * exp(-bleed_depth * (1 - min(max(V(bleed_on, vss), 0), 1)));

        // DIVIDER
        I(vout, vss) <+ V(vout, vss) / divider_resistance;

        // ERROR AMPLIFIER
        gm = gm_low + high * (gm_high - gm_low);
        rout = 1 / (1 / rout_low + high * (1 / rout_high - 1 / rout_low));
        offset = offset_low + high * (offset_high - offset_low);
        limit = limit_low + high * (limit_high - limit_low);
        pull = pull_low + high * (pull_high - pull_low);
        onset = pull_onset_low + high * (pull_onset_high - pull_onset_low);
        width = pull_width_low + high * (pull_width_high - pull_width_low);
        error = divider_ratio * V(vout, vss) - V(ref_soft, vss) - offset;
        drive = gm * error;
        ota = enable * (limit * tanh(drive / limit) + pull * 0.5 * (1 + tanh((error - onset) / width)))
              - (V(gate, vss) - gate_balance) / rout;
        I(vin, gate) <+ ota;
        // The amplifier's output stays between the rails. Without this clamp the DC solver
        // can settle on a gate kilovolts below vss with the pass device reversed.
        I(gate, vss) <+ -rail_conductance * rail_softness * ln(1 + exp(min(-V(gate, vss) / rail_softness, 80)));
        I(gate, vin) <+ rail_conductance * rail_softness * ln(1 + exp(min(V(gate, vin) / rail_softness, 80)));

        // MILLER COMPENSATION
        I(gate, miller) <+ V(gate, miller) / rz;
        I(miller, vout) <+ ddt(cc * V(miller, vout));

        // PASS DEVICE
        vsg = V(vin, gate);
        vsd = V(vin, vout);
        forward = softsquare((vsg - pass_vth) / pass_n, 2 * ut);
        reverse = softsquare((vsg - pass_vth) / pass_n - vsd, 2 * ut);
        pass = pass_is * (forward - reverse) / (4 * ut * ut) * (1 + pass_lambda * abs(vsd));
        I(vin, vout) <+ pass;
        I(vin, gate) <+ ddt(cgs * V(vin, gate));
        I(gate, vout) <+ ddt(cgd * V(gate, vout));

        // UNDERSHOOT PATH
        // Sense is the output drop, high-passed. The inverter output rises with the switching
        // device's exponential onset against its load, up to its headroom, and couples onto the
        // pulse gate. The pulse device conducts above its threshold up to its limit.
        // When the output moves the other way the load pulls the inverter output down to its
        // floor and no further. Unbounded, it ran volts below rest and its recovery fired the
        // pulse through the coupling capacitor.
        I(under_sense, vss) <+ ddt(scale * (V(under_sense, vss) + V(vout, vss) + under_feedback * V(under_out, vss)))
                               + scale * V(under_sense, vss) / under_tau_sense;
        under_drive = under_slew * (exp(min(V(under_sense, vss) / under_onset, 80))
                      * (1 - exp(min((V(under_out, vss) - under_swing) / clamp_softness, 80)))
                      - 1 + exp(min((-under_floor - V(under_out, vss)) / clamp_softness, 80)));
        I(under_out, vss) <+ ddt(scale * V(under_out, vss)) - scale * under_drive + scale * V(under_out, vss) / under_tau_out;
        I(under_gate, vss) <+ ddt(scale * (V(under_gate, vss) - V(under_out, vss))) + scale * V(under_gate, vss) / under_tau_couple;
        under_blocked = 1 - min(max(V(over_hold, vss), 0), 1);
        under_pulse = under_blocked * under_limit * tanh(under_beta * softsquare(V(under_gate, vss) - under_threshold, onset_softness) / under_limit);
        I(gate, vss) <+ under_pulse;

        // OVERSHOOT PATH
        // The feedback capacitor makes this inverter a charge amplifier, so its output falls back
        // as soon as vout turns, and the pulse ends at the peak instead of tens of ns later.
        I(over_sense, vss) <+ ddt(scale * (V(over_sense, vss) - V(vout, vss) + over_feedback * V(over_out, vss)))
                              + scale * V(over_sense, vss) / over_tau_sense;
        over_drive = over_slew * (exp(min(V(over_sense, vss) / over_onset, 80))
                     * (1 - exp(min((V(over_out, vss) - over_swing) / clamp_softness, 80)))
                     - 1 + exp(min((-over_floor - V(over_out, vss)) / clamp_softness, 80)));
        I(over_out, vss) <+ ddt(scale * V(over_out, vss)) - scale * over_drive + scale * V(over_out, vss) / over_tau_out;
        I(over_gate, vss) <+ ddt(scale * (V(over_gate, vss) - V(over_out, vss))) + scale * V(over_gate, vss) / over_tau_couple;
        over_blocked = 1 - min(max(V(under_hold, vss), 0), 1);
        over_pulse = over_blocked * over_limit * tanh(over_beta * softsquare(V(over_gate, vss) - over_threshold, onset_softness) / over_limit);
        I(vin, gate) <+ over_pulse;

        // HOLD-OFF
        // A conducting path charges its hold state quickly, which then fades over the release
        // time and keeps the other path off through the recovery that this path has caused.
        I(under_hold, vss) <+ ddt(scale * V(under_hold, vss)) + scale * V(under_hold, vss) / hold_release
                              - scale * under_pulse / under_limit * (1 - V(under_hold, vss)) / hold_attack;
        I(over_hold, vss) <+ ddt(scale * V(over_hold, vss)) + scale * V(over_hold, vss) / hold_release
                             - scale * over_pulse / over_limit * (1 - V(over_hold, vss)) / hold_attack;
    end
endmodule
