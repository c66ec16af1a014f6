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
  opamp_loop read a feedback factor of 0.43 to 0.44 and a crossover of 109 to
  117 MHz at the three corners, with 77 to 81 deg of margin. With the larger
  input pairs of the final comparator pair as its load the crossover is 104 to
  111 MHz, with 78 to 82 deg.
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
  cascodes take weak diodes. A scratch operating-point run at ss_cold with
  +-0.24 V per output, on a variant whose fixed sink was 240u rather than the
  final 185u, left the PMOS cascode 49.5 mV above Vdsat, the least of any
  device. The final sizing has not had that check.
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

MDAC core layout
----------------

- **pSD errors at the far gate end.** With the gate contacted at one end only,
  the generator's guard ring sits about 0.2 um from the other end of the gate,
  and the kit's deck flagged pSD.i and pSD.j on every device under 2 um wide.
  Gates are now contacted at both ends. The unused strip gets a Metal1 patch,
  since alone it misses the 0.09 um2 area rule.
- **Metal2 spacing inside small devices.** The generator's own vias on the gate
  and on the diffusion columns left about 0.12 um of Metal2 between them on
  0.5 um devices. The script now draws each Via1 itself, on the gate strip and
  low on each column.
- **bootsw failed LVS on its wire loads.** Its schematic carries two estimated
  wire loads, which LVS refuses as ideal elements. ``make layout`` writes the
  LVS netlist of the drawn bootsw without them; the extraction carries the real
  wiring.
- **The ratio deck scattered by 0.07 %.** With 0.5 ns DAC and output edges, the
  integral of the charge current moved by up to 0.07 % between solver settings,
  on the schematic too. The steps are now 50 ns ramps of VREFP and of the
  outputs, and the schematic reads 2.0000 for both banks.
- **Ratios of 2.0015 and 2.0017 from the top dummies.** The top dummies of the
  active columns first had both plates on the summing node, so that the strap
  could cross them. Their bottom plates sat 0.6 um from the top Cs unit and
  added about 0.65 fF to Cs alone. They are now VSS dummies with their contact
  moved aside from the strap, and the ratios read 1.9997 and 1.9996 at tt.
- **Ratios 0.12 % apart at ff_hot.** About 0.7 nA leaks into the held op-amp
  inputs at ff_hot, and the integral counted it with opposite signs on the Cs
  and Cf steps. The deck now takes the charge of an equal quiet window off each
  step.
- **One row of switches 1 mm wide.** The first floorplan put all sixteen
  bottom-plate bootstrapped switches in one row: 0.25 mm2, up to 173 fF of
  wiring on a bottom plate and 129 to 152 fF on each op-amp output. Two rows
  around one channel with the output switches nearest the centre, the output
  reset switch beside them, and risers at the nearer end of each row bring the
  outputs to 77 fF each and the core to about 0.14 mm2.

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

- **Loop full scale spread 0.969 to 1.005 over mismatch.** ifb_ratio with 10
  samples at ss_cold had a sigma of about 1.2 %, almost all from transistor
  mismatch (resistor mismatch alone gave 0.1 %). A 2 % width step on single
  devices showed why. Each cell made its own tail bias from a 4u/2u PMOS copy
  of IB and a 5u/2u diode, and a 2 % error there moved the ratio by 0.4 to
  0.6 %, while a whole tail moved it by 0.35 %. The replica now takes VBN from
  the main transconductor, so that part is common to both. The spread is
  0.997 to 1.006 at every corner.
- **Loop full scale 1.7 % low at every corner.** The replica's inputs sit at
  VREFP and VCM, a common mode of 0.73 V against 0.6 V for the main pair, and
  the main pair's Gm falls by 1.7 % when its input is moved there. The
  replica's degeneration is 2.5 % shorter (146.2 um), which centres the ratio
  at 0.9993, 1.0004 and 0.9994 at tt, ss_cold and ff_hot.
- **Gm Ro of 2.7 at the edge of the state swing.** gmc_loop read Gm Ro at the
  centre only (49, 33 and 74). With its servo holding the state at -0.4 V and
  +0.4 V it reads 2.7 and 15.8 at tt, 3.4 and 14.5 at ss_cold and 8.3 at
  ff_hot, against 20. One output branch leaves saturation near one end of the
  swing. The bench's servo first had a gain of 0.02, which with a Gm Ro near 50
  left the state at half its target, so it now has 0.5. The PMOS cascodes on
  the high output were in triode (32 and 58 mV of Vds at ss_cold), and at
  ff_hot the NMOS cascodes on the low output too: the CMFB carried about 80 %
  of the sink current with a loop gain of 30, and the long cascode-gate diodes
  left 0.3 V on the fold sources and 0.27 V on the sinks. VCP is higher, VCN
  lower, and the replica sinks carry twice the current, so the CM sits at 0.55
  to 0.61 V. Gm Ro at the ends is now 33.7, 23.0 and 29.3 (tt, ss_cold, ff_hot).
- **Comparator hysteresis of 3.5 mV.** The NAND SR latch hung on ON and OP, and
  its gate load there depended on the stored state, so a lone StrongARM tripped
  at 133.4 mV going up and 126.5 mV going down. ON and OP now drive one
  inverter each, into a NOR latch set by one NMOS, and the lone cell trips at
  130.01 and 129.99 mV.
- **Threshold 4 to 18 mV off Vref/4 in subadc.** At the strobe each StrongARM
  draws more gate charge from its higher gate. The 50 ohm input sources absorb
  it at once, while the ladder taps behind the replica mux sagged by 7 mV with
  2 pF and held too firmly with 8 pF alone (+18 mV). Each tap now has 8 pF and
  reaches the replica mux through 46 ohm of rsil, which looks like the input
  source for the first nanosecond and, since rsil falls when cold, follows the
  slower decision at ss_cold. The nominal error is within 1.7 mV at every
  corner. This matches the bench's 50 ohm source, and the residue path driven
  by the op-amp has not been measured this way.
- **Decision of 1.107 ns at ss_cold.** The 1 um pairs slowed the integration,
  and the latch path through two inverters and a NAND latch took 0.33 ns after
  ON fell. The NOR latch shortens it, and the decision at 1 mV takes 0.920 ns
  at ss_cold.
