* Model block: large-signal limits of one VDBA cell, DC sweeps

* supplies and controls, enabled and released
vdd VDD 0 {vdd}
vss VSS 0 0
ven en 0 {vdd}
venb en_b 0 0
vclamp clamp 0 0

xbias VDD VSS en en_b vbn vbnt vbcn vbp vbcp vzref ready misquad_bias

* Cell a: a slow ramp of differential input, z pair shorted through a
* current probe so that the output current is read at zero differential swing
vdiff vd 0 pwl(0 0 @t_ramp@ @v_in_stop@)
bain ain 0 v = v(vzref) - v(vd)/2
baip aip 0 v = v(vzref) + v(vd)/2
xa aip ain azp azn awp awn acmc acmc vbn vbnt vbcn vbp vbcp vzref en en_b clamp VDD VSS misquad_vdba
vaz azp azs 0
raz azs azn 1m

* Cell b: inputs quiet at the z reference, a slow ramp of differential current
* into the z pair against the cell's own output resistance. Both sweeps are
* slow ramps in one transient, because a DC sweep needs gmin steps at every
* point of these high-impedance nodes and takes minutes. The ramp is a
* hundred z time constants long.
ebip bip 0 vzref 0 1
ebin bin 0 vzref 0 1
xb bip bin bzp bzn bwp bwn bcmc bcmc vbn vbnt vbcn vbp vbcp vzref en en_b clamp VDD VSS misquad_vdba
izb bzn bzp pwl(0 0 @t_ramp@ @i_z_stop@)
rlbwp bwp VSS 100k
rlbwn bwn VSS 100k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ready_v = v(ready)/v(VDD)
echo "ready_v = $&ready_v"
tran @t_step@ @t_ramp@
let vdin = @v_in_stop@*time/@t_ramp@
let id = 2*i(vaz)
let iz = @i_z_stop@*time/@t_ramp@
let wd = v(bwp)-v(bwn)
let zd = v(bzp)-v(bzn)
wrdata model_input_sweep.dat vdin id
wrdata model_swing_sweep.dat iz wd zd
.endc
