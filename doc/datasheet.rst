kayshape datasheet
==================

kayshape is a noise-shaping cyclic ADC for the optical-power monitor of an
optical-link transceiver, built on IHP SG13G2 sg13_lv devices at 1.2 V. It
converts a 1.0 Vpp differential input into a 9-bit word every 200 ns (5 MS/s
from a 20 MHz clock). The host averages 16 words, which gives 312.5 kS/s over a
156 kHz band, and the specification's main figure is 62 dB SNDR on that
average.

One fully differential MDAC with two capacitor banks runs six 1.5-bit cycles on
each sample. The last residue is held on a capacitor and measured during the
next frame by a continuous-time first-order Gm-C loop (MASH 0-1), so the loop's
error is first-order shaped and the 16-word average resolves far below one LSB.
The converter is duty-cycled. Its first good word comes 0.9 us after enable at
tt and ff_hot and 1.1 us at ss_cold, and it draws under 100 nA from AVDD while off.

The IP is two cells. kayshape_ana holds every analog block and the switch
drivers, and kayshape_seq is the SystemVerilog sequencer that sets the switch
roles, collects the digits and forms the word.

.. code-block:: text

    INP,INN --+--> mdac_core (op-amp, CMFB, banks A and B) --+--> hold H0/H1 --> Gm-C integrator --> loop comparator --> DS_BIT
              |          ^ DAC: VREFP, VCM, VREFN            |         ^ switched-current 1-LSB feedback <-----'
              +--> comparator pair (+-Vref/4) <--- residue --'
                         | CMP_HI, CMP_LO                       bias_beta (EN) -> every bias current, VCMI
    CLK -> phasegen -> swdrv -> every switch       kayshape_seq (SystemVerilog): roles, digits, WORD[8:0], VALID

Pins
----

kayshape_ana
~~~~~~~~~~~~

=================== ========= ==================================================
Pin                 Direction Function
=================== ========= ==================================================
AVDD                supply    analog supply, live while off (bias, switch gate
                              hold, reference switch wells)
DVDD                supply    phasegen and swdrv, equal to AVDD
VSS                 supply    one ground
INP, INN            in        differential input, 1.0 Vpp, CM 0.6 V
VREFP, VREFN        in        DAC levels and comparator ladder, 0.86 and 0.34 V
VCM                 in        common mode and DAC mid level, 0.6 V
CLK                 in        20 MHz, 50 % duty, DVDD levels
EN                  in        enable, asynchronous, high to convert
ROLE0 to ROLE25     in        role bits from kayshape_seq (DVDD levels)
CMP_HI0, CMP_LO0    out       pair's held decisions d1, d3, d5
CMP_HI1, CMP_LO1    out       pair's held decisions d2, d4, d6
DS_BIT              out       loop comparator's held decision
=================== ========= ==================================================

kayshape_seq
~~~~~~~~~~~~

=================== ========= ==================================================
Port                Direction Function
=================== ========= ==================================================
clk                 in        CLK
en                  in        EN, synchronised inside by two flip-flops
cmp_hi[1:0]         in        CMP_HI1, CMP_HI0
cmp_lo[1:0]         in        CMP_LO1, CMP_LO0
ds_bit              in        DS_BIT
role[25:0]          out       ROLE25 to ROLE0. Bit 2i is role i for the next
                              high half, bit 2i+1 for the next low half
word[8:0]           out       output word, two's complement
valid               out       one clock high when a new word is out
WAIT                parameter clocks with the op-amp in reset after wake, 6
=================== ========= ==================================================

The roles and the gate controls that swdrv decodes from them are listed in
Block interfaces, sections Role bits and Switch controls.

Operating conditions
--------------------

=========================== ======= ======= ======= ====== =======================
Parameter                   Min     Typ     Max     Unit   Note
=========================== ======= ======= ======= ====== =======================
AVDD, DVDD                  1.14    1.2     1.26    V      DVDD equal to AVDD
Temperature                 -40             85      C
VREFP                               0.86            V
VREFN                               0.34            V
VCM                                 0.60            V
Vref = VREFP - VREFN                0.52            V      LSB = Vref / 256
Input, differential         -0.5            0.5     V      1.0 Vpp, CM 0.6 V
CLK                                 20              MHz    50 % duty
=========================== ======= ======= ======= ====== =======================

