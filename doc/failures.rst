.. ----------------------------------------------------------------------
.. failures.rst: design failures met, with cause and fix
.. ----------------------------------------------------------------------

=========================
pesto-loop design failures
=========================

Each note gives what failed, the cause and the fix. Figures are from the
runs named in each note, at tt on the schematic unless stated.

1 Choice of the tuning scheme
=============================

The scheme of the architecture, section 1 (a third pole at the MIM-loaded
emitters of the feedback followers, moved by their current) was built first
and judged on the loop-gain bench and the tune sweep at tt. It met the span,
the threshold and the loop-gain spread, and missed NF and P1dB, so its
acceptance stands open (section 5 and 6). The fallback of the architecture,
section 1 (a third gain stage with switched rsil loads) is not built yet.

.. csv-table:: Table 1. Acceptance figures of the follower-pole scheme at tt
   :header: "Criterion", "Needed", "Measured", "Run"
   :widths: 30, 18, 22, 30

   "span of fc over the codes", "1.8:1", "FIGURE_SPAN", "make tune-sweep"
   "largest step", "below 3%", "FIGURE_STEP", "make tune-sweep"
   "top Q code below threshold", "every code", "FIGURE_MARGIN", "loopgain bench"
   "loop-gain spread, codes x corners", "1.5:1", "FIGURE_SPREAD", "loopgain bench, all corners"
   "NF", "11.5 dB", "FIGURE_NF", "trim bench"
   "P1dB", "-35 dBm", "FIGURE_P1DB", "p1db bench"

2 Two poles and a fixed tail in the first exploration
=====================================================

A first exploration of the core with ideal bias placed n1, n2 and n3 by
hand. With small MIM capacitors at n1 and n2 the span was only 1.36:1,
because n3 then moved over a range where it hardly set the phase. With
n1 near 2p and n2 at p the span reached 1.93:1, and the n3 range was
placed across the equal-pole point. With the feedback tail fixed at 2.5 mA
the fraction of threshold at the top Q code fell from 0.93 to 0.63 across
the codes, because the threshold rose at the top code. The feedback tail
now rises with the code (2.0 mA plus three times the followers' increase),
and the two follower units a side halve the emitter resistance that
limited the n3 range.

3 Q PMOS too weak
=================

An sg13_hv_pmos of 2 to 10 um across n2 moved the loop gain by under 10%
with its gate at ground, because its threshold leaves little overdrive at
an n2 level near 1.25 V. The device is now 60 um wide (12 fingers), which
moves the fraction of threshold from 0.94 to 0.65 over vq from 0.6 V to
0 V. Its capacitance forms part of the n2 pole, and the centre frequency
moves by up to 13% over the Q range, which the trim search follows.

4 Frequency DAC loaded n3
=========================

With pl_fdac's switched cells on the follower emitters, the tune curve at
tt ran from 3.4 to 4.7 GHz. The switch drains and the stacks that an on
switch connects put 0.14 pF on n3 at code 0 and 0.42 pF at code 31, more
than C3 itself, and the load grew with the code against the rising gm.
Narrower switches only reached 4.4 to 6.8 GHz. A plain NMOS mirror between
the cells and n3 had no current into its diode, because the cells sink.
The fix is a PMOS turn-around and an NMOS mirror a side, so n3 sees one
drain of 23 fF at every code, and C3 was reduced to keep the pole.

5 Frequency law steps
=====================

The first law (90 uA offset, 10 uA a lower bit, a 170 uA step at trim_f4
and 25 uA more a lower bit above it) gave steps of 11% at the bottom and
13% after code 16, because fc follows I_f to a power of only 0.29 at the
bottom and 0.17 at the top. The law was re-fitted to the measured curve
(79 uA offset, 8.75 uA and 23.2 uA cells, an 18-cell step), which gives
FIGURE_RANGE at tt with a largest step of FIGURE_STEP. A two-segment law
cannot follow that curve with every step below 3% over a 1.75:1 span, and
a random search over a four-segment law (cells gated by trim_f3 as well)
gained only 0.1 percentage point, so it was not built.

6 Noise figure above 12 dB
==========================

The trimmed NF at tt is FIGURE_NF against 12 dB. A .noise breakdown at the
7.5 GHz codes gives noise factor contributions (both sides) of 3.7 from the
feedback pair, 3.5 from pl_gain's pair, 2.9 from the feedback followers,
2.8 from the CB pair, 1.45 from R1, 1.3 from the feedback degeneration,
1.3 from the follower mirrors and 1.0 from the source. The CB pair, the
followers and the mirrors take more than the budget of the architecture,
section 4.5, assumed. The row stays pending.

7 Input compression
===================

P1dB at tt is FIGURE_P1DB against -36 dBm. At -40 dBm, 7.2 GHz and 15 dB
of S21 the followers' base-emitter swing is 17 mV, n1 swings 32 mV
differential at pl_gain's undegenerated pair and the feedback pair sees
27 mV differential. At -36 dBm the followers' swing reaches about 1 VT,
which alone costs about 12% of their fundamental against the 4% that a Q
near 9 allows. This confirms the later review's case that scaling the
followers' current with C3 cannot help. The row stays pending, and the
fallback of the architecture, section 1, is the next attempt.
