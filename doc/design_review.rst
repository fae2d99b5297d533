.. ----------------------------------------------------------------------
.. design_review.rst: plan review findings, fixes and covering tests
.. ----------------------------------------------------------------------

========================
pesto-loop design review
========================

1 Design under review
=====================

pesto-loop is an inductorless active recursive bandpass filter for 6.5 to 8.5 GHz in IHP SG13G2.
The common-base input pair (16 npn13G2 units a side) and the feedback pair (4 units a side, with
86 ohm of rsil per unit emitter) share the 150 ohm rsil loads R1 at n1. pl_gain is an 8-unit pair
a side with 36 ohm of rppd per unit emitter, on a 6 mA tail and 100 ohm rppd loads R2. The third
pole of the loop sits at the emitters of the feedback followers (8 units a side), each loaded by a
MIM capacitor C3. The output followers (8 units a side) drive 50 ohm with no series resistor.

pl_bias mirrors iref into the gate voltage of every sink and makes the CB and feedback base
voltages. pl_fdac is one segmented DAC with eight segments selected by trim_f4, trim_f3 and
trim_f2. Half its current goes to each follower sink and twice that into the feedback tail, on top
of a fixed tail near 1 mA under a cascode. The follower mirror's reference sits at the n3 level
through a replica follower unit, so the follower current does not follow the supply. pl_qdac sets
the gate of the Q device (one sg13_hv_pmos of w=400u l=0.45u across n2).

The plan was reviewed against the specification before any circuit work, by reading and by hand
calculation with the kit's model cards, and again after each revision. Every finding came with a
failing case. Each finding is listed below with its fix, or the reason why there is none, and the
test or run that covers it.

2 Plan review
=============

Table 1 gives the findings of the plan review. Severity names the specification's row that the
case threatens, or says that the fault only wastes work.

