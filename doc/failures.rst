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
an n2 level near 1.25 V. The device was made 60 um wide, which moved the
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
trimmed NF of the first circuit was 12.52 dB worst over the corners, so the row stayed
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
1 dB. P1dB of the first circuit was -41.6 dBm worst over the corners, so the row stayed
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

11 Compression with the gain inside the loop
============================================

The first circuit compressed near -41 dBm because every loop device
carried the circulating current on too little bias, and the 32 ohm output
resistors cost 3.3 dB after the loop, so the trim had to run Q near 7.
The revision was sized on a copy of the core with ideal tuning currents
and an ideal Q gate voltage at tt (exploration outside CI, P1dB from the
same staircase as the p1db bench). Table 2 gives the steps.

.. csv-table:: Table 2. Compression steps on the exploration copy, 7.5 GHz, tt
   :header: "Change", "Q at the trim", "P1dB", "NF"
   :widths: 46, 14, 14, 14

   "first circuit's core, output resistor shorted, bandwidth bound 1.4 GHz", "5.4", "-36.3 dBm", "11.6 dB"
   "pl_gain 8 units, 6 mA, 96 ohm rsil load, no degeneration", "9.0", "-42.0 dBm", "11.3 dB"
   "the same with a 160 um Q device", "5.4", "-36.4 dBm", "11.4 dB"
   "pl_gain on a 100 ohm rppd load with 56 ohm of rppd a unit", "5.6", "-34.0 dBm", "11.6 dB"
   "feedback pair 4 units, twice the tail", "6.1 to 6.5", "-34.3 to -36.1 dBm", "11.9 to 12.5 dB"
   "followers 6 units a side (8.5 GHz target)", "6.4", "-34.2 dBm", "11.5 dB"

With the output resistor shorted, S21 at the bandwidth bound is set by
the feedback transconductance, so a larger feedback pair raised Q at
15 dB and cost both compression and noise. The feedback pair keeps
2 units a side, with 29 ohm of rsil a unit, against the 4 units of the
revised plan.

The breakdown at -36 dBm on the exploration copy at the 7.5 GHz trim,
from the node swings, is about 0.07 for the CB pair, 0.32 for the
feedback pair, 0.39 for pl_gain's pair and 0.52 for the followers, as
signal current over bias. pl_gain and the followers stay above the 0.3
that the revised plan aims at, and the followers cannot go below it at
their own pole. The transistor figures of the final circuit are in
section 15.

12 ΔVBE references for the loop tails
=====================================

The loop tails were built on ΔVBE references (CB sinks and feedback
tail over rsil, pl_gain's tail over rppd, cores of 8 against 64 units
with a start-up from iref), so that gm times each load would be a ratio.
On transistors this widened the loop-gain spread at the locked corners.
Table 3 gives the fraction of the oscillation threshold at the top Q
code over frequency codes 0, 15 and 31, from the loopgain bench (nominal
part, the locked corners and the crossings of the crossings run).

.. csv-table:: Table 3. Fraction of threshold at Q code 15, least to largest
   :header: "Corner", "ΔVBE tails", "iref tails"
   :widths: 40, 20, 20

   "slow (ss, wcs, -40 C, 1.43 V)", "0.42 to 0.61", "0.62 to 0.82"
   "fast (ff, bcs, 85 C, 1.58 V)", "0.81 to 1.02", "0.67 to 0.87"
   "ss, wcs, 85 C, 1.43 V", "0.56 to 0.81", "0.55 to 0.78"
   "ff, bcs, -40 C, 1.58 V", "0.76 to 0.89", "0.75 to 0.90"
   "ss devices, bcs passives, 27 C", "0.47 to 0.74", "0.44 to 0.71"
   "ff devices, wcs passives, 27 C", "0.95 to 1.10", "1.01 to 1.16"

With ΔVBE tails the trim at slow found the bandwidth above 1.4 GHz at
every Q code, the kick at fast rang at 0.85 of its first swing, and
T0 at Q code 15 ran from 6.4 (slow) to 11.7 (fast). The references take
out the temperature term of gm, which in the locked corners cancelled
the device corner (wcs devices with cold, bcs with hot). What remains is
the device corner: the emitter resistance, and the sinks, whose unit
current runs from 43.6 uA at 0.2 V to 63 uA at 1.2 V, so that each tail
follows its own node's VBE. The tails are back on iref, which the loop
tolerates at every locked corner and at three of the four crossings. ff
devices with wcs passives at 27 C stay above threshold with either
bias (section 16). With no self-biased block left, no start-up bench
stands. The ΔVBE bias also tripled the time of an AC run of the macro
(139 npn13G2 devices).

A blend of iref and the rppd reference for the followers' current was
tried for the drift of fc. With half of each, code 31 at slow reached
only 7.84 GHz against the 8.67 GHz of the tune row, because the
follower current then falls when cold. The followers' reference is
iref, and the drift stays (section 16).

13 DAC size and simulation time
===============================

The first hand-drawn DACs placed every unit as a five- or ten-device
series stack with its own switch, which took pl_fdac and pl_qdac from
231 to 999 devices and an AC run of the macro from 2.5 s to 13 s,
mostly in the operating point. pl_fdac now has one DAC for both
followers (mirrored to ifp and ifn, and twice into the feedback tail),
one long device a unit cell and one switch chain a group (126 devices).
The Q cell is one long device behind its switch.

The first Q cell with one w=2.7u l=5u device carried 2.3 times the
current of the old stack, so the replica resistor pulled vrep down and
vq stayed between 0.06 and 0.09 V at every code. The trim then found
the bandwidth above 1.4 GHz at every Q code. The cell is now w=1.2u per
finger, and vq runs from 0.17 V at code 0 to 0.45 V at code 14 and
1.0 V at code 15 at tt, within 20 mV of the old cells.

14 Frequency law and Q range
============================

With the new core the old two-segment law reached steps of 3.8% at
codes 16 and 17. The DAC is now four segments, selected by trim_f4 and
trim_f3, with a least step of 1, 2, 3 and 7 unit cells, following the
measured curve, which needs about 7% more current a code for even steps
in fc.

With the 160 um Q device the trim at tt landed at Q code 0 for the
6.5 GHz target with S21 of 16.0 dB, so the lowest loop gain was not low
enough. The device was made 320 um wide, and then 400 um, because at
slow the 6.5 GHz trim still landed at Q code 0 with P1dB of -36.0 dBm.
At 400 um it lands at Q code 6 there, with -35.8 dBm.

The bandwidth bound of 1.4 GHz, read by tones at the target and
0.7 GHz either side, let the swept bandwidth reach 1.49 GHz at fast,
because the response is lopsided. The bound was set to 1.3 GHz, and
section 17 gives the final reading.

15 Noise at fast and the feedback tail
======================================

With 1.17 mA of fixed feedback tail the NF at fast was 12.44 dB at the
8.5 GHz target (trim bench, nominal part). The fixed tail's collector
noise reaches n1 directly. Table 4 gives the trials at fast.

.. csv-table:: Table 4. Noise trials at fast, nominal part
   :header: "Change", "NF, worst target", "Note"
   :widths: 40, 16, 40

   "none", "12.44 dB", ""
   "followers 8 units a side", "12.32 dB", ""
   "feedback degeneration 29 to 37 ohm a unit", "12.22 dB", ""
   "fixed tail 0.8 mA", "11.91 dB", "loop gain and the top of the range fall at slow"
   "fixed tail 0.8 mA, pl_gain degeneration 45 ohm, 8 followers, top segment 7 cells", "11.82 dB", "code 31 at slow 8.62 GHz"

