* ------------------------------------------------------------------------------
* updown_copy.sp  rise and fall copies with their steering switches
* ------------------------------------------------------------------------------

.subckt updown_copy GP SW SWB INTEG IOUT VB VDD VSS

* ------------------------------------------------------------------------------
* Fall copy, sources current
* ------------------------------------------------------------------------------
* Same self-cascoded geometry as the input diode. Drains stay at VG or VB.
XFM   FM    GP    VDD   VDD  sky130_fd_pr__pfet_01v8 W=64 L=16  ad=18.6 as=18.6 pd=128.6 ps=128.6
XFC   FALL  GP    FM    VDD  sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Rise copy, sinks current
* ------------------------------------------------------------------------------
XRM   RM    GP    VDD   VDD  sky130_fd_pr__pfet_01v8 W=64 L=16  ad=18.6 as=18.6 pd=128.6 ps=128.6
XRC   RD    GP    RM    VDD  sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* NMOS mirror, 640 um2 each for matching
* The gates load only RD, and their capacitance to VSS decouples the mirror
* to its own source.
XND   ND    RD    VSS   VSS  sky130_fd_pr__nfet_01v8 W=40 L=16  ad=11.6 as=11.6 pd=80.58 ps=80.58
XNDC  RD    VCN   ND    VSS  sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNO   NO    RD    VSS   VSS  sky130_fd_pr__nfet_01v8 W=40 L=16  ad=11.6 as=11.6 pd=80.58 ps=80.58
XNOC  RISE  VCN   NO    VSS  sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode bias, a quarter copy into a long diode
* The cascodes hold ND and NO at one level whatever RD does. Self-cascoded,
* RD (0.2 to 0.6 V from 1 nA to 1 uA) against RISE at 0.4 V moved the
* ratio by 1.2% over that range. XBM needs no matching, so it is short to
* keep its gate off GP.
XBM   BM    GP    VDD   VDD  sky130_fd_pr__pfet_01v8 W=4  L=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
XBC   VCN   GP    BM    VDD  sky130_fd_pr__pfet_01v8 W=4  L=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
XBN   VCN   VCN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1  L=8   ad=0.29 as=0.29 pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Steering
* ------------------------------------------------------------------------------
* fall copy to IOUT while SW = 1, else to VB
XFON  FALL  SW    IOUT  VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XFOP  FALL  SWB   IOUT  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XFVN  FALL  SWB   VB    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XFVP  FALL  SW    VB    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* rise copy to IOUT while SW = 0, else to VB
XRON  RISE  SWB   IOUT  VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XROP  RISE  SW    IOUT  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRVN  RISE  SW    VB    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRVP  RISE  SWB   VB    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* IOUT park while INTEG = 0
* ------------------------------------------------------------------------------
* INTEG is delayed by about 1.5 ns through long inverters, so the hold switch
* in int_cap opens before the park closes and the park's charge stays off VG.
XD1N  D1    INTEG VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1P  D1    INTEG VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
XD2N  D2    D1    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2P  D2    D1    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
XD3N  PARK  D2    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XD3P  PARK  D2    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
XD4N  PARKB PARK  VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD4P  PARKB PARK  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XPKN  IOUT  PARK  VB    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
XPKP  IOUT  PARKB VB    VDD  sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1

* half-size dummies on IOUT
* The park opens while the hold switch already joins IOUT to VG, so the
* channel charge that it leaves on IOUT would land on VG at every start
* (about 0.4 fC). The dummies take it back as the park opens.
XPDN  IOUT  PARKB IOUT  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDP  IOUT  PARK  IOUT  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends updown_copy