.. csv-table:: Table 1. Plan review findings
   :header: "Case", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 5, 33, 14, 28, 20

   "R1", "At tt a loop with two RC nodes and almost no device delay acts as a lowpass with Q near 1.5, so S21 peaks below 0 dB.", "bw_7g5, s21 rows, fc_error rows", "A third pole at the MIM-loaded emitters of the feedback followers.", "loopgain at every corner and passband at tt (fc 6.62 GHz at code 16 at tt, and 0.42 to 0.85 of threshold at Q code 15 over the codes and corners)"
   "R2", "Moving only the n2 pole with a tracked PMOS reaches 1.21:1 of the 1.71:1 span that the corners need.", "tune_low, tune_high, fc_error_6g5, fc_error_8g5", "The n3 pole moves with the followers' current, which spans 11.6:1.", "tune at every corner and make tune-sweep at tt (4.74 to 9.38 GHz at slow, 4.43 to 9.39 GHz at tt, 4.37 to 9.69 GHz at fast)"
   "R3", "Once each unit's emitter resistance and high injection are counted, T0 tops out near 5.1 at tt and 3.3 at slow.", "s21 rows, bw_7g5, tune_high at slow", "8 CB, 2 degenerated feedback and 4 pl_gain units a side, with T0 budgeted from the VBIC unit.", "loopgain T0 at Q code 15 and the s21 rows of trim"
   "R4", "A PTAT reference over rsil spreads T0 at code 31 from 3.7 at slow to 8.3 at fast.", "kick at fast, bw_7g5 at slow, tune rows", "iref is constant, and the stage gains rest on rsil ratios.", "loopgain T0 over corners, kick and the bw_7g5 row of trim"
   "R5", "Base and emitter resistance noise of the feedback pair, with pl_gain's noise referred through n1, puts NF at 12.2 to 13.2 dB.", "nf", "Degenerated feedback pair of 4 units a side, whose base resistance is half that of 2 units at the same transconductance, on a lower fixed tail, 8 follower units, and the loop gain carried by a degenerated 8-unit pl_gain (design failures, section 21).", "nf row of trim at every corner (NF 10.36 to 11.56 dB)"
   "R6", "The feedback pair compresses at -37.8 dBm at the 6.5 GHz code with S21 at 15 dB, and earlier at 17 dB.", "p1db", "86 ohm of rsil per emitter of 4 feedback units, R1 of 150 ohm, 8 output followers a side with no series resistor and a bandwidth bound in the trim, so the trim runs Q near 5.5.", "p1db at every corner (P1dB -33.60 to -35.37 dBm worst over the targets)"
   "R7", "At 38.7 mS of feedback transconductance, 15 dB of S21 needs Q 15 and leaves 0.50 GHz of bandwidth.", "bw_7g5", "The feedback transconductance at the 7.5 GHz code lies between 11 and 29 mS a side.", "bw_7g5 and s21_7g5 rows of trim"
   "R8", "With T0 5% low, S21 read at the target rises and then falls with Q, so the re-centred part lands at 18.6 dB and Q 13.", "s21 rows, bw_7g5", "The Q code is searched on the peak S21 with the frequency code re-centred, alternating until neither changes.", "unit tests of the trim search with a synthetic resonator, and trim"
   "R9", "About 60 ngspice runs per trim over 33 trims, plus model reruns, take about 75 core-minutes.", "wastes work", "Trim searches reuse one ngspice session where the bench allows, and each configuration's time is recorded.", "recorded CI time per configuration"
   "R10", "The ladder resistor is capped near 59 ohm by its DC drop, so the poles sit 8.7:1 apart and the threshold rises to 24 or more.", "s21 rows, bw_7g5, tune_high, fc_error rows", "Ladders and the split feedback pair are dropped in favour of the follower pole.", "loopgain thresholds at codes 0, 15 and 31"
   "R11", "Each ladder pulls n1 to about 23 ohm at the centre, so the referred noise of pl_gain lifts NF to about 15 dB.", "nf", "Nothing loads n1 at the centre frequency.", "nf row of trim at every corner"
   "R12", "Feedback halves near 1 mA lose 8 to 9% of their fundamental at -36 dBm, which puts P1dB near -39 dBm.", "p1db", "One degenerated feedback pair, and every loop-gain transconductor keeps I_tail/G at or above 140 mV at fast.", "p1db at every corner"
   "R13", "Code spread times corner spread reaches 1.78:1 against a Q window of 1.61:1.", "kick at fast, bw_7g5 and s21_8g5 at slow", "The product of the two spreads is budgeted within 1.5:1, and no Q reference falls to zero at an end code.", "loopgain at end codes and Q codes 0 and 15, kick and bw_7g5 (0.42 to 0.85 of threshold at Q code 15 over codes and corners)"
   "R14", "A model weighted by current, with tables every fourth code, misses the bent bottom of the tune curve by 4.0% at slow.", "model_fc", "The model interpolates on the followers' G(I) per corner, with tables at codes 0 to 7, every second code above and code 31, at Q codes 0, 5, 10, 14 and 15.", "model_fc row of the model bench at every corner, and the planted doubled trim_f4 group in pl_fdac, which the model_fc row catches"
   "R15", "A 50 ohm section at the feedback bases loads n2, so the n2 and n3 poles stay 9:1 apart or more.", "tune rows, fc_error rows, s21 rows, bw_7g5", "The third pole sits at an active node, the followers' emitters.", "loopgain thresholds and tune"
   "R16", "At code 31 at slow a triode PMOS needs W/L near 527, and its own capacitance holds the span to about 1.19:1.", "tune rows, fc_error_6g5, fc_error_8g5", "The poles move through the followers' current, and the PMOS sets only Q.", "tune at every corner and make tune-sweep at tt"
   "R17", "Scaling pl_gain's current drops its gain from 5.85 to 4.02 across the codes, so the loop gain spreads 2.18:1 at slow.", "kick at fast, bw_7g5 and s21_8g5 at slow", "pl_gain's tail stays at 6 mA, and the code moves only the followers and the feedback tail.", "loopgain spread over codes and corners, kick and bw_7g5 (0.42 to 0.85 of threshold at Q code 15 over codes and corners)"
   "R18", "A replica at fixed current gives the same vq at every code, so the PMOS drop matched at one end is wrong at the other.", "tune rows, s21 rows, bw_7g5", "No load is held by a replica, and pl_qdac sets the PMOS gate voltage directly.", "passband and tune"
   "R19", "With n1 as a phase pole its impedance falls to about 40 ohm at the centre, and NF reaches 12.9 dB.", "nf", "n1's pole stays at or above the centre frequency, and its impedance is counted in the noise budget.", "nf row of trim at every corner"

