level_ctrl_cosim: search with a flip at every code
* ----------------------------------------------------------------------------
* level_ctrl_cosim_flip_high.sp   Controller search ending at code 0
* ----------------------------------------------------------------------------

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/level_ctrl_cosim.spice

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* Each source drives the controller through a kit inverter, so its levels are
* inverted. CLK rises every 50 ns from 50 ns. POR_N rises at 60 ns, so the
* reset is released at the CLK edge at 150 ns and the edge at 200 ns arms the
* search. TM rises at 220 ns, the search starts on the CLK edge at 250 ns, and
* FLIP stays high.
Vclk  clk_n  0 pulse({vdd} 0 50n 100p 100p 24.9n 50n)
Vpor  por_nn 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
Vtm   tm_n   0 pwl(0 {vdd} 220n {vdd} 220.1n 0)
Vflip flip_n 0 0

Xclk  clk_n  0 0 vdd vdd clk   sky130_fd_sc_hd__inv_2
Xpor  por_nn 0 0 vdd vdd por_n sky130_fd_sc_hd__inv_2
Xtm   tm_n   0 0 vdd vdd tm    sky130_fd_sc_hd__inv_2
Xflip flip_n 0 0 vdd vdd flip  sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Controller and loads
* ----------------------------------------------------------------------------

Xdut clk tm flip por_n code0 code1 code2 code3 code4 code5 code6 rr_en rr_write det_clr tm_hold
+ rr_reset vdd 0 level_ctrl_cosim

Xload0 code0    0 0 vdd vdd load0 sky130_fd_sc_hd__inv_1
Xload1 code1    0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
Xload2 code2    0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
Xload3 code3    0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1
Xload4 code4    0 0 vdd vdd load4 sky130_fd_sc_hd__inv_1
Xload5 code5    0 0 vdd vdd load5 sky130_fd_sc_hd__inv_1
Xload6 code6    0 0 vdd vdd load6 sky130_fd_sc_hd__inv_1
Xload7 rr_en    0 0 vdd vdd load7 sky130_fd_sc_hd__inv_1
Xload8 rr_write 0 0 vdd vdd load8 sky130_fd_sc_hd__inv_1
Xload9 det_clr  0 0 vdd vdd load9 sky130_fd_sc_hd__inv_1
Xloada tm_hold  0 0 vdd vdd loada sky130_fd_sc_hd__inv_1
Xloadb rr_reset 0 0 vdd vdd loadb sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Run and measurements
* ----------------------------------------------------------------------------

.option noinit

.control
set num_threads=1

* controller library
* The cell opens ./level_ctrl.so in the folder that ngspice runs in. ROOT is
* the repository, filled in by signoff or taken from the environment.
shell ln -sf $ROOT/build/cosim/level_ctrl.so level_ctrl.so
save clk tm vdd code0 code1 code2 code3 code4 code5 code6 rr_write
tran 1n 1200n

* search start and clock period
let half = v(vdd)[0] / 2
meas tran tm_rise when v(tm)=$&half rise=1
meas tran edge_one when v(clk)=$&half rise=1 from=$&tm_rise
meas tran edge_two when v(clk)=$&half rise=2 from=$&tm_rise
let period = edge_two - edge_one

* code as an integer along the run
let level = (v(code0) gt half) + (v(code1) gt half) + (v(code2) gt half)
+         + (v(code3) gt half) + (v(code4) gt half) + (v(code5) gt half)
+         + (v(code6) gt half)
let points = length(level)
let change = level[1,points-1] ne level[0,points-2]
let last_change = vecmax(change * time[1,points-1])
let searching = time gt edge_one
let write_start = (v(rr_write)[1,points-1] gt half) * (v(rr_write)[0,points-2] le half)

* A library that fails to load leaves every output low, so start_code shows
* that the search ran.
let code = level[points-1]
let start_code = vecmax(searching * level)
let settle_edge = floor((last_change - edge_one) / period) + 1
let rewrites = mean(write_start) * (points - 1)
echo "code = $&code"
echo "start_code = $&start_code"
echo "settle_edge = $&settle_edge"
echo "rewrites = $&rewrites"
.endc

.end
