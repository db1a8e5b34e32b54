* ----------------------------------------------------------------------------
* tpw_column.spice   Timing columns of the two-phase write
* ----------------------------------------------------------------------------

* children, so that the block stands alone for its own benches
.include bitcell8t.spice
.include wwl_driver.spice
.include row_decoder.spice

* ----------------------------------------------------------------------------
* One timing column
* ----------------------------------------------------------------------------
* A core cell whose QB is tied to VDD, so it always holds 0 on its line side,
* discharges the line in phase I as the 0 side of a half-selected cell does.
* The line carries the core column's devices: 15 idle pass gates, the
* replica's pass gate and the write stack's top device merged into one off
* nfet of their summed width and junctions, the precharge pfet and the
* restoring pair. Its 1-side line carries no signal and sits at VDD.
.subckt tpw_timing EN LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 PCH_N WWL LINE DONE VDD VSS

* driver copy and the row's gate load on its wordline
XWD   EN LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL VDD VSS wwl_driver
XWG   VSS  WWL   VSS VSS sky130_fd_pr__nfet_01v8 W=25.2 L=0.15 ad=7.308  as=7.308  pd=63.0  ps=63.0   $ 25.2/0.15: gates of the row's other 15 cells

* timing cell
XCELL LINE VDD VDD WWL VSS HOLD VDD VDD VSS bitcell8t

* core column load
XLD   LINE VSS   VDD VSS sky130_fd_pr__nfet_01v8 W=18.48 L=0.15 ad=5.3592 as=5.3592 pd=46.82 ps=46.82  $ 18.48/0.15: 15 pass gates, the replica's and a write stack, off
XPC   LINE PCH_N VDD VDD sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ 5.04/0.15: the column's precharge
XRP   LINE VDD   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: restoring pfet, off as its twin line stays high
XRG   VDD  LINE  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: the twin's gate on this line



* trip, skewed low
XTN   DONE LINE  VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: strong, holds DONE low until the line is well down
XTP   DONE LINE  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: weak, trip below half the supply

.ends tpw_timing

* ----------------------------------------------------------------------------
* Two columns and the phase-II signal
* ----------------------------------------------------------------------------
* The enable follows the row decoder's two stages, so the timing wordlines
* rise no sooner than the selected row's. TRIP rises once both lines are
* down and falls with the write phase.
.subckt tpw_column WPH TPW LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 PCH_N
+ WWLA WWLB LINEA LINEB TRIP VDD VSS

* enable
XEN1  WPH TPW VDD EN_N VDD VSS row_decoder_nand3
XEN2  EN_N VSS EN VDD VSS row_decoder_nor2

* columns
XTA   EN LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 PCH_N WWLA LINEA DONEA VDD VSS tpw_timing
XTB   EN LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 PCH_N WWLB LINEB DONEB VDD VSS tpw_timing

* phase II
XAND  DONEA DONEB EN TRIP_N VDD VSS row_decoder_nand3
XON   TRIP  TRIP_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: the P2 buffer in the control block
XOP   TRIP  TRIP_N VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.18 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.18: twice the nfet, long against its standby leakage with VDD across

.ends tpw_column