The circuit kept the last line with unit cells 5% larger, and section 17
gives the changes made after the first clean-clone sign-off. Table 5
gives the final circuit's figures from the sign-off run that the README
records (a clean clone of commit f2b1908), with S21 over the ten seeds.

.. csv-table:: Table 5. Final circuit in the sign-off run
   :header: "Figure", "tt", "slow", "fast"
   :widths: 40, 16, 16, 16

   "P1dB, worst target", "-35.26 dBm", "-35.79 dBm", "-35.47 dBm"
   "NF, worst target", "11.50 dB", "10.77 dB", "11.98 dB"
   "S21 at the trimmed centre, 10 seeds", "14.45 to 15.62 dB", "13.56 to 15.61 dB", "14.48 to 16.29 dB"
   "bandwidth at 7.5 GHz", "1.35 GHz", "1.24 GHz", "1.26 GHz"
   "fc at codes 0 and 31", "5.30, 9.40 GHz", "5.05, 8.81 GHz", "5.70, 10.23 GHz"
   "largest step of the tune curve", "2.78%", "2.75%", "2.83%"
   "fraction of threshold at Q code 15", "0.69 to 0.86", "0.61 to 0.77", "0.65 to 0.83"

The margins that the revised plan aims at (P1dB at -35 dBm and NF at
11.5 dB) are missed at every corner for P1dB and at fast for NF.


16 Crossings
============

The locked corners pair slow devices with cold and fast devices with hot.
`make crossings` runs the tune, kick, loopgain, drift, power, settle and
powerup benches and the nominal trim at nine corners that cross them,
and records every figure in doc/crossings.csv (run on commit 4a6e126, with
the same circuit as the sign-off run of f2b1908). Table 6 holds the
acceptance figures of the revised plan at tt, from the sign-off run, and
at the four crossings that it names.

.. csv-table:: Table 6. Acceptance at tt and the crossings, nominal part
   :header: "Corner", "fc at codes 0 and 31", "kick at Q code 15", "threshold fraction at Q code 15", "trim"
   :widths: 22, 18, 14, 18, 28

   "tt", "5.30, 9.40 GHz", "0.004", "0.69 to 0.86", "all three targets, S21 14.5 to 15.6 dB over the seeds"
   "ss, wcs, 85 C, 1.43 V", "3.83, 6.85 GHz", "0.012", "0.50 to 0.69", "6.5 GHz at 15.0 dB, 7.5 and 8.5 GHz out of range"
   "ff, bcs, -40 C, 1.58 V", "7.90, 13.75 GHz", "0.040", "0.74 to 0.86", "6.5 GHz out of range"
   "ss devices, bcs passives, 27 C", "5.19, 9.27 GHz", "0.082", "0.44 to 0.66", "all three targets, S21 14.7 to 15.8 dB"
   "ff devices, wcs passives, 27 C", "5.37, 9.51 GHz", "1.00", "0.95 to 1.12", "all three targets, S21 15.0 to 15.2 dB, but the top Q code rings"

Three of the four crossings miss a criterion. The two crossings of
temperature against process miss coverage, because fc moves about +18%
at -40 C and -12% at 85 C after a 27 C trim (drift bench) and the span is
1.8:1. ff devices with wcs passives reach more loop gain than the Q
device's off state allows, so the top Q code rings, and the loop-gain
spread at the top Q code over the crossings is 0.44 to 1.12 of threshold,
against the 1.3:1 that the plan asks for. The ΔVBE tails of section 12
did not narrow this spread (section 18). At the other crossings the trim met every
target, with an NF of 12.15 dB at ff, 85 C, 1.43 V and 12.67 dB at tt and
85 C, above the 12 dB that the locked corners meet. The own rows
tune_low_temps, tune_high_temps, fc_drift and loop_margin_reach print the
locked corners' share of these misses in every sign-off.

Two more crossings pair each device corner with the temperature that the
locked corners do not give it. With ff devices and wcs passives at -40 C
and 1.58 V code 0 sits at 6.69 GHz, and the 6.5 GHz trim ends 2.43% high
with S21 of 16.6 dB. With ss devices and bcs passives at 85 C and 1.43 V
code 31 reaches 8.10 GHz, and the 8.5 GHz trim reaches only 12.44 dB of
S21 at an NF of 13.1 dB. Supply power stays between 26.0 and 33.6 mW over
the nine crossings. After a code change the supply current and the Q
gate settle within 240 ns (settle bench). After a 100 ns vcc ramp from
0 V the macro settles within 57 to 235 ns, the longest at ss devices with
bcs passives at 85 C, where the Q gate at code 15 is the slow node. The
kick after the power-up run decays at every crossing except ff devices
with wcs passives at 27 C and at -40 C, where the top codes ring as in
section 18, and where at -40 C the ringing loop keeps the supply current
from settling within 1% for 319 ns.

17 S21 over the mismatch seeds
==============================

The first clean-clone sign-off of the revised circuit ended with two
S21 rows missed by single seeds: 17.20 dB at the 7.5 GHz target at fast
and 12.46 dB at the 8.5 GHz target at slow. At fast the bandwidth bound
held the trim at a Q code whose S21 was about 16.3 dB on the nominal
part, and the Q steps there are about 1 dB, so one seed landed above
17 dB. At slow the 8.5 GHz target needed frequency code 31 and Q code 15
together.

pl_gain's degeneration went from 45 to 36 ohm of rppd a unit, which
raised the loop gain about 10% and lifted the 8.5 GHz trim at slow to
14.2 dB or more. A larger R2 (110 ohm) did the same for the top Q code,
but it lowered n2 by 30 mV against the Q DAC's rsil replica level, so
the Q device grew weaker at slow and the 6.5 GHz trim there stayed at
17.6 dB at Q code 0. It was not kept. The fixed feedback tail went from
0.8 to 0.9 mA, which lowers S21 at a given Q, at the cost of 0.15 dB
of NF at fast.

The bound now reads its two tones about the swept peak of each code pair,
not about the target. Tones about the target let the swept bandwidth
reach 1.52 GHz in one seed whose peak lay 0.8% below the target, and a
2 GHz wide response centred 6% off the target read as narrow. With tones
about the peak the bound is back at the 1.4 GHz of the plan, S21 at
7.5 GHz at fast stays at 16.2 dB or less over the ten seeds, and the
swept bandwidth at 7.5 GHz stays at 1.43 GHz or less over every seed of
the three corners (trim bench, 33 trims).

One trim transient at fast failed with "time is not strictly
increasing". Near the stop time ngspice took steps below a femtosecond,
which the default nine digits of wrdata print as equal times. The trim
now sets numdgt to 15 in its run folder, and a unit test writes times a
femtosecond apart and reads them back distinct.

18 Top Q code at the crossings
==============================

ff devices with wcs passives at 27 C reach 0.95 to 1.12 of the
oscillation threshold at Q code 15 (section 16), and ring at frequency
code 15. To find what sets this, the loopgain bench was run at 27 C and
1.5 V with one model set moved at a time (nominal part, commit 23fddef).
For the HBT rows the kit's corner factors were applied one group at a
time. Table 7 gives the fraction of threshold at Q code 15.