- **Threshold spread inside subadc.** A lone StrongARM spreads about 3 mV over
  10 seeds, but inside subadc the same cell spreads 5.4 to 5.9 mV. With the
  bootstrapped mux switches' mismatch switched off the spread falls to 2.9 and
  3.2 mV, so the mux switches add about 4.7 mV rms. Note that ``mm_ok=0`` on
  a few instances reshuffles the random draws of every later device, so a split
  made that way compares statistics, not the same samples. A later split found
  the StrongARMs' own gate charge at the strobe behind most of the spread, and a
  static preamp in front of each StrongARM mends it (attempts 6 to 9 below).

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
  has about forty. The power-down notes below close it.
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
- **The adc bench timed out at ss_cold in CI.** signoff starts the benches in
  the order of the rows, so the 30 residue-gain samples went first and the adc
  runs began 24 minutes in. With 17 processes on 8 cores each adc run then
  needed more than the bench's 60 minutes, against about 35 CPU-minutes on an
  idle core. We compared tolerances on copies of the tt run of the first four
  inputs, cut at 1.35 us and run side by side (``build/speed_reltol``, the
  folders ``tt_short_v0`` to ``v3``). reltol = 2e-3 took 642 s against 834 s,
  looser abstol and vntol saved 3 % and Gear cost 35 % more. At 2e-3 the whole
  first run of 2.6 us took 1306, 1511 and 1584 CPU-seconds at tt, ss_cold and
  ff_hot. Its judged words matched the clean-clone run on 0107625 at ff_hot,
  and at tt and ss_cold one of the four differed by one count, where the
  loop's last count toggles between the two words of an input. The bench now
  runs at 2e-3 with a 75 minute time-out.
- **Time step too small at ff_hot at reltol 2e-3.** In the clean-clone run on
  be9539e the third run at ff_hot (inputs from -0.3118 V) stopped at 700 ns,
  50 ns into its first frame, with the time step at 1.25e-21 s and the
  trouble on the op-amp's bias line ``xadc.ib_opa``. The runs at tt and
  ss_cold and the other two at ff_hot finished. A run that stops that way now
  starts again at once at reltol 1e-3, the setting of every earlier
  clean-clone run, and the bench prints which runs it repeated. The first cut
  of the retry waited for a non-zero exit and never fired in the clean-clone
  run on 7d05ab8, because ngspice exits 0 after an aborted transient. The log
  decides now. A copy of the failed run at 1e-3 (``build/ffp2_reltol1e-3``)
  finished in 1890 CPU-seconds, and its judged words (-155, -23, 110, 243)
  match the clean-clone run on 0107625.
  tests/test_adc_bench.py holds the retry, a second failure that must fail
  and another failure that is not repeated.

Power-down
----------

The figures below are ``signoff sim signoff/kayshape.toml adc_off --corner
ff_hot`` unless another run is named.

- **A bootstrapped switch on a gated rail kept a live gate.** Our first trial
  fed the whole switch from the gated rail, which needs no new port. With the
  rail at VSS and A at 0.6 V, a scratch deck of the switch at ff_hot showed the
  gate at 0.37 V after 3 us. A leaked through the tracking device onto the
  capacitor's bottom plate, and MTOP, whose gate X fell with the rail, passed
  the capacitor's top onto the gate, so the bootstrap loop closed again on
  leakage. The switch now has a sixth port, CHARGE. Only the recharge of the
  capacitor and the pull-up of X come from CHARGE, which is gated. The gate
  discharge and the switch's own CK inverter stay on AVDD, so the gate is held
  at VSS. The switch_ron deck now powers one switch down the same way: at
  ff_hot its gate reads 0.0009 mV, its capacitor 6.9 mV and its AVDD current
  1.08 nA, mostly gate leakage of its discharge pair. At tt and ss_cold the
  capacitor still holds 178 and 358 mV after 2.6 us, below the threshold of
  its recharge device and falling, with 0.14 and 0.02 nA from AVDD.
- **VCM fed the MDAC's gated rail: 147.5 uA from VCM.** The CMFB's VCM switches
  have their PMOS wells on the op-amp's supply. With that rail clamped at VSS,
  their junctions sat 0.6 V forward. VCM now reaches the CMFB through a
  transmission gate in mdac that opens with EN low, whose PMOS well is on
  AVDD. VCM then supplied 25.9 nA.
- **sg13_lv leakage depends on length and finger width.** At ff_hot, with
  Vgs = 0 and 1.26 V across, one 1 um NMOS leaks 1.8 nA at L = 0.13 um and
  12.8 nA at L = 0.5 um. A PMOS in 5 um fingers leaks 3.2 nA/um at
  L = 0.13 um, 0.41 nA/um at 0.3 um, 0.26 nA/um at 0.5 um and 0.09 nA/um at
  2 um. An NMOS that is on, with its gate at 1.26 V, leaks about 1.7 nA per
  um2 of gate through the oxide. The parks, clamps and switch holds are
  therefore minimum devices.
- **No sg13_lv header beats 1800 ohm nA.** The product of a header's
  resistance at ss_cold and its leakage at ff_hot is 1770 to 1940 ohm nA for a
  single PMOS at L = 0.5 um, for stacked pairs at L = 0.25 to 0.4 um and for
  stacks of three. A stacked pair at L = 0.13 um gives 4200 ohm nA, and a
  sg13_hv_pmos at L = 0.45 um about 210 ohm nA. An lv header of resistance R
  therefore leaks about 1800 nA ohm / R.
- **sg13_lv headers met the limit only by costing residue gain.** With the
  MDAC's gate at 15 ohm and the comparator and loop gates at 100 ohm, all
  stacked pairs at L = 0.3 um, the converter drew 201.9 nA, 113 nA of it in the
  MDAC's gate. With 24, 150 and 113 ohm it drew 147.9 nA. The residue bench
  feeds the op-amp and CMFB through the supply gate. At tt without mismatch it
  read a bank A gain of 1.99316 with a 0.75 ohm gate, 1.99309 at 7.5 ohm and
  1.99292 at 24 ohm, so the drop costs about 0.0005 % of gain per ohm at the
  op-amp's 718 uA. An lv gate of 5 ohm, which costs no more gain than the
  thick-oxide gate below, drew 437.97 nA (``--at fingers_mdac=360``). The
  supply gates are therefore single sg13_hv_pmos headers, used only as power
  switches: 7.4 ohm for the MDAC and 74 ohm for the comparator pair and for the
  loop at ss_cold. The residue bench reads 1.99310 at tt, and the converter
  draws 75.5 nA with EN low.

With EN low at ff_hot the AVDD current splits as follows.

=============================================== ===========
Part                                            nA
=============================================== ===========
MDAC supply gate (op-amp, CMFB, MDAC switches)  26.6
comparator pair supply gate                     2.7
loop supply gate                                2.7
live AVDD: bias, switch gate hold, ENB, wells   43.6
total                                           75.5
=============================================== ===========

DVDD draws 1026.7 nA in the same run, all of it in phasegen and swdrv. The
references and the input supply 3.7 nA (VREFP), 40.7 nA (VREFN), 26.6 nA
(VCM) and 51.4 and 35.6 nA (INP, INN), mostly through the off sampling
switches into the parked comparator inputs.

- **The comparator deck stopped on a time step at the ladder's top switch.**
  With the switch drawn as 18 fingers of 6 um the comparator deck at tt stopped
  at 1.51 us with a time step too small at VREFP; without the switch, or with
  9 or 21 fingers, it ran. The switch is now 21 fingers of 5 um.
- **Bias start-up with the cells' own loads.** bias_start now ramps both
  supplies over 100 us and loads each bias line with copies of the devices on
  it behind real supply gates. The bias starts within the ramp at every corner
  and 118 to 169 ns after EN. A DC sweep of the start node's pull-up, release
  and kick devices alone, against a copy of the core's unit device, shows the
  kick released only once the core's unit device carries 5 % (ff_hot) to 24 %
  (ss_cold) of its running current, so a core held near zero by leakage is
  still kicked. bias_beta is unchanged.

