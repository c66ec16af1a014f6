"""The adc bench's stimulus through the ideal model: one frame an input can miss 2 LSB, two frames can't."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import adc_measure as am

ROOT = Path(__file__).resolve().parent.parent
OFFSETS = 60


def worst_errors(tmp_path, frames):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    vvp = tmp_path / "stimulus.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "rtl/kayshape_pkg.sv", "tb/stimulus_tb.sv", "rtl/kayshape_seq.sv",
                    "model/kayshape_model.sv"], cwd=ROOT, check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(vvp), f"+frames={frames}", f"+offsets={OFFSETS}",
                          "+inputs=bench/adc_inputs.txt"], cwd=ROOT, check=True, capture_output=True,
                         text=True).stdout
    sets = []
    for line in out.splitlines():
        field = line.split()
        if field and field[0] == "set":
            sets.append([])
        elif field and field[0] == "word":
            sets[-1].append((float(field[1]), int(field[2])))
    worst = []
    for words in sets:
        judged = []
        run = 0
        for i, (v, word) in enumerate(words):
            run = run + 1 if i and v == words[i - 1][0] else 1
            if run == frames:
                judged.append((v, word))
        inputs, codes = zip(*judged[:12])
        worst.append(np.max(np.abs(am.endpoint_errors(inputs, codes))))
    assert len(worst) == OFFSETS
    return np.array(worst)


def test_one_frame_an_input_misses(tmp_path):
    assert np.max(worst_errors(tmp_path, 1)) > 2.0


def test_two_frames_an_input_hold(tmp_path):
    assert np.max(worst_errors(tmp_path, 2)) < 2.0
