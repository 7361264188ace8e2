# ----------------------------------------------------------------------------
# lieda_string.py : drawn string array with its compensation band
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lieda.string_netlist import (STRING_NETLIST, TAP_COUNT, NetlistError,  # noqa: E402
                                  read_string_netlist, unit_segments)

# ==== Kit layers ============================================================

LAYERS = {
    "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "npc": (95, 20), "rpm": (86, 20), "psdm": (94, 20),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}

# Every coordinate is snapped to the manufacturing grid, which is also the
# grid of every drawn resistor length.
GRID_UM = 0.005

# ==== Array pitches (um) ====================================================

HEAD_UM = 2.08          # contacted poly beyond the body at each end
END_GAP_UM = 0.52       # head to head between neighbouring columns
SIDE_GAP_UM = 0.50      # poly to poly between stacked resistors
ROWS = 8
COLUMNS = 8

# Turn and reference plates reach this far beyond the outer junctions.
PLATE_REACH_UM = 6.0
RING_GAP_UM = 1.0
RING_WIDTH_UM = 0.6
LINE_WIDTH_UM = 0.4
STUB_WIDTH_UM = 0.5
PORT_REACH_UM = 4.0


def snap(value):
    return round(value / GRID_UM) * GRID_UM


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lieda_string")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.index[layer]).insert(box)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer + ".label"]).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, layer, x0, y0, x1, y1, size, pitch):
        """An array of square cuts centred in a box."""
        nx = int((x1 - x0 - size) / pitch + 1e-6) + 1
        ny = int((y1 - y0 - size) / pitch + 1e-6) + 1
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {layer} in {x0, y0, x1, y1}")
        cx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
        cy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                x, y = cx + i * pitch, cy + j * pitch
                self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x0, y0, x1, y1):
        """Via arrays from met1 to met3 over one box."""
        self.cuts("via1", x0, y0, x1, y1, 0.15, 0.50)
        self.cuts("via2", x0, y0, x1, y1, 0.20, 0.60)

    def save(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# ==== res_high_po device ====================================================
# The layers and contact pattern follow the kit's own res_high_po generator:
# 0.19 x 2.0 um licon slots on a 0.71 um pitch, an mcon array on 0.36 um.
# rpm, psdm and npc are drawn once over the whole array by the caller.

def head_offsets(width, pitch, margin):
    count = int((width - 2 * margin + pitch) / pitch + 1e-6)
    return [(i - (count - 1) / 2) * pitch for i in range(count)]


def resistor(draw, centre, along, length, width, horizontal, dummy=False):
    """One segment, body centred at (centre, along) in its own frame; returns its head boxes."""
    heads = []
    half = length / 2

    def place(u0, u1, v0, v1, layer):
        # u runs with the current, v across it
        if horizontal:
            draw.box(layer, centre + u0, along + v0, centre + u1, along + v1)
        else:
            draw.box(layer, along + v0, centre + u0, along + v1, centre + u1)

    w2 = width / 2
    place(-half - HEAD_UM, half + HEAD_UM, -w2, w2, "poly")
    place(-half, half, -w2, w2, "polyres")
    for sign in (-1, 1):
        inner, outer = sign * half, sign * (half + HEAD_UM)
        lo, hi = min(inner, outer), max(inner, outer)
        edge = inner + sign * 2.0
        for v in head_offsets(width, 0.71, 0.26):
            place(min(inner, edge), max(inner, edge), v - 0.095, v + 0.095, "licon")
        if dummy:
            continue
        place(min(inner - sign * 0.08, outer), max(inner - sign * 0.08, outer), -w2, w2, "li1")
        for step in range(6):
            u = inner + sign * (0.095 + step * 0.36)
            for v in head_offsets(width, 0.36, 0.08):
                place(u - 0.085, u + 0.085, v - 0.085, v + 0.085, "mcon")
        m0, m1 = inner - sign * 0.025, inner + sign * 2.02
        place(min(m0, m1), max(m0, m1), -w2 + 0.02, w2 - 0.02, "met1")
        heads.append((lo, hi))
    if dummy:
        place(-half - HEAD_UM, half + HEAD_UM, -w2, w2, "li1")
    return heads


# ==== Floorplan ==============================================================

def tap_place(tap):
    """(row, junction) of a tap: junction c lies at the left end of column c."""
    if tap == TAP_COUNT - 1:
        return ROWS - 1, 0
    row, step = divmod(tap, COLUMNS)
    return row, step if row % 2 == 0 else COLUMNS - step


def band_of(tap):
    """The band that holds a tap's compensation resistor, right above the lower row of its junction."""
    row, junction = tap_place(tap)
    if tap % COLUMNS == 0 and 0 < tap < TAP_COUNT - 1:
        return row - 1, junction
    return row, junction


def line_slot(tap):
    """Index of a tap line at the array's lower edge, all on one pitch."""
    band, junction = band_of(tap)
    if junction == 0:
        return [0, 1, 3, 5, 7].index(band)
    if junction == COLUMNS:
        return 61 + [6, 4, 2, 0].index(band)
    return 8 * junction - 3 + band


class StringLayout:
    def __init__(self, net):
        self.net = net
        self.units = unit_segments(net)
        sizes = {(round(r.width, 3), round(r.length, 3)) for s in self.units.values() for r in s}
        if len(sizes) != 1:
            raise NetlistError(f"string segments differ in size: {sorted(sizes)}")
        self.seg_w, self.seg_l = (snap(v) for v in sizes.pop())
        self.slots = max(len(s) for s in self.units.values())
        self.comp = {tap: (snap(r.width), snap(r.length)) for tap, r in net.compensation.items()}
        if sorted(self.comp) != list(range(TAP_COUNT)):
            raise NetlistError("compensation resistors do not cover every tap")
        self.dummies = {r.name: r for r in net.resistors if r.name.startswith("XD")}
        self.check_dummies()

        self.pitch_x = snap(self.seg_l + 2 * HEAD_UM + END_GAP_UM)
        self.pitch_y = snap(self.seg_w + SIDE_GAP_UM)
        self.row_h = snap(self.slots * self.seg_w + (self.slots - 1) * SIDE_GAP_UM)
        tallest = max([l for _, l in self.comp.values()]
                      + [r.length for n, r in self.dummies.items() if n.startswith("XDC")])
        self.band_h = snap(tallest + 2 * HEAD_UM)
        self.row_y = []
        y = self.pitch_y
        for _ in range(ROWS):
            self.row_y.append(y)
            y = snap(y + self.row_h + SIDE_GAP_UM + self.band_h + SIDE_GAP_UM + STUB_WIDTH_UM + SIDE_GAP_UM)
        self.top_dummy_y = y

    def check_dummies(self):
        expected = set()
        for row in range(ROWS):
            expected |= {f"XD{row}{side}{chr(65 + s)}" for side in "LR" for s in range(6)}
        expected |= {f"XD{edge}{col}" for edge in "BT" for col in range(COLUMNS + 2)}
        for band in range(ROWS):
            expected |= {f"XDC{band}{p}" for p in ("LR" if band == 0 else "LMR")}
        found = set(self.dummies)
        if found != expected:
            raise NetlistError(f"schematic dummies differ from the drawn ones: missing "
                               f"{sorted(expected - found)[:4]}, extra {sorted(found - expected)[:4]}")
        for name, res in self.dummies.items():
            if (res.a, res.b) != ("VSS", "VSS"):
                raise NetlistError(f"{name} is not shorted to VSS")

    # ---- positions ---------------------------------------------------------

    def junction_x(self, junction):
        return snap(junction * self.pitch_x)

    def column_centre(self, column):
        return snap(self.junction_x(column) + self.pitch_x / 2)

    def slot_y(self, row, slot):
        return snap(self.row_y[row] + self.seg_w / 2 + slot * self.pitch_y)

    def band_y(self, band):
        return snap(self.row_y[band] + self.row_h + SIDE_GAP_UM)

    def stub_y(self, band):
        return snap(self.band_y(band) + self.band_h + SIDE_GAP_UM)

    def line_x(self, slot):
        return snap(-0.545 + slot * self.pitch_x / 8)

    def unit_place(self, unit):
        row, step = divmod(unit, COLUMNS)
        return row, step if row % 2 == 0 else COLUMNS - 1 - step

    # ---- drawing ------------------------------------------------------------

    def draw(self, draw):
        self.draw_units(draw)
        self.draw_dummies(draw)
        self.draw_band(draw)
        self.draw_plates(draw)
        self.draw_lines(draw)
        self.draw_ring_and_implants(draw)

    def draw_units(self, draw):
        for unit, segments in self.units.items():
            row, column = self.unit_place(unit)
            for slot in range(len(segments)):
                resistor(draw, self.column_centre(column), self.slot_y(row, slot),
                         self.seg_l, self.seg_w, horizontal=True)

        # in-row junctions: one met1 collector over both facing head columns
        reach = HEAD_UM + END_GAP_UM / 2 + 0.025
        for row in range(ROWS):
            y0, y1 = self.row_y[row] + 0.02, self.row_y[row] + self.row_h - 0.02
            for junction in range(COLUMNS + 1):
                x = self.junction_x(junction)
                left = x - reach if junction > 0 else x + END_GAP_UM / 2 - 0.025
                right = x + reach if junction < COLUMNS else x - END_GAP_UM / 2 + 0.025
                draw.box("met1", left, y0, right, y1)

        # each compensation resistor's string end joins the collector below it
        for tap in range(TAP_COUNT):
            band, junction = band_of(tap)
            x = self.junction_x(junction)
            width = self.comp[tap][0]
            draw.box("met1", x - width / 2 + 0.02, self.row_y[band] + self.row_h - 0.5,
                     x + width / 2 - 0.02, self.band_y(band) + 2.02)

    def draw_dummies(self, draw):
        ring_left, ring_right = self.ring_box()[0], self.ring_box()[2]
        for row in range(ROWS):
            for column in (-1, COLUMNS):
                for slot in range(6 if self.slots >= 6 else self.slots):
                    resistor(draw, self.column_centre(column), self.slot_y(row, slot),
                             self.seg_l, self.seg_w, horizontal=True, dummy=True)
            y0, y1 = self.row_y[row], self.row_y[row] + self.row_h
            draw.box("li1", ring_left, y0, self.junction_x(0) - END_GAP_UM / 2, y1)
            draw.box("li1", self.junction_x(COLUMNS) + END_GAP_UM / 2, y0, ring_right, y1)
        for y in (self.seg_w / 2, self.top_dummy_y + self.seg_w / 2):
            for column in range(-1, COLUMNS + 1):
                resistor(draw, self.column_centre(column), y, self.seg_l, self.seg_w,
                         horizontal=True, dummy=True)
            draw.box("li1", ring_left, y - self.seg_w / 2, ring_right, y + self.seg_w / 2)

    def band_dummies(self, band):
        """(junction, name) of each dummy in a band."""
        places = [(-1, f"XDC{band}L"), (COLUMNS + 1, f"XDC{band}R")]
        if band > 0:
            places.append((COLUMNS if band % 2 else 0, f"XDC{band}M"))
        return places

    def draw_band(self, draw):
        for tap in range(TAP_COUNT):
            band, junction = band_of(tap)
            width, length = self.comp[tap]
            centre = self.band_y(band) + length / 2 + HEAD_UM
            resistor(draw, centre, self.junction_x(junction), length, width, horizontal=False)

        ring_left, _, ring_right, _ = self.ring_box()
        for band in range(ROWS):
            for junction, name in self.band_dummies(band):
                res = self.dummies[name]
                length, width = snap(res.length), snap(res.width)
                centre = self.band_y(band) + length / 2 + HEAD_UM
                x = self.junction_x(junction)
                resistor(draw, centre, x, length, width, horizontal=False, dummy=True)
                # li1 out to the ring over the band's outer dummy
                y = self.band_y(band) + HEAD_UM + length / 2
                if junction <= 0:
                    draw.box("li1", ring_left, y - 0.5, x, y + 0.5)
                else:
                    draw.box("li1", x, y - 0.5, ring_right, y + 0.5)

    def draw_plates(self, draw):
        """Turns of the serpentine and the two reference ends, on met1 to met3."""
        x_left = self.junction_x(-1) - PLATE_REACH_UM
        x_right = self.junction_x(COLUMNS + 1) + PLATE_REACH_UM
        for lower in range(ROWS - 1):
            upper = lower + 1
            y0, y1 = self.row_y[lower], self.row_y[upper] + self.row_h
            gap0, gap1 = self.row_y[lower] + self.row_h - 0.02, self.row_y[upper] + 0.02
            if lower % 2 == 0:
                j = self.junction_x(COLUMNS)
                rows_box, band_box, metal = (j - 2.365, x_right), (j + 1.75, x_right), (j + 0.3, x_right)
            else:
                j = self.junction_x(0)
                rows_box, band_box, metal = (x_left, j + 2.365), (x_left, j - 1.75), (x_left, j - 1.1)
            for row in (lower, upper):
                draw.box("met1", rows_box[0], self.row_y[row] + 0.02, rows_box[1],
                         self.row_y[row] + self.row_h - 0.02)
            draw.box("met1", band_box[0], gap0, band_box[1], gap1)
            draw.box("met2", metal[0], y0, metal[1], y1)
            draw.box("met3", metal[0], y0, metal[1], y1)
            inner = (max(metal[0], band_box[0]) + 0.3, min(metal[1], band_box[1]) - 0.3)
            draw.stack(inner[0], y0 + 0.3, inner[1], y1 - 0.3)

        ring = self.ring_box()
        for row, name in ((0, "REFN"), (ROWS - 1, "REFP")):
            j = self.junction_x(0)
            y0, y1 = self.row_y[row] + 0.02, self.row_y[row] + self.row_h - 0.02
            draw.box("met1", x_left, y0, j + 2.365, y1)
            outer = ring[0] - RING_WIDTH_UM - PORT_REACH_UM
            draw.box("met2", outer, y0, j - 1.1, y1)
            draw.box("met3", outer, y0, j - 1.1, y1)
            draw.stack(x_left + 0.3, y0 + 0.3, j - 1.4, y1 - 0.3)
            draw.label("met3", name, outer + 1.0, (y0 + y1) / 2)
            draw.label("met2", name, outer + 1.0, (y0 + y1) / 2)

    def draw_lines(self, draw):
        bottom = self.ring_box()[1] - RING_WIDTH_UM - PORT_REACH_UM
        used = set()
        for tap in range(TAP_COUNT):
            band, junction = band_of(tap)
            width, length = self.comp[tap]
            x = self.junction_x(junction)
            slot = line_slot(tap)
            if slot in used:
                raise ValueError(f"tap line slot {slot} taken twice")
            used.add(slot)
            xl = self.line_x(slot)
            head_top = self.band_y(band) + length + 2 * HEAD_UM - 0.06
            stub0 = self.stub_y(band)
            # riser from the tap end of the resistor, stub to its line
            draw.box("met1", x - 0.7, head_top - 1.0, x + 0.7, stub0 + STUB_WIDTH_UM)
            draw.box("met1", min(x - 0.7, xl - 0.25), stub0, max(x + 0.7, xl + 0.25), stub0 + STUB_WIDTH_UM)
            draw.box("met2", xl - LINE_WIDTH_UM / 2, bottom, xl + LINE_WIDTH_UM / 2, stub0 + STUB_WIDTH_UM)
            draw.cuts("via1", xl - 0.2, stub0, xl + 0.2, stub0 + STUB_WIDTH_UM, 0.15, 0.5)
            draw.label("met2", f"TAP{tap}", xl, bottom + 1.0)

    def ring_box(self):
        x0 = self.junction_x(-1) - PLATE_REACH_UM - RING_GAP_UM
        x1 = self.junction_x(COLUMNS + 1) + PLATE_REACH_UM + RING_GAP_UM
        y0 = -3.0
        y1 = self.top_dummy_y + self.seg_w + 3.0
        return x0, y0, x1, y1

    def draw_ring_and_implants(self, draw):
        x0, y0, x1, y1 = self.ring_box()
        w = RING_WIDTH_UM
        sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
                 (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
        for bx0, by0, bx1, by1 in sides:
            draw.box("tap", bx0, by0, bx1, by1)
            draw.box("psdm", bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
            draw.box("li1", bx0, by0, bx1, by1)
            draw.box("met1", bx0, by0, bx1, by1)
            draw.cuts("licon", bx0, by0, bx1, by1, 0.17, 0.5)
            draw.cuts("mcon", bx0, by0, bx1, by1, 0.17, 0.5)
        draw.label("met1", "VSS", x0 - w / 2, (y0 + y1) / 2)

        # one implant window over every resistor of the array
        poly = db.Region(draw.top.begin_shapes_rec(draw.index["poly"])).bbox().to_dtype(draw.layout.dbu)
        for layer, margin in (("npc", 0.1), ("psdm", 0.11), ("rpm", 0.2)):
            draw.box(layer, poly.left - margin, poly.bottom - margin, poly.right + margin, poly.top + margin)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default=str(ROOT / "build" / "layout" / "lieda_string.gds"))
    parser.add_argument("--netlist", default=str(STRING_NETLIST))
    args = parser.parse_args(argv)
    plan = StringLayout(read_string_netlist(args.netlist))
    draw = Drawing()
    plan.draw(draw)
    draw.save(args.output)
    box = draw.top.dbbox()
    print(f"lieda_string: {box.width():.1f} x {box.height():.1f} um, {len(plan.units)} units, "
          f"{sum(len(s) for s in plan.units.values())} segments, length grid {GRID_UM} um -> {args.output}")


if __name__ == "__main__":
    main()
