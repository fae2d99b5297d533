.. ----------------------------------------------------------------------
.. datasheet.rst: pesto-loop preselector macro datasheet
.. ----------------------------------------------------------------------

====================
pesto-loop datasheet
====================

1 Design
========

pesto-loop is an inductorless, trimmable bandpass preselector for 6.5 to 8.5 GHz in IHP SG13G2.
It is a hard macro for the receive front end of an ultra-wideband radar sensor.

The filter is an active recursive loop. A fully differential two-stage npn13G2 amplifier has its
outputs fed back, crossed, to a second input pair, so the loop behaves as a ring oscillator held
below its threshold. It rings near the frequency where the loop phase reaches 180 degrees, and the
input signal is summed into the loop at that point. A third pole at the MIM-loaded emitters of
the feedback followers sets the loop phase. The follower current moves that pole and with it the
centre frequency. PMOS devices across the second-stage outputs set the loop gain and so Q. A
production trim sets a 5-bit frequency code and a 4-bit Q code per part.

Table 1 lists the blocks of the macro.

.. csv-table:: Table 1. Blocks
   :header: "Block", "Contents", "View in the results"
   :widths: 12, 58, 16

   "pl_input", "common-base input pair (16 npn13G2 a side) summing with the feedback pair (4 units a side, 86 ohm of rsil each) on 150 ohm rsil loads", "extracted"
   "pl_gain", "second-stage pair (8 units a side, degenerated, rppd loads), feedback followers (8 units a side) with C3, and the MIM coupling back to pl_input", "extracted"
   "pl_qctl", "one sg13_hv_pmos (w=400u, l=0.45u, 80 fingers) across the second-stage outputs", "extracted"
   "pl_outbuf", "emitter followers (8 units a side) into 50 ohm", "schematic"
   "pl_fdac", "frequency DAC, eight segments selected by trim_f4, trim_f3 and trim_f2, with a supply-flat follower reference", "schematic"
   "pl_qdac", "4-bit DAC that sets the gate of the Q device", "schematic"
   "pl_bias", "mirrors iref into the sink gates and makes the common-base and feedback base voltages", "schematic"

2 Ports
=======

Table 2 gives the ports. The macro holds no logic, and the trim pins drive the DAC switches
directly.

.. csv-table:: Table 2. Ports
   :header: "Port", "Direction", "Level", "Function"
   :widths: 16, 10, 26, 40

   "rf_inp, rf_inn", "input", "about 0.4 V DC", "100 ohm differential input, AC-coupled"
   "rf_outp, rf_outn", "output", "about 0.4 V DC", "emitter followers, AC-coupled into 50 ohm a side"
   "trim_f[4:0]", "input", "0 or vdig", "frequency code, 0 gives the lowest fc"
   "trim_q[3:0]", "input", "0 or vdig", "Q code, 0 gives the lowest loop gain"
   "iref", "input", "100 uA into the pin", "reference current"
   "vcc, vss", "supply", "1.43 to 1.58 V", "analog supply and ground"

3 Operating conditions
======================

The macro is specified over the conditions of Table 3. Every figure in this datasheet was taken
in the test fixture described below.

.. csv-table:: Table 3. Operating conditions
   :header: "Parameter", "Min", "Typ", "Max", "Unit"
   :widths: 46, 10, 10, 10, 10

   "supply vcc", "1.43", "1.5", "1.58", "V"
   "temperature", "-40", "27", "85", "C"
   "reference current into iref", "", "100", "", "uA"
   "trim pin high level vdig", "1.08", "1.2", "1.32", "V"
   "trim pin low level", "", "0", "", "V"
   "source impedance, differential", "", "100", "", "ohm"
   "load impedance, each output", "", "50", "", "ohm"

The fixture drives the input from 50 ohm a side through 100 pF DC blocks and loads each output
with 50 ohm through 100 pF. S-parameters are referred to the fixture side of the DC blocks, so
the blocks count with the macro. The trim pins are driven through 1 kohm and hold their code
from the operating point on, as on a tester. A code change settles within about 140 ns.
The centre frequency fc is the frequency of the peak of \|S21\|, and the trim centres that peak
on the target.

Table 4 defines the three corners. slow is the headroom corner and fast the high-frequency one.

