* input_block: pl_input alone, differential input match at 7.5 GHz

* bias at the full filter's tt operating point, frequency code 16
.param vcb_drop  = 0.188
.param vfb_drop  = 0.189
.param tail      = 1.65m

xinput vcc 0 rf_inp rf_inn n1p n1n fbp fbn vcb vfb vbn ftail pl_input

* supply and bias
* vbn comes from a copy of the bias block's 100 uA diode pair, so that the
* sink current follows the corner as it does in the filter.
vcc   vcc   0    {vdd}
vcb   vcb   0    {vdd - vcb_drop}
vfb   vfb   0    {vdd - vfb_drop}
iref  vcc   vbn  100u
xmb1  vbn   vbn  0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmb2  vbn   vbn  0 0 sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
itail ftail 0    {tail}

* gain-stage input, eight bases of about 8 fF at tt
cgp   n1p  0     66f
cgn   n1n  0     66f

* 50 ohm source a side, AC-coupled
rsp   rf_inp sbp  50
rsn   rf_inn sbn  50
csp   sbp  srcp   100p
csn   sbn  srcn   100p
vsp   srcp 0      dc 0 ac 0.5
vsn   srcn 0      dc 0 ac -0.5

.control
set num_threads=1
save rf_inp rf_inn sbp sbn n1p n1n
op
let n1_v = v(n1p)
let inp_v = v(rf_inp)
print n1_v inp_v
ac lin 1 7.5e9 7.5e9
let i_diff = ((v(sbp) - v(rf_inp)) - (v(sbn) - v(rf_inn))) / 100
let z_diff = (v(rf_inp) - v(rf_inn)) / i_diff
let gamma = (z_diff - 100) / (z_diff + 100)
let s11_db = db(gamma)
let r_in_ohm = real(z_diff)
let x_in_ohm = imag(z_diff)
print s11_db r_in_ohm x_in_ohm
.endc

.end
