import math

import numpy as np
import pytest

from bukwell import noise
from bukwell.measure import MeasureError, read_wrdata

FREQ = np.logspace(0, 7, 141)  # the deck's grid, 20 points a decade from 1 Hz to 10 MHz


def one_pole(f3db, dc=2.5):
    return dc / np.sqrt(1 + (FREQ / f3db) ** 2)


# INTEGRATION

def test_white_density_over_a_band():
    density = np.full_like(FREQ, 2e-6)
    power = noise.band_power(FREQ, density, 10.0, 1e4)
    assert math.sqrt(power) == pytest.approx(math.sqrt(4e-12 * (1e4 - 10)), rel=1e-9)


def test_flicker_density_gives_a_logarithm():
    level = 1e-10  # V^2/Hz at 1 Hz
    density = np.sqrt(level / FREQ)
    assert noise.band_power(FREQ, density, 3.0, 3e4) == pytest.approx(level * 1.0 * math.log(1e4), rel=1e-9)


def test_one_pole_has_a_noise_bandwidth_of_pi_over_two_f3db():
    gain = one_pole(1e3)
    bandwidth = noise.band_power(FREQ, gain / gain[0], FREQ[0], FREQ[-1])
    exact = 1e3 * (math.atan(1e4) - math.atan(1e-3))
    assert bandwidth == pytest.approx(exact, rel=2e-3)
    assert bandwidth == pytest.approx(math.pi / 2 * 1e3, rel=2e-3)


def test_band_limits_in_either_order():
    density = np.full_like(FREQ, 1e-6)
    assert noise.band_power(FREQ, density, 1e2, 1e3) == pytest.approx(9e-10, rel=1e-9)
    with pytest.raises(MeasureError):
        noise.band_power(FREQ, density, 1e3, 1e2)


@pytest.mark.parametrize("low, high", [(0.5, 1e3), (1.0, 2e7)])
def test_band_outside_the_sweep_fails(low, high):
    with pytest.raises(MeasureError):
        noise.band_power(FREQ, np.full_like(FREQ, 1e-6), low, high)


# BANDWIDTH

@pytest.mark.parametrize("f3db", [37.0, 4.2e4])
def test_corner_of_a_one_pole_gain(f3db):
    assert noise.corner_frequency(FREQ, one_pole(f3db)) == pytest.approx(f3db, rel=5e-3)


def test_corner_takes_the_first_fall():
    gain = one_pole(1e3) + np.where(FREQ > 1e5, 3.0, 0.0)  # back above the -3 dB level past 100 kHz
    assert noise.corner_frequency(FREQ, gain) == pytest.approx(1e3, rel=5e-3)


def test_corner_is_read_against_the_lowest_frequency():
    gain = one_pole(1e4) * np.where(FREQ > 100, 1.26, 1.0)  # 2 dB up from 100 Hz, under the peaking limit
    assert noise.corner_frequency(FREQ, gain) == pytest.approx(1e4 * math.sqrt(2 * 1.26 ** 2 - 1), rel=5e-3)


def test_gain_that_peaks_fails():
    with pytest.raises(MeasureError):
        noise.corner_frequency(FREQ, one_pole(1e4) * np.where(FREQ > 100, 1.5, 1.0))


def test_gain_that_never_falls_fails():
    with pytest.raises(MeasureError):
        noise.corner_frequency(FREQ, np.full_like(FREQ, 3.0))


# THRESHOLD NOISE

def test_white_input_over_a_one_pole_stage():
    figures = noise.threshold_noise(FREQ, np.full_like(FREQ, 3e-6), one_pole(4e4))
    assert figures["f3db_hz"] == pytest.approx(4e4, rel=5e-3)
    assert figures["f_high_hz"] == pytest.approx(math.pi / 2 * 4e4, rel=5e-3)
    assert figures["rms_uv"] == pytest.approx(3 * math.sqrt(math.pi / 2 * 4e4 - 1), rel=5e-3)


@pytest.mark.parametrize("slope", [1, -1])
def test_band_edge_with_rising_and_falling_densities(slope):
    level = 1e-12  # V^2/Hz at 1 kHz
    density = np.sqrt(level * (FREQ / 1e3) ** slope)
    high = math.pi / 2 * 1e3
    if slope == 1:
        exact = level / 1e3 * (high ** 2 - 1) / 2
    else:
        exact = level * 1e3 * math.log(high)
    figures = noise.threshold_noise(FREQ, density, one_pole(1e3))
    assert figures["rms_uv"] == pytest.approx(1e6 * math.sqrt(exact), rel=5e-3)


def test_stage_bandwidth_past_the_sweep_fails():
    with pytest.raises(MeasureError):
        noise.threshold_noise(FREQ, np.full_like(FREQ, 1e-6), one_pole(8e6))


# BAD SPECTRA

@pytest.mark.parametrize("freq", [FREQ[::-1], np.concatenate((FREQ[:5], FREQ[4:-1])), FREQ - 1])
def test_frequencies_not_positive_and_increasing_fail(freq):
    with pytest.raises(MeasureError):
        noise.threshold_noise(freq, np.full_like(FREQ, 1e-6), one_pole(1e3))


@pytest.mark.parametrize("density", [np.array([]), np.full(140, 1e-6), np.full_like(FREQ, np.nan),
                                     np.full_like(FREQ, -1e-6), np.zeros_like(FREQ)])
def test_empty_or_bad_densities_fail(density):
    with pytest.raises(MeasureError):
        noise.threshold_noise(FREQ, density, one_pole(1e3))


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "noise.txt"))


@pytest.mark.parametrize("text", ["", " frequency inoise_spectrum\n",
                                  " frequency inoise_spectrum\n 1.0 2e-6\n 10.0 nan(ind)\n",
                                  " frequency inoise_spectrum\n 1.0 2e-6\n 10.0\n"])
def test_empty_or_garbled_spectrum_file_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(str(path))
