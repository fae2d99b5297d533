<!-- ------------------------------------------------------------
README.md: pesto-loop preselector macro
------------------------------------------------------------- -->

# pesto-loop

pesto-loop is an inductorless, trimmable bandpass preselector for 6.5 to
8.5 GHz in IHP SG13G2, a hard macro for the receive front end of an
ultra-wideband radar sensor. It is an active recursive filter: a fully
differential two-stage npn13G2 amplifier whose outputs are fed back,
crossed, to a second input pair, so that the loop rings near its
180-degree frequency without ever starting. The bias current of the
feedback path sets the phase of the loop and so the centre frequency, and
PMOS devices across the second-stage outputs set the loop gain and with it
Q. A production trim sets both codes per part.

## Block diagram

```
 rf_inp/n --> pl_input ---n1---> pl_gain ---n2-----+----> pl_outbuf --> rf_outp/n
              CB pair (16 units) pair (8 units)    |      followers (8 units)
              fb pair (4 units)  fb followers --n3-+ (C3, MIM)
                 ^ <-- MIM coupling, crossed ------+
                 | tail             ^ follower sinks   pl_qctl (hv PMOS across n2)
   trim_f --> pl_fdac (8 segments) -+                               ^ vq
   trim_q --> pl_qdac (4 bit) --------------------------------------+
   iref   --> pl_bias --> sink gates, CB and feedback base voltages
```

## Ports

The macro has the ports below. It holds no logic, and the trim pins drive
the DAC switches directly.

| Port             | Direction | Level                          | Function                              |
|------------------|-----------|--------------------------------|---------------------------------------|
| rf_inp, rf_inn   | input     | about 0.4 V DC                 | 100 ohm differential input, AC-coupled |
| rf_outp, rf_outn | output    | about 0.4 V DC                 | emitter followers, AC-coupled into 50 ohm |
| trim_f[4:0]      | input     | 0 or vdig (1.08 to 1.32 V)     | frequency code, 0 lowest fc            |
| trim_q[3:0]      | input     | 0 or vdig                      | Q code, 0 lowest loop gain             |
| iref             | input     | 100 uA into the pin            | reference current                      |
| vcc, vss         | supply    | 1.43 to 1.58 V                 | analog supply and ground               |

## Results

