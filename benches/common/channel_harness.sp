* ------------------------------------------------------------------------------
* channel_harness.sp  bench sources and logic around the channel
* ------------------------------------------------------------------------------
* The including deck drives the stimulus: VRIPPLE (VDDR to VDDS), IPH
* (photocurrent, PDJ to VSS), IATEST (tester current, ATESTN to 0), VTM
* (TMS), VSTART (STARTA) and VCLKRATE (CLKRATE, 1 for 20 MHz, 0 for a
* 1 kHz idle clock).

.include $ROOT/cells/leap_bounce.sp

* solver
* gmin is lowered because the default 1e-12 S across every junction draws
* several pA from VG and the input node, as much as the dim signal.
* trtol is set below the 1 that ngspice uses with XSPICE devices, because a
* latch that flips within one step after a long one changes its charges only
* at the newest point, which the truncation test does not see. At trtol = 1
* such flips were accepted about 10 ns before a turn (failure notes, section
* 19.1). Every conversion record counts the SW edges that no comparator pulse
* explains.
.options gmin=1e-15 method=gear trtol=0.3

* supply, 0.5 ohm each side
* the deck places VRIPPLE between VDDR and VDDS
VSUPPLY  VDDS    0       {vdd}
RVDD     VDDR    VDD     0.5
RVSS     VSS     0       0.5

* references, 1 kohm and 10 pF each
VVB      VBS     0       0.4
RVB      VBS     VB      1k
CVB      VB      0       10p
VVTL     VTLS    0       0.4
RVTL     VTLS    VTL     1k
CVTL     VTL     0       10p
VVTH     VTHS    0       1.4
RVTH     VTHS    VTH     1k
CVTH     VTH     0       10p

* bias current into the pin
IIBIAS   VDD     IBIAS   1u
RIBIAS   VDD     IBIAS   10Meg
CIBIAS   VDD     IBIAS   0.2p

* photodiode, 50 x 50 um
* VPDSENSE carries the photocurrent and the junction's dark current
XPD      VSS     PDJ     sky130_fd_pr__photodiode area=2500 perim=200
VPDSENSE PD      PDJ     0

* The input stage settles only through the diode current, so the operating
* point must be the settled one, with PD at VB. A search that falls back to a
* pseudo-transient can leave PD far from it (0.29 V at sf, 1.98 V, 70 C with
* the KLU solver, failure notes, section 19.5), and rebuild.py rejects such
* a log.
.nodeset v(PD)=0.4 v(PDJ)=0.4

* tester at ATEST, held near 0 V through 100 Mohm when idle
VATSENSE ATEST   ATESTN  0
RATEST   ATESTN  0       100Meg
CATEST   ATESTN  0       10p

* test mode, 1 kohm
RTM      TMS     TM      1k

* residue load
CRES     RES     0       5p

* channel
XDUT     VDD VSS PD ATEST TM VB VTL VTH IBIAS RES RST INTEG SW leap_bounce

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* CLK reaches only the logic, so it stays an event-driven source and the
* analog solver pays for the bounces, not for the clock edges. Between
* conversions the deck may slow it to 1 kHz, since the logic only waits
* for START there. The oscillator follows its control at once, so the
* decks raise it 3 us before START. Each idle edge is a breakpoint, and at
* 100 kHz a 50 ms wait cost about 85 s of CPU time.
ACLK     CLKRATE CLKD    clock20
.model clock20 d_osc cntl_array=[0 0.5 1] freq_array=[1k 1k 20Meg]

* clock ticks on an analog node
* Each rising CLK edge is a breakpoint, so every step that the logic can act
* in ends on its edge, and the step stays under a clock period while the
* clock is fast. The Icarus co-simulation cannot back up past a rejected
* step, and runs without these breakpoints stopped on time reversals. The
* logic acts on rising edges only, so the divider leaves the falling ones out
* and halves the points of a quiet ramp.
ADIV     CLKD    CLKDIV  rising
.model rising d_fdiv div_factor=2 high_cycles=1 rise_delay=1e-12 fall_delay=1e-12
ACLKTICK [CLKDIV] [CLKTICK] fromlogic
RCLKTICK CLKTICK 0       1Meg

* system reset
VRSTN    RSTNA   0       PWL(0 0 0.5u 0 0.501u {vdd})

AIN      [STARTA RSTNA SW] [STARTD RSTND SWD] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2}

ALOGIC   [CLKD STARTD RSTND SWD] [RSTD INTEGD DONED MAXD C7 C6 C5 C4 C3 C2 C1 C0] bounce_logic
.model bounce_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/bounce_logic"]

AOUT     [RSTD INTEGD] [RST INTEG] fromlogic
AFLAGS   [DONED MAXD C7 C6 C5 C4 C3 C2 C1 C0] [DONE MAX COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