Every transistor figure below was taken with 50 ohm sources and 0.5 ns edges on
the input, references, clock and EN. The threshold ladder of the comparator pair
draws about 50 uA from VREFP to VREFN, so Vref at the pins reads about
0.515 V behind those sources (design notes, section MDAC).

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, passives at their
worst) and ff_hot (ff, 1.26 V, 85 C, passives at their best).

Transfer and timing
-------------------

The word is W = 4 C + n - 2, where C is the cyclic code (the sum of d_k 2^(6-k)
over the six digits, -63 to +63) and n is the count of loop bits, 0 to 4. A
differential input v gives W of about 256 v / Vref, so +-0.5 V reads about
+-246. The DC figures are taken on 12 DC inputs spread evenly over +-0.49 V
(-0.49 + 0.98 k / 11 V for k = 0 to 11), each held for two frames. The
end-point line runs through the codes of -0.49 and +0.49 V, and the DC codes
are read from it after end-point trim. The raw offset and gain error, those of
the same line before trim, and the model agreement are taken on the same 12
inputs. The model agreement is not claimed beyond +-0.49 V.

A frame is four clock periods and starts on the rising edge that begins P0.
High halves are P0, P2, P4 and P6, low halves P1, P3, P5 and P7.

====== ========================== ==================== ==========================
Phase  Bank A                     Bank B               Comparators and loop
====== ========================== ==================== ==========================
P0     samples the input          reset                d1 from the input
P1     amplifies, r1              samples r1           d2
P2     samples r2                 amplifies, r2        d3
P3     amplifies, r3              samples r3           d4
P4     samples r4                 amplifies, r4        d5
P5     amplifies, r5              samples r5           d6
P6     reset                      amplifies, r6        H[1-k] samples r6
P7     reset                      holds r6             H[1-k] samples r6
====== ========================== ==================== ==========================

r6 is held on H[1-k] in P6 and P7. k toggles at the frame edge, and the loop
integrates the held r6 for the whole of the next frame.

Word and VALID:

- VALID is high for one clock period once a frame. It rises on the rising CLK
  edge that ends the frame, and WORD changes on the same edge and then holds
  for the whole frame (200 ns). Both come from flip-flops, so the host can
  take WORD at any time while VALID is high. The adc bench reads it 5 ns after
  the VALID rise.
- The word of an input sampled in P0 of frame j leaves at the end of frame
  j + 1, eight clocks after the rising edge that began its P0. It carries the
  code of frame j and the loop count of frame j + 1.
- In the ideal converter a single word is within one LSB when its input was
  also converted in the frame before, and within two LSB just after a step
  (kayshape architecture, section Levels and scaling). The DC figures judge the
  second word of each input.

Wake and power-down:

- The bias starts as soon as EN rises. The sequencer takes EN through two
  flip-flops, waits WAIT clocks with the op-amp in reset and then starts
  frames. The integrator stays shorted until the first residue is integrated.
- The first VALID rises 2 + WAIT + 8 clocks after the last rising CLK edge
  before EN, 16 clocks for WAIT = 6. The adc bench raises EN 0.75 ns after a
  rising edge, the slowest case, and its first VALID comes 0.80 us after EN.
- WAIT must not go below 6 at 20 MHz. At ss_cold the op-amp's output common
  mode is still settling 350 ns after EN, and with WAIT = 5 the first word
  came out 2.5 LSB off (design notes, section Attempts on the wake stretch
  row).
- EN low resets the sequencer at once (WORD and VALID low), stops phasegen and
  every strobe, opens every signal switch, parks the comparator and integrator
  nodes at VSS, and turns the bias and the three supply gates off.

.. image:: plot_wake.png
   :width: 100%

The plot above shows one part of the whole-converter run at tt in the
clean-clone run on be9539e (part 0, extracted core, WAIT = 6). The
upper panel has each word at VALID + 5 ns against the ideal code of the input
being held, and the lower panel the AVDD current with its mean over each
clock.

Why 1.5-bit cycles
------------------

The published form of this converter uses 1-bit cycles. We use 1.5-bit
redundant digits (d in {-1, 0, +1}, thresholds at +-Vref/4), so that a
comparator error moves a residue only as far as the next cycle can take back.