.. csv-table:: Table 4. Corners
   :header: "Corner", "MOS", "Resistors, capacitors, HBT", "vcc (V)", "Temperature (C)", "vdig (V)"
   :widths: 10, 10, 22, 10, 14, 10

   "tt", "tt", "typical", "1.5", "27", "1.2"
   "slow", "ss", "wcs", "1.43", "-40", "1.08"
   "fast", "ff", "bcs", "1.58", "85", "1.32"

4 Results
=========

Tables 5 and 6 are copied from the results table of the sign-off run made on a clean clone of
commit 71fe8bd (``signoff run signoff/pesto_loop.toml``, 10 fixed mismatch seeds a corner for
the trimmed rows), which ended ``SIGNOFF PASS``. In that run pl_input, pl_gain and pl_qctl were simulated from their extracted
netlists and the other four blocks from their schematics with estimated wire loads. The
sign-off tool marks a run "on the schematic" while any block is schematic, so every row reads
that way. Limits are the specification's, and the last two rows of Table 5 are stretch rows,
which gate nothing.

The trimmed rows are met for a part trimmed at each corner's own temperature and supply. A part
trimmed once does not meet the specification's main figure, a centre frequency held within 2% of
target after production trim at every corner. At its held codes the trimmed centre frequency
fails at -40 C and 85 C, and S21, bandwidth and compression fail with it.

.. csv-table:: Table 5. Rows of the specification
   :header: "Row", "Limit", "Worst", "Unit", "Where", "Least to greatest", "Status"
   :widths: 34, 12, 9, 6, 12, 14, 16

   "centre frequency at frequency code 16 and Q code 8", "6.5 to 8.5", "6.6156", "GHz", "tt", "6.6156", "met on the schematic"
   "centre frequency at frequency code 0 and Q code 8", "at most 6.37", "4.7394", "GHz", "slow", "4.3663 to 4.7394", "met on the schematic"
   "centre frequency at frequency code 31 and Q code 8", "at least 8.67", "9.3791", "GHz", "slow", "9.3791 to 9.6875", "met on the schematic"
   "trimmed centre frequency against 6.5 GHz", "-2 to 2", "-1.3275", "%", "fast sample 2", "-1.3275 to 1.2375", "met on the schematic"
   "trimmed centre frequency against 7.5 GHz", "-2 to 2", "1.2155", "%", "tt sample 6", "-1.1628 to 1.2155", "met on the schematic"
   "trimmed centre frequency against 8.5 GHz", "-2 to 2", "-1.3801", "%", "fast sample 7", "-1.3801 to 1.2769", "met on the schematic"
   "S21 at the trimmed centre, 6.5 GHz target", "13 to 17", "16.569", "dB", "slow sample 9", "14.539 to 16.569", "met on the schematic"
   "S21 at the trimmed centre, 7.5 GHz target", "13 to 17", "16.508", "dB", "fast sample 2", "14.886 to 16.508", "met on the schematic"
   "S21 at the trimmed centre, 8.5 GHz target", "13 to 17", "14.218", "dB", "fast sample 3", "14.218 to 15.694", "met on the schematic"
   "-3 dB bandwidth at the trimmed 7.5 GHz codes", "0.6 to 1.5", "1.4412", "GHz", "tt", "1.3474 to 1.4412", "met on the schematic"
   "worst S11 from 6.5 to 8.5 GHz at each of the three trimmed code pairs", "at most -9", "-13.427", "dB", "fast", "-13.851 to -13.427", "met on the schematic"
   "noise figure from .noise at the trimmed centre, worst of the three targets", "at most 12", "11.562", "dB", "fast", "10.361 to 11.562", "met on the schematic"
   "input 1-dB compression at the trimmed codes, worst of the three targets", "at least -36", "-35.367", "dBm", "slow", "-35.367 to -33.603", "met on the schematic"
   "supply power at the top frequency code, from a transient", "at most 45", "30.891", "mW", "tt", "30.891", "met on the schematic"
   "differential ring 15 to 20 ns after a kick over that 1 to 6 ns after, top Q code", "at most 0.5", "0.056314", "", "slow", "0.0057364 to 0.056314", "met on the schematic"
   "least Rollett factor from 1 to 20 GHz at the top Q code", "at least 1", "12.765", "", "tt", "12.765 to 61.492", "met on the schematic"
   "largest difference of the model's centre frequency from the transistors, across codes", "at most 1.5", "0.23958", "%", "fast", "0.056743 to 0.23958", "met on the schematic"
   "input third-order intercept at the trimmed 7.5 GHz codes (stretch)", "at least -25", "-30.501", "dBm", "slow", "-30.501 to -28.658", "missed on the schematic"
   "spread of Q after trim at 7.5 GHz, sigma over mean (stretch)", "at most 0.1", "0.040538", "", "tt", "0.013955 to 0.040538", "met on the schematic"

