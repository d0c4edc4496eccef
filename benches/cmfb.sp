* Misquad cmfb bench: common-mode loop gain of each VDBA by a series voltage injection
.include ../spice/misquad.sp
.include ../build/bench/misquad_probe.sp
.include fixture.sp

* The loop is broken where the CMFB output meets the OTA sink gates. That
* load is a gate, so one series voltage source reads the loop gain, as long
* as the gate capacitance stays light against the CMFB output. Above about
* 10 MHz it does not, and the reading rises again, well past the crossover.
.param inject1=1 inject2=0
xdut VDD VSS inp inn pd qsel0 qsel1 bpp bpn lpp lpn misquad_probe inject1={inject1} inject2={inject2}

vpd pd_src 0 0
vq0 q0_src 0 0
vq1 q1_src 0 0
vinp inp_src 0 {vincm}
vinn inn_src 0 {vincm}
.param vincm=0.5

.control
set num_threads=1
foreach vdba 1 2
  if $vdba = 1
    alterparam inject1=1
    alterparam inject2=0
  else
    alterparam inject1=0
    alterparam inject2=1
  end
  reset
  op
  let ibias_ua = -v(xdut.xbias.rb)*i(vcal)*1e6
  echo "bias_ua = $&ibias_ua"
  let live = v(xdut.ready)/v(VDD)
  echo "ready_v = $&live"
  if live < 0.9
    echo "not measured: bias-good is low at the operating point, so the part is not live"
  else
  ac dec 50 10 1g
  if $vdba = 1
    let loop = -v(xdut.cmc1)/v(xdut.cmc1_ota)
  else
    let loop = -v(xdut.cmc2)/v(xdut.cmc2_ota)
  end
  let loop_db = db(loop)
  let loop_deg = cph(loop)*180/pi
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_deg find loop_deg at=$&unity_hz
  let start_deg = loop_deg[0]
  let turns = floor(start_deg/360 + 0.5)
  let pm_deg = 180 + phase_deg - 360*turns
  let unity_mhz = unity_hz/1e6
  echo "vdba = $vdba"
  echo "unity_mhz = $&unity_mhz"
  echo "pm_deg = $&pm_deg"
  end
end
.endc
.end
