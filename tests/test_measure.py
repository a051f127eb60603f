import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure import rawfile, settle, step, transient

CASES = tomllib.loads((Path(__file__).parent / "cases" / "step_cases.toml").read_text())


# RECORDS

def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())
    return path


def record(case):
    time = np.linspace(0, case["load"][-1][0], 50001)
    load = np.interp(time, *zip(*case["load"]))
    value = np.full_like(time, case["level"])
    for centre, depth, width in case["dips"]:
        value += depth * np.exp(-0.5 * ((time - centre) / (width / 4)) ** 2)
    return {"time": time, "v(vout)": value, "v(profile)": load}


def ringing_record(case):
    time = np.linspace(0, case["load"][-1][0], 200001)
    load = np.interp(time, *zip(*case["load"]))
    value = np.full_like(time, case["level"])
    starts = [start for start, _ in transient.edges(time, load)]
    for start, corners in zip(starts, (case["rising"], case["falling"])):
        if corners:
            offsets, millivolts = zip(*corners)
            value += np.interp(time - start, offsets, millivolts, left=0.0, right=0.0) * 1e-3
    return {"time": time, "v(vout)": value, "v(profile)": load}


def line_record(case):
    time = np.linspace(0, case["supply"][-1][0], 140001)
    supply = np.interp(time, *zip(*case["supply"]))
    value = np.full_like(time, case["level"])
    for (start, _, _), corners in zip(transient.ramps(time, supply), (case["rising"], case["falling"])):
        if corners:
            offsets, millivolts = zip(*corners)
            value += np.interp(time - start, offsets, millivolts, left=0.0, right=0.0) * 1e-3
    return {"time": time, "v(vout)": value, "v(vin)": supply}


