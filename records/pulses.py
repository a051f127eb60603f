"""Record the damper's pulse currents through each high-range load edge and write doc/records/pulses.md."""

import argparse
import datetime
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import rawfile, transient  # noqa: E402
from records import plots  # noqa: E402
from records.write import simulate  # noqa: E402

CONFIGURATION = "records/pulses.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
OUT = ROOT / "build" / "records" / "pulses"
TARGET = ROOT / "doc" / "records" / "pulses.md"
PICTURE = ROOT / "doc" / "plots" / "pulses.png"
TRIP = 1e-6  # about where the overshoot hold-off blocks the undershoot path
SPAN = 2e-6  # time after each edge that the tables cover, as for the swing rows
PULSES = (("undershoot", "undershoot_pulse"), ("overshoot", "overshoot_pulse"))


class RecordError(RuntimeError):
    pass


def vector(vectors, name):
    for key in (name, f"i({name})", f"v({name})"):
        if key in vectors:
            return vectors[key].real
    raise RecordError(f"the raw file lacks {name}")


def edges(corner):
    """Read one corner's run; each edge gives (direction, start, time, {pulse: current})."""
    folder = OUT / "spec" / "pulses" / corner
    log = folder / "run.log"
    if not log.is_file():
        raise RecordError(f"{log.relative_to(ROOT)} is missing")
    if "Transient op started" in log.read_text():
        raise RecordError("the operating point needed ngspice's transient fallback")
    raw = folder / "pulses.raw"
    if not raw.is_file():
        raise RecordError(f"no {raw.name}: the testbench's guard withheld the run")
    try:
        vectors = rawfile.read(raw, "Transient")
    except rawfile.RawFileError as error:
        raise RecordError(str(error)) from None
    time_axis = vectors["time"].real
    currents = {name: vector(vectors, key) for name, key in PULSES}
    result = []
    steps = transient.ramps(time_axis, vector(vectors, "v(profile)"))
    for number, (start, _, direction) in enumerate(steps):
        stop = steps[number + 1][0] if number + 1 < len(steps) else time_axis[-1]
        inside = (time_axis >= start) & (time_axis <= min(stop, start + SPAN))
        result.append((direction, start, time_axis[inside] - start,
                       {name: current[inside] for name, current in currents.items()}))
    return result


def rows(corner, data):
    lines = []
    for direction, _, offset, currents in data:
        edge = "load rise" if direction > 0 else "load fall"
        for name, other in (("undershoot", "overshoot"), ("overshoot", "undershoot")):
            current = currents[name]
            peak = int(np.argmax(current))
            above = current > TRIP
            if above.any():
                span = f"{offset[above][0] * 1e9:.0f} to {offset[above][-1] * 1e9:.0f}"
                during = f"{currents[other][above].max() * 1e6:.2f}"
            else:
                span, during = "never", "none"
            lines.append(f"| {corner} | {edge} | {name} | {current[peak] * 1e6:.2f} | "
                         f"{offset[peak] * 1e9:.0f} | {span} | {during} |")
    return lines


def draw(done, source):
    pyplot = plots._pyplot()
    figure, axes = pyplot.subplots(2, len(done), figsize=plots.SIZE, sharey="row", squeeze=False)
    for column, (corner, data) in enumerate(done):
        for row, (direction, _, offset, currents) in enumerate(data[:2]):
            axis = axes[row][column]
            shown = offset <= 0.5e-6
            for name, _ in PULSES:
                axis.plot(offset[shown] * 1e9, currents[name][shown] * 1e6, label=name)
            axis.axhline(TRIP * 1e6, color="0.6", linewidth=0.8, linestyle=":")
            axis.set_title(f"{corner}, load {'rise' if direction > 0 else 'fall'}", fontsize=9)
            axis.set_xlabel("time after the edge (ns)", fontsize=8)
            axis.tick_params(labelsize=7)
        axes[0][column].legend(fontsize=7)
    for row in axes:
        row[0].set_ylabel("pulse current (uA)", fontsize=8)
    plots._save(figure, PICTURE, "Damper pulse currents, high-range load step", source)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)
    revision = plots.revision()
    started = datetime.datetime.now(datetime.timezone.utc)
    wall_start = time.monotonic()
    command = ["signoff", "sim", "-j", str(arguments.jobs), "--out", str(OUT.relative_to(ROOT)), "--schematic", "--samples", "0",
               "--corner", ",".join(CORNERS), CONFIGURATION, "pulses"]
    status, output, _ = simulate(command)

    table = ["| Corner | Edge | Pulse | Peak (uA) | Peak at (ns) | Above 1 uA (ns) | Other pulse meanwhile (uA) |",
             "|---|---|---|---|---|---|---|"]
    failures = []
    done = []
    for corner in CORNERS:
        try:
            data = edges(corner)
        except RecordError as error:
            failures.append(f"- {corner}: {error}.")
            continue
        done.append((corner, data))
        table += rows(corner, data)

    picture = []
    source = f"{revision}, make pulses, schematic"
    if done:
        try:
            draw(done, source)
            picture = [f"![Pulse currents]({os.path.relpath(PICTURE, TARGET.parent)})", ""]
        except Exception as error:  # noqa: BLE001 - a plot that can't be drawn is reported as a failure
            failures.append(f"- the plot was not drawn: {error}.")

    wall = time.monotonic() - wall_start
    verdict = "Every corner gave its figures." if not failures else "Some parts failed, listed at the end."
    lines = [
        "# Damper pulse currents on the high-range load step", "",
        "Written by `make pulses` (records/pulses.py), which runs `signoff sim` below; do not edit by hand. "
        "Every figure comes from the schematic of every block.", "",
        f"Made at {revision}, started {started:%Y-%m-%d %H:%M} UTC. The runs took {wall:.0f} s. {verdict}", "",
        "The pulses testbench is step_high (0.2 to 20 mA and back in 100 ns) with the channel currents of "
        "both pulse devices saved. For each edge and pulse the table gives the peak, when it occurs, the "
        "span in which the pulse carries more than 1 uA (about where the overshoot pulse blocks the undershoot "
        "path; the undershoot pulse blocks the overshoot path from 1.5 to 3.3 uA), and "
        f"the other pulse's largest current within that span. Times count from the start of the edge, "
        f"and each edge is read for {SPAN * 1e6:g} us.", "",
        "    " + " ".join(command[:2] + command[4:]), "",
        f"signoff sim exited with status {status}.", "",
    ]
    lines += table + [""] + picture
    if failures:
        lines += ["## Failures", ""] + failures + ["", "The end of signoff's output:", ""]
        lines += ["    " + line for line in output.strip().splitlines()[-10:]] + [""]
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    TARGET.write_text("\n".join(lines))
    print(f"wrote {TARGET.relative_to(ROOT)}")
    return 1 if failures or status != 0 else 0


if __name__ == "__main__":
    sys.exit(main())
