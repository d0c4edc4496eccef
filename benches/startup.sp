* misquad_bias start-up on a 10 us supply ramp with en held high
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/misquad_bias.sp

* supply ramp, en follows the supply
vdd vdd 0 pwl(0 0 10u {vdd})
vload vload 0 pwl(0 0 10u {vdd})
ven en vdd 0
venb en_b 0 0

xbias vdd 0 en en_b vbn vbcn vbp vbcp vzref ready misquad_bias

* filter loads, one device each with the total width, their drains ramped with the supply
xload_vbn sink_d vbn 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
vsink_d sink_d 0 pwl(0 0 10u 0.25)
xload_vbcn casn_d vbcn sink_d 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
vcasn_d casn_d 0 pwl(0 0 10u {0.69*vdd})
xload_vbp source_d vbp vload vload sky130_fd_pr__pfet_01v8 w=440 l=0.5 nf=110 ad=63.8 as=64.96 pd=471.9 ps=480.48
vsource_d source_d 0 pwl(0 0 10u {vdd-0.25})
xload_vbcp casp_d vbcp source_d vload sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=60 ad=69.6 as=71.92 pd=497.4 ps=513.98
vcasp_d casp_d 0 pwl(0 0 10u {0.69*vdd})
xload_vzref vload vzref zref_s 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
izref_s zref_s 0 2u
xready_p ready_b ready vload vload sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_n ready_b ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* R_B replica, for I_U from the voltage across R_B
xrb_copy rb_copy 0 0 sky130_fd_pr__res_high_po w=1.41 l=127.5
vrb_copy rb_copy 0 0.08

.control
set num_threads=1
save v(xbias.rb) v(ready) v(vdd) i(vrb_copy)
option method=gear
tran 5n 14u 0 5n
let n = length(time) - 1
let r_b = -0.08/i(vrb_copy)[n]
let i_u = v(xbias.rb)/r_b
let i_final = i_u[n]
let outside = abs(i_u - i_final) gt 0.02*abs(i_final)
let bias_settle_us = (vecmax(time*outside) - 10e-6)*1e6
if bias_settle_us < 0
  let bias_settle_us = 0
end
let bias_final_ua = i_final*1e6
let ready_v = v(ready)[n]
print bias_final_ua ready_v

* a cell that never started would settle at once, so it is measured only if it ends biased and ready
if ready_v < 0.9*v(vdd)[n] or bias_final_ua < 1
  echo "not measured: the bias cell ends without current or without bias-good"
else
  print bias_settle_us
end
.endc

.end