3 Later review
==============

A later review of the revised plan found cases S1 to S4 of Table 2, and S5 was found later in the
documents. Their status and cover are taken from the sign-off run that the README records.

.. csv-table:: Table 2. Later review cases
   :header: "Case", "Failing case", "Severity", "Fix", "Covered by", "Status"
   :widths: 5, 30, 14, 27, 12, 12

   "S1", "The sign-off corners pair rsil's process spread with temperature so that the two cancel, and a typical part may miss 8.5 GHz at 85 C or 6.5 GHz at -40 C.", "tune_low, tune_high, fc_error_6g5, fc_error_8g5", "Tune and trim are run at -40 C and 85 C on each process set.", "tune at -40 C and 85 C on each process set (own stretch rows)", "holds and is open: code 31 is at 7.00 GHz at slow and 85 C; code 0 at -40 C is within its row (6.27 GHz at fast)"
   "S2", "Raising the followers' current together with C3 holds the n3 pole but leaves their distortion unchanged, so P1dB stays near -43 dBm.", "p1db", "None in the followers, because their distortion follows the pole they set. The fallback of the architecture, section 1, stands if p1db misses.", "p1db at every corner", "holds for the followers, and P1dB is met by moving gain out of the loop: -33.7 to -35.4 dBm"
   "S3", "A directly driven linear 5-bit DAC makes its largest relative step at code 0, so a 1.8:1 span pushes that step above 3%.", "fc_error rows", "pl_fdac has eight segments, selected by trim_f4, trim_f3 and trim_f2, each with its own trim_f0 and trim_f1 weights in quarter cells.", "make tune-sweep at tt and the tunesweep bench at every corner", "fixed: the largest step is 2.57 to 2.90%"
   "S4", "The threshold falls and then rises across the codes, so a feedback tail scaled with the followers' current widens the loop-gain spread.", "kick at fast, bw_7g5 and s21 rows at slow", "The tail has a fixed offset of 1.33 mA and rises with the code, and the spread is measured at codes 0, 15 and 31.", "loopgain at codes 0, 15 and 31 at every corner", "fixed, then open again: the spread over codes was 1.2 to 1.34:1; with code 0 moved down to 4.37 to 4.74 GHz it is 1.51 to 1.87:1 (case_loop_margin_spread)"
   "S5", "A part trimmed once at 27 C leaves the 2% window at -40 C and 85 C, yet the documents called the trimmed rows met.", "main figure", "The documents limit the trimmed rows to a trim at each corner.", "fc_drift own row", "open"

3a Review of the revision after the first circuit
================================================

The revision that followed the first circuit was reviewed once more, by reading and by hand
calculation against the first circuit's figures (R20 to R24). Table 2a gives each case with its
state in the revised circuit. Figures are on the schematic at tt unless stated, from the benches
named.

