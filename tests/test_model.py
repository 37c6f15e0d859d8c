import math
from dataclasses import replace

import numpy as np
import pytest

from galley_sigma.model import (
    ModelError,
    Parameters,
    analyse,
    flicker,
    replay,
    run,
    settle,
    settling_error,
    settling_time,
    sine,
)
from galley_sigma.spectrum import sndr

IDEAL = Parameters()
HALF_SCALE_DBFS = 20 * np.log10(0.5)
SEED = 11
COUNT = 2**16
BAND = 512


def averaged_sndr(parameters, phases):
    # One record's SQNR moves by about 0.45 dB rms with the input phase, so figures
    # that are compared with the loop table are power means over evenly spaced phases.
    readings = [analyse(parameters, HALF_SCALE_DBFS, seed=SEED, phase=math.pi * k / phases).sndr.sndr_db
                for k in range(phases)]
    return -10 * np.log10(np.mean(10 ** (-np.array(readings) / 10)))


# IDEAL LOOP

def test_ideal_sqnr_with_resonator():
    assert averaged_sndr(IDEAL, 32) == pytest.approx(73.5, abs=0.5)


def test_ideal_sqnr_without_resonator():
    assert averaged_sndr(replace(IDEAL, g=0.0), 32) == pytest.approx(70.2, abs=0.5)


def test_ideal_swings():
    result = analyse(IDEAL, HALF_SCALE_DBFS, seed=SEED)
    assert result.x1_peak == pytest.approx(0.68, abs=0.03)
    assert result.x2_peak == pytest.approx(0.34, abs=0.03)


def test_bitstream_and_states():
    record = run(IDEAL, sine(0.5, 31, 4096), SEED)
    assert set(np.unique(record.d)) == {-1.0, 1.0}
    assert record.x1.shape == record.x2.shape == (4096,)
    # the comparator decides on the x2 of the sample before
    assert np.array_equal(record.d[1:], np.where(record.x2[:-1] >= 0, 1.0, -1.0))
    assert record.d[0] == 1.0


# SIGN FAULTS

def test_resonator_of_wrong_sign():
    wrong = averaged_sndr(replace(IDEAL, g=-2.1e-3), 8)
    assert wrong == pytest.approx(66, abs=1)
    assert wrong < averaged_sndr(IDEAL, 8) - 5


@pytest.mark.parametrize("swapped", [
    dict(a1_dac=-0.25, a2b2=-1 / 6),
    dict(a1_dac=-0.25),
    dict(a2b2=-1 / 6),
])
def test_swapped_feedback_is_caught(swapped):
    with pytest.raises(ModelError, match="full scales"):
        run(replace(IDEAL, **swapped), sine(0.5, 31, 4096), SEED)


# NOISE AND CURVATURE

def test_ktc_noise_lowers_sndr_as_predicted():
    rms = 2e-3
    quiet = analyse(IDEAL, HALF_SCALE_DBFS, seed=SEED).sndr
    noisy = analyse(replace(IDEAL, ktc1_rms=rms), HALF_SCALE_DBFS, seed=SEED).sndr

    # white input noise passes at unity gain, 2 rms^2 / N into each of the 505 noise bins
    added = rms**2 * 2 * 505 / COUNT / quiet.signal_power
    predicted = -10 * np.log10(10 ** (-quiet.sndr_db / 10) + added)
    assert noisy.sndr_db == pytest.approx(predicted, abs=1)
    assert quiet.sndr_db - noisy.sndr_db > 5


def test_noise_follows_seed():
    parameters = replace(IDEAL, ktc1_rms=1e-3, ota1_flicker=1e-10, x2_noise_rms=1e-3)
    u = sine(0.5, 31, 4096)
    first, again, other = run(parameters, u, 1), run(parameters, u, 1), run(parameters, u, 2)
    assert np.array_equal(first.d, again.d)
    assert not np.array_equal(first.d, other.d)
    assert np.array_equal(run(parameters, u, 1, noise=False).d, run(IDEAL, u, 1).d)


