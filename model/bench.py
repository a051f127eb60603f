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
    # resistor before the paths are fitted.
    time, currents, shapes = blocks.damper(runner, env["vdd"], env["vcore"], gates["light_gate"], balance, seeds)
    for path, sign in (("under", -1), ("over", 1)):
        records = []
        for label in ("fast", "slow"):
            points = shapes[f"{path}_{label}"]
            vout = np.interp(time, [p[0] for p in points], [p[1] for p in points])
            measured = currents[f"{path}_{label}"]
            pulse = measured - measured[0] - fit.miller_current(time, vout, parameters["cc"], parameters["rz"])
            records.append((time, vout, -pulse if sign < 0 else pulse))
        found, rms = fit.damper_fit(records, sign, largest_swing=env["vdd"])
        report[f"damper_{path}_fit_rms"] = rms
        parameters.update({f"{path}_{name}": value for name, value in found.items()})
    return parameters


def dip_figures(raw, edge=10e-6, window=0.8e-6):
    time = raw["time"].real
    value = raw["v(vout)"].real
    level = transient.settled_level(time, value, edge, window)
    dip = level - float(np.interp(edge + 10e-9, time, value))
    undershoot = transient.undershoot(time, value, edge, float(time[-1]), window)
    return dip * 1e3, undershoot * 1e3


def print_figures(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise fit.FitError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("step", "dc"),
                        help="step: every fit, then the high-range step on the model and the transistors; "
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
        model_dip, model_under = dip_figures(blocks.model_step(runner, parameters))
        transistor_dip, transistor_under = dip_figures(blocks.transistor_step(runner))
        print_figures([
            ("dip_10ns_model_mv", model_dip), ("dip_10ns_transistor_mv", transistor_dip),
            ("undershoot_model_mv", model_under), ("undershoot_transistor_mv", transistor_under),
            ("undershoot_error_mv", abs(model_under - transistor_under)),
        ])
    except (spice.SimulationError, fit.FitError, transient.MeasureError, OSError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