.. csv-table:: Table 2a. Findings on the revision
   :header: "Case", "Failing case", "Severity", "Fix", "Covered by", "Status"
   :widths: 5, 28, 12, 27, 14, 14

   "R20", "Heavy emitter degeneration for ratio gains needs 0.46 V on R1 and 0.54 V on R2, where 0.19 and 0.28 V fit at slow.", "s21 rows, bw_7g5, trimmed fc rows, kick", "Light degeneration in the load's material: pl_gain has 8 units, 36 ohm of rppd a unit and a 0.35 V load drop. The feedback pair first kept 2 units, because 4 at the same degeneration raised the feedback transconductance and with it Q at 15 dB. It now has 4 units with 86 ohm a unit for noise, and 8 output followers a side make up the compression that the higher transconductance at slow cost (design failures, section 21). Tails from ΔVBE references were built and withdrawn, because they widened the spread at the locked corners (design failures, sections 11 and 12).", "loopgain at the locked corners, kick, and make crossings", "open: 0.42 to 0.85 of threshold at Q code 15 over the locked corners; ff devices with wcs passives reach 1.05 to 1.11 and ring, out of reach after three attempts with tracking tails (design failures, sections 16, 18, 21 and 22)"
   "R21", "An interpolating feedback pair's small half carries most of the loop signal and costs about 1.1 dB of gain at -36 dBm.", "p1db", "Not built. The follower-pole scheme stays.", "p1db at every corner", "holds: P1dB -33.7 dBm worst over the targets at tt"
   "R22", "With the output resistor shorted the trim lands at Q near 5, a bandwidth of 1.57 GHz at fast, and S21 at a given Q moves about 2 dB each way over the crossings.", "bw_7g5", "The Q search stops where the bandwidth at 7.5 GHz would pass 1.4 GHz, read by two tones about the swept peak. The CB pair on ΔVBE over rsil was withdrawn with the other ΔVBE tails.", "unit tests of the bounded Q search, the bw_7g5 and s21 rows", "bound built and tested; S21 at the bound still moves over the corners (design failures, sections 11 and 16)"
   "R23", "The crossings need a span of 2.24 to 2.32:1 with R1 in rsil, more than the scheme's 1.78:1.", "wastes work", "None within rsil loads. A blend of iref and ΔVBE over rppd for the followers took code 31 at slow below the tune row, so the reference is iref.", "fc_drift own row and make crossings", "open: fc moves by up to 23% over temperature after a 27 C trim (fc_drift), and the hot crossings miss 8.5 GHz; the span is now 2.12:1 at tt"
   "R24", "A curved tune law cannot keep steps below 3% with one gated segment.", "trimmed fc rows", "Eight segments selected by trim_f4, trim_f3 and trim_f2, fitted to the measured curve (first four segments on trim_f4 and trim_f3).", "tune_step own row, tunesweep bench", "fixed: largest step 2.57 to 2.90% over the locked corners"

3b Review of the revision for the operating range
=================================================

Section 10 of the architecture was reviewed by reading and hand calculation against the drawn
core's figures (R25 to R29). Table 2b gives each case with its state after the supply-flat tuning
current and the eight-segment DAC (design failures, section 22). R25 and R26 wait for the issue that
holds fc over temperature.

.. csv-table:: Table 2b. Findings on the revision for the operating range
   :header: "Case", "Failing case", "Severity", "Fix", "Covered by", "Status"
   :widths: 5, 28, 12, 27, 14, 14

   "R25", "fc follows the DAC current only to a power of 0.21 to 0.29, so a current proportional to absolute temperature moves fc by 5 to 7% of the 16 to 19% it drifts.", "fc_drift and every coverage figure that rests on it", "The reference becomes proportional to absolute temperature only for the n3 share, and n1's rsil pole is held at n1 (varactor share of CN1, or an rhigh share of R1).", "drift bench at every locked corner, make crossings", "still to come: waits for the temperature issue; fc_drift reads 21.2 to 23.0%"
   "R26", "The span needed at the crossings was computed from ratios at 85 C alone; at -40 C even a flat fc needs 2.07:1, and 2.27 to 2.6:1 with the residual drift.", "crossing coverage, power margin", "The reference's value at 27 C is ratioed to iref, and the span follows from the measured residual drift.", "tune rows at slow and fast, tune_low_temps and tune_high_temps, make crossings", "partly: the span is 2.12:1 at tt (case_span); the reference and the residual drift wait for the temperature issue"
   "R27", "Four segments cap the 5-bit law near 2.05:1 with steps below 3%.", "trimmed fc rows through the step", "trim_f2 gates segments as well: eight segments with their own trim_f0 and trim_f1 weights, in quarter cells.", "tunesweep bench (tune_step own row) at every locked corner, trimmed fc rows", "fixed in form: largest steps 2.83% at tt, 2.57% at slow and 2.90% at fast; the span reaches 2.12:1, not the 2.2:1 aimed at, because the fast curve is steeper at the top and code 16 must stay above 6.5 GHz at tt (case_span)"
   "R28", "Growing the followers grows the feedback tail and its noise.", "nf at fast, p1db at slow", "The followers and C3 stay as they are, and the tail mirror keeps twice the follower current.", "nf row at every corner, p1db at slow", "holds: 8 follower units a side and C3 unchanged; NF 10.28 to 11.57 dB over the locked corners"
   "R29", "The range reaches 8.5 GHz at hot ss, but the loop gain does not.", "S21 at the crossing targets", "A larger feedback tail in the top segment, bounded by the kick at code 31.", "netlist copies at the top code and Q code 15 (design failures, section 22, Table 17), make crossings", "measured, not built: with the tail as it is, code 31 at Q code 15 reaches 16.25 dB at ss devices with bcs passives, 85 C, 1.43 V, and 11.24 dB at 6.80 GHz at ss with wcs passives, where a larger tail lowers S21"

