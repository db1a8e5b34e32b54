* ----------------------------------------------------------------------------
* por.spice   Power-on reset with brown-out re-arm
* ----------------------------------------------------------------------------

* While in reset (rst high) a resistive divider drives an lvt nfet loaded by a
* resistor, so the release level is about its Vgs over 0.6, and the delay
* capacitor charges from a resistor-set current. After release both paths are
* off and a 13 nA bias holds dly high. A sentinel drains dly when the supply
* falls below 0.63 to 0.91 V, which re-arms the reset.
.subckt por POR_N VDD VSS

* bias core
* A self-cascode reference: its current follows the specific current of refg's
* devices, not their threshold, so it moves little with corner and supply.
XP5   pbias  pbias  VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=1    L=8    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 1/8 lvt: mirror runs from about 0.7 V, long for output resistance
XP6   nbias  pbias  VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=1    L=8    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ as XP5
XP7   refg   pbias  VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=1    L=8    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ as XP5
XM3   nbias  nbias  VSS    VSS sky130_fd_pr__nfet_01v8     W=1    L=20   ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 1/20: at least 1 um wide, narrower gave a 4x corner spread
XM4   pbias  nbias  refx   VSS sky130_fd_pr__nfet_01v8     W=8    L=20   ad=2.32   as=2.32   pd=16.58 ps=16.58  $ 8x XM3 sets the PTAT drop on refx; its gate area holds nbias through a dip
XM2a  refg   refg   ref2_1 VSS sky130_fd_pr__nfet_01v8     W=0.5  L=20   ad=0.145  as=0.145  pd=1.58  ps=1.58   $ 0.5/60 with XM2b, XM2c: sets the bias near 13 nA
XM2b  ref2_1 refg   ref2_2 VSS sky130_fd_pr__nfet_01v8     W=0.5  L=20   ad=0.145  as=0.145  pd=1.58  ps=1.58   $ as XM2a
XM2c  ref2_2 refg   refx   VSS sky130_fd_pr__nfet_01v8     W=0.5  L=20   ad=0.145  as=0.145  pd=1.58  ps=1.58   $ as XM2a
XM1a  refx   refg   ref1_1 VSS sky130_fd_pr__nfet_01v8     W=0.5  L=20   ad=0.145  as=0.145  pd=1.58  ps=1.58   $ equal to XM2, the triode half of the self-cascode
XM1b  ref1_1 refg   ref1_2 VSS sky130_fd_pr__nfet_01v8     W=0.5  L=20   ad=0.145  as=0.145  pd=1.58  ps=1.58   $ as XM1a
XM1c  ref1_2 refg   VSS    VSS sky130_fd_pr__nfet_01v8     W=0.5  L=20   ad=0.145  as=0.145  pd=1.58  ps=1.58   $ as XM1a
XCPB  VDD    pbias  VDD    VDD sky130_fd_pr__pfet_01v8     W=2    L=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ 2x2 gate capacitor: pbias tracks VDD on fast edges

* start-up
* start rises with VDD through XCSU and pulls pbias low until nbias comes up.
XCSU  VDD    start  VDD    VDD sky130_fd_pr__pfet_01v8     W=2    L=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ 2x2 gate capacitor: couples start up with the ramp
XPSUL start  VDD    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ off lvt: its leakage keeps start up on slow ramps when hot
XMSUD start  nbias  VSS    VSS sky130_fd_pr__nfet_01v8     W=0.42 L=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/4: clears start once the core runs
XMSUI pbias  start  VSS    VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/1: kicks the mirror; its overshoot ends in reset, where the core is idle

* threshold comparator, on only in reset
* Unit resistors of about 20 kOhm keep the divider a ratio of like parts.
XRT1  VDD    rt_1   VSS sky130_fd_pr__res_high_po W=0.35 L=19.4   $ divider top, 2 units
XRT2  rt_1   div    VSS sky130_fd_pr__res_high_po W=0.35 L=19.4   $ as XRT1
XRB1  div    rb_1   VSS sky130_fd_pr__res_high_po W=0.35 L=19.4   $ divider bottom, 3 units: div = 3/5 VDD
XRB2  rb_1   rb_2   VSS sky130_fd_pr__res_high_po W=0.35 L=19.4   $ as XRB1
XRB3  rb_2   div_lo VSS sky130_fd_pr__res_high_po W=0.35 L=19.4   $ as XRB1
XMEN1 div_lo rst_d  VSS    VSS sky130_fd_pr__nfet_01v8_lvt W=2    L=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ 2/0.5 lvt: about 1 kOhm at the release level against 60 kOhm below div
XRL1  VDD    rl_1   VSS sky130_fd_pr__res_high_po W=0.35 L=19.4   $ load, 3 units: about 10 uA at the trip
XRL2  rl_1   rl_2   VSS sky130_fd_pr__res_high_po W=0.35 L=19.4   $ as XRL1
XRL3  rl_2   cmp    VSS sky130_fd_pr__res_high_po W=0.35 L=19.4   $ as XRL1
XMSN  cmp    div    cmp_s  VSS sky130_fd_pr__nfet_01v8_lvt W=2    L=1    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ 2/1 lvt: about 5 uA/um2 at the trip, where its Vgs drifts least with temperature
XMHY  cmp    low_b  cmp_s  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/1: a fifth of XMSN once the supply is good, for hysteresis
XMEN2 cmp_s  rst_d  VSS    VSS sky130_fd_pr__nfet_01v8_lvt W=2    L=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ as XMEN1

