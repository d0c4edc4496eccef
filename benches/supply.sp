* Misquad supply bench: active and power-down supply current
.include ../spice/misquad.sp
.include fixture.sp
xdut VDD VSS inp inn pd qsel0 qsel1 bpp bpn lpp lpn misquad

* power-down with qsel 00, then 11, then active at Q = 2
vpd pd_src 0 pwl(0 {vdd} 10u {vdd} 10.005u 0)
vq0 q0_src 0 pwl(0 0 5u 0 5.005u {vdd} 10u {vdd} 10.005u 0)
vq1 q1_src 0 pwl(0 0 5u 0 5.005u {vdd} 10u {vdd} 10.005u 0)
vinp inp_src 0 0.5
vinn inn_src 0 0.5

.control
set num_threads=1
op
let ibias_ua = -v(xdut.xbias.rb)*i(vcal)*1e6
echo "bias_ua = $&ibias_ua"

tran 5n 18u
let idd = -i(vdd)
meas tran pd_q00 avg idd from=4u to=5u
meas tran pd_q11 avg idd from=9u to=10u
meas tran active avg idd from=16u to=18u
let idd_pd_ua = pd_q00*1e6
echo "idd_pd_ua = $&idd_pd_ua"
let idd_pd_ua = pd_q11*1e6
echo "idd_pd_ua = $&idd_pd_ua"
let idd_active_ua = active*1e6
echo "idd_active_ua = $&idd_active_ua"

* qsel pins left at VDD/2 through 1 kOhm in power-down
alter rq0 = 1e12
alter rq1 = 1e12
alter rfloat0 = 1k
alter rfloat1 = 1k
tran 5n 5u
let idd = -i(vdd)
meas tran pd_float avg idd from=4u to=5u
let idd_pd_ua = pd_float*1e6
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
