# LEAP-BOUNCE

LEAP-BOUNCE is a light-to-digital channel on SKY130 at 1.8 V (1.62 to 1.98 V,
0 to 70 C) for the ambient-light input of a microcontroller that shares its
supply. It turns a photodiode current of 200 pA to 1 uA into an 8-bit bounce
count and a residue voltage in one integration of exactly 2000 clock periods
(100 us at 20 MHz).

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

TM must be stable 0.2 ms before START when test mode is entered. After TM
falls, and after power-up, START must wait the input start-up time (50 ms at
200 pA), because the input stage recovers only through the diode current.

The blocks are hand-written SPICE subcircuits in cells/, one a file, and the
logic is SystemVerilog in logic/, run inside the channel testbenches through
ngspice's d_cosim with Icarus.

The input stage, the up/down copy, int_cap and the comparator are drawn by
one klayout.db script, layout/core.py. Each has a configuration of its own in
signoff/ (DRC in the kit's KLayout deck and in Magic, LVS, and its locked row
on the extracted cell), and the channel testbenches simulate their
extractions. The copy mirrors are common-centroid with dummies, and the
comparator's input pairs are interdigitated with dummies at the row ends.
The layout plots in doc/ are generated from the GDS.

## 2 Results

The table below gives the worst figure over the tt, ss_cold and ff_hot corners
from the full `signoff run signoff/leap_bounce.toml` on the netlists of commit
9ad3ee2, all on the schematic (no layout exists yet). Mismatch rows are 30
fixed-seed samples at tt. The clean-clone CI runs since gave the same table.

| Row | Testbench | Limit | Worst (schematic) | Status |
|---|---|---|---|---|
| gain at 100 nA, tt | channel | 0.95 to 1.05 | 0.997 | met |
| gain at 100 nA, every corner | channel | 0.80 to 1.20 | 1.131 (ff_hot) | met |
| error at 1 nA | linearity | +-3% | -0.30% | met |
| error at 10 nA | linearity | +-3% | 0.33% | met |
| error at 1 uA | linearity | +-3% | -2.46% (ss_cold) | met |
| error at 200 pA, 70 C | dim | +-10% | -3.43% (ff_hot) | met |
| ripple shift | ripple | +-1% (stretch 0.3%) | 0.73% | met, stretch missed |
| residue settling | settle | 2 us | 1.14 us | met |
| buffer phase margin | buffer_loop | 50 deg | 57.8 deg | met |
| integrator phase margin | integrator_loop | 50 deg | 62.7 deg | met |
| start-up at 200 pA | startup | 50 ms | 35.4 ms (ss_cold) | met |
| test mode, 20 nA | testmode | +-3% | 0.26% | met |
| test mode, 500 nA | testmode | +-3% | -1.36% | met |
| supply current at 1 uA, tt | linearity | 120 uA | 94.4 uA | met |
| trip spacing, 3 sigma | mismatch | +-6 mV | 51.9 mV | missed |
| up/down copy, 3 sigma | mismatch | +-3% | 2.31% | met |
| 3 uA reads MAX | overrange | MAX = 1 | k = 249, MAX = 0 (ss_cold) | missed |
| comparator delay at 1 V/us | comparator_trip | 5 ns | 11.1 ns | missed |

The model, the logic bench, the flow, the comparator layout and the planted
faults are not built yet. Every missed row and every part not built is listed
with its reason in signoff/pending, which CI prints.

## 3 Set-up

One conversion at 100 nA at the typical corner, printing the count, the
residue and the rebuilt current:

    make channel

The whole check that CI runs (build, `signoff run` on each configuration in
signoff/, then the project's own tests):

    make test

Required tools are ngspice 45 with its d_cosim Icarus bridge, Icarus Verilog,
Python 3 with pytest, the sky130A kit under PDK_ROOT, and `signoff`, the
project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run`
is signed off. A run that ends SIGNOFF OPEN has every failure on the pending
list and is not a sign-off.

## 4 Documents

doc/design_review.rst holds the review findings with their coverage, and
doc/failures.rst the design failures met with their cause and fix.
doc/cpu_time.rst records the run time of every testbench.

The drawn leaves are built by layout/core.py (`make layout`, which `make build`
runs) into build/gds/. The images doc/layout_CELL.png are generated from that
GDS by layout/plot.py (`make plots`) and are committed with it.
