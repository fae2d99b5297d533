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
              CB pair (8 units)  pair (8 units)    |      followers
              fb pair (2 units)  fb followers --n3-+ (C3, MIM)
                 ^ <-- MIM coupling, crossed ------+
                 | tail             ^ follower sinks   pl_qctl (hv PMOS across n2)
   trim_f --> pl_fdac (4 segments) -+                               ^ vq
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
`.ci/run` on a clean clone of commit 950014a on 2026-12-20
(`signoff run signoff/pesto_loop.toml`, kind models, 574 s on 8 cores;
the whole of `.ci/run` took 9 min 59 s and 51 CPU-minutes, user plus
system time from `/usr/bin/time`). Every figure is from the schematic with
estimated wire loads, at the corners tt, slow and fast, and the trimmed
rows from 10 fixed mismatch seeds a corner. The rows after the power,
kick, Rollett and model rows are stretch rows, the specification's and
the project's own, which gate nothing, except the project's own power-up
rows at the end, which gate. The run ended `SIGNOFF OPEN`, with the
misses on the pending list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| centre frequency at frequency code 16 and Q code 8 | at least 6.5, at most 8.5 | 7.1857 | GHz | tt | 7.1857 | 7.1857 | met on the schematic |
| centre frequency at frequency code 0 and Q code 8 | at most 6.37 | 5.6983 | GHz | fast | 5.0495 | 5.6983 | met on the schematic |
| centre frequency at frequency code 31 and Q code 8 | at least 8.67 | 8.8072 | GHz | slow | 8.8072 | 10.229 | met on the schematic |
| trimmed centre frequency against 6.5 GHz | at least -2, at most 2 | 1.0523 | % | tt sample 6 | -0.99368 | 1.0523 | met on the schematic |
| trimmed centre frequency against 7.5 GHz | at least -2, at most 2 | 0.82177 | % | fast sample 10 | -0.7752 | 0.82177 | met on the schematic |
| trimmed centre frequency against 8.5 GHz | at least -2, at most 2 | -0.97711 | % | tt sample 5 | -0.97711 | 0.83503 | met on the schematic |
| S21 at the trimmed centre, 6.5 GHz target | at least 13, at most 17 | 15.452 | dB | tt sample 7 | 14.599 | 15.452 | met on the schematic |
| S21 at the trimmed centre, 7.5 GHz target | at least 13, at most 17 | 16.288 | dB | fast sample 10 | 14.449 | 16.288 | met on the schematic |
| S21 at the trimmed centre, 8.5 GHz target | at least 13, at most 17 | 13.558 | dB | slow sample 5 | 13.558 | 15.623 | met on the schematic |
| -3 dB bandwidth at the trimmed 7.5 GHz codes | at least 0.6, at most 1.5 | 1.3458 | GHz | tt | 1.2355 | 1.3458 | met on the schematic |
| worst S11 from 6.5 to 8.5 GHz at each of the three trimmed code pairs | at most -9 | -19.317 | dB | fast | -21.026 | -19.317 | met on the schematic |
| noise figure from .noise at the trimmed centre, worst of the three targets | at most 12 | 11.98 | dB | fast | 10.774 | 11.98 | met on the schematic |
| input 1-dB compression at the trimmed codes, worst of the three targets | at least -36 | -35.789 | dBm | slow | -35.789 | -35.258 | met on the schematic |
| supply power at the top frequency code, from a transient | at most 45 | 29.387 | mW | tt | 29.387 | 29.387 | met on the schematic |
| differential ring 15 to 20 ns after a kick over that 1 to 6 ns after, top Q code | at most 0.5 | 0.026306 |  | slow | 0.0037699 | 0.026306 | met on the schematic |
| least Rollett factor from 1 to 20 GHz at the top Q code | at least 1 | 124.45 |  | tt | 124.45 | 416.76 | met on the schematic |
| largest difference of the model's centre frequency from the transistors, across codes | at most 1.5 |  | % |  |  |  | not measured |
| input third-order intercept at the trimmed 7.5 GHz codes | at least -25 | -31.332 | dBm | slow | -31.332 | -29.794 | missed on the schematic (stretch) |
| spread of Q after trim at 7.5 GHz, sigma over mean | at most 0.1 | 0.042689 |  | fast, sigma/mean of 10 samples | 0.029207 | 0.042689 | met on the schematic (stretch) |
| largest fraction of the oscillation threshold at Q code 15, frequency codes 0, 15, 31 | at most 0.95 | 0.86336 |  | tt | 0.76671 | 0.86336 | met on the schematic (stretch) |
| least fraction of the oscillation threshold at Q code 15, enough for Q 8 | at least 0.74 | 0.61348 |  | slow | 0.61348 | 0.68733 | missed on the schematic (stretch) |
| spread of that fraction over the frequency codes at Q code 15 | at most 1.5 | 1.2749 |  | fast | 1.2498 | 1.2749 | met on the schematic (stretch) |
| loop gain T0 at frequency code 0, Q code 0 | no limit | 3.6774 |  | tt | 3.4087 | 5.4661 | measured on the schematic (stretch) |
| oscillation threshold at frequency code 0, Q code 0 | no limit | 12.105 |  | tt | 11.82 | 12.838 | measured on the schematic (stretch) |
| 180-degree frequency of the loop at frequency code 0, Q code 0 | no limit | 8.1269 | GHz | tt | 6.914 | 8.8639 | measured on the schematic (stretch) |
| loop gain T0 at frequency code 15, Q code 0 | no limit | 4.3319 |  | tt | 4.1154 | 6.2243 | measured on the schematic (stretch) |
| oscillation threshold at frequency code 15, Q code 0 | no limit | 9.6333 |  | tt | 9.6087 | 10.778 | measured on the schematic (stretch) |
| 180-degree frequency of the loop at frequency code 15, Q code 0 | no limit | 9.3772 | GHz | tt | 8.2033 | 10.239 | measured on the schematic (stretch) |
| loop gain T0 at frequency code 31, Q code 0 | no limit | 5.2185 |  | tt | 5.1811 | 7.0367 | measured on the schematic (stretch) |
| oscillation threshold at frequency code 31, Q code 0 | no limit | 11.301 |  | tt | 11.262 | 13.163 | measured on the schematic (stretch) |
| 180-degree frequency of the loop at frequency code 31, Q code 0 | no limit | 12.686 | GHz | tt | 11.279 | 13.773 | measured on the schematic (stretch) |
| loop gain T0 at frequency code 0, Q code 15 | no limit | 9.5386 |  | tt | 8.6048 | 9.5386 | measured on the schematic (stretch) |
| oscillation threshold at frequency code 0, Q code 15 | no limit | 13.878 |  | tt | 13.161 | 14.545 | measured on the schematic (stretch) |
| 180-degree frequency of the loop at frequency code 0, Q code 15 | no limit | 6.3315 | GHz | tt | 6.1601 | 6.9625 | measured on the schematic (stretch) |
| loop gain T0 at frequency code 15, Q code 15 | no limit | 11.343 |  | tt | 10.206 | 11.343 | measured on the schematic (stretch) |
| oscillation threshold at frequency code 15, Q code 15 | no limit | 13.138 |  | tt | 12.54 | 13.311 | measured on the schematic (stretch) |
| 180-degree frequency of the loop at frequency code 15, Q code 15 | no limit | 7.7299 | GHz | tt | 7.5166 | 8.4666 | measured on the schematic (stretch) |
| loop gain T0 at frequency code 31, Q code 15 | no limit | 14.247 |  | tt | 11.701 | 14.247 | measured on the schematic (stretch) |
| oscillation threshold at frequency code 31, Q code 15 | no limit | 17.767 |  | tt | 16.782 | 17.767 | measured on the schematic (stretch) |
| 180-degree frequency of the loop at frequency code 31, Q code 15 | no limit | 10.709 | GHz | tt | 10.441 | 11.67 | measured on the schematic (stretch) |
| largest step of the centre frequency between neighbouring codes, Q code 8 | at most 3 | 2.8346 | % | fast | 2.7463 | 2.8346 | met on the schematic (stretch) |
| time for supply current and Q gate to settle after the trim pins rise | at most 300 | 132.7 | ns | tt | 55.651 | 132.7 | met on the schematic (stretch) |
| centre frequency at code 0 of each process set at -40 C and 85 C | at most 6.37 | 7.9018 | GHz | fast temp=-40 | 3.8293 | 7.9018 | missed on the schematic (stretch) |
| centre frequency at code 31 of each process set at -40 C and 85 C | at least 8.67 | 6.8473 | GHz | slow temp=85 | 6.8473 | 13.747 | missed on the schematic (stretch) |
| largest move of fc at -40 C and 85 C from its value at 27 C, frequency codes 0, 16, 31, Q code 8 | at most 2 | 20.458 | % | fast | 16.646 | 20.458 | missed on the schematic (stretch) |
| move of fc from 1.43 V to 1.58 V at 27 C, frequency code 16, Q code 8 | no limit | 4.8325 | % | tt | 4.7244 | 4.8325 | measured on the schematic (stretch) |
| ring after the trim's own kick at its final codes, worst of the three targets | at most 0.5 | 0.0068945 |  | fast | 0.002639 | 0.0068945 | met on the schematic (stretch) |
| time after a 100 ns vcc ramp for supply current and Q gate to settle, frequency and Q codes 15 | at most 300 | 60.323 | ns | slow | 54.257 | 60.323 | met on the schematic |
| ring 15 to 20 ns after a kick at the end of the power-up run over that 1 to 6 ns after | at most 0.5 | 0.0023553 |  | slow | 0.0016857 | 0.0023553 | met on the schematic |

