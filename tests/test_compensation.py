# ----------------------------------------------------------------------------
# test_compensation.py : tests of the compensation sizing network code
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.linalg import expm, lu_factor

from lieda import compensation as comp
from lieda.string_netlist import NetlistError

UNIT_OHM = 100.0
SWITCH_COLUMN_OHM = 10.0
SWITCH_ROW_OHM = 20.0
BUS_F = 1e-12


# ==== Helpers ===============================================================

def string_file(path, comp_length=3.0):
    ports = " ".join(f"TAP{k}" for k in range(comp.TAP_COUNT))
    lines = [f".subckt lieda_string REFP REFN VSS {ports}"]
    for unit in range(64):
        lines.append(f"XU{unit} {comp.string_node(unit)} {comp.string_node(unit + 1)} VSS "
                     "sky130_fd_pr__res_high_po w=1 l=1")
    lines.append(comp.BEGIN_MARK)
    for tap in range(comp.TAP_COUNT):
        lines.append(f"XRC{tap} {comp.string_node(tap)} TAP{tap} VSS "
                     f"sky130_fd_pr__res_high_po w={comp.COMP_WIDTH_UM} l={comp_length}")
    lines += [comp.END_MARK, ".ends lieda_string"]
    path.write_text("\n".join(lines) + "\n")
    return path


def toy_network(tmp_path):
    """64 units of 100 ohm, 100 ohm/um compensation, flat switches, no string capacitance."""
    netlist = comp.read_string_netlist(string_file(tmp_path / "string.spice"))
    resistors = comp.ResistorModel({1.0: ((0.0, UNIT_OHM), (0.0, 0.0)),
                                    round(comp.COMP_WIDTH_UM, 4): ((0.0, 100.0), (0.0, 0.0))})
    volts = np.array(comp.SWEEP_MV) * 1e-3
    flat = np.ones_like(volts)
    curves = {"rcol_even": SWITCH_COLUMN_OHM * flat, "rcol_odd": SWITCH_COLUMN_OHM * flat,
              "rtop_tap": SWITCH_COLUMN_OHM * flat}
    for name in ("ron_even", "ron_odd", "ron_top"):
        curves[name] = (SWITCH_COLUMN_OHM + SWITCH_ROW_OHM) * flat
    tapsel = comp.Tapsel(volts, curves, BUS_F, 0.0, 0.0, 0.0, 0.0)
    return comp.Network(netlist, resistors, tapsel)


def transfer_ohm(a, b):
    """Transfer resistance of string taps a <= b between two 10 ohm sources."""
    total = 2 * comp.REF_SOURCE_OHM + 64 * UNIT_OHM
    return (comp.REF_SOURCE_OHM + a * UNIT_OHM) * (comp.REF_SOURCE_OHM + (64 - b) * UNIT_OHM) / total


# ==== Known answers =========================================================

def test_single_rc_delay_is_rc():
    r, c, v = 1e3, 2e-12, 0.4
    final, area = comp.settle_linear(lu_factor(np.array([[1 / r]])), np.array([[c]]),
                                     np.array([v / r]), np.array([0.0]))
    assert final[0] == pytest.approx(v)
    assert area[0] / v == pytest.approx(r * c, rel=1e-12)

    _, falling = comp.settle_linear(lu_factor(np.array([[1 / r]])), np.array([[c]]),
                                    np.array([0.0]), np.array([v]))
    assert falling[0] == pytest.approx(-r * c * v, rel=1e-12)


def test_ladder_matches_elmore_and_time_domain():
    r1, r2, c1, c2 = 1e3, 2e3, 1e-12, 3e-12
    g = np.array([[1 / r1 + 1 / r2, -1 / r2], [-1 / r2, 1 / r2]])
    c = np.diag([c1, c2])
    _, area = comp.settle_linear(lu_factor(g), c, np.array([1 / r1, 0.0]), np.zeros(2))
    assert area[1] == pytest.approx(r1 * (c1 + c2) + r2 * c2, rel=1e-12)
    assert area[1] == pytest.approx(10e-9, rel=1e-12)

    step = 1e-11
    decay = expm(-np.linalg.solve(c, g) * step)
    error, integral = np.ones(2), 0.0
    for _ in range(20000):
        following = decay @ error
        integral += 0.5 * (error[1] + following[1]) * step
        error = following
    assert integral == pytest.approx(area[1], rel=1e-3)


def test_common_step_delay_counts_both_buses(tmp_path):
    network = toy_network(tmp_path)
    bus = BUS_F + comp.AMP_INPUT_F
    comp_ohm = 300.0
    for tap, other in ((20, 21), (41, 42), (64, 63)):
        low, high = sorted((tap, other))
        own = transfer_ohm(tap, tap) + comp_ohm + SWITCH_COLUMN_OHM + SWITCH_ROW_OHM
        expected = (own + transfer_ohm(low, high)) * bus
        assert network.step_delay(tap, network.lengths) == pytest.approx(expected, rel=1e-9)


def test_taps_on_buses_follow_decode(tmp_path):
    network = toy_network(tmp_path)
    for k in range(64):
        taps = network.taps_on_buses(k)
        assert sorted(taps.values()) == [k, k + 1]
        assert taps["tapsel.BUSE"] % 2 == 0
    assert network.taps_on_buses(63) == {"tapsel.BUSE": 64, "tapsel.BUSO": 63}


def test_sine_codes():
    codes = comp.sine_codes()
    assert len(codes) == 128
    assert codes[0] == 512 and codes.max() <= 1023 and codes.min() >= 0
    assert codes[1] == round(511.5 + 511.5 * np.sin(2 * np.pi * 7 / 128))


# ==== Garbled input =========================================================

def test_missing_markers_raise(tmp_path):
    path = string_file(tmp_path / "string.spice")
    path.write_text(path.read_text().replace(comp.END_MARK + "\n", ""))
    with pytest.raises(NetlistError, match="markers"):
        comp.read_string_netlist(path)


def test_garbled_value_raises(tmp_path):
    path = string_file(tmp_path / "string.spice")
    path.write_text(path.read_text().replace("XU5 S5 S6 VSS sky130_fd_pr__res_high_po w=1 l=1",
                                             "XU5 S5 S6 VSS sky130_fd_pr__res_high_po w=1 l=one"))
    with pytest.raises(NetlistError, match="cannot read value"):
        comp.read_string_netlist(path)


def test_write_touches_only_generated_lines(tmp_path):
    path = string_file(tmp_path / "string.spice")
    before = path.read_text().splitlines()
    lengths = np.linspace(2.0, 8.0, comp.TAP_COUNT)
    comp.write_compensation(lengths, 100.0 * lengths, path)
    after = path.read_text().splitlines()
    begin = before.index(comp.BEGIN_MARK)
    assert after[:begin] == before[:begin]
    assert after[-1] == before[-1]
    netlist = comp.read_string_netlist(path)
    assert [netlist.compensation[t].length for t in range(comp.TAP_COUNT)] == \
        pytest.approx(np.round(lengths, 2))
