import math
from pathlib import Path

import numpy as np
import pytest

import block_params as bp

CASES = Path(__file__).resolve().parent / "cases"
KELVIN = 300.15


def chain(params, inputs=bp.RESIDUE_INPUTS, cycles=bp.RESIDUE_CYCLES, vref_pins=0.5149, threshold=0.1275,
          error=None):
    """Residues of the model's own equation, frame by frame, as the residue deck records them
    (every cycle but the last, which fills the hold capacitors). error(index) is added to the
    recorded output of each sample."""
    rows = []
    for vin in inputs:
        v, previous = vin, 0
        for cycle in range(1, cycles + 1):
            bank = "a" if cycle % 2 else "b"
            digit = 1 if v > threshold else (-1 if v < -threshold else 0)
            if cycle == 1:
                out = (params["first_gain"] * v + params["cubic_a"] * v ** 3 + params["first_offset"]
                       - params["dac_a"] * digit * bp.VREF)
            else:
                out = (params[f"gain_{bank}"] * v + params[f"cubic_{bank}"] * v ** 3 + params[f"offset_{bank}"]
                       - params[f"dac_{bank}"] * digit * bp.VREF + params[f"prev_{bank}"] * previous)
            if cycle < cycles:
                recorded = out + (error(len(rows)) if error else 0.0)
                rows.append({"bank": bank, "first": int(cycle == 1), "vin": v, "vout": recorded, "digit": digit,
                             "prev": previous, "vref": vref_pins})
            v, previous = out, digit
    return rows


SHARED = {"cubic_a": -0.012, "cubic_b": -0.012}
LOW_A = dict(SHARED, gain_a=1.996, dac_a=0.995, offset_a=0.5e-3, prev_a=0.3e-3, first_gain=1.992,
             first_offset=-0.4e-3, gain_b=2.003, dac_b=1.004, offset_b=-0.7e-3, prev_b=-0.2e-3)
LOW_B = dict(SHARED, gain_a=2.003, dac_a=1.004, offset_a=-0.7e-3, prev_a=-0.2e-3, first_gain=2.001,
             first_offset=0.6e-3, gain_b=1.996, dac_b=0.995, offset_b=0.5e-3, prev_b=0.3e-3)


def pseudo_error(rms):
    """Errors that follow no term of the fit, the same in every run."""
    errors = np.random.default_rng(5).normal(0.0, rms, 100)
    return lambda index: errors[index]


# RESIDUE FIT
@pytest.mark.parametrize("params", [LOW_A, LOW_B], ids=["bank_a_low", "bank_b_low"])
def test_fit_returns_known_terms(params):
    fit = bp.fit_residues(chain(params))
    for name, value in params.items():
        assert fit[name] == pytest.approx(value, abs=1e-7), name
    assert fit["fit_rms_a"] < 1e-9 and fit["fit_rms_b"] < 1e-9


def test_fit_keeps_signs_of_cubic_and_previous_digit():
    fit = bp.fit_residues(chain(dict(LOW_A, cubic_a=0.02, cubic_b=0.02)))
    assert fit["cubic_a"] == pytest.approx(0.02, abs=1e-7) and fit["cubic_b"] == fit["cubic_a"]
    assert fit["prev_b"] < 0 < fit["prev_a"]
    assert fit["first_offset"] < 0 < fit["offset_a"]


def test_fit_through_record_file(tmp_path):
    path = tmp_path / "residue.txt"
    bp.write_record(path, chain(LOW_B))
    fit = bp.fit_residues(bp.read_record(path))
    assert fit["gain_b"] == pytest.approx(1.996, abs=1e-7)
    assert fit["gain_a"] == pytest.approx(2.003, abs=1e-7)
    assert fit["cubic_a"] == pytest.approx(-0.012, abs=1e-6)


def per_bank_cubic(rows, bank):
    """Cubic term of the former fit, one bank alone with its own cubic term."""
    chosen = [row for row in rows if row["bank"] == bank]
    v = np.array([row["vin"] for row in chosen])
    later = np.array([0.0 if row["first"] else 1.0 for row in chosen])
    columns = [later * v, v ** 3, -np.array([row["digit"] for row in chosen]) * bp.VREF, later,
               np.array([row["prev"] for row in chosen], dtype=float)]
    if bank == "a":
        columns += [(1 - later) * v, 1 - later]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), [row["vout"] for row in chosen], rcond=None)
    return solution[1]


