* Model block: small-signal parameters of one VDBA cell at the measuring frequency

* supplies and controls, enabled and released
vdd VDD 0 {vdd}
vss VSS 0 0
ven en 0 {vdd}
venb en_b 0 0
vclamp clamp 0 0

* one bias cell loaded by both VDBA cells, as at the top level
xbias VDD VSS en en_b vbn vbnt vbcn vbp vbcp vzref ready misquad_bias

* Cell a: z driven by a differential test current, inputs quiet at the z
* reference. The inductor closes the differential DC path without setting the
* common mode, and at the measuring frequency it is over 10 GOhm.
eaip aip 0 vzref 0 1
eain ain 0 vzref 0 1
xa aip ain azp azn awp awn acmc acmc vbn vbnt vbcn vbp vbcp vzref en en_b clamp VDD VSS misquad_vdba
la azp azn 1e4
iza azn azp dc 0 ac 1u
clawp awp VSS 1.01p
rlawp awp VSS 100k
clawn awn VSS 1.01p
rlawn awn VSS 100k

* Cell b: differential input, z pair shorted for AC through a current probe
ebip bip_dc 0 vzref 0 1
ebin bin_dc 0 vzref 0 1
vbip bip bip_dc dc 0 ac 0.5
vbin bin bin_dc dc 0 ac 0.5 180
xb bip bin bzp bzn bwp bwn bcmc bcmc vbn vbnt vbcn vbp vbcp vzref en en_b clamp VDD VSS misquad_vdba
lb bzp bzn 1e4
vbz bzp bzs 0
cbz bzs bzn 1
clbwp bwp VSS 1.01p
rlbwp bwp VSS 100k
clbwn bwn VSS 1.01p
rlbwn bwn VSS 100k

.control
set num_threads=1
op
let ready_v = v(ready)/v(VDD)
let zcm_v = (v(azp)+v(azn))/2
echo "ready_v = $&ready_v"
echo "zcm_v = $&zcm_v"
ac lin 1 @f_meas@ @f_meas@
let w = 2*pi*frequency
* z pair: per-side admittance of the differential mode, and the follower gain
let vz = v(azp)-v(azn)
let yz = 2e-6/vz
let gz_us = real(yz)*1e6
let cz_ff = imag(yz)/w*1e15
let beta = mag((v(awp)-v(awn))/vz)
* transconductance, its phase and the per-side input capacitance
let vin = v(bip)-v(bin)
let iout = i(vbz)*2
let gm_us = mag(iout/vin)*1e6
let gm_phase_deg = 180/pi*cph(iout/vin)
let yin = -i(vbip)/v(bip,bip_dc)
let cin_ff = imag(yin)/w*1e15
echo "gz_us = $&gz_us"
echo "cz_ff = $&cz_ff"
echo "beta = $&beta"
echo "gm_us = $&gm_us"
echo "gm_phase_deg = $&gm_phase_deg"
echo "cin_ff = $&cin_ff"
.endc
