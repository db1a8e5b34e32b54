* ----------------------------------------------------------------------------
* array.spice        Sixteen rows of the core
* ----------------------------------------------------------------------------

* Each drawn row carries its own wordlines and its share of every bitline,
* so the array adds no wire load of its own.
.subckt array WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN0 WEN1 WEN2 WEN3 WEN4 WEN5 WEN6 WEN7 WEN8 WEN9 WEN10 WEN11 WEN12 WEN13 WEN14 WEN15
+ REN0 REN1 REN2 REN3 REN4 REN5 REN6 REN7 REN8 REN9 REN10 REN11 REN12 REN13 REN14 REN15
+ LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 VDD VSS

* rows
XR0 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN0 REN0 LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL0 RWL0
+ Q0_0 Q0_1 Q0_2 Q0_3 Q0_4 Q0_5 Q0_6 Q0_7 Q0_8 Q0_9 Q0_10 Q0_11 Q0_12 Q0_13 Q0_14 Q0_15
+ QB0_0 QB0_1 QB0_2 QB0_3 QB0_4 QB0_5 QB0_6 QB0_7 QB0_8 QB0_9 QB0_10 QB0_11 QB0_12 QB0_13 QB0_14 QB0_15 VDD VSS row16
XR1 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN1 REN1 LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL1 RWL1
+ Q1_0 Q1_1 Q1_2 Q1_3 Q1_4 Q1_5 Q1_6 Q1_7 Q1_8 Q1_9 Q1_10 Q1_11 Q1_12 Q1_13 Q1_14 Q1_15
+ QB1_0 QB1_1 QB1_2 QB1_3 QB1_4 QB1_5 QB1_6 QB1_7 QB1_8 QB1_9 QB1_10 QB1_11 QB1_12 QB1_13 QB1_14 QB1_15 VDD VSS row16
XR2 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN2 REN2 LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL2 RWL2
+ Q2_0 Q2_1 Q2_2 Q2_3 Q2_4 Q2_5 Q2_6 Q2_7 Q2_8 Q2_9 Q2_10 Q2_11 Q2_12 Q2_13 Q2_14 Q2_15
+ QB2_0 QB2_1 QB2_2 QB2_3 QB2_4 QB2_5 QB2_6 QB2_7 QB2_8 QB2_9 QB2_10 QB2_11 QB2_12 QB2_13 QB2_14 QB2_15 VDD VSS row16
XR3 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN3 REN3 LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL3 RWL3
+ Q3_0 Q3_1 Q3_2 Q3_3 Q3_4 Q3_5 Q3_6 Q3_7 Q3_8 Q3_9 Q3_10 Q3_11 Q3_12 Q3_13 Q3_14 Q3_15
+ QB3_0 QB3_1 QB3_2 QB3_3 QB3_4 QB3_5 QB3_6 QB3_7 QB3_8 QB3_9 QB3_10 QB3_11 QB3_12 QB3_13 QB3_14 QB3_15 VDD VSS row16
XR4 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN4 REN4 LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL4 RWL4
+ Q4_0 Q4_1 Q4_2 Q4_3 Q4_4 Q4_5 Q4_6 Q4_7 Q4_8 Q4_9 Q4_10 Q4_11 Q4_12 Q4_13 Q4_14 Q4_15
+ QB4_0 QB4_1 QB4_2 QB4_3 QB4_4 QB4_5 QB4_6 QB4_7 QB4_8 QB4_9 QB4_10 QB4_11 QB4_12 QB4_13 QB4_14 QB4_15 VDD VSS row16
XR5 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN5 REN5 LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL5 RWL5
+ Q5_0 Q5_1 Q5_2 Q5_3 Q5_4 Q5_5 Q5_6 Q5_7 Q5_8 Q5_9 Q5_10 Q5_11 Q5_12 Q5_13 Q5_14 Q5_15
+ QB5_0 QB5_1 QB5_2 QB5_3 QB5_4 QB5_5 QB5_6 QB5_7 QB5_8 QB5_9 QB5_10 QB5_11 QB5_12 QB5_13 QB5_14 QB5_15 VDD VSS row16
XR6 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN6 REN6 LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL6 RWL6
+ Q6_0 Q6_1 Q6_2 Q6_3 Q6_4 Q6_5 Q6_6 Q6_7 Q6_8 Q6_9 Q6_10 Q6_11 Q6_12 Q6_13 Q6_14 Q6_15
+ QB6_0 QB6_1 QB6_2 QB6_3 QB6_4 QB6_5 QB6_6 QB6_7 QB6_8 QB6_9 QB6_10 QB6_11 QB6_12 QB6_13 QB6_14 QB6_15 VDD VSS row16
XR7 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN7 REN7 LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL7 RWL7
+ Q7_0 Q7_1 Q7_2 Q7_3 Q7_4 Q7_5 Q7_6 Q7_7 Q7_8 Q7_9 Q7_10 Q7_11 Q7_12 Q7_13 Q7_14 Q7_15
+ QB7_0 QB7_1 QB7_2 QB7_3 QB7_4 QB7_5 QB7_6 QB7_7 QB7_8 QB7_9 QB7_10 QB7_11 QB7_12 QB7_13 QB7_14 QB7_15 VDD VSS row16
XR8 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN8 REN8 LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL8 RWL8
+ Q8_0 Q8_1 Q8_2 Q8_3 Q8_4 Q8_5 Q8_6 Q8_7 Q8_8 Q8_9 Q8_10 Q8_11 Q8_12 Q8_13 Q8_14 Q8_15
+ QB8_0 QB8_1 QB8_2 QB8_3 QB8_4 QB8_5 QB8_6 QB8_7 QB8_8 QB8_9 QB8_10 QB8_11 QB8_12 QB8_13 QB8_14 QB8_15 VDD VSS row16
XR9 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN9 REN9 LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL9 RWL9
+ Q9_0 Q9_1 Q9_2 Q9_3 Q9_4 Q9_5 Q9_6 Q9_7 Q9_8 Q9_9 Q9_10 Q9_11 Q9_12 Q9_13 Q9_14 Q9_15
+ QB9_0 QB9_1 QB9_2 QB9_3 QB9_4 QB9_5 QB9_6 QB9_7 QB9_8 QB9_9 QB9_10 QB9_11 QB9_12 QB9_13 QB9_14 QB9_15 VDD VSS row16
XR10 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN10 REN10 LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL10 RWL10
+ Q10_0 Q10_1 Q10_2 Q10_3 Q10_4 Q10_5 Q10_6 Q10_7 Q10_8 Q10_9 Q10_10 Q10_11 Q10_12 Q10_13 Q10_14 Q10_15
+ QB10_0 QB10_1 QB10_2 QB10_3 QB10_4 QB10_5 QB10_6 QB10_7 QB10_8 QB10_9 QB10_10 QB10_11 QB10_12 QB10_13 QB10_14 QB10_15 VDD VSS row16
XR11 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN11 REN11 LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL11 RWL11
+ Q11_0 Q11_1 Q11_2 Q11_3 Q11_4 Q11_5 Q11_6 Q11_7 Q11_8 Q11_9 Q11_10 Q11_11 Q11_12 Q11_13 Q11_14 Q11_15
+ QB11_0 QB11_1 QB11_2 QB11_3 QB11_4 QB11_5 QB11_6 QB11_7 QB11_8 QB11_9 QB11_10 QB11_11 QB11_12 QB11_13 QB11_14 QB11_15 VDD VSS row16
XR12 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN12 REN12 LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL12 RWL12
+ Q12_0 Q12_1 Q12_2 Q12_3 Q12_4 Q12_5 Q12_6 Q12_7 Q12_8 Q12_9 Q12_10 Q12_11 Q12_12 Q12_13 Q12_14 Q12_15
+ QB12_0 QB12_1 QB12_2 QB12_3 QB12_4 QB12_5 QB12_6 QB12_7 QB12_8 QB12_9 QB12_10 QB12_11 QB12_12 QB12_13 QB12_14 QB12_15 VDD VSS row16
XR13 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN13 REN13 LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL13 RWL13
+ Q13_0 Q13_1 Q13_2 Q13_3 Q13_4 Q13_5 Q13_6 Q13_7 Q13_8 Q13_9 Q13_10 Q13_11 Q13_12 Q13_13 Q13_14 Q13_15
+ QB13_0 QB13_1 QB13_2 QB13_3 QB13_4 QB13_5 QB13_6 QB13_7 QB13_8 QB13_9 QB13_10 QB13_11 QB13_12 QB13_13 QB13_14 QB13_15 VDD VSS row16
XR14 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN14 REN14 LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL14 RWL14
+ Q14_0 Q14_1 Q14_2 Q14_3 Q14_4 Q14_5 Q14_6 Q14_7 Q14_8 Q14_9 Q14_10 Q14_11 Q14_12 Q14_13 Q14_14 Q14_15
+ QB14_0 QB14_1 QB14_2 QB14_3 QB14_4 QB14_5 QB14_6 QB14_7 QB14_8 QB14_9 QB14_10 QB14_11 QB14_12 QB14_13 QB14_14 QB14_15 VDD VSS row16
XR15 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WEN15 REN15 LEGON0 LEGON1 LEGON2 LEGON3 LEGON4 LEGON5 LEGON6 WWL15 RWL15
+ Q15_0 Q15_1 Q15_2 Q15_3 Q15_4 Q15_5 Q15_6 Q15_7 Q15_8 Q15_9 Q15_10 Q15_11 Q15_12 Q15_13 Q15_14 Q15_15
+ QB15_0 QB15_1 QB15_2 QB15_3 QB15_4 QB15_5 QB15_6 QB15_7 QB15_8 QB15_9 QB15_10 QB15_11 QB15_12 QB15_13 QB15_14 QB15_15 VDD VSS row16

.ends array