def test_residual_of_a_fifth_of_a_millivolt_leaves_the_cubic_term():
    fit = bp.fit_residues(chain(LOW_A, error=pseudo_error(0.2e-3)))
    assert fit["cubic_a"] == pytest.approx(-0.012, abs=0.01)
    for name in ("gain_a", "gain_b", "first_gain"):
        assert fit[name] == pytest.approx(LOW_A[name], abs=3e-3), name
    assert 0.05e-3 < fit["fit_rms_a"] < 0.2e-3


def test_ss_cold_record_of_the_former_schedule_is_refused():
    # Two frames of ten cycles at ss_cold, sample 3: bank A took the digit -1 only from -0.48 to
    # -0.39 V, and its own cubic term came out at 0.13 V/V^3.
    rows = bp.read_record(CASES / "block_residue_ss_cold_3.txt")
    assert per_bank_cubic(rows, "a") > 0.1
    with pytest.raises(bp.ExtractError, match="could move the cubic term"):
        bp.fit_residues(rows)


@pytest.mark.parametrize("offset", [-0.02, 0.02])
def test_residue_offsets_of_20_mv_are_fitted(offset):
    params = dict(LOW_B, offset_a=offset, offset_b=offset + 1e-3, first_offset=offset - 1e-3)
    fit = bp.fit_residues(chain(params))
    for name, value in params.items():
        assert fit[name] == pytest.approx(value, abs=1e-7), name


def test_schedule_covers_every_digit_over_spread_circuits():
    for gain in (1.99, 2.0, 2.01):
        for threshold in (0.12, 0.1275, 0.135):
            params = dict(LOW_A, gain_a=gain, gain_b=4 - gain, first_gain=gain)
            fit = bp.fit_residues(chain(params, threshold=threshold))
            assert fit["cubic_spread"] < bp.MAX_CUBIC_SPREAD and fit["gain_spread"] < bp.MAX_GAIN_SPREAD
            assert fit["gain_a"] == pytest.approx(gain, abs=1e-7)


def test_lead_in_frame_is_run_but_not_recorded():
    phases, levels, samples = bp.residue_schedule((0.4, -0.4), 4, lead_in=0.3)
    assert len(phases) == 15 and [level for _, level in levels] == [0.3, 0.4, -0.4]
    assert samples[0]["phase"] == 6 and samples[0]["first"] and samples[0]["frame"] == 0
    assert [s["phase"] for s in samples] == [6, 7, 8, 11, 12, 13]


