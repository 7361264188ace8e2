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

from . import agreement, linearity, linearity_bench, measure, spectrum, waves  # noqa: E402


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


def wake_figure(folder, output, title):
    """OUT through both wake-ups of the wake bench, with each PD release and its settling time."""
    folder = Path(folder)
    releases = ("release_high_s", "release_low_s")
    edges = waves.log_values(folder / "run.log", releases)
    wave = waves.read_wrdata(folder / "wake.txt", ["v(out)"])
    settle = measure.wake(folder, releases)

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, name, label, wake_us in zip(axes, releases, ("code 1023", "code 0"), settle):
        start = edges[name]
        shown = (wave["time"] > start - 0.2e-6) & (wave["time"] < start + 1.5e-6)
        axis.plot((wave["time"][shown] - start) * 1e6, wave["v(out)"][shown], linewidth=0.8)
        axis.axvline(0, color="0.6", linewidth=0.6, linestyle="--")
        axis.axvline(wake_us, color="0.3", linewidth=0.6)
        axis.set_xlabel("time from PD release at the pin (us)")
        axis.set_title(f"{label}: within 1 LSB after {wake_us:.3f} us", fontsize=9)
    axes[0].set_ylabel("OUT (V)")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def transistor_samples(folder):
    """The transistor sine's record, resampled as its bench reads it."""
    clock = waves.log_values(folder / "run.log", ["capture_s", "period_s"])
    wave = waves.read_wrdata(folder / "sine.txt", ["v(out)"])
    start = measure.record_start(clock["capture_s"], clock["period_s"])
    return spectrum.resample(wave["time"], wave["v(out)"], start, clock["period_s"])


def spectrum_panel(axis, samples, label):
    magnitude = np.abs(np.fft.rfft(samples))
    level = 20 * np.log10(np.maximum(magnitude, 1e-12) / magnitude[spectrum.CYCLES])
    bins = np.arange(1, spectrum.SPUR_BINS + 1)
    axis.stem(bins, level[bins], bottom=-110, basefmt=" ", markerfmt=".")
    axis.set_ylim(-110, 5)
    axis.set_title(f"{label}: SFDR {spectrum.sfdr_dbc(samples):.1f} dBc", fontsize=9)
    axis.set_ylabel("dBc")


def agreement_figure(folders, output, title):
    """Output spectra of the model and of the transistors, one row for each agreement run folder."""
    folders = [Path(folder) for folder in folders]
    if not folders:
        raise ValueError("no agreement run folders given")
    figure, axes = plt.subplots(len(folders), 2, figsize=(8, 2.3 * len(folders) + 0.6),
                                sharex=True, squeeze=False)
    for row, folder in zip(axes, folders):
        run = f"{folder.parent.name}, {folder.name}"
        spectrum_panel(row[0], agreement.read_record(folder / agreement.MODEL_FILE), f"model, {run}")
        spectrum_panel(row[1], transistor_samples(folder / agreement.SINE_FOLDER), f"transistors, {run}")
    for axis in axes[-1]:
        axis.set_xlabel("bin (carrier at 7, 875 kHz)")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=72)


def linearity_figure(folders, output, title):
    """INL and DNL against code of the sample with the largest INL."""
    samples = {Path(folder): linearity_bench.read_transfer(Path(folder) / "transfer.txt")
               for folder in folders}
    if not samples:
        raise ValueError("no linearity run folders given")
    fits = {folder: linearity.endpoint_fit(levels) for folder, levels in samples.items()}
    folder = max(fits, key=lambda name: np.max(np.abs(fits[name][0])))
    inl, dnl = fits[folder]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.5, 4.5), sharex=True)
    upper.plot(np.arange(inl.size), inl, linewidth=0.7)
    upper.set_ylabel("INL (LSB)")
    upper.set_title(f"{title}\nworst of {len(samples)} samples: {folder.name}")
    lower.plot(np.arange(1, dnl.size + 1), dnl, linewidth=0.7)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    for axis, limit in ((upper, 1.0), (lower, 0.5)):
        axis.axhline(limit, color="0.6", linewidth=0.6, linestyle="--")
        axis.axhline(-limit, color="0.6", linewidth=0.6, linestyle="--")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lieda.plots")
    figures = parser.add_subparsers(dest="figure", required=True)
    sine = figures.add_parser("sine", help="test sine and its spectrum")
    sine.add_argument("folder", help="sine bench run folder")
    sine.add_argument("output")
    sine.add_argument("--title", default="Test sine, transistor schematic")
    line = figures.add_parser("linearity", help="INL and DNL of the worst sample")
    line.add_argument("folders", nargs="+", help="linearity run folders, each holding transfer.txt")
    line.add_argument("output")
    line.add_argument("--title", default="Endpoint-fit INL and DNL")
    model = figures.add_parser("agreement", help="model and transistor spectra of the test sine")
    model.add_argument("folders", nargs="+", help="agreement run folders, each holding model.txt and sine/")
    model.add_argument("output")
    model.add_argument("--title", default="Test sine, model against transistors")
    wake = figures.add_parser("wake", help="OUT through both wake-ups")
    wake.add_argument("folder", help="wake bench run folder")
    wake.add_argument("output")
    wake.add_argument("--title", default="Wake-up from power-down")
    args = parser.parse_args(argv)

    if args.figure == "sine":
        sine_figure(args.folder, args.output, args.title)
    elif args.figure == "wake":
        wake_figure(args.folder, args.output, args.title)
    elif args.figure == "agreement":
        agreement_figure(args.folders, args.output, args.title)
    else:
        folder = linearity_figure(args.folders, args.output, args.title)
        print(f"worst sample: {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
