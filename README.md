# LEAP-BOUNCE

LEAP-BOUNCE is a light-to-digital channel on SKY130 at 1.8 V (1.62 to 1.98 V,
0 to 70 C) for the ambient-light input of a microcontroller that shares its
supply. It turns a photodiode current of 200 pA to 1 uA into an 8-bit bounce
count and a residue voltage in one integration of 2000 clock periods (100 us
at 20 MHz), which ends early above full scale.

## 1 Design

A current-mirroring input stage holds the photodiode at VB and copies its
current. The copy is integrated on a 1 pF MIM capacitor in the feedback of an
amplifier that holds VG at VTL, so INT ramps up from 0.4 V. At 1.4 V the upper
comparator sets the bounce latch and SW swaps the rise copy for the fall copy,
and at 0.4 V the lower comparator swaps it back. The logic counts SW edges
(k) and the residue r is RES during hold less RES at the end of SETTLE. The
charge is rebuilt as VR = k + r for even k and VR = k + 1 - r for odd k, and the
current is 1 pF x VR / 100 us.

```
 PD --[T-switch, TM=0]--+
                        +--> input_stage ==GP==> updown_copy --IOUT--> int_cap --VG--> integrator --INT--+--> comparator (VTH) --+
 ATEST -[T-switch, TM=1]+                           ^  SW                                                +--> comparator (VTL) --+--> bounce_latch --SW--+
                                                    |                                                     +--> residue_buffer --> RES                     |
 IBIAS --> bias --> amplifiers and comparators      +---------------- SW, INTEG, RST <-- bounce_logic (CLK, START, RST_N) <------------------------------+
                                                                                          --> COUNT[7:0], MAX, DONE
```

The loop from INT through a comparator, the latch and the steering switch to
the integrator's response takes several tens of ns, so every traversal would
run past its threshold by the slope times that delay. A res_high_po lead
resistor in series with the MIM, bypassed by a second 1 pF MIM, makes INT lead
the capacitor voltage by I x R, so each comparator trips R x 1 pF early and
cancels the delay to first order. The residue is read in HOLD with no current
in the resistor. The lead follows the resistor and MIM corners while the
delay does not, so the cancellation is exact only near tt.

Above full scale (about 2.3 uA at ff_hot and 2.95 uA at ss_cold) the count
saturates at 255 and MAX is set. The integrator's first stage slews at
6 V/us and its 32 uA load sources the rise copy while slewing INT, so INT
keeps bouncing faster than 255 times in 100 us for brighter light. The
counter flags SW edge 257, after which MAX is certain, and the flag ends the
integration early, so the channel does not slew and toggle for the rest of
the 100 us. Inputs of 3, 4 and 10 uA read MAX at every corner.

TM must be stable 0.2 ms before START when test mode is entered. After TM
falls, and after power-up, START must wait the input start-up time (50 ms at
200 pA), because the input stage recovers only through the diode current.

The blocks are hand-written SPICE subcircuits in cells/, one a file, and the
logic is SystemVerilog in logic/, run inside the channel testbenches through
ngspice's d_cosim with Icarus.

A cross-coupled latch can flip in ngspice within one time step with no input
moving, which the truncation test does not see. Every conversion record
therefore counts the UP pulses that began while SW was low, the DOWN pulses
that began while SW was high and the SW edges of INTEGRATE, and each channel
testbench holds the edges that no pulse explains at zero (rows
unexplained_turns_BENCH). The channel harness runs ngspice at trtol = 0.3,
under which no such edge was seen at the CI corners, and one at the corner
crossings, at fs, 1.98 V, 70 C (failure notes, section 19).

A real-number SystemVerilog model of the analog channel (model/) takes its
parameters from short block simulations at the corner it is run at: the copy
ratios, the loop delay at two slopes, the trip offsets, the integrator's slope
error, the leakage, C and the lead, and the reset and hold charges. Its
command testbench `model` runs those blocks, the model around bounce_logic in
Icarus and its own transistor conversions at 10 nA, 100 nA and 1 uA, and
compares the rebuilt currents. The model carries the full range sweep, the
MAX threshold and the mismatch samples at the dim end (`make model-sweeps`).

bounce_logic has a self-checking testbench around the model and a reset test
in Icarus (command testbench `logic`), and goes through the stock OpenROAD
flow on sky130hd with slow and fast Liberty corners and a 5% derate
(flow/). `make build` routes it, and the command testbench `flow` times the
routed block. Its sequencer and capture registers run on a gated copy of CLK
that pulses once in 8 cycles during a conversion and stops between
conversions, to save supply current.

