* powerup: vcc ramp with iref present, start-up time and a quiet loop

.param fcode = 15
.param qcode = 15
.include benches/pl_fixture.spice

* ramped supply
* Set after the include, because ngspice keeps the last .param of a name.
.param supply_ramp = 1

* 40 mV, 40 ps differential kick once the bias has settled
vsp srcp 0 dc 0 pwl(0 0 420n 0 420.02n 40m 420.04n 0)
vsn srcn 0 dc 0 pwl(0 0 420n 0 420.02n -40m 420.04n 0)

.options reltol=1e-4

.control
set num_threads=1
save i(vcc) vcc lbp lbn xdut.vq

* final values at full supply
* The operating point takes the supply's DC value.
op
let supply_final = i(vcc)
let vq_final = v(xdut.vq)
set opplot = $curplot

* ramp from 0 V
* Trapezoidal steps of at most 5 ps, because gear damps a ring that the
* kick bench shows at the edge of threshold.
tran 2p 440n 0 5p
meas tran vcc_start find v(vcc) at=0
let supply_error = abs(i(vcc)/{$opplot}.supply_final - 1)
let vq_error = abs(v(xdut.vq) - {$opplot}.vq_final)
meas tran supply_settle when supply_error=0.01 cross=last from=0 to=420n
meas tran vq_settle when vq_error=0.005 cross=last from=0 to=420n
compose starts values $&supply_settle $&vq_settle
let powerup_ns = 1e9*vecmax(starts) - 101

* ring after the kick
let out = v(lbp)-v(lbn)
meas tran early pp out from=421n to=426n
meas tran late  pp out from=435n to=440n
let ring_ratio = late/early
print vcc_start powerup_ns ring_ratio
.endc

.end
