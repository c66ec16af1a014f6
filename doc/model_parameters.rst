Model parameters
================

The real-number model takes its parameters from short block runs at the same
corner and mismatch seed as the row that judges it. ``bench/sndr.py`` runs them
through ``scripts/block_params.py``, which writes ``params.txt`` in the run
folder, and then hands them to the model. Every deck includes the corner's
models and seed and the extracted mdac_core, runs on one thread, and fails the
bench when ngspice reports an error or a figure cannot be read. The decks and
their logs stay in the run folder.

Parameters
----------

Voltages are differential. The model's residue is
``out = gain v + cubic v^3 + offset - dac d vref + prev d_prev``, with ``v``
the voltage that the bank sampled, ``d`` its digit and ``d_prev`` the digit
that the other bank applied in the phase before. Its loop state is half the
integrator's differential voltage, so that ``loop_gain`` is Gm T / C_int with
Gm the current of one side per volt of differential input.

======================== ======= ==================================================
Name                     Unit    Meaning
======================== ======= ==================================================
vref                     V       VREFP - VREFN of the bench's sources
gain_a, gain_b           V/V     residue gain of each bank
cubic_a, cubic_b         V/V^3   compression over +-0.5 V, one value for
                                 both banks
dac_a, dac_b             vref    DAC step
offset_a, offset_b       V       residue offset
prev_a, prev_b           V       per unit of the other bank's last digit
first_gain               V/V     bank A's first cycle, input sampled with the
                                 op-amp reset (shares cubic_a and dac_a)
first_offset             V       offset of that cycle
thr_hi_in, thr_lo_in     V       comparator pair thresholds on the input path
thr_hi_res, thr_lo_res   V       the same on the residue path, the op-amp output
                                 through the residue mux
loop_gain                1       integrator step per volt at the Gm input and per
                                 50 ns period
leak                     1       share of the state lost per period
state_clip               V       limit of the state
ifb_ratio                1       Ifb / (Gm Vref)
hold_share               1       share of the Gm input that keeps its old level
                                 when the hold capacitors swap
noise_rms                V       noise of one conversion referred to the input
======================== ======= ==================================================

Runs
----

- **Residue transfer.** The extracted core with its op-amp, CMFB and supply
  gate, bias_beta, the comparator pair and the hold switches, in the
  converter's phase order. Each decision of the pair is latched 1.5 ns into the
  next phase and steers the amplifying bank's DAC, as swdrv does. A lead-in
  frame from 0.3 V runs first and is not recorded, because the first frame
  after the operating point lies up to 5 mV off the later ones at ss_cold.
  Four frames of the converter's six cycles follow from +0.49, -0.48, +0.29
  and -0.30 V. The last cycle of each frame fills the hold capacitors and is
  not recorded, which leaves four first cycles and eight later residues of
  each bank. Both banks are fitted in one least-squares fit with a common
  cubic term, since they share the op-amp and its output swing. The record is
  ``residue.txt``.

  The run fails when a bank lacks one of the three digits, two previous
  digits or a sample beyond +-0.35 V, when 1 mV rms of residual on every
  sample could move the cubic term by more than 0.03 V/V^3 or a gain by more
  than 0.02, and when a bank's rms residual exceeds 2 mV. Those two spreads
  per mV go to ``details.txt`` as cubic_spread and gain_spread.
- **Comparator thresholds.** One comparator pair, driven on its input path
  from 50 ohm sources and on its residue path by the op-amp in a
  capacitive-feedback amplifier with a sampling bank's load. The deck stops
  after every strobe, reads the held decision and sets the next level, so
  four searches share the phases in turn. Each walks in 8 mV steps from
  +-Vref/4 until its decision flips and then halves the bracket to 2 mV. The
  level is read at the strobe, so the op-amp's own offset does not count.
- **Loop.** A transient of dsm behind its supply gate, with bias_beta, gives
  the integrator's slope for two held residues under a steady feedback bit,
  hence loop_gain, and the Gm input's step when the hold capacitors swap,
  hence hold_share. A DC deck holds the state with a servo and gives Gm Ro as
  the state's step over the input's step at the centre and at +-0.4 V of the
  differential state, the state's limit with +-0.6 V at the Gm input, and
  Ifb / (Gm Vref) as the ifb_ratio deck measures it. The leak is taken at the
  lowest Gm Ro.
- **Noise.** A lone rppd must first show 4kTR in .noise. The MDAC is then
  frozen in three switch states (bank A sampling the input, each bank
  amplifying while the other samples), and the .noise output is the charge
  that the sampling bank holds, as a differential voltage. Residue k carries
  its amplify phase's noise into the next sample, weighed 1/2^k at the input.
  The sample is integrated from 1 kHz and the amplify phases from 1 MHz (see
  the design notes, section Model parameters). The loop's own noise, referred
  by 1/64, is not counted.

Results
-------

The table gives the parameters without mismatch, from
``signoff sim signoff/kayshape.toml sndr --corner tt --samples 0`` at tt
(``build/sndr_typical``) and from the runs without mismatch within the sample
runs below at ss_cold and ff_hot (``build/sndr_ss``, ``build/sndr_ff``). The
CPU time is that of the block runs on one thread while other runs shared the
machine. Offsets, previous-digit terms, thresholds and the fit's rms residual
are in mV, the noise in uV rms, and the two spreads are per mV of residual.

