Power-on reset: fast and slow ramps, brown-out
* ----------------------------------------------------------------------------
* por.sp   Power-on reset threshold, delay and re-arm
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Supply and load
* ----------------------------------------------------------------------------

* Rise in tr, hold, then a fall to vlo at tdip in tfall, 10 us at the bottom
* and a 1 us rise. The clock is stopped: the reset runs alone.
.param tr=1u vlo={vdd} tdip=30u tfall=1u
VDD  vdd 0 PWL(0 0 {tr} {vdd} {tdip} {vdd} {tdip+tfall} {vlo} {tdip+tfall+10u} {vlo} {tdip+tfall+11u} {vdd})

XDUT por_n vdd 0 por

* POR_N into 10 fF and a kit inverter. The inverter has a supply of its own
* with the same wave, so that i(VDD) is the reset's current alone.
VLD  vld 0 PWL(0 0 {tr} {vdd} {tdip} {vdd} {tdip+tfall} {vlo} {tdip+tfall+10u} {vlo} {tdip+tfall+11u} {vdd})
CL   por_n 0 10f
XL   por_n 0 0 vld vld por_load sky130_fd_sc_hd__inv_1

* Gear, and no operating point: the supply starts at 0 V, where the slow
* corner has no conductance to solve for.
.option method=gear

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* The delay starts when the supply-low flag falls for the last time and ends
* when POR_N crosses half the supply. Each run stashes its figures, because a
* later run replaces the plot that holds them.
.control

* 1 us ramp
save v(vdd) v(por_n) v(xdut.low) i(VDD)
tran 5n 60u 0 5n uic
let low_mid = v(xdut.low) - 0.5*v(vdd)
let por_mid = v(por_n) - 0.5*v(vdd)
let por_frac = v(por_n)/(v(vdd) + 1e-6)
meas tran t_start when low_mid=0 fall=last
meas tran v_start find v(vdd) when low_mid=0 fall=last
meas tran t_rel when por_mid=0 rise=last
meas tran t_06 when v(vdd)=0.6 rise=1
let t_end = t_rel - 50n
meas tran pre_max max por_frac from=$&t_06 to=$&t_end
meas tran high_min min por_frac from=50u to=60u
meas tran i_avg avg i(VDD) from=50u to=60u
set vth_fast = "$&v_start"
let d = t_rel - t_start
set dly_fast = "$&d"
set pre_fast = "$&pre_max"
set high_fast = "$&high_min"
set iq = "$&i_avg"

* 10 ms ramp
alterparam tr=10m
alterparam tdip=20m
reset
save v(vdd) v(por_n) v(xdut.low) i(VDD)
tran 200n 10.02m 0 200n uic
let low_mid = v(xdut.low) - 0.5*v(vdd)
let por_mid = v(por_n) - 0.5*v(vdd)
let por_frac = v(por_n)/(v(vdd) + 1e-6)
meas tran t_start when low_mid=0 fall=last
meas tran v_start find v(vdd) when low_mid=0 fall=last
meas tran t_rel when por_mid=0 rise=last
meas tran t_06 when v(vdd)=0.6 rise=1
let t_end = t_rel - 50n
meas tran pre_max max por_frac from=$&t_06 to=$&t_end
set vth_slow = "$&v_start"
let d = t_rel - t_start
set dly_slow = "$&d"
set pre_slow = "$&pre_max"

* dip to 0.5 V after a 1 us ramp
alterparam tr=1u
alterparam tdip=30u
alterparam vlo=0.5
reset
save v(vdd) v(por_n) v(xdut.low) i(VDD)
tran 5n 72u 0 5n uic
let low_mid = v(xdut.low) - 0.5*v(vdd)
let por_mid = v(por_n) - 0.5*v(vdd)
let por_frac = v(por_n)/(v(vdd) + 1e-6)
meas tran dip_max max v(por_n) from=36u to=41u
meas tran t_start when low_mid=0 fall=last
meas tran v_start find v(vdd) when low_mid=0 fall=last
meas tran t_rel when por_mid=0 rise=last
meas tran t_06 when v(vdd)=0.6 rise=last
let t_end = t_rel - 50n
meas tran pre_max max por_frac from=$&t_06 to=$&t_end
set vth_dip = "$&v_start"
let d = t_rel - t_start
set dly_dip = "$&d"
set pre_dip = "$&pre_max"
set dip_top = "$&dip_max"

* slow fall from full supply to 0.3 V in 300 us after release: the re-arm level
alterparam vlo=0.3
alterparam tfall=300u
reset
save v(vdd) v(por_n)
tran 20n 340u 0 20n uic
let por_mid = v(por_n) - 0.5*v(vdd)
meas tran v_rearm find v(vdd) when por_mid=0 fall=1 td=30u
set rearm = "$&v_rearm"

* Figures
let vth_fast_v = $vth_fast
let vth_slow_v = $vth_slow
let vth_dip_v = $vth_dip
compose vths values $vth_fast $vth_slow $vth_dip
let vth_min_v = vecmin(vths)
let vth_max_v = vecmax(vths)
let delay_fast_us = 1e6 * $dly_fast
let delay_slow_us = 1e6 * $dly_slow
let delay_dip_us = 1e6 * $dly_dip
compose delays values $dly_fast $dly_slow $dly_dip
let delay_min_us = 1e6 * vecmin(delays)
let delay_max_us = 1e6 * vecmax(delays)
let dip_por_n_low = $dip_top lt 0.05
compose pres values $pre_fast $pre_slow $pre_dip
let pre_release_max_frac = vecmax(pres)
let released_min_frac = $high_fast
let iq_ua = -1e6 * $iq
let rearm_level_v = $rearm
print vth_fast_v vth_slow_v vth_dip_v vth_min_v vth_max_v
print delay_fast_us delay_slow_us delay_dip_us delay_min_us delay_max_us
print dip_por_n_low rearm_level_v pre_release_max_frac released_min_frac iq_ua
.endc

.end
