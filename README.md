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
              CB pair (8 units)  pair (4 units)    |      followers
              fb pair (2 units)  fb followers --n3-+ (C3, MIM)
                 ^ <-- MIM coupling, crossed ------+
                 | tail             ^ follower sinks   pl_qctl (hv PMOS across n2)
   trim_f --> pl_fdac (5 bit) ------+                               ^ vq
   trim_q --> pl_qdac (4 bit) --------------------------------------+
   iref   --> pl_bias --> sink gates, CB and feedback base voltages
```

## Ports

The macro has the ports below. It holds no logic, and the trim pins drive
the DAC switches directly.

| Port             | Direction | Level                          | Function                              |
|------------------|-----------|--------------------------------|---------------------------------------|
| rf_inp, rf_inn   | input     | about 0.4 V DC                 | 100 ohm differential input, AC-coupled |
| rf_outp, rf_outn | output    | about 0.4 V DC                 | 50 ohm a side, AC-coupled              |
| trim_f[4:0]      | input     | 0 or vdig (1.08 to 1.32 V)     | frequency code, 0 lowest fc            |
| trim_q[3:0]      | input     | 0 or vdig                      | Q code, 0 lowest loop gain             |
| iref             | input     | 100 uA into the pin            | reference current                      |
| vcc, vss         | supply    | 1.43 to 1.58 V                 | analog supply and ground               |

## Results

RESULTS_TABLE

## Use

The project needs the `signoff` command, the sign-off tool of this
design flow, besides ngspice, xschem, GNU make and Python 3 with NumPy and
pytest. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list in
`signoff/pending`.

The two commands below set up a fresh machine and run the main job (a
production trim at the typical corner, with its mismatch samples) and the
unit tests.

```
make trim
make test
```

`make signoff` runs the whole sign-off on every configuration in
`signoff/`, and `make tune-sweep` records the centre frequency of every
frequency code at tt in `doc/tune_tt.csv`.

## Layout of the project

| Folder    | Contents                                                      |
|-----------|---------------------------------------------------------------|
| xschem/   | leaf schematics, and in xschem/gen the generators of the DACs |
| spice/    | pl_core and the pesto_loop top level                          |
| benches/  | ngspice decks and the fixture                                 |
| trim/     | production trim script and its measurements                   |
| signoff/  | sign-off configuration, locked limits and the pending list    |
| tests/    | unit tests, test cases and planted faults                     |
| doc/      | design review, failures and curves                            |
