* ------------------------------------------------------------------------------
* comparator.sp  rail-to-rail continuous-time comparator
* ------------------------------------------------------------------------------

.subckt comparator INP INN OUT NB PB VDD VSS

* ------------------------------------------------------------------------------
* NMOS input stage, for inputs near 1.4 V
* ------------------------------------------------------------------------------
* 60 um2 a device, 0.61 mV pair sigma
XTN  TN   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=16   L=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XN1  A1   INP  TN   VSS  sky130_fd_pr__nfet_01v8     W=12   L=5    ad=3.48  as=3.48  pd=24.58  ps=24.58
XN2  A2   INN  TN   VSS  sky130_fd_pr__nfet_01v8     W=12   L=5    ad=3.48  as=3.48  pd=24.58  ps=24.58

* resistor loads, 200 kohm, 0.4 V drop
* Poly loads carry no threshold mismatch and keep A1 and A2 within 0.5 V of
* VDD, so the pair keeps 0.3 V across it at VTH and 1.62 V.
XRA1 VDD  A1   VSS  sky130_fd_pr__res_high_po   W=0.35 L=221.67
XRA2 VDD  A2   VSS  sky130_fd_pr__res_high_po   W=0.35 L=221.67

* ------------------------------------------------------------------------------
* PMOS input stage, for inputs near 0.4 V
* ------------------------------------------------------------------------------
* A standard PMOS needs about 1.2 V of gate drive at 0.4 V and starves its
* tail, so the pair is low threshold, 300 um2 a device, with its well on TP.
XTP  TP   PB   VDD  VDD  sky130_fd_pr__pfet_01v8     W=24   L=2    ad=6.96  as=6.96  pd=48.58  ps=48.58
XP1  B1   INP  TP   TP   sky130_fd_pr__pfet_01v8_lvt W=60   L=5    ad=17.4  as=17.4  pd=120.58 ps=120.58
XP2  B2   INN  TP   TP   sky130_fd_pr__pfet_01v8_lvt W=60   L=5    ad=17.4  as=17.4  pd=120.58 ps=120.58

* resistor loads, 200 kohm, 0.6 V drop
XRB1 B1   VSS  VSS  sky130_fd_pr__res_high_po   W=0.35 L=221.67
XRB2 B2   VSS  VSS  sky130_fd_pr__res_high_po   W=0.35 L=221.67

* ------------------------------------------------------------------------------
* NMOS path second stage
* ------------------------------------------------------------------------------
* While the NMOS pair is off, A1 and A2 sit at VDD and this stage stays on,
* so both of its sides reach O2 through mirrors and cancel there.
XT2N S2N  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=12   L=2    ad=3.48  as=3.48  pd=24.58  ps=24.58
XM2A C1   A1   S2N  VSS  sky130_fd_pr__nfet_01v8     W=10   L=1    ad=2.9   as=2.9   pd=20.58  ps=20.58
XM2B C2   A2   S2N  VSS  sky130_fd_pr__nfet_01v8     W=10   L=1    ad=2.9   as=2.9   pd=20.58  ps=20.58

* mirrors into O2
XDPA C1   C1   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=5    L=1    ad=1.45  as=1.45  pd=10.58  ps=10.58
XMPA C3   C1   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=5    L=1    ad=1.45  as=1.45  pd=10.58  ps=10.58
XDNA C3   C3   VSS  VSS  sky130_fd_pr__nfet_01v8     W=5    L=1    ad=1.45  as=1.45  pd=10.58  ps=10.58
XMNA O2   C3   VSS  VSS  sky130_fd_pr__nfet_01v8     W=5    L=1    ad=1.45  as=1.45  pd=10.58  ps=10.58
XDPB C2   C2   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=5    L=1    ad=1.45  as=1.45  pd=10.58  ps=10.58
XMPB O2   C2   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=5    L=1    ad=1.45  as=1.45  pd=10.58  ps=10.58

* ------------------------------------------------------------------------------
* PMOS path second stage
* ------------------------------------------------------------------------------
* Low-threshold NMOS, because B1 and B2 sit only 0.6 V above VSS. While the
* PMOS pair is off, B1 and B2 fall to VSS and this stage carries no current.
XT2P S2P  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=12   L=2    ad=3.48  as=3.48  pd=24.58  ps=24.58
XQ1  O2   B1   S2P  VSS  sky130_fd_pr__nfet_01v8_lvt W=20   L=0.5  ad=5.8   as=5.8   pd=40.58  ps=40.58
XQ2  D1   B2   S2P  VSS  sky130_fd_pr__nfet_01v8_lvt W=20   L=0.5  ad=5.8   as=5.8   pd=40.58  ps=40.58

* mirror into O2
XDY  D1   D1   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=5    L=1    ad=1.45  as=1.45  pd=10.58  ps=10.58
XMY  O2   D1   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=5    L=1    ad=1.45  as=1.45  pd=10.58  ps=10.58

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
XNI1 XC   O2   VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42
XPI1 XC   O2   VDD  VDD  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24  as=0.24  pd=2.26   ps=2.26
XNI2 OUT  XC   VSS  VSS  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
XPI2 OUT  XC   VDD  VDD  sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58

* wire load estimate
CWINP INP  VSS  5f
CWINN INN  VSS  5f
CWA1  A1   VSS  3f
CWA2  A2   VSS  3f
CWB1  B1   VSS  3f
CWB2  B2   VSS  3f
CWO2  O2   VSS  3f
CWOUT OUT  VSS  10f

.ends comparator
