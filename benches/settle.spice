* settle: supply current and Q gate after the trim pins rise from 0

.param fcode = 31
.param qcode = 15
.include benches/pl_fixture.spice

vsp srcp 0 dc 0
vsn srcn 0 dc 0

.control
set num_threads=1
save i(vcc) xdut.vq

* operating point at the code, for the final values
op
let supply_final = i(vcc)
let vq_final = v(xdut.vq)
set opplot = $curplot

* pins rise from 0 with real edges
alterparam stepped = 1
reset
tran 100p 300n
let supply_error = abs(i(vcc)/{$opplot}.supply_final - 1)
let vq_error = abs(v(xdut.vq) - {$opplot}.vq_final)
meas tran supply_settle when supply_error=0.01 cross=last
meas tran vq_settle when vq_error=0.005 cross=last
compose settle_times values $&supply_settle $&vq_settle
let settle_ns = 1e9*vecmax(settle_times)
print settle_ns
.endc

.end
