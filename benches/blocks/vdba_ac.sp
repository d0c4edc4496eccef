vdba_ac: transconductance and common-mode loop gain of one VDBA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/misquad_ota.sp
.include ../../spice/misquad_cmfb.sp
.include ../../spice/misquad_follower.sp

.param vsup=1.8 iu=3.5u vcas=0.25 vin_cm=0.5
.option temp=27

* supplies
vdd VDD 0 {vsup}
vddc VDDC 0 {vsup}
vss VSS 0 0

* test bias, ideal currents into unit diodes
ibn VDD vbn {iu}
xmbn vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp VSS {iu}
xmbp vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibcn VDD vbcn {iu}
xmbcn vbcn vbcn ncs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vncs ncs VSS {vcas}
ibcp vbcp VSS {iu}
xmbcp vbcp vbcp pcs VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vpcs VDD pcs {vcas}
vzr vzref VSS {0.69*vsup}

* controls, enabled and released
ven en VSS {vsup}
venb en_b VSS 0
vcl clamp VSS 0

* differential drive at the z common mode
vinp inp VSS dc {0.69*vsup} ac 0.5
vinn inn VSS dc {0.69*vsup} ac -0.5

* the cell of misquad_vdba, opened at cmc for the loop injection
xota inp inn zpi zni cmcb vbn vbcn vbp vbcp VDDC VSS misquad_ota
xcmfb wp wn vzref cmca clamp vbn vbcn vbp vbcp en en_b VDDC VSS misquad_cmfb
xfol zpi zni wp wn vbn VDDC VSS misquad_follower
vinj cmcb cmca dc 0 ac 0
iinj VSS cmcb dc 0 ac 0
cw_inp inp VSS 10f
cw_inn inn VSS 10f
cw_zp zpi VSS 15f
cw_zn zni VSS 15f
cw_wp wp VSS 10f
cw_wn wn VSS 10f
cw_cmc cmcb VSS 10f

* output current probes, z loads, lossy-integrator resistors (ideal, so the OTA1 case can drop them)
vprp zpi zp 0
vprn zni zn 0
izp VSS zp dc 0 ac 0
izn VSS zn dc 0 ac 0
czp zp VSS 6.5p
czn zn VSS 6.5p
rr2p zp vr2 129k
rr2n zn vr2 129k
vr2 vr2 VSS {vin_cm}

* pin loads
cwp wp VSS 1p
rwp wp VSS 100k
cwn wn VSS 1p
rwn wn VSS 100k

.control
set num_threads=1
op
let zcm = (v(zp)+v(zn))/2
let idd = -i(vddc)
let i_in = @m.xota.xm_inp.msky130_fd_pr__nfet_01v8[id]
let i_cm = @m.xota.xm_cmp.msky130_fd_pr__nfet_01v8[id]
print zcm idd i_in i_cm

* transconductance into the z loads
ac dec 20 100 1g
let gm = i(vprp)-i(vprn)
let gmag = mag(gm)
let gph = 180/pi*cph(gm)
meas ac gm_uS find gmag at=0.95meg
meas ac gm_ph find gph at=0.95meg
meas ac gm_ph10 find gph at=10meg
let gm_us = gm_uS*1e6
let excess_deg = gm_ph
let fp_mhz = 10/(tan(-pi/180*gm_ph10)+1e-9)
print gm_us excess_deg fp_mhz

* common-mode loop gain at cmc, Middlebrook double injection
* R2 of 51.6k and 129k load OTA2 at Q = 2 and 5, no R2 is OTA1
alter @vinp[acmag]=0
alter @vinn[acmag]=0
foreach r2val 51.6k 129k 1e15
  alter rr2p $r2val
  alter rr2n $r2val
  alter @iinj[acmag]=0
  alter @vinj[acmag]=1
  ac dec 40 1k 1g
  let tv = -v(cmca)/v(cmcb)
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
  let pm_deg = 180+ph_fu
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
