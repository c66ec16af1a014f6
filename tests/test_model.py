import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

import model_run as mr
import sndr_measure as sm

ROOT = mr.ROOT
VREF = 0.52
LSB = VREF / 256
DEFAULTS = {
    "vref": 0.52, "gain_a": 2.0, "gain_b": 2.0, "cubic_a": 0.0, "cubic_b": 0.0, "dac_a": 1.0, "dac_b": 1.0,
    "offset_a": 0.0, "offset_b": 0.0, "prev_a": 0.0, "prev_b": 0.0, "first_gain": 2.0, "first_offset": 0.0,
    "thr_hi_in": 0.13, "thr_lo_in": -0.13, "thr_hi_res": 0.13, "thr_lo_res": -0.13, "hold_share": 0.0,
    "loop_gain": 0.35, "leak": 0.0, "ifb_ratio": 1.0, "state_clip": 0.4, "noise_rms": 0.0, "seed": 1,
}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("model")
    mr.compile_bench(folder)
    return folder


# QUANTIZATION ALONE
# At a frame edge the loop state, in counts, lies evenly within half a count of the residue
# x = r6 / vref, which is itself spread evenly over +-1/2, so the state's variance is 1/12 + 1/12.
# A 16-word average carries the difference of two such states over 16, a variance of
# 2 (1/6) / 16^2 = 1/768 LSB^2. The 16-word average also lowers the tone by its sinc.
def average_gain(frequency):
    x = math.pi * frequency / sm.WORD_RATE
    return abs(math.sin(sm.AVERAGE * x) / (sm.AVERAGE * math.sin(x)))


def hand_sndr(noise_rms=0.0):
    tone = sm.AMPLITUDE / LSB * average_gain(sm.tone_frequency())
    error = 1 / 768 + (noise_rms / LSB) ** 2 / sm.AVERAGE
    return 10 * math.log10(tone ** 2 / 2 / error)


def test_ideal_sndr_is_quantization_alone(bench):
    value, used, figures = mr.run_sndr({}, bench)
    assert used == DEFAULTS
    assert hand_sndr() == pytest.approx(72.30, abs=0.01)
    assert value == pytest.approx(hand_sndr(), abs=0.75)
    assert figures["clipped"] == 0


def test_noise_through_the_command(bench, tmp_path):
    """2 mV per sample is 0.25 LSB rms after the average and sets the SNDR near 55.5 dB."""
    params = tmp_path / "noise.params"
    params.write_text("# input-referred noise\nnoise_rms = 2e-3\nseed = 1\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts/model_run.py"), "sndr", "--params", str(params),
                             "--out", str(bench)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == set(DEFAULTS) | {"state_peak", "clipped", "sndr_db"}
    assert float(printed["noise_rms"]) == 2e-3
    assert float(printed["sndr_db"]) == pytest.approx(hand_sndr(2e-3), abs=0.5)


# BANK A MISMATCH
# With Cs = Cf (1 + m) bank A has a gain of 2 + m and a DAC step of 1 + m. Read back with ideal
# weights, the code steps down by m vref / 2 (128 m LSB) wherever d1 rises. A residue scaled as
# finite gain scales it (DAC step 1 + m / 2 for the same gain) steps by half as much.
MISMATCH = 0.0025


def step_at(bench, params, threshold, half_width=0.007, count=80):
    """Step of the 16-word DC average where d1 changes, from a line with a step fitted over
    +-7 mV. Within that window d3 and d5 stay at 0, so bank A's later cycles add no step."""
    inputs = threshold + (np.arange(count) - count / 2 + 0.5) * (2 * half_width / count)
    codes = np.array(mr.dc_averages(params, inputs, bench))
    basis = np.column_stack([np.ones(count), inputs - threshold, (inputs > threshold).astype(float)])
    solution, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    return solution[2]


@pytest.mark.parametrize("threshold", [0.13, -0.13])
@pytest.mark.parametrize("m", [MISMATCH, -MISMATCH])
def test_mismatch_step_where_d1_changes(bench, threshold, m):
    params = {"gain_a": 2 + m, "first_gain": 2 + m, "dac_a": 1 + m}
    assert step_at(bench, params, threshold) == pytest.approx(-128 * m, abs=0.08)


@pytest.mark.parametrize("threshold", [0.13, -0.13])
def test_scaled_residue_steps_half_as_far(bench, threshold):
    params = {"gain_a": 2 + MISMATCH, "first_gain": 2 + MISMATCH, "dac_a": 1 + MISMATCH / 2}
    assert step_at(bench, params, threshold) == pytest.approx(-64 * MISMATCH, abs=0.08)


def test_ideal_banks_have_no_step(bench):
    assert step_at(bench, {}, 0.13) == pytest.approx(0.0, abs=0.08)


