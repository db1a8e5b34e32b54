* ----------------------------------------------------------------------------
* level_ctrl_cosim.spice   Level-search controller under d_cosim
* ----------------------------------------------------------------------------

* The library is opened relative to the folder that ngspice runs in, so each
* run folder needs a link to build/cosim/level_ctrl.so. ngspice lowers the
* case of a library path given on the instance line. The seed plusarg picks
* the random flop states at power-up, and supply sets the output high level.
* The bridges refer to ground, so VSS must be node 0.
.subckt level_ctrl_cosim CLK TM FLIP POR_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ CODE6 RR_EN RR_WRITE DET_CLR TM_HOLD RR_RESET VDD VSS
+ library="./level_ctrl.so" seed="+verilator+seed+1" supply={vdd}

* input bridges
Ain [CLK TM FLIP POR_N] [clk_d tm_d flip_d por_n_d] level_ctrl_in

* controller, vectors from the top bit down
Actrl [clk_d tm_d flip_d por_n_d]
+ [code6_d code5_d code4_d code3_d code2_d code1_d code0_d rr_en_d rr_write_d det_clr_d tm_hold_d
+  rr_reset_d]
+ level_ctrl_sim

* output bridges
Aout [code0_d code1_d code2_d code3_d code4_d code5_d code6_d rr_en_d rr_write_d det_clr_d tm_hold_d
+      rr_reset_d]
+ [code0_a code1_a code2_a code3_a code4_a code5_a code6_a rr_en_a rr_write_a det_clr_a tm_hold_a
+  rr_reset_a]
+ level_ctrl_out

* output buffers
Xcode0    code0_a    VSS VSS VDD VDD CODE0    sky130_fd_sc_hd__buf_2  $ buf_2: restores kit edges and drive
Xcode1    code1_a    VSS VSS VDD VDD CODE1    sky130_fd_sc_hd__buf_2  $ buf_2: as Xcode0
Xcode2    code2_a    VSS VSS VDD VDD CODE2    sky130_fd_sc_hd__buf_2  $ buf_2: as Xcode0
Xcode3    code3_a    VSS VSS VDD VDD CODE3    sky130_fd_sc_hd__buf_2  $ buf_2: as Xcode0
Xcode4    code4_a    VSS VSS VDD VDD CODE4    sky130_fd_sc_hd__buf_2  $ buf_2: as Xcode0
Xcode5    code5_a    VSS VSS VDD VDD CODE5    sky130_fd_sc_hd__buf_2  $ buf_2: as Xcode0
Xcode6    code6_a    VSS VSS VDD VDD CODE6    sky130_fd_sc_hd__buf_2  $ buf_2: as Xcode0
Xrr_en    rr_en_a    VSS VSS VDD VDD RR_EN    sky130_fd_sc_hd__buf_2  $ buf_2: as Xcode0
Xrr_write rr_write_a VSS VSS VDD VDD RR_WRITE sky130_fd_sc_hd__buf_2  $ buf_2: as Xcode0
Xdet_clr  det_clr_a  VSS VSS VDD VDD DET_CLR  sky130_fd_sc_hd__buf_2  $ buf_2: as Xcode0
Xtm_hold  tm_hold_a  VSS VSS VDD VDD TM_HOLD  sky130_fd_sc_hd__buf_2  $ buf_2: as Xcode0
Xrr_reset rr_reset_a VSS VSS VDD VDD RR_RESET sky130_fd_sc_hd__buf_2  $ buf_2: as Xcode0

* bridge models
* Inputs between the two thresholds read as unknown, which the controller
* ignores, so each input keeps its last level through a slow edge. Every delay
* is set because XSPICE defaults to 1 ns.
.model level_ctrl_in  adc_bridge in_low={0.4*supply} in_high={0.6*supply}
+                     rise_delay=10p fall_delay=10p
.model level_ctrl_sim d_cosim    simulation={library} delay=100p
+                     sim_args=["+verilator+rand+reset+2" {seed}]
.model level_ctrl_out dac_bridge out_low=0 out_high={supply} out_undef={0.5*supply}
+                     t_rise=100p t_fall=100p

.ends level_ctrl_cosim
