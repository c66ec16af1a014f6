#!/usr/bin/env python3
"""Figures of the whole-converter run: code error from the end-point line, wake time and power."""

import argparse
import sys

import numpy as np

WORD_BITS = 9


class MeasureError(Exception):
    pass


def read_record(path, columns):
    """Read an ngspice wrdata file whose vectors are named in order by columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                           f"expected {2 * len(columns)} columns for {', '.join(columns)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} runs backwards in time")
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(columns)}


def rising_edges(time, signal, level):
    """Times at which signal rises through level."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decode_words(time, valid, bits, level, settle):
    """Signed words read settle seconds after each rising edge of valid; bits are MSB first."""
    if len(bits) != WORD_BITS:
        raise MeasureError(f"a word needs {WORD_BITS} bits, got {len(bits)}")
    edges = rising_edges(time, valid, level)
    words = []
    for edge in edges:
        at = edge + settle
        if at > time[-1]:
            break
        value = 0
        for bit in bits:
            value = 2 * value + int(np.interp(at, time, bit) > level)
        if value >= 1 << (WORD_BITS - 1):
            value -= 1 << WORD_BITS
        words.append((edge, value))
    return words


def endpoint_line(inputs, codes):
    """Slope and 0 V intercept of the line through the codes of the lowest and the highest input."""
    low, high = np.argmin(inputs), np.argmax(inputs)
    if inputs[high] == inputs[low]:
        raise MeasureError("the end points have the same input")
    slope = (codes[high] - codes[low]) / (inputs[high] - inputs[low])
    return slope, codes[low] - slope * inputs[low]


def endpoint_errors(inputs, codes):
    """Each code's distance in LSB from the end-point line."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise MeasureError(f"{len(codes)} codes for {len(inputs)} inputs")
    slope, intercept = endpoint_line(inputs, codes)
    return codes - (intercept + slope * inputs)


def raw_offset_gain(inputs, codes, vref):
    """Offset in LSB at 0 V and gain error in percent of the end-point line, before any trim."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(inputs) != len(codes) or len(inputs) < 2:
        raise MeasureError(f"{len(codes)} codes for {len(inputs)} inputs")
    if not vref > 0:
        raise MeasureError(f"reference {vref} V")
    slope, offset = endpoint_line(inputs, codes)
    return offset, 100.0 * (slope * vref / (1 << (WORD_BITS - 1)) - 1.0)


def settled_time(t_enable, words, expected, tolerance):
    """Time from enable to the first word after which every word stays within tolerance of its expected value."""
    if len(words) != len(expected) or not words:
        raise MeasureError(f"{len(words)} words for {len(expected)} expected values")
    off = [k for k, ((_, value), target) in enumerate(zip(words, expected)) if abs(value - target) > tolerance]
    first = off[-1] + 1 if off else 0
    if first == len(words):
        raise MeasureError(f"the last word is more than {tolerance} LSB from its expected value")
    return words[first][0] - t_enable


def line_without(inputs, judged, part, share):
    """Slope and intercept of the least-squares line through the judged codes of every other part."""
    keep = np.ones(len(inputs), dtype=bool)
    keep[part * share:(part + 1) * share] = False
    if np.count_nonzero(keep) < 2 or np.ptp(np.asarray(inputs)[keep]) == 0:
        raise MeasureError("the other parts hold too few inputs for a line")
    return np.polyfit(np.asarray(inputs)[keep], np.asarray(judged, dtype=float)[keep], 1)