With the supply gates in place the whole converter at tt
(``signoff sim signoff/kayshape.toml adc --corner tt``) reads 0.5456 LSB on the
DC codes, a wake of 0.8631 us and 1.1862 mW.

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

Attempts on the residue gain row
--------------------------------

The row residue_gain holds the worse bank's gain within 1.996 to 2.004 over
+-0.25 V, with 10 mismatch samples at each corner, on the extracted core. Each
attempt below is ``signoff sim signoff/kayshape.toml mdac_gain --corner C``.

1. First cut, schematic: 1.9932 (bank A) and 2.0014 (bank B) at tt without
   mismatch, and 1.980 to 2.005 over the samples. The op-amp's feedback factor
   was 0.245 and each residue carried about 1 mV from the other bank's last
   digit.
2. New op-amp and a residue bench in the converter's phase order, with
   bias_beta, subadc and the hold as loads: the op-amp's output common mode ran
   from 0.05 to 1.06 V, because its CMFB node carried 14 pF, and the first
   frame's residues were up to 145 mV off. The sink was split (see the MDAC
   notes).
3. Schematic without mismatch: worse bank 1.99819 at tt, 1.99885 at ss_cold
   and 1.99771 at ff_hot, all inside the row. With 10 samples, 2 samples at tt
   and 3 at ss_cold gave a figure (1.99760 to 2.00385). One tt sample stopped
   in ngspice with a time step too small. The rest failed in the residue
   script, because the bench drives fixed digits: an offset of 1 to 1.6 mV
   doubles in every cycle, and the late residues leave the fitted range. The
   ff_hot samples were not run. The bench must take its digits from the
   comparator pair through the switch drivers, as the converter does, before
   the row can be judged with samples.
4. Digits from the comparator pair. Driven through phasegen and swdrv, with
   the sequencer's role bits from kit flip-flops, one tt run did not finish in
   signoff's 30 minutes: the logic's fast edges hold the time step near 30 ps
   and swdrv adds about 1,500 transistors (40 ns took 166 s). The bench now
   keeps the 50 ohm sources in swdrv's phase order for every control that does
   not depend on a digit, and a small XSPICE latch takes each decision 1.5 ns
   into the next phase, as swdrv does, and steers the amplifying bank's DAC.
   At reltol 1e-3 a tt run takes 6.2 min against 14.4 min at 1e-4, and the
   two fits agree within 2e-4.

   - The first stimulus left some residues 20 mV inside a threshold, and two
     decisions on residues (-0.1487 and +0.1346 V against 0.129 V) came out 0.
     At the strobe the comparators' kickback pulls the op-amp's output by about
     33 mV and the tap by about 16 mV, so the residue path's thresholds lie
     about 20 mV further out than the input path's. The comparator bench feeds
     both paths from 50 ohm and does not see this.
   - With a stimulus whose residues keep 29 mV from the thresholds, the worse
     bank is 2.0034 (bank B, bank A 1.9986) at tt without mismatch. Of five tt
     samples, three gave bank A 1.9922 to 1.9947 and two failed in the script,
     because a bank B residue aimed at -0.355 V fell inside 0.35 V.
   - The fit leaves 0.24 to 0.34 mV rms at tt without mismatch and up to
     0.75 mV with it. In bank A most of it is the first cycle, whose input is
     sampled while the op-amp is reset: its gain is about 0.3 % lower and its
     offset is its own, and a fit with both terms leaves 47 uV. With mismatch
     the later cycles of bank A read 2.017 to 2.020 in the two samples whose
     outputs sat 4 to 10 mV off, and the previous-digit term grew to 1.1 to
     1.8 mV. A scratch run with every strobe 1 ns after the top plates open
     scattered as much, so the kickback is not what the next bank samples.
5. A stimulus with more room for the residue path (inputs 0.4, -0.15, 0.15,
   -0.4 and -0.51 V), run without mismatch at the three corners and the six
   crossings (``signoff sim signoff/crossed/kayshape_crossed.toml mdac_gain``,
   ``build/sim_rg5``). The worse bank reads 1.9924 at tt (bank B, bank A
   2.0019), 2.0039 at ff_hot, and 1.9653 to 2.0078 at the crossings that gave
   a figure. At ss_cold, at ss -40 C 1.26 V and at ss 85 C 1.14 V the
   comparators left residues of 0.197 V and -0.180 V at digit 0, so the
   residue path's thresholds sit at least 68 mV out there, and the script
   found too few residues inside +-0.25 V or none near +-0.2 V. The
   previous-digit term reaches 0.75 mV at tt and 3.5 mV at ss 85 C 1.14 V.
   With 10 mismatch samples a corner, in the clean-clone run of ``.ci/run``
   on 1f89d36, 9 of the 30 runs gave a figure (1.9924 to 2.0240) and 21
   failed in the residue script for the same reasons.
6. Static preamps in front of the comparator pair (see the comparator
   attempts), which keep the StrongARMs' gate charge off the op-amp's output.
   At tt without mismatch (``build/s11_rg_tt``) every residue near a threshold
   now gets the right digit, and the fit reads 2.0001 for bank A and 1.9950
   for bank B, with 0.51 and 0.77 mV rms left over. With 15 residues a bank
   that residual alone puts about 0.08 % (1 sigma) on the fitted gain, and a
   cubic term does not lower it, so the errors of about 1 mV are not a smooth
   function of the input. Their source is not found yet.

