# ----------------------------------------------------------------------------
# test_model.py : macro model against known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from lieda import model, spectrum
from lieda import rcnetwork as rc
from lieda.ampmodel import Follower, FollowerError
from lieda.blockruns import SWEEP_MV, AmpLoad, ResistorModel, Tapsel
from lieda.modelbench import BLOCK_RUNS, BenchError, macro as build_macro
from lieda.modelruns import NoiseSpectrum
from lieda.string_netlist import BEGIN_MARK, COMP_WIDTH_UM, END_MARK, TAP_COUNT, read_string_netlist, string_node

COMP_OHM_PER_UM = 100.0
SWITCH_OHM = 30.0
BUS_F = 1e-12
SMALL_F = 1e-15
FLAT_NOISE = NoiseSpectrum([1e3, 8e6], [1e-8, 1e-8])
UNIT_OHM = 50.0
TOY_UNIT_OHM = 0.5


# ==== Toy macro =============================================================

def toy_macro(tmp_path, lengths, follower=None):
    """A string of 0.5 ohm units, flat switches and 1 pF buses, so each tap's delay is its own RC."""
    ports = " ".join(f"TAP{k}" for k in range(TAP_COUNT))
    lines = [f".subckt lieda_string REFP REFN VSS {ports}"]
    lines += [f"XU{u} {string_node(u)} {string_node(u + 1)} VSS sky130_fd_pr__res_high_po w=1 l=1"
              for u in range(64)]
    lines.append(BEGIN_MARK)
    lines += [f"XRC{t} {string_node(t)} TAP{t} VSS sky130_fd_pr__res_high_po w={COMP_WIDTH_UM} l=1"
              for t in range(TAP_COUNT)]
    lines += [END_MARK, ".ends lieda_string"]
    path = tmp_path / "string.spice"
    path.write_text("\n".join(lines) + "\n")
    netlist = read_string_netlist(path)
    resistors = ResistorModel({1.0: ((0.0, TOY_UNIT_OHM), (SMALL_F, 0.0)),
                               round(COMP_WIDTH_UM, 4): ((0.0, COMP_OHM_PER_UM), (SMALL_F, 0.0))})
    volts = np.array(SWEEP_MV) * 1e-3
    curves = {name: SWITCH_OHM / 2 * np.ones_like(volts) for name in ("rcol_even", "rcol_odd", "rtop_tap")}
    curves.update({name: SWITCH_OHM * np.ones_like(volts) for name in ("ron_even", "ron_odd", "ron_top")})
    tapsel = Tapsel(volts, curves, BUS_F, SMALL_F, SMALL_F, 0.0, SMALL_F)
    network = rc.Network(netlist, resistors, tapsel, AmpLoad.fixed(SMALL_F), lengths)
    return model.Macro(network, follower, FLAT_NOISE, TOY_UNIT_OHM, model.MismatchFigures(0.0025, 0.005))


def harmonic_dbc(samples, harmonic):
    magnitude = np.abs(np.fft.rfft(samples))
    return 20 * np.log10(magnitude[harmonic * spectrum.CYCLES] / magnitude[spectrum.CYCLES])


# ==== Known answers =========================================================

def test_model_without_settling_reads_the_ideal_staircase(tmp_path):
    macro = toy_macro(tmp_path, np.full(TAP_COUNT, 5.0))
    record = model.run(macro, spectrum.test_codes(), settling=False)
    ideal = spectrum.sfdr_dbc(spectrum.staircase(spectrum.test_codes()))
    assert ideal == pytest.approx(70.2, abs=0.05)
    assert spectrum.sfdr_dbc(record.samples) == pytest.approx(ideal, abs=0.5)


def test_equal_delays_add_no_harmonic(tmp_path):
    macro = toy_macro(tmp_path, np.full(TAP_COUNT, 5.0))
    record = model.run(macro, spectrum.test_codes())
    assert spectrum.sfdr_dbc(record.samples) == pytest.approx(70.2, abs=0.5)


def test_planted_delay_spread_gives_the_pi_f_dt_harmonic(tmp_path):
    # tap delay from 0.53 to 1.53 ns, 0.5 ns either side of the middle
    spread_s = 0.5e-9
    ohms = spread_s / (BUS_F + 2 * SMALL_F) * (np.arange(TAP_COUNT) - 32) / 32
    lengths = 8.0 + ohms / COMP_OHM_PER_UM
    record = model.run(toy_macro(tmp_path, lengths), spectrum.test_codes())
    frequency = spectrum.CYCLES / spectrum.PERIODS / model.PERIOD
    estimate = 20 * math.log10(math.pi * frequency * spread_s)
    assert estimate == pytest.approx(-57.2, abs=0.1)
    assert harmonic_dbc(record.samples, 2) == pytest.approx(estimate, abs=1.5)

    # a spread of the other sign gives the same level
    flipped = model.run(toy_macro(tmp_path, 8.0 - ohms / COMP_OHM_PER_UM), spectrum.test_codes())
    assert harmonic_dbc(flipped.samples, 2) == pytest.approx(estimate, abs=1.5)


