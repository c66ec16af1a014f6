"""Residue gain and DAC step of both MDAC banks from the samples that bench/mdac_gain.sp writes."""
import math
import os
import sys

import numpy as np

RECORD = "residue.txt"
MAIN_RANGE = 0.251     # V, the specification's +-0.25 V residue
SPAN = 0.2             # V, the fitted residues must reach this far on both sides
WIDE_RANGE = 0.35      # V, residues towards the converter's +-0.48 V
MIN_MAIN = 5
MIN_WIDE = 2
MAX_CONDITION = 1e4
COLUMNS = ("bank", "first", "vin", "vout", "digit", "vref", "prev")


def fail(message):
    print(f"residue_gain: {message}", file=sys.stderr)
    sys.exit(1)


def read_record(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    if not lines:
        fail(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        fail(f"{path} lacks the columns {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            fail(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            fail(f"{path} line {number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            fail(f"{path} line {number} holds a value that is not finite")
        row = {name: values[header.index(name)] for name in COLUMNS}
        if row["bank"] not in (0, 1) or row["first"] not in (0, 1):
            fail(f"{path} line {number}: bank or first is neither 0 nor 1")
        if row["digit"] not in (-1, 0, 1) or row["prev"] not in (-1, 0, 1):
            fail(f"{path} line {number}: digit or prev is not -1, 0 or +1")
        if row["first"] and row["bank"] != 0:
            fail(f"{path} line {number}: a first cycle on bank b")
        rows.append(row)
    return rows


def ideal(row):
    """The residue that the sample should give, 2 vin - digit vref."""
    return 2.0 * row["vin"] - row["digit"] * row["vref"]


def check_range(rows, name):
    """Refuse a bank whose residues cannot stand for the whole +-0.25 V range."""
    if len(rows) < MIN_MAIN:
        fail(f"bank {name} has {len(rows)} residues inside +-{MAIN_RANGE} V, at least {MIN_MAIN} needed")
    if max(ideal(row) for row in rows) < SPAN or min(ideal(row) for row in rows) > -SPAN:
        fail(f"bank {name}: the fitted residues do not reach +-{SPAN} V")
    if not (any(row["prev"] > 0 for row in rows) and any(row["prev"] < 0 for row in rows)):
        fail(f"bank {name}: the fitted residues do not follow previous digits of both signs")


def least_squares(columns, target, name):
    matrix = np.column_stack(columns)
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        fail(f"bank {name}: a term of the fit never varies")
    singular = np.linalg.svd(matrix / scale, compute_uv=False)
    if singular[-1] <= 0 or singular[0] / singular[-1] > MAX_CONDITION:
        fail(f"bank {name}: the residues do not separate the terms of the fit")
    solution = np.linalg.lstsq(matrix / scale, target, rcond=None)[0] / scale
    return solution, float(np.sqrt(np.mean((target - matrix @ solution) ** 2)))


def terms(row):
    return [row["vin"], -row["digit"] * row["vref"], row["prev"], 1.0]


def fit_bank(rows, name):
    """Least squares of vout = gain vin - dac digit vref + prev_term prev + offset over the main range.

    prev is the digit that the other bank applied in the phase before, whose DAC level the bank
    meets when it next samples. Samples are sorted into the ranges by their ideal residue, so that
    an offset or a gain error cannot move a sample out of the fit."""
    main = [row for row in rows if abs(ideal(row)) <= MAIN_RANGE]
    check_range(main, name)
    columns = list(zip(*[terms(row) for row in main]))
    solution, rms = least_squares(columns, np.array([row["vout"] for row in main]), name)
    wide = [row for row in rows if abs(ideal(row)) >= WIDE_RANGE]
    deviations = [abs(row["vout"] - float(np.dot(solution, terms(row)))) for row in wide]
    return {"gain": solution[0], "dac": solution[1], "prev": solution[2], "offset": solution[3], "rms": rms,
            "deviations": deviations}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    rows = read_record(os.path.join(folder, RECORD))

    # Bank a's first cycle, sampled from the pins with the op-amp reset, is fitted with the bank.
    # Its residues carry no offset from earlier cycles, so they give the bank both ends of the
    # range whatever the op-amp's offset.
    banks = {}
    for code, name in ((0, "a"), (1, "b")):
        selected = [row for row in rows if row["bank"] == code]
        if not selected:
            fail(f"no samples of bank {name}")
        banks[name] = fit_bank(selected, name)
    deviations = banks["a"]["deviations"] + banks["b"]["deviations"]
    if len(deviations) < MIN_WIDE:
        fail(f"{len(deviations)} residues beyond +-{WIDE_RANGE} V, at least {MIN_WIDE} needed")

    gain_a, gain_b = banks["a"]["gain"], banks["b"]["gain"]
    worst = gain_a if abs(gain_a - 2) >= abs(gain_b - 2) else gain_b
    print(f"gain = {worst:.6f}")
    print(f"gain_a = {gain_a:.6f}")
    print(f"gain_b = {gain_b:.6f}")
    print(f"dac_a = {banks['a']['dac']:.6f}")
    print(f"dac_b = {banks['b']['dac']:.6f}")
    print(f"offset_a_mv = {banks['a']['offset'] * 1e3:.4f}")
    print(f"offset_b_mv = {banks['b']['offset'] * 1e3:.4f}")
    print(f"prev_a_mv = {banks['a']['prev'] * 1e3:.4f}")
    print(f"prev_b_mv = {banks['b']['prev'] * 1e3:.4f}")
    prev_worst = max(abs(banks["a"]["prev"]), abs(banks["b"]["prev"]))
    print(f"prev_mv = {prev_worst * 1e3:.4f}")
    print(f"fit_rms_a_mv = {banks['a']['rms'] * 1e3:.4f}")
    print(f"fit_rms_b_mv = {banks['b']['rms'] * 1e3:.4f}")
    print(f"wide_dev_mv = {max(deviations) * 1e3:.4f}")


if __name__ == "__main__":
    main()
