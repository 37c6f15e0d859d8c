import numpy as np
import pytest

from galley_sigma.spectrum import SpectrumError, fitted_bin, harmonics_dbc, samples_at_edges, sndr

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


# SNDR OF A KNOWN RECORD
# A wide band keeps the scatter of the white noise's in-band power near 0.07 dB.

RECORD = 2**16
TONE_BIN = 31
WIDE_BAND = 8192
OSR64_BAND = 512
AMPLITUDE = 0.5
SIGMA = 2.5e-4
HD3_DBC = -72
TOLERANCE = 0.2


def noisy_tone(bin_=TONE_BIN, sigma=SIGMA, hd3_dbc=HD3_DBC, spurs=(), seed=5):
    steps = np.arange(RECORD)
    angle = 2 * np.pi * bin_ * steps / RECORD + 0.3
    samples = 0.1 + AMPLITUDE * np.sin(angle) + AMPLITUDE * 10 ** (hd3_dbc / 20) * np.sin(3 * angle + 1.1)
    for spur_bin, dbc in spurs:
        samples += AMPLITUDE * 10 ** (dbc / 20) * np.sin(2 * np.pi * spur_bin * steps / RECORD)
    return samples + sigma * np.random.default_rng(seed).standard_normal(RECORD)


def in_band_noise(sigma, band_bin, guard=2):
    # a one-sided bin holds 2 sigma^2 / N of white noise whatever the window
    counted = band_bin - 2 - (2 * guard + 1)
    return sigma**2 * 2 * counted / RECORD


def known_sndr(sigma=SIGMA, hd3_dbc=HD3_DBC, band_bin=WIDE_BAND, spur_power=0.0):
    signal = AMPLITUDE**2 / 2
    harmonic = signal * 10 ** (hd3_dbc / 10)
    return 10 * np.log10(signal / (harmonic + spur_power + in_band_noise(sigma, band_bin)))


def test_sndr_of_known_record():
    result = sndr(noisy_tone(), TONE_BIN, WIDE_BAND)
    assert result.sndr_db == pytest.approx(known_sndr(), abs=TOLERANCE)
    assert result.harmonics_dbc == pytest.approx(HD3_DBC, abs=0.1)
    assert result.signal_power == pytest.approx(AMPLITUDE**2 / 2, rel=0.005)


def test_noise_level_of_known_record():
    result = sndr(noisy_tone(hd3_dbc=-200), TONE_BIN, WIDE_BAND)
    harmonic_bins = 8 * 5
    counted = WIDE_BAND - 2 - 5 - harmonic_bins
    expected = 10 * np.log10(SIGMA**2 * 2 * counted / RECORD / (AMPLITUDE**2 / 2))
    assert result.noise_dbc == pytest.approx(expected, abs=TOLERANCE)


@pytest.mark.parametrize("slip", [
    "power doubled",
    "power halved",
    "amplitude for power",
    "signal from its peak bin",
])
def test_wrong_answers_fall_outside_tolerance(slip):
    measured = sndr(noisy_tone(), TONE_BIN, WIDE_BAND).sndr_db
    right = known_sndr()
    wrong = {
        "power doubled": right + 10 * np.log10(2),
        "power halved": right - 10 * np.log10(2),
        "amplitude for power": right / 2,
        # signal taken from its peak bin alone, which holds two thirds of a Hann tone
        "signal from its peak bin": right - 10 * np.log10(1.5),
    }[slip]
    assert measured == pytest.approx(right, abs=TOLERANCE)
    assert abs(measured - wrong) > TOLERANCE


def test_incoherent_tone_reads_far_off():
    # half a bin off, the Hann skirt spills tens of dB of the tone into the noise bins
    measured = sndr(noisy_tone(TONE_BIN + 0.5), TONE_BIN, WIDE_BAND).sndr_db
    assert measured < known_sndr() - 20


