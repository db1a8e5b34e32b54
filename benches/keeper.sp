Read of a 1 held through a paused clock
* ----------------------------------------------------------------------------
* keeper.sp   Read of a 1 held with the clock paused high
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------

VDD       vdd     0   {vdd}

* clock rises at 2 ns and stays high, through a kit inverter
VCLK      clk_in  0   PWL(0 {vdd} 2n {vdd} 2.15n 0)
XCLKIN    clk_in  0 0 vdd vdd clk       sky130_fd_sc_hd__inv_2

* column 1, whose row-15 cell holds 1 over fifteen cells holding 0
VRSEL0    rsel0_in 0  {vdd}
XRSEL0    rsel0_in 0 0 vdd vdd rsel0    sky130_fd_sc_hd__inv_2
VRSEL1    rsel1_in 0  0
XRSEL1    rsel1_in 0 0 vdd vdd rsel1    sky130_fd_sc_hd__inv_2

* write selects, data and unused read selects held low
XLOW      vdd     0 0 vdd vdd low       sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Control stand-in
* ----------------------------------------------------------------------------

* Eleven inv_1, each loaded by a second inv_1, and one inv_2 stand in for the input
* latch and row decoder. They give about 1.2 ns from the clock to REN at ss 1.4 V 0 C.
XDEC0     clk     0 0 vdd vdd dec1      sky130_fd_sc_hd__inv_1
XFAN0     dec1    0 0 vdd vdd fan0      sky130_fd_sc_hd__inv_1
XDEC1     dec1    0 0 vdd vdd dec2      sky130_fd_sc_hd__inv_1
XFAN1     dec2    0 0 vdd vdd fan1      sky130_fd_sc_hd__inv_1
XDEC2     dec2    0 0 vdd vdd dec3      sky130_fd_sc_hd__inv_1
XFAN2     dec3    0 0 vdd vdd fan2      sky130_fd_sc_hd__inv_1
XDEC3     dec3    0 0 vdd vdd dec4      sky130_fd_sc_hd__inv_1
XFAN3     dec4    0 0 vdd vdd fan3      sky130_fd_sc_hd__inv_1
XDEC4     dec4    0 0 vdd vdd dec5      sky130_fd_sc_hd__inv_1
XFAN4     dec5    0 0 vdd vdd fan4      sky130_fd_sc_hd__inv_1
XDEC5     dec5    0 0 vdd vdd dec6      sky130_fd_sc_hd__inv_1
XFAN5     dec6    0 0 vdd vdd fan5      sky130_fd_sc_hd__inv_1
XDEC6     dec6    0 0 vdd vdd dec7      sky130_fd_sc_hd__inv_1
XFAN6     dec7    0 0 vdd vdd fan6      sky130_fd_sc_hd__inv_1
XDEC7     dec7    0 0 vdd vdd dec8      sky130_fd_sc_hd__inv_1
XFAN7     dec8    0 0 vdd vdd fan7      sky130_fd_sc_hd__inv_1
XDEC8     dec8    0 0 vdd vdd dec9      sky130_fd_sc_hd__inv_1
XFAN8     dec9    0 0 vdd vdd fan8      sky130_fd_sc_hd__inv_1
XDEC9     dec9    0 0 vdd vdd dec10     sky130_fd_sc_hd__inv_1
XFAN9     dec10   0 0 vdd vdd fan9      sky130_fd_sc_hd__inv_1
XDEC10    dec10   0 0 vdd vdd dec11     sky130_fd_sc_hd__inv_1
XFAN10    dec11   0 0 vdd vdd fan10     sky130_fd_sc_hd__inv_1
XDEC11    dec11   0 0 vdd vdd ren       sky130_fd_sc_hd__inv_2

* latch enable and precharge
* Precharge returns only after QEN has fallen, so the latch keeps the value it read.
XQEN1     ren     0 0 vdd vdd qen_n     sky130_fd_sc_hd__inv_1
XQEN2     qen_n   0 0 vdd vdd qen       sky130_fd_sc_hd__inv_2
XQLATE1   qen     0 0 vdd vdd qlate_n   sky130_fd_sc_hd__inv_1
XQLATE2   qlate_n 0 0 vdd vdd qlate     sky130_fd_sc_hd__inv_1
XPCH      clk qlate 0 0 vdd vdd pch_n   sky130_fd_sc_hd__or2_1

