* startup: pl_bias outputs after vcc ramps from 0 with iref present

* Gear integration keeps the SG13G2 MOS models from stopping on a time step.
.options method=gear reltol=1e-4

* ------------------------------------------------------------
* supply and reference
* ------------------------------------------------------------
* The dc value serves the operating point, the ramp the transient.
vcc     vcc  0 dc {vdd} pwl(0 0 1u {vdd})
vblock  vcc  vccb 0
iref    0    iref dc 100u
rref    iref 0    1meg

xbias   vccb 0 iref vbn vbs vbp vbf vcb vfb pl_bias

* ------------------------------------------------------------
* sink gate loads
* ------------------------------------------------------------
* Gate area of the sinks each output drives. The drain resistors put
* about 0.45 V on the drains at tt.
xloadn  drn vbn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=130
rloadn  vcc drn 160
xloads  drs vbs 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=90
rloads  vcc drs 230
xloadp  drp vbp 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=160
rloadp  vcc drp 130
xloadf  drf vbf 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=40
rloadf  vcc drf 520

* ------------------------------------------------------------
* base loads
* ------------------------------------------------------------
* CB pair, 16 units near 65 uA each
xloadcb vcc vcb ecb 0 npn13G2 Nx=1 m=16
recb    ecb 0 385

* feedback pair, 4 units a side through 2 kohm, 0.4 mA a unit
rbasep  vfb bfp 2k
rbasen  vfb bfn 2k
xloadfp vcc bfp efp 0 npn13G2 Nx=1 m=4
xloadfn vcc bfn efn 0 npn13G2 Nx=1 m=4
refp    efp 0 240
refn    efn 0 240

* VT at the simulation temperature
bvt     vt 0 v = 8.617333262e-5*(temper + 273.15)

.control
set num_threads=1

* operating point with vcc already up, to compare with the ramp's end
op
let op_vbn = (v(vcc) - v(drn))/160
let op_vbs = (v(vcc) - v(drs))/230
let op_vbp = (v(vcc) - v(drp))/130
let op_vbf = (v(vcc) - v(drf))/520
let op_vcb = v(vcb)
set opplot = $curplot

save v(vbs) v(vbp) v(vbf) v(vcb) v(vfb) i(vblock) v(vcc) v(drn) v(drs) v(drp) v(drf) v(vt)
save v(xbias.nbs) v(xbias.nbp) v(xbias.cy) v(xbias.cx) v(xbias.fy) v(xbias.fx)
tran 1n 3u

* final values
meas tran vbs_end find v(vbs) at=3u
meas tran vbp_end find v(vbp) at=3u
meas tran vbf_end find v(vbf) at=3u
meas tran vcb_end find v(vcb) at=3u
meas tran vfb_end find v(vfb) at=3u
meas tran vcc_end find v(vcc) at=3u
meas tran drn_end find v(drn) at=3u
meas tran drs_end find v(drs) at=3u
meas tran drp_end find v(drp) at=3u
meas tran drf_end find v(drf) at=3u
let in_end = (vcc_end - drn_end)/160
let is_end = (vcc_end - drs_end)/230
let ip_end = (vcc_end - drp_end)/130
let if_end = (vcc_end - drf_end)/520
meas tran block_end find i(vblock) at=3u

* last exit from a 1% band about each final value
let vbs_error = abs(v(vbs)/vbs_end - 1)
let vbp_error = abs(v(vbp)/vbp_end - 1)
let vbf_error = abs(v(vbf)/vbf_end - 1)
let vcb_error = abs(v(vcb)/vcb_end - 1)
meas tran vbs_settle when vbs_error=0.01 cross=last
meas tran vbp_settle when vbp_error=0.01 cross=last
meas tran vbf_settle when vbf_error=0.01 cross=last
meas tran vcb_settle when vcb_error=0.01 cross=last
compose settle_times values $&vbs_settle $&vbp_settle $&vbf_settle $&vcb_settle
let startup_ns = 1e9*vecmax(settle_times)

* unit currents at the end, in uA
let unit_vbn_ua = 1e6*in_end/130
let unit_vbs_ua = 1e6*is_end/90
let unit_vbp_ua = 1e6*ip_end/160
let unit_vbf_ua = 1e6*if_end/40
let vcb_v = vcb_end
let vfb_v = vfb_end
let supply_ua = 1e6*block_end

* The diode-connected npn13G2 of the cores and holds give the time when the
* last of them reaches a tenth of its final current, and the least fraction
* any of them falls to after that.
meas tran vt_end find v(vt) at=3u
let on_step = vt_end*log(10)
foreach node nbs nbp cy cx fy fx
  meas tran end_$node find v(xbias.$node) at=3u
  let on_level = end_$node - on_step
  meas tran on_$node when v(xbias.$node)=$&on_level rise=1
end
compose on_times values $&on_nbs $&on_nbp $&on_cy $&on_cx $&on_fy $&on_fx
let hbt_on_ns = 1e9*vecmax(on_times)
let hbt_from_s = vecmax(on_times)
set hbt_from = $&hbt_from_s
foreach node nbs nbp cy cx fy fx
  meas tran least_$node min v(xbias.$node) from=$hbt_from to=3u
end
compose least_steps values least_nbs-end_nbs least_nbp-end_nbp least_cy-end_cy least_cx-end_cx least_fy-end_fy least_fx-end_fx
let hbt_least_pct = 100*exp(vecmin(least_steps)/vt_end)
meas tran hbt_on_vcc find v(vcc) at=$hbt_from

* largest difference between the operating point and the ramp's end
compose op_ratios values {$opplot}.op_vbn/in_end {$opplot}.op_vbs/is_end {$opplot}.op_vbp/ip_end {$opplot}.op_vbf/if_end
let op_match_pct = 100*vecmax(abs(op_ratios - 1))
let op_vcb_mv = 1000*abs({$opplot}.op_vcb - vcb_end)

print startup_ns hbt_on_ns hbt_on_vcc hbt_least_pct unit_vbn_ua unit_vbs_ua unit_vbp_ua unit_vbf_ua vcb_v vfb_v supply_ua op_match_pct op_vcb_mv
.endc

.end
