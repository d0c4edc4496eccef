* Model block: R2 to each tap with its switch, and the integrating capacitance
* The string, the capacitor units and the wire loads are the design's values,
* written here once more on purpose: row model_q compares this intent with the
* top-level netlist, so a slip in either one shows as a Q error.

vdd VDD 0 {vdd}
vss VSS 0 0

.param qcode=0
vsel2 sel_q2 0 {qcode==0 ? vdd : 0}
vsel5 sel_q5 0 {qcode==1 ? vdd : 0}
vsel10 sel_q10 0 {qcode==2 ? vdd : 0}
vclamp clamp 0 0

* differential test signal at the input common mode of the benches
vinp inp 0 dc 0.5 ac 0.5
vinn inn 0 dc 0.5 ac 0.5 180

* R2 strings, z2 to t2 to t5 to t10, with z2 held at the z reference through
* a current probe
vz2p z2p z2p_src 0
vz2n z2n z2n_src 0
vref2p z2p_src 0 {19/29*vdd}
vref2n z2n_src 0 {19/29*vdd}
xr2pa z2p t2p VSS sky130_fd_pr__res_high_po w=1.41 l=233.5
xr2pb t2p t5p VSS sky130_fd_pr__res_high_po w=1.41 l=358.6
xr2pc t5p t10p VSS sky130_fd_pr__res_high_po w=1.41 l=599.6
xr2na z2n t2n VSS sky130_fd_pr__res_high_po w=1.41 l=233.5
xr2nb t2n t5n VSS sky130_fd_pr__res_high_po w=1.41 l=358.6
xr2nc t5n t10n VSS sky130_fd_pr__res_high_po w=1.41 l=599.6

* z1 pair driven differentially at the z reference
vz1p z1p 0 dc {19/29*vdd} ac 0.5
vz1n z1n 0 dc {19/29*vdd} ac 0.5 180

* two capacitor units a side and the wire loads of the top level
xc1pa z1p VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc1pb z1p VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc1na z1n VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc1nb z1n VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
cw_z1p z1p VSS 30f
cw_z1n z1n VSS 30f
cw_t2p t2p VSS 10f
cw_t2n t2n VSS 10f
cw_t5p t5p VSS 10f
cw_t5n t5n VSS 10f
cw_t10p t10p VSS 10f
cw_t10n t10n VSS 10f

xsw inp inn t2p t5p t10p t2n t5n t10n z1p z1n z2p z2n sel_q2 sel_q5 sel_q10 clamp VDD VSS misquad_switches

.control
set num_threads=1
* resistances at 1 kHz, where the string's own capacitance carries nothing
foreach code 0 1 2
  alterparam qcode=$code
  reset
  ac lin 1 1k 1k
  * per-side current from the input into z2 under a differential drive
  let i2 = i(vz2p)
  if $code = 0
    let vtap = v(t2p)
  end
  if $code = 1
    let vtap = v(t5p)
  end
  if $code = 2
    let vtap = v(t10p)
  end
  let r2_kohm = real((vtap - v(z2p))/i2)/1e3
  let switch_ohm = real((v(inp) - vtap)/i2)
  echo "r2_kohm_$code = $&r2_kohm"
  echo "switch_ohm_$code = $&switch_ohm"
end
ac lin 1 @f_meas@ @f_meas@
let w = 2*pi*frequency
let c_pf = imag(-i(vz1p)/v(z1p))/w*1e12
echo "c_pf = $&c_pf"
.endc
