# ----------------------------------------------------------------------------
# lieda_string.py : draws the string array with klayout.db
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lieda.string_floorplan import (COLUMNS, DUMMY_SLOTS, END_GAP_UM, GRID_UM,  # noqa: E402
                                    HEAD_UM, ROWS, STUB_WIDTH_UM, Floorplan, band_dummies,
                                    band_of, line_slot, snap, unit_place)
from lieda.string_netlist import STRING_NETLIST, TAP_COUNT, read_string_netlist  # noqa: E402

LAYERS = {
    "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "npc": (95, 20), "rpm": (86, 20), "psdm": (94, 20),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}

PLATE_REACH_UM = 6.0    # turn and reference plates beyond the outer junctions
RING_GAP_UM = 1.0
RING_WIDTH_UM = 0.6
LINE_WIDTH_UM = 0.4
PORT_REACH_UM = 4.0
COLLECTOR_UM = HEAD_UM + END_GAP_UM / 2 + 0.025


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
        """Square cuts on a pitch, centred in a box."""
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


# ==== res_high_po segment ====================================================
# Layers and contacts follow the kit's own res_high_po generator: licon
# slots of 0.19 x 2.0 um on a 0.71 um pitch and an mcon array on 0.36 um.
# rpm, psdm and npc are drawn once over the whole array.

def head_offsets(width, pitch, margin):
    count = int((width - 2 * margin + pitch) / pitch + 1e-6)
    return [(i - (count - 1) / 2) * pitch for i in range(count)]


def resistor(draw, centre, across, length, width, horizontal, dummy=False):
    half, w2 = length / 2, width / 2

    def place(u0, u1, v0, v1, layer):
        # u runs with the current, v across it
        u0, u1 = sorted((u0, u1))
        if horizontal:
            draw.box(layer, centre + u0, across + v0, centre + u1, across + v1)
        else:
            draw.box(layer, across + v0, centre + u0, across + v1, centre + u1)

    place(-half - HEAD_UM, half + HEAD_UM, -w2, w2, "poly")
    place(-half, half, -w2, w2, "polyres")
    for sign in (-1, 1):
        inner = sign * half
        for v in head_offsets(width, 0.71, 0.26):
            place(inner, inner + sign * 2.0, v - 0.095, v + 0.095, "licon")
        if dummy:
            continue
        place(inner - sign * 0.08, inner + sign * HEAD_UM, -w2, w2, "li1")
        for step in range(6):
            u = inner + sign * (0.095 + step * 0.36)
            for v in head_offsets(width, 0.36, 0.08):
                place(u - 0.085, u + 0.085, v - 0.085, v + 0.085, "mcon")
        place(inner - sign * 0.025, inner + sign * 2.02, -w2 + 0.02, w2 - 0.02, "met1")

    # a dummy's heads and body are shorted on li1, which leaves met1 free above
    if dummy:
        place(-half - HEAD_UM, half + HEAD_UM, -w2, w2, "li1")


# ==== Array ==================================================================

class StringArray:
    def __init__(self, plan, draw):
        self.plan = plan
        self.draw = draw
        self.x_left = plan.junction_x(-1) - PLATE_REACH_UM
        self.x_right = plan.junction_x(COLUMNS + 1) + PLATE_REACH_UM
        self.ring = (self.x_left - RING_GAP_UM, -3.0,
                     self.x_right + RING_GAP_UM, plan.top_dummy_y + plan.seg_w + 3.0)

    def build(self):
        self.units()
        self.dummies()
        self.band()
        self.plates()
        self.lines()
        self.ring_and_implants()

    def row_span(self, row):
        return self.plan.row_y[row] + 0.02, self.plan.row_y[row] + self.plan.row_h - 0.02

    def units(self):
        plan, draw = self.plan, self.draw
        for unit, segments in plan.units.items():
            row, column = unit_place(unit)
            for slot in range(len(segments)):
                resistor(draw, plan.column_centre(column), plan.slot_y(row, slot),
                         plan.seg_l, plan.seg_w, horizontal=True)

        # junctions: one met1 collector over both facing head columns
        for row in range(ROWS):
            y0, y1 = self.row_span(row)
            for junction in range(COLUMNS + 1):
                x = plan.junction_x(junction)
                left = x - COLLECTOR_UM if junction > 0 else x + END_GAP_UM / 2 - 0.025
                right = x + COLLECTOR_UM if junction < COLUMNS else x - END_GAP_UM / 2 + 0.025
                draw.box("met1", left, y0, right, y1)

        # each tap resistor's string end joins the collector below it
        for tap in range(TAP_COUNT):
            band, junction = band_of(tap)
            x, half = plan.junction_x(junction), plan.comp[tap][0] / 2 - 0.02
            draw.box("met1", x - half, plan.row_y[band] + plan.row_h - 0.5,
                     x + half, plan.band_y(band) + 2.02)

    def dummies(self):
        plan, draw = self.plan, self.draw
        ring_left, _, ring_right, _ = self.ring
        for row in range(ROWS):
            for column in (-1, COLUMNS):
                for slot in range(len(DUMMY_SLOTS)):
                    resistor(draw, plan.column_centre(column), plan.slot_y(row, slot),
                             plan.seg_l, plan.seg_w, horizontal=True, dummy=True)
            y0, y1 = plan.row_y[row], plan.row_y[row] + plan.row_h
            draw.box("li1", ring_left, y0, plan.junction_x(0) - END_GAP_UM / 2, y1)
            draw.box("li1", plan.junction_x(COLUMNS) + END_GAP_UM / 2, y0, ring_right, y1)

        # a dummy row on each side of every unit row, and one above the top band
        rows = [plan.dummy_row_y(row, side) for row in range(ROWS) for side in "BT"]
        for y in rows + [plan.top_dummy_y + plan.seg_w / 2]:
            for column in range(-1, COLUMNS + 1):
                resistor(draw, plan.column_centre(column), y, plan.seg_l, plan.seg_w,
                         horizontal=True, dummy=True)
            draw.box("li1", ring_left, y - plan.seg_w / 2, ring_right, y + plan.seg_w / 2)

    def band(self):
        plan, draw = self.plan, self.draw
        for tap in range(TAP_COUNT):
            band, junction = band_of(tap)
            width, length = plan.comp[tap]
            resistor(draw, plan.band_y(band) + HEAD_UM + length / 2, plan.junction_x(junction),
                     length, width, horizontal=False)

        ring_left, _, ring_right, _ = self.ring
        for band in range(ROWS):
            for junction, name in band_dummies(band):
                res = plan.dummies[name]
                width, length = snap(res.width), snap(res.length)
                y, x = plan.band_y(band) + HEAD_UM + length / 2, plan.junction_x(junction)
                resistor(draw, y, x, length, width, horizontal=False, dummy=True)
                if junction <= 0:
                    draw.box("li1", ring_left, y - 0.5, x, y + 0.5)
                else:
                    draw.box("li1", x, y - 0.5, ring_right, y + 0.5)

    def plates(self):
        """The seven turns and both reference ends, on met1 to met3."""
        plan, draw = self.plan, self.draw
        for lower in range(ROWS - 1):
            upper = lower + 1
            y0, y1 = plan.row_y[lower], plan.row_y[upper] + plan.row_h
            if lower % 2 == 0:
                j = plan.junction_x(COLUMNS)
                rows, gap, metal = (j - COLLECTOR_UM, self.x_right), (j + 1.75, self.x_right), \
                    (j + 0.3, self.x_right)
            else:
                j = plan.junction_x(0)
                rows, gap, metal = (self.x_left, j + COLLECTOR_UM), (self.x_left, j - 1.75), \
                    (self.x_left, j - 1.1)
            for row in (lower, upper):
                draw.box("met1", rows[0], self.row_span(row)[0], rows[1], self.row_span(row)[1])
            draw.box("met1", gap[0], self.row_span(lower)[1], gap[1], self.row_span(upper)[0])
            draw.box("met2", metal[0], y0, metal[1], y1)
            draw.box("met3", metal[0], y0, metal[1], y1)
            draw.stack(max(metal[0], gap[0]) + 0.3, y0 + 0.3, min(metal[1], gap[1]) - 0.3, y1 - 0.3)

        j = plan.junction_x(0)
        outer = self.ring[0] - RING_WIDTH_UM - PORT_REACH_UM
        for row, name in ((0, "REFN"), (ROWS - 1, "REFP")):
            y0, y1 = self.row_span(row)
            draw.box("met1", self.x_left, y0, j + COLLECTOR_UM, y1)
            draw.box("met2", outer, y0, j - 1.1, y1)
            draw.box("met3", outer, y0, j - 1.1, y1)
            draw.stack(self.x_left + 0.3, y0 + 0.3, j - 1.4, y1 - 0.3)
            draw.label("met3", name, outer + 1.0, (y0 + y1) / 2)
            draw.label("met2", name, outer + 1.0, (y0 + y1) / 2)

    def lines(self):
        """A met1 riser and stub from each tap resistor, then its met2 line down to the edge."""
        plan, draw = self.plan, self.draw
        bottom = self.ring[1] - RING_WIDTH_UM - PORT_REACH_UM
        slots = sorted(line_slot(tap) for tap in range(TAP_COUNT))
        if slots != list(range(TAP_COUNT)):
            raise ValueError("tap lines do not fill their slots once each")
        for tap in range(TAP_COUNT):
            band, junction = band_of(tap)
            length = plan.comp[tap][1]
            x, line = plan.junction_x(junction), plan.line_x(line_slot(tap))
            head_top = plan.band_y(band) + length + 2 * HEAD_UM - 0.06
            stub = plan.stub_y(band)
            draw.box("met1", x - 0.7, head_top - 1.0, x + 0.7, stub + STUB_WIDTH_UM)
            draw.box("met1", min(x - 0.7, line - 0.25), stub, max(x + 0.7, line + 0.25),
                     stub + STUB_WIDTH_UM)
            draw.box("met2", line - LINE_WIDTH_UM / 2, bottom, line + LINE_WIDTH_UM / 2,
                     stub + STUB_WIDTH_UM)
            draw.cuts("via1", line - 0.2, stub, line + 0.2, stub + STUB_WIDTH_UM, 0.15, 0.5)
            draw.label("met2", f"TAP{tap}", line, bottom + 1.0)

    def ring_and_implants(self):
        draw = self.draw
        x0, y0, x1, y1 = self.ring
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

        # one implant window over every resistor
        poly = db.Region(draw.top.begin_shapes_rec(draw.index["poly"])).bbox().to_dtype(draw.layout.dbu)
        for layer, margin in (("npc", 0.1), ("psdm", 0.11), ("rpm", 0.2)):
            draw.box(layer, poly.left - margin, poly.bottom - margin,
                     poly.right + margin, poly.top + margin)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the LIEDA string array.")
    parser.add_argument("output", nargs="?", default=str(ROOT / "build" / "layout" / "lieda_string.gds"))
    parser.add_argument("--netlist", default=str(STRING_NETLIST))
    args = parser.parse_args(argv)

    plan = Floorplan(read_string_netlist(args.netlist))
    draw = Drawing()
    StringArray(plan, draw).build()
    draw.save(args.output)
    box = draw.top.dbbox()
    print(f"lieda_string: {box.width():.1f} x {box.height():.1f} um, {len(plan.units)} units, "
          f"{sum(len(s) for s in plan.units.values())} segments, length grid {GRID_UM} um, "
          f"{args.output}")


if __name__ == "__main__":
    main()
