* ----------------------------------------------------------------------------
* replica_cell.spice   Replica write port with wider pass gates
* ----------------------------------------------------------------------------

* The replica has no read port. Its pass gates are wider than the core cell's
* so that it loses its half-select margin first.
.subckt replica_cell WBL WBLB WWL Q QB VDD VSS

* storage latch
XPU0  Q   QB  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.42/0.15: as the core cell
XPU1  QB  Q   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.42/0.15: as the core cell
XPD0  Q   QB  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.30 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ 1.26/0.15: as the core cell
XPD1  QB  Q   VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ 1.26/0.15: as the core cell

* write port
XPG0  WBL  WWL Q  VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ 1.05/0.15: 25 % over the core, fails first
XPG1  WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ 1.05/0.15: as XPG0

.ends replica_cell
