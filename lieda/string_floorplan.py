# ----------------------------------------------------------------------------
# string_floorplan.py : places of the string array's resistors and lines
# ----------------------------------------------------------------------------

import re

from .string_netlist import TAP_COUNT, NetlistError, unit_segments

# Every coordinate is snapped to the manufacturing grid, which is also the
# grid of every drawn resistor length.
GRID_UM = 0.005

HEAD_UM = 2.08          # contacted poly beyond the body at each end
END_GAP_UM = 0.52       # head to head between neighbouring columns
SIDE_GAP_UM = 0.50      # poly to poly between stacked resistors
STUB_WIDTH_UM = 0.50    # met1 stub from a tap resistor to its line
ROWS = 8
COLUMNS = 8
DUMMY_SLOTS = "ABCDEF"


def snap(value):
    return round(value / GRID_UM) * GRID_UM


def on_grid(value, name):
    """A schematic size as drawn, refused when it is off the grid."""
    if abs(snap(value) - value) > 1e-6:
        raise NetlistError(f"{name}: {value} um is off the {GRID_UM} um grid")
    return snap(value)


# ==== Serpentine =============================================================
# Junction c lies at the left end of column c, so a row's junctions run from
# 0 to COLUMNS. Even rows run left to right, odd rows right to left.

def tap_place(tap):
    """(row, junction) of a tap."""
    if not 0 <= tap < TAP_COUNT:
        raise ValueError(f"no tap {tap}")
    if tap == TAP_COUNT - 1:
        return ROWS - 1, 0
    row, step = divmod(tap, COLUMNS)
    return row, step if row % 2 == 0 else COLUMNS - step


def unit_place(unit):
    """(row, column) of a string unit."""
    row, step = divmod(unit, COLUMNS)
    return row, step if row % 2 == 0 else COLUMNS - 1 - step


def band_of(tap):
    """(band, junction) of a tap's resistor: the band right above the lower row of its junction."""
    row, junction = tap_place(tap)
    if tap % COLUMNS == 0 and 0 < tap < TAP_COUNT - 1:
        return row - 1, junction
    return row, junction


def line_slot(tap):
    """Place of a tap line among the 65 at the array's lower edge, on one pitch."""
    band, junction = band_of(tap)
    if junction == 0:
        return [0, 1, 3, 5, 7].index(band)
    if junction == COLUMNS:
        return TAP_COUNT - 4 + [6, 4, 2, 0].index(band)
    return 8 * junction - 3 + band


def band_dummies(band):
    """(junction, name) of the dummies of a band: both ends and the free edge place."""
    places = [(-1, f"XDC{band}L"), (COLUMNS + 1, f"XDC{band}R")]
    if band > 0:
        places.append((COLUMNS if band % 2 else 0, f"XDC{band}M"))
    return places


def dummy_names():
    names = {f"XD{row}{side}{slot}" for row in range(ROWS) for side in "LR" for slot in DUMMY_SLOTS}
    names |= {f"XD{row}{side}{column}" for row in range(ROWS) for side in "BT"
              for column in range(COLUMNS + 2)}
    names |= {f"XDT{column}" for column in range(COLUMNS + 2)}
    names |= {name for band in range(ROWS) for _, name in band_dummies(band)}
    return names


# ==== Floorplan ==============================================================

class Floorplan:
    """Sizes from the schematic and the places that follow from them, in um."""

    def __init__(self, net):
        self.units = unit_segments(net)
        sizes = {(r.width, r.length) for segments in self.units.values() for r in segments}
        if len(sizes) != 1:
            raise NetlistError(f"string segments differ in size: {sorted(sizes)}")
        self.seg_w, self.seg_l = (snap(v) for v in sizes.pop())
        self.slots = max(len(segments) for segments in self.units.values())
        if self.slots > len(DUMMY_SLOTS):
            raise NetlistError(f"a unit has {self.slots} segments, the array holds {len(DUMMY_SLOTS)}")
        self.comp = {tap: (on_grid(r.width, r.name), on_grid(r.length, r.name))
                     for tap, r in net.compensation.items()}
        if sorted(self.comp) != list(range(TAP_COUNT)):
            raise NetlistError("compensation resistors do not cover every tap")
        self.dummies = {r.name: r for r in net.resistors if re.fullmatch(r"XD\w+", r.name)}
        self._check_dummies()

        self.pitch_x = snap(self.seg_l + 2 * HEAD_UM + END_GAP_UM)
        self.pitch_y = snap(self.seg_w + SIDE_GAP_UM)
        self.row_h = snap(len(DUMMY_SLOTS) * self.pitch_y - SIDE_GAP_UM)
        tallest = max([length for _, length in self.comp.values()]
                      + [self.dummies[name].length for band in range(ROWS)
                         for _, name in band_dummies(band)])
        self.band_h = snap(tallest + 2 * HEAD_UM)
        self.row_y = []
        y = self.pitch_y
        for _ in range(ROWS):
            self.row_y.append(y)
            y = snap(y + self.row_h + 3 * SIDE_GAP_UM + self.band_h + STUB_WIDTH_UM
                     + 2 * self.pitch_y)
        self.top_dummy_y = snap(y - self.pitch_y)

    def _check_dummies(self):
        expected = dummy_names()
        found = set(self.dummies)
        if found != expected:
            raise NetlistError(f"schematic dummies differ from the drawn ones: missing "
                               f"{sorted(expected - found)[:4]}, extra {sorted(found - expected)[:4]}")
        for name, res in self.dummies.items():
            if (res.a, res.b) != ("VSS", "VSS"):
                raise NetlistError(f"dummy {name} is not shorted to VSS")
            if name.startswith("XDC"):
                continue
            if (snap(res.width), snap(res.length)) != (self.seg_w, self.seg_l):
                raise NetlistError(f"dummy {name} is not the size of a unit segment")

    def junction_x(self, junction):
        return snap(junction * self.pitch_x)

    def column_centre(self, column):
        return snap(self.junction_x(column) + self.pitch_x / 2)

    def slot_y(self, row, slot):
        return snap(self.row_y[row] + self.seg_w / 2 + slot * self.pitch_y)

    def dummy_row_y(self, row, side):
        """Centre of the dummy row below (B) or above (T) a unit row."""
        bottom = self.row_y[row] - self.pitch_y if side == "B" else self.row_y[row] + self.row_h + SIDE_GAP_UM
        return snap(bottom + self.seg_w / 2)

    def band_y(self, band):
        return snap(self.row_y[band] + self.row_h + SIDE_GAP_UM + self.pitch_y)

    def stub_y(self, band):
        return snap(self.band_y(band) + self.band_h + SIDE_GAP_UM)

    def line_x(self, slot):
        """Lines sit on an eighth of the column pitch, from just left of junction 0."""
        return snap(-0.545 + slot * self.pitch_x / 8)
