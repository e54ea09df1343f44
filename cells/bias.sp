* ------------------------------------------------------------------------------
* bias.sp  reference current to N and P gate biases
* ------------------------------------------------------------------------------
* NB sets 1 uA in each nfet_01v8 W=4 L=2 with its source at VSS, and PB sets
* 1 uA in each pfet_01v8 W=4 L=2 with its source at VDD. Consumers repeat the
* unit device for larger currents, so both nets carry only gate load.

.subckt bias IBIAS NB PB VDD VSS

* reference diode at the pin
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* P bias, 1 uA
XMN1 PB    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 PB    PB    VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* N bias, 1 uA, a diode of its own to keep tail kicks off the pin
XMP2 NB    PB    VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 NB    NB    VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate decoupling, about 7 pF on PB and 0.8 pF on NB
* PB rides on VDD and NB on VSS, so supply ripple leaves every tail's
* gate-source voltage unchanged. PB carries the drain overlap of every PMOS
* source, and with 0.8 pF it followed a 10 MHz ripple by only 0.91, which
* modulated the comparators' PMOS tails and moved INT.
XCP  VDD   PB    VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCP2 VDD   PB    VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCN  VSS   NB    VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire load estimate
CWNB NB VSS 20f
CWPB PB VSS 20f

.ends bias
