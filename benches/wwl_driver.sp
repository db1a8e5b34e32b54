wwl_driver level ladder, every code
* ----------------------------------------------------------------------------
* wwl_driver.sp   WWL level at each code, step ratio
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Row load
* ----------------------------------------------------------------------------

* 16 cells, two pass gates each, with source and drain near VDD, plus wire
.subckt wwl_row_load WWL VDD VSS
XG0  VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG1  VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG2  VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG3  VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG4  VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG5  VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG6  VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG7  VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG8  VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG9  VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG10 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG11 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG12 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG13 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG14 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG15 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG16 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG17 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG18 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG19 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG20 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG21 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG22 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG23 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG24 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG25 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG26 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG27 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG28 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG29 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG30 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG31 VDD WWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW   WWL VSS 20f
.ends wwl_row_load

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

VDD  vdd 0 {vdd}
VSS  vss 0 0

* EN rises through a kit inverter at about 1.1 ns
VENB en_b 0 pulse({vdd} 0 1n 100p 100p 100n 200n)

* ----------------------------------------------------------------------------
* One driver per code
* ----------------------------------------------------------------------------

* CODE bit i is high for i < k. Kit inverters turn CODE into LEGON, as the control block does.
.subckt code_driver EN_B C0 C1 C2 C3 C4 C5 C6 WWL VDD VSS
XE   EN_B VSS VSS VDD VDD EN sky130_fd_sc_hd__inv_1
XN0  C0 VSS VSS VDD VDD L0 sky130_fd_sc_hd__inv_1
XN1  C1 VSS VSS VDD VDD L1 sky130_fd_sc_hd__inv_1
XN2  C2 VSS VSS VDD VDD L2 sky130_fd_sc_hd__inv_1
XN3  C3 VSS VSS VDD VDD L3 sky130_fd_sc_hd__inv_1
XN4  C4 VSS VSS VDD VDD L4 sky130_fd_sc_hd__inv_1
XN5  C5 VSS VSS VDD VDD L5 sky130_fd_sc_hd__inv_1
XN6  C6 VSS VSS VDD VDD L6 sky130_fd_sc_hd__inv_1
XDRV EN   L0 L1 L2 L3 L4 L5 L6 WWL VDD VSS wwl_driver
XLD  WWL VDD VSS wwl_row_load
.ends code_driver

*     EN_B  C0  C1  C2  C3  C4  C5  C6  WWL   VDD VSS
XC0   en_b  vss vss vss vss vss vss vss wwl0  vdd vss code_driver
XC1   en_b  vdd vss vss vss vss vss vss wwl1  vdd vss code_driver
XC2   en_b  vdd vdd vss vss vss vss vss wwl2  vdd vss code_driver
XC3   en_b  vdd vdd vdd vss vss vss vss wwl3  vdd vss code_driver
XC4   en_b  vdd vdd vdd vdd vss vss vss wwl4  vdd vss code_driver
XC5   en_b  vdd vdd vdd vdd vdd vss vss wwl5  vdd vss code_driver
XC6   en_b  vdd vdd vdd vdd vdd vdd vss wwl6  vdd vss code_driver
XC7   en_b  vdd vdd vdd vdd vdd vdd vdd wwl7  vdd vss code_driver

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------

.tran 50p 10n
.save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(vdd)

* Measures stay in .control, where their results can be combined; the slowest level (ss, code 0) settles by 8 ns.
.control
run
meas tran level_code0_v avg v(wwl0) from=9n to=10n
meas tran level_code1_v avg v(wwl1) from=9n to=10n
meas tran level_code2_v avg v(wwl2) from=9n to=10n
meas tran level_code3_v avg v(wwl3) from=9n to=10n
meas tran level_code4_v avg v(wwl4) from=9n to=10n
meas tran level_code5_v avg v(wwl5) from=9n to=10n
meas tran level_code6_v avg v(wwl6) from=9n to=10n
meas tran level_code7_v avg v(wwl7) from=9n to=10n
meas tran supply_v avg v(vdd) from=9n to=10n

let step1 = level_code1_v - level_code0_v
let step2 = level_code2_v - level_code1_v
let step3 = level_code3_v - level_code2_v
let step4 = level_code4_v - level_code3_v
let step5 = level_code5_v - level_code4_v
let step6 = level_code6_v - level_code5_v
let step7 = level_code7_v - level_code6_v
compose steps values $&step1 $&step2 $&step3 $&step4 $&step5 $&step6 $&step7
let step_ratio = vecmax(steps) / ((level_code7_v - level_code0_v) / 7)
let code7_drop_mv = 1000 * (supply_v - level_code7_v)
let monotonic = vecmin(steps) gt 0
print step_ratio code7_drop_mv monotonic
.endc

.end
