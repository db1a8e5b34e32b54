* ----------------------------------------------------------------------------
* bitcell8t.spice   8T SRAM cell, decoupled read port
* ----------------------------------------------------------------------------

.subckt bitcell8t WBL WBLB RBL WWL RWL Q QB VDD VSS

* storage latch
XPU0  Q   QB  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.42/0.15: weak load for write, 23 mV sigma
XPU1  QB  Q   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.42/0.15: as XPU0
XPD0  Q   QB  VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.80 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/0.80: aged code 7 misses at sf 1.4 V 85 C, 8 mV sigma
XPD1  QB  Q   VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.80 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/0.80: as XPD0

* write port
XPG0  WBL  WWL Q  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/0.15: 25 mV sigma, writes at 0.75 VDD
XPG1  WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/0.15: as XPG0

* read port
XRA   RBL RWL RS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/0.15: RBL swing in 1 ns at ss
XRD   RS  QB  VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/0.15: matches XRA, stack of two

.ends bitcell8t
