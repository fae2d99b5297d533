* ------------------------------------------------------------
* pl_sources.spice: supply, reference, trim pin and RF port network
* ------------------------------------------------------------
* Shared by the benches and the trim. The including deck drives the pin
* nodes (tf4 to tq0) and the source nodes (srcp, srcn).

* supply and reference
* With supply_ramp = 1 vcc rises from 0 V between 1 and 101 ns in a
* transient and holds vdd in an operating point.
.param supply_ramp = 0
.if (supply_ramp)
vcc    vcc    0      dc {vdd} pwl(0 0 1n 0 101n {vdd})
.else
vcc    vcc    0      {vdd}
.endif
iref   0      iref   100u
riref  iref   0      1meg

* trim pins through 1 kohm
rtf4   tf4    trim_f4 1k
rtf3   tf3    trim_f3 1k
rtf2   tf2    trim_f2 1k
rtf1   tf1    trim_f1 1k
rtf0   tf0    trim_f0 1k
rtq3   tq3    trim_q3 1k
rtq2   tq2    trim_q2 1k
rtq1   tq1    trim_q1 1k
rtq0   tq0    trim_q0 1k

* 50 ohm source a side, AC-coupled
* The trim reads S11 across the DUT and its DC block, so the blocks must
* stay on the source side, between srcp and sbp.
rsp    rf_inp sbp    50
rsn    rf_inn sbn    50
csp    sbp    srcp   100p
csn    sbn    srcn   100p

* 50 ohm load a side, AC-coupled
* The loads are noiseless because the receiver's noise is not the filter's.
* vlp and vln drive the outputs in reverse runs.
clp    rf_outp lbp   100p
cln    rf_outn lbn   100p
rlp    lbp    loadp  50 noisy=0
rln    lbn    loadn  50 noisy=0
vlp    loadp  0      dc 0 ac 0
vln    loadn  0      dc 0 ac 0