The rows of Table 6 are the project's own. The power-up rows gate the sign-off, and the others
are printed and gate nothing.

.. csv-table:: Table 6. Own rows
   :header: "Row", "Limit", "Worst", "Unit", "Where", "Least to greatest", "Status"
   :widths: 34, 12, 9, 6, 12, 14, 16

   "largest fraction of the oscillation threshold at Q code 15, frequency codes 0, 15, 31", "at most 0.95", "0.85457", "", "tt", "0.74356 to 0.85457", "met on the schematic"
   "least fraction of the oscillation threshold at Q code 15, enough for Q 8", "at least 0.74", "0.42295", "", "fast", "0.42295 to 0.51716", "missed on the schematic"
   "spread of that fraction over the frequency codes at Q code 15", "at most 1.5", "1.8654", "", "fast", "1.5057 to 1.8654", "missed on the schematic"
   "largest step of the centre frequency between neighbouring codes, Q code 8", "at most 3", "2.9038", "%", "fast", "2.5688 to 2.9038", "met on the schematic"
   "time for supply current and Q gate to settle after the trim pins rise", "at most 300", "134.96", "ns", "fast", "54.624 to 134.96", "met on the schematic"
   "centre frequency at code 0 of each process set at -40 C and 85 C", "at most 6.37", "6.2678", "GHz", "fast, -40 C", "3.3687 to 6.2678", "met on the schematic"
   "centre frequency at code 31 of each process set at -40 C and 85 C", "at least 8.67", "6.9982", "GHz", "slow, 85 C", "6.9982 to 13.334", "missed on the schematic"
   "largest move of fc at -40 C and 85 C from its value at 27 C, frequency codes 0, 16, 31, Q code 8", "at most 2", "22.951", "%", "fast", "21.24 to 22.951", "missed on the schematic"
   "move of fc from 1.43 V to 1.58 V at 27 C, frequency code 16, Q code 8", "at most 2", "1.6839", "%", "fast", "1.4743 to 1.6839", "met on the schematic"
   "ring after the trim's own kick at its final codes, worst of the three targets", "at most 0.5", "0.0061954", "", "fast", "0.0025898 to 0.0061954", "met on the schematic"
   "time after a 100 ns vcc ramp for supply current and Q gate to settle, frequency and Q codes 15 (gating)", "at most 300", "89.121", "ns", "fast", "57.094 to 89.121", "met on the schematic"
   "ring 15 to 20 ns after a kick at the end of the power-up run over that 1 to 6 ns after (gating)", "at most 0.5", "0.0028203", "", "slow", "0.0021815 to 0.0028203", "met on the schematic"

The same run gives the loop's open-loop figures of Table 7 from the loopgain bench, with the loop
opened at the feedback bases. The threshold is the loop gain at low frequency over the loop gain
at the 180-degree frequency. Each entry gives the tt figure and the range over the three corners.

.. csv-table:: Table 7. Open loop at Q codes 0 and 15, tt figure and range over the corners
   :header: "Frequency code, Q code", "Loop gain T0", "Oscillation threshold", "180-degree frequency (GHz)"
   :widths: 22, 22, 22, 24

   "0, 0", "3.21 (2.66 to 5.39)", "17.56 (14.82 to 19.77)", "8.42 (6.93 to 9.34)"
   "15, 0", "3.96 (3.41 to 6.34)", "9.89 (9.89 to 10.58)", "8.88 (8.07 to 9.41)"
   "31, 0", "5.04 (4.62 to 7.34)", "11.42 (11.12 to 13.43)", "12.94 (11.95 to 13.59)"
   "0, 15", "8.64 (7.21 to 8.64)", "16.70 (15.44 to 17.04)", "5.93 (5.93 to 6.37)"
   "15, 15", "10.74 (8.95 to 10.74)", "12.57 (11.91 to 12.57)", "7.00 (7.00 to 7.49)"
   "31, 15", "14.42 (10.30 to 14.42)", "17.98 (16.04 to 17.98)", "10.59 (10.59 to 11.23)"

