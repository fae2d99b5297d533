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
ac lin 1101 2g 14g
let s21_db = db(2*(v(lbp)-v(lbn)))
let slope = deriv(s21_db)
meas ac fc_low_hz when slope=0 fall=1
let fc_low_ghz = fc_low_hz/1e9
print fc_low_ghz

* code 31
alterparam fcode = 31
reset
ac lin 1101 2g 14g
let s21_db = db(2*(v(lbp)-v(lbn)))
let slope = deriv(s21_db)
meas ac fc_high_hz when slope=0 fall=1
let fc_high_ghz = fc_high_hz/1e9
print fc_high_ghz
.endc

.end
