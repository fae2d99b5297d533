* bias: pl_bias unit currents and levels against VT, load and supply

* ------------------------------------------------------------
* supply and reference
* ------------------------------------------------------------
vcc     vcc  0 dc {vdd}
vblock  vcc  vccb 0
iref    0    iref dc 100u
rref    iref 0    1meg

xbias   vccb 0 iref vbn vbs vbp vbf vcb vfb pl_bias

* ------------------------------------------------------------
* unit probes
* ------------------------------------------------------------
* One sink unit per output, its drain held at its own gate voltage
* like the diode that defines the output.
eprobn  pn 0 vbn 0 1
vprobn  pn dn 0
xprobn  dn vbn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
eprobs  ps 0 vbs 0 1
vprobs  ps ds 0
xprobs  ds vbs 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
eprobp  pp 0 vbp 0 1
vprobp  pp dp 0
xprobp  dp vbp 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
eprobf  pf 0 vbf 0 1
vprobf  pf df 0
xprobf  df vbf 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1

* ------------------------------------------------------------
* base loads
* ------------------------------------------------------------
* CB pair, 16 units at 65 uA
xloadcb vcc vcb ecb 0 npn13G2 Nx=1 m=16
icb     ecb 0 dc 1.04m

* feedback pair at its top code, 4 units a side at 0.4 mA through 2 kohm
rbasep  vfb bfp 2k
rbasen  vfb bfn 2k
xloadfp vcc bfp efp 0 npn13G2 Nx=1 m=4
xloadfn vcc bfn efn 0 npn13G2 Nx=1 m=4
ifbp    efp 0 dc 1.6m
ifbn    efn 0 dc 1.6m

* ------------------------------------------------------------
* resistors of the load materials, and VT
* ------------------------------------------------------------
* rsil as R1 in pl_input, rppd near the same value
xrsil   vcc rs 0 rsil w=2u l=41.8u m=1 b=0
irsil   rs 0 dc 10u
xrppd   vcc rp 0 rppd w=4u l=2u m=1 b=0
irppd   rp 0 dc 10u
bvt     vt 0 v = 8.617333262e-5*(temper + 273.15)

.control
set num_threads=1

* Values pass between operating points as variables, because each op
* opens a plot of its own.

* loaded, at the corner's supply
op
set unit_vbn = $&i(vprobn)
set unit_vbs = $&i(vprobs)
set unit_vbp = $&i(vprobp)
set unit_vbf = $&i(vprobf)
let rsil_ohm = (v(vcc) - v(rs))/10u
let rppd_ohm = (v(vcc) - v(rp))/10u
set rsil = $&rsil_ohm
set rppd = $&rppd_ohm
set vt = $&v(vt)
set vcc_nominal = $&v(vcc)
set supply = $&i(vblock)
set vcb_loaded = $&v(vcb)
set vfb_loaded = $&v(vfb)

* base loads reduced to a trickle, so every npn13G2 still conducts
alter icb dc = 1n
alter ifbp dc = 1n
alter ifbn dc = 1n
op
set vcb_unloaded = $&v(vcb)
set vfb_unloaded = $&v(vfb)

* supply ends, unloaded
alter vcc dc = 1.43
op
set low_vbs = $&i(vprobs)
set low_vbp = $&i(vprobp)
set low_vbf = $&i(vprobf)
set low_vcb = $&v(vcb)
alter vcc dc = 1.58
op

let unit_vbn_ua = 1e6*$unit_vbn
let unit_vbs_ua = 1e6*$unit_vbs
let unit_vbp_ua = 1e6*$unit_vbp
let unit_vbf_ua = 1e6*$unit_vbf
let is_rsil_vt = $unit_vbs*$rsil/$vt
let ip_rppd_vt = $unit_vbp*$rppd/$vt
let supply_ua = 1e6*$supply
let vcb_drop_mv = 1000*($vcc_nominal - $vcb_unloaded)
let vfb_drop_mv = 1000*($vcc_nominal - $vfb_unloaded)
let vcb_drop_vt = ($vcc_nominal - $vcb_unloaded)/$vt
let vfb_drop_vt = ($vcc_nominal - $vfb_unloaded)/$vt
let vcb_droop_mv = 1000*($vcb_unloaded - $vcb_loaded)
let vfb_droop_mv = 1000*($vfb_unloaded - $vfb_loaded)
let vbs_supply_pct = 100*(i(vprobs)/$low_vbs - 1)
let vbp_supply_pct = 100*(i(vprobp)/$low_vbp - 1)
let vbf_supply_pct = 100*(i(vprobf)/$low_vbf - 1)
let vcb_supply_mv = 1000*((1.58 - v(vcb)) - (1.43 - $low_vcb))

print unit_vbn_ua unit_vbs_ua unit_vbp_ua unit_vbf_ua is_rsil_vt ip_rppd_vt supply_ua
print vcb_drop_mv vfb_drop_mv vcb_drop_vt vfb_drop_vt vcb_droop_mv vfb_droop_mv
print vbs_supply_pct vbp_supply_pct vbf_supply_pct vcb_supply_mv
.endc

.end
