pesto_loop trim fixture
* ---------------------------------------------------------------------------
* fixture.spice: bench template around pesto_loop for trim.py
* ---------------------------------------------------------------------------

${includes}

* supply and reference
vcc      vcc        0          dc {vdd}
iref     0          iref       dc 100u
rref     iref       0          1meg

* trim pins, set by alter
* The pins hold their code from the operating point on, as on the tester,
* because a Q code change takes about 150 ns to settle.
vtf4     trim_f4_d  0          dc 0
vtf3     trim_f3_d  0          dc 0
vtf2     trim_f2_d  0          dc 0
vtf1     trim_f1_d  0          dc 0
vtf0     trim_f0_d  0          dc 0
vtq3     trim_q3_d  0          dc 0
vtq2     trim_q2_d  0          dc 0
vtq1     trim_q1_d  0          dc 0
vtq0     trim_q0_d  0          dc 0
rtf4     trim_f4_d  trim_f4    1k
rtf3     trim_f3_d  trim_f3    1k
rtf2     trim_f2_d  trim_f2    1k
rtf1     trim_f1_d  trim_f1    1k
rtf0     trim_f0_d  trim_f0    1k
rtq3     trim_q3_d  trim_q3    1k
rtq2     trim_q2_d  trim_q2    1k
rtq1     trim_q1_d  trim_q1    1k
rtq0     trim_q0_d  trim_q0    1k

* rf drive for ac and transient runs
* The AC sources carry the small signal. In the transient deck the
* behavioural sources in series give the stepped envelope times one or
* two tones, plus the differential kick. They stay out of the AC deck,
* where they stalled the operating point at fast.
${rf}vinp     src_p      drive_p    dc 0 ac 0.5
${rf}vinn     src_n      drive_n    dc 0 ac 0.5 180
${small}vdrivep  drive_p    0          dc 0
${small}vdriven  drive_n    0          dc 0
${tran}bdrivep  drive_p    0          v = 0.5*(v(envelope)*(v(tone1)+v(tone2))+v(kick))
${tran}bdriven  drive_n    0          v = -0.5*(v(envelope)*(v(tone1)+v(tone2))+v(kick))
${tran}venv     envelope   0          dc 0 pwl(0 0 1 0)
${tran}vtone1   tone1      0          dc 0 sin(0 1 1g)
${tran}vtone2   tone2      0          dc 0 sin(0 0 1g)
${tran}vkick    kick       0          dc 0 pwl(0 0 1 0)

* rf drive for noise runs
${noise}vin      src        0          dc 0 ac 1
${noise}esrcp    src_p      0          src 0  0.5
${noise}esrcn    src_n      0          src 0 -0.5

* source resistors and dc blocks
rsp      src_p      in_p       50
rsn      src_n      in_n       50
cinp     in_p       rf_inp     100p
cinn     in_n       rf_inn     100p

* loads, noiseless because the receiver's noise is not the filter's
coutp    rf_outp    out_p      100p
coutn    rf_outn    out_n      100p
rloadp   out_p      0          50 noisy=0
rloadn   out_n      0          50 noisy=0

xdut     rf_inp rf_inn rf_outp rf_outn
+        trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+        trim_q3 trim_q2 trim_q1 trim_q0
+        iref vcc 0 pesto_loop

.end