def test_garbled_record_fails():
    with pytest.raises(bp.ExtractError, match="line 3"):
        bp.read_record(CASES / "block_residue_garbled.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(bp.ExtractError, match="cannot read"):
        bp.read_record(tmp_path / "residue.txt")


def test_short_record_fails():
    rows = bp.read_record(CASES / "block_residue_short.txt")
    with pytest.raises(bp.ExtractError, match="at least 8"):
        bp.fit_residues(rows)


def test_record_without_wide_residues_fails():
    rows = chain(LOW_A, inputs=(0.2, -0.25, 0.22, -0.21))
    with pytest.raises(bp.ExtractError, match="beyond|digit"):
        bp.fit_residues(rows)


def test_degenerate_record_fails():
    # every frame from the same input: the same eight residues four times over
    rows = chain(LOW_A, inputs=(0.49, 0.49, 0.49, 0.49))
    with pytest.raises(bp.ExtractError):
        bp.fit_residues(rows)


def test_residues_off_the_model_fail():
    rows = chain(LOW_A, error=pseudo_error(4e-3))
    with pytest.raises(bp.ExtractError, match="do not follow"):
        bp.fit_residues(rows)


def test_digits_from_dac_controls():
    samples = [{"bank": "a", "first": True}, {"bank": "b", "first": False}, {"bank": "a", "first": False},
               {"bank": "a", "first": True}]
    levels = [(0.49, 0.46, 1.2, 0.0), (0.46, 0.41, 0.0, 1.2), (0.41, 0.31, 0.0, 0.0), (-0.48, -0.44, 0.0, 1.2)]
    lines = []
    for index, (vin, vout, dp, dn) in enumerate(levels):
        lines += [f"vin_{index}            =  {vin:e}", f"vout_{index}           =  {vout:e}",
                  f"ref_{index}            =  5.149e-01", f"dp_{index}             =  {dp:e}",
                  f"dn_{index}             =  {dn:e}"]
    rows = bp.residue_record("\n".join(lines), samples)
    assert [row["digit"] for row in rows] == [1, -1, 0, -1]
    assert [row["prev"] for row in rows] == [0, 1, -1, 0]
    assert rows[1]["vin"] == pytest.approx(0.46) and rows[1]["vout"] == pytest.approx(0.41)


def test_frame_order_of_banks():
    phases = bp.frame_phases(4)
    assert phases[0] >= {"sample_in_a", "reset_opamp", "subadc_in"}
    assert phases[1] >= {"amp_a", "sample_out_b", "strobe"}
    assert phases[2] >= {"amp_b", "sample_out_a", "strobe"}
    assert phases[4] >= {"amp_b", "reset_a", "hold_sample"} and "strobe" not in phases[4]
    _, _, samples = bp.residue_schedule((0.4, -0.4), 4)
    assert [(s["bank"], s["first"]) for s in samples] == [("a", True), ("b", False), ("a", False),
                                                         ("a", True), ("b", False), ("a", False)]
    assert [s["phase"] for s in samples] == [1, 2, 3, 6, 7, 8]


def test_control_closed_at_start():
    text = bp.pwl([(0.0, 24e-9), (50.5e-9, 74e-9)], 1.2)
    assert text.startswith("0.000n 1.2 24.000n 1.2 24.500n 0")
    with pytest.raises(bp.ExtractError):
        bp.pwl([(1e-9, 5e-9), (4e-9, 8e-9)], 1.2)


# THRESHOLDS
def threshold_log(**changes):
    figures = {"thr_hi_in": 0.1275, "thr_lo_in": -0.1269, "thr_hi_res": 0.1282, "thr_lo_res": -0.1302,
               "open_hi_in": 0, "open_lo_in": 0, "open_hi_res": 0, "open_lo_res": 0,
               "search_failed": 0, "searched_phases": 20}
    figures.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in figures.items() if value is not None)


def test_thresholds_read_with_their_signs():
    found = bp.threshold_figures(threshold_log())
    assert found == {"thr_hi_in": 0.1275, "thr_lo_in": -0.1269, "thr_hi_res": 0.1282, "thr_lo_res": -0.1302}


@pytest.mark.parametrize("changes", [{"search_failed": 1}, {"open_lo_res": 1}, {"thr_hi_res": None},
                                     {"thr_lo_in": 0.1269}, {"thr_hi_in": "nan"}])
def test_threshold_search_that_did_not_finish_fails(changes):
    with pytest.raises(bp.ExtractError):
        bp.threshold_figures(threshold_log(**changes))


# LOOP
STATIC = {"gm_ro_centre": 60.0, "gm_ro_low": 40.0, "gm_ro_high": 50.0, "clip_low": 0.55, "clip_high": 0.52,
          "ifb_ratio": 1.002}
TRANSIENT = {"loop_gain": 0.35, "hold_share": 0.075, "held_bit": 0.0}


@pytest.mark.parametrize("low, high, clip_low, clip_high", [(40.0, 50.0, 0.55, 0.52), (50.0, 40.0, 0.52, 0.55)])
def test_leak_and_clip_at_the_worse_end_in_both_orders(low, high, clip_low, clip_high):
    static = dict(STATIC, gm_ro_low=low, gm_ro_high=high, clip_low=clip_low, clip_high=clip_high)
    params = bp.loop_params(TRANSIENT, static)
    assert params["leak"] == pytest.approx(2 * 0.35 / 40.0)
    assert params["state_clip"] == pytest.approx(0.52)
    assert params["loop_gain"] == 0.35 and params["hold_share"] == 0.075 and params["ifb_ratio"] == 1.002


