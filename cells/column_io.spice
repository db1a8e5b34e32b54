* ----------------------------------------------------------------------------
* column_io.spice   Precharge, write drivers, sense and Q latch
* ----------------------------------------------------------------------------

* The pfets of 0.84 um and wider that are off in standby with VDD across them
* have L = 0.18. At L = 0.15 such a pfet leaks about 45 nA per um at ff 85 C,
* twenty to fifty times as much as at 0.18. The 0.42 um latch pfets leak a
* fifth of that per um and stay at 0.15.
.subckt column_io WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 RBL0 RBL1 RBL2 RBL3
+ WSEL0 WSEL1 WSEL2 WSEL3 RSEL0 RSEL1 RSEL2 RSEL3 D PCH_N QEN Q VDD VSS

* ----------------------------------------------------------------------------
* Data and latch enable
* ----------------------------------------------------------------------------

XDBN    DB     D      VSS    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: four data gates and the next inverter
XDBP    DB     D      VDD    VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62   $ 2.52/0.18: ss drive of 1.68/0.15, since a rewrite moves the data as WSEL rises
XDTN    DT     DB     VSS    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: four data gates
XDTP    DT     DB     VDD    VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62   $ 2.52/0.18: as XDBP
XQBN    QENB   QEN    VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: one transfer gate and one clocked gate
XQBP    QENB   QEN    VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: twice the nfet for even edges

* ----------------------------------------------------------------------------
* Column 0
* ----------------------------------------------------------------------------

* precharge
XPW0    WBL0   PCH_N  VDD    VDD sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ 5.04/0.15: WBL 0.96 VDD under a held replica at sf
XPWB0   WBLB0  PCH_N  VDD    VDD sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ 5.04/0.15: as for WBL
XPR0    RBL0   PCH_N  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: recharges a discharged RBL to 90 % in 1.4 ns at ss

* write stacks and restoring pair
XWS0    WBL0   WSEL0  WN0    VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: pulls 70 fF of WBL to 10 % in about 0.3 ns at ss
XWD0    WN0    DB     VSS    VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: as the select device
XWSB0   WBLB0  WSEL0  WNB0   VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: as for WBL
XWDB0   WNB0   DT     VSS    VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: as the select device
XCP0    WBL0   WBLB0  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: holds the high line against the cell, off until the other falls
XCPB0   WBLB0  WBL0   VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: as its twin

* skewed sense and half keeper
XSP0A   SO0    RBL0   VDD    VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62   $ 2.52/0.18: two wide fingers against the narrow stack, ss drive of 1.68/0.15
XSP0B   SO0    RBL0   VDD    VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62   $ 2.52/0.18: second finger
XSN0A   SO0    RBL0   SA0    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: narrow three-high stack, trip 0.50 to 0.61 VDD
XSN0B   SA0    RBL0   SB0    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: as the top device
XSN0C   SB0    RBL0   VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: as the top device
XK0     RBL0   SO0    VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.00 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/1.00: 5.6 uA at ff against 0.6 nA of port leakage, adds 8 % to the ss sense

* read select
XMP0A   SN0    SO0    VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: rises only in precharge
XMP0B   SN0    RSEL0  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: rises only in precharge
XMN0A   SN0    SO0    MN0    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: timed fall, late input next to the output
XMN0B   MN0    RSEL0  VSS    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: as the top device

* ----------------------------------------------------------------------------
* Column 1
* ----------------------------------------------------------------------------

* precharge
XPW1    WBL1   PCH_N  VDD    VDD sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ 5.04/0.15: WBL 0.96 VDD under a held replica at sf
XPWB1   WBLB1  PCH_N  VDD    VDD sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ 5.04/0.15: as for WBL
XPR1    RBL1   PCH_N  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: recharges a discharged RBL to 90 % in 1.4 ns at ss

* write stacks and restoring pair
XWS1    WBL1   WSEL1  WN1    VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: pulls 70 fF of WBL to 10 % in about 0.3 ns at ss
XWD1    WN1    DB     VSS    VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: as the select device
XWSB1   WBLB1  WSEL1  WNB1   VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: as for WBL
XWDB1   WNB1   DT     VSS    VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: as the select device
XCP1    WBL1   WBLB1  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: holds the high line against the cell, off until the other falls
XCPB1   WBLB1  WBL1   VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: as its twin

* skewed sense and half keeper
XSP1A   SO1    RBL1   VDD    VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62   $ 2.52/0.18: two wide fingers against the narrow stack, ss drive of 1.68/0.15
XSP1B   SO1    RBL1   VDD    VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62   $ 2.52/0.18: second finger
XSN1A   SO1    RBL1   SA1    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: narrow three-high stack, trip 0.50 to 0.61 VDD
XSN1B   SA1    RBL1   SB1    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: as the top device
XSN1C   SB1    RBL1   VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: as the top device
XK1     RBL1   SO1    VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.00 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/1.00: 5.6 uA at ff against 0.6 nA of port leakage, adds 8 % to the ss sense

* read select
XMP1A   SN1    SO1    VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: rises only in precharge
XMP1B   SN1    RSEL1  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: rises only in precharge
XMN1A   SN1    SO1    MN1    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: timed fall, late input next to the output
XMN1B   MN1    RSEL1  VSS    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: as the top device

* ----------------------------------------------------------------------------
* Column 2
* ----------------------------------------------------------------------------

* precharge
XPW2    WBL2   PCH_N  VDD    VDD sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ 5.04/0.15: WBL 0.96 VDD under a held replica at sf
XPWB2   WBLB2  PCH_N  VDD    VDD sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ 5.04/0.15: as for WBL
XPR2    RBL2   PCH_N  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: recharges a discharged RBL to 90 % in 1.4 ns at ss