With 1-bit digits the thresholds sit at zero and every cycle fills the whole
residue range. A threshold error e decides wrongly every residue between 0 and
e, and such a residue leaves the cycle up to 2e beyond the range. The following
cycles double the excess, and no digit can bring it back, because the digit
set {-1, +1} has no redundancy. Any offset therefore pushes some residues past
the range.

With 1.5-bit digits a residue r between the thresholds leaves as 2 r, and one
above the upper threshold as 2 r - Vref. With each threshold off its
+-Vref/4 by up to e in either direction, every residue that leaves lies within
Vref/2 + 2 e of zero, and the code stays right as long as that fits the next
cycle's range. Two bounds follow:

- In the arithmetic the residue stays inside +-Vref for each threshold error
  under Vref/4 = 130 mV.
- The residues near full scale must also stay linear at the op-amp output
  (r1, r2 and r3 reach 0.48, 0.44 and 0.36 V at a 0.5 V input). Taking the
  range as the +-0.5 V of the input, the bound is (0.5 - 0.26) / 2 = 120 mV.

The measured threshold error is -7.4 to +4.7 mV at 3 sigma (10 samples at each corner, signoff sim comparator), more than a decade
inside either bound. Before the static preamps, the comparators' kickback on
the op-amp output moved the residue path's thresholds out by 68 mV or more at
ss_cold (design notes, section Attempts on the residue gain row), which is
still inside both bounds.

The loop is the tighter limit. r6 reaches +-(Vref/2 + 2 e), and the loop
follows only +-Vref/2, so a larger r6 saturates the count. The architecture
holds e to 10 mV, which costs at most 0.16 LSB while the overshoot lasts. In
the model a ramp of DC inputs at a quarter LSB stays within 0.981 LSB with no
missing code for thresholds moved by +-10 or +-30 mV, and breaks at 100 mV
(Real-number model, section Results).

Supply gates
------------

The op-amp and CMFB, the comparator pair and the loop each run from their own
gated rail. Each rail is fed from AVDD by one thick-oxide sg13_hv_pmos header at
L = 0.45 um, with an sg13_lv clamp to VSS, both driven by ENB. These headers
are the one device type outside sg13_lv in the IP, and they serve only as power
switches. Their gates swing between VSS and AVDD, and no signal passes through
them.

=========== ================================ =========== ===================
Rail        Feeds                            Header      At ss_cold
=========== ================================ =========== ===================
AVDD_MDAC   op-amp, CMFB, MDAC switch        3000 um     7.4 ohm
            recharge
AVDD_SUB    preamps and StrongARMs of the    300 um      74 ohm
            pair
AVDD_LOOP   Gm-C integrator, feedback,       300 um      74 ohm
            loop comparator
=========== ================================ =========== ===================

We use them because no sg13_lv header reaches both the residue gain and the
powered-down limit. The product of a header's resistance at ss_cold and its
leakage at ff_hot is 1770 ohm nA or more for every sg13_lv header we tried,
single or stacked, against about 210 ohm nA for sg13_hv_pmos. Stacked sg13_lv
gates reached 147.9 nA only with 24 ohm on the MDAC rail, and the drop costs
residue gain (design review, finding D6, and design notes, section
Power-down).

Error budget
------------

