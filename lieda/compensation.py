# ----------------------------------------------------------------------------
# compensation.py : sizes the string's tap compensation resistors
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import lu_factor, lu_solve
from scipy.optimize import brentq

from .decode import tap_column, tap_row
from .ngspice import Simulation, SimulationError, parse_figures
from .string_netlist import (BEGIN_MARK, COMP_WIDTH_UM, END_MARK, STRING_NETLIST, TAP_COUNT,
                             read_string_netlist, string_node, write_compensation)

ROOT = Path(__file__).resolve().parents[1]
TAPSEL_NETLIST = ROOT / "spice" / "lieda_tapsel.spice"
TAPSEL_BENCH = ROOT / "benches" / "tapsel_ron.sp"
KIT_LIBRARY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice")

class CompensationError(SimulationError):
    pass


# ==== Conditions ============================================================

@dataclass(frozen=True)
class Corner:
    section: str
    vdd: float
    temp: float
    rescap: str


CORNERS = {
    "tt":      Corner("tt", 1.80,  27, "typical"),
    "ss_cold": Corner("ss", 1.62, -40, "high"),
    "ss_hot":  Corner("ss", 1.62,  85, "high"),
    "ff_hot":  Corner("ff", 1.98,  85, "low"),
}

RESCAP_SWAPS = {
    "typical": [],
    "high": [("res_nom", "res_high"), ("cap_nom", "cap_high"),
             ("res_typical__cap_typical", "res_high__cap_high")],
    "low":  [("res_nom", "res_low"), ("cap_nom", "cap_low"),
             ("res_typical__cap_typical", "res_low__cap_low")],
}

REFP_V = 0.75
REFN_V = 0.25
REF_SOURCE_OHM = 10.0

# Amplifier load on each bus, taken as fixed. The estimate is 16 pairs at about
# 1 fF of gate-drain and gate-body charge that the follower does not bootstrap,
# and 16 bus-switch junctions at about 1 fF. An AC block run of the amplifier
# at tt reads 8 to 51 fF a bus as the pairs move with the fine code, about
# 38 fF on average, so the sizing leaves out that movement.
AMP_INPUT_F = 32e-15

# The shortest compensation resistor sets the equalised delay.
COMP_MIN_LENGTH_UM = 2.0
COMP_MAX_LENGTH_UM = 60.0
LENGTH_GRID_UM = 0.01

SINE_SAMPLES = 128
SINE_CYCLES = 7
SWEEP_MV = list(range(250, 751, 25))

# A bus that moves less than this on a step has no delay of its own.
MOVE_THRESHOLD_V = 1e-3


# ==== Decode ================================================================

@dataclass(frozen=True)
class Decode:
    columns: frozenset
    rows_even: frozenset
    rows_odd: frozenset
    top: bool


def decode(k):
    if not 0 <= k <= 63:
        raise CompensationError(f"coarse code {k} out of range")
    if k == 63:
        return Decode(frozenset({0}), frozenset(), frozenset({7}), True)
    even, odd = (k, k + 1) if k % 2 == 0 else (k + 1, k)
    return Decode(frozenset({tap_column(k), tap_column(k + 1)}),
                  frozenset({tap_row(even)}), frozenset({tap_row(odd)}), False)


def sine_codes():
    # Halves round up. Sample 64 is exactly 511.5 in exact arithmetic.
    n = np.arange(SINE_SAMPLES)
    x = 511.5 + 511.5 * np.sin(2 * np.pi * SINE_CYCLES * n / SINE_SAMPLES)
    return np.floor(x + 0.5).astype(int)



# ==== ngspice ===============================================================

