"""Run the Verilog-A model's long records at tt, write doc/records/model.md and draw its plots."""

import argparse
import datetime
import json
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import rawfile, step, transient  # noqa: E402
from model import blocks, spice  # noqa: E402
from records import plots  # noqa: E402

BUILD = ROOT / "build" / "records"
CONFIGURATION = "signoff/bilevel_ldo.toml"
CORNER = "tt"
FIT = BUILD / "model_fit"
TRANSISTORS = BUILD / "model_transistors"
SWITCH = BUILD / "model_switch"
PSRR_BENCH = BUILD / "model_psrr"
RUNS = BUILD / "model"
OSDI = ROOT / "build" / "model" / "bilevel_ldo.osdi"

TARGET = 1.2
BAND = 0.036
SETTLING_WINDOW = 1e-6          # settled level before the first edge of a phase
SWING_SPAN = 2e-6
SWING_THRESHOLD = 0.010

# LIMITS
# The specification's high-range step rows and the project's range rows

UNDERSHOOT_LIMIT = 250.0        # mV, undershoot_high and range_burst_undershoot
OVERSHOOT_LIMIT = 200.0         # mV, overshoot_high and range_burst_overshoot
SETTLING_LIMIT = 10.0           # us, range_switch_settling and settling_high
SWING_LIMIT = 4                 # range_burst_swing and range_switch_swing
RANGE_SWITCH_LIMIT = 150.0      # mV, range_switch_deviation, at a fixed load of 0 or 2 mA
MINIMUM_DELAY = 5.0             # us, range to burst and burst to range, architecture pin table
PARTED = 50.0                   # mV, model against transistors, beyond which the record says so

# RANGE-SWITCH CASES
# Range rises at 10 us and the load steps from BASE_LOAD to the level after the delay. The level
# is held for 20 us from the start of its edge, the load falls back, and range falls the delay
# after the end of that edge. With a 20 mA level and 5 us this is the range_burst testbench.

LEVELS = (0.0, 2.0, 5.0, 10.0, 20.0)                    # mA
DELAYS = (0.5, 1.0, 2.0, 3.0, 5.0, 10.0, 20.0)           # us
BASE_LOAD = 0.2                                          # mA, from and to which a burst steps
RANGE_RISE = 10e-6
BURST_LENGTH = 20e-6
LOAD_EDGE = 100e-9
RANGE_EDGE = 1e-9
TAIL = 19.9e-6

# PSRR, REGULATION
FULL_LOAD = {"low": 2.0, "high": 20.0}                   # mA
SUPPLIES = (1.5, 1.65, 1.8)
PSRR_DECADES = [10.0 ** exponent for exponent in range(1, 9)]


class RecordError(RuntimeError):
    pass


def signoff_sim(out, bench, options=()):
    command = ["signoff", "sim", "-j", "1", "--corner", CORNER, "--samples", "0", *options,
               "--out", str(out.relative_to(ROOT)), CONFIGURATION, bench]
    return command, subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish(command, process):
    started = time.monotonic()
    output, _ = process.communicate()
    return {"command": command, "status": process.returncode, "output": output,
            "seconds": time.monotonic() - started}


def fitted_parameters():
    folder = FIT / "spec" / "model" / CORNER
    path = folder / "parameters.json"
    if not path.is_file():
        raise RecordError(f"{path.relative_to(ROOT)} was not written by the model bench")
    return json.loads(path.read_text()), folder / "header.spice", folder / "cells.spice"


# MODEL RUNS
# Outside signoff the run folder needs its own start-up file: one thread a run, the kit's OSDI
# models (the header's libraries name them) and the regulator model.

def runner(header, cells):
    RUNS.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted(kit.glob("*.osdi"))]
    lines += [f"osdi {OSDI}"]
    (RUNS / ".spiceinit").write_text("\n".join(lines) + "\n")
    return spice.Runner(RUNS, header, cells)


def model_device(runner, parameters):
    return [f".include {runner.header}", f".include {ROOT / 'bench' / 'fixture.spice'}",
            *blocks.model_lines(parameters)]


