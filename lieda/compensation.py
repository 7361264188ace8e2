# ----------------------------------------------------------------------------
# compensation.py : sizes the string's tap compensation resistors
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import lu_solve
from scipy.optimize import least_squares, minimize

from . import kit
from .blockruns import characterise
from .ngspice import SimulationError
from .rcnetwork import PAIRS, Network, pairs_on_buso
from .spectrum import test_codes
from .stepdelay import common_delay, weighted_deviations
from .string_netlist import (COMP_WIDTH_UM, EXTRACTED_NETLIST, STRING_NETLIST, TAP_COUNT,
                             read_extracted, read_string_netlist, string_node, write_compensation)

ROOT = Path(__file__).resolve().parents[1]
RUN_FOLDER = ROOT / "build" / "compensation"

# The middle taps, where the string's own resistance peaks, want less than
# any resistor at all. The heads' li1 reaches 0.08 um into each end of the
# body, and Magic refuses a body narrower than 0.35 um between them, so the
# shortest drawn resistor is 0.6 um.
COMP_MIN_LENGTH_UM = 0.6
SIZING_CORNERS = ("tt", "ss_cold")
COMP_MAX_LENGTH_UM = 60.0
LENGTH_GRID_UM = 0.01
SIZING_ITERATIONS = 200

# A bus that moves less than half a tap on a step has no delay of its own.
MOVE_THRESHOLD_V = 3.9e-3


class CompensationError(SimulationError):
    pass


# ==== Steps of the test sine ================================================

@dataclass
class Step:
    sample: int
    code: int
    previous: int
    input_move: float
    input_area: float
    bus_moves: np.ndarray
    bus_areas: np.ndarray

    def bus_delays(self):
        """(BUSE, BUSO) delays, None for a bus that holds its tap."""
        return [area / move if abs(move) > MOVE_THRESHOLD_V else None
                for move, area in zip(self.bus_moves, self.bus_areas)]


def input_weights(k, m):
    on_buso = pairs_on_buso(k, m)
    return np.array([PAIRS - on_buso, on_buso]) / PAIRS


def sine_steps(network, lengths=None, codes=None, gradient=False):
    """Every coarse step of the test sine, each from the node voltages the last step left.

    Row lines that a step does not connect keep their charge, so a step that
    changes columns recharges all sixteen lines and one that changes rows
    does not. The sine runs once to set that memory and is recorded the
    second time. The amplifier's input is the pair-weighted mean of the
    buses at the new code, and its area over its move is the step's delay.
    With gradient, the derivative of each input area against every
    compensation length is returned too.
    """
    codes = test_codes() if codes is None else np.asarray(codes)
    lengths = network.lengths if lengths is None else np.asarray(lengths, dtype=float)
    volts = np.zeros(len(network.names))
    for r in range(8):
        row_mean = network.tap_volts[8 * r:8 * r + 8].mean()
        for p in "eo":
            volts[network.index[f"tapsel.line_{p}{r}"]] = row_mean
    last = codes[-1]
    volts, _, _ = network.settle(last >> 4, last & 15, volts, lengths)
    buses = network.buses
    steps, rows = [], []
    for record in (False, True):
        for n in range(len(codes)):
            code, previous = int(codes[n]), int(codes[n - 1])
            if code >> 4 == previous >> 4:
                continue
            k, m = code >> 4, code & 15
            network.taps_on_buses(k)
            final, area, system = network.settle(k, m, volts, lengths)
            weights = input_weights(k, m)
            before = input_weights(previous >> 4, previous & 15) @ volts[buses]
            if record:
                steps.append(Step(n, code, previous, weights @ final[buses] - before,
                                  weights @ area[buses], final[buses] - volts[buses], area[buses]))
                if gradient:
                    rows.append(area_gradient(network, lengths, system, weights, final - volts))
            volts = final
    if not steps:
        raise CompensationError("the test sine made no coarse step")
    return (steps, np.array(rows)) if gradient else steps


