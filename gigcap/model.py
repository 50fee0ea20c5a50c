import math
from dataclasses import dataclass

import numpy as np

from gigcap.noise import BOLTZMANN

BITS = 10
CODES = 2 ** BITS
RECORD = 1024
CYCLES = 103
SAMPLE_RATE = 800.0
SEED = 20240


class ModelError(ValueError):
    pass


def ktc_sigma(capacitance, temperature=300.0):
    """sqrt(kT/C) in volts, temperature in kelvin."""
    if not (math.isfinite(capacitance) and capacitance > 0 and math.isfinite(temperature) and temperature > 0):
        raise ModelError(f"kT/C needs a positive capacitance and temperature, got {capacitance!r} F, {temperature!r} K")
    return math.sqrt(BOLTZMANN * temperature / capacitance)


# input checks

def checked_weights(weights):
    weights = np.asarray(weights, dtype=float)
    if weights.ndim == 0 or weights.shape[-1] != BITS:
        raise ModelError(f"need {BITS} bit weights (bits 9 to 0), got shape {weights.shape}")
    if not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise ModelError(f"every weight must be a positive number, got {weights}")
    return weights


def checked_shifts(shifts):
    if shifts is None:
        return np.zeros(BITS)
    shifts = np.asarray(shifts, dtype=float)
    if shifts.shape != (BITS,) or not np.all(np.isfinite(shifts)):
        raise ModelError(f"need {BITS} finite threshold shifts (bits 9 to 0), got {shifts}")
    return shifts


def checked_number(name, value, least=-math.inf):
    if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value) or value < least:
        raise ModelError(f"{name} is {value!r}")
    return float(value)


# conversion loop

def convert(inputs, weights, offset=0.0, shifts=None, sigma_ktc=0.0, sigma_comparator=0.0, seed=SEED):
    """Output codes of the SAR loop for every input (volts).

    weights holds the input-referred weights of bits 9 to 0 in volts, on its last axis; any leading axes
    broadcast against inputs, so a stack of weight sets converts the same record in one call. A bit is kept when
    the input plus its kT/C draw exceeds the trial level plus the offset, the bit's shift and a comparator draw.
    Sigmas and offset are referred to the input. Both draws are taken even at zero sigma, so one seed gives the
    same normal samples at every sigma."""
    weights = checked_weights(weights)
    shifts = checked_shifts(shifts)
    offset = checked_number("offset", offset)
    sigma_ktc = checked_number("sigma_ktc", sigma_ktc, 0.0)
    sigma_comparator = checked_number("sigma_comparator", sigma_comparator, 0.0)
    inputs = np.asarray(inputs, dtype=float)
    if not np.all(np.isfinite(inputs)):
        raise ModelError("an input is not a number")
    shape = np.broadcast_shapes(inputs.shape, weights.shape[:-1])

    rng = np.random.default_rng(seed)
    held = inputs + sigma_ktc * rng.standard_normal(shape)
    decision_noise = sigma_comparator * rng.standard_normal(shape + (BITS,))

    accepted = np.zeros(shape)
    codes = np.zeros(shape, dtype=np.int64)
    for index in range(BITS):
        trial = accepted + weights[..., index]
        keep = held > trial + offset + shifts[index] + decision_noise[..., index]
        accepted = np.where(keep, trial, accepted)
        codes |= keep.astype(np.int64) << (BITS - 1 - index)
    return codes


def transitions(weights, offset=0.0, shifts=None):
    """Transition levels T(1) to T(1023) of the noise-free loop (volts), where T(k) is the lowest input that gives
    a code of at least k.

    The decision tree is walked bit by bit, splitting every reachable input interval (low, high] at its trial
    threshold, so the leaves are exactly the code intervals in rising order. A code without a leaf is missing and
    shares its transition with the next code."""
    weights = checked_weights(weights)
    if weights.ndim != 1:
        raise ModelError(f"transitions take one set of {BITS} weights, got shape {weights.shape}")
    shifts = checked_shifts(shifts)
    offset = checked_number("offset", offset)

    low, high = np.array([-np.inf]), np.array([np.inf])
    accepted, codes = np.zeros(1), np.zeros(1, dtype=np.int64)
    for index in range(BITS):
        # same order of sums as in convert, so a level found here is exactly where convert flips
        trial = accepted + weights[index]
        threshold = trial + offset + shifts[index]
        low = np.stack([low, np.maximum(low, threshold)], axis=1).ravel()
        high = np.stack([np.minimum(high, threshold), high], axis=1).ravel()
        accepted = np.stack([accepted, trial], axis=1).ravel()
        codes = np.stack([codes, codes | 1 << (BITS - 1 - index)], axis=1).ravel()
        reached = low < high
        low, high, accepted, codes = low[reached], high[reached], accepted[reached], codes[reached]

    levels = low[np.searchsorted(codes, np.arange(1, CODES))]
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) < 0):
        raise ModelError("decision tree gave unordered transitions")
    return levels


# static linearity

