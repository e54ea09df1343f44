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
from one full `signoff run signoff/leap_bounce.toml` on commit e81269e, with
the input stage, the up/down copy, int_cap and both comparators extracted
(capacitance only) and every other block on its schematic. Mismatch rows are
30 fixed-seed samples at tt. Limits are those of the specification and the
project's own rows.

| Row | Testbench | Limit | Worst (extracted core) | Status |
|---|---|---|---|---|
| gain at 100 nA, tt | channel | >= 0.95 and <= 1.05 | 0.993982 (tt) | met |
| gain at 100 nA, every corner | channel | >= 0.8 and <= 1.2 | 1.12375 (ff_hot) | met |
| error at 1 nA | linearity | >= -3 and <= 3 | 1.01226 % (ff_hot) | met |
| error at 10 nA | linearity | >= -3 and <= 3 | 0.524878 % (ff_hot) | met |
| error at 1 uA | linearity | >= -3 and <= 3 | -2.4648 % (ff_hot) | met |
| error at 200 pA, 70 C | dim | >= -10 and <= 10 | 1.67767 % (ss_cold) | met |
| ripple shift | ripple | >= -1 and <= 1 | 1.20059 % (ss_cold) | missed |
| residue settling | settle | <= 2 | 1.13996 us (ss_cold) | met |
| buffer phase margin | buffer_loop | >= 50 | 57.7588 deg (ss_cold) | met |
| integrator phase margin | integrator_loop | >= 50 | 59.5014 deg (ff_hot) | met |
| start-up at 200 pA | startup | <= 50 | 35.9855 ms (ss_cold) | met |
| 1 uA to 200 pA step | startup_step | <= 50 | 6.00626 ms (tt) | met |
| test mode, 20 nA | testmode | >= -3 and <= 3 | 0.27396 % (ff_hot) | met |
| test mode, 500 nA | testmode | >= -3 and <= 3 | -1.18613 % (ff_hot) | met |
| 200 pA after test mode | testmode_exit | >= -3 and <= 3 | -0.150788 % (ss_cold) | met |
| supply current at 1 uA, tt | linearity | <= 120 | 93.2921 uA (tt) | met |
| trip spacing, 3 sigma | mismatch | >= -6 and <= 6 | 7.376894 mV (tt, 3sigma of 30 samples) | missed |
| up/down copy, 3 sigma | mismatch | >= -3 and <= 3 | 2.296374 % (tt, 3sigma of 30 samples) | met |
| integrator offset, 3 sigma | mismatch | >= -5 and <= 5 | -7.912525 mV (tt, 3sigma of 30 samples) | missed |
| error at 15 nA (k = 1) | odd_counts | >= -3 and <= 3 | 0.493715 % (ff_hot) | met |
| error at 35 nA (k = 3) | odd_counts | >= -3 and <= 3 | 0.358949 % (ff_hot) | met |
| 3, 4 and 10 uA read MAX | overrange | >= 1 | 0 (tt bright=4u) | missed |
| darkness excess | darkness | >= -6 and <= 6 | 7.2666 pA (ff_hot) | missed |
| 1 nA after 1 uA | back_to_back | >= -1 and <= 1 | -0.180141 % (ss_cold) | met |
| 200 pA after 1 uA, 70 C | back_to_back_dim | >= -3 and <= 3 | -0.181808 % (ff_hot) | met |
| copy ratio spread 1 nA to 1 uA | copy_sweep | <= 1 | 1.15237 % (ff_hot) | missed |
| capacitance 0.43 to 0.5 V | capacitance | >= -0.5 and <= 0.5 | -0.188963 % (ss_cold) | met |
| reset charge | capacitance | >= -0.2 and <= 0.2 | 0.308174 fC (ss_cold) | missed |
| hold charge | capacitance | >= -0.2 and <= 0.2 | 0.083391 fC (ss_cold) | met |
| comparator delay at 1 V/us | comparator_trip | <= 5 | 45.62 ns (ff_hot) | missed |
| upper trip point | comparator_trip | >= -2 and <= 2 | 0.176 mV (ss_cold) | met |
| lower trip point | comparator_trip | >= -2 and <= 2 | 0.5749 mV (ff_hot) | met |
| runts at INTEG falling | latch_race | <= 0 | 0 (tt) | met |
| runts during integration | latch_runts | <= 0 | 0 (tt) | met |
| buffer offset step | buffer_offset | >= -1 and <= 1 | -0.0636028 mV (ss_cold) | met |

Each drawn leaf's own configuration (DRC in the kit's KLayout deck and in
Magic, LVS, and its locked row on the extraction) was run on the same commit.
The input stage (start-up 35.0 ms at ss_cold), the copy (turn charge
-0.87 fC at tt, limit 1 fC) and int_cap (1.004 pF at tt) pass. The comparator passes DRC and LVS,
and its extracted trip spacing is 6.82 mV at 3 sigma against 6 mV.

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
