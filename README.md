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

Above full scale (about 2.3 uA at ff_hot and 2.95 uA at ss_cold) the count
saturates at 255 and MAX is set. The integrator's first stage slews at
6 V/us and its 32 uA load sources the rise copy while slewing INT, so INT
keeps bouncing faster than 255 times in 100 us for brighter light. Inputs of
3, 4 and 10 uA read MAX at every corner.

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
from the `signoff run signoff/leap_bounce.toml` of a CI run on commit db98eb8,
with the input stage, the up/down copy, int_cap and both comparators
extracted (capacitance only) and every other block on its schematic. Mismatch
rows are 30 fixed-seed samples at tt. The overrange row holds nine runs (3, 4
and 10 uA at each corner), all of which read MAX. Limits are those of the
specification and the project's own rows.

| Row | Testbench | Limit | Worst (extracted core) | Status |
|---|---|---|---|---|
| gain at 100 nA, tt | channel | >= 0.95 and <= 1.05 | 0.99583 (tt) | met |
| gain at 100 nA, every corner | channel | >= 0.8 and <= 1.2 | 1.12476 (ff_hot) | met |
| error at 1 nA | linearity | >= -3 and <= 3 | 0.251277 % (ff_hot) | met |
| error at 10 nA | linearity | >= -3 and <= 3 | 0.299588 % (ff_hot) | met |
| error at 1 uA | linearity | >= -3 and <= 3 | 2.66607 % (ss_cold) | met |
| error at 200 pA, 70 C | dim | >= -10 and <= 10 | 0.787573 % (ss_cold temp=70) | met |
| ripple shift | ripple | >= -1 and <= 1 | 0.487914 % (ff_hot) | met |
| residue settling | settle | <= 2 | 1.15234 us (ss_cold) | met |
| buffer phase margin | buffer_loop | >= 50 | 57.8824 deg (ss_cold) | met |
| integrator phase margin | integrator_loop | >= 50 | 54.1762 deg (ff_hot) | met |
| start-up at 200 pA | startup | <= 50 | 36.2685 ms (ss_cold) | met |
| test mode, 20 nA | testmode | >= -3 and <= 3 | -0.188378 % (tt) | met |
| test mode, 500 nA | testmode | >= -3 and <= 3 | -1.07809 % (ff_hot) | met |
| supply current at 1 uA, tt | linearity | <= 120 | 112.789 uA (tt) | met |
| trip spacing, 3 sigma | mismatch | >= -6 and <= 6 | 5.567422 mV (tt, 3 sigma of 30 samples) | met |
| up/down copy, 3 sigma | mismatch | >= -3 and <= 3 | 2.011251 % (tt, 3 sigma of 30 samples) | met |
| count at 15 nA | odd_counts | >= 1 and <= 1 | 1 (tt) | met |
| count at 35 nA | odd_counts | >= 3 and <= 3 | 3 (tt) | met |
| error at 15 nA (k = 1) | odd_counts | >= -3 and <= 3 | 0.262699 % (ff_hot) | met |
| error at 35 nA (k = 3) | odd_counts | >= -3 and <= 3 | 0.219892 % (ff_hot) | met |
| 3, 4 and 10 uA read MAX | overrange | >= 1 | 1 (tt bright=3u) | met |
| count in darkness | darkness | <= 0 | 0 (tt) | met |
| darkness excess on the 100 nA line | darkness | >= -6 and <= 6 | -1.68123 pA (tt) | met |
| 1 nA after 1 uA | back_to_back | >= -1 and <= 1 | -0.0812543 % (tt) | met |
| 200 pA after 1 uA, 70 C | back_to_back_dim | >= -3 and <= 3 | -0.116771 % (ff_hot temp=70) | met |
| 200 pA after test mode | testmode_exit | >= -3 and <= 3 | 0.0147276 % (ss_cold) | met |
| 1 uA to 200 pA step | startup_step | <= 50 | 5.98282 ms (tt) | met |
| ATEST shunt current | testmode | >= 3.5 and <= 4.5 | 3.9783 nA (ff_hot) | met |
| copy ratio spread 1 nA to 1 uA | copy_sweep | <= 1 | 0.271244 % (ss_cold) | met |
| copy ratio at 4 uA | copy_sweep | >= 0.95 | 0.99796 (ss_cold) | met |
| capacitance 0.43 to 0.5 V | capacitance | >= -0.5 and <= 0.5 | -0.0695858 % (ss_cold) | met |
| reset charge | capacitance | >= -0.2 and <= 0.2 | 0.0264053 fC (ss_cold) | met |
| hold charge | capacitance | >= -0.2 and <= 0.2 | 0.107652 fC (ss_cold) | met |
| comparator delay at 1 V/us | comparator_trip | <= 5 | 44.42 ns (ff_hot) | missed |
| upper trip point | comparator_trip | >= -2 and <= 2 | 0.116 mV (ss_cold) | met |
| lower trip point | comparator_trip | >= -2 and <= 2 | 0.7144 mV (ff_hot) | met |
| runts at INTEG falling | latch_race | <= 0 | 0 (tt) | met |
| integrator offset, 3 sigma | mismatch | >= -5 and <= 5 | -7.432399 mV (tt, 3 sigma of 30 samples) | missed |
| runts during integration | latch_runts | <= 0 | 0 (tt) | met |
| buffer offset step | buffer_offset | >= -1 and <= 1 | -0.0653911 mV (ss_cold) | met |

The stretch row on ripple reads 0.49% at ff_hot against 0.3%, and the
model's 20 pA stretch point is not measured. That run's fault check did not
start, because the integrator's fault patch no longer applied to the revised
cell. The patch was redone against the cell, and a scratch run of the
integrator loop with its 0.1 pF Miller capacitor gave 6 to 14 degrees of
phase margin, so the fault still moves its row. The CI run on commit
a0ae7b7 then gave the same figures for every row, caught the integrator's
and int_cap's planted faults, and passed in 25 min 56 s.

Each drawn leaf's own configuration (DRC in the kit's KLayout deck and in
Magic, LVS, and its locked row on the extraction) ran in the same CI run.
The input stage, the copy and int_cap pass, int_cap with its planted layout
fault caught. The comparator passes DRC and LVS, and its extracted trip
spacing is 6.01 mV at 3 sigma of its 30 samples against 6 mV (150 other
seeds gave 5.36 mV).

The model, the logic bench, the flow, the model's circuit fault, the logic
fault and the datasheet are not built yet. Every missed row and every part
not built is listed with its reason in signoff/pending, which CI prints. The
corner crossings are recorded in the corner crossings document in doc/.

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

The documents in doc/ are the design review (the review findings with their
coverage), the design failure notes (each failure met, with its cause and
fix), the error budget (with the chosen loop delay and lead), the corner
crossings and the testbench run times.

The drawn leaves are built by layout/core.py (`make layout`, which `make build`
runs) into build/gds/. The images doc/layout_CELL.png are generated from that
GDS by layout/plot.py (`make plots`) and are committed with it.