7. Digit-path delays and new inputs. The XSPICE gates, bridges
   and flip-flops of the digit latch kept their 1 ns defaults, and a d_dff
   adds its rise delay to its clock delay. Each DAC therefore closed about
   5.5 ns into its phase and opened 1.6 to 2.1 ns into the next one, and the
   park of a bank's Cs plates ran from 2.8 to 4 ns, after that bank's output
   switch had closed at 1.8 ns. For about a nanosecond in every other phase
   the park tied the op-amp's output to VCM through the sampling bank. Every
   delay is now 10 ps, and the 0/1 V windows lead their switch edges by the
   0.3 ns that the bridge's threshold takes on a 0.5 ns ramp. The controls
   saved from a copy of the deck (``build/exp_step``) show the DAC closing at
   2.0 ns and opening at 24.3 ns, and the park ending as the output switch
   closes.

   - On the stimulus of attempt 5 at tt without mismatch the fit left 0.19
     and 0.14 mV rms in place of 0.09 and 0.81 mV (banks A and B), and the
     gains moved from 2.0001 and 1.9950 to 2.0017 and 1.9982
     (``build/rg0_base`` before, ``build/rg1_delays`` after).
   - Bank A's first cycle, sampled from the pins with the op-amp reset, reads
     1.9986 with a gain and offset of its own, against 2.0010 for bank A's
     later cycles, which then fit to 0.024 mV rms. Its two residues inside
     +-0.25 V moved bank A's figure by 0.08 %. The record now marks the first
     cycle (column ``first``), and the script still fits it with bank A.
   - Half the samples had given no figure because bank B reached +-0.2 V only
     in its fourth-cycle residues, whose inputs lay 19 mV from a threshold.
     Inputs of +-0.4788 and +-0.4426 V, which put +-0.225 V into bank A's third
     cycle and bank B's second with every earlier decision more than 0.2 V
     from a threshold, were tried next with the first cycle left out of the
     fit. At tt without mismatch both banks read 2.0000 with 0.04 and 0.11 mV
     rms (``build/rg7_tt_nom``). With mismatch the op-amp's offset added -4 to
     -9 mV to every residue (one ff_hot and one tt sample in
     ``build/rg7_ff_hot`` and ``build/rg7_tt``), and a third-cycle residue
     moves by six times that, so bank A's later cycles missed +-0.2 V and
     neither sample gave a figure.
   - The inputs are now +-0.3702 V, whose first-cycle residues of +-0.225 V
     carry no offset from an earlier cycle, and +-0.4426 V, whose bank B
     residues of +-0.225 V move by twice the offset. In a Monte Carlo of the
     ideal residue chain with one offset for both banks, the coverage rules
     fail in 3 % of the draws at an offset sigma of 6 mV and 14 % at 9 mV,
     against 37 % and 48 % for the inputs of attempt 5. Bank A's figure now
     rests on its first cycle for both ends of the range. At tt without
     mismatch its later cycles read 2.0004 and its first cycle 1.9985 when
     each has its own gain and offset, and the four-term fit of both reads
     1.9971 (``build/rg7b_tt_nom``).
   - With these inputs the operating point at ss_cold failed in gmin and
     source stepping and then in the transient start. The deck now sets
     rshunt to 1 Tohm, as the residue deck of the sndr bench does, and the
     operating point converges in gmin stepping. At tt the gains move by
     5e-5 (``build/rg7b_tt_nom`` against ``build/rg7c_tt_nom``).
   - Cost. With the maximum step at 0.05 ns the gains agree with 0.1 ns
     within 5e-5. At 0.2 ns bank A moves by 2.3e-4 and at 0.5 ns by 1e-3,
     for 10 % and 30 % less CPU, because most time points sit on the switch
     and comparator edges. KLU saved nothing, and trapezoidal integration at
     0.2 ns agreed within 1e-4 at the same CPU time. A 100 ns reset or a
     start from the operating point with the bias on left frames that began
     before 500 ns off by up to 1 mV and 0.2 mV, so the 300 ns reset stays.
     Four recorded frames are the least that give each bank both ends of the
     range. They brought a run to 1075 ns, and ``signoff sim`` at tt without
     mismatch took 5.6 CPU minutes against 7.5 before (``rg7c_tt_nom``,
     ``rg0_base``).
   - At ss_cold the first frame after the 300 ns reset can be far from
     settled. In one sample its first residue came out 40 mV off and bank A's
     fit read 2.071 (``build/rg7c_ss_cold``, sample 2). The first frame is now
     a warm-up that is not recorded, which brings the run back to 1275 ns
     and 7.4 CPU minutes (``rg7d_tt_nom``). At tt bank B's fit then leaves
     0.04 mV rms in place of 0.15 mV, so the frame that began at 300 ns was
     not settled there either.
   - The op-amp's offset with mismatch is larger than the chain above
     assumed. An ff_hot sample added -19 mV to every residue, so bank B's
     second-cycle residues fell at +0.187 and -0.264 V and missed the range
     (``build/rg7c_ff_hot``, sample 2). Offsets of -4, -9 and -19 mV in three
     samples suggest a sigma near 10 mV, at which the Monte Carlo leaves
     16 % of the samples without a figure (26 % at 12 mV).

   ====================================== ========= ========= ========= =========
   Run (tt, no mismatch)                  gain A    gain B    rms A     rms B
   ====================================== ========= ========= ========= =========
   attempt 6 (``rg0_base``)               2.0001    1.9950    0.09 mV   0.81 mV
   delays set (``rg1_delays``)            2.0017    1.9982    0.19 mV   0.14 mV
   no first cycle (``rg7_tt_nom``)        2.0000    2.0000    0.04 mV   0.11 mV
   final inputs (``rg7c_tt_nom``)         1.9970    1.9989    0.23 mV   0.15 mV
   with warm-up frame (``rg7d_tt_nom``)   1.9969    2.0000    0.22 mV   0.04 mV
   ====================================== ========= ========= ========= =========

   Bank B's gain depends on which cycles the fit holds. Its sixth cycle
   settles with the hold capacitor H0 on the output, and without those
   residues it reads 2.0013 in ``rg7_tt_nom``. At ss_cold the fit leaves
   0.9 mV rms in both banks (one sample in ``build/rg7_ss_cold``), with
   errors of +1.3 mV near zero and -1 mV near +-0.22 V, so the figure there
   depends on where the residues fall.

Samples run with mismatch so far (the ``signoff sim`` folder and its sample
number):

======================================= ======= ======= ===============================
Deck and run                            gain A  gain B  note
======================================= ======= ======= ===============================
four frames, ``rg7c_ss_cold`` 1         1.9937  2.0059  rms 0.49 and 0.62 mV
four frames, ``rg7c_ss_cold`` 2         2.0710  2.0032  first frame unsettled
four frames, ``rg7c_ff_hot`` 2          none    none    offset -19 mV, bank B short
warm-up frame, ``rg7d_ss_cold`` 1       1.9946  2.0011  rms 0.64 and 0.46 mV
warm-up frame, ``rg7d_ss_cold`` 2       2.0035  2.0051  rms 0.96 and 1.25 mV
======================================= ======= ======= ===============================

The row stays pending. Bank B reaches +-0.2 V only in its second-cycle
residues, which move by twice the op-amp's offset, and the window from 0.2 to
0.25 V holds offsets of about +-12 mV. The next step is a second input of each
sign for bank B (about 0.4375 and 0.4475 V, for offsets of about +-20 mV), or
inputs set from the offset that the warm-up frame measures. Bank A's figure
holds its first cycle, as it did before, and its later cycles read 0.17 %
higher at tt. At ss_cold the four-term fit leaves about 1 mV rms, so the figure
there also depends on where the residues fall.

Attempts on the comparator threshold rows
-----------------------------------------

The rows comparator_threshold_hi and _lo hold the mean and 3 sigma of each
threshold's error within 10 mV over 10 mismatch samples. Each attempt is
``signoff sim signoff/kayshape.toml comparator --corner C``.

1. First cut (pairs 16u/0.5u, latch NMOS 2u/0.13u): at tt HI mean 6.6 mV,
   sigma 4.9, LO mean -1.05, sigma 7.2. Larger pairs (32u/0.5u) with an 8u
   latch and a 12u tail made it worse, HI mean 11.3 mV, because larger pairs
   kick more.