def area_gradient(network, lengths, system, weights, moves):
    """d(input area)/d(length) for every compensation resistor, by the adjoint."""
    lu, c, active = system
    where = {node: i for i, node in enumerate(active)}
    move = moves[active]
    x = lu_solve(lu, c @ move)
    w = np.zeros(len(active))
    for bus, weight in zip(network.buses, weights):
        w[where[bus]] = weight
    y = lu_solve(lu, w)
    slope_r = network.resistors.ohms_per_um(COMP_WIDTH_UM)
    slope_c = network.resistors.farads_per_um(COMP_WIDTH_UM)
    out = np.zeros(TAP_COUNT)
    for tap in range(TAP_COUNT):
        a = where[network.index[string_node(tap)]]
        b = where[network.index[f"TAP{tap}"]]
        ohms = network.resistors.resistance(COMP_WIDTH_UM, lengths[tap])
        out[tap] = (slope_r / ohms ** 2 * (y[a] - y[b]) * (x[a] - x[b])
                    + slope_c * (y[a] * move[a] + y[b] * move[b]))
    return out


# ==== Figures ===============================================================

@dataclass
class Figures:
    delay: float
    weighted_spread: float
    bus_spread: float
    bus_low: float
    bus_high: float


def input_arrays(steps):
    return (np.array([s.input_area for s in steps]), np.array([s.input_move for s in steps]))


def figures(steps):
    areas, moves = input_arrays(steps)
    delay = common_delay(areas, moves)
    deviations = weighted_deviations(areas, moves, delay)
    bus = [d for s in steps for d in s.bus_delays() if d is not None]
    if not bus:
        raise CompensationError("no bus moved on the test sine")
    return Figures(delay, float(deviations.max() - deviations.min()),
                   max(bus) - min(bus), min(bus), max(bus))


# ==== Sizing ================================================================

def size_compensation(networks, start, low=COMP_MIN_LENGTH_UM):
    """Lengths that minimise the size-weighted delay deviations of the sine's steps at every corner given.

    A least-squares fit comes first. A step's residual is its input area less
    its corner's common delay times its move, in ns over the largest move,
    so that each step counts by its size. The widest band of deviations over
    the corners, the reported figure, is then narrowed from there.
    """
    start = np.clip(np.asarray(start, dtype=float), low, COMP_MAX_LENGTH_UM)
    moves = [input_arrays(sine_steps(n, start))[1] for n in networks]
    scales = [1e9 / np.abs(m).max() for m in moves]
    count = len(networks)

    def residuals(x):
        out = []
        for i, network in enumerate(networks):
            areas, _ = input_arrays(sine_steps(network, x[:TAP_COUNT]))
            out.append((areas - x[TAP_COUNT + i] * moves[i]) * scales[i])
        return np.concatenate(out)

    def jacobian(x):
        blocks = []
        for i, network in enumerate(networks):
            _, rows = sine_steps(network, x[:TAP_COUNT], gradient=True)
            delay = np.zeros((len(moves[i]), count))
            delay[:, i] = -moves[i]
            blocks.append(np.column_stack([rows, delay]) * scales[i])
        return np.vstack(blocks)

    delays = [common_delay(*input_arrays(sine_steps(n, start))) for n in networks]
    bounds = (np.append(np.full(TAP_COUNT, low), np.full(count, -np.inf)),
              np.append(np.full(TAP_COUNT, COMP_MAX_LENGTH_UM), np.full(count, np.inf)))
    result = least_squares(residuals, np.append(start, delays), jac=jacobian, bounds=bounds,
                           x_scale=np.append(np.full(TAP_COUNT, 1.0), np.full(count, 1e-10)),
                           max_nfev=SIZING_ITERATIONS, ftol=1e-10, xtol=1e-10)
    if result.status <= 0:
        raise CompensationError(f"the sizing did not converge: {result.message}")
    lengths = narrow_spread(networks, result.x[:TAP_COUNT], low)
    return np.round(lengths / LENGTH_GRID_UM) * LENGTH_GRID_UM


def deviations(network, lengths, gradient=False):
    """Size-weighted deviations in ns, as figures() takes them, and their gradient."""
    found = sine_steps(network, lengths, gradient=gradient)
    steps, rows = found if gradient else (found, None)
    areas, moves = input_arrays(steps)
    sign = np.sign(moves) / np.abs(moves).max() * 1e9
    values = (areas - common_delay(areas, moves) * moves) * sign
    if not gradient:
        return values
    delay_rows = moves @ rows / (moves @ moves)
    return values, (rows - np.outer(moves, delay_rows)) * sign[:, None]


