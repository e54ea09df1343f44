* ------------------------------------------------------------------------------
* copy_harness.sp  input stage and copy with bench sources
* ------------------------------------------------------------------------------
* The including deck drives VSUPPLY (VDDS to 0), IPH (PDJ to VSS), VSWS (the
* steering level at SWS) and VIOUTS (the IOUT level).

.include $ROOT/cells/input_stage.sp
.include $ROOT/cells/updown_copy.sp

* supply, 0.5 ohm each side
RVDD     VDDS    VDD     0.5
RVSS     VSS     0       0.5

* diode bias, 1 kohm and 10 pF
VVB      VBS     0       0.4
RVB      VBS     VB      1k
CVB      VB      0       10p

* photodiode, 50 x 50 um
XPD      VSS     PDJ     sky130_fd_pr__photodiode area=2500 perim=200
VPDSENSE PD      PDJ     0

* tester idle at 0 V through 100 Mohm, test mode off
RATEST   ATEST   0       100Meg
CATEST   ATEST   0       10p
VTM      TMS     0       0
RTM      TMS     TM      1k

* steering and hold, driven as bounce_latch and int_cap would
* SWB is the bench's own complement through a kit inverter.
RSW      SWS     SW      1k
XSWN     SWB     SW      VSS     VSS  sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XSWP     SWB     SW      VDD     VDD  sky130_fd_pr__pfet_01v8 W=3   L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
VINTEG   INTEGS  0       {vdd}
RINTEG   INTEGS  INTEG   1k

* IOUT held as the integrator holds VG
VIOUTS   IOUTS   0       0.4
VIOUT    IOUTS   IOUT    0

* blocks
XIN      PD ATEST TM VB GP VDD VSS            input_stage
XCOPY    GP SW SWB INTEG IOUT VB VDD VSS      updown_copy
