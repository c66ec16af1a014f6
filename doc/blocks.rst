Block interfaces
================

kayshape_ana holds every analog block and the switch drivers. The sequencer
kayshape_seq sits outside it and talks to it only through role bits and held
decisions. Leaf cells are xschem schematics in ``xschem/``; the levels above are
SPICE in ``spice/``. Every port name below is the subcircuit's port name, in the
order given.

Levels
------

All logic levels are full-swing. AVDD and DVDD are equal at every corner
(1.14, 1.2 and 1.26 V), so a DVDD-level control can drive an AVDD gate directly.

=========== ======= =============================================================
Net         Level   Use
=========== ======= =============================================================
VCM         0.60 V  input and output common mode, DAC mid level, CMFB target
VREFP       0.86 V  DAC top level, replica drive for the loop feedback
VREFN       0.34 V  DAC bottom level
VCMI        0.30 V  op-amp input common mode and top-plate level, from bias_beta,
                    at most 1 kohm with at least 2 pF of cap_cmim inside bias_beta
IB_OPA      10 uA   sunk by bias_beta from the op-amp's own PMOS diode
IB_DSM      10 uA   sunk by bias_beta from the loop's own PMOS diode
=========== ======= =============================================================

Each bias output of bias_beta is an NMOS mirror drain that sinks 10 uA while EN
is high and nothing while EN is low. The block that receives it ties the pin to
a diode-connected PMOS with its source on the block's supply and builds its
other biases from there. Every block also pulls its own bias gates to the off
rail while EN is low, because a floating gate leaks.

Power-down
----------

kayshape_ana makes ENB from EN with an inverter on AVDD. ENB drives three supply
gates, each one sg13_hv_pmos header with an sg13_lv clamp to VSS, and every
park. The headers are the only devices outside sg13_lv; they serve only as power
switches. AVDD itself stays live while EN is low. It feeds bias_beta, the gate
hold of every bootstrapped switch and every PMOS well that touches VREFP, VCM or
VREFN.

============ ============================= ======================================
Rail         Feeds                         Supply gate at ss_cold
============ ============================= ======================================
AVDD         bias_beta, bootsw gate hold,  live
             reference switch wells, ENB
AVDD_MDAC    opamp_fc, cmfb_sc, recharge   7.4 ohm, 3000 um
             of the MDAC's switches
AVDD_SUB     both preamps and StrongARMs,  74 ohm, 300 um
             recharge of the pair's input
             switches
AVDD_LOOP    gm_deg, gmc_cmfb, ifb_cell    74 ohm, 300 um
             bias, hold mux, loop
             comparator, recharge of the
             hold switches
============ ============================= ======================================

With EN low every gated rail sits at VSS. Each bootstrapped switch then holds
its gate at VSS from AVDD and its capacitor discharges into its CHARGE rail.
The parks are minimum NMOS to VSS on ENB: the comparator inputs and reference
inputs, the integrator outputs, the Gm inputs and the decisions HI, LO and
DS_BIT, since the switch drivers and the sequencer read those. The threshold
ladder opens at both ends, and the CMFB reaches VCM through a gate that opens
with EN low.

Phases
------

CLK is 20 MHz. High halves are P0, P2, P4, P6 and low halves P1, P3, P5, P7.
A frame is four clock periods and starts on the rising edge that begins P0.

====== ========================== ==================== ==========================
Phase  Bank A                     Bank B               Comparators and loop
====== ========================== ==================== ==========================
P0     samples the input          reset                pair: d1 from the input
P1     amplifies, r1              samples r1           pair: d2 from r1
P2     samples r2                 amplifies, r2        pair: d3
P3     amplifies, r3              samples r3           pair: d4
P4     samples r4                 amplifies, r4        pair: d5
P5     amplifies, r5              samples r5           pair: d6
P6     reset                      amplifies, r6        H[1-k] samples r6
P7     reset                      holds r6             H[1-k] samples r6
====== ========================== ==================== ==========================

The hold capacitor H[1-k] is connected from the start of P6, so the op-amp sees
a sampling load in every amplify phase. The loop integrates H[k] for the whole
frame and k toggles at the frame edge.

phasegen makes, from CLK and EN, on DVDD:

======= =====================================================================
Signal  Meaning
======= =====================================================================
PH      high-half phase, non-overlapping with PL by at least 0.5 ns
PL      low-half phase
PHE     early PH: rises with PH, falls about 0.5 ns before it
PLE     early PL
STBH    comparator evaluate pulse, rises at each fall of PHE, high for at least
        3 ns, low again well before the next fall of PLE