def widest_band(networks, lengths):
    return max(np.ptp(deviations(n, lengths)) for n in networks)


def narrow_spread(networks, start, low):
    """Minimise the widest band of deviations over the corners, from start.

    The unknowns are the lengths, an upper and a lower edge of each corner's
    band, and the widest band, which is the objective.
    """
    count = len(networks)
    size = TAP_COUNT + 2 * count + 1
    memo = {}

    def evaluated(x):
        key = x[:TAP_COUNT].tobytes()
        if key not in memo:
            memo.clear()
            memo[key] = [deviations(n, x[:TAP_COUNT], True) for n in networks]
        return memo[key]

    def objective(x):
        return x[-1]

    def objective_gradient(x):
        out = np.zeros(size)
        out[-1] = 1.0
        return out

    def inside(x):
        out = []
        for i, (values, _) in enumerate(evaluated(x)):
            upper, lower = x[TAP_COUNT + 2 * i], x[TAP_COUNT + 2 * i + 1]
            out += [upper - values, values - lower, [x[-1] - upper + lower]]
        return np.concatenate(out)

    def inside_gradient(x):
        out = []
        for i, (_, rows) in enumerate(evaluated(x)):
            steps = rows.shape[0]
            upper = np.zeros((steps, size))
            upper[:, :TAP_COUNT] = -rows
            upper[:, TAP_COUNT + 2 * i] = 1.0
            lower = np.zeros((steps, size))
            lower[:, :TAP_COUNT] = rows
            lower[:, TAP_COUNT + 2 * i + 1] = -1.0
            band = np.zeros((1, size))
            band[0, -1], band[0, TAP_COUNT + 2 * i], band[0, TAP_COUNT + 2 * i + 1] = 1.0, -1.0, 1.0
            out += [upper, lower, band]
        return np.vstack(out)

    start = np.asarray(start, dtype=float)
    edges = []
    for network in networks:
        values = deviations(network, start)
        edges += [values.max(), values.min()]
    before = widest_band(networks, start)
    x0 = np.concatenate([start, edges, [before]])
    bounds = [(low, COMP_MAX_LENGTH_UM)] * TAP_COUNT + [(None, None)] * (2 * count + 1)
    result = minimize(objective, x0, jac=objective_gradient, method="SLSQP", bounds=bounds,
                      constraints=[{"type": "ineq", "fun": inside, "jac": inside_gradient}],
                      options={"maxiter": SIZING_ITERATIONS, "ftol": 1e-7})
    lengths = np.clip(result.x[:TAP_COUNT], low, COMP_MAX_LENGTH_UM)
    return lengths if widest_band(networks, lengths) < before else start


def switch_change(tapsel, reference, network):
    """Spread over taps of the switch resistance change from the reference, times its load."""
    amp = float(np.mean(network.amp.buse_f))
    line_and_bus = tapsel.line_f + 0.5 * tapsel.column_on_f + tapsel.bus_f + amp
    bus = tapsel.bus_f + amp
    change = []
    for tap in range(64):
        volts = network.tap_volts[tap]
        column = tapsel.column(tap, volts) - reference.column(tap, volts)
        row = tapsel.row(tap, volts) - reference.row(tap, volts)
        change.append(column * line_and_bus + row * bus)
    inner, outer = tapsel.top(network.tap_volts[64])
    inner_ref, outer_ref = reference.top(network.tap_volts[64])
    change.append((inner - inner_ref) * (tapsel.link_f + bus) + (outer - outer_ref) * bus)
    return max(change) - min(change)


# ==== Report ================================================================