def line_command(path, capsys):
    status = step.main([str(path), "--profile", "v(vin)", "--swing-after-ramp"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    return status, printed


def figures(case, tmp_path, build=record):
    path = write_raw(tmp_path / "step.raw", build(CASES[case]))
    return step.figures(rawfile.read(path), "v(vout)", "v(profile)", 1e-6, 1.2, 0.036)


# EXTRACTORS

def test_known_dip(tmp_path):
    result = figures("known_dip", tmp_path)
    assert result["undershoot_mv"] == pytest.approx(CASES["known_dip"]["undershoot_mv"], abs=0.5)
    assert abs(result["overshoot_mv"]) < 0.5
    assert result["deviation_mv"] == pytest.approx(CASES["known_dip"]["undershoot_mv"], abs=0.5)


def test_swapped_polarity(tmp_path):
    case = CASES["swapped_polarity"]
    data = record(case)
    time, value = data["time"], data["v(vout)"]
    assert transient.undershoot(time, value, 10e-6, 30e-6, 1e-6) == pytest.approx(0.0, abs=5e-4)
    assert transient.overshoot(time, value, 10e-6, 30e-6, 1e-6) == pytest.approx(case["overshoot_mv"] * 1e-3, abs=5e-4)
    result = figures("swapped_polarity", tmp_path)
    assert result["overshoot_mv"] == pytest.approx(case["overshoot_mv"], abs=0.5)
    assert abs(result["undershoot_mv"]) < 0.5


@pytest.mark.parametrize("case", ["small_then_large", "large_then_small"])
def test_worse_of_two_dips(case, tmp_path):
    assert figures(case, tmp_path)["undershoot_mv"] == pytest.approx(CASES[case]["undershoot_mv"], abs=0.5)


def test_settling_time():
    case = CASES["exponential_recovery"]
    time = np.linspace(0, 30e-6, 30001)
    value = np.where(time < case["edge"], case["level"], case["level"] - case["drop"] * np.exp(-(time - case["edge"]) / case["tau"]))
    settle = transient.settling_time(time, value, case["edge"], time[-1], case["level"], case["band"])
    assert settle * 1e6 == pytest.approx(case["settle_us"], rel=0.01)


def test_settling_never_reached():
    time = np.linspace(0, 10e-6, 1001)
    value = 1.2 + 0.1 * np.cos(2 * np.pi * 1e6 * time)  # ends at its crest, outside the band
    assert transient.settling_time(time, value, 1e-6, 10e-6, 1.2, 0.036) is None


def test_edges_found_with_direction():
    data = record(CASES["known_dip"])
    found = transient.edges(data["time"], data["v(profile)"])
    assert [direction for _, direction in found] == [1, -1]
    assert found[0][0] == pytest.approx(10e-6, abs=2e-9)
    assert found[1][0] == pytest.approx(30e-6, abs=2e-9)


def test_window_outside_record_fails():
    data = record(CASES["known_dip"])
    with pytest.raises(transient.MeasureError):
        transient.undershoot(data["time"], data["v(vout)"], 0.5e-6, 20e-6, 1e-6)


# SWING COUNT

@pytest.mark.parametrize("case", ["ringing_four", "ringing_four_swapped", "late_swing"])
def test_swing_count_known(case, tmp_path):
    assert figures(case, tmp_path, ringing_record)["swing_count"] == CASES[case]["swing_count"]


@pytest.mark.parametrize("case", ["two_then_five", "five_then_two"])
def test_swing_count_worse_edge(case, tmp_path):
    assert figures(case, tmp_path, ringing_record)["swing_count"] == CASES[case]["swing_count"]


def test_swing_count_threshold():
    time = np.linspace(0, 1e-6, 1001)
    wiggle = 1.2 + 0.0045 * np.sin(2 * np.pi * 20e6 * time)  # 9 mV peak to peak
    assert transient.swing_count(time, wiggle, 0.0, 1e-6, 0.010) == 0
    # 40 extremes: the first starts the count, and the last is cut off by the window's end.
    assert transient.swing_count(time, wiggle, 0.0, 1e-6, 0.008) == 38


def test_swing_count_printed(tmp_path, capsys):
    path = write_raw(tmp_path / "step.raw", ringing_record(CASES["ringing_four"]))
    assert step.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert printed["swing_count"] == "4"


# LINE TRANSIENT

def test_ramp_start_and_end():
    data = line_record(CASES["line_ringing_in_ramp"])
    found = transient.ramps(data["time"], data["v(vin)"])
    assert [direction for *_, direction in found] == [1, -1]
    # 1 % of the 0.3 V span is reached 100 ns into each 10 us ramp.
    assert found[0][0] == pytest.approx(10.1e-6, abs=2e-9)
    assert found[0][1] == pytest.approx(20e-6, abs=1e-9)
    assert found[1][0] == pytest.approx(40.1e-6, abs=2e-9)
    assert found[1][1] == pytest.approx(50e-6, abs=1e-9)


def test_line_swings_through_the_ramp(tmp_path, capsys):
    case = CASES["line_ringing_in_ramp"]
    path = write_raw(tmp_path / "line.raw", line_record(case))
    status, printed = line_command(path, capsys)
    assert status == 0
    assert int(printed["swing_count"]) == case["swing_count"]
    assert float(printed["deviation_mv"]) == pytest.approx(case["deviation_mv"], abs=0.5)
    # Counted from the start of the ramp alone, the window closes before any of them.
    vectors = rawfile.read(path)
    assert step.figures(vectors, "v(vout)", "v(vin)", 1e-6, 1.2, 0.036)["swing_count"] == case["swing_count_from_start"]


@pytest.mark.parametrize("case", ["line_rising_worse", "line_falling_worse"])
def test_line_worse_edge(case, tmp_path, capsys):
    path = write_raw(tmp_path / "line.raw", line_record(CASES[case]))
    status, printed = line_command(path, capsys)
    assert status == 0
    assert float(printed["deviation_mv"]) == pytest.approx(CASES[case]["deviation_mv"], abs=0.5)
    assert int(printed["swing_count"]) == CASES[case]["swing_count"]


def test_line_without_supply_fails(tmp_path, capsys):
    data = line_record(CASES["line_ringing_in_ramp"])
    del data["v(vin)"]
    path = write_raw(tmp_path / "line.raw", data)
    assert line_command(path, capsys)[0] == 1


def test_line_one_way_supply_fails(tmp_path, capsys):
    data = line_record(CASES["line_ringing_in_ramp"])
    data["v(vin)"] = np.where(data["time"] < 20e-6, data["v(vin)"], 1.8)
    path = write_raw(tmp_path / "line.raw", data)
    assert line_command(path, capsys)[0] == 1


def test_line_flat_supply_fails(tmp_path, capsys):
    data = line_record(CASES["line_ringing_in_ramp"])
    data["v(vin)"] = np.full_like(data["time"], 1.5)
    path = write_raw(tmp_path / "line.raw", data)
    assert line_command(path, capsys)[0] == 1


def test_line_garbled_raw_fails(tmp_path, capsys):
    whole = write_raw(tmp_path / "whole.raw", line_record(CASES["line_ringing_in_ramp"])).read_bytes()
    path = tmp_path / "line.raw"
    path.write_bytes(whole[: whole.index(b"Binary:") + 7] + b"\x00" * 100)
    assert line_command(path, capsys)[0] == 1


# LOAD PATTERNS

def pattern_figures(case, tmp_path):
    path = write_raw(tmp_path / "edges.raw", record(CASES[case]))
    return step.pattern_figures(rawfile.read(path), "v(vout)", "v(profile)", 1e-6, 2e-6)


def test_pattern_from_level_before_first_edge(tmp_path):
    result = pattern_figures("pattern_drop", tmp_path)
    assert result["undershoot_mv"] == pytest.approx(CASES["pattern_drop"]["undershoot_mv"], abs=1.0)
    assert result["overshoot_mv"] == pytest.approx(CASES["pattern_drop"]["overshoot_mv"], abs=1.0)


def test_pattern_swapped_polarity(tmp_path):
    result = pattern_figures("pattern_burst", tmp_path)
    assert result["undershoot_mv"] == pytest.approx(CASES["pattern_burst"]["undershoot_mv"], abs=1.0)
    assert result["overshoot_mv"] == pytest.approx(CASES["pattern_burst"]["overshoot_mv"], abs=1.0)


@pytest.mark.parametrize("case", ["patterns_worse_first", "patterns_worse_second"])
def test_pattern_worse_of_two_and_lone_edge_left_out(case, tmp_path):
    assert pattern_figures(case, tmp_path)["undershoot_mv"] == pytest.approx(CASES[case]["undershoot_mv"], abs=1.0)


def test_pattern_edges_grouped():
    data = record(CASES["patterns_worse_first"])
    groups = transient.patterns(transient.ramps(data["time"], data["v(profile)"]), 2e-6)
    assert [len(group) for group in groups] == [2, 2, 1]


def test_pattern_without_close_edges_fails(tmp_path, capsys):
    path = write_raw(tmp_path / "edges.raw", record(CASES["known_dip"]))
    with pytest.raises(transient.MeasureError):
        step.pattern_figures(rawfile.read(path), "v(vout)", "v(profile)", 1e-6, 2e-6)
    assert step.main([str(path), "--pattern-gap", "2e-6"]) == 1


def test_pattern_truncated_raw_fails(tmp_path):
    whole = write_raw(tmp_path / "whole.raw", record(CASES["pattern_drop"])).read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(whole[: len(whole) - 800])
    assert step.main([str(path), "--pattern-gap", "2e-6"]) == 1


def test_pattern_printed(tmp_path, capsys):
    path = write_raw(tmp_path / "edges.raw", record(CASES["pattern_drop"]))
    assert step.main([str(path), "--pattern-gap", "2e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert set(printed) == {"undershoot_mv", "overshoot_mv"}
    assert float(printed["undershoot_mv"]) == pytest.approx(150.0, abs=1.0)


# RAW FILES

def test_empty_raw_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_truncated_raw_fails(tmp_path):
    whole = write_raw(tmp_path / "whole.raw", record(CASES["known_dip"])).read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(whole[: len(whole) - 800])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
    assert step.main([str(path)]) == 1


def test_header_only_raw_fails(tmp_path):
    whole = write_raw(tmp_path / "whole.raw", record(CASES["known_dip"])).read_bytes()
    path = tmp_path / "head.raw"
    path.write_bytes(whole[: whole.index(b"Binary:")])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text("Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
                    "Variables:\n\t0\ttime\ttime\n\t1\tv(vout)\tvoltage\nValues:\n0\t0\n\t1.2\n1\t1e-6\n\tgarbage\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
    assert step.main([str(path)]) == 1


def test_missing_raw_fails(tmp_path):
    assert step.main([str(tmp_path / "absent.raw")]) == 1


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_record(tmp_path):
    deck = Path(__file__).parent / "cases" / "ngspice_dip.sp"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    result = step.figures(rawfile.read(tmp_path / "dip.raw"), "v(vout)", "v(profile)", 1e-6, 1.2, 0.036)
    assert result["undershoot_mv"] == pytest.approx(150.0, abs=0.5)
    assert result["overshoot_mv"] == pytest.approx(90.0, abs=0.5)
    assert math.isfinite(result["settle_us"])


# SETTLE COMMAND

def test_settle_command(tmp_path, capsys):
    case = CASES["exponential_recovery"]
    time = np.linspace(0, 30e-6, 30001)
    value = np.where(time < case["edge"], case["level"], case["level"] - case["drop"] * np.exp(-(time - case["edge"]) / case["tau"]))
    value = value + np.where(time < case["edge"], 0.3, 0)  # a peak of 1.5 V before the edge
    path = write_raw(tmp_path / "start.raw", {"time": time, "v(vout)": value})
    assert settle.main([str(path), "v(vout)", "--target", "1.2", "--band", "0.036", "--peak-name", "vout_peak_v"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["settle_us"]) == pytest.approx(case["edge"] * 1e6 + case["settle_us"], rel=0.01)
    assert float(printed["vout_peak_v"]) == pytest.approx(1.5, abs=1e-6)


def test_settle_command_never_settled(tmp_path, capsys):
    time = np.linspace(0, 10e-6, 1001)
    path = write_raw(tmp_path / "flat.raw", {"time": time, "v(vout)": np.full_like(time, 1.0)})
    assert settle.main([str(path), "v(vout)", "--target", "1.2", "--band", "0.036"]) == 0
    assert capsys.readouterr().out.strip() == "settle_us = 10"


def test_settle_command_missing_node(tmp_path):
    time = np.linspace(0, 10e-6, 1001)
    path = write_raw(tmp_path / "flat.raw", {"time": time, "v(vout)": np.full_like(time, 1.0)})
    assert settle.main([str(path), "v(other)", "--band", "0.036"]) == 1