2. Pairs 32u/1u, latch NMOS 4u/0.26u, buffered SR latch: at tt HI 2.89 +-
   3 x 2.81 mV, LO -1.37 +- 3 x 2.42 mV, and the decision took 1.107 ns at
   ss_cold.
3. NOR latch, 8 pF taps behind 43 ohm of rppd, without mismatch: -0.86 and
   0.08 mV at tt, -4.63 and 3.62 mV at ss_cold, decision 0.939 ns.
4. The committed cell, with an 8u/0.26u latch NMOS and rsil: within 1.7 mV at
   every corner without mismatch, decision 0.920 ns at ss_cold; with samples
   -18.3 and 16.9 mV at tt, -17.9 and 16.3 mV at ss_cold (sigma 4.9 to 5.9 mV).
5. Each mux switch doubled (scratch, not kept): at tt HI mean -3.2, sigma
   2.95, LO mean 2.85, sigma 3.90, still over 10 mV at 3 sigma, and it doubles
   the load and charge injection on the MDAC side.

6. Mismatch split, an experiment and not a mend. We copied the run folder
   that ``signoff sim signoff/kayshape.toml comparator --corner tt`` writes,
   set ``mm_ok=0`` on every instance outside one group and ran the threshold
   search with ngspice at seeds 1 to 10. The committed cell reads HI -4.14 +-
   3 x 3.70 mV and LO 0.91 +- 3 x 3.97 mV in the signoff run, and sigma 3.30
   and 3.32 mV at seeds 11 to 20 of the same copy.

   =============================================== ========= =========
   Mismatch drawn on                               HI sigma  LO sigma
   =============================================== ========= =========
   everything (signoff run)                        3.70      3.97
   StrongARMs and resistors, no mux switch         2.51      2.66
   mux switches and resistors, no StrongARM        1.10      1.44
   StrongARM input pairs alone                     1.82      1.43
   StrongARM latch NMOS alone                      1.37      1.10
   StrongARM latch PMOS alone                      0.77      0.74
   StrongARM precharge devices alone               0.25      0.43
   rest of the StrongARM alone                     0.46      0.48
   input mux main switches alone                   0.33      0.74
   input mux bootstrap devices alone               0.60      0.64
   replica mux alone                               1.06      0.62
   =============================================== ========= =========

   No group dominates, and the StrongARMs and the mux add up to 2.7 and 3.0 mV
   rms against 3.3 to 4.0 mV for the whole. A transient of the decision case at
   ss_cold, 1 mV above the trip, shows the link. At
   the strobe the StrongARMs draw their gate charge through the mux, so CMP_P
   falls by 73 mV and CMP_N by 37 mV, and REF_P and REF_N fall alike. During the
   integration the difference at the gates is 86 to 100 mV against 127 mV
   applied. The threshold therefore rests on the input network (50 ohm and the
   mux switch) and the reference network (rsil and the replica switch) carrying
   a 40 to 70 mV kick alike, and any mismatch of either switch moves it. The
   kick also shrinks the gate difference, which scales every StrongARM offset
   at the input by about 1.5.
7. A two-inverter strobe buffer inside subadc, for a sharper tail edge (scratch
   copy as in attempt 6): sigma 3.55 and 3.80 mV at tt, and the decision at
   ss_cold rose from 0.919 to 1.067 ns. The kick is as large, only shorter. Not
   kept.
8. Larger StrongARM devices (scratch copies as in attempt 6).

   - Latch NMOS 16u/0.26u, 16u/0.5u, and 16u/0.5u with a 4u/0.26u latch PMOS:
     decision 0.959, 1.014 and 1.045 ns at ss_cold without mismatch.
   - Pairs 48u/0.66u, a 12u tail and a 16u/0.26u latch NMOS: decision 0.820 ns
     at ss_cold, at tt HI -1.02 +- 3 x 4.11 mV and LO -0.48 +- 3 x 3.12 mV.
   - Pairs 64u/0.8u, a 16u tail, latch 16u/0.5u and 3u/0.26u: decision 0.912
     ns, at tt HI 0.71 +- 3 x 4.76 mV and LO -2.10 +- 3 x 4.97 mV, and the
     op-amp loop crossover fell from 103.9 to 98.1 MHz at ff_hot.

   Larger pairs kick harder and lose what their area gains. None kept.
9. A static preamp in front of each StrongARM (kept). The new cell preamp has
   two NMOS pairs of 32u/1u, each with its own tail of about 12 uA. One
   compares the input with the tap of the same sign and the other the opposite
   tap with the other input, so both pairs run balanced at the trip. Its 30
   kohm rppd loads give a gain of about 4 and 2 ns into the latch, and an rhigh
   resistor into a diode sets the tails. Behind it sits strongarm_small, the
   StrongARM with one pair of 8u/0.5u. The mux nodes now carry only preamp
   gates, which draw no charge at the strobe. strongarm itself is unchanged,
   since the loop comparator uses it.

   ========= ========================= ========================= ==========
   Corner    HI mean, sigma, +- 3 s     LO mean, sigma, +- 3 s     Decision
   ========= ========================= ========================= ==========
   tt        -1.15, 1.73, -6.35..4.05   -0.66, 1.67, -5.65..4.34   0.437 ns
   ss_cold   -1.69, 1.90, -7.39..4.00   -0.11, 1.61, -4.93..4.71   0.635 ns
   ff_hot    -0.84, 1.67, -5.85..4.18   -1.19, 1.94, -7.02..4.65   0.393 ns
   ========= ========================= ========================= ==========

   The figures are mV from ``signoff sim signoff/kayshape.toml comparator
   --corner C -j 3`` with the rows' 10 samples, and the decision is the
   nominal run's. Without mismatch the error is -1.18 and 1.10 mV at tt and
   -1.60 and 1.60 mV at ss_cold, -0.98 and 0.74 mV at ff_hot.

   The preamp gates load the op-amp more than the StrongARMs in precharge did.
   ``signoff sim signoff/kayshape.toml opamp_loop --corner C``, with the bench's
   comparator load changed to the preamps, reads a crossover of 102.3, 110.2
   and 95.5 MHz at tt, ss_cold and ff_hot (106.0, 111.4 and 103.9 before),
   differential margins of 82.9, 83.2 and 81.8 deg and common-mode margins of
   80.3, 82.1 and 80.7 deg. opamp_kick at ss_cold reads 16.7 uV.
   ``signoff sim signoff/kayshape.toml mdac_gain --corner tt --samples 0``,
   which carries subadc, reads a worse bank of 2.00065 (1.99978 and 2.00065).

   The preamps cost current. The bench's AVDD current between strobes, for its
   two copies of subadc, is 125.9 uA at tt, 69.1 uA at ss_cold and 219.7 uA at
   ff_hot against 0.97 uA at tt before, so each pair of comparators now draws
   about 63 uA at tt, above
   the architecture's 50 uA line for the comparators and ladder. With the adc
   bench's 1.83 mW the converter should come to about 1.90 mW at tt, which the
   adc bench has not yet run.
