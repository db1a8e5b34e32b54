* ----------------------------------------------------------------------------
* rwl_driver.spice   Read-wordline buffer, two stages
* ----------------------------------------------------------------------------

.subckt rwl_driver EN RWL VDD VSS

* first stage
XAN   EN_B EN   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.42/0.15: fanout 2.3 into the output stage
XAP   EN_B EN   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/0.15: twice XAN for the pfet mobility

* output stage
XBN   RWL  EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/0.15: RWL falls in 0.27 ns at ss, before the precharge
XBP   RWL  EN_B VDD VDD sky130_fd_pr__pfet_01v8 W=1.80 L=0.15 ad=0.522  as=0.522  pd=4.18 ps=4.18  $ 1.8/0.15: 0.47 ns rise (10-90) into 16 read ports and 20 fF at ss 1.4 V 0 C

.ends rwl_driver
