* ------------------------------------------------------------------------------
* bounce_latch.sp  gated NAND latch with metastability filter
* ------------------------------------------------------------------------------

.subckt bounce_latch UP DOWN RST INTEG SW SWB VDD VSS

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------
* RST to active low
XRN  RSTN  RST   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP  RSTN  RST   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* INTEG buffer
XGN1 INTN  INTEG VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGP1 INTN  INTEG VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGN2 INTB  INTN  VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGP2 INTB  INTN  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Gated inputs
* ------------------------------------------------------------------------------
* SETN = NAND(UP, INTB, RSTN)
XSN1 SETN  UP    S1    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
XSN2 S1    INTB  S2    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
XSN3 S2    RSTN  VSS   VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
XSP1 SETN  UP    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSP2 SETN  INTB  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSP3 SETN  RSTN  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* CLRN = NAND(DOWN, INTB)
XCN1 CLRN  DOWN  C1    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCN2 C1    INTB  VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCP1 CLRN  DOWN  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCP2 CLRN  INTB  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* LQ = NAND(SETN, LQB)
XLN1 LQ    SETN  L1    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLN2 L1    LQB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLP1 LQ    SETN  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLP2 LQ    LQB   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* LQB = NAND(CLRN, LQ, RSTN)
XMN1 LQB   CLRN  M1    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
XMN2 M1    LQ    M2    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
XMN3 M2    RSTN  VSS   VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
XMP1 LQB   CLRN  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 LQB   LQ    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP3 LQB   RSTN  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Metastability filter
* ------------------------------------------------------------------------------
* GSET rises only once LQ exceeds LQB by a PMOS threshold, and GCLR the
* other way round, so a latch that hovers or falls back releases both and
* the output latch below keeps its state.
XFSP GSET  LQB   LQ    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XFSN GSET  LQB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFCP GCLR  LQ    LQB   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XFCN GCLR  LQ    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output latch, OQ = NOR(GCLR, OQB), OQB = NOR(GSET, OQ)
XON1 OQ    GCLR  VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XON2 OQ    OQB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOP1 O1    GCLR  VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XOP2 OQ    OQB   O1    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XOM1 OQB   GSET  VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOM2 OQB   OQ    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOQ1 O2    GSET  VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XOQ2 OQB   OQ    O2    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
* SW from OQ
XDN1 SWD   OQ    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP1 SWD   OQ    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN2 SW    SWD   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XDP2 SW    SWD   VDD   VDD  sky130_fd_pr__pfet_01v8 W=3    L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* SWB from OQB
XEN1 SWBD  OQB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEP1 SWBD  OQB   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEN2 SWB   SWBD  VSS   VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XEP2 SWB   SWBD  VDD   VDD  sky130_fd_pr__pfet_01v8 W=3    L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire load estimate
CWLQ   LQ    VSS  3f
CWLQB  LQB   VSS  3f
CWSW   SW    VSS  15f
CWSWB  SWB   VSS  15f

.ends bounce_latch
