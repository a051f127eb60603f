"""Run the datasheet's testbenches on the extracted core, draw doc/plots/ and write doc/records/datasheet.md."""

import argparse
import datetime
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from records import plots  # noqa: E402

BUILD = ROOT / "build" / "datasheet"
CONFIGURATION = ROOT / "signoff" / "bilevel_ldo.toml"
EXTRACTED_MARK = "* ldo_core, extracted by Magic"

# RUNS
# (folder, benches, options); every run is one corner without mismatch samples.

RUNS = [
    ("step_tt", ["step_high", "step_low"], ["--corner", "tt"]),
    ("step_ss_cold", ["step_high", "step_low"], ["--corner", "ss_cold"]),
    ("step_ff_hot", ["step_high", "step_low"], ["--corner", "ff_hot"]),
    ("loop_gain_tt", ["loop_gain"], ["--corner", "tt", "--at", "load_fraction=0,1"]),
    ("startup_tt", ["startup"], ["--corner", "tt"]),
]


def simulate(jobs):
    results = []
    for folder, benches, options in RUNS:
        out = BUILD / folder
        command = ["signoff", "sim", "-j", str(jobs), *options, "--samples", "0",
                   "--out", str(out.relative_to(ROOT)), str(CONFIGURATION.relative_to(ROOT)), *benches]
        print("==", " ".join(command), flush=True)
        start = time.monotonic()
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        results.append((folder, command, result, time.monotonic() - start))
    return results


def extracted(folder):
    """Every run folder of a datasheet run must have simulated the extracted core."""
    decks = sorted((BUILD / folder / "spec").glob("*/*/cells.spice"))
    return bool(decks) and all(EXTRACTED_MARK in deck.read_text().splitlines()[:3] for deck in decks)


# PLOTS

def draw(revision):
    view = "extracted core"
    run = f"make datasheet at {revision}"
    note = ("ldo_core extracted by signoff (Magic), pass device, bias and divider from their schematics; "
            f"{run}, runs in build/datasheet/")
    corners = ("tt", "ss_cold", "ff_hot")
    steps = {bench: [(corner, BUILD / f"step_{corner}" / "spec" / bench / corner / "step.raw") for corner in corners]
             for bench in ("step_high", "step_low")}
    points = BUILD / "loop_gain_tt" / "spec" / "loop_gain"
    starts = BUILD / "startup_tt" / "spec" / "startup"
    jobs = [
        ("step_high.png", [f"step_{corner}" for corner in corners],
         lambda target: plots.load_step(steps["step_high"], target,
                                        f"High-range load step, 0.2 to 20 mA in 100 ns ({view}, {run})", note, "mA")),
        ("step_low.png", [f"step_{corner}" for corner in corners],
         lambda target: plots.load_step(steps["step_low"], target,
                                        f"Low-range load step, 20 uA to 2 mA in 100 ns ({view}, {run})", note, "mA")),
        ("loop_gain.png", ["loop_gain_tt"],
         lambda target: plots.loop_gain([
             ("low range, no load", points / "tt_high_range_0_load_fraction_0.0", "tab:green", "--"),
             ("low range, 2 mA", points / "tt_high_range_0_load_fraction_1.0", "tab:green", "-"),
             ("high range, no load", points / "tt_high_range_1_load_fraction_0.0", "tab:purple", "--"),
             ("high range, 20 mA", points / "tt_high_range_1_load_fraction_1.0", "tab:purple", "-"),
         ], target, f"Loop gain at tt, broken at fb ({view}, {run})", note)),
        ("startup.png", ["startup_tt"],
         lambda target: plots.startup([
             ("low range", starts / "tt_high_range_0" / "startup.raw", "-"),
             ("high range", starts / "tt_high_range_1" / "startup.raw", "--"),
         ], target, f"Start-up at tt, no load ({view}, {run})", note)),
    ]
    drawn = []
    for name, runs, job in jobs:
        target = ROOT / "doc" / "plots" / name
        try:
            job(target)
            drawn.append((name, runs, None))
        except (plots.PlotError, OSError) as error:
            drawn.append((name, runs, str(error)))
    return drawn


# RECORD

def record(revision, started, results, drawn, wall):
    lines = ["# Datasheet runs", "",
             "Written by `make datasheet` (records/datasheet.py, plots drawn by records/plots.py); do not edit "
             "by hand. Every run simulates ldo_core extracted by signoff from build/gds/ldo_core.gds, beside "
             "the schematic pass device, bias and divider, as signoff/bilevel_ldo.toml gives it. The status column of "
             "signoff's tables reads 'on the schematic' because those three blocks are schematics.", "",
             f"Made at {revision}, started {started:%Y-%m-%d %H:%M} UTC. The runs took {wall:.0f} s.", "",
             "## Plots", "", "| Plot | Runs | Status |", "|---|---|---|"]
    for name, runs, error in drawn:
        status = "drawn" if error is None else f"not drawn: {error}"
        lines.append(f"| doc/plots/{name} | {', '.join(runs)} | {status} |")
    lines.append("")
    failed = [name for name, _, error in drawn if error is not None]
    for folder, command, result, seconds in results:
        table = BUILD / folder / "spec" / "table.md"
        lines += [f"## {folder}", "", "    " + " ".join(command), "",
                  f"signoff sim exited with status {result.returncode} after {seconds:.0f} s.", ""]
        if not extracted(folder):
            failed.append(folder)
            lines += ["Not every run folder shows the extracted core in its cells.spice, so this run does "
                      "not stand for the extracted view.", ""]
        if table.is_file():
            lines += [table.read_text().rstrip(), ""]
        else:
            failed.append(folder)
            lines += ["No table was written: the run stopped. The end of its output:", ""]
            lines += ["    " + line for line in (result.stdout + result.stderr).strip().splitlines()[-10:]] + [""]
        if result.returncode != 0 and folder not in failed:
            failed.append(folder)
    lines += ["## Failures", ""]
    lines += [f"- {name}" for name in failed] if failed else ["None: every run wrote its table and every plot was drawn."]
    target = ROOT / "doc" / "records" / "datasheet.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target.relative_to(ROOT)}")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    revision = plots.revision()
    BUILD.mkdir(parents=True, exist_ok=True)
    started = datetime.datetime.now(datetime.timezone.utc)
    start = time.monotonic()
    results = simulate(arguments.jobs)
    wall = time.monotonic() - start
    drawn = draw(revision)
    failed = record(revision, started, results, drawn, wall)
    for name in failed:
        print(f"failed: {name}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
