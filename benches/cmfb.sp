* Misquad cmfb bench: common-mode loop gain of each VDBA by double injection
.include ../spice/misquad.sp
.include ../build/bench/misquad_probe.sp
.include fixture.sp

* The loop is broken where the CMFB output cmc meets the OTA sink gates. cmc
* is a degenerated diode of tens of kOhm, and with the sink gates it makes a
* pole only 4 to 11 times above the crossover, so a series voltage source
* alone reads the margin several degrees high. A voltage and a current
* injection at the same break are combined by measure.py loop.
.param inject1=0 inject2=0 current1=0 current2=0
xdut VDD VSS inp inn pd qsel0 qsel1 bpp bpn lpp lpn misquad_probe
+ inject1={inject1} inject2={inject2} current1={current1} current2={current2}

vpd pd_src 0 0
vq0 q0_src 0 0
vq1 q1_src 0 0
vinp inp_src 0 {vincm}
vinn inn_src 0 {vincm}
.param vincm=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach vdba 1 2
  alterparam inject1=0
  alterparam inject2=0
  alterparam current1=0
  alterparam current2=0
  reset
  op
  let ibias_ua = -v(xdut.xbias.rb)*i(vcal)*1e6
  echo "bias_ua = $&ibias_ua"
  let live = v(xdut.ready)/v(VDD)
  echo "ready_v = $&live"
  if live < 0.9
    echo "not measured: bias-good is low at the operating point, so the part is not live"
  else
    * series voltage: tv = -v(cmc) / v(cmc_ota)
    alterparam inject{$vdba}=1
    reset
    ac dec 50 10 1g
    let tv = -v(xdut.cmc{$vdba})/v(xdut.cmc{$vdba}_ota)
    set voltage_plot = $curplot

    * 1 A into cmc: ti = i(into the CMFB output) / i(into the sink gates)
    alterparam inject{$vdba}=0
    alterparam current{$vdba}=1
    reset
    ac dec 50 10 1g
    let into_load = -i(v.xdut.vinject{$vdba})
    let ti = (1 - into_load)/into_load
    let tv_re = real({$voltage_plot}.tv)
    let tv_im = imag({$voltage_plot}.tv)
    let ti_re = real(ti)
    let ti_im = imag(ti)
    echo "vdba = $vdba"
    wrdata cmfb_vdba{$vdba}.dat tv_re tv_im ti_re ti_im
  end
end
.endc
.end