* ----------------------------------------------------------------------------
* Column I/O and row 15 driver
* ----------------------------------------------------------------------------

XCOL wbl0 wblb0 wbl1 wblb1 wbl2 wblb2 wbl3 wblb3 rbl0 rbl1 rbl2 rbl3
+ low low low low rsel0 rsel1 low low low pch_n qen q vdd 0 column_io

XRWL15    ren rwl15 vdd 0 rwl_driver

* Q into a kit gate
XQLOAD    q       0 0 vdd vdd q_load    sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CWBL0     wbl0    0   25f
CWBLB0    wblb0   0   25f
CRBL0     rbl0    0   25f
CWBL1     wbl1    0   25f
CWBLB1    wblb1   0   25f
CRBL1     rbl1    0   25f
CWBL2     wbl2    0   25f
CWBLB2    wblb2   0   25f
CRBL2     rbl2    0   25f
CWBL3     wbl3    0   25f
CWBLB3    wblb3   0   25f
CRBL3     rbl3    0   25f
CRWL15    rwl15   0   20f
CQ        q       0   8f

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------

* Row 15 holds 0 in columns 0 and 2 and 1 in columns 1 and 3, every other row the
* opposite, so the read of a 1 sees 15 leaking read ports.

* column 0
XC0_0    wbl0 wblb0 rbl0 0 0     q0_0   qb0_0   vdd 0 bitcell8t
XC0_1    wbl0 wblb0 rbl0 0 0     q0_1   qb0_1   vdd 0 bitcell8t
XC0_2    wbl0 wblb0 rbl0 0 0     q0_2   qb0_2   vdd 0 bitcell8t
XC0_3    wbl0 wblb0 rbl0 0 0     q0_3   qb0_3   vdd 0 bitcell8t
XC0_4    wbl0 wblb0 rbl0 0 0     q0_4   qb0_4   vdd 0 bitcell8t
XC0_5    wbl0 wblb0 rbl0 0 0     q0_5   qb0_5   vdd 0 bitcell8t
XC0_6    wbl0 wblb0 rbl0 0 0     q0_6   qb0_6   vdd 0 bitcell8t
XC0_7    wbl0 wblb0 rbl0 0 0     q0_7   qb0_7   vdd 0 bitcell8t
XC0_8    wbl0 wblb0 rbl0 0 0     q0_8   qb0_8   vdd 0 bitcell8t
XC0_9    wbl0 wblb0 rbl0 0 0     q0_9   qb0_9   vdd 0 bitcell8t
XC0_10   wbl0 wblb0 rbl0 0 0     q0_10  qb0_10  vdd 0 bitcell8t
XC0_11   wbl0 wblb0 rbl0 0 0     q0_11  qb0_11  vdd 0 bitcell8t
XC0_12   wbl0 wblb0 rbl0 0 0     q0_12  qb0_12  vdd 0 bitcell8t
XC0_13   wbl0 wblb0 rbl0 0 0     q0_13  qb0_13  vdd 0 bitcell8t
XC0_14   wbl0 wblb0 rbl0 0 0     q0_14  qb0_14  vdd 0 bitcell8t
XC0_15   wbl0 wblb0 rbl0 0 rwl15 q0_15  qb0_15  vdd 0 bitcell8t