def kit_section(corner):
    try:
        text = KIT_LIBRARY.read_text()
    except OSError as err:
        raise CompensationError(f"cannot read the kit library {KIT_LIBRARY}: {err}") from err
    section = corner.section
    match = re.search(rf"^\.lib\s+{section}\s*\n(.*?)^\.endl\s+{section}\b", text, re.M | re.S)
    if not match:
        raise CompensationError(f"section {section} not found in {KIT_LIBRARY}")
    body = match.group(1)
    for old, new in RESCAP_SWAPS[corner.rescap]:
        if old not in body:
            raise CompensationError(f"section {section} has no '{old}' to swap")
        body = body.replace(old, new)

    def absolute(m):
        target = Path(m.group(2))
        if not target.is_absolute():
            target = KIT_LIBRARY.parent / target
        if not target.exists():
            raise CompensationError(f"kit file {target} does not exist")
        return f'{m.group(1)}"{target}"'

    return re.sub(r'^(\.include\s+)"?([^"\s]+)"?', absolute, body, flags=re.M)


def deck_header(corner, title):
    return [title, kit_section(corner),
            f".param vdd={corner.vdd} refp={REFP_V} refn={REFN_V}",
            f".temp {corner.temp}"]


# ==== Resistor characterisation =============================================

CHARACTERISATION_LENGTHS = (2.0, 20.0, 9.0)


class ResistorModel:
    """res_high_po at one corner, affine in length at each width."""

    def __init__(self, table):
        self.table = table

    def resistance(self, width, length):
        (r0, r1), _ = self._fit(width)
        return r0 + r1 * length

    def end_capacitance(self, width, length):
        _, (c0, c1) = self._fit(width)
        return c0 + c1 * length

    def _fit(self, width):
        key = round(width, 4)
        if key not in self.table:
            raise CompensationError(f"width {width} um was not characterised")
        return self.table[key]


def characterisation_deck(corner, widths):
    lines = deck_header(corner, "res_high_po at the corner")
    control = [".control", "op"]
    index = 0
    for width in widths:
        for length in CHARACTERISATION_LENGTHS:
            lines.append(f"V{index} r{index} 0 1")
            lines.append(f"X{index} r{index} 0 0 sky130_fd_pr__res_high_po w={width} l={length}")
            control += [f"let x = -1 / i(V{index})", f'echo "r{index}_ohm = $&x"',
                        f"let x = 1e15 * @c.x{index}.xc0.c0[capacitance]", f'echo "c{index}_ff = $&x"']
            index += 1
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def resistor_model(figures, widths):
    table = {}
    index = 0
    l0, l1, l2 = CHARACTERISATION_LENGTHS
    for width in widths:
        r = [figures[f"r{index + i}_ohm"] for i in range(3)]
        c = [figures[f"c{index + i}_ff"] * 1e-15 for i in range(3)]
        index += 3
        r_slope = (r[1] - r[0]) / (l1 - l0)
        c_slope = (c[1] - c[0]) / (l1 - l0)
        r_fit = (r[0] - r_slope * l0, r_slope)
        c_fit = (c[0] - c_slope * l0, c_slope)
        if (abs(r_fit[0] + r_fit[1] * l2 - r[2]) > 1e-4 * r[2]
                or abs(c_fit[0] + c_fit[1] * l2 - c[2]) > 1e-3 * c[2]):
            raise CompensationError(f"res_high_po at w={width} is not affine in length")
        if r_slope <= 0 or c_slope <= 0:
            raise CompensationError(f"res_high_po at w={width}: non-physical characterisation")
        table[round(width, 4)] = (r_fit, c_fit)
    return ResistorModel(table)


# ==== Switch banks from the block run =======================================

TAPSEL_CAPACITANCES = ["cbus_off_ff", "ctap_off_ff", "cbus_row_ff", "cbus_path_ff", "cbus_top_ff"]
TAPSEL_CURVES = ["ron_even", "rcol_even", "ron_odd", "rcol_odd", "ron_top", "rtop_tap"]


