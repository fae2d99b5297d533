attenuator_noise
* ---------------------------------------------------------------------------
* attenuator_noise.cir: matched 6.02 dB pads of known noise figure
* ---------------------------------------------------------------------------
* One tee pad a side, matched to 50 ohm with a voltage loss of exactly 2,
* so F = 1 + 3 T / 290 with noiseless loads.

vin      src      0        dc 0 ac 1
esrcp    src_p    0        src 0  0.5
esrcn    src_n    0        src 0 -0.5
rsp      src_p    in_p     50
rsn      src_n    in_n     50

* tee pads
rap      in_p     mid_p    {50/3}
rbp      mid_p    out_p    {50/3}
rcp      mid_p    0        {200/3}
ran      in_n     mid_n    {50/3}
rbn      mid_n    out_n    {50/3}
rcn      mid_n    0        {200/3}

rloadp   out_p    0        50 noisy=0
rloadn   out_n    0        50 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(out_p,out_n) vin lin 1 1g 1g
wrdata attenuator_27c.txt onoise_spectrum inoise_spectrum
destroy all
option temp=85
noise v(out_p,out_n) vin lin 1 1g 1g
wrdata attenuator_85c.txt onoise_spectrum inoise_spectrum
.endc
.end
