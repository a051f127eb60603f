"""Runs of ngspice on decks built from the sign-off header and cell netlist."""

import math
import os
import re
import subprocess
from pathlib import Path

from measure import rawfile

ROOT = Path(__file__).resolve().parent.parent
# Failed gmin and source stepping, and the singular matrices met on the way, are not failures
# here. A point that needs the transient fallback is, since the fallback is cut to 10 ns and
# leaves the bias in its zero state.
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|"
                     r"timestep too small|no simulations run|doanalyses:|unable to find|"
                     r"could not find|unknown subckt|cannot open|transient op started|transient op failed",
                     re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


class Runner:
    """Writes each deck into the run folder and runs ngspice on it, one thread a run."""

    def __init__(self, folder, header, netlist, timeout=900):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.timeout = timeout
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)

    def preamble(self, title):
        return [title, f".include {self.header}", f".include {self.netlist}"]

    def run_with_fallbacks(self, name, variants, raws=(), check=None):
        """Run the first variant of a deck that simulates and passes check(text).

        The later variants find the operating point more slowly.
        """
        problems = []
        for number, lines in enumerate(variants):
            try:
                result, text = self.run(name if number == 0 else f"{name}_retry{number}", lines, raws)
                if check is not None:
                    check(text)
                return result, text
            except SimulationError as error:
                problems.append(str(error))
        raise SimulationError("; ".join(problems))

    def run(self, name, lines, raws=()):
        deck = self.folder / f"{name}.spice"
        log = self.folder / f"{name}.log"
        for raw in raws:
            (self.folder / raw).unlink(missing_ok=True)
        deck.write_text("\n".join(lines) + "\n.end\n")
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                  text=True, timeout=self.timeout, env=os.environ.copy())
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {self.timeout} s") from None
        text = done.stdout + done.stderr
        log.write_text(text)
        problems = [match.group(0) for match in FAILURE.finditer(text)]
        if done.returncode != 0 or problems:
            raise SimulationError(f"{name}: ngspice failed ({done.returncode}, {problems[:3]}), see {log}")
        result = {}
        for raw in raws:
            path = self.folder / raw
            if not path.is_file():
                raise SimulationError(f"{name}: {raw} was not written, see {log}")
            result[raw] = rawfile.read(path)
        return result, text


def printed(text, name):
    """The value that a deck printed as 'name = number', which must be finite."""
    found = re.findall(rf"^{re.escape(name)}[ \t]*=[ \t]*(\S+)", text, re.MULTILINE)
    if not found:
        raise SimulationError(f"{name} was not printed")
    try:
        value = float(found[-1])
    except ValueError:
        raise SimulationError(f"{name} is {found[-1]!r}, not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} is {value}")
    return value


def top_level():
    """The regulator's top level and wire loads, without the includes of its blocks."""
    text = (ROOT / "ip" / "bilevel_ldo.spice").read_text()
    return [line for line in text.splitlines() if not line.lower().startswith(".include")]