def tapsel_deck(corner):
    try:
        bench = TAPSEL_BENCH.read_text().splitlines()
    except OSError as err:
        raise CompensationError(f"cannot read {TAPSEL_BENCH}: {err}") from err
    if not bench:
        raise CompensationError(f"{TAPSEL_BENCH} is empty")
    lines = deck_header(corner, bench[0]) + [f'.include "{TAPSEL_NETLIST}"'] + bench[1:]
    return "\n".join(lines) + "\n"


def tapsel_expected():
    names = [f"{curve}_ohm_{mv}" for curve in TAPSEL_CURVES for mv in SWEEP_MV]
    return names + TAPSEL_CAPACITANCES


@dataclass
class Tapsel:
    volts: np.ndarray
    curves: dict
    bus_f: float
    line_f: float
    tap_off_f: float
    column_on_f: float
    link_f: float

    @classmethod
    def from_figures(cls, figures):
        volts = np.array(SWEEP_MV) * 1e-3
        curves = {c: np.array([figures[f"{c}_ohm_{mv}"] for mv in SWEEP_MV]) for c in TAPSEL_CURVES}
        for name, curve in curves.items():
            if np.any(curve <= 0):
                raise CompensationError(f"tapsel run: non-positive resistance in {name}")
        for path, part in (("ron_even", "rcol_even"), ("ron_odd", "rcol_odd"), ("ron_top", "rtop_tap")):
            if np.any(curves[part] >= curves[path]):
                raise CompensationError(f"tapsel run: {part} is not a part of {path}")
        c = {name: figures[name] * 1e-15 for name in TAPSEL_CAPACITANCES}
        line = c["cbus_row_ff"] - c["cbus_off_ff"]
        column_on = c["cbus_path_ff"] - c["cbus_row_ff"] - c["ctap_off_ff"]
        link = c["cbus_top_ff"] - c["cbus_off_ff"] - c["ctap_off_ff"]
        if min(c.values()) <= 0 or line <= 0 or column_on < 0 or link <= 0:
            raise CompensationError(f"tapsel run: inconsistent capacitances {figures}")
        return cls(volts, curves, c["cbus_off_ff"], line, c["ctap_off_ff"], column_on, link)

    def resistance(self, curve, volts):
        if not self.volts[0] - 1e-9 <= volts <= self.volts[-1] + 1e-9:
            raise CompensationError(f"tap voltage {volts:.4f} V outside the switch sweep")
        return float(np.interp(volts, self.volts, self.curves[curve]))

    def column(self, tap, volts):
        return self.resistance("rcol_even" if tap % 2 == 0 else "rcol_odd", volts)

    def row(self, tap, volts):
        path, part = ("ron_even", "rcol_even") if tap % 2 == 0 else ("ron_odd", "rcol_odd")
        return self.resistance(path, volts) - self.resistance(part, volts)

    def top(self, volts):
        inner = self.resistance("rtop_tap", volts)
        return inner, self.resistance("ron_top", volts) - inner


# ==== Network ===============================================================

def settle_linear(lu, c, source, start):
    """Final voltages and error areas of C dv/dt = source - G v from start.

    lu is G factored. The area of node i, the integral of its distance to
    the final value, is (G^-1 C (v_final - v_start))_i, so the Elmore delay
    of a node is its area over its move.
    """
    final = lu_solve(lu, source)
    return final, lu_solve(lu, c @ (final - start))


GROUND = {"VSS", "0", "GND"}


def line_node(tap):
    return f"tapsel.line_{'e' if tap % 2 == 0 else 'o'}{tap_row(tap)}"


def bus_node(tap):
    return "tapsel.BUSE" if tap % 2 == 0 else "tapsel.BUSO"


