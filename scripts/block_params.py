#!/usr/bin/env python3
"""Parameters of the real-number model from short block simulations at one corner and seed."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]

VCM = 0.6
VREFP = 0.86
VREFN = 0.34
VREF = VREFP - VREFN
SOURCE_OHMS = 50
PHASE = 25e-9
EDGE = 0.5e-9
BOLTZMANN = 1.380649e-23

# Order of the model's parameters in params.txt.
NAMES = ["vref",
         "gain_a", "cubic_a", "dac_a", "offset_a", "prev_a", "first_gain", "first_offset",
         "gain_b", "cubic_b", "dac_b", "offset_b", "prev_b",
         "thr_hi_in", "thr_lo_in", "thr_hi_res", "thr_lo_res",
         "loop_gain", "leak", "state_clip", "ifb_ratio", "hold_share",
         "noise_rms"]


class ExtractError(Exception):
    pass


# NGSPICE RUNS
def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


CPU_SECONDS = {}                            # CPU time of each deck run, by deck name


def run_deck(folder, name, text, timeout=900):
    """Run one deck, and once more at reltol 1e-4 when it stops with a time step too small."""
    try:
        return run_once(folder, name, text, timeout)
    except ExtractError as error:
        if "too small" not in str(error).lower() or "reltol=1e-3" not in text:
            raise
        return run_once(folder, f"{name}_retry", text.replace("reltol=1e-3", "reltol=1e-4"), timeout)


def run_once(folder, name, text, timeout):
    """Run one deck with ngspice in folder and return its log; any failure raises."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    before = os.times()
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise ExtractError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise ExtractError(f"{name} ran past {timeout} s, see {log}") from None
    after = os.times()
    CPU_SECONDS[name] = (after.children_user - before.children_user
                         + after.children_system - before.children_system)
    output = log.read_text(errors="replace")
    lines = [line for line in output.splitlines() if line.strip() and "vmax" not in line]
    problems = [line for line in lines
                if re.search(r"simulation\(s\) aborted|^Error|Error:|failed!|Timestep too small|"
                             r"too small, time", line)]
    # A transient that stops at a 'stop when' reports the last error of its own operating point
    # (source stepping after failed gmin stepping) and then says it was interrupted.
    for index, line in enumerate(lines):
        if line.startswith("doAnalyses:") and "pause requested" not in line:
            following = lines[index + 1] if index + 1 < len(lines) else ""
            if "simulation interrupted" not in following:
                problems.append(line)
    if result.returncode != 0 or problems:
        detail = problems[0].strip() if problems else f"exit code {result.returncode}"
        raise ExtractError(f"{name} failed ({detail}), see {log}")
    return output


