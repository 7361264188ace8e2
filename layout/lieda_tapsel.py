# ----------------------------------------------------------------------------
# lieda_tapsel.py : draws the switch banks with klayout.db
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lieda.string_floorplan import Floorplan, line_slot  # noqa: E402
from lieda.string_netlist import STRING_NETLIST, TAP_COUNT, NetlistError, read_string_netlist  # noqa: E402
from lieda.tapsel_floorplan import (LOWER_ROW, UPPER_ROW, TAPSEL_NETLIST, column_switches,  # noqa: E402
                                    gate_line, latches, line_tracks, read_tapsel_netlist,
                                    row_switches, snap, top_path)

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}

# ==== Rules used =============================================================

CONTACT = 0.17          # licon and mcon
STRIPE_EDGE = 0.125     # diffusion edge to the centre of its end stripe
STRIPE_M1 = 0.23        # met1 over a column of mcons
TRACK_M3 = 0.37
DIFF_GAP = 0.27
TIGHT_PITCH = 0.43      # stripe to stripe in the row switches

# Latch cells: gate columns on one pitch, N and P sharing their poly, and
# the local wiring on li1 tracks in the channel between them.
CELL_PITCH = 0.5
CELL_TRACK = 0.34
TRACK_INSET = 0.32      # diffusion edge to the nearest channel track
TAP_GAP = 0.3           # rail tie to diffusion
LOWER_TRACKS = 5
UPPER_TRACKS = 2

# ==== Floorplan ==============================================================

EDGE_LEFT, EDGE_RIGHT = -20.28, 85.845      # the string array's extent
STRING_BOTTOM = -7.6                        # where lieda_string.py ends its tap lines
STRAP = (EDGE_LEFT, EDGE_LEFT + 0.8)        # VSS on met3 down the left edge
ENTRY_X = STRAP[1] + 0.5                    # inputs step up from met2 to met3
MARGIN_X = ENTRY_X + 0.5                    # first of the column gate risers' shields
ROW_CELL, TOP_CELL = 4, 5                   # tap lines spanned by a row cell and by TOP's
CORRIDOR_PITCH = 0.65
CORRIDOR_PAD = 0.165                        # half a via2's met3 on a corridor track


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lieda_tapsel")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.drawn = set()

    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.index[layer]).insert(box)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer + ".label"]).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, layer, x0, y0, x1, y1, size, pitch):
        """Square cuts on a pitch, centred in a box, each on the grid."""
        x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        nx = int((x1 - x0 - size) / pitch + 1e-6) + 1
        ny = int((y1 - y0 - size) / pitch + 1e-6) + 1
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {layer} in {x0, y0, x1, y1}")
        cx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
        cy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                x, y = snap(cx + i * pitch), snap(cy + j * pitch)
                self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y, met1="v", met2="v"):
        """A via1 with its met1 and met2 pads drawn long along v (vertical) or h."""
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        for layer, along in (("met1", met1), ("met2", met2)):
            hx, hy = (0.13, 0.16) if along == "v" else (0.16, 0.13)
            self.box(layer, x - hx, y - hy, x + hx, y + hy)

    def via2(self, x, y, met2="v", met3=0.185):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        if met2 == "v":
            self.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        else:
            self.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.box("met3", x - met3, y - met3, x + met3, y + met3)

    def stack(self, x0, y):
        """met1 to met3 inside the strap that starts at x0."""
        self.via1(x0 + 0.22, y, "h", "h")
        self.box("met2", x0 + 0.07, y - 0.14, x0 + 0.735, y + 0.14)
        self.via2(x0 + 0.55, y, "h")

    def mos(self, name):
        if name in self.drawn:
            raise ValueError(f"{name} drawn twice")
        self.drawn.add(name)

    def save(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


class Frame:
    """Cell coordinates v, taken up from origin or mirrored down from it."""

    def __init__(self, draw, origin, flip=False):
        self.draw, self.origin, self.sign = draw, origin, -1 if flip else 1

    def y(self, v):
        return self.origin + self.sign * v

    def box(self, layer, x0, v0, x1, v1):
        self.draw.box(layer, x0, self.y(v0), x1, self.y(v1))

    def cuts(self, layer, x0, v0, x1, v1, size, pitch):
        self.draw.cuts(layer, x0, self.y(v0), x1, self.y(v1), size, pitch)


# ==== Devices ================================================================

def island(frame, x0, bottom, width, count, pitch):
    """A diffusion island with count vertical gates, each stripe contacted up to met1.

    Returns the stripe and gate x centres.
    """
    stripes = [snap(x0 + STRIPE_EDGE + i * pitch) for i in range(count + 1)]
    frame.box("diff", x0, bottom, stripes[-1] + STRIPE_EDGE, bottom + width)
    for x in stripes:
        frame.box("li1", x - 0.085, bottom, x + 0.085, bottom + width)
        frame.cuts("licon", x - 0.085, bottom + 0.08, x + 0.085, bottom + width - 0.08, CONTACT, 0.34)
        frame.cuts("mcon", x - 0.085, bottom + 0.06, x + 0.085, bottom + width - 0.06, CONTACT, 0.36)
        frame.box("met1", x - STRIPE_M1 / 2, bottom, x + STRIPE_M1 / 2, bottom + width)
    return stripes, [snap(x + pitch / 2) for x in stripes[:-1]]


def finger_nets(mos, first):
    """Stripe nets of a device's fingers, starting from one of its ends."""
    other = mos.source if first == mos.drain else mos.drain
    if first not in (mos.drain, mos.source):
        raise NetlistError(f"{mos.name} has no terminal {first}")
    return [first if i % 2 == 0 else other for i in range(mos.fingers + 1)]


def tie(draw, x0, x1, yc, implant="psdm", met1_from=None):
    """A substrate or well tie, tap to met1, 0.41 um tall; its met1 may reach on to the left."""
    y0, y1 = yc - 0.205, yc + 0.205
    draw.box("tap", x0, y0, x1, y1)
    draw.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    draw.box("li1", x0, y0, x1, y1)
    draw.box("met1", x0 if met1_from is None else met1_from, yc - 0.24, x1, yc + 0.24)
    draw.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, CONTACT, 0.51)
    draw.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, CONTACT, 0.51)