4 Coverage
==========

The measured figures in Tables 1, 2, 2a and 2b are from the sign-off run of a clean clone of commit
6b03739 on 2026-12-20, which the README records, unless a row names another run. The crossing
figures are from make crossings on the law's pass 5 (the tree of commit b6ebdb8) and from the tune
bench at the crossings on 6b03739 (design failures, section 22). The S4 status also keeps the figure
of the earlier circuits. Every cover runs in the sign-off configuration of kind models,
at tt, slow and fast unless Table 3 says otherwise. The loop-gain bench breaks the loop at the
feedback bases with a replica load, and its figures are printed as the project's own stretch rows,
which gate nothing. Table 3 lists each cover and whether it exists in the first cut.

.. csv-table:: Table 3. Covering tests and runs
   :header: "Test or run", "Corners", "State"
   :widths: 50, 25, 25

   "passband, fc at frequency code 16 and Q code 8", "tt", "exists"
   "tune, fc at frequency codes 0 and 31", "tt, slow, fast", "exists"
   "trim, trimmed fc error, S21, bandwidth, S11, NF from .noise and Q", "tt, slow, fast", "exists"
   "p1db, trim then transient power steps", "tt, slow, fast", "exists"
   "power, transient at the top frequency code", "tt", "exists"
   "kick, differential kick at the top Q code, codes 0, 15 and 31", "tt, slow, fast", "exists"
   "rollett, forward and reverse from 1 to 20 GHz, codes 0, 15 and 31", "tt, slow, fast", "exists"
   "iip3, stretch row", "tt, slow, fast", "exists"
   "loopgain, T0, 180-degree frequency, threshold and margin", "tt, slow, fast", "exists"
   "make tune-sweep, all 32 frequency codes and the largest step", "tt", "exists"
   "unit tests of the trim search", "no corner", "exists"
   "recorded CI time per configuration", "no corner", "exists"
   "planted swapped cross-coupling in pl_core, caught by passband", "tt", "exists"
   "model bench and the SystemVerilog model", "tt, slow, fast", "still to come"
   "layout of pl_input, pl_gain and pl_qctl, each with DRC, LVS, extraction and one row of its own, and every bench on the extracted core", "tt, slow, fast", "exists"
   "trim over 10 fixed mismatch seeds a corner", "tt, slow, fast", "exists"
   "settle, trim pins stepped with real edges", "tt, slow, fast", "exists"
   "tune at -40 C and 85 C on each process set", "tt, slow, fast", "exists"
   "planted pl_fdac fault", "tt, slow, fast", "still to come"
   "planted feedback unit on the wrong side of the pl_input layout, caught by LVS", "no corner", "exists"
   "drift, fc at -40 C and 85 C against 27 C, and fc against supply", "tt, slow, fast", "exists"
   "powerup, vcc ramp from 0 V with iref present, settling of supply current and Q gate, then a kick at the top codes", "slow, fast", "exists"
   "trim's own kick at the final codes", "tt, slow, fast", "exists"
   "make crossings, benches at the crossings of process, passives, supply and temperature", "nine crossings", "exists, not part of CI"
   "unit tests of the pl_fdac schematic generator (law, groups, committed schematic)", "no corner", "exists"

pl_input, pl_gain and pl_qctl are simulated from their extracted netlists in every bench, and the
other blocks from their schematics.
