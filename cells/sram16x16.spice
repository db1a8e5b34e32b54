* ----------------------------------------------------------------------------
* sram16x16.spice    64 x 4 bit 8T SRAM macro
* ----------------------------------------------------------------------------

* The level-search controller sits outside this netlist, because it runs
* under d_cosim. CODE, FLIP, the replica controls, the access hold and the
* power-on reset are its pins here.
.subckt sram16x16 CLK WE TM TPW A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 FLIP RR_EN RR_WRITE DET_CLR POR_N TM_HOLD RR_RESET VDD VSS

* power-on reset
XPOR POR_N VDD VSS por

* control
XCTL CLK WE TM A0 A1 A2 A3 A4 A5 D0 D1 D2 D3
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 RR_EN RR_WRITE DET_CLR TM_HOLD
+ A2L A2B A3L A3B A4L A4B A5L A5B WPH RPH PCH_N QEN
+ WSEL0 WSEL1 WSEL2 WSEL3 RSEL0 RSEL1 RSEL2 RSEL3 DL0 DL1 DL2 DL3
+ LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6
+ RWWL_EN RLEG0 RLEG1 RLEG2 RLEG3 RLEG4 RLEG5 RLEG6 DCLR TPW TPWL TRIP VDD VSS control

* row decoder
XDEC A2L A2B A3L A3B A4L A4B A5L A5B WPH RPH
+ WEN0 WEN1 WEN2 WEN3 WEN4 WEN5 WEN6 WEN7 WEN8 WEN9 WEN10 WEN11 WEN12 WEN13 WEN14 WEN15
+ REN0 REN1 REN2 REN3 REN4 REN5 REN6 REN7 REN8 REN9 REN10 REN11 REN12 REN13 REN14 REN15 VDD VSS row_decoder

* core
XARR WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN0 WEN1 WEN2 WEN3 WEN4 WEN5 WEN6 WEN7 WEN8 WEN9 WEN10 WEN11 WEN12 WEN13 WEN14 WEN15
+ REN0 REN1 REN2 REN3 REN4 REN5 REN6 REN7 REN8 REN9 REN10 REN11 REN12 REN13 REN14 REN15
+ LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 VDD VSS array

* replica row and detector
XREP WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RWWL_EN RLEG0 RLEG1 RLEG2 RLEG3 RLEG4 RLEG5 RLEG6 RWWL RR_RESET
+ RQ0 RQ1 RQ2 RQ3 RQ4 RQ5 RQ6 RQ7 RQ8 RQ9 RQ10 RQ11 RQ12 RQ13 RQ14 RQ15
+ RQB0 RQB1 RQB2 RQB3 RQB4 RQB5 RQB6 RQB7 RQB8 RQB9 RQB10 RQB11 RQB12 RQB13 RQB14 RQB15 VDD VSS replica_row
XDET RQ0 RQ1 RQ2 RQ3 RQ4 RQ5 RQ6 RQ7 RQ8 RQ9 RQ10 RQ11 RQ12 RQ13 RQ14 RQ15 DCLR FLIP VDD VSS flip_detector

* two-phase write timing
XTPW WPH TPWL LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 PCH_N TWWLA TWWLB TLINEA TLINEB TRIP VDD VSS tpw_column

* column I/O, bit b on columns 4b to 4b+3
XIO0 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 RBL0 RBL1 RBL2 RBL3
+ WSEL0 WSEL1 WSEL2 WSEL3 RSEL0 RSEL1 RSEL2 RSEL3 DL0 PCH_N QEN Q0 VDD VSS column_io
XIO1 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 RBL4 RBL5 RBL6 RBL7
+ WSEL0 WSEL1 WSEL2 WSEL3 RSEL0 RSEL1 RSEL2 RSEL3 DL1 PCH_N QEN Q1 VDD VSS column_io
XIO2 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 RBL8 RBL9 RBL10 RBL11
+ WSEL0 WSEL1 WSEL2 WSEL3 RSEL0 RSEL1 RSEL2 RSEL3 DL2 PCH_N QEN Q2 VDD VSS column_io
XIO3 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15 RBL12 RBL13 RBL14 RBL15
+ WSEL0 WSEL1 WSEL2 WSEL3 RSEL0 RSEL1 RSEL2 RSEL3 DL3 PCH_N QEN Q3 VDD VSS column_io

* periphery wires
CPCH PCH_N VSS 25f
CQEN QEN   VSS 10f
CWS0 WSEL0 VSS 12f
CRS0 RSEL0 VSS 12f
CWS1 WSEL1 VSS 12f
CRS1 RSEL1 VSS 12f
CWS2 WSEL2 VSS 12f
CRS2 RSEL2 VSS 12f
CWS3 WSEL3 VSS 12f
CRS3 RSEL3 VSS 12f
CLG0 LEGON0 VSS 15f
CLG1 LEGON1 VSS 15f
CLG2 LEGON2 VSS 15f
CLG3 LEGON3 VSS 15f
CLG4 LEGON4 VSS 15f
CLG5 LEGON5 VSS 15f
CLG6 LEGON6 VSS 15f
CRWW RWWL VSS 14f
CRRS RR_RESET VSS 14f  $ 14f: runs the replica row's length to 16 reset gates, as RWWL
CPOR POR_N VSS 5f
CTMH TM_HOLD VSS 5f

* A timing wordline is a drawn row's WWL, and a timing line 16 rows of a
* drawn WBL at 1.88 fF a row.
CTWA TWWLA  VSS 21.3f
CTWB TWWLB  VSS 21.3f
CTLA TLINEA VSS 30.1f
CTLB TLINEB VSS 30.1f
CTRP TRIP   VSS 5f

.ends sram16x16