The table below is copied from `spec/table.md` of the sign-off run made by
`.ci/run` on a clean clone of commit 71fe8bd on 2026-12-21
(`signoff run signoff/pesto_loop.toml`, kind models, 1672 s on 8 cores;
the whole of `.ci/run` took 29 min 55 s and 147 CPU-minutes, user plus
system time from `/usr/bin/time`). pl_input, pl_gain and pl_qctl are
simulated from their extracted netlists, and pl_outbuf, pl_fdac, pl_qdac
and pl_bias from their schematics with estimated wire loads on the links
to them. The tool marks every row of this mixed run "on the schematic".
The figures are at the corners tt, slow and fast, and the trimmed rows
from 10 fixed mismatch seeds a corner. The rows after the model row are
stretch rows, the specification's and the project's own, which gate
nothing, except the project's own power-up rows, which gate. The run
ended `SIGNOFF PASS`: every binding row is met, and both planted circuit
faults are caught (the swapped cross-coupling by the passband row, the
doubled trim_f4 group of pl_fdac by the model_fc row with 7.78%, 6.92%
and 8.34% at tt, slow and fast). The trimmed rows are met for a part
trimmed at each corner's own temperature and supply. A part trimmed once
does not meet the specification's main figure, a centre frequency held
within 2% of target after production trim at every corner. At its held
codes the trimmed centre frequency fails at -40 C and 85 C, and S21,
bandwidth and compression fail with it. The three drawn cells' own
configurations ended `SIGNOFF PASS` as well. The project's own misses
stand on the pending list. An earlier clean-clone run, of commit 84e9631
before `noopiter` and the new order of the own rows, gave the same table
in 38 min 44 s and 187 CPU-minutes (sign-off 2198 s). A later one, of
commit 9593b38, which adds only tests and tidies scripts outside the
sign-off after 71fe8bd, gave the same table and verdicts in 31 min 39 s
and 154 CPU-minutes (sign-off 1777 s, 287 unit tests). The clean-clone
run of commit 1072d6a, which changes only documents, gave the same table
and verdicts on 2026-12-21 in 26 min 45 s and 141 CPU-minutes (sign-off
1495 s, 287 unit tests).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| centre frequency at frequency code 16 and Q code 8 | at least 6.5, at most 8.5 | 6.6156 | GHz | tt | 6.6156 | 6.6156 | met on the schematic |
| centre frequency at frequency code 0 and Q code 8 | at most 6.37 | 4.7394 | GHz | slow | 4.3663 | 4.7394 | met on the schematic |
| centre frequency at frequency code 31 and Q code 8 | at least 8.67 | 9.3791 | GHz | slow | 9.3791 | 9.6875 | met on the schematic |
| trimmed centre frequency against 6.5 GHz | at least -2, at most 2 | -1.3275 | % | fast sample 2 | -1.3275 | 1.2375 | met on the schematic |
| trimmed centre frequency against 7.5 GHz | at least -2, at most 2 | 1.2155 | % | tt sample 6 | -1.1628 | 1.2155 | met on the schematic |
| trimmed centre frequency against 8.5 GHz | at least -2, at most 2 | -1.3801 | % | fast sample 7 | -1.3801 | 1.2769 | met on the schematic |
| S21 at the trimmed centre, 6.5 GHz target | at least 13, at most 17 | 16.569 | dB | slow sample 9 | 14.539 | 16.569 | met on the schematic |
| S21 at the trimmed centre, 7.5 GHz target | at least 13, at most 17 | 16.508 | dB | fast sample 2 | 14.886 | 16.508 | met on the schematic |
| S21 at the trimmed centre, 8.5 GHz target | at least 13, at most 17 | 14.218 | dB | fast sample 3 | 14.218 | 15.694 | met on the schematic |
| -3 dB bandwidth at the trimmed 7.5 GHz codes | at least 0.6, at most 1.5 | 1.4412 | GHz | tt | 1.3474 | 1.4412 | met on the schematic |
| worst S11 from 6.5 to 8.5 GHz at each of the three trimmed code pairs | at most -9 | -13.427 | dB | fast | -13.851 | -13.427 | met on the schematic |
| noise figure from .noise at the trimmed centre, worst of the three targets | at most 12 | 11.562 | dB | fast | 10.361 | 11.562 | met on the schematic |
| input 1-dB compression at the trimmed codes, worst of the three targets | at least -36 | -35.367 | dBm | slow | -35.367 | -33.603 | met on the schematic |
| supply power at the top frequency code, from a transient | at most 45 | 30.891 | mW | tt | 30.891 | 30.891 | met on the schematic |
| differential ring 15 to 20 ns after a kick over that 1 to 6 ns after, top Q code | at most 0.5 | 0.056314 |  | slow | 0.0057364 | 0.056314 | met on the schematic |
| least Rollett factor from 1 to 20 GHz at the top Q code | at least 1 | 12.765 |  | tt | 12.765 | 61.492 | met on the schematic |
| largest difference of the model's centre frequency from the transistors, across codes | at most 1.5 | 0.23958 | % | fast | 0.056743 | 0.23958 | met on the schematic |
| input third-order intercept at the trimmed 7.5 GHz codes | at least -25 | -30.501 | dBm | slow | -30.501 | -28.658 | missed on the schematic (stretch) |
| spread of Q after trim at 7.5 GHz, sigma over mean | at most 0.1 | 0.040538 |  | tt, sigma/mean of 10 samples | 0.013955 | 0.040538 | met on the schematic (stretch) |
| time after a 100 ns vcc ramp for supply current and Q gate to settle, frequency and Q codes 15 | at most 300 | 89.121 | ns | fast | 57.094 | 89.121 | met on the schematic |
| ring 15 to 20 ns after a kick at the end of the power-up run over that 1 to 6 ns after | at most 0.5 | 0.0028203 |  | slow | 0.0021815 | 0.0028203 | met on the schematic |
| largest fraction of the oscillation threshold at Q code 15, frequency codes 0, 15, 31 | at most 0.95 | 0.85457 |  | tt | 0.74356 | 0.85457 | met on the schematic (stretch) |
| least fraction of the oscillation threshold at Q code 15, enough for Q 8 | at least 0.74 | 0.42295 |  | fast | 0.42295 | 0.51716 | missed on the schematic (stretch) |
| spread of that fraction over the frequency codes at Q code 15 | at most 1.5 | 1.8654 |  | fast | 1.5057 | 1.8654 | missed on the schematic (stretch) |
| loop gain T0 at frequency code 0, Q code 0 | no limit | 3.2072 |  | tt | 2.6623 | 5.3916 | measured on the schematic (stretch) |
| oscillation threshold at frequency code 0, Q code 0 | no limit | 17.56 |  | tt | 14.819 | 19.765 | measured on the schematic (stretch) |
| 180-degree frequency of the loop at frequency code 0, Q code 0 | no limit | 8.4227 | GHz | tt | 6.9272 | 9.3394 | measured on the schematic (stretch) |
| loop gain T0 at frequency code 15, Q code 0 | no limit | 3.9622 |  | tt | 3.414 | 6.3387 | measured on the schematic (stretch) |
| oscillation threshold at frequency code 15, Q code 0 | no limit | 9.8894 |  | tt | 9.8894 | 10.575 | measured on the schematic (stretch) |
| 180-degree frequency of the loop at frequency code 15, Q code 0 | no limit | 8.8845 | GHz | tt | 8.0729 | 9.4102 | measured on the schematic (stretch) |
| loop gain T0 at frequency code 31, Q code 0 | no limit | 5.0424 |  | tt | 4.6207 | 7.3373 | measured on the schematic (stretch) |
| oscillation threshold at frequency code 31, Q code 0 | no limit | 11.417 |  | tt | 11.118 | 13.432 | measured on the schematic (stretch) |
| 180-degree frequency of the loop at frequency code 31, Q code 0 | no limit | 12.937 | GHz | tt | 11.945 | 13.591 | measured on the schematic (stretch) |
| loop gain T0 at frequency code 0, Q code 15 | no limit | 8.6356 |  | tt | 7.2058 | 8.6356 | measured on the schematic (stretch) |
| oscillation threshold at frequency code 0, Q code 15 | no limit | 16.698 |  | tt | 15.438 | 17.037 | measured on the schematic (stretch) |
| 180-degree frequency of the loop at frequency code 0, Q code 15 | no limit | 5.9318 | GHz | tt | 5.9318 | 6.3657 | measured on the schematic (stretch) |
| loop gain T0 at frequency code 15, Q code 15 | no limit | 10.739 |  | tt | 8.9483 | 10.739 | measured on the schematic (stretch) |
| oscillation threshold at frequency code 15, Q code 15 | no limit | 12.566 |  | tt | 11.911 | 12.566 | measured on the schematic (stretch) |
| 180-degree frequency of the loop at frequency code 15, Q code 15 | no limit | 6.9973 | GHz | tt | 6.9973 | 7.4934 | measured on the schematic (stretch) |
| loop gain T0 at frequency code 31, Q code 15 | no limit | 14.418 |  | tt | 10.301 | 14.418 | measured on the schematic (stretch) |
| oscillation threshold at frequency code 31, Q code 15 | no limit | 17.982 |  | tt | 16.044 | 17.982 | measured on the schematic (stretch) |
| 180-degree frequency of the loop at frequency code 31, Q code 15 | no limit | 10.585 | GHz | tt | 10.585 | 11.225 | measured on the schematic (stretch) |
| largest step of the centre frequency between neighbouring codes, Q code 8 | at most 3 | 2.9038 | % | fast | 2.5688 | 2.9038 | met on the schematic (stretch) |
| time for supply current and Q gate to settle after the trim pins rise | at most 300 | 134.96 | ns | fast | 54.624 | 134.96 | met on the schematic (stretch) |
| centre frequency at code 0 of each process set at -40 C and 85 C | at most 6.37 | 6.2678 | GHz | fast temp=-40 | 3.3687 | 6.2678 | met on the schematic (stretch) |
| centre frequency at code 31 of each process set at -40 C and 85 C | at least 8.67 | 6.9982 | GHz | slow temp=85 | 6.9982 | 13.334 | missed on the schematic (stretch) |
| largest move of fc at -40 C and 85 C from its value at 27 C, frequency codes 0, 16, 31, Q code 8 | at most 2 | 22.951 | % | fast | 21.24 | 22.951 | missed on the schematic (stretch) |
| move of fc from 1.43 V to 1.58 V at 27 C, frequency code 16, Q code 8 | at most 2 | 1.6839 | % | fast | 1.4743 | 1.6839 | met on the schematic (stretch) |
| ring after the trim's own kick at its final codes, worst of the three targets | at most 0.5 | 0.0061954 |  | fast | 0.0025898 | 0.0061954 | met on the schematic (stretch) |