class Network:
    """Linear RC model of string, compensation and switch banks."""

    def __init__(self, netlist, resistors, tapsel):
        self.netlist = netlist
        self.resistors = resistors
        self.tapsel = tapsel
        names = []
        for element in netlist.resistors + netlist.capacitors + list(netlist.compensation.values()):
            for node in (element.a, element.b):
                if node not in GROUND and node not in names:
                    names.append(node)
        for tap in range(TAP_COUNT):
            for node in (string_node(tap), f"TAP{tap}"):
                if node not in names:
                    raise CompensationError(f"node {node} is missing from the string netlist")
        names += [f"tapsel.line_{p}{r}" for p in "eo" for r in range(8)]
        names += ["tapsel.link64", "tapsel.BUSE", "tapsel.BUSO"]
        self.names = names
        self.index = {name: i for i, name in enumerate(names)}
        n = len(names)

        self.g_static = np.zeros((n, n))
        self.c_static = np.zeros((n, n))
        self.source = np.zeros(n)
        for res in netlist.resistors:
            self._resistor(self.g_static, res.a, res.b,
                           resistors.resistance(res.width, res.length))
            cap = resistors.end_capacitance(res.width, res.length)
            self._capacitor(self.c_static, res.a, "VSS", cap)
            self._capacitor(self.c_static, res.b, "VSS", cap)
        for cap in netlist.capacitors:
            self._capacitor(self.c_static, cap.a, cap.b, cap.farads)
        for port, volts in (("REFP", REFP_V), ("REFN", REFN_V)):
            self.g_static[self.index[port], self.index[port]] += 1 / REF_SOURCE_OHM
            self.source[self.index[port]] += volts / REF_SOURCE_OHM
        for tap in range(TAP_COUNT):
            self._capacitor(self.c_static, f"TAP{tap}", "VSS", tapsel.tap_off_f)
        for r in range(8):
            for p in "eo":
                self._capacitor(self.c_static, f"tapsel.line_{p}{r}", "VSS", tapsel.line_f)
        for bus in ("tapsel.BUSE", "tapsel.BUSO"):
            self._capacitor(self.c_static, bus, "VSS", tapsel.bus_f + AMP_INPUT_F)
        self._capacitor(self.c_static, "tapsel.link64", "VSS", tapsel.link_f)

        self._cache = {}
        self.use_lengths([netlist.compensation[t].length if t in netlist.compensation
                          else COMP_MIN_LENGTH_UM for t in range(TAP_COUNT)])
        self.tap_volts = self._string_voltages()

    def use_lengths(self, lengths):
        self.lengths = np.array(lengths, dtype=float)
        self._cache.clear()

    # stamps
    def _resistor(self, g, a, b, ohms):
        if ohms <= 0:
            raise CompensationError(f"non-positive resistance between {a} and {b}")
        self._stamp(g, a, b, 1.0 / ohms)

    def _capacitor(self, c, a, b, farads):
        self._stamp(c, a, b, farads)

    def _stamp(self, matrix, a, b, value):
        ia = None if a in GROUND else self.index[a]
        ib = None if b in GROUND else self.index[b]
        if ia is not None:
            matrix[ia, ia] += value
        if ib is not None:
            matrix[ib, ib] += value
        if ia is not None and ib is not None:
            matrix[ia, ib] -= value
            matrix[ib, ia] -= value

    def _string_voltages(self):
        string = [self.index[string_node(t)] for t in range(TAP_COUNT)]
        # compensation resistors and switches carry no DC current
        keep = [i for i in range(len(self.names)) if not self.names[i].startswith(("TAP", "tapsel."))]
        volts = np.zeros(len(self.names))
        volts[keep] = np.linalg.solve(self.g_static[np.ix_(keep, keep)], self.source[keep])
        return volts[string]

    def _compensated(self, lengths):
        g = self.g_static.copy()
        c = self.c_static.copy()
        for tap, length in enumerate(lengths):
            a, b = string_node(tap), f"TAP{tap}"
            self._resistor(g, a, b, self.resistors.resistance(COMP_WIDTH_UM, length))
            cap = self.resistors.end_capacitance(COMP_WIDTH_UM, length)
            self._capacitor(c, a, "VSS", cap)
            self._capacitor(c, b, "VSS", cap)
        return g, c

    def switches(self, k):
        """Closed switches for coarse code k, as (node, node, ohms), and their extra load."""
        selected = decode(k)
        closed = []
        extra = []
        for tap in range(64):
            if tap_column(tap) not in selected.columns:
                continue
            volts = self.tap_volts[tap]
            line = line_node(tap)
            closed.append((f"TAP{tap}", line, self.tapsel.column(tap, volts)))
            extra += [(f"TAP{tap}", 0.5 * self.tapsel.column_on_f), (line, 0.5 * self.tapsel.column_on_f)]
            rows = selected.rows_even if tap % 2 == 0 else selected.rows_odd
            if tap_row(tap) in rows:
                closed.append((line, bus_node(tap), self.tapsel.row(tap, volts)))
        if selected.top:
            inner, outer = self.tapsel.top(self.tap_volts[64])
            closed.append(("TAP64", "tapsel.link64", inner))
            closed.append(("tapsel.link64", "tapsel.BUSE", outer))
        return closed, extra

    def taps_on_buses(self, k):
        """Taps that reach BUSE and BUSO at coarse code k."""
        closed, _ = self.switches(k)
        adjacency = {}
        for a, b, _ in closed:
            adjacency.setdefault(a, set()).add(b)
            adjacency.setdefault(b, set()).add(a)
        found = {}
        for bus in ("tapsel.BUSE", "tapsel.BUSO"):
            seen, todo = {bus}, [bus]
            while todo:
                for nxt in adjacency.get(todo.pop(), ()):
                    if nxt not in seen:
                        seen.add(nxt)
                        todo.append(nxt)
            taps = sorted(int(n[3:]) for n in seen if n.startswith("TAP"))
            if len(taps) != 1:
                raise CompensationError(f"code k = {k}: {bus} reaches taps {taps}")
            found[bus] = taps[0]
        return found

    def system(self, k, lengths=None):
        if lengths is None and k in self._cache:
            return self._cache[k]
        g, c = self._compensated(self.lengths if lengths is None else lengths)
        closed, extra = self.switches(k)
        for a, b, ohms in closed:
            self._resistor(g, a, b, ohms)
        for node, farads in extra:
            self._capacitor(c, node, "VSS", farads)
        active = np.flatnonzero(np.any(g != 0, axis=1))
        idle = np.setdiff1d(np.arange(len(self.names)), active)
        if np.any(c[np.ix_(active, idle)] != 0):
            raise CompensationError("a floating node is coupled to the driven network")
        result = (lu_factor(g[np.ix_(active, active)]), c[np.ix_(active, active)], active)
        if lengths is None:
            self._cache[k] = result
        return result

    def settle(self, k, volts, lengths=None):
        """Step to coarse code k from node voltages volts: final voltages and error areas."""
        lu, c, active = self.system(k, lengths)
        final = volts.copy()
        area = np.zeros_like(volts)
        final[active], area[active] = settle_linear(lu, c, self.source[active], volts[active])
        return final, area

    def step_delay(self, tap, lengths):
        """Elmore delay of tap's bus on a common coarse step.

        Both selected paths, row line and bus each (link64 for tap 64), start
        1 V away from their taps and the rest of the network is settled. Both
        buses move about equally on the large steps of a sine, and the charge
        of the other bus flows through the shared string, so it is counted.
        """
        k = min(tap, 63)
        lu, c, active = self.system(k, lengths)
        where = {name: i for i, name in enumerate(np.array(self.names)[active])}
        displaced = np.zeros(len(active))
        for bus, on_bus in self.taps_on_buses(k).items():
            displaced[where["tapsel.link64" if on_bus == 64 else line_node(on_bus)]] = 1.0
            displaced[where[bus]] = 1.0
        return lu_solve(lu, c @ displaced)[where[bus_node(tap)]]