10. The preamp of attempt 9 with a 150 um bias resistor in place of 110 um
    (scratch copies of the attempt 9 run folders, threshold search only, seeds 1
    to 10). The pair draws 47.9 uA at tt, inside the 50 uA line, and the
    decision at tt is 0.428 ns without mismatch. The lower gain leaves less
    margin: HI -1.30 +- 3 x 1.98 and LO -0.85 +- 3 x 1.87 mV at tt, HI -1.92 +-
    3 x 2.21 and LO -0.31 +- 3 x 1.96 mV at ss_cold, HI -1.06 +- 3 x 1.84 and
    LO -1.13 +- 3 x 2.07 mV at ff_hot. We keep 110 um for the margin at
    ss_cold. The 150 um resistor is the choice if the 50 uA line must hold.

Attempts on the wake stretch row
--------------------------------

The row wake_time_stretch holds the wake within 0.8 us. The first VALID comes
2 + WAIT + 8 clocks after EN, so the row needs WAIT of 6 or less and a first
word that is already good. Each attempt below is a copy of part 0 of the adc
bench (inputs -0.49, -0.2227, +0.0445 and +0.3118 V) on the extracted core,
with its own sequencer build, stopped four or five frames after the first
frame. Its words are judged against the line through the other parts' codes
in the clean-clone run on 0107625 at the same corner, as the bench judges
them. The runs are in ``build/wk``.

1. WAIT = 8, the clean-clone run on 0107625: 0.8996, 1.0998 and 0.8995 us at
   tt, ss_cold and ff_hot. At ss_cold part 1 is late. Its first word reads
   -201 at -0.4009 V against a line at -198.56, and its second word -200. The
   ss_cold converter lies 2 LSB off its end-point line at +-0.40 V, and one
   LSB of loop quantization in the first word takes it past 2 LSB. Parts 0
   and 2 are good from their first word.
2. WAIT = 6 at ss_cold, parts 0 and 1 (``ss_w6_p0``, ``ss_w6_p1``). Every word
   equals the WAIT = 8 run: part 0 reads -243, -242, -110, -111 and part 1
   -201, -200, -67, -66. Part 0 is good from 0.7998 us and part 1 from
   0.9998 us.
3. WAIT = 5 at ss_cold and ff_hot, part 0 (``ss_w5_p0``, ``ff_w5_p0``). ff_hot
   equals the WAIT = 8 run and is good from 0.7495 us. At ss_cold the first
   word reads -241 against a line at -243.50, and the later words change with
   the loop state. The first frame's residues differ from the WAIT = 6 run by
   1.4 mV after the second cycle and 7 mV after the fifth, and the sixth
   cycle's digit flips.
4. WAIT = 6 at tt and ff_hot, part 0 (``tt_w6_p0``, ``ff_w6_p0``). Both equal
   the WAIT = 8 runs and are good from 0.7996 and 0.7995 us.

A copy of attempt 3 at ss_cold that saves the op-amp's nodes
(``ss_w5_diag``) shows the late block. IB_OPA, VSP, VBF, VCN, VCP and both
boosters' nodes are within a few mV of their running levels 290 ns after EN,
and VCMI earlier still. The op-amp's output common mode is not. It falls from
0.70 V towards 0.589 V as the switched-capacitor CMFB refreshes its
capacitors, about halving every 20 ns, and stands 8 mV high 10 ns before the
first frame with WAIT = 5 against 1.6 mV with WAIT = 6. We take this as the
cause of the first residue's error: at 1.14 V the high output then runs
nearer its PMOS cascodes, where the op-amp loses gain. No run isolated the two
effects.

We set WAIT to 6. The bias start-up (169 ns at ss_cold) is not the limit, and
a shorter wait would need the CMFB's capacitors charged to their running level
during the wait, a change to cmfb_sc and its phases that every op-amp row
would have to be run again for. At 16 clocks the first VALID already meets
the row's count, so we left the CMFB alone. The row still reads 0.9998 us at
ss_cold, set by part 1's first word, which is the converter's error at
+-0.40 V and not the wake. The routed sequencer with WAIT = 6 reports setup
and hold slack of 18.807 and 0.070 ns and no violation (``build/flow``).

Measurement code
----------------

- **The wake time could not fail.** The adc bench judged each word against the
  end-point line of the twelve judged codes, and that line passes through the
  second word of the first run. A first run whose words 0 to 2 were all far
  off still gave the time of the first VALID, 0.863 us at every corner. Each
  run's words are now judged against a least-squares line through the other
  runs' judged codes, the wake is the first word after which every word stays
  within 2 LSB, and the worst run counts. EN rises 0.75 ns after a rising clock
  edge, which is the slowest case for the synchroniser.
- **The wake line was extrapolated.** With the inputs in contiguous shares,
  the first run held the four most negative inputs, and its line came from the
  other runs' codes at -0.13 to +0.49 V. Extrapolated to -0.31 V, the bow of
  a settled converter (1.36 LSB at tt with the static preamps,
  ``build/s11_adc_tt``) and one LSB of loop quantization put a first word
  2.04 LSB off, and the wake read 1.8996 us. The inputs are now interleaved
  among the runs, so each line spans the whole range, and the end points of
  the DC figures are the lowest and the highest input, whatever their order.
- **Steps counted as wake.** With the interleaved inputs each step is 0.27 V,
  and at ss_cold the first word after the step to +0.0445 V read 24 against a
  second word of 22 and a line at 22.0 (``build/s11_adc2``). The first word
  after a step carries the loop state left by the input before, and a residue
  r6 beyond +-Vref/2 saturates the count, so that word can be 2 LSB off in a
  settled converter, and the wake read 1.8999 us. The wake now judges both
  words of each run's first input and the second word of every later input.
- **The model's parameters were held to the design's own range.** The block
  runs refused an Ifb ratio outside 0.8 to 1.2 as a broken run, so a replica
  drawn with twice its degeneration (ratio 0.62) never reached the model and
  the sndr figure was missing instead of low. The bounds now catch only a run
  that went wrong, and that fault reads 59.3 dB at tt (``signoff sim ... sndr``
  on a patched copy).
- **Block runs stopped with a time step too small.** At reltol 1e-3 two of
  six tt mismatch samples of the sndr bench stopped at 5 ps on vcmi in the
  threshold staircase, and reltol 1e-4 ran both (about 46 s a run) but stopped
  the nominal tt run the same way. A deck that stops with a time step too small
  now runs once more at reltol 1e-4, and details.txt names it.
- **A stalled cosimulation ran on to the time limit.** After its two restarts a
  stalled run was left alone until signoff stopped the bench. It now stops
  every run at once and fails, and the bench prints the restart count as
  cosim_restarts.

Model parameters
----------------

The block runs behind the sndr bench (``scripts/block_params.py``) met the
failures below. The figures come from copies of its decks run with ngspice at
tt without mismatch unless a corner is named. They are scratch runs and are not
kept.

