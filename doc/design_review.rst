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
     - Met. Smallest role margin 0.92, 1.21 and 0.74 ns (tt, ss_cold, ff_hot); bank B's reset gates stay below 10 mV in P6. After OPIN moved to the early phase only tt was run again (0.92 ns, latch hold margin 0.31 ns).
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
     - Met without mismatch: 0.981, 0.983 and 0.981. The mismatch run is not made yet.
   * - R6
     - serious
     - 150 MHz and 60 degrees leave 0.23 % of residue gain error in a 21 ns window.
     - 200 MHz and 65 degrees at ss_cold; the settling window is written into the plan.
     - mdac_gain at ss_cold with the DAC switched 2 ns late; residue_gain with 10 seeds at each corner
     - Open. Without mismatch 1.9932 (bank A) and 2.0014 (bank B) at tt; with 10 samples the worst bank reads 1.982 to 2.003 at tt (row 1.996 to 2.004). The bench's first bank-A sample follows the op-amp reset and the others do not, so the op-amp offset bends bank A's fit.
   * - R7
     - serious
     - With EN low the comparators keep strobing and draw 0.3 to 12 uA.
     - EN gates phasegen and every strobe; comparator inputs and integrator outputs are parked.
     - adc_off at ff_hot with CLK running, stopped high and stopped low
     - Runs. 1343.5 nA from AVDD at ff_hot in all three clock states, against 250 nA (pending).
   * - R8
     - serious
     - On the plan's CPU figures CI takes about 75 minutes and one adc run may time out.
     - Faults aimed at short runs; the CPU of one adc frame measured before the length is fixed.
     - The CPU line that the adc bench prints
     - Measured: 82 s of CPU a frame at tt and at ss_cold with the trapezoidal method. At ff_hot that method stopped with a time step too small, and so did Gear in one run. With a 1 Tohm node shunt both finish at every corner with the same codes; Gear costs 150 to 158 s a frame and the trapezoidal method 106 to 110 s with all three corners running at once, so the bench uses the latter. The 12 inputs run as three parallel runs of 12.75 frames, about 25 minutes each with the three corners together, and ``minutes`` is 60. On a clean clone the whole of ``.ci/run`` took 57 minutes with Gear and 25 minutes with the trapezoidal method (74 to 76 s a frame).
   * - R9
     - serious
     - A 30 mV threshold error lets r6 overload the loop.
     - Vref = 0.52 V, threshold error at most 10 mV, and the model carries count saturation and clip.
     - adc inputs at +-0.49 V; model sweep with thresholds at +-30 and +-10 mV
     - The inputs are in the adc bench. The model sweep is not made yet.
   * - R10
     - serious
     - A transmission gate at mid-rail barely conducts at ss_cold.
     - Bootstrapped switches on every node between 0.45 and 0.75 V that carries charge.
     - bench/switch_ron.sp at ss_cold
     - Met. Bootstrapped switch 88 to 126 ohm over 0.3 to 0.9 V. The hold mux to the Gm input is a transmission gate (21 kohm at mid-rail) because both its sides are held nodes; see the design notes.
   * - C1
     - serious
     - Residues reach 0.48 V, beyond the +-0.25 V over which the bank gain is measured, so one constant gain hides compression.
     - The residue range is +-0.5 V differential; mdac_gain reads two points near +-0.45 V against the +-0.25 V fit.
     - mdac_gain (wide_dev_mv); the model's transfer curve comes with the sndr bench
     - wide_dev_mv = 2.48 at tt. The curve in the model is not built yet.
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
     - Met. Lowest margin 84.9, 84.5 and 85.3 degrees (tt, ss_cold, ff_hot).
