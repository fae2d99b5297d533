* power: supply power at the top frequency code, from a transient

.param fcode = 31
.param qcode = 8
.include benches/pl_fixture.spice

vsp srcp 0 dc 0
vsn srcn 0 dc 0

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vcc) vcc
tran 5p 10n
meas tran supply_a avg i(vcc) from=8n to=10n
meas tran supply_v avg v(vcc) from=8n to=10n
let power_mw = -supply_a*supply_v*1000
print power_mw
.endc

.end
