* ------------------------------------------------------------------------------
* int_cap.sp  integration capacitor with reset and hold switches
* ------------------------------------------------------------------------------

.subckt int_cap VG INT IOUT RST INTEG VB VDD VSS

* ------------------------------------------------------------------------------
* Capacitor
* ------------------------------------------------------------------------------

* 1.00 pF at tt, (W + 0.15) x (L + 0.15) x 2 fF/um2
* The top plate (c0) faces VG, so the bottom-plate parasitic loads INT,
* which the integrator drives.
XC1   VG    INT   sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------

* RSTB is the complement and RSTD the buffered true level. RSTB2 and RSTD2
* repeat them one and two stages later, so that the INT side and the park
* act only after the VG side is open.
XIR1N RSTB  RST   VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIR1P RSTB  RST   VDD   VDD   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIR2N RSTD  RSTB  VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIR2P RSTD  RSTB  VDD   VDD   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIR3N RSTB2 RSTD  VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIR3P RSTB2 RSTD  VDD   VDD   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIR4N RSTD2 RSTB2 VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIR4P RSTD2 RSTB2 VDD   VDD   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XIH1N HLDB  INTEG VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIH1P HLDB  INTEG VDD   VDD   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIH2N HLD   HLDB  VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIH2P HLD   HLDB  VDD   VDD   sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Reset T-switch
* ------------------------------------------------------------------------------

* VG side, kept small because only its charge reaches VG
XRGN  VG    RSTD  MID   VSS   sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XRGP  VG    RSTB2 MID   VDD   sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* dummies on VG
* The INT side still holds MID while the VG side opens, so the switch charge
* divides between VG and MID. The dummies and the switch width are balanced
* for the drawn cell, whose coupling from MID to RSTD (about 0.9 fF) returns
* some of the charge that the schematic alone leaves on VG.
XRDN  VG    RSTB2 VG    VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRDP  VG    RSTD  VG    VDD   sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INT side
XRIN  MID   RSTD2 INT   VSS   sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIP  MID   RSTB2 INT   VDD   sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* middle node parked at VB while open
XRPN  MID   RSTB2 VB    VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRPP  MID   RSTD2 VB    VDD   sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Hold switch
* ------------------------------------------------------------------------------

XHN   IOUT  HLD   VG    VSS   sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
XHP   IOUT  HLDB  VG    VDD   sky130_fd_pr__pfet_01v8 W=0.75 L=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08

* dummies on VG, balanced by the switch width (0.75 um)
* This balance holds only while IOUT floats as the gate opens. The copy must
* park IOUT at VB no earlier than 1 ns after INTEG falls, because an earlier
* park pushes its own channel charge onto VG (about 0.6 fC per ns early).
XHDN  VG    HLDB  VG    VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHDP  VG    HLD   VG    VDD   sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends int_cap