# ==== Latch cell =============================================================
# Two tiers share the VDD rail in the middle. The lower tier holds the spine
# inverters, the transmission gate and the keeper, the upper tier the input
# buffer and both driver stages. Each tier has its N diffusion at its VSS
# rail and its P diffusion at the VDD rail, and the gates cross the channel
# between them. d, l and b change tier on met2, jogging over the VDD rail.

class Column:
    """An N and a P device on one gate column, each gate as (net, track); one poly when alike."""

    def __init__(self, n, p, n_gate, p_gate=None):
        self.n, self.p = n, p
        self.n_gate, self.p_gate = n_gate, p_gate or n_gate
        self.length = max(n.length, p.length)


class Island:
    def __init__(self, columns, n_nets, p_nets):
        self.columns, self.n_nets, self.p_nets = columns, n_nets, p_nets
        widths = {(c.n.width, c.p.width) for c in columns}
        if len(widths) != 1:
            raise NetlistError(f"{', '.join(c.n.name for c in columns)} share a diffusion, "
                               f"so they need one N and one P width, not {sorted(widths)}")
        self.n_width, self.p_width = widths.pop()
        self.pitch = snap(max(CELL_PITCH, max(c.length for c in columns) + 0.3))
        self.width = snap(2 * STRIPE_EDGE + len(columns) * self.pitch)

    def place(self, x0):
        self.stripes = [snap(x0 + STRIPE_EDGE + i * self.pitch) for i in range(len(self.columns) + 1)]
        self.gates = [snap(x + self.pitch / 2) for x in self.stripes[:-1]]
        return snap(x0 + self.width + DIFF_GAP)


def fingers(mos, count):
    if mos.fingers != count:
        raise NetlistError(f"{mos.name} has m={mos.fingers}, expected {count}")


class LatchCell:
    def __init__(self, latch):
        d, n = latch.devices, latch.nets
        self.latch = latch
        for role in ("AN", "AP", "DN", "DP", "CN1", "CP1", "CN2", "CP2", "TN", "TP",
                     "KN1", "KN2", "KP1", "KP2"):
            fingers(d[role], 1)
        one, two = d["N1"].fingers, d["N2"].fingers
        fingers(d["P1"], one)
        fingers(d["P2"], two)

        self.lower = [
            Island([Column(d["CN1"], d["CP1"], ("SPINE", 1)),
                    Column(d["CN2"], d["CP2"], (n["spb"], 0))],
                   [n["spb"], "VSS", n["spn"]], [n["spb"], "VDD", n["spn"]]),
            Island([Column(d["TN"], d["TP"], (n["spb"], 0), (n["spn"], 4))],
                   [n["d"], n["l"]], [n["d"], n["l"]]),
            Island([Column(d["KN2"], d["KP2"], (n["b"], 2)),
                    Column(d["KN1"], d["KP1"], ("SPINE", 1), (n["spb"], 3))],
                   [n["l"], n["kn"], "VSS"], [n["l"], n["kp"], "VDD"])]

        def alternate(rail, net, count):
            return [rail if i % 2 == 0 else net for i in range(count + 1)]

        self.upper = [
            Island([Column(d["AN"], d["AP"], (latch.line, 1)),
                    Column(d["DN"], d["DP"], (n["a"], 0))],
                   [n["a"], "VSS", n["d"]], [n["a"], "VDD", n["d"]]),
            Island([Column(d["N1"], d["P1"], (n["l"], 1)) for _ in range(one)],
                   alternate("VSS", n["b"], one), alternate("VDD", n["b"], one)),
            Island([Column(d["N2"], d["P2"], (n["b"], 0)) for _ in range(two)],
                   alternate("VSS", n["g"], two), alternate("VDD", n["g"], two))]
        for tier in (self.lower, self.upper):
            x = snap(DIFF_GAP / 2)
            for part in tier:
                x = part.place(x)
        self.width = snap(max(self.lower[-1].stripes[-1], self.upper[-1].stripes[-1])
                          + STRIPE_EDGE + DIFF_GAP / 2)

        # pins and the places where d, l and b change tier
        lo, up = self.lower, self.upper
        self.x = {"in": up[0].stripes[1], "spine": lo[2].stripes[2],
                  "out": up[2].stripes[1],
                  "d_low": lo[1].stripes[0], "d_up": up[0].stripes[2],
                  "l_low": lo[1].stripes[1], "l_up": up[1].stripes[0],
                  "b_low": lo[2].stripes[1], "b_up": up[1].stripes[1]}
        if not (self.x["d_up"] < self.x["d_low"] <= self.x["l_up"] < self.x["l_low"]
                <= self.x["b_up"] < self.x["b_low"] < self.x["spine"] - 0.45):
            raise NetlistError(f"the tier changes of {latch.line} do not nest: {self.x}")


class Tiers:
    """The v levels of both tiers, shared by every cell so that rails line up."""

    def __init__(self, cells):
        self.lower = self.levels([c.lower for c in cells], LOWER_TRACKS)
        self.upper = self.levels([c.upper for c in cells], UPPER_TRACKS)
        self.height = snap(self.lower["rail"] + self.upper["rail"])

    @staticmethod
    def levels(tiers, tracks):
        n = max(part.n_width for tier in tiers for part in tier)
        p = max(part.p_width for tier in tiers for part in tier)
        v = {"n_width": n, "p_width": p, "n_edge": snap(0.205 + TAP_GAP + n)}
        v["track"] = [snap(v["n_edge"] + TRACK_INSET + CELL_TRACK * k) for k in range(tracks)]
        v["p_edge"] = snap(v["track"][-1] + TRACK_INSET)
        v["rail"] = snap(v["p_edge"] + p + TAP_GAP + 0.205)
        return v


# ==== Banks ==================================================================

