* ------------------------------------------------------------------------------
* comparator.sp  rail-to-rail continuous-time comparator
* ------------------------------------------------------------------------------

.subckt comparator INP INN OUT NB PB VDD VSS

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* NMOS pair, 4 uA tail, for inputs near 1.4 V
XTN  TN   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=16   L=2    ad=4.64 as=4.64 pd=32.58 ps=32.58
XN1  A1   INP  TN   VSS  sky130_fd_pr__nfet_01v8     W=8    L=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2  A2   INN  TN   VSS  sky130_fd_pr__nfet_01v8     W=8    L=2    ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS pair loads folded onto Q and QB
* Low-threshold diodes keep the pair drains above its sources at 1.62 V.
XPA1 A1   A1   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
XPA2 A2   A2   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
XPM1 Q    A1   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
XPM2 QB   A2   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58

* PMOS pair, 4 uA tail, for inputs near 0.4 V
* The pair is low threshold with its well on the tail node, because a
* standard PMOS needs over 1.1 V of gate drive and would starve the tail.
XTP  TP   PB   VDD  VDD  sky130_fd_pr__pfet_01v8     W=16   L=2    ad=4.64 as=4.64 pd=32.58 ps=32.58
XP1  QB   INP  TP   TP   sky130_fd_pr__pfet_01v8_lvt W=16   L=1    ad=4.64 as=4.64 pd=32.58 ps=32.58
XP2  Q    INN  TP   TP   sky130_fd_pr__pfet_01v8_lvt W=16   L=1    ad=4.64 as=4.64 pd=32.58 ps=32.58

* summing diodes
XNL1 Q    Q    VSS  VSS  sky130_fd_pr__nfet_01v8     W=2    L=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
XNL2 QB   QB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2    L=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------
XNO1 O    QB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2    L=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
XPO1 O    O    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
XPO2 X    O    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
XNO2 X    Q    VSS  VSS  sky130_fd_pr__nfet_01v8     W=2    L=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58

* level detector on X
* Its sink follows the Q and QB common-mode current, so that its threshold
* tracks the level of O at either threshold and X needs little swing.
XCSP XB   X    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5  ad=0.24 as=0.24 pd=2.26  ps=2.26
XCN1 XB   Q    VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.5  L=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58
XCN2 XB   QB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.5  L=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
XNI1 XC   XB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XPI1 XC   XB   VDD  VDD  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26
XNI2 OUT  XC   VSS  VSS  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XPI2 OUT  XC   VDD  VDD  sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

* wire load estimate
CWINP INP  VSS  5f
CWINN INN  VSS  5f
CWA1  A1   VSS  3f
CWA2  A2   VSS  3f
CWQ   Q    VSS  5f
CWQB  QB   VSS  5f
CWX   X    VSS  3f
CWOUT OUT  VSS  10f

.ends comparator
