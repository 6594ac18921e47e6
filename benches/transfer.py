#!/usr/bin/env python3
"""Converter figures from codes: DNL, INL and missing codes of a fine ramp, and SFDR of a sine."""
import cmath
import math

CODES = 1024


class TransferError(Exception):
    pass


def check_codes(codes, count):
    if len(codes) != count:
        raise TransferError(f"{len(codes)} codes for {count} inputs")
    for code in codes:
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise TransferError(f"code {code!r} is not a code of the converter")


def read_codes(path):
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise TransferError(f"cannot read {path}: {error.strerror}") from None
    try:
        return [int(word) for word in words]
    except ValueError:
        raise TransferError(f"{path} holds a line that is not a code") from None


# Fine ramp

def ramp_inputs(low, high, step):
    """Inputs from low to high, one step apart, each in the middle of its step."""
    if step <= 0 or high <= low:
        raise TransferError("the ramp must rise")
    count = int(round((high - low) / step))
    return [low + (index + 0.5) * step for index in range(count)]


def transitions(codes, low, step):
    """Transition voltages 1 to 1023 from code density: T(k) = low + step * (conversions below k)."""
    below = [0] * (CODES + 1)
    for code in codes:
        below[code + 1] += 1
    for code in range(1, CODES + 1):
        below[code] += below[code - 1]
    if below[1] == 0:
        raise TransferError("the ramp does not reach code 0")
    if below[CODES] - below[CODES - 1] == 0:
        raise TransferError(f"the ramp does not reach code {CODES - 1}")
    return [low + step * below[code] for code in range(1, CODES)]


def profile(codes, low, step, lsb):
    """DNL of codes 1 to 1022 and INL of transitions 1 to 1023 against the endpoint line, in LSB."""
    if step > lsb / 20 * (1 + 1e-9):
        raise TransferError(f"a step of {step / lsb:.3g} LSB resolves DNL to worse than 0.05 LSB")
    edges = transitions(codes, low, step)
    width = (edges[-1] - edges[0]) / (len(edges) - 1)
    if width <= 0:
        raise TransferError("the first and last transitions do not rise")
    dnl = [(upper - lower) / width - 1 for lower, upper in zip(edges, edges[1:])]
    inl = [(edge - edges[0]) / width - index for index, edge in enumerate(edges)]
    return dnl, inl


def linearity(codes, low, step, lsb):
    """Worst |DNL|, worst |INL| against the endpoint line, and the missing codes, in LSB."""
    dnl, inl = profile(codes, low, step, lsb)
    present = set(codes)
    missing = sum(1 for code in range(1, CODES - 1) if code not in present)
    return max(abs(value) for value in dnl), max(abs(value) for value in inl), missing


# Coherent sine

def sine_inputs(middle, amplitude, cycles, count):
    """One input a conversion of a sine of the given whole number of cycles in count conversions."""
    if count & (count - 1) or count < 64:
        raise TransferError(f"{count} points is not a power of two")
    if math.gcd(cycles, count) != 1:
        raise TransferError(f"{cycles} cycles in {count} points repeat codes; choose an odd count of cycles")
    return [middle + amplitude * math.sin(2 * math.pi * cycles * index / count) for index in range(count)]


def fft(values):
    """Radix-2 transform, in place of numpy, which the project does not import."""
    size = len(values)
    data = [complex(value) for value in values]
    bits = size.bit_length() - 1
    for index in range(size):
        swapped = int(f"{index:0{bits}b}"[::-1], 2)
        if swapped > index:
            data[index], data[swapped] = data[swapped], data[index]
    length = 2
    while length <= size:
        turn = cmath.exp(-2j * math.pi / length)
        for start in range(0, size, length):
            factor = 1
            for offset in range(length // 2):
                upper = data[start + offset]
                lower = data[start + offset + length // 2] * factor
                data[start + offset] = upper + lower
                data[start + offset + length // 2] = upper - lower
                factor *= turn
        length *= 2
    return data


def spectrum_db(codes):
    """Power of each bin from DC to Nyquist in dB against the largest, rectangular window."""
    count = len(codes)
    if count & (count - 1) or count < 64:
        raise TransferError(f"{count} codes is not a power of two")
    check_codes(codes, count)
    power = [abs(value) ** 2 for value in fft(codes)[:count // 2 + 1]]
    peak = max(power[1:])
    if peak <= 0:
        raise TransferError("no signal")
    return [10 * math.log10(max(value, peak * 1e-30) / peak) for value in power]


def sfdr_db(codes, cycles):
    """Fundamental bin against the largest other bin up to Nyquist, DC left out, rectangular window."""
    count = len(codes)
    if not 0 < cycles < count // 2:
        raise TransferError(f"{cycles} cycles is not below Nyquist")
    spectrum = spectrum_db(codes)
    spur = max(spectrum[index] for index in range(1, count // 2 + 1) if index != cycles)
    return spectrum[cycles] - spur