The curves and tables of sections 5 to 11 come from the runs of Table 8, made one after the
other on the working tree of commit 5219f72 with the datasheet's own scripts not yet committed.
The runs started at commit 293bb67, and the commits between the two change only documents and
the model. Every run is a nominal part (no mismatch) on the
same mixed netlist as Tables 5 to 7, so the sign-off tool would mark its figures "on the
schematic" as well. Each run writes into its own folder under ``build/datasheet``. A
script under ``doc/`` reads each run, fails on a missing or incomplete log, and writes the CSV
and the plot. The first line of every CSV names the command, the run and the commit, and every
plot carries the same note at its foot.

.. csv-table:: Table 8. Runs behind the curves
   :header: "Run", "Output folder", "Read by", "Sections"
   :widths: 44, 18, 22, 10

   "``signoff sim signoff/pesto_loop.toml trim --corner tt,slow,fast --samples 0 -j 3``", "trim", "doc/curves_response.py", "6, 7, 8"
   "``signoff sim signoff/pesto_loop.toml p1db --corner tt,slow,fast --samples 0 -j 3``", "p1db", "doc/curves_compression.py", "7"
   "``signoff sim signoff/pesto_loop.toml tunesweep --corner tt,slow,fast -j 3``", "tunesweep", "doc/curves_tune.py", "5"
   "``signoff sim signoff/pesto_loop.toml tunesweep --corner tt --at temp=-40,27,85 -j 3``", "tunesweep_temp", "doc/curves_drift.py", "9"
   "``signoff sim signoff/pesto_loop.toml tunesweep --corner tt --at vdd=1.43,1.5,1.58 -j 3``", "tunesweep_vdd", "doc/curves_drift.py", "9"
   "``signoff sim signoff/pesto_loop.toml power --corner tt,slow,fast -j 3``", "power", "", "10"
   "``klayout -zz -rd csv=doc/area.csv -r doc/curves_area.py``", "", "", "11"

5 Tune curve
============

Figure 1 gives the centre frequency of every frequency code at Q code 8 at the three corners,
from the tunesweep run of Table 8. The data are in ``doc/tune_corners.csv``.

.. figure:: tune_corners.png

   Figure 1. Centre frequency against frequency code, Q code 8

Table 9 gives the end points and the largest step of each curve.

.. csv-table:: Table 9. Tune curve end points, Q code 8
   :header: "Corner", "Code 0 (GHz)", "Code 16 (GHz)", "Code 31 (GHz)", "Largest step (%)"
   :widths: 12, 16, 16, 16, 16

   "tt", "4.4278", "6.6156", "9.3876", "2.83"
   "slow", "4.7393", "6.8995", "9.3791", "2.57"
   "fast", "4.3663", "6.6181", "9.6875", "2.90"

6 S21 at the trimmed codes
==========================

The trim run of Table 8 trims a nominal part at each corner. Table 10 gives the codes that it
found and its own figures at them.

.. csv-table:: Table 10. Trimmed codes of the nominal part
   :header: "Corner", "Target (GHz)", "Frequency code", "Q code", "fc (GHz)", "S21 (dB)", "-3 dB bandwidth (GHz)", "NF (dB)"
   :widths: 10, 10, 12, 10, 12, 12, 14, 10

   "tt", "6.5", "15", "10", "6.4534", "14.93", "1.518", "10.19"
   "tt", "7.5", "21", "11", "7.4832", "14.79", "1.441", "10.60"
   "tt", "8.5", "26", "13", "8.4576", "15.27", "1.309", "11.04"
   "slow", "6.5", "13", "0", "6.4381", "15.44", "1.374", "9.42"
   "slow", "7.5", "20", "5", "7.5384", "15.03", "1.347", "9.87"
   "slow", "8.5", "26", "14", "8.5784", "14.67", "1.355", "10.36"
   "fast", "6.5", "15", "11", "6.4677", "15.35", "1.546", "10.79"
   "fast", "7.5", "21", "12", "7.5705", "15.67", "1.381", "11.20"
   "fast", "8.5", "25", "12", "8.3922", "14.35", "1.526", "11.56"

