Real-number model
=================

``model/kayshape_model.sv`` stands in for kayshape_ana around the sequencer. It
has the same ports as the analog block's logic side (vin, clk, en, role,
cmp_hi, cmp_lo, ds_bit) and obeys the role bits half by half: at the end of
each half it decides, samples and holds, and at the start of the next half it
settles the op-amp output. Every parameter is read at run time from a plusarg
of the same name, so one compiled bench serves every corner and seed. The
defaults are ideal.

Equations
---------

A bank that amplifies the voltage v it sampled, with digit d on its DAC,
gives the residue

.. code-block:: text

   out = gain_X v + cubic_X v^3 + offset_X - dac_X d vref + prev_X d_prev

where X is the bank (a or b) and d_prev is the digit that the other bank
applied in the phase before, whose DAC level the bank met when it sampled.
Bank A's first cycle samples the input while the op-amp is reset, so it uses
first_gain and first_offset in place of gain_a and offset_a and has no d_prev.
Bank A runs cycles 1, 3 and 5 and bank B cycles 2, 4 and 6.

The comparator pair gives d = +1 above its upper threshold, -1 below its lower
one and 0 between (or when both fire). It uses thr_hi_in and thr_lo_in on the
input (d1) and thr_hi_res and thr_lo_res on the residues (d2 to d6). The
input sample carries a normal noise term of noise_rms, drawn once a sample
from the seeded generator, and the pair sees the same sample.

The last residue r6 is held on H[1-k] in P6 and P7. When the hold capacitors
swap at the frame edge, the Gm input node meets the new capacitor with the
voltage of the old one:

.. code-block:: text

   h = hold_share h_old + (1 - hold_share) r6

The integrator steps once a clock period on the held value h, with the loop
bit b decided at the rising edge before:

.. code-block:: text

   s = clip(s (1 - leak) + loop_gain (h - (b - 1/2) ifb_ratio vref), state_clip)
   b = s > 0

The integrator is held at zero through the first frame after wake. The
sequencer counts the four bits of a frame into n, from 0 to 4, and forms
W = 4 C + n - 2. Four bits follow a residue only within +-vref/2. A larger
residue keeps every bit at 1 (or 0), so the count saturates in the sequencer
and the state runs towards the clip. The model has no saturation of its own.

Parameters
----------

============== ========= ========= ================================================
Name           Default   Unit      Meaning
============== ========= ========= ================================================
vref           0.52      V         VREFP - VREFN
gain_a         2.0       V/V       bank A residue gain, cycles 3 and 5
gain_b         2.0       V/V       bank B residue gain
cubic_a        0         V/V^3     bank A compression over +-0.5 V differential
cubic_b        0         V/V^3     bank B compression
dac_a          1.0       vref      bank A DAC step
dac_b          1.0       vref      bank B DAC step
offset_a       0         V         bank A offset at the residue, cycles 3 and 5
offset_b       0         V         bank B offset at the residue
prev_a         0         V         bank A residue per unit of bank B's last digit
prev_b         0         V         bank B residue per unit of bank A's last digit
first_gain     2.0       V/V       bank A gain in cycle 1
first_offset   0         V         bank A offset in cycle 1
thr_hi_in      0.13      V         upper threshold on the input
thr_lo_in      -0.13     V         lower threshold on the input
thr_hi_res     0.13      V         upper threshold on the residue
thr_lo_res     -0.13     V         lower threshold on the residue
hold_share     0         1         share of the Gm input kept over a hold swap
loop_gain      0.35      1/period  Gm T / C_int
leak           0         1/period  state lost a period, loop_gain / (Gm Ro)
ifb_ratio      1.0       1         Ifb / (Gm vref)
state_clip     0.4       V         integrator clip
noise_rms      0         V         input-referred noise per sample
seed           1         integer   seed of the noise
============== ========= ========= ================================================

With the plusarg ``+show_params`` the model prints each parameter as
``name = value`` at time 0. Without it the model prints nothing. It also keeps
the largest state magnitude before the clip and the number of clipped periods,
which the bench prints as ``state_peak`` and ``clipped``.

Benches
-------

``tb/sndr_tb.sv`` runs the sequencer (WAIT 6) with the model. It drives vin
one picosecond ahead of every clock edge with the value that the input has at
that edge, so the model's sampling edge never races the update.

============== =========================================================================
Plusarg        Use
============== =========================================================================
out            file for the words, signed, one a line (required)
amp, freq      sine amplitude in V differential and frequency in Hz
words          words written after the 16 words of the wake-up
inputs         file of DC inputs instead of the sine, one a line
frames         frames each DC input is converted in (2 unless given)
============== =========================================================================

