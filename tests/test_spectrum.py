import numpy as np
import pytest

from galley_sigma.spectrum import SpectrumError, fitted_bin, harmonics_dbc, samples_at_edges

COUNT = 512
BAND = 4
PERIOD = 31.25e-9


def tone(bin_, harmonics=(), amplitude=0.2, offset=0.01, phase=0.3, count=COUNT):
    steps = np.arange(count)
    angle = 2 * np.pi * bin_ * steps / count + phase
    samples = offset + amplitude * np.sin(angle)
    for order, dbc in harmonics:
        samples += amplitude * 10 ** (dbc / 20) * np.sin(order * angle + 1.1 * order)
    return samples


def expected_dbc(*levels):
    return 10 * np.log10(sum(10 ** (level / 10) for level in levels))


# HARMONIC LEVEL

def test_known_harmonics_in_band():
    samples = tone(1, [(2, -75), (3, -70), (4, -80)])
    assert harmonics_dbc(samples, 1, BAND) == pytest.approx(expected_dbc(-75, -70, -80), abs=0.1)


def test_harmonics_out_of_band_are_left_out():
    # bin 2: harmonic 2 lands on the band edge, 3 and 5 beyond it
    samples = tone(2, [(2, -72), (3, -40), (5, -45)])
    assert harmonics_dbc(samples, 2, BAND) == pytest.approx(-72, abs=0.1)


def test_harmonic_folded_into_band():
    # harmonic 3 of bin 170 is bin 510, which folds to bin 2
    samples = tone(170, [(3, -66)])
    assert harmonics_dbc(samples, 170, 200) == pytest.approx(-66, abs=0.1)


@pytest.mark.parametrize("dbc", [-60, -90])
def test_level_scales_as_power(dbc):
    # a reading in amplitude rather than power would be half or twice as far down
    assert harmonics_dbc(tone(1, [(3, dbc)]), 1, BAND) == pytest.approx(dbc, abs=0.1)


# COHERENCE

def test_fitted_bin_of_coherent_tone():
    assert fitted_bin(tone(1, [(3, -60)]), 1) == pytest.approx(1.0, abs=1e-3)


def test_half_bin_error_is_caught():
    with pytest.raises(SpectrumError, match="coherent"):
        harmonics_dbc(tone(1.5, [(3, -70)]), 1, BAND)


def test_small_frequency_error_is_caught():
    with pytest.raises(SpectrumError, match="coherent"):
        harmonics_dbc(tone(1.05), 1, BAND)


@pytest.mark.parametrize("actual, claimed", [(2, 1), (1, 2)])
def test_wrong_signal_bin_is_caught(actual, claimed):
    with pytest.raises(SpectrumError, match="strongest"):
        harmonics_dbc(tone(actual), claimed, BAND)


# GARBLED INPUT

@pytest.mark.parametrize("samples", [
    [],
    np.zeros(8),
    np.zeros((2, COUNT)),
])
def test_missing_samples(samples):
    with pytest.raises(SpectrumError):
        harmonics_dbc(samples, 1, BAND)


def test_nan_sample():
    samples = tone(1)
    samples[100] = np.nan
    with pytest.raises(SpectrumError):
        harmonics_dbc(samples, 1, BAND)


@pytest.mark.parametrize("signal_bin, band_bin", [(0, BAND), (5, BAND), (1, COUNT // 2)])
def test_bins_outside_record(signal_bin, band_bin):
    with pytest.raises(SpectrumError):
        harmonics_dbc(tone(1), signal_bin, band_bin)


def test_no_harmonic_in_band():
    with pytest.raises(SpectrumError, match="no harmonic"):
        harmonics_dbc(tone(3), 3, BAND)


# SAMPLES AT CLOCK EDGES

EDGE = 1e-9


def clocked_ramp(clocks=40, skip=None):
    # a ramp of 1 V per clock, and a clock that is high for the first half of each period
    time = np.arange(0, clocks * PERIOD, PERIOD / 100)
    phase = np.mod(time, PERIOD)
    clock = 1.2 * (np.clip(phase / EDGE, 0, 1) - np.clip((phase - PERIOD / 2) / EDGE, 0, 1))
    if skip is not None:
        clock[(time >= skip * PERIOD) & (time < (skip + 1) * PERIOD)] = 0.0
    return time, time / PERIOD, clock


def test_samples_at_falling_edges():
    time, ramp, clock = clocked_ramp()
    edges, values = samples_at_edges(time, ramp, clock, 0.6, 8, PERIOD)
    assert edges.size == 8
    assert values[-1] == pytest.approx(39.5 + EDGE / 2 / PERIOD, abs=1e-6)
    assert np.diff(values) == pytest.approx(np.ones(7), abs=1e-6)


def test_samples_at_rising_edges():
    time, ramp, clock = clocked_ramp()
    edges, values = samples_at_edges(time, ramp, clock, 0.6, 8, PERIOD, rising=True)
    assert values[-1] == pytest.approx(39 + EDGE / 2 / PERIOD, abs=1e-6)


def test_missing_clock_pulse_is_caught():
    time, ramp, clock = clocked_ramp(skip=35)
    with pytest.raises(SpectrumError, match="apart"):
        samples_at_edges(time, ramp, clock, 0.6, 8, PERIOD)


def test_too_few_edges():
    time, ramp, clock = clocked_ramp(clocks=5)
    with pytest.raises(SpectrumError, match="edges"):
        samples_at_edges(time, ramp, clock, 0.6, 8, PERIOD)


def test_garbled_waveform():
    time, ramp, clock = clocked_ramp()
    ramp[50] = np.inf
    with pytest.raises(SpectrumError):
        samples_at_edges(time, ramp, clock, 0.6, 8, PERIOD)
    with pytest.raises(SpectrumError):
        samples_at_edges(time, ramp[:-1], clock, 0.6, 8, PERIOD)
