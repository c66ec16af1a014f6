MDAC core layout
================

mdac_core, the switched-capacitor array of the MDAC, is drawn by one Magic Tcl
script, ``layout/mdac_core.tcl``, from the kit's device generators under the
kit's ``ihp-sg13g2.magicrc``. ``make layout`` writes it into ``build/layout``;
``make all`` runs it, so CI draws the core before any sign-off run. No layout
file is committed.

.. image:: mdac_core_layout.png
   :width: 100%

Floorplan
---------

- The capacitor array is six columns by ten rows of 0.1 pF cap_cmim units
  (8.11 um square). Columns 0 and 5 and rows 0 and 9 are dummies, with both
  plates on VSS. Each of the four active columns is one summing node and holds
  the four Cs and four Cf units of one bank and side, in the order Cs Cf Cf Cs
  Cs Cf Cf Cs, so that Cs and Cf share the column's centre. The columns are
  A_P, B_N, B_P, A_N from the left, so P and N alternate and each P column
  mirrors an N column about the centre line.
- Each summing node is one TopMetal1 strap over its column that runs straight
  up, over the top dummy, to a via stack on its Metal3 track. The top dummies
  of the active columns have their top contact on the side away from the
  strap, and short it to their plate beyond the array's edge.
- The bottom plates of each column reach two Metal4 lines under the plate
  margins, one for Cs and one for Cf, which run straight down out of the array.
  All eight lines have the same run from the array to their channel.
- The top-plate switches (to VCMI and to the op-amp inputs) stand above their
  own column, and the op-amp input reset switches above the dummy columns.
- Below the array, two rows of switches share the channel of the bottom
  plates. The row nearer the array leaves a corridor for the bottom-plate lines,
  where the DAC switches stand. The switches to the op-amp outputs and the
  output reset switch stand nearest the centre, to keep the output tracks
  short. Each N device stands at the mirror position of its P device.
- Every device is a generator cell with its own guard ring. Devices stand in
  rows, and their terminals reach horizontal Metal3 tracks between the rows by
  vertical Metal2 stubs; a net in several channels has a Metal4 riser at the
  nearer end of its rows. No router is used.
- bootsw is drawn once, from its own netlist, and placed 17 times. A change of
  its schematic changes its layout at the next ``make layout``; a device model
  with no generator in the script stops it.

Figures
-------

DRC, LVS and the ratio rows come from ``signoff run signoff/mdac_core.toml``,
which passes with DRC clean (antenna and density rules are not run) and 288
devices and 33 ports matched. The extraction is capacitance only, since Magic
extracts no inductance. ``signoff extract signoff/mdac_core.toml mdac_core``
takes 4.3 s of CPU.

============================== ==========================================
Figure                         Value
============================== ==========================================
Size                           633 x 217 um, 0.138 mm2
Units                          60 cap_cmim of 8.11 um, 32 active
Cs and Cf, mean of P and N     403.0 to 403.3 fF at tt, from the ratio deck
Wiring on each summing node    33.3 to 34.3 fF
Wiring on Cs bottom plates     114.8 to 123.5 fF
Wiring on Cf bottom plates     62.8 to 68.7 fF
Wiring on OUTP, OUTN           77.0 fF each
Wiring on OPP, OPN             20.3 and 16.2 fF
============================== ==========================================

The wiring figures are the sum of every extracted wire capacitance on the net,
to ground and to other nets, with the devices' own capacitance excluded. The
largest parts of a summing node's are to VSS (6.3 to 12.2 fF), to VCMI
(5.6 fF), to each neighbouring column's summing node (4.0 to 5.9 fF) and to
the op-amp input (3.8 to 4.0 fF). Its own bottom plates add 3.1 fF (Cs) and
3.3 fF (Cf), which the ratio deck counts.

Each bank's (Cs + Cf) / Cf, P and N summed, from the deck
``bench/mdac_core_ratio.sp`` on the extracted array without mismatch:

====== ========== ========== ==========
Bank   tt         ss_cold    ff_hot
====== ========== ========== ==========
A      1.99977    1.99975    1.99971
B      1.99961    1.99965    1.99957
====== ========== ========== ==========

The rows hold each ratio within 2 +- 0.1 %. The residue gain error budget of
0.1 % with the op-amp is the array's whole share of the specification's
+-0.2 % row, and the array's ratio alone must stay inside it, so that the
op-amp's finite gain and settling and the mismatch samples of residue_gain
keep the other half.