* column 1
XC1_0    wbl1 wblb1 rbl1 0 0     q1_0   qb1_0   vdd 0 bitcell8t
XC1_1    wbl1 wblb1 rbl1 0 0     q1_1   qb1_1   vdd 0 bitcell8t
XC1_2    wbl1 wblb1 rbl1 0 0     q1_2   qb1_2   vdd 0 bitcell8t
XC1_3    wbl1 wblb1 rbl1 0 0     q1_3   qb1_3   vdd 0 bitcell8t
XC1_4    wbl1 wblb1 rbl1 0 0     q1_4   qb1_4   vdd 0 bitcell8t
XC1_5    wbl1 wblb1 rbl1 0 0     q1_5   qb1_5   vdd 0 bitcell8t
XC1_6    wbl1 wblb1 rbl1 0 0     q1_6   qb1_6   vdd 0 bitcell8t
XC1_7    wbl1 wblb1 rbl1 0 0     q1_7   qb1_7   vdd 0 bitcell8t
XC1_8    wbl1 wblb1 rbl1 0 0     q1_8   qb1_8   vdd 0 bitcell8t
XC1_9    wbl1 wblb1 rbl1 0 0     q1_9   qb1_9   vdd 0 bitcell8t
XC1_10   wbl1 wblb1 rbl1 0 0     q1_10  qb1_10  vdd 0 bitcell8t
XC1_11   wbl1 wblb1 rbl1 0 0     q1_11  qb1_11  vdd 0 bitcell8t
XC1_12   wbl1 wblb1 rbl1 0 0     q1_12  qb1_12  vdd 0 bitcell8t
XC1_13   wbl1 wblb1 rbl1 0 0     q1_13  qb1_13  vdd 0 bitcell8t
XC1_14   wbl1 wblb1 rbl1 0 0     q1_14  qb1_14  vdd 0 bitcell8t
XC1_15   wbl1 wblb1 rbl1 0 rwl15 q1_15  qb1_15  vdd 0 bitcell8t

* column 2
XC2_0    wbl2 wblb2 rbl2 0 0     q2_0   qb2_0   vdd 0 bitcell8t
XC2_1    wbl2 wblb2 rbl2 0 0     q2_1   qb2_1   vdd 0 bitcell8t
XC2_2    wbl2 wblb2 rbl2 0 0     q2_2   qb2_2   vdd 0 bitcell8t
XC2_3    wbl2 wblb2 rbl2 0 0     q2_3   qb2_3   vdd 0 bitcell8t
XC2_4    wbl2 wblb2 rbl2 0 0     q2_4   qb2_4   vdd 0 bitcell8t
XC2_5    wbl2 wblb2 rbl2 0 0     q2_5   qb2_5   vdd 0 bitcell8t
XC2_6    wbl2 wblb2 rbl2 0 0     q2_6   qb2_6   vdd 0 bitcell8t
XC2_7    wbl2 wblb2 rbl2 0 0     q2_7   qb2_7   vdd 0 bitcell8t
XC2_8    wbl2 wblb2 rbl2 0 0     q2_8   qb2_8   vdd 0 bitcell8t
XC2_9    wbl2 wblb2 rbl2 0 0     q2_9   qb2_9   vdd 0 bitcell8t
XC2_10   wbl2 wblb2 rbl2 0 0     q2_10  qb2_10  vdd 0 bitcell8t
XC2_11   wbl2 wblb2 rbl2 0 0     q2_11  qb2_11  vdd 0 bitcell8t
XC2_12   wbl2 wblb2 rbl2 0 0     q2_12  qb2_12  vdd 0 bitcell8t
XC2_13   wbl2 wblb2 rbl2 0 0     q2_13  qb2_13  vdd 0 bitcell8t
XC2_14   wbl2 wblb2 rbl2 0 0     q2_14  qb2_14  vdd 0 bitcell8t
XC2_15   wbl2 wblb2 rbl2 0 rwl15 q2_15  qb2_15  vdd 0 bitcell8t

