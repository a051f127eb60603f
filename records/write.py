"""Run the long records outside CI with signoff sim and write them under doc/records/."""

import argparse
import datetime
import math
import os
import re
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
    configuration = "records/extracted.toml"
    return [(f"{corner}, 10 samples", configuration, ["step_high", "step_low", "quiescent"],
             ["--corner", corner, "--samples", "10"]) for corner in ("ss_cold", "ff_hot")]


def extracted():
    configuration = "records/extracted.toml"
    benches = [bench["name"] for bench in tomllib.loads((ROOT / "signoff" / "bilevel_ldo.toml").read_text())["bench"]
               if "deck" in bench]
    return [("tt, ss_cold and ff_hot, with the rows' own samples", configuration, benches, [])]


MODEL_CORNERS = ("tt", "ss_cold", "ff_hot")


def model_extracted():
    return [(corner, "records/extracted.toml", ["model"], ["--corner", corner, "--samples", "0"])
            for corner in MODEL_CORNERS]


# MODEL TABLES
# (figure, heading, scale to the unit, unit, digits)
MODEL_PARAMETERS = (
    ("pass_vth", "pass device threshold", 1, "V", 3),
    ("pass_n", "pass device slope factor", 1, "", 3),
    ("cgs", "pass device Cgs", 1e12, "pF", 3),
    ("cgd", "pass device Cgd", 1e12, "pF", 3),
    ("gm_high", "amplifier gm, high range", 1e6, "uS", 3),
    ("offset_high", "amplifier offset, high range", 1e3, "mV", 3),
    ("limit_high", "amplifier current limit, high range", 1e6, "uA", 3),
    ("gm_low", "amplifier gm, low range", 1e6, "uS", 3),
    ("offset_low", "amplifier offset, low range", 1e3, "mV", 3),
    ("cc", "Miller capacitance", 1e12, "pF", 3),
    ("under_onset", "undershoot path onset", 1e3, "mV", 3),
    ("under_threshold", "undershoot pulse threshold", 1, "V", 3),
    ("under_limit", "undershoot pulse limit", 1e6, "uA", 3),
    ("over_threshold", "overshoot pulse threshold", 1, "V", 3),
    ("over_limit", "overshoot pulse limit", 1e6, "uA", 3),
    ("damper_under_fit_rms", "undershoot path fit, rms of peak", 1, "", 3),
    ("damper_over_fit_rms", "overshoot path fit, rms of peak", 1, "", 3),
)


def command_figures(out, corner):
    """Figures that the model bench printed at corner, from its command log."""
    log = out / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        return {}, log
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures, log


def number(figures, name, scale=1, digits=1):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        return "none"
    return f"{value * scale:.{digits}f}"


def model_lines(done):
    limit = next(row["max"] for row in tomllib.loads((ROOT / "signoff" / "bilevel_ldo.limits.toml").read_text())["spec"]
                 if row["name"] == "model_agreement")
    lines = ["## Results", "",
             f"The error is the difference of the two undershoots, held to at most {limit:g} mV (model_agreement).", "",
             "| Corner | Dip at 10 ns, model / transistors | Undershoot, model / transistors | Error | Status | "
             "Run time |", "|---|---|---|---|---|---|"]
    for heading, figures, status, seconds, _ in done:
        error = figures.get("undershoot_error_mv")
        if status != 0 or error is None:
            verdict = "failed, no figure"
        else:
            verdict = "met" if error <= limit else "not met"
        lines.append(f"| {heading} | {number(figures, 'dip_10ns_model_mv')} / {number(figures, 'dip_10ns_transistor_mv')} mV "
                     f"| {number(figures, 'undershoot_model_mv')} / {number(figures, 'undershoot_transistor_mv')} mV "
                     f"| {number(figures, 'undershoot_error_mv')} mV | {verdict} | {seconds:.0f} s |")
    lines += ["", "## Fitted parameters", "",
              "| Parameter | Unit | " + " | ".join(heading for heading, *_ in done) + " |",
              "|---|---|" + "---|" * len(done)]
    for name, label, scale, unit, digits in MODEL_PARAMETERS:
        lines.append(f"| {label} ({name}) | {unit} | "
                     + " | ".join(number(figures, name, scale, digits) for _, figures, *_ in done) + " |")
    lines += ["", "## Runs", ""]
    for heading, figures, status, seconds, (command, output, log) in done:
        lines += [f"### {heading}", "", "    " + " ".join(command[:2] + command[6:]), ""]
        if status != 0 or "undershoot_error_mv" not in figures:
            lines += ["The bench gave no figure. The end of its output:", ""]
            lines += ["    " + line for line in output.strip().splitlines()[-10:]] + [""]
            if log.is_file():
                lines += [f"The end of {log.relative_to(ROOT)}:", ""]
                lines += ["    " + line for line in log.read_text().strip().splitlines()[-10:]] + [""]
        lines += [f"signoff sim exited with status {status} after {seconds:.0f} s.", ""]
    return lines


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
    "model_extracted": (model_extracted, "Model agreement on the extracted core",
                        "The model bench (python3 -m model.bench step) fitted from block runs at the ports of "
                        "the sign-off cells, with ldo_core extracted, at the three sign-off corners. Each corner "
                        "fits its own model and compares its high-range step (0.2 to 20 mA in 100 ns) with the "
                        "same step on the transistors. CI fits the model on the schematic core."),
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
              "bias and divider (records/extracted.toml).")
    if arguments.record != "model_extracted":
        source += " signoff's tables say 'schematic' for every row because those three blocks are schematics."
    lines = []
    failed = 0
    done = []
    for heading, configuration, benches, options in runs:
        out = BUILD / arguments.record / heading.split(":")[0].split(",")[0].split(" ")[0]
        command = ["signoff", "sim", "-j", str(arguments.jobs), "--out", str(out), *options, configuration, *benches]
        status, output, seconds = simulate(command)
        if arguments.record == "model_extracted":
            figures, log = command_figures(out, heading)
            failed += status != 0 or "undershoot_error_mv" not in figures
            done.append((heading, figures, status, seconds, (command, output, log)))
            continue
        table = out / "spec" / "table.md"
        lines += [f"## {heading}", "", "    " + " ".join(command[:2] + command[6:]), ""]
        failed += status != 0 or not table.is_file()
        if table.is_file():
            lines += [table.read_text().rstrip(), ""]
        else:
            lines += ["No table was written: the run stopped. The end of its output:", ""]
            lines += ["    " + line for line in output.strip().splitlines()[-10:]] + [""]
        lines += [f"signoff sim exited with status {status} after {seconds:.0f} s.", ""]
    if done:
        lines += model_lines(done)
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
