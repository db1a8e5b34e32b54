* ----------------------------------------------------------------------------
* flip_detector.spice   Replica flip sense and set/clear latch
* ----------------------------------------------------------------------------

* Each replica is rewritten to Q = 0 before a disturb, so a flip is Q rising.
* The sense inverters trip above the bump that the held bitlines put on Q,
* and any one of them sets FLIP until CLR.
.subckt flip_detector Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ CLR FLIP VDD VSS

* sense inverters
XP0  S0  Q0  VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ 1.26/0.15: strong pull-up puts the trip near 0.55 VDD
XN0  S0  Q0  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.42/0.15: weak, small load on the replica node
XP1  S1  Q1  VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XP0
XN1  S1  Q1  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XN0
XP2  S2  Q2  VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XP0
XN2  S2  Q2  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XN0
XP3  S3  Q3  VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XP0
XN3  S3  Q3  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XN0
XP4  S4  Q4  VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XP0
XN4  S4  Q4  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XN0
XP5  S5  Q5  VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XP0
XN5  S5  Q5  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XN0
XP6  S6  Q6  VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XP0
XN6  S6  Q6  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XN0
XP7  S7  Q7  VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XP0
XN7  S7  Q7  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XN0
XP8  S8  Q8  VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XP0
XN8  S8  Q8  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XN0
XP9  S9  Q9  VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XP0
XN9  S9  Q9  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XN0
XP10 S10 Q10 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XP0
XN10 S10 Q10 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XN0
XP11 S11 Q11 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XP0
XN11 S11 Q11 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XN0
XP12 S12 Q12 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XP0
XN12 S12 Q12 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XN0
XP13 S13 Q13 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XP0
XN13 S13 Q13 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XN0
XP14 S14 Q14 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XP0
XN14 S14 Q14 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XN0
XP15 S15 Q15 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XP0
XN15 S15 Q15 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XN0

* any flip
XA0  S0  S1  S2  S3  VSS VSS VDD VDD G0 sky130_fd_sc_hd__nand4_1
XA1  S4  S5  S6  S7  VSS VSS VDD VDD G1 sky130_fd_sc_hd__nand4_1
XA2  S8  S9  S10 S11 VSS VSS VDD VDD G2 sky130_fd_sc_hd__nand4_1
XA3  S12 S13 S14 S15 VSS VSS VDD VDD G3 sky130_fd_sc_hd__nand4_1
XA4  G0  G1  G2  G3  VSS VSS VDD VDD SET_N sky130_fd_sc_hd__nor4_1

* set/clear latch
* Set wins over clear, so a flip during a clear still reads as a flip.
XCI  CLR VSS VSS VDD VDD CLR_N sky130_fd_sc_hd__inv_1
XL0  SET_N FLIP_N VSS VSS VDD VDD FLIP_I sky130_fd_sc_hd__nand2_1
XL1  FLIP_I CLR_N VSS VSS VDD VDD FLIP_N sky130_fd_sc_hd__nand2_1
XO   FLIP_I VSS VSS VDD VDD FLIP sky130_fd_sc_hd__buf_2

.ends flip_detector