.. csv-table:: Table 7. Fraction of threshold at Q code 15, one model set moved
   :header: "Model set", "Code 0", "Code 15", "Code 31"
   :widths: 40, 14, 14, 14

   "all typical", "0.687", "0.863", "0.802"
   "rsil wcs", "0.780", "0.944", "0.849"
   "rppd wcs", "0.716", "0.892", "0.821"
   "every resistor wcs", "0.815", "0.978", "0.871"
   "every resistor bcs", "0.559", "0.741", "0.723"
   "HBT bcs", "0.798", "0.971", "0.882"
   "HBT wcs", "0.593", "0.770", "0.732"
   "HBT wcs, series resistances only", "0.636", "0.794", "0.738"
   "HBT wcs, capacitances and transit time only", "0.658", "0.852", "0.807"
   "MOS ff", "0.721", "0.874", "0.799"
   "MOS ss", "0.652", "0.851", "0.804"
   "MIM wcs", "0.706", "0.871", "0.799"

R1 in rsil and the HBT series resistances set most of the spread, and the
two add at ff devices with wcs passives. The weakest cases are ss devices
with bcs passives, where the trim needs Q code 15 for the 7.5 and 8.5 GHz
targets (S21 of 15.8 and 14.7 dB), and slow, where the 8.5 GHz target
needs frequency code 27 at Q code 15 (13.56 dB over the ten seeds). A
lower top Q code scales every corner alike, so it cannot take ff devices
with wcs passives below threshold without losing those targets.