Figure 2 gives S21 from 4 to 11 GHz at these codes. The sweeps were run by
``doc/curves_response.py``, which loads the trim's own fixture deck and corner netlists in the
trim's ngspice session and fails unless each sweep's peak lies within 0.5% and 0.2 dB of the
trim's figures. The data are in ``doc/response.csv``. The grey band is the specification's S21
window of 13 to 17 dB. The bandwidth row applies only at 7.5 GHz. At the 6.5 GHz codes the
bandwidth reaches 1.52 GHz at tt and 1.55 GHz at fast, and at the 8.5 GHz codes 1.53 GHz at fast.

.. figure:: s21.png

   Figure 2. S21 at the trimmed codes of the nominal part

7 Noise figure and compression
==============================

Figure 3 gives the noise figure from 6 to 9 GHz at the trimmed codes, from ``.noise`` in the
trim's noise fixture, whose 50 ohm loads are noiseless. The source resistors' noise at the
corner temperature is replaced by that at 290 K. ``doc/curves_response.py`` makes these sweeps
with the AC sweeps and fails unless the noise figure at each trimmed centre lies within 0.1 dB of
the trim's own figure. The data are in ``doc/noise.csv``. The noise figure moves by less than
0.4 dB from 6 to 9 GHz at every code. The largest noise term is the base resistance of the
feedback pair (design failures note, section 21), which sits at the summing node, so its noise
passes through the loop's response as the input signal does.

.. figure:: noise.png

   Figure 3. Noise figure at the trimmed codes of the nominal part

Figure 4 gives S21 at the trimmed centre against the available input power, from the staircase
of the p1db run of Table 8, which trims the part again and then steps the input power. Each step
is one tone at the trimmed centre, read over a whole number of periods after 2 ns of settling. A
cross marks the input 1-dB compression point. The data are in ``doc/compression.csv``.

.. figure:: compression.png

   Figure 4. S21 against input power at the trimmed codes of the nominal part

Table 11 gives the compression points. The p1db mode also trims a 6.5 GHz part to 17 dB of S21,
the top of the S21 window, which the specification's row does not judge.

.. csv-table:: Table 11. Input 1-dB compression of the nominal part (dBm)
   :header: "Corner", "6.5 GHz", "7.5 GHz", "8.5 GHz", "6.5 GHz at 17 dB"
   :widths: 12, 14, 14, 14, 18

   "tt", "-32.70", "-32.88", "-33.94", "-36.11"
   "slow", "-35.37", "-34.78", "-33.87", "-37.66"
   "fast", "-32.35", "-33.60", "-32.19", "-34.11"

8 Output match
==============

Figure 5 gives S11 and S22 from 4 to 11 GHz at the trimmed codes. For S22 the input is
terminated by the 100 ohm differential source, and the outputs are driven in antiphase from
50 ohm a side through the fixture's DC blocks. ``doc/curves_response.py`` runs these sweeps in a
second session of the trim's AC deck with the drive moved to the load sources, and reads S22
from the voltages between the DC blocks and the 50 ohm resistors.

.. figure:: ports.png

   Figure 5. S11 and S22 at the trimmed codes of the nominal part

The emitter followers drive the loads with no series resistor and present about 26 ohm
differential (13 ohm a side) at 7.5 GHz. S22 is therefore -4.63 dB at worst from 6.5 to 8.5 GHz
(slow, 8.5 GHz codes) and lies between -5.7 and -4.6 dB over the whole sweep. The specification
sets no limit on S22, and S21 is specified into the 50 ohm loads.

9 Supply and temperature sensitivity of fc
==========================================

Figure 6 gives the move of the centre frequency at fixed codes (frequency codes 0, 16 and 31,
Q code 8) with temperature at 1.5 V and with supply at 27 C, with tt devices and passives. It
comes from the tunesweep_temp and tunesweep_vdd runs of Table 8, and ``doc/curves_drift.py``
fails unless the two agree at 27 C and 1.5 V. The data are in ``doc/drift.csv``.

.. figure:: drift.png

   Figure 6. Move of fc at fixed codes against temperature and supply, tt

Table 12 gives the figures. A part trimmed at 27 C does not hold its centre frequency over
temperature. fc falls by 0.25 to 0.29% of its 27 C value per kelvin, far beyond the 2% of the
specification's main figure, so the code must be trimmed again, or tracked, when the temperature
moves (design failures note, sections 12 and 16). The supply moves fc by at most 1.01% either way
from 1.5 V, and by 1.64% from 1.43 to 1.58 V at code 16.

