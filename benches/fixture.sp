* Misquad bench fixture: supplies, control drivers, source impedance and pin loads

* supplies; the control drivers have their own so that i(vdd) is the filter alone
* A bench that sets supply_ramp powers VDD up from 0 V over that time. The
* default of 0 keeps VDD constant.
.param supply_ramp=0
vdd VDD 0 pwl(0 {supply_ramp > 0 ? 0 : vdd} {supply_ramp > 0 ? supply_ramp : 1} {vdd})
vss VSS 0 0
vdrv VDRV 0 {vdd}

* pd and qsel through kit buffers; rq and rfloat let a bench leave qsel at VDD/2 through 1 kOhm
xbpd pd_src VSS VSS VDRV VDRV pd sky130_fd_sc_hd__buf_1
xbq0 q0_src VSS VSS VDRV VDRV q0_buf sky130_fd_sc_hd__buf_1
xbq1 q1_src VSS VSS VDRV VDRV q1_buf sky130_fd_sc_hd__buf_1
rq0 q0_buf qsel0 1
rq1 q1_buf qsel1 1
vhalf half 0 {vdd/2}
rfloat0 half qsel0 1e12
rfloat1 half qsel1 1e12

* 1 kOhm source impedance per side
rsp inp_src inp 1k
rsn inn_src inn 1k

* pin loads
clbpp bpp VSS 1p
clbpn bpn VSS 1p
cllpp lpp VSS 1p
cllpn lpn VSS 1p
rlbpp bpp VSS 100k
rlbpn bpn VSS 100k
rllpp lpp VSS 100k
rllpn lpn VSS 100k


* replica of the bias resistor R_B, 11 unit segments as in the bias cell, so that
* benches read the bias current as V(R_B)/R_B at the corner
vcal cal 0 1
xrcal1 cal cal_1 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrcal2 cal_1 cal_2 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrcal3 cal_2 cal_3 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrcal4 cal_3 cal_4 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrcal5 cal_4 cal_5 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrcal6 cal_5 cal_6 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrcal7 cal_6 cal_7 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrcal8 cal_7 cal_8 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrcal9 cal_8 cal_9 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrcal10 cal_9 cal_10 0 sky130_fd_pr__res_high_po w=1.41 l=10.58
xrcal11 cal_10 0 0 sky130_fd_pr__res_high_po w=1.41 l=10.58

* Start the operating point near the live state. Only a guess for the solver,
* so a part that cannot reach this state still shows its own.
.nodeset v(xdut.ready)={vdd} v(xdut.clamp)=0
.nodeset v(xdut.z1p)={19/29*vdd} v(xdut.z1n)={19/29*vdd} v(xdut.z2p)={19/29*vdd} v(xdut.z2n)={19/29*vdd}

* The CMFB error amplifier's output x and the load diode g3 are high-impedance
* nodes inside a loop of about 100 dB. Without a guess the solver's gmin steps
* pull them to VSS, the loop saturates, and several mismatch samples reach
* their operating point only through ngspice's transient fallback. The
* extraction names these nets xcmfb_x and xcmfb_g3, and ngspice ignores, with
* a warning, the names that the netlist of a run does not hold.
* The differential-difference amplifier puts x near 0.88 V and g3 near
* 0.78 V. A guess far from them left the Q = 2 operating point at the slow
* corner without a solution.
.nodeset v(xdut.xvdba1.xcmfb.x)=0.88 v(xdut.xvdba2.xcmfb.x)=0.88
.nodeset v(xdut.xvdba1.xcmfb.g3)=0.78 v(xdut.xvdba2.xcmfb.g3)=0.78
.nodeset v(xdut.xvdba1.xcmfb_x)=0.88 v(xdut.xvdba2.xcmfb_x)=0.88
.nodeset v(xdut.xvdba1.xcmfb_g3)=0.78 v(xdut.xvdba2.xcmfb_g3)=0.78