@dataclass(frozen=True)
class Linearity:
    dnl: np.ndarray
    inl: np.ndarray
    step: float
    gain_error_pct: float
    offset_lsb: float

    @property
    def dnl_max(self):
        return float(self.dnl.max())

    @property
    def dnl_min(self):
        return float(self.dnl.min())

    @property
    def inl_max(self):
        return float(self.inl.max())

    @property
    def inl_min(self):
        return float(self.inl.min())

    @property
    def missing(self):
        return tuple(int(code) for code in np.flatnonzero(self.dnl == -1.0) + 1)


def linearity(levels, vdda):
    """DNL of codes 1 to 1022 and INL of codes 1 to 1023 from the transition levels T(1) to T(1023).

    Both are in LSB of the average step (T(1023) - T(1)) / 1022. DNL of code k is (T(k+1) - T(k)) / step - 1,
    so a missing code reads -1. INL of code k is the distance of T(k) from the endpoint line through T(1) and
    T(1023), so it is zero at both ends. Gain error is (T(1023) - T(1)) / (1022 VDDA / 1024) - 1 in percent and
    offset is T(1) - VDDA / 1024 in LSB of VDDA / 1024."""
    levels = np.asarray(levels, dtype=float)
    vdda = checked_number("vdda", vdda)
    if levels.shape != (CODES - 1,):
        raise ModelError(f"need {CODES - 1} transition levels, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ModelError("a transition level is not a number")
    if np.any(np.diff(levels) < 0):
        raise ModelError("transition levels fall somewhere")
    if not vdda > 0 or not levels[-1] > levels[0]:
        raise ModelError("transition levels span no range")

    lsb = vdda / CODES
    step = (levels[-1] - levels[0]) / (CODES - 2)
    line = levels[0] + step * np.arange(CODES - 1)
    return Linearity(dnl=np.diff(levels) / step - 1.0, inl=(levels - line) / step, step=float(step),
                     gain_error_pct=100.0 * (step / lsb - 1.0), offset_lsb=float((levels[0] - lsb) / lsb))


# dynamic test

def checked_cycles(cycles, length=RECORD):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or not 0 < cycles < length // 2:
        raise ModelError(f"cycle count must be an integer from 1 to {length // 2 - 1}, got {cycles!r}")
    if math.gcd(int(cycles), length) != 1:
        raise ModelError(f"{cycles} cycles share a factor with {length} samples, so the record is not coherent")
    return int(cycles)


def tone_frequency(cycles=CYCLES):
    return checked_cycles(cycles) * SAMPLE_RATE / RECORD


def tone(vdda, cycles=CYCLES):
    """Coherent test tone of 1024 samples (volts) with an amplitude of VDDA / 2 - LSB / 2 (511.5 LSB), centred a
    quarter LSB above VDDA / 2, so it spans 0.75 to 1023.75 LSB and no code clips. 103 cycles at 0.8 kS/s are
    about 80.47 Hz.

    The quarter LSB keeps the centre off a transition and off a code centre. On either of those the 1024 phases
    fall in pairs that quantise symmetrically, and an ideal converter reads 62.32 dB or 61.63 dB instead of the
    61.96 dB of random quantisation error."""
    vdda = checked_number("vdda", vdda)
    cycles = checked_cycles(cycles)
    if not vdda > 0:
        raise ModelError(f"vdda is {vdda!r}")
    lsb = vdda / CODES
    amplitude = vdda / 2 - lsb / 2
    return vdda / 2 + lsb / 4 + amplitude * np.sin(2 * np.pi * cycles * np.arange(RECORD) / RECORD)


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    sfdr_db: float

    @property
    def enob(self):
        return (self.sndr_db - 1.76) / 6.02


def one_sided_power(codes):
    """Power of each bin from DC to Nyquist of a record on the last axis, the bins between counted twice."""
    power = np.abs(np.fft.rfft(codes, axis=-1)) ** 2
    power[..., 1:-1] *= 2.0
    return power


def spectrum(codes, cycles=CYCLES):
    """SNDR and SFDR of a coherent record of 1024 codes with a rectangular window. SNDR sets the signal bin
    against every other bin but DC, and SFDR against the largest of them. A stack of records on the last axis
    gives arrays of figures."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim == 0 or codes.shape[-1] != RECORD:
        raise ModelError(f"a record must hold {RECORD} samples, got shape {codes.shape}")
    if not np.all(np.isfinite(codes)):
        raise ModelError("a code in the record is not a number")
    cycles = checked_cycles(cycles)

    power = one_sided_power(codes)
    signal = power[..., cycles]
    others = np.delete(power[..., 1:], cycles - 1, axis=-1)
    if np.any(signal == 0) or np.any(others.sum(axis=-1) == 0):
        raise ModelError("a record holds no tone or nothing but the tone")
    sndr = 10 * np.log10(signal / others.sum(axis=-1))
    sfdr = 10 * np.log10(signal / others.max(axis=-1))
    if codes.ndim == 1:
        return Spectrum(float(sndr), float(sfdr))
    return Spectrum(sndr, sfdr)