The thinnest margins are S21 at the trimmed 6.5 GHz codes at slow (up to
16.57 dB, where some trims end at Q code 0) and at the 7.5 GHz codes at
fast, where the bandwidth bound holds the trim at a Q code that gives up
to 16.51 dB, the bandwidth at 7.5 GHz at tt (1.44 GHz against 1.5 GHz),
P1dB at slow (-35.37 dBm against -36 dBm) and fc at frequency code 16 at
tt (6.62 GHz against at least 6.5 GHz). The design failures note,
sections 11 to 17 and 20 to 22, gives the trials behind these figures,
and `doc/crossings.csv` holds the crossing runs made on the extracted
core. The whole run stands above the 100 CPU-minutes budgeted for CI:
147 CPU-minutes. By the time spans of the run folders of the
clean-clone run of 84e9631, the trim's 33 runs took about 74 minutes in
all, its p1db mode 32 and the power-up bench 25 (two 440 ns transients
at a 5 ps step). An operating point of this macro never converges by plain
Newton from its guess and always ends in gmin stepping, so `noopiter`
now skips the plain step. That halves each operating point and gives
the same solution at all 512 code pairs at tt, slow and fast (within
1e-9 in fc, Q and S21, AC runs outside CI).

## Status

This is the second circuit on transistors, revised for dynamic range,
for noise and then for the supply and the tuning span, with pl_input,
pl_gain and pl_qctl drawn. The
feedback pair has 4 units a side with 86 ohm of rsil a unit, and the
common-base pair 16 units a side, four times the feedback pair. pl_gain
is an 8-unit pair with emitter degeneration and loads in rppd, the
feedback followers have 8 units a side, the Q device is 400 um wide, the
output followers (8 units a side) drive 50 ohm with no series resistor,
and the frequency DAC has eight segments selected by trim_f4, trim_f3
and trim_f2, with its cells in quarters (design failures, section 22).
Its schematic is written by `xschem/pl_fdac_gen.py` from the law table,
and a unit test holds the committed schematic to the generator's output.
The follower mirror's reference sits at the n3 level through a replica
follower unit, so the follower current, and with it fc, no longer
follows the supply: fc moves 1.47 to 1.68% from 1.43 to 1.58 V, against
4.8% before (own row fc_supply, limit 2%). The span at tt is 4.43 to
9.39 GHz (2.12:1, against 1.80:1 before) with every step at most 2.90%
at the locked corners; 2.2:1 is not reached (case_span on the pending
list). The trim
stops its Q search where the bandwidth at 7.5 GHz would pass 1.4 GHz and
ends with a kick transient at its final codes, which fails a part that
rings. A part that stays below 15 dB at the top Q code takes the
frequency code on the other side of the target instead, when that code's
fc lies within 1% of the target and its peak is higher.

