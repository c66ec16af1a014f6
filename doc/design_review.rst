Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a
second reading added three cases (C1 to C3). Each finding below names the
failing case, its severity, the fix taken into the plan or the design, and the
test or run that covers it, with its state at the last recorded run. Figures
come from schematic runs with ``signoff sim`` at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 25 20 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - R1
     - serious
     - With one frame an input, a word carries the change of integrator state, so 4 to 9 % of ideal 12-point sets miss 2 LSB. The first word after wake used a stale H[k].
     - Each DC input is held two frames and the second word is judged. The integrator stays shorted until the first residue is integrated.
     - tests/test_stimulus.py (the adc stimulus through the sequencer and the ideal model), then adc at every corner
     - Exists. Over 60 offsets one frame misses in 2 sets (worst 2.36 LSB) and two frames give at most 1.45 LSB.
   * - R2
     - serious
     - A role bit changing on its phase's own edge overlaps bank B's reset with the held r6.
     - swdrv latches each role bit while the opposite phase is high, and the sequencer changes it half a period ahead.
     - bench/swdrv_timing.sp with kit flip-flops driving the roles, at each corner
     - Met. After the park window was added to swdrv, smallest role margin 0.93, 1.22 and 0.75 ns (tt, ss_cold, ff_hot); bank B's reset pulse in P6 6.3, 3.3 and 8.9 mV.
   * - R3
     - moderate
     - A new decision reaches the DAC of the bank that just amplified before the sampling bank has captured its residue.
     - The pair is strobed at the fall of the sampling bank's early phase.
     - adc at every corner
     - Built. The delay from the early-phase fall to a new decision has no figure of its own yet.
   * - R4
     - moderate
     - The SNDR table undercounted quantization, mismatch and noise.
     - Table corrected; the sndr bench averages 16 words as the host does.
     - sndr bench with its known-answer tests
     - Not built yet (pending).
   * - R5
     - moderate
     - The feedback replica driven by Vref sits outside the Gm's linear range.
     - The replica is driven by VREFP - VCM.
     - bench/ifb_ratio.sp at each corner
     - Met with 10 mismatch samples at each corner: 0.9986 to 1.0100 (loop_full_scale).
   * - R6
     - serious
     - 150 MHz and 60 degrees leave 0.23 % of residue gain error in a 21 ns window.
     - 200 MHz and 65 degrees at ss_cold; the settling window is written into the plan.
     - mdac_gain at ss_cold with the DAC switched 2 ns late; residue_gain with 10 seeds at each corner
     - Open. Loop crossover 104 to 111 MHz with 78 to 82 deg. Without mismatch the worse bank reads 1.99819, 1.99885 and 1.99771 (tt, ss_cold, ff_hot); with samples the residue bench fails (see D4).
   * - R7
     - serious
     - With EN low the comparators keep strobing and draw 0.3 to 12 uA.
     - EN gates phasegen and every strobe; comparator inputs and integrator outputs are parked.
     - adc_off at ff_hot with CLK running, stopped high and stopped low
     - Met. 75.5 nA from AVDD at ff_hot in all three clock states (see D6).
   * - R8
     - serious
     - On the plan's CPU figures CI takes about 75 minutes and one adc run may time out.
     - Faults aimed at short runs; the CPU of one adc frame measured before the length is fixed.
     - The CPU line that the adc bench prints
     - Measured: 82 s of CPU a frame at tt and at ss_cold with the trapezoidal method. At ff_hot that method stopped with a time step too small, and so did Gear in one run. With a 1 Tohm node shunt both finish at every corner with the same codes; Gear costs 150 to 158 s a frame and the trapezoidal method 106 to 110 s with all three corners running at once, so the bench uses the latter. The 12 inputs run as three parallel runs of 12.75 frames, about 25 minutes each with the three corners together, and ``minutes`` is 60. On a clean clone the whole of ``.ci/run`` took 57 minutes with Gear and 25 minutes with the trapezoidal method (74 to 76 s a frame). With the extracted core, the new op-amp and the residue bench in the converter's order, the clean-clone run took 76 minutes (568 CPU-minutes), over the 60 minutes aimed at: the residue bench's 30 sample runs take up to 10 CPU-minutes each on the extracted core, and the adc bench about 30 CPU-minutes for each of its nine runs. With the residue bench's digits from the comparator pair at reltol 1e-3 (6 to 8 CPU-minutes a sample), the clean-clone run on 1f89d36 took 92 minutes, while another worker's comparator runs shared the cores for most of it. The clean-clone run on 13571ba timed out in the adc bench at ss_cold: signoff starts the benches in the order of the rows, so the 30 residue samples ran first and the adc runs began 24 minutes in, sharing 8 cores with about 17 processes. At reltol 2e-3 an adc run costs a quarter less, and its time-out is 75 minutes. The clean-clone run on be9539e took 81.5 minutes; its adc runs took 4721 and 4916 CPU-seconds at tt and ss_cold (126 and 131 s a frame) and one run at ff_hot stopped with a time step too small, which the bench now runs once more at 1e-3.
   * - R9
     - serious
     - A 30 mV threshold error lets r6 overload the loop.
     - Vref = 0.52 V, threshold error at most 10 mV, and the model carries count saturation and clip.
     - adc inputs at +-0.49 V; model sweep with thresholds at +-30 and +-10 mV (tests/test_model.py)
     - The inputs are in the adc bench. In the model's quarter-LSB ramp every code is within 0.981 LSB with no missing code at +-10 and +-30 mV, and the state peaks at 0.29 V against the 0.4 V clip. An input held where r6 = 0.31 V saturates the count and reaches the clip, so such an input loses its overshoot from the average (Real-number model, Results).
   * - R10
     - serious
     - A transmission gate at mid-rail barely conducts at ss_cold.
     - Bootstrapped switches on every node between 0.45 and 0.75 V that carries charge.
     - bench/switch_ron.sp at ss_cold
     - Met. Bootstrapped switch 88 to 126 ohm over 0.3 to 0.9 V. The hold mux to the Gm input is a transmission gate (21 kohm at mid-rail) because both its sides are held nodes; see the design notes.
   * - C1
     - serious
     - Residues reach 0.48 V, beyond the +-0.25 V over which the bank gain is measured, so one constant gain hides compression.
     - The residue range is +-0.5 V differential; mdac_gain reads its residues beyond +-0.35 V against the +-0.25 V fit.
     - mdac_gain (wide_dev_mv); the model's cubic term from the sndr bench's residue fit
     - wide_dev_mv = 0.44 at tt without mismatch (``build/rg7d_tt_nom``). The model carries one cubic term for both banks, -0.012 to 0.0003 V/V^3 without mismatch (``build/sndr_tt``, ``build/sndr_ss``, ``build/sndr_ff``).
   * - C2
     - serious
     - The sequencer sampled each decision on the edge that strobes the next one.
     - swdrv holds each decision in a latch that closes at the next strobe, and the sequencer samples it half a period later on the other edge.
     - logic bench; flow with the decisions' arrival of 0.5 to 3 ns after their edges; swdrv_timing's latch hold margin
     - Met. Flow hold slack 0.07 ns at the fast corner; latch hold margin 0.31, 0.44 and 0.23 ns.
   * - C3
     - serious
     - A folded cascode's margin is worst at its lightest load, in P6.
     - H[1-k] is connected from the start of P6, so every amplify phase drives a sampling load.
     - opamp_loop with the P1 and P6 loads (P7 equals P6), lowest margin reported
     - Met. Lowest margin 80.5, 82.4 and 78.3 degrees (tt, ss_cold, ff_hot) with the redesigned op-amp.