With DC inputs, input k is converted in frames kF to kF + F - 1 and changes in
P4 of the frame before, as in the adc bench, and every word is written from
the first one.

``scripts/model_run.py`` compiles the bench once into a build folder and runs
it with a dictionary of parameters. ``sndr()`` applies a -1 dBFS sine in the
prime bin nearest 50 kHz (bin 163 of 1024 averages, 49.744 kHz) and returns the
SNDR from ``scripts/sndr_measure.py``. ``dc_codes()`` returns the second word
of each DC input held for two frames, as the adc bench judges it, and
``dc_averages()`` the 16-word average of each input after one more frame. The
command line takes a file of ``name = value`` lines and ``--set NAME=VALUE``
over it:

.. code-block:: text

   python3 scripts/model_run.py sndr --params model/budget.params --out build/model_budget
   python3 scripts/model_run.py dc --inputs bench/adc_inputs.txt --out build/model_dc

``sndr_measure.py`` takes consecutive 16-word averages as the host does and an
FFT of exactly 1024 of them with no window, since the tone is coherent. The
SNDR is the tone bin against every other bin from 1 to N/2. The record fails
when its length is not 1024 whole averages, when a word is not a 9-bit signed
integer, and when the largest bin is not the tone's. The host's average lowers
a 49.7 kHz tone by 0.36 dB, so a -1 dBFS input reads -1.36 dBFS.

Results
-------

Quantization alone sets the ideal model's figure. At a frame edge the loop
state, in counts, lies evenly within half a count of the residue r6 / vref,
which is itself spread over +-1/2, so the state varies by 1/12 + 1/12 counts
squared. A 16-word average carries the difference of two such states over 16,
or 1/768 LSB squared. With the tone at 210.4 LSB after the average, this gives
72.3 dB. The ideal model reads 71.9 dB with 1024 averages and 72.2 dB with
2048 or 4096. A noise term of 1 uV, which only changes the loop's pattern,
moves the 1024-point figure between 72.0 and 72.2 dB, so single figures carry
about +-0.3 dB of pattern.

The error budget terms of the architecture are in ``model/budget.params``.
Each row below is ``python3 scripts/model_run.py sndr --params FILE --out
build/model_budget`` with that file holding the row's terms alone, and the last
rows the whole file with ``--set seed=N``.

=============================================================== ============
Terms                                                           SNDR (dB)
=============================================================== ============
none (ideal)                                                    71.93
residue gain: 0.06 % finite gain and settling, 1 sigma mismatch  71.99
previous digit 0.2 mV on both banks                             72.54
comparator pair 10 mV high on both paths                        72.01
hold share 6 %                                                  71.40
Ifb / (Gm vref) = 1.03                                          71.89
leak 0.0175 (Gm Ro = 20)                                        71.96
noise 165 uV per sample, seed 1                                 71.58
all of them, seeds 1 to 6                                       69.66 to 70.37
=============================================================== ============

With every term the model sits 2.7 to 3.4 dB above the architecture's sum of
about 67 dB and at least 7.6 dB above the specification's 62 dB. A 3 sigma
mismatch (Cs / Cf = 1 +- 0.00186, bank A high and bank B low) alone gives
69.3 dB. No run reached the clip, and the state peaked at 0.22 V.

``tests/test_model.py`` also checks the following with the model:

- Bank A with Cs / Cf = 1 +- 0.25 % steps by -128 m LSB (-0.32 LSB for
  m = +0.25 %) where d1 changes at +-vref/4, read from 16-word averages
  within +-7 mV of the threshold, to +-0.08 LSB. A residue scaled as finite
  gain scales it, with the same gain, steps half as far.
- An offset at the first residue, at bank A's later residues and at bank B's
  moves the average by 1/2, 5/32 and 21/64 of itself.
- With the comparator thresholds moved by +-10 or +-30 mV, together or apart,
  a ramp of DC inputs at a quarter LSB (each held two frames, the second word
  judged) gives every code within 0.981 LSB of 256 v / vref and no missing
  code, and the state peaks at 0.29 V, inside the clip. At 100 mV the same
  ramp gives 1.52 LSB, 121 missing codes and a clipped state.
- A DC input held where r6 = 0.31 V (thresholds 30 mV high, v = 4.84 mV)
  keeps the count at 4 and the word at 2 against 2.385, and the state reaches
  the clip. A long-held input beyond +-vref/2 therefore loses its overshoot
  from the average, 8 e / vref LSB for a threshold error e.