# OFFSETS
# An offset at bank A's first residue counts half at the input, one at bank A's later residues
# (r3, r5) 1/8 + 1/32, and one at bank B's (r2, r4, r6) 1/4 + 1/16 + 1/64.
@pytest.mark.parametrize("name, weight", [
    ("first_offset", 1 / 2),
    ("offset_a", 1 / 8 + 1 / 32),
    ("offset_b", 1 / 4 + 1 / 16 + 1 / 64),
])
def test_offsets_shift_the_average(bench, name, weight):
    inputs = np.linspace(-0.4, 0.4, 24)
    ideal = np.array(mr.dc_averages({}, inputs, bench))
    moved = np.array(mr.dc_averages({name: 5e-3}, inputs, bench))
    assert np.mean(moved - ideal) == pytest.approx(5e-3 * weight / LSB, abs=0.05)


# COMPARATOR THRESHOLDS
# A ramp of DC inputs at a quarter LSB apart, each held for two frames with the second word judged.
RAMP = np.arange(-0.49, 0.49 + 1e-9, LSB / 4)


def thresholds(offset, spread):
    return {"thr_hi_in": 0.13 + offset + spread, "thr_lo_in": -0.13 + offset - spread,
            "thr_hi_res": 0.13 + offset + spread, "thr_lo_res": -0.13 + offset - spread}


def ramp(bench, params):
    held, _, figures = mr.run_dc(params, RAMP, bench)
    codes = np.array([words[1] for words in held])
    missing = sorted(set(range(codes.min(), codes.max() + 1)) - set(codes.tolist()))
    error = np.abs(codes - RAMP / LSB).max()
    print(f"{params}: worst {error:.3f} LSB, {len(missing)} missing codes, state peak "
          f"{figures['state_peak']:.3f} V, {figures['clipped']} clipped periods")
    return error, missing, figures


MOVES = [(offset, 0.0) for offset in (0.01, -0.01, 0.03, -0.03)] + \
        [(0.0, spread) for spread in (0.01, -0.01, 0.03, -0.03)]


@pytest.mark.parametrize("offset, spread", MOVES)
def test_thresholds_within_the_redundancy(bench, offset, spread):
    error, missing, figures = ramp(bench, thresholds(offset, spread))
    assert error < 1.0
    assert missing == []
    assert figures["clipped"] == 0 and figures["state_peak"] < DEFAULTS["state_clip"]


def test_held_overshoot_saturates_the_count(bench):
    """With the residue pair 30 mV high, v = 0.155 V / 32 leaves r5 = 0.155 V under the upper
    threshold, so r6 = 0.31 V. The count stays at 4 and the word at 2 against 2.385, and the
    state runs into the clip over the 17 frames."""
    params = {"thr_hi_res": 0.16, "thr_lo_res": -0.10}
    v = 0.155 / 32
    held, _, figures = mr.run_dc(params, [v], bench, frames=17)
    assert held[0][1:] == [2] * 16
    assert v / LSB - 2 == pytest.approx(4 * (0.31 - VREF / 2) / VREF, abs=1e-6)
    assert figures["clipped"] > 0


def test_thresholds_beyond_the_redundancy_are_caught(bench):
    error, missing, figures = ramp(bench, thresholds(0.1, 0.0))
    assert error > 1.0 and missing and figures["clipped"] > 0


# INTERFACE
def test_parameters_are_silent_unless_asked(bench):
    (bench / "one.txt").write_text("0.1\n")
    result = subprocess.run(["vvp", "-n", str(bench / mr.BENCH), "+inputs=one.txt", "+out=one_words.txt"],
                            cwd=bench, capture_output=True, text=True, check=True)
    assert not any(line.split(" = ")[0] in DEFAULTS for line in result.stdout.splitlines())


def test_unknown_parameter_fails(bench):
    with pytest.raises(mr.ModelError, match="no parameter gain_c"):
        mr.dc_codes({"gain_c": 2.0}, [0.1], bench)


@pytest.mark.parametrize("value", ["two", float("nan")])
def test_parameter_that_is_not_a_number_fails(bench, value):
    with pytest.raises(mr.ModelError, match="gain_a"):
        mr.dc_codes({"gain_a": value}, [0.1], bench)


@pytest.mark.parametrize("text, message", [
    ("gain_a 2.0\n", "not 'name = value'"),
    ("gain_a = 2.0\ngain_a = 2.1\n", "second time"),
    ("gain_a = 2,0\n", "not a number"),
    ("seed = 1.5\n", "not a number"),
])
def test_garbled_parameter_files_fail(tmp_path, text, message):
    path = tmp_path / "bad.params"
    path.write_text(text)
    with pytest.raises(mr.ModelError, match=message):
        mr.read_params(path)


def test_command_fails_on_a_missing_parameter_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/model_run.py"), "sndr", "--params",
                             str(tmp_path / "absent.params"), "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
