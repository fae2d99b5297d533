* qctl_block: pl_qctl alone at the gain stage's load level

.param vload = {vdd - 0.3}

vcc vcc 0 {vdd}

* gate at 0 V: the lowest Q
xon  0   onp  onn  vcc pl_qctl
vpon onp 0 dc {vload} ac 1
vnon onn 0 dc {vload}

* gate at the supply: the top Q codes
xoff  vcc offp offn vcc pl_qctl
vpoff offp 0 dc {vload} ac 1
vnoff offn 0 dc {vload}

.control
set num_threads=1
ac lin 1 7.5e9 7.5e9
let omega = 2 * pi * 7.5e9
let r_on_ohm = 1 / real(i(vnon))
let c_pn_off_ff = imag(i(vnoff)) / omega * 1e15
let c_off_ff = imag(-i(vpoff)) / omega * 1e15 - c_pn_off_ff
let c_load_ff = c_off_ff + 2 * c_pn_off_ff
print r_on_ohm c_off_ff c_pn_off_ff c_load_ff
.endc

.end