def transistor_device(runner):
    return [f".include {runner.header}", f".include {runner.netlist}", *spice.top_level(),
            f".include {ROOT / 'bench' / 'fixture.spice'}",
            "xldo vin 0 vref range vout bilevel_ldo", *blocks.starting_values(0)]


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points) + ")"


def schedule(level, delay):
    """Edge times of one case: range rise, burst start, burst end, range fall and the end of the run."""
    start = RANGE_RISE + delay * 1e-6
    end = start + BURST_LENGTH
    fall = end + LOAD_EDGE + delay * 1e-6
    return {"range_rise": RANGE_RISE, "burst_start": start, "burst_end": end, "range_fall": fall,
            "stop": fall + TAIL, "level": level, "base": BASE_LOAD if level > 0 else 0.0}


def case_lines(device, times, title, raw, transistor=False):
    logic = pwl([(0, 0), (times["range_rise"], 0), (times["range_rise"] + RANGE_EDGE, 1),
                 (times["range_fall"], 1), (times["range_fall"] + RANGE_EDGE, 0), (times["stop"], 0)])
    load = pwl([(0, times["base"]), (times["burst_start"], times["base"]),
                (times["burst_start"] + LOAD_EDGE, times["level"]), (times["burst_end"], times["level"]),
                (times["burst_end"] + LOAD_EDGE, times["base"]), (times["stop"], times["base"])])
    lines = [title, *device,
             "vsupply vin 0 {vdd}", "vreference reference 0 {vref}", "rreference reference vref 10k",
             f"vlogic range_logic 0 {logic}",
             "brange range_drive 0 v = v(vout)*vcore/1.2*v(range_logic)",
             "rrange range_drive range 1k",
             f"vprofile profile 0 {load}", "xload vout 0 profile bench_load", ".control"]
    if transistor:
        lines += [blocks.FALLBACK]
    lines += ["save v(vout) v(profile) v(range_logic)", f"tran 1n {times['stop']:.6e} 0 20n",
              f"write {raw} v(vout) v(profile) v(range_logic)", ".endc"]
    return lines


def phase_figures(time_axis, vout, events, stop):
    """Figures of one phase: its edges (time, kind) in order, up to stop."""
    first = events[0][0]
    level = transient.settled_level(time_axis, vout, first, SETTLING_WINDOW)
    keep = (time_axis >= first) & (time_axis <= stop)
    settle, bounded, swings = 0.0, False, 0
    for number, (edge, _) in enumerate(events):
        until = events[number + 1][0] if number + 1 < len(events) else stop
        found = transient.settling_time(time_axis, vout, edge, until, TARGET, BAND)
        if found is None:
            found, bounded = until - edge, True
        settle = max(settle, found * 1e6)
        swings = max(swings, transient.swing_count(time_axis, vout, edge, min(until, edge + SWING_SPAN),
                                                   SWING_THRESHOLD))
    return {
        "start_v": level,
        "deviation_mv": float(np.max(np.abs(vout[keep] - TARGET))) * 1e3,
        "undershoot_mv": transient.undershoot(time_axis, vout, first, stop, SETTLING_WINDOW) * 1e3,
        "overshoot_mv": transient.overshoot(time_axis, vout, first, stop, SETTLING_WINDOW) * 1e3,
        "settle_us": settle, "unsettled": bounded, "swings": swings,
    }


def case_figures(vectors, times):
    time_axis = vectors["time"].real
    vout = vectors["v(vout)"].real
    burst = times["level"] > times["base"]
    rising = [(times["range_rise"], "range")] + ([(times["burst_start"], "load")] if burst else [])
    falling = ([(times["burst_end"], "load")] if burst else []) + [(times["range_fall"], "range")]
    figures = {"up": phase_figures(time_axis, vout, rising, falling[0][0]),
               "down": phase_figures(time_axis, vout, falling, times["stop"])}
    start = figures["up"]["start_v"]
    if abs(start - TARGET) > BAND:
        raise RecordError(f"the output sits at {start:.4f} V before the first edge")
    return figures


