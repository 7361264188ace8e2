# ----------------------------------------------------------------------------
# waves.py : ngspice waveform files and settling time
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np


def read_wrdata(path, columns, scale="time"):
    """The scale and the named vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")

    header = lines[0].split()
    wanted = [scale, *(name.lower() for name in columns)]
    found = [name.lower() for name in header]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)} (header: {' '.join(header)})")

    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path} holds a line that is not numbers: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise ValueError(f"{path} does not hold a table of {len(header)} columns")
    return {name: table[:, found.index(name)] for name in wanted}


def settling_time(time, value, start, final_at, band):
    """Time from start until value stays within band of its value at final_at."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not band > 0:
        raise ValueError("settling band must be positive")
    if final_at > time[-1] or start < time[0] or final_at <= start:
        raise ValueError(f"settling window {start:.4g} s to {final_at:.4g} s is not inside the waveform")

    final = np.interp(final_at, time, value)
    inside = (time >= start) & (time <= final_at)
    t, error = time[inside], np.abs(value[inside] - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        raise ValueError("value is still outside the band at the end of the window")

    # Interpolate the crossing back into the band after the last excursion.
    t0, t1, e0, e1 = t[last], t[last + 1], error[last], error[last + 1]
    crossing = t0 + (t1 - t0) * (e0 - band) / (e0 - e1)
    return crossing - start


def log_values(path, names):
    """Figures printed as 'name = number' in an ngspice log; the last of each name."""
    text = Path(path).read_text(errors="replace")
    found = {}
    for name in names:
        hits = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if not hits:
            raise ValueError(f"{path} prints no {name}")
        found[name] = float(hits[-1])
    return found
