* Misquad vdba_gm bench: transconductance of one VDBA cell into its z loads, and its mode conversions
.include ../spice/misquad_bias.sp

* supplies and controls, enabled and released
vdd VDD 0 {vdd}
vss VSS 0 0
ven en 0 {vdd}
venb en_b 0 0
vclamp clamp 0 0

xbias VDD VSS en en_b vbn vbnt vbcn vbp vbcp vzref ready misquad_bias

* The inputs sit at the z reference, as they do on the other cell's z nodes.
einp inp_dc 0 vzref 0 1
einn inn_dc 0 vzref 0 1
vinp inp inp_dc dc 0 ac 0.5
vinn inn inn_dc dc 0 ac 0.5 180

xdut inp inn zp zn wp wn cmc cmc vbn vbnt vbcn vbp vbcp vzref en en_b clamp VDD VSS misquad_vdba

* z loads as at the top level, each branch through a current probe
vpcp zp cp 0
vpcn zn cn 0
xc1p cp VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc2p cp VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc1n cn VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xc2n cn VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7

* R2 of the Q = 5 setting to a 0.5 V input common mode, which also sets the
* differential DC level of the otherwise lossless output
vprp zp rp 0
vprn zn rn 0
xr2pa rp r2p VSS sky130_fd_pr__res_high_po w=1.41 l=233.5
xr2pb r2p vincm VSS sky130_fd_pr__res_high_po w=1.41 l=358.6
xr2na rn r2n VSS sky130_fd_pr__res_high_po w=1.41 l=233.5
xr2nb r2n vincm VSS sky130_fd_pr__res_high_po w=1.41 l=358.6
vcm vincm 0 0.5

* pin loads
clwp wp VSS 1p
rlwp wp VSS 100k
clwn wn VSS 1p
rlwn wn VSS 100k

.control
set num_threads=1
op
let ready_v = v(ready)/v(VDD)
let zcm_v = (v(zp)+v(zn))/2
echo "ready_v = $&ready_v"
echo "zcm_v = $&zcm_v"
if ready_v < 0.9
  echo "not measured: bias-good is low at the operating point"
else
  * The output current is the sum of both branches of each side. At 1 MHz
  * the loads are about 25 kOhm, far below the cell's output resistance.
  ac lin 1 1meg 1meg
  let iout = (i(vpcp)+i(vprp)) - (i(vpcn)+i(vprn))
  let gm_us = mag(iout)/mag(v(inp)-v(inn))*1e6
  let gm_phase_deg = 180/pi*cph(iout/(v(inp)-v(inn)))
  let dm_to_cm_db = db(mag((v(zp)+v(zn))/2)/mag(v(zp)-v(zn)))
  echo "gm_us = $&gm_us"
  echo "gm_phase_deg = $&gm_phase_deg"
  echo "dm_to_cm_db = $&dm_to_cm_db"

  * common-mode input: both sides in phase, differential output current
  alter @vinn[acphase] = 0
  ac lin 1 1meg 1meg
  let iout_cm = (i(vpcp)+i(vprp)) - (i(vpcn)+i(vprn))
  let cm_to_dm_us = mag(iout_cm)/mag((v(inp)+v(inn))/2)*1e6
  echo "cm_to_dm_us = $&cm_to_dm_us"
end
.endc
.end