def range_case(runner, parameters, level, delay):
    name = f"range_{level:g}ma_{delay:g}us".replace(".", "p")
    times = schedule(level, delay)
    lines = case_lines(model_device(runner, parameters), times,
                       f"model, range up then a {level:g} mA burst after {delay:g} us", f"{name}.raw")
    try:
        result, _ = runner.run(name, lines, raws=[f"{name}.raw"])
        vectors = result[f"{name}.raw"]
        return {"level": level, "delay": delay, "figures": case_figures(vectors, times), "error": None,
                "bench": step.figures(vectors, "v(vout)", "v(profile)", 1e-6, TARGET, BAND) if level > 0 else None}
    except (spice.SimulationError, transient.MeasureError, RecordError) as error:
        return {"level": level, "delay": delay, "figures": None, "error": str(error), "bench": None}


def transistor_case(runner, level, delay):
    """One case on the transistors, with the extracted core as the models configuration simulates it."""
    name = f"transistors_{level:g}ma_{delay:g}us".replace(".", "p")
    times = schedule(level, delay)
    lines = case_lines(transistor_device(runner), times,
                       f"transistors, range up then a {level:g} mA burst after {delay:g} us", f"{name}.raw",
                       transistor=True)
    try:
        result, _ = runner.run(name, lines, raws=[f"{name}.raw"])
        return {"figures": case_figures(result[f"{name}.raw"], times), "error": None}
    except (spice.SimulationError, transient.MeasureError, RecordError) as error:
        return {"figures": None, "error": str(error)}


def psrr_run(runner, parameters, label, load):
    name = f"psrr_{label}_{load:g}ma".replace(".", "p")
    level = "{vcore}" if label == "high" else "0"
    lines = [f"model PSRR, {label} range, {load:g} mA", *model_device(runner, parameters),
             "vsupply vin 0 dc {vdd} ac 1", "vreference reference 0 {vref}", "rreference reference vref 10k",
             f"vrange range_drive 0 {level}", "rrange range_drive range 1k",
             f"vload load 0 {load:g}", "xload vout 0 load bench_load",
             ".control", "op", "echo vout_op = $&v(vout)", "ac dec 20 10 100meg",
             f"write {name}.raw v(vout)", ".endc"]
    result, text = runner.run(name, lines, raws=[f"{name}.raw"])
    if abs(spice.printed(text, "vout_op") - TARGET) > BAND:
        raise RecordError(f"{name}: the operating point is off 1.2 V")
    vectors = result[f"{name}.raw"]
    frequency = vectors["frequency"].real
    return frequency, -20 * np.log10(np.abs(vectors["v(vout)"]))


def sweep_run(runner, parameters, name, label, supply, load, sweep):
    level = "{vcore}" if label == "high" else "0"
    lines = [f"model DC sweep {name}", *model_device(runner, parameters),
             f"vsupply vin 0 {supply:g}", "vreference reference 0 {vref}", "rreference reference vref 10k",
             f"vrange range_drive 0 {level}", "rrange range_drive range 1k",
             f"vload load 0 {load:g}", "xload vout 0 load bench_load",
             ".control", f"dc {sweep}", f"write {name}.raw v(vout) v(load) v(vin)", ".endc"]
    result, _ = runner.run(name, lines, raws=[f"{name}.raw"])
    return result[f"{name}.raw"]


def load_regulation(runner, parameters, label, supply):
    name = f"load_{label}_{supply:g}v".replace(".", "p")
    full = FULL_LOAD[label]
    vectors = sweep_run(runner, parameters, name, label, supply, 0, f"vload 0 {full:g} {full / 40:g}")
    load = vectors["v(load)"].real
    vout = vectors["v(vout)"].real
    return load, vout, np.polyfit(load, vout * 1e3, 1)[0]


def line_regulation(runner, parameters, label, load):
    name = f"line_{label}_{load:g}ma".replace(".", "p")
    vectors = sweep_run(runner, parameters, name, label, 1.65, load, "vsupply 1.5 1.8 0.01")
    supply = vectors["v(vin)"].real
    vout = vectors["v(vout)"].real
    return supply, vout, np.polyfit(supply, vout * 1e3, 1)[0]


def guarded(job):
    try:
        return job(), None
    except (spice.SimulationError, RecordError, KeyError, ValueError) as error:
        return None, str(error)


# RECORD

def inside(delay):
    return delay >= MINIMUM_DELAY