* supply-low flag: low = cmp and rst
XPN1  low_b  cmp    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ lvt L=1: pulls up at 0.5 V, 2 nA off at ff 85 C
XPN2  low_b  rst    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XPN1
XNN1  low_b  cmp    low_n  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ lvt L=0.5: strong at 0.5 V, unlike L=0.15
XNN2  low_n  rst    VSS    VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XNN1
XPL   low    low_b  VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XPN1
XNL   low    low_b  VSS    VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum: switches only above the release level

* delay current, on only in reset
XMPDD dbias  dbias  VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=4    L=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ 4/1 lvt: low drop, so the current is set by XRD
XRD1  dbias  rd_1   VSS sky130_fd_pr__res_high_po W=0.35 L=19.4   $ 5 units: about 7 uA at the release level
XRD2  rd_1   rd_2   VSS sky130_fd_pr__res_high_po W=0.35 L=19.4   $ as XRD1
XRD3  rd_2   rd_3   VSS sky130_fd_pr__res_high_po W=0.35 L=19.4   $ as XRD1
XRD4  rd_3   rd_4   VSS sky130_fd_pr__res_high_po W=0.35 L=19.4   $ as XRD1
XRD5  rd_4   dbias_lo VSS sky130_fd_pr__res_high_po W=0.35 L=19.4 $ as XRD1
XMEN3 dbias_lo rst_d VSS    VSS sky130_fd_pr__nfet_01v8_lvt W=2    L=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ as XMEN1

* delay
XMPDM dsrc   dbias  VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10   ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/10: about 1/100 of XMPDD, tens of nA into dly
XPDS  dly    low    dsrc   VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.5: pA off, so dly holds
XMDIS dly    low    VSS    VSS sky130_fd_pr__nfet_01v8_lvt W=1    L=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 1/1 lvt: empties dly in under 1 us even at 0.5 V
XCD   dly    VSS    sky130_fd_pr__cap_mim_m3_1 W=8.2 L=8.2                                                    $ 8.2x8.2 MIM, about 135 fF: delay 1.4 to 5 us

* released-state hold
XPD   hsrc   pbias  VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=1    L=8    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ as XP5: 13 nA keeps dly high against leakage
XPDH  dly    rst    hsrc   VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XPDS

* supply-loss sentinel, armed after release
* sense is pulled up by the bias through two standard pfets that stop passing
* it below about 0.65 to 0.9 V, and pulled down by a fifth of the bias.
XPZ   sense_s pbias VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=1    L=8    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ as XP5
XPZR1 sense  VSS    sr_1   VDD sky130_fd_pr__pfet_01v8     W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 2 x 0.42/1 standard pfet: their threshold sets the down-trip
XPZR2 sr_1   VSS    sense_s VDD sky130_fd_pr__pfet_01v8    W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XPZR1
XNZ1  sense  nbias  sn_1   VSS sky130_fd_pr__nfet_01v8     W=0.42 L=19   ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 2 x 0.42/19: a fifth of the bias; at L=20 the ss transient fails to start
XNZ2  sn_1   nbias  sense_lo VSS sky130_fd_pr__nfet_01v8   W=0.42 L=19   ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XNZ1
XNZS  sense_lo rst_b VSS   VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XNN1: off in reset, when the core may overshoot
XCZ   VDD    sense  VDD    VDD sky130_fd_pr__pfet_01v8     W=0.5  L=0.5  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ 0.5x0.5 gate capacitor: sense rises with VDD at power-up
XPZI  sense_b sense VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1    ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/1 lvt: raises sense_b at 0.5 V
XNZI  sense_b sense VSS    VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XNL
XMZD  dly    sense_b VSS   VSS sky130_fd_pr__nfet_01v8_lvt W=2    L=1    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ 2/1 lvt: empties dly within 2 us at 0.5 V, ss 0 C
XPR   rst_b  rst    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XPN1
XNR   rst_b  rst    VSS    VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XNN1

* comparator enable
* The comparator turns off after rst_b has risen, so that the supply-low flag
* is held off before cmp is released high at the end of the delay.
XPE   rst_d  rst_b  VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XPN1
XNE   rst_d  rst_b  VSS    VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XNN1

* schmitt trigger
XST1  st_p   dly    VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1    ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 0.84/1 lvt: raises rst within about 1 us at 0.5 V
XST2  rst    dly    st_p   VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1    ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ as XST1
XST3  st_p   rst    VSS    VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/0.5 feedback: low-going hysteresis, pA off
XST4  rst    dly    st_n   VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum: acts only at the end of the delay
XST5  st_n   dly    VSS    VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XST4
XST6  st_n   rst    VDD    VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XST4: high-going hysteresis

* output
XPO   POR_N  rst    VDD    VDD sky130_fd_pr__pfet_01v8     W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ 1.68/0.15: drives 10 fF and a few gate inputs in well under 1 ns
XNO   POR_N  rst    VSS    VSS sky130_fd_pr__nfet_01v8_lvt W=1    L=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 1/0.5 lvt: holds POR_N low from 0.5 V

.ends por
