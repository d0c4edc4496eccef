vdba_op: one VDBA as a lossy integrator, operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/misquad_bias.sp
.include ../../spice/misquad_vdba.sp

.param vsup=1.8 vin_cm=0.5
.option temp=27

* supplies, the cell on its own source for its current
vdd VDD 0 {vsup}
vddc VDDC 0 {vsup}
vss VSS 0 0

* controls, enabled and released
ven en VSS {vsup}
venb en_b VSS 0
vcl clamp VSS 0

* bias
xbias VDD VSS en en_b vbn vbnt vbcn vbp vbcp vzref ready misquad_bias

* inputs at the z reference
einp inp VSS vzref VSS 1
einn inn VSS vzref VSS 1

xdut inp inn zp zn wp wn cmc cmc vbn vbnt vbcn vbp vbcp vzref en en_b clamp VDDC VSS misquad_vdba

* z loads and the Q = 5 length of R2 to the input common mode
xczpa zp VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xczpb zp VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xczna zn VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xcznb zn VSS sky130_fd_pr__cap_mim_m3_1 w=39.7 l=39.7
xr2pa zp r2p VSS sky130_fd_pr__res_high_po w=1.41 l=233.5
xr2pb r2p vr2 VSS sky130_fd_pr__res_high_po w=1.41 l=358.6
xr2na zn r2n VSS sky130_fd_pr__res_high_po w=1.41 l=233.5
xr2nb r2n vr2 VSS sky130_fd_pr__res_high_po w=1.41 l=358.6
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
let zdm = v(zp)-v(zn)
let wcm = (v(wp)+v(wn))/2
let zref = v(vzref)
let ready_v = v(ready)
print ready_v zcm zref zdm wcm v(xdut.xcmfb.wref) v(cmc) v(vbn) v(vbnt)
print v(xdut.xcmfb.s) v(xdut.xcmfb.sref) v(xdut.xcmfb.x) v(xdut.xcmfb.g3) v(xdut.xota.fp) v(xdut.xota.kp) v(xdut.xota.sp)

* headroom of every device on a z node and the ones below them
let m_pcasp = abs(@m.xdut.xota.xm_pcasp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xm_pcasp.msky130_fd_pr__pfet_01v8[vdsat])
let m_pcasn = abs(@m.xdut.xota.xm_pcasn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xm_pcasn.msky130_fd_pr__pfet_01v8[vdsat])
let m_ncasp = @m.xdut.xota.xm_ncasp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xm_ncasp.msky130_fd_pr__nfet_01v8[vdsat]
let m_ncasn = @m.xdut.xota.xm_ncasn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xm_ncasn.msky130_fd_pr__nfet_01v8[vdsat]
let m_srcp = abs(@m.xdut.xota.xm_srcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xm_srcp.msky130_fd_pr__pfet_01v8[vdsat])
let m_cmp = @m.xdut.xota.xm_cmp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xm_cmp.msky130_fd_pr__nfet_01v8[vdsat]
let m_inp = @m.xdut.xota.xm_inp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xota.xm_inp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_tailp = @m.xdut.xota.xm_tailp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xota.xm_tailp.msky130_fd_pr__nfet_01v8[vdsat]
let m_folp = @m.xdut.xfol.xm_folp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xfol.xm_folp.msky130_fd_pr__nfet_01v8[vdsat]
let m_sinkp = @m.xdut.xfol.xm_sinkp1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xfol.xm_sinkp1.msky130_fd_pr__nfet_01v8[vdsat]
print m_pcasp m_pcasn m_ncasp m_ncasn m_srcp m_cmp m_inp m_tailp m_folp m_sinkp

* error amplifier headroom
let m_eas = abs(@m.xdut.xcmfb.xm_eas.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm_eas.msky130_fd_pr__pfet_01v8[vdsat])
let m_tla = abs(@m.xdut.xcmfb.xm_tla.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm_tla.msky130_fd_pr__pfet_01v8[vdsat])
let m_ldb = @m.xdut.xcmfb.xm_ldb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcmfb.xm_ldb.msky130_fd_pr__nfet_01v8[vdsat]
let m_vi = @m.xdut.xcmfb.xm_vi.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcmfb.xm_vi.msky130_fd_pr__nfet_01v8[vdsat]
let m_shs = @m.xdut.xcmfb.xm_shs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcmfb.xm_shs.msky130_fd_pr__nfet_01v8[vdsat]
let m_ref = abs(@m.xdut.xcmfb.xm_ref.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm_ref.msky130_fd_pr__pfet_01v8[vdsat])
print m_eas m_tla m_ldb m_vi m_shs m_ref

* currents
let i_in = @m.xdut.xota.xm_inp.msky130_fd_pr__nfet_01v8_lvt[id]
let i_tail = @m.xdut.xota.xm_tailp.msky130_fd_pr__nfet_01v8[id]
let i_src = @m.xdut.xota.xm_srcp.msky130_fd_pr__pfet_01v8[id]
let i_pcas = @m.xdut.xota.xm_pcasp.msky130_fd_pr__pfet_01v8[id]
let i_sink = @m.xdut.xota.xm_ncasp.msky130_fd_pr__nfet_01v8[id]
let i_cm = @m.xdut.xota.xm_cmp.msky130_fd_pr__nfet_01v8[id]
let i_fol = @m.xdut.xfol.xm_folp.msky130_fd_pr__nfet_01v8[id]
let i_rep = @m.xdut.xcmfb.xm_rep.msky130_fd_pr__nfet_01v8[id]
let i_ea = @m.xdut.xcmfb.xm_tla.msky130_fd_pr__pfet_01v8[id]
let i_vi = @m.xdut.xcmfb.xm_vi.msky130_fd_pr__nfet_01v8[id]
let i_dio = @m.xdut.xcmfb.xm_dio.msky130_fd_pr__nfet_01v8[id]
print i_in i_tail i_src i_pcas i_sink i_cm i_fol i_rep i_ea i_vi i_dio
let idd = -i(vddc)
let ir2 = i(vr2)/2
print idd ir2

* common-mode transconductance at DC, R2 current stepped by the input common mode
dc vr2 0.3 0.75 0.45
let zc = (v(zp)+v(zn))/2
let ir = i(vr2)/2
let dz_mv = 1e3*abs(zc[1]-zc[0])
let di_ua = 1e6*abs(ir[1]-ir[0])
let gcm_ms = 1e-3*di_ua/dz_mv
print dz_mv di_ua gcm_ms
.endc
.end