def test_sndr_scales_as_power():
    quiet = sndr(noisy_tone(sigma=SIGMA / 10, hd3_dbc=-200), TONE_BIN, WIDE_BAND).sndr_db
    loud = sndr(noisy_tone(sigma=SIGMA, hd3_dbc=-200), TONE_BIN, WIDE_BAND).sndr_db
    assert loud - quiet == pytest.approx(-20, abs=TOLERANCE)


# BAND EDGE AND FOLDED HARMONICS

def test_spur_inside_band_edge_counts_whole():
    # a spur in bin 511 covers bins 510 to 512 under Hann, so an edge read as exclusive loses a sixth of it
    spur = AMPLITUDE**2 / 2 * 10 ** (-60 / 10)
    measured = sndr(noisy_tone(spurs=[(OSR64_BAND - 1, -60)]), TONE_BIN, OSR64_BAND).sndr_db
    exclusive_edge = known_sndr(band_bin=OSR64_BAND, spur_power=spur * 5 / 6)
    assert measured == pytest.approx(known_sndr(band_bin=OSR64_BAND, spur_power=spur), abs=TOLERANCE)
    assert abs(measured - exclusive_edge) > TOLERANCE


def test_spur_beyond_band_edge_is_left_out():
    clean = sndr(noisy_tone(), TONE_BIN, OSR64_BAND).sndr_db
    spurred = sndr(noisy_tone(spurs=[(OSR64_BAND + 2, -40)]), TONE_BIN, OSR64_BAND).sndr_db
    assert spurred == pytest.approx(clean, abs=0.01)


def test_harmonic_folded_into_band():
    # harmonic 3 of bin 10921 is bin 32763, which folds to bin 5 in a record of 2^15
    count = 2**15
    angle = 2 * np.pi * 10921 * np.arange(count) / count
    samples = np.sin(angle) + 10 ** (-70 / 20) * np.sin(3 * angle)
    result = sndr(samples, 10921, count // 2 - 1)
    assert result.harmonics_dbc == pytest.approx(-70, abs=0.1)


# GARBLED RECORD

def test_bitstream_is_accepted():
    bits = np.where(noisy_tone(sigma=0.3) >= 0.1, 1.0, -1.0)
    assert sndr(bits, TONE_BIN, OSR64_BAND, one_bit=True).signal_power > 0


@pytest.mark.parametrize("samples", [
    None,
    [],
    np.zeros(1000),
    np.zeros((2, RECORD)),
    ["a"] * RECORD,
])
def test_missing_record(samples):
    with pytest.raises(SpectrumError):
        sndr(samples, TONE_BIN, OSR64_BAND)


def test_nan_in_record():
    samples = noisy_tone()
    samples[1000] = np.nan
    with pytest.raises(SpectrumError, match="nan"):
        sndr(samples, TONE_BIN, OSR64_BAND)


@pytest.mark.parametrize("levels", [(0.0, 1.0), (-1.0, 0.0, 1.0), (-0.5, 0.5)])
def test_bitstream_with_other_values(levels):
    bits = np.resize(np.array(levels), RECORD)
    with pytest.raises(SpectrumError, match="bitstream"):
        sndr(bits, TONE_BIN, OSR64_BAND, one_bit=True)


def test_strongest_bin_outside_signal_bins():
    with pytest.raises(SpectrumError, match="strongest"):
        sndr(noisy_tone(), 2 * TONE_BIN, OSR64_BAND)


@pytest.mark.parametrize("signal_bin, band_bin, guard", [(4, OSR64_BAND, 2), (511, OSR64_BAND, 2),
                                                          (TONE_BIN, RECORD // 2, 2), (TONE_BIN, OSR64_BAND, 0)])
def test_bins_that_do_not_fit(signal_bin, band_bin, guard):
    with pytest.raises(SpectrumError):
        sndr(noisy_tone(), signal_bin, band_bin, guard)
