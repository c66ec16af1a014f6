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
