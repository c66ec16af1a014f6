#!/usr/bin/env python3
"""Whole converter on transistors, with the sequencer running in d_cosim, then its figures."""

import os
import resource
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import adc_measure  # noqa: E402
import block_params  # noqa: E402
import model_run  # noqa: E402

PERIOD = 50e-9
FRAME = 4 * PERIOD
EN_RISE = 251e-9                            # just after a rising edge, the slowest wake
FIRST_FRAME = 650e-9                        # 2 synchroniser clocks and WAIT = 6 after EN
EDGE = 0.5e-9
SUPPLY_RAMP = 20e-9
SOURCE_OHMS = 50
LEVELS = ["kayshape_ana", "mdac", "subadc", "dsm"]  # mdac_core comes drawn in $SIGNOFF_NETLIST
PARTS = 3                                   # runs in parallel, each with its own share of the inputs
# bench/adc_inputs.txt interleaves the inputs among the parts, so that the line each part's wake is
# judged against spans the whole range. With contiguous shares it was extrapolated over a quarter of
# the range, and the converter's bow alone put settled words 2 LSB off it.
STALL_SECONDS = 120                         # a run whose CPU time stands still this long has stalled
RESTARTS = 2
RELTOL = "reltol=2e-3"
RETRY_RELTOL = "reltol=1e-3"

# Kit flip-flop clock-to-Q at each corner, for the sequencer's outputs.
CLOCK_TO_Q = {"tt": 0.25e-9, "ss_cold": 0.43e-9, "ff_hot": 0.13e-9}


def pwl_inputs(inputs, vcm, sign):
    """Input k is held for frames 2k and 2k+1 and changes in P4 of the frame before."""
    points = [(0.0, vcm + sign * inputs[0] / 2)]
    for k in range(1, len(inputs)):
        change = FIRST_FRAME + 2 * k * FRAME - FRAME / 2
        points.append((change, points[-1][1]))
        points.append((change + EDGE, vcm + sign * inputs[k] / 2))
    return " ".join(f"{t:.4e} {v:.6f}" for t, v in points)


def deck(corner, vdd, dvdd, header, netlist, vvp, inputs, stop):
    roles = " ".join(f"role{i}" for i in range(25, -1, -1))
    role_ports = " ".join(f"role{i}_a" for i in range(26))
    word = " ".join(f"w{i}" for i in range(8, -1, -1))
    word_a = " ".join(f"w{i}_a" for i in range(8, -1, -1))
    delay = CLOCK_TO_Q.get(corner, 0.25e-9)
    levels = "\n".join(f".include {ROOT}/spice/{name}.sp" for name in reversed(LEVELS))
    return f"""* kayshape whole converter at {corner}
.include {header}
.include {netlist}
{levels}

* SUPPLIES AND REFERENCES
* The supplies ramp up first: the latches have no single DC state, and at ss_cold the
* operating point of the whole converter does not converge.
vavdd avdd 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd})
vdvdd dvdd 0 pwl(0 0 {SUPPLY_RAMP:.3e} {dvdd})
vrefp refp_src 0 0.86
rrefp refp_src vrefp {SOURCE_OHMS}
vrefn refn_src 0 0.34
rrefn refn_src vrefn {SOURCE_OHMS}
vvcm vcm_src 0 0.6
rvcm vcm_src vcm {SOURCE_OHMS}

* CLOCK, ENABLE AND INPUT
vclk clk_src 0 pulse(0 {dvdd} 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
rclk clk_src clk {SOURCE_OHMS}
ven en_src 0 pwl(0 0 {EN_RISE - EDGE / 2:.4e} 0 {EN_RISE + EDGE / 2:.4e} {dvdd})
ren en_src en {SOURCE_OHMS}
vinp inp_src 0 pwl({pwl_inputs(inputs, 0.6, +1)})
rinp inp_src inp {SOURCE_OHMS}
vinn inn_src 0 pwl({pwl_inputs(inputs, 0.6, -1)})
rinn inn_src inn {SOURCE_OHMS}

* CONVERTER
xadc avdd dvdd 0 inp inn vrefp vrefn vcm clk en {role_ports} cmp_hi0 cmp_hi1 cmp_lo0 cmp_lo1 ds_bit kayshape_ana

* SEQUENCER
.model to_logic adc_bridge(in_low={dvdd / 2 - 0.05:.3f} in_high={dvdd / 2 + 0.05:.3f} rise_delay=20p fall_delay=20p)
.model to_level dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd / 2} input_load=1f t_rise=100p t_fall=100p)
.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={delay:.3e}
a_in [ds_bit cmp_lo1 cmp_lo0 cmp_hi1 cmp_hi0 en clk] [d_ds d_lo1 d_lo0 d_hi1 d_hi0 d_en d_clk] to_logic
a_seq [d_ds d_lo1 d_lo0 d_hi1 d_hi0 d_en d_clk] [{roles} valid {word}] sequencer
a_roles [{" ".join(f"role{i}" for i in range(26))}] [{role_ports}] to_level
a_word [valid {word}] [valid_a {word_a}] to_level

* 1 Tohm from every node to ground: without it runs at ff_hot stopped with a time step too
* small at a role edge, and it moves a held node by under 2 uV in a frame. reltol 2e-3 takes a
* quarter off the CPU time, and the judged words stayed within one count of those at 1e-3. A run
* that stops with a time step too small at 2e-3 runs once more at 1e-3.
.options method=trap klu rshunt=1e12 {RELTOL}
.control
save v(valid_a) {" ".join(f"v(w{i}_a)" for i in range(8, -1, -1))} v(en) i(vavdd) i(vdvdd) v(role5_a)
tran 1n {stop:.4e}
wrdata adc.txt v(valid_a) {" ".join(f"v(w{i}_a)" for i in range(8, -1, -1))} v(en) i(vavdd) i(vdvdd)
meas tran frame_start when v(role5_a)={dvdd / 2} rise=1
echo "frame_start_ns = $&frame_start"
quit
.endc
.end
"""


