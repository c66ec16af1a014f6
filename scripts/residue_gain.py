"""Residue gain and DAC step of both MDAC banks from the samples that bench/mdac_gain.sp writes."""
import math
import os
import sys

RECORD = "residue.txt"
MAIN_RANGE = 0.251     # V, the specification's +-0.25 V residue
SPAN = 0.2             # V, the fitted residues must reach this far on both sides
WIDE_RANGE = 0.35      # V, residues towards the converter's +-0.48 V
MIN_MAIN = 5
MIN_WIDE = 2
COLUMNS = ("bank", "vin", "vout", "digit", "vref", "prev")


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
        rows.append({name: values[header.index(name)] for name in COLUMNS})
    return rows


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    a = [row[:] + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(a[row][column]))
        if abs(a[pivot][column]) < 1e-15:
            return None
        a[column], a[pivot] = a[pivot], a[column]
        for row in range(column + 1, size):
            factor = a[row][column] / a[column][column]
            for index in range(column, size + 1):
                a[row][index] -= factor * a[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        total = a[row][size] - sum(a[row][index] * result[index] for index in range(row + 1, size))
        result[row] = total / a[row][row]
    return result


def ideal(row):
    """The residue that the sample should give, 2 vin - digit vref."""
    return 2.0 * row["vin"] - row["digit"] * row["vref"]


def fit_bank(rows, name):
    """Least squares of vout = gain vin - dac digit vref + prev_term prev + offset over the main range.

    prev is the digit that the other bank applied in the phase before, whose DAC level the bank
    meets when it next samples. Samples are sorted into the ranges by their ideal residue, so that
    an offset or a gain error cannot move a sample out of the fit."""
    main = [row for row in rows if abs(ideal(row)) <= MAIN_RANGE]
    wide = [row for row in rows if abs(ideal(row)) >= WIDE_RANGE]
    if len(main) < MIN_MAIN:
        fail(f"bank {name} has {len(main)} residues inside +-{MAIN_RANGE} V, at least {MIN_MAIN} needed")
    if len(wide) < MIN_WIDE:
        fail(f"bank {name} has {len(wide)} residues beyond +-{WIDE_RANGE} V, at least {MIN_WIDE} needed")
    if max(ideal(row) for row in main) < SPAN or min(ideal(row) for row in main) > -SPAN:
        fail(f"bank {name}: the fitted residues do not reach +-{SPAN} V")
    if not any(row["prev"] > 0 for row in main) or not any(row["prev"] < 0 for row in main):
        fail(f"bank {name}: the fitted residues do not follow previous digits of both signs")
    use_dac = any(row["digit"] != 0 for row in main)
    basis = [lambda row: row["vin"], lambda row: row["prev"], lambda row: 1.0]
    if use_dac:
        basis.insert(1, lambda row: -row["digit"] * row["vref"])
    normal = [[sum(f(row) * g(row) for row in main) for g in basis] for f in basis]
    right = [sum(f(row) * row["vout"] for row in main) for f in basis]
    solution = solve(normal, right)
    if solution is None:
        fail(f"bank {name}: the fit is singular")
    gain = solution[0]
    dac = solution[1] if use_dac else float("nan")
    prev = solution[-2]
    offset = solution[-1]

    def predict(row):
        return sum(c * f(row) for c, f in zip(solution, basis))

    wide_dev = max(abs(row["vout"] - predict(row)) for row in wide)
    return gain, dac, offset, wide_dev, prev


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    rows = read_record(os.path.join(folder, RECORD))
    banks = {}
    for code, name in ((0, "a"), (1, "b")):
        selected = [row for row in rows if round(row["bank"]) == code]
        if not selected:
            fail(f"no samples of bank {name}")
        banks[name] = fit_bank(selected, name)

    gain_a, gain_b = banks["a"][0], banks["b"][0]
    worst = gain_a if abs(gain_a - 2) >= abs(gain_b - 2) else gain_b
    print(f"gain = {worst:.6f}")
    print(f"gain_a = {gain_a:.6f}")
    print(f"gain_b = {gain_b:.6f}")
    print(f"dac_a = {banks['a'][1]:.6f}")
    print(f"dac_b = {banks['b'][1]:.6f}")
    print(f"offset_a_mv = {banks['a'][2] * 1e3:.4f}")
    print(f"offset_b_mv = {banks['b'][2] * 1e3:.4f}")
    print(f"prev_a_mv = {banks['a'][4] * 1e3:.4f}")
    print(f"prev_b_mv = {banks['b'][4] * 1e3:.4f}")
    prev_worst = max(abs(banks["a"][4]), abs(banks["b"][4]))
    print(f"prev_mv = {prev_worst * 1e3:.4f}")
    print(f"wide_dev_mv = {max(banks['a'][3], banks['b'][3]) * 1e3:.4f}")


if __name__ == "__main__":
    main()
