* ----------------------------------------------------------------------------
* replica_row.spice   Replica row for the half-select disturb test
* ----------------------------------------------------------------------------

* The replica sits on the core's write bitlines, so it sees their load and
* precharge. RLEG comes from control with every leg off during a rewrite.
* RRST comes from the controller, high whenever no search runs.
.subckt replica_row WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RWWL_EN RLEG0 RLEG1 RLEG2 RLEG3 RLEG4 RLEG5 RLEG6 RWWL RRST
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15
+ VDD VSS

* driver
XWD RWWL_EN RLEG0 RLEG1 RLEG2 RLEG3 RLEG4 RLEG5 RLEG6 RWWL VDD VSS wwl_driver

* cells
XC0  WBL0  WBLB0  RWWL RRST Q0  QB0  VDD VSS replica_cell
XC1  WBL1  WBLB1  RWWL RRST Q1  QB1  VDD VSS replica_cell
XC2  WBL2  WBLB2  RWWL RRST Q2  QB2  VDD VSS replica_cell
XC3  WBL3  WBLB3  RWWL RRST Q3  QB3  VDD VSS replica_cell
XC4  WBL4  WBLB4  RWWL RRST Q4  QB4  VDD VSS replica_cell
XC5  WBL5  WBLB5  RWWL RRST Q5  QB5  VDD VSS replica_cell
XC6  WBL6  WBLB6  RWWL RRST Q6  QB6  VDD VSS replica_cell
XC7  WBL7  WBLB7  RWWL RRST Q7  QB7  VDD VSS replica_cell
XC8  WBL8  WBLB8  RWWL RRST Q8  QB8  VDD VSS replica_cell
XC9  WBL9  WBLB9  RWWL RRST Q9  QB9  VDD VSS replica_cell
XC10 WBL10 WBLB10 RWWL RRST Q10 QB10 VDD VSS replica_cell
XC11 WBL11 WBLB11 RWWL RRST Q11 QB11 VDD VSS replica_cell
XC12 WBL12 WBLB12 RWWL RRST Q12 QB12 VDD VSS replica_cell
XC13 WBL13 WBLB13 RWWL RRST Q13 QB13 VDD VSS replica_cell
XC14 WBL14 WBLB14 RWWL RRST Q14 QB14 VDD VSS replica_cell
XC15 WBL15 WBLB15 RWWL RRST Q15 QB15 VDD VSS replica_cell

.ends replica_row
