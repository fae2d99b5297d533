.. ----------------------------------------------------------------------
.. failures.rst: design failures met, with cause and fix
.. ----------------------------------------------------------------------

==========================
pesto-loop design failures
==========================

Each note gives what failed, its cause and the fix, or says that the
failure is still open. Figures are on the schematic at tt unless stated,
and each names the bench or run that made it.

1 Choice of the tuning scheme
=============================

The scheme of the architecture, section 1 (a third pole at the MIM-loaded
emitters of the feedback followers, moved by their current) was built
first and judged by the criteria of that section. Table 1 gives the
figures of the sign-off run that the README records (a clean clone of
commit b2f3f6e) and of the tunesweep bench at tt. The scheme meets the
span, the threshold and the spread. It misses the largest step, NF and
P1dB, so its acceptance is still open.

.. csv-table:: Table 1. Acceptance figures of the follower-pole scheme
   :header: "Criterion", "Needed", "Measured", "Bench"
   :widths: 30, 14, 26, 30

   "span of fc over the codes, tt", "1.8:1", "1.78:1 (5.36 to 9.56 GHz)", "tunesweep"
   "largest step, tt", "below 3%", "3.55%", "tunesweep"
   "top Q code below threshold", "every code and corner", "0.95 at fast", "loopgain"
   "loop-gain spread, codes and corners", "within 1.5:1", "0.68 to 0.95, or 1.39:1", "loopgain"
   "NF, tt", "11.5 dB", "12.33 dB", "trim"
   "P1dB, tt", "-35 dBm", "-41.6 dBm", "p1db"

The fallback of the same section (a third gain stage in place of the
followers) was tried once in a transistor-level exploration outside the
sign-off. A degenerated npn13G2 pair (4 units a side, 4 mA, 115 ohm
emitter resistors, 110 ohm loads) took the followers' place at one fixed
frequency, with every other block unchanged. At 6.7 GHz and S21 of
15.3 dB (1.0 GHz bandwidth) it compressed 1 dB near -38.5 dBm, against
about -40 dBm for the follower scheme at the same bandwidth. The fallback
alone therefore does not reach -36 dBm either, because pl_gain's pair and
the feedback pair also compress (section 8). It is not built, and its
tuning by switched loads is not tried.

2 Pole placement and the feedback tail
======================================

A first exploration of the core with ideal bias placed n1, n2 and n3 by
hand. With small MIM capacitors at n1 and n2 the span was only 1.36:1,
because n3 then moved over a range where it hardly set the phase. With
n1 near 2p and n2 at p the span reached 1.93:1, with the n3 range placed
across the equal-pole point. With the feedback tail fixed, the fraction
of threshold at the top Q code fell from 0.93 to 0.63 across the codes,
because the threshold rose at the top code. The feedback tail now rises
with the code, and two follower units a side halve the emitter
resistance that limited the n3 range.

3 Q PMOS too weak
=================

An sg13_hv_pmos of 2 to 10 um across n2 moved the loop gain by under 10%
with its gate at ground, because its threshold leaves little overdrive at
an n2 level near 1.25 V. The device is now 60 um wide, which moves the
fraction of threshold from 0.94 to 0.65 over vq from 0.6 V to 0 V. Its
capacitance is part of the n2 pole, and fc moves by up to 13% over the Q
range, which the trim search follows.

4 Frequency DAC loaded n3
=========================

With pl_fdac's switched cells on the follower emitters, the tune curve
ran from 3.4 to 4.7 GHz. The switch drains and the stacks that an on
switch connects put 0.14 pF on n3 at code 0 and 0.42 pF at code 31, more
than C3 itself, and the load grew with the code against the rising gm.
Narrower switches only reached 4.4 to 6.9 GHz. A plain NMOS mirror
between the cells and n3 had no current into its diode, because the
cells sink. A PMOS turn-around and an NMOS mirror a side now leave one
drain of 23 fF on n3 at every code, and C3 was reduced to keep the pole.

5 Frequency law steps
=====================

The first law (90 uA offset, 10 uA a lower bit, a 170 uA step at trim_f4
and 25 uA more a lower bit above it) gave steps of 11% at the bottom and
13% after code 16, because fc follows I_f to a power of only 0.29 at the
bottom and 0.17 at the top. The law was re-fitted to the measured curve
(79 uA offset, 8.75 uA and 23.2 uA cells, an 18-cell step). A
two-segment law cannot follow that curve with every step below 3% over a
1.75:1 span, and a search over a four-segment law (cells gated by
trim_f3 as well) gained only 0.1 percentage point, so it was not built.
The largest step is 3.55% at tt.

6 Top Q code above threshold
============================

After R1 and the feedback degeneration were raised (section 7), the
loop-gain bench gave 1.04 of threshold at tt and 1.06 at fast at the top
Q code, so the loop would oscillate there. R2 was lowered from 110 to
96 ohm, with CN2 raised to keep the n2 pole, which gives 0.95 at
fast and 0.68 of threshold at slow.

7 Noise figure above 12 dB
==========================

A .noise breakdown at the 7.5 GHz codes gave a noise factor of 21 (NF
13.3 dB) with R1 at 100 ohm and 24 ohm a feedback unit. The largest
shares (both sides) were the feedback pair (3.7), pl_gain's pair (3.5),
the followers through G_fb (2.9), the CB pair (2.8), R1 (1.5), the
feedback degeneration (1.3) and the follower mirrors (1.3). R1 was
raised to 150 ohm and the degeneration to 48 ohm a unit, with the
feedback tail scaled by two thirds, which lowers G_fb and with it every
share that reaches n1 through it. That gave a noise factor near 17. The
trimmed NF is now 12.52 dB worst over the corners, so the row stays
pending. The CB pair's share is about twice what the architecture,
section 4.5, assumed.

8 Input compression
===================

At -40 dBm, 7.2 GHz and 15 dB of S21 the followers' base-emitter swing
was 17 mV, n1 swung 32 mV differential at pl_gain's undegenerated pair
and the feedback pair saw 27 mV differential. At -36 dBm the followers'
swing reaches about 1 VT, which costs about 12% of their fundamental
against the 4% that a Q near 9 allows. This confirms the later review's
case that scaling the followers' current with C3 cannot help. The change
of section 7 lowers Q at 15 dB of S21 to about 7, which gained about
1 dB. P1dB is now -41.6 dBm worst over the corners, so the row stays
pending.

9 Code changes in transient benches
===================================

The first transient benches stepped the trim pins from 0 at 100 ps and
waited 10 ns. The Q DAC then still moved (vq settles in about 150 ns,
because its cells run at 2.2 uA into the large Q PMOS gate), so the
supply current read 38 mW instead of 28 mW, the kick at fast read a ring
ratio of 1.1, and the p1db bench rejected its own first step. The pins
now hold their code from the operating point on, as on the tester, and
the settle bench steps them with real edges and measures the settling.

10 Operating point at fast
==========================

At fast, the operating point failed at some codes (frequency code 12 in
the tune sweep, code 4 in a trim search) after gmin and source stepping.
The nodes inside switched-off DAC stacks have no DC path but leakage. A
1 Gohm shunt from every node to ground (1.5 nA at the supply) makes every
run converge, and it is set once for every simulation in the sign-off
configuration. The behavioural drive sources of the trim deck also
stalled the operating point, so they now stand only in its transient
deck.
