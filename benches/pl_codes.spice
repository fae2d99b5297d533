* ------------------------------------------------------------
* pl_codes.spice: trim pin sources set from fcode and qcode
* ------------------------------------------------------------
* Expects .param fcode and qcode before the include. Pin levels
* are parameters so that a bench can alterparam them.

* code bits
.param bf4 = {floor(fcode/16) - 2*floor(fcode/32)}
.param bf3 = {floor(fcode/8)  - 2*floor(fcode/16)}
.param bf2 = {floor(fcode/4)  - 2*floor(fcode/8)}
.param bf1 = {floor(fcode/2)  - 2*floor(fcode/4)}
.param bf0 = {fcode           - 2*floor(fcode/2)}
.param bq3 = {floor(qcode/8)  - 2*floor(qcode/16)}
.param bq2 = {floor(qcode/4)  - 2*floor(qcode/8)}
.param bq1 = {floor(qcode/2)  - 2*floor(qcode/4)}
.param bq0 = {qcode           - 2*floor(qcode/2)}

* pin sources
* The pins hold their code from the operating point on, as on the tester,
* because a Q code change takes about 150 ns to settle. With stepped = 1
* they rise from 0 at 100 ps with 50 ps edges instead.
.param stepped = 0
vtf4   tf4    0      dc {vdig*bf4} pulse({vdig*bf4*(1-stepped)} {vdig*bf4} 100p 50p 50p 1 2)
vtf3   tf3    0      dc {vdig*bf3} pulse({vdig*bf3*(1-stepped)} {vdig*bf3} 100p 50p 50p 1 2)
vtf2   tf2    0      dc {vdig*bf2} pulse({vdig*bf2*(1-stepped)} {vdig*bf2} 100p 50p 50p 1 2)
vtf1   tf1    0      dc {vdig*bf1} pulse({vdig*bf1*(1-stepped)} {vdig*bf1} 100p 50p 50p 1 2)
vtf0   tf0    0      dc {vdig*bf0} pulse({vdig*bf0*(1-stepped)} {vdig*bf0} 100p 50p 50p 1 2)
vtq3   tq3    0      dc {vdig*bq3} pulse({vdig*bq3*(1-stepped)} {vdig*bq3} 100p 50p 50p 1 2)
vtq2   tq2    0      dc {vdig*bq2} pulse({vdig*bq2*(1-stepped)} {vdig*bq2} 100p 50p 50p 1 2)
vtq1   tq1    0      dc {vdig*bq1} pulse({vdig*bq1*(1-stepped)} {vdig*bq1} 100p 50p 50p 1 2)
vtq0   tq0    0      dc {vdig*bq0} pulse({vdig*bq0*(1-stepped)} {vdig*bq0} 100p 50p 50p 1 2)
