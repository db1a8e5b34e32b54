* ----------------------------------------------------------------------------
* row16.spice   One row of 16 cells with its wordline drivers
* ----------------------------------------------------------------------------

* children, so that the row stands alone for LVS and its own benches
.include bitcell8t.spice
.include wwl_driver.spice
.include rwl_driver.spice

* LEGON is common to every row, so all core drivers sit at one level.
.subckt row16 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN REN LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL RWL
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15
+ VDD VSS

* drivers
XWD WEN LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL VDD VSS wwl_driver
XRD REN RWL VDD VSS rwl_driver

* cells
XC0  WBL0  WBLB0  RBL0  WWL RWL Q0  QB0  VDD VSS bitcell8t
XC1  WBL1  WBLB1  RBL1  WWL RWL Q1  QB1  VDD VSS bitcell8t
XC2  WBL2  WBLB2  RBL2  WWL RWL Q2  QB2  VDD VSS bitcell8t
XC3  WBL3  WBLB3  RBL3  WWL RWL Q3  QB3  VDD VSS bitcell8t
XC4  WBL4  WBLB4  RBL4  WWL RWL Q4  QB4  VDD VSS bitcell8t
XC5  WBL5  WBLB5  RBL5  WWL RWL Q5  QB5  VDD VSS bitcell8t
XC6  WBL6  WBLB6  RBL6  WWL RWL Q6  QB6  VDD VSS bitcell8t
XC7  WBL7  WBLB7  RBL7  WWL RWL Q7  QB7  VDD VSS bitcell8t
XC8  WBL8  WBLB8  RBL8  WWL RWL Q8  QB8  VDD VSS bitcell8t
XC9  WBL9  WBLB9  RBL9  WWL RWL Q9  QB9  VDD VSS bitcell8t
XC10 WBL10 WBLB10 RBL10 WWL RWL Q10 QB10 VDD VSS bitcell8t
XC11 WBL11 WBLB11 RBL11 WWL RWL Q11 QB11 VDD VSS bitcell8t
XC12 WBL12 WBLB12 RBL12 WWL RWL Q12 QB12 VDD VSS bitcell8t
XC13 WBL13 WBLB13 RBL13 WWL RWL Q13 QB13 VDD VSS bitcell8t
XC14 WBL14 WBLB14 RBL14 WWL RWL Q14 QB14 VDD VSS bitcell8t
XC15 WBL15 WBLB15 RBL15 WWL RWL Q15 QB15 VDD VSS bitcell8t

.ends row16
