rlc_switched
* ---------------------------------------------------------------------------
* rlc_switched.cir: RLC tank with trim-switched capacitors
* ---------------------------------------------------------------------------
* Test input only. Each trim source adds its capacitor through a
* behavioural conductance when high. Centre 1/(2 pi sqrt(L C)) with
* C = 0.3p + 0.1p trim0 + 0.2p trim1.

vin      in       0        dc 0 ac 1
rs       in       tank     1k
rp       tank     0        1k
ltank    tank     0        1n
cfix     tank     0        0.3p

* trim pins
vtrim1   trim1_d  0        dc 0
vtrim0   trim0_d  0        dc 0
rtrim1   trim1_d  trim1    1k
rtrim0   trim0_d  trim0    1k

* switched capacitors
bsw1     tank     n1       i = v(tank,n1)*100*0.5*(1+tanh((v(trim1)-0.6)/0.05))
bsw0     tank     n0       i = v(tank,n0)*100*0.5*(1+tanh((v(trim0)-0.6)/0.05))
c1       n1       0        0.2p
c0       n0       0        0.1p
rleak1   n1       0        1g
rleak0   n0       0        1g

.end