- **The first residues moved by 0.7 mV with the CMFB started from .ic.** The
  short residue deck first set the CMFB node with ``.ic`` to the CMFB's
  reference diode, 0.381 V, while the node settles near 0.365 V, and the
  CMFB's switched capacitors started empty. The output CM started far off and
  the first frame's residues were up to 0.7 mV off a run with the node settled.
  The deck now sets the CMFB node and the summing nodes at the operating point
  through 1 MH inductors from behavioural sources, which carry no current
  change worth counting in the run, and starts with PH closed, so that the
  CMFB's capacitors hold their steady charge. On the same inputs the fit's rms
  residual fell from 0.10 and 0.27 mV (banks A and B) to 0.04 and 0.18 mV.
- **The last cycle of a frame does not fit its bank.** It drives the hold
  capacitors from their old level and sat up to 0.6 mV off the fit, while the
  other cycles stay within 0.3 mV. It is no longer recorded.
- **Gear at reltol 2e-3 and the trapezoidal method moved the residues.** The
  first residue moved by 0.2 mV at reltol 2e-3, and bank B's first residue by
  0.2 mV with the trapezoidal method, against 0.07 mV between 1e-3 and 5e-4.
  The residue deck stays at Gear with reltol 1e-3 and KLU. At 1e-4 its
  operating point did not converge.
- **Operating points that did not converge.** With the summing nodes servoed
  at the full output difference, the residue deck's operating point failed at
  ss_cold in mismatch sample 1 (gmin and source stepping, then the transient
  start). A tenth of the output difference converged there and at every other
  corner and sample tried. The loop transient's operating point failed at
  ss_cold after its first residue moved from 0.2 to 0.1 V, because its
  integrator reset is a bootstrapped switch that starts closed and the hold
  capacitors floated. The reset switch and the hold capacitors are now servoed
  as well. At ff_hot in mismatch sample 1, the DC sweep that reads Gm Ro
  started at a state of -0.41 V and settled on a saturated state that its
  servo could not hold, so Gm Ro read 0.29. Both sweeps now start from the
  centre, and the run fails unless the servo holds the state within 1 mV.
- **Closed bootstrapped switches opened in the noise runs.** At ss_cold the
  input sample read 1.19 mV rms, fourteen times its kT/C. A closed
  bootstrapped switch has no DC level on its capacitor, so at the operating
  point its gate followed the 1 Tohm node shunts toward VSS, the switch opened
  and the bank's plates floated. At tt leakage had held the gates up. A servo
  now holds the top plate of each bootstrapped switch at 0.85 of the supply
  above its bottom plate, and the run fails unless the sampling bank's plates
  reach their sources within 10 mV.
- **Leakage noise on the summing nodes.** Integrated from 1 kHz, an amplify
  phase read 529 uV at ff_hot, 372 uV of it below 1 MHz with a 1/f^2 slope:
  the shot noise of the open switches' junction and gate leakage, integrating
  on Cf. In the converter a summing node starts afresh in every phase, so that
  current integrates for 25 ns at most. The amplify phases are now integrated
  from 1 MHz, where the .noise integral of a current on a capacitor equals its
  charge over one phase. The op-amp's flicker noise below 1 MHz is left out
  with it.
- **The residue fit traded the cubic term for the gain.** In the clean-clone
  run on 0107625, ss_cold samples 3 and 4 gave 50.19 and 60.68 dB. Each bank
  was fitted alone to eight residues from two frames of ten cycles. In
  sample 3 bank A took the digit +1 only above 0.40 V and -1 only below
  -0.39 V, so two or three residues told its DAC step, gain and cubic term
  apart, and the fit returned 0.129 V/V^3. With that term at zero the same
  parameters gave 61.1 dB, and at tt a cubic_a of +-0.03 V/V^3 alone costs
  the model 5 dB. We now fit both banks in one least-squares fit with one cubic
  term, since they share the op-amp and its output swing, from four frames of
  six cycles from +0.49, -0.48, +0.29 and -0.30 V. The fit fails when 1 mV
  rms of residual could move the cubic term by more than 0.03 V/V^3 or a gain
  by more than 0.02, and the former record of sample 3 is refused that way
  (0.032 V/V^3 per mV). A first cut also asked each bank to sample each
  nonzero digit over 0.1 V. That refused ff_hot sample 2, whose residues carry
  -19 mV of offset, so that bank B took -1 only from -0.46 to -0.37 V, although
  the joint fit there leaves 0.06 mV rms at 0.019 V/V^3 per mV. The
  conditioning check alone now decides.
- **The first frame after the operating point.** Copies of the residue deck
  with eight frames of ten cycles, on the netlists of ss_cold samples 3 and 4
  (``build/explore/ss3`` and ``ss4``), showed the first frame's residues up
  to 4.3 and 5.4 mV off a fit of the seven later frames, which left 0.67 and
  0.36 mV rms. The common cubic term
  read 0.018 and 0.017 V/V^3 with the first frame and 0.004 and 0.006 V/V^3
  without it. Three frames from 0.45 V (sample 4, ``build/explore/diag``)
  gave first residues of 385.8, 383.7 and 383.7 mV, while vcmi rose from
  0.267 V at the operating point to 0.312 V in the first amplify phase, fell
  to 0.246 V by the eighth and then stayed near 0.27 V. The deck now runs a
  lead-in frame of six cycles from 0.3 V and does not record it. A lead-in of
  three cycles gave the same first residue within 0.06 mV on sample 4
  (``build/explore/lead3``), but it was tried on that sample only.
- **Cost of the residue deck.** It runs 35 phases in place of 22. The block
  runs of one sndr run took 225 to 341 CPU-s in the runs of Model parameters
  (section SNDR over corners and seeds), while other runs loaded the machine,
  against 154 to 228 s for the former deck in the clean-clone run.

Still open.

- Residues still depend on the frame before. After a lead-in of three cycles,
  two frames from 0.49 V gave first residues of 463.2 and 465.8 mV at ss_cold
  in sample 4. The model carries no such memory, so the fit sees it as
  residual. Bank B of ss_cold sample 3 leaves 1.3 mV rms, the most of any run.
- At the 0.2 to 0.4 mV rms that the fit leaves at ss_cold, the conditioning
  above puts the cubic term within about +-0.008 V/V^3, which moves the model
  by about 1 dB.


Integrator at the hot, low-supply crossings
-------------------------------------------

The row integrator_gm_ro holds Gm Ro at the ends of the +-0.4 V state swing at
20 or more. It was met at the locked corners but read 2.43 at ss, 85 C, 1.14 V
(ss_hot_low) and 10.9 at ff, 85 C, 1.14 V (ff_hot_low). Each figure below comes
from ``signoff sim signoff/kayshape.toml gmc_loop --corner C --samples 0`` or,
for the crossings, from the same command on
``signoff/crossed/kayshape_crossed.toml``. The device margins and the trial
sizes came from copies of the gmc_loop deck that print Vds - Vdsat of every
device, run with ngspice at the same corners. They are scratch runs and are not
kept.

