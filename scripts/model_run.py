#!/usr/bin/env python3
"""The real-number model in Icarus with run-time parameters: the SNDR sine and held DC inputs."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import sndr_measure

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/kayshape_pkg.sv", "tb/sndr_tb.sv", "rtl/kayshape_seq.sv", "model/kayshape_model.sv"]
BENCH = "sndr_tb.vvp"
INTEGER_PARAMETERS = {"seed"}
FIGURES = ["state_peak", "clipped"]         # printed by the bench at its end
INTEGER_FIGURES = INTEGER_PARAMETERS | {"clipped"}
SECONDS = 300                               # a run that takes longer has hung


class ModelError(Exception):
    pass


def compile_bench(folder):
    """Build the bench into folder once; it is built again only when a source is newer."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / BENCH
    sources = [ROOT / name for name in SOURCES]
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise ModelError(f"missing sources: {', '.join(missing)}")
    if bench.exists() and all(bench.stat().st_mtime >= path.stat().st_mtime for path in sources):
        return bench
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(bench)] + [str(path) for path in sources],
                                cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run iverilog: {error.strerror}") from None
    if result.returncode != 0:
        bench.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed:\n{result.stderr.strip()}")
    return bench


def plusargs(params):
    """+name=value for each parameter; every value must be a finite number, seed an integer."""
    args = []
    for name, value in params.items():
        if not name.replace("_", "").isalnum() or not name[0].isalpha():
            raise ModelError(f"{name!r} is not a parameter name")
        if name in INTEGER_PARAMETERS:
            if isinstance(value, float) and not value.is_integer():
                raise ModelError(f"{name} must be an integer, not {value}")
            try:
                args.append(f"+{name}={int(value)}")
            except (TypeError, ValueError):
                raise ModelError(f"{name} must be an integer, not {value!r}") from None
            continue
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"{name} must be a number, not {value!r}") from None
        if not math.isfinite(number):
            raise ModelError(f"{name} is not finite")
        args.append(f"+{name}={number!r}")
    return args