@pytest.mark.parametrize("transient", [dict(TRANSIENT, loop_gain=0.02), dict(TRANSIENT, hold_share=-0.01)])
def test_loop_figures_out_of_reason_fail(transient):
    with pytest.raises(bp.ExtractError):
        bp.loop_params(transient, STATIC)


# NOISE
def test_resistor_noise_against_4ktr():
    density = math.sqrt(4 * bp.BOLTZMANN * KELVIN * 1250.0)
    assert bp.resistor_noise_ratio(1250.0, density, KELVIN) == pytest.approx(1.0)


@pytest.mark.parametrize("factor", [0.0, 0.5, 2.0])
def test_resistor_noise_missing_or_off_fails(factor):
    density = factor * math.sqrt(4 * bp.BOLTZMANN * KELVIN * 1250.0)
    with pytest.raises(bp.ExtractError, match="thermal noise"):
        bp.resistor_noise_ratio(1250.0, density, KELVIN)


def test_noise_referred_to_the_input():
    assert bp.input_referred_noise(100e-6, 0.0, 0.0) == pytest.approx(100e-6)
    assert bp.input_referred_noise(0.0, 400e-6, 0.0) == pytest.approx(400e-6 * math.sqrt(1 / 4 + 1 / 64 + 1 / 1024))
    assert bp.input_referred_noise(0.0, 0.0, 400e-6) == pytest.approx(400e-6 * math.sqrt(1 / 16 + 1 / 256))


# FIGURES AND PARAMETERS
@pytest.mark.parametrize("text", ["gain = 2.0", "gm_ro = abc\ngain = 2", "gm_ro = nan\ngain = 2"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(bp.ExtractError):
        bp.read_figures(text, ["gm_ro", "gain"])


def test_meas_and_echo_lines_are_read():
    figures = bp.read_figures("gm_ro_low           =  5.376982e+01\nloop_gain = 0.361909\n",
                              ["gm_ro_low", "loop_gain"])
    assert figures == {"gm_ro_low": pytest.approx(53.76982), "loop_gain": pytest.approx(0.361909)}


def plausible_params():
    params = {name: (low + high) / 2 for name, (low, high) in bp.PLAUSIBLE.items()}
    return params


def test_params_file_round_trip(tmp_path):
    params = plausible_params()
    bp.write_params(tmp_path / "params.txt", params)
    assert bp.read_params(tmp_path / "params.txt") == pytest.approx(params)
    lines = (tmp_path / "params.txt").read_text().splitlines()
    assert [line.split(" = ")[0] for line in lines] == bp.NAMES


def test_params_file_garbled_or_short_fails(tmp_path):
    path = tmp_path / "params.txt"
    bp.write_params(path, plausible_params())
    path.write_text(path.read_text().replace("leak = ", "leak: "))
    with pytest.raises(bp.ExtractError, match="line"):
        bp.read_params(path)
    path.write_text("vref = 0.52\n")
    with pytest.raises(bp.ExtractError, match="lacks"):
        bp.read_params(path)


def test_implausible_parameter_fails():
    params = plausible_params()
    bp.check_plausible(params)
    params["gain_b"] = 4.0
    with pytest.raises(bp.ExtractError, match="gain_b"):
        bp.check_plausible(params)


# RETRY AT THE TIGHTER TOLERANCE
def test_time_step_failure_is_run_once_more_at_tighter_tolerance(tmp_path, monkeypatch):
    seen = []

    def fake(folder, name, text, timeout):
        seen.append((name, "reltol=1e-4" in text))
        if len(seen) == 1:
            raise bp.ExtractError(f"{name} failed (Timestep too small), see log")
        return "ok"
    monkeypatch.setattr(bp, "run_once", fake)
    assert bp.run_deck(tmp_path, "deck", ".options reltol=1e-3\n") == "ok"
    assert seen == [("deck", False), ("deck_retry", True)]


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    def fake(folder, name, text, timeout):
        raise bp.ExtractError(f"{name} failed (Error: no such vector), see log")
    monkeypatch.setattr(bp, "run_once", fake)
    with pytest.raises(bp.ExtractError, match="no such vector"):
        bp.run_deck(tmp_path, "deck", ".options reltol=1e-3\n")