def margins(case, direction):
    figures = case["figures"][direction]
    found = {"undershoot": UNDERSHOOT_LIMIT - figures["undershoot_mv"],
             "overshoot": OVERSHOOT_LIMIT - figures["overshoot_mv"]}
    if case["level"] == 0:
        found["range_switch"] = RANGE_SWITCH_LIMIT - max(figures["undershoot_mv"], figures["overshoot_mv"])
    return found


def least_margin(case, direction):
    name, value = min(margins(case, direction).items(), key=lambda item: item[1])
    return value, name


def verdict(case, direction):
    figures = case["figures"][direction]
    failed = [name for name, value in margins(case, direction).items() if value < 0]
    if figures["settle_us"] > SETTLING_LIMIT or figures["unsettled"]:
        failed.append("settling")
    if figures["swings"] > SWING_LIMIT:
        failed.append("swings")
    return "met" if not failed else "missed: " + ", ".join(failed)


def case_row(case, direction):
    delay_text = f"{case['delay']:g}" + ("" if inside(case["delay"]) else " (outside)")
    if case["error"] is not None:
        return f"| {case['level']:g} | {delay_text} | failed: {case['error']} | | | | | |"
    figures = case["figures"][direction]
    found = margins(case, direction)
    settle = ("> " if figures["unsettled"] else "") + f"{figures['settle_us']:.2f}"
    extra = f", {found['range_switch']:.1f} to 150 mV" if "range_switch" in found else ""
    return (f"| {case['level']:g} | {delay_text} | {figures['deviation_mv']:.1f} | "
            f"{figures['undershoot_mv']:.1f} ({found['undershoot']:.1f}) | "
            f"{figures['overshoot_mv']:.1f} ({found['overshoot']:.1f}{extra}) | "
            f"{settle} ({SETTLING_LIMIT - figures['settle_us']:.2f}) | {figures['swings']} | "
            f"{verdict(case, direction)} |")


def worst(cases, direction, within):
    chosen = [case for case in cases if case["error"] is None and inside(case["delay"]) == within]
    if not chosen:
        return None
    return min(chosen, key=lambda case: least_margin(case, direction)[0])


