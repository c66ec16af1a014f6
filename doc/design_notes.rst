Design notes
============

Each entry is a failure met while building kayshape, with its cause and the fix.

Sequencer in d_cosim
--------------------

- **The cosimulation stalled at its first time step.** ngspice's d_cosim under
  Icarus never returned once the output vector had 36 bits (role, word and
  valid). A 32-bit vector ran, a 33-bit one did not. We split the outputs into
  two ports, ``role[25:0]`` and ``{valid, word}``, in ``bench/seq_cosim.sv``.
- **The sequencer ran twice as fast as the clock.** d_cosim hands every input
  change to Icarus as two steps, first to x and then to the new level, and
  Icarus takes 0 to x and x to 1 each as a rising edge. Every flip-flop was
  clocked twice per edge. The wrapper now keeps the last known level of each
  input bit and feeds the sequencer from that.

MDAC
----

- **Op-amp gain of 39 dB against 74 dB.** At 1.14 V with +-0.25 V per output
  the fold sinks and cascodes of a plain folded cascode sit near 0.2 V of Vds,
  where sg13_lv devices reach a gm/gds of only about 17, so the output
  resistance was near 50 kohm and the residue gain read 1.967. Longer channels
  barely helped. We added regulated cascodes with four single-ended
  folded-cascode boosters; A0 is now at least 80 dB over the swing at every
  corner, for 718 uA at tt.
- **Residue error of 8.5 mV after a nonzero digit.** The DAC switches opened on
  the same edge as the top-plate switches to the op-amp inputs. The unequal
  charge of the NMOS and PMOS DAC switches was left on the op-amp input node
  (about 250 fF) and the other bank picked it up in the next phase, so the gain
  read 2.035. With the DAC controls opening 1 ns later the gain reads 1.9934
  for both banks. swdrv now holds each bank's DAC enable 0.2 to 0.45 ns past
  its main phase (a kit delay cell and an OR), inside the non-overlap gap, and
  the residue bench opens its DAC controls 0.3 ns late to match.