Review of the first cut
-----------------------

The first cut that converted at every corner was reviewed by reading its
netlists, benches and measurement code, with short runs of single benches. The
table keeps its findings D1 to D10 with the repair and its state. Figures are
from ``signoff sim signoff/kayshape.toml BENCH --corner C`` on the schematic
unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 25 20 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - D1
     - serious
     - A 160u/0.3u input pair set the feedback factor at 0.245, so the loop crossed over at 65.7 MHz at ss_cold against 90 MHz.
     - Input pair 40u/0.13u, narrow cascodes.
     - opamp_loop at every corner, own row opamp_crossover (at least 90 MHz)
     - Met. Crossover 110.2, 102.3 and 95.5 MHz (ss_cold, tt, ff_hot) with the comparator pair's preamps as load, margins 80.3 to 83.2 deg; the op-amp alone gave a feedback factor of 0.43 to 0.44.
   * - D2
     - serious
     - Slew 80 to 90 V/us against 250; boosters below the loop crossover; resistor level shifts.
     - Boosters at 40 and 50 uA, self-cascode level shifts.
     - opamp_kick at ss_cold, own row opamp_kick_settling (at most 200 uV)
     - Kick error 16.6 uV at 21 ns: met. Slew 116 V/us: still missed, not reachable in class A within 1.3 mA.
   * - D3
     - serious
     - Each residue carried about 1 mV from the other bank's last digit.
     - Cs bottom plates parked at VCM before they meet the op-amp output.
     - mdac_gain prints the previous-digit term of each bank
     - 0.168 and 0.162 mV at tt; 0.250 (ss_cold, bank A) and 0.232 mV (ff_hot) against 0.2 mV.
   * - D4
     - serious
     - The residue bench fitted +-0.20 V only, lined the previous digit up with the input sign, and used an ideal bias and a 30 fF load.
     - Converter's phase order with the op-amp reset, balanced stimulus, fit over +-0.25 V, bias_beta, subadc and the hold.
     - mdac_gain at every corner with 10 samples
     - Open. The bench now takes its digits from the comparator pair, so offsets no longer grow from cycle to cycle. Without mismatch the worse bank reads 1.9924 (tt) and 2.0039 (ff_hot). At ss_cold the residue script fails, and the fitted gain moves by 0.01 between stimuli (pending, design notes attempts 4 and 5).
   * - D5
     - serious
     - The residue script's tests pass with ``max`` in place of the worse bank.
     - Cases with the worse bank below 2, in both orders.
     - tests/test_residue_gain.py
     - Met. Both low-bank cases fail the ``max`` mutant.
   * - D6
     - serious
     - 1343.5 nA from AVDD with EN low at ff_hot.
     - Parks to VSS, bootsw charged from a gated port, ladder switched off, thick-oxide supply gates (sg13_hv_pmos, used only as power switches).
     - adc_off at ff_hot, DVDD as its own figure
     - Met. 75.5 nA (DVDD 1026.7 nA). Stacked sg13_lv gates reached 147.9 nA only at 24 ohm, which costs residue gain.
   * - D7
     - moderate
     - Comparator offset sigma 3.6 to 6.7 mV; decision time had no figure.
     - A static preamp in front of each StrongARM, whose pairs run balanced at the trip, a two-input StrongARM behind it with a NOR output latch, 8 pF taps behind 46 ohm of rsil.
     - comparator, own rows comparator_threshold_hi/lo (3 sigma) and comparator_decision
     - Met. Threshold error at 3 sigma within -7.4 to 4.7 mV at tt, ss_cold and ff_hot; decision 0.635 ns at ss_cold. The StrongARMs' gate charge at the strobe, drawn through the mux switches, had set the spread. The preamps also keep that charge off the op-amp's output, which had moved the residue path's thresholds out by about 20 mV (tt) to 68 mV or more (ss_cold) before them.
   * - D8
     - moderate
     - ifb_ratio spread 0.969 to 1.005 over samples; Gm Ro measured only at the centre of the swing.
     - Replica takes VBN from the main transconductor, degeneration 146.2 um; cascode gates for the state swing.
     - loop_full_scale with 10 samples; own row integrator_gm_ro at the swing ends
     - Met. Ratio 0.9953 to 1.0106 over 10 samples at every corner; Gm Ro at the ends 54.4, 48.3 and 56.2 (tt, ss_cold, ff_hot), at least 31.2 over 10 samples at those corners. The bench had left its CM probe on after each reset, which pulled the old figures down.
   * - D9
     - serious
     - The wake time was read against a line through the run's own word, so it could not fail; the power test's currents were constant.
     - Each run judged against a line from the other runs; first word after which every word stays within 2 LSB; EN just after a clock edge; stalled cosimulation fails.
     - tests/test_adc_measure.py, tests/test_adc_bench.py, adc at every corner
     - Tests built, with mutants of the line, the worst run, the window and the stall caught.
   * - D10
     - moderate
     - bias_start ramped in 200 ns with stand-in loads; swdrv_timing was not rerun after OPIN moved.
     - 100 us supply ramp with the cells' own loads; timing rerun.
     - bias_start and swdrv_timing at every corner
     - Met. Start-up 137.9, 169.1 and 118.4 ns (tt, ss_cold, ff_hot). Role margin 0.93, 1.22 and 0.75 ns, latch hold margin 0.31, 0.44 and 0.23 ns.
   * - D11
     - moderate
     - The datasheet did not place the 12 DC inputs; at +-0.50 V the model read 2 LSB from the transistors (ss_cold, whole-converter run outside CI).
     - Inputs stated: evenly over +-0.49 V; no agreement claimed beyond.
     - adc inputs
     - Documented.