* column 3
XC3_0    wbl3 wblb3 rbl3 0 0     q3_0   qb3_0   vdd 0 bitcell8t
XC3_1    wbl3 wblb3 rbl3 0 0     q3_1   qb3_1   vdd 0 bitcell8t
XC3_2    wbl3 wblb3 rbl3 0 0     q3_2   qb3_2   vdd 0 bitcell8t
XC3_3    wbl3 wblb3 rbl3 0 0     q3_3   qb3_3   vdd 0 bitcell8t
XC3_4    wbl3 wblb3 rbl3 0 0     q3_4   qb3_4   vdd 0 bitcell8t
XC3_5    wbl3 wblb3 rbl3 0 0     q3_5   qb3_5   vdd 0 bitcell8t
XC3_6    wbl3 wblb3 rbl3 0 0     q3_6   qb3_6   vdd 0 bitcell8t
XC3_7    wbl3 wblb3 rbl3 0 0     q3_7   qb3_7   vdd 0 bitcell8t
XC3_8    wbl3 wblb3 rbl3 0 0     q3_8   qb3_8   vdd 0 bitcell8t
XC3_9    wbl3 wblb3 rbl3 0 0     q3_9   qb3_9   vdd 0 bitcell8t
XC3_10   wbl3 wblb3 rbl3 0 0     q3_10  qb3_10  vdd 0 bitcell8t
XC3_11   wbl3 wblb3 rbl3 0 0     q3_11  qb3_11  vdd 0 bitcell8t
XC3_12   wbl3 wblb3 rbl3 0 0     q3_12  qb3_12  vdd 0 bitcell8t
XC3_13   wbl3 wblb3 rbl3 0 0     q3_13  qb3_13  vdd 0 bitcell8t
XC3_14   wbl3 wblb3 rbl3 0 0     q3_14  qb3_14  vdd 0 bitcell8t
XC3_15   wbl3 wblb3 rbl3 0 rwl15 q3_15  qb3_15  vdd 0 bitcell8t

* read ports of the other twelve cells on row 15
XROW0     vdd vdd vdd 0 rwl15 qrow0   qbrow0   vdd 0 bitcell8t
XROW1     vdd vdd vdd 0 rwl15 qrow1   qbrow1   vdd 0 bitcell8t
XROW2     vdd vdd vdd 0 rwl15 qrow2   qbrow2   vdd 0 bitcell8t
XROW3     vdd vdd vdd 0 rwl15 qrow3   qbrow3   vdd 0 bitcell8t
XROW4     vdd vdd vdd 0 rwl15 qrow4   qbrow4   vdd 0 bitcell8t
XROW5     vdd vdd vdd 0 rwl15 qrow5   qbrow5   vdd 0 bitcell8t
XROW6     vdd vdd vdd 0 rwl15 qrow6   qbrow6   vdd 0 bitcell8t
XROW7     vdd vdd vdd 0 rwl15 qrow7   qbrow7   vdd 0 bitcell8t
XROW8     vdd vdd vdd 0 rwl15 qrow8   qbrow8   vdd 0 bitcell8t
XROW9     vdd vdd vdd 0 rwl15 qrow9   qbrow9   vdd 0 bitcell8t
XROW10    vdd vdd vdd 0 rwl15 qrow10  qbrow10  vdd 0 bitcell8t
XROW11    vdd vdd vdd 0 rwl15 qrow11  qbrow11  vdd 0 bitcell8t

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------