Three margins are thin: P1dB is -35.79 dBm at slow against -36 dBm, the
NF is 11.98 dB at fast against 12 dB, and S21 at 8.5 GHz falls to
13.56 dB in one seed at slow. The design failures note, sections 11 to
17, gives the trials behind these figures, and `doc/crossings.csv` holds
the crossing runs.

## Status

This is the second circuit on transistors, revised for dynamic range,
with pl_input, pl_gain and pl_qctl drawn. pl_gain is an 8-unit pair with
emitter degeneration and loads in rppd, the followers have 8 units a
side, the Q device is 400 um wide, the output followers drive 50 ohm with
no series resistor, and the frequency DAC has four segments. The trim
stops its Q search where the bandwidth at 7.5 GHz would pass 1.4 GHz and
ends with a kick transient at its final codes, which fails a part that
rings. A part that stays below 15 dB at the top Q code takes the
frequency code on the other side of the target instead, when that code's
fc lies within 1% of the target and its peak is higher.

In the run above the three drawn cells are simulated from their
extracted netlists and the other four blocks from their schematics. The
tool prints "on the schematic" for every row of that run, because part
of the circuit is still schematic. Every binding row of the
specification that is judged on transistors is met, except two. The NF
at the trimmed 8.5 GHz codes is 12.001 dB at fast against 12 dB, and the
model's agreement waits for the model. Both stand on the pending list,
and the NF is described in the design failures note, section 20. The
drawn wiring first pulled fc down by 13.6%, so the tank capacitors CN1,
CN2 and C3 were reduced by the wiring on their nodes.