In the run above the three drawn cells are simulated from their
extracted netlists and the other four blocks from their schematics. The
tool prints "on the schematic" for every row of that run, because part
of the circuit is still schematic. Every binding row of the
specification that is judged on transistors is met for a part trimmed
at each corner's own temperature and supply (case_fc_drift), and so is
the model's agreement with them (model_fc). The NF,
12.001 dB at fast on the first drawn core, fell below 11.7 dB at every
locked corner when the feedback pair went from 2 to 4 units a side,
which halves its base resistance, the largest noise term (design
failures, section 21). The drawn wiring first pulled fc down by 13.6%,
so the tank capacitors CN1, CN2 and C3 are reduced by the wiring on
their nodes.

Loop tails on ΔVBE references were built and measured, and widened the
loop-gain spread at the locked corners, so the tails are on iref again
(design failures, section 12). The own rows for the drift of fc over
temperature, the tuning range of each process set at 85 C, and the reach
and spread of the top Q code over the frequency codes are missed and
stand on the pending list. A part of the slow process set does not reach
8.5 GHz at 27 C and 1.5 V either, even at the top frequency and Q codes,
so a tester at room temperature cannot trim it to 8.5 GHz. No bench of the
project reads code 31 of that set at 27 C (case_temperature_span). At the crossings of process, passives, supply
and temperature that `make crossings` ran on the extracted core, ff
devices with wcs passives ring at the top Q code, and six other
crossings miss a target or the S21 limit (design failures, sections 16,
20, 21 and 22). The wider span lets ff devices with bcs passives at
-40 C and 1.58 V trim 6.5 GHz, and fc moves at most 1.74% from 1.43 to
1.58 V at every crossing (crossing run of the law's pass 5; the kept
pass 6 was checked at the crossings with the tune bench only). The kick
bench on the extracted core still rings at ff devices with wcs passives
(0.991 at frequency code 15 at 27 C, 0.993 at -40 C and 1.58 V). Tails that
track the passives, or hold each stage's gain, were tried on an
exploration copy and do not hold the top Q code at every crossing
without losing slow, so that case stands on the pending list as out of
reach for this scheme (design failures, section 18). The planted
swapped cross-coupling in pl_core is caught by the passband row, the
planted doubled trim_f4 group of pl_fdac by the model_fc row, and the
planted feedback unit on the wrong side of the pl_input layout by LVS.