def test_flicker_spectrum():
    coefficient, fs = 1e-10, 32e6
    samples = flicker(coefficient, COUNT, fs, np.random.default_rng(SEED))
    frequency = np.fft.rfftfreq(COUNT, 1 / fs)[1:-1]
    density = 2 * np.abs(np.fft.rfft(samples)[1:-1]) ** 2 / (COUNT * fs)
    assert np.mean(density * frequency) / coefficient == pytest.approx(1, abs=0.03)


def test_cubic_curvature_gives_third_harmonic():
    # k3 u^3 of a sine of amplitude A adds k3 A^3 / 4 at 3f and 3 k3 A^3 / 4 at f
    k3, amplitude = 0.04, 0.5
    result = analyse(replace(IDEAL, k3=k3), HALF_SCALE_DBFS, seed=SEED).sndr
    expected = 20 * np.log10(k3 * amplitude**3 / 4 / (amplitude + 3 * k3 * amplitude**3 / 4))
    assert result.harmonics_dbc == pytest.approx(expected, abs=0.5)


# SETTLING

TAU = 1e-9
SLEW = 1e8  # 0.1 full scale per ns, so steps above 0.1 slew first
PHASE = 12e-9


def test_small_step_settles_exponentially():
    assert settling_error(0.05, PHASE, TAU, SLEW) == pytest.approx(0.05 * math.exp(-12), rel=1e-9)
    assert settling_error(-0.05, PHASE, TAU, SLEW) == pytest.approx(-3.0721e-7, rel=1e-4)


def test_large_step_slews_first():
    # 0.5 slews for 4 ns down to 0.1 left, then decays for 8 time constants
    assert settling_error(0.5, PHASE, TAU, SLEW) == pytest.approx(0.1 * math.exp(-8), rel=1e-9)
    assert settle(0.5, 0.0, PHASE, TAU, SLEW) == pytest.approx(0.5 - 3.3546e-5, rel=1e-6)


def test_step_still_slewing_at_phase_end():
    assert settling_error(2.0, PHASE, TAU, SLEW) == pytest.approx(0.8)


def test_settling_time_matches_law():
    assert settling_time(0.5, 1e-3, TAU, SLEW) == pytest.approx(4e-9 + TAU * math.log(200), rel=1e-9)
    for step in (0.05, 0.5, 2.0):
        time = settling_time(step, 1e-3, TAU, SLEW)
        assert abs(settling_error(step, time, TAU, SLEW)) == pytest.approx(1e-3 * step, rel=1e-6)


def test_fast_stages_match_ideal_loop():
    u = sine(0.5, 31, 4096)
    fast = replace(IDEAL, phase_time1=12.5e-9, phase_time2=12.5e-9, tau1=0.2e-9, tau2=0.2e-9, slew1=1e9, slew2=1e9)
    assert np.array_equal(run(fast, u, SEED).d, run(IDEAL, u, SEED).d)


def test_slow_first_stage_costs_sndr():
    slow = replace(IDEAL, phase_time1=12.5e-9, tau1=4e-9, slew1=2e7)
    record = run(slow, sine(0.5, 31, COUNT), SEED)
    assert sndr(record.d, 31, BAND, one_bit=True).sndr_db < 70


# GARBLED INPUT

@pytest.mark.parametrize("u", [[], np.zeros((2, 64)), [0.0, np.nan, 0.0]])
def test_garbled_input(u):
    with pytest.raises(ModelError):
        run(IDEAL, u, SEED)


# REPLAY OF A BITSTREAM

def test_replay_of_own_bitstream_is_exact():
    u = sine(0.5, 31, 4096)
    record = run(IDEAL, u, SEED, noise=False)
    replayed = replay(IDEAL, u[1:], record.d[1:], record.x1[0], record.x2[0])
    assert np.allclose(replayed.x1, record.x1[1:], atol=1e-12)
    assert np.allclose(replayed.x2, record.x2[1:], atol=1e-12)


def test_replay_rejects_a_garbled_bitstream():
    with pytest.raises(ModelError):
        replay(IDEAL, np.zeros(8), np.array([1, -1, 0, 1, 1, -1, 1, -1.0]), 0.0, 0.0)
