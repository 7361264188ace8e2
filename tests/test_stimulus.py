# ----------------------------------------------------------------------------
# test_stimulus.py : bench sources carry the intended codes and edges
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from lieda import spectrum, stimulus

VDD = 1.8


def waveforms(bench):
    """Each PWL source of a bench as (times, levels in volts)."""
    text = stimulus.bench_sources(bench, stimulus.BENCHES[bench]).replace("{vdd}", str(VDD))
    found = {}
    for name, points in re.findall(r"^V(\w+) \S+ 0 PWL\(([^)]*)\)", text, re.M):
        numbers = np.array([float(word) for word in points.split()])
        found[name] = (numbers[0::2], numbers[1::2])
    return found


def level(wave, time):
    return np.interp(time, *wave) > VDD / 2


def code_at(sources, time):
    return sum(int(level(sources[f"d{bit}"], time)) << bit for bit in range(10))


def test_sine_codes_run_from_the_start_and_are_sampled_mid_low_phase():
    sources = waveforms("sine")
    codes = spectrum.test_codes()
    for n in range(160):
        rising = (n + 0.5) * stimulus.PERIOD
        assert code_at(sources, rising) == codes[n % 128]


def test_power_down_is_released_before_the_fifth_rising_edge():
    pd = waveforms("sine")["pd"]
    assert level(pd, 3.5 * stimulus.PERIOD)
    assert not level(pd, 4.5 * stimulus.PERIOD)
    assert not level(pd, 150 * stimulus.PERIOD)


def test_wake_bench_sleeps_again_and_changes_code_while_asleep():
    sources = waveforms("wake")
    pd = sources["pd"]
    assert code_at(sources, 50 * stimulus.PERIOD) == 1023
    assert level(pd, (stimulus.WAKE_SLEEP + 1) * stimulus.PERIOD)
    assert code_at(sources, (stimulus.WAKE_CODE_ZERO + 1) * stimulus.PERIOD) == 0
    assert not level(pd, (stimulus.WAKE_AGAIN + 0.5) * stimulus.PERIOD)


@pytest.mark.parametrize("bench", sorted(stimulus.BENCHES))
def test_edges_take_200_ps(bench):
    for times, levels in waveforms(bench).values():
        steps = np.nonzero(np.diff(levels))[0]
        assert np.allclose(times[steps + 1] - times[steps], stimulus.EDGE)


def test_unknown_bench_fails():
    with pytest.raises(SystemExit):
        stimulus.main(["nobench", "/dev/null"])
