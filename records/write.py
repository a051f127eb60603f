"""Run the long records outside CI with signoff sim and write them under doc/records/."""

import argparse
import datetime
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from records import plots  # noqa: E402

BUILD = ROOT / "build" / "records"

# RECORDS
# Each record is a list of runs: (heading, configuration, benches, signoff sim options).

BLOCK_BENCHES = ["bias_startup", "regulation", "quiescent", "startup", "loop_gain", "step_high", "step_low"]


def crossings():
    configuration = "records/crossings.toml"
    corners = tomllib.loads((ROOT / configuration).read_text())["corner"]
    runs = []
    for corner in corners:
        passives = corner.get("res", "typical")
        heading = f"{corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C, {passives} passives"
        runs.append((heading, configuration, BLOCK_BENCHES, ["--corner", corner["name"], "--samples", "0"]))
    return runs


def mismatch():
    configuration = "signoff/bilevel_ldo.toml"
    return [(f"{corner}, 10 samples", configuration, ["step_high", "step_low", "quiescent"],
             ["--corner", corner, "--samples", "10"]) for corner in ("ss_cold", "ff_hot")]


RECORDS = {
    "crossings": (crossings, "Block testbenches at the crossings",
                  "Each block's shortest testbenches (bias start-up, regulation, quiescent current, start-up, "
                  "loop gain, both load steps) at the corners that the specification's ranges allow besides "
                  "tt, ss_cold and ff_hot. Every row of the project's configuration that these testbenches "
                  "print is judged at each corner, including rows that CI holds at tt alone."),
    "mismatch": (mismatch, "Mismatch on the load steps and the quiescent current",
                 "The mismatch rows of the project's configuration (high- and low-range undershoot and "
                 "high-range quiescent current) with 10 fixed-seed samples at ss_cold and ff_hot, "
                 "where CI runs them at tt. The tables also judge the rows without samples "
                 "that the same testbenches print, each on the nominal run."),
}


def simulate(command):
    """Run one signoff sim; a command that can't start is a failed run with its reason as output."""
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        status, output = result.returncode, result.stdout + result.stderr
    except OSError as error:
        status, output = 127, f"{command[0]}: {error}"
    return status, output, time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)
    make_runs, title, summary = RECORDS[arguments.record]
    revision = plots.revision()
    started = datetime.datetime.now(datetime.timezone.utc)
    wall_start = time.monotonic()
    runs = make_runs()
    source = ("Every figure comes from ldo_core extracted from its layout, beside the schematic pass device, "
              "bias and divider, as signoff/bilevel_ldo.toml gives it. signoff's tables say 'schematic' for every "
              "row because those three blocks are schematics.")
    lines = []
    failed = 0
    for heading, configuration, benches, options in runs:
        out = BUILD / arguments.record / heading.split(":")[0].split(",")[0].split(" ")[0]
        command = ["signoff", "sim", "-j", str(arguments.jobs), "--out", str(out), *options, configuration, *benches]
        status, output, seconds = simulate(command)
        table = out / "spec" / "table.md"
        lines += [f"## {heading}", "", "    " + " ".join(command[:2] + command[6:]), ""]
        failed += status != 0 or not table.is_file()
        if table.is_file():
            lines += [table.read_text().rstrip(), ""]
        else:
            lines += ["No table was written: the run stopped. The end of its output:", ""]
            lines += ["    " + line for line in output.strip().splitlines()[-10:]] + [""]
        lines += [f"signoff sim exited with status {status} after {seconds:.0f} s.", ""]
    wall = time.monotonic() - wall_start
    verdict = f"{failed} of {len(runs)} runs failed." if failed else "Every run gave its figures."
    head = [f"# {title}", "",
            f"Written by `make {arguments.record.replace('_', '-')}` (records/write.py), which runs `signoff sim` "
            f"below; do not edit by hand. {source}", "",
            f"Made at {revision}, started {started:%Y-%m-%d %H:%M} UTC. The runs took {wall:.0f} s. {verdict}", "",
            summary, ""]
    target = ROOT / "doc" / "records" / f"{arguments.record}.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(head + lines))
    print(f"wrote {target.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