def test_string_with_one_unit_doubled_gives_its_dnl():
    units = np.full(model.UNITS, UNIT_OHM)
    units[20] *= 2
    taps = model.string_levels(units, refn=0.0, refp=1.0, source_ohm=0.0)
    steps = np.diff(taps) / np.diff(taps).mean()
    assert steps[20] == pytest.approx(2 * 64 / 65)
    assert steps[0] == pytest.approx(64 / 65)


def test_fine_code_moves_the_pairs_onto_the_upper_tap():
    weights = model.pair_weights(np.zeros(16))
    assert model.buso_share(10, 5, weights) == pytest.approx(5 / 16)     # even k: upper tap on BUSO
    assert model.buso_share(11, 5, weights) == pytest.approx(11 / 16)    # odd k: upper tap on BUSE
    assert model.bus_taps(10) == (10, 11) and model.bus_taps(11) == (12, 11)


def test_unit_scatter_of_six_segments():
    # 5.73 x 4 um: body 226.9 ohm at 0.43 %, heads 58.8 ohm at 2.63 %
    sigma = model.unit_scatter([(5.73, 4.0)] * 6, 226.9, 58.75, 2.06e-2, 6.3e-2)
    assert sigma == pytest.approx(0.0026, abs=0.0001)


# ==== Mismatch ==============================================================

def test_mismatch_repeats_for_a_seed_and_differs_between_seeds():
    figures = model.MismatchFigures(0.0025, 0.005)
    first, again, other = (model.Mismatch.draw(figures, s) for s in (7, 7, 8))
    assert np.array_equal(first.units, again.units) and np.array_equal(first.pairs, again.pairs)
    assert not np.allclose(first.units, other.units)
    assert not np.allclose(first.pairs, other.pairs)
    assert np.std(first.units) == pytest.approx(0.0025, rel=0.35)


def test_no_seed_draws_no_mismatch():
    none = model.Mismatch.draw(model.MismatchFigures(0.0025, 0.005), None)
    assert not none.units.any() and not none.pairs.any()


def test_mismatch_moves_the_record(tmp_path):
    macro = toy_macro(tmp_path, np.full(TAP_COUNT, 5.0))
    codes = spectrum.test_codes()
    plain = model.run(macro, codes, settling=False)
    drawn = model.run(macro, codes, model.Mismatch.draw(model.MismatchFigures(0.01, 0.01), 3), settling=False)
    lsb = np.ptp(plain.samples) / 1023
    assert 0.05 * lsb < np.abs(drawn.samples - plain.samples).max() < 20 * lsb


# ==== Noise =================================================================

def test_noise_samples_carry_the_density():
    count, rate = 1 << 17, 512e6
    noise = model.noise_samples(FLAT_NOISE, count, rate, 5)
    assert np.std(noise) == pytest.approx(1e-8 * math.sqrt(8e6 - 1e3), rel=0.05)
    assert np.array_equal(noise, model.noise_samples(FLAT_NOISE, count, rate, 5))
    assert not np.array_equal(noise, model.noise_samples(FLAT_NOISE, count, rate, 6))


# ==== Bad inputs ============================================================

def test_wrong_record_length_fails(tmp_path):
    with pytest.raises(model.ModelError, match="needs 128 codes"):
        model.check_codes(spectrum.test_codes()[:100], 128)
    with pytest.raises(ValueError, match="expected 4096 periods"):
        spectrum.record_sfdr(np.zeros(4096 * 32 - 1), 4096, 223)


def test_codes_out_of_range_fail(tmp_path):
    macro = toy_macro(tmp_path, np.full(TAP_COUNT, 5.0))
    with pytest.raises(model.ModelError, match="0 to 1023"):
        model.run(macro, np.array([0, 1024, 5]))


@pytest.mark.parametrize("rates", [(-1e9, 4e9, 1e8, 1e8), (1e9, -4e9, 1e8, 1e8), (1e9, 4e9, 1e8, 0.0)])
def test_negative_time_constant_fails(rates):
    with pytest.raises(FollowerError, match="positive"):
        Follower(*rates)


def test_negative_delay_fails():
    with pytest.raises(FollowerError, match="negative"):
        Follower(1e9, 4e9, 1e8, 1e8, -1e-9)


def test_missing_block_figure_fails(tmp_path):
    figures = {name: {} for name in BLOCK_RUNS if name != "amp_step"}
    with pytest.raises(BenchError, match="amp_step"):
        build_macro(figures, tmp_path, tmp_path / "string.spice", tmp_path / "cells.spice", [2.85])


def test_node_without_capacitance_fails():
    with pytest.raises(rc.NetworkError, match="no modes"):
        rc.modes_of(np.array([[2.0, -1.0], [-1.0, 1.0]]), np.diag([1e-12, 0.0]), np.array([1.0, 0.0]))


def test_negative_unit_resistance_fails():
    units = np.full(model.UNITS, UNIT_OHM)
    units[3] = -1
    with pytest.raises(model.ModelError, match="positive unit"):
        model.string_levels(units)