The input stage, the up/down copy, int_cap and the comparator are drawn by
one klayout.db script, layout/core.py. Each has a configuration of its own in
signoff/ (DRC in the kit's KLayout deck and in Magic, LVS, and its locked row
on the extracted cell), and the channel testbenches simulate their
extractions. That KLayout deck checks the npc around a poly contact only
inside areaid:core, and the poly around it not at all, so the unit test
tests/test_layout.py measures both kit rules (licon.15, licon.8) on every
drawn leaf. The copy mirrors are common-centroid with dummies, and the
comparator's input pairs are interdigitated with dummies at the row ends.
The layout plots in doc/ are generated from the GDS.

## 2 Results

The table below gives the worst figure over the tt, ss_cold and ff_hot corners
from the `signoff run signoff/leap_bounce.toml` of the CI run on commit
0c01dab, with the input stage, the up/down copy, int_cap and both comparators
extracted (capacitance only) and every other block on its schematic (signoff
labels such rows "schematic"). Mismatch rows are 30 fixed-seed samples at tt,
and the thirteen rows of unexplained turns are merged into one. Limits are
those of the specification and the project's own rows, and the datasheet in
doc/ gives every row at every corner. That run ended SIGNOFF OPEN: 64 of its
67 spec items passed, and the three missed rows are on the pending list. The
whole CI run used 225 CPU-minutes in 42 minutes on 8 cores. Against 200
CPU-minutes and 30 minutes the run time is on the pending list (the testbench
run times document).