STBL    the same at each fall of PLE
LSTB    loop comparator evaluate pulse, rises shortly after each rising CLK
        edge, high for at least 3 ns and less than 25 ns
======= =====================================================================

With EN low every output of phasegen is low, so every switch is open and every
StrongARM rests in precharge.

Role bits
---------

The sequencer gives each role two bits, one for the next high half (``RH_``)
and one for the next low half (``RL_``). An ``RL_`` bit changes just after the
rising CLK edge that starts the high half before its own low half; an ``RH_``
bit changes just after the falling edge that starts the low half before its own
high half. swdrv passes each ``RL_`` bit through a latch transparent while PH is
high and each ``RH_`` bit through a latch transparent while PL is high, then
ANDs the latched bit with its own phase, so a role never changes while its
phase is high.

=== =============== ============================================================
Bit Role            Set in
=== =============== ============================================================
0   SAMPLE_IN_A     P0
1   SAMPLE_OUT_A    P2, P4
2   AMP_A           P1, P3, P5
3   RESET_A         P6, P7, and while waiting
4   SAMPLE_OUT_B    P1, P3, P5
5   AMP_B           P2, P4, P6, P7
6   RESET_B         P0, and while waiting
7   RESET_OPAMP     P0, and while waiting
8   SUBADC_IN       P0
9   STROBE          P0 to P5: the pair is strobed at the end of this half
10  HOLD_SAMPLE     P6, P7
11  HOLD_SELECT     k, the hold capacitor being integrated, for the whole frame
12  RESET_INT       from wake until the frame that integrates the first residue
=== =============== ============================================================

In the sequencer's ``ROLE`` vector, bit 2i is ``RH_`` of role i and bit 2i+1
is ``RL_`` of role i.

Switch controls
---------------

swdrv decodes the latched roles into the gate controls below. All are active
high unless the name ends in B. ``main`` is PH or PL of the half, ``early`` is
PHE or PLE. HI and LO are the pair's raw held decisions (HI: residue above
+Vref/4, LO: below -Vref/4). The digit is +1 for HI and not LO, -1 for LO and
not HI, 0 otherwise.

=========== ==================================================================
Control     Function
=========== ==================================================================
A_TOP       (SAMPLE_IN_A or SAMPLE_OUT_A or RESET_A) and early
A_OPIN      AMP_A and early: top plates of A to the op-amp inputs
A_IN        SAMPLE_IN_A and main: bottom plates of Cs and Cf of A to INP/INN
A_CSO       SAMPLE_OUT_A and late main: bottom plate of Cs of A to the op-amp
            output, from four delay cells after the rise of ``main``
A_CFO       (SAMPLE_OUT_A or AMP_A) and main: bottom plate of Cf of A to the
            op-amp output
A_DP, A_DPB AMP_A and digit +1 and main: P-side Cs to VREFP, N-side Cs to VREFN
A_DN, A_DNB AMP_A and digit -1 and main: P-side Cs to VREFN, N-side Cs to VREFP
A_DZ        ((AMP_A and digit 0) or RESET_A) and main, or SAMPLE_OUT_A in the
            park window: both Cs to VCM
B_*         the same for bank B, which has no B_IN
OA_RST      RESET_OPAMP and main: op-amp outputs shorted, inputs to VCMI
SUB_IN      SUBADC_IN and main: comparator inputs to INP/INN
SUB_RES     STROBE and not SUBADC_IN and main: comparator inputs to OUTP/OUTN
STB         STBH while the high half's STROBE was set, STBL likewise for low
HS0, HS1    HOLD_SAMPLE and main, HS0 when HOLD_SELECT is 1, HS1 when it is 0
HG0, HG1    main, HG0 when HOLD_SELECT is 0, HG1 when it is 1: H to the Gm input
INT_RST     RESET_INT and main: integrator shorted
=========== ==================================================================

The amplifying bank's OPIN opens on the early phase, together with the other
bank's top plates, before any main-phase switch moves the output. The op-amp's
wide input pair gives its input nodes a capacitance comparable with Cf, and
whatever differential voltage they carry when OPIN opens is passed into the
next bank's charge.

The DAC controls of a bank must open after its OPIN switch. Opened while the
top plates still reach the op-amp inputs, they leave their charge on the shared
input node, and the other bank picks it up in the next phase (8.5 mV of residue
error in the first cut). swdrv therefore delays the fall of every DAC control
by at least 0.2 ns after the fall of ``main``, and keeps the delay well inside
the non-overlap gap so that no DAC switch meets the next phase's switches.

