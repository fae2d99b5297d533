* tunesweep: centre frequency at every frequency code, Q code 8

.param fcode = 0
.param qcode = 8
.include benches/pl_fixture.spice

vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5

.control
set num_threads=1
save lbp lbn
set centres = ""

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam fcode = $code
  reset
  ac lin 1951 0.5g 20g
  let s21_db = db(2*(v(lbp)-v(lbn)))
  meas ac peak_db max s21_db
  meas ac fc_hz when s21_db=peak_db-1e-4 cross=1
  let fc_ghz = fc_hz/1e9
  echo fc_code{$code}_ghz = $&fc_ghz
  set centres = "$centres $&fc_ghz"
  destroy
end

* largest step between neighbouring codes
compose curve values $centres
let ratios = curve[1,31]/curve[0,30]
let largest_step_pct = 100*(vecmax(ratios) - 1)
let smallest_step_pct = 100*(vecmin(ratios) - 1)
print largest_step_pct smallest_step_pct
.endc

.end
