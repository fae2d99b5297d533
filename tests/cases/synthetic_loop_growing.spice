* ---------------------------------------------------------------------------
* synthetic_loop_growing.spice: oscillating stand-in for pesto_loop
* ---------------------------------------------------------------------------
* Test input only. The tank of the synthetic loop with its damping turned
* negative: the tank conductance is -5 mS and each Q bit adds positive
* conductance, so the AC peak at each code is that of the stable loop while
* every code oscillates. The negative conductance limits near 50 mV.

.subckt pesto_loop rf_inp rf_inn rf_outp rf_outn
+ trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 trim_q3 trim_q2 trim_q1 trim_q0 iref vcc vss
.param gm=27m vlim=20m cu=18f cq=2f gq=0.2667m gon=100 vth=0.6 vs=0.05 gneg=5m vsat=50m

* input termination
rinp     rf_inp   vss      60
rinn     rf_inn   vss      60

* limiting transconductor into the tank
bgm      vss      tank     i = {gm*vlim}*tanh(v(rf_inp,rf_inn)/{vlim})
ltank    tank     vss      1n
bneg     tank     vss      i = -{gneg*vsat}*tanh(v(tank,vss)/{vsat})
cfix     tank     vss      0.28p

* frequency bits
bf4      tank     nf4      i = v(tank,nf4)*{gon}*0.5*(1+tanh(({vth}-v(trim_f4,vss))/{vs}))
bf3      tank     nf3      i = v(tank,nf3)*{gon}*0.5*(1+tanh(({vth}-v(trim_f3,vss))/{vs}))
bf2      tank     nf2      i = v(tank,nf2)*{gon}*0.5*(1+tanh(({vth}-v(trim_f2,vss))/{vs}))
bf1      tank     nf1      i = v(tank,nf1)*{gon}*0.5*(1+tanh(({vth}-v(trim_f1,vss))/{vs}))
bf0      tank     nf0      i = v(tank,nf0)*{gon}*0.5*(1+tanh(({vth}-v(trim_f0,vss))/{vs}))
cf4      nf4      vss      {16*cu}
cf3      nf3      vss      {8*cu}
cf2      nf2      vss      {4*cu}
cf1      nf1      vss      {2*cu}
cf0      nf0      vss      {cu}
rf4      nf4      vss      1g
rf3      nf3      vss      1g
rf2      nf2      vss      1g
rf1      nf1      vss      1g
rf0      nf0      vss      1g

* Q bits
bq3      tank     vss      i = v(tank,vss)*{8*gq}*0.5*(1+tanh((v(trim_q3,vss)-{vth})/{vs}))
bq2      tank     vss      i = v(tank,vss)*{4*gq}*0.5*(1+tanh((v(trim_q2,vss)-{vth})/{vs}))
bq1      tank     vss      i = v(tank,vss)*{2*gq}*0.5*(1+tanh((v(trim_q1,vss)-{vth})/{vs}))
bq0      tank     vss      i = v(tank,vss)*{gq}*0.5*(1+tanh((v(trim_q0,vss)-{vth})/{vs}))
bcq3     tank     nq3      i = v(tank,nq3)*{gon}*0.5*(1+tanh((v(trim_q3,vss)-{vth})/{vs}))
bcq2     tank     nq2      i = v(tank,nq2)*{gon}*0.5*(1+tanh((v(trim_q2,vss)-{vth})/{vs}))
bcq1     tank     nq1      i = v(tank,nq1)*{gon}*0.5*(1+tanh((v(trim_q1,vss)-{vth})/{vs}))
bcq0     tank     nq0      i = v(tank,nq0)*{gon}*0.5*(1+tanh((v(trim_q0,vss)-{vth})/{vs}))
cq3      nq3      vss      {8*cq}
cq2      nq2      vss      {4*cq}
cq1      nq1      vss      {2*cq}
cq0      nq0      vss      {cq}
rq3      nq3      vss      1g
rq2      nq2      vss      1g
rq1      nq1      vss      1g
rq0      nq0      vss      1g

* 50 ohm output drivers
eoutp    drvp     vss      tank vss 0.5
eoutn    drvn     vss      tank vss -0.5
routp    drvp     rf_outp  50
routn    drvn     rf_outn  50

* supply and reference loads
rvcc     vcc      vss      1k
riref    iref     vss      10k
.ends pesto_loop
