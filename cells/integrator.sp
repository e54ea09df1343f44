* ------------------------------------------------------------------------------
* integrator.sp  two-stage amplifier holding VG at VTL
* ------------------------------------------------------------------------------

.subckt integrator VTL VG INT FB NB PB VDD VSS

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* tail, 3 uA
* The tail over the Miller capacitor sets the slew rate, 6 V/us. Above full
* scale INT must ramp faster than the light's slope so that the bounces keep
* rising past 255, and with 2 uA a 4 uA input read 254 at tt.
XMT1  TAIL  PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMT2  TAIL  PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMT3  TAIL  PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58

* input pair, low-threshold so that it works at a common mode of 0.4 V
* Odd counts carry twice the offset, so the pair and its mirror are sized
* for about 2.4 mV at 1 sigma.
* The pair sits in its own well on TAIL. With the well at VDD the body effect
* moved TAIL by about a third of any supply ripple, and the gate capacitance
* carried it onto VG faster than the loop could answer.
XM1   MIR   VG    TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt W=32 L=2   ad=9.28 as=9.28 pd=64.58 ps=64.58
XM2   X     VTL   TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt W=32 L=2   ad=9.28 as=9.28 pd=64.58 ps=64.58

* mirror load, low threshold
* The pair's source sits one low-threshold gate drive above VG, which falls to
* 0.27 V at fs, 1.62 V, 70 C. Over a standard mirror at 0.59 V the pair had
* 0.08 V and ran in triode, which halved the first stage's gain and the
* loop's unity-gain frequency. The low-threshold mirror sits about 0.11 V
* lower.
XM3   MIR   MIR   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=6  L=2   ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4   X     MIR   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=6  L=2   ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

* driver, 0.25 uA/um at the mirror's length and threshold
* The density matches the mirror's, so the first stage sees no systematic
* offset. Two W = 64 um units carry 16 uA each at tt.
XM6A  INT   X     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=64 L=2   ad=18.6 as=18.6 pd=128.6 ps=128.6
XM6B  INT   X     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=64 L=2   ad=18.6 as=18.6 pd=128.6 ps=128.6

* load, 32 uA
* The load is the only pull-up, and above full scale it must source the rise
* copy's current as well as slew INT, its loads and the Miller capacitor at
* the first stage's slew rate. With 16 uA the rise ramp slowed as the light
* grew and a bright input read fewer bounces than full scale.
* The unit is repeated rather than widened, because a wider device falls in
* another model bin and carries about 20% less per micron.
XL01  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL02  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL03  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL04  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL05  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL06  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL07  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL08  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL09  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL10  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL11  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL12  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL13  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL14  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL15  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL16  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL17  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL18  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL19  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL20  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL21  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL22  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL23  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL24  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL25  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL26  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL27  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL28  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL29  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL30  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL31  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XL32  INT   PB    VDD   VDD   sky130_fd_pr__pfet_01v8     W=4  L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

* Miller capacitor, about 0.5 pF, with a triode nulling resistor
* At ss the triode resistance rises and puts the zero near the crossover,
* which carried the loop out to 13 MHz with 35 degrees at 3 uA of tail. At
* twice the first cut's width the zero stays above the crossover.
XRZ   X     VDD   ZC    VSS   sky130_fd_pr__nfet_01v8     W=0.84 L=1   ad=0.24 as=0.24 pd=2.26 ps=2.26
XCC   ZC    INT   sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* ------------------------------------------------------------------------------
* Lead in the feedback
* ------------------------------------------------------------------------------

* The MIM returns to FB, and INT leads it by I x RL, so each comparator trips
* RL x 1 pF early and cancels the loop delay to first order. The residue is
* read with no current in RL. CB bypasses RL above 1/(RL CB), which keeps the
* feedback capacitive at crossover. Its bottom plate faces INT.
XRL   INT   FB    VSS   sky130_fd_pr__res_high_po W=0.35 L=60.4
XCB   FB    INT   sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* wire and well load estimate
CWX   X     VSS   5f
CWTL  TAIL  VSS   40f
CWVG  VG    VSS   5f
CWINT INT   VSS   15f
CWFB  FB    VSS   5f

.ends integrator