def record(state):
    cases = state["cases"]
    lines = ["# Long records on the Verilog-A model", "",
             "Written by `make model-records` (records/model.py, plots drawn by records/plots.py); do not "
             "edit by hand. Every figure below comes from the Verilog-A model (model/bilevel_ldo.va) fitted at "
             "tt by the model bench, simulated alone in ngspice with the testbench fixture's 100 pF load, "
             "unless a row says it comes from the transistors.", "",
             f"Made at {state['revision']}, started {state['started']:%Y-%m-%d %H:%M} UTC. The make target took {state['wall']:.0f} s up to the writing of this "
             "record.", "",
             "The model's damper is fitted in the high range only, so the low-range parts of these records "
             "(steps in the low range and the moments after range falls) are not held to the transistors.", ""]

    # Fit
    fit = state["fit"]
    lines += ["## Fit", "", "    " + " ".join(fit["command"]), "",
              f"signoff sim exited with status {fit['status']} after {fit['seconds']:.0f} s.", ""]
    table = FIT / "spec" / "table.md"
    if table.is_file():
        lines += [table.read_text().rstrip(), ""]
    if state["fit_error"]:
        lines += [f"The fit gave no parameters: {state['fit_error']}. The end of its output:", ""]
        lines += ["    " + line for line in fit["output"].strip().splitlines()[-10:]] + [""]
        return lines

    # Range switch
    lines += ["## Range switch and bursts", "",
              f"Range rises at 10 us with 1 ns edges from a source that follows vout, as in the range_switch "
              f"testbench, and after the delay the load steps from {BASE_LOAD:g} mA to the level in 100 ns. "
              f"The level is held for 20 us, the load falls back to {BASE_LOAD:g} mA in 100 ns, and range falls "
              f"the same delay after the end of that edge. At level 0 the load stays at zero and only the range "
              "moves. A 20 mA level with a 5 us delay is the range_burst testbench.", "",
              "Each phase is judged from the settled output before its first edge up to the next phase: the "
              "largest distance from 1.2 V, undershoot and overshoot from the settled level, the longest "
              "settling into 1.2 V +-36 mV after each edge, and the most reversals above 10 mV within 2 us of "
              "an edge. Margins in parentheses are to undershoot_high and range_burst_undershoot (250 mV), "
              "overshoot_high and range_burst_overshoot (200 mV), range_switch_settling (10 us), "
              "range_burst_swing (4) and, at level 0, range_switch_deviation (150 mV). "
              f"Delays below {MINIMUM_DELAY:g} us are outside the operating conditions and are marked so. "
              "A settling time with '>' did not settle before the next edge.", ""]
    heading = ("| Level (mA) | Delay (us) | From 1.2 V (mV) | Undershoot (mV) | Overshoot (mV) | "
               "Settling (us) | Swings | Rows |")
    for direction, title in (("up", "Range rises, then the burst starts"),
                             ("down", "The burst ends, then range falls")):
        lines += [f"### {title}", "", heading, "|---|---|---|---|---|---|---|---|"]
        lines += [case_row(case, direction) for case in cases]
        lines.append("")
    lines += ["### Worst cases", "",
              "The case with the least margin at each level, inside the operating conditions (delays of 5 us "
              "and more) and outside them.", "",
              "| Level (mA) | Direction | Inside: case, least margin | Outside: case, least margin |",
              "|---|---|---|---|"]
    for level in LEVELS:
        for direction, title in (("up", "range rises, then burst"), ("down", "burst ends, then range falls")):
            cells = []
            for within in (True, False):
                case = worst([case for case in cases if case["level"] == level], direction, within)
                if case is None:
                    cells.append("no case")
                    continue
                margin, name = least_margin(case, direction)
                cells.append(f"{case['delay']:g} us, {margin:.1f} mV ({name}), {verdict(case, direction)}")
            lines.append(f"| {level:g} | {title} | {cells[0]} | {cells[1]} |")
    lines.append("")

    # Transistors
    lines += ["### Beside the transistors", "",
              "Two cases were run once on the transistors, with the extracted core as the models configuration "
              "simulates it, through the project's own testbenches at tt. The 20 mA level at the 5 us minimum is "
              "the range_burst testbench, and level 0 is the range_switch testbench at 0 mA (range up at 10 us "
              "and down at 30 us, where the model's level-0 case holds range high for 30.2 us at a 5 us delay).", ""]
    for key, folder in (("transistors", TRANSISTORS), ("switch", SWITCH)):
        lines += run_lines(state[key], folder)
    lines += transistor_rows(state)
    lines += ["## PSRR", "",
              "AC of 1 V on vin, vout/vin, at vin 1.65 V and 27 C with a constant load current and 100 pF. "
              "PSRR in dB at decade points:", ""]
    lines += psrr_rows(state)
    lines += ["## Regulation", "",
              "DC sweeps of the model. The slopes are least-squares lines through each curve.", ""]
    lines += regulation_rows(state)
    lines += ["## Plots", "", "| Plot | Status |", "|---|---|"]
    for name, error in state["plots"]:
        lines.append(f"| doc/plots/{name} | {'drawn' if error is None else 'not drawn: ' + error} |")
    lines += ["", "## Rows missed on the model", ""]
    missed = [(case, direction) for case in cases for direction in ("up", "down")
              if case["error"] is None and inside(case["delay"]) and verdict(case, direction) != "met"]
    total = sum(2 for case in cases if case["error"] is None and inside(case["delay"]))
    lines.append(f"Inside the operating conditions, {len(missed)} of {total} phases miss a row on the model:")
    lines.append("")
    for level in LEVELS:
        for direction, title in (("up", "range rises, then burst"), ("down", "burst ends, then range falls")):
            found = [case for case, which in missed if case["level"] == level and which == direction]
            if found:
                delays = ", ".join(f"{case['delay']:g}" for case in found)
                lines.append(f"- {level:g} mA, {title}, at {delays} us: {verdict(found[-1], direction)}")
    lines += ["", "## Runs that failed", ""]
    lines += [f"- {failure}" for failure in state["failures"]] or ["None: every run gave its figures and every "
                                                                   "plot was drawn."]
    return lines


