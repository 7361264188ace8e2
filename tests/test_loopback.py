# ----------------------------------------------------------------------------
# test_loopback.py : walking one through d_cosim and the bridges
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "loopback.sp"
LIBRARIES = [ROOT / "build" / "ctrl" / f"walk_one_{width}.so" for width in (25, 19)]

VDD = 1.8
WIDTHS = {"w25": 25, "w19": 19}     # output vectors of the deck and their widths

# Deck timing
FIRST_EDGE = 20e-9
PERIOD = 10e-9
EDGES = 27
OTHER_INPUTS = 12                   # inputs 1 to 12, each raised alone
OTHER_START = 300e-9
OTHER_STEP = 20e-9


def expected_slots():
    """Sample times, each with the bit that must be high in every vector (None: all low)."""
    slots = [(FIRST_EDGE - PERIOD / 2, {name: None for name in WIDTHS})]
    for edge in range(1, EDGES + 1):
        time = FIRST_EDGE + (edge - 1) * PERIOD + PERIOD / 2
        slots.append((time, {name: edge - 1 if edge <= width else None
                             for name, width in WIDTHS.items()}))
    for line in range(1, OTHER_INPUTS + 1):
        start = OTHER_START + (line - 1) * OTHER_STEP
        slots.append((start + 5e-9, {name: line for name in WIDTHS}))
        slots.append((start + 15e-9, {name: None for name in WIDTHS}))
    return slots


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise FileNotFoundError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no waveform")
    names = lines[0].split()
    table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError(f"{path} is not a table of {len(names)} columns")
    return {name.lower(): table[:, i] for i, name in enumerate(names)}


def mismatches(waves):
    """Every sample at which a bit is not high exactly when expected, or sits between the rails."""
    slots = expected_slots()
    if waves["time"][-1] < slots[-1][0]:
        raise ValueError(f"waveform ends at {waves['time'][-1]:.3g} s, before the last sample")

    found = []
    for time, expected in slots:
        for name, width in WIDTHS.items():
            for bit in range(width):
                column = f"{name}_{bit}"
                if column not in waves:
                    raise ValueError(f"waveform has no column {column}")
                volts = np.interp(time, waves["time"], waves[column])
                wanted = bit == expected[name]
                if 0.1 * VDD < volts < 0.9 * VDD:
                    found.append(f"{time * 1e9:.0f} ns {column} at {volts:.2f} V, between the rails")
                elif (volts >= 0.9 * VDD) != wanted:
                    found.append(f"{time * 1e9:.0f} ns {column} is {'low' if wanted else 'high'}")
    return found


def run_deck(deck, folder):
    """Run a loop-back deck in folder, with $ROOT set to the project, and read its waveforms."""
    missing = [str(path) for path in LIBRARIES if not path.is_file()]
    if missing:
        pytest.fail(f"loop-back libraries not built (make ctrl): {', '.join(missing)}")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    (folder / "loopback.sp").write_text(deck.read_text().replace("$ROOT", str(ROOT)))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "loopback.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    # d_cosim reports a library that does not load without the word error
    if result.returncode != 0 or any(word in log.lower() for word in ("error", "cannot open", "failed")):
        pytest.fail(f"ngspice failed (exit {result.returncode}):\n{log[-3000:]}")
    return read_waves(folder / "loopback.txt")


def test_every_bit_is_high_exactly_when_expected(tmp_path):
    waves = run_deck(DECK, tmp_path)
    found = mismatches(waves)
    assert not found, f"{len(found)} wrong samples, first: " + "; ".join(found[:8])


def test_expected_slots_cover_every_output_bit():
    high = {name: set() for name in WIDTHS}
    for _, expected in expected_slots():
        for name, bit in expected.items():
            if bit is not None:
                high[name].add(bit)
    for name, width in WIDTHS.items():
        assert high[name] == set(range(width))


def _ideal_waves(swap=None):
    """Waveforms as a correct loop would give them, optionally with two bits of w25 swapped."""
    time = np.arange(0.0, 560e-9, 0.5e-9)
    waves = {"time": time}
    slots = expected_slots()
    for name, width in WIDTHS.items():
        for bit in range(width):
            source = bit
            if name == "w25" and swap and bit in swap:
                source = swap[1] if bit == swap[0] else swap[0]
            volts = np.zeros_like(time)
            for when, expected in slots:
                if expected[name] == source:
                    volts[np.abs(time - when) < 2e-9] = VDD
            waves[f"{name}_{bit}"] = volts
    return waves


def test_checker_accepts_a_correct_loop():
    assert mismatches(_ideal_waves()) == []


def test_checker_catches_two_swapped_bits():
    found = mismatches(_ideal_waves(swap=(3, 20)))
    assert any("w25_3" in line for line in found)
    assert any("w25_20" in line for line in found)


def test_checker_refuses_a_short_waveform():
    waves = _ideal_waves()
    short = waves["time"] < 400e-9
    with pytest.raises(ValueError, match="before the last sample"):
        mismatches({name: values[short] for name, values in waves.items()})
