#!/usr/bin/env python3
"""SNDR of a word record as the host takes it: 16-word averages, then an FFT over 0 to 156.25 kHz."""

import argparse
import math
import sys

import numpy as np

WORD_RATE = 5.0e6                           # one 9-bit word every 200 ns
AVERAGE = 16                                # words in one host average
RATE = WORD_RATE / AVERAGE                  # 312.5 kS/s
POINTS = 1024
TONE_HZ = 50.0e3                            # the tone is the prime bin nearest this
WORD_MIN, WORD_MAX = -256, 255
VREF = 0.52
FULL_SCALE = 0.5 * 256 / VREF               # LSB, the peak of a 1.0 V pk-pk differential input
AMPLITUDE = 0.5 * 10 ** (-1 / 20)           # V peak differential, -1 dBFS


class MeasureError(Exception):
    pass


def is_prime(n):
    return n > 1 and all(n % k for k in range(2, math.isqrt(n) + 1))


def tone_bin(points=POINTS):
    """The prime bin nearest TONE_HZ for an FFT of points averages; the lower one on a tie."""
    if points < 1024 or points & (points - 1):
        raise MeasureError(f"{points} points: the FFT takes a power of two of at least 1024")
    target = TONE_HZ * points / RATE
    return min((k for k in range(2, points // 2) if is_prime(k)), key=lambda k: (abs(k - target), k))


def tone_frequency(points=POINTS):
    return tone_bin(points) * RATE / points


def read_words(path):
    """Signed words, one a line."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise MeasureError(f"{path} is empty")
    words = []
    for number, line in enumerate(lines, start=1):
        try:
            value = int(line.strip())
        except ValueError:
            raise MeasureError(f"{path} line {number} is not a signed integer: {line[:40]!r}") from None
        if not WORD_MIN <= value <= WORD_MAX:
            raise MeasureError(f"{path} line {number}: {value} is outside the 9-bit word")
        words.append(value)
    return np.array(words, dtype=float)


def host_averages(words, points=POINTS):
    """Consecutive non-overlapping 16-word averages; the record must hold exactly points of them."""
    count = len(words)
    if count % AVERAGE:
        raise MeasureError(f"{count} words are not a whole number of {AVERAGE}-word averages")
    if count != AVERAGE * points:
        raise MeasureError(f"{count} words give {count // AVERAGE} averages, the FFT takes {points}")
    return np.asarray(words, dtype=float).reshape(points, AVERAGE).mean(axis=1)


def spectrum(averages):
    """Power of each bin from 1 to N/2 of a real record, in LSB^2 (a sine of amplitude A gives A^2 / 2)."""
    n = len(averages)
    power = np.abs(np.fft.rfft(averages)) ** 2 / n ** 2
    power[1:n // 2] *= 2
    power[0] = 0.0
    return power


def measure(words, points=POINTS):
    """SNDR in dB, the tone's level in dBFS and its bin."""
    expected = tone_bin(points)
    power = spectrum(host_averages(words, points))
    if not np.all(np.isfinite(power)) or power.max() <= 0.0:
        raise MeasureError("the record holds no signal")
    peak = int(np.argmax(power))
    if peak != expected:
        raise MeasureError(f"the largest tone is in bin {peak} ({peak * RATE / points:.1f} Hz), "
                           f"expected bin {expected} ({expected * RATE / points:.1f} Hz)")
    signal = power[expected]
    noise = power.sum() - signal
    if noise <= 0.0:
        raise MeasureError("the record holds nothing but the tone")
    sndr = 10 * math.log10(signal / noise)
    level = 10 * math.log10(signal * 2) - 20 * math.log10(FULL_SCALE)
    return sndr, level, expected


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("words", help="file of signed 9-bit words, one a line, in the order converted")
    parser.add_argument("--points", type=int, default=POINTS,
                        help="averages in the FFT, a power of two of at least 1024")
    args = parser.parse_args(argv)

    try:
        sndr, level, tone = measure(read_words(args.words), args.points)
    except MeasureError as error:
        print(f"sndr_measure: {error}", file=sys.stderr)
        return 1

    print(f"tone_bin = {tone}")
    print(f"tone_hz = {tone * RATE / args.points:.4f}")
    print(f"tone_dbfs = {level:.3f}")
    print(f"sndr_db = {sndr:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
