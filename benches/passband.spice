* passband: centre frequency at frequency code 16, Q code 8

.param fcode = 16
.param qcode = 8
.include benches/pl_fixture.spice

vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5

.control
set num_threads=1
save lbp lbn
ac lin 1951 0.5g 20g
let s21_db = db(2*(v(lbp)-v(lbn)))
meas ac peak_db max s21_db
meas ac fc_hz when s21_db=peak_db-1e-4 cross=1
let fc_ghz = fc_hz/1e9
print fc_ghz peak_db
.endc

.end