def transistor_rows(state):
    cases = {(case["level"], case["delay"]): case for case in state["cases"]}
    burst, switch = cases.get((20.0, MINIMUM_DELAY)), cases.get((0.0, MINIMUM_DELAY))
    if state.get("transistor_error") or any(case is None or case["error"] for case in (burst, switch)):
        return ["The comparison could not be made: " + (state.get("transistor_error") or "a model case failed"), ""]
    lines = ["| Case and figure | Model | Transistors (extracted core) |", "|---|---|---|"]
    bench = state["transistor_bench"]
    for name, unit in (("undershoot_mv", "mV"), ("overshoot_mv", "mV"), ("rebound_mv", "mV"),
                       ("settle_us", "us"), ("swing_count", "")):
        lines.append(f"| 20 mA at 5 us, range_burst {name} | {burst['bench'][name]:.4g} {unit} | "
                     f"{bench[name]:.4g} {unit} |")
    for label, model, found in (("20 mA at 5 us", burst, state["transistor_phases"]),
                                ("0 mA", switch, state["switch_phases"])):
        for direction, phase in (("up", "rising phase"), ("down", "falling phase")):
            for name, unit in (("deviation_mv", "mV from 1.2 V"), ("undershoot_mv", "mV undershoot"),
                               ("overshoot_mv", "mV overshoot"), ("swings", "swings")):
                lines.append(f"| {label}, {phase} | {model['figures'][direction][name]:.4g} {unit} | "
                             f"{found[direction][name]:.4g} {unit} |")
    model, found = burst["figures"]["down"], state["transistor_phases"]["down"]
    lines += ["", f"At 20 mA and 5 us the model's falling phase reaches {model['undershoot_mv']:.1f} mV of "
              f"undershoot with {model['swings']} swings, against {found['undershoot_mv']:.1f} mV and "
              f"{found['swings']} on the transistors. At 0 mA the model's rising phase reaches "
              f"{switch['figures']['up']['deviation_mv']:.1f} mV from 1.2 V with {switch['figures']['up']['swings']} "
              f"swings, against {state['switch_phases']['up']['deviation_mv']:.1f} mV and "
              f"{state['switch_phases']['up']['swings']} on the transistors."]
    parted = max(abs(model["undershoot_mv"] - found["undershoot_mv"]),
                 abs(switch["figures"]["up"]["deviation_mv"] - state["switch_phases"]["up"]["deviation_mv"]))
    if parted > PARTED:
        lines[-1] += (f" The two views part by up to {parted:.0f} mV there, so the model's record describes the "
                      "model and not the regulator.")
    else:
        lines[-1] += f" The two views agree within {parted:.0f} mV there."
    lines += ["", "The range_burst rows use that testbench's own measure (measure.step, each load edge from the "
              "output settled before it), the phase rows the figures of the tables above, read from each "
              "testbench's raw file.", ""]
    return lines


def psrr_rows(state):
    lines = ["| Range, load | " + " | ".join(f"{frequency:.0e} Hz".replace("e+0", "e") for frequency in PSRR_DECADES)
             + " |", "|---|" + "---|" * len(PSRR_DECADES)]
    ordered = sorted(state["psrr"].items(), key=lambda item: (item[0][0] != "low", item[0][1]))
    for (label, load), (curve, error) in ordered:
        if error is not None:
            lines.append(f"| {label}, {load:g} mA | failed: {error} |")
            continue
        frequency, value = curve
        points = np.interp(np.log10(PSRR_DECADES), np.log10(frequency), value)
        lines.append(f"| {label}, {load:g} mA | " + " | ".join(f"{point:.1f}" for point in points) + " |")
    lines += ["", "| Range | Load | PSRR at 10 kHz |", "|---|---|---|"]
    for (label, load), (curve, error) in ordered:
        if error is None:
            lines.append(f"| {label} | {load:g} mA | {psrr_at(curve, 1e4):.1f} dB |")
    lines += ["", "The specification's stretch row psrr_stretch (at least 30 dB at 10 kHz and 10 mA in the high "
              "range) is judged on the transistors by the psrr testbench. That testbench was run once at tt on "
              "the extracted core beside the model's 10 mA point:", ""]
    lines += run_lines(state["psrr_bench"], PSRR_BENCH)
    return lines


