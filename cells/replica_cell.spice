* ----------------------------------------------------------------------------
* replica_cell.spice   Skewed replica cell for the disturb test
* ----------------------------------------------------------------------------

* The replica has no read port. It is skewed so that the 0 it is written to
* is the weak state: a wide pass gate and a weak pull-down on Q, the core
* cell's sizes on QB.
.subckt replica_cell WBL WBLB WWL Q QB VDD VSS

* storage latch
XPU0  Q   QB  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.42/0.15: as the core cell
XPU1  QB  Q   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.42/0.15: as the core cell
XPD0  Q   QB  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.42/0.30: weak hold of the 0 that is disturbed
XPD1  QB  Q   VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ 1.26/0.15: as the core cell, low trip for QB

* write port
XPG0  WBL  WWL Q  VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ 2.52/0.15: three times the core, lifts Q over the trip
XPG1  WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/0.15: as the core cell

.ends replica_cell