def report(corner_name, network, steps, equal_steps, switch_ns, source):
    sized, equal = figures(steps), figures(equal_steps)
    print(f"corner {corner_name}: delay (first moment) at the amplifier input over "
          f"{len(steps)} coarse steps of the test sine, linear RC model, {source}")
    print("input: pair-weighted mean of the buses; weighted: each step's delay less the common")
    print("delay, times the step's size over the largest step's")
    deviations = weighted_deviations(*input_arrays(steps))
    print(f"{'codes':>11} {'steps':>6} {'bus min ns':>11} {'bus max ns':>11} "
          f"{'weighted min':>13} {'weighted max':>13}")
    for low in range(0, 1024, 128):
        chosen = [i for i, s in enumerate(steps) if low <= s.code < low + 128]
        bus = [d for i in chosen for d in steps[i].bus_delays() if d is not None]
        if chosen and bus:
            print(f"{low:>5}-{low + 127:<5} {len(chosen):>6} {min(bus) * 1e9:11.4f} {max(bus) * 1e9:11.4f} "
                  f"{(sized.delay + deviations[chosen].min()) * 1e9:13.4f} "
                  f"{(sized.delay + deviations[chosen].max()) * 1e9:13.4f}")
    ohms = network.compensation_ohms()
    print(f"delay_common_ns = {sized.delay * 1e9:.4f}")
    print(f"delay_weighted_spread_ns = {sized.weighted_spread * 1e9:.4f}")
    print(f"delay_bus_spread_ns = {sized.bus_spread * 1e9:.4f}")
    print(f"every compensation resistor at the mean length, {network.lengths.mean():.2f} um")
    print(f"delay_equal_common_ns = {equal.delay * 1e9:.4f}")
    print(f"delay_equal_weighted_spread_ns = {equal.weighted_spread * 1e9:.4f}")
    print(f"delay_equal_bus_spread_ns = {equal.bus_spread * 1e9:.4f}")
    if switch_ns is not None:
        print(f"switch_change_ns = {switch_ns * 1e9:.4f}")
    print(f"comp_min_um = {network.lengths.min():.2f}")
    print(f"comp_max_um = {network.lengths.max():.2f}")
    print(f"comp_min_ohm = {ohms.min():.1f}")
    print(f"comp_max_ohm = {ohms.max():.1f}")
    return sized, equal


# ==== Command line ==========================================================

def load_network(corner_name, extracted=None, lengths=None):
    corner = kit.corner(corner_name)
    schematic = read_string_netlist()
    netlist = schematic if extracted is None else read_extracted(extracted, schematic)
    widths = sorted({round(r.width, 4) for r in netlist.resistors} | {COMP_WIDTH_UM})
    reference = kit.corner("tt") if corner_name != "tt" else None
    folder = RUN_FOLDER / corner_name
    resistors, tapsel, amp, tapsel_tt = characterise(corner, corner_name, widths, folder, reference)
    network = Network(netlist, resistors, tapsel, amp, lengths)
    return network, tapsel, tapsel_tt


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lieda.compensation")
    parser.add_argument("--corner", required=True, choices=sorted(kit.CORNERS))
    parser.add_argument("--write", action="store_true",
                        help="size over tt and ss_cold together and rewrite the generated lines")
    parser.add_argument("--extracted", nargs="?", const=str(EXTRACTED_NETLIST), default=None,
                        help="take the string and its wire capacitance from an extraction")
    args = parser.parse_args(argv)

    try:
        schematic = read_string_netlist()
        start = None
        if len(schematic.compensation) != TAP_COUNT:
            if not args.write or schematic.compensation:
                raise CompensationError(f"{STRING_NETLIST.name} holds {len(schematic.compensation)} "
                                        f"compensation resistors, not {TAP_COUNT}")
            start = np.full(TAP_COUNT, COMP_MIN_LENGTH_UM)
        network, tapsel, tapsel_tt = load_network(args.corner, args.extracted, start)
        source = "extracted string" if args.extracted else "schematic string"
        if args.write:
            networks = [network if name == args.corner else load_network(name, args.extracted, start)[0]
                        for name in SIZING_CORNERS]
            lengths = size_compensation(networks, network.lengths)
            network.use_lengths(lengths)
            write_compensation(lengths, networks[0].compensation_ohms(lengths))
            print(f"wrote {TAP_COUNT} compensation resistors to {STRING_NETLIST.relative_to(ROOT)}, "
                  f"sized over {' and '.join(SIZING_CORNERS)}")
        steps = sine_steps(network)
        equal_steps = sine_steps(network, np.full(TAP_COUNT, network.lengths.mean()))
        switch_ns = switch_change(tapsel, tapsel_tt, network) if tapsel_tt else None
        report(args.corner, network, steps, equal_steps, switch_ns, source)
    except SimulationError as err:
        print(f"compensation: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
