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
  each bank, with each nonzero digit sampled over at least 0.1 V. Both banks
  are fitted in one least-squares fit with a common cubic term, since they
  share the op-amp and its output swing. The record is ``residue.txt``.

  The run fails when a bank lacks a digit, two previous digits, a spread of
  0.1 V with either nonzero digit or a sample beyond +-0.35 V, when 1 mV rms
  of residual could move the cubic term by more than 0.03 V/V^3 or a gain by
  more than 0.015, and when a bank's rms residual exceeds 2 mV. The last two
  figures of the fit, the spreads per mV, are written to ``details.txt`` as
  cubic_spread and gain_spread.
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

The table gives the parameters from
``signoff sim signoff/kayshape.toml sndr --corner C --samples 0`` without
mismatch, and the CPU time of the block runs on one thread while other runs
shared the machine. Offsets, previous-digit terms, thresholds and the fit's
rms residual are in mV, the noise in uV rms.

================== ========= ========= =========
Parameter          tt        ss_cold   ff_hot
================== ========= ========= =========
gain_a             2.00008   2.00720   2.00140
cubic_a            0.0047    -0.0210   0.0006
dac_a              0.99012   0.99402   0.98942
offset_a           0.14      0.14      0.15
prev_a             -0.29     -0.33     -0.29
first_gain         1.99743   2.00748   1.99897
first_offset       -0.18     0.12      0.02
gain_b             2.00284   2.00229   2.00132
cubic_b            -0.0101   0.0097    -0.0086
dac_b              0.99103   0.99322   0.98928
offset_b           -0.66     -0.60     -0.78
prev_b             -0.30     -0.73     -0.18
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
fit rms, bank A    0.04      0.16      0.03
fit rms, bank B    0.15      0.18      0.20
CPU time, s        154       179       180
================== ========= ========= =========

- The DAC steps near 0.990 of vref follow the reference at the array, which
  the threshold ladder's current pulls to 0.515 V behind the 50 ohm sources.
- At ss_cold bank A's gain and DAC step are both about 0.35 % above their tt
  values, and its fit leaves 0.16 mV rms against 0.04 mV at tt. The residue
  bench (mdac_gain) gives no figure at ss_cold to compare, since its own fit
  fails there, and a four-term fit of its record leaves 1.5 mV rms.
- The residue path's thresholds lie 0.9 to 1.7 mV further out than the input
  path's without mismatch, and up to 2.8 mV in the two samples below, so the
  comparators' kickback no longer moves them by the 20 to 68 mV seen before
  the preamps. The input path's search ends on a 2 mV bracket.
- Each amplify phase leaves 270 to 360 uV rms on the sampling bank, so the
  noise at the input, 171 to 231 uV, is above the 165 uV of the architecture's
  error budget.
- Two mismatch samples at each corner (``--samples 2``) all ran through.

  ========= ================ ================ ============== ==========
  Corner    gain_a           gain_b           offsets, mV    noise, uV
  ========= ================ ================ ============== ==========
  tt        1.99912, 1.99989 1.99991, 2.00003 -1.6 to -10.7  202, 201
  ss_cold   1.99991, 1.98888 1.99740, 2.02140 -0.9 to 2.9    173, 170
  ff_hot    1.99985, 2.00086 2.00161, 2.00283 -4.1 to -19.1  231, 228
  ========= ================ ================ ============== ==========

  In the second sample at ss_cold the fourth residue met a threshold and the
  first frame's last three stayed within 5 mV of zero, so bank B's eight
  residues hardly separate its gain from its cubic term: 2.02140 with
  -0.081 V/V^3, which still follows every sample within 0.6 mV. Eight
  residues a bank leave the gain and the cubic term uncertain to about 0.1 %
  at the fit's 0.2 mV residual, while the transfer curve over the sampled
  range holds.
