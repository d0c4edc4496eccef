* Misquad tap switch and clamp bench, shared by the corner decks

.include ../../spice/misquad_switches.sp

.param ztest=1.37 ion=25u

vsupply vdd 0 {vdd}

* Ron: one tap a side selected, 25 uA from the tap into the input
vron_inp in_on_p 0 0.5
vron_inn in_on_n 0 0.5
vron_q2 sel2_on 0 0
vron_q5 sel5_on 0 0
vron_q10 sel10_on 0 0
iron_t2p 0 t2_on_p 0
iron_t5p 0 t5_on_p 0
iron_t10p 0 t10_on_p 0
iron_t2n 0 t2_on_n 0
iron_t5n 0 t5_on_n 0
iron_t10n 0 t10_on_n 0
xon in_on_p in_on_n t2_on_p t5_on_p t10_on_p t2_on_n t5_on_n t10_on_n
+ z_on z_on z_on z_on sel2_on sel5_on sel10_on 0 vdd 0 misquad_switches

* power-down leakage: inputs at 0.75 V, taps and z nodes held at VSS
vpd_inp in_pd_p 0 0.75
vpd_inn in_pd_n 0 0.75
vpd_t2p t2_pd_p 0 0
vpd_t5p t5_pd_p 0 0
vpd_t10p t10_pd_p 0 0
vpd_t2n t2_pd_n 0 0
vpd_t5n t5_pd_n 0 0
vpd_t10n t10_pd_n 0 0
xpd in_pd_p in_pd_n t2_pd_p t5_pd_p t10_pd_p t2_pd_n t5_pd_n t10_pd_n
+ 0 0 0 0 0 0 0 vdd vdd 0 misquad_switches

* active leakage: input at 0.3 V, unselected taps at 1.2 V, z nodes at ztest
vact_in in_act 0 0.3
vact_tap t_act 0 1.2
vact_z1p z1_act_p 0 {ztest}
vact_z1n z1_act_n 0 {ztest}
vact_z2p z2_act_p 0 {ztest}
vact_z2n z2_act_n 0 {ztest}
xact in_act in_act t_act t_act t_act t_act t_act t_act
+ z1_act_p z1_act_n z2_act_p z2_act_n 0 0 0 0 vdd 0 misquad_switches

* clamp discharge of C_total from ztest, z2n also fed 25 uA
vdis_clamp clamp_dis 0 pwl(0 0 20n 0 25n {vdd})
vdis_in in_dis 0 0.5
cdis_z1p z1_dis_p 0 6.5p
cdis_z1n z1_dis_n 0 6.5p
cdis_z2p z2_dis_p 0 6.5p
cdis_z2n z2_dis_n 0 6.5p
idis_z2n 0 z2_dis_n {ion}
xdis in_dis in_dis in_dis in_dis in_dis in_dis in_dis in_dis
+ z1_dis_p z1_dis_n z2_dis_p z2_dis_n 0 0 0 clamp_dis vdd 0 misquad_switches
.ic v(z1_dis_p)={ztest} v(z1_dis_n)={ztest} v(z2_dis_p)={ztest} v(z2_dis_n)={ztest}

.control
set num_threads=1

* leakage
op
let leak_tap_pd_na = 1e9 * abs(i(vpd_t2p))
let total_tap_pd_na = 1e9 * (abs(i(vpd_t2p)) + abs(i(vpd_t5p)) + abs(i(vpd_t10p)) + abs(i(vpd_t2n)) + abs(i(vpd_t5n)) + abs(i(vpd_t10n)))
let leak_tap_active_na = 1e9 * abs(i(vact_tap)) / 6
let leak_clamp_na = 1e9 * abs(i(vact_z1p))
echo "leak_tap_pd_na = $&leak_tap_pd_na"
echo "leak_tap_pd_total_na = $&total_tap_pd_na"
echo "leak_tap_active_na = $&leak_tap_active_na"
echo "leak_clamp_na = $&leak_clamp_na"

* Ron against input voltage
let vdd_now = v(vdd)
set vdd_value = $&vdd_now
foreach vin 0.3 0.5 0.75 1.0
  alter vron_inp dc = $vin
  alter vron_inn dc = $vin
  set ron_max = 0
  foreach tap 2 5 10
    alter vron_q2 dc = 0
    alter vron_q5 dc = 0
    alter vron_q10 dc = 0
    alter iron_t2p dc = 0
    alter iron_t5p dc = 0
    alter iron_t10p dc = 0
    alter iron_t2n dc = 0
    alter iron_t5n dc = 0
    alter iron_t10n dc = 0
    alter vron_q$tap dc = $vdd_value
    alter iron_t{$tap}p dc = 25u
    alter iron_t{$tap}n dc = 25u
    op
    let ron_p = (v(t{$tap}_on_p) - v(in_on_p)) / 25u
    let ron_n = (v(t{$tap}_on_n) - v(in_on_n)) / 25u
    echo "  switch t$tap at $vin V: $&ron_p Ohm (p), $&ron_n Ohm (n)"
    if ron_p > $ron_max
      set ron_max = $&ron_p
    end
    if ron_n > $ron_max
      set ron_max = $&ron_n
    end
  end
  let millivolts = $vin * 1000
  set mv = $&millivolts
  echo "ron_ohm_{$mv}mv = $ron_max"
end

* clamp discharge
tran 0.1n 600n
let vhalf = $vdd_value / 2
meas tran t_edge when v(clamp_dis)=$&vhalf rise=1
meas tran t_10mv when v(z1_dis_p)=0.01 fall=1
meas tran t_2mv when v(z1_dis_p)=0.002 fall=1
meas tran z1p_end find v(z1_dis_p) at=590n
meas tran z2n_hold find v(z2_dis_n) at=590n
let clamp_10mv_ns = 1e9 * (t_10mv - t_edge)
let clamp_2mv_ns = 1e9 * (t_2mv - t_edge)
let clamp_end_mv = 1e3 * z1p_end
let clamp_hold_mv = 1e3 * z2n_hold
echo "clamp_10mv_ns = $&clamp_10mv_ns"
echo "clamp_2mv_ns = $&clamp_2mv_ns"
echo "clamp_end_mv = $&clamp_end_mv"
echo "clamp_hold_mv = $&clamp_hold_mv"
.endc