Tail currents that track the corners were tried on an exploration copy of
the netlists, with the CB sinks, pl_gain's tail and the fixed feedback
tail fed from their own reference current a corner (ideal sources, not
part of the design). All three tails moved by 10% move the fraction at
code 15 by 6%, because the degeneration that compression needs makes the
gain a weak function of current. Table 8 gives the range over codes 0,
15 and 31 for three references: iref as built, tails inversely
proportional to their load's resistor (the passive corner only), and
tails that hold each stage's transconductance times its load at its
typical value, with the HBT emitter resistance taken in (a
constant-gain reference, computed a corner from the kit's factors),
with and without its temperature term.

.. csv-table:: Table 8. Fraction of threshold at Q code 15 with tracking tails
   :header: "Corner", "iref", "passives only", "constant gain", "constant gain over process only"
   :widths: 30, 14, 14, 14, 18

   "ff, wcs, 27 C, 1.5 V", "0.95 to 1.12", "0.90 to 1.05", "0.84 to 0.96", "0.84 to 0.96"
   "ff, wcs, -40 C, 1.58 V", "0.91 to 1.13", "0.87 to 1.06", "0.74 to 0.90", "0.84 to 1.05"
   "slow", "0.61 to 0.77", "0.54 to 0.68", "0.43 to 0.55", "0.65 to 0.79"
   "ss, bcs, 27 C, 1.5 V", "0.44 to 0.66", "0.47 to 0.70", "0.51 to 0.77", "0.51 to 0.77"
   "ss, bcs, 85 C, 1.43 V", "0.38 to 0.66", "0.41 to 0.70", "0.44 to 0.81", "0.41 to 0.74"
   "fast", "0.65 to 0.83", "0.72 to 0.91", "0.71 to 0.91", "0.63 to 0.82"

No reference holds every crossing. Tracking the passives alone leaves
ff devices with wcs passives above threshold and lowers slow. A
constant-gain reference takes ff devices with wcs passives at 27 C below
threshold, but with its temperature term slow falls to 0.43 to 0.55, and
without it ff devices with wcs passives at -40 C stay at 1.05. Even that
reference leaves the low-frequency loop gain at code 15 at 13.3 for ff
devices with wcs passives against 11.4 at tt, because the followers, the
CB pair and R1's other loads are outside its formula, and the threshold
moves from 13.1 to 14.0 between the two. With the ΔVBE tails of
section 12 this makes three recorded attempts. The top Q code at ff
devices with wcs passives stays listed on signoff/pending as out of reach
for the follower-pole scheme with its best figure, 0.95 to 1.12 of
threshold (kick 1.00 at frequency code 15, iref tails). Every locked
corner holds it, at 0.61 to 0.86.

19 Power-up bench
=================

The first power-up bench read every crossing as quiet, ff devices with
wcs passives included, where the kick bench rings. Its kick came half-way
up the supply ramp, before the loop was biased, and gear integration with
20 ps steps damped the ring that remained. The kick now comes after the
bias has settled, and the transient uses trapezoidal steps of at most
5 ps, so that ff devices with wcs passives ring at 1.00 there as in the
kick bench. Its first window closed 199 ns after the ramp, shorter than
the 300 ns of its own row, and at ss devices with bcs passives at 85 C
the Q gate had not settled by then (it settles at 235 ns). The kick is now
at 420 ns, so the window covers the row.

The ramp first sat in the shared fixture as a piecewise-linear supply for
every bench. Its breakpoints moved the trim's kick reading of a growing
test ring by 3%, so the ramped source is now chosen only where a bench
asks for it.


20 Extraction of the drawn core
===============================

The first extraction of pl_input, pl_gain and pl_qctl moved the centre
frequency at Q code 8 down by 13.6% against the schematic at tt (tune
bench, 9.59 to 8.28 GHz at frequency code 31 and 5.41 to 4.66 GHz at
code 0, the schematic without the n1 and fb estimates), and frequency code 31 at slow fell to 7.82 GHz, below the
8.67 GHz of the tune row. The wiring caused it. The same extracted
netlists with their wiring capacitors removed gave 9.92 GHz, 3.5% above
the schematic, because the kit's MOS model simulates an extracted device
finger by finger with pre_layout=0 and so with less overlap capacitance.
The drawn wiring adds about 56 fF to n1 (the collector buses of the 16
common-base units and the bases of the gain pair, with the n1p to n1n
coupling counted twice), about 105 fF to n2 (most of it the coupling
between the 81 source and drain strips of the Q device), and about
35 fF to n3 and fb together, where the estimates had 8, 10, 15 and 6 fF.
A 40 fF step on each node of the schematic moved code 31 by -6.3% on n1,
-3.9% on fb, -2.6% on n3 and -1.7% on n2, so n1 carries most of it.

The fix takes the drawn wiring out of the tank capacitors: CN1 from 9.9
to 8.2 um a side, CN2 from 21.2 to 19.6 um and C3 from 10.05 to 8.95 um.
On the extracted core the tune bench then gives 8.96 GHz at code 31 at
slow (the schematic had 8.81 GHz), and the trim at tt meets every
trimmed row with its 10 seeds. The estimates for n1 and fb are removed
from the wire-load subcircuit. Those for n2, the follower outputs and
the feedback tail stay, as the links to pl_outbuf and pl_fdac, which are
not drawn.

The kit's rppd PCell draws no body shorter than 0.5 um, which the DRC
deck also asks for (Rppd.e), so the 0.45 um degeneration resistor of
pl_gain could not be drawn, and LVS failed. It is now 5.35 um wide and
0.5 um long, 37.38 against 37.37 ohm at tt, and the schematic follows.

The first device script lost the inner cell of the kit's npn13G2 when it
copied it, which left only the ring and pSD, and a PCell name that the
kit does not know ended the script with exit status 0. The copy is now
flattened, and every failure of the script exits 1.

On the extracted core the sign-off of the whole filter first took 1254 s
and 116 CPU-minutes, against 574 s on the schematic. Magic extracts each
MOS finger as its own device, so the Q device became 80 PSP instances,
the gain tail 60 and the input sinks 16, and every operating point of
the trim's 78 AC runs a part paid for them. The netlist that is signed
off is now Magic's with the fingers of one device merged by multiplier
(make extract). The kit's mismatch model scales with the multiplier, and
the nominal trim at tt gives the same NF, S11 and bandwidth to four
digits, in 6.7 instead of 10.4 CPU-minutes. The kick bench ran with
2 ps steps and now runs with 5 ps, which reads 0.998 at ff devices with
wcs passives, where 2 ps read 1.00, and a third of the time.

One mismatch sample at fast stopped its trim, because the sparse solver
reported a missing pivot inside gmin stepping that then completed. The
node pair named was inside a dummy npn13G2, whose four terminals all sit
on vss, so that its junctions carry no current. The trim already took a
singular matrix inside completed stepping as recovered, and it now takes
the missing pivot, the same event, alike.

Two binding rows that the schematic met are missed on the extracted core
in the sign-off run of the whole filter, and stand on the pending list.
The NF at the trimmed 8.5 GHz codes at fast is 12.001 dB against 12 dB
(11.98 dB on the schematic). A noise run at those codes with every
device's share shows the four feedback units at about 40% of the output
noise, their collector noise landing on n1, the gain pair at about 20%,
the input sinks at about 13% and R1 at about 7%. S21 at the trimmed
8.5 GHz codes is 12.85 dB in one of the 10 seeds at slow (sample 3).
That part needs frequency code 29 at Q code 15, the top one, and the
neighbouring code 28 reaches 13.40 dB at 0.89% below the target, while
the trim kept the code whose fc lies nearer. A part that stays below the
S21 level at the top Q code now takes the frequency code on the other
side of the target, when its fc lies within 1% of the target and its
peak is higher. The trim at slow then gives 13.40 dB in that seed and
keeps every other seed's codes.

The NF miss has no fix yet. The same noise run with the wiring
capacitance of rf_inp and rf_inn removed from the extracted pl_input
reads 0.043 dB less input noise, so a shorter input bus can win back the
0.02 dB that extraction added but leaves no margin. A real margin needs
less noise from the feedback units, whose current is the tuning current
and is highest at 8.5 GHz.

Narrower input buses with wider gaps to vcb were tried on pl_input. They
cut the wiring of rf_inp from 36 to 33 fF only, because most of it lies
in the emitter straps, the sinks' drain bars and the base straps beside
them, so the layout was left as it was.

Source resistors of 100 ohm under the follower sinks of pl_fdac (50 ohm
under the tail mirror) were tried on a copy of the extracted netlist.
They lower the input noise at the trimmed 8.5 GHz codes at fast by
0.044 dB, but at slow and frequency code 31 the follower outputs sit at
0.22 V, where the sink has 0.03 V above its saturation voltage, and the
75 mV drop puts it in triode. The schematic was left as it was, and the
NF row stands on the pending list after these two trials.

make crossings was run again on the extracted core, with the reduced tank
capacitors, the 0.5 um rppd and the new trim rule (doc/crossings.csv).
Power, settling and power-up hold at every crossing where the loop does
not ring, and the power-up time falls by 10 to 25% everywhere. The
crossings that failed on the schematic fail as before, two of them worse.
ff devices with wcs passives at -40 C and 1.58 V now trim 6.5 GHz 4.33%
high (2.43% on the schematic), because their code 0 lies at 6.81 GHz.
ss devices with bcs passives at 85 C and 1.43 V now trim 8.5 GHz 2.19%
low (0.07%), because their code 31 lies at 8.01 GHz, with S21 of
12.48 dB and NF 13.16 dB. One crossing fails that passed: tt at -40 C
trims 7.5 GHz to 17.18 dB of S21 against 17 dB (16.02 dB on the
schematic). The top Q code at ff devices with wcs passives reaches 0.94
to 1.10 of threshold at 27 C and 0.90 to 1.11 at -40 C, and still rings.


21 Noise figure with margin
===========================

The NF at the trimmed 8.5 GHz codes at fast was 12.001 dB on the drawn
core (section 20). A .noise run at those codes (frequency code 21, Q
code 11, nominal part, extracted core of commit 9c90365) listed every
device's share of the output noise. It was run by hand with ngspice's
per-device noise output, outside CI. Table 9 groups the shares.

.. csv-table:: Table 9. Output noise at fast, trimmed 8.5 GHz codes, 2-unit feedback pair
   :header: "Contributor", "Share"
   :widths: 60, 14

   "feedback units, base resistance", "21.3%"
   "feedback units, collector shot noise", "10.9%"
   "feedback units, emitter resistance", "4.3%"
   "feedback followers", "12.6%"
   "R1", "11.9%"
   "source resistors", "7.7%"
   "common-base units", "7.5%"
   "pl_gain pair", "6.7%"
   "feedback degeneration", "6.6%"
   "follower mirrors in pl_fdac", "4.5%"
   "input sinks", "1.7%"
   "the rest (pl_gain degeneration and loads, feedback base resistors, Q device)", "4.3%"

The base resistance of the four feedback units is the largest single
term. Grouped by device, the input sinks make 1.7% here, not the 13%
that section 20 gives. At a fixed feedback transconductance G_fb, the
resistance and shot noise of a degenerated pair add up to about
4kT G_fb (1 - G_fb/2gm) and cannot be lowered, but the base resistance
falls with the number of units. The feedback pair now has 4 units a side
with 86 ohm of rsil a unit, which keeps G_fb at tt, and the common-base
array grows to 16 units a side, four times the feedback pair as the
specification states. Table 10 gives the trials, each a nominal trim on
the extracted core unless stated. Trials 2 and 3 changed a copy of the
extracted netlist without the wiring of the added units, and trials 9
to 14 changed device sizes in a copy of trial 8's extracted netlist
without redrawing them. Trial 12 was then drawn and signed off (below).

.. csv-table:: Table 10. Noise trials, nominal part
   :header: "Trial", "NF at fast", "P1dB at slow", "S11 at fast", "Note"
   :widths: 40, 10, 10, 10, 30

   "1 as drawn (2 feedback, 8 CB units)", "12.00 dB", "-35.87 dBm", "-16.0 dB", ""
   "2 4 feedback units, 86 ohm a unit, 8 CB units, netlist copy", "11.64 dB", "", "-16.0 dB", ""
   "3 trial 2 with 16 CB units, netlist copy", "11.56 dB", "-36.03 dBm", "-16.7 dB", "NF 11.11 dB at tt, 10.36 dB at slow"
   "4 16 CB and 4 feedback units drawn in one row, CN1 8.2 um", "11.95 dB", "", "-13.4 dB", "code 31 at slow 8.42 GHz, below the tune row"
   "5 trial 4 with CN1 6.3 um", "11.66 dB", "-36.29 dBm", "-13.4 dB", "code 31 at slow 8.95 GHz"
   "6 8 CB and 4 feedback units drawn, CN1 7.6 um", "11.57 dB", "-36.43 dBm", "-15.8 dB", ""
   "7 trial 5 with 8 output followers a side", "11.65 dB", "-35.86 dBm", "-13.4 dB", "6.5 GHz at slow stops at Q code 0 with 15.8 dB"
   "8 trial 7 with the Q DAC's fixed sink at 15.5 LSB", "11.65 dB", "-35.41 dBm", "-13.4 dB", "kept; code 31 at tt and 85 C 7.94 GHz"
   "9 trial 7 with the fixed sink at 16.5 LSB", "11.66 dB", "-35.01 dBm", "-13.4 dB", "8.5 GHz at slow needs Q code 15 on the nominal part"
   "10 trial 8 with 95 ohm a feedback unit", "11.51 dB", "", "-13.4 dB", "S21 at 7.5 GHz at fast 16.85 dB at the bandwidth bound"
   "11 trial 8 with the feedback base resistors doubled", "11.65 dB", "", "-13.4 dB", ""
   "12 trial 8 with CN1 5.2 um", "11.50 dB", "-35.39 dBm", "-13.5 dB", "code 31 at tt and 85 C 8.19 GHz; S21 at 7.5 GHz at fast 17.02 dB in one seed"
   "13 trial 8 with 86 ohm of rppd a feedback unit", "11.69 dB", "-34.25 dBm", "-13.4 dB", "code 31 at slow 8.64 GHz, below the tune row"
   "14 trial 13 with CN1 5.2 um", "11.60 dB", "-34.59 dBm", "-13.5 dB", "S21 at 7.5 GHz at fast 16.84 dB at the bound, 8.5 GHz at slow at Q code 15"

More units change how G_fb follows the corners, and that cost
compression first. With 2 units, half of each unit's emitter resistance
was the device's own, which follows the HBT corner, so G_fb was low at
slow. With 4 units the device's share is a quarter, and G_fb at slow
rose by about 7% (T0 at frequency code 15 and Q code 15 from 10.07 to
10.79, loopgain bench). The trim at slow then found 15 dB at a higher Q,
which cost 0.4 to 0.6 dB of P1dB (trials 3, 5 and 6). More degeneration
(trial 10) takes the noise further down, but S21 at the bandwidth bound
at fast then comes within 0.15 dB of 17 dB. Eight output followers a
side at the same 3 mA raise the gain after the loop by about 0.8 dB at
no cost in current, so the trim runs a lower Q at every corner. The 6.5
GHz trim at slow then stopped at Q code 0, and the Q DAC's fixed sink
went from 14.5 to 15.5 LSB, which lowers the loop gain at every code but
the top one.

The crossings run of trial 8 (make crossings, Table 12 below) showed
the tune range about 5% lower at 85 C than before, against 1 to 2.5% at
-40 C, so that
tt at 85 C no longer reached 8.5 GHz (code 31 at 7.94 GHz). At tt, code
31 moves by 1.31 times from 85 C to -40 C with 2 feedback units and by
1.36 times with 4 units on rsil, because rsil (+3100 ppm/K) now makes
three quarters of the feedback emitter resistance, and G_fb falls
further when hot. The same 4 units on rppd (trial 13) move only 1.27
times, but G_fb then follows rppd's corner, which is high at slow and
low at fast, so S21 at the 7.5 GHz bandwidth bound at fast comes within
0.2 dB of 17 dB and the 8.5 GHz trim at slow needs the top Q code
(trial 14). The degeneration stays in rsil.

CN1 at 5.2 um (trial 12) centres the tune range at tt again: code 31
reaches 8.19 GHz at tt and 85 C, code 0 sits at 6.24 GHz at tt and
-40 C, and the higher n1 impedance at the centre frequency takes NF at
fast a further 0.15 dB down. Its clean-clone sign-off run (commit
214c513) missed the s21_7g5 row at fast, with 17.02 dB in sample 5. The
higher n1 pole raises S21 at the 7.5 GHz bandwidth bound at fast, where
the trim must stop at Q code 12, to 16.03 to 17.02 dB over the seeds,
against 15.36 to 16.32 dB with 6.3 um. CN1 is back at 6.3 um (trial 8),
so tt at 85 C does not reach 8.5 GHz. The material of the feedback
degeneration and the n1 pole are the levers for the drift of fc over
temperature, which stands on the pending list.

The 16 CB units and the 42-unit row double the wiring on the input and
on n1 (rf_inp 38.7 to 70.9 fF, n1p 36.4 to 68.0 fF inside pl_input),
which CN1 makes up, and the worst S11 moved from -16.0 to -13.4 dB at
fast. The 8 CB units of trial 6 kept S11 at -15.8 dB, but they break the
specification's ratio and gained no compression. Doubling the feedback base resistors (trial 11) changed
nothing.

Table 11 compares the figures of the sign-off run of the whole filter
before and after the change, both on the extracted core with 10 seeds a
corner. The first column is the clean-clone run of commit 508fb27, whose
circuit 9c90365 keeps, and the second the clean-clone run of commit
f366f74.

.. csv-table:: Table 11. Sign-off figures before and after, worst over the targets and seeds
   :header: "Figure", "2 feedback units", "4 feedback units"
   :widths: 40, 22, 22

   "NF at tt, slow, fast", "11.50, 10.80, 12.00 dB", "11.10, 10.33, 11.65 dB"
   "P1dB at slow", "-35.87 dBm", "-35.41 dBm"
   "S21, least and greatest over the targets", "13.40 to 16.78 dB", "14.30 to 16.67 dB"
   "S21 at 8.5 GHz at slow", "13.40 dB and up", "14.57 to 15.07 dB"
   "worst S11 over the band", "-16.0 dB", "-13.4 dB"
   "bandwidth at 7.5 GHz", "1.27 to 1.37 GHz", "1.34 to 1.42 GHz"
   "kick at the top Q code", "0.023", "0.019"
   "least Rollett factor", "40.9", "8.5"
   "code 0 at fast, code 31 at slow", "5.63, 8.96 GHz", "5.29, 8.92 GHz"
   "fraction of threshold at Q code 15", "0.58 to 0.85", "0.56 to 0.89"
   "fc_drift, largest over the corners", "20.5%", "22.1%"
   "supply power at tt", "29.4 mW", "29.6 mW"

NF now meets 11.7 dB at every locked corner, and compression, S21 at
8.5 GHz at slow and the kick are better. S11 and the bandwidth at 7.5 GHz
lost margin, and the drift of fc over temperature grew by about 1.6
points. The 6.5 GHz trims at slow still end at Q code 0 in most seeds,
where S21 reaches 16.67 dB in one of them. The 20 added units make every
simulation of the macro about 12% slower (a nominal trim at tt took 81.6
against 72.5 s, the power-up bench at slow 551 against 492 s, each alone
on this machine).

make crossings was run on the kept circuit (the netlists of commit
f366f74, run on the work tree before it was committed) and
doc/crossings.csv holds its figures. Table 12 gives the trims at the
nine crossings against the run of section 20.

.. csv-table:: Table 12. Nominal trims at the crossings, 2 and 4 feedback units
   :header: "Crossing", "2 feedback units", "4 feedback units"
   :widths: 26, 37, 37

   "ss, wcs, 85 C, 1.43 V", "7.5 and 8.5 GHz out of range (code 31 6.95 GHz), NF 12.72 dB", "code 31 6.66 GHz, and the trim stops at 7.5 GHz where every Q code is wider than the bound"
   "ff, bcs, -40 C, 1.58 V", "6.5 GHz out of range, the trim stops", "6.5 GHz 15.7% high (code 0 7.52 GHz), 7.5 GHz at 19.43 dB"
   "ss devices, bcs passives, 27 C", "all targets, S21 14.35 to 15.66 dB, NF 11.95 dB", "all targets within 0.64%, S21 18.49 dB at 7.5 GHz and 17.13 dB at 8.5 GHz, NF 11.55 dB"
   "ff devices, wcs passives, 27 C", "all targets, NF 11.09 dB, top Q code rings", "all targets, S21 14.67 to 15.53 dB, NF 10.53 dB, top Q code rings"
   "ff devices, wcs passives, -40 C, 1.58 V", "6.5 GHz 4.33% high, top Q code rings", "all targets within 0.61%, S21 17.38 dB at 7.5 GHz, top Q code rings"
   "ss devices, bcs passives, 85 C, 1.43 V", "8.5 GHz 2.19% low at 12.48 dB, NF 13.16 dB", "code 31 7.69 GHz, and the trim stops where an operating point fails at 7.5 GHz"
   "ff, bcs, 85 C, 1.43 V", "all targets, NF 12.17 dB", "all targets, S21 15.09 to 15.52 dB, NF 11.77 dB"
   "tt, -40 C", "7.5 GHz at 17.18 dB", "all targets, S21 14.81 to 16.88 dB, NF 9.70 dB"
   "tt, 85 C", "all targets, NF 12.72 dB", "8.5 GHz 5.86% low at 13.21 dB (code 31 7.94 GHz), NF 12.03 dB"

NF falls by 0.4 to 0.7 dB at every crossing that trims, and at tt and
85 C it is 12.03 dB. Two crossings that trimmed every target no longer
do. tt at 85 C does not reach 8.5 GHz, because the tune range at 85 C
fell by about 5%. ss devices with bcs passives need the top Q code at
7.5 and 8.5 GHz, where the step from Q code 14 to 15 is now 4.7 dB of
S21 (13.81 to 18.49 dB), because the Q DAC's fixed sink of 15.5 LSB
leaves three fingers in the replica at code 14. Two trims stop instead
of printing their misses. At ss devices with bcs passives, 85 C and
1.43 V the operating point at frequency code 29 and Q code 12 failed
twice, the second time in a fresh ngspice, and at ss, wcs, 85 C, 1.43 V
the 7.5 GHz target lies above code 31 and no Q code brings the
bandwidth within the bound. The top Q code at ff devices with wcs
passives reaches 0.92 to 1.09 of threshold at 27 C and 0.92 to 1.13 at
-40 C and rings as before. Power, settling and power-up hold at every
crossing where the loop does not ring.

22 Supply-flat tuning current and a wider span
==============================================

At a fixed code fc moved +4.8% from 1.43 to 1.58 V at every locked
corner, and the span at tt was 1.80:1 (5.06 to 9.11 GHz, four
segments). This section covers C8 and C9 of the architecture's revision
for the operating range.

Where the supply moved fc
-------------------------

Copies of the tunesweep bench's netlist at tt, frequency code 16, with
ideal current sources in place of groups of sinks, measured the move of
fc from 1.43 to 1.58 V. They were run by hand outside CI, at tt only
(Table 13).

.. csv-table:: Table 13. Move of fc from 1.43 to 1.58 V at code 16, tt, netlist copies
   :header: "Sinks replaced by ideal sources", "Move of fc"
   :widths: 60, 14

   "none (the drawn core with the four-segment DAC)", "+4.82%"
   "the two follower sinks", "+2.30%"
   "the follower sinks and the feedback tail", "+1.08%"
   "none, with the reference of trial 4 below and the fixed tail ideal", "+1.52%"
   "the same, and pl_gain's tail as well", "+0.47%"
   "the same, and the input sinks instead of pl_gain's tail", "+1.61%"

Every sink whose drain rides on vcc adds to the move: the follower
sinks about 2.5 points, the feedback tail about 1.2 points, and of the
rest nearly all is pl_gain's tail (about 1 point), whose drain at the
emitters of pl_gain's pair follows vcc as well. pl_gain is drawn, and
its tail was left as it is.

Trials for C8
-------------

Table 14 gives the trials, each on a netlist copy at the corner named,
frequency code 16 unless stated. The follower sinks' drains sit at n3,
0.21 V at ss devices and wcs passives, -40 C and 1.43 V at code 31,
and 0.62 V at ff devices and bcs passives, 85 C and 1.58 V at code 0.

.. csv-table:: Table 14. Supply-flat follower current, trials
   :header: "Trial", "Move of fc", "Why not kept, or kept"
   :widths: 44, 18, 38

   "1 low-voltage cascode (48u, l=0.13u) on the follower sinks and the tail, mains near 0.1 V", "+3.9% tt", "the short cascode leaks and the mains sit in triode; two saturated devices do not fit in 0.21 V at slow, and the fixed tail fell to 0.7 mA"
   "2 reference at the n3 level: replica follower unit QR on the n2 common mode, g driven by an NMOS follower from QR's collector", "+2.8% tt", "at fast QR saturates at code 0 (its collector 0.49 V, n3 0.62 V); the follower's shift must be 0.52 V or more at fast and 0.53 to 0.68 V or less at slow, and VBE, Vgs and an rppd drop all move the wrong way over the locked corners"
   "3 trial 2 with a cascode on the cells' node", "+2.45% tt", "the cells stop following vcc; the PMOS mirror (l=0.5u) and the fixed tail remain"
   "4 trial 3 with a long PMOS turn-around (l=2u) and the fixed tail at l=2u", "+1.89 to +2.04%, tt, slow and fast", "fixed tail still follows its drain"
   "5 trial 4 with the fixed tail under a cascode from its own bias", "+1.77 to +2.00%, tt, slow and fast", "QR still saturates at fast"
   "6 reference loop by current mirrors: QR's collector into a PMOS mirror, whose copy pulls g down against the DAC's 1/16 share (MTP2)", "+1.51 to +1.68% at 27 C, tt, ss with wcs, ff with bcs", "kept: d follows n3 within 2.5 mV at every corner and DAC current, and the PMOS errors of MTP2 and MTPK2 cancel"

In the kept circuit MM1 is one finger of the follower sinks and sees
their drain voltage, so the mirror holds at any supply, and the feedback
tail MMT, on the same gate, sees a drain that follows vcc as n3 does.
The fixed tail (MTF) sits under a cascode (MCF) whose gate comes from a
long diode on a copy of one vbn cell. MCF is wide (300u at l=0.13u),
because only about 70 mV remain across it at ss devices, wcs passives,
85 C and 1.43 V. The follower current is now
half the DAC current (MTP2 is 1/16 of MTP1 into a one-eighth reference),
which halves the cell in follower terms for the law below.

Under its cascode the fixed tail no longer gains from its drain voltage,
and with MTF at 90u it fell from 1.08 to 0.96 mA at tt. The trims then
needed one Q code more: S21 at the 7.5 GHz bandwidth bound at fast rose
to 16.78 dB (16.32 dB before), and the 8.5 GHz trims at slow used the top
Q code with S21 down to 14.13 dB (trim bench at fast and slow, 10
seeds). MTF at 100u brings the fixed tail back near 1.05 mA: 16.56 dB at
most at fast and 14.79 dB at least at 8.5 GHz at slow, with NF 11.57 dB
at fast. The 6.5 GHz trims at slow then end at Q code 0 in some seeds,
with S21 up to 16.47 dB (16.57 dB in the clean-clone run of 6b03739).
With the eight-segment DAC below (pass 6), the drift bench reads +1.64%
at tt, +1.47% at slow and +1.68% at fast (extracted core), within the
own row fc_supply's new limit of 2%. pl_gain's tail, about 1 point of
what remains, is the next lever, and it needs the drawn cell changed.

Trials for C9
-------------

With this reference the tune curve (fc against DAC current at Q code 8)
was read at tt, slow and fast with one DAC device of m cells. At the same
fc near 9.3 GHz its local exponent d ln fc / d ln I is 0.16 at slow,
0.20 at tt and 0.26 at fast, so near the top the fast corner's steps
are about 30% larger than tt's, and the fast corner sets the law. Table
15 gives the largest span at tt that each kind of law reaches with every
step at most 2.88 to 2.90% at fast on that curve (fitted in Python, not
a bench).

.. csv-table:: Table 15. Span at tt against the law's form, steps at most 2.9% at fast
   :header: "Law", "Span at tt"
   :widths: 60, 14

   "eight segments, a trim_f0 and a trim_f1 weight a segment, whole cells", "2.00 to 2.07:1"
   "the same with fractional cells made of one l=2u device (0.62 of a cell)", "about 2.05:1"
   "eight segments, quarter cells", "2.18:1"
   "the same with a third weight a segment on trim_f0 and trim_f1 together", "2.17 to 2.20:1"
   "any 32 levels, quarter cells (the bound)", "2.20 to 2.22:1"

A single device as a fraction of a cell does not hold its ratio: an
l=2u device gives 0.57 to 0.69 of a cell and an l=4u device 0.31 to 0.43
over the locked corners and both temperature ends, because its
short-channel behaviour differs from the cell's. A stack of two cells in
series gives 0.481 and a stack of four 0.234 at every corner, within
±0.002, so the DAC's halves and quarters are stacks.

pl_fdac now has eight segments, selected by trim_f4, trim_f3 and
trim_f2, each with its own trim_f0 and trim_f1 weights, built from 24
inclusion-exclusion groups by xschem/pl_fdac_gen.py. Table 16 gives the
passes, each read by the tunesweep bench at tt, slow and fast.

.. csv-table:: Table 16. Eight-segment law, tunesweep bench
   :header: "Pass", "Span at tt", "Largest step, tt, slow, fast"
   :widths: 56, 14, 30

   "1 fitted for 2.88% at fast on the exploration curve, fixed tail 90u", "2.187:1", "2.81, 2.60, 2.98%"
   "2 pass 1 with four segment starts and three trim_f1 weights lowered by a quarter or half cell", "2.183:1", "2.78, 2.60, 2.92%"
   "3 pass 2 with the fixed tail at 100u", "2.153:1", "2.72, 2.62, 2.87%"
   "4 refitted for 2.88% at fast on pass 3's own curves", "2.182:1", "2.91, 2.68, 2.98%"
   "5 pass 4 with the top four segment starts and two weights moved by a quarter or two", "2.180:1", "2.86, 2.68, 2.93%"
   "6 pass 5 with every count raised by about 18% and six segment starts moved by a quarter or two, switch chains shared (kept)", "2.120:1", "2.83, 2.57, 2.90%"

The larger fixed tail lifts fc more at the bottom, where it is most of
the tail, than at the top, so pass 3 lost span and pass 4 refitted. The
steps at the segment boundaries read up to 0.1 point above the fit,
because a code's current is not only its count of cells: the switch
chains and stacks sit at slightly different drain voltages.

The clean-clone sign-off of pass 5 (commit b6ebdb8) failed the passband
row: frequency code 16 sat at 6.28 GHz at tt, against at least 6.5 GHz,
because a span stretched downwards moves the middle code down with it.
With steps near 3% at fast all the way, code 16 lies at about 1.49
times code 0, so code 0 must sit at 4.4 GHz or more at tt. Pass 6
raised every count by about 18%, which also lowers the steps a little,
since the curve flattens as the current grows, and moved six segment
starts by a quarter or two where a boundary step grew. Code 16 now sits
at 6.62 GHz at tt (passband bench). The run of b6ebdb8 also took 160
CPU-minutes against 113 before, and each AC run of its trims took 42%
longer. In pass 6 the start and both weights of one set of segment bits
share its switch chain, which removes 25 MOS devices, yet the
clean-clone run of pass 6 (commit 6b03739) took 171 CPU-minutes, so the
device count is not the cause. An operating point of the macro takes
about a third longer than with the former pl_fdac (six operating points
at tt, by hand), and the share of the reference loop, the cascodes and
the stacks in it was not traced.

The kept law spans 4.43 to 9.39 GHz at tt (2.120:1), 4.74 to 9.38 GHz
at slow and 4.37 to 9.69 GHz at fast, with largest steps of 2.83%,
2.57% and 2.90% (tunesweep bench, working tree of pass 6). The tune rows
hold with margin, and the top code's DAC current is 1.87 mA. The span
misses the 2.2:1 aimed at by 3.6%. The passes above are the attempts in
the form the issue asks for. Table 15 shows that no 5-bit law on this
curve reaches 2.2:1 with steps below 3% at fast and room for the 0.1
point that the fit misses by, and the passband row now also bounds the
span from below, since code 16 must stay above 6.5 GHz at tt. It stays
on signoff/pending as case_span.

The wider span moved code 0 down to 4.37 to 4.74 GHz over the locked
corners (pass 6), where the oscillation threshold at Q code 15 is 15.4
to 17.0 against 11.9 to 12.6 at code 15 (loopgain bench, working tree of
pass 6). The top Q code there reaches 0.42 to 0.52 of threshold, and the
own row loop_margin_spread, met before at 1.30 to 1.34:1, reads 1.51 to
1.87:1. These codes lie below every target at the locked corners, where
the trims land at frequency codes 12 to 28 (clean-clone run of
6b03739). Both rows stand on
signoff/pending.

Loop gain where the hot ss trims land (R29)
-------------------------------------------

The top segment was to get a larger feedback tail. Netlist copies at the
top DAC current (follower current 0.875 mA, near code 31), Q code 15
and the fixed tail at 90u, measured S21 and the kick with the tail
mirror MMT scaled (Table 17).

.. csv-table:: Table 17. Top code, Q code 15, with a larger feedback tail
   :header: "Corner", "MMT x1", "MMT x1.25", "MMT x1.5"
   :widths: 34, 22, 22, 22

   "ss, bcs, 85 C, 1.43 V", "15.17 dB, kick 0.015", "16.16 dB, kick 0.008", "16.96 dB, kick 0.006"
   "ss, wcs, 85 C, 1.43 V", "10.54 dB at 6.92 GHz, kick 0.066", "10.10 dB, kick 0.078", "9.07 dB, kick 0.097"
   "slow", "12.33 dB, kick 0.052", "12.33 dB, kick 0.038", "12.08 dB, kick 0.039"
   "ff, wcs, 27 C", "19.89 dB, kick 0.002", "21.41 dB, kick 0.001", "22.73 dB, kick 0.001"

Every kick decays. ss devices with bcs passives at 85 C already pass
13 dB with the tail as it is, and at ss devices with wcs passives a
larger tail lowers S21, so the boost is not built. On the kept circuit
(fixed tail at 100u, the eight-segment DAC) frequency code 31 at Q code
15 and 1.43 V, 85 C reads 16.25 dB at 9.12 GHz at ss devices with bcs
passives and 11.24 dB at 6.80 GHz at ss devices with wcs passives (a
netlist copy of the tunesweep bench's cells, run by hand). At that crossing the
top code reaches only 6.92 GHz, and its trims are listed on
signoff/pending with the crossings below.

Crossings
---------

make crossings ran on pass 5 of the law (the tree of commit b6ebdb8,
extracted core) and wrote doc/crossings.csv. Table 18 gives the nominal
trims against those of section 21. Pass 6 was not run through make
crossings, for lack of session time; its tune bench was run at the nine
crossings on the crossing configuration (Table 19).

.. csv-table:: Table 18. Nominal trims at the crossings, four-segment and eight-segment DAC
   :header: "Crossing", "Four segments (section 21)", "Eight segments, supply-flat follower current"
   :widths: 24, 36, 40

   "ss, wcs, 85 C, 1.43 V", "code 31 6.66 GHz, and the trim stops at 7.5 GHz where every Q code is wider than the bound", "code 31 6.79 GHz, and the trim stops at 7.5 GHz as before"
   "ff, bcs, -40 C, 1.58 V", "6.5 GHz 15.7% high (code 0 7.52 GHz), 7.5 GHz at 19.43 dB", "every target within 0.55% (code 0 5.89 GHz), 7.5 GHz at 18.91 dB, NF 9.17 dB"
   "ss devices, bcs passives, 27 C", "all targets within 0.64%, S21 18.49 dB at 7.5 GHz and 17.13 dB at 8.5 GHz, NF 11.55 dB", "every target within 1.19%, S21 18.34 dB at 7.5 GHz and 17.00 dB at 8.5 GHz, NF 11.52 dB"
   "ff devices, wcs passives, 27 C", "all targets, S21 14.67 to 15.53 dB, NF 10.53 dB, top Q code rings", "every target within 0.69%, S21 15.29 to 15.47 dB, NF 10.54 dB, top Q code rings at frequency code 15"
   "ff devices, wcs passives, -40 C, 1.58 V", "all targets within 0.61%, S21 17.38 dB at 7.5 GHz, top Q code rings", "every target within 1.08%, S21 17.95 dB at 7.5 GHz, top Q code rings at frequency code 15"
   "ss devices, bcs passives, 85 C, 1.43 V", "code 31 7.69 GHz, and the trim stops where an operating point fails at 7.5 GHz", "6.5 and 7.5 GHz trimmed, 8.5 GHz 6.04% low at 12.85 dB (code 31 7.80 GHz), NF 12.71 dB"
   "ff, bcs, 85 C, 1.43 V", "all targets, S21 15.09 to 15.52 dB, NF 11.77 dB", "every target within 0.72%, S21 15.03 to 15.51 dB, NF 11.84 dB"
   "tt, -40 C", "all targets, S21 14.81 to 16.88 dB, NF 9.70 dB", "every target within 1.16%, S21 14.83 to 16.62 dB, NF 9.68 dB"
   "tt, 85 C", "8.5 GHz 5.86% low at 13.21 dB (code 31 7.94 GHz), NF 12.03 dB", "8.5 GHz 6.20% low at 13.28 dB (code 31 7.91 GHz), NF 12.03 dB"

The wider span lets ff, bcs, -40 C, 1.58 V trim 6.5 GHz, and the trim
at ss devices with bcs passives, 85 C, 1.43 V now runs to its end. fc
moves 1.28 to 1.74% from 1.43 to 1.58 V at every crossing. Hot parts
still cannot reach 8.5 GHz, because fc falls 12 to 15% from 27 to 85 C
at a fixed code, which the temperature issue addresses. Three crossings
trim 7.5 GHz above 17 dB, because the bandwidth bound holds the Q code
where S21 is 17.95 to 18.91 dB. The top Q code at ff devices with wcs
passives reaches 1.05 of threshold at 27 C and 1.11 at -40 C, 1.58 V, at
frequency code 15, and rings there (kick 0.991 and 0.993). Power at the
top code stays within 26.9 to 33.2 mW, and settling and power-up within
63 to 163 ns, at every crossing.

.. csv-table:: Table 19. Codes 0 and 31 at the crossings, pass 6, tune bench
   :header: "Crossing", "Code 0", "Code 31"
   :widths: 40, 20, 20

   "ss, wcs, 85 C, 1.43 V", "3.37 GHz", "7.00 GHz"
   "ff, bcs, -40 C, 1.58 V", "6.27 GHz", "13.33 GHz"
   "ss devices, bcs passives, 27 C", "4.34 GHz", "9.30 GHz"
   "ff devices, wcs passives, 27 C", "4.51 GHz", "9.47 GHz"
   "ff devices, wcs passives, -40 C, 1.58 V", "5.61 GHz", "11.48 GHz"
   "ss devices, bcs passives, 85 C, 1.43 V", "3.71 GHz", "8.09 GHz"
   "ff, bcs, 85 C, 1.43 V", "4.29 GHz", "9.49 GHz"
   "tt, -40 C", "5.42 GHz", "11.13 GHz"
   "tt, 85 C", "3.80 GHz", "8.20 GHz"

Pass 6 keeps every crossing's reach of pass 5 and raises it by 3 to 6%:
ff, bcs, -40 C, 1.58 V still reaches 6.5 GHz, and the three hot
crossings still stop below 8.5 GHz.


23 The model's tables and spread
================================

The model maps the codes to fc, Q and S21 by the DAC law and the
followers' G(I) between tabled codes, and linearly in the Q code. Its
tables were first planned at Q codes 0, 5, 10 and 15. Before the model
bench was written, AC runs at all 512 code pairs at tt, slow and fast on
the extracted core (run by hand outside CI, on the working tree of
commit f035290) were compared with the same equations written in
Python, with the frequency codes of the model bench's table (Table 20).

.. csv-table:: Table 20. Largest fc error of the model's equations over the untabled code pairs
   :header: "Q codes of the table", "tt", "slow", "fast"
   :widths: 30, 20, 20, 20

   "0, 5, 10, 15", "2.07% (f 31, q 14)", "0.11% (f 15, q 14)", "1.95% (f 31, q 14)"
   "0, 5, 10, 14, 15", "0.19% (f 15, q 12)", "0.06% (f 15, q 8)", "0.24% (f 15, q 12)"

Q code 15 switches two cells more than the binary law of pl_qdac, and fc
rises steeply towards it (at tt, code 31 moves 0.29% from Q code 13 to
14 and 2.74% from 14 to 15), so a line from Q code 10 to 15 misses
codes 11 to 14. The table now holds Q codes 0, 5, 10, 14 and 15. The
model's own sweep from the tables of the model bench (make model-sweep
on commit 293bb67) lies within 0.19%, 0.06% and 0.24% of those AC runs
at all 407 untabled code pairs at tt, slow and fast, the same worst
figures that the model bench prints at its 33 check pairs.

The first cut of the spread drew each frequency code's share
independently. The model bench's five mismatch seeds at tt showed a
common move of fc that is larger at code 0 than at code 31 in four of
them (-5.8% against -2.5% and +5.6% against +2.1% in the two largest),
not a scatter from code to code, and independent draws of 1.2% would
have reordered neighbouring codes of a part. The spread is now a common part and a tilt from code 0 to code 31,
each with its own draw, so a part's tune curve stays monotonic.

The trim yield on the model (make model-yield on commit 293bb67, 1000
seeds a corner, spread from five mismatch seeds of the model bench)
trims every seed within 2% of 6.5 and 7.5 GHz at every corner, and 999
of 1000 seeds within 2% of 8.5 GHz at slow. Two misses are open and
stand on the pending list as case_model_yield:

- At slow, 2.3% of the seeds end the 6.5 GHz trim above 17 dB (up to
  17.83 dB), because the Q search stops at Q code 0 and the model's S21
  spread at slow is 0.79 dB. The transistor trims of the sign-off run
  reach 16.57 dB at most over 10 seeds.
- At slow one seed of 1000 reaches only 2.36% below 8.5 GHz at code 31,
  with S21 of 10.6 dB, and 2.6% of the seeds end the 8.5 GHz trim
  outside 13 to 17 dB.
