* passband: centre frequency at frequency code 16, Q code 8

.param fcode = 16
.param qcode = 8
.include benches/pl_fixture.spice

vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5

.control
set num_threads=1
save lbp lbn
ac lin 1101 3g 14g
let s21_db = db(2*(v(lbp)-v(lbn)))
let slope = deriv(s21_db)
meas ac fc_hz when slope=0 fall=1
meas ac s21_peak_db max s21_db
let fc_ghz = fc_hz/1e9
print fc_ghz s21_peak_db
.endc

.end