A code change settles within about 140 ns (settle bench), so a tester
waits at least that long before it measures. After a 100 ns vcc ramp from
0 V with iref present the macro settles within about 100 ns at slow and
fast, and a kick at the top codes then decays (powerup bench, own gating
rows powerup and powerup_ring). pesto_loop has no self-biased block, so
no other start-up is shown.

## Model and datasheet

`model/pesto_loop_model.sv` is a timed real-number model for Icarus
Verilog. It maps the trim codes to fc, Q and S21 through the frequency
DAC law and tables of the macro's AC runs, settles 150 ns after a code
change and filters a real-valued input. The model bench draws its tables
and a mismatch spread at each corner and compares the model with the
transistors at codes between the table's (model_fc row, 0.19%, 0.06% and
0.24% at tt, slow and fast in the run of `make model-sweep` on commit
293bb67). On 1000 seeds a corner of the model, the trim's own search
trims every seed within 2% of every target at tt and fast. At slow 2.3%
of the seeds end the 6.5 GHz trim above 17 dB and one seed misses 8.5 GHz
by 2.36%, which stand on the pending list as case_model_yield (design
failures, section 23). The datasheet, `doc/datasheet.rst`, gives the
ports, operating conditions, results, curves at the three corners, the
output match (S22 at worst -4.63 dB from 6.5 to 8.5 GHz, with no row),
the supply and temperature sensitivity of fc, power and area (20983 um2
drawn, about 0.048 mm2 with the estimate for the undrawn blocks).

## Layout

pl_input, pl_gain and pl_qctl are drawn in Magic from the kit's
npn13G2 cell and KLayout PCells, each by its own script in `layout/`.
pl_input is one row of 42 npn13G2 at a 6.7 um pitch, in which the
common-base units of the two sides are interleaved about the centre with
the eight feedback units in the middle and a grounded dummy at each end.
pl_gain keeps its pair as ABBA groups about the centre with a dummy at
each end, the followers above it and the capacitors over both rows.
pl_qctl is one 80-finger thick-oxide PMOS. Each cell has its own
sign-off configuration with DRC, LVS, a capacitance extraction and one
row on the block alone. The table below gives their figures from the
clean-clone run named under Results, over the corners tt, slow and fast.

