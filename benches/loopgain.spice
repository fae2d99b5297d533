* loopgain: loop gain with the loop opened at the feedback bases

.param fcode = 0
.param qcode = 0
.include spice/pl_core_wires.spice
.include benches/pl_codes.spice
.include benches/pl_sources.spice

* ------------------------------------------------------------
* pesto_loop blocks, loop opened
* ------------------------------------------------------------
* The driven feedback bases take their DC from vfb through the test
* sources, and pl_gain's coupling capacitors see a replica pl_input.
xinput   vcc 0 rf_inp rf_inn n1p n1n drivep driven vcb vfb vbn itail pl_input
xgain    vcc 0 n1p n1n n2p n2n ifp ifn fbp fbn vbn pl_gain
xqctl    vq n2p n2n vcc pl_qctl
xoutbuf  vcc 0 n2p n2n rf_outp rf_outn vbn pl_outbuf
xfdac    vcc 0 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 vbn n2p n2n ifp ifn itail pl_fdac
xqdac    vcc 0 trim_q3 trim_q2 trim_q1 trim_q0 vbn vq pl_qdac
xbias    vcc 0 iref vbn vcb vfb pl_bias

* replica load with its own tail
xreplica vcc 0 rep_inp rep_inn rep_n1p rep_n1n fbp fbn vcb vfb vbn rep_tail pl_input
xrepdac  vcc 0 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 vbn n2p n2n rep_if rep_if rep_tail pl_fdac
vrepif   rep_if 0 0.45
rrepp    rep_inp rep_bp 50
rrepn    rep_inn rep_bn 50
crepp    rep_bp 0 100p
crepn    rep_bn 0 100p

* pl_core's wire-load estimates
xwires   n1p n1n fbp fbn n2p n2n ifp ifn itail 0 pl_core_wires

* test drive
vdrivep  drivep vfb dc 0 ac 0.5
vdriven  driven vfb dc 0 ac -0.5
vsp      srcp 0 dc 0
vsn      srcn 0 dc 0

.control
set num_threads=1
save fbp fbn
set margins = ""

foreach q 0 15
  foreach code 0 15 31
    alterparam fcode = $code
    alterparam qcode = $q
    reset
    ac dec 200 100meg 30g
    let h = v(fbp)-v(fbn)
    let gain = mag(h)
    let phase = cph(-h)*180/pi
    meas ac t0 max gain from=100meg to=3g
    meas ac f180 when phase=-180 fall=1
    meas ac m180 find gain at=f180
    let f180_ghz = f180/1e9
    let threshold = t0/m180
    echo t0_f{$code}_q{$q} = $&t0
    echo f180_f{$code}_q{$q}_ghz = $&f180_ghz
    echo threshold_f{$code}_q{$q} = $&threshold
    echo margin_f{$code}_q{$q} = $&m180
    if $q = 15
      set margins = "$margins $&m180"
    end
  end
end

* spread of the top Q code's margin over the codes
compose top_margins values $margins
let margin_max_q15 = vecmax(top_margins)
let margin_min_q15 = vecmin(top_margins)
let margin_spread_q15 = margin_max_q15/margin_min_q15
print margin_max_q15 margin_min_q15 margin_spread_q15
.endc

.end