# ==== Sizing ================================================================

def size_compensation(network):
    lengths = np.full(TAP_COUNT, COMP_MIN_LENGTH_UM)

    def delay(tap, length):
        trial = lengths.copy()
        trial[tap] = length
        return network.step_delay(tap, trial)

    for _ in range(3):
        target = max(delay(t, COMP_MIN_LENGTH_UM) for t in range(TAP_COUNT)
                     if lengths[t] <= COMP_MIN_LENGTH_UM + 1e-9)
        for tap in range(TAP_COUNT):
            low = delay(tap, COMP_MIN_LENGTH_UM) - target
            if low >= 0:
                lengths[tap] = COMP_MIN_LENGTH_UM
                continue
            if delay(tap, COMP_MAX_LENGTH_UM) - target < 0:
                raise CompensationError(f"tap {tap} needs more than {COMP_MAX_LENGTH_UM} um")
            lengths[tap] = brentq(lambda x: delay(tap, x) - target,
                                  COMP_MIN_LENGTH_UM, COMP_MAX_LENGTH_UM, xtol=1e-5)
    return np.round(lengths / LENGTH_GRID_UM) * LENGTH_GRID_UM


# ==== Evaluation on the test sine ===========================================

@dataclass
class Step:
    sample: int
    code: int
    delays: list
    area: float
    move: float