* write stacks and restoring pair
XWS2    WBL2   WSEL2  WN2    VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: pulls 70 fF of WBL to 10 % in about 0.3 ns at ss
XWD2    WN2    DB     VSS    VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: as the select device
XWSB2   WBLB2  WSEL2  WNB2   VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: as for WBL
XWDB2   WNB2   DT     VSS    VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: as the select device
XCP2    WBL2   WBLB2  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: holds the high line against the cell, off until the other falls
XCPB2   WBLB2  WBL2   VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: as its twin

* skewed sense and half keeper
XSP2A   SO2    RBL2   VDD    VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62   $ 2.52/0.18: two wide fingers against the narrow stack, ss drive of 1.68/0.15
XSP2B   SO2    RBL2   VDD    VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62   $ 2.52/0.18: second finger
XSN2A   SO2    RBL2   SA2    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: narrow three-high stack, trip 0.50 to 0.61 VDD
XSN2B   SA2    RBL2   SB2    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: as the top device
XSN2C   SB2    RBL2   VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: as the top device
XK2     RBL2   SO2    VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.00 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/1.00: 5.6 uA at ff against 0.6 nA of port leakage, adds 8 % to the ss sense

* read select
XMP2A   SN2    SO2    VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: rises only in precharge
XMP2B   SN2    RSEL2  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: rises only in precharge
XMN2A   SN2    SO2    MN2    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: timed fall, late input next to the output
XMN2B   MN2    RSEL2  VSS    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: as the top device

* ----------------------------------------------------------------------------
* Column 3
* ----------------------------------------------------------------------------

* precharge
XPW3    WBL3   PCH_N  VDD    VDD sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ 5.04/0.15: WBL 0.96 VDD under a held replica at sf
XPWB3   WBLB3  PCH_N  VDD    VDD sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ 5.04/0.15: as for WBL
XPR3    RBL3   PCH_N  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: recharges a discharged RBL to 90 % in 1.4 ns at ss

* write stacks and restoring pair
XWS3    WBL3   WSEL3  WN3    VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: pulls 70 fF of WBL to 10 % in about 0.3 ns at ss
XWD3    WN3    DB     VSS    VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: as the select device
XWSB3   WBLB3  WSEL3  WNB3   VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: as for WBL
XWDB3   WNB3   DT     VSS    VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: as the select device
XCP3    WBL3   WBLB3  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: holds the high line against the cell, off until the other falls
XCPB3   WBLB3  WBL3   VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: as its twin

* skewed sense and half keeper
XSP3A   SO3    RBL3   VDD    VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62   $ 2.52/0.18: two wide fingers against the narrow stack, ss drive of 1.68/0.15
XSP3B   SO3    RBL3   VDD    VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62   $ 2.52/0.18: second finger
XSN3A   SO3    RBL3   SA3    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: narrow three-high stack, trip 0.50 to 0.61 VDD
XSN3B   SA3    RBL3   SB3    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: as the top device
XSN3C   SB3    RBL3   VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: as the top device
XK3     RBL3   SO3    VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.00 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/1.00: 5.6 uA at ff against 0.6 nA of port leakage, adds 8 % to the ss sense

* read select
XMP3A   SN3    SO3    VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: rises only in precharge
XMP3B   SN3    RSEL3  VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: rises only in precharge
XMN3A   SN3    SO3    MN3    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: timed fall, late input next to the output
XMN3B   MN3    RSEL3  VSS    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: as the top device

* ----------------------------------------------------------------------------
* Read merge and Q latch
* ----------------------------------------------------------------------------

* RD high when the selected column discharged
XRP0    RD     SN0    VDD    VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.18 ad=0.3654 as=0.3654 pd=3.10  ps=3.10   $ 1.26/0.18: one device drives the timed rise, ss drive of 0.84/0.15
XRP1    RD     SN1    VDD    VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.18 ad=0.3654 as=0.3654 pd=3.10  ps=3.10   $ 1.26/0.18: one device drives the timed rise, ss drive of 0.84/0.15
XRP2    RD     SN2    VDD    VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.18 ad=0.3654 as=0.3654 pd=3.10  ps=3.10   $ 1.26/0.18: one device drives the timed rise, ss drive of 0.84/0.15
XRP3    RD     SN3    VDD    VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.18 ad=0.3654 as=0.3654 pd=3.10  ps=3.10   $ 1.26/0.18: one device drives the timed rise, ss drive of 0.84/0.15
XRN0    RD     SN0    RN0    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: falls only in precharge
XRN1    RN0    SN1    RN1    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: as the top device
XRN2    RN1    SN2    RN2    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: as the top device
XRN3    RN2    SN3    VSS    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: as the top device

* transparent while QEN is high
XTN     RD     QEN    X      VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: overrides the clocked feedback
XTP     RD     QENB   X      VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.18 ad=0.3654 as=0.3654 pd=3.10  ps=3.10   $ 1.26/0.18: passes the high level
XFN     XB     X      VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: loads only the latch node
XFP     XB     X      VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: loads only the latch node
XHP1    HP     QEN    VDD    VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: smallest, off while transparent
XHP2    X      XB     HP     VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: smallest, holds X while QEN is low
XHN2    X      XB     HN     VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: smallest, holds X while QEN is low
XHN1    HN     QENB   VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: smallest, off while transparent

* Q driver
XON     Q      X      VSS    VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: a kit gate and 10 fF of wire in under 0.15 ns at ss
XOP     Q      X      VDD    VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62   $ 2.52/0.18: ss drive of 1.68/0.15

.ends column_io
