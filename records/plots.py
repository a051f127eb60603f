"""Draw the datasheet's plots from the raw files of the datasheet runs."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import loop, rawfile  # noqa: E402

SIZE = (8, 5)  # inches at 100 dpi, 800 x 500 px
DPI = 100
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
TARGET = 1.2
BAND = 0.036


class PlotError(RuntimeError):
    pass


def revision():
    """The commit that a plot is made at, marked dirty when the tree has changes."""
    result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() or "unknown commit"


def _pyplot():
    # Imported on first use, so that the record scripts can take revision() without matplotlib.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def _read(path, plot):
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} is missing")
    try:
        return rawfile.read(path, plot)
    except rawfile.RawFileError as error:
        raise PlotError(str(error)) from None


def _band(axis):
    axis.axhspan(TARGET - BAND, TARGET + BAND, color="0.9", zorder=0)


def _save(figure, target, title, source):
    figure.suptitle(title, fontsize=11)
    figure.text(0.01, 0.01, source, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 0.95))
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=DPI, metadata={"Software": None})
    _pyplot().close(figure)


# LOAD STEPS
# Each corner's raw file holds vout and the load profile (mA per volt), edges at 10 us and 30 us.

def load_step(runs, target, title, source, current_unit):
    figure, axes = _pyplot().subplots(2, 2, figsize=SIZE, sharex="col", gridspec_kw={"height_ratios": [3, 1]})
    windows = ((9.8, 13.0), (29.8, 33.0))
    drawn = 0
    for corner, path in runs:
        vectors = _read(path, "Transient")
        time = vectors["time"].real * 1e6
        vout = vectors["v(vout)"].real
        load = vectors["v(profile)"].real
        for column, (start, stop) in enumerate(windows):
            keep = (time >= start) & (time <= stop)
            axes[0, column].plot(time[keep], vout[keep], color=CORNER_COLOURS.get(corner), lw=1, label=corner)
            axes[1, column].plot(time[keep], load[keep] * (1 if current_unit == "mA" else 1e3),
                                 color=CORNER_COLOURS.get(corner), lw=1)
        drawn += 1
    if not drawn:
        raise PlotError("no corner to draw")
    for column, name in enumerate(("load rises", "load falls")):
        _band(axes[0, column])
        axes[0, column].set_title(name, fontsize=9)
        axes[1, column].set_xlabel("time (us)")
        axes[0, column].grid(alpha=0.3)
        axes[1, column].grid(alpha=0.3)
    axes[0, 0].set_ylabel("vout (V)")
    axes[1, 0].set_ylabel(f"load ({current_unit})")
    axes[0, 1].legend(fontsize=8, loc="upper right")
    _save(figure, target, title, source)


# LOOP GAIN
# Tian's loop gain at the fb break is drawn; the legend gives the phase margin at both breaks.

def loop_gain(points, target, title, source):
    figure, (magnitude, phase) = _pyplot().subplots(2, 1, figsize=SIZE, sharex=True)
    for label, folder, colour, style in points:
        margins = {}
        curve = None
        for side in ("fb", "gate"):
            frequency, gain = loop.loop_gain(_read(folder / f"{side}_voltage.raw", "AC"),
                                             _read(folder / f"{side}_current.raw", "AC"))
            try:
                margins[side] = loop.phase_margin(frequency, gain)[0]
            except loop.LoopError as error:
                raise PlotError(f"{label}: {error}") from None
            if side == "fb":
                curve = frequency, gain
        frequency, gain = curve
        name = f"{label}, PM {margins['fb']:.1f} deg (fb), {margins['gate']:.1f} deg (gate)"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, ls=style, lw=1, label=name)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=colour, ls=style, lw=1)
    magnitude.axhline(0, color="0.4", lw=0.8)
    phase.axhline(-180, color="0.4", lw=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    magnitude.legend(fontsize=7, loc="lower left")
    _save(figure, target, title, source)


# START-UP
# Both ramps run in one deck, vout_fast on the 1 us ramp and vout_slow on the 20 us ramp.

def startup(points, target, title, source):
    figure, axis = _pyplot().subplots(figsize=SIZE)
    for label, path, style in points:
        vectors = _read(path, "Transient")
        time = vectors["time"].real * 1e6
        axis.plot(time, vectors["v(vout_fast)"].real, color="tab:blue", ls=style, lw=1, label=f"1 us ramp, {label}")
        axis.plot(time, vectors["v(vout_slow)"].real, color="tab:green", ls=style, lw=1, label=f"20 us ramp, {label}")
    _band(axis)
    axis.axhline(1.32, color="tab:red", lw=0.8, ls=":", label="peak limit 1.32 V")
    axis.set_xlabel("time from the start of the ramp (us)")
    axis.set_ylabel("vout (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    _save(figure, target, title, source)


# PSRR
# Each curve is (label, frequency, PSRR in dB, colour, line style).

def psrr(curves, target, title, source):
    if not curves:
        raise PlotError("no PSRR curve to draw")
    figure, axis = _pyplot().subplots(figsize=SIZE)
    for label, frequency, value, colour, style in curves:
        axis.semilogx(frequency, value, color=colour, ls=style, lw=1, label=label)
    axis.axvline(1e4, color="0.5", lw=0.8, ls=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR, -20 log |vout/vin| (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8, loc="lower left")
    _save(figure, target, title, source)


# RANGE SWITCH
# series[(direction, level)] holds (delay in us, largest distance from 1.2 V in mV); marker gives
# the transistors' point per direction, or None.

LEVEL_COLOURS = {0.0: "0.4", 2.0: "tab:green", 5.0: "tab:blue", 10.0: "tab:orange", 20.0: "tab:red"}


def range_delays(data, minimum, target, title, source):
    series, marker = data
    if not any(series.values()):
        raise PlotError("no range-switch case to draw")
    figure, axes = _pyplot().subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, direction, name in ((axes[0], "up", "range rises, then the burst"),
                                  (axes[1], "down", "burst ends, then range falls")):
        for (which, level), points in series.items():
            if which != direction or not points:
                continue
            delays, values = zip(*sorted(points))
            axis.semilogx(delays, values, marker="o", ms=3, lw=1, color=LEVEL_COLOURS.get(level),
                          label=f"{level:g} mA")
        if marker is not None:
            axis.plot(*marker[direction], marker="x", ms=8, color="k", ls="none",
                      label="20 mA, transistors (extracted core)")
        axis.axvspan(min(delay for points in series.values() for delay, _ in points) * 0.8, minimum,
                     color="0.92", zorder=0)
        axis.axhline(BAND * 1e3, color="0.5", lw=0.8, ls=":")
        axis.set_title(name, fontsize=9)
        axis.set_xlabel("delay (us), shaded below the minimum")
        axis.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("largest distance of vout from 1.2 V (mV)")
    axes[1].legend(fontsize=7, loc="center right")
    _save(figure, target, title, source)
