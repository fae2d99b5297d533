* kick: differential kick at the top Q code, frequency codes 0, 15, 31

.param fcode = 0
.param qcode = 15
.include benches/pl_fixture.spice

* 40 mV, 40 ps triangle a side at 10 ns
vsp srcp 0 dc 0 pwl(0 0 10n 0 10.02n 40m 10.04n 0)
vsn srcn 0 dc 0 pwl(0 0 10n 0 10.02n -40m 10.04n 0)

.options reltol=1e-4

.control
set num_threads=1
save lbp lbn
set ratios = ""

foreach code 0 15 31
  alterparam fcode = $code
  reset
  tran 5p 30n 9n
  let out = v(lbp)-v(lbn)
  meas tran early pp out from=11n to=16n
  meas tran late  pp out from=25n to=30n
  let ratio = late/early
  echo ring_ratio_f{$code} = $&ratio
  set ratios = "$ratios $&ratio"
  destroy
end

compose all_ratios values $ratios
let ring_ratio = vecmax(all_ratios)
print ring_ratio
.endc

.end