def sine_steps(network, lengths=None):
    """Elmore delays at the amplifier input over the test sine's coarse steps.

    Each bus that moves gets its area over its step. The even-weighted input,
    the sum of both areas over the sum of both steps, carries the disturbance
    of a bus that holds its tap.
    """
    codes = sine_codes()
    coarse = codes >> 4
    volts = np.zeros(len(network.names))
    for r in range(8):
        row_mean = network.tap_volts[8 * r:8 * r + 8].mean()
        for p in "eo":
            volts[network.index[f"tapsel.line_{p}{r}"]] = row_mean
    volts, _ = network.settle(coarse[-1], volts, lengths)
    buses = [network.index["tapsel.BUSE"], network.index["tapsel.BUSO"]]
    steps = []
    for record in (False, True):
        for n in range(SINE_SAMPLES):
            if coarse[n] == coarse[n - 1]:
                continue
            network.taps_on_buses(coarse[n])  # raises unless each bus reaches one tap
            final, area = network.settle(coarse[n], volts, lengths)
            moves = final[buses] - volts[buses]
            delays = [area[b] / m for b, m in zip(buses, moves) if abs(m) > MOVE_THRESHOLD_V]
            if abs(moves.sum()) > MOVE_THRESHOLD_V:
                delays.append(area[buses].sum() / moves.sum())
            volts = final
            if record:
                steps.append(Step(n, int(codes[n]), delays, abs(area[buses].sum()), abs(moves.sum())))
    return steps


def spread(steps):
    values = [d for s in steps for d in s.delays]
    if not values:
        raise CompensationError("the test sine made no coarse step")
    return max(values) - min(values), float(np.mean(values))


def switch_change(tapsel, reference, network):
    """Spread over taps of the switch resistance change from tt, times its load."""
    line_and_bus = tapsel.line_f + 0.5 * tapsel.column_on_f + tapsel.bus_f + AMP_INPUT_F
    bus = tapsel.bus_f + AMP_INPUT_F
    change = []
    for tap in range(64):
        volts = network.tap_volts[tap]
        column = tapsel.column(tap, volts) - reference.column(tap, volts)
        row = tapsel.row(tap, volts) - reference.row(tap, volts)
        change.append(column * line_and_bus + row * bus)
    inner, outer = tapsel.top(network.tap_volts[64])
    inner_tt, outer_tt = reference.top(network.tap_volts[64])
    change.append((inner - inner_tt) * (tapsel.link_f + bus) + (outer - outer_tt) * bus)
    return max(change) - min(change)


# ==== Command line ==========================================================

