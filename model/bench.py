"""Fit the Verilog-A model at one corner: python3 -m model.bench step|dc."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import transient

from . import blocks, fit, spice

LIGHT_LOAD = 0.2e-3 + 70e-6   # step start plus divider and bleed
FULL_LOAD = 20e-3
LOW_LIGHT_LOAD = 10e-6       # divider alone
LOW_FULL_LOAD = 2e-3 + 10e-6
NULLING_RESISTANCE = 1e3      # the core's rppd in series with Cc, not fitted
OVERSHOOT_FEEDBACK = 0.07     # 0.15 pF of inverter feedback against 2 pF of sense coupling
LEVEL_LOADS = ((False, 0.0), (False, 2e-3), (True, 0.0), (True, 20e-3))


def environment():
    try:
        return {
            "folder": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vref": float(os.environ.get("SIGNOFF_VREF", "1.0")),
            "vcore": float(os.environ.get("SIGNOFF_VCORE", "1.2")),
        }
    except (KeyError, ValueError) as error:
        raise spice.SimulationError(f"sign-off environment incomplete: {error}") from None


def dc_parameters(runner, env, report):
    parameters = {}
    ut = fit.thermal_voltage(env["temp"])

    # DIVIDER
    point = blocks.divider(runner)
    parameters.update(fit.divider(point["vout"], point["fb"], point["current"]))

    # PASS DEVICE
    curve = blocks.pass_device(runner, env["vdd"])
    pass_fit, rms = fit.pass_curve(curve["vsg"], curve["vsd"], curve["current"], ut)
    parameters.update(pass_fit)
    report["pass_fit_rms_log"] = rms
    vsd = env["vdd"] - 1.2
    light_gate = fit.gate_for_current(LIGHT_LOAD, vsd, ut, pass_fit, env["vdd"])
    full_gate = fit.gate_for_current(FULL_LOAD, vsd, ut, pass_fit, env["vdd"])
    gates = {"low": (fit.gate_for_current(LOW_LIGHT_LOAD, vsd, ut, pass_fit, env["vdd"]),
                     fit.gate_for_current(LOW_FULL_LOAD, vsd, ut, pass_fit, env["vdd"])),
             "high": (light_gate, full_gate)}

    # ERROR AMPLIFIER
    sweep = blocks.amplifier(runner, env["vdd"], env["vcore"], gates, env["vref"])
    for label in ("low", "high"):
        data = sweep[label]
        found, rms = fit.amplifier(data["fb"], data["current"], data["sink"], data["source"], env["vref"],
                                   data["gates"], data["fb_full"], data["current_full"])
        report[f"amplifier_{label}_fit_rms"] = rms
        parameters.update({f"{name}_{label}": value for name, value in found.items()})
    # Both ranges take their offset at their own light-load gate; the model holds one reference
    # gate voltage, so the low-range offset is moved to it along that range's gain.
    shift = (gates["low"][0] - light_gate) / (parameters["gm_low"] * parameters["rout_low"])
    parameters["offset_low"] -= shift
    parameters["gate_balance"] = light_gate
    if not 0 <= sweep["bleed"] < 1e-3:
        raise fit.FitError(f"bleed current {sweep['bleed']} A out of range")
    parameters["bleed"] = sweep["bleed"]
    return parameters, {"light_gate": light_gate, "full_gate": full_gate}


def dynamic_parameters(runner, env, parameters, gates, report):
    # PASS CAPACITANCE
    found = blocks.pass_capacitance(runner, env["vdd"], [gates["light_gate"], gates["full_gate"]])
    parameters["cgs"] = float(np.mean([pair[0] for pair in found]))
    parameters["cgd"] = float(np.mean([pair[1] for pair in found]))

    # MILLER CAPACITANCE
    balance = env["vref"] + parameters["offset_high"]
    seeds = blocks.rest_point(runner, env["vdd"], env["vcore"], gates["light_gate"], balance)
    current, frequency = blocks.miller(runner, env["vdd"], env["vcore"], gates["light_gate"], balance, seeds)
    parameters["cc"] = fit.capacitance(current, frequency)
    parameters["rz"] = NULLING_RESISTANCE

    # DAMPER
    # The held gate also takes the Miller current, which is removed through Cc and the nulling
    # resistor before the paths are fitted. The undershoot path answers a rising load and is run
    # at the light-load gate, the overshoot path at the full-load gate of the falling edge, where
    # the balance has moved along the amplifier's gain.
    full_balance = balance + (gates["full_gate"] - gates["light_gate"]) / (parameters["gm_high"] * parameters["rout_high"])
    held = {"under": gates["light_gate"], "over": gates["full_gate"]}
    time, currents, shapes = blocks.damper(runner, env["vdd"], env["vcore"], held,
                                           {"under": balance, "over": full_balance}, seeds)
    fixed = {"under": {}, "over": {"feedback": OVERSHOOT_FEEDBACK}}
    for path, sign in (("under", -1), ("over", 1)):
        records = []
        for label in ("fast", "slow", "return"):
            points = shapes[f"{path}_{label}"]
            vout = np.interp(time, [p[0] for p in points], [p[1] for p in points])
            measured = currents[f"{path}_{label}"]
            fit.quiet(time, measured, blocks.DAMPER_START)
            pulse = measured - measured[0] - fit.miller_current(time, vout, parameters["cc"], parameters["rz"])
            # Each record ends where vout comes back through its start, which only the return
            # excursion does: the undershoot pulse holds the other path off only while it conducts,
            # so beyond that point the gate current is the overshoot path's answer.
            back = np.nonzero((time > blocks.DAMPER_START) & (sign * (vout - vout[0]) < 0))[0]
            keep = slice(None, back[0] if back.size else None)
            records.append((time[keep], vout[keep], (-pulse if sign < 0 else pulse)[keep]))
        found, rms = fit.damper_fit(records, sign, fixed=fixed[path])
        report[f"damper_{path}_fit_rms"] = rms
        parameters.update({f"{path}_{name}": value for name, value in {**fixed[path], **found}.items()})
    return parameters


def step_figures(raw, window=0.8e-6, span=0.6e-6):
    """Dip at 10 ns and undershoot after the rising edge, overshoot and rebound after the falling one, in mV.

    Each edge is judged from its own settled level over span, so the rising edge keeps the
    window of the shorter step that the model_agreement row was set on.
    """
    time = raw["time"].real
    value = raw["v(vout)"].real
    rise, fall = blocks.STEP_EDGES
    level = transient.settled_level(time, value, rise, window)
    dip = level - float(np.interp(rise + 10e-9, time, value))
    undershoot = transient.undershoot(time, value, rise, rise + span, window)
    overshoot = transient.overshoot(time, value, fall, float(time[-1]), window)
    rebound = transient.undershoot(time, value, fall, float(time[-1]), window)
    return {"dip": dip * 1e3, "undershoot": undershoot * 1e3, "overshoot": overshoot * 1e3, "rebound": rebound * 1e3}


def print_figures(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise fit.FitError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("step", "dc"),
                        help="step: every fit, then the high-range step up and down on the model and the transistors; "
                             "dc: the DC fits and the model's settled output")
    arguments = parser.parse_args(argv)
    try:
        env = environment()
        runner = spice.Runner(env["folder"], env["header"], env["netlist"])
        report = {}
        parameters, gates = dc_parameters(runner, env, report)
        if arguments.mode == "dc":
            loads = [(env["vcore"] if high else 0.0, load) for high, load in LEVEL_LOADS]
            levels = blocks.model_levels(runner, parameters, loads)
            print_figures([(name, value) for name, value in report.items()])
            print_figures(sorted(parameters.items()))
            print_figures([("vout_v", level) for level in levels])
            return 0
        parameters = dynamic_parameters(runner, env, parameters, gates, report)
        (Path(env["folder"]) / "parameters.json").write_text(json.dumps(parameters, indent=1, sort_keys=True))
        print_figures(sorted(report.items()))
        print_figures(sorted(parameters.items()))
        model = step_figures(blocks.model_step(runner, parameters))
        transistor = step_figures(blocks.transistor_step(runner))
        print_figures([
            ("dip_10ns_model_mv", model["dip"]), ("dip_10ns_transistor_mv", transistor["dip"]),
            ("undershoot_model_mv", model["undershoot"]), ("undershoot_transistor_mv", transistor["undershoot"]),
            ("undershoot_error_mv", abs(model["undershoot"] - transistor["undershoot"])),
            ("overshoot_model_mv", model["overshoot"]), ("overshoot_transistor_mv", transistor["overshoot"]),
            ("overshoot_error_mv", abs(model["overshoot"] - transistor["overshoot"])),
            ("rebound_model_mv", model["rebound"]), ("rebound_transistor_mv", transistor["rebound"]),
        ])
    except (spice.SimulationError, fit.FitError, transient.MeasureError, OSError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
