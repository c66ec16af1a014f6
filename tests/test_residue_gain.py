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


def case_lines():
    return (CASES / "residue_bank_b_worse.txt").read_text().splitlines()


def case_kept(keep):
    """The header and every record line whose fields keep() accepts."""
    lines = case_lines()
    return [lines[0]] + [line for line in lines[1:] if keep(line.split())]


def run_lines(tmp_path, lines):
    (tmp_path / "residue.txt").write_text("\n".join(lines) + "\n")
    return run(tmp_path)


def assert_refused(result, figures, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures


def test_known_gains_and_dac_steps(tmp_path):
    result, figures = run(with_case(tmp_path, "residue_bank_b_worse.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["gain_a"] == pytest.approx(1.998, abs=1e-6)
    assert figures["gain_b"] == pytest.approx(2.003, abs=1e-6)
    assert figures["dac_a"] == pytest.approx(0.997, abs=1e-6)
    assert figures["dac_b"] == pytest.approx(1.002, abs=1e-6)
    assert figures["offset_a_mv"] == pytest.approx(1.0, abs=1e-4)
    assert figures["offset_b_mv"] == pytest.approx(-2.0, abs=1e-4)
    assert figures["prev_a_mv"] == pytest.approx(0.5, abs=1e-4)
    assert figures["prev_b_mv"] == pytest.approx(-1.0, abs=1e-4)
    assert figures["wide_dev_mv"] == pytest.approx(0.8, abs=1e-4)
    assert figures["fit_rms_a_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["fit_rms_b_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("case, worst", [
    ("residue_bank_b_worse.txt", 2.003),
    ("residue_bank_a_worse.txt", 2.003),
    ("residue_bank_a_low.txt", 1.996),
    ("residue_bank_b_low.txt", 1.996),
])
def test_worst_bank_in_both_orders(tmp_path, case, worst):
    """The bank farther from 2 is the figure, whether it is above or below 2."""
    result, figures = run(with_case(tmp_path, case))
    assert result.returncode == 0, result.stderr
    assert figures["gain"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("case", ["residue_bank_b_worse.txt", "residue_bank_a_worse.txt"])
def test_worst_previous_digit_term_in_both_orders(tmp_path, case):
    result, figures = run(with_case(tmp_path, case))
    assert result.returncode == 0, result.stderr
    assert figures["prev_mv"] == pytest.approx(1.0, abs=1e-4)


def test_previous_digit_needs_both_signs(tmp_path):
    keep = case_kept(lambda fields: fields[6] != "-1")
    result, figures = run_lines(tmp_path, keep)
    assert_refused(result, figures, "previous digits")


def test_narrow_range_fails(tmp_path):
    """Residues that stop short of +-0.2 V cannot stand for the +-0.25 V range."""
    keep = case_kept(lambda fields: not (int(fields[4]) == 0 and 0.09 < abs(float(fields[2])) < 0.13))
    result, figures = run_lines(tmp_path, keep)
    assert_refused(result, figures, "do not reach")


def test_missing_record_fails(tmp_path):
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "residue.txt" in result.stderr
    assert "gain" not in figures


def test_garbled_record_fails(tmp_path):
    result, figures = run(with_case(tmp_path, "residue_garbled.txt"))
    assert_refused(result, figures, "not numeric")


def test_too_few_points_fails(tmp_path):
    lines = case_lines()
    result, figures = run_lines(tmp_path, lines[:4])
    assert_refused(result, figures, "at least")


def test_offset_keeps_samples_in_the_fit(tmp_path):
    """A 40 mV offset moves a 0.225 V residue past 0.25 V. The sample stays in the fit, which
    is sorted by the ideal residue, and the offset is read as 41 mV with the gain unchanged."""
    lines = case_lines()
    keep = [lines[0]]
    for line in lines[1:]:
        bank, first, vin, vout, digit, vref, prev = line.split()
        if bank == "0" and float(vin) in (0.0, 0.12, -0.12, -0.1125):
            continue
        if bank == "0" and first == "0":
            vout = f"{float(vout) + 0.04:.9e}"
        keep.append(" ".join((bank, first, vin, vout, digit, vref, prev)))
    result, figures = run_lines(tmp_path, keep)
    assert result.returncode == 0, result.stderr
    assert figures["gain_a"] == pytest.approx(1.998, abs=1e-6)
    assert figures["offset_a_mv"] == pytest.approx(41.0, abs=1e-3)


def test_first_cycle_is_fitted_with_bank_a(tmp_path):
    """Bank a reaches +-0.25 V only in the residues marked as first cycles here."""
    lines = case_lines()
    assert any(line.startswith("0 1 ") for line in lines)
    keep = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if fields[0] == "0" and abs(float(fields[2])) in (0.1125, 0.125):
            fields[1] = "1"
        keep.append(" ".join(fields))
    result, figures = run_lines(tmp_path, keep)
    assert result.returncode == 0, result.stderr
    assert figures["gain_a"] == pytest.approx(1.998, abs=1e-6)


def test_first_cycle_on_bank_b_fails(tmp_path):
    lines = case_lines()
    lines.append("1 1 3.0e-01 8.5e-02 1 5.2e-01 0")
    result, figures = run_lines(tmp_path, lines)
    assert_refused(result, figures, "first cycle on bank b")


def test_too_few_wide_residues_fails(tmp_path):
    def first_or_narrow(fields):
        return fields[1] == "1" or abs(2 * float(fields[2]) - int(fields[4]) * float(fields[5])) < 0.35
    result, figures = run_lines(tmp_path, case_kept(first_or_narrow))
    assert_refused(result, figures, "beyond")


def test_missing_column_fails(tmp_path):
    lines = case_lines()
    stripped = [" ".join(field for index, field in enumerate(line.split()) if index != 1) for line in lines]
    result, figures = run_lines(tmp_path, stripped)
    assert_refused(result, figures, "lacks the columns first")
