* ----------------------------------------------------------------------------
* wwl_driver.spice   Write-wordline driver with level legs
* ----------------------------------------------------------------------------

.subckt wwl_driver EN LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL VDD VSS

* enable inverter
XIN   EN_B EN    VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ 0.65/0.15: drives two small gates
XIP   EN_B EN    VDD VDD sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 1.0/0.15: balanced with XIN

* pull-up and pull-down
XPU   WWL  EN_B  VDD VDD sky130_fd_pr__pfet_01v8 W=2.00 L=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ 2.0/0.15: lowest |Vth| of any L, width capped by the tt leg current, legs take 49 % of its Isat at ss 1.4 V (36 % at sf)
XPD   WWL  EN_B  VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/0.15: WWL falls in 0.36 ns at ss

* shunt legs
* Leg 6 turns on first and leg 0 last. The pull-up conductance falls as the level drops, so the later legs are
* longer and weaker to keep the steps even. The taper and the triode margin are set at ss 1.4 V 0 C, where the pfet |Vth| is highest.
XL0   WWL  LEGON0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=8.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/8.3: last on and weakest, 1.6 mV sigma
XL1   WWL  LEGON1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=7.4  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/7.4: taper
XL2   WWL  LEGON2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=6.7  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/6.7: taper
XL3   WWL  LEGON3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=6.1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/6.1: taper
XL4   WWL  LEGON4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=5.6  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/5.6: taper
XL5   WWL  LEGON5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=5.1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/5.1: taper
XL6   WWL  LEGON6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=4.7  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/4.7: first on and strongest, 43 mV step at tt

.ends wwl_driver
