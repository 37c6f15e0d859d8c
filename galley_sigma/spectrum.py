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
