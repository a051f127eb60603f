import pytest

from model import blocks, spice


def test_printed_reads_the_last_value():
    assert spice.printed("rest_a = 1e-7\nrest_a = 2e-7\n", "rest_a") == 2e-7


def test_printed_rejects_an_empty_value():
    with pytest.raises(spice.SimulationError):
        spice.printed("ready_low_v =\nnbias_low_v = 0.68\n", "ready_low_v")


def test_nodeset_renames_the_copy():
    lines = blocks.nodeset({"nbias_high": 0.68, "xcore_high.xota_tail": 0.31, "xbias_high.start": 1.1}, "under_fast")
    text = " ".join(lines)
    assert "v(nbias_under_fast)=0.680000" in text
    assert "v(xcore_under_fast.xota_tail)=0.310000" in text
    assert "v(xbias_under_fast.start)=1.100000" in text
    assert "_high" not in text


def test_power_up_ends_before_the_schedule():
    for ramp, length, _ in blocks.POWER_UPS:
        lines = blocks.powered_copy("low", 1.5, 0, [(0, 1.0), (5e-6, 0.9)], [(0, 1.3)], 1.2, ramp, length)
        gate = next(line for line in lines if line.startswith("vgatehold"))
        assert f"{4 * ramp:.4e} 1.300000" in gate
        assert 4 * ramp < length - 2e-6
        assert not any(line.startswith(".nodeset") for line in lines)


def test_regulator_decks_start_from_the_testbench_values():
    lines = blocks.starting_values(1)
    assert ".param range_at_start=1 supply_at_start={vdd}" in lines
    assert f".include {spice.ROOT / 'bench' / 'start.spice'}" in lines
    assert (spice.ROOT / "bench" / "start.spice").is_file()


def test_a_point_from_the_transient_fallback_fails():
    assert blocks.FALLBACK == "optran 1 1 1 1n 10n 0"
    assert spice.FAILURE.search("Note: Starting dynamic gmin stepping\nNote: Transient op started\n")
    assert not spice.FAILURE.search("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
