# ----------------------------------------------------------------------------
# test_string_floorplan.py : tests of the string array's places
# ----------------------------------------------------------------------------

import re

import pytest

from lieda import string_floorplan as fp
from lieda.decode import tap_column, tap_row
from lieda.string_netlist import STRING_NETLIST, NetlistError, read_string_netlist


def edited_netlist(tmp_path, edit):
    path = tmp_path / "lieda_string.spice"
    path.write_text(edit(STRING_NETLIST.read_text()))
    return read_string_netlist(path)


def test_taps_follow_the_decode_map():
    for tap in range(64):
        row, junction = fp.tap_place(tap)
        assert row == tap_row(tap)
        # junction c is the left end of column c, and odd rows enter from the right
        assert junction == (tap_column(tap) if row % 2 == 0 else tap_column(tap) + 1)
    assert fp.tap_place(64) == (7, 0)
    with pytest.raises(ValueError):
        fp.tap_place(65)


def test_turn_resistors_sit_between_their_rows():
    assert fp.band_of(8) == (0, 8)
    assert fp.band_of(16) == (1, 0)
    assert fp.band_of(0) == (0, 0)
    assert fp.band_of(64) == (7, 0)
    assert fp.band_of(9) == (1, 7)


def test_lines_fill_one_pitch_and_stay_near_their_taps():
    plan = fp.Floorplan(read_string_netlist())
    slots = [fp.line_slot(tap) for tap in range(65)]
    assert sorted(slots) == list(range(65))
    for tap, slot in enumerate(slots):
        _, junction = fp.band_of(tap)
        assert abs(plan.line_x(slot) - plan.junction_x(junction)) < plan.pitch_x / 2


def test_sizes_and_places_come_from_the_schematic():
    plan = fp.Floorplan(read_string_netlist())
    assert (plan.seg_w, plan.seg_l) == (5.73, 4.0)
    assert plan.pitch_x == pytest.approx(4.0 + 2 * 2.08 + 0.52)
    assert plan.band_h == pytest.approx(max(l for _, l in plan.comp.values()) + 4.16)
    assert all(len(segments) == 6 for segments in plan.units.values())


def test_a_unit_losing_a_segment_reaches_the_layout(tmp_path):
    net = edited_netlist(tmp_path, lambda text: re.sub(r"^XU17C .*\n", "", text, flags=re.M))
    plan = fp.Floorplan(net)
    assert len(plan.units[17]) == 5
    assert plan.row_h == fp.Floorplan(read_string_netlist()).row_h


def top_tap_length(text, length):
    return re.sub(r"^(XRC64 .* l=)[0-9.]+", rf"\g<1>{length}", text, flags=re.M)


def test_a_longer_tap_resistor_grows_the_band(tmp_path):
    base = fp.Floorplan(read_string_netlist())
    longest = max(length for _, length in base.comp.values())
    net = edited_netlist(tmp_path, lambda text: top_tap_length(text, "30.00"))
    assert fp.Floorplan(net).band_h == pytest.approx(base.band_h + 30.00 - longest)


def test_dummies_must_match_the_drawing(tmp_path):
    with pytest.raises(NetlistError, match="XD3LF"):
        fp.Floorplan(edited_netlist(tmp_path, lambda t: re.sub(r"^XD3LF .*\n", "", t, flags=re.M)))
    with pytest.raises(NetlistError, match="shorted"):
        fp.Floorplan(edited_netlist(tmp_path, lambda t: re.sub(r"^XD3B4 +VSS", "XD3B4 S4", t, flags=re.M)))
    with pytest.raises(NetlistError, match="XD5T9"):
        fp.Floorplan(edited_netlist(tmp_path, lambda t: re.sub(r"^XD5T9 .*\n", "", t, flags=re.M)))


def test_unequal_segments_are_refused(tmp_path):
    net = edited_netlist(tmp_path, lambda t: re.sub(r"^(XU9A .* l=)4\.00", r"\g<1>4.10", t, flags=re.M))
    with pytest.raises(NetlistError, match="differ in size"):
        fp.Floorplan(net)


def test_every_unit_row_has_dummy_rows_on_the_segment_pitch():
    plan = fp.Floorplan(read_string_netlist())
    for row in range(fp.ROWS):
        assert plan.dummy_row_y(row, "B") == pytest.approx(plan.slot_y(row, -1))
        assert plan.dummy_row_y(row, "T") == pytest.approx(plan.slot_y(row, len(fp.DUMMY_SLOTS)))
        assert plan.band_y(row) > plan.dummy_row_y(row, "T") + plan.seg_w / 2
    assert plan.dummy_row_y(0, "B") == pytest.approx(plan.seg_w / 2)
    assert plan.top_dummy_y > plan.stub_y(fp.ROWS - 1) + fp.STUB_WIDTH_UM


def test_tap_resistor_lengths_are_drawn_as_written(tmp_path):
    net = edited_netlist(tmp_path, lambda text: top_tap_length(text, "29.915"))
    assert fp.Floorplan(net).comp[64] == (2.85, 29.915)
    net = edited_netlist(tmp_path, lambda text: top_tap_length(text, "22.243"))
    with pytest.raises(NetlistError, match="XRC64.*grid"):
        fp.Floorplan(net)
