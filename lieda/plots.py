# ----------------------------------------------------------------------------
# plots.py : datasheet figures from bench run folders
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, spectrum, waves  # noqa: E402


def sine_figure(folder, output, title):
    folder = Path(folder)
    clock = waves.log_values(folder / "run.log", ["capture_s", "period_s"])
    wave = waves.read_wrdata(folder / "sine.txt", ["v(out)"])
    start = measure.record_start(clock["capture_s"], clock["period_s"])
    samples = spectrum.resample(wave["time"], wave["v(out)"], start, clock["period_s"])
    magnitude = np.abs(np.fft.rfft(samples))
    level = 20 * np.log10(np.maximum(magnitude, 1e-12) / magnitude[spectrum.CYCLES])

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5.5))
    upper.plot(wave["time"] * 1e6, wave["v(out)"], linewidth=0.8)
    upper.axvspan(start * 1e6, (start + spectrum.PERIODS * clock["period_s"]) * 1e6, color="0.9")
    upper.set_xlabel("time (us)")
    upper.set_ylabel("OUT (V)")
    upper.set_title(title)

    bins = np.arange(1, spectrum.SPUR_BINS + 1)
    lower.stem(bins, level[bins], bottom=-110, basefmt=" ")
    lower.set_ylim(-110, 5)
    lower.set_xlabel("bin (carrier at 7, 875 kHz)")
    lower.set_ylabel("dBc")
    lower.set_title(f"SFDR {spectrum.sfdr_dbc(samples):.1f} dBc over the shaded record")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lieda.plots")
    parser.add_argument("folder", help="sine bench run folder")
    parser.add_argument("output")
    parser.add_argument("--title", default="Test sine, transistor schematic")
    args = parser.parse_args(argv)
    sine_figure(args.folder, args.output, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
