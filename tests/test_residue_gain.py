import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "residue_gain.py"


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def with_case(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "residue.txt")
    return tmp_path


def test_known_gains_and_dac_steps(tmp_path):
    result, figures = run(with_case(tmp_path, "residue_bank_b_worse.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["gain_a"] == pytest.approx(1.998, abs=1e-6)
    assert figures["gain_b"] == pytest.approx(2.003, abs=1e-6)
    assert figures["dac_a"] == pytest.approx(0.997, abs=1e-6)
    assert figures["dac_b"] == pytest.approx(1.002, abs=1e-6)
    assert figures["offset_a_mv"] == pytest.approx(1.0, abs=1e-4)
    assert figures["offset_b_mv"] == pytest.approx(-2.0, abs=1e-4)
    assert figures["wide_dev_mv"] == pytest.approx(0.8, abs=1e-4)


@pytest.mark.parametrize("case, worst", [
    ("residue_bank_b_worse.txt", 2.003),
    ("residue_bank_a_worse.txt", 2.003),
])
def test_worst_bank_in_both_orders(tmp_path, case, worst):
    result, figures = run(with_case(tmp_path, case))
    assert result.returncode == 0, result.stderr
    assert figures["gain"] == pytest.approx(worst, abs=1e-6)


def test_missing_record_fails(tmp_path):
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "residue.txt" in result.stderr
    assert "gain" not in figures


def test_garbled_record_fails(tmp_path):
    result, figures = run(with_case(tmp_path, "residue_garbled.txt"))
    assert result.returncode != 0
    assert "not numeric" in result.stderr
    assert not figures


def test_too_few_points_fails(tmp_path):
    lines = (CASES / "residue_bank_b_worse.txt").read_text().splitlines()
    (tmp_path / "residue.txt").write_text("\n".join(lines[:4]) + "\n")
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "at least" in result.stderr
    assert not figures


def test_offset_keeps_samples_in_the_fit(tmp_path):
    """A 40 mV offset moves a 0.226 V residue past 0.26 V; the sample stays in the fit, which
    is sorted by the ideal residue, and the offset is read as 41 mV with the gain unchanged."""
    lines = (CASES / "residue_bank_b_worse.txt").read_text().splitlines()
    keep = [lines[0]]
    for line in lines[1:]:
        bank, vin, vout, digit, vref = line.split()
        if bank == "0" and float(vin) in (0.0, 0.12, -0.12, -0.1125):
            continue
        if bank == "0":
            vout = f"{float(vout) + 0.04:.9e}"
        keep.append(" ".join((bank, vin, vout, digit, vref)))
    (tmp_path / "residue.txt").write_text("\n".join(keep) + "\n")
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gain_a"] == pytest.approx(1.998, abs=1e-6)
    assert figures["offset_a_mv"] == pytest.approx(41.0, abs=1e-3)