Loop tails on ΔVBE references were built and measured, and widened the
loop-gain spread at the locked corners, so the tails are on iref again
(design failures, section 12). The own rows for the drift of fc over
temperature, the tuning range of each process set at -40 C and 85 C and
the reach of the top Q code are missed and stand on the pending list. At
the crossings of process, passives, supply and temperature that `make
crossings` ran on the schematic, ff devices with wcs passives ring at the
top Q code, and three other crossings cannot trim every target (design
failures, section 16). The kick bench on the extracted core still rings
at ff devices with wcs passives (0.998 at frequency code 15). Tails that
track the passives, or hold each stage's gain, were tried on an
exploration copy and do not hold the top Q code at every crossing
without losing slow, so that case stands on the pending list as out of
reach for this scheme (design failures, section 18). Not built yet: the
SystemVerilog model with its bench and the model_fc row, the trim yield
on the model, the planted pl_fdac fault and the datasheet. The planted
swapped cross-coupling in pl_core is caught by the passband row, and the
planted feedback unit on the wrong side of the pl_input layout is caught
by LVS.

A code change settles within about 130 ns (settle bench), so a tester
waits at least that long before it measures. After a 100 ns vcc ramp from
0 V with iref present the macro settles within about 60 ns at slow and
fast, and a kick at the top codes then decays (powerup bench, own gating
rows powerup and powerup_ring). pesto_loop has no self-biased block, so
no other start-up is shown.