.ic v(q0_0)={vdd} v(qb0_0)=0
.ic v(q0_1)={vdd} v(qb0_1)=0
.ic v(q0_2)={vdd} v(qb0_2)=0
.ic v(q0_3)={vdd} v(qb0_3)=0
.ic v(q0_4)={vdd} v(qb0_4)=0
.ic v(q0_5)={vdd} v(qb0_5)=0
.ic v(q0_6)={vdd} v(qb0_6)=0
.ic v(q0_7)={vdd} v(qb0_7)=0
.ic v(q0_8)={vdd} v(qb0_8)=0
.ic v(q0_9)={vdd} v(qb0_9)=0
.ic v(q0_10)={vdd} v(qb0_10)=0
.ic v(q0_11)={vdd} v(qb0_11)=0
.ic v(q0_12)={vdd} v(qb0_12)=0
.ic v(q0_13)={vdd} v(qb0_13)=0
.ic v(q0_14)={vdd} v(qb0_14)=0
.ic v(q0_15)=0 v(qb0_15)={vdd}
.ic v(q1_0)=0 v(qb1_0)={vdd}
.ic v(q1_1)=0 v(qb1_1)={vdd}
.ic v(q1_2)=0 v(qb1_2)={vdd}
.ic v(q1_3)=0 v(qb1_3)={vdd}
.ic v(q1_4)=0 v(qb1_4)={vdd}
.ic v(q1_5)=0 v(qb1_5)={vdd}
.ic v(q1_6)=0 v(qb1_6)={vdd}
.ic v(q1_7)=0 v(qb1_7)={vdd}
.ic v(q1_8)=0 v(qb1_8)={vdd}
.ic v(q1_9)=0 v(qb1_9)={vdd}
.ic v(q1_10)=0 v(qb1_10)={vdd}
.ic v(q1_11)=0 v(qb1_11)={vdd}
.ic v(q1_12)=0 v(qb1_12)={vdd}
.ic v(q1_13)=0 v(qb1_13)={vdd}
.ic v(q1_14)=0 v(qb1_14)={vdd}
.ic v(q1_15)={vdd} v(qb1_15)=0
.ic v(q2_0)={vdd} v(qb2_0)=0
.ic v(q2_1)={vdd} v(qb2_1)=0
.ic v(q2_2)={vdd} v(qb2_2)=0
.ic v(q2_3)={vdd} v(qb2_3)=0
.ic v(q2_4)={vdd} v(qb2_4)=0
.ic v(q2_5)={vdd} v(qb2_5)=0
.ic v(q2_6)={vdd} v(qb2_6)=0
.ic v(q2_7)={vdd} v(qb2_7)=0
.ic v(q2_8)={vdd} v(qb2_8)=0
.ic v(q2_9)={vdd} v(qb2_9)=0
.ic v(q2_10)={vdd} v(qb2_10)=0
.ic v(q2_11)={vdd} v(qb2_11)=0
.ic v(q2_12)={vdd} v(qb2_12)=0
.ic v(q2_13)={vdd} v(qb2_13)=0
.ic v(q2_14)={vdd} v(qb2_14)=0
.ic v(q2_15)=0 v(qb2_15)={vdd}
.ic v(q3_0)=0 v(qb3_0)={vdd}
.ic v(q3_1)=0 v(qb3_1)={vdd}
.ic v(q3_2)=0 v(qb3_2)={vdd}
.ic v(q3_3)=0 v(qb3_3)={vdd}
.ic v(q3_4)=0 v(qb3_4)={vdd}
.ic v(q3_5)=0 v(qb3_5)={vdd}
.ic v(q3_6)=0 v(qb3_6)={vdd}
.ic v(q3_7)=0 v(qb3_7)={vdd}
.ic v(q3_8)=0 v(qb3_8)={vdd}
.ic v(q3_9)=0 v(qb3_9)={vdd}
.ic v(q3_10)=0 v(qb3_10)={vdd}
.ic v(q3_11)=0 v(qb3_11)={vdd}
.ic v(q3_12)=0 v(qb3_12)={vdd}
.ic v(q3_13)=0 v(qb3_13)={vdd}
.ic v(q3_14)=0 v(qb3_14)={vdd}
.ic v(q3_15)={vdd} v(qb3_15)=0
.ic v(qrow0)=0 v(qbrow0)={vdd}
.ic v(qrow1)={vdd} v(qbrow1)=0
.ic v(qrow2)=0 v(qbrow2)={vdd}
.ic v(qrow3)={vdd} v(qbrow3)=0
.ic v(qrow4)=0 v(qbrow4)={vdd}
.ic v(qrow5)={vdd} v(qbrow5)=0
.ic v(qrow6)=0 v(qbrow6)={vdd}
.ic v(qrow7)={vdd} v(qbrow7)=0
.ic v(qrow8)=0 v(qbrow8)={vdd}
.ic v(qrow9)={vdd} v(qbrow9)=0
.ic v(qrow10)=0 v(qbrow10)={vdd}
.ic v(qrow11)={vdd} v(qbrow11)=0

* latch starts at Q = 1 so the first read drives it low
.ic v(xcol.x)=0

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
save v(q) v(vdd) v(rbl1)
tran 1n 2010n
let vmax = vecmax(v(vdd))
meas tran q_low min v(q) from=10n to=2010n
meas tran rbl_low min v(rbl1) from=10n to=2010n
let q_hold_min_frac = q_low / vmax
let rbl_hold_min_frac = rbl_low / vmax
print q_hold_min_frac
print rbl_hold_min_frac
.endc

.end