- **Residues 3.5 % too large in every cycle after the first.** In the whole
  converter each bank that amplified a residue sampled from the op-amp output
  gave 2 vin plus about 3.3 % of vin (16.7 mV at 0.46 V), while the first
  cycle, which follows the op-amp reset, was within 0.6 mV. The sampling
  bank's top plates opened on the early phase, but the amplifying bank's OPIN
  opened on the main phase, after the main-phase edges had already kicked the
  output (the CMFB capacitors and the other bank's bottom-plate switches). The
  op-amp inputs were still in the loop and moved by about 14 mV, and the wide
  input pair kept that differential charge through the gap and handed it to
  the next bank. The residue bench did not show it, because its controls come
  from clean sources. swdrv now opens OPIN on the early phase, with the top
  plates. The per-cycle errors in the whole converter fell to about 1 mV or less,
  read from two tt runs of two inputs each with the MDAC output saved.
- **The residue bench lost samples to mismatch.** Its bank B residues sat at
  +-0.24 V, and an offset pushed them out of the fit's +-0.26 V, so the post
  script failed. The script sorts samples by their ideal residue rather than
  the measured one.
- **The residue bench planned residues for a 0.52 V reference.** The threshold
  ladder of the real comparator pair draws about 50 uA through the 50 ohm
  reference sources, and the reference reads 0.515 V, so a planned residue of
  0.24 V grew past the fit's range three cycles later. The levels are now
  planned for 0.515 V.
- **The first two residues were wrong at ff_hot.** The CMFB was still 40 mV
  off its level 150 ns into the residue bench. The banks now toggle with the
  op-amp in reset for 400 ns before the first measured sample, since the bias
  of bias_beta itself takes about 180 ns to start.
- **The residue bench has no DC operating point.** The bank and CMFB capacitors
  leave nodes with no DC path, so the operating point silently became a
  transient one. The bench starts the CMFB node and VCMI with ``.ic`` and
  holds the banks in reset before the first sample.
- **Feedback factor of 0.245 and a loop crossover of 66 MHz.** The first
  op-amp's 160u/0.3u input pair put about 0.8 pF on each summing node, so the
  loop gain was 12 dB below A0 and the loop crossed over at 65.7 MHz at
  ss_cold. Its wide cascodes added their drain and Miller capacitance to the
  output. The pair is now 40u/0.13u and the cascodes 200u and 40u at 0.13 um.
  opamp_loop reads a feedback factor of 0.43 to 0.44 and a crossover of 109 to
  117 MHz at the three corners, with 77 to 81 deg of margin.
- **Boosters below the loop crossover.** At 10 uA the boosters reached 25 to
  50 MHz and left a slow doublet. The NMOS-cascode boosters now run at 50 uA
  and the PMOS-cascode ones at 40 uA, with 2 um loads for gain. The ratio of
  each booster's output to its sensed node, read in the open-loop run, gives
  about 370 MHz for the NMOS side at tt. The PMOS side cannot be read that way,
  because the cascode's gate-drain capacitance carries the output into GP above
  100 MHz, and stays without a figure.
- **Level shifts from resistors.** The references of X and Y and the booster
  cascode biases came from 10 uA in poly resistors, which do not follow Vdsat.
  X and Y now follow self-cascode NMOS and PMOS pairs, and the booster
  cascodes take weak diodes. At ss_cold with +-0.24 V per output every device
  of the op-amp keeps at least Vdsat + 50 mV.
- **The output common mode ran to the rails.** With a 464u/1u sink on the
  CMFB node, the node carried 14 pF against 0.1 pF of sense capacitance. The
  common-mode loop fell to 10 MHz, and once the output had left its range the
  switched-capacitor CMFB could only move the node through the gate
  capacitance, so the residue bench saw the output common mode between 0.05
  and 1.06 V. Half of the sink is now a fixed mirror and half a 38.4u/0.3u
  device on the CMFB node, the reference diode in cmfb_sc matches it, and CS
  equals CC. The common-mode loop crosses at 114 to 154 MHz.
- **The top sources took 2 us to turn on.** Their gate, at low current density
  and long channels, was about 50 pF on a 10 uA diode, and the bias came up with
  the PMOS cascodes off. The sources are now 700u/0.7u on a 40 uA diode, and the
  operating point of the loop bench also needs a start near the reset levels.
- **Slew of 75 to 90 V/us against 250 V/us.** Each output can take about
  +-180 uA. The DAC step of opamp_kick at ss_cold reads a fastest slope of
  116 V/us, and the budget is not met within the op-amp's 1.3 mA. Settling
  still ends inside the phase in the residue bench.
- **Residue error of about 1 mV after a nonzero digit of the other bank.** A
  bank that had amplified met the op-amp output with its Cs bottom plates still
  at the DAC level, and the op-amp had to recover from about 0.1 pC in the
  other bank's amplify phase. swdrv now parks those plates at VCM for about 1 ns
  before their output switch closes. The residue bench fits the term per bank.

Comparators and loop
--------------------

- **Wide single fingers.** A PMOS of w=24u with ng=1 gave the same current as
  16u. Wide devices are drawn with fingers of 8 um or less.
- **Integrator common mode drifted by 0.35 V over corners.** A diode-loaded
  CMFB against fixed sinks did not track the top mirrors. Copies of the fold
  branch now set most of the sink current; the CM is 0.62 to 0.73 V.
- **Gm Ro of 18 to 55 against 100.** With 10 uA in the output branch the top
  PMOS and the NMOS sinks sit at 0.2 to 0.3 V of Vds. Halving the bias raised
  Gm Ro above 100 but broke linearity at ff_hot. Still open.
- **Comparator thresholds of +184 and -175 mV against +-130 mV.** The tail
  step kicks about 30 fC onto each gate. The mux opens during regeneration, so
  the inputs float on about 0.12 pF while the reference taps sit on 2 pF, and
  only the input pair loses its common mode.
- **Two transconductors on one bias pin halve each other.** Every gm_deg holds
  the PMOS diode on its IB pin, so a bench that tied two to one current read a
  Gm Ro of 114 to 151 that was not real. The loop has one gm_deg per IB net.
- **Feedback steering.** Steering the replica's output current would have put
  the top and tail mismatch straight into Ifb / (Gm Vref), about 7 % sigma. The
  replica's inputs are swapped instead, which leaves that mismatch as a
  constant offset.

Clocking, switch drivers and bias
---------------------------------

- **Operating point failed at ss_cold.** Closed latches have no unique DC
  state. The swdrv and phasegen decks ramp DVDD from zero over 5 ns.
- **Strobe of 2.97 ns at ff_hot.** The delay line of ten kit delay cells was
  one short; eleven give 3.29 ns.
- **Bias leaked 274 nA at ff_hot.** sg13_lv NMOS at ff_hot leak about
  10 nA/um at L >= 0.5 um but only 1.8 nA/um at minimum length, so the longer
  devices leaked more. A minimum-length series switch on each output, on the
  core and on the follower brought it to 8.3 nA.
- **Start-up stayed half on at ss_cold** and the bias took 1.9 us to settle.
  The release device was too weak; it is now 4u/0.5u with a 0.3u/20u pull-up.
- **The timing deck ran past 30 minutes at ss_cold.** Identical role bits now
  share one flip-flop and the run is 490 ns long.

Whole converter
---------------

- **Every word was 4 C + 2.** In the first whole-converter run the loop count
  was stuck, because the hold capacitors lost about 20 % of their voltage at
  every half phase. The Gm input mux used bootstrapped switches with the hold
  capacitor on their driven side; a bootstrapped switch connects its 150 fF
  capacitor's bottom plate to that side at every turn-on, and a held node has
  nothing to restore it. The hold voltages fell to 0.1 to 0.2 V, below the
  input range of the transconductor, and the integrator stood still. The mux
  is now four transmission gates: both of its sides are held nodes, it carries
  no current, and 21 kohm at ss_cold charges the 40 fF of the Gm input in about
  a nanosecond.
- **The loop had no bias in the whole converter.** With the hold fixed, the
  transconductor still stood still: IB_DSM sat at 0 V. Its diode and the
  cascode-bias branches of gm_deg, gmc_cmfb and ifb_cell each ran through a
  PMOS cascode whose gate VCP is made from that same branch's current. From
  power-down VCP starts at AVDD, every cascode is off, and nothing starts it.
  The block benches fed IB from an ideal current source, which forced the
  node down and hid the dead state. Those cascodes now have their gates on
  VSS; the integrator's CM comes up at 0.66 V behind bias_beta.
- **175 uA from AVDD with EN low.** The powered-down run started from a failed
  operating point, which left the StrongARMs' SR latches metastable and drawing
  crowbar current. The latches hold a decision through power-down, so the
  bench now sets one. The current is then 1343.5 nA at ff_hot: 620 nA in the
  loop, 520 nA in the MDAC and 220 nA in the comparator pair. An off
  bootstrapped switch alone leaks about 11 nA at ff_hot, and the converter
  has about forty. Still open.
- **Time step too small at ff_hot.** One of the three conversion runs at
  ff_hot stopped 0.2 ns after a role edge, first with the trapezoidal method
  and later with Gear. A 1 Tohm shunt from every node to ground
  (``rshunt``) lets the same run finish; a held node loses under 2 uV in a
  frame to it. With the shunt the trapezoidal method finishes at every corner
  with the same codes as Gear, at about 70 % of Gear's CPU, so the bench uses
  it again and the CI run stays well inside its hour.
- **A conversion run took 20 minutes a microsecond.** With reltol = 1e-4 and a
  50 ps step limit, 1450 PSP devices cost 8.7 ms a Newton iteration, mostly in
  device evaluation. The default tolerances, the KLU solver and a 1 ns step
  limit cut it to about 4 minutes a microsecond while idle. The 12 inputs run
  as three parallel runs of four, each from its own wake.

Attempts on the DC code rows
----------------------------

The rows convert_tt and dc_codes hold the 12 judged codes within 2 LSB of the
end-point line. Each attempt below is one whole-converter run with
``signoff sim signoff/kayshape.toml adc --corner C``, at tt unless other corners
are named.

1. 3.27 LSB. Every word was 4 C + 2: the hold capacitors lost their charge to
   the bootstrapped Gm input mux and the loop never counted.
2. 2.91 LSB. Transmission gates in the hold mux, the DAC release delay and the
   new comparator pair; the loop still stood still because its bias never
   started behind bias_beta.
3. 2.27 LSB with the trapezoidal method, 2.36 LSB with Gear (2.73 LSB at
   ss_cold, 4.18 LSB at ff_hot). The loop counts, and the words of
   consecutive frames differ by at most one LSB. The end points sit about
   2.4 % above the ideal slope and the codes near +-0.22 V bow 2.3 LSB inside
   the line. The real-number model with the measured bank gains and DAC steps,
   thresholds, Gm T / C, leak and feedback ratio gives at most 1.64 LSB over
   40 input offsets, so about 1 LSB comes from an effect the model does not
   carry yet.
4. 0.55 LSB at tt, 1.36 LSB at ss_cold and 0.64 LSB at ff_hot: met. The
   residues of each cycle, saved from two tt runs of two inputs each, showed every
   cycle after the first about 3.3 % of its input too large, which was the
   op-amp input charge carried from one bank to the next (see the MDAC
   notes). With OPIN opened on the early phase the per-cycle errors are about 1 mV
   or less, and the end points sit where Vref at the pins puts them.