def average_power(time, currents, supplies, start, stop):
    """Mean power drawn from the supplies between start and stop; currents flow out of each source."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"power window {start:.3g} to {stop:.3g} s lies outside the record")
    grid = np.linspace(start, stop, 20001)
    power = 0.0
    for current, volts in zip(currents, supplies):
        power += volts * -np.trapezoid(np.interp(grid, time, current), grid) / (stop - start)
    return power


COLUMNS = ["valid"] + [f"w{i}" for i in range(WORD_BITS - 1, -1, -1)] + ["en", "iavdd", "idvdd"]


def measure_part(path, inputs, vdd, dvdd, frame):
    """Words of one run in which input k is converted in frames 2k and 2k+1."""
    time, vectors = read_record(path, COLUMNS)
    level = dvdd / 2
    words = decode_words(time, vectors["valid"], [vectors[c] for c in COLUMNS[1:1 + WORD_BITS]], level,
                         settle=5e-9)
    needed = 2 * len(inputs)
    if len(words) < needed:
        raise MeasureError(f"{path}: {len(words)} words, {needed} needed")
    enable = rising_edges(time, vectors["en"], level)
    if len(enable) != 1:
        raise MeasureError(f"{path}: EN rises {len(enable)} times")
    start = words[0][0] - 2 * frame
    stop = words[needed - 1][0]
    power = average_power(time, [vectors["iavdd"], vectors["idvdd"]], [vdd, dvdd], start, stop)
    return enable[0], words[:needed], power


def measure(records, inputs, vdd, dvdd, frame=200e-9, vref=0.52):
    """Judged codes, their end-point errors, raw offset and gain, each part's wake and the mean power.

    The inputs are shared among the records in order."""
    inputs = np.asarray(inputs, dtype=float)
    if len(inputs) % len(records):
        raise MeasureError(f"{len(inputs)} inputs do not share among {len(records)} records")
    share = len(inputs) // len(records)
    parts = [measure_part(path, inputs[i * share:(i + 1) * share], vdd, dvdd, frame)
             for i, path in enumerate(records)]

    # The second word of each input is judged.
    judged = [part[1][2 * k + 1][1] for part in parts for k in range(share)]
    errors = endpoint_errors(inputs, judged)
    offset, gain_error = raw_offset_gain(inputs, judged, vref)

    # Each part's words are judged against a line that none of them helped to draw. The first word
    # after a step carries the loop state of the input before, so it is left out after the first input.
    if len(parts) < 2:
        raise MeasureError("the wake time needs at least two records")
    wakes = []
    for index, (enable, words, _) in enumerate(parts):
        line = line_without(inputs, judged, index, share)
        kept = [k for k in range(len(words)) if k < 2 or k % 2 == 1]
        expected = np.polyval(line, inputs[index * share + np.array(kept) // 2])
        wakes.append(settled_time(enable, [words[k] for k in kept], expected, 2.0))
    power = np.mean([part[2] for part in parts])
    return {"judged": judged, "errors": errors, "offset": offset, "gain_error": gain_error, "wakes": wakes,
            "power": power}


def report(inputs, result):
    for k, (v, code, error) in enumerate(zip(inputs, result["judged"], result["errors"])):
        print(f"# input {k}: {v:+.4f} V, code {code:+d}, {error:+.2f} LSB from the end-point line")
    print(f"code_err_lsb = {np.max(np.abs(result['errors'])):.4f}")
    print(f"raw_offset_lsb = {result['offset']:.3f}")
    print(f"raw_gain_err_pct = {result['gain_error']:.3f}")
    for index, value in enumerate(result["wakes"]):
        print(f"# part {index}: words stay within 2 LSB from {value * 1e6:.4f} us after EN")
    print(f"wake_us = {max(result['wakes']) * 1e6:.4f}")
    print(f"power_mw = {result['power'] * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+",
                        help="wrdata files, each of valid, word bits MSB first, EN, AVDD and DVDD currents; "
                             "the inputs are shared among them in order")
    parser.add_argument("--inputs", required=True, help="file of the DC inputs in volts, one a line")
    parser.add_argument("--frame", type=float, default=200e-9, help="frame length in seconds")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--dvdd", type=float, required=True)
    parser.add_argument("--vref", type=float, default=0.52, help="VREFP - VREFN in volts")
    args = parser.parse_args(argv)

    try:
        inputs = np.loadtxt(args.inputs, ndmin=1)
        result = measure(args.records, inputs, args.vdd, args.dvdd, args.frame, args.vref)
    except (MeasureError, OSError, ValueError) as error:
        print(f"adc_measure: {error}", file=sys.stderr)
        return 1
    report(inputs, result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