def run_bench(params, folder, extra):
    """Run the bench with the parameters.

    Returns the parameters as the model read them and the bench's own figures (state_peak, clipped).
    """
    bench = compile_bench(folder)
    command = ["vvp", "-n", str(bench), "+show_params"] + plusargs(params) + extra
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=SECONDS)
    except OSError as error:
        raise ModelError(f"cannot run vvp: {error.strerror}") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model ran longer than {SECONDS} s") from None
    text = result.stdout + result.stderr
    (Path(folder) / "model.log").write_text(text)
    if result.returncode != 0 or "FATAL" in text or "WARNING" in text:
        raise ModelError(f"the model run failed, see {Path(folder) / 'model.log'}:\n{text.strip()[-2000:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            try:
                values[name] = int(value) if name in INTEGER_FIGURES else float(value)
            except ValueError:
                raise ModelError(f"the model printed {line!r}") from None
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ModelError(f"the model run printed no {', '.join(missing)}")
    figures = {name: values.pop(name) for name in FIGURES}
    unknown = sorted(set(params) - set(values))
    if unknown:
        raise ModelError(f"the model has no parameter {', '.join(unknown)}")
    for name, value in params.items():
        if not math.isclose(values[name], float(value), rel_tol=1e-8, abs_tol=1e-15):
            raise ModelError(f"the model read {name} = {values[name]}, not {value}")
    return values, figures


def run_sndr(params, folder, points=sndr_measure.POINTS):
    """SNDR in dB of the -1 dBFS sine through the model, the parameters as the model read them and
    the bench's figures."""
    folder = Path(folder)
    words = folder / "sndr_words.txt"
    words.unlink(missing_ok=True)
    used, figures = run_bench(params, folder, [f"+amp={sndr_measure.AMPLITUDE!r}",
                                               f"+freq={sndr_measure.tone_frequency(points)!r}",
                                               f"+words={sndr_measure.AVERAGE * points}", f"+out={words.name}"])
    try:
        value, _, _ = sndr_measure.measure(sndr_measure.read_words(words), points)
    except sndr_measure.MeasureError as error:
        raise ModelError(str(error)) from None
    return value, used, figures


def sndr(params, folder, points=sndr_measure.POINTS):
    """SNDR in dB of the -1 dBFS sine near 50 kHz through the model."""
    return run_sndr(params, folder, points)[0]


def run_dc(params, inputs, folder, frames=2):
    """Words of held DC inputs, each converted in frames frames, as lists in input order; the
    parameters as the model read them and the bench's figures."""
    folder = Path(folder)
    inputs = [float(v) for v in inputs]
    if not inputs:
        raise ModelError("no DC inputs")
    if frames < 1:
        raise ModelError(f"an input must be held for at least one frame, not {frames}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dc_inputs.txt").write_text("".join(f"{v!r}\n" for v in inputs))
    words = folder / "dc_words.txt"
    words.unlink(missing_ok=True)
    used, figures = run_bench(params, folder, ["+inputs=dc_inputs.txt", f"+frames={frames}",
                                               f"+out={words.name}"])
    try:
        values = [int(line) for line in words.read_text().split()]
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the words of {words}: {error}") from None
    if len(values) != frames * len(inputs):
        raise ModelError(f"{len(values)} words for {len(inputs)} inputs of {frames} frames")
    return [values[k * frames:(k + 1) * frames] for k in range(len(inputs))], used, figures


def dc_codes(params, inputs, folder):
    """Each DC input is held for two frames, as on the transistors, and its second word is returned."""
    return [words[1] for words in run_dc(params, inputs, folder, frames=2)[0]]


def dc_averages(params, inputs, folder, average=sndr_measure.AVERAGE):
    """Each DC input is held for one frame more than the average, whose first word is left out."""
    return [sum(words[1:]) / average for words in run_dc(params, inputs, folder, frames=average + 1)[0]]


def parse_pair(text, where):
    """Name and value of one 'name = value' setting; where says what to blame."""
    name, equals, value = (part.strip() for part in text.partition("="))
    if not equals or not name.isidentifier() or not value:
        raise ModelError(f"{where} is not 'name = value': {text!r}")
    try:
        return name, int(value) if name in INTEGER_PARAMETERS else float(value)
    except ValueError:
        raise ModelError(f"{where}: {value!r} is not a number") from None


def read_params(path):
    """name = value a line; blank lines and lines from # on are skipped."""
    params = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, value = parse_pair(text, f"{path} line {number}")
        if name in params:
            raise ModelError(f"{path} line {number} gives {name} a second time")
        params[name] = value
    return params


def parse_settings(settings):
    """name=value pairs from the command line, given after the file and taking precedence."""
    return dict(parse_pair(setting, f"--set {setting!r}") for setting in settings)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    sndr_command = commands.add_parser("sndr", help="SNDR of the -1 dBFS sine near 50 kHz")
    dc_command = commands.add_parser("dc", help="judged words of held DC inputs")
    for command in (sndr_command, dc_command):
        command.add_argument("--params", help="file of 'name = value' lines; ideal values where left out")
        command.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                             help="a parameter over the file's value, may be repeated")
        command.add_argument("--out", required=True, help="folder for the bench and its records")
    dc_command.add_argument("--inputs", required=True, help="file of DC inputs in volts, one a line")
    args = parser.parse_args(argv)

    try:
        params = read_params(args.params) if args.params else {}
        params.update(parse_settings(args.set))
        if args.command == "sndr":
            value, used, figures = run_sndr(params, args.out)
        else:
            try:
                inputs = [float(v) for v in Path(args.inputs).read_text().split()]
            except (OSError, ValueError) as error:
                raise ModelError(f"cannot read the inputs {args.inputs}: {error}") from None
            held, used, figures = run_dc(params, inputs, args.out)
            codes = [words[1] for words in held]
    except ModelError as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1

    for name, number in used.items():
        print(f"{name} = {number}")
    for name, number in figures.items():
        print(f"{name} = {number}")
    if args.command == "sndr":
        print(f"sndr_db = {value:.3f}")
    else:
        for v, code in zip(inputs, codes):
            print(f"code {v:+.6f} {code:+d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
