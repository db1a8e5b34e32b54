* ----------------------------------------------------------------------------
* replica_cell.spice   Core cell with wide pass gates, for the disturb test
* ----------------------------------------------------------------------------

* The latch is the core cell's, so the replica follows it in process, supply,
* temperature and aging. Only the pass gates are wider, by a ratio of 5, and
* there is no read port. RST holds Q at 0 whenever no search runs, so the
* latch ages holding the value that a search disturbs.
.subckt replica_cell WBL WBLB WWL RST Q QB VDD VSS

* storage latch
XPU0  Q   QB  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.42/0.15: as the core cell
XPU1  QB  Q   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.42/0.15: as the core cell
XPD0  Q   QB  VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.80 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/0.80: as the core cell
XPD1  QB  Q   VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.80 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.84/0.80: as the core cell

* write port
XPG0  WBL  WWL Q  VSS sky130_fd_pr__nfet_01v8 W=4.20 L=0.15 ad=1.2180 as=1.2180 pd=8.98 ps=8.98  $ 4.20/0.15: five times the core, flips at sf 50 mV where the core keeps 85 mV of mean - 4 sigma
XPG1  WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 W=4.20 L=0.15 ad=1.2180 as=1.2180 pd=8.98 ps=8.98  $ 4.20/0.15: as XPG0

* reset
XRS   Q    RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.42/0.15: pulls a flipped Q to 0 against XPU0 at every corner, off through a search

.ends replica_cell
