# ----------------------------------------------------------------------------
# test_string_dc.py : tests of the string_dc bench's INL measure
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from lieda.ngspice import Simulation, SimulationError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "string_dc.sp"
INCLUDE = ".include $ROOT/spice/lieda_string.spice"
UNIT_OHM = 100.0


def ideal_string(doubled):
    """64 ideal units of 100 ohm with one unit at twice that, taps straight off the string."""
    ports = " ".join(f"TAP{k}" for k in range(65))
    nodes = ["REFN"] + [f"S{k}" for k in range(1, 64)] + ["REFP"]
    lines = [f".subckt lieda_string REFP REFN VSS {ports}"]
    for unit in range(64):
        ohms = 2 * UNIT_OHM if unit == doubled else UNIT_OHM
        lines.append(f"RU{unit} {nodes[unit]} {nodes[unit + 1]} {ohms}")
    for tap in range(65):
        lines.append(f"RT{tap} {nodes[tap]} TAP{tap} 1")
    lines.append(".ends lieda_string")
    return "\n".join(lines)


def bench_with(string, tmp_path, name):
    deck = BENCH.read_text()
    assert INCLUDE in deck
    deck = deck.replace(INCLUDE, string).replace("{refp}", "0.75").replace("{refn}", "0.25")
    return Simulation(deck, tmp_path / name, name).figures(["inl_lsb"])["inl_lsb"]


def expected_inl(doubled):
    """Worst endpoint-fit INL: taps up to the long unit read -16 k/65 LSB, the rest (1024 - 16 k)/65."""
    below = 16 * doubled / 65
    above = (1024 - 16 * (doubled + 1)) / 65
    return max(below, above)


def test_uniform_string_reads_zero(tmp_path):
    assert bench_with(ideal_string(None), tmp_path, "uniform") == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("doubled", [20, 40])
def test_long_unit_gives_its_known_inl(tmp_path, doubled):
    # unit 20 puts the worst tap above the long unit, unit 40 below it
    inl = bench_with(ideal_string(doubled), tmp_path, f"unit{doubled}")
    assert inl == pytest.approx(expected_inl(doubled), rel=1e-4)


def test_missing_string_fails(tmp_path):
    with pytest.raises(SimulationError):
        bench_with("* no string here", tmp_path, "missing")
