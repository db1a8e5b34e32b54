* ----------------------------------------------------------------------------
* control.spice   Input latches, clock phases and replica forcing
* ----------------------------------------------------------------------------

.subckt control CLK WE TM A0 A1 A2 A3 A4 A5 D0 D1 D2 D3
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 RR_EN RR_WRITE DET_CLR TM_HOLD
+ A2L A2B A3L A3B A4L A4B A5L A5B WPH RPH PCH_N QEN
+ WSEL0 WSEL1 WSEL2 WSEL3 RSEL0 RSEL1 RSEL2 RSEL3 DL0 DL1 DL2 DL3
+ LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6
+ RWWL_EN RLEG0 RLEG1 RLEG2 RLEG3 RLEG4 RLEG5 RLEG6 DCLR TPW TPWL TRIP VDD VSS

* ============================================================================
* Input latches
* ============================================================================
* Transparent while CLK is low, so every input is held through the high phase.
XLWE WE  CLK VSS VSS VDD VDD WEL sky130_fd_sc_hd__dlxtn_1
XLTM TM  CLK VSS VSS VDD VDD TML sky130_fd_sc_hd__dlxtn_1
XLA0 A0  CLK VSS VSS VDD VDD A0L sky130_fd_sc_hd__dlxtn_1
XLA1 A1  CLK VSS VSS VDD VDD A1L sky130_fd_sc_hd__dlxtn_1
XLA2 A2  CLK VSS VSS VDD VDD A2L sky130_fd_sc_hd__dlxtn_1
XLA3 A3  CLK VSS VSS VDD VDD A3L sky130_fd_sc_hd__dlxtn_1
XLA4 A4  CLK VSS VSS VDD VDD A4L sky130_fd_sc_hd__dlxtn_1
XLA5 A5  CLK VSS VSS VDD VDD A5L sky130_fd_sc_hd__dlxtn_1
XLD0 D0  CLK VSS VSS VDD VDD D0L sky130_fd_sc_hd__dlxtn_1
XLD1 D1  CLK VSS VSS VDD VDD D1L sky130_fd_sc_hd__dlxtn_1
XLD2 D2  CLK VSS VSS VDD VDD D2L sky130_fd_sc_hd__dlxtn_1
XLD3 D3  CLK VSS VSS VDD VDD D3L sky130_fd_sc_hd__dlxtn_1
XLTP TPW CLK VSS VSS VDD VDD TPWL sky130_fd_sc_hd__dlxtn_1

* row address complements
XIA2 A2L VSS VSS VDD VDD A2B sky130_fd_sc_hd__inv_1
XIA3 A3L VSS VSS VDD VDD A3B sky130_fd_sc_hd__inv_1
XIA4 A4L VSS VSS VDD VDD A4B sky130_fd_sc_hd__inv_1
XIA5 A5L VSS VSS VDD VDD A5B sky130_fd_sc_hd__inv_1

* ============================================================================
* Clock phases
* ============================================================================
* TM blocks both core phases, so the tester's search never touches the core.
* TM_HOLD extends the block over the cycle after TM falls, while the last
* replica disturb may still hold the write-bitline precharge on. It moves only
* at falling edges, so the OR settles long before CLK rises.
XIWE WEL VSS VSS VDD VDD WELB sky130_fd_sc_hd__inv_1
XTMB TML TM_HOLD VSS VSS VDD VDD TMB sky130_fd_sc_hd__or2_1
XWPH TMB CLK WEL  VSS VSS VDD VDD WPH sky130_fd_sc_hd__and3b_2
XRPH TMB CLK WELB VSS VSS VDD VDD RPH sky130_fd_sc_hd__and3b_2
XQEN RPH VSS VSS VDD VDD QEN sky130_fd_sc_hd__buf_2

* precharge off in the high phase, except through a replica disturb
* The precharge turns off with CLK but returns two delay cells after it falls,
* once QEN has closed the Q latch and every write wordline is low. A bitline
* lifted under a wordline still high pulled written replica cells over.
XCD1 CLK   VSS VSS VDD VDD CLKD1 sky130_fd_sc_hd__dlygate4sd3_1
XCD2 CLKD1 VSS VSS VDD VDD CLKD  sky130_fd_sc_hd__dlygate4sd3_1
XCDH CLK CLKD VSS VSS VDD VDD CLKH sky130_fd_sc_hd__or2_1

* In test mode the rewrite phase is stretched by the same two delay cells
* before it may release the precharge. RR_WRITE itself falls through the
* controller's bridge a fraction of a nanosecond after CLK, while the replica
* wordline is still high.
XPD1 RWP   VSS VSS VDD VDD RWPD1 sky130_fd_sc_hd__dlygate4sd3_1
XPD2 RWPD1 VSS VSS VDD VDD RWPD  sky130_fd_sc_hd__dlygate4sd3_1
XPDH RWP RWPD VSS VSS VDD VDD RWPH sky130_fd_sc_hd__or2_1
XPCS RWPH TML VSS VSS VDD VDD PCH_ALLOW sky130_fd_sc_hd__nand2b_1
XPCH CLKH PCH_ALLOW VSS VSS VDD VDD PCH_N sky130_fd_sc_hd__and2_4

* ============================================================================
* Column selects and data
* ============================================================================
XCS0 A1L A0L VSS VSS VDD VDD CS0 sky130_fd_sc_hd__nor2_1
XCS1 A1L A0L VSS VSS VDD VDD CS1 sky130_fd_sc_hd__and2b_1
XCS2 A0L A1L VSS VSS VDD VDD CS2 sky130_fd_sc_hd__and2b_1
XCS3 A1L A0L VSS VSS VDD VDD CS3 sky130_fd_sc_hd__and2_1

