from dataclasses import dataclass

import numpy as np


class SpectrumError(ValueError):
    pass


# SAMPLES AT CLOCK EDGES

def samples_at_edges(time, signal, clock, level, count, period, rising=False):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.ndim != 1 or time.size < 2 or signal.shape != time.shape or clock.shape != time.shape:
        raise SpectrumError("time, signal and clock must be columns of the same length")
    if not (np.isfinite(time).all() and np.isfinite(signal).all() and np.isfinite(clock).all()):
        raise SpectrumError("waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise SpectrumError("time does not increase")

    above = clock > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size < count:
        raise SpectrumError(f"{index.size} clock edges, {count} needed")
    index = index[-count:]

    before, after = clock[index], clock[index + 1]
    edges = time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)

    # a lost or extra edge breaks coherence as surely as a wrong frequency
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - period) > 0.01 * period):
        worst = spacing[np.argmax(np.abs(spacing - period))]
        raise SpectrumError(f"clock edges {worst * 1e9:.3f} ns apart, {period * 1e9:.3f} ns expected")
    return edges, np.interp(edges, time, signal)


# HARMONICS OF A COHERENT TONE

def fitted_bin(samples, signal_bin):
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    steps = np.arange(count)

    def residual(frequency_bin):
        phase = 2 * np.pi * frequency_bin * steps / count
        basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(count)])
        coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
        return np.sum((samples - basis @ coefficients) ** 2)

    # golden-section search, the residual has one minimum within half a bin
    ratio = (np.sqrt(5) - 1) / 2
    low, high = signal_bin - 0.5, signal_bin + 0.5
    while high - low > 1e-6:
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if residual(left) < residual(right):
            high = right
        else:
            low = left
    return (low + high) / 2


def harmonics_dbc(samples, signal_bin, band_bin, orders=10, coherence=0.01):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise SpectrumError("samples must be one column of at least 16 values")
    if not np.isfinite(samples).all():
        raise SpectrumError("samples hold nan or inf")
    count = samples.size
    if not 0 < signal_bin <= band_bin < count // 2:
        raise SpectrumError(f"signal bin {signal_bin} and band edge {band_bin} do not fit {count} samples")

    power = np.abs(np.fft.rfft(samples)) ** 2
    strongest = 1 + int(np.argmax(power[1:]))
    if strongest != signal_bin:
        raise SpectrumError(f"strongest tone in bin {strongest}, not in bin {signal_bin}")
    found = fitted_bin(samples, signal_bin)
    if abs(found - signal_bin) > coherence:
        raise SpectrumError(f"tone at bin {found:.3f}, not coherent with bin {signal_bin}")

    # harmonics beyond Nyquist fold back, and those landing in band count too
    harmonic_bins = set()
    for order in range(2, orders + 1):
        folded = order * signal_bin % count
        folded = min(folded, count - folded)
        if 0 < folded <= band_bin and folded != signal_bin:
            harmonic_bins.add(folded)
    if not harmonic_bins:
        raise SpectrumError(f"no harmonic of bin {signal_bin} falls in bins 1 to {band_bin}")

    harmonic_power = power[sorted(harmonic_bins)].sum()
    return 10 * np.log10(harmonic_power / power[signal_bin])


# SNDR OF A RECORD

MINIMUM_COUNT = 2**10
FIRST_NOISE_BIN = 3  # bins 0 to 2 hold DC and its window skirt
HARMONIC_ORDERS = range(2, 10)


@dataclass(frozen=True)
class Sndr:
    sndr_db: float
    harmonics_dbc: float  # in band, orders 2 to 9 folded
    noise_dbc: float  # in band, without signal and harmonic bins
    signal_power: float  # mean square of the tone, A^2/2 for a sine of amplitude A


def _record(samples, one_bit):
    if samples is None:
        raise SpectrumError("no record")
    try:
        samples = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("record is not numeric") from None
    if samples.ndim != 1:
        raise SpectrumError(f"record has shape {samples.shape}, one column needed")
    if samples.size < MINIMUM_COUNT:
        raise SpectrumError(f"record holds {samples.size} points, at least {MINIMUM_COUNT} needed")
    if not np.isfinite(samples).all():
        raise SpectrumError("record holds nan or inf")
    if one_bit and not np.all(np.abs(samples) == 1):
        raise SpectrumError("bitstream holds values other than +1 and -1")
    return samples


def sndr(samples, signal_bin, band_bin, guard=2, one_bit=False):
    samples = _record(samples, one_bit)
    count = samples.size
    if guard < 1:
        raise SpectrumError(f"guard of {guard} bins is narrower than the Hann main lobe")
    if not FIRST_NOISE_BIN <= signal_bin - guard < signal_bin + guard <= band_bin < count // 2:
        raise SpectrumError(
            f"signal bins {signal_bin - guard} to {signal_bin + guard} and band edge {band_bin} "
            f"do not fit bins {FIRST_NOISE_BIN} to {count // 2 - 1}")

    # one-sided power, scaled so that a coherent sine sums to A^2/2 over its bins
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = 2 * np.abs(np.fft.rfft(samples * window)) ** 2 / (count * np.sum(window**2))

    band = set(range(FIRST_NOISE_BIN, band_bin + 1))
    signal_bins = set(range(signal_bin - guard, signal_bin + guard + 1))
    strongest = FIRST_NOISE_BIN + int(np.argmax(power[FIRST_NOISE_BIN:band_bin + 1]))
    if strongest not in signal_bins or power[strongest] == 0:
        raise SpectrumError(f"strongest tone in band is in bin {strongest}, not in bins "
                            f"{signal_bin - guard} to {signal_bin + guard}")

    # harmonic bins fold one by one, so a skirt that straddles Nyquist or DC is kept whole
    harmonic_bins = set()
    for order in HARMONIC_ORDERS:
        for bin_ in range(order * signal_bin - guard, order * signal_bin + guard + 1):
            folded = bin_ % count
            harmonic_bins.add(min(folded, count - folded))
    harmonic_bins = (harmonic_bins & band) - signal_bins
    noise_bins = band - signal_bins - harmonic_bins

    signal_power = power[sorted(signal_bins)].sum()
    harmonic_power = power[sorted(harmonic_bins)].sum()
    noise_power = power[sorted(noise_bins)].sum()
    with np.errstate(divide="ignore"):
        return Sndr(
            sndr_db=float(10 * np.log10(signal_power / (harmonic_power + noise_power))),
            harmonics_dbc=float(10 * np.log10(harmonic_power / signal_power)),
            noise_dbc=float(10 * np.log10(noise_power / signal_power)),
            signal_power=float(signal_power),
        )
