vdba_ac: transconductance, output resistance and common-mode loop gain of one VDBA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/misquad_bias.sp
.include ../../spice/misquad_vdba.sp

.param vsup=1.8 vin_cm=0.5
.option temp=27

* supplies
vdd VDD 0 {vsup}
vddc VDDC 0 {vsup}
vss VSS 0 0

* controls, enabled and released
ven en VSS {vsup}
venb en_b VSS 0
vcl clamp VSS 0

* bias
xbias VDD VSS en en_b vbn vbnt vbcn vbp vbcp vzref ready misquad_bias

* differential drive at the z reference
einp inp_cm VSS vzref VSS 1
einn inn_cm VSS vzref VSS 1
vinp inp inp_cm dc 0 ac 0.5
vinn inn inn_cm dc 0 ac -0.5

* the cell, opened between cmc and cmc_ota for the loop injection
xdut inp inn zpi zni wp wn cmc cmc_ota vbn vbnt vbcn vbp vbcp vzref en en_b clamp VDDC VSS misquad_vdba
vinj cmc_ota cmc dc 0 ac 0
iinj VSS cmc_ota dc 0 ac 0

* output current probes, z loads and R2 to the input common mode
* R2 is ideal so that the OTA1 case can drop it. Its value is read from the
* kit replicas below before each case.
vprp zpi zp 0
vprn zni zn 0
izp VSS zp dc 0 ac 0
izn VSS zn dc 0 ac 0
xczpa zp VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xczpb zp VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xczna zn VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xcznb zn VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
rr2p zp vr2 1e15
rr2n zn vr2 1e15
vr2 vr2 VSS {vin_cm}

* R2 replicas at Q = 2 and 5, from the z reference to the input common mode
er2 r2_top VSS vzref VSS 1
vr2q2 r2_top r2q2 0
xr2q2 r2q2 vr2 VSS sky130_fd_pr__res_high_po w=1.41 l=233.5
vr2q5 r2_top r2q5 0
xr2q5a r2q5 r2q5_mid VSS sky130_fd_pr__res_high_po w=1.41 l=233.5
xr2q5b r2q5_mid vr2 VSS sky130_fd_pr__res_high_po w=1.41 l=358.6

* pin loads
cwp wp VSS 1p
rwp wp VSS 100k
cwn wn VSS 1p
rwn wn VSS 100k

.control
set num_threads=1
op
let r2_q2 = (v(vzref)-v(vr2))/i(vr2q2)
let r2_q5 = (v(vzref)-v(vr2))/i(vr2q5)
set r2_q2 = "$&r2_q2"
set r2_q5 = "$&r2_q5"
let r2_q2_kohm = r2_q2/1e3
let r2_q5_kohm = r2_q5/1e3
let ready_v = v(ready)
print ready_v r2_q2_kohm r2_q5_kohm

* transconductance into the z loads, R2 at Q = 5
alter rr2p $r2_q5
alter rr2n $r2_q5
op
let zcm = (v(zp)+v(zn))/2
let idd = -i(vddc)
let i_in = @m.xdut.xota.xm_inp.msky130_fd_pr__nfet_01v8_lvt[id]
let i_cm = @m.xdut.xota.xm_cmp.msky130_fd_pr__nfet_01v8[id]
print zcm idd i_in i_cm
ac dec 20 100 1g
let gm = i(vprp)-i(vprn)
let gmag = mag(gm)
let gph = 180/pi*cph(gm)
meas ac gm_mag find gmag at=0.95meg
meas ac gm_ph find gph at=0.95meg
meas ac gm_ph10 find gph at=10meg
let gm_us = gm_mag*1e6
let excess_deg = gm_ph
let fp_mhz = 10/(tan(-pi/180*gm_ph10)+1e-9)
print gm_us excess_deg fp_mhz

* common-mode loop gain at cmc, Middlebrook double injection
* R2 at Q = 2 and 5 loads OTA2, no R2 is OTA1
alter @vinp[acmag]=0
alter @vinn[acmag]=0
foreach r2val $r2_q2 $r2_q5 1e15
  alter rr2p $r2val
  alter rr2n $r2val
  alter @iinj[acmag]=0
  alter @vinj[acmag]=1
  ac dec 40 1k 1g
  let tv = -v(cmc)/v(cmc_ota)
  set tvplot = $curplot
  alter @vinj[acmag]=0
  alter @iinj[acmag]=1
  ac dec 40 1k 1g
  let ti = i(vinj)/(1-i(vinj))
  let tloop = ({$tvplot}.tv*ti-1)/({$tvplot}.tv+ti+2)
  let tmag = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac fu when tmag=0
  meas ac ph_fu find tph when tmag=0
  meas ac t_lf find tmag at=1k
  let turns = floor(tph[0]/360 + 0.5)
  let pm_deg = 180 + ph_fu - 360*turns
  let fu_mhz = fu/1e6
  echo R2 $r2val
  print fu_mhz pm_deg t_lf
end

* differential output resistance at z, no R2
alter @iinj[acmag]=0
alter @izp[acmag]=0.5
alter @izn[acmag]=-0.5
ac dec 10 1 1k
let yout = 1/(v(zp)-v(zn))
let gout = real(yout)
meas ac g_10 find gout at=10
let rout_mohm = 1/g_10/1e6
print rout_mohm
.endc
.end
