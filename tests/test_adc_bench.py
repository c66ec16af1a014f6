import importlib.util
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("adc_bench", ROOT / "bench/adc.py")
adc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc)


def launcher(command):
    started = []

    def launch(folder):
        started.append(folder)
        return subprocess.Popen(command)
    return launch, started


def test_stalled_run_fails_after_its_restarts(tmp_path):
    launch, started = launcher(["sleep", "60"])
    begin = time.monotonic()
    restarts, codes, retried, stalled = adc.run_parts([tmp_path], launch, stall_seconds=0.3, restarts_allowed=2,
                                                         poll=0.1)
    assert stalled == tmp_path
    assert restarts == {tmp_path: 2}
    assert len(started) == 3
    assert time.monotonic() - begin < 10


def test_stall_stops_the_other_runs(tmp_path):
    quiet, busy = tmp_path / "quiet", tmp_path / "busy"

    def launch(folder):
        if folder == quiet:
            return subprocess.Popen(["sleep", "60"])
        return subprocess.Popen(["python3", "-c", "while True: pass"])
    restarts, codes, retried, stalled = adc.run_parts([quiet, busy], launch, stall_seconds=2.5, restarts_allowed=0,
                                                         poll=0.1)
    assert stalled == quiet
    assert restarts == {}
    assert codes[busy] != 0


def test_finished_runs_keep_their_codes(tmp_path):
    good, bad = tmp_path / "good", tmp_path / "bad"

    def launch(folder):
        return subprocess.Popen(["true" if folder == good else "false"])
    restarts, codes, retried, stalled = adc.run_parts([good, bad], launch, stall_seconds=30, poll=0.05,
                                                      retry=lambda folder: False)
    assert stalled is None
    assert restarts == {}
    assert retried == []
    assert codes == {good: 0, bad: 1}


def write_part(folder, log):
    folder.mkdir()
    (folder / "adc.sp").write_text(f"* part\n.options method=trap klu rshunt=1e12 {adc.RELTOL}\n.end\n")
    (folder / "adc.log").write_text(log)


def test_time_step_failure_runs_once_more_at_the_tighter_tolerance(tmp_path):
    """ngspice exits 0 after an aborted transient, so the run is judged by its log."""
    failed, other = tmp_path / "failed", tmp_path / "other"
    write_part(failed, "doAnalyses: TRAN:  Timestep too small; time = 7.00202e-07\n")
    write_part(other, "ngspice-45 done\n")
    started = []

    def launch(folder):
        started.append(folder)
        return subprocess.Popen(["true"])
    restarts, codes, retried, stalled = adc.run_parts([failed, other], launch, stall_seconds=30, poll=0.05)
    assert retried == [failed]
    assert codes == {failed: 0, other: 0}
    assert started.count(failed) == 2 and started.count(other) == 1
    assert adc.RETRY_RELTOL in (failed / "adc.sp").read_text()
    assert (failed / "adc_first.log").exists()


def test_a_second_time_step_failure_fails(tmp_path):
    failed = tmp_path / "failed"
    write_part(failed, "Timestep too small\n")

    def launch(folder):
        (folder / "adc.log").write_text("Timestep too small\n")
        return subprocess.Popen(["false"])
    restarts, codes, retried, stalled = adc.run_parts([failed], launch, stall_seconds=30, poll=0.05)
    assert retried == [failed]
    assert codes == {failed: 1}


def test_other_failures_are_not_run_again(tmp_path):
    failed = tmp_path / "failed"
    write_part(failed, "Error: no such vector v(valid_a)\n")
    restarts, codes, retried, stalled = adc.run_parts([failed], lambda folder: subprocess.Popen(["false"]),
                                                      stall_seconds=30, poll=0.05)
    assert retried == []
    assert codes == {failed: 1}
    assert adc.RELTOL in (failed / "adc.sp").read_text()


@pytest.mark.parametrize("sign", [1, -1])
def test_inputs_change_half_a_frame_before_their_first_frame(sign):
    points = adc.pwl_inputs([0.1, -0.2, 0.3], 0.6, sign).split()
    times = [float(x) for x in points[0::2]]
    levels = [float(x) for x in points[1::2]]
    assert levels[0] == pytest.approx(0.6 + sign * 0.05)
    assert times[1] == pytest.approx(adc.FIRST_FRAME + 2 * adc.FRAME - adc.FRAME / 2)
    assert levels[2] == pytest.approx(0.6 - sign * 0.1)
    assert levels[-1] == pytest.approx(0.6 + sign * 0.15)
