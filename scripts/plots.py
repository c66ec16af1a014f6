#!/usr/bin/env python3
"""Datasheet plots from the folders that a run leaves: DC code error, residue transfer, wake and spectrum."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import adc_measure  # noqa: E402
import residue_gain  # noqa: E402
import sndr_measure  # noqa: E402

WIDTH, HEIGHT, DPI = 8.0, 5.0, 100          # 800 x 500 px
LIMIT_LSB = 2.0                             # the DC code rows
VREF = 0.52
WORD_SETTLE = 5e-9                          # after the VALID rise, as the adc bench reads
INPUT_LINE = re.compile(r"# input (\d+): ([+-]?\d+\.\d+) V, code ([+-]?\d+), "
                        r"([+-]?\d+\.\d+) LSB from the end-point line")
MODEL_LINE = re.compile(r"# input \d+: [+-]?\d+\.\d+ V, transistors [+-]?\d+, model [+-]?\d+")
FIGURE_LINE = re.compile(r"code_err_lsb = ([0-9.]+)")


class PlotError(Exception):
    pass


def shown(path):
    """The path from its build folder on, as the runs name it."""
    parts = Path(path).resolve().parts
    if "build" in parts:
        index = len(parts) - 1 - parts[::-1].index("build")
        return str(Path(*parts[index:]))
    return str(path)


def new_figure(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH, HEIGHT), dpi=DPI, sharex=True, squeeze=False)
    return plt, figure, axes[:, 0]


def finish(plt, figure, label, command, sources, out):
    figure.suptitle(label, fontsize=11)
    figure.text(0.01, 0.005, f"scripts/plots.py {command} from {', '.join(shown(s) for s in sources)}",
                fontsize=6.5, color="0.4", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    description = f"Made by scripts/plots.py {command} from {', '.join(shown(s) for s in sources)}: {label}"
    figure.savefig(out, dpi=DPI, metadata={"Software": "scripts/plots.py", "Description": description})
    plt.close(figure)


# DC CODES

def read_command_log(path):
    """Inputs, codes and end-point errors of an adc run, checked against its code_err_lsb."""
    path = Path(path)
    if path.is_dir():
        path = path / "command.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    worst = None
    for number, line in enumerate(lines, start=1):
        if MODEL_LINE.fullmatch(line.strip()):
            continue
        if line.startswith("# input"):
            match = INPUT_LINE.fullmatch(line.strip())
            if not match:
                raise PlotError(f"{path} line {number} is garbled: {line[:60]!r}")
            if int(match.group(1)) != len(rows):
                raise PlotError(f"{path} line {number} gives input {match.group(1)}, expected {len(rows)}")
            rows.append((float(match.group(2)), int(match.group(3)), float(match.group(4))))
        elif line.startswith("code_err_lsb"):
            match = FIGURE_LINE.fullmatch(line.strip())
            if not match:
                raise PlotError(f"{path} line {number} is garbled: {line[:60]!r}")
            worst = float(match.group(1))
    if len(rows) < 3:
        raise PlotError(f"{path} holds {len(rows)} input lines, an adc run prints 12")
    if worst is None:
        raise PlotError(f"{path} has no code_err_lsb, so the run did not finish")
    errors = np.array([row[2] for row in rows])
    if abs(np.max(np.abs(errors)) - worst) > 0.01:
        raise PlotError(f"{path}: the input lines give {np.max(np.abs(errors)):.2f} LSB, "
                        f"code_err_lsb {worst:.4f}")
    return path, np.array([row[0] for row in rows]), errors, worst


def plot_dc(args):
    runs = [read_command_log(path) for path in args.logs]
    plt, figure, (axis,) = new_figure(1)
    for path, inputs, errors, worst in runs:
        axis.plot(inputs, errors, marker="o", markersize=4, label=f"{path.parent.name}, worst {worst:.2f} LSB")
    axis.axhline(LIMIT_LSB, color="0.5", linestyle="--", linewidth=0.8)
    axis.axhline(-LIMIT_LSB, color="0.5", linestyle="--", linewidth=0.8, label="limit +-2 LSB")
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("code from the end-point line (LSB)")
    axis.set_ylim(-2.5, 2.5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    finish(plt, figure, args.label, "dc", [run[0] for run in runs], args.out)


# RESIDUE

def read_residues(path):
    """Rows of residue.txt; residue_gain.read_record exits with its own message on a bad record."""
    if not Path(path).is_file():
        raise PlotError(f"cannot read {path}: no such file")
    try:
        rows = residue_gain.read_record(str(path))
    except SystemExit:
        raise PlotError(f"{path} cannot be read as a residue record") from None
    banks = {round(row["bank"]) for row in rows}
    if not banks <= {0, 1} or any(row["digit"] not in (-1.0, 0.0, 1.0) for row in rows):
        raise PlotError(f"{path} holds a bank other than 0 or 1 or a digit outside -1, 0, +1")
    if banks != {0, 1}:
        raise PlotError(f"{path} holds samples of one bank only")
    return rows


def plot_residue(args):
    rows = read_residues(args.record)
    plt, figure, (transfer, error) = new_figure(2)
    vref = float(np.mean([row["vref"] for row in rows]))

    # ideal transfer with the thresholds at +-Vref/4
    sweep = np.linspace(-0.5, 0.5, 1001)
    digit = np.where(sweep > vref / 4, 1, np.where(sweep < -vref / 4, -1, 0))
    ideal = np.where(np.diff(digit, prepend=digit[0]) != 0, np.nan, 2 * sweep - digit * vref)
    transfer.plot(sweep, ideal, color="0.6", linewidth=1, label=f"2 vin - d Vref, Vref {vref:.4f} V")

    for code, name, marker in ((0, "A", "o"), (1, "B", "s")):
        bank = [row for row in rows if round(row["bank"]) == code]
        vin = np.array([row["vin"] for row in bank])
        vout = np.array([row["vout"] for row in bank])
        deviation = np.array([row["vout"] - residue_gain.ideal(row) for row in bank])
        transfer.plot(vin, vout, marker, markersize=4, fillstyle="none", label=f"bank {name}")
        error.plot(vin, 1e3 * deviation, marker, markersize=4, fillstyle="none", label=f"bank {name}")

    transfer.set_ylabel("residue (V)")
    transfer.grid(alpha=0.3)
    transfer.legend(fontsize=8)
    error.axhline(0, color="0.6", linewidth=0.8)
    error.set_xlabel("sampled voltage vin (V, differential)")
    error.set_ylabel("vout - (2 vin - d Vref) (mV)")
    error.grid(alpha=0.3)
    error.legend(fontsize=8)
    finish(plt, figure, args.label, "residue", [args.record], args.out)


# WAKE

def part_inputs(folder):
    """The inputs of one part folder: its share of the corner folder's inputs.txt, in order."""
    match = re.fullmatch(r"part(\d+)", folder.name)
    if not match:
        raise PlotError(f"{folder} is not a part folder of an adc run (part0, part1, ...)")
    index = int(match.group(1))
    parts = sorted(p for p in folder.parent.iterdir() if p.is_dir() and re.fullmatch(r"part\d+", p.name))
    path = folder.parent / "inputs.txt"
    try:
        inputs = [float(value) for value in path.read_text().split()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    except ValueError:
        raise PlotError(f"{path} holds a line that is not a number") from None
    if not inputs or len(inputs) % len(parts):
        raise PlotError(f"{len(inputs)} inputs in {path} do not share among {len(parts)} parts")
    share = len(inputs) // len(parts)
    return inputs[index * share:(index + 1) * share]


def period_means(time, signal, period, start, stop):
    """Mean of signal over each whole period from start to stop."""
    count = int((stop - start) / period)
    grid = start + np.arange(count * 200 + 1) * period / 200
    values = np.interp(grid, time, signal)
    means = [np.trapezoid(values[k * 200:(k + 1) * 200 + 1], grid[k * 200:(k + 1) * 200 + 1]) / period
             for k in range(count)]
    return start + period * np.arange(count + 1), np.array(means)


def plot_wake(args):
    folder = Path(args.part)
    record = folder / "adc.txt"
    inputs = part_inputs(folder)
    if not record.is_file():
        raise PlotError(f"cannot read {record}: no such file")
    try:
        time, vectors = adc_measure.read_record(record, adc_measure.COLUMNS)
        # EN is driven to DVDD, so its settled level gives the logic threshold without the deck.
        dvdd = float(vectors["en"][-1])
        if not 1.0 < dvdd < 1.4:
            raise PlotError(f"{record}: EN ends at {dvdd:.3f} V, not at a DVDD of 1.14 to 1.26 V")
        level = dvdd / 2
        bits = [vectors[name] for name in adc_measure.COLUMNS[1:1 + adc_measure.WORD_BITS]]
        words = adc_measure.decode_words(time, vectors["valid"], bits, level, WORD_SETTLE)
        enable = adc_measure.rising_edges(time, vectors["en"], level)
    except adc_measure.MeasureError as error:
        raise PlotError(str(error)) from None
    if len(enable) != 1:
        raise PlotError(f"{record}: EN rises {len(enable)} times")
    if len(words) < 2 * len(inputs):
        raise PlotError(f"{record}: {len(words)} words for {len(inputs)} inputs of two frames")
    t_enable = enable[0]

    plt, figure, (code, current) = new_figure(2)
    at = np.array([edge for edge, _ in words]) - t_enable
    values = np.array([value for _, value in words])
    ideal = [256 * inputs[min(k // 2, len(inputs) - 1)] / VREF for k in range(len(words))]
    code.step(1e6 * at, ideal, where="post", color="0.6", linewidth=1, label="256 v / Vref of the held input")
    code.plot(1e6 * at, values, "o", markersize=4, label="WORD at VALID + 5 ns")
    code.set_ylabel("word (LSB)")
    code.grid(alpha=0.3)
    code.legend(fontsize=8)

    # the supply ramp's inrush is left out
    start = max(time[0], t_enable - 0.2e-6)
    supply = -vectors["iavdd"]
    keep = time >= start
    current.plot(1e6 * (time[keep] - t_enable), 1e3 * supply[keep], color="tab:orange", linewidth=0.3,
                 alpha=0.5, label="AVDD current")
    edges, means = period_means(time, supply, 50e-9, start, time[-1])
    current.stairs(1e3 * means, 1e6 * (edges - t_enable), baseline=None, color="tab:red",
                   label="mean over each clock")
    current.axvline(0, color="0.5", linestyle=":", linewidth=0.8)
    code.axvline(0, color="0.5", linestyle=":", linewidth=0.8)
    current.set_ylim(-0.2, max(2.0, 1.2e3 * float(np.max(means))))
    current.set_xlabel("time after EN (us)")
    current.set_ylabel("AVDD current (mA)")
    current.grid(alpha=0.3)
    current.legend(fontsize=8, loc="upper left")
    finish(plt, figure, args.label, "wake", [record], args.out)


# SPECTRUM

def plot_spectrum(args):
    try:
        words = sndr_measure.read_words(args.words)
        sndr, level, tone = sndr_measure.measure(words, args.points)
        power = sndr_measure.spectrum(sndr_measure.host_averages(words, args.points))
    except sndr_measure.MeasureError as error:
        raise PlotError(str(error)) from None
    full_scale = sndr_measure.FULL_SCALE ** 2 / 2
    bins = np.arange(1, args.points // 2 + 1)
    dbfs = 10 * np.log10(np.maximum(power[1:], 1e-30) / full_scale)
    plt, figure, (axis,) = new_figure(1)
    axis.plot(1e-3 * bins * sndr_measure.RATE / args.points, dbfs, linewidth=0.7,
              label=f"SNDR {sndr:.2f} dB, tone {level:.2f} dBFS in bin {tone}")
    axis.set_xlim(0, sndr_measure.RATE / 2e3)
    axis.set_ylim(min(-140, 10 * math.floor(np.min(dbfs) / 10)), 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel(f"16-word average, {args.points} points, no window (dBFS)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    finish(plt, figure, args.label, "spectrum", [args.words], args.out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    dc = commands.add_parser("dc", help="code error against input, one curve per adc run's command.log")
    dc.add_argument("logs", nargs="+", help="command.log of an adc run at each corner, or its folder")
    residue = commands.add_parser("residue", help="residue transfer of both banks from a mdac_gain run")
    residue.add_argument("record", help="residue.txt of a mdac_gain run")
    wake = commands.add_parser("wake", help="words and AVDD current after EN from one part of an adc run")
    wake.add_argument("part", help="part folder of an adc run, holding adc.txt")
    spectrum = commands.add_parser("spectrum", help="spectrum of the 16-word averages of a words file")
    spectrum.add_argument("words", help="signed 9-bit words, one a line")
    spectrum.add_argument("--points", type=int, default=sndr_measure.POINTS, help="averages in the FFT")
    for command in (dc, residue, wake, spectrum):
        command.add_argument("--label", required=True, help="run and corner, the plot's title")
        command.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)

    actions = {"dc": plot_dc, "residue": plot_residue, "wake": plot_wake, "spectrum": plot_spectrum}
    try:
        actions[args.command](args)
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    except ImportError as error:
        print(f"plots: matplotlib is needed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
