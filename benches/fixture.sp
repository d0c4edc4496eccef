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


* replica of the bias resistor R_B, so that benches read the bias current as V(R_B)/R_B at the corner
vcal cal 0 1
xrcal cal 0 0 sky130_fd_pr__res_high_po w=1.41 l=127.5

* Start the operating point near the live state. Only a guess for the solver,
* so a part that cannot reach this state still shows its own.
.nodeset v(xdut.ready)={vdd} v(xdut.clamp)=0
.nodeset v(xdut.z1p)={0.69*vdd} v(xdut.z1n)={0.69*vdd} v(xdut.z2p)={0.69*vdd} v(xdut.z2n)={0.69*vdd}
