* ----------------------------------------------------------------------------
* row_decoder.spice   Phase-gated NAND-NOR row decoder
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

* In standby every NOR output is low and the addressed row group's NAND2
* output is low, so their pfets hold VDD across them. They have L = 0.18,
* where a pfet leaks a fiftieth of what it does at 0.15 at ff 85 C. The NAND3
* outputs stay high in standby, so their pfets keep L = 0.15.

.subckt row_decoder_nand3 A B C Y VDD VSS
XNA     Y      A      S1     VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10  ps=3.10   $ 1.26/0.15: three-high stack, its fall selects four rows
XNB     S1     B      S2     VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10  ps=3.10   $ 1.26/0.15: as the top device
XNC     S2     C      VSS    VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.10  ps=3.10   $ 1.26/0.15: as the top device
XPA     Y      A      VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: rise only deselects, kept small for input load
XPB     Y      B      VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: as its neighbour
XPC     Y      C      VDD    VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/0.15: as its neighbour
.ends

.subckt row_decoder_nand2 A B Y VDD VSS
XNA     Y      A      S1     VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: two-high stack into eight NOR inputs
XNB     S1     B      VSS    VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: as the top device
XPA     Y      A      VDD    VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.18 ad=0.3654 as=0.3654 pd=3.10  ps=3.10   $ 1.26/0.18: rise only deselects, and the addressed gate holds both off in standby
XPB     Y      B      VDD    VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.18 ad=0.3654 as=0.3654 pd=3.10  ps=3.10   $ 1.26/0.18: as its neighbour
.ends

.subckt row_decoder_nor2 A B Y VDD VSS
XPA     Y      A      S1     VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62   $ 2.52/0.18: series pair lifts a driver input and its wire, ss drive of 1.68/0.15
XPB     S1     B      VDD    VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.7308 as=0.7308 pd=5.62  ps=5.62   $ 2.52/0.18: as the output device
XNA     Y      A      VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: fall only deselects
XNB     Y      B      VSS    VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.15: as its neighbour
.ends

* ----------------------------------------------------------------------------
* Decoder
* ----------------------------------------------------------------------------

.subckt row_decoder A2 A2B A3 A3B A4 A4B A5 A5B WPH RPH
+ WEN0 WEN1 WEN2 WEN3 WEN4 WEN5 WEN6 WEN7 WEN8 WEN9 WEN10 WEN11 WEN12 WEN13 WEN14 WEN15
+ REN0 REN1 REN2 REN3 REN4 REN5 REN6 REN7 REN8 REN9 REN10 REN11 REN12 REN13 REN14 REN15
+ VDD VSS

* A3 A2 predecode, phase on top because it arrives last
XW0      WPH   A3B   A2B   PW0_N  VDD VSS row_decoder_nand3
XW1      WPH   A3B   A2    PW1_N  VDD VSS row_decoder_nand3
XW2      WPH   A3    A2B   PW2_N  VDD VSS row_decoder_nand3
XW3      WPH   A3    A2    PW3_N  VDD VSS row_decoder_nand3
XR0      RPH   A3B   A2B   PR0_N  VDD VSS row_decoder_nand3
XR1      RPH   A3B   A2    PR1_N  VDD VSS row_decoder_nand3
XR2      RPH   A3    A2B   PR2_N  VDD VSS row_decoder_nand3
XR3      RPH   A3    A2    PR3_N  VDD VSS row_decoder_nand3

* A5 A4 predecode
XH0      A5B   A4B   PH0_N  VDD VSS row_decoder_nand2
XH1      A5B   A4    PH1_N  VDD VSS row_decoder_nand2
XH2      A5    A4B   PH2_N  VDD VSS row_decoder_nand2
XH3      A5    A4    PH3_N  VDD VSS row_decoder_nand2

* WEN final stages
XWEN0    PW0_N  PH0_N  WEN0   VDD VSS row_decoder_nor2
XWEN1    PW1_N  PH0_N  WEN1   VDD VSS row_decoder_nor2
XWEN2    PW2_N  PH0_N  WEN2   VDD VSS row_decoder_nor2
XWEN3    PW3_N  PH0_N  WEN3   VDD VSS row_decoder_nor2
XWEN4    PW0_N  PH1_N  WEN4   VDD VSS row_decoder_nor2
XWEN5    PW1_N  PH1_N  WEN5   VDD VSS row_decoder_nor2
XWEN6    PW2_N  PH1_N  WEN6   VDD VSS row_decoder_nor2
XWEN7    PW3_N  PH1_N  WEN7   VDD VSS row_decoder_nor2
XWEN8    PW0_N  PH2_N  WEN8   VDD VSS row_decoder_nor2
XWEN9    PW1_N  PH2_N  WEN9   VDD VSS row_decoder_nor2
XWEN10   PW2_N  PH2_N  WEN10  VDD VSS row_decoder_nor2
XWEN11   PW3_N  PH2_N  WEN11  VDD VSS row_decoder_nor2
XWEN12   PW0_N  PH3_N  WEN12  VDD VSS row_decoder_nor2
XWEN13   PW1_N  PH3_N  WEN13  VDD VSS row_decoder_nor2
XWEN14   PW2_N  PH3_N  WEN14  VDD VSS row_decoder_nor2
XWEN15   PW3_N  PH3_N  WEN15  VDD VSS row_decoder_nor2

* REN final stages
XREN0    PR0_N  PH0_N  REN0   VDD VSS row_decoder_nor2
XREN1    PR1_N  PH0_N  REN1   VDD VSS row_decoder_nor2
XREN2    PR2_N  PH0_N  REN2   VDD VSS row_decoder_nor2
XREN3    PR3_N  PH0_N  REN3   VDD VSS row_decoder_nor2
XREN4    PR0_N  PH1_N  REN4   VDD VSS row_decoder_nor2
XREN5    PR1_N  PH1_N  REN5   VDD VSS row_decoder_nor2
XREN6    PR2_N  PH1_N  REN6   VDD VSS row_decoder_nor2
XREN7    PR3_N  PH1_N  REN7   VDD VSS row_decoder_nor2
XREN8    PR0_N  PH2_N  REN8   VDD VSS row_decoder_nor2
XREN9    PR1_N  PH2_N  REN9   VDD VSS row_decoder_nor2
XREN10   PR2_N  PH2_N  REN10  VDD VSS row_decoder_nor2
XREN11   PR3_N  PH2_N  REN11  VDD VSS row_decoder_nor2
XREN12   PR0_N  PH3_N  REN12  VDD VSS row_decoder_nor2
XREN13   PR1_N  PH3_N  REN13  VDD VSS row_decoder_nor2
XREN14   PR2_N  PH3_N  REN14  VDD VSS row_decoder_nor2
XREN15   PR3_N  PH3_N  REN15  VDD VSS row_decoder_nor2

.ends
