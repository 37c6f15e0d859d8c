import math
from dataclasses import dataclass

import numpy as np

from galley_sigma import spectrum

OSR = 64
LIMIT = 8.0  # full scales, far beyond any stable swing


class ModelError(ValueError):
    pass


# LOOP PARAMETERS
# Levels are in units of the 0.4 V reference, so full scale is +-1.

@dataclass(frozen=True)
class Parameters:
    a1: float = 0.25
    a1_dac: float = 0.25
    g: float = 2.1e-3  # subtracts x2 from stage 1
    a2: float = 1 / 3
    a2b2: float = 1 / 6
    pole1: float = 1.0
    pole2: float = 1.0
    k2: float = 0.0  # input path curvature, u + k2 u^2 + k3 u^3
    k3: float = 0.0
    offset1: float = 0.0
    offset2: float = 0.0
    comparator_offset: float = 0.0
    phase_time1: float | None = None  # s of phase 2 left after the DAC kick, None for ideal settling
    tau1: float = 0.0  # s
    slew1: float = math.inf  # full scales per s
    phase_time2: float | None = None
    tau2: float = 0.0
    slew2: float = math.inf
    ktc1_rms: float = 0.0  # per sample, input-referred
    ota1_white_rms: float = 0.0  # per sample, input-referred
    ota1_flicker: float = 0.0  # K of K/f, full scale^2/Hz, input-referred
    x2_noise_rms: float = 0.0  # per sample, at x2
    fs: float = 32e6


@dataclass(frozen=True)
class Record:
    d: np.ndarray
    x1: np.ndarray
    x2: np.ndarray


@dataclass(frozen=True)
class Analysis:
    sndr: spectrum.Sndr
    x1_peak: float
    x2_peak: float


# SETTLING

def settling_error(step, time, tau, slew):
    if tau == 0:
        return math.copysign(max(abs(step) - slew * time, 0.0), step)
    if abs(step) <= slew * tau:
        return step * math.exp(-time / tau)
    slewing = abs(step) / slew - tau
    if slewing >= time:
        return math.copysign(abs(step) - slew * time, step)
    return math.copysign(slew * tau * math.exp(-(time - slewing) / tau), step)


def settle(target, previous, time, tau, slew):
    return target - settling_error(target - previous, time, tau, slew)


def settling_time(step, tolerance, tau, slew):
    left = tolerance * abs(step)
    if step == 0:
        return 0.0
    if tau == 0:
        return (abs(step) - left) / slew
    if abs(step) <= slew * tau:
        return tau * math.log(1 / tolerance)
    if left >= slew * tau:
        return (abs(step) - left) / slew
    return abs(step) / slew - tau + tau * math.log(slew * tau / left)


# NOISE

def flicker(coefficient, count, fs, rng):
    # white noise shaped in one pass over the record, so its lowest bin is fs/count
    white = np.fft.rfft(rng.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1 / fs)
    gain = np.zeros_like(frequency)
    gain[1:] = np.sqrt(coefficient / frequency[1:] * fs / 2)
    return np.fft.irfft(white * gain, n=count)


# LOOP

def sine(amplitude, signal_bin, count, phase=0.0):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(count) / count + phase)


def clock(p, state1, state2, drive1, drive2, bit, n):
    target1 = p.pole1 * state1 + drive1 - p.a1_dac * bit - p.g * state2
    target2 = p.pole2 * state2 + p.a2 * state1 - p.a2b2 * bit + drive2

    next1, next2 = target1, target2
    if p.phase_time1 is not None:
        next1 = settle(target1, state1, p.phase_time1, p.tau1, p.slew1)
    if p.phase_time2 is not None:
        next2 = settle(target2, state2, p.phase_time2, p.tau2, p.slew2)

    if abs(next1) > LIMIT or abs(next2) > LIMIT:
        raise ModelError(f"integrators at x1 = {next1:.3g}, x2 = {next2:.3g} after sample {n}, "
                         f"beyond {LIMIT:g} full scales (check the feedback signs)")
    return next1, next2


def run(parameters, u, seed, noise=True):
    p = parameters
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0 or not np.isfinite(u).all():
        raise ModelError("input must be one finite column")
    count = u.size

    e1 = np.zeros(count)
    e2 = np.zeros(count)
    if noise:
        rng = np.random.default_rng(seed)
        ktc, white, stage2 = rng.standard_normal((3, count))
        e1 = p.ktc1_rms * ktc + p.ota1_white_rms * white
        if p.ota1_flicker:
            e1 += flicker(p.ota1_flicker, count, p.fs, rng)
        e2 = p.x2_noise_rms * stage2

    # inputs of each stage that do not depend on the loop
    drive1 = (p.a1 * (u + p.k2 * u**2 + p.k3 * u**3 + e1) + p.offset1).tolist()
    drive2 = (e2 + p.offset2).tolist()

    d = np.empty(count)
    x1 = np.empty(count)
    x2 = np.empty(count)
    state1 = state2 = 0.0
    for n in range(count):
        bit = 1.0 if state2 - p.comparator_offset >= 0 else -1.0
        state1, state2 = clock(p, state1, state2, drive1[n], drive2[n], bit, n)
        d[n], x1[n], x2[n] = bit, state1, state2

    return Record(d=d, x1=x1, x2=x2)


def replay(parameters, u, d, x1_start, x2_start):
    """Both integrators driven by a given bitstream from a given state, without noise."""
    p = parameters
    u = np.asarray(u, dtype=float)
    d = np.asarray(d, dtype=float)
    if u.ndim != 1 or u.shape != d.shape or u.size == 0 or not np.isfinite(u).all():
        raise ModelError("input and bitstream must be finite columns of one length")
    if not np.all(np.abs(d) == 1):
        raise ModelError("bitstream holds values other than +1 and -1")

    drive1 = p.a1 * (u + p.k2 * u**2 + p.k3 * u**3) + p.offset1
    x1 = np.empty(u.size)
    x2 = np.empty(u.size)
    state1, state2 = x1_start, x2_start
    for n in range(u.size):
        state1, state2 = clock(p, state1, state2, drive1[n], p.offset2, d[n], n)
        x1[n], x2[n] = state1, state2
    return Record(d=d, x1=x1, x2=x2)


def analyse(parameters, amplitude_dbfs, count=2**16, signal_bin=31, *, seed, phase=0.0):
    u = sine(10 ** (amplitude_dbfs / 20), signal_bin, count, phase)
    record = run(parameters, u, seed)
    result = spectrum.sndr(record.d, signal_bin, count // (2 * OSR), one_bit=True)
    return Analysis(sndr=result, x1_peak=float(np.max(np.abs(record.x1))), x2_peak=float(np.max(np.abs(record.x2))))