| Row | Limit | Worst | Status |
|---|---|---|---|
| rebuilt current over diode current at 100 nA, typical corner | at least 0.95, at most 1.05 | 0.99552 (tt) | met |
| rebuilt current over diode current at 100 nA; the window holds the MIM corners (11.5%) and the copy ratio | at least 0.8, at most 1.2 | 1.1257 (ff_hot) | met |
| error at 1 nA, core extracted once drawn | at least -3, at most 3 | 0.18181 % (ss_cold) | met |
| error at 10 nA, core extracted once drawn | at least -3, at most 3 | 0.22837 % (ff_hot) | met |
| error at 1 uA, core extracted once drawn | at least -3, at most 3 | 2.3585 % (ss_cold) | met |
| error at 200 pA and 70 C | at least -10, at most 10 | 0.66468 % (ss_cold temp=70) | met |
| shift of the 100 nA result under a 50 mV, 10 MHz square ripple on VDD with 2 ns edges | at least -1, at most 1 | 0.34959 % (ff_hot) | met |
| stretch goal for the ripple shift | at least -0.3, at most 0.3 | 0.34959 % (ff_hot) | missed (stretch) at the testbench's ripple phase, met at two of four phases at ff_hot (the datasheet, section 4) |
| worst settling to 1 mV into 5 pF for inputs from 0.35 to 1.45 V | at most 2 | 1.1523 us (ss_cold) | met |
| residue buffer loop phase margin into 5 pF, worst over its input range | at least 50 | 57.882 deg (ss_cold) | met |
| integrator amplifier phase margin, worst of the reset and integrate feedback | at least 50 | 56.379 deg (ff_hot) | met |
| time from a VDD ramp until the rise copy is within 1% of the diode current at 200 pA | at most 50 | 44.067 ms (ss_cold) | met |
| 20 nA tester current at ATEST against the normal-mode 100 nA line | at least -3, at most 3 | -0.1607 % (tt) | met |
| 500 nA tester current at ATEST against the normal-mode 100 nA line | at least -3, at most 3 | 0.79051 % (ss_cold) | met |
| VDD current averaged over the integration at 1 uA input | at most 120 | 112.89 uA (tt) | met |
| upper minus lower trip point, less the 1 V threshold difference | at least -6, at most 6 | 3.1476 mV (tt, 3sigma of 30 samples) | met |
| down copy over up copy, less one, at 100 nA | at least -3, at most 3 | 2.0112 % (tt, 3sigma of 30 samples) | met |
| model rebuilt current against the transistors at 10 nA | at least -2, at most 2 | 0.064269 % (ff_hot) | met |
| model rebuilt current against the transistors at 100 nA | at least -2, at most 2 | 0.033448 % (ff_hot) | met |
| model rebuilt current against the transistors at 1 uA | at least -2, at most 2 | -0.14106 % (ff_hot) | met |
| model error at 20 pA and 27 C | at least -10, at most 10 | -54.457 % (tt) | missed (stretch) |
| failed checks of the self-checking bench | at most 0 | 0 (tt) | met |
| outputs unknown after reset | at most 0 | 0 (tt) | met |
| violations after detailed routing | at most 0 | 0 (tt) | met |
| worst setup slack over the slow and fast corners | at least 0 | 19.591 ns (tt) | met |
| worst hold slack over the slow and fast corners | at least 0 | 0.2091 ns (tt) | met |
| 3, 4 and 10 uA on transistors read MAX | at least 1 | 1 (tt bright=3u) | met |
| 200 pA at 70 C after a 1 uA conversion and the input start-up time, against a fresh 200 pA | at least -3, at most 3 | -0.092995 % (tt temp=70) | met |
| 1 nA after a 1 uA conversion against a fresh 1 nA | at least -1, at most 1 | -0.044418 % (ss_cold) | met |
| no photocurrent gives no bounce | at most 0 | 0 (tt) | met |
| rebuilt current in darkness on the line through the 100 nA result, less the diode's own dark current; 0.2 fC at the end of SETTLE and at hold, and 1 pA of leakage on VG and on the input node | at least -6, at most 6 | -1.9681 pA (tt) | met |
| 15 nA ends on one bounce | at least 1, at most 1 | 1 (tt) | met |
| 35 nA ends on three bounces | at least 3, at most 3 | 3 (tt) | met |
| error at 15 nA (odd count) against the 100 nA line | at least -3, at most 3 | 0.22664 % (ff_hot) | met |
| error at 35 nA (odd count) against the 100 nA line | at least -3, at most 3 | 0.17456 % (ff_hot) | met |
| 200 pA after a 500 nA test and the stated wait, against a fresh 200 pA | at least -3, at most 3 | -0.64548 % (ss_cold) | met |
| time from a step of the light from 1 uA to 200 pA until the rise copy is within 1% of its final current | at most 50 | 5.9828 ms (tt) | met |
| ATEST pin current less the programmed current; the tester's 100 Mohm at 0.4 V draws 4 nA | at least 3.5, at most 4.5 | 3.9792 nA (ff_hot) | met |
| spread of each copy's ratio to the diode current from 1 nA to 1 uA | at most 1 | 0.27124 % (ss_cold) | met |
| lower of the two copies' ratios to the diode current at 4 uA, IOUT from 0.35 to 0.45 V | at least 0.95 | 0.99796 (ss_cold) | met |
| capacitance over 0.43 to 0.5 V against the full 0.43 to 1.4 V sweep | at least -0.5, at most 0.5 | -0.062196 % (ss_cold) | met |
| charge left on the MIM by the reset switch opening | at least -0.2, at most 0.2 | 0.026408 fC (ss_cold) | met |
| charge left on the MIM by the hold switch opening | at least -0.2, at most 0.2 | 0.10721 fC (ss_cold) | met |
| comparator delay at 1 V/us | at most 5 | 38.33 ns (ss_cold) | missed |
| upper trip point against VTH | at least -2, at most 2 | 0.108 mV (ss_cold) | met |
| lower trip point against VTL | at least -2, at most 2 | -0.1412 mV (ss_cold) | met |
| runt pulses on SW with UP or DOWN swept across INTEG's falling edge | at most 0 | 0 (tt) | met |
| integrator offset, VG less VTL, which sets the reset level against the lower trip point; odd counts carry twice it | at least -5, at most 5 | 8.6071 mV (tt, 3sigma of 30 samples) | missed |
| SW pulses that return after a runt of 0.1 to 3 ns on UP or DOWN during integration, from either state | at most 0 | 0 (tt) | met |
| buffer offset at 0.4 V less that at 1.4 V, systematic | at least -1, at most 1 | -0.065391 mV (ss_cold) | met |
| VG less VTL half way along a rising ramp at 1 uA, mean of five ramps | at least -35, at most 35 | -22.112 mV (ff_hot) | met |
| VG less VTL half way along a falling ramp at 1 uA, mean of five ramps | at least -35, at most 35 | 22.528 mV (ff_hot) | met |
| model error at 1 nA against its own 100 nA line, parameters from the corner's block runs | at least -3, at most 3 | 0.43284 % (ff_hot) | met |
| model error at 10 nA against its own 100 nA line, parameters from the corner's block runs | at least -3, at most 3 | 0.25814 % (ff_hot) | met |
| model error at 1 uA against its own 100 nA line, parameters from the corner's block runs | at least -3, at most 3 | 2.214 % (ss_cold) | met |
| VDD current of the analog top and the routed logic, averaged over the integration at 1 uA input | at most 120 | 121.83 uA (tt) | missed |
| SW edges during integration that no UP or DOWN pulse explains, each of the 13 conversion testbenches | at most 0 | 0 (every run) | met |

