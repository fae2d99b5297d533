* drift: centre frequency against temperature and supply, Q code 8

.param fcode = 16
.param qcode = 8
.include benches/pl_fixture.spice

vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5

.control
set num_threads=1
save lbp lbn
let fc_drift_pct = 0

* temperature, against 27 C at the same code
* The corner's own temperature is overridden here, because the figure is
* the move of a part trimmed at 27 C.
foreach code 0 16 31
  alterparam fcode = $code
  reset
  set centres = ""
  foreach celsius 27 -40 85
    option temp=$celsius
    ac lin 1301 3g 16g
    let s21_db = db(2*(v(lbp)-v(lbn)))
    meas ac peak_db max s21_db
    meas ac fc_hz when s21_db=peak_db-1e-4 cross=1
    set centres = "$centres $&fc_hz"
    destroy
  end
  compose fc values $centres
  let cold_pct = 100*(fc[1]/fc[0] - 1)
  let hot_pct  = 100*(fc[2]/fc[0] - 1)
  echo fc_cold_f{$code}_pct = $&cold_pct
  echo fc_hot_f{$code}_pct = $&hot_pct
  let fc_drift_pct = max(fc_drift_pct, abs(cold_pct))
  let fc_drift_pct = max(fc_drift_pct, abs(hot_pct))
end
print fc_drift_pct

* supply, at code 16 and 27 C
alterparam fcode = 16
reset
option temp=27
set centres = ""
foreach supply 1.43 1.58
  alter vcc dc = $supply
  ac lin 1301 3g 16g
  let s21_db = db(2*(v(lbp)-v(lbn)))
  meas ac peak_db max s21_db
  meas ac fc_hz when s21_db=peak_db-1e-4 cross=1
  set centres = "$centres $&fc_hz"
  destroy
end
compose fcs values $centres
let fc_supply_pct = 100*(fcs[1]/fcs[0] - 1)
print fc_supply_pct
.endc

.end