The SNDR is taken as the host takes it: 16-word averages at 312.5 kS/s, then an
FFT of 1024 averages over 0 to 156.25 kHz. The table is the architecture's
budget (kayshape architecture, section Error and power budgets) with the
measured value of each term where a run has one.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 28 20

   * - Term
     - Budget
     - SNDR alone
     - Measured
     - From, run
   * - Quantization, 16-word average of the shaped loop error
     - 0.036 LSB rms
     - about 73 dB
     - 72.3 dB by hand, 71.93 dB on the model with ideal parameters
     - model, ``model_run.py sndr``
   * - Thermal noise, .noise estimate
     - 165 uV rms per sample at ff_hot
     - about 77.5 dB
     - 201, 171 and 231 uV at tt, ss_cold and ff_hot, above the budget
     - block runs of the sndr bench without mismatch (``build/sndr_tt``,
       ``build/sndr_ss``, ``build/sndr_ff``), 201 uV again at tt in the
       clean-clone run on be9539e
   * - Residue gain error (finite gain, settling, mismatch)
     - 0.1 %
     - about 70 dB
     - 1.9958 to 1.9987 (tt), 1.9946 to 2.0084 (ss_cold) and 1.9943 to
       1.9976 (ff_hot) over the 26 of 30 samples that gave a figure
       (missed). The sndr bench's joint residue fit gives bank gains of
       2.0002 to 2.0086 and first-cycle gains of 1.998 to 2.003 without
       mismatch. Array ratio within 0.02 % of 2.
     - extracted core, clean-clone run on be9539e (mdac_gain),
       mdac_core_ratio, ``build/sndr_tt``, ``build/sndr_ss``,
       ``build/sndr_ff``
   * - Previous-digit term
     - 0.2 mV
     -
     - 0.24 to 0.71 mV from the sndr bench's joint fit without mismatch
     - extracted core, ``build/sndr_tt``, ``build/sndr_ss``, ``build/sndr_ff``
   * - Hold swap charge sharing
     - 6 % of each residue step
     - 0.7 dB off quantization
     - 6.6 to 8.3 %
     - ``build/sndr_tt``, ``build/sndr_ss``, ``build/sndr_ff``
   * - Loop full scale Ifb / (Gm Vref)
     - 3 %
     - about 80 dB
     - 0.9953 to 1.0106 over 10 samples at every corner
     - schematic, signoff sim ifb_ratio
   * - Integrator leak, Gm Ro at the swing ends
     - at least 20
     - above 80 dB
     - 48.3 to 56.2, least of 10 samples 31.2 (ff_hot)
     - schematic, signoff sim gmc_loop
   * - Comparator threshold error, 3 sigma
     - 10 mV
     -
     - -7.4 to +4.7 mV
     - schematic with static preamps, signoff sim comparator
   * - Sum
     -
     - about 67 dB
     - 70.23 dB at tt from block parameters without mismatch, 66.81 to
       70.26 dB over every corner and seed; 69.66 to 70.37 dB with every
       budget term (seeds 1 to 6)
     - model, clean-clone run on be9539e; ``model_run.py sndr --params
       model/budget.params``

The hand figure for quantization is 1/768 LSB squared in a 16-word average
against a tone of 210.4 LSB (Real-number model, section Results).

.. image:: plot_spectrum.png
   :width: 100%

The spectrum is the sndr run at tt without mismatch in the clean-clone run on
be9539e, the model with its block parameters, computed by the same 16-word
average and FFT as the SNDR figure. The host's average lowers a 49.7 kHz tone
by 0.36 dB.

Results
-------

Every figure below is from the clean-clone run of ``.ci/run`` on be9539e
(2026-12-21). In that run one of the three adc runs at ff_hot stopped with a
time step too small, so the adc figures have no ff_hot column. The bench now
runs such a run once more at reltol 1e-3 (design notes, section Whole
converter). The whole converter and the residue bench use the extracted
layout of mdac_core and every other block its schematic. The SNDR and the
model agreement are taken on the real-number model with the parameters that
block runs on the same netlists gave at the same corner and seed. The limits
are the specification's.

=============================================== ============== ================ ================ ================
Figure                                          Limit          tt               ss_cold          ff_hot
=============================================== ============== ================ ================ ================
DC codes from the end-point line (LSB)          at most 2      1.18             2.00             no figure
Raw offset (LSB), gain error (%), before trim   reported       -0.5, 0.94       0.0, 0.32        no figure
Wake, EN to the first good code (us)            at most 1.5    0.800            1.000            no figure
Active power, sequencer excluded (mW)           2.4 at tt      1.89
Sequencer, routed, 0.5 transitions a clock (mW) reported       0.17
Model against transistors, 12 DC codes (LSB)    at most 1      1                1                no figure
SNDR, model, no mismatch (dB)                   at least 62    70.23
SNDR, model, six seeds (dB)                     at least 62    69.60 to 70.26   66.81 to 69.90   69.13 to 69.61
Powered-down AVDD current (nA)                  250 at ff_hot                                    76.6
Residue gain, worse bank, 10 samples            1.996 to 2.004 1.9958 to 1.9987 1.9946 to 2.0084 1.9943 to 1.9976
Op-amp differential phase margin (deg)          at least 60    82.9             83.2             81.8
Op-amp loop crossover (MHz)                     at least 90    102.3            110.2            95.5
Integrator Gm Ro at the swing ends              at least 20    54.4             48.3             56.2
Bias start-up (ns)                              at most 500    138.1            169.2            118.9
Comparator threshold, mean +- 3 sigma (mV)      +-10           -6.35 to 4.34
Comparator decision at 1 mV (ns)                at most 1      0.44             0.63             0.39
=============================================== ============== ================ ================ ================

