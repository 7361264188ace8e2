# ----------------------------------------------------------------------------
# measure.py : figures from the sine and wake bench records
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from . import spectrum, waves

LSB_V = 0.5 / 1024
WAKE_DELAY_S = 2e-6       # record starts this long after the PD capture edge
FINAL_AFTER_S = 6e-6      # wake-up is judged against OUT this long after release


def record_start(capture, period, delay=WAKE_DELAY_S):
    """The first update edge at least delay after the capture edge."""
    return capture + math.ceil(delay / period - 1e-9) * period


def sine(folder):
    folder = Path(folder)
    clock = waves.log_values(folder / "run.log", ["capture_s", "period_s"])
    wave = waves.read_wrdata(folder / "sine.txt", ["v(out)"])
    start = record_start(clock["capture_s"], clock["period_s"])
    samples = spectrum.resample(wave["time"], wave["v(out)"], start, clock["period_s"])
    return {"sfdr_dbc": spectrum.sfdr_dbc(samples), "record_start_us": start * 1e6}


def wake(folder, releases=("release_high_s", "release_low_s")):
    """Settling time in us after each named PD release of the run log."""
    folder = Path(folder)
    edges = waves.log_values(folder / "run.log", releases)
    wave = waves.read_wrdata(folder / "wake.txt", ["v(out)"])
    return [waves.settling_time(wave["time"], wave["v(out)"], edges[name], edges[name] + FINAL_AFTER_S, LSB_V) * 1e6
            for name in releases]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lieda.measure")
    parser.add_argument("bench", choices=["sine", "wake"])
    parser.add_argument("folder", help="run folder holding run.log and the bench's wrdata file")
    args = parser.parse_args(argv)

    try:
        if args.bench == "sine":
            for name, value in sine(args.folder).items():
                print(f"{name} = {value:.6g}")
        else:
            for value in wake(args.folder):
                print(f"wake_us = {value:.6g}")
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