The specification's supply current holds for the whole channel, the analog
top and bounce_logic on one VDD. The supply testbench gives 112.89 uA for the
analog top on transistors and 8.95 uA for the routed logic by its Liberty
power with the switching of the same conversion, so 121.83 uA against 120 uA
at tt. The row "VDD current averaged over the integration" counts the analog
top alone. The channel's row is missed and on the pending list, after three
attempts that took the logic from 38.6 uA down (the failure notes,
section 20).

The input start-up time is taken against the diode current, as its row
asks, and the copy ends 0.14% (tt), 0.26% (ss_cold) and 0.80% (ff_hot) above
it. Every SW edge in every conversion of that run has its comparator pulse.
The ripple shift depends on the ripple's phase against CLK, because RES is
read at fixed CLK instants. Its 1% row holds at every phase, but the 0.3%
stretch goal is met at two of four phases at ff_hot and not at the
testbench's own (the datasheet, section 4), so it is not met. The model's
20 pA stretch figure is not met either (the model document, section 6). The
drawn leaves' own configurations passed in that run: the comparator (DRC, LVS
and its trip spacing, 4.61 mV at 3 sigma), the input stage, the copy and
int_cap with its planted layout fault caught. The channel's three planted
faults were caught in the same run: the integrator's small Miller capacitor
by its phase margin (5.4 deg), the short lead resistor by the model's 1 uA
error (-8.7%) and the overflow flag set one rise early by the logic bench (2
failures, in its two cases where the light goes dark after edge 255 or 256,
tests/test_logic_bench.py). Every missed row and part not finished is listed
with its reason in signoff/pending, which CI prints. The corner crossings,
with linearity on the extracted core at the sf, fs and passive crossings,
are recorded in the corner crossings document in doc/. There the 1 uA error
misses at ff, 1.98 V, 0 C with the passives high (+4.19%), one turn at fs,
1.98 V, 70 C is unexplained, and at four of the five block crossings at
70 C the rise copy ends 1.20 to 1.75% above the diode current at 200 pA, so
the start-up row has no value there. All three are on the pending list too.

## 3 Set-up

One conversion at 100 nA at the typical corner, printing the count, the
residue and the rebuilt current:

    make channel

The whole check that CI runs (build, `signoff run` on each configuration in
signoff/, then the project's own tests):

    make test

`signoff run` runs at most six simulations at a time (`make test JOBS=N`
sets another number), because past six on this machine the runs slow each
other more than they add (the testbench run times document, section 3).

Outside CI, `make crossings` runs each block's shortest testbench and the
channel's linearity at the corner crossings, and `make solver-accuracy` one
1 uA conversion at the harness's settings against the same at reltol 1e-4;
`make crossings-tables RUN="..."` writes their tables for the corner
crossings document (BLOCK_RUN="..." names the block runs where they come
from an earlier run).

Required tools are ngspice 45 with its d_cosim Icarus bridge, Icarus Verilog,
Python 3 with pytest and numpy, the sky130A kit under PDK_ROOT, Magic, Netgen,
KLayout with its Python module, Yosys and OpenROAD with the stock flow in
FLOW_HOME, and `signoff`, the project's sign-off command. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. A run that ends SIGNOFF OPEN has every failure on the pending
list and is not a sign-off.

## 4 Documents

The datasheet in doc/ gives the pins, the conversion sequence and timing, the
electrical table at each corner and the main curves. The other documents are
the design review (the review findings with their coverage), the design
failure notes (each failure met, with its cause and fix), the error budget
(with the chosen loop delay and lead), the model, the logic and its flow, the
corner crossings and the testbench run times.

The drawn leaves are built by layout/core.py (`make layout`, which `make build`
runs) into build/gds/, and the logic is routed by flow/flow.py (`make routed`,
which `make build` runs too) into build/flow/. The images doc/layout_CELL.png are generated from that
GDS by layout/plot.py, and the datasheet's curves by the scripts in doc/plots/
from their own runs (`make plots`, which installs matplotlib). The electrical
table of the datasheet is generated from a whole sign-off run by
doc/plots/electrical_table.py (`make electrical-table`).

The work from commit d9081bb onwards was committed again as the five
commits f569db5 to d131780, with the same files as the last of them, so the
revisions in between are not in this repository's history. The documents
name a run on one of them as a revision between commits d9081bb and f569db5,
no longer in the history. The CI run on commit d131780 repeated every row of
the last CI run on such a revision to the five digits that its results table
printed, the model rows aside, so that revision's cells are those of
d131780.