================== ========= ========= =========
Parameter          tt        ss_cold   ff_hot
================== ========= ========= =========
gain_a             2.00025   2.00572   2.00087
cubic_a, cubic_b   0.0003    -0.0116   0.0001
dac_a              0.98998   0.99304   0.98924
offset_a           0.15      0.03      0.14
prev_a             -0.24     -0.44     -0.26
first_gain         1.99824   2.00305   1.99804
first_offset       -0.26     -0.18     -0.30
gain_b             2.00089   2.00864   2.00058
dac_b              0.99042   0.99482   0.98921
offset_b           -0.57     -0.48     -0.73
prev_b             -0.36     -0.71     -0.26
thr_hi_in          127.0     127.0     127.0
thr_lo_in          -127.0    -127.0    -127.0
thr_hi_res         128.2     128.7     128.1
thr_lo_res         -128.2    -127.9    -128.1
loop_gain          0.3602    0.2923    0.4244
leak               0.0134    0.0077    0.0212
state_clip         0.521     0.510     0.516
ifb_ratio          1.0017    1.0091    0.9979
hold_share         0.0748    0.0664    0.0827
noise_rms          201       171       231
fit rms, bank A    0.06      0.20      0.02
fit rms, bank B    0.03      0.21      0.02
cubic_spread       0.0190    0.0190    0.0183
gain_spread        0.0093    0.0092    0.0084
CPU time, s        227       284       225
================== ========= ========= =========

- The DAC steps near 0.990 of vref follow the reference at the array, which
  the threshold ladder's current pulls to 0.515 V behind the 50 ohm sources.
- ss_cold carries the largest cubic term without mismatch, -0.012 V/V^3,
  with bank gains 0.3 and 0.4 % above 2.
- The residue path's thresholds lie 1.1 to 1.7 mV further out than the input
  path's without mismatch and -0.1 to 3.4 mV with it, so the comparators'
  kickback no longer moves them by the 20 to 68 mV seen before the preamps.
  The input path's search ends on a 2 mV bracket.
- Each amplify phase leaves 270 to 360 uV rms on the sampling bank, so the
  noise at the input, 171 to 231 uV, is above the 165 uV of the architecture's
  error budget.

SNDR over corners and seeds
---------------------------

Row sndr takes six mismatch samples at tt, ss_cold and ff_hot, and row
sndr_typical the tt run without mismatch. The table gives sndr_db from
``signoff sim signoff/kayshape.toml sndr --corner C --samples 6 -j 2`` with
``--out`` set to the folder under ``build`` that the Run column names. Each
also runs the corner without mismatch (column none). The CPU time is that of
each run's block runs. The line "former fit" is the clean-clone run on
0107625, with two frames of ten cycles fitted a bank at a time. Its ff_hot
samples 1 and 2 failed in the loop and noise decks, which have been mended
since.

========= ============= ====== ====== ====== ====== ====== ====== ======
Corner    Run           none   1      2      3      4      5      6
========= ============= ====== ====== ====== ====== ====== ====== ======
tt        sndr_tt       70.23  69.27  69.70  69.68  70.14  69.74  70.07
          CPU, s        266    266    265    255    248    251    244
          former fit    69.60  69.72  69.72  69.77  69.15  69.41  65.57
ss_cold   sndr_ss       69.46  67.99  67.05  69.75  69.80  69.43  69.53
          CPU, s        284    305    305    341    336    275    268
          former fit    -      67.81  66.77  50.19  60.68  69.54  67.72
ff_hot    sndr_ff       69.25  69.59  68.98  68.81  68.90  69.61  69.47
          CPU, s        225    281    286    231    235    232    249
          former fit    -      failed failed 68.77  69.11  69.48  69.27
========= ============= ====== ====== ====== ====== ====== ====== ======

- sndr_typical reads 70.23 dB (``build/sndr_typical``), the same as the tt
  run without mismatch in ``build/sndr_tt``.
- Every run gave a figure, from 67.05 dB (ss_cold sample 2) to 70.23 dB, so
  row sndr holds with 5 dB to spare. ss_cold samples 1 and 2 stay below the
  68 dB of row sndr_stretch.
- The samples that read 50.19 and 60.68 dB at ss_cold and 65.57 dB at tt with
  the former fit now read 69.75, 69.80 and 70.07 dB. The first cut of the
  fit, which also asked for a spread of each nonzero digit, gave the same
  ss_cold figures (``build/sndr_ss_d948195``).
- In ss_cold sample 2 both banks read 1.982 to 1.988 with a cubic term of
  +0.028 V/V^3. The former fit gave bank A 1.989 and +0.042 V/V^3 there too.
- The fit leaves 0.01 to 0.12 mV rms at tt and ff_hot and 0.11 to 0.43 mV at
  ss_cold, except bank B of ss_cold sample 3 with 1.30 mV. Per mV of residual
  the cubic term could move by 0.015 to 0.020 V/V^3 and a gain by 0.006 to
  0.010.
- The residue deck takes 72 to 86 % of a run's CPU time. With the machine
  loaded by other runs, the same ss_cold sample took 215 s in one run and
  341 s in another.
