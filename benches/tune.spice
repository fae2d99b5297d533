* tune: centre frequency at frequency codes 0 and 31, Q code 8

.param fcode = 0
.param qcode = 8
.include benches/pl_fixture.spice

vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5

.control
set num_threads=1
save lbp lbn

* code 0
ac lin 1951 0.5g 20g
let s21_db = db(2*(v(lbp)-v(lbn)))
meas ac peak_db max s21_db
meas ac fc_low_hz when s21_db=peak_db-1e-4 cross=1
let fc_low_ghz = fc_low_hz/1e9
print fc_low_ghz

* code 31
alterparam fcode = 31
reset
ac lin 1951 0.5g 20g
let s21_db = db(2*(v(lbp)-v(lbn)))
meas ac peak_db max s21_db
meas ac fc_high_hz when s21_db=peak_db-1e-4 cross=1
let fc_high_ghz = fc_high_hz/1e9
print fc_high_ghz
.endc

.end