Notes on the table:

- The DC codes, the raw offset and gain error and the model agreement are
  taken on 12 DC inputs spread evenly over +-0.49 V (section Transfer and
  timing). The model agreement is not claimed beyond +-0.49 V.
- The SNDR row is met at every corner and seed. The stretch row (68 dB) is
  missed at ss_cold samples 1 and 2 (67.88 and 66.81 dB).
- The residue gain row is not met. 26 of its 30 samples gave a figure, and
  four stopped in the residue script because bank B's residues did not reach
  +-0.2 V (design notes, section Attempts on the residue gain row).
- The model agreement is an integer count of LSB. It reads 1 at tt and
  ss_cold. The tt records of the run on 0107625 against the model with the
  DAC step set to 1.0 in place of the measured 0.990 read 3.
- The wake judges both words of each run's first input and the second word of
  every later input, against a line through the other runs' codes. The first
  word after a 0.27 V step can lie 2 LSB off in a settled converter.
- With WAIT = 6 the wake at tt meets the 0.8 us stretch row. At ss_cold the
  first word of the run that starts at -0.4009 V lies 2.4 LSB off the line,
  with WAIT = 8 as well, because the converter's codes near +-0.40 V lie 2 LSB
  off its end-point line there, so that run is good one frame later.
- DVDD draws about 1 uA while off (1026.7 nA at ff_hot), all of it in phasegen
  and swdrv.

.. image:: plot_dc_codes.png
   :width: 100%

.. image:: plot_residue.png
   :width: 100%

The residue transfer is the residue bench at tt without mismatch
(``build/rg7d_tt_nom``, 2026-12-21, extracted core). Its fit gives 1.9969
for bank A and 2.0000 for bank B. The lower panel is each
residue's distance from 2 vin - d Vref with the reference as the bench
measured it.

Plots
-----

The PNGs in this document are made by ``scripts/plots.py`` from the run named
in each title, and are made again from each run that replaces it. Each takes
the run's own folders:

.. code-block:: text

   python3 scripts/plots.py dc build/ci_be9539e/adc/{tt,ss_cold}/command.log \
       --label "clean-clone .ci/run on be9539e (2026-12-21), adc, extracted core; ff_hot gave no figure in that run" \
       --out doc/plot_dc_codes.png
   python3 scripts/plots.py residue build/rg7d_tt_nom/spec/mdac_gain/tt/residue.txt \
       --label "signoff sim mdac_gain tt, build/rg7d_tt_nom (2026-12-21), extracted core, no mismatch" \
       --out doc/plot_residue.png
   python3 scripts/plots.py wake build/ci_be9539e/adc/tt/part0 \
       --label "clean-clone .ci/run on be9539e (2026-12-21), adc tt part0, extracted core, WAIT = 6" \
       --out doc/plot_wake.png
   python3 scripts/plots.py spectrum build/ci_be9539e/sndr/tt/sndr_words.txt \
       --label "clean-clone .ci/run on be9539e (2026-12-21), sndr tt, model with block parameters" \
       --out doc/plot_spectrum.png

Here build/ci_be9539e holds the adc and sndr folders of that run's
build/signoff/kayshape/spec.

``dc`` takes the command.log of an adc run at each corner. ``residue`` takes
the residue.txt of a mdac_gain run. ``wake`` takes one part folder of an adc
run, decodes its words with the adc bench's own code and takes the part's
inputs from inputs.txt beside it. ``spectrum`` takes a file of words, one a
line, and uses the SNDR measurement's own average and FFT. A missing or
garbled input stops the script with a message and a non-zero exit.