def run_lines(run, folder):
    """A signoff sim run on the transistors: its command, its status and its table or the end of its output."""
    lines = ["    " + " ".join(run["command"]), "",
             f"signoff sim exited with status {run['status']} after {run['seconds']:.0f} s.", ""]
    table = folder / "spec" / "table.md"
    if table.is_file():
        return lines + [table.read_text().rstrip(), ""]
    lines += ["No table was written. The end of its output:", ""]
    return lines + ["    " + line for line in run["output"].strip().splitlines()[-10:]] + [""]


def psrr_at(curve, frequency):
    return float(np.interp(math.log10(frequency), np.log10(curve[0]), curve[1]))


def regulation_rows(state):
    lines = ["| Load regulation | vout at 0 mA | vout at full load | Slope |", "|---|---|---|---|"]
    for (label, supply), (curve, error) in state["load"].items():
        if error is not None:
            lines.append(f"| {label} range, vin {supply:g} V | failed: {error} | | |")
            continue
        load, vout, slope = curve
        lines.append(f"| {label} range, vin {supply:g} V | {vout[0]:.4f} V | {vout[-1]:.4f} V at "
                     f"{load[-1]:g} mA | {slope:.3f} mV/mA |")
    lines += ["", "| Line regulation | vout at 1.5 V | vout at 1.8 V | Slope |", "|---|---|---|---|"]
    for (label, load), (curve, error) in state["line"].items():
        if error is not None:
            lines.append(f"| {label} range, {load:g} mA | failed: {error} | | |")
            continue
        supply, vout, slope = curve
        lines.append(f"| {label} range, {load:g} mA | {vout[0]:.4f} V | {vout[-1]:.4f} V | {slope:.2f} mV/V |")
    lines.append("")
    return lines


# PLOTS

def draw(state, run):
    note = f"Verilog-A model fitted at tt, simulated alone; {run}, runs in build/records/model/"
    drawn = []
    curves = []
    for (label, load), (curve, error) in state["psrr"].items():
        if error is None and load in loads_for(label):
            curves.append((f"{label} range, {load:g} mA", curve[0], curve[1],
                           "tab:green" if label == "low" else "tab:purple",
                           {0: ":", 1: "--", 2: "-"}[list(loads_for(label)).index(load)]))
    jobs = [
        ("psrr_model.png", lambda target: plots.psrr(curves, target, f"PSRR at tt (model, {run})", note)),
        ("range_switch_model.png",
         lambda target: plots.range_delays(delay_series(state), MINIMUM_DELAY, target,
                                           f"Range switch and bursts at tt (model, {run})", note)),
    ]
    for name, job in jobs:
        try:
            job(ROOT / "doc" / "plots" / name)
            drawn.append((name, None))
        except (plots.PlotError, OSError, ValueError) as error:
            drawn.append((name, str(error)))
    return drawn


def delay_series(state):
    series = {}
    for direction in ("up", "down"):
        for level in LEVELS:
            points = [(case["delay"], case["figures"][direction]["deviation_mv"]) for case in state["cases"]
                      if case["level"] == level and case["error"] is None]
            series[(direction, level)] = points
    marker = None
    phases = state.get("transistor_phases")
    if phases is not None:
        marker = {direction: (MINIMUM_DELAY, phases[direction]["deviation_mv"]) for direction in ("up", "down")}
    return series, marker


def loads_for(label):
    full = FULL_LOAD[label]
    return (0.0, full / 10, full)


# MAIN

