* Misquad control logic power-down supply current, fast corner (ff, 1.98 V, 85 C)
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/ctrl/misquad_ctrl.spice

.param vdd=1.98
.temp 85

vdrive vdd_drive 0 {vdd}
vhalf mid 0 {vdd/2}
vpd pd_src 0 {vdd}
vready ready_src 0 0
vlow low_src 0 0
vhigh high_src 0 {vdd}

xbuf_pd pd_src 0 0 vdd_drive vdd_drive pd sky130_fd_sc_hd__buf_1
xbuf_ready ready_src 0 0 vdd_drive vdd_drive ready sky130_fd_sc_hd__buf_1
xbuf_low low_src 0 0 vdd_drive vdd_drive qsel_low sky130_fd_sc_hd__buf_1
xbuf_high high_src 0 0 vdd_drive vdd_drive qsel_high sky130_fd_sc_hd__buf_1

* qsel pins floating at VDD/2 through 1 kOhm
vfloat vdd_float 0 {vdd}
rq0 q0_float mid 1k
rq1 q1_float mid 1k
xfloat pd q0_float q1_float ready f_en f_en_b f_clamp f_sel_q2 f_sel_q5 f_sel_q10
+ vdd_float 0 misquad_ctrl

* qsel pins driven low, then high, for comparison
vlowsupply vdd_low 0 {vdd}
xlow pd qsel_low qsel_low ready l_en l_en_b l_clamp l_sel_q2 l_sel_q5 l_sel_q10
+ vdd_low 0 misquad_ctrl
vhighsupply vdd_high 0 {vdd}
xhigh pd qsel_high qsel_high ready h_en h_en_b h_clamp h_sel_q2 h_sel_q5 h_sel_q10
+ vdd_high 0 misquad_ctrl

* Estimated loads of the enables, clamps and tap switch gates.
cf_en f_en 0 0.5p
cf_en_b f_en_b 0 0.5p
cf_clamp f_clamp 0 0.1p
cf_q2 f_sel_q2 0 0.4p
cf_q5 f_sel_q5 0 0.4p
cf_q10 f_sel_q10 0 0.4p

.control
set num_threads=1
save i(vfloat) i(vlowsupply) i(vhighsupply) v(f_en) v(f_en_b) v(f_clamp) v(f_sel_q2) v(f_sel_q5) v(f_sel_q10)
tran 1n 2u
meas tran idd_float avg i(vfloat) from=1u to=2u
meas tran idd_low avg i(vlowsupply) from=1u to=2u
meas tran idd_high avg i(vhighsupply) from=1u to=2u
let idd_pd_float_na = 1e9 * abs(idd_float)
let idd_pd_low_na = 1e9 * abs(idd_low)
let idd_pd_high_na = 1e9 * abs(idd_high)

* outputs of the floating copy must sit at the power-down levels
foreach out f_en f_en_b f_clamp f_sel_q2 f_sel_q5 f_sel_q10
  let level = v($out)[length(v($out)) - 1]
  echo "  $out = $&level V"
end
echo "idd_pd_float_na = $&idd_pd_float_na"
echo "idd_pd_low_na = $&idd_pd_low_na"
echo "idd_pd_high_na = $&idd_pd_high_na"
.endc
.end