* read multiplexer selects
XRS0 CS0 VSS VSS VDD VDD RSEL0 sky130_fd_sc_hd__buf_2
XRS1 CS1 VSS VSS VDD VDD RSEL1 sky130_fd_sc_hd__buf_2
XRS2 CS2 VSS VSS VDD VDD RSEL2 sky130_fd_sc_hd__buf_2
XRS3 CS3 VSS VSS VDD VDD RSEL3 sky130_fd_sc_hd__buf_2

* rewrite phase: all four columns, data 0
XRWP CLK RR_WRITE VSS VSS VDD VDD RWP sky130_fd_sc_hd__and2_1
XWS0 WPH CS0 RWP VSS VSS VDD VDD WSEL0 sky130_fd_sc_hd__a21o_2
XWS1 WPH CS1 RWP VSS VSS VDD VDD WSEL1 sky130_fd_sc_hd__a21o_2
XWS2 WPH CS2 RWP VSS VSS VDD VDD WSEL2 sky130_fd_sc_hd__a21o_2
XWS3 WPH CS3 RWP VSS VSS VDD VDD WSEL3 sky130_fd_sc_hd__a21o_2
XDL0 RR_WRITE D0L VSS VSS VDD VDD DL0 sky130_fd_sc_hd__and2b_1
XDL1 RR_WRITE D1L VSS VSS VDD VDD DL1 sky130_fd_sc_hd__and2b_1
XDL2 RR_WRITE D2L VSS VSS VDD VDD DL2 sky130_fd_sc_hd__and2b_1
XDL3 RR_WRITE D3L VSS VSS VDD VDD DL3 sky130_fd_sc_hd__and2b_1

* ============================================================================
* Level legs
* ============================================================================
* A leg is on where its CODE bit is 0, and every core leg turns off once
* P2 rises, so the selected row's write runs its second phase at full level.
* The replica's legs are all off while it is rewritten, so the rewrite runs
* at full level.
XP2  TRIP VSS VSS VDD VDD P2 sky130_fd_sc_hd__buf_8  $ buf_8: seven nor2_8 inputs, about 0.15 pF, 0.4 ns at ss

* Each LEGON line carries the leg gates of 16 rows and two timing drivers,
* 0.6 to 1.1 pF. From P2 at half supply the heaviest line (leg 0) falls to
* half supply in 0.93 ns and to 10 % in 1.3 ns at ss 1.4 V 0 C with nor2_8
* (leg 6 in 0.67 ns); nor2_4 took 1.6 ns to half supply.
XLG0 CODE0 P2 VSS VSS VDD VDD LEGON0 sky130_fd_sc_hd__nor2_8
XLG1 CODE1 P2 VSS VSS VDD VDD LEGON1 sky130_fd_sc_hd__nor2_8
XLG2 CODE2 P2 VSS VSS VDD VDD LEGON2 sky130_fd_sc_hd__nor2_8
XLG3 CODE3 P2 VSS VSS VDD VDD LEGON3 sky130_fd_sc_hd__nor2_8
XLG4 CODE4 P2 VSS VSS VDD VDD LEGON4 sky130_fd_sc_hd__nor2_8
XLG5 CODE5 P2 VSS VSS VDD VDD LEGON5 sky130_fd_sc_hd__nor2_8
XLG6 CODE6 P2 VSS VSS VDD VDD LEGON6 sky130_fd_sc_hd__nor2_8
XRL0 CODE0 RWP VSS VSS VDD VDD RLEG0 sky130_fd_sc_hd__nor2_1
XRL1 CODE1 RWP VSS VSS VDD VDD RLEG1 sky130_fd_sc_hd__nor2_1
XRL2 CODE2 RWP VSS VSS VDD VDD RLEG2 sky130_fd_sc_hd__nor2_1
XRL3 CODE3 RWP VSS VSS VDD VDD RLEG3 sky130_fd_sc_hd__nor2_1
XRL4 CODE4 RWP VSS VSS VDD VDD RLEG4 sky130_fd_sc_hd__nor2_1
XRL5 CODE5 RWP VSS VSS VDD VDD RLEG5 sky130_fd_sc_hd__nor2_1
XRL6 CODE6 RWP VSS VSS VDD VDD RLEG6 sky130_fd_sc_hd__nor2_1

* ============================================================================
* Replica wordline and detector clear
* ============================================================================
* The disturb starts two delay cells after the rewrite phase ends, so the
* replica wordline drops while the precharge lifts the bitlines from the
* rewrite. Held high across that edge, it let the rising bitline pull a
* written 0 over the trip.
XRD1 RR_EN    VSS VSS VDD VDD RR_EN_D1 sky130_fd_sc_hd__dlygate4sd3_1
XRD2 RR_EN_D1 VSS VSS VDD VDD RR_EN_D2 sky130_fd_sc_hd__dlygate4sd3_1
XRDA RR_EN RR_EN_D2 VSS VSS VDD VDD RR_EN_LATE sky130_fd_sc_hd__and2_1
XRWE RR_EN_LATE RWP VSS VSS VDD VDD RWWL_EN sky130_fd_sc_hd__or2_1
XDCL CLK DET_CLR VSS VSS VDD VDD DCLR sky130_fd_sc_hd__and2_1

.ends control