def cpu_seconds(pid):
    """User and system time of a running process, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def start(folder):
    with open(folder / "adc.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "adc.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def retry_tighter(folder):
    """Set a run that stopped with a time step too small to the tighter tolerance, once."""
    deck, log = folder / "adc.sp", folder / "adc.log"
    if not log.exists() or "timestep too small" not in log.read_text().lower():
        return False
    text = deck.read_text()
    if RELTOL not in text:
        return False
    deck.write_text(text.replace(RELTOL, RETRY_RELTOL))
    log.rename(folder / "adc_first.log")
    return True


def run_parts(folders, launch=start, stall_seconds=STALL_SECONDS, restarts_allowed=RESTARTS, poll=5.0,
              retry=retry_tighter):
    """Run each folder at once, restarting a run that stalls.

    A run that ends is started again at once when retry(folder) says so. Returns the restarts of
    each folder, the exit codes, the folders run again and the folder that stalled once more after
    its restarts, if any; that run and every other are then stopped at once.
    """
    restarts = {}
    codes = {}
    retried = []
    running = {folder: [launch(folder), 0.0, time.monotonic()] for folder in folders}
    while running:
        time.sleep(poll)
        for folder, state in list(running.items()):
            process, cpu, since = state
            if process.poll() is not None:
                # ngspice exits 0 after an aborted transient, so the log decides.
                if folder not in retried and retry(folder):
                    retried.append(folder)
                    state[:] = [launch(folder), 0.0, time.monotonic()]
                    continue
                codes[folder] = process.returncode
                del running[folder]
                continue
            try:
                now = cpu_seconds(process.pid)
            except (OSError, IndexError, ValueError):
                continue
            if now > cpu + 1.0:
                state[1], state[2] = now, time.monotonic()
            elif time.monotonic() - since > stall_seconds:
                process.kill()
                process.wait()
                if restarts.get(folder, 0) >= restarts_allowed:
                    for other, (rest, _, _) in running.items():
                        rest.kill()
                        rest.wait()
                        codes[other] = rest.returncode
                    return restarts, codes, retried, folder
                restarts[folder] = restarts.get(folder, 0) + 1
                state[:] = [launch(folder), 0.0, time.monotonic()]
    return restarts, codes, retried, None


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    dvdd = float(os.environ.get("SIGNOFF_DVDD", str(vdd)))
    out = Path(os.environ["SIGNOFF_DIR"])
    inputs = [float(line) for line in (ROOT / "bench/adc_inputs.txt").read_text().split()]
    share = len(inputs) // PARTS

    subprocess.run(["make", "-s", "-C", str(ROOT), "rtl"], check=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {pdk}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    (out / "inputs.txt").write_text("".join(f"{v}\n" for v in inputs))

    # PARTS
    stop = FIRST_FRAME + (2 * share + 1) * FRAME + 50e-9
    runs = []
    for part in range(PARTS):
        folder = out / f"part{part}"
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        # ngspice lowers the case of sim_args, so the sequencer is copied beside the deck.
        shutil.copy(ROOT / "build/rtl/seq_cosim.vvp", folder / "seq_cosim.vvp")
        (folder / "adc.sp").write_text(deck(corner, vdd, dvdd, os.environ["SIGNOFF_HEADER"],
                                            os.environ["SIGNOFF_NETLIST"], "seq_cosim.vvp",
                                            inputs[part * share:(part + 1) * share], stop))
        runs.append(folder)

    # MODEL PARAMETERS
    # The block decks run beside the converter, one thread, at the same corner and seed.
    blocks = {}

    def extract():
        try:
            blocks["params"] = block_params.extract(out / "blocks", os.environ["SIGNOFF_HEADER"],
                                                    os.environ["SIGNOFF_NETLIST"], corner, vdd, dvdd)
        except Exception as error:  # reported below, and the bench fails
            blocks["error"] = error

    (out / "blocks").mkdir(exist_ok=True)
    extraction = threading.Thread(target=extract)
    extraction.start()

    # RUNS
    # ivlng can deadlock its two threads at the start of a cosimulation; such a run uses no CPU
    # and is started again from scratch.
    restarts, codes, retried, stalled = run_parts(runs)
    extraction.join()
    for folder, count in restarts.items():
        print(f"# {folder.name}: the cosimulation stalled and was started again {count} times")
    for folder in retried:
        print(f"# {folder.name}: time step too small at {RELTOL}, run again at {RETRY_RELTOL}")
    print(f"cosim_restarts = {sum(restarts.values())}")
    if stalled is not None:
        print(f"adc: the cosimulation in {stalled} stalled again after {RESTARTS} restarts", file=sys.stderr)
        return 1

    failed = False
    for folder in runs:
        text = (folder / "adc.log").read_text()
        if codes[folder] != 0 or not (folder / "adc.txt").exists() or "simulation(s) aborted" in text:
            print(f"adc: ngspice failed, see {folder / 'adc.log'}", file=sys.stderr)
            failed = True
            continue
        start = [line for line in text.splitlines() if line.startswith("frame_start_ns = ")]
        value = start[0].split(" = ")[1].strip() if start else ""
        if not value:
            print(f"adc: the first frame never started in {folder}", file=sys.stderr)
            failed = True
        elif abs(float(value) - FIRST_FRAME) > 5e-9:
            print(f"adc: the first frame began at {float(value) * 1e9:.2f} ns in {folder}, not "
                  f"{FIRST_FRAME * 1e9:.1f} ns, so the inputs change in the wrong place", file=sys.stderr)
            failed = True
    if failed:
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# CPU {cpu.ru_utime + cpu.ru_stime:.0f} s for {PARTS} runs of {stop * 1e6:.2f} us, "
          f"{(cpu.ru_utime + cpu.ru_stime) / (PARTS * stop / FRAME):.1f} s per frame")
    records = [str(folder / "adc.txt") for folder in runs]
    try:
        result = adc_measure.measure(records, inputs, vdd, dvdd)
    except (adc_measure.MeasureError, OSError, ValueError) as error:
        print(f"adc: {error}", file=sys.stderr)
        return 1
    adc_measure.report(inputs, result)

    # MODEL ON THE SAME INPUTS
    if "error" in blocks:
        print(f"adc: the block runs for the model failed: {blocks['error']}", file=sys.stderr)
        return 1
    try:
        model = model_run.dc_codes(blocks["params"], inputs, out / "model")
    except Exception as error:
        print(f"adc: the model run failed: {error}", file=sys.stderr)
        return 1
    if len(model) != len(inputs):
        print(f"adc: the model gave {len(model)} codes for {len(inputs)} inputs", file=sys.stderr)
        return 1
    for k, (v, code, estimate) in enumerate(zip(inputs, result["judged"], model)):
        print(f"# input {k}: {v:+.4f} V, transistors {code:+d}, model {estimate:+d}")
    print(f"model_diff_lsb = {max(abs(a - b) for a, b in zip(result['judged'], model)):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
