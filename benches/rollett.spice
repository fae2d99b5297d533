* rollett: least Rollett factor from 1 to 20 GHz at the top Q code

.param fcode = 0
.param qcode = 15
.include benches/pl_fixture.spice

vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5

.control
set num_threads=1
save rf_inp rf_inn lbp lbn
set kmins = ""

foreach code 0 15 31
  alterparam fcode = $code
  reset

* forward
  alter vsp acmag=0.5
  alter vsn acmag=-0.5
  alter vlp acmag=0
  alter vln acmag=0
  ac dec 100 1g 20g
  let s11 = 2*(v(rf_inp)-v(rf_inn)) - 1
  let s21 = 2*(v(lbp)-v(lbn))
  set forward = $curplot

* reverse
  alter vsp acmag=0
  alter vsn acmag=0
  alter vlp acmag=0.5
  alter vln acmag=-0.5
  ac dec 100 1g 20g
  let s22 = 2*(v(lbp)-v(lbn)) - 1
  let s12 = 2*(v(rf_inp)-v(rf_inn))
  let s11 = {$forward}.s11
  let s21 = {$forward}.s21

  let delta = s11*s22 - s12*s21
  let k = (1 - mag(s11)^2 - mag(s22)^2 + mag(delta)^2) / (2*mag(s12*s21))
  let kmin = vecmin(k)
  echo k_min_f{$code} = $&kmin
  set kmins = "$kmins $&kmin"
end

compose all_kmins values $kmins
let k_min = vecmin(all_kmins)
print k_min
.endc

.end
