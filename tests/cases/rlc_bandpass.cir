rlc_bandpass
* ---------------------------------------------------------------------------
* rlc_bandpass.cir: parallel RLC of known centre and bandwidth
* ---------------------------------------------------------------------------
* Centre 1/(2 pi sqrt(L C)) = 7.5026 GHz, bandwidth 1/(2 pi (rs||rp) C)
* = 0.7074 GHz, peak rp/(rs+rp) = -6.0206 dB.

vin      in       0        dc 0 ac 1
rs       in       tank     1k
rp       tank     0        1k
ltank    tank     0        1n
ctank    tank     0        0.45p

.control
set wr_singlescale
set wr_vecnames
ac lin 401 4g 12g
wrdata rlc_bandpass.txt v(tank)
.endc
.end
