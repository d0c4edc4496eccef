* Misquad control logic truth table on kit cells, typical corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/ctrl/misquad_ctrl.spice
.include ../../spice/misquad_switches.sp

.param vdd=1.8
.temp 27

* supplies, separate for each logic copy and the drivers
vdut vdd_dut 0 {vdd}
vfloat vdd_float 0 {vdd}
vdrive vdd_drive 0 {vdd}
vhalf mid 0 {vdd/2}
vin in_load 0 0.5
vz z_load 0 1.24

* Segments of 100 ns, one truth table row each, with 5 ns edges
*  segment  1  2  3  4  5  6  7  8  9 10 11 12
*  pd       1  1  1  1  0  0  0  0  0  0  0  1
*  qsel1    0  0  1  1  0  0  0  1  1  1  0  0
*  qsel0    0  1  0  1  0  0  1  0  1  1  1  1
*  ready    0  0  1  1  0  1  1  1  1  0  0  0
vpd pd_src 0 pwl(0 {vdd} 400n {vdd} 405n 0 1100n 0 1105n {vdd})
vq1 q1_src 0 pwl(0 0 200n 0 205n {vdd} 400n {vdd} 405n 0 700n 0 705n {vdd} 1000n {vdd} 1005n 0)
vq0 q0_src 0 pwl(0 0 100n 0 105n {vdd} 200n {vdd} 205n 0 300n 0 305n {vdd} 400n {vdd} 405n 0
+ 600n 0 605n {vdd} 700n {vdd} 705n 0 800n 0 805n {vdd})
vready ready_src 0 pwl(0 0 200n 0 205n {vdd} 400n {vdd} 405n 0 500n 0 505n {vdd} 900n {vdd} 905n 0)

xbuf_pd pd_src 0 0 vdd_drive vdd_drive pd sky130_fd_sc_hd__buf_1
xbuf_q1 q1_src 0 0 vdd_drive vdd_drive qsel1 sky130_fd_sc_hd__buf_1
xbuf_q0 q0_src 0 0 vdd_drive vdd_drive qsel0 sky130_fd_sc_hd__buf_1
xbuf_ready ready_src 0 0 vdd_drive vdd_drive ready sky130_fd_sc_hd__buf_1

* logic under test, loaded by the real switch block
xdut pd qsel0 qsel1 ready en en_b clamp sel_q2 sel_q5 sel_q10 vdd_dut 0 misquad_ctrl
xload in_load in_load tap_load tap_load tap_load tap_load tap_load tap_load
+ clamp_load clamp_load clamp_load clamp_load sel_q2 sel_q5 sel_q10 clamp vdd_dut 0 misquad_switches
rtap tap_load z_load 100k
rclamp clamp_load z_load 100k
* Estimated loads of the bias and CMFB enable switches.
cen en 0 0.5p
cen_b en_b 0 0.5p

* second copy with both qsel pins floating at VDD/2 through 1 kOhm
xfloat pd qsel0_float qsel1_float ready f_en f_en_b f_clamp f_sel_q2 f_sel_q5 f_sel_q10
+ vdd_float 0 misquad_ctrl
rq0 qsel0_float mid 1k
rq1 qsel1_float mid 1k
cf_en f_en 0 0.5p
cf_en_b f_en_b 0 0.5p
cf_clamp f_clamp 0 0.1p
cf_q2 f_sel_q2 0 0.4p
cf_q5 f_sel_q5 0 0.4p
cf_q10 f_sel_q10 0 0.4p

.control
set num_threads=1
save v(pd) v(en) v(en_b) v(clamp) v(sel_q2) v(sel_q5) v(sel_q10) v(f_en) v(f_en_b) v(f_clamp)
+ v(f_sel_q2) v(f_sel_q5) v(f_sel_q10) i(vdut) i(vfloat) v(vdd_dut)
tran 0.2n 1200n

* supply current in power-down, away from the edges
meas tran idd_dut_avg avg i(vdut) from=30n to=95n
meas tran idd_float_avg avg i(vfloat) from=30n to=95n
let idd_pd_na = 1e9 * abs(idd_dut_avg)
let idd_pd_float_na = 1e9 * abs(idd_float_avg)
set idd_pd_na = $&idd_pd_na
set idd_pd_float_na = $&idd_pd_float_na

* output edge with the switch load
let vdd_value = v(vdd_dut)[0]
let v10 = 0.1 * vdd_value
let v90 = 0.9 * vdd_value
meas tran t_rise10 when v(sel_q2)=$&v10 rise=1
meas tran t_rise90 when v(sel_q2)=$&v90 rise=1
let sel_rise_ns = 1e9 * (t_rise90 - t_rise10)
set sel_rise_ns = $&sel_rise_ns
set vdd_value = $&vdd_value

linearize v(pd) v(en) v(en_b) v(clamp) v(sel_q2) v(sel_q5) v(sel_q10) v(f_en) v(f_en_b)
+ v(f_clamp) v(f_sel_q2) v(f_sel_q5) v(f_sel_q10)

* expected outputs a segment
compose exp_en      values 0 0 0 0 1 1 1 1 1 1 1 0
compose exp_en_b    values 1 1 1 1 0 0 0 0 0 0 0 1
compose exp_clamp   values 1 1 1 1 1 0 0 0 0 1 1 1
compose exp_sel_q2  values 0 0 0 0 1 1 0 0 0 0 0 0
compose exp_sel_q5  values 0 0 0 0 0 0 1 0 0 0 1 0
compose exp_sel_q10 values 0 0 0 0 0 0 0 1 1 1 0 0
compose pd_seq      values 1 1 1 1 0 0 0 0 0 0 0 1

* A level counts only within 10% of a rail, so a half-driven output fails.
let failures = 0
let checks = 0
let segment = 0
while segment < 12
  let t = segment * 100n + 90n
  let idx = floor(t / 0.2n + 0.5)
  foreach out en en_b clamp sel_q2 sel_q5 sel_q10
    let expected = exp_{$out}[segment]
    let level = v($out)[idx] / $vdd_value
    let checks = checks + 1
    if abs(level - expected) > 0.1
      let row = segment + 1
      echo "FAIL row $&row: $out at $&level VDD, expected $&expected"
      let failures = failures + 1
    end
    if pd_seq[segment] > 0.5
      let level = v(f_$out)[idx] / $vdd_value
      let checks = checks + 1
      if abs(level - expected) > 0.1
        let row = segment + 1
        echo "FAIL row $&row, qsel floating: $out at $&level VDD, expected $&expected"
        let failures = failures + 1
      end
    end
  end
  let segment = segment + 1
end

echo "checks = $&checks"
echo "failures = $&failures"
echo "idd_pd_na = $idd_pd_na"
echo "idd_pd_float_na = $idd_pd_float_na"
echo "sel_rise_ns = $sel_rise_ns"
.endc
.end
