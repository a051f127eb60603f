"""Run the long records outside CI with signoff sim and write them under doc/records/."""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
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
    configuration = "records/extracted.toml"
    return [(f"{corner}, 10 samples", configuration, ["step_high", "step_low", "quiescent"],
             ["--corner", corner, "--samples", "10"]) for corner in ("ss_cold", "ff_hot")]


def extracted():
    configuration = "records/extracted.toml"
    benches = [bench["name"] for bench in tomllib.loads((ROOT / "signoff" / "bilevel_ldo.toml").read_text())["bench"]
               if "deck" in bench]
    return [("tt, ss_cold and ff_hot, with the rows' own samples", configuration, benches, [])]


RECORDS = {
    "crossings": (crossings, "Block testbenches at the crossings",
                  "Each block's shortest testbenches (bias start-up, regulation, quiescent current, start-up, "
                  "loop gain, both load steps) at the corners that the specification's ranges allow besides "
                  "tt, ss_cold and ff_hot. Every row of the project's configuration that these testbenches "
                  "print is judged at each corner, including rows that CI holds at tt alone."),
    "extracted": (extracted, "Every testbench row on the extracted core",
                  "Every row of the models configuration that a SPICE testbench prints, at the sign-off corners "
                  "and with the rows' own mismatch samples, as CI runs them but with ldo_core extracted from "
                  "its layout. The model benches are left out here; the model's own record compares it "
                  "with the extracted core."),
    "mismatch": (mismatch, "Mismatch on the load steps and the quiescent current",
                 "The mismatch rows of the project's configuration (high- and low-range undershoot and "
                 "high-range quiescent current) with 10 fixed-seed samples at ss_cold and ff_hot, "
                 "where CI runs them at tt on the schematic core. The tables also judge the rows without samples "
                 "that the same testbenches print, each on the nominal run."),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)
    make_runs, title, summary = RECORDS[arguments.record]
    runs = make_runs()
    lines = [f"# {title}", "",
             f"Written by `make {arguments.record}` (records/write.py), which runs `signoff sim` below; "
             "do not edit by hand. Every figure comes from ldo_core extracted from its layout, beside the "
             "schematic pass device, bias and divider (records/extracted.toml). signoff's tables say "
             "'schematic' for every row because those three blocks are schematics.", "", summary, ""]
    failed = 0
    for heading, configuration, benches, options in runs:
        out = BUILD / arguments.record / heading.split(":")[0].split(",")[0].split(" ")[0]
        command = ["signoff", "sim", "-j", str(arguments.jobs), "--out", str(out), *options, configuration, *benches]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        table = out / "spec" / "table.md"
        lines += [f"## {heading}", "", "    " + " ".join(command[:2] + command[6:]), ""]
        if table.is_file():
            lines += [table.read_text().rstrip(), ""]
        else:
            failed += 1
            lines += ["No table was written: the run stopped. The end of its output:", ""]
            lines += ["    " + line for line in (result.stdout + result.stderr).strip().splitlines()[-10:]] + [""]
        lines += [f"signoff sim exited with status {result.returncode}.", ""]
    target = ROOT / "doc" / "records" / f"{arguments.record}.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines))
    print(f"wrote {target.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
