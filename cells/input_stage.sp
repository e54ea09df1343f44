* ------------------------------------------------------------------------------
* input_stage.sp  current-mirroring photodiode input with test switch
* ------------------------------------------------------------------------------

.subckt input_stage PD ATEST TM VB GP VDD VSS

* ------------------------------------------------------------------------------
* Test-mode control
* ------------------------------------------------------------------------------
XTIN  TMB   TM    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTIP  TMB   TM    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTDN  TMD   TMB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTDP  TMD   TMB   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Photodiode T-switch, closed while TM = 0
* ------------------------------------------------------------------------------
* Both halves see no voltage when closed, so they are kept small to hold the
* junction leakage on IN under a fraction of a pA.
XSAN  PD    TMB   PDM   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSAP  PD    TMD   PDM   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSBN  PDM   TMB   IN    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSBP  PDM   TMD   IN    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* middle parked at VB while open
* A lit, isolated diode pulls PD below VSS and turns the outer NMOS on. Its
* current is then drawn from VB through the park, never from IN.
XSMN  PDM   TMD   VB    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSMP  PDM   TMB   VB    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Tester T-switch, closed while TM = 1
* ------------------------------------------------------------------------------
* Parking ATM at VB keeps the 0.4 V across the outer half while the tester
* holds ATEST near 0 V, so the inner half carries no leakage into IN.
XTAN  ATEST TMD   ATM   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTAP  ATEST TMB   ATM   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTBN  ATM   TMD   IN    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTBP  ATM   TMB   IN    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTMN  ATM   TMB   VB    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTMP  ATM   TMD   VB    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Current-mirroring core
* ------------------------------------------------------------------------------
* PMOS diode, the reference of both copies
* Self-cascoded with the copies' geometry, so the copy ratio holds while GP
* and the copy drains sit at different voltages. The 1024 um2 gate is set by
* matching, and it is most of the start-up charge on GP.
XP1M  P1M   GP    VDD   VDD  sky130_fd_pr__pfet_01v8 W=64 L=16  ad=18.6 as=18.6 pd=128.6 ps=128.6
XP1C  GP    GP    P1M   VDD  sky130_fd_pr__pfet_01v8 W=16 L=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58

* quarter copy into the NMOS diode
* Its ratio only sets how closely IN follows VB, so it is small to keep
* charge off GP.
XP2M  P2M   GP    VDD   VDD  sky130_fd_pr__pfet_01v8 W=16 L=16  ad=4.64 as=4.64 pd=32.58 ps=32.58
XP2C  NG    GP    P2M   VDD  sky130_fd_pr__pfet_01v8 W=4  L=1   ad=1.16 as=1.16 pd=8.58  ps=8.58

* NMOS pair, one quarter, holding IN at VB
XN1   NG    NG    VB    VSS  sky130_fd_pr__nfet_01v8 W=2  L=4   ad=0.58 as=0.58 pd=4.58  ps=4.58
XN2   GP    NG    IN    VSS  sky130_fd_pr__nfet_01v8 W=8  L=4   ad=2.32 as=2.32 pd=16.58 ps=16.58

* NG decoupled to VB, about 0.5 pF
XCNG  VB    NG    VB    VSS  sky130_fd_pr__nfet_01v8 W=8  L=8   ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends input_stage
