pesto_loop trim fixture
* ---------------------------------------------------------------------------
* fixture.spice: trim drives around the shared pesto_loop fixture
* ---------------------------------------------------------------------------

${includes}

* trim pins, set by alter
* The pins hold their code from the operating point on, as on the tester,
* because a Q code change takes about 150 ns to settle.
vtf4     tf4        0          dc 0
vtf3     tf3        0          dc 0
vtf2     tf2        0          dc 0
vtf1     tf1        0          dc 0
vtf0     tf0        0          dc 0
vtq3     tq3        0          dc 0
vtq2     tq2        0          dc 0
vtq1     tq1        0          dc 0
vtq0     tq0        0          dc 0

* rf drive for ac and transient runs
* The AC sources carry the small signal. In the transient deck the
* behavioural sources in series give the stepped envelope times one or
* two tones, plus the differential kick. They stay out of the AC deck,
* where they stalled the operating point at fast.
${rf}vinp     srcp       drive_p    dc 0 ac 0.5
${rf}vinn     srcn       drive_n    dc 0 ac 0.5 180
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
${noise}esrcp    srcp       0          src 0  0.5
${noise}esrcn    srcn       0          src 0 -0.5

.end
