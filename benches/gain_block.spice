* gain_block: pl_gain alone at the filter's operating point, n1 to n2 gain

* levels of the whole filter at tt, frequency code 16 and Q code 8
.param vn1   = {vdd - 0.209}
.param vfb   = {vdd - 0.189}
.param itail = 7.04m
.param iff   = 0.279m
.param ifb   = 1.65m

xgain vcc 0 n1p n1n n2p n2n n3p n3n fbp fbn vbn pl_gain

vcc vcc 0 {vdd}

* tail bias
* A diode-connected copy of one tail finger sets vbn, so the tail keeps
* its current at every corner as the bias block's mirror does.
xmb vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 ad=1.9p as=1.9p pd=10.38u ps=10.38u
ib  vcc vbn {itail / 60}

* differential drive at the summing nodes
vn1p n1p 0 dc {vn1} ac 0.5
vn1n n1n 0 dc {vn1} ac -0.5

* frequency DAC sinks on the follower emitters
iffp n3p 0 {iff}
iffn n3n 0 {iff}

* feedback pair of pl_input, as the feedback capacitors see it
vfb   vfb 0 {vfb}
xrbp  vfb fbp 0 rppd w=0.5e-6 l=3.6e-6 m=1 b=0
xrbn  vfb fbn 0 rppd w=0.5e-6 l=3.6e-6 m=1 b=0
xqfp0 n1p fbp efp0 0 npn13G2 Nx=1
xqfp1 n1p fbp efp1 0 npn13G2 Nx=1
xqfn0 n1n fbn efn0 0 npn13G2 Nx=1
xqfn1 n1n fbn efn1 0 npn13G2 Nx=1
xrdp0 efp0 ftail 0 rsil w=2e-6 l=7e-6 m=1 b=0
xrdp1 efp1 ftail 0 rsil w=2e-6 l=7e-6 m=1 b=0
xrdn0 efn0 ftail 0 rsil w=2e-6 l=7e-6 m=1 b=0
xrdn1 efn1 ftail 0 rsil w=2e-6 l=7e-6 m=1 b=0
iftail ftail 0 {ifb}

.control
set num_threads=1
save n2p n2n
ac lin 1 7.5e9 7.5e9
let gain = v(n2p) - v(n2n)
let gain_db = db(gain)
let phase_deg = cph(gain) * 180 / pi
print gain_db phase_deg
.endc

.end