Cause. At ss_hot_low the output CM sat at 0.605 V, so the high output reached
0.805 V and left 0.335 V for a top (Vdsat 0.206 V) and a fold cascode (Vdsat
0.21 V). The PMOS fold cascode on the high output was in triode, 150 mV short
of Vdsat in gm_deg (MCG1 at -0.4 V) and 155 mV short in ifb_cell (MCR1 at
+0.4 V). On the low output the sinks and sink cascodes kept only -2 to 40 mV.
Every device in the output stack ran at 1.2 to 3 uA per square, too dense for
1.14 V at 85 C, where even weak inversion needs about 0.13 V.

Two faults in the bench hid the real figure.

- Every ``reset`` restores the netlist's AC sources, so the CM probe drove the
  CMFB wire with 1 V during both end measurements. At ss_hot_low the old cells
  read 2.43 and 14.2 with the probe on and 8.65 and 7.90 with it off. The bench
  now silences the probe after each reset.
- The servo had a gain of 1, so the state stopped at Gm Ro / (1 + Gm Ro) of
  0.4 V, 0.379 V at ss_hot_low. With a gain of 1000 it is within 0.1 mV of
  +-0.4 V at every corner.

The corrected bench reads the old cells at 34.05 (tt), 25.74 (ss_cold), 29.45
(ff_hot), 7.23 (ss_hot_low) and 12.74 (ff_hot_low). It also prints the least
Vds - Vdsat of the output stack at each end, with the device that has it, and
the loop cells' supply current.

Failed attempts, all on the crossings and the locked corners without mismatch:

1. Tops and their quarter replicas on a local diode at a quarter of the
   density, fed from VBN, with wide cascodes and sinks: the widened replica
   sinks (6 um fingers against an 8 um diode) carried 16 % less than their
   drawn ratio, the CM rose to 0.62 to 0.69 V and Gm Ro fell to 7 to 15 at
   every corner. The new gate node also carried about 6 pF from 2.5 uA, which
   by hand would settle in about 1 us after EN. We kept the tops on IB.
2. The whole IB line at a quarter of the density (twice the width at
   L = 1 um, so the same gate area), weak-inversion cascodes, wider sinks and
   retuned cascode-gate diodes: 24.3 at ss_hot_low at best, with the CM at
   0.51 V at ff_hot and 0.62 V at ss_cold. The fold current (tops from IB less
   tails from VBN) and the CMFB's share (its sense tails from VBN) move in
   opposite directions over process, and the CMFB moves the CM by about 40 mV
   per uA of imbalance on each side. A replica setting that centred ss_hot_low
   left ff_hot at 18.4.
3. The CMFB's sense tails fed from a quarter copy of the fold inside gmc_cmfb
   (a top copy less a tail copy): the CM spread fell from 0.11 V to 0.08 V and
   Gm Ro was 33 to 35 at the crossings, but with the CM at 0.51 V the sink
   cascodes at ff_hot_low sat 12 to 25 mV below Vdsat. The tail copy had its
   drain on the diode, not below a source follower as the real tails have, so
   it carried 2.56 uA at both ss_hot_low and ff_hot_low while the quarter tail
   in gm_deg went from 2.74 to 2.99 uA.

What we committed.

- Every IB mirror runs at 0.31 uA per square (L = 1 um, twice the width), the
  fold cascodes are 32u/0.5u and the sink cascodes 24u/1u, so the stack's
  Vdsat is 0.13 to 0.15 V at 85 C. The sinks and their replicas run at 0.6 to
  0.8 uA per square.
- The fold copy in gmc_cmfb now has a quarter input device with VCM on its
  gate, as the ZDG replica in gm_deg has. The CM stays within 0.534 to 0.565 V
  at all five corners, at the centre and at both ends of the swing.
- The cascode-gate diodes are 0.45u/0.5u. At that length the top's and the
  sink's share of the headroom hardly move with temperature. The output stack
  keeps 52 mV or more over Vdsat at ss_cold, where it had -39 mV. At 85 C and
  1.14 V the tops keep about 60 mV, the sinks 11 to 32 mV and the fold
  cascodes -3 to 10 mV.
- The CMFB diode, its sinks, the sense pairs and tails, and the replica
  mirrors have twice the length and width. With 10 mismatch samples the
  worst Gm Ro at ff_hot was 11.1 before this step and is 31.2 after it.

Note that in this kit a transistor's current per um depends strongly on its
finger width. At tt, with 0.3 V on gate and drain and L = 2 um, a single 8 um
finger carries 7.97 uA and two 4 um fingers 6.38 uA, so the mirror ratios were
set by simulation over the corners, not by drawn width. The CMFB diode's
single finger makes each sink mirror it at about 0.7.

Figures after the mend:

============================  =======  =======  =======  ==========  ==========
Figure                        tt       ss_cold  ff_hot   ss_hot_low  ff_hot_low
============================  =======  =======  =======  ==========  ==========
gm_ro_ends                    54.39    48.31    56.21    36.55       48.78
gm_ro_ends, least of 10       48.7     43.3     31.2     26.0        32.6
out_cm_v                      0.563    0.558    0.542    0.559       0.545
stack margin, mV              29.7     52.2     12.0     -2.6        10.5
cm_pm_deg                     83.3     86.9     78.6     83.9        78.8
loop_supply_ua (IB included)  136.5    135.8    137.1    137.2       136.7
ifb_ratio                     1.0019   1.0020   1.0030   0.9998      1.0018
============================  =======  =======  =======  ==========  ==========

The old cells drew 127.5 uA at tt. ifb_ratio with 10 samples
(``signoff sim ... ifb_ratio --corner C``) spreads 0.9965 to 1.0077 at tt,
0.9953 to 1.0106 at ss_cold and 0.9983 to 1.0070 at ff_hot, and 0.9947 to
1.0059 at the two crossings. bias_start reads 138.1, 169.2 and 118.9 ns and
an off current of 4.92 nA at ff_hot, with the loop line's load in the bench
now 344 um at L = 1 um.

Still open.

- The gmc_loop and ifb_ratio benches feed IB from an ideal 10 uA, while
  bias_start shows bias_beta delivering 6.1 uA at ss_cold, 15.3 uA at ff_hot
  and 14.3 uA at ff_hot_low. A copy of the gmc_loop deck with those currents
  reads 76.1, 40.1 and 25.5 (the old cells 74.2, 9.6 and 5.1), and the loop
  then draws 209 uA at ff_hot.
- The bench runs the loop from AVDD, not through its supply gate. A copy at
  1.125 V, about the gate's drop, reads 33.6 at ss_hot_low.
- With mismatch the CM spreads from 0.46 to 0.60 V, and the least stack margin
  at the crossings reaches -52 mV in one sample. The single-stage CMFB's gain is
  its share of the sink current over its sense range, by hand about 27 uS per
  side, and only a second gain stage would narrow this.
- At ss_cold the CMFB's sense tails keep 72 mV of Vds on the low output end,
  34 mV below Vdsat, and its cascodes MY2 and MBK3 stay in triode as before.
  The CM at the swing ends is 7 mV above the centre there.
- The whole converter (adc) and adc_off, which needs the drawn layout, were
  not run with these cells.