.. csv-table:: Table 12. Centre frequency at fixed codes, tt, Q code 8
   :header: "Frequency code", "fc at 27 C, 1.5 V (GHz)", "-40 C", "85 C", "1.43 V", "1.58 V"
   :widths: 14, 18, 12, 12, 12, 12

   "0", "4.4278", "5.4173 (+22.3%)", "3.7969 (-14.2%)", "4.3963 (-0.71%)", "4.4679 (+0.90%)"
   "16", "6.6156", "7.9988 (+20.9%)", "5.7174 (-13.6%)", "6.5611 (-0.82%)", "6.6688 (+0.80%)"
   "31", "9.3876", "11.1256 (+18.5%)", "8.1970 (-12.7%)", "9.2929 (-1.01%)", "9.4797 (+0.98%)"

10 Power
========

The specification's power row is met with 30.89 mW at tt at the top frequency code (Table 5).
Table 13 gives the power run of Table 8, which takes the supply power from a transient at
frequency code 31 and Q code 8 at every corner.

.. csv-table:: Table 13. Supply power at frequency code 31, Q code 8
   :header: "Corner", "vcc (V)", "Power (mW)", "Supply current (mA)"
   :widths: 12, 12, 14, 18

   "tt", "1.5", "30.89", "20.59"
   "slow", "1.43", "27.72", "19.39"
   "fast", "1.58", "34.39", "21.77"

11 Layout and area
==================

pl_input, pl_gain and pl_qctl are drawn, and Figures 7 to 9 show them. pl_outbuf, pl_fdac,
pl_qdac and pl_bias are not drawn yet.

.. figure:: pl_input_layout.png

   Figure 7. pl_input

.. figure:: pl_gain_layout.png

   Figure 8. pl_gain

.. figure:: pl_qctl_layout.png

   Figure 9. pl_qctl

Table 14 gives the area from the last command of Table 8 (data in ``doc/area.csv``). A drawn
cell's area is the bounding box of its top cell in ``build/gds``. An undrawn block's area is
estimated from its schematic netlist. Each device is drawn by the kit's
PCell (the fixed npn13G2 cell for the bipolars) at the schematic's sizes, and the device
bounding boxes are summed and multiplied by a placement overhead. The overhead is the ratio of
bounding box to summed device boxes over the three drawn cells taken together, 2.60. The drawn
cells alone range from 0.83 (pl_gain, whose MIM capacitors lie over the transistors) to 5.84
(pl_input, one long row), so the estimate is coarse. With those two ratios in place of 2.60 the
macro would take 29554 to 81317 um2. Three 36 um MIM capacitors make up 3888 um2 of pl_bias's
4770 um2 of device boxes and could sit over other blocks. Routing between the blocks and any
guard ring around the macro are not included.

.. csv-table:: Table 14. Area
   :header: "Block", "Source", "Devices", "Device boxes (um2)", "Area (um2)"
   :widths: 14, 14, 10, 18, 14

   "pl_input", "drawn", "56", "2793", "16321"
   "pl_gain", "drawn", "57", "4862", "4034"
   "pl_qctl", "drawn", "1", "424", "628"
   "pl_outbuf", "estimate", "136", "1521", "3951"
   "pl_fdac", "estimate", "387", "2881", "7482"
   "pl_qdac", "estimate", "43", "1154", "2996"
   "pl_bias", "estimate", "12", "4770", "12389"
   "total", "", "692", "18406", "47802"

12 Model and trim yield
=======================

``model/pesto_loop_model.sv`` is a timed real-number model of the macro for Icarus Verilog
(``iverilog -g2012``). A frequency code sets the follower current through the DAC law of
pl_fdac, and fc, Q and peak S21 are interpolated between the codes of a table, in the frequency
code on ln G(I) of the feedback followers, with G(I) = I / (VT + I R_E), and linearly in the Q
code. ln fc, 1/Q and ln(S21/Q) are the interpolated quantities. After the trim pins change, the
outputs take the new code's figures 150 ns later, and a real-valued input is filtered by the
second-order bandpass of those figures. A seed above 0 moves fc by a common part and by a tilt
that runs from code 0 to code 31, and S21 by a common part, each drawn from the spread of the
mismatch run. ``model/pesto_loop_model_tb.sv`` is its self-checking testbench, run by the unit
tests.