def characterise(corner_name, netlist, folder):
    corner = CORNERS[corner_name]
    widths = sorted({round(r.width, 4) for r in netlist.resistors} | {COMP_WIDTH_UM})
    expected = [f"{kind}{i}_{unit}" for i in range(3 * len(widths))
                for kind, unit in (("r", "ohm"), ("c", "ff"))]
    runs = [Simulation(characterisation_deck(corner, widths), folder, f"resistors_{corner_name}")]
    try:
        runs.append(Simulation(tapsel_deck(corner), folder, f"tapsel_{corner_name}"))
        resistors = resistor_model(runs[0].figures(expected), widths)
        tapsel = Tapsel.from_figures(runs[1].figures(tapsel_expected()))
    finally:
        for run in runs:
            run.stop()
    return resistors, tapsel


def report(corner_name, network, steps, uncompensated, switch_ns):
    total, mean = spread(steps)
    bare, _ = spread(uncompensated)
    print(f"corner {corner_name}: Elmore delay (first moment) at the amplifier input "
          f"over {len(steps)} coarse steps of the test sine")
    print("weighted: both buses' error area over both buses' move in the code range")
    print(f"{'codes':>11} {'steps':>6} {'min ns':>8} {'max ns':>8} {'weighted':>9}")
    for low in range(0, 1024, 128):
        chosen = [s for s in steps if low <= s.code < low + 128]
        values = [d for s in chosen for d in s.delays]
        if values:
            weighted = sum(s.area for s in chosen) / sum(s.move for s in chosen)
            print(f"{low:>5}-{low + 127:<5} {len(chosen):>6} {min(values) * 1e9:8.4f} "
                  f"{max(values) * 1e9:8.4f} {weighted * 1e9:9.4f}")
    ohms = [network.resistors.resistance(COMP_WIDTH_UM, x) for x in network.lengths]
    print(f"delay_mean_ns = {mean * 1e9:.4f}")
    print(f"delay_spread_ns = {total * 1e9:.4f}")
    print("uncompensated: every compensation resistor at the mean length")
    print(f"delay_spread_uncompensated_ns = {bare * 1e9:.4f}")
    if switch_ns is not None:
        print(f"switch_change_ns = {switch_ns * 1e9:.4f}")
    print(f"comp_min_ohm = {min(ohms):.1f}")
    print(f"comp_max_ohm = {max(ohms):.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lieda.compensation")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--write", action="store_true",
                        help="size at this corner and rewrite the generated lines (tt only)")
    args = parser.parse_args(argv)
    if args.write and args.corner != "tt":
        parser.error("--write sizes at tt only")

    try:
        netlist = read_string_netlist()
        with tempfile.TemporaryDirectory(prefix="lieda_comp_") as folder:
            resistors, tapsel = characterise(args.corner, netlist, folder)
            reference = None
            if args.corner != "tt":
                reference = Tapsel.from_figures(
                    Simulation(tapsel_deck(CORNERS["tt"]), folder, "tapsel_tt").figures(tapsel_expected()))
        network = Network(netlist, resistors, tapsel)
        if args.write:
            if len(netlist.compensation) not in (0, TAP_COUNT):
                raise CompensationError("the generated lines hold some taps but not all")
            network.use_lengths(size_compensation(network))
            ohms = [resistors.resistance(COMP_WIDTH_UM, x) for x in network.lengths]
            write_compensation(network.lengths, ohms)
            print(f"wrote {TAP_COUNT} compensation resistors to {STRING_NETLIST.relative_to(ROOT)}")
        elif len(netlist.compensation) != TAP_COUNT:
            raise CompensationError(f"{STRING_NETLIST.name} holds {len(netlist.compensation)} "
                                    f"compensation resistors, not {TAP_COUNT}")
        steps = sine_steps(network)
        flat = np.full(TAP_COUNT, network.lengths.mean())
        uncompensated = sine_steps(network, flat)
        switch_ns = switch_change(tapsel, reference, network) if reference else None
        report(args.corner, network, steps, uncompensated, switch_ns)
    except SimulationError as err:
        print(f"compensation: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
