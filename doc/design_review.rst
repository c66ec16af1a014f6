Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a
second reading added three cases (C1 to C3). Each finding below names the
failing case, its severity, the fix taken into the plan or the design, and the
test or run that covers it, with its state at the last recorded run.

====== ========= =========================================== ============================================ ====================================== ===============================================
Case   Severity  Failing case                                Fix                                          Test or run                            State at the last run
====== ========= =========================================== ============================================ ====================================== ===============================================
R1     serious   One frame an input: a word carries the      Each DC input is held two frames and the     tests/test_stimulus.py (the adc          Exists. Ideal model over 60 offsets: one
                 change of integrator state, so 4 to 9 % of  second word is judged. The integrator stays  stimulus through the sequencer and the    frame misses in 2 sets (worst 2.36 LSB),
                 ideal 12-point sets miss 2 LSB. The first   shorted until the first residue is           ideal model), then adc at every corner   two frames worst 1.45 LSB.
                 word after wake used a stale H[k].          integrated.
R2     serious   A role bit changing with its phase's edge   swdrv latches each role bit while the        bench/swdrv_timing.sp with kit           REVIEW_R2
                 overlaps bank B's reset with the held r6.   opposite phase is high; the sequencer        flip-flops driving the roles, each
                                                             changes it half a period early.              corner
R3     moderate  A new decision reaches the DAC of the bank  The pair is strobed at the fall of the       adc at every corner                      Strobe from the early-phase fall is built;
                 that just amplified before the sampling     sampling bank's early phase.                                                          the delay is not measured by its own figure.
                 bank captured its residue.
R4     moderate  The SNDR table undercounted quantization,   Table corrected; the sndr bench averages 16  sndr bench and its known-answer tests    Not built yet (pending).
                 mismatch and noise.                         words as the host does.
R5     moderate  The feedback replica driven by Vref sits    The replica is driven by VREFP - VCM.        bench/ifb_ratio.sp at each corner        REVIEW_R5
                 outside the Gm's linear range.
R6     serious   150 MHz and 60 degrees leave 0.23 % of      200 MHz, 65 degrees at ss_cold, the window   mdac_gain at ss_cold with the DAC        REVIEW_R6
                 residue gain error in a 21 ns window.       written into the plan.                       switched 2 ns late; residue_gain rows
R7     serious   With EN low the comparators keep strobing   EN gates phasegen and every strobe; inputs   adc_off at ff_hot, CLK running,          REVIEW_R7
                 and draw 0.3 to 12 uA.                      and integrator outputs are parked.           stopped high and stopped low
R8     serious   On the plan's CPU figures CI takes about    Faults aimed at short runs; the CPU of one   adc CPU per frame in its log             REVIEW_R8
                 75 minutes and one adc run may time out.    adc frame measured before fixing its length.
R9     serious   A 30 mV threshold error lets r6 overload    Vref = 0.52 V, threshold error <= 10 mV,     adc inputs at +-0.49 V (exists); model   REVIEW_R9
                 the loop.                                   the model carries count saturation and clip. sweep with +-30 and +-10 mV (not yet)
R10    serious   A transmission gate at mid-rail barely      Bootstrapped switches on every node between  bench/switch_ron.sp at ss_cold          REVIEW_R10
                 conducts at ss_cold.                        0.45 and 0.75 V.
C1     serious   Residues reach 0.48 V, beyond the +-0.25 V  The residue range is +-0.5 V differential.   mdac_gain prints wide_dev_mv from        REVIEW_C1
                 over which the bank gain is measured, and   mdac_gain reads two points near +-0.45 V     points near +-0.45 V; the model's
                 one constant gain hides compression.        against the +-0.25 V fit.                    transfer curve waits for the sndr bench
C2     serious   The sequencer sampled each decision on the  swdrv holds each decision in a latch that     logic bench, flow with the decisions'    Built. The flow's SDC gives the decisions
                 edge that strobes the next one.             closes at the next strobe; the sequencer     minimum arrival; swdrv_timing prints     0.5 to 3 ns after their edges; hold slack
                                                             samples it half a period later on the other  the latch's hold margin                  REVIEW_C2
                                                             edge.
C3     serious   A folded cascode's margin is worst at its   H[1-k] is connected from the start of P6,    opamp_loop runs the P1 and P6 (= P7)     REVIEW_C3
                 lightest load, in P6.                       so every amplify phase has a sampling load.  loads and reports the lowest margin
====== ========= =========================================== ============================================ ====================================== ===============================================
