* ------------------------------------------------------------------------------
* comparator.sp  rail-to-rail continuous-time comparator
* ------------------------------------------------------------------------------

.subckt comparator INP INN OUT NB PB VDD VSS

* ------------------------------------------------------------------------------
* NMOS preamplifier, for inputs near 1.4 V
* ------------------------------------------------------------------------------
* 60 um2 a device, 0.61 mV pair sigma
XTN  TN   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=12   L=2    ad=3.48  as=3.48  pd=24.58  ps=24.58
XN1  A1   INP  TN   VSS  sky130_fd_pr__nfet_01v8     W=20   L=3    ad=5.8   as=5.8   pd=40.58  ps=40.58
XN2  A2   INN  TN   VSS  sky130_fd_pr__nfet_01v8     W=20   L=3    ad=5.8   as=5.8   pd=40.58  ps=40.58

* poly loads, 200 kohm, gain about 8
* The loads are kept low so that A1 and A2 settle in a few ns and never pin
* at a rail, and high enough that the second-stage pairs, the idle one
* included, add little offset. L = 3 um rather than 5 um cuts the
* gate-to-drain charge that a fast ramp pushes into the drains, which reads
* as delay.
XRA1 VDD  A1   VSS  sky130_fd_pr__res_high_po   W=0.35 L=200
XRA2 VDD  A2   VSS  sky130_fd_pr__res_high_po   W=0.35 L=200

* ------------------------------------------------------------------------------
* PMOS preamplifier, for inputs near 0.4 V
* ------------------------------------------------------------------------------
* A standard PMOS needs about 1.2 V of gate drive at 0.4 V and starves its
* tail, so the pair is low threshold, 300 um2 a device.
* Its well is held at VDD through a low-pass filter. With the well on TP the
* gate drive fell to 0.27 V at fs, 1.62 V, 70 C, TP sat only 34 mV above B1
* and B2, and the pair in triode doubled the lower trip's delay. The body
* effect lifts TP by about 0.15 V. Tied to VDD directly, the well carried
* supply ripple onto INT and VTL through the gates (1.6% shift at ff_hot).
XTP  TP   PB   VDD  VDD  sky130_fd_pr__pfet_01v8     W=24   L=2    ad=6.96  as=6.96  pd=48.58  ps=48.58
XP1  B1   INP  TP   NWB  sky130_fd_pr__pfet_01v8_lvt W=100  L=3    ad=29    as=29    pd=200.58 ps=200.58
XP2  B2   INN  TP   NWB  sky130_fd_pr__pfet_01v8_lvt W=100  L=3    ad=29    as=29    pd=200.58 ps=200.58

* well filter, 200 kohm and 0.8 pF, 160 ns
XRW  VDD  NWB  VSS  sky130_fd_pr__res_high_po   W=0.35 L=200
XCW  VSS  NWB  VSS  VSS  sky130_fd_pr__nfet_01v8     W=10   L=10   ad=2.9   as=2.9   pd=20.58  ps=20.58

* poly loads, 200 kohm, on a common 35 kohm leg
* The common leg lifts B1 and B2 to about 0.6 V for the low-threshold second
* stage and adds no differential load.
XRB1 B1   BM   VSS  sky130_fd_pr__res_high_po   W=0.35 L=200
XRB2 B2   BM   VSS  sky130_fd_pr__res_high_po   W=0.35 L=200
XRBC BM   VSS  VSS  sky130_fd_pr__res_high_po   W=0.35 L=35

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* Both pairs share the loads on F1 and F2. The pair of the idle path sees
* equal gates, but its mismatch still steers its current, so both pairs set
* the offset at either threshold. The NMOS-path pair is long, so that it
* steers little while idle at VTL, and the lvt pair is wide, so that it
* outweighs the idle pair there. Neither loads INT.
XT2N S2N  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=8    L=2    ad=2.32  as=2.32  pd=16.58  ps=16.58
XM2A F1   A1   S2N  VSS  sky130_fd_pr__nfet_01v8     W=4    L=1.5  ad=1.16  as=1.16  pd=8.58   ps=8.58
XM2B F2   A2   S2N  VSS  sky130_fd_pr__nfet_01v8     W=4    L=1.5  ad=1.16  as=1.16  pd=8.58   ps=8.58

XT2P S2P  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=8    L=2    ad=2.32  as=2.32  pd=16.58  ps=16.58
XQ2A F1   B1   S2P  VSS  sky130_fd_pr__nfet_01v8_lvt W=8    L=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
XQ2B F2   B2   S2P  VSS  sky130_fd_pr__nfet_01v8_lvt W=8    L=1    ad=2.32  as=2.32  pd=16.58  ps=16.58

* loads, 150 kohm
XRF1 VDD  F1   VSS  sky130_fd_pr__res_high_po   W=0.35 L=150
XRF2 VDD  F2   VSS  sky130_fd_pr__res_high_po   W=0.35 L=150

* ------------------------------------------------------------------------------
* Third stage
* ------------------------------------------------------------------------------
* 3 uA tail for the slew of O3
* The mirror runs at the current density of XM4, so that G3 and O3 sit at
* one voltage at the trip point. A denser mirror moved the lower trip point
* by 2.8 mV at ff_hot.
XT3  S3   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=12   L=2    ad=3.48  as=3.48  pd=24.58  ps=24.58
XM3A G3   F2   S3   VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58  as=0.58  pd=4.58   ps=4.58
XM3B O3   F1   S3   VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58  as=0.58  pd=4.58   ps=4.58
XD3  G3   G3   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=3    L=1    ad=0.87  as=0.87  pd=6.58   ps=6.58
XM3  O3   G3   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=3    L=1    ad=0.87  as=0.87  pd=6.58   ps=6.58

* common-source stage
* O3 cannot fall below S3, so it drives a PMOS that swings O4 rail to rail.
XM4  O4   O3   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
XT4  O4   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=4    L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
XNI1 XC   O4   VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42
XPI1 XC   O4   VDD  VDD  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24  as=0.24  pd=2.26   ps=2.26
XNI2 OUT  XC   VSS  VSS  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
XPI2 OUT  XC   VDD  VDD  sky130_fd_pr__pfet_01v8     W=2    L=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58

.ends comparator