| Cell     | Area (um2) | Wiring (fF) | Own row                                     | Limit          | Extracted           |
|----------|------------|-------------|---------------------------------------------|----------------|---------------------|
| pl_input | 16321      | 390.7       | differential S11 at 7.5 GHz                 | at most -14 dB | -15.73 to -14.85 dB |
| pl_gain  | 4034       | 351.5       | differential gain from n1 to n2 at 7.5 GHz  | 3.5 to 7.0 dB  | 4.15 to 5.86 dB     |
| pl_qctl  | 628        | 93.6        | differential load on n2, gate at the supply | at most 200 fF | 172.0 to 177.0 fF   |

The pictures `doc/pl_input_layout.png`, `doc/pl_gain_layout.png` and
`doc/pl_qctl_layout.png` are made by `make layout-plots`. The netlist
that is signed off is Magic's extraction with the fingers of each MOS
merged by multiplier (`layout/merge_fingers.py`), which simulates alike
in two thirds of the time.

## Use

The project needs the `signoff` command, the sign-off tool of this
design flow, besides ngspice, xschem, Magic, KLayout, Netgen, Icarus Verilog, GNU make and
Python 3 with its venv module. `make setup` installs NumPy and pytest into a virtual environment
in `build/venv`, because pip refuses a Python that the distribution
manages. The Makefile puts `build/venv/bin` first on PATH, so the
`python3` of the trim benches is the environment's own. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is on the pending list
in `signoff/pending`.

The two commands below set up a fresh machine (each depends on `make
setup`), run the main job and run the unit tests.

```
make trim
make test
```

`make trim` is the production trim at the typical corner, the nominal part
and its 10 mismatch samples. After signoff's rows it prints the nominal
part's frequency and Q codes with the centre frequency, S21 and -3 dB
bandwidth at each target. It exits 0 when every trim ran, even where a row
missed its limit, which signoff prints above and keeps in
`build/signoff/pesto_loop.sim.trim/spec/table.md`. It fails when a
simulation failed, when a trim log is missing, or when a log lacks a
target's line.

`make layout` draws pl_qctl, pl_input and pl_gain into `build/gds/`.
KLayout draws each kit device of a cell from its table in `layout/`, and
the cell's Magic script places and wires them. `make extract` runs
Magic's extraction of each and merges its MOS fingers into the netlist
that is signed off. `make layout-plots` renders the three layouts into
`doc/`. `make signoff` runs the whole
sign-off on every configuration in `signoff/`, and `make tune-sweep` records the centre frequency of every
frequency code at tt in `doc/tune_tt.csv`. `make crossings` runs the
short benches, the power-up run and the nominal trim at nine corners that cross process,
passives, supply and temperature, which the locked corners do not, and
records every printed figure in `doc/crossings.csv`.
`make model-sweep` draws the model's tables at tt, slow and fast with the
model bench and records the model at every code pair in
`doc/model_sweep.csv`, and `make model-yield` trims 1000 seeds of the
model a corner into `doc/model_yield.csv` (about 5 minutes each on 3
cores). `make datasheet-curves` runs the nominal trim, its p1db mode, the
tunesweep and power benches at tt, slow and fast, and the tunesweep bench
at tt over temperature and supply, each into its own folder under
`build/datasheet/`, then rewrites the CSVs and plots of
`doc/datasheet.rst` (about 20 minutes, three simulations at a time).

## Layout of the project

| Folder    | Contents                                                      |
|-----------|---------------------------------------------------------------|
| xschem/   | leaf schematics, and the generator of pl_fdac's schematic     |
| spice/    | pl_core, its wire-load estimates and the pesto_loop top level |
| benches/  | ngspice decks, the fixture, the model bench, crossing runs    |
| trim/     | production trim script, its measurements and the model yield  |
| model/    | real-number SystemVerilog model, its testbench and code sweep |
| layout/   | device tables and Magic scripts of the drawn cells            |
| signoff/  | sign-off configurations, locked limits and the pending list   |
| tests/    | unit tests, test cases and planted faults                     |
| doc/      | datasheet and its curves, design review, failures             |