def transistor_bench(state):
    raw = TRANSISTORS / "spec" / "range_burst" / CORNER / "burst.raw"
    if not raw.is_file():
        raise RecordError(f"{raw.relative_to(ROOT)} was not written")
    vectors = rawfile.read(raw, "Transient")
    state["transistor_bench"] = step.figures(vectors, "v(vout)", "v(profile)", 1e-6, TARGET, BAND)
    state["transistor_phases"] = case_figures(vectors, schedule(20.0, MINIMUM_DELAY))

    # range_switch at a fixed load: range up at 10 us and down at 30 us
    raw = SWITCH / "spec" / "range_switch" / f"{CORNER}_load_ma_0.0" / "range.raw"
    if not raw.is_file():
        raise RecordError(f"{raw.relative_to(ROOT)} was not written")
    vectors = rawfile.read(raw, "Transient")
    time_axis, vout = vectors["time"].real, vectors["v(vout)"].real
    state["switch_phases"] = {"up": phase_figures(time_axis, vout, [(10e-6, "range")], 30e-6),
                              "down": phase_figures(time_axis, vout, [(30e-6, "range")], float(time_axis[-1]))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    jobs = max(1, min(arguments.jobs, 2))
    started = time.monotonic()
    state = {"revision": plots.revision(), "failures": [], "fit_error": None,
             "started": datetime.datetime.now(datetime.timezone.utc)}
    BUILD.mkdir(parents=True, exist_ok=True)

    # Fit beside the two testbenches on the transistors, one ngspice each
    fit_command, fit_process = signoff_sim(FIT, "model")
    state["transistors"] = finish(*signoff_sim(TRANSISTORS, "range_burst"))
    state["switch"] = finish(*signoff_sim(SWITCH, "range_switch", ["--at", "load_ma=0,2"]))
    state["psrr_bench"] = finish(*signoff_sim(PSRR_BENCH, "psrr"))
    state["fit"] = finish(fit_command, fit_process)
    for key, bench in (("transistors", "range_burst"), ("switch", "range_switch"), ("psrr_bench", "psrr")):
        if state[key]["status"] != 0:
            state["failures"].append(f"{bench} on the transistors: signoff sim exited with status "
                                     f"{state[key]['status']}")
    try:
        transistor_bench(state)
    except (transient.MeasureError, RecordError, ValueError, OSError) as error:
        state["transistor_error"] = str(error)
    if state.get("transistor_error"):
        state["failures"].append(f"transistor figures: {state['transistor_error']}")

    try:
        if state["fit"]["status"] != 0:
            raise RecordError(f"signoff sim exited with status {state['fit']['status']}")
        parameters, header, cells = fitted_parameters()
    except (RecordError, ValueError) as error:
        state["fit_error"] = str(error)
        state["failures"].append(f"model fit: {error}")
    else:
        run_model(state, runner(header, cells), parameters, jobs)

    state["wall"] = time.monotonic() - started
    run = f"make model-records at {state['revision']}"
    state["plots"] = draw(state, run) if state["fit_error"] is None else []
    state["failures"] += [f"doc/plots/{name}: {error}" for name, error in state["plots"] if error is not None]
    target = ROOT / "doc" / "records" / "model.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(record(state)) + "\n")
    print(f"wrote {target.relative_to(ROOT)} after {time.monotonic() - started:.0f} s")
    for failure in state["failures"]:
        print(f"failed: {failure}", file=sys.stderr)
    return 1 if state["failures"] else 0


def run_model(state, simulator, parameters, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        cases = [pool.submit(range_case, simulator, parameters, level, delay) for level in LEVELS for delay in DELAYS]
        psrr = {(label, load): pool.submit(guarded, lambda label=label, load=load:
                                           psrr_run(simulator, parameters, label, load))
                for label in ("low", "high") for load in loads_for(label)}
        psrr[("high", 10.0)] = pool.submit(guarded, lambda: psrr_run(simulator, parameters, "high", 10.0))
        load = {(label, supply): pool.submit(guarded, lambda label=label, supply=supply:
                                             load_regulation(simulator, parameters, label, supply))
                for label in ("low", "high") for supply in SUPPLIES}
        line = {(label, level): pool.submit(guarded, lambda label=label, level=level:
                                            line_regulation(simulator, parameters, label, level))
                for label in ("low", "high") for level in (0.0, FULL_LOAD[label])}
        state["cases"] = [future.result() for future in cases]
        state["psrr"] = {key: future.result() for key, future in psrr.items()}
        state["load"] = {key: future.result() for key, future in load.items()}
        state["line"] = {key: future.result() for key, future in line.items()}
    for case in state["cases"]:
        if case["error"] is not None:
            state["failures"].append(f"range case {case['level']:g} mA, {case['delay']:g} us: {case['error']}")
    for group in ("psrr", "load", "line"):
        for key, (_, error) in state[group].items():
            if error is not None:
                state["failures"].append(f"{group} {key}: {error}")


if __name__ == "__main__":
    sys.exit(main())