Crossed corners
---------------

Each block's shortest bench was run once outside CI at the crossings of the
specification's ranges, with ``signoff sim signoff/crossed/kayshape_crossed.toml``
and no mismatch (``make crossings``). The crossings are ss at -40 C and 1.26 V,
ss at 85 C and 1.14 V, ff at 85 C and 1.14 V, ff at -40 C and 1.26 V, and the
passives at the corner opposite the transistors at ss_cold and ff_hot. phasegen
is left out, since its deck runs on DVDD alone. After the integrator was mended,
gmc_loop, ifb_ratio and bias_start were run again at every crossing
(``build/crossed4``), and mdac_gain ran with the new residue bench
(``build/sim_rg5``). The figures below are from those runs where a block
changed, and from ``build/crossed``, ``build/crossed2`` and ``build/crossed3``
otherwise.

- Mended: the integrator's Gm Ro at the swing ends was 2.43 at ss, 85 C, 1.14 V
  and 10.9 at ff, 85 C, 1.14 V, against 20, because the hot corners at low
  supply left the output branch too little headroom. With the output stack at
  lower current density and the CMFB share following the fold current it is
  36.6 to 74.3 over the six crossings (design notes, section Integrator at the
  hot, low-supply crossings). Its CM margin is 78.8 to 86.7 deg there.
- Below budget: the op-amp's A0 is 72.7 and 73.1 dB at the same two crossings
  against the architecture's 74 dB, and its loop crossover is 90.2 MHz at ss,
  85 C, 1.14 V, just over 90 MHz. Phase margins stay at 78 to 82 deg.
- The comparator's nominal threshold error reaches -8.0 mV (ff_hot with the
  passives at their worst), -6.9 mV (ss, 85 C, 1.14 V) and -6.3 mV (ff, -40 C,
  1.26 V), larger than the 1.7 mV at the locked corners. It stays inside the
  10 mV of its rows, but leaves little room for mismatch. The decision stays
  within 0.92 ns.
- The residue bench fails in its script at the ss crossings, as at ss_cold,
  because the residue path's thresholds move out by 68 mV or more there. Where
  it gives a figure the worse bank reads 1.9653 to 2.0078 (see D4).
- Met at every crossing: bias start-up (55 to 157 ns), the bootstrapped
  switch's on-resistance (84 to 145 ohm), the loop feedback ratio (0.9998 to
  1.0054) and the powered-down current (0.59 to 76.7 nA, the highest at ff_hot
  with the passives at their worst, against 250 nA). DVDD draws up to 1148 nA
  there.