## Layout

pl_input, pl_gain and pl_qctl are drawn in Magic from the kit's
npn13G2 cell and KLayout PCells, each by its own script in `layout/`.
pl_input is one row of 22 npn13G2 at a 6.7 um pitch, in which the
common-base units of the two sides are interleaved about the centre with
the four feedback units in the middle and a grounded dummy at each end.
pl_gain keeps its pair as ABBA groups about the centre with a dummy at
each end, the followers above it and the capacitors over both rows.
pl_qctl is one 80-finger thick-oxide PMOS. Each cell has its own
sign-off configuration with DRC, LVS, a capacitance extraction and one
row on the block alone. The table below gives their figures from the
clean-clone run named under Results.

| Cell     | Area (um2) | Wiring (fF) | Own row                                        | Limit       | Extracted, worst |
|----------|------------|-------------|------------------------------------------------|-------------|------------------|
| pl_input | 6751       | 212.6       | differential S11 at 7.5 GHz                    | at most -14 dB | -18.18 dB (fast) |
| pl_gain  | 4034       | 351.5       | differential gain from n1 to n2 at 7.5 GHz     | 3.5 to 7.0 dB  | 5.86 dB (fast) |
| pl_qctl  | 628        | 93.6        | differential load on n2, gate at the supply    | at most 200 fF | 177.0 fF (slow) |

The pictures `doc/pl_input_layout.png`, `doc/pl_gain_layout.png` and
`doc/pl_qctl_layout.png` are made by `make layout-plots`. The netlist
that is signed off is Magic's extraction with the fingers of each MOS
merged by multiplier (`layout/merge_fingers.py`), which simulates alike
in two thirds of the time.

## Use

The project needs the `signoff` command, the sign-off tool of this
design flow, besides ngspice, xschem, Magic, KLayout, Netgen, GNU make and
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
the cell's Magic script places and wires them. `make layout-plots`
renders the three layouts into `doc/`. `make signoff` runs the whole
sign-off on every configuration in `signoff/`, and `make tune-sweep` records the centre frequency of every
frequency code at tt in `doc/tune_tt.csv`. `make crossings` runs the
short benches, the power-up run and the nominal trim at nine corners that cross process,
passives, supply and temperature, which the locked corners do not, and
records every printed figure in `doc/crossings.csv`.

## Layout of the project

| Folder    | Contents                                                      |
|-----------|---------------------------------------------------------------|
| xschem/   | leaf schematics                                               |
| spice/    | pl_core, its wire-load estimates and the pesto_loop top level |
| benches/  | ngspice decks, the fixture and the crossing runs              |
| trim/     | production trim script and its measurements                   |
| layout/   | device tables and Magic scripts of the drawn cells            |
| signoff/  | sign-off configurations, locked limits and the pending list   |
| tests/    | unit tests, test cases and planted faults                     |
| doc/      | design review, failures and curves                            |