The model bench (``benches/model_bench.py``, the model_fc row) draws the table at its own corner
from AC runs at frequency codes 0 to 7, every second code above and code 31, at Q codes 0, 5,
10, 14 and 15, and the spread from five mismatch seeds at frequency codes 0, 16 and 31. It then
compares the model with AC runs at the odd codes 9 to 29 at Q codes 3, 8 and 12. Table 15 gives
its figures from the run of ``make model-sweep`` on commit 293bb67 (extracted pl_input, pl_gain
and pl_qctl, the other blocks schematic). The sign-off run of commit 71fe8bd printed the same
largest errors. Over all 407 untabled code pairs, AC runs made outside CI agree with the model to
the same worst figures (design failures note, section 23).

.. csv-table:: Table 15. Model against the transistors, and the spread drawn for the model
   :header: "Corner", "Largest fc error (%)", "Where (f, q)", "Common fc spread (%)", "fc tilt (%)", "S21 spread (dB)"
   :widths: 12, 16, 14, 18, 14, 16

   "tt", "0.19", "15, 12", "2.63", "1.19", "0.27"
   "slow", "0.06", "15, 8", "2.92", "1.53", "0.79"
   "fast", "0.24", "15, 12", "2.35", "0.99", "0.22"

``make model-sweep`` writes the model's fc, Q and S21 at all 512 code pairs at each corner into
``doc/model_sweep.csv``. ``make model-yield`` runs the production trim's own search on 1000
seeds of the model at each corner and writes ``doc/model_yield.csv``, from which Table 16 is
taken (commit 293bb67). These are model figures. The seeds' spread rests on five mismatch seeds
a corner, so its tails are uncertain.

.. csv-table:: Table 16. Trim yield on the model, 1000 seeds a corner
   :header: "Corner", "Target (GHz)", "Within 2%", "Within 1%", "S21 within 13 to 17 dB", "Worst fc error (%)", "S21 (dB)"
   :widths: 10, 12, 12, 12, 16, 14, 14

   "tt", "6.5", "100%", "80.9%", "100%", "-1.34", "14.33 to 15.59"
   "tt", "7.5", "100%", "82.1%", "100%", "1.33", "14.21 to 16.22"
   "tt", "8.5", "100%", "85.8%", "100%", "1.29", "13.17 to 16.05"
   "slow", "6.5", "100%", "83.3%", "97.7%", "1.30", "14.86 to 17.83"
   "slow", "7.5", "100%", "89.8%", "99.8%", "1.22", "14.71 to 17.09"
   "slow", "8.5", "99.9%", "93.0%", "97.4%", "-2.36", "10.60 to 15.74"
   "fast", "6.5", "100%", "76.0%", "100%", "-1.37", "14.44 to 15.57"
   "fast", "7.5", "100%", "77.4%", "100%", "1.35", "14.56 to 16.86"
   "fast", "8.5", "100%", "74.6%", "100%", "-1.43", "14.08 to 15.91"

Every seed trims within 2% of every target at tt and fast. At slow 2.3% of the seeds end the
6.5 GHz trim above 17 dB, because the Q search stops at Q code 0, and one seed in 1000 reaches
8.5 GHz only 2.36% low at code 31. These misses stand on the pending list. Within 1% the yield
of all three targets together is 59.3% at tt, 69.2% at slow and 42.0% at fast, as the largest
step of 2.6 to 2.9% allows.

13 Not run
==========

The following were not run for this datasheet.

* Every curve and table in sections 5 to 10 is the nominal part. The mismatch samples appear only in the
  rows of Table 5.
* No figure here comes from a fully extracted macro. pl_outbuf, pl_fdac, pl_qdac and pl_bias are
  schematic with estimated wire loads.
* The temperature and supply sweeps of section 9 are at tt devices and passives only. The drift
  at the other process sets is in the own rows of Table 6 and in the crossing runs of
  ``doc/crossings.csv``.
* Compression was taken only at the trimmed centre, with one tone. No out-of-band blocking,
  two-tone intermodulation away from 7.5 GHz, or harmonic figure was run.
* S22 has no row in the sign-off, so it is judged nowhere.
* S12 and the Rollett factor at the trimmed codes were not plotted. The Rollett row of Table 5 is
  at the top Q code.
* The area of the undrawn blocks is an estimate, and the macro has no floorplan.
* The model's yield was not compared with a transistor trim of as many seeds. The sign-off run
  trims 10 seeds a corner on transistors.
