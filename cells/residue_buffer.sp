* ------------------------------------------------------------------------------
* residue_buffer.sp  rail-to-rail unity follower with class-AB output
* ------------------------------------------------------------------------------

.subckt residue_buffer INP OUT NB PB VDD VSS

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------

* NMOS tail, 3 uA
XTNA  TN    NB    VSS   VSS   sky130_fd_pr__nfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XTNB  TN    NB    VSS   VSS   sky130_fd_pr__nfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XTNC  TN    NB    VSS   VSS   sky130_fd_pr__nfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58

* PMOS tail, 3 uA
XTPA  TP    PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XTPB  TP    PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XTPC  TP    PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58

* NMOS pair, on above about 0.6 V
* The residue takes the offset at 0.4 V, on the PMOS pair, less that at 1.4 V,
* on the NMOS pair, so both pairs and the mirror are sized for matching.
XN1   FP1   OUT   TN    VSS   sky130_fd_pr__nfet_01v8_lvt W=20 L=2   ad=5.8  as=5.8  pd=40.58 ps=40.58
XN2   FP2   INP   TN    VSS   sky130_fd_pr__nfet_01v8_lvt W=20 L=2   ad=5.8  as=5.8  pd=40.58 ps=40.58

* PMOS pair, on below about 0.9 V
* The pair sits in its own well on TP. With the well at VDD the body effect
* moved TP with supply ripple, and the gate capacitance carried it onto INT.
XP1   FN1   OUT   TP    TP    sky130_fd_pr__pfet_01v8_lvt W=40 L=2   ad=11.6 as=11.6 pd=80.58 ps=80.58
XP2   FN2   INP   TP    TP    sky130_fd_pr__pfet_01v8_lvt W=40 L=2   ad=11.6 as=11.6 pd=80.58 ps=80.58

* ------------------------------------------------------------------------------
* Summing stage
* ------------------------------------------------------------------------------

* top sources, 3 uA each
XS1A  FP1   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XS1B  FP1   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XS1C  FP1   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XS2A  FP2   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XS2B  FP2   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XS2C  FP2   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58

* cascodes
XC1   A     VCP   FP1   VDD   sky130_fd_pr__pfet_01v8     W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC2   C     VCP   FP2   VDD   sky130_fd_pr__pfet_01v8     W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC3   B     VCN   FN1   VSS   sky130_fd_pr__nfet_01v8     W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC4   D     VCN   FN2   VSS   sky130_fd_pr__nfet_01v8     W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bottom mirror, input on the left branch
XM1   FN1   B     VSS   VSS   sky130_fd_pr__nfet_01v8     W=8  L=4   ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2   FN2   B     VSS   VSS   sky130_fd_pr__nfet_01v8     W=8  L=4   ad=2.32 as=2.32 pd=16.58 ps=16.58

* floating current source, left branch
XF1   B     VBP   A     VDD   sky130_fd_pr__pfet_01v8_lvt W=4  L=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
XF2   A     VBN   B     VSS   sky130_fd_pr__nfet_01v8_lvt W=2  L=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58

* class-AB control, right branch
XF3   D     VBP   C     VDD   sky130_fd_pr__pfet_01v8_lvt W=4  L=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
XF4   C     VBN   D     VSS   sky130_fd_pr__nfet_01v8_lvt W=2  L=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

* about 10 to 14 uA quiescent
XOP   OUT   C     VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
XON   OUT   D     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58

* Miller capacitors, about 1.07 pF each
XCM1  C     OUT   sky130_fd_pr__cap_mim_m3_1 W=23 L=23
XCM2  D     OUT   sky130_fd_pr__cap_mim_m3_1 W=23 L=23

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* class-AB stacks, replicas of the control device and a 1/7 output device
XBN   VBN   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XBN1  VBN   VBN   VBN0  VSS   sky130_fd_pr__nfet_01v8_lvt W=2  L=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
XBN2  VBN0  VBN0  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=3  L=0.5 ad=0.87 as=0.87 pd=6.58  ps=6.58
XBP   VBP   NB    VSS   VSS   sky130_fd_pr__nfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XBP1  VBP   VBP   VBP0  VDD   sky130_fd_pr__pfet_01v8_lvt W=4  L=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
XBP2  VBP0  VBP0  VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=9  L=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58

* cascode gates
* The long diodes leave about 0.2 V across the mirror and 0.25 V across the
* top sources.
XBC   VCN   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XBC1  VCN   VCN   VSS   VSS   sky130_fd_pr__nfet_01v8     W=1  L=8   ad=0.29 as=0.29 pd=2.58  ps=2.58
XBD   VCP   NB    VSS   VSS   sky130_fd_pr__nfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XBD1  VCP   VCP   VDD   VDD   sky130_fd_pr__pfet_01v8     W=1  L=4   ad=0.29 as=0.29 pd=2.58  ps=2.58

* wire and well load estimate
CWINP INP   VSS   10f
CWTP  TP    VSS   40f
CWOUT OUT   VSS   20f
CWC   C     VSS   5f
CWD   D     VSS   5f

.ends residue_buffer
