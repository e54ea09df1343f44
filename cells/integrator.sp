* ------------------------------------------------------------------------------
* integrator.sp  two-stage amplifier holding VG at VTL
* ------------------------------------------------------------------------------

.subckt integrator VTL VG INT FB NB PB VDD VSS

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* tail, 2 uA
XMT   TAIL  PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMT2  TAIL  PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58

* input pair, low-threshold so that it works at a common mode of 0.4 V
* Odd counts carry twice the offset, so the pair and its mirror are sized
* for about 2.4 mV at 1 sigma.
XM1   MIR   VG    TAIL  VDD   sky130_fd_pr__pfet_01v8_lvt W=32 L=2   ad=9.28 as=9.28 pd=64.58 ps=64.58
XM2   X     VTL   TAIL  VDD   sky130_fd_pr__pfet_01v8_lvt W=32 L=2   ad=9.28 as=9.28 pd=64.58 ps=64.58

* mirror load
XM3   MIR   MIR   VSS   VSS   sky130_fd_pr__nfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XM4   X     MIR   VSS   VSS   sky130_fd_pr__nfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

* driver, sixteen times the mirror at its length
* The ratio matches the first stage's current density, so it sees no
* systematic offset.
XM6   INT   X     VSS   VSS   sky130_fd_pr__nfet_01v8     W=64 L=2   ad=18.6 as=18.6 pd=128.6 ps=128.6

* load, 16 uA
* Both comparators put up to 2 pF on INT, so the output pole needs this
* current to stay above the loop's crossover.
* The unit is repeated rather than widened, because a wider device falls in
* another model bin and carries about 20% less per micron.
XM7A  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XM7B  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XM7C  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XM7D  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XM7E  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XM7F  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XM7G  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XM7H  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XM7I  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XM7J  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XM7K  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XM7L  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XM7M  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XM7N  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XM7O  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XM7P  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

* Miller capacitor, about 0.5 pF, with a triode nulling resistor
* The resistor was sized near 1/gm of the first-cut driver and was not
* resized with the wider driver. A longer device puts the zero low at ss,
* where the triode resistance rises, and costs margin.
XRZ   X     VDD   ZC    VSS   sky130_fd_pr__nfet_01v8     W=0.42 L=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XCC   ZC    INT   sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* ------------------------------------------------------------------------------
* Lead in the feedback
* ------------------------------------------------------------------------------

* The MIM returns to FB, and INT leads it by I x RL, so each comparator trips
* RL x 1 pF early and cancels the loop delay to first order. The residue is
* read with no current in RL. CB bypasses RL above 1/(RL CB), which keeps the
* feedback capacitive at crossover. Its bottom plate faces INT.
XRL   INT   FB    VSS   sky130_fd_pr__res_high_po W=0.35 L=69.3
XCB   FB    INT   sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* wire load estimate
CWX   X     VSS   5f
CWVG  VG    VSS   5f
CWINT INT   VSS   15f
CWFB  FB    VSS   5f

.ends integrator