class Tapsel:
    def __init__(self, net, string_plan, draw):
        self.net, self.draw = net, draw
        self.columns = column_switches(net)
        self.rows = row_switches(net)
        self.top_path = top_path(net)
        self.latches = latches(net)
        self.cells = {line: LatchCell(latch) for line, latch in self.latches.items()}
        self.tiers = Tiers(list(self.cells.values()))
        self.slot_x = {slot: string_plan.line_x(slot) for slot in range(-1, TAP_COUNT + 1)}
        self.slot_tap = {line_slot(tap): tap for tap in range(TAP_COUNT)}
        self.column = self.columns[0]
        if self.column.fingers != 1:
            raise NetlistError(f"a column switch must be one finger to fit the tap pitch, "
                               f"{self.column.name} has {self.column.fingers}")
        self.stripe = snap(self.column.length / 2 + 0.055 + 0.085)
        self.strap_points = []

    def build(self):
        self.levels()
        self.column_row()
        self.cell_places()
        self.place_row_bank()
        self.gate_bundle()
        self.line_bundle()
        self.row_bank()
        self.band()
        self.corridor()
        self.buses()
        self.strap()
        missing = set(self.net.devices) - self.draw.drawn
        if missing:
            raise NetlistError(f"schematic devices left undrawn: {sorted(missing)[:6]}")

    def stub_x(self, slot):
        """x of the met2 stubs below a column switch: gate and line."""
        x = self.slot_x[slot]
        return snap(x - self.stripe), snap(x + self.stripe)

    def is_switch(self, slot):
        return slot in self.slot_tap and self.slot_tap[slot] < TAP_COUNT - 1

    # ---- Floorplan ----------------------------------------------------------

    def levels(self):
        """Every y of the strip, top down from the edge that meets the string."""
        self.ptap_top = -0.745
        self.d_top = -2.0
        self.d_bottom = snap(self.d_top - self.column.width)
        self.column_base = snap(self.d_bottom - 0.95)
        # a VSS shield on each side of every column gate line
        self.gcol_y = [snap(self.column_base - 0.45 - 0.5 * k) for k in range(17)]
        self.gate_bottom = snap(self.gcol_y[-1] - 0.13)
        self.line_y = [snap(self.gate_bottom - 0.55 - 0.75 * k) for k in range(18)]
        self.line_track = {name: self.line_y[1 + i] for i, name in enumerate(line_tracks())}
        low = self.line_y[-1]
        self.bus_y = {"shield_up": low, "BUSO": snap(low - 0.8), "BUSE": snap(low - 1.6),
                      "shield_low": snap(low - 2.4)}
        self.bus_bar_y = snap(self.bus_y["shield_low"] - 0.75)
        self.line_bar_y = snap(self.bus_bar_y - 0.6)
        self.r_top = snap(self.line_bar_y - 0.45)
        tallest = max(m.width for m in list(self.rows.values()) + list(self.top_path))
        self.r_gate_y = snap(self.r_top - tallest - 0.37)
        self.ptap_row = snap(self.r_gate_y - 1.7)
        self.upper_y = snap(self.ptap_row - 1.2 - self.tiers.height)

        # corridor tracks, bottom up: column inputs and column gate lines
        # alternately, then the row inputs and the spine
        self.tracks = []
        for c in range(8):
            self.tracks += [f"COL{c}", f"gcol{c}"]
        self.tracks += UPPER_ROW + ["SPINE"]
        top = snap(self.upper_y - 0.9)
        count = len(self.tracks)
        self.track_y = {name: snap(top - CORRIDOR_PITCH * (count - 1 - k))
                        for k, name in enumerate(self.tracks)}
        self.lower_y = snap(self.track_y[self.tracks[0]] - 0.9 - self.tiers.height)
        self.bottom = snap(self.lower_y - 0.6)

    def cell_places(self):
        """x of every latch cell, a row cell spanning four tap lines, so that
        every row switch sees the column stubs at the same places above it.
        """
        self.margin = [snap(MARGIN_X + 0.5 * k) for k in range(17)]
        self.join_x = snap(self.margin[-1] + 0.5)
        x = snap(self.join_x + 0.5)
        tap_pitch = self.slot_x[1] - self.slot_x[0]
        self.cell_x = {}
        for line in UPPER_ROW:
            cell = self.cells[line]
            pitch = snap((TOP_CELL if line == "TOP" else ROW_CELL) * tap_pitch)
            if cell.width > pitch:
                raise NetlistError(f"the latch cell of {line} is {cell.width:.3f} um wide, "
                                   f"more than its {pitch:.3f} um place")
            self.cell_x[line] = snap(x)
            x += pitch
        self.upper_end = snap(x)
        x = snap(self.join_x + 0.5)
        for line in LOWER_ROW:
            self.cell_x[line] = snap(x)
            x += self.cells[line].width

    def out_x(self, line):
        return snap(self.cell_x[line] + self.cells[line].x["out"])

    def free_gaps(self):
        """x where a stub may rise through the row-line bundle, between the column bank's."""
        lines = [self.stub_x(slot)[1] for slot in range(TAP_COUNT)]
        gaps = [snap(x + 0.5425) for x in lines[:-1]]
        gaps += [snap(lines[0] - 0.5425 - 0.55 * k) for k in range(40)]
        gaps += [snap(lines[-1] + 0.5425 + 0.55 * k) for k in range(40)]
        return sorted(gaps)

    def gap_neighbours(self, gap):
        """Row lines of the column stubs on both sides of a gap."""
        lines = set()
        for slot in range(TAP_COUNT):
            if abs(self.stub_x(slot)[1] - gap) < 0.6 and self.is_switch(slot):
                lines.add(self.columns[self.slot_tap[slot]].source)
        return lines

    def place_row_bank(self):
        """Each row switch centred over its driver's output, with a free gap for its line stub."""
        self.row_place = {}
        gaps = self.free_gaps()
        used = [self.tap64_x]
        for line in UPPER_ROW:
            if line == "TOP":
                continue
            net_name = f"line_{line[3].lower()}{line[4]}"
            mos = self.rows[net_name]
            span = snap(2 * STRIPE_EDGE + mos.fingers * TIGHT_PITCH)
            x0 = snap(self.out_x(line) - span / 2)
            bus_lo = x0 + STRIPE_EDGE + TIGHT_PITCH - 0.16
            bus_hi = x0 + span - STRIPE_EDGE - TIGHT_PITCH + 0.16
            choices = [gap for gap in gaps
                       if x0 - 1.3 <= gap <= x0 + span + 1.3
                       and (gap <= bus_lo - 0.3 or gap >= bus_hi + 0.3)
                       and min(abs(gap - u) for u in used) > 0.6
                       and net_name not in self.gap_neighbours(gap)]
            if not choices:
                raise ValueError(f"no place for the line stub of {line}")
            stub = min(choices, key=lambda gap: abs(gap - (x0 + span / 2)))
            used.append(stub)
            self.row_place[net_name] = (mos, x0, stub, line)

    # ---- Column bank --------------------------------------------------------

    def column_row(self):
        draw, mos = self.draw, self.column
        length = mos.length
        half = snap(length / 2 + 0.055 + CONTACT + 0.04)
        d_top, d_bottom = self.d_top, self.d_bottom
        centre = snap(d_bottom - 0.37)
        via_y = snap(d_bottom - 0.79)
        tie(draw, EDGE_LEFT + 0.125, EDGE_RIGHT - 0.125, self.ptap_top)
        self.strap_points.append(self.ptap_top)

        for slot, x in sorted(self.slot_x.items()):
            tap_x, line_x = self.stub_x(slot)
            draw.box("diff", x - half, d_bottom, x + half, d_top)
            for cx in (tap_x, line_x):
                draw.box("li1", cx - 0.085, d_bottom, cx + 0.085, d_top)
                draw.cuts("licon", cx - 0.085, d_bottom + 0.08, cx + 0.085, d_top - 0.08, CONTACT, 0.34)
                draw.cuts("mcon", cx - 0.085, d_bottom + 0.06, cx + 0.085, d_top - 0.06, CONTACT, 0.36)
                draw.box("met1", cx - STRIPE_M1 / 2, d_bottom, cx + STRIPE_M1 / 2, d_top)
            draw.box("met1", tap_x - 0.13, d_top, tap_x + 0.13, d_top + 0.72)

            # gate contact below the tap stripe, clear of the line stripe's met1
            gx = snap(x - 0.205)
            draw.box("poly", x - length / 2, d_top + 0.13, x + length / 2, centre)
            draw.box("poly", gx - 0.165, centre - 0.135, x + length / 2, centre + 0.135)
            draw.box("licon", gx - 0.085, centre - 0.085, gx + 0.085, centre + 0.085)
            draw.box("li1", gx - 0.085, centre - 0.165, gx + 0.085, centre + 0.165)
            draw.box("mcon", gx - 0.085, centre - 0.085, gx + 0.085, centre + 0.085)
            draw.box("met1", tap_x - 0.13, d_bottom - 0.95, tap_x + 0.13, centre + 0.145)
            draw.via1(tap_x, via_y)
            draw.box("met1", line_x - STRIPE_M1 / 2, d_bottom - 0.95, line_x + STRIPE_M1 / 2, d_bottom)
            draw.box("met1", line_x - 0.13, d_bottom - 0.95, line_x + 0.13, d_bottom - 0.55)

            if self.is_switch(slot):
                tap = self.slot_tap[slot]
                draw.mos(self.columns[tap].name)
                draw.box("met2", x - 0.2, 0.0, x + 0.2, d_top)
                draw.box("met2", tap_x - 0.13, d_top, x + 0.2, d_top + 0.72)
                draw.via1(tap_x, d_top + 0.16)
                draw.via1(tap_x, d_top + 0.48)
                draw.via1(line_x, via_y)
                draw.label("met2", f"TAP{tap}", x, -0.3)
            else:
                # a dummy, with gate, drain and source on VSS
                draw.box("met1", tap_x - 0.13, d_bottom - 0.95, line_x + 0.13, d_bottom - 0.55)
                draw.box("met1", tap_x - STRIPE_M1 / 2, centre, tap_x + STRIPE_M1 / 2, d_bottom)
            if self.slot_tap.get(slot) == TAP_COUNT - 1:
                # tap 64 crosses over its dummy toward the tap-64 path
                draw.box("met2", x - 0.2, 0.0, x + 0.2, d_top + 1.2)
                draw.box("met2", x - 0.2, d_top + 0.8, line_x + 0.13, d_top + 1.2)
                draw.label("met2", "TAP64", x, -0.3)
                self.tap64_x = line_x

        slots = sorted(self.slot_x)
        left, right = self.slot_x[slots[0]] - half, self.slot_x[slots[-1]] + half
        draw.box("nsdm", left - 0.125, d_bottom - 0.125, right + 0.125, d_top + 0.125)
        draw.box("lvtn", left - 0.2, d_bottom - 0.2, right + 0.2, d_top + 0.2)
        # npc encloses every gate licon by 0.1 um (licon.15); the first gate
        # contact lies nearer than that to the diffusion's left edge
        first_contact = snap(self.slot_x[slots[0]] - 0.205) - 0.085
        draw.box("npc", min(left, first_contact - 0.1), centre - 0.25, right, centre + 0.25)
        self.column_extent = (left, right)

    # ---- Gate lines of the column bank --------------------------------------

    def gate_bundle(self):
        """Gate line j on track 2j + 1 between VSS shields, every stub across the whole bundle."""
        draw = self.draw
        x0 = self.margin[0] - 0.4
        x1 = self.column_extent[1] + 0.3
        for k, y in enumerate(self.gcol_y):
            if k % 2 == 0:
                draw.box("met1", STRAP[0] + 0.05, y - 0.13, x1, y + 0.13)
                self.strap_points.append(y)
            else:
                draw.box("met1", x0, y - 0.13, x1, y + 0.13)
                draw.label("met1", f"gcol{k // 2}", x0 + 0.2, y)

        for slot in sorted(self.slot_x):
            gate_x, _ = self.stub_x(slot)
            draw.box("met2", gate_x - 0.13, self.column_base, gate_x + 0.13, self.gate_bottom)
            track = 0
            if self.is_switch(slot):
                track = 1 + 2 * int(self.columns[self.slot_tap[slot]].gate[len("gcol"):])
            draw.via1(gate_x, self.gcol_y[track], "h", "v")

    # ---- Row lines ----------------------------------------------------------

    def line_bundle(self):
        draw = self.draw
        xs = [self.stub_x(slot)[1] for slot in range(TAP_COUNT)]
        xs += [stub for _, _, stub, _ in self.row_place.values()]
        x0, x1 = min(xs) - 1.2, max(xs) + 1.2
        self.line_extent = (x0, x1)
        for k, y in enumerate(self.line_y):
            shield = k in (0, len(self.line_y) - 1)
            draw.box("met3", STRAP[0] if shield else x0, y - TRACK_M3 / 2, x1, y + TRACK_M3 / 2)
        for name, y in self.line_track.items():
            draw.label("met3", name, x0 + 0.3, y)

        # every stub crosses the whole bundle, and a VSS filler stands in each
        # free gap, so that every column stub has the same two neighbours
        lowest, highest = self.line_y[-1], self.line_y[0]
        used = [stub for _, _, stub, _ in self.row_place.values()] + [self.tap64_x]
        for x in self.free_gaps():
            if x0 + 0.3 < x < x1 - 0.3 and min(abs(x - u) for u in used) > 0.3:
                draw.box("met2", x - 0.13, lowest - 0.13, x + 0.13, highest + 0.185)
                draw.via2(x, highest)
        for tap in range(TAP_COUNT - 1):
            _, line_x = self.stub_x(line_slot(tap))
            draw.box("met2", line_x - 0.13, self.column_base, line_x + 0.13, lowest)
            y = self.line_track[self.columns[tap].source]
            draw.via2(line_x - 0.01, y)

    # ---- Row bank, buses and the tap-64 path --------------------------------

    def row_switch(self, mos, x0, line_net, line_reach, bus_reach):
        """One row-bank device with its line bar and bus bar; returns its gate bar and stripes."""
        draw = self.draw
        draw.mos(mos.name)
        bottom = snap(self.r_top - mos.width)
        stripes, gates = island(Frame(draw, 0.0), x0, bottom, mos.width, mos.fingers, TIGHT_PITCH)
        nets = finger_nets(mos, line_net)
        y = self.r_gate_y
        draw.box("poly", gates[0] - 0.165, y - 0.135, gates[-1] + 0.165, y + 0.135)
        for x in gates:
            draw.box("poly", x - mos.length / 2, self.r_top + 0.13, x + mos.length / 2, y)
            draw.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            draw.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        draw.box("li1", gates[0] - 0.085, y - 0.165, gates[-1] + 0.085, y + 0.165)
        draw.box("met1", gates[0] - 0.115, y - 0.6, gates[-1] + 0.115, y + 0.145)
        draw.box("npc", gates[0] - 0.265, y - 0.25, gates[-1] + 0.265, y + 0.25)

        for x, net in zip(stripes, nets):
            level = self.line_bar_y if net == line_net else self.bus_bar_y
            draw.box("met1", x - STRIPE_M1 / 2, self.r_top, x + STRIPE_M1 / 2, level)
            draw.via1(x, level, "v", "h")
        for level, own, reach in ((self.line_bar_y, True, line_reach), (self.bus_bar_y, False, bus_reach)):
            xs = [x for x, n in zip(stripes, nets) if (n == line_net) == own]
            xs += [reach] if reach is not None else []
            draw.box("met2", min(xs) - 0.16, level - 0.13, max(xs) + 0.16, level + 0.13)
        return gates[0] - 0.115, gates[-1] + 0.115, stripes

    def row_bank(self):
        """Row switches over their drivers, the tap-64 path over TOP's, XTD at the end."""
        draw = self.draw
        self.bus_risers, self.row_stubs = [], []
        for net_name, (mos, x0, stub, line) in self.row_place.items():
            bus = mos.source if mos.drain == net_name else mos.drain
            self.row_switch(mos, x0, net_name, stub, None)
            self.row_stubs.append((stub, net_name))
            self.bus_risers.append((snap(x0 + STRIPE_EDGE + TIGHT_PITCH * mos.fingers / 2), bus))

        # the tap-64 path: XT1 takes tap 64 on its two-stripe side, link64 joins both
        first, second, dummy = self.top_path
        x_first = snap(self.tap64_x - 0.5 - STRIPE_EDGE - TIGHT_PITCH * first.fingers)
        x_second = snap(self.tap64_x + 0.5 - STRIPE_EDGE)
        lo, _, stripes1 = self.row_switch(first, x_first, "link64", None, self.tap64_x)
        _, hi, stripes2 = self.row_switch(second, x_second, "link64", None, None)
        if not lo + 0.2 < self.out_x("TOP") < hi - 0.2:
            raise ValueError("TOP's driver does not stand under the tap-64 path")
        draw.box("met2", stripes1[0] - 0.16, self.line_bar_y - 0.13, stripes2[-1] + 0.16,
                 self.line_bar_y + 0.13)
        draw.box("met1", lo, self.r_gate_y - 0.6, hi, self.r_gate_y + 0.145)
        self.bus_risers.append((snap(x_second + STRIPE_EDGE + TIGHT_PITCH * second.fingers / 2), "BUSE"))
        draw.label("met2", "link64", stripes1[0], self.line_bar_y)

        # the dummy junction on BUSO past the last driver, its gate on the substrate strip below
        x_dummy = snap(self.upper_end + 0.3)
        lo, _, stripes = self.row_switch(dummy, x_dummy, "link_dummy", None, None)
        draw.box("met1", lo, self.ptap_row, lo + 0.5, self.r_gate_y)
        self.bus_risers.append((snap(x_dummy + STRIPE_EDGE + TIGHT_PITCH * dummy.fingers / 2), "BUSO"))
        self.row_left = min(x for _, x, _, _ in self.row_place.values())
        self.row_right = stripes[-1] + STRIPE_EDGE

        tie(draw, EDGE_LEFT + 0.125, self.row_right + 1.0, self.ptap_row)
        self.strap_points.append(self.ptap_row)
        tallest = max(m.width for m in list(self.rows.values()) + list(self.top_path))
        draw.box("lvtn", self.row_left - 0.3, self.r_top - tallest - 0.2, self.row_right + 0.3,
                 self.r_top + 0.2)
        draw.box("nsdm", self.row_left - 0.3, self.r_top - tallest - 0.125, self.row_right + 0.3,
                 self.r_top + 0.125)

    def buses(self):
        draw, y = self.draw, self.bus_y
        left = min(x for x, _ in self.bus_risers) - 0.6
        turn = snap(self.row_right + 2.4)
        # BUSE runs below BUSO, so it turns down first and BUSO beside it
        lanes = {"shield_low": turn - 0.8, "BUSE": turn, "BUSO": turn + 0.8, "shield_up": turn + 1.6}
        if lanes["shield_up"] + 0.2 > EDGE_RIGHT:
            raise ValueError("the buses' lanes pass the strip's right edge")
        for name in ("shield_low", "BUSE", "BUSO"):
            start = STRAP[0] if name.startswith("shield") else left
            draw.box("met3", start, y[name] - 0.2, lanes[name] + 0.2, y[name] + 0.2)
        draw.box("met3", self.line_extent[1] - 0.1, y["shield_up"] - TRACK_M3 / 2,
                 lanes["shield_up"] + 0.2, y["shield_up"] + TRACK_M3 / 2)
        for name, x in lanes.items():
            draw.box("met3", x - 0.2, self.bottom, x + 0.2, y[name] + 0.185)
        for name in ("BUSE", "BUSO"):
            draw.label("met3", name, lanes[name], self.bottom + 0.3)

        for x, bus in self.bus_risers:
            draw.box("met2", x - 0.14, self.bus_bar_y, x + 0.14, y[bus])
            draw.via2(x, y[bus])

        # line stubs rise through both buses into the row-line bundle
        highest = self.line_y[0]
        for x, name in self.row_stubs:
            draw.box("met2", x - 0.13, self.line_bar_y, x + 0.13, highest)
            draw.via2(x, self.line_track[name])
        draw.box("met2", self.tap64_x - 0.13, self.bus_bar_y, self.tap64_x + 0.13, self.d_top + 1.2)

    # ---- Latch cells --------------------------------------------------------

    def tier(self, frame, x0, parts, v):
        """Diffusions, gates and stripes of one tier; returns stripe and head places by net."""
        draw = frame.draw
        stripes, heads = {}, {}
        for part in parts:
            for column in part.columns:
                for mos in (column.n, column.p):
                    if mos.name not in draw.drawn:
                        draw.mos(mos.name)
            xs = [snap(x0 + x) for x in part.stripes]
            gates = [snap(x0 + x) for x in part.gates]
            n_low, p_high = v["n_edge"] - part.n_width, v["p_edge"] + part.p_width
            frame.box("diff", xs[0] - STRIPE_EDGE, n_low, xs[-1] + STRIPE_EDGE, v["n_edge"])
            frame.box("diff", xs[0] - STRIPE_EDGE, v["p_edge"], xs[-1] + STRIPE_EDGE, p_high)
            for x, n_net, p_net in zip(xs, part.n_nets, part.p_nets):
                for low, high, net, rail in ((n_low, v["n_edge"], n_net, 0.0),
                                             (v["p_edge"], p_high, p_net, v["rail"])):
                    frame.box("li1", x - 0.085, low, x + 0.085, high)
                    frame.cuts("licon", x - 0.085, low + 0.08, x + 0.085, high - 0.08, CONTACT, 0.34)
                    frame.cuts("mcon", x - 0.085, low + 0.06, x + 0.085, high - 0.06, CONTACT, 0.36)
                    if net in ("VSS", "VDD"):
                        frame.box("met1", x - STRIPE_M1 / 2, min(low, rail), x + STRIPE_M1 / 2, max(high, rail))
                    else:
                        frame.box("met1", x - STRIPE_M1 / 2, low, x + STRIPE_M1 / 2, high)
                        stripes.setdefault(net, []).append(x)
            for x, column in zip(gates, part.columns):
                n_len, p_len = column.n.length, column.p.length
                (n_net, n_track), (p_net, p_track) = column.n_gate, column.p_gate
                n_head, p_head = v["track"][n_track], v["track"][p_track]
                frame.box("poly", x - n_len / 2, n_low - 0.13, x + n_len / 2, v["n_edge"] + 0.1)
                frame.box("poly", x - p_len / 2, v["p_edge"] - 0.1, x + p_len / 2, p_high + 0.13)
                if (n_net, n_track) == (p_net, p_track):
                    wide = max(n_len, p_len) / 2
                    frame.box("poly", x - wide, v["n_edge"] + 0.1, x + wide, v["p_edge"] - 0.1)
                    ends = [(n_net, n_head)]
                else:
                    frame.box("poly", x - n_len / 2, v["n_edge"] + 0.1, x + n_len / 2, n_head)
                    frame.box("poly", x - p_len / 2, p_head, x + p_len / 2, v["p_edge"] - 0.1)
                    ends = [(n_net, n_head), (p_net, p_head)]
                for net, head in ends:
                    frame.box("poly", x - 0.135, head - 0.165, x + 0.135, head + 0.165)
                    frame.box("licon", x - 0.085, head - 0.085, x + 0.085, head + 0.085)
                    heads.setdefault(net, []).append((x, head))
        return stripes, heads

    def track(self, frame, v, x0, x1):
        frame.box("li1", x0, v - 0.085, x1, v + 0.085)

    def pad(self, frame, x, v):
        """A met1 pad on a channel track, for a via1 between two gates."""
        frame.box("mcon", x - 0.085, v - 0.085, x + 0.085, v + 0.085)
        frame.box("met1", x - 0.13, v - 0.17, x + 0.13, v + 0.17)
        self.draw.via1(x, frame.y(v))

    def channel_strap(self, frame, x, v, points):
        """A stripe's met1 across the channel, with mcons onto the tracks at points."""
        frame.box("met1", x - STRIPE_M1 / 2, v["n_edge"], x + STRIPE_M1 / 2, v["p_edge"])
        for point in points:
            frame.box("mcon", x - 0.085, point - 0.085, x + 0.085, point + 0.085)

    def latch_cell(self, line, x0, y0, entry):
        """One latch cell with its bottom rail at y0; the input met2 runs to y entry."""
        draw, cell, t = self.draw, self.cells[line], self.tiers
        n = cell.latch.nets
        lower = Frame(draw, y0)
        upper = Frame(draw, snap(y0 + t.height), flip=True)
        vl, vu = t.lower, t.upper
        s_lo, h_lo = self.tier(lower, x0, cell.lower, vl)
        s_up, h_up = self.tier(upper, x0, cell.upper, vu)
        X = {key: snap(x0 + x) for key, x in cell.x.items()}

        def head(heads, net, which=0):
            return heads[net][which][0]

        # lower tier: spb, spn, SPINE and b on li1 tracks
        r = vl["track"]
        spb, spn = s_lo[n["spb"]][0], s_lo[n["spn"]][0]
        t_gate = head(h_lo, n["spn"])
        k1_gate = max(x for x, _ in h_lo[n["spb"]])
        self.track(lower, r[0], spb - 0.085, t_gate + 0.165)
        self.track(lower, r[3], spb - 0.085, k1_gate + 0.165)
        self.track(lower, r[4], spn - 0.085, t_gate + 0.165)
        self.track(lower, r[1], min(x for x, _ in h_lo["SPINE"]) - 0.165, X["spine"] + 0.085)
        self.track(lower, r[2], head(h_lo, n["b"]) - 0.165, X["b_low"] + 0.085)
        self.channel_strap(lower, spb, vl, [r[0], r[3]])
        self.channel_strap(lower, spn, vl, [r[4]])
        for x in sorted(set(s_lo[n["d"]] + s_lo[n["l"]])):
            self.channel_strap(lower, x, vl, [])
        l_left, l_right = sorted(set(s_lo[n["l"]]))
        via_v = snap(vl["p_edge"] - 0.3)
        lower.box("met1", l_left - 0.13, via_v - 0.16, l_right + 0.13, via_v + 0.16)
        self.pad(lower, X["b_low"], r[2])
        self.pad(lower, X["spine"], r[1])
        draw.via2(X["spine"], lower.y(r[1]))
        for key in ("d_low", "l_low"):
            draw.via1(X[key], lower.y(via_v))

        # upper tier: a, line, l and b on li1 tracks
        r = vu["track"]
        a = s_up[n["a"]][0]
        self.track(upper, r[0], a - 0.085, head(h_up, n["a"]) + 0.165)
        self.track(upper, r[1], head(h_up, line) - 0.165, X["in"] + 0.085)
        self.track(upper, r[1], X["l_up"] - 0.085, max(x for x, _ in h_up[n["l"]]) + 0.165)
        b_first = min(s_up[n["b"]])
        self.track(upper, r[0], b_first - 0.085, max(x for x, _ in h_up[n["b"]]) + 0.165)
        self.channel_strap(upper, a, vu, [r[0]])
        self.channel_strap(upper, s_up[n["d"]][0], vu, [])
        for x in sorted(set(s_up[n["b"]])):
            self.channel_strap(upper, x, vu, [r[0]])
        gs = sorted(set(s_up[n["g"]]))
        for x in gs:
            self.channel_strap(upper, x, vu, [])
        bar = snap((vu["n_edge"] + vu["p_edge"]) / 2)
        upper.box("met1", gs[0] - 0.115, bar - 0.13, gs[-1] + 0.115, bar + 0.13)
        for key in ("in", "l_up"):
            self.pad(upper, X[key], r[1])
        for key in ("d_up", "b_up"):
            draw.via1(X[key], upper.y(r[1]))
        draw.via1(X["out"], upper.y(r[0]))

        # d, l and b change tier over the VDD rail, in that order upward
        middle = snap(y0 + vl["rail"])
        for k, net in enumerate(("d", "l", "b")):
            jog = snap(middle + 0.45 * (k - 1))
            low_y = lower.y(via_v if net != "b" else vl["track"][2])
            up_y = upper.y(r[1])
            xl, xu = X[f"{net}_low"], X[f"{net}_up"]
            draw.box("met2", xl - 0.13, low_y, xl + 0.13, jog + 0.13)
            draw.box("met2", xu - 0.13, jog - 0.13, xu + 0.13, up_y)
            draw.box("met2", xu - 0.13, jog - 0.13, xl + 0.13, jog + 0.13)

        # input and output pins
        start = upper.y(r[1])
        draw.box("met2", X["in"] - 0.13, min(start, entry), X["in"] + 0.13, max(start, entry))
        return {"in": X["in"], "out": X["out"], "out_y": upper.y(r[0]),
                "spine": (X["spine"], lower.y(vl["track"][1]))}

    def cell_row(self, lines, y0):
        """A row of latch cells with their rails, wells and implants; returns pins by line."""
        draw, t = self.draw, self.tiers
        pins = {line: self.latch_cell(line, self.cell_x[line], y0, self.track_y[line]) for line in lines}
        x0 = self.cell_x[lines[0]]
        x1 = max(self.cell_x[line] + self.cells[line].width for line in lines)
        lower = Frame(draw, y0)
        upper = Frame(draw, snap(y0 + t.height), flip=True)
        for frame, v in ((lower, t.lower), (upper, t.upper)):
            tie(draw, x0, x1, frame.y(0.0), met1_from=STRAP[0] + 0.05)
            self.strap_points.append(frame.y(0.0))
            frame.box("nsdm", x0 - 0.125, v["n_edge"] - v["n_width"] - 0.125, x1 + 0.125, v["n_edge"] + 0.125)
            frame.box("psdm", x0 - 0.125, v["p_edge"] - 0.125, x1 + 0.125, v["p_edge"] + v["p_width"] + 0.125)
            frame.box("npc", x0, v["n_edge"] + 0.12, x1, v["p_edge"] - 0.12)
            frame.box("nwell", x0 - 0.3, v["p_edge"] - 0.18, x1 + 0.3, v["rail"])
        rail = snap(y0 + t.lower["rail"])
        tie(draw, x0, x1, rail, "nsdm")

        # the spine along the row on met3, down to every cell
        spine_y = pins[lines[0]]["spine"][1]
        draw.box("met3", self.join_x - 0.185, spine_y - TRACK_M3 / 2,
                 max(p["spine"][0] for p in pins.values()) + 0.185, spine_y + TRACK_M3 / 2)
        draw.via2(self.join_x, spine_y)
        return pins, rail

    def band(self):
        draw = self.draw
        self.upper_pins, vdd_up = self.cell_row(UPPER_ROW, self.upper_y)
        self.lower_pins, vdd_low = self.cell_row(LOWER_ROW, self.lower_y)

        # the row drivers reach their switches' gate bars
        y = self.r_gate_y
        for line in UPPER_ROW:
            pin = self.upper_pins[line]
            x = pin["out"]
            draw.box("met2", x - 0.13, pin["out_y"], x + 0.13, y - 0.26)
            draw.via1(x, y - 0.42, "v", "v")
            draw.label("met2", gate_line(line), x, y - 0.8)

        # VDD rails joined past the upper row's end, labelled at the left edge
        x = snap(self.upper_end + 0.5)
        for rail, start in ((vdd_up, EDGE_LEFT), (vdd_low, self.cell_x[LOWER_ROW[0]])):
            draw.box("met1", start, rail - 0.24, x + 0.2, rail + 0.24)
            draw.via1(x, rail, "v", "v")
        draw.box("met2", x - 0.13, vdd_low, x + 0.13, vdd_up)
        draw.label("met1", "VDD", EDGE_LEFT + 0.3, vdd_up)

    # ---- Corridor and the column gate lines ---------------------------------

    def corridor(self):
        """Inputs from the left edge, and the column gate lines out to the left margin and up.

        Every column gate line has the same riser, trunk and drop: each riser
        spans the whole margin between shields, each trunk runs on past its
        drop to one length, and each drop rises to the top of its block.
        """
        draw = self.draw
        lows = {f"COL{c}": self.lower_pins[f"COL{c}"] for c in range(8)}
        trunk_top = snap(self.track_y["gcol7"] + 0.3)
        risers = {c: self.margin[2 * c + 1] for c in range(8)}
        length = snap(max(lows[f"COL{c}"]["out"] - risers[c] for c in range(8)) + 0.3)
        right = snap(max(risers[c] + length for c in range(8)))

        # gate lines: drop, trunk, riser
        for c in range(8):
            name, pin = f"gcol{c}", lows[f"COL{c}"]
            y = self.track_y[name]
            x = pin["out"]
            draw.box("met2", x - 0.13, pin["out_y"], x + 0.13, trunk_top)
            draw.via2(x, y, met3=CORRIDOR_PAD)
            draw.box("met3", risers[c] - 0.185, y - 0.15, risers[c] + length, y + 0.15)
            draw.via2(risers[c], y, met3=CORRIDOR_PAD)
        low, high = snap(self.track_y["COL0"] - 0.3), snap(self.gcol_y[0] + 0.13)
        for k, x in enumerate(self.margin):
            draw.box("met2", x - 0.13, low, x + 0.13, high)
            for j in range(0, len(self.gcol_y), 2) if k % 2 == 0 else [k]:
                draw.via1(x, self.gcol_y[j], "h", "v")

        # inputs: met2 under the strap, met3 along the corridor, met2 to the cell
        for name in [f"COL{c}" for c in range(8)] + UPPER_ROW + ["SPINE"]:
            y = self.track_y[name]
            draw.box("met2", EDGE_LEFT, y - 0.14, ENTRY_X + 0.14, y + 0.14)
            draw.via2(ENTRY_X, y, "h", CORRIDOR_PAD)
            draw.label("met2", name, EDGE_LEFT + 0.3, y)
            if name == "SPINE":
                end = self.join_x
                draw.via2(self.join_x, y, met3=CORRIDOR_PAD)
            else:
                pin = (self.lower_pins if name.startswith("COL") else self.upper_pins)[name]
                end = max(right, pin["in"])
                draw.via2(pin["in"], y, met3=CORRIDOR_PAD)
            draw.box("met3", ENTRY_X - 0.185, y - 0.15, end + 0.185, y + 0.15)
        spines = [self.upper_pins[UPPER_ROW[0]]["spine"][1], self.lower_pins[LOWER_ROW[0]]["spine"][1]]
        draw.box("met2", self.join_x - 0.14, min(spines), self.join_x + 0.14, max(spines))

    # ---- Supply strap -------------------------------------------------------

    def strap(self):
        draw = self.draw
        x0, x1 = STRAP
        draw.box("met3", x0, self.bottom, x1, self.ptap_top + 0.3)
        for y in self.strap_points:
            draw.stack(x0, y)
        draw.label("met3", "VSS", (x0 + x1) / 2, self.bottom + 0.5)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the LIEDA switch banks.")
    parser.add_argument("output", nargs="?", default=str(ROOT / "build" / "layout" / "lieda_tapsel.gds"))
    parser.add_argument("--netlist", default=str(TAPSEL_NETLIST))
    parser.add_argument("--string-netlist", default=str(STRING_NETLIST))
    args = parser.parse_args(argv)

    net = read_tapsel_netlist(args.netlist)
    string_plan = Floorplan(read_string_netlist(args.string_netlist))
    draw = Drawing()
    Tapsel(net, string_plan, draw).build()
    draw.save(args.output)
    box = draw.top.dbbox()
    print(f"lieda_tapsel: {box.width():.3f} x {box.height():.3f} um, {len(draw.drawn)} devices, "
          f"abuts lieda_string placed at x 0, y {STRING_BOTTOM - box.top:.3f}, {args.output}")


if __name__ == "__main__":
    main()