A bank that samples the op-amp output first parks its Cs bottom plates at VCM.
The park window runs from the rise of ``main`` for three kit delay cells (about
1 ns), and the Cs output switch closes one delay cell after it ends, so the
two never conduct together. Without the park, Cs still carries the DAC level
of the bank's last amplify phase and dumps up to 0.1 pC per side on the output
that the other bank is settling (about 1 mV of residue error per digit in the
first cut). The DAC itself has opened by then, since its delay ends inside the
non-overlap gap.

Held decisions for the sequencer
--------------------------------

The sequencer never samples a comparator output on the edge that strobes the
next decision. swdrv holds each decision in a latch that closes at the strobe
after it:

- CMP_HI0 and CMP_LO0 follow HI and LO while PLE is high. They hold d1, d3 and
  d5, and the sequencer samples them on the rising CLK edge that ends the low
  half after each decision.
- CMP_HI1 and CMP_LO1 follow HI and LO while PHE is high. They hold d2, d4 and
  d6, and the sequencer samples them on the falling CLK edge.
- DS_BIT is the loop comparator's held decision, strobed after each rising
  edge. The sequencer samples it on the falling edge in the middle of its
  period.

Ports
-----

=============== ===================================================================
Cell            Ports, in order
=============== ===================================================================
tgate           A B EN ENB AVDD VSS
bootsw          A B CK CHARGE AVDD VSS (A is the driven side, B the capacitor
                side, CHARGE the gated rail that recharges the capacitor)
opamp_fc        INP INN OUTP OUTN CMFB IB EN AVDD VSS
cmfb_sc         OUTP OUTN VCM IBREF CMFB PH PL EN AVDD VSS
strongarm       INP INN REFP REFN CK OUTP OUTN AVDD VSS
preamp          INP INN REFP REFN OUTP OUTN AVDD VSS
strongarm_small INP INN CK OUTP OUTN AVDD VSS
gm_deg          INP INN OUTP OUTN CMFB IB VBN EN AVDD VSS (VBN carries the tail bias to the replica)
gmc_cmfb        OUTP OUTN VCM CMFB IB EN AVDD VSS
ifb_cell        VREFP VCM BIT OUTP OUTN IB VBN EN AVDD_GATED AVDD VSS
bias_beta       EN IB_OPA IB_DSM VCMI AVDD VSS
phasegen        CLK EN PH PL PHE PLE STBH STBL LSTB DVDD VSS
swdrv           ROLE0 ... ROLE25 PH PL PHE PLE STBH STBL HI LO
                A_TOP A_OPIN A_IN A_CSO A_CFO A_DP A_DPB A_DN A_DNB A_DZ
                B_TOP B_OPIN B_CSO B_CFO B_DP B_DPB B_DN B_DNB B_DZ OA_RST
                SUB_IN SUB_RES STB HS0 HS1 HG0 HG1 INT_RST
                CMP_HI0 CMP_HI1 CMP_LO0 CMP_LO1 DVDD VSS
mdac_core       INP INN VREFP VREFN VCM VCMI OPP OPN OUTP OUTN
                A_TOP A_OPIN A_IN A_CSO A_CFO A_DP A_DPB A_DN A_DNB A_DZ
                B_TOP B_OPIN B_CSO B_CFO B_DP B_DPB B_DN B_DNB B_DZ OA_RST
                AVDD_GATED AVDD VSS
mdac            INP INN VREFP VREFN VCM VCMI IB_OPA EN ENB PH PL OUTP OUTN
                A_TOP A_OPIN A_IN A_CSO A_CFO A_DP A_DPB A_DN A_DNB A_DZ
                B_TOP B_OPIN B_CSO B_CFO B_DP B_DPB B_DN B_DNB B_DZ OA_RST
                AVDD_GATED AVDD VSS
subadc          INP INN OUTP OUTN VREFP VREFN SUB_IN SUB_RES STB EN ENB HI LO
                AVDD_GATED AVDD VSS
dsm             OUTP OUTN VREFP VCM IB_DSM EN ENB HS0 HS1 HG0 HG1 INT_RST LSTB
                DS_BIT AVDD_GATED AVDD VSS
kayshape_ana    AVDD DVDD VSS INP INN VREFP VREFN VCM CLK EN ROLE[25:0]
                CMP_HI0 CMP_HI1 CMP_LO0 CMP_LO1 DS_BIT
=============== ===================================================================

The ports of cmfb_sc, strongarm, gm_deg, gmc_cmfb and ifb_cell are the ones
their levels above use; a cell's symbol is the final word on its own order.
Where a block has both, AVDD is the live supply and AVDD_GATED the block's
gated rail. The leaf cells without AVDD_GATED take their gated rail on AVDD.