def read_figures(output, names, deck="deck"):
    """Values printed as 'name = number' (echo) or 'name  =  number' (meas); each name must appear once."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ExtractError(f"{deck}: {match.group(1)} reads '{match.group(2)}'") from None
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ExtractError(f"{deck}: no figure for {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise ExtractError(f"{deck}: {name} is {value}")
    return found


def includes(header, netlist, levels):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT}/spice/{level}.sp" for level in levels]
    return "\n".join(lines)


# DC SERVOS
# The op-amp's summing nodes and the switched-capacitor CMFB node have no DC path. Each is set
# through a 1 MH inductor from a behavioural source: a short at DC, while in a run of 1.5 us its
# current grows by under 2 pA and moves a held node by microvolts. At 1 kHz it is 6 Gohm, so the
# noise bands are left alone too. The CMFB node takes the level at which its switched capacitors
# carry no charge, VBREF + (output CM - VCM). The summing nodes follow a tenth of the output
# difference: at full loop gain the operating point failed at ss_cold with mismatch. A tenth leaves
# ten times the op-amp's offset on the output, 83 mV in one sample at ff_hot.
SERVO_HENRY = "1meg"
SERVO_GAIN = 0.1
BOOTSTRAP = 0.85                            # a closed bootstrapped switch's top plate over its bottom plate, in VDD


def servo_lines(prefix, summing):
    lines = [f"bservo_cm servo_cm 0 v = v({prefix}xcmfb.vbref) + (v(outp) + v(outn)) / 2 - {VCM}",
             f"lservo_cm servo_cm {prefix}cmfb {SERVO_HENRY}"]
    if summing:
        lines += [f"bservo_p servo_p 0 v = v(vcmi) + {SERVO_GAIN / 2} * (v(outp) - v(outn))",
                  f"bservo_n servo_n 0 v = v(vcmi) - {SERVO_GAIN / 2} * (v(outp) - v(outn))",
                  f"lservo_p servo_p {prefix}opn {SERVO_HENRY}",
                  f"lservo_n servo_n {prefix}opp {SERVO_HENRY}"]
    return lines


# RESIDUE TRANSFER
# Each phase is a set of the sequencer's roles, as in the converter's frame: P0 samples the input
# on bank A with the op-amp reset, then the banks take turns. A frame here may run more cycles than
# the converter's six, and its last cycle resets the other bank and fills the hold capacitor.
def frame_phases(cycles):
    phases = [{"sample_in_a", "reset_b", "reset_opamp", "subadc_in", "strobe"}]
    for cycle in range(1, cycles + 1):
        amplifying, other = ("a", "b") if cycle % 2 else ("b", "a")
        roles = {f"amp_{amplifying}"}
        if cycle < cycles:
            roles |= {f"sample_out_{other}", "strobe"}
        else:
            roles |= {f"reset_{other}", "hold_sample"}
        phases.append(roles)
    return phases


# Offsets in a phase, in ns, of the start of each rising and falling edge. Every edge starts on a
# 0.5 ns grid, so that the controls of one phase share their breakpoints.
MAIN = (0.5, 24.0)
EARLY = (0.5, 23.5)
PARK = (0.5, 1.5)
LATE = (2.0, 24.0)
DAC = (2.0, 24.5)
STROBE = (23.5, 27.0)
CAPTURE = 1.0                               # decisions are taken 1.5 ns into the next phase
CAPTURE_DELAY = 0.5


def control_windows(phases):
    """Windows (rise, fall) in seconds of every control and logic window over a list of phases."""
    windows = {}

    def add(name, begin, offsets):
        windows.setdefault(name, []).append(((begin + offsets[0] * 1e-9), (begin + offsets[1] * 1e-9)))

    for index, roles in enumerate(phases):
        begin = index * PHASE
        add("ph" if index % 2 == 0 else "pl", begin, MAIN)
        for bank in "ab":
            if roles & {f"sample_in_{bank}", f"sample_out_{bank}", f"reset_{bank}"}:
                add(f"{bank}_top", begin, EARLY)
            if f"amp_{bank}" in roles:
                add(f"{bank}_opin", begin, EARLY)
                add(f"{bank}_cfo", begin, MAIN)
                add(f"w{bank}", begin, DAC)
            if f"sample_in_{bank}" in roles:
                add(f"{bank}_in", begin, MAIN)
            if f"sample_out_{bank}" in roles:
                add(f"{bank}_cso", begin, LATE)
                add(f"{bank}_cfo", begin, MAIN)
                add(f"f{bank}", begin, PARK)
            if f"reset_{bank}" in roles:
                add(f"f{bank}", begin, MAIN)
        if "reset_opamp" in roles:
            add("oa_rst", begin, MAIN)
        if "subadc_in" in roles:
            add("sub_in", begin, MAIN)
        elif "strobe" in roles:
            add("sub_res", begin, MAIN)
        if "strobe" in roles:
            add("stb", begin, STROBE)
        if "hold_sample" in roles:
            add("hs0", begin, MAIN)
    return windows


def pwl(windows, level):
    """Piecewise-linear control from (rise, fall) windows; a window that rises at zero is high from
    the start, so that the operating point sees it closed."""
    points = [(0.0, 0.0)]
    for rise, fall in sorted(windows):
        if rise <= 0 and len(points) == 1:
            points = [(0.0, level), (fall, level), (fall + EDGE, 0.0)]
            continue
        if rise <= points[-1][0]:
            raise ExtractError(f"overlapping control windows at {rise * 1e9:.2f} ns")
        points += [(rise, 0.0), (rise + EDGE, level), (fall, level), (fall + EDGE, 0.0)]
    return " ".join(f"{t * 1e9:.3f}n {v:.4g}" for t, v in points)


def residue_schedule(inputs, cycles, lead_in=None):
    """Phases of the residue deck, one frame for each input, after a frame at lead_in that is not
    recorded. Returns the phases, the input levels with the phase that samples each, and what each
    phase records."""
    phases = []
    samples = []
    levels = []
    frames = ([lead_in] if lead_in is not None else []) + list(inputs)
    for index, vin in enumerate(frames):
        first = len(phases)
        levels.append((first, vin))
        recorded = lead_in is None or index > 0
        frame = index - (0 if lead_in is None else 1)
        for cycle, roles in enumerate(frame_phases(cycles)):
            # The last cycle drives the hold capacitors, not a bank, and is not recorded.
            if recorded and 0 < cycle < cycles:
                samples.append({"phase": first + cycle, "bank": "a" if cycle % 2 else "b",
                                "first": cycle == 1, "frame": frame, "cycle": cycle})
            phases.append(roles)
    return phases, levels, samples


def input_pwl(levels, sign):
    """Each input is set during the phase before its P0, 5 ns in, while no switch reaches it."""
    points = [(0.0, VCM + sign * levels[0][1] / 2)]
    for first, vin in levels[1:]:
        change = (first - 1) * PHASE + 5e-9
        points.append((change, points[-1][1]))
        points.append((change + EDGE, VCM + sign * vin / 2))
    return " ".join(f"{t * 1e9:.3f}n {v:.5f}" for t, v in points)


RESIDUE_OPTIONS = "method=gear reltol=1e-3 klu"
RESIDUE_STEP = "2n"


def residue_deck(header, netlist, vdd, inputs, cycles, lead_in=None, options=RESIDUE_OPTIONS, step=RESIDUE_STEP):
    phases, levels, samples = residue_schedule(inputs, cycles, lead_in)
    windows = control_windows(phases)
    # PH is closed at the operating point, so that the CMFB's capacitors start charged
    windows["ph"][0] = (0.0, windows["ph"][0][1])
    stop = len(phases) * PHASE
    controls = ["a_top", "a_opin", "a_in", "a_cso", "a_cfo", "b_top", "b_opin", "b_cso", "b_cfo",
                "oa_rst", "sub_in", "sub_res", "stb", "hs0", "ph", "pl"]
    lines = ["* residue transfer of both MDAC banks, digits from the comparator pair",
             includes(header, netlist, ["kayshape_ana", "subadc", "mdac"]), ""]
    lines += ["* SUPPLIES AND REFERENCES",
              f"vdd avdd 0 {vdd}",
              f"vrp vrp 0 {VREFP}", f"rrp vrp vrefp {SOURCE_OHMS}",
              f"vrn vrn 0 {VREFN}", f"rrn vrn vrefn {SOURCE_OHMS}",
              f"vcms vcms 0 {VCM}", f"rcm vcms vcm {SOURCE_OHMS}",
              f"ven ven 0 {vdd}", f"ren ven en {SOURCE_OHMS}",
              "venb enb 0 0",
              "xbias en ib_opa ib_dsm vcmi avdd 0 bias_beta",
              "* the loop's bias pin, loaded as gm_deg loads it",
              "xmdsm ib_dsm ib_dsm avdd avdd sg13_lv_pmos w=25u l=0.5u ng=4 m=1", ""]
    lines += ["* INPUT",
              f"vinp vinp 0 pwl({input_pwl(levels, +1)})", f"rinp vinp inp {SOURCE_OHMS}",
              f"vinn vinn 0 pwl({input_pwl(levels, -1)})", f"rinn vinn inn {SOURCE_OHMS}", ""]
    lines += ["* SWITCH CONTROLS"]
    for name in controls:
        lines.append(f"v{name} {name}_s 0 pwl({pwl(windows.get(name, []), vdd)})")
        lines.append(f"r{name} {name}_s {name} {SOURCE_OHMS}")
    lines += ["", "* DIGITS",
              "* Logic windows at 0/1 V: wa and wb are the banks' DAC windows, fa and fb the parts of DZ",
              "* that do not depend on a digit. Each decision is taken 1.5 ns into the next phase."]
    for name in ("wa", "wb", "fa", "fb"):
        lines.append(f"v{name} {name} 0 pwl({pwl(windows.get(name, []), 1.0)})")
    capture = [(k * PHASE + CAPTURE * 1e-9, k * PHASE + 12.5e-9) for k in range(len(phases))]
    clock = "".join(f"{rise:.4e} 1s\n{fall:.4e} 0s\n" for rise, fall in capture)
    lines += ['.model capture_clock d_source(input_file="capture.txt")',
              "a_capture [d_cap] capture_clock",
              "* XSPICE bridges delay by 1 ns unless told otherwise, which would leave a decision",
              "* 0.5 ns before its capture.",
              ".model from_comparator adc_bridge(in_low=0.5 in_high=0.7 rise_delay=0.1n fall_delay=0.1n)",
              f".model flop d_dff(clk_delay={CAPTURE_DELAY}n set_delay=0.1n reset_delay=0.1n)",
              ".model to_unit dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=0.5n t_fall=0.5n)",
              "a_decisions [hi lo] [d_hi d_lo] from_comparator",
              "a_hold_hi d_hi d_cap NULL NULL q_hi q_hi_b flop",
              "a_hold_lo d_lo d_cap NULL NULL q_lo q_lo_b flop",
              "a_digits [q_hi q_lo] [qhi qlo] to_unit",
              "* plus = HI and not LO, minus = LO and not HI"]
    for bank in "ab":
        plus = f"v(w{bank})*v(qhi)*(1-v(qlo))"
        minus = f"v(w{bank})*v(qlo)*(1-v(qhi))"
        zero = f"v(w{bank})*(v(qhi)*v(qlo)+(1-v(qhi))*(1-v(qlo)))"
        lines += [f"b{bank}_dp {bank}_dp_s 0 v = {vdd}*{plus}",
                  f"b{bank}_dpb {bank}_dpb_s 0 v = {vdd}*(1-{plus})",
                  f"b{bank}_dn {bank}_dn_s 0 v = {vdd}*{minus}",
                  f"b{bank}_dnb {bank}_dnb_s 0 v = {vdd}*(1-{minus})",
                  f"b{bank}_dz {bank}_dz_s 0 v = {vdd}*min(1,{zero}+v(f{bank}))"]
        for name in ("dp", "dpb", "dn", "dnb", "dz"):
            lines.append(f"r{bank}_{name} {bank}_{name}_s {bank}_{name} {SOURCE_OHMS}")
    lines += ["", "* DEVICE UNDER TEST",
              "xdut inp inn vrefp vrefn vcm vcmi ib_opa en enb ph pl outp outn",
              "+ a_top a_opin a_in a_cso a_cfo a_dp a_dpb a_dn a_dnb a_dz",
              "+ b_top b_opin b_cso b_cfo b_dp b_dpb b_dn b_dnb b_dz oa_rst avdd_mdac avdd 0 mdac",
              "xgate enb avdd avdd_mdac 0 supply_gate fingers={fingers_mdac}", "",
              "* NEXT STAGES",
              "xsub inp inn outp outn vrefp vrefn sub_in sub_res stb en enb hi lo avdd avdd 0 subadc",
              "xhs0p outp h0p hs0 avdd avdd 0 bootsw",
              "xhs0n outn h0n hs0 avdd avdd 0 bootsw",
              "xhs1p outp h1p 0 avdd avdd 0 bootsw",
              "xhs1n outn h1n 0 avdd avdd 0 bootsw",
              "xh0p h0p 0 cap_cmim w=20e-6 l=20e-6 m=1",
              "xh0n h0n 0 cap_cmim w=20e-6 l=20e-6 m=1",
              "xh1p h1p 0 cap_cmim w=20e-6 l=20e-6 m=1",
              "xh1n h1n 0 cap_cmim w=20e-6 l=20e-6 m=1", ""]
    lines += ["* DC SERVOS"] + servo_lines("xdut.", summing=True)
    lines += ["* 1 Tohm from every node to ground gives the banks' floating plates a DC level.",
              f".options {options} rshunt=1e12 noopiter",
              ".control",
              "save outp outn inp inn vrefp vrefn a_dp a_dn b_dp b_dn",
              f"tran 0.5n {stop * 1e9:.3f}n 0 {step}",
              "let vdiff = v(inp) - v(inn)",
              "let rdiff = v(outp) - v(outn)",
              "let rref = v(vrefp) - v(vrefn)"]
    for index, sample in enumerate(samples):
        bank = sample["bank"]
        before = (sample["phase"] - 1) * PHASE + 23.5e-9
        after = sample["phase"] * PHASE + 23.5e-9
        middle = sample["phase"] * PHASE + 12.5e-9
        source = "vdiff" if sample["first"] else "rdiff"
        lines += [f"meas tran vin_{index} find {source} at={before * 1e9:.3f}n",
                  f"meas tran vout_{index} find rdiff at={after * 1e9:.3f}n",
                  f"meas tran ref_{index} find rref at={after * 1e9:.3f}n",
                  f"meas tran dp_{index} find v({bank}_dp) at={middle * 1e9:.3f}n",
                  f"meas tran dn_{index} find v({bank}_dn) at={middle * 1e9:.3f}n"]
    lines += ["rusage totiter", ".endc", ".end", ""]
    return "\n".join(lines), samples, clock

LOGIC_THRESHOLD = 0.55                      # V, about half of the lowest supply


def residue_record(output, samples):
    """Rows of the residue run: bank, first, vin, vout, digit, prev, vref at the pins."""
    names = []
    for index in range(len(samples)):
        names += [f"vin_{index}", f"vout_{index}", f"ref_{index}", f"dp_{index}", f"dn_{index}"]
    values = read_figures(output, names, "residue")
    rows = []
    previous = 0
    for index, sample in enumerate(samples):
        high = values[f"dp_{index}"] > LOGIC_THRESHOLD
        low = values[f"dn_{index}"] > LOGIC_THRESHOLD
        digit = int(high) - int(low)
        if sample["first"]:
            previous = 0
        rows.append({"bank": sample["bank"], "first": int(sample["first"]), "vin": values[f"vin_{index}"],
                     "vout": values[f"vout_{index}"], "digit": digit, "prev": previous,
                     "vref": values[f"ref_{index}"]})
        previous = digit
    return rows


RECORD_COLUMNS = ("bank", "first", "vin", "vout", "digit", "prev", "vref")


def write_record(path, rows):
    lines = [" ".join(RECORD_COLUMNS)]
    for row in rows:
        lines.append(f"{row['bank']} {row['first']} {row['vin']:.9e} {row['vout']:.9e} {row['digit']} "
                     f"{row['prev']} {row['vref']:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ExtractError(f"cannot read {path}: {error.strerror}") from None
    if not lines or tuple(lines[0]) != RECORD_COLUMNS:
        raise ExtractError(f"{path} does not start with the columns {' '.join(RECORD_COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(RECORD_COLUMNS):
            raise ExtractError(f"{path} line {number} has {len(fields)} fields, expected {len(RECORD_COLUMNS)}")
        bank = fields[0]
        if bank not in ("a", "b"):
            raise ExtractError(f"{path} line {number} names bank '{bank}'")
        try:
            first, digit, prev = int(fields[1]), int(fields[4]), int(fields[5])
            vin, vout, vref = float(fields[2]), float(fields[3]), float(fields[6])
        except ValueError:
            raise ExtractError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in (vin, vout, vref)):
            raise ExtractError(f"{path} line {number} holds a value that is not finite")
        if first not in (0, 1) or digit not in (-1, 0, 1) or prev not in (-1, 0, 1):
            raise ExtractError(f"{path} line {number}: first, digit or prev out of range")
        if first and bank != "a":
            raise ExtractError(f"{path} line {number}: a first cycle on bank b")
        rows.append({"bank": bank, "first": first, "vin": vin, "vout": vout, "digit": digit, "prev": prev,
                     "vref": vref})
    return rows


# RESIDUE FIT
# out = gain v + cubic v^3 + offset - dac d vref + prev d_prev, fitted over both banks at once.
# Bank A's first cycle, whose input is sampled while the op-amp is reset, has its own gain and
# offset and shares bank A's DAC step. The banks share the op-amp and its output swing, so they
# share one cubic term. Fitted a bank at a time, the cubic term and the gain traded places within
# the residual: 0.13 V/V^3 and a gain 0.3 % low for one bank of one ss_cold sample.
FIT_TERMS = ("gain_a", "offset_a", "prev_a", "dac_a", "first_gain", "first_offset",
             "gain_b", "offset_b", "prev_b", "dac_b", "cubic")
WIDE = 0.35                                 # V, where the cubic term is seen
MAX_FIT_RMS = 2e-3                          # V, beyond this the residues do not follow the model
# Conditioning: how far a residual of 1 mV rms on every sample could move a term. The residue
# schedule gives at most 0.028 V/V^3 and 0.020 with gains from 1.98 to 2.02, thresholds 15 mV off
# and residue offsets up to 35 mV.
MAX_CUBIC_SPREAD = 0.03                     # V/V^3 per mV
MAX_GAIN_SPREAD = 0.02                      # V/V per mV


def residue_matrix(rows, vref):
    """Columns of the fit in FIT_TERMS order, a row for each residue."""
    matrix = np.zeros((len(rows), len(FIT_TERMS)))
    column = {name: index for index, name in enumerate(FIT_TERMS)}
    for index, row in enumerate(rows):
        bank, v = row["bank"], row["vin"]
        if row["first"]:
            matrix[index, column["first_gain"]] = v
            matrix[index, column["first_offset"]] = 1.0
        else:
            matrix[index, column[f"gain_{bank}"]] = v
            matrix[index, column[f"offset_{bank}"]] = 1.0
            matrix[index, column[f"prev_{bank}"]] = row["prev"]
        matrix[index, column[f"dac_{bank}"]] = -row["digit"] * vref
        matrix[index, column["cubic"]] = v ** 3
    return matrix


def check_coverage(rows, bank):
    """Refuse a bank whose samples cannot carry its terms."""
    later = [row for row in rows if not row["first"]]
    if len(later) < 8:
        raise ExtractError(f"bank {bank} has {len(later)} residues after the first cycle, at least 8 needed")
    if len({row["prev"] for row in later}) < 2:
        raise ExtractError(f"bank {bank} followed only one previous digit")
    digits = {row["digit"] for row in rows}
    for digit in (-1, 0, 1):
        if digit not in digits:
            raise ExtractError(f"bank {bank} never took the digit {digit:+d}")
    values = [row["vin"] for row in rows]
    if max(values) < WIDE or min(values) > -WIDE:
        raise ExtractError(f"bank {bank} sampled nothing beyond +-{WIDE} V, where the cubic term shows")


def fit_residues(rows, vref=VREF):
    """Joint least-squares fit of both banks; rows as read_record returns them."""
    for bank in "ab":
        chosen = [row for row in rows if row["bank"] == bank]
        if not chosen:
            raise ExtractError(f"no residues of bank {bank}")
        check_coverage(chosen, bank)
    if sum(row["first"] for row in rows) < 2:
        raise ExtractError(f"bank a has {sum(row['first'] for row in rows)} first cycles, at least 2 needed")

    matrix = residue_matrix(rows, vref)
    target = np.array([row["vout"] for row in rows])
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise ExtractError("residue fit: a term never varies")
    scaled = matrix / scale
    singular = np.linalg.svd(scaled, compute_uv=False)
    if singular[-1] <= 1e-9 * singular[0]:
        raise ExtractError("residue fit: the samples do not separate the terms")
    solution, *_ = np.linalg.lstsq(scaled, target, rcond=None)
    solution = solution / scale
    residual = target - matrix @ solution

    # Spread of each term for a residual of 1 mV rms on every sample
    spread = 1e-3 * np.sqrt(np.diag(np.linalg.inv(scaled.T @ scaled))) / scale
    fit = dict(zip(FIT_TERMS, solution))
    fit["cubic_a"] = fit["cubic_b"] = fit.pop("cubic")
    fit["cubic_spread"] = spread[FIT_TERMS.index("cubic")]
    fit["gain_spread"] = max(spread[FIT_TERMS.index(name)] for name in ("gain_a", "gain_b", "first_gain"))
    if fit["cubic_spread"] > MAX_CUBIC_SPREAD or fit["gain_spread"] > MAX_GAIN_SPREAD:
        raise ExtractError(f"residue fit: 1 mV rms of residual could move the cubic term by "
                           f"{fit['cubic_spread']:.3f} V/V^3 and a gain by {fit['gain_spread']:.4f}, more than "
                           f"{MAX_CUBIC_SPREAD} and {MAX_GAIN_SPREAD}, so the samples are too few or too alike")
    for bank in "ab":
        mine = np.array([row["bank"] == bank for row in rows])
        fit[f"fit_rms_{bank}"] = float(np.sqrt(np.mean(residual[mine] ** 2)))
        if fit[f"fit_rms_{bank}"] > MAX_FIT_RMS:
            raise ExtractError(f"residue fit: bank {bank} leaves {fit[f'fit_rms_{bank}'] * 1e3:.2f} mV rms, more "
                               f"than {MAX_FIT_RMS * 1e3:g} mV, so its residues do not follow the model")
    return fit


# COMPARATOR THRESHOLDS
# Four searches share one comparator pair, a phase at a time: each threshold on the input path
# (50 ohm sources through the input mux) and on the residue path (the op-amp's output through the
# residue mux). The op-amp holds a capacitive-feedback amplifier whose input plates step between
# phases. Each search walks in 8 mV steps until its decision flips, then halves the bracket down to
# RESOLUTION. The deck stops after each strobe, reads the held decision and sets the next level.
SEARCHES = [("hi_in", "in", +1), ("lo_in", "in", -1), ("hi_res", "res", +1), ("lo_res", "res", -1)]
IDEAL_THRESHOLD = VREF / 4
COARSE = 8e-3
RESOLUTION = 2.05e-3
REACH = (0.03, 0.30)                        # V, a threshold outside this is not searched further
MAX_PHASES = 60


def threshold_deck(header, netlist, vdd):
    stop = (MAX_PHASES + 2) * PHASE
    main = [(k * PHASE + MAIN[0] * 1e-9, k * PHASE + MAIN[1] * 1e-9) for k in range(1, MAX_PHASES + 2)]
    strobe = [(k * PHASE + STROBE[0] * 1e-9, k * PHASE + STROBE[1] * 1e-9) for k in range(1, MAX_PHASES + 2)]
    high = [(k * PHASE + MAIN[0] * 1e-9, k * PHASE + MAIN[1] * 1e-9) for k in range(0, MAX_PHASES + 2, 2)]
    low = [(k * PHASE + MAIN[0] * 1e-9, k * PHASE + MAIN[1] * 1e-9) for k in range(1, MAX_PHASES + 2, 2)]
    reset = [(MAIN[0] * 1e-9, MAIN[1] * 1e-9)]
    high[0] = (0.0, high[0][1])
    lines = ["* comparator pair thresholds on the input and residue paths",
             includes(header, netlist, ["kayshape_ana", "subadc"]), "",
             "* SUPPLIES AND REFERENCES",
             f"vdd avdd 0 {vdd}",
             f"vrp vrp 0 {VREFP}", f"rrp vrp vrefp {SOURCE_OHMS}",
             f"vrn vrn 0 {VREFN}", f"rrn vrn vrefn {SOURCE_OHMS}",
             f"vcms vcms 0 {VCM}", f"rcm vcms vcm {SOURCE_OHMS}",
             f"ven ven 0 {vdd}", f"ren ven en {SOURCE_OHMS}",
             "venb enb 0 0",
             "xbias en ib_opa ib_dsm vcmi avdd 0 bias_beta",
             "xmdsm ib_dsm ib_dsm avdd avdd sg13_lv_pmos w=25u l=0.5u ng=4 m=1", "",
             "* INPUT PATH LEVEL",
             f"vdin din 0 dc {IDEAL_THRESHOLD}",
             f"binp inp_s 0 v = {VCM} + v(din) / 2", f"binn inn_s 0 v = {VCM} - v(din) / 2",
             f"rinp inp_s inp {SOURCE_OHMS}", f"rinn inn_s inn {SOURCE_OHMS}", "",
             "* OP-AMP AS IN AN AMPLIFY PHASE",
             "* Cs and Cf of 0.4 pF per side, a sampling bank's 0.8 pF as load, reset in the first",
             "* phase. The output moves by minus the step of the plate drive vst.",
             "xamp opp opn outp outn cmfb ib_opa en avdd_mdac 0 opamp_fc",
             "xcmfb outp outn vcm ib_opa cmfb ph pl en avdd_mdac 0 cmfb_sc",
             "xgate enb avdd avdd_mdac 0 supply_gate fingers={fingers_mdac}",
             "vst st 0 dc 0",
             f"bsp sp_s 0 v = {VCM} + v(st) / 2", f"bsn sn_s 0 v = {VCM} - v(st) / 2",
             f"rsp sp_s sp {SOURCE_OHMS}", f"rsn sn_s sn {SOURCE_OHMS}",
             "xcsp sp opn cap_cmim w=16.22e-6 l=16.22e-6 m=1",
             "xcsn sn opp cap_cmim w=16.22e-6 l=16.22e-6 m=1",
             "xcfp outp opn cap_cmim w=16.22e-6 l=16.22e-6 m=1",
             "xcfn outn opp cap_cmim w=16.22e-6 l=16.22e-6 m=1",
             "xclp outp 0 cap_cmim w=22.94e-6 l=22.94e-6 m=1",
             "xcln outn 0 cap_cmim w=22.94e-6 l=22.94e-6 m=1",
             "xrst outp outn rst avdd avdd 0 bootsw",
             "xmrp opp rst vcmi 0 sg13_lv_nmos w=4u l=0.13u",
             "xmrn opn rst vcmi 0 sg13_lv_nmos w=4u l=0.13u", "",
             "* CONTROLS",
             "* vsel picks the path of the next phase and changes only while both muxes are open.",
             f"vrst rst_s 0 pwl({pwl(reset, vdd)})", f"rrst rst_s rst {SOURCE_OHMS}",
             f"vph ph_s 0 pwl({pwl(high, vdd)})", f"rph ph_s ph {SOURCE_OHMS}",
             f"vpl pl_s 0 pwl({pwl(low, vdd)})", f"rpl pl_s pl {SOURCE_OHMS}",
             f"vstb stb_s 0 pwl({pwl(strobe, vdd)})", f"rstb stb_s stb {SOURCE_OHMS}",
             f"vmain mainw 0 pwl({pwl(main, 1.0)})",
             "vsel sel 0 dc 1",
             f"bsubin sub_in_s 0 v = {vdd} * v(mainw) * v(sel)",
             f"bsubres sub_res_s 0 v = {vdd} * v(mainw) * (1 - v(sel))",
             f"rsubin sub_in_s sub_in {SOURCE_OHMS}", f"rsubres sub_res_s sub_res {SOURCE_OHMS}", "",
             "* COMPARATOR PAIR",
             "xsub inp inn outp outn vrefp vrefn sub_in sub_res stb en enb hi lo avdd avdd 0 subadc",
             "chi hi 0 10f", "clo lo 0 10f", "",
             "* DC SERVOS"] + servo_lines("", summing=True) + [
             ".options method=gear reltol=1e-3 rshunt=1e12 noopiter",
             ".control",
             "save hi lo inp inn outp outn",
             f"stop when time = {2 * PHASE * 1e9 + 0.25:.3f}n",
             f"tran 0.5n {stop * 1e9:.3f}n 0 2n"]
    # Search state in u, the level with the sign of the threshold taken off: every search trips
    # when u exceeds its threshold.
    lines += ["let phase = 1", "let current = 0", "let failed = 0", "let offset_in = 0", "let offset_res = 0"]
    for index in range(len(SEARCHES)):
        lines += [f"let below{index} = -1", f"let above{index} = 1", f"let done{index} = 0",
                  f"let command{index} = {IDEAL_THRESHOLD}"]
    lines += [f"while phase < {MAX_PHASES}",
              "  let vin = v(inp) - v(inn)", "  let vres = v(outp) - v(outn)",
              f"  let tread = phase * {PHASE} + 23.5n",
              "  meas tran seen_in find vin at=$&tread",
              "  meas tran seen_res find vres at=$&tread",
              "  let last = length(v(hi)) - 1",
              f"  let trip_hi = v(hi)[last] gt {vdd / 2}",
              f"  let trip_lo = v(lo)[last] gt {vdd / 2}"]
    for index, (name, path, sign) in enumerate(SEARCHES):
        trip = "trip_hi" if sign > 0 else "trip_lo"
        lines += [f"  if current eq {index}",
                  f"    let u = {sign} * seen_{path}",
                  f"    let offset_{path} = seen_{path} - {sign} * command{index}",
                  f"    if {trip} > 0.5",
                  f"      if u < above{index}",
                  f"        let above{index} = u",
                  "      end",
                  "    else",
                  f"      if u > below{index}",
                  f"        let below{index} = u",
                  "      end",
                  "    end",
                  f"    if above{index} - below{index} < {RESOLUTION}",
                  f"      let done{index} = 1",
                  "    end",
                  f"    if u < {REACH[0]}",
                  f"      let done{index} = 1", "      let failed = 1",
                  "    end",
                  f"    if u > {REACH[1]}",
                  f"      let done{index} = 1", "      let failed = 1",
                  "    end",
                  "  end"]
    # next active search in turn
    lines += ["  let chosen = -1", "  let turn = 1", "  while turn <= 4",
              "    let candidate = current + turn", "    if candidate > 3", "      let candidate = candidate - 4",
              "    end"]
    for index in range(len(SEARCHES)):
        lines += [f"    if candidate eq {index}", f"      if done{index} < 0.5", "        if chosen < 0",
                  "          let chosen = candidate", "        end", "      end", "    end"]
    lines += ["    let turn = turn + 1", "  end", "  if chosen < 0", "    break", "  end",
              "  let current = chosen"]
    for index, (name, path, sign) in enumerate(SEARCHES):
        lines += [f"  if current eq {index}",
                  f"    let target = {IDEAL_THRESHOLD}",
                  f"    if above{index} < 0.5",
                  f"      let target = above{index} - {COARSE}",
                  f"      if below{index} > -0.5",
                  f"        let target = (above{index} + below{index}) / 2",
                  "      end",
                  "    else",
                  f"      if below{index} > -0.5",
                  f"        let target = below{index} + {COARSE}",
                  "      end",
                  "    end",
                  f"    let command{index} = target - {sign} * offset_{path}"]
        if path == "in":
            lines += [f"    let level = {sign} * command{index}", "    alter vdin dc = $&level",
                      "    alter vsel dc = 1"]
        else:
            lines += [f"    let level = -1 * {sign} * command{index}", "    alter vst dc = $&level",
                      "    alter vsel dc = 0"]
        lines += ["  end"]
    lines += ["  let phase = phase + 1",
              f"  let tnext = (phase + 1) * {PHASE} + 0.25n",
              "  stop when time = $&tnext",
              "  resume",
              "end",
              "let searched = phase"]
    for index, (name, path, sign) in enumerate(SEARCHES):
        lines += [f"let thr_{name} = {sign} * (above{index} + below{index}) / 2",
                  f"let open_{name} = 1 - done{index}"]
    lines += ['echo "searched_phases = $&searched"', 'echo "search_failed = $&failed"']
    for name, _, _ in SEARCHES:
        lines += [f'echo "thr_{name} = $&thr_{name}"', f'echo "open_{name} = $&open_{name}"']
    lines += ["rusage totiter", ".endc", ".end", ""]
    return "\n".join(lines)


def threshold_figures(output):
    names = [f"thr_{name}" for name, _, _ in SEARCHES]
    figures = read_figures(output, names + [f"open_{name}" for name, _, _ in SEARCHES]
                           + ["search_failed", "searched_phases"], "thresholds")
    if figures["search_failed"] > 0:
        raise ExtractError(f"thresholds: a threshold lies outside {REACH[0] * 1e3:.0f} to "
                           f"{REACH[1] * 1e3:.0f} mV")
    unfinished = [name for name, _, _ in SEARCHES if figures[f"open_{name}"] > 0.5]
    if unfinished:
        raise ExtractError(f"thresholds: no bracket for {', '.join(unfinished)} in {MAX_PHASES} phases")
    found = {name: figures[name] for name in names}
    for name, value in found.items():
        if (value > 0) != name.startswith("thr_hi"):
            raise ExtractError(f"thresholds: {name} reads {value:.4g} V")
    return found


def thresholds(folder, header, netlist, vdd):
    return threshold_figures(run_deck(folder, "thresholds", threshold_deck(header, netlist, vdd)))


# LOOP
# The model's state is half the integrator's differential voltage, so that loop_gain is Gm T / C_int
# with Gm the current of one side per volt of differential input.
LOOP_PERIOD = 50e-9


def loop_transient_deck(header, netlist, vdd):
    """Hold H0 at +0.1 V and H1 at -0.2 V and integrate each for about a period. The loop comparator
    is strobed once, 10 ns after the integrator's reset opens, so that the feedback steers the same
    way throughout both slopes."""
    lines = ["* residue loop: integrator slope per volt at the Gm input and charge sharing at a swap",
             includes(header, netlist, ["kayshape_ana", "dsm"]), "",
             f"vdd avdd 0 {vdd}",
             f"vcms vcms 0 {VCM}", f"rcm vcms vcm {SOURCE_OHMS}",
             f"vrp vrp 0 {VREFP}", f"rrp vrp vrefp {SOURCE_OHMS}",
             f"ven ven 0 {vdd}", f"ren ven en {SOURCE_OHMS}",
             "venb enb 0 0",
             "xbias en ib_opa ib_dsm vcmi avdd 0 bias_beta",
             "xmopa ib_opa ib_opa avdd avdd sg13_lv_pmos w=25u l=0.5u ng=4 m=1", "",
             "* RESIDUES, STANDING IN FOR THE OP-AMP OUTPUT",
             "vres res 0 pwl(0 0.1 25n 0.1 25.5n -0.2)",
             f"bop op_s 0 v = {VCM} + v(res) / 2", f"bon on_s 0 v = {VCM} - v(res) / 2",
             f"rop op_s op {SOURCE_OHMS}", f"ron on_s on {SOURCE_OHMS}", "",
             "* CONTROLS",
             f"vhs0 hs0_s 0 pwl(0 0 0.5n 0 1n {vdd} 24n {vdd} 24.5n 0)",
             f"vhs1 hs1_s 0 pwl(0 0 25.5n 0 26n {vdd} 49n {vdd} 49.5n 0)",
             f"vhg0 hg0_s 0 pwl(0 {vdd} 99.5n {vdd} 100n 0)",
             f"vhg1 hg1_s 0 pwl(0 0 100.5n 0 101n {vdd})",
             f"vrst rst_s 0 pwl(0 {vdd} 49.5n {vdd} 50n 0)",
             f"vlstb lstb_s 0 pwl(0 0 60n 0 60.5n {vdd} 65n {vdd} 65.5n 0)"]
    for name in ("hs0", "hs1", "hg0", "hg1", "rst", "lstb"):
        lines.append(f"r{name} {name}_s {name} {SOURCE_OHMS}")
    lines += ["", "xdut op on vrefp vcm ib_dsm en enb hs0 hs1 hg0 hg1 rst lstb ds_bit avdd_loop avdd 0 dsm",
              "xgate enb avdd avdd_loop 0 supply_gate fingers={fingers_loop}",
              "cbit ds_bit 0 10f", "",
              "* DC SERVOS",
              "* The hold capacitors start at VCM, and the integrator's reset switch, closed from the",
              "* start, holds its bootstrap as the noise deck's switches do.",
              f"bservo_rst servo_rst 0 v = v(xdut.xrst.bot) + {BOOTSTRAP * vdd:.4f}",
              f"lservo_rst servo_rst xdut.xrst.top {SERVO_HENRY}"]
    lines += [f"lservo_{node} vcm xdut.{node} {SERVO_HENRY}" for node in ("h0p", "h0n", "h1p", "h1n")]
    lines += [".options method=gear reltol=1e-3 noopiter",
              ".control",
              "save xdut.intp xdut.intn xdut.gip xdut.gin xdut.h1p xdut.h1n ds_bit",
              "tran 0.5n 150n 0 0.5n",
              "let state = v(xdut.intp) - v(xdut.intn)",
              "let gm_in = v(xdut.gip) - v(xdut.gin)",
              "let held = v(xdut.h1p) - v(xdut.h1n)",
              "meas tran state_a1 find state at=67n",
              "meas tran state_a2 find state at=97n",
              "meas tran state_b1 find state at=110n",
              "meas tran state_b2 find state at=145n",
              "meas tran gm_a find gm_in at=97n",
              "meas tran gm_b find gm_in at=145n",
              "meas tran gm_before find gm_in at=99.5n",
              "meas tran gm_after find gm_in at=104n",
              "meas tran held_b find held at=99.5n",
              "meas tran bit find v(ds_bit) at=140n",
              f"let slope_a = (state_a2 - state_a1) / 30n * {LOOP_PERIOD}",
              f"let slope_b = (state_b2 - state_b1) / 35n * {LOOP_PERIOD}",
              "let loop_gain = (slope_a - slope_b) / (gm_a - gm_b) / 2",
              "let hold_share = (gm_after - held_b) / (gm_before - held_b)",
              'echo "loop_gain = $&loop_gain"',
              'echo "hold_share = $&hold_share"',
              'echo "held_bit = $&bit"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def loop_dc_deck(header, netlist, vdd):
    """Gm Ro at the centre and the ends of the state swing, the swing limit, and Ifb / (Gm Vref)
    from a second transconductor and the feedback cell with their outputs held at VCM. The
    feedback equals an input of VREFP - VCM, so the swing limit is read with +-0.6 V at the input."""
    lines = ["* residue loop: integrator DC gain, swing limit and feedback ratio",
             includes(header, netlist, ["kayshape_ana"]), "",
             f"vdd avdd 0 {vdd}",
             f"vcms vcms 0 {VCM}", f"rcm vcms vcm {SOURCE_OHMS}",
             f"vrp vrp 0 {VREFP}", f"rrp vrp vrefp {SOURCE_OHMS}",
             f"ven ven 0 {vdd}", f"ren ven en {SOURCE_OHMS}",
             f"vbit bit_s 0 {vdd}", f"rbit bit_s bit {SOURCE_OHMS}",
             "* IB_DSM feeds the integrator and IB_OPA the ratio pair, each its own 10 uA",
             "xbias en ib_pair ib_dsm vcmi avdd 0 bias_beta", "",
             "* INTEGRATOR",
             "* A servo holds the state at v(target).",
             "vtarget target 0 dc 0",
             "vservo servo 0 dc 1000",
             "bsrv srv 0 v = v(servo) * (v(outp) - v(outn) - v(target))",
             "rsrv srv srvf 1e9", "csrv srvf 0 1",
             "vsw sw 0 0",
             f"bip inp_s 0 v = {VCM} + v(sw) / 2 - 0.5 * v(srvf)",
             f"bin inn_s 0 v = {VCM} - v(sw) / 2 + 0.5 * v(srvf)",
             f"rinp inp_s inp {SOURCE_OHMS}", f"rinn inn_s inn {SOURCE_OHMS}",
             "xgm inp inn outp outn cmfb ib_dsm vbn en avdd 0 gm_deg",
             "xcm outp outn vcm cmfb ib_dsm en avdd 0 gmc_cmfb",
             "xfb vrefp vcm bit outp outn ib_dsm vbn en avdd avdd 0 ifb_cell",
             "xcintp outp 0 cap_cmim w=32.5u l=32.5u m=1",
             "xcintn outn 0 cap_cmim w=32.5u l=32.5u m=1", "",
             "* RATIO PAIR",
             "vpair pair 0 0",
             f"bpp pp_s 0 v = {VCM} + v(pair) / 2", f"bpn pn_s 0 v = {VCM} - v(pair) / 2",
             f"rpp pp_s pp {SOURCE_OHMS}", f"rpn pn_s pn {SOURCE_OHMS}",
             "xgr pp pn gp gn cmfbr ib_pair vbnr en avdd 0 gm_deg",
             "xcr cmp cmn vcm cmfbr ib_pair en avdd 0 gmc_cmfb",
             f"vcmp cmp 0 {VCM}", f"vcmn cmn 0 {VCM}",
             f"vgp gp_s 0 {VCM}", f"rgp gp_s gp {SOURCE_OHMS}",
             f"vgn gn_s 0 {VCM}", f"rgn gn_s gn {SOURCE_OHMS}",
             "xfr vrefp vcm bitr fp fn ib_pair vbnr en avdd avdd 0 ifb_cell",
             f"vbitr bitr_s 0 {vdd}", f"rbitr bitr_s bitr {SOURCE_OHMS}",
             f"vfp fp_s 0 {VCM}", f"rfp fp_s fp {SOURCE_OHMS}",
             f"vfn fn_s 0 {VCM}", f"rfn fn_s fn {SOURCE_OHMS}", "",
             "* The plain Newton start does not converge here, so gmin stepping begins at once.",
             ".options reltol=1e-5 abstol=1e-14 noopiter",
             ".control",
             "* DC gain as the state's step over the input's step while the servo holds the state.",
             "* Each sweep starts from the centre: begun at -0.41 V, one sample's first point settled",
             "* on a saturated state that the servo could not hold.",
             f"dc vtarget 0 {STATE_END + GAIN_STEP} {GAIN_STEP}",
             "let up_state = v(outp) - v(outn)",
             "let up_drive = v(inp) - v(inn)",
             f"dc vtarget 0 -{STATE_END + GAIN_STEP} -{GAIN_STEP}",
             "let down_state = v(outp) - v(outn)",
             "let down_drive = v(inp) - v(inn)",
             "let last = length(down_state) - 1",
             "let up_state = dc1.up_state",
             "let up_drive = dc1.up_drive",
             "let gm_ro_centre = (up_state[1] - down_state[1]) / (up_drive[1] - down_drive[1])",
             "let gm_ro_low = (down_state[last - 2] - down_state[last]) / (down_drive[last - 2] - down_drive[last])",
             "let gm_ro_high = (up_state[last] - up_state[last - 2]) / (up_drive[last] - up_drive[last - 2])",
             "let state_low = down_state[last - 1]",
             "let state_high = up_state[last - 1]",
             'echo "state_low = $&state_low"',
             'echo "state_high = $&state_high"']
    for label in ("low", "centre", "high"):
        lines.append(f'echo "gm_ro_{label} = $&gm_ro_{label}"')
    lines += ["alter vtarget dc = 0", "alter vservo dc = 0",
              "dc vsw -0.6 0.6 1.2",
              "let swing = v(outp) - v(outn)",
              "let clip_low = -swing[0] / 2",
              "let clip_high = swing[1] / 2",
              'echo "clip_low = $&clip_low"',
              'echo "clip_high = $&clip_high"',
              "* ratio pair: three input levels with the feedback bit high, then low",
              f"dc vpair -0.25 0.25 0.25 vbitr {vdd} 0 -{vdd}",
              "let ipair = (i(vgp) - i(vgn)) / 2",
              "let ifb = (i(vfp) - i(vfn)) / 2",
              "let gm_pair = (ipair[2] - ipair[0]) / 0.5",
              "let ifb_half = (ifb[4] - ifb[1]) / 2",
              f"let ifb_ratio = ifb_half / (gm_pair * {VREFP - VCM})",
              'echo "ifb_ratio = $&ifb_ratio"',
              "rusage totiter",
              ".endc", ".end", ""]
    return "\n".join(lines)


STATE_END = 0.4                             # V of differential state where Gm Ro is read
GAIN_STEP = 0.01

LOOP_TRANSIENT = ["loop_gain", "hold_share", "held_bit"]
LOOP_STATIC = ["gm_ro_centre", "gm_ro_low", "gm_ro_high", "state_low", "state_high", "clip_low", "clip_high",
               "ifb_ratio"]


def loop(folder, header, netlist, vdd):
    transient = read_figures(run_deck(folder, "loop_tran", loop_transient_deck(header, netlist, vdd)),
                             LOOP_TRANSIENT, "loop_tran")
    static = read_figures(run_deck(folder, "loop_dc", loop_dc_deck(header, netlist, vdd)),
                          LOOP_STATIC, "loop_dc")
    if abs(static["state_low"] + STATE_END) > 1e-3 or abs(static["state_high"] - STATE_END) > 1e-3:
        raise ExtractError(f"loop_dc: the servo held the state at {static['state_low']:.4f} and "
                           f"{static['state_high']:.4f} V, not at -+{STATE_END} V")
    if 0.1 * vdd < transient["held_bit"] < 0.9 * vdd:
        raise ExtractError(f"loop_tran: the loop comparator's bit sits at {transient['held_bit']:.3f} V, "
                           "so the feedback was not steady")
    return loop_params(transient, static)


def loop_params(transient, static):
    """The model's loop parameters from the figures of both loop decks. The leak is taken where
    Gm Ro is lowest and the swing limit at the nearer end."""
    loop_gain = transient["loop_gain"]
    if not 0.1 < loop_gain < 1.0:
        raise ExtractError(f"loop: loop_gain of {loop_gain:.4g} per period is not an integrator's")
    if not 0.0 < transient["hold_share"] < 0.5:
        raise ExtractError(f"loop: hold_share of {transient['hold_share']:.4g}")
    gm_ro = min(static["gm_ro_centre"], static["gm_ro_low"], static["gm_ro_high"])
    if gm_ro <= 1:
        raise ExtractError(f"loop: Gm Ro of {gm_ro:.4g}")
    # The differential DC gain against the differential slope of 2 loop_gain per period.
    return {"loop_gain": loop_gain, "leak": 2 * loop_gain / gm_ro,
            "state_clip": min(static["clip_low"], static["clip_high"]),
            "ifb_ratio": static["ifb_ratio"], "hold_share": transient["hold_share"],
            "gm_ro": gm_ro, "gm_ro_centre": static["gm_ro_centre"]}


# NOISE
# ngspice has no periodic noise analysis, so each phase is frozen in its switch state and the noise
# that the next sampling captures is the .noise output integrated over frequency: the charge held by
# the sampling bank's top plates, as the differential voltage it stands for. One deck visits the
# three states in turn. Bench resistors are noiseless, so that only the converter's own devices count.
# A bank's summing node starts afresh in every phase, so a noise current into it (junction and gate
# leakage) integrates for 25 ns at most. The amplify phases are integrated from 1 MHz, where the
# .noise integral of such a current on a capacitor, S / (4 pi^2 C^2 f), equals its charge over one
# phase, S T / C^2. The op-amp's flicker noise below 1 MHz is left out with it.
BANDS = {"sample": ("1k", "100g"), "amp_a": ("1meg", "100g"), "amp_b": ("1meg", "100g")}
NOISE_STATES = {
    "sample": {"a_top", "a_in", "b_top", "b_dz", "oa_rst", "sub_in", "ph"},
    "amp_a": {"a_opin", "a_cfo", "a_dz", "b_top", "b_cso", "b_cfo", "sub_res", "pl"},
    "amp_b": {"b_opin", "b_cfo", "b_dz", "a_top", "a_cso", "a_cfo", "sub_res", "ph"},
}
SAMPLED_BANK = {"sample": "a", "amp_a": "b", "amp_b": "a"}
# A closed bootstrapped switch has no DC level on its capacitor, so a servo holds the top plate of
# every one that closes in these states at BOOTSTRAP times the supply above its bottom plate, about
# what the capacitor keeps against the gate's load. On an open switch the same servo only lowers the
# precharged plate a little, and the gate stays at VSS.
BOOTSTRAPPED = ["xisap", "xifap", "xisan", "xifan", "xrst", "xdzap", "xdzan", "xdzbp", "xdzbn",
                "xofap", "xofan", "xofbp", "xofbn", "xosap", "xosan", "xosbp", "xosbn"]
MUX_BOOTSTRAPPED = ["xin_p", "xin_n", "xrin_p", "xrin_n", "xres_p", "xres_n", "xrres_p", "xrres_n"]
MDAC_CONTROLS = ["a_top", "a_opin", "a_in", "a_cso", "a_cfo", "a_dp", "a_dn", "a_dz",
                 "b_top", "b_opin", "b_cso", "b_cfo", "b_dp", "b_dn", "b_dz",
                 "oa_rst", "sub_in", "sub_res", "stb", "hs0", "ph", "pl"]
DAC_INVERTED = ["a_dp", "a_dn", "b_dp", "b_dn"]


def noise_deck(header, netlist, vdd):
    core = "xdut.xcore"
    lines = ["* MDAC noise held by the next sample, switches frozen in each state in turn",
             includes(header, netlist, ["kayshape_ana", "subadc", "mdac"]), "",
             f"vdd avdd 0 {vdd}",
             f"vrp vrp 0 {VREFP}", f"rrp vrp vrefp {SOURCE_OHMS} noisy=0",
             f"vrn vrn 0 {VREFN}", f"rrn vrn vrefn {SOURCE_OHMS} noisy=0",
             f"vcms vcms 0 {VCM}", f"rcm vcms vcm {SOURCE_OHMS} noisy=0",
             f"ven ven 0 {vdd}", f"ren ven en {SOURCE_OHMS} noisy=0",
             "venb enb 0 0",
             "xbias en ib_opa ib_dsm vcmi avdd 0 bias_beta",
             "xmdsm ib_dsm ib_dsm avdd avdd sg13_lv_pmos w=25u l=0.5u ng=4 m=1",
             f"vinp vinp 0 dc {VCM} ac 1", f"rinp vinp inp {SOURCE_OHMS} noisy=0",
             f"vinn vinn 0 dc {VCM}", f"rinn vinn inn {SOURCE_OHMS} noisy=0"]
    for name in MDAC_CONTROLS:
        lines += [f"v{name} {name}_s 0 0", f"r{name} {name}_s {name} {SOURCE_OHMS} noisy=0"]
    for name in DAC_INVERTED:
        lines += [f"v{name}b {name}b_s 0 {vdd}", f"r{name}b {name}b_s {name}b {SOURCE_OHMS} noisy=0"]
    lines += ["xdut inp inn vrefp vrefn vcm vcmi ib_opa en enb ph pl outp outn",
              "+ a_top a_opin a_in a_cso a_cfo a_dp a_dpb a_dn a_dnb a_dz",
              "+ b_top b_opin b_cso b_cfo b_dp b_dpb b_dn b_dnb b_dz oa_rst avdd_mdac avdd 0 mdac",
              "xgate enb avdd avdd_mdac 0 supply_gate fingers={fingers_mdac}",
              "xsub inp inn outp outn vrefp vrefn sub_in sub_res stb en enb hi lo avdd avdd 0 subadc",
              "xhs0p outp h0p hs0 avdd avdd 0 bootsw", "xhs0n outn h0n hs0 avdd avdd 0 bootsw",
              "xhs1p outp h1p 0 avdd avdd 0 bootsw", "xhs1n outn h1n 0 avdd avdd 0 bootsw",
              "xh0p h0p 0 cap_cmim w=20e-6 l=20e-6 m=1", "xh0n h0n 0 cap_cmim w=20e-6 l=20e-6 m=1",
              "xh1p h1p 0 cap_cmim w=20e-6 l=20e-6 m=1", "xh1n h1n 0 cap_cmim w=20e-6 l=20e-6 m=1", "",
              "* DC SERVOS"] + servo_lines("xdut.", summing=True)
    plates = [(f"{core}.{name}_top", f"{core}.{name}_bot") for name in BOOTSTRAPPED]
    plates += [(f"xsub.{name}.top", f"xsub.{name}.bot") for name in MUX_BOOTSTRAPPED]
    for index, (top, bottom) in enumerate(plates):
        lines += [f"bboot{index} boot{index} 0 v = v({bottom}) + {BOOTSTRAP * vdd:.4f}",
                  f"lboot{index} boot{index} {top} {SERVO_HENRY}"]
    lines += ["", "* SAMPLED CHARGE AS A DIFFERENTIAL VOLTAGE, Cs and Cf weighted alike"]
    for bank in "ab":
        lines += [f"e{bank}1 {bank}q1 0 {core}.s{bank}p {core}.t{bank}p 0.5",
                  f"e{bank}2 {bank}q2 {bank}q1 {core}.f{bank}p {core}.t{bank}p 0.5",
                  f"e{bank}3 {bank}q3 {bank}q2 {core}.t{bank}n {core}.s{bank}n 0.5",
                  f"e{bank}4 held_{bank} {bank}q3 {core}.t{bank}n {core}.f{bank}n 0.5"]
    lines += ["", "* The plain Newton start does not converge here, so gmin stepping begins at once.",
              ".options rshunt=1e12 noopiter", ".control"]
    for state, on in NOISE_STATES.items():
        bank = SAMPLED_BANK[state]
        # The sampling bank's plates must reach their sources, or a closed switch is not closed.
        source = ("inp", "inn") if state == "sample" else ("outp", "outn")
        deviations = [f"abs(v({core}.{plate}{bank}p) - v({source[0]}))" for plate in "sf"]
        deviations += [f"abs(v({core}.{plate}{bank}n) - v({source[1]}))" for plate in "sf"]
        deviations += [f"abs(v({core}.t{bank}{side}) - v(vcmi))" for side in "pn"]
        lines += [f"alter v{name} dc = {vdd if name in on else 0}" for name in MDAC_CONTROLS]
        lines += [f"alter v{name}b dc = {0 if name in on else vdd}" for name in DAC_INVERTED]
        lines += ["op",
                  "let out_cm = (v(outp) + v(outn)) / 2",
                  "let out_diff = v(outp) - v(outn)",
                  f"let plate_error = {' + '.join(deviations)}",
                  f'echo "out_cm_{state} = $&out_cm"',
                  f'echo "out_diff_{state} = $&out_diff"',
                  f'echo "plate_error_{state} = $&plate_error"',
                  f"noise v(held_{bank}) vinp dec 5 {BANDS[state][0]} {BANDS[state][1]}",
                  "let total = onoise_total",
                  f'echo "noise_{state} = $&total"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistor_noise_deck():
    return "\n".join(["* thermal noise of a lone rppd against 4 k T R",
                      "vb b 0 0",
                      "ir 0 a dc 10u ac 1",
                      "xr a b 0 rppd w=4u l=19u m=1 b=0",
                      "cl a 0 1f",
                      ".control",
                      "op",
                      "let ohms = v(a) / 10u",
                      'echo "rppd_ohms = $&ohms"',
                      "noise v(a) ir dec 1 1meg 10meg",
                      "setplot noise1",
                      "let density = onoise_spectrum[0]",
                      'echo "rppd_density = $&density"',
                      ".endc", ".end", ""])


def analysis_temperature(output):
    match = re.search(r"Doing analysis at TEMP = ([-0-9.eE+]+)", output)
    if not match:
        raise ExtractError("no analysis temperature in the log")
    return float(match.group(1))


def resistor_noise_ratio(ohms, density, kelvin):
    """Measured noise density of a resistor over sqrt(4kTR); a resistor that .noise does not see
    fails here."""
    expected = math.sqrt(4 * BOLTZMANN * kelvin * ohms)
    ratio = density / expected
    if density <= 0 or not 0.8 < ratio < 1.25:
        raise ExtractError(f"rppd_noise: {density:.4g} V/sqrt(Hz) against 4kTR of {expected:.4g} V/sqrt(Hz) "
                           f"for {ohms:.1f} ohm, so .noise does not see the kit's thermal noise")
    return ratio


def check_resistor_noise(folder, header):
    text = resistor_noise_deck().replace("vb b 0 0", f".include {header}\nvb b 0 0", 1)
    output = run_deck(folder, "rppd_noise", text)
    figures = read_figures(output, ["rppd_ohms", "rppd_density"], "rppd_noise")
    kelvin = analysis_temperature(output) + 273.15
    return resistor_noise_ratio(figures["rppd_ohms"], figures["rppd_density"], kelvin), kelvin


def input_referred_noise(sample, amp_a, amp_b):
    """Noise of one conversion at the input: the input sample, then residue k carries the noise of
    its amplify phase (bank A in odd cycles) into the next sample, weighed 1/2^k."""
    total = sample ** 2
    for cycle in range(1, 6):
        total += (amp_a if cycle % 2 else amp_b) ** 2 / 4 ** cycle
    return math.sqrt(total)


def noise(folder, header, netlist, vdd, kelvin):
    output = run_deck(folder, "noise", noise_deck(header, netlist, vdd))
    names = []
    for state in NOISE_STATES:
        names += [f"noise_{state}", f"out_cm_{state}", f"out_diff_{state}", f"plate_error_{state}"]
    figures = read_figures(output, names, "noise")
    for state in NOISE_STATES:
        if abs(figures[f"out_cm_{state}"] - VCM) > 0.1 or abs(figures[f"out_diff_{state}"]) > 0.2:
            raise ExtractError(f"noise, state {state}: the op-amp's operating point is off, output CM "
                               f"{figures[f'out_cm_{state}']:.3f} V and difference "
                               f"{figures[f'out_diff_{state}'] * 1e3:.1f} mV")
        if figures[f"plate_error_{state}"] > 0.01:
            raise ExtractError(f"noise, state {state}: the sampling bank's plates sit "
                               f"{figures[f'plate_error_{state}']:.3f} V in all from their sources, so a switch "
                               "is open at the operating point")
    held = {state: figures[f"noise_{state}"] for state in NOISE_STATES}
    # Bank A samples the input with 0.8 pF per side, so the differential sample holds at least 2kT/C.
    floor = math.sqrt(2 * BOLTZMANN * kelvin / 0.8e-12)
    if held["sample"] < 0.5 * floor:
        raise ExtractError(f"noise: the input sample holds {held['sample'] * 1e6:.1f} uV rms, less than half "
                           f"of 2kT/C ({floor * 1e6:.1f} uV) for 0.8 pF")
    total = input_referred_noise(held["sample"], held["amp_a"], held["amp_b"])
    return {"noise_rms": total, "noise_sample": held["sample"], "noise_amp_a": held["amp_a"],
            "noise_amp_b": held["amp_b"]}


# EXTRACTION
# The first frame after the operating point runs but is not recorded: at ss_cold with mismatch its
# residues lay up to 5 mV off those of the same inputs in later frames, while vcmi left its
# operating point. Four frames of the converter's six cycles then give each bank eight residues
# after its first cycle, over all three digits.
RESIDUE_LEAD_IN = 0.3                       # V
RESIDUE_INPUTS = (0.49, -0.48, 0.29, -0.30)  # V
RESIDUE_CYCLES = 6

# Bounds outside which a parameter comes from a broken run, not from the circuit. They stay wide,
# so that a poor circuit still reaches the model and moves its figures.
PLAUSIBLE = {
    "gain_a": (1.5, 2.5), "gain_b": (1.5, 2.5), "first_gain": (1.5, 2.5),
    "dac_a": (0.5, 1.5), "dac_b": (0.5, 1.5),
    "cubic_a": (-1.0, 1.0), "cubic_b": (-1.0, 1.0),
    "offset_a": (-0.05, 0.05), "offset_b": (-0.05, 0.05), "first_offset": (-0.05, 0.05),
    "prev_a": (-0.01, 0.01), "prev_b": (-0.01, 0.01),
    "thr_hi_in": (REACH[0], REACH[1]), "thr_hi_res": (REACH[0], REACH[1]),
    "thr_lo_in": (-REACH[1], -REACH[0]), "thr_lo_res": (-REACH[1], -REACH[0]),
    "loop_gain": (0.1, 1.0), "leak": (0.0, 0.2), "state_clip": (0.1, 1.0), "ifb_ratio": (0.2, 5.0),
    "hold_share": (0.0, 0.5), "noise_rms": (1e-6, 1e-3), "vref": (0.5, 0.54),
}


def residue(folder, header, netlist, vdd):
    text, samples, clock = residue_deck(header, netlist, vdd, RESIDUE_INPUTS, RESIDUE_CYCLES, RESIDUE_LEAD_IN)
    (folder / "capture.txt").write_text(clock)
    rows = residue_record(run_deck(folder, "residue", text), samples)
    write_record(folder / "residue.txt", rows)
    return fit_residues(read_record(folder / "residue.txt"))


def write_params(path, params):
    Path(path).write_text("".join(f"{name} = {params[name]:.9g}\n" for name in NAMES))


def read_params(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        name, equals, value = line.partition(" = ")
        if not equals or name not in NAMES:
            raise ExtractError(f"{path} line {number} is not a parameter")
        params[name] = float(value)
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ExtractError(f"{path} lacks {', '.join(missing)}")
    return params


def check_plausible(params):
    for name in NAMES:
        low, high = PLAUSIBLE[name]
        if not low <= params[name] <= high:
            raise ExtractError(f"{name} = {params[name]:.6g} lies outside {low:g} to {high:g}, "
                               "so a block run went wrong")


def extract(folder, header, netlist, corner, vdd, dvdd):
    """Run the block decks in folder at one corner and seed and return the model's parameters.

    header and netlist are the models with corner and seed, and the cells with mdac_core extracted.
    dvdd has no part here, since no block below runs from the switch drivers' supply."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    CPU_SECONDS.clear()
    before = os.times()
    ratio, kelvin = check_resistor_noise(folder, header)
    fit = residue(folder, header, netlist, vdd)
    found = thresholds(folder, header, netlist, vdd)
    loop_figures = loop(folder, header, netlist, vdd)
    noise_figures = noise(folder, header, netlist, vdd, kelvin)
    after = os.times()

    params = {"vref": VREF}
    params.update({name: fit[name] for name in NAMES if name in fit})
    params.update(found)
    params.update({name: loop_figures[name] for name in NAMES if name in loop_figures})
    params["noise_rms"] = noise_figures["noise_rms"]
    check_plausible(params)
    write_params(folder / "params.txt", params)

    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    details = {"corner": corner, "vdd": vdd, "dvdd": dvdd, "cpu_s": round(cpu, 1)}
    details.update({f"cpu_{name}_s": round(seconds, 1) for name, seconds in CPU_SECONDS.items()})
    details.update({"fit_rms_a": fit["fit_rms_a"], "fit_rms_b": fit["fit_rms_b"],
                    "cubic_spread": fit["cubic_spread"], "gain_spread": fit["gain_spread"],
                    "gm_ro": loop_figures["gm_ro"], "gm_ro_centre": loop_figures["gm_ro_centre"],
                    "noise_sample": noise_figures["noise_sample"], "noise_amp_a": noise_figures["noise_amp_a"],
                    "noise_amp_b": noise_figures["noise_amp_b"], "rppd_noise_ratio": ratio,
                    "retried": " ".join(name for name in CPU_SECONDS if name.endswith("_retry")) or "none"})
    (folder / "details.txt").write_text("".join(f"{name} = {value}\n" for name, value in details.items()))
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--dvdd", type=float)
    args = parser.parse_args(argv)
    try:
        params = extract(args.folder, args.header, args.netlist, args.corner, args.vdd,
                         args.dvdd if args.dvdd is not None else args.vdd)
    except ExtractError as error:
        print(f"block_params: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} = {params[name]:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
